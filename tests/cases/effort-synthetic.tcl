# a line with its points in picoseconds
proc line {slope intercept hs} {
    lmap h $hs {list $h [expr {($slope * $h + $intercept) * 1e-12}]}
}

# two inverters whose rise and fall lines differ, so a swapped edge shows
proc family_fits {} {
    set fits [dict create]
    foreach cellname {inv_a inv_b} {
        set arcs {}
        foreach edge {rise fall} slope {12.0 8.0} intercept {18.0 10.0} {
            lappend arcs [dict create input A output Y timing_sense negative_unate edge $edge state 0 side {} \
                slowest 1 cin 2e-15 \
                fit [whet::effort::fit [line $slope $intercept {1 1.5 2 3 4 6 8}] 5 2] \
                unseen [line $slope $intercept {1.05 1.1 1.25 1.75 2.1 2.25 2.5 2.75 3.5 5 7 7.5 7.9}]]
        }
        dict set fits $cellname $arcs
    }
    return $fits
}

# one arc's DC transfer in one side state, the check's figures moved by SHIFT volts
proc transfer_of {shift} {
    set first [dict create vil 0.69 vih 0.88 vm 0.80 vol 0.0 voh 1.8 nm_l 0.69 nm_h 0.92]
    set second [dict map {name value} $first {expr {$value + $shift}}]
    list [dict create input A output Y timing_sense negative_unate worst 0 states [list [dict create state 0 side {} sense negative_unate \
        first $first second $second compared [whet::transfer::compare $first $second 10]]]]
}

# a corner as whet::effort::corner returns it, from the two inverters above
proc synthetic {} {
    set fits [family_fits]
    set family [whet::effort::family_fit $fits 5 2]
    set taus [dict create rise [dict get $family tau_rise] fall [dict get $family tau_fall]]
    set cells [dict create]
    set members [dict create]
    dict for {cellname arcs} $fits {
        set arcs [whet::effort::normalise $arcs $family]
        set reff [whet::effort::reff [expr {(12.0 * 16 + 18) * 1e-12}] [expr {(8.0 * 16 + 10) * 1e-12}] 2e-15 $family 5]
        dict set cells $cellname [dict create arcs $arcs unseen [whet::effort::unseen $arcs $taus 5 2] \
            pins [dict create A [whet::effort::pin_capacitance 2e-15 {2.05e-15} 10]] reff $reff transfer [transfer_of 0.0001]]
        dict set members $cellname [dict merge [dict create reff $reff] [whet::effort::gamma 2.4e-15 2.0e-15 2e-15]]
    }
    dict set family members $members
    dict set family gamma 1.1
    # rings of 11 and 31 stages at t_p 26.66 ps: 1.7049 and 0.6050 GHz predicted
    set ring [whet::effort::ring [dict create \
        fixed [dict create slew 20e-12 tp 26.66e-12 load 2e-15 history {{5e-12 18e-12} {18e-12 19.95e-12}}] \
        figures [dict create 11 {frequency 1.7155e9 swing 1.9} 31 {frequency 0.6087e9 swing 1.9}]] $family 5]
    set corner [dict create name tt_025C_1v80 process tt temperature 25 supply 1.8 view plain extrapolation 0]
    return [dict create corner $corner command "whet anchor tt_025C_1v80" revision abc1234 heights [whet::effort::heights] \
        bounds [dict create unseen_stage_pct 5 unseen_stage_ps 2 reff_pct 5 pin_capacitance_pct 10 ring_pct 5 noise_margin_mv 10] \
        inverter $family cells $cells left_out [dict create] ring $ring \
        fo4 [dict create slew 50e-12 load 8e-15 runs {{40e-12 49e-12} {49e-12 50e-12}} sessions 2 spread 0.0]]
}

