package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
source [file join $cases liberty-header.tcl]
source [file join $cases liberty-library.tcl]
source [file join $cases liberty-adder.tcl]

set scratch [file join [temporaryDirectory] liberty-[pid]]
file delete -force $scratch
file mkdir $scratch

# tools
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq {}} {
        error "$name is not on the PATH"
    }
    return $path
}

proc quiet {tool output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            error "$tool printed: $line"
        }
    }
    return $output
}

proc sta_run {name script} {
    set path [file join $::scratch $name.sta]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set output [exec {*}[tool sta] -no_init -exit $path 2>@1]
    return [quiet sta $output]
}

proc yosys_run {library} {
    set output [exec {*}[tool yosys] -p "read_liberty -lib $library" 2>@1]
    return [quiet yosys $output]
}

# library variants
proc altered {library args} {
    foreach {path value} $args {
        dict set library {*}$path $value
    }
    return $library
}

proc arc_altered {library cell number key value} {
    set arcs [dict get $library cells $cell arcs]
    set arc [lindex $arcs $number]
    dict set arc $key $value
    lset arcs $number $arc
    dict set library cells $cell arcs $arcs
    return $library
}

proc arc_removed {library cell number key} {
    set arcs [dict get $library cells $cell arcs]
    set arc [dict remove [lindex $arcs $number] $key]
    lset arcs $number $arc
    dict set library cells $cell arcs $arcs
    return $library
}

proc listing {folder} {
    lsort [lsearch -all -inline -not -regexp \
        [glob -nocomplain -tails -directory $folder .* *] {^\.\.?$}]
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc line_of {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern [string trim $line]]} {
            return [string trim $line]
        }
    }
    return {}
}

set inverter sky130_fd_sc_hd__inv_1
set xor sky130_fd_sc_hd__xor2_1
set written [file join $scratch library.lib]

# other readers
test liberty-1.1 {opensta reads the library quietly} -body {
    whet::liberty::write $library $written
    set output [sta_run read [join [list \
        "read_liberty $written" \
        {foreach cell [get_lib_cells */*] { puts "cell [get_full_name $cell]" }} \
        "report_lib_cell $xor"] \n]]
    list [regexp -all -line {^cell } $output] \
        [regexp "sky130_fd_sc_hd__sf_025C_1v80/$inverter" $output] \
        [regexp "sky130_fd_sc_hd__sf_025C_1v80/$xor" $output] \
        [regexp {B -> X} $output]
} -result {2 1 1 1}

test liberty-1.2 {opensta times the inverter at a table point} -body {
    whet::liberty::write $library $written
    set output [sta_run delay [join [list \
        "read_liberty $written" \
        "read_verilog [file join $cases liberty-netlist.v]" \
        "link_design liberty_top" \
        "set_input_transition 0.0125 \[all_inputs\]" \
        "set_load 0.00206 \[all_outputs\]" \
        "report_dcalc -from inverter/A -to inverter/Y -digits 6"] \n]]
    list [regexp {Delay = 0\.018100} $output] [regexp {Delay = 0\.012700} $output]
} -result {1 1}

test liberty-pin-capacitances {the input capacitances of a written library read back in farads} -body {
    whet::liberty::write $library $written
    set found [whet::liberty::pin_capacitances $written]
    list [dict keys $found] [format %.4g [dict get $found $inverter A]] \
        [format %.4g [dict get $found $xor A]] [format %.4g [dict get $found $xor B]]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1} 2.06e-15 4.42e-15 4.17e-15}

test liberty-pin-capacitances-cut {a library cut short is refused} -body {
    whet::liberty::write $library $written
    set channel [open $written r]
    set text [read $channel]
    close $channel
    set cut [file join $scratch cut.lib]
    set channel [open $cut w]
    puts -nonewline $channel [string range $text 0 [string first "pin (\"B\")" $text]]
    close $channel
    whet::liberty::pin_capacitances $cut
} -returnCodes error -match glob -result {*cut.lib ends with 2 groups open}

test liberty-pin-capacitances-garbled {a capacitance that is not a number is refused} -body {
    whet::liberty::write $library $written
    set channel [open $written r]
    set text [read $channel]
    close $channel
    set garbled [file join $scratch garbled.lib]
    set channel [open $garbled w]
    puts -nonewline $channel [regsub {capacitance : [0-9.]+;} $text {capacitance : 0.00x2;}]
    close $channel
    whet::liberty::pin_capacitances $garbled
} -returnCodes error -match glob -result {*garbled.lib:*: capacitance of sky130_fd_sc_hd__inv_1 pin A '0.00x2' is not a finite number}

test liberty-pin-capacitances-unit {a library without a load unit is refused} -body {
    set bare [file join $scratch bare.lib]
    set channel [open $bare w]
    puts $channel "library (x) \{\n\}"
    close $channel
    whet::liberty::pin_capacitances $bare
} -returnCodes error -match glob -result {Liberty file *bare.lib has no capacitive_load_unit in ff or pf}

test liberty-pin-capacitances-missing {a missing library is refused} -body {
    whet::liberty::pin_capacitances [file join $scratch none.lib]
} -returnCodes error -match glob -result {can't read Liberty file *none.lib: *}

# reading back
test liberty-read-kit-header {the reader takes the kit's header with its own line numbers} -body {
    set path [file join $fixtures kit-header.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set top [whet::liberty::parse $path $text cell]
    lassign [lindex $top 0] kind name arguments line statements
    set waveform [lindex [whet::liberty::groups $statements normalized_driver_waveform] 0]
    list [llength $top] $kind $name $arguments $line [llength $statements] \
        [lsearch -inline -index 1 $statements capacitive_load_unit] \
        [lsearch -inline -index 1 $statements library_features] \
        [lsearch -inline -index 1 $statements slew_upper_threshold_pct_rise] \
        [lrange $waveform 0 3] [llength [lindex [lsearch -inline -index 1 [lindex $waveform 4] values] 2]]
} -result {1 group library sky130_fd_sc_hd__tt_025C_1v80 1 59 {complex capacitive_load_unit {1.0000000000 pf} 20} {complex library_features report_delay_calculation 57} {simple slew_upper_threshold_pct_rise 80.00000000 81} {group normalized_driver_waveform driver_waveform_template 44} 8}

test liberty-read-written {the reader takes a written library's cells, pins and lines} -body {
    set text [whet::liberty::text $library]
    set top [whet::liberty::parse written.lib $text]
    set cells [whet::liberty::groups [lindex $top 0 4] cell]
    set pins [whet::liberty::groups [lindex $cells 0 4] pin]
    set capacitance [lsearch -inline -index 1 [lindex $pins 0 4] capacitance]
    set number [expr {[lsearch [split $text \n] "*  capacitance : 0.00206;"] + 1}]
    list [llength $top] [lmap cell $cells {lindex $cell 2}] [lmap pin $pins {lindex $pin 2}] \
        [lrange $capacitance 0 2] [expr {[lindex $capacitance 3] == $number}]
} -result {1 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1} {A Y} {simple capacitance 0.00206} 1}

test liberty-read-written-header {the kit's header reader takes a written library's header as written} -body {
    whet::liberty::write $library $written
    set read [whet::kit::header $written]
    set results {}
    foreach key [dict keys $header] {
        if {$key eq "driver_waveform"} {
            continue
        }
        lappend results [expr {[dict get $read $key] == [dict get $header $key]
            || [dict get $read $key] eq [dict get $header $key]}]
    }
    set waveform [dict get $read driver_waveform]
    foreach key {index_1 index_2 values} {
        lappend results [expr {[lmap value [concat {*}[dict get $waveform $key]] {format %.9g $value}]
            eq [lmap value [concat {*}[dict get $header driver_waveform $key]] {format %.9g $value}]}]
    }
    list [lsort -unique $results] [dict get $waveform driver_waveform_name]
} -result {1 ramp}

test liberty-read-synthetic {the check's synthetic library reads in farads} -body {
    whet::liberty::pin_capacitances [file join $cases check-synthetic.lib]
} -result {inv_a {A 2e-15} inv_b {A 2e-15}}

test liberty-read-compact {a pin group on one line and a unit in a comment read as Liberty has them} -body {
    whet::liberty::pin_capacitances [scratch_file compact.lib "library (compact) \{\n    /* capacitive_load_unit (1, ff); before revision 2 */\n    capacitive_load_unit (1, pf);\n    cell (inv) \{ pin (A) \{ direction : input; capacitance : 0.002; \} \}\n\}\n"]
} -result {inv {A 2e-15}}

test liberty-read-open {a group left open names file and line} -body {
    set path [scratch_file open.lib "library (x) \{\n    capacitive_load_unit (1, pf);\n    cell (inv) \{\n        pin (A) \{\n            capacitance : 0.002;\n"]
    list [catch {whet::liberty::pin_capacitances $path} message] [string equal $message \
        "$path:4: pin group is not closed, so $path ends with 3 groups open"]
} -result {1 1}

test liberty-read-open-one {one group left open is named in the singular} -body {
    whet::liberty::parse one.lib "library (x) \{\n    nom_voltage : 1.8;\n"
} -returnCodes error -result {one.lib:1: library group is not closed, so one.lib ends with 1 group open}

test liberty-read-string {an unterminated string names file and line} -body {
    whet::liberty::pin_capacitances [scratch_file string.lib "library (x) \{\n    capacitive_load_unit (1, pf);\n    cell (inv) \{\n        pin (A) \{\n            direction : \"input;\n            capacitance : 0.002;\n        \}\n    \}\n\}\n"]
} -returnCodes error -match glob -result {*string.lib:5: string is not closed}

test liberty-read-garbled {an attribute without its colon names file and line} -body {
    whet::liberty::pin_capacitances [scratch_file colon.lib "library (x) \{\n    capacitive_load_unit (1, pf);\n    cell (inv) \{\n        pin (A) \{\n            capacitance 0.002;\n        \}\n    \}\n\}\n"]
} -returnCodes error -match glob -result {*colon.lib:5: cannot parse "capacitance 0.002;"}

test liberty-read-comment {an unterminated comment names file and line} -body {
    whet::liberty::parse comment.lib "library (x) \{\n    /* first\n    second\n\}\n"
} -returnCodes error -result {comment.lib:2: comment is not closed}

test liberty-read-brace {a brace that closes no group names file and line} -body {
    whet::liberty::parse brace.lib "library (x) \{\n\}\n\}\n"
} -returnCodes error -result "brace.lib:3: \} closes no group"

test liberty-read-continued {line numbers count continued lines and comments} -body {
    whet::liberty::parse continued.lib "library (x) \{\n    values (\"1, 2\", \\\n        \"3, 4\");\n    /* a comment\n       of two lines */ nom_voltage : 1.8;\n    semicolon (1)\n\}\n"
} -result {{group library x 1 {{complex values {{1, 2} {3, 4}} 2} {simple nom_voltage 1.8 5} {complex semicolon 1 6}}}}

test liberty-read-unit {a load unit that is not ff or pf names file and line} -body {
    whet::liberty::pin_capacitances [scratch_file nf.lib "library (x) \{\n    capacitive_load_unit (1, nf);\n\}\n"]
} -returnCodes error -match glob -result {*nf.lib:2: capacitive_load_unit (1, nf) is not a value and pf or ff}

test liberty-load-unit {a load unit of pf or ff in either case gives its size in farads} -body {
    lmap arguments {{1 pf} {1.0 PF} {1 ff} {2 fF} {4.9e-324 pf}} {whet::liberty::capacitive_load_unit x: $arguments}
} -result {1e-12 1e-12 1e-15 2e-15 0.0}

test liberty-load-unit-refused {another unit, a count other than two and a value that is not positive are refused} -body {
    lmap arguments {{1 nf} {1 p} {1} {1 pf x} {0 pf} {-1e-300 ff} {nan pf} {inf ff} {one pf} {010 pf} {{} pf}} {
        catch {whet::liberty::capacitive_load_unit lib.lib:20: $arguments} message
        set message
    }
} -result {{lib.lib:20: capacitive_load_unit (1, nf) is not a value and pf or ff} {lib.lib:20: capacitive_load_unit (1, p) is not a value and pf or ff} {lib.lib:20: capacitive_load_unit (1) is not a value and pf or ff} {lib.lib:20: capacitive_load_unit (1, pf, x) is not a value and pf or ff} {lib.lib:20: capacitive_load_unit value '0' is not a finite positive number} {lib.lib:20: capacitive_load_unit value '-1e-300' is not a finite positive number} {lib.lib:20: capacitive_load_unit value 'nan' is not a finite positive number} {lib.lib:20: capacitive_load_unit value 'inf' is not a finite positive number} {lib.lib:20: capacitive_load_unit value 'one' is not a finite positive number} {lib.lib:20: capacitive_load_unit value '010' is not a finite positive number} {lib.lib:20: capacitive_load_unit value '' is not a finite positive number}}

test liberty-read-unit-capitals {a load unit in capitals scales the pin capacitances as in lower case} -body {
    whet::liberty::pin_capacitances [scratch_file capitals.lib "library (x) \{\n    capacitive_load_unit (1, FF);\n    cell (inv) \{ pin (A) \{ direction : input; capacitance : 2; \} \}\n\}\n"]
} -result {inv {A 2e-15}}

test liberty-header-keys {the header's keys come in the order the writer prints them, and an unknown part is refused} -body {
    list [whet::liberty::header_keys all] [catch {whet::liberty::header_keys thresholds_rise} message] $message
} -result {{time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library driver_waveform} 1 {header part 'thresholds_rise' is not one of units, thresholds, numbers, scalars, all}}

# an inverter whose input allows 0.8 ns driving an xor whose inputs allow 0.5 ns
proc slew_violations {slew} {
    whet::liberty::write $::library $::written
    set output [sta_run slews [join [list \
        "read_liberty $::written" \
        "read_verilog [file join $::cases liberty-chain.v]" \
        "link_design liberty_chain" \
        "set_input_transition $slew \[get_ports a\]" \
        "set_input_transition 0.1 \[get_ports b\]" \
        "set_load 0.01 \[all_outputs\]" \
        "report_check_types -max_slew -violators" \
        "puts done"] \n]]
    if {![string match *done* $output]} {
        error "sta stopped before its report: $output"
    }
    regexp -all -inline -line {^\S+\s+[0-9.]+\s+[0-9.]+\s+-[0-9.]+ \(VIOLATED\)$} $output
}

test liberty-1.4 {opensta reports an input slew past the pin's max_transition as a violation} -body {
    list [slew_violations 0.81] [slew_violations 0.79]
} -result {{{inverter/A                              0.80    0.81   -0.01 (VIOLATED)}} {}}

test liberty-1.3 {yosys reads the library quietly} -body {
    whet::liberty::write $library $written
    regexp -inline {Imported \d+ cell types} [yosys_run $written]
} -result {{Imported 2 cell types}}

# units and numbers
test liberty-2.1 {seconds and farads become ns and pf} -body {
    set text [whet::liberty::text $library]
    list [line_of $text "index_1 (\"0.0125, *"] [line_of $text "capacitance : *"] \
        [line_of $text "max_transition : *"] [line_of $text "nom_voltage : *"]
} -result {{index_1 ("0.0125, 0.1, 0.8");} {capacitance : 0.00206;} {max_transition : 0.8;} {nom_voltage : 1.8;}}

test liberty-2.2 {other units convert too} -body {
    set text [whet::liberty::text [altered $library \
        {header time_unit} 1ps {header capacitive_load_unit} {1 ff} {header voltage_unit} 1mV]]
    list [line_of $text "index_1 (\"12.5, *"] [line_of $text "capacitance : *"] \
        [line_of $text "time_unit : *"] [line_of $text "capacitive_load_unit *"] \
        [line_of $text "nom_voltage : *"]
} -result {{index_1 ("12.5, 100, 800");} {capacitance : 2.06;} {time_unit : "1ps";} {capacitive_load_unit (1, ff);} {nom_voltage : 1800;}}

test liberty-2.3 {a time unit the writer does not know is refused} -body {
    whet::liberty::text [altered $library {header time_unit} 1nsec]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 header time_unit "1nsec" is not a unit of s that the writer understands}

test liberty-2.4 {a capacitance unit the writer does not know is refused} -body {
    whet::liberty::text [altered $library {header capacitive_load_unit} {1 nf}]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 header capacitive_load_unit (1, nf) is not a value and pf or ff}

test liberty-2.5 {a current unit the writer does not know is refused} -body {
    whet::liberty::text [altered $library {header current_unit} 1amp]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 header current_unit "1amp" is not a unit of A that the writer understands}

test liberty-2.6 {ten significant digits survive} -body {
    set rows [dict get [lindex [dict get $library cells $inverter arcs] 0] cell_rise]
    lset rows 0 0 1.234567891e-11
    line_of [whet::liberty::text [arc_altered $library $inverter 0 cell_rise $rows]] "values (\"0.01234567891, *"
} -match glob -result {values ("0.01234567891, 0.0352, 0.1083", *}

# garbled tables
test liberty-3.1 {a table with a missing row is refused} -body {
    set rows [lrange [dict get [lindex [dict get $library cells $inverter arcs] 0] cell_rise] 0 1]
    whet::liberty::text [arc_altered $library $inverter 0 cell_rise $rows]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin Y arc from A cell_rise has 2 rows for 3 values of index_1}

test liberty-3.2 {a short row is refused} -body {
    set rows [dict get [lindex [dict get $library cells $inverter arcs] 0] fall_transition]
    lset rows 2 [lrange [lindex $rows 2] 0 1]
    whet::liberty::text [arc_altered $library $inverter 0 fall_transition $rows]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin Y arc from A fall_transition row 3 has 2 values for 3 values of index_2}

test liberty-3.3 {an index longer than the table is refused} -body {
    whet::liberty::text [arc_altered $library $xor 1 index_2 {2.06e-15 2e-14 8e-14 1e-13}]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X arc from B cell_rise row 1 has 3 values for 4 values of index_2}

foreach {number value} {4 NaN 5 Inf 6 -inf 7 1e999 8 fast 9 010 10 0x1f 11 {}} {
    test liberty-3.$number "a table value \"$value\" is refused" -body {
        set rows [dict get [lindex [dict get $library cells $xor arcs] 0] cell_fall]
        lset rows 1 1 $value
        whet::liberty::text [arc_altered $library $xor 0 cell_fall $rows]
    } -returnCodes error -result "cell sky130_fd_sc_hd__xor2_1 pin X arc from A cell_fall row 2 '$value' is not a finite number"
}

test liberty-3.12 {an index with a repeated value is refused} -body {
    whet::liberty::text [arc_altered $library $inverter 0 index_1 {12.5e-12 1e-10 1e-10}]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin Y arc from A index_1 is not increasing (1e-10 then 1e-10)}

test liberty-3.13 {a falling index is refused} -body {
    whet::liberty::text [arc_altered $library $xor 0 index_2 {2.06e-15 8e-14 2e-14}]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X arc from A index_2 is not increasing (8e-14 then 2e-14)}

test liberty-3.14 {a negative index is refused} -body {
    whet::liberty::text [arc_altered $library $xor 0 index_1 {-1e-12 5e-10}]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X arc from A index_1 '-1e-12' is not a finite number of zero or more}

test liberty-3.15 {an empty index is refused} -body {
    whet::liberty::text [arc_altered $library $xor 0 index_1 {}]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X arc from A index_1 is empty}

test liberty-3.18 {every input pin carries its own limit and the library the smallest of all} -body {
    set text [whet::liberty::text $library]
    list [line_of $text "default_max_transition : *"] \
        [regexp -all -line {^\s+max_transition : 0\.8;$} $text] \
        [regexp -all -line {^\s+max_transition : 0\.5;$} $text] \
        [regexp -all -line {^\s+max_transition : 1\.5;$} $text]
} -result {{default_max_transition : 0.5;} 1 2 2}

test liberty-3.19 {an input pin without a limit is refused} -body {
    whet::liberty::text [altered $library [list cells $xor pins B] {direction input capacitance 4.17e-15 rise_capacitance 4.26e-15 fall_capacitance 4.08e-15}]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin B has no max_transition}

test liberty-3.16 {a non-finite pin capacitance is refused} -body {
    whet::liberty::text [altered $library [list cells $inverter pins A rise_capacitance] nan]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin A rise_capacitance 'nan' is not a finite positive number}

test liberty-3.17 {a non-finite corner temperature is refused} -body {
    whet::liberty::text [altered $library {corner temperature} inf]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 corner temperature 'inf' is not a finite number}

# missing keys
test liberty-4.1 {a library without a header is refused} -body {
    whet::liberty::text [dict remove $library header]
} -returnCodes error -result {library has no header}

test liberty-4.2 {a header without slew derate is refused} -body {
    whet::liberty::text [altered $library header [dict remove $header slew_derate_from_library]]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 header has no slew_derate_from_library}

test liberty-4.3 {a driver waveform without values is refused} -body {
    set waveform [dict remove [dict get $header driver_waveform] values]
    whet::liberty::text [altered $library {header driver_waveform} $waveform]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 header driver_waveform has no values}

test liberty-4.4 {a corner without a supply is refused} -body {
    whet::liberty::text [altered $library corner [dict remove [dict get $library corner] supply]]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 corner has no supply}

test liberty-4.5 {a cell without an area is refused} -body {
    whet::liberty::text [altered $library [list cells $xor] [dict remove [dict get $library cells $xor] area]]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 has no area}

test liberty-4.6 {an input pin without a fall capacitance is refused} -body {
    set pin [dict remove [dict get $library cells $xor pins B] fall_capacitance]
    whet::liberty::text [altered $library [list cells $xor pins B] $pin]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin B has no fall_capacitance}

test liberty-4.7 {an output pin without a function is refused} -body {
    set pin [dict remove [dict get $library cells $inverter pins Y] function]
    whet::liberty::text [altered $library [list cells $inverter pins Y] $pin]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin Y has no function}

test liberty-4.8 {an arc without cell_fall is refused} -body {
    whet::liberty::text [arc_removed $library $xor 1 cell_fall]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X arc from B has no cell_fall}

test liberty-4.9 {an arc without a timing sense is refused} -body {
    whet::liberty::text [arc_removed $library $inverter 0 timing_sense]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin Y arc from A has no timing_sense}

test liberty-4.10 {a library without cells is refused} -body {
    whet::liberty::text [altered $library cells {}]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 has no cells}

test liberty-4.11 {an empty comment is refused} -body {
    whet::liberty::text [altered $library comment " \n "]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 comment is empty}

# garbled cells
test liberty-5.1 {an arc from an unknown pin is refused} -body {
    whet::liberty::text [arc_altered $library $xor 1 related_pin C]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X arc from C starts on C, which is not an input pin}

test liberty-5.2 {an arc ending on an input is refused} -body {
    whet::liberty::text [arc_altered $library $xor 1 pin A]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin A arc from B ends on A, which is not an output pin}

test liberty-5.3 {a repeated arc is refused} -body {
    whet::liberty::text [arc_altered $library $xor 1 related_pin A]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X arc from A appears 2 times, as non_unate, non_unate; a pin pair takes one group, or one positive_unate and one negative_unate}

test liberty-5.4 {an unknown timing sense is refused} -body {
    whet::liberty::text [arc_altered $library $inverter 0 timing_sense unate]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin Y arc from A timing_sense "unate" is not one of positive_unate, negative_unate, non_unate}

test liberty-5.5 {a function naming an unknown pin is refused} -body {
    whet::liberty::text [altered $library [list cells $xor pins X function] {(A&!C)}]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X function "(A&!C)" names C, which is not an input pin}

test liberty-5.6 {a function with a quote is refused} -body {
    whet::liberty::text [altered $library [list cells $inverter pins Y function] {!A"}]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin Y function "!A"" has a character outside Liberty function syntax}

test liberty-5.7 {an unknown direction is refused} -body {
    whet::liberty::text [altered $library [list cells $inverter pins A direction] inout]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin A direction "inout" is neither input nor output}

test liberty-5.8 {a cell name that is not an identifier is refused} -body {
    whet::liberty::text [altered $library [list cells "inv 1"] [dict get $library cells $inverter]]
} -returnCodes error -result {cell name "inv 1" is not a plain identifier}

test liberty-5.9 {a supply pin among the pins is refused} -body {
    whet::liberty::text [altered $library [list cells $inverter pins VPWR] [dict get $library cells $inverter pins A]]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 pin VPWR is a supply pin, which the writer adds itself}

test liberty-5.10 {an extrapolation flag other than 0 or 1 is refused} -body {
    whet::liberty::text [altered $library {corner extrapolation} yes]
} -returnCodes error -result {library sky130_fd_sc_hd__sf_025C_1v80 corner extrapolation must be 0 or 1, got "yes"}

# limits, one value just inside and one just past
test liberty-6.1 {a table time of 1 us is taken for the wrong unit} -body {
    set rows [dict get [lindex [dict get $library cells $inverter arcs] 0] cell_rise]
    lset rows 2 2 0.99e-6
    set inside [line_of [whet::liberty::text [arc_altered $library $inverter 0 cell_rise $rows]] "*\"0.1102, 0.1374, *"]
    lset rows 2 2 1e-6
    list $inside [catch {whet::liberty::text [arc_altered $library $inverter 0 cell_rise $rows]} message] $message
} -result {{"0.1102, 0.1374, 990");} 1 {cell sky130_fd_sc_hd__inv_1 pin Y arc from A cell_rise row 3 1e-6 is not in seconds (not below 1e-6)}}

test liberty-6.2 {a load of 1 nF is taken for the wrong unit} -body {
    set inside [line_of [whet::liberty::text [arc_altered $library $xor 0 index_2 {2.06e-15 2e-14 0.99e-9}]] "index_2 (\"0.00206, 0.02, *"]
    list $inside \
        [catch {whet::liberty::text [arc_altered $library $xor 0 index_2 {2.06e-15 2e-14 1e-9}]} message] $message
} -result {{index_2 ("0.00206, 0.02, 990");} 1 {cell sky130_fd_sc_hd__xor2_1 pin X arc from A index_2 1e-9 is not in farads (not below 1e-9)}}

test liberty-6.3 {a pin capacitance of 1 nF is taken for the wrong unit} -body {
    list [catch {whet::liberty::text [altered $library [list cells $inverter pins A capacitance] 0.99e-9]}] \
        [catch {whet::liberty::text [altered $library [list cells $inverter pins A capacitance] 1e-9]} message] $message
} -result {0 1 {cell sky130_fd_sc_hd__inv_1 pin A capacitance 1e-9 is not in farads (not below 1e-9)}}

test liberty-6.4 {thresholds must lie strictly between 0 and 100} -body {
    set results {}
    foreach value {0.01 99.99 0 100} {
        lappend results [catch {whet::liberty::text [altered $library {header output_threshold_pct_fall} $value]} message]
    }
    lappend results $message
} -result {0 0 1 1 {library sky130_fd_sc_hd__sf_025C_1v80 header output_threshold_pct_fall 100 is not between 0 and 100}}

test liberty-6.5 {the lower slew threshold must sit below the upper one} -body {
    set results {}
    foreach value {79.99 80} {
        lappend results [catch {whet::liberty::text [altered $library {header slew_lower_threshold_pct_rise} $value]} message]
    }
    lappend results $message
} -result {0 1 {library sky130_fd_sc_hd__sf_025C_1v80 header slew_lower_threshold_pct_rise 80 is not below slew_upper_threshold_pct_rise 80}}

test liberty-6.6 {slew derate, supply and area must be positive} -body {
    set results {}
    foreach {path inside past} {
        {header slew_derate_from_library} 0.001 0
        {corner supply} 0.001 0
        {cells sky130_fd_sc_hd__inv_1 area} 0.001 -0.0001
    } {
        lappend results [catch {whet::liberty::text [altered $library $path $inside]}]
        lappend results [catch {whet::liberty::text [altered $library $path $past]} message] $message
    }
    set results
} -result {0 1 {library sky130_fd_sc_hd__sf_025C_1v80 header slew_derate_from_library '0' is not a finite positive number} 0 1 {library sky130_fd_sc_hd__sf_025C_1v80 corner supply '0' is not a finite positive number} 0 1 {cell sky130_fd_sc_hd__inv_1 area '-0.0001' is not a finite positive number}}

test liberty-6.7 {driver waveform voltages must lie within 0 and 1} -body {
    set waveform [dict get $header driver_waveform]
    list [catch {whet::liberty::text [altered $library {header driver_waveform index_2} {0 0.5 1.001}]} message] $message
} -result {1 {library sky130_fd_sc_hd__sf_025C_1v80 header driver_waveform index_2 value 1.001 is not a normalized voltage between 0 and 1}}

test liberty-6.8 {a zero index value is accepted} -body {
    line_of [whet::liberty::text [arc_altered $library $xor 0 index_2 {0 2e-14 8e-14}]] "index_2 (\"0, 0.02, *"
} -result {index_2 ("0, 0.02, 0.08");}

# comments
test liberty-7.1 {an extrapolated corner says so} -body {
    set text [whet::liberty::text [altered $library {corner temperature} 150 {corner extrapolation} 1]]
    list [regexp -all {extrapolation} $text] [line_of $text "* temperature 150 C *"]
} -result {1 {* temperature 150 C is outside the range the kit is characterised over,}}

test liberty-7.2 {a corner inside the range has no such line} -body {
    regexp -all {extrapolation} [whet::liberty::text $library]
} -result 0

test liberty-7.3 {a comment cannot close itself} -body {
    set comment "run 7 */ library (\"fake\") \{\nsecond line \u00b5s\ttab"
    whet::liberty::write [altered $library comment $comment] $written
    set channel [open $written]
    set text [read $channel]
    close $channel
    sta_run comment "read_liberty $written"
    list [regexp -all {\*/} $text] \
        [expr {[line_of $text "* run 7*"] eq "* run 7 * / library (\"fake\") \{"}] \
        [expr {[line_of $text "* second*"] eq "* second line ?s?tab"}]
} -result {1 1 1}

# atomic write
test liberty-8.1 {a refused library leaves an earlier file alone} -body {
    set folder [file join $scratch atomic]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder library.lib]
    whet::liberty::write $library $path
    set channel [open $path]
    set before [read $channel]
    close $channel
    set failed [catch {whet::liberty::write [arc_altered $library $xor 0 index_1 {5e-10 12.5e-12}] $path}]
    set channel [open $path]
    set after [read $channel]
    close $channel
    list $failed [expr {$before eq $after}] [listing $folder]
} -result {1 1 library.lib}

test liberty-8.2 {a refused library writes nothing} -body {
    set folder [file join $scratch fresh]
    file delete -force $folder
    file mkdir $folder
    set failed [catch {whet::liberty::write [altered $library {header time_unit} 1nsec] [file join $folder library.lib]}]
    list $failed [listing $folder]
} -result {1 {}}

test liberty-8.3 {a path that is a folder is refused and nothing is left} -body {
    set folder [file join $scratch blocked]
    file delete -force $folder
    file mkdir [file join $folder library.lib]
    set failed [catch {whet::liberty::write $library [file join $folder library.lib]} message]
    list $failed [string match "*is a folder" $message] \
        [listing $folder] \
        [listing [file join $folder library.lib]]
} -result {1 1 library.lib {}}

# templates
test liberty-9.1 {templates follow the cell names, not the order given} -body {
    set cells [dict get $library cells]
    set reversed [dict create $xor [dict get $cells $xor] $inverter [dict get $cells $inverter]]
    set text [whet::liberty::text $library]
    list [expr {$text eq [whet::liberty::text [altered $library cells $reversed]]}] \
        [regexp -all -inline {lu_table_template \("delay_[^"]+"\)} $text]
} -result {1 {{lu_table_template ("delay_3x3_1")} {lu_table_template ("delay_2x3_2")}}}

test liberty-9.2 {each distinct pair of indices has one template} -body {
    set pattern {lu_table_template \("delay_}
    set text [whet::liberty::text [arc_altered $library $xor 0 index_1 {12.5e-12 1e-10}]]
    list [regexp -all $pattern [whet::liberty::text $library]] [regexp -all $pattern $text]
} -result {2 3}

test liberty-samples-xnor2 {the committed xnor2_1 samples of both CI corners hold one group of each sense per input, and OpenSTA reads them quietly} -body {
    lmap corner {tt_025C_1v80 sf_025C_1v80} {
        set path [file join $root reports sky130_fd_sc_hd__$corner.xnor2_1.lib]
        sta_run sample-$corner "read_liberty $path"
        set channel [open $path r]
        set text [read $channel]
        close $channel
        regexp -all -inline {related_pin : "[AB]";\s+timing_sense : "[a-z_]+"} $text
    }
} -result [lrepeat 2 [list {related_pin : "A";
                timing_sense : "negative_unate"} {related_pin : "A";
                timing_sense : "positive_unate"} {related_pin : "B";
                timing_sense : "negative_unate"} {related_pin : "B";
                timing_sense : "positive_unate"}]]

# a non-unate arc in the kit's form: A to X as one negative_unate and one positive_unate group,
# given positive first, whose cell_rise tables differ

set negative [dict merge {related_pin A pin X} $xor_tables {timing_sense negative_unate}]
set positive [dict merge {related_pin A pin X} $xor_tables {timing_sense positive_unate}]
dict set positive cell_rise {{4.41e-11 8.02e-11 2.937e-10} {2.265e-10 2.688e-10 3.904e-10}}
set grouped [altered $library [list cells $xor arcs] \
    [list $positive [dict merge {related_pin B pin X} $xor_tables] $negative]]

# related_pin, timing_sense and first cell_rise value of each timing group of the xor, as read
# back by the project's Liberty reader
proc groups_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach statement [whet::liberty::parse $path $text] {
        lassign $statement kind name arguments line body
        foreach cell $body {
            if {[lindex $cell 0] ne "group" || [lindex $cell 1] ne "cell" || [lindex $cell 2] ne $::xor} {
                continue
            }
            foreach pin [lindex $cell 4] {
                foreach timing [lindex $pin 4] {
                    if {[lindex $timing 0] ne "group" || [lindex $timing 1] ne "timing"} {
                        continue
                    }
                    set row {}
                    foreach item [lindex $timing 4] {
                        if {[lindex $item 1] in {related_pin timing_sense}} {
                            lappend row [lindex $item 2]
                        }
                        if {[lindex $item 0] eq "group" && [lindex $item 1] eq "cell_rise"} {
                            foreach value [lindex $item 4] {
                                if {[lindex $value 1] eq "values"} {
                                    lappend row [lindex [split [lindex $value 2 0] ,] 0]
                                }
                            }
                        }
                    }
                    lappend found $row
                }
            }
        }
    }
    return $found
}

test liberty-groups-written {two groups of one pin pair are written negative first and read back with their own tables} -body {
    whet::liberty::write $grouped $written
    groups_read $written
} -result {{A negative_unate 0.0341} {A positive_unate 0.0441} {B non_unate 0.0341}}

test liberty-groups-opensta {OpenSTA reads both groups quietly and times each input edge by its own group} -body {
    whet::liberty::write $grouped $written
    set output [sta_run groups [join [list \
        "read_liberty $written" \
        "read_verilog [file join $cases liberty-xor.v]" \
        "link_design xor_top" \
        "set_input_transition 0.0125 \[all_inputs\]" \
        "set_load 0.00206 \[all_outputs\]" \
        "report_dcalc -from gate/A -to gate/X -digits 6"] \n]]
    lmap line [split $output \n] {
        if {![regexp {^(Arc sense|A [v^] -> X [v^]|Delay =)} $line]} {
            continue
        }
        set line
    }
} -result {{Arc sense: positive_unate} {A ^ -> X ^} {Delay = 0.044100} {A v -> X v} {Delay = 0.029600} {Arc sense: negative_unate} {A ^ -> X v} {Delay = 0.029600} {A v -> X ^} {Delay = 0.034100}}

test liberty-groups-third {a third group of one pin pair is refused} -body {
    whet::liberty::text [altered $grouped [list cells $xor arcs] \
        [list $positive $negative [dict merge {related_pin B pin X} $xor_tables] $negative]]
} -returnCodes error -result {cell sky130_fd_sc_hd__xor2_1 pin X arc from A appears 3 times, as positive_unate, negative_unate, negative_unate; a pin pair takes one group, or one positive_unate and one negative_unate}

test liberty-groups-one-sense {two groups of one sense, or a non_unate beside a unate group, are refused} -body {
    list [catch {whet::liberty::text [altered $grouped [list cells $xor arcs] [list $positive $positive \
            [dict merge {related_pin B pin X} $xor_tables]]]} first] $first \
        [catch {whet::liberty::text [altered $grouped [list cells $xor arcs] [list $negative \
            [dict merge {related_pin A pin X} $xor_tables] [dict merge {related_pin B pin X} $xor_tables]]]} second] $second
} -result {1 {cell sky130_fd_sc_hd__xor2_1 pin X arc from A appears 2 times, as positive_unate, positive_unate; a pin pair takes one group, or one positive_unate and one negative_unate} 1 {cell sky130_fd_sc_hd__xor2_1 pin X arc from A appears 2 times, as negative_unate, non_unate; a pin pair takes one group, or one positive_unate and one negative_unate}}

# a full adder: two outputs, each with its own load axis and max_capacitance

set adder_written [file join $scratch adder.lib]

# each output pin of the adder as read back by the project's Liberty reader: its
# max_capacitance, its number of timing groups and the distinct index_2 of their tables
proc adder_outputs {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set top [whet::liberty::parse $path $text]
    set cell [lsearch -inline -index 2 [whet::liberty::groups [lindex $top 0 4] cell] $::adder]
    set found {}
    foreach pin [whet::liberty::groups [lindex $cell 4] pin] {
        set body [lindex $pin 4]
        set limit [lsearch -inline -index 1 $body max_capacitance]
        if {$limit eq {}} {
            continue
        }
        set timings [whet::liberty::groups $body timing]
        set axes {}
        foreach timing $timings {
            foreach table [lindex $timing 4] {
                if {[lindex $table 0] ne "group"} {
                    continue
                }
                foreach item [lindex $table 4] {
                    if {[lindex $item 1] eq "index_2"} {
                        lappend axes [join [lindex $item 2]]
                    }
                }
            }
        }
        lappend found [list [lindex $pin 2] [lindex $limit 2] [llength $timings] [lsort -unique $axes]]
    }
    return $found
}

# violators of max_capacitance with the sum and the carry loaded as given, each row as
# pin, limit, load and slack
proc adder_violations {sum carry} {
    whet::liberty::write $::adder_library $::adder_written
    set output [sta_run adder-limits [join [list \
        "read_liberty $::adder_written" \
        "read_verilog [file join $::cases liberty-adder.v]" \
        "link_design adder_top" \
        "set_input_transition 0.0125 \[all_inputs\]" \
        "set_load $sum \[get_ports sum\]" \
        "set_load $carry \[get_ports cout\]" \
        "report_check_types -max_capacitance -violators -digits 4" \
        "puts done"] \n]]
    if {![string match *done* $output]} {
        error "sta stopped before its report: $output"
    }
    lsort [lmap row [regexp -all -inline -line {^\S+\s+[0-9.]+\s+[0-9.]+\s+-[0-9.]+ \(VIOLATED\)$} $output] {
        lrange $row 0 3
    }]
}

test liberty-two-outputs-written {each output of the adder carries its own max_capacitance and its groups its own index_2} -body {
    whet::liberty::write $adder_library $adder_written
    adder_outputs $adder_written
} -result {{COUT 0.07 3 {{0.00206, 0.025, 0.07}}} {SUM 0.045 6 {{0.00206, 0.015, 0.045}}}}

# the loads sit 2 fF either side of each limit because OpenSTA's violator list leaves out a load
# 0.5 fF past its limit. The carry's inside load is past the sum's limit and the sum's past load
# is inside the carry's, so a limit taken from the other output shows.
test liberty-two-outputs-opensta-limits {OpenSTA reads the adder quietly and holds each output to its own max_capacitance} -body {
    list [adder_violations 0.043 0.068] [adder_violations 0.047 0.068] [adder_violations 0.043 0.072]
} -result {{} {{adder/SUM 0.0450 0.0470 -0.0020}} {{adder/COUT 0.0700 0.0720 -0.0020}}}

test liberty-two-outputs-opensta-tables {OpenSTA looks each output up on its own load axis} -body {
    whet::liberty::write $adder_library $adder_written
    set output [sta_run adder-tables [join [list \
        "read_liberty $adder_written" \
        "read_verilog [file join $cases liberty-adder.v]" \
        "link_design adder_top" \
        "set_input_transition 0.0125 \[all_inputs\]" \
        "set_load 0.015 \[get_ports sum\]" \
        "set_load 0.025 \[get_ports cout\]" \
        "report_dcalc -from adder/A -to adder/SUM -digits 6" \
        "report_dcalc -from adder/A -to adder/COUT -digits 6"] \n]]
    lmap line [split $output \n] {
        if {![regexp {^(A [v^] -> (SUM|COUT) [v^]|Delay =)} $line]} {
            continue
        }
        set line
    }
} -result {{A ^ -> SUM ^} {Delay = 0.137600} {A v -> SUM v} {Delay = 0.145100} {A ^ -> SUM v} {Delay = 0.145100} {A v -> SUM ^} {Delay = 0.137600} {A ^ -> COUT ^} {Delay = 0.114300} {A v -> COUT v} {Delay = 0.126200}}

file delete -force $scratch
cleanupTests
