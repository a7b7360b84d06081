package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set scratch [file join [temporaryDirectory] kit-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# crossing time of a normalized level
proc crossing {voltages times level} {
    foreach v0 [lrange $voltages 0 end-1] v1 [lrange $voltages 1 end] \
            t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$level >= $v0 && $level <= $v1} {
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    error "level $level outside $voltages"
}

# paths relative to a tree
proc relative {tree files} {
    set tree [file normalize $tree]
    lmap file $files {string range $file [string length $tree/] end}
}

# paths

test kit-paths {the kit's files are found under PDK_ROOT} -body {
    set paths [whet::kit::paths sky130_fd_sc_hd]
    list [dict keys $paths] \
        [string equal [dict get $paths root] [file join $env(PDK_ROOT) sky130A]] \
        [file tail [dict get $paths models]] [file tail [dict get $paths spinit]] \
        [file tail [dict get $paths netlist]] [file tail [dict get $paths lef]] [file tail [dict get $paths libdir]]
} -result {{root models spinit netlist lef libdir} 1 sky130.lib.spice spinit sky130_fd_sc_hd.spice sky130_fd_sc_hd.lef lib}

test kit-paths-unknown {another kit name is refused} -body {
    whet::kit::paths nokit
} -returnCodes error -result {unknown kit nokit (known: sky130_fd_sc_hd)}

test kit-paths-no-root {an unset PDK_ROOT is an error} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    whet::kit::paths sky130_fd_sc_hd
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set, so kit sky130_fd_sc_hd cannot be found}

test kit-paths-missing-file {a kit root without the files names each one} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch hollow]
    file mkdir [file join $scratch hollow sky130A libs.ref sky130_fd_sc_hd lib]
} -body {
    whet::kit::paths sky130_fd_sc_hd
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit sky130_fd_sc_hd is incomplete, missing models *sky130.lib.spice; spinit *combined/spinit; netlist *sky130_fd_sc_hd.spice; lef *sky130_fd_sc_hd.lef}

# header

test kit-header-kit {the shipped tt header gives the delay and slew conventions} -body {
    set libdir [dict get [whet::kit::paths sky130_fd_sc_hd] libdir]
    set header [whet::kit::header [file join $libdir sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set result {}
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        lappend result [expr {[dict get $header $name] + 0}]
    }
    lappend result [dict get $header time_unit] [dict get $header capacitive_load_unit] \
        [dict get $header driver_waveform driver_waveform_name] \
        [format %.4g [lindex [dict get $header driver_waveform index_1] 0]]
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0 1ns {1.0 pf} ramp 1e-11}

test kit-header-ramp {the driver waveform is a ramp with 20-80% over 0.6 of the swing} -body {
    set libdir [dict get [whet::kit::paths sky130_fd_sc_hd] libdir]
    set waveform [dict get [whet::kit::header [file join $libdir sky130_fd_sc_hd__tt_025C_1v80.lib]] \
        driver_waveform]
    set voltages [dict get $waveform index_2]
    set ratios {}
    foreach slew [dict get $waveform index_1] times [dict get $waveform values] {
        set middle [expr {[crossing $voltages $times 0.8] - [crossing $voltages $times 0.2]}]
        set full [expr {[crossing $voltages $times 1.0] - [crossing $voltages $times 0.0]}]
        lappend ratios [expr {abs($middle / $full - 0.6) < 1e-6}] [expr {abs($slew / $full - 0.6) < 1e-6}]
    }
    list [llength [dict get $waveform index_1]] [lsort -unique $ratios]
} -result {8 1}

test kit-header-fixture {the cut header reads the same as the kit's} -body {
    set libdir [dict get [whet::kit::paths sky130_fd_sc_hd] libdir]
    string equal [whet::kit::header [file join $fixtures kit-header.lib]] \
        [whet::kit::header [file join $libdir sky130_fd_sc_hd__tt_025C_1v80.lib]]
} -result 1

test kit-header-no-slew {a header without slew thresholds names all four} -body {
    whet::kit::header [file join $cases kit-header-no-slew.lib]
} -returnCodes error -match glob -result {*kit-header-no-slew.lib: library header lacks slew_lower_threshold_pct_rise, slew_lower_threshold_pct_fall, slew_upper_threshold_pct_rise, slew_upper_threshold_pct_fall}

test kit-header-no-waveform {a header without the driver waveform names it} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {normalized_driver_waveform \([^)]*\) \{.*?\n    \}\n} $text {} text
    write [file join $scratch no-waveform.lib] $text
    whet::kit::header [file join $scratch no-waveform.lib]
} -returnCodes error -match glob -result {*no-waveform.lib: library header lacks normalized_driver_waveform}

test kit-header-no-waveform-name {a waveform without its name is named} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {\n *driver_waveform_name : "ramp";} $text {} text
    write [file join $scratch no-name.lib] $text
    whet::kit::header [file join $scratch no-name.lib]
} -returnCodes error -match glob -result {*no-name.lib: library header lacks normalized_driver_waveform driver_waveform_name}

test kit-header-word {a threshold that is not a number names file, line and attribute} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {input_threshold_pct_rise : 50.000000000} $text {input_threshold_pct_rise : "half"} text
    write [file join $scratch word.lib] $text
    whet::kit::header [file join $scratch word.lib]
} -returnCodes error -match regexp -result {word\.lib:[0-9]+: input_threshold_pct_rise 'half' is not a decimal number$}

test kit-header-load-unit {a load unit in capitals reads as written, and one that is neither pf nor ff names file and line} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    write [file join $scratch capitals.lib] [string map {{"pf"} {"PF"}} $text]
    write [file join $scratch nano.lib] [string map {{"pf"} {"nf"}} $text]
    list [dict get [whet::kit::header [file join $scratch capitals.lib]] capacitive_load_unit] \
        [catch {whet::kit::header [file join $scratch nano.lib]} message] $message
} -match glob -result {{1.0 PF} 1 {*nano.lib:20: capacitive_load_unit (1.0000000000, nf) is not a value and pf or ff}}

test kit-header-twice {a repeated threshold is refused} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {(input_threshold_pct_rise : 50.000000000;)} $text "\\1\n    input_threshold_pct_rise : 40.0;" text
    write [file join $scratch twice.lib] $text
    whet::kit::header [file join $scratch twice.lib]
} -returnCodes error -match regexp -result {twice\.lib:[0-9]+: input_threshold_pct_rise given twice in the library header$}

test kit-header-short-row {a waveform row of the wrong length is refused} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {"0.0000000000, 1.2500000000, 2.5000000000"} $text {"0.0000000000, 2.5000000000"} text
    write [file join $scratch short.lib] $text
    whet::kit::header [file join $scratch short.lib]
} -returnCodes error -match glob -result {*short.lib: normalized_driver_waveform has a row of 2 values for 3 entries of index_2}

test kit-header-garbled {an unreadable statement names file and line} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {time_unit : "1ns";} $text {time_unit = "1ns";} text
    write [file join $scratch garbled.lib] $text
    whet::kit::header [file join $scratch garbled.lib]
} -returnCodes error -match regexp -result {garbled\.lib:[0-9]+: cannot parse "time_unit = }

test kit-header-missing-file {a missing Liberty file is an error} -body {
    whet::kit::header [file join $scratch absent.lib]
} -returnCodes error -match glob -result {cannot read Liberty file *absent.lib*}

test kit-header-one-reader {the header is read by the Liberty reader, and kit has no reader of its own} -body {
    list [info procs ::whet::kit::liberty_*] [info procs ::whet::liberty::parse]
} -result {{} ::whet::liberty::parse}

test kit-header-garbled-line {a garbled attribute after continued lines names its own line} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {nom_voltage : 1.8000000000;} $text {nom_voltage = 1.8000000000;} text
    write [file join $scratch late.lib] $text
    whet::kit::header [file join $scratch late.lib]
} -returnCodes error -match glob -result {*late.lib:73: cannot parse "nom_voltage = 1.8000000000;"}

test kit-header-string {an unterminated string names file and line} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {time_unit : "1ns";} $text {time_unit : "1ns;} text
    write [file join $scratch string.lib] $text
    whet::kit::header [file join $scratch string.lib]
} -returnCodes error -match glob -result {*string.lib:15: string is not closed}

test kit-header-open {a driver waveform left open names file and line} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    set text [string range $text 0 [string first "\n        driver_waveform_name" $text]]
    write [file join $scratch open.lib] $text
    whet::kit::header [file join $scratch open.lib]
} -returnCodes error -match glob -result {*open.lib:44: normalized_driver_waveform group is not closed, so *open.lib ends with 2 groups open}

test kit-header-open-before-cell {a driver waveform left open before the first cell names file and line} -body {
    set text [slurp [file join $fixtures kit-header.lib]]
    regsub {(index_2\("0.0000000000, 0.5000000000, 1.0000000000"\);)} $text "\\1\n    cell (\"inv\") \{" text
    write [file join $scratch before.lib] $text
    whet::kit::header [file join $scratch before.lib]
} -returnCodes error -match glob -result {*before.lib:44: normalized_driver_waveform group is not closed before the cell group on line 47}

# cells

test kit-pins-inverter {inv_1's ports in the subcircuit's order} -body {
    whet::kit::pins [dict get [whet::kit::paths sky130_fd_sc_hd] netlist] inv_1
} -result {A VGND VNB VPB VPWR Y}

test kit-pins-continued {a port list on a continuation line is joined} -body {
    whet::kit::pins [dict get [whet::kit::paths sky130_fd_sc_hd] netlist] lpflow_isobufsrckapwr_16
} -result {A SLEEP KAPWR VGND VNB VPB VPWR X}

test kit-pins-full-name {the library prefix may be given} -body {
    whet::kit::pins [dict get [whet::kit::paths sky130_fd_sc_hd] netlist] sky130_fd_sc_hd__nand2_1
} -result {A B VGND VNB VPB VPWR Y}

test kit-pins-missing {a missing cell is an error} -body {
    whet::kit::pins [dict get [whet::kit::paths sky130_fd_sc_hd] netlist] inv_99
} -returnCodes error -match glob -result {no subcircuit for cell inv_99 in *sky130_fd_sc_hd.spice}

test kit-devices {inv_1 has two transistors, inv_8 sixteen fingers and fa_2 thirty-two} -body {
    set netlist [dict get [whet::kit::paths sky130_fd_sc_hd] netlist]
    lmap cell {inv_1 inv_8 fa_2} {whet::kit::devices $netlist $cell}
} -result {2 16 32}

test kit-devices-continued {a device card on continuation lines counts once, and a cell of no device is an error} -setup {
    set path [file join $scratch devices.spice]
    set channel [open $path w]
    puts $channel ".subckt two A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8\n+ w=0.65 l=0.15\n* comment\nX1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt\n+ w=1 l=0.15\n.ends\n.subckt none A Y\n.ends"
    close $channel
} -body {
    list [whet::kit::devices $path two] [catch {whet::kit::devices $path none} message] $message
} -match glob -result {2 1 {*devices.spice:8: subcircuit of cell none has no devices}}

test kit-devices-missing {a missing cell is an error} -body {
    whet::kit::devices [dict get [whet::kit::paths sky130_fd_sc_hd] netlist] inv_99
} -returnCodes error -match glob -result {no subcircuit for cell inv_99 in *sky130_fd_sc_hd.spice}

test kit-area-inverter {inv_1's area is width times height} -body {
    set area [whet::kit::area [dict get [whet::kit::paths sky130_fd_sc_hd] lef] inv_1]
    list [expr {$area > 0}] [format %.4f $area]
} -result {1 3.7536}

test kit-area-missing {a missing macro is an error} -body {
    whet::kit::area [dict get [whet::kit::paths sky130_fd_sc_hd] lef] inv_99
} -returnCodes error -match glob -result {no MACRO for cell inv_99 in *sky130_fd_sc_hd.lef}

test kit-area-no-size {a macro without SIZE is an error} -body {
    write [file join $scratch nosize.lef] "MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__inv_1\n"
    whet::kit::area [file join $scratch nosize.lef] inv_1
} -returnCodes error -match glob -result {MACRO of cell inv_1 in *nosize.lef has no SIZE}

test kit-area-below-zero {an area just below zero is refused, and one just above is read} -body {
    write [file join $scratch negative.lef] "MACRO sky130_fd_sc_hd__inv_1\n  SIZE -0.0001 BY 2.72 ;\nEND sky130_fd_sc_hd__inv_1\n"
    write [file join $scratch small.lef] "MACRO sky130_fd_sc_hd__inv_1\n  SIZE 0.0001 BY 2.72 ;\nEND sky130_fd_sc_hd__inv_1\n"
    list [catch {whet::kit::area [file join $scratch negative.lef] inv_1} message] $message \
        [format %.6f [whet::kit::area [file join $scratch small.lef] inv_1]]
} -match glob -result {1 {*negative.lef:2: cell inv_1 has area -0.000272*} 0.000272}

# model files

test kit-model-files-kit {section sf reads its own parameters and corner files} -body {
    set models [dict get [whet::kit::paths sky130_fd_sc_hd] models]
    set absolute [whet::kit::model_files $models sf]
    set files [relative [file dirname $models] $absolute]
    list [expr {"continuous/parameters_fet_sf.spice" in $files}] \
        [expr {"corners/sf.spice" in $files}] \
        [expr {"sky130.lib.spice" in $files}] \
        [expr {"continuous/parameters_fet_tt.spice" in $files}] \
        [expr {[lsort -unique $absolute] eq $absolute}]
} -result {1 1 1 0 1}

test kit-model-files-tree {each section follows its includes and .lib calls} -body {
    set tree [file join $cases kit-modeltree]
    set top [file join $tree top.lib.spice]
    list [relative $tree [whet::kit::model_files $top fast]] [relative $tree [whet::kit::model_files $top slow]]
} -result {{common/constants.spice common/models.spice fast/deep/fast_deep.spice fast/params.spice top.lib.spice} {common/base_inner.spice common/constants.spice common/extra.lib.spice slow/params.spice slow/slow_deep.spice top.lib.spice}}

test kit-model-files-change {a changed include changes only its section's list} -body {
    set tree [file join $scratch modeltree]
    file copy [file join $cases kit-modeltree] $tree
    set top [file join $tree top.lib.spice]
    set fast [whet::kit::model_files $top fast]
    set slow [whet::kit::model_files $top slow]

    write [file join $tree common late.spice] ".param late=1\n"
    set deep [file join $tree fast deep fast_deep.spice]
    write $deep "[slurp $deep].include \"../../common/late.spice\"\n"

    list [relative $tree [whet::kit::model_files $top fast]] [string equal $slow [whet::kit::model_files $top slow]] \
        [string equal $fast [whet::kit::model_files $top fast]]
} -result {{common/constants.spice common/late.spice common/models.spice fast/deep/fast_deep.spice fast/params.spice top.lib.spice} 1 0}

test kit-model-files-missing-include {a missing included file names the including line} -body {
    set tree [file join $scratch broken]
    file copy [file join $cases kit-modeltree] $tree
    write [file join $tree slow params.spice] ".param vth_shift=0.02\n.include \"gone.spice\"\n"
    whet::kit::model_files [file join $tree top.lib.spice] slow
} -returnCodes error -match glob -result {*broken/slow/params.spice:2: included file gone.spice is missing (*broken/slow/gone.spice)}

test kit-model-files-unknown-section {an unknown section is an error} -body {
    whet::kit::model_files [file join $cases kit-modeltree top.lib.spice] typical
} -returnCodes error -match glob -result {*top.lib.spice has no section typical}

test kit-model-files-called-section {a missing section of a .lib call is an error} -body {
    set tree [file join $scratch called]
    file copy [file join $cases kit-modeltree] $tree
    set top [file join $tree top.lib.spice]
    write $top [string map {{extra.lib.spice" base} {extra.lib.spice" nominal}} [slurp $top]]
    whet::kit::model_files $top slow
} -returnCodes error -match glob -result {*called/common/extra.lib.spice has no section nominal}

file delete -force $scratch
cleanupTests
