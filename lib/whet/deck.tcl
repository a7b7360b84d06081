namespace eval ::whet::deck {
    namespace export circuit render session supply_node template values
    namespace path ::whet
    variable supply_pins {VPWR vpwr VPB vpwr VGND vgnd VNB vgnd}
    variable fo4_cell sky130_fd_sc_hd__inv_1
}

proc deck::values {session} {
    return [dict create \
        CELL [dict get $session cell] CORNER [dict get $session corner] \
        MODELS [dict get $session models] PROCESS [dict get $session process] \
        NETLIST [dict get $session netlist] \
        VDD [lindex [dict get $session supplies] 0] TEMP [dict get $session temperature]]
}

# fill only upper-case {NAME} placeholders, because lower-case braces are ngspice expressions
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
    set path [file join [whet::root] decks $name.sp]
    if {![file readable $path]} {
        error "deck template $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::thresholds {header} {
    set thresholds [dict create]
    # input_threshold_pct_rise as input_rise
    foreach name [liberty::header_keys thresholds] {
        if {![dict exists $header $name]} {
            error "header has no $name"
        }
        dict set thresholds [regsub {_threshold_pct} $name ""] [expr {[dict get $header $name] / 100.0}]
    }
    return $thresholds
}

# full-swing ramp per unit slew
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

    # ramp driver only
    set waveform [dict get $header driver_waveform]
    if {[dict get $waveform driver_waveform_name] ne "ramp"} {
        error "driver waveform is [dict get $waveform driver_waveform_name], only a ramp is supported"
    }
    return [expr {[dict get $header slew_derate_from_library] / $rise}]
}

# cell beside the FO4 inverter
proc deck::session {cellname celldict pins corner paths header grid} {
    set session [deck::instance $cellname $celldict $pins $corner $paths $header $grid]
    dict set session fo4 [deck::fo4 $corner $paths $header $grid]
    return $session
}

# rename the inverter's pins so that its nodes, parameters and measures stand apart from the
# cell's
proc deck::fo4 {corner paths header grid} {
    variable fo4_cell
    set pins [lmap pin [kit::pins [dict get $paths netlist] $fo4_cell] {
        expr {$pin in {A Y} ? "FO4_$pin" : $pin}
    }]
    return [deck::instance $fo4_cell {class inverter outputs {FO4_Y (!FO4_A)}} $pins $corner $paths $header $grid]
}

proc deck::instance {cellname celldict pins corner paths header grid} {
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
        arcs [cell::groups $celldict] vectors [cell::vectors $celldict] \
        thresholds [deck::thresholds $header] ramp [deck::ramp $header] \
        derate [dict get $header slew_derate_from_library] \
        slews [dict get $grid slews] load_min [dict get $grid load_min] \
        load_count [dict get $grid load_count]]
}

# each input source holds its level parameter, also its DC value, after every reset, and alter
# sets a transient's ramp, a DC sweep or an AC drive on it until the next reset
proc deck::circuit {session} {
    set fo4 [dict get $session fo4]
    set cell [deck::parts $session]
    set inverter [deck::parts $fo4]
    # forcing source per output
    set resistances {}
    set forces {}
    foreach pin [dict get $session outputs] {
        set node [string tolower $pin]
        set resistance [control::lower rf_ $pin]
        lappend resistances "$resistance=[control::resistance free]"
        lappend forces "vforce_$node force_$node vgnd dc 0 ac 0" "rforce_$node $node force_$node {$resistance}"
    }

    # fill the arc deck
    set values [dict merge [deck::values $session] [dict create \
        RAMP [control::deck_number [dict get $session ramp]] \
        LEVELS ".param [join [list {*}[dict get $cell levels] {*}[dict get $inverter levels]]]" \
        LOADS ".param [join [list {*}[dict get $cell loads] {*}[dict get $inverter loads]]]" \
        RESISTANCES ".param [join $resistances]" \
        SOURCES [join [dict get $cell sources] \n] PINS [deck::nodes $session] \
        CAPACITORS [join [dict get $cell capacitors] \n] FORCES [join $forces \n] \
        FO4 [join [list {*}[dict get $inverter sources] "xfo4 [deck::nodes $fo4] [dict get $fo4 cell]" \
            {*}[dict get $inverter capacitors]] \n]]]
    return [deck::render [deck::template arc] $values]
}

proc deck::parts {session} {
    set parts [dict create levels {} sources {} loads {} capacitors {}]
    # input levels and sources
    foreach pin [dict get $session inputs] {
        set node [string tolower $pin]
        set low [control::lower lo_ $pin]
        set high [control::lower hi_ $pin]
        dict lappend parts levels "$low=0 $high=0"
        dict lappend parts sources "v$node $node vgnd dc {$low*vdd} ac 0 pwl(0 {$low*vdd} {t1} {$low*vdd} {t1+ramp} {$high*vdd})"
    }

    # output loads
    foreach pin [dict get $session outputs] {
        set load [control::lower cload_ $pin]
        dict lappend parts loads "$load=1f"
        dict lappend parts capacitors "$load [string tolower $pin] vgnd {$load}"
    }
    return $parts
}

proc deck::supply_node {pin} {
    variable supply_pins
    if {[dict exists $supply_pins $pin]} {
        return [dict get $supply_pins $pin]
    }
    return ""
}

# ports, supplies on rails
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
