namespace eval ::whet::transfer {
    namespace export compare figures second_figures windows worst
    namespace path ::whet
    # unity-gain slope magnitude
    variable unity 1
    variable figures {vil vih vm nm_l nm_h}
}

proc transfer::crossings {points target} {
    set found {}
    set last ""
    foreach point $points {
        lassign $point x value
        set side [expr {$value > $target ? 1 : ($value < $target ? -1 : 0)}]
        # a point exactly on the target is no crossing by itself, so a curve that touches the target
        # and turns back is not counted
        if {$side == 0} {
            continue
        }
        if {$last ne "" && $side != [lindex $last 2]} {
            lassign $last x0 value0
            lappend found [expr {$x0 + ($target - $value0) * ($x - $x0) / ($value - $value0)}]
        }
        set last [list $x $value $side]
    }
    return $found
}

proc transfer::analyse {vin vout sense supply} {
    set target [transfer::target $sense]
    numbers::positive "transfer curve supply" $supply
    set points [transfer::points $vin $vout]

    # slope by central differences
    set slopes {}
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i-1] x0 y0
        lassign [lindex $points $i+1] x1 y1
        lappend slopes [list [lindex $points $i 0] [expr {($y1 - $y0) / ($x1 - $x0)}]]
    }
    set crossings [transfer::crossings $slopes $target]
    if {[llength $crossings] == 0} {
        error "transfer curve never reaches a slope of $target"
    }
    if {[llength $crossings] == 1} {
        error "transfer curve crosses a slope of $target once only, at [format %.4f [lindex $crossings 0]] V"
    }
    set vil [tcl::mathfunc::min {*}$crossings]
    set vih [tcl::mathfunc::max {*}$crossings]

    lassign [transfer::threshold $points $sense $supply] vm voh vol
    return [dict create vil $vil vih $vih vm $vm voh $voh vol $vol \
        nm_l [expr {$vil - $vol}] nm_h [expr {$voh - $vih}] crossings $crossings]
}

# target slope by sense
proc transfer::target {sense} {
    variable unity
    switch -- $sense {
        negative_unate {return [expr {-$unity}]}
        positive_unate {return $unity}
        default {error "transfer curve has sense '$sense', expected positive_unate or negative_unate"}
    }
}

# points sorted by input
proc transfer::points {vin vout} {
    if {[llength $vin] != [llength $vout]} {
        error "transfer curve has [llength $vin] inputs and [llength $vout] outputs"
    }
    if {[llength $vin] < 3} {
        error "transfer curve needs three points or more, got [llength $vin]"
    }

    set points {}
    set k 0
    foreach x $vin y $vout {
        numbers::finite "transfer curve point $k input" $x
        numbers::finite "transfer curve point $k output" $y
        lappend points [list [expr {double($x)}] [expr {double($y)}]]
        incr k
    }
    set points [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] == [lindex $points $i-1 0]} {
            error "transfer curve has two points at input [lindex $points $i 0] V"
        }
    }
    return $points
}

# rails and switching threshold, as vm, voh and vol
proc transfer::threshold {points sense supply} {
    set first [lindex $points 0 1]
    set final [lindex $points end 1]
    if {$sense eq "negative_unate"} {
        set voh $first
        set vol $final
        set level [lmap point $points {list [lindex $point 0] [expr {[lindex $point 1] - [lindex $point 0]}]}]
        set where "the output never equals the input"
    } else {
        set vol $first
        set voh $final
        set half [expr {$supply / 2.0}]
        set level [lmap point $points {list [lindex $point 0] [expr {[lindex $point 1] - $half}]}]
        set where "the output never crosses half the supply"
    }
    set thresholds [transfer::crossings $level 0.0]
    if {[llength $thresholds] == 0} {
        error "transfer curve has no V_M: $where"
    }
    if {[llength $thresholds] > 1} {
        error "transfer curve has [llength $thresholds] candidates for V_M, at [join [lmap x $thresholds {format %.4f $x}] {, }] V"
    }
    return [list [lindex $thresholds 0] $voh $vol]
}

proc transfer::supply {session tag} {
    foreach supply [dict get $session supplies] {
        if {[control::supply_tag $supply] eq $tag} {
            return $supply
        }
    }
    error "[dict get $session cell] is not run at supply $tag"
}

proc transfer::curve {session tag values arc state_index} {
    set supply [transfer::supply $session $tag]
    set vin [control::dc_inputs $supply]
    set vout {}
    foreach k [control::range [llength $vin]] {
        set name [measure::name vtc $tag [measure::group_key $arc] $state_index $k]
        if {![dict exists $values $name]} {
            error "the transfer sweep of [dict get $arc input] to [dict get $arc output], side state $state_index, at $tag has no point $k ($name)"
        }
        lappend vout [dict get $values $name]
    }
    return [list $vin $vout]
}

proc transfer::figures {session tag values arc state_index} {
    lassign [transfer::curve $session $tag $values $arc $state_index] vin vout
    set state [lindex [dict get $arc states] $state_index]
    if {$state eq ""} {
        error "[dict get $arc input] to [dict get $arc output] has no side state $state_index"
    }
    return [transfer::analyse $vin $vout [dict get $state sense] [transfer::supply $session $tag]]
}

proc transfer::windows {results} {
    set windows [dict create]
    dict for {tag arcs} $results {
        dict for {group_key states} $arcs {
            dict for {state_index figures} $states {
                foreach figure {vil vih vm} {
                    dict set windows $tag $group_key $state_index $figure [dict get $figures $figure]
                }
            }
        }
    }
    return $windows
}

proc transfer::second_figures {tag values arc state_index} {
    set figures [dict create]
    foreach kind {vil2 vih2 vm2 voh2 vol2} {
        set name [measure::name $kind $tag [measure::group_key $arc] $state_index]
        if {![dict exists $values $name]} {
            error "the second measurement of [dict get $arc input] to [dict get $arc output], side state $state_index, at $tag has no $name"
        }
        dict set figures [string range $kind 0 end-1] [dict get $values $name]
    }
    dict set figures nm_l [expr {[dict get $figures vil] - [dict get $figures vol]}]
    dict set figures nm_h [expr {[dict get $figures voh] - [dict get $figures vih]}]
    return $figures
}

proc transfer::worst {states} {
    if {[dict size $states] == 0} {
        error "no side state to judge"
    }
    set worst ""
    foreach state_index [lsort -integer [dict keys $states]] {
        set figures [dict get $states $state_index]
        foreach figure {nm_l nm_h} {
            if {![dict exists $figures $figure]} {
                error "side state $state_index has no $figure"
            }
            numbers::finite "side state $state_index $figure" [dict get $figures $figure]
        }
        set margin [expr {min([dict get $figures nm_l], [dict get $figures nm_h])}]
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $state_index $margin]
        }
    }
    return [lindex $worst 0]
}

proc transfer::compare {first second bound_mv} {
    variable figures
    numbers::positive "noise margin bound in mV" $bound_mv
    set result [dict create]
    foreach figure $figures {
        foreach {label set} [list first $first second $second] {
            if {![dict exists $set $figure]} {
                error "the $label measurement has no $figure"
            }
            numbers::finite "the $label measurement's $figure" [dict get $set $figure]
        }
        set one [dict get $first $figure]
        set two [dict get $second $figure]
        set difference [expr {1000.0 * ($one - $two)}]
        dict set result $figure [dict create first $one second $two difference_mv $difference \
            pass [expr {abs($difference) <= $bound_mv}]]
    }
    return $result
}
