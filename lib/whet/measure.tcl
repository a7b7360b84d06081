namespace eval ::whet::measure {
    namespace export fields group_key index label name parse
    namespace path ::whet
    variable point_kinds {cell_rise cell_fall rise_transition fall_transition charge_rise charge_fall}
    variable line_kinds {cmax slope intercept}
    variable ac_kinds {cin cpar}
    variable ring_kinds {period swing}
    variable curve_kinds {vtc}
    variable check_kinds {vil2 vih2 vm2 voh2 vol2}
    variable senses {negative_unate positive_unate}

    # fields of a name by kind, in the order that measure::kinds gives them
    variable field_counts [apply {{groups} {
        set counts [dict create]
        foreach {kinds count} $groups {
            foreach kind $kinds {
                dict set counts $kind $count
            }
        }
        return $counts
    }} [list $point_kinds 5 $line_kinds 4 $ac_kinds 4 $ring_kinds 3 $curve_kinds 5 $check_kinds 4 level 4]]
}

proc measure::parse {text expected deck} {
    # expected names
    set wanted [dict create]
    foreach name $expected {
        dict set wanted $name 1
    }
    set values [dict create]
    set number 0
    # a name with a colon is the session's own, and every other line is ngspice's chatter
    foreach line [split $text \n] {
        incr number
        if {![regexp {^(\S+:\S*) = (.*)$} $line -> name value]} {
            # a line that starts like a measure but is not one was cut or mixed with other output
            if {[regexp {^([a-z_]+):} $line -> kind] && $kind in [measure::kinds]} {
                error "$deck: line $number is garbled: '[string range $line 0 119]'"
            }
            continue
        }
        if {![dict exists $wanted $name]} {
            error "$deck: line $number prints $name, which the deck does not measure"
        }
        if {[dict exists $values $name]} {
            error "$deck: $name is printed twice (line $number)"
        }
        set value [string trim $value]
        if {$value eq "failed"} {
            error "$deck: measure $name failed"
        }
        numbers::finite "$deck: line $number: measure $name" $value decimal
        dict set values $name [numbers::real $value]
    }

    # missing measures
    set missing {}
    foreach name $expected {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        set shown [lrange $missing 0 4]
        if {[llength $missing] > 5} {
            lappend shown "and [expr {[llength $missing] - 5}] more"
        }
        error "$deck: [llength $missing] measures missing: [join $shown {, }]"
    }
    return $values
}

proc measure::kinds {} {
    variable field_counts
    return [dict keys $field_counts]
}

proc measure::name {kind tag args} {
    variable point_kinds
    variable line_kinds
    variable ring_kinds
    variable curve_kinds
    variable check_kinds
    measure::word $tag "supply tag"
    # rings and levels
    if {$kind in $ring_kinds} {
        if {[llength $args] != 1 || ![measure::index [lindex $args 0]]} {
            error "measure name: $kind takes a number of stages, got '$args'"
        }
        return $kind:$tag:[lindex $args 0]
    }
    if {$kind eq "level"} {
        if {[llength $args] != 2} {
            error "measure name: level takes an output and a vector, got '$args'"
        }
        lassign $args output vector
        measure::word $output output
        measure::slot $vector
        return level:$tag:$output:$vector
    }

    # arc names
    if {$kind in $point_kinds || $kind in $curve_kinds} {
        set count 3
        set takes "an arc and its sense, a side state and a point"
    } elseif {$kind in $line_kinds || $kind in $check_kinds || $kind eq "cin"} {
        set count 2
        set takes "an arc and its sense and a side state"
    } elseif {$kind eq "cpar"} {
        set count 2
        set takes "an arc and an input level"
    } else {
        error "measure name: unknown kind $kind"
    }
    if {[llength $args] != $count} {
        error "measure name: $kind takes $takes, got '$args'"
    }
    lassign $args arc state
    if {$kind eq "cpar"} {
        if {$state ni {0 1}} {
            error "measure name: cpar holds its input at level 0 or 1, not '$state'"
        }
        measure::pins $arc 2
    } else {
        measure::pins $arc 3
    }
    set name $kind:$tag:$arc
    foreach index [lrange $args 1 end] {
        measure::slot $index
        append name :$index
    }
    return $name
}

# INPUT.OUTPUT.SENSE of a timing group, from its input, output and timing_sense
proc measure::group_key {group} {
    set name [dict get $group input].[dict get $group output].[dict get $group timing_sense]
    measure::pins $name 3
    return $name
}

# A to Y negative_unate
proc measure::label {group_key} {
    lassign [split $group_key .] input output sense
    return [string trimright "$input to $output $sense"]
}

# the fields of an arc, with its sense where COUNT is three
proc measure::pins {arc count} {
    variable senses
    set fields [split $arc .]
    set form [expr {$count == 3 ? "INPUT.OUTPUT.SENSE" : "INPUT.OUTPUT"}]
    if {[llength $fields] != $count} {
        error "measure name: arc '$arc' is not $form"
    }
    foreach value [lrange $fields 0 1] label {input output} {
        measure::word $value $label
    }
    if {$count == 3 && [lindex $fields 2] ni $senses} {
        error "measure name: arc '$arc' has sense '[lindex $fields 2]', not [join $senses { or }]"
    }
    return $fields
}

proc measure::fields {name} {
    variable ring_kinds

    # plain fields
    set fields [split $name :]
    set kind [lindex $fields 0]
    foreach field [lrange $fields 1 end] {
        if {![regexp {^[A-Za-z0-9_.]+$} $field]} {
            error "measure $name has an empty or garbled field '$field'"
        }
    }
    set count [measure::field_count $name $kind]
    if {[llength $fields] != $count} {
        error "measure $name has [llength $fields] fields, $kind has $count"
    }

    if {$kind eq "level"} {
        lassign $fields kind tag output vector
        if {![measure::index $vector]} {
            error "measure $name has '$vector' where an index belongs"
        }
        return [dict create kind $kind tag $tag output $output vector $vector]
    }
    if {$kind in $ring_kinds} {
        lassign $fields kind tag stages
        if {![measure::index $stages]} {
            error "measure $name has '$stages' where a number of stages belongs"
        }
        return [dict create kind $kind tag $tag stages $stages]
    }
    return [measure::arc_fields $name $fields]
}

proc measure::field_count {name kind} {
    variable field_counts
    if {![dict exists $field_counts $kind]} {
        error "measure $name has an unknown kind"
    }
    return [dict get $field_counts $kind]
}

# the fields of a measure that names an arc
proc measure::arc_fields {name fields} {
    variable point_kinds
    variable curve_kinds
    lassign $fields kind tag arc state point
    set count [expr {$kind eq "cpar" ? 2 : 3}]
    if {[catch {measure::pins $arc $count} pins]} {
        error "measure $name names no arc [expr {$count == 3 ? "INPUT.OUTPUT.SENSE" : "INPUT.OUTPUT"}]"
    }
    foreach index [lrange $fields 3 end] {
        if {![measure::index $index]} {
            error "measure $name has '$index' where an index belongs"
        }
    }
    if {$kind eq "cpar"} {
        if {$state ni {0 1}} {
            error "measure $name has level '$state', cpar holds its input at 0 or 1"
        }
        return [dict create kind $kind tag $tag input [lindex $pins 0] output [lindex $pins 1] level $state]
    }
    set result [dict create kind $kind tag $tag input [lindex $pins 0] output [lindex $pins 1] \
        timing_sense [lindex $pins 2] state $state]
    if {$kind in $point_kinds || $kind in $curve_kinds} {
        dict set result point $point
    }
    return $result
}

proc measure::word {value label} {
    if {![regexp {^[A-Za-z0-9_]+$} $value]} {
        error "measure name: $label '$value' is not a plain name"
    }
}

proc measure::index {value} {
    return [regexp {^(0|[1-9][0-9]*)$} $value]
}

# number, loop variable or vector
proc measure::slot {value} {
    if {![measure::index $value] && ![regexp {^\$&?[a-z]+$} $value]} {
        error "measure name: index '$value' is neither a number nor a loop variable"
    }
}
