namespace eval ::whet::table {
    namespace export cell centre_runs chosen collect grid grid_runs interpolate key \
        pin_capacitances probe_runs probes refine review settings size slowest truth
    namespace path ::whet
    variable slew_min 5e-12
    variable slew_max 1.5e-9
    variable load_min 0.5e-15
    variable points 7
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable delays {cell_rise cell_fall}
    # truth level tolerance
    variable truth_fraction 0.1
    # bounds as fraction and floor
    variable refine_bound {0.025 1e-12}
    variable arc_bound {0.05 2e-12}
    variable passes 3
    # a centre is simulated once the grid's second differences put its error at half the refine
    # bound or more
    variable screen_share 0.5
}

proc table::geometric {low high count} {
    if {$count < 2 || $low <= 0 || $high <= $low} {
        error "geometric grid needs two or more points between two increasing positive ends, got $count from $low to $high"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * pow($high / $low, double($index) / ($count - 1))}]
    }
    lset values end $high
    return $values
}

proc table::settings {} {
    variable points
    variable passes
    variable refine_bound
    variable arc_bound
    variable screen_share
    return [dict create points $points passes $passes refine_bound $refine_bound arc_bound $arc_bound \
        screen_share $screen_share]
}

proc table::grid {{count ""}} {
    variable slew_min
    variable slew_max
    variable load_min
    variable points
    if {$count eq ""} {
        set count $points
    }
    return [dict create slews [table::geometric $slew_min $slew_max $count] load_min $load_min load_count $count]
}

proc table::key {slew load} {
    return [format "%.6e %.6e" $slew $load]
}

proc table::centre {low high} {
    return [expr {($low + $high) / 2.0}]
}

proc table::size {session values} {
    set axes [dict create]
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        foreach output [dict get $session outputs] {
            # the state that reaches the largest slew at the smallest load sets the load axis, so that
            # max_transition holds up to max_capacitance in every state
            set slowest {}
            set lines [dict create]
            foreach arc [dict get $session arcs] {
                if {[dict get $arc output] ne $output} {
                    continue
                }
                set group_key [measure::group_key $arc]
                set group {}
                foreach state_index [control::range [llength [dict get $arc states]]] {
                    set line [dict create sized_by [list $group_key $state_index]]
                    foreach kind {cmax slope intercept} {
                        dict set line $kind [dict get $values [measure::name $kind $tag $group_key $state_index]]
                    }
                    if {$slowest eq "" || [dict get $line cmax] < [dict get $slowest cmax]} {
                        set slowest $line
                    }
                    if {$group eq "" || [dict get $line cmax] < [dict get $group cmax]} {
                        set group $line
                    }
                }
                # each group's window line is its own slowest state's
                dict set lines $group_key [dict filter $group key slope intercept]
            }
            if {$slowest eq ""} {
                error "output $output of [dict get $session cell] has no arc to size it by"
            }

            # load axis up to cmax
            set cmax [dict get $slowest cmax]
            if {$cmax <= [dict get $session load_min]} {
                error "output $output of [dict get $session cell] reaches the largest slew at $cmax F, not above the smallest load"
            }
            dict set axes $tag $output [dict create slews [dict get $session slews] \
                loads [table::geometric [dict get $session load_min] $cmax [dict get $session load_count]] \
                slope [dict get $slowest slope] intercept [dict get $slowest intercept] \
                sized_by [dict get $slowest sized_by] lines $lines]
        }
    }
    return $axes
}

proc table::truth {session values} {
    variable truth_fraction
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        set k 0
        foreach vector [dict get $session vectors] {
            dict for {output expected} [dict get $vector outputs] {
                set level [dict get $values [measure::name level $tag $output $k]]
                if {abs($level - $expected * $supply) > $truth_fraction * $supply} {
                    set inputs [join [lmap {pin value} [dict get $vector inputs] {string cat $pin=$value}]]
                    error [format "%s disagrees with its function at %s: inputs %s give %s = %.3f V, where the function gives %d (%.2f V)" \
                        [dict get $session cell] $tag $inputs $output $level $expected [expr {$expected * $supply}]]
                }
            }
            incr k
        }
    }
    return
}

proc table::collect {store session values} {
    set derate [dict get $session derate]
    dict for {name value} $values {
        set fields [measure::fields $name]
        set kind [dict get $fields kind]
        if {![dict exists $fields point]} {
            continue
        }
        set tag [dict get $fields tag]
        set group_key [measure::group_key $fields]
        set state [dict get $fields state]
        set k [dict get $fields point]

        # the run it belongs to
        if {![dict exists $session runs $tag $group_key $state]} {
            error "measure $name belongs to no run of the pass"
        }
        set points [dict get $session runs $tag $group_key $state]
        if {$k >= [llength $points]} {
            error "measure $name lies past the [llength $points] points of its run"
        }
        # a transition is the time between the slew thresholds divided by the derate, as the input
        # ramp is built
        if {$kind in {rise_transition fall_transition}} {
            set value [expr {$value / $derate}]
        }
        dict set store [list $kind $tag $group_key $state] [table::key {*}[lindex $points $k]] $value
    }
    return $store
}

# fifth probe at the centre
proc table::probes {axes} {
    set probes [dict create]
    dict for {tag outputs} $axes {
        dict for {output axis} $outputs {
            set slews [dict get $axis slews]
            set loads [dict get $axis loads]
            set points {}
            foreach i [list 0 [expr {([llength $slews] - 1) / 2}] end] {
                foreach j [list 0 [expr {([llength $loads] - 1) / 2}] end] {
                    lappend points [list [lindex $slews $i] [lindex $loads $j]]
                }
            }
            dict set probes $tag $output $points
        }
    }
    return $probes
}

proc table::probe_runs {session probes} {
    set runs [dict create]
    dict for {tag outputs} $probes {
        foreach arc [dict get $session arcs] {
            set points [dict get $outputs [dict get $arc output]]
            foreach state_index [control::range [llength [dict get $arc states]]] {
                dict set runs $tag [measure::group_key $arc] $state_index $points
            }
        }
    }
    return $runs
}

# the greatest value of KIND over the side states at a point, its spread over them and the
# states that reach it, in the order given; nothing where a state lacks the point
proc table::slowest {store kind tag group_key states slew load} {
    set key [table::key $slew $load]
    set high ""
    set low ""
    set slowest {}
    foreach state_index $states {
        set entry [list $kind $tag $group_key $state_index]
        if {![dict exists $store $entry $key]} {
            return {}
        }
        set value [dict get $store $entry $key]
        if {$high eq "" || $value > $high} {
            set high $value
            set slowest [list $state_index]
        } elseif {$value == $high} {
            lappend slowest $state_index
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
    }
    return [list $high [expr {$high - $low}] $slowest]
}

proc table::slowest_states {store tag group_key states points} {
    variable kinds
    set slowest {}
    foreach point $points {
        foreach kind $kinds {
            set found [table::slowest $store $kind $tag $group_key $states {*}$point]
            if {$found eq ""} {
                error "$group_key has no $kind at slew [lindex $point 0], load [lindex $point 1] for every side state"
            }
            lappend slowest {*}[lindex $found 2]
        }
    }
    return [lsort -integer -unique $slowest]
}

# states for the full grid
proc table::chosen {store session probes} {
    set chosen [dict create]
    dict for {tag outputs} $probes {
        foreach arc [dict get $session arcs] {
            set group_key [measure::group_key $arc]
            set states [control::range [llength [dict get $arc states]]]
            dict set chosen $tag $group_key [table::slowest_states $store $tag $group_key $states \
                [dict get $probes $tag [dict get $arc output]]]
        }
    }
    return $chosen
}

# a timing group's own slews and loads: its output's until a split of the group's own
proc table::axis {axes tag arc} {
    return [table::group_axis [dict get $axes $tag [dict get $arc output]] [measure::group_key $arc]]
}

proc table::group_axis {axis group_key} {
    if {[dict exists $axis groups $group_key]} {
        return [dict get $axis groups $group_key]
    }
    return [dict filter $axis key slews loads]
}

proc table::arcs {session axes} {
    set arcs {}
    foreach tag [dict keys $axes] {
        foreach arc [dict get $session arcs] {
            set axis [table::axis $axes $tag $arc]
            lappend arcs [list $tag $arc [measure::group_key $arc] [dict get $axis slews] [dict get $axis loads]]
        }
    }
    return $arcs
}

proc table::grid_runs {store session axes chosen} {
    set runs [dict create]
    foreach item [table::arcs $session $axes] {
        lassign $item tag arc group_key slews loads
        foreach state_index [dict get $chosen $tag $group_key] {
            set entry [list cell_rise $tag $group_key $state_index]
            set missing {}
            foreach slew $slews {
                foreach load $loads {
                    if {![dict exists $store $entry [table::key $slew $load]]} {
                        lappend missing [list $slew $load]
                    }
                }
            }
            if {[llength $missing] > 0} {
                dict set runs $tag $group_key $state_index $missing
            }
        }
    }
    return $runs
}

proc table::centre_states {store tag group_key chosen slews loads i j} {
    set corners {}
    foreach slew [lrange $slews $i $i+1] {
        foreach load [lrange $loads $j $j+1] {
            lappend corners [list $slew $load]
        }
    }
    return [table::slowest_states $store $tag $group_key $chosen $corners]
}

proc table::centre_runs {store session axes chosen screen} {
    set runs [dict create]
    foreach item [table::arcs $session $axes] {
        lassign $item tag arc group_key slews loads
        set wanted [table::wanted $store $tag $group_key [dict get $chosen $tag $group_key] $slews $loads $screen]
        foreach interval $wanted {
            lassign $interval i j
            set centre [list [table::centre {*}[lrange $slews $i $i+1]] [table::centre {*}[lrange $loads $j $j+1]]]
            set key [table::key {*}$centre]
            foreach state_index [table::centre_states $store $tag $group_key [dict get $chosen $tag $group_key] $slews $loads $i $j] {
                if {[dict exists $store [list cell_rise $tag $group_key $state_index] $key]} {
                    continue
                }
                set listed {}
                if {[dict exists $runs $tag $group_key $state_index]} {
                    set listed [dict get $runs $tag $group_key $state_index]
                }
                dict set runs $tag $group_key $state_index [list {*}$listed $centre]
            }
        }
    }
    return $runs
}

# the grid's estimate of the interpolation error at the centre of interval I, J: the bends along
# both axes, each the larger of its two neighbouring rows or columns. An axis of two points has
# no second difference, so it gives no estimate.
proc table::estimate {slews loads rows i j} {
    if {[llength $slews] < 3 || [llength $loads] < 3} {
        return ""
    }
    set alongslew 0.0
    foreach column [list $j [expr {$j + 1}]] {
        set values [lmap row $rows {lindex $row $column}]
        set alongslew [expr {max($alongslew, [table::bend $slews $values $i])}]
    }
    set alongload 0.0
    foreach index [list $i [expr {$i + 1}]] {
        set alongload [expr {max($alongload, [table::bend $loads [lindex $rows $index] $j])}]
    }
    return [list $alongslew $alongload]
}

# intervals whose centre must be simulated: those where, for any kind, the estimate reaches the
# screen's share of the refine bound at the interpolated value, or where there is no estimate
proc table::wanted {store tag group_key states slews loads screen} {
    variable kinds
    set matrices [lmap kind $kinds {table::matrix $store $kind $tag $group_key $states $slews $loads}]
    return [table::screened $slews $loads $matrices $screen]
}

proc table::screened {slews loads matrices screen} {
    lassign $screen bound share
    lassign $bound fraction floor
    set wanted {}
    foreach i [control::range [expr {[llength $slews] - 1}]] {
        foreach j [control::range [expr {[llength $loads] - 1}]] {
            set slew [table::centre [lindex $slews $i] [lindex $slews $i+1]]
            set load [table::centre [lindex $loads $j] [lindex $loads $j+1]]
            foreach rows $matrices {
                set estimate [table::estimate $slews $loads $rows $i $j]
                if {$estimate eq ""} {
                    lappend wanted [list $i $j]
                    break
                }
                set interpolated [table::interpolate $slews $loads $rows $slew $load]
                set allowed [expr {max($fraction * abs($interpolated), $floor)}]
                if {[tcl::mathop::+ {*}$estimate] >= $share * $allowed} {
                    lappend wanted [list $i $j]
                    break
                }
            }
        }
    }
    return $wanted
}

proc table::matrix {store kind tag group_key states slews loads} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set value [table::slowest $store $kind $tag $group_key $states $slew $load]
            if {$value eq ""} {
                error "[measure::label $group_key] has no $kind at slew $slew, load $load for every side state"
            }
            lappend row [lindex $value 0]
        }
        lappend rows $row
    }
    return $rows
}

# bilinear interpolation
proc table::interpolate {xs ys rows x y} {
    set i [table::interval $xs $x]
    set j [table::interval $ys $y]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $j]
    set y1 [lindex $ys $j+1]
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set v [expr {($y - $y0) / ($y1 - $y0)}]
    set f00 [lindex $rows $i $j]
    set f01 [lindex $rows $i $j+1]
    set f10 [lindex $rows $i+1 $j]
    set f11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

proc table::interval {values x} {
    set count [llength $values]
    if {$count < 2} {
        error "interpolation needs an index of two or more points"
    }
    if {$x < [lindex $values 0] || $x > [lindex $values end]} {
        error "$x lies outside the index [lindex $values 0] to [lindex $values end]"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$x < [lindex $values $index+1]} {
            return $index
        }
    }
    return [expr {$count - 2}]
}

proc table::outside {value reference bound} {
    lassign $bound fraction floor
    set error [expr {abs($value - $reference)}]
    return [expr {$error > max($fraction * abs($reference), $floor)}]
}

# bend from second differences
proc table::bend {xs values k} {
    set largest 0.0
    foreach first [list [expr {$k - 1}] $k] {
        if {$first < 0 || $first + 2 >= [llength $xs]} {
            continue
        }
        lassign [lrange $xs $first $first+2] x0 x1 x2
        lassign [lrange $values $first $first+2] f0 f1 f2
        set slope01 [expr {($f1 - $f0) / ($x1 - $x0)}]
        set slope12 [expr {($f2 - $f1) / ($x2 - $x1)}]
        set second [expr {2 * ($slope12 - $slope01) / ($x2 - $x0)}]
        set width [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        set largest [expr {max($largest, abs($second) * $width * $width / 8)}]
    }
    return $largest
}

proc table::review {store session axes chosen bound screen} {
    variable kinds
    set misses {}
    foreach item [table::arcs $session $axes] {
        lassign $item tag arc group_key slews loads
        set output [dict get $arc output]
        set states [dict get $chosen $tag $group_key]

        # simulated centres and the states each needs
        set matrices [lmap kind $kinds {table::matrix $store $kind $tag $group_key $states $slews $loads}]
        set required [dict create]
        foreach interval [table::screened $slews $loads $matrices $screen] {
            lassign $interval i j
            dict set required $i,$j [table::centre_states $store $tag $group_key $states $slews $loads $i $j]
        }

        # centres against interpolation
        foreach kind $kinds rows $matrices {
            dict for {interval needed} $required {
                lassign [split $interval ,] i j
                set slew [table::centre [lindex $slews $i] [lindex $slews $i+1]]
                set load [table::centre [lindex $loads $j] [lindex $loads $j+1]]
                set found [table::slowest $store $kind $tag $group_key $needed $slew $load]
                if {$found eq ""} {
                    error "[dict get $session cell] [dict get $arc input] to $output: no centre run at slew $slew, load $load"
                }
                set simulated [lindex $found 0]
                set interpolated [table::interpolate $slews $loads $rows $slew $load]
                if {![table::outside $interpolated $simulated $bound]} {
                    continue
                }

                # split along the axis with the larger bend, or both when neither bend reaches a quarter of
                # the miss
                lassign [table::estimate $slews $loads $rows $i $j] alongslew alongload
                if {$alongslew eq ""} {
                    set alongslew 0.0
                    set alongload 0.0
                }
                set error [expr {abs($interpolated - $simulated)}]
                set larger [expr {max($alongslew, $alongload)}]
                set both [expr {$larger < $error / 4}]
                lappend misses [dict create tag $tag output $output \
                    arc $group_key kind $kind i $i j $j \
                    slew $slew load $load simulated $simulated interpolated $interpolated \
                    error $error \
                    split_slew [expr {$both || $alongslew >= $alongload}] \
                    split_load [expr {$both || $alongload > $alongslew}]]
            }
        }
    }
    return $misses
}

# a split goes into the axes of the timing group that missed alone, since Liberty gives every
# group its own index
proc table::refine {axes misses} {
    foreach miss $misses {
        set tag [dict get $miss tag]
        set output [dict get $miss output]
        set group_key [dict get $miss arc]
        set group [table::group_axis [dict get $axes $tag $output] $group_key]
        foreach {split name value} [list split_slew slews [dict get $miss slew] split_load loads [dict get $miss load]] {
            if {[dict get $miss $split]} {
                dict set group $name [lsort -real -unique [list {*}[dict get $group $name] $value]]
            }
        }
        dict set axes $tag $output groups $group_key $group
    }
    return $axes
}

proc table::cell {store session axes chosen probes tag capacitances celldict area} {
    variable kinds
    variable delays
    # output pins
    set pins [dict create]
    foreach output [dict get $session outputs] {
        set axis [dict get $axes $tag $output]
        dict set pins $output [dict create direction output \
            function [dict get $celldict outputs $output] \
            max_transition [lindex [dict get $axis slews] end] max_capacitance [lindex [dict get $axis loads] end]]
    }

    # timing arcs
    set arcs {}
    set spreads {}
    set largest [dict create]
    foreach arc [dict get $session arcs] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set group_key [measure::group_key $arc]
        set axis [table::axis $axes $tag $arc]
        set slews [dict get $axis slews]
        set loads [dict get $axis loads]
        set entry [dict create related_pin $input pin $output timing_sense [dict get $arc timing_sense] \
            index_1 $slews index_2 $loads]
        foreach kind $kinds {
            dict set entry $kind [table::matrix $store $kind $tag $group_key [dict get $chosen $tag $group_key] $slews $loads]
        }
        lappend arcs $entry
        if {![dict exists $largest $input] || [lindex $slews end] > [dict get $largest $input]} {
            dict set largest $input [lindex $slews end]
        }

        # every state ran at the probe points, so the spread is taken there
        set states [control::range [llength [dict get $arc states]]]
        set spread {0.0 {} {}}
        foreach kind $delays {
            foreach point [dict get $probes $tag $output] {
                set found [table::slowest $store $kind $tag $group_key $states {*}$point]
                if {$found eq ""} {
                    error "$group_key has no $kind at probe point $point for every side state"
                }
                if {[lindex $found 1] > [lindex $spread 0]} {
                    set spread [list [lindex $found 1] $kind $point]
                }
            }
        }
        lappend spreads [list $group_key {*}$spread]
    }

    # input pins
    dict for {input capacitance} $capacitances {
        dict set pins $input [dict merge [dict create direction input] $capacitance \
            [dict create max_transition [dict get $largest $input]]]
    }
    return [dict create area $area pins $pins arcs $arcs spreads $spreads]
}

proc table::pin_capacitances {store session probes tag supply} {
    set capacitance [table::capacitance $store $session $probes $tag $supply]
    set pins [dict create]
    foreach input [dict get $session inputs] {
        if {![dict exists $capacitance $input]} {
            error "[dict get $session cell]: input $input drives no arc, so it has no capacitance"
        }
        set rise [dict get $capacitance $input rise]
        set fall [dict get $capacitance $input fall]
        dict set pins $input [dict create capacitance [expr {($rise + $fall) / 2}] \
            rise_capacitance $rise fall_capacitance $fall]
    }
    return $pins
}

proc table::capacitance {store session probes tag supply} {
    set capacitance [dict create]
    foreach arc [dict get $session arcs] {
        set input [dict get $arc input]
        set group_key [measure::group_key $arc]
        # centre probe
        set point [lindex [dict get $probes $tag [dict get $arc output]] 4]
        set key [table::key {*}$point]
        foreach state_index [control::range [llength [dict get $arc states]]] {
            foreach edge {rise fall} sign {-1 1} {
                set entry [list charge_$edge $tag $group_key $state_index]
                if {![dict exists $store $entry $key]} {
                    error "[dict get $session cell]: $group_key side state $state_index has no charge_$edge at the centre of the grid"
                }
                set charge [dict get $store $entry $key]
                # the source delivers charge on a rising edge and takes it back on a falling one, so a charge
                # of the other sign fails the point
                if {$sign * $charge <= 0} {
                    error "[dict get $session cell]: charge_$edge of $group_key side state $state_index at slew [lindex $point 0], load [lindex $point 1] is $charge C, of the wrong sign for a $edge edge"
                }
                set value [expr {$sign * $charge / $supply}]
                if {![dict exists $capacitance $input $edge] || $value > [dict get $capacitance $input $edge]} {
                    dict set capacitance $input $edge $value
                }
            }
        }
    }
    return $capacitance
}
