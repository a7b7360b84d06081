# two made-up cells for the writer, in SI units, after liberty-header.tcl
set inverter_arc {
    related_pin A pin Y timing_sense negative_unate
    index_1 {12.5e-12 1e-10 8e-10}
    index_2 {2.06e-15 1e-14 5e-14}
    cell_rise {
        {1.81e-11 3.52e-11 1.083e-10}
        {4.07e-11 5.96e-11 1.342e-10}
        {1.102e-10 1.374e-10 2.186e-10}
    }
    cell_fall {
        {1.27e-11 2.41e-11 7.38e-11}
        {3.15e-11 4.48e-11 9.61e-11}
        {8.84e-11 1.093e-10 1.651e-10}
    }
    rise_transition {
        {2.13e-11 5.74e-11 2.336e-10}
        {3.46e-11 6.62e-11 2.381e-10}
        {9.27e-11 1.168e-10 2.612e-10}
    }
    fall_transition {
        {1.21e-11 3.05e-11 1.257e-10}
        {2.58e-11 4.11e-11 1.309e-10}
        {7.02e-11 8.37e-11 1.574e-10}
    }
}

set xor_tables {
    timing_sense non_unate
    index_1 {12.5e-12 5e-10}
    index_2 {2.06e-15 2e-14 8e-14}
    cell_rise {
        {3.41e-11 7.02e-11 1.937e-10}
        {1.265e-10 1.688e-10 2.904e-10}
    }
    cell_fall {
        {2.96e-11 5.57e-11 1.412e-10}
        {1.048e-10 1.391e-10 2.255e-10}
    }
    rise_transition {
        {2.87e-11 9.15e-11 3.403e-10}
        {7.76e-11 1.284e-10 3.577e-10}
    }
    fall_transition {
        {1.84e-11 5.13e-11 1.782e-10}
        {5.92e-11 8.06e-11 1.925e-10}
    }
}

set library [dict create \
    name sky130_fd_sc_hd__sf_025C_1v80 \
    comment "whet liberty test, run liberty-library" \
    corner {name sf_025C_1v80 process sf temperature 25 supply 1.8 extrapolation 0} \
    header $header \
    cells [dict create \
        sky130_fd_sc_hd__inv_1 [dict create \
            area 3.7536 \
            pins {
                A {direction input capacitance 2.06e-15 rise_capacitance 2.11e-15 fall_capacitance 2.01e-15 max_transition 8e-10}
                Y {direction output function "!A" max_transition 1.5e-9 max_capacitance 5e-14}
            } \
            arcs [list $inverter_arc]] \
        sky130_fd_sc_hd__xor2_1 [dict create \
            area 8.7584 \
            pins {
                A {direction input capacitance 4.42e-15 rise_capacitance 4.51e-15 fall_capacitance 4.33e-15 max_transition 5e-10}
                B {direction input capacitance 4.17e-15 rise_capacitance 4.26e-15 fall_capacitance 4.08e-15 max_transition 5e-10}
                X {direction output function "(A&!B) | (!A&B)" max_transition 1.5e-9 max_capacitance 8e-14}
            } \
            arcs [list \
                [dict merge {related_pin A pin X} $xor_tables] \
                [dict merge {related_pin B pin X} $xor_tables]]]]]
