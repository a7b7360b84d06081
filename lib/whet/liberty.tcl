namespace eval ::whet::liberty {
    namespace export capacitive_load_unit header_keys numbers parse pin_capacitances text
    namespace path ::whet
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3 M 1e6}
    # the library header's keys, in the order the kit and the writer give them
    variable header_units {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit}
    variable header_thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable header_parts {units thresholds numbers scalars all}
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable senses {positive_unate negative_unate non_unate}

    # no cell has a 1 us delay or a 1 nF load, so a value that large is most
    # likely already in the header's units and is refused rather than scaled
    variable largest_time 1e-6
    variable largest_capacitance 1e-9
}

# written beside its place and renamed, as every output of a run is
proc liberty::write {library path} {
    return [files::write_whole $path [text $library]]
}

# the header's keys: its units, its thresholds, the numbers (the thresholds and the slew
# derate), the scalars (units, load unit and numbers) or all, which adds the driver waveform
proc liberty::header_keys {part} {
    variable header_units
    variable header_thresholds
    variable header_parts
    set numbers [list {*}$header_thresholds slew_derate_from_library]
    set scalars [list {*}$header_units capacitive_load_unit {*}$numbers]
    switch -- $part {
        units {return $header_units}
        thresholds {return $header_thresholds}
        numbers {return $numbers}
        scalars {return $scalars}
        all {return [list {*}$scalars driver_waveform]}
    }
    error "header part '$part' is not one of [join $header_parts {, }]"
}

proc liberty::text {library} {
    set scales [check $library]
    set cells [dict get $library cells]
    set templates [templates $cells $scales]
    set waveform [dict get $library header driver_waveform]
    set waveform_name {}
    if {[dict exists $waveform driver_waveform_name]} {
        set waveform_name [dict get $waveform driver_waveform_name]
    }

    set lines [header_lines $library $scales]
    dict for {key template} $templates {
        lassign $key index_1 index_2
        lappend lines "    lu_table_template ([quote $template]) \{"
        lappend lines "        variable_1 : \"input_net_transition\";"
        lappend lines "        variable_2 : \"total_output_net_capacitance\";"
        lappend lines "        index_1 ([quote [join $index_1 {, }]]);"
        lappend lines "        index_2 ([quote [join $index_2 {, }]]);"
        lappend lines "    \}"
    }
    foreach cell [lsort [dict keys $cells]] {
        lappend lines "" {*}[cell_lines $cell [dict get $cells $cell] $scales $templates $waveform_name]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc liberty::header_lines {library scales} {
    set time [dict get $scales time]
    set header [dict get $library header]
    set corner [dict get $library corner]
    set supply [library_number [expr {[dict get $corner supply] / [dict get $scales voltage]}]]
    set temperature [library_number [dict get $corner temperature]]

    # library and comment
    set lines {}
    lappend lines "library ([quote [dict get $library name]]) \{"
    lappend lines "    /*"
    foreach line [comment_lines [dict get $library comment]] {
        lappend lines [string trimright "     * $line"]
    }
    if {[dict get $corner extrapolation]} {
        lappend lines "     * temperature $temperature C is outside the range the kit is characterised over,"
        lappend lines "     * so every table in this library is an extrapolation"
    }
    lappend lines "     */"
    lappend lines "    technology (\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    lappend lines {*}[unit_lines $header]

    # every pin has its own limit, so the library's is the smallest of them
    set limits {}
    dict for {cell data} [dict get $library cells] {
        dict for {pin pin_data} [dict get $data pins] {
            lappend limits [dict get $pin_data max_transition]
        }
    }
    lappend lines "    default_max_transition : [library_number [expr {[tcl::mathfunc::min {*}$limits] / $time}]];"

    lappend lines {*}[operating_lines [dict get $corner name] $supply $temperature]
    lappend lines {*}[waveform_lines [dict get $header driver_waveform] $time]
    return $lines
}

# units and thresholds
proc liberty::unit_lines {header} {
    set lines {}
    foreach key [header_keys units] {
        lappend lines "    $key : [quote [dict get $header $key]];"
    }
    lassign [dict get $header capacitive_load_unit] value unit
    lappend lines "    capacitive_load_unit ([library_number $value], [string tolower $unit]);"
    foreach key [header_keys numbers] {
        lappend lines "    $key : [library_number [dict get $header $key]];"
    }
    return $lines
}

# operating conditions and supplies
proc liberty::operating_lines {name supply temperature} {
    set corner_name [quote $name]
    set lines {}
    lappend lines "    nom_process : 1;"
    lappend lines "    nom_voltage : $supply;"
    lappend lines "    nom_temperature : $temperature;"
    lappend lines "    operating_conditions ($corner_name) \{"
    lappend lines "        process : 1;"
    lappend lines "        voltage : $supply;"
    lappend lines "        temperature : $temperature;"
    lappend lines "        tree_type : \"balanced_tree\";"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : $corner_name;"
    foreach {net level} [list VPWR $supply VGND 0 VPB $supply VNB 0] {
        lappend lines "    voltage_map (\"$net\", $level);"
    }
    return $lines
}

# driver waveform
proc liberty::waveform_lines {waveform time} {
    set slews [scaled [dict get $waveform index_1] $time]
    set levels [scaled [dict get $waveform index_2] 1.0]
    set lines {}
    lappend lines "    lu_table_template (\"driver_waveform_template\") \{"
    lappend lines "        variable_1 : \"input_net_transition\";"
    lappend lines "        variable_2 : \"normalized_voltage\";"
    lappend lines "        index_1 ([quote [join $slews {, }]]);"
    lappend lines "        index_2 ([quote [join $levels {, }]]);"
    lappend lines "    \}"
    lappend lines "    normalized_driver_waveform (\"driver_waveform_template\") \{"
    if {[dict exists $waveform driver_waveform_name]} {
        lappend lines "        driver_waveform_name : [quote [dict get $waveform driver_waveform_name]];"
    }
    lappend lines "        index_1 ([quote [join $slews {, }]]);"
    lappend lines "        index_2 ([quote [join $levels {, }]]);"
    lappend lines {*}[values_lines [dict get $waveform values] $time "        "]
    lappend lines "    \}"
    return $lines
}

# delay templates by their pair of indices, numbered in order of first use
proc liberty::templates {cells scales} {
    set templates [dict create]
    foreach cell [lsort [dict keys $cells]] {
        foreach arc [dict get $cells $cell arcs] {
            set key [list [scaled [dict get $arc index_1] [dict get $scales time]] \
                [scaled [dict get $arc index_2] [dict get $scales capacitance]]]
            if {![dict exists $templates $key]} {
                set size [llength [lindex $key 0]]x[llength [lindex $key 1]]
                dict set templates $key delay_${size}_[expr {[dict size $templates] + 1}]
            }
        }
    }
    return $templates
}

proc liberty::cell_lines {cell data scales templates waveform_name} {
    set lines [list "    cell ([quote $cell]) \{" "        area : [library_number [dict get $data area]];"]
    if {$waveform_name ne {}} {
        lappend lines "        driver_waveform_fall : [quote $waveform_name];"
        lappend lines "        driver_waveform_rise : [quote $waveform_name];"
    }
    foreach {pg type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        lappend lines "        pg_pin (\"$pg\") \{"
        lappend lines "            pg_type : \"$type\";"
        if {$bias ne {}} {
            lappend lines "            related_bias_pin : \"$bias\";"
        } else {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "            voltage_name : \"$pg\";"
        lappend lines "        \}"
    }
    set pins [dict get $data pins]
    foreach pin [lsort -dictionary [dict keys $pins]] {
        lappend lines {*}[pin_lines $pin [dict get $pins $pin] [dict get $data arcs] $scales $templates]
    }
    lappend lines "    \}"
    return $lines
}

proc liberty::pin_lines {pin pin_data arcs scales templates} {
    variable tables
    set time [dict get $scales time]
    set capacitance [dict get $scales capacitance]
    set direction [dict get $pin_data direction]
    set lines [list "        pin ([quote $pin]) \{" "            direction : \"$direction\";"]
    if {$direction eq "input"} {
        foreach key {capacitance rise_capacitance fall_capacitance} {
            lappend lines "            $key : [library_number [expr {[dict get $pin_data $key] / $capacitance}]];"
        }
    } else {
        lappend lines "            function : [quote [dict get $pin_data function]];"
    }
    lappend lines "            max_transition : [library_number [expr {[dict get $pin_data max_transition] / $time}]];"
    if {$direction eq "output"} {
        lappend lines "            max_capacitance : [library_number [expr {[dict get $pin_data max_capacitance] / $capacitance}]];"
    }
    lappend lines "            related_ground_pin : \"VGND\";"
    lappend lines "            related_power_pin : \"VPWR\";"

    # arcs ending here
    set ending {}
    foreach arc $arcs {
        if {[dict get $arc pin] eq $pin} {
            lappend ending [list [dict get $arc related_pin] [dict get $arc timing_sense] $arc]
        }
    }
    # by related pin, negative_unate first as the kit orders them
    foreach pair [lsort -dictionary -index 0 [lsort -index 1 $ending]] {
        set arc [lindex $pair 2]
        set index_1 [scaled [dict get $arc index_1] $time]
        set index_2 [scaled [dict get $arc index_2] $capacitance]
        set template [dict get $templates [list $index_1 $index_2]]
        lappend lines "            timing () \{"
        lappend lines "                related_pin : [quote [dict get $arc related_pin]];"
        lappend lines "                timing_sense : \"[dict get $arc timing_sense]\";"
        lappend lines "                timing_type : \"combinational\";"
        foreach table $tables {
            lappend lines "                $table ([quote $template]) \{"
            lappend lines "                    index_1 ([quote [join $index_1 {, }]]);"
            lappend lines "                    index_2 ([quote [join $index_2 {, }]]);"
            lappend lines {*}[values_lines [dict get $arc $table] $time "                    "]
            lappend lines "                \}"
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    return $lines
}

# checks, and the SI sizes of the header units
proc liberty::check {library} {
    require $library {name comment corner header cells} "library"
    set name [dict get $library name]
    identifier $name "library name"
    set where "library $name"
    if {[string trim [dict get $library comment]] eq {}} {
        error "$where comment is empty"
    }
    check_corner [dict get $library corner] $where
    set scales [check_header [dict get $library header] $where]
    check_waveform [dict get $library header driver_waveform] "$where header driver_waveform"

    # cells
    set cells [dict get $library cells]
    require $cells {} "$where cells"
    if {[dict size $cells] == 0} {
        error "$where has no cells"
    }
    dict for {cell data} $cells {
        check_cell $cell $data
    }
    return $scales
}

proc liberty::check_corner {corner where} {
    require $corner {name process temperature supply extrapolation} "$where corner"
    identifier [dict get $corner name] "$where corner name"
    numbers::finite "$where corner temperature" [dict get $corner temperature] unpadded
    numbers::positive "$where corner supply" [dict get $corner supply] unpadded
    if {[dict get $corner extrapolation] ni {0 1}} {
        error "$where corner extrapolation must be 0 or 1, got \"[dict get $corner extrapolation]\""
    }
}

# the header's units and thresholds, and the SI sizes of its units
proc liberty::check_header {header where} {
    require $header [header_keys all] "$where header"
    set time [unit [dict get $header time_unit] s "$where header time_unit"]
    set voltage [unit [dict get $header voltage_unit] V "$where header voltage_unit"]
    unit [dict get $header current_unit] A "$where header current_unit"
    unit [dict get $header leakage_power_unit] W "$where header leakage_power_unit"
    unit [dict get $header pulling_resistance_unit] ohm "$where header pulling_resistance_unit"
    set capacitance [capacitive_load_unit "$where header" [dict get $header capacitive_load_unit]]

    # thresholds
    foreach key [header_keys thresholds] {
        set value [dict get $header $key]
        numbers::finite "$where header $key" $value unpadded
        if {$value <= 0 || $value >= 100} {
            error "$where header $key $value is not between 0 and 100"
        }
    }
    foreach edge {rise fall} {
        set lower [dict get $header slew_lower_threshold_pct_$edge]
        set upper [dict get $header slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            error "$where header slew_lower_threshold_pct_$edge $lower is not below slew_upper_threshold_pct_$edge $upper"
        }
    }
    numbers::positive "$where header slew_derate_from_library" [dict get $header slew_derate_from_library] unpadded
    return [dict create time $time capacitance $capacitance voltage $voltage]
}

proc liberty::check_waveform {waveform label} {
    require $waveform {index_1 index_2 values} $label
    if {[dict exists $waveform driver_waveform_name]} {
        identifier [dict get $waveform driver_waveform_name] "$label driver_waveform_name"
    }
    index [dict get $waveform index_1] time "$label index_1"
    index [dict get $waveform index_2] {} "$label index_2"
    foreach level [dict get $waveform index_2] {
        if {$level < 0 || $level > 1} {
            error "$label index_2 value $level is not a normalized voltage between 0 and 1"
        }
    }
    table [dict get $waveform values] [dict get $waveform index_1] \
        [dict get $waveform index_2] "$label values"
}

proc liberty::check_cell {cell data} {
    identifier $cell "cell name"
    set where "cell $cell"
    require $data {area pins arcs} $where
    numbers::positive "$where area" [dict get $data area] unpadded

    set pins [dict get $data pins]
    require $pins {} "$where pins"
    lassign [check_pins $where $pins] inputs outputs
    check_functions $where $pins $inputs $outputs
    check_arcs $where [dict get $data arcs] $inputs $outputs
}

# the input and the output pins, in that order
proc liberty::check_pins {where pins} {
    set inputs {}
    set outputs {}
    dict for {pin pin_data} $pins {
        identifier $pin "$where pin name"
        if {$pin in {VPWR VGND VPB VNB}} {
            error "$where pin $pin is a supply pin, which the writer adds itself"
        }
        set label "$where pin $pin"
        require $pin_data direction $label
        switch -- [dict get $pin_data direction] {
            input {
                require $pin_data {capacitance rise_capacitance fall_capacitance max_transition} $label
                foreach key {capacitance rise_capacitance fall_capacitance} {
                    numbers::positive "$label $key" [dict get $pin_data $key] unpadded
                    plausible [dict get $pin_data $key] capacitance "$label $key"
                }
                numbers::positive "$label max_transition" [dict get $pin_data max_transition] unpadded
                plausible [dict get $pin_data max_transition] time "$label max_transition"
                lappend inputs $pin
            }
            output {
                require $pin_data {function max_transition max_capacitance} $label
                numbers::positive "$label max_transition" [dict get $pin_data max_transition] unpadded
                plausible [dict get $pin_data max_transition] time "$label max_transition"
                numbers::positive "$label max_capacitance" [dict get $pin_data max_capacitance] unpadded
                plausible [dict get $pin_data max_capacitance] capacitance "$label max_capacitance"
                lappend outputs $pin
            }
            default {
                error "$label direction \"[dict get $pin_data direction]\" is neither input nor output"
            }
        }
    }
    if {[llength $outputs] == 0} {
        error "$where has no output pin"
    }
    return [list $inputs $outputs]
}

# functions name only input pins
proc liberty::check_functions {where pins inputs outputs} {
    foreach pin $outputs {
        set function [dict get $pins $pin function]
        set label "$where pin $pin function \"$function\""
        if {![regexp {^[A-Za-z0-9_!'&*|+^() ]+$} $function]} {
            error "$label has a character outside Liberty function syntax"
        }
        foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
            if {$word ni $inputs} {
                error "$label names $word, which is not an input pin"
            }
        }
    }
}

# arcs, at most one group per sense of a pin pair, as the kit writes a non-unate arc
proc liberty::check_arcs {where arcs inputs outputs} {
    variable tables
    variable senses
    set seen [dict create]
    foreach arc $arcs {
        require $arc {related_pin pin} "$where arc"
        set pin [dict get $arc pin]
        set related [dict get $arc related_pin]
        set label "$where pin $pin arc from $related"
        if {$pin ni $outputs} {
            error "$label ends on $pin, which is not an output pin"
        }
        if {$related ni $inputs} {
            error "$label starts on $related, which is not an input pin"
        }
        require $arc [list timing_sense index_1 index_2 {*}$tables] $label
        set sense [dict get $arc timing_sense]
        if {$sense ni $senses} {
            error "$label timing_sense \"$sense\" is not one of [join $senses {, }]"
        }
        set groups {}
        if {[dict exists $seen $related,$pin]} {
            set groups [dict get $seen $related,$pin]
        }
        if {[llength $groups] > 0} {
            set all [list {*}$groups $sense]
            if {[llength $all] > 2 || [lsort $all] ne {negative_unate positive_unate}} {
                error "$label appears [llength $all] times, as [join $all {, }]; a pin pair takes one group, or one positive_unate and one negative_unate"
            }
        }
        dict lappend seen $related,$pin $sense
        index [dict get $arc index_1] time "$label index_1"
        index [dict get $arc index_2] capacitance "$label index_2"
        foreach table $tables {
            table [dict get $arc $table] [dict get $arc index_1] [dict get $arc index_2] "$label $table"
        }
    }
}

proc liberty::require {data keys label} {
    if {[catch {dict size $data}]} {
        error "$label is not a dict"
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "$label has no $key"
        }
    }
}

proc liberty::identifier {text label} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
        error "$label \"$text\" is not a plain identifier"
    }
}

# values are checked as unpadded decimal text, because the writer hands them to expr, which
# reads 010 as octal and takes nan and inf as numbers.

# farads of one unit of capacitive_load_unit (VALUE, UNIT), the unit pf or ff in either case
proc liberty::capacitive_load_unit {label arguments} {
    lassign $arguments value unit
    set unit [string tolower $unit]
    if {[llength $arguments] != 2 || $unit ni {pf ff}} {
        error "$label capacitive_load_unit ([join $arguments {, }]) is not a value and pf or ff"
    }
    numbers::positive "$label capacitive_load_unit value" $value unpadded
    return [expr {[numbers::real $value] * ($unit eq "pf" ? 1e-12 : 1e-15)}]
}

proc liberty::plausible {value quantity label} {
    variable largest_time
    variable largest_capacitance
    set largest [set largest_$quantity]
    if {abs([numbers::real $value]) >= $largest} {
        set unit [dict get {time seconds capacitance farads} $quantity]
        error "$label $value is not in $unit (not below $largest)"
    }
}

proc liberty::index {values quantity label} {
    if {[llength $values] == 0} {
        error "$label is empty"
    }
    set previous {}
    foreach value $values {
        numbers::nonnegative $label $value unpadded
        if {$quantity ne {}} {
            plausible $value $quantity $label
        }
        if {$previous ne {} && [numbers::real $value] <= [numbers::real $previous]} {
            error "$label is not increasing ($previous then $value)"
        }
        set previous $value
    }
}

proc liberty::table {rows index_1 index_2 label} {
    if {[llength $rows] != [llength $index_1]} {
        error "$label has [llength $rows] rows for [llength $index_1] values of index_1"
    }
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != [llength $index_2]} {
            error "$label row $number has [llength $row] values for [llength $index_2] values of index_2"
        }
        foreach value $row {
            numbers::finite "$label row $number" $value unpadded
            plausible $value time "$label row $number"
        }
    }
}

# unit size in SI
proc liberty::unit {text base label} {
    variable prefixes
    if {![regexp "^(\[0-9\]+(?:\\.\[0-9\]+)?)(\[fpnumkM\]?)$base\$" $text -> value prefix]
        || [numbers::real $value] <= 0} {
        error "$label \"$text\" is not a unit of $base that the writer understands"
    }
    return [expr {[numbers::real $value] * [dict get $prefixes $prefix]}]
}

# ten significant digits keep 0.5 ps and 1% round trips at any table value
proc liberty::library_number {value} {
    set text [format %.10g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::scaled {values scale} {
    set result {}
    foreach value $values {
        lappend result [library_number [expr {[numbers::real $value] / $scale}]]
    }
    return $result
}

proc liberty::quote {text} {
    return "\"$text\""
}

proc liberty::values_lines {rows scale indent} {
    set lines {}
    set last [expr {[llength $rows] - 1}]
    for {set number 0} {$number <= $last} {incr number} {
        set text [quote [join [scaled [lindex $rows $number] $scale] {, }]]
        set lead [expr {$number == 0 ? "values (" : "        "}]
        set tail [expr {$number == $last ? ");" : ", \\"}]
        lappend lines "$indent$lead$text$tail"
    }
    return $lines
}

# comment text kept to printable ASCII, with */ broken so it cannot end the comment
proc liberty::comment_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [regsub -all {[^\x20-\x7e]} $line ?]
        set line [string map {*/ {* /}} $line]
        lappend lines [string trimright $line]
    }
    return $lines
}

# written input capacitances in farads
proc liberty::pin_capacitances {path} {
    if {[catch {open $path r} channel]} {
        error "can't read Liberty file $path: $channel"
    }
    set text [read $channel]
    close $channel

    set libraries [groups [parse $path $text] library]
    if {[llength $libraries] == 0} {
        error "Liberty file $path has no capacitive_load_unit in ff or pf"
    }
    set found [dict create]
    foreach library $libraries {
        set statements [lindex $library 4]

        # load unit
        set scale {}
        foreach statement $statements {
            lassign $statement kind name arguments line
            if {$kind eq "complex" && $name eq "capacitive_load_unit" && $scale eq {}} {
                set scale [capacitive_load_unit $path:$line: $arguments]
            }
        }
        if {$scale eq {}} {
            error "Liberty file $path has no capacitive_load_unit in ff or pf"
        }

        # pin capacitances
        foreach cell [groups $statements cell] {
            foreach pin [groups [lindex $cell 4] pin] {
                foreach statement [lindex $pin 4] {
                    lassign $statement kind name value line
                    if {$kind ne "simple" || $name ne "capacitance"} {
                        continue
                    }
                    foreach cell_name [lindex $cell 2] {
                        foreach pin_name [lindex $pin 2] {
                            numbers::finite "$path:$line: capacitance of $cell_name pin $pin_name" $value decimal
                            dict set found $cell_name $pin_name [expr {[numbers::real $value] * $scale}]
                        }
                    }
                }
            }
        }
    }
    return $found
}

# reader

# groups of one name
proc liberty::groups {statements name} {
    lmap statement $statements {
        if {[lindex $statement 0] ne "group" || [lindex $statement 1] ne $name} {
            continue
        }
        set statement
    }
}

# numbers of index strings
proc liberty::numbers {path line name arguments} {
    set numbers {}
    foreach argument $arguments {
        foreach word [split $argument ,] {
            set word [string trim $word]
            lappend numbers [numbers::decimal "$path:$line: $name value" $word]
        }
    }
    return $numbers
}

# statements of Liberty text, each {simple name value line}, {complex name arguments line}
# or {group name arguments line statements}, unquoted. With stop, reading ends before the
# first group of that name and the outermost group may stay open, as in a kit header.
proc liberty::parse {path text {stop {}}} {
    set index 0
    set line 1
    set statements {}
    set open {}
    while {1} {
        lassign [token $path $text index line] kind name first start
        if {$kind eq "end"} {
            break
        }
        if {$kind eq "\}"} {
            lassign [close_group $path $first $open $statements] open statements
            continue
        }
        if {$kind ne "word"} {
            parse_error $path $text $start $first $kind $open $stop
        }

        # simple attribute
        lassign [token $path $text index line] kind
        if {$kind eq ":"} {
            set value [simple_value $path $text index line $start $first $open $stop]
            lappend statements [list simple $name $value $first]
            continue
        }
        if {$kind ne "("} {
            parse_error $path $text $start $first $kind $open $stop
        }
        set arguments [argument_list $path $text index line $start $first $open $stop]

        # complex attribute or group open
        set after [list $index $line]
        lassign [token $path $text index line] kind
        if {$kind ne "\{"} {
            if {$kind ne ";"} {
                lassign $after index line
            }
            lappend statements [list complex $name $arguments $first]
            continue
        }
        if {$name eq $stop} {
            if {[llength $open] > 1} {
                lassign [lindex $open end] group arguments opened
                error "$path:$opened: $group group is not closed before the $stop group on line $first"
            }
            break
        }
        lappend open [list $name $arguments $first $statements]
        set statements {}
    }
    return [close_open_groups $path $open $statements $stop]
}

# the open groups and the statements after a group closes on line
proc liberty::close_group {path line open statements} {
    if {[llength $open] == 0} {
        error "$path:$line: \} closes no group"
    }
    lassign [lindex $open end] group arguments opened outer
    lappend outer [list group $group $arguments $opened $statements]
    return [list [lrange $open 0 end-1] $outer]
}

# the value and semicolon after a simple attribute's colon
proc liberty::simple_value {path text indexName lineName start first open stop} {
    upvar 1 $indexName index $lineName line
    lassign [token $path $text index line] kind value
    lassign [token $path $text index line] semicolon
    if {$kind ni {word string}} {
        parse_error $path $text $start $first $kind $open $stop
    }
    if {$semicolon ne ";"} {
        parse_error $path $text $start $first $semicolon $open $stop
    }
    return $value
}

# the arguments after an opening parenthesis, up to and with the closing one
proc liberty::argument_list {path text indexName lineName start first open stop} {
    upvar 1 $indexName index $lineName line
    set arguments {}
    lassign [token $path $text index line] kind value
    if {$kind ne ")"} {
        while {1} {
            if {$kind ni {word string}} {
                parse_error $path $text $start $first $kind $open $stop
            }
            lappend arguments $value
            lassign [token $path $text index line] kind
            if {$kind eq ")"} {
                break
            }
            if {$kind ne ","} {
                parse_error $path $text $start $first $kind $open $stop
            }
            lassign [token $path $text index line] kind value
        }
    }
    return $arguments
}

# with stop, the outermost group may stay open
proc liberty::close_open_groups {path open statements stop} {
    if {[llength $open] > ($stop eq {} ? 0 : 1)} {
        left_open $path $open
    }
    foreach group [lreverse $open] {
        lassign $group name arguments opened outer
        lappend outer [list group $name $arguments $opened $statements]
        set statements $outer
    }
    return $statements
}

proc liberty::left_open {path open} {
    lassign [lindex $open end] name arguments line
    set count [llength $open]
    error "$path:$line: $name group is not closed, so $path ends with $count group[expr {$count == 1 ? "" : "s"}] open"
}

# a statement cut short by the end of the text is reported by the groups it leaves open
proc liberty::parse_error {path text start line kind open stop} {
    if {$kind eq "end" && [llength $open] > ($stop eq {} ? 0 : 1)} {
        left_open $path $open
    }
    set fragment [string range $text $start [expr {$start + 40}]]
    error "$path:$line: cannot parse \"[lindex [split $fragment \n] 0]\""
}

# next token and its line
proc liberty::token {path text indexName lineName} {
    upvar 1 $indexName index $lineName line

    # blanks, comments, continuations
    while {1} {
        if {[regexp -start $index {\A\s+} $text blank]} {
            incr line [regexp -all \n $blank]
            incr index [string length $blank]
        }
        set character [string index $text $index]
        if {$character eq "/" && [string index $text $index+1] eq "*"} {
            set close [string first */ $text $index+2]
            if {$close < 0} {
                error "$path:$line: comment is not closed"
            }
            incr line [regexp -all \n [string range $text $index $close]]
            set index [expr {$close + 2}]
        } elseif {$character eq "\\" && [regexp -start $index {\A\\[ \t]*\r?\n} $text continuation]} {
            incr line
            incr index [string length $continuation]
        } else {
            break
        }
    }

    set start $index
    switch -- $character {
        "" {
            return [list end {} $line $start]
        }
        "\"" {
            if {![regexp -start $index {\A"((?:[^"\\\n]|\\.)*)"} $text match content]} {
                error "$path:$line: string is not closed"
            }
            set first $line
            incr line [regexp -all \n $match]
            incr index [string length $match]
            return [list string [regsub -all {\\[ \t]*\r?\n} $content " "] $first $start]
        }
        ( - ) - \{ - \} - : - ; - , {
            incr index
            return [list $character $character $line $start]
        }
    }
    if {![regexp -start $index {\A(?:[^\s(){}:;,"\\/]|/(?!\*))+} $text word]} {
        return [list other $character $line $start]
    }
    incr index [string length $word]
    return [list word $word $line $start]
}
