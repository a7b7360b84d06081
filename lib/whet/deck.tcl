namespace eval deck {
    variable supply_pins {VPWR vpwr VPB vpwr VGND vgnd VNB vgnd}
}

# the placeholders that every circuit of a session fills alike
proc deck::values {session} {
    return [dict create \
        CELL [dict get $session cell] CORNER [dict get $session corner] \
        MODELS [dict get $session models] PROCESS [dict get $session process] \
        NETLIST [dict get $session netlist] \
        VDD [lindex [dict get $session supplies] 0] TEMP [dict get $session temperature]]
}

# fill {NAME} placeholders; lower-case braces are ngspice expressions and stay
proc deck::render {template values} {
    set text $template
    dict for {name value} $values {
        set text [string map [list "{$name}" $value] $text]
    }
    if {[regexp {\{([A-Z][A-Z_0-9]*)\}} $text -> name]} {
        error "deck template leaves placeholder {$name} unfilled"
    }
    return $text
}

proc deck::template {name} {
    set path [file join $::whet::root decks $name.sp]
    if {![file readable $path]} {
        error "deck template $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# thresholds as fractions of the supply, and the full-swing ramp time per unit of table slew
proc deck::thresholds {header} {
    set thresholds [dict create]
    foreach {key name} {
        input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_rise slew_upper_threshold_pct_rise slew_upper_fall slew_upper_threshold_pct_fall
    } {
        if {![dict exists $header $name]} {
            error "header has no $name"
        }
        dict set thresholds $key [expr {[dict get $header $name] / 100.0}]
    }
    return $thresholds
}

proc deck::ramp {header} {
    set thresholds [deck::thresholds $header]
    set rise [expr {[dict get $thresholds slew_upper_rise] - [dict get $thresholds slew_lower_rise]}]
    set fall [expr {[dict get $thresholds slew_upper_fall] - [dict get $thresholds slew_lower_fall]}]
    if {$rise <= 0 || $fall <= 0} {
        error "slew thresholds give no rising span (lower [dict get $thresholds slew_lower_rise], upper [dict get $thresholds slew_upper_rise]) or falling span (lower [dict get $thresholds slew_lower_fall], upper [dict get $thresholds slew_upper_fall])"
    }
    if {abs($rise - $fall) > 1e-9} {
        error "rise and fall slew thresholds differ, so one input ramp can't serve both edges"
    }
    set waveform [dict get $header driver_waveform]
    if {[dict get $waveform driver_waveform_name] ne "ramp"} {
        error "driver waveform is [dict get $waveform driver_waveform_name], only a ramp is supported"
    }
    return [expr {[dict get $header slew_derate_from_library] / $rise}]
}

# one session: a cell at every supply of a corner spec
proc deck::session {cellname celldict pins corner paths header grid} {
    set inputs {}
    set outputs {}
    dict for {output function} [dict get $celldict outputs] {
        lappend outputs $output
        foreach pin [cell::inputs $function] {
            if {$pin ni $inputs} {
                lappend inputs $pin
            }
        }
    }
    return [dict create \
        cell $cellname corner [dict get $corner spec] \
        process [dict get $corner process] temperature [dict get $corner temperature] \
        supplies [dict get $corner supplies] \
        models [dict get $paths models] netlist [dict get $paths netlist] \
        pins $pins inputs [lsort $inputs] outputs $outputs \
        arcs [cell::arcs $celldict] vectors [cell::vectors $celldict] \
        thresholds [deck::thresholds $header] ramp [deck::ramp $header] \
        derate [dict get $header slew_derate_from_library] \
        slews [dict get $grid slews] load_min [dict get $grid load_min] \
        load_count [dict get $grid load_count]]
}

# the circuit of a live session; every pass reaches it as a block on standard input
proc deck::circuit {session} {
    set levels {}
    set sources {}
    foreach pin [dict get $session inputs] {
        set node [string tolower $pin]
        set low [control::lower lo_ $pin]
        set high [control::lower hi_ $pin]
        lappend levels "$low=0 $high=0"
        lappend sources "v$node $node vgnd pwl(0 {$low*vdd} {t1} {$low*vdd} {t1+ramp} {$high*vdd} {t2} {$high*vdd} {t2+ramp} {$low*vdd})"
    }
    set loads {}
    set capacitors {}
    foreach pin [dict get $session outputs] {
        set load [control::lower cload_ $pin]
        lappend loads "$load=1f"
        lappend capacitors "$load [string tolower $pin] vgnd {$load}"
    }
    set values [dict merge [deck::values $session] [dict create \
        RAMP [control::number [dict get $session ramp]] \
        LEVELS ".param [join $levels]" LOADS ".param [join $loads]" \
        SOURCES [join $sources \n] PINS [deck::nodes $session] CAPACITORS [join $capacitors \n]]]
    return [deck::render [deck::template arc] $values]
}

# the subcircuit's ports in order, supplies tied to the rails
proc deck::nodes {session} {
    variable supply_pins
    set nodes {}
    foreach pin [dict get $session pins] {
        if {[dict exists $supply_pins $pin]} {
            lappend nodes [dict get $supply_pins $pin]
        } else {
            lappend nodes [string tolower $pin]
        }
    }
    return [join $nodes]
}

# small-signal circuit; each output reaches its forcing source through a resistor that the
# block sets large while the output is free and small while it is forced
proc deck::ac_circuit {session} {
    set sources {}
    foreach pin [dict get $session inputs] {
        set node [string tolower $pin]
        lappend sources "v$node $node vgnd dc 0 ac 0"
    }
    set resistances {}
    set forces {}
    foreach pin [dict get $session outputs] {
        set node [string tolower $pin]
        set resistance [control::lower rf_ $pin]
        lappend resistances "$resistance=$control::free_resistance"
        lappend forces "vforce_$node force_$node vgnd dc 0 ac 0" "rforce_$node $node force_$node {$resistance}"
    }
    set values [dict merge [deck::values $session] [dict create \
        RESISTANCES ".param [join $resistances]" SOURCES [join $sources \n] \
        PINS [deck::nodes $session] FORCES [join $forces \n]]]
    return [deck::render [deck::template ac] $values]
}
