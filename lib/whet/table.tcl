namespace eval table {
    variable slew_min 5e-12
    variable slew_max 1.5e-9
    variable load_min 0.5e-15
    variable points 7
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    # refinement below half the arc bound, and the arc bound itself after the last pass
    variable refine_bound {0.025 1e-12}
    variable arc_bound {0.05 2e-12}
    variable passes 3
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

proc table::grid {} {
    variable slew_min
    variable slew_max
    variable load_min
    variable points
    return [dict create slews [table::geometric $slew_min $slew_max $points] load_min $load_min load_count $points]
}

proc table::key {slew load} {
    return [format "%.6e %.6e" $slew $load]
}

proc table::centre {low high} {
    return [expr {($low + $high) / 2.0}]
}

# the axes of each supply and output from the sizing pass: the slowest arc and side state,
# whose output slew reaches the largest table slew at the smallest load, sets the load axis,
# so max_transition holds up to max_capacitance in every state
proc table::size {session values} {
    set axes [dict create]
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        foreach output [dict get $session outputs] {
            set slowest {}
            foreach arc [dict get $session arcs] {
                if {[dict get $arc output] ne $output} {
                    continue
                }
                set input [dict get $arc input]
                foreach stateindex [control::range [llength [dict get $arc states]]] {
                    set line [dict create sized_by [list $input $stateindex]]
                    foreach kind {cmax slope intercept} {
                        dict set line $kind [dict get $values [measure::name $kind $tag $input $output $stateindex]]
                    }
                    if {$slowest eq "" || [dict get $line cmax] < [dict get $slowest cmax]} {
                        set slowest $line
                    }
                }
            }
            if {$slowest eq ""} {
                error "output $output of [dict get $session cell] has no arc to size it by"
            }
            set cmax [dict get $slowest cmax]
            if {$cmax <= [dict get $session load_min]} {
                error "output $output of [dict get $session cell] reaches the largest slew at $cmax F, not above the smallest load"
            }
            dict set axes $tag $output [dict create slews [dict get $session slews] \
                loads [table::geometric [dict get $session load_min] $cmax [dict get $session load_count]] \
                slope [dict get $slowest slope] intercept [dict get $slowest intercept] \
                sized_by [dict get $slowest sized_by]]
        }
    }
    return $axes
}

# file every table value of a session under its arc, side state and point; a transition is
# the time between the slew thresholds divided by the derate, as the input ramp is built
proc table::collect {store session axes values} {
    variable kinds
    set derate [dict get $session derate]
    dict for {name value} $values {
        set fields [measure::fields $name]
        set kind [dict get $fields kind]
        if {$kind ni $kinds} {
            continue
        }
        set tag [dict get $fields tag]
        set output [dict get $fields output]
        set arcname [dict get $fields input].$output
        set where [dict get $fields where]
        set indices [dict get $fields indices]
        set axis [dict get $axes $tag $output]
        set slews [dict get $axis slews]
        set loads [dict get $axis loads]
        switch -- $where {
            g - c {
                lassign $indices i j
                set last [expr {$where eq "c" ? 2 : 1}]
                if {$i > [llength $slews] - $last || $j > [llength $loads] - $last} {
                    error "measure $name lies past the grid of $tag $output"
                }
                if {$where eq "g"} {
                    set slew [lindex $slews $i]
                    set load [lindex $loads $j]
                } else {
                    set slew [table::centre [lindex $slews $i] [lindex $slews $i+1]]
                    set load [table::centre [lindex $loads $j] [lindex $loads $j+1]]
                }
            }
            r {
                set listed [dict get $session points $tag $output]
                set k [lindex $indices 0]
                if {$k >= [llength $listed]} {
                    error "measure $name lies past the listed points of $tag $output"
                }
                lassign [lindex $listed $k] slew load
            }
        }
        if {$kind in {rise_transition fall_transition}} {
            set value [expr {$value / $derate}]
        }
        dict set store [list $kind $tag $arcname [dict get $fields state]] [table::key $slew $load] $value
    }
    return $store
}

# the slowest side state at one point, and the spread between fastest and slowest
proc table::slowest {store kind tag arc slew load} {
    set arcname [dict get $arc input].[dict get $arc output]
    set found {}
    foreach stateindex [control::range [llength [dict get $arc states]]] {
        set entry [list $kind $tag $arcname $stateindex]
        set key [table::key $slew $load]
        if {[dict exists $store $entry $key]} {
            lappend found [dict get $store $entry $key]
        }
    }
    if {[llength $found] != [llength [dict get $arc states]]} {
        return {}
    }
    set high [tcl::mathfunc::max {*}$found]
    return [list $high [expr {$high - [tcl::mathfunc::min {*}$found]}]]
}

proc table::matrix {store kind tag arc slews loads} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set value [table::slowest $store $kind $tag $arc $slew $load]
            if {$value eq ""} {
                error "[dict get $arc input] to [dict get $arc output] has no $kind at slew $slew, load $load for every side state"
            }
            lappend row [lindex $value 0]
        }
        lappend rows $row
    }
    return $rows
}

# bilinear interpolation inside the table, the last interval serving a point on the far edge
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

# the error of linear interpolation at the middle of interval K of one row, from the second
# divided differences of the triples on either side of it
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

# every interval whose bilinear interpolation misses the run at its centre by more than BOUND,
# with the axis to split
proc table::review {store session axes bound} {
    variable kinds
    set misses {}
    dict for {tag outputs} $axes {
        foreach arc [dict get $session arcs] {
            set output [dict get $arc output]
            if {![dict exists $outputs $output]} {
                continue
            }
            set slews [dict get $outputs $output slews]
            set loads [dict get $outputs $output loads]
            foreach kind $kinds {
                set rows [table::matrix $store $kind $tag $arc $slews $loads]
                foreach i [control::range [expr {[llength $slews] - 1}]] {
                    foreach j [control::range [expr {[llength $loads] - 1}]] {
                        set slew [table::centre [lindex $slews $i] [lindex $slews $i+1]]
                        set load [table::centre [lindex $loads $j] [lindex $loads $j+1]]
                        set found [table::slowest $store $kind $tag $arc $slew $load]
                        if {$found eq ""} {
                            error "[dict get $session cell] [dict get $arc input] to $output: no centre run at slew $slew, load $load"
                        }
                        set simulated [lindex $found 0]
                        set interpolated [table::interpolate $slews $loads $rows $slew $load]
                        if {![table::outside $interpolated $simulated $bound]} {
                            continue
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
                        # the axis with the larger bend, or both where neither explains the miss
                        set error [expr {abs($interpolated - $simulated)}]
                        set larger [expr {max($alongslew, $alongload)}]
                        set both [expr {$larger < $error / 4}]
                        lappend misses [dict create tag $tag output $output \
                            arc [dict get $arc input].$output kind $kind i $i j $j \
                            slew $slew load $load simulated $simulated interpolated $interpolated \
                            error $error \
                            split_slew [expr {$both || $alongslew >= $alongload}] \
                            split_load [expr {$both || $alongload > $alongslew}] \
                            centre_slew $slew centre_load $load]
                    }
                }
            }
        }
    }
    return $misses
}

# split each missed interval on the axes its review named; returns the new axes and the
# grid points and centres that no pass has run yet
proc table::refine {store session axes misses} {
    set split [dict create]
    foreach miss $misses {
        set tag [dict get $miss tag]
        set output [dict get $miss output]
        dict set split $tag $output slews {}
        dict set split $tag $output loads {}
    }
    foreach miss $misses {
        set tag [dict get $miss tag]
        set output [dict get $miss output]
        if {[dict get $miss split_slew]} {
            dict set split $tag $output slews [dict get $miss centre_slew] 1
        }
        if {[dict get $miss split_load]} {
            dict set split $tag $output loads [dict get $miss centre_load] 1
        }
    }
    set points [dict create]
    dict for {tag outputs} $split {
        dict for {output added} $outputs {
            set axis [dict get $axes $tag $output]
            set slews [lsort -real -unique [concat [dict get $axis slews] [dict keys [dict get $added slews]]]]
            set loads [lsort -real -unique [concat [dict get $axis loads] [dict keys [dict get $added loads]]]]
            dict set axes $tag $output slews $slews
            dict set axes $tag $output loads $loads

            set wanted {}
            foreach slew $slews {
                foreach load $loads {
                    lappend wanted [list $slew $load]
                }
            }
            foreach slow [lrange $slews 0 end-1] fast [lrange $slews 1 end] {
                foreach near [lrange $loads 0 end-1] far [lrange $loads 1 end] {
                    lappend wanted [list [table::centre $slow $fast] [table::centre $near $far]]
                }
            }
            set arc {}
            foreach candidate [dict get $session arcs] {
                if {[dict get $candidate output] eq $output} {
                    set arc $candidate
                    break
                }
            }
            set entry [list cell_rise $tag [dict get $arc input].$output 0]
            set missing {}
            foreach point $wanted {
                set key [table::key {*}$point]
                if {![dict exists $store $entry $key] && $key ni [lmap known $missing {table::key {*}$known}]} {
                    lappend missing $point
                }
            }
            if {[llength $missing] > 0} {
                dict set points $tag $output $missing
            }
        }
    }
    return [list $axes $points]
}

# Liberty entries of one cell at one supply
proc table::cell {store session axes values supply celldict area} {
    variable kinds
    set tag [control::supply_tag $supply]
    set pins [dict create]
    foreach output [dict get $session outputs] {
        set axis [dict get $axes $tag $output]
        dict set pins $output [dict create direction output \
            function [dict get $celldict outputs $output] \
            max_transition [lindex [dict get $axis slews] end] max_capacitance [lindex [dict get $axis loads] end]]
    }

    set arcs {}
    set spreads {}
    set largest [dict create]
    foreach arc [dict get $session arcs] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set axis [dict get $axes $tag $output]
        set slews [dict get $axis slews]
        set loads [dict get $axis loads]
        set entry [dict create related_pin $input pin $output timing_sense [dict get $arc timing_sense] \
            index_1 $slews index_2 $loads]
        foreach kind $kinds {
            dict set entry $kind [table::matrix $store $kind $tag $arc $slews $loads]
        }
        lappend arcs $entry
        if {![dict exists $largest $input] || [lindex $slews end] > [dict get $largest $input]} {
            dict set largest $input [lindex $slews end]
        }

        set spread 0.0
        foreach kind {cell_rise cell_fall} {
            foreach slew $slews {
                foreach load $loads {
                    set spread [expr {max($spread, [lindex [table::slowest $store $kind $tag $arc $slew $load] 1])}]
                }
            }
        }
        lappend spreads [list $input $output $spread]
    }

    set capacitance [table::capacitance $session $values $tag $supply]
    foreach input [dict get $session inputs] {
        if {![dict exists $capacitance $input]} {
            error "[dict get $session cell]: input $input drives no arc, so it has no capacitance"
        }
        set rise [dict get $capacitance $input rise]
        set fall [dict get $capacitance $input fall]
        dict set pins $input [dict create direction input capacitance [expr {($rise + $fall) / 2}] \
            rise_capacitance $rise fall_capacitance $fall max_transition [dict get $largest $input]]
    }
    return [dict create area $area pins $pins arcs $arcs spreads $spreads]
}

# charge over swing at the middle grid point, the largest over arcs and side states; the
# source delivers charge on the rising edge and takes it back on the falling one, so a charge
# of the other sign means its window caught the other edge and the point fails
proc table::capacitance {session values tag supply} {
    set slewmiddle [expr {[llength [dict get $session slews]] / 2}]
    set loadmiddle [expr {[dict get $session load_count] / 2}]
    set capacitance [dict create]
    foreach arc [dict get $session arcs] {
        set input [dict get $arc input]
        foreach stateindex [control::range [llength [dict get $arc states]]] {
            foreach edge {rise fall} sign {-1 1} {
                set name [measure::name charge_$edge $tag $input [dict get $arc output] $stateindex g $slewmiddle $loadmiddle]
                set charge [dict get $values $name]
                if {$sign * $charge <= 0} {
                    error "[dict get $session cell]: $name is $charge C, of the wrong sign for a $edge edge, so its window did not hold that edge"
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
