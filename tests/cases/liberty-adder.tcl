# a made-up full adder of two outputs for the writer, in SI units, after liberty-library.tcl;
# each output has its own load axis and max_capacitance
set carry_tables {
    timing_sense positive_unate
    index_1 {12.5e-12 5e-10}
    index_2 {2.06e-15 2.5e-14 7e-14}
    cell_rise {
        {6.12e-11 1.143e-10 2.208e-10}
        {1.587e-10 2.131e-10 3.265e-10}
    }
    cell_fall {
        {7.35e-11 1.262e-10 2.317e-10}
        {1.804e-10 2.356e-10 3.472e-10}
    }
    rise_transition {
        {2.44e-11 1.018e-10 2.682e-10}
        {6.93e-11 1.297e-10 2.871e-10}
    }
    fall_transition {
        {2.07e-11 7.41e-11 1.905e-10}
        {5.68e-11 9.63e-11 2.044e-10}
    }
}

set sum_tables {
    index_1 {12.5e-12 5e-10}
    index_2 {2.06e-15 1.5e-14 4.5e-14}
    cell_rise {
        {9.46e-11 1.376e-10 2.419e-10}
        {2.035e-10 2.512e-10 3.608e-10}
    }
    cell_fall {
        {1.073e-10 1.451e-10 2.286e-10}
        {2.218e-10 2.634e-10 3.517e-10}
    }
    rise_transition {
        {3.12e-11 8.27e-11 2.153e-10}
        {7.85e-11 1.164e-10 2.339e-10}
    }
    fall_transition {
        {2.66e-11 6.38e-11 1.587e-10}
        {6.91e-11 9.45e-11 1.748e-10}
    }
}

set adder sky130_fd_sc_hd__fa_2
set adder_arcs {}
foreach input {A B CIN} {
    lappend adder_arcs [dict merge [dict create related_pin $input pin COUT] $carry_tables]
    foreach sense {negative_unate positive_unate} {
        lappend adder_arcs [dict merge [dict create related_pin $input pin SUM timing_sense $sense] $sum_tables]
    }
}

set adder_library [dict create \
    name sky130_fd_sc_hd__sf_025C_1v80 \
    comment "whet liberty test, run liberty-adder" \
    corner {name sf_025C_1v80 process sf temperature 25 supply 1.8 extrapolation 0} \
    header $header \
    cells [dict create \
        $adder [dict create \
            area 20.0192 \
            pins {
                A {direction input capacitance 3.62e-15 rise_capacitance 3.71e-15 fall_capacitance 3.53e-15 max_transition 5e-10}
                B {direction input capacitance 3.41e-15 rise_capacitance 3.49e-15 fall_capacitance 3.33e-15 max_transition 5e-10}
                CIN {direction input capacitance 2.57e-15 rise_capacitance 2.63e-15 fall_capacitance 2.51e-15 max_transition 5e-10}
                COUT {direction output function "(A&B) | (A&CIN) | (B&CIN)" max_transition 1.5e-9 max_capacitance 7e-14}
                SUM {direction output function "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" max_transition 1.5e-9 max_capacitance 4.5e-14}
            } \
            arcs $adder_arcs]]]
