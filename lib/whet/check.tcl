namespace eval ::whet::check {
    namespace export cell_key effort figures
    namespace path ::whet
    # The figures a test case can measure. The accuracy checks are a gate's own figures, each
    # built by signoff, by whet check (a judge of each cell or of the corner) or not yet, with the
    # words a pending row could name it by and its build rows. The rest measure no gate: a stage
    # into a real gate, a hand calculation from a reference document, a stage outside its fit's
    # h range and a refused release.
    variable figures {
        kit-median {gate 1 built signoff words {kit-median median reference kit-reference} build {}}
        arcs {gate 1 built signoff words {arcs arc} build {}}
        unseen-stage {gate 1 built {whet check} judge {cell check::unseen}
            words {unseen unseen-h unseen-point unseen-points unseen-stage unseen-stages} build {build:effort:unseen}}
        noise-margins {gate 1 built {whet check} judge {cell check::transfer}
            words {noise-margins noise-margin noise margins nm} build {build:transfer:noise-margins}}
        reff {gate 1 built {whet check} judge {cell check::reff} words {reff r-eff effective-resistance} build {build:effort:reff}}
        pin-capacitance {gate 1 built {whet check} judge {cell check::pins}
            words {pin-capacitance pin-capacitances pin-cap pins} build {build:effort:pin-capacitance}}
        ring {gate 1 built {whet check} judge {corner check::ring} words {ring rings ring-oscillator oscillator} build {build:effort:ring}}
        chain {gate 1 built no words {chain chains effort-chain effort-chains} build {build:effort:chains}}
        timed-path {gate 1 built no words {timed-path timed-paths path paths path-delay path-delays opensta sta}
            build {build:path:opensta}}
        real-gate-stage {gate 0}
        hand-calculation {gate 0}
        extrapolated-stage {gate 0}
        release {gate 0}
    }
}

proc check::figures {} {
    variable figures
    return $figures
}

# the judges of SCOPE, in the order of the list. A cell's judge takes the cell's name, its part
# of the file, the context (family, bounds, liberty) and the result so far, and a corner's judge
# the whole file, the context and the result, and each returns the result with its lines added
proc check::judges {scope} {
    variable figures
    set judges {}
    dict for {name figure} $figures {
        if {[dict exists $figure judge] && [lindex [dict get $figure judge] 0] eq $scope} {
            lappend judges [lindex [dict get $figure judge] 1]
        }
    }
    return $judges
}

proc check::field {data label args} {
    if {![dict exists $data {*}$args]} {
        error "effort file: $label has no [join $args .]"
    }
    return [numbers::finite "effort file: $label [join $args .]" [dict get $data {*}$args]]
}

proc check::verdict {pass} {
    return [expr {$pass ? "within" : "MISS"}]
}

proc check::effort {data bounds rows liberty} {
    set family [check::family $data]
    set result [dict create lines [list [check::family_line $data $family]] count 0 misses {} unseen {}]
    if {[dict size [dict get $data cells]] == 0} {
        dict lappend result misses "the effort file holds no cell"
    }

    # each cell, then the corner-wide figures
    set context [dict create family $family bounds $bounds liberty $liberty]
    dict for {cellname cell} [dict get $data cells] {
        foreach judge [check::judges cell] {
            set result [$judge $cellname $cell $context $result]
        }
    }
    set result [check::worst $result]
    foreach judge [check::judges corner] {
        set result [$judge $data $context $result]
    }
    set result [check::left_out $data $rows $result]
    return [dict remove $result unseen]
}

proc check::family {data} {
    set inverter [dict get $data inverter]
    set family [dict create]
    foreach key {tau_rise tau_fall tau} {
        dict set family $key [expr {[check::field $inverter inverter ${key}_ps] * 1e-12}]
    }
    foreach key {p_inv_rise p_inv_fall p_inv gamma} {
        dict set family $key [check::field $inverter inverter $key]
    }
    return $family
}

proc check::family_line {data family} {
    return [format "figure tau %.3f ps (rise %.3f ps, fall %.3f ps), p_inv %.3f (rise %.3f, fall %.3f), gamma %.3f, FO4 slew %.2f ps" \
        [expr {[dict get $family tau] * 1e12}] [expr {[dict get $family tau_rise] * 1e12}] \
        [expr {[dict get $family tau_fall] * 1e12}] [dict get $family p_inv] [dict get $family p_inv_rise] \
        [dict get $family p_inv_fall] [dict get $family gamma] [check::field $data fo4 fo4 slew_ps]]
}

proc check::judged {result line pass why} {
    dict lappend result lines $line
    dict incr result count
    if {!$pass} {
        dict lappend result misses "$line: $why"
    }
    return $result
}

proc check::unseen {cellname cell context result} {
    set family [dict get $context family]
    set bounds [dict get $context bounds]
    set taus [dict create rise [dict get $family tau_rise] fall [dict get $family tau_fall]]
    set arcs {}
    set lines {}
    # fit of each arc
    # a record's key: its group, side state and output edge
    set keys {input output timing_sense side_state_index edge}
    foreach arc [dict get $cell arcs] {
        foreach key $keys {
            if {![dict exists $arc $key]} {
                error "effort file: an arc of $cellname has no $key"
            }
        }
        set unseen {}
        foreach point [dict get $cell unseen] {
            set same 1
            foreach key $keys {
                if {![dict exists $point $key]} {
                    error "effort file: an unseen point of $cellname has no $key"
                }
                if {[dict get $point $key] ne [dict get $arc $key]} {
                    set same 0
                }
            }
            if {$same} {
                lappend unseen [list [check::field $point "$cellname unseen" h] \
                    [expr {[check::field $point "$cellname unseen" simulated_ps] * 1e-12}]]
            }
        }
        set group [measure::label [measure::group_key $arc]]
        set state [dict get $arc side_state_index]
        if {[llength $unseen] == 0} {
            error "effort file: $cellname $group, side state $state, [dict get $arc edge] has no unseen point"
        }
        lappend arcs [dict create input [dict get $arc input] output [dict get $arc output] \
            timing_sense [dict get $arc timing_sense] state $state edge [dict get $arc edge] \
            g [check::field $arc $cellname g] p [check::field $arc $cellname p] \
            fit [dict create h_min [check::field $arc $cellname fit h_min] h_max [check::field $arc $cellname fit h_max]] \
            unseen $unseen]
        set line [format "figure %s %s, side state %s, %s: g %.3f, p %.3f, fit h = %g to %g, largest residual %.2f ps (%.2f%%), %.2f of the unseen-h bound at its worst point" \
            $cellname $group $state [dict get $arc edge] [dict get $arc g] [dict get $arc p] \
            [dict get $arc fit h_min] [dict get $arc fit h_max] [check::field $arc $cellname fit largest_residual residual_ps] \
            [check::field $arc $cellname fit largest_residual residual_pct] [check::field $arc $cellname fit bound_share]]
        set full [check::field $arc $cellname fit full_range_bound_share]
        if {$full != [dict get $arc fit bound_share]} {
            append line [format ", narrowed because the line of every fit point strays %.2f of it" $full]
        }
        lappend lines $line
    }

    # unseen points judged inside their records' ranges, and printed outside them
    dict lappend result lines {*}$lines
    foreach point [effort::unseen $arcs $taus [spec::get $bounds unseen_stage_pct] [spec::get $bounds unseen_stage_ps]] {
        set line [format "unseen %s %s, side state %s, %s at h = %g: %s, simulated %.2f ps, shift %.2f ps against %.2f ps" \
            $cellname [measure::label [measure::group_key $point]] [dict get $point state] [dict get $point edge] [dict get $point h] \
            [effort::predicted $point] [expr {[dict get $point simulated] * 1e12}] \
            [expr {[dict get $point shift] * 1e12}] [expr {[dict get $point bound] * 1e12}]]
        if {[dict get $point extrapolation]} {
            dict lappend result lines "$line, not judged: outside the fit's range"
            continue
        }
        dict lappend result unseen [dict set point cell $cellname]
        set result [check::judged $result "$line, [check::verdict [dict get $point pass]]" [dict get $point pass] "past the unseen-h bound"]
    }
    return $result
}

proc check::transfer {cellname cell context result} {
    set bounds [dict get $context bounds]
    if {![dict exists $cell transfer] || [llength [dict get $cell transfer]] == 0} {
        error "effort file: $cellname has no DC transfer"
    }
    set bound [spec::get $bounds noise_margin_mv]
    # each arc and side state
    foreach arc [dict get $cell transfer] {
        if {![dict exists $arc timing_sense]} {
            error "effort file: a transfer record of $cellname has no timing_sense"
        }
        set label "$cellname [measure::label [measure::group_key $arc]]"
        foreach record [dict get $arc side_states] {
            set state [check::field $record $label side_state_index]
            set measured [dict create]
            foreach part {sweep check} {
                foreach name {vil vih vm vol voh nm_l nm_h} {
                    dict set measured $part $name [check::field $record "$label side state $state $part" $part ${name}_v]
                }
            }
            set compared [transfer::compare [dict get $measured sweep] [dict get $measured check] $bound]
            set parts {}
            set pass 1
            dict for {name figure} $compared {
                lappend parts [format "%s %.4f/%.4f V (%+.2f mV)" [string toupper $name] [dict get $figure first] \
                    [dict get $figure second] [dict get $figure difference_mv]]
                set pass [expr {$pass && [dict get $figure pass]}]
            }
            set line [format "noise margins %s side state %d, Whet's sweep/ngspice's measure: %s, against %g mV, %s" \
                $label $state [join $parts ", "] $bound [check::verdict $pass]]
            set result [check::judged $result $line $pass "past the noise margin bound"]
            # count every figure of the line, which check::judged counted once
            dict incr result count [expr {[dict size $compared] - 1}]
        }

        # worst side state
        set worst [check::field $arc $label worst_side_state_index]
        set record ""
        foreach candidate [dict get $arc side_states] {
            if {[dict get $candidate side_state_index] == $worst} {
                set record $candidate
            }
        }
        if {$record eq ""} {
            error "effort file: $label names side state $worst as its worst, which it does not hold"
        }
        dict lappend result lines [format "figure %s worst side state %d: V_M %.4f V, NM_L %.4f V, NM_H %.4f V" $label $worst \
            [dict get $record sweep vm_v] [dict get $record sweep nm_l_v] [dict get $record sweep nm_h_v]]
    }
    return $result
}

proc check::reff {cellname cell context result} {
    set family [dict get $context family]
    set bounds [dict get $context bounds]
    if {![dict exists $cell reff]} {
        return $result
    }
    set reff [dict get $cell reff]
    set cin [expr {[check::field $reff "$cellname reff" load_ff] * 1e-15 / [check::field $reff "$cellname reff" h]}]
    set figure [effort::reff [expr {[check::field $reff "$cellname reff" delay_rise_ps] * 1e-12}] \
        [expr {[check::field $reff "$cellname reff" delay_fall_ps] * 1e-12}] $cin $family [spec::get $bounds reff_pct]]
    set line [format "reff %s at h = %g: %.4g kohm, %.4g kohm from tau, %.2f%% against %g%%, %s" $cellname \
        [dict get $figure h] [expr {[dict get $figure measured] / 1e3}] [expr {[dict get $figure predicted] / 1e3}] \
        [dict get $figure error_pct] [spec::get $bounds reff_pct] [check::verdict [dict get $figure pass]]]
    return [check::judged $result $line [dict get $figure pass] "past the R_eff bound"]
}

proc check::pins {cellname cell context result} {
    set liberty [dict get $context liberty]
    set bounds [dict get $context bounds]
    dict for {pin data_pin} [dict get $cell pins] {
        set recorded [expr {[check::field $data_pin "$cellname pin $pin" liberty_capacitance_ff] * 1e-15}]
        if {![dict exists $liberty $cellname $pin]} {
            dict lappend result misses "$cellname pin $pin is not in the Liberty file"
            continue
        }
        set written [dict get $liberty $cellname $pin]
        # a file older than its library fails here, because both must hold the same pin capacitances
        if {abs($written - $recorded) > 1e-4 * $written} {
            dict lappend result misses [format "%s pin %s has %.6g fF in the Liberty file and %.6g fF in the effort file, so one of them is stale" \
                $cellname $pin [expr {$written * 1e15}] [expr {$recorded * 1e15}]]
            continue
        }

        # AC capacitance against library
        set states [lmap value [dict get $data_pin ac_by_side_state_ff] {
            numbers::finite "effort file: $cellname pin $pin AC capacitance" $value
            expr {$value * 1e-15}
        }]
        set figure [effort::pin_capacitance $written $states [spec::get $bounds pin_capacitance_pct]]
        set line [format "pin_capacitance %s %s: %.4g fF along the DC sweep, %.4g fF in the Liberty file, %.2f%% against %g%%, %s" \
            $cellname $pin [expr {[dict get $figure ac] * 1e15}] [expr {[dict get $figure liberty] * 1e15}] \
            [dict get $figure error_pct] [spec::get $bounds pin_capacitance_pct] [check::verdict [dict get $figure pass]]]
        set result [check::judged $result $line [dict get $figure pass] "past the pin capacitance bound"]
    }
    return $result
}

proc check::worst {result} {
    set points [dict get $result unseen]
    if {[llength $points] == 0} {
        return $result
    }
    set worst [effort_file::worst_unseen $points]
    dict lappend result lines [format "worst unseen point: %s %s, side state %s, %s at h = %g, shift %.2f ps (%.2f%%) against %.2f ps" \
        [dict get $worst cell] [measure::label [measure::group_key $worst]] [dict get $worst state] [dict get $worst edge] [dict get $worst h] \
        [expr {[dict get $worst shift] * 1e12}] [expr {100.0 * [dict get $worst shift] / [dict get $worst simulated]}] \
        [expr {[dict get $worst bound] * 1e12}]]
    return $result
}

# no pending row can excuse a ring miss
proc check::ring {data context result} {
    set bounds [dict get $context bounds]
    set ring [dict get $data ring]
    if {[dict exists $ring error]} {
        dict lappend result misses "ring: [dict get $ring error]"
        return $result
    }
    if {![dict exists $ring rings] || [llength [dict get $ring rings]] == 0} {
        error "effort file: the ring has no run"
    }

    # each ring judged
    foreach figure [dict get $ring rings] {
        set stages [check::field $figure ring stages]
        set compared [ring::compare [ring::predict [expr {[check::field $ring ring tp_ps] * 1e-12}] $stages] \
            [expr {[check::field $figure "ring $stages" simulated_ghz] * 1e9}] [spec::get $bounds ring_pct]]
        set line [format "ring of %d inv_1: %.4f GHz predicted from t_p %.3f ps at the slew %.3f ps, %.4f GHz simulated, %.2f%% against %g%%, %s (the FO4-slew effort model gives %.4f GHz, not judged)" \
            $stages [expr {[dict get $compared predicted] / 1e9}] [check::field $ring ring tp_ps] [check::field $ring ring slew_ps] \
            [expr {[dict get $compared simulated] / 1e9}] [dict get $compared error_pct] [spec::get $bounds ring_pct] \
            [check::verdict [dict get $compared pass]] [check::field $figure "ring $stages" effort_model_ghz]]
        set result [check::judged $result $line [dict get $compared pass] "past the ring bound"]
    }
    return $result
}

proc check::left_out {data rows result} {
    set listed [lmap row $rows {lindex $row 0}]
    dict for {cellname entry} [dict get $data left_out] {
        set reason [dict get $entry reason]
        set key [check::cell_key $cellname [dict get $data corner] [dict get $data view]]
        if {$key in $listed} {
            dict lappend result lines "left out $cellname, listed on signoff/pending: $reason"
        } else {
            set line "left out $cellname and not listed on signoff/pending as $key: $reason"
            dict lappend result lines $line
            dict lappend result misses $line
        }
    }
    return $result
}

proc check::cell_key {cell corner view} {
    return miss:cell:$cell/$corner/$view
}
