namespace eval ::whet::cell {
    namespace export check_pins classes groups inputs load vectors
    namespace path ::whet
    variable classes {inverter nand_nor aoi_mux xor_adder}
    variable supplies {VGND VNB VPB VPWR}

    # parser state per function
    variable text {}
    variable tokens {}
    variable position 0
}

proc cell::load {path} {
    # read the table
    if {![file readable $path]} {
        error "cell table $path: cannot read the file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set cells [dict create]
    set number 0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        lassign [cell::entry "$path:$number" $line $cells] name entry
        dict set cells $name $entry
    }

    if {[dict size $cells] == 0} {
        error "cell table $path: no cells"
    }
    return $cells
}

# one line of the table, as its name and entry
proc cell::entry {where line cells} {
    variable classes

    # name and class
    if {[catch {llength $line} count]} {
        error "$where: not a Tcl list ($count)"
    }
    if {$count < 3} {
        error "$where: expected a name, a class and at least one {output function} pair, got $count fields"
    }
    set fields [lassign $line name class]

    if {$class ni $classes} {
        error "$where: unknown class \"$class\" for $name, expected one of $classes"
    }
    if {[dict exists $cells $name]} {
        error "$where: cell $name is listed twice"
    }
    set outputs [cell::outputs $where $name $fields]

    # no output feeds a function
    set inputs [CellInputs $outputs]
    foreach output [dict keys $outputs] {
        if {$output in $inputs} {
            error "$where: $name: output $output is also used as an input"
        }
    }

    # a named input with no effect hides a missing arc
    set entry [dict create class $class outputs $outputs]
    set used {}
    foreach arc [arcs $entry] {
        lappend used [list [dict get $arc output] [dict get $arc input]]
    }
    dict for {output function} $outputs {
        foreach input [inputs $function] {
            if {[list $output $input] ni $used} {
                error "$where: $name: output $output does not depend on input $input of its function"
            }
        }
    }
    return [list $name $entry]
}

# outputs and their functions
proc cell::outputs {where name fields} {
    set outputs [dict create]
    foreach pair $fields {
        if {[llength $pair] != 2} {
            error "$where: $name: expected {output function}, got {$pair} with [llength $pair] fields"
        }
        lassign $pair output function
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $output]} {
            error "$where: $name: bad output name \"$output\""
        }
        if {[dict exists $outputs $output]} {
            error "$where: $name: output $output is given twice"
        }
        if {[catch {parse $function} message]} {
            error "$where: $name output $output: $message"
        }
        dict set outputs $output $function
    }
    return $outputs
}

proc cell::classes {} {
    variable classes
    return $classes
}

proc cell::parse {function} {
    variable text $function
    variable tokens [Tokens $function]
    variable position 0

    if {[llength $tokens] == 0} {
        error "function \"$function\" is empty"
    }
    set tree [ParseOr]
    if {$position < [llength $tokens]} {
        Garbled "unexpected \"[lindex $tokens $position 1]\""
    }
    return $tree
}

proc cell::inputs {function} {
    return [lsort -unique [TreePins [parse $function]]]
}

proc cell::evaluate {function assignment} {
    return [Value [parse $function] $assignment]
}

proc cell::arcs {celldict} {
    set arcs {}
    dict for {output function} [dict get $celldict outputs] {
        set tree [parse $function]
        set inputs [lsort -unique [TreePins $tree]]
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]

            # side states passing the input
            set states {}
            set senses {}
            for {set count 0} {$count < (1 << [llength $others])} {incr count} {
                set side [Assignment $others $count]
                set low [Value $tree [dict replace $side $input 0]]
                set high [Value $tree [dict replace $side $input 1]]
                if {$low == $high} {
                    continue
                }
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend states [dict create side $side sense $sense]
                lappend senses $sense
            }
            if {[llength $states] == 0} {
                continue
            }

            # timing sense of the arc
            set senses [lsort -unique $senses]
            set timing_sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create output $output input $input \
                timing_sense $timing_sense states $states]
        }
    }
    return $arcs
}

# one timing group per arc and sense, negative first as the kit writes them, each holding the
# side states of its own sense
proc cell::groups {celldict} {
    set groups {}
    foreach arc [cell::arcs $celldict] {
        foreach sense {negative_unate positive_unate} {
            set states {}
            foreach state [dict get $arc states] {
                if {[dict get $state sense] eq $sense} {
                    lappend states $state
                }
            }
            if {[llength $states] == 0} {
                continue
            }
            lappend groups [dict create output [dict get $arc output] input [dict get $arc input] \
                timing_sense $sense arc_sense [dict get $arc timing_sense] states $states]
        }
    }
    return $groups
}

proc cell::vectors {celldict} {
    set outputs [dict get $celldict outputs]
    set inputs [CellInputs $outputs]
    set trees [dict map {output function} $outputs {parse $function}]

    set vectors {}
    for {set count 0} {$count < (1 << [llength $inputs])} {incr count} {
        set assignment [Assignment $inputs $count]
        set values [dict map {output tree} $trees {Value $tree $assignment}]
        lappend vectors [dict create inputs $assignment outputs $values]
    }
    return $vectors
}

proc cell::check_pins {celldict pins} {
    variable supplies

    set outputs [dict keys [dict get $celldict outputs]]
    set inputs [CellInputs [dict get $celldict outputs]]

    # table pins are ports
    foreach pin [concat $outputs $inputs] {
        if {$pin in $supplies} {
            error "table pin $pin is a supply port of the subcircuit"
        }
        if {$pin ni $pins} {
            error "table pin $pin is not a port of the subcircuit ($pins)"
        }
    }

    # ports are table pins
    foreach port $pins {
        if {$port ni $supplies && $port ni $outputs && $port ni $inputs} {
            error "subcircuit port $port is neither an input nor an output of the table"
        }
    }
    return
}

proc cell::CellInputs {outputs} {
    set inputs {}
    dict for {output function} $outputs {
        lappend inputs {*}[inputs $function]
    }
    return [lsort -unique $inputs]
}

# first name is the most significant bit
proc cell::Assignment {names count} {
    set assignment [dict create]
    set last [expr {[llength $names] - 1}]
    foreach name $names {
        dict set assignment $name [expr {($count >> $last) & 1}]
        incr last -1
    }
    return $assignment
}

proc cell::TreePins {tree} {
    switch -- [lindex $tree 0] {
        pin {return [list [lindex $tree 1]]}
        const {return {}}
        not {return [TreePins [lindex $tree 1]]}
        default {
            return [concat [TreePins [lindex $tree 1]] [TreePins [lindex $tree 2]]]
        }
    }
}

proc cell::Value {tree assignment} {
    lassign $tree kind first second
    switch -- $kind {
        pin {
            if {![dict exists $assignment $first]} {
                error "pin $first is missing from the assignment {$assignment}"
            }
            set value [dict get $assignment $first]
            if {$value ne "0" && $value ne "1"} {
                error "pin $first has value \"$value\", expected 0 or 1"
            }
            return $value
        }
        const {return $first}
        not {return [expr {![Value $first $assignment]}]}
        and {return [expr {[Value $first $assignment] & [Value $second $assignment]}]}
        or {return [expr {[Value $first $assignment] | [Value $second $assignment]}]}
        xor {return [expr {[Value $first $assignment] ^ [Value $second $assignment]}]}
    }
}

proc cell::Tokens {function} {
    set tokens {}
    set offset 0
    set length [string length $function]
    while {$offset < $length} {
        set rest [string range $function $offset end]
        if {[regexp {^\s+} $rest space]} {
            incr offset [string length $space]
            continue
        }
        if {[regexp {^[A-Za-z0-9_]+} $rest word]} {
            if {$word eq "0" || $word eq "1"} {
                lappend tokens [list const $word $offset]
            } elseif {[regexp {^[A-Za-z_]} $word]} {
                lappend tokens [list pin $word $offset]
            } else {
                error "function \"$function\": bad name \"$word\" at character $offset"
            }
            incr offset [string length $word]
            continue
        }
        set character [string index $rest 0]
        if {[string first $character "!'&*|+^()"] < 0} {
            error "function \"$function\": unexpected character \"$character\" at character $offset"
        }
        lappend tokens [list $character $character $offset]
        incr offset
    }
    return $tokens
}

proc cell::Garbled {message} {
    variable text
    variable tokens
    variable position
    if {$position < [llength $tokens]} {
        set at "at character [lindex $tokens $position 2]"
    } else {
        set at "at the end"
    }
    error "function \"$text\": $message $at"
}

proc cell::Peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position 0]
}

proc cell::Next {} {
    variable position
    incr position
}

# Liberty binds ! and ' first, then ^, then & * and juxtaposition, then | +
proc cell::ParseOr {} {
    set tree [ParseAnd]
    while {[Peek] in {| +}} {
        Next
        set tree [list or $tree [ParseAnd]]
    }
    return $tree
}

proc cell::ParseAnd {} {
    set tree [ParseXor]
    while 1 {
        set kind [Peek]
        if {$kind in {& *}} {
            Next
        } elseif {$kind ni {pin const ( !}} {
            break
        }
        set tree [list and $tree [ParseXor]]
    }
    return $tree
}

proc cell::ParseXor {} {
    set tree [ParseNot]
    while {[Peek] eq "^"} {
        Next
        set tree [list xor $tree [ParseNot]]
    }
    return $tree
}

proc cell::ParseNot {} {
    if {[Peek] eq "!"} {
        Next
        return [list not [ParseNot]]
    }
    set tree [ParseTerm]
    while {[Peek] eq "'"} {
        Next
        set tree [list not $tree]
    }
    return $tree
}

proc cell::ParseTerm {} {
    variable tokens
    variable position
    lassign [lindex $tokens $position] kind word
    switch -- $kind {
        pin {
            Next
            return [list pin $word]
        }
        const {
            Next
            return [list const $word]
        }
        ( {
            Next
            set tree [ParseOr]
            if {[Peek] ne ")"} {
                Garbled "expected \")\""
            }
            Next
            return $tree
        }
        default {
            Garbled "expected a pin, 0, 1, ! or ("
        }
    }
}
