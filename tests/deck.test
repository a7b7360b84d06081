package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
source [file join $cases liberty-header.tcl]

# sessions from the kit
set paths [whet::kit::paths sky130_fd_sc_hd]
set kitheader [whet::kit::header [file join [dict get $paths libdir] sky130_fd_sc_hd__tt_025C_1v80.lib]]
set cells [whet::cell::load [file join $root cells sky130_fd_sc_hd.cells]]
set grid [whet::table::grid]

# the netlist is read once per cell
set pins [dict create]
proc session {name supplies} {
    set name sky130_fd_sc_hd__$name
    if {![dict exists $::pins $name]} {
        dict set ::pins $name [whet::kit::pins [dict get $::paths netlist] $name]
    }
    set pins [dict get $::pins $name]
    set corner [dict create spec tt_025C_1v80 process tt temperature 25 supplies $supplies]
    whet::deck::session $name [dict get $::cells $name] $pins $corner $::paths $::kitheader $::grid
}

# the session at each kind of pass: the truth table, the sizing pass, and a pass of points
# that probes every side state on axes that a sizing pass could give
proc pass {session kind} {
    set session [dict merge $session [dict create pass $kind]]
    if {$kind ne "points"} {
        return $session
    }
    set axes [dict create]
    foreach supply [dict get $session supplies] {
        foreach output [dict get $session outputs] {
            dict set axes [whet::control::supply_tag $supply] $output [dict create slews [dict get $session slews] \
                loads [whet::table::geometric 0.5e-15 100e-15 7] slope 9e3 intercept 5e-12]
        }
    }
    dict merge $session [dict create axes $axes runs [whet::table::probe_runs $session [whet::table::probes $axes]]]
}

proc passes {session} {
    lmap kind {truth sizing points} {pass $session $kind}
}

# the levels that the part of a block starting with TITLE sets before its first loop
proc block {deck title} {
    set lines [split $deck \n]
    set start [lsearch -exact $lines $title]
    if {$start < 0} {
        error "no line $title"
    }
    set end [lsearch -start $start -glob $lines foreach*]
    return [lsearch -all -inline -glob [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] alterparam*]
}

# render

test deck-render-fill {placeholders are filled and ngspice braces stay} -body {
    whet::deck::render "* {CELL} at {VDD}\nvpwr vpwr 0 {vdd}\nv1 a 0 pwl(0 0 {t1+ramp} {vdd})\n" {CELL inv_1 VDD 1.8}
} -result "* inv_1 at 1.8\nvpwr vpwr 0 {vdd}\nv1 a 0 pwl(0 0 {t1+ramp} {vdd})\n"

test deck-render-unfilled {an unfilled placeholder is named} -body {
    whet::deck::render "* {CELL} {CORNER_2}\nvpwr vpwr 0 {vdd}\n" {CELL inv_1}
} -returnCodes error -result {deck template leaves placeholder {CORNER_2} unfilled}

test deck-render-template {the arc template is read and needs its placeholders} -body {
    whet::deck::render [whet::deck::template arc] {}
} -returnCodes error -match glob -result {deck template leaves placeholder {*} unfilled}

test deck-template-missing {a missing template is named} -body {
    whet::deck::template nokit
} -returnCodes error -match glob -result {deck template */decks/nokit.sp is missing}

# thresholds and ramp

test deck-thresholds {percentages become fractions} -body {
    whet::deck::thresholds $header
} -result {input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5 slew_lower_rise 0.2 slew_lower_fall 0.2 slew_upper_rise 0.8 slew_upper_fall 0.8}

test deck-thresholds-missing {a missing threshold is named} -body {
    whet::deck::thresholds [dict remove $header slew_lower_threshold_pct_rise]
} -returnCodes error -result {header has no slew_lower_threshold_pct_rise}

test deck-ramp {a 20 to 80% slew is 0.6 of the full ramp} -body {
    format %.9f [whet::deck::ramp $header]
} -result 1.666666667

test deck-ramp-derate {the ramp scales with slew_derate_from_library} -body {
    list [format %.9f [whet::deck::ramp [dict replace $header slew_derate_from_library 0.6]]] \
        [format %.9f [whet::deck::ramp [dict replace $header slew_derate_from_library 0.5]]]
} -result {1.000000000 0.833333333}

test deck-ramp-thresholds {other slew thresholds change the ramp} -body {
    set wide [dict replace $header slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10 \
        slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90]
    format %.9f [whet::deck::ramp $wide]
} -result 1.250000000

test deck-ramp-kit {the kit's header gives the same ramp} -body {
    format %.9f [whet::deck::ramp $kitheader]
} -result 1.666666667

test deck-ramp-unequal {rise and fall slew spans that differ fail, in either order} -body {
    list [catch {whet::deck::ramp [dict replace $header slew_upper_threshold_pct_rise 70]} first] $first \
        [catch {whet::deck::ramp [dict replace $header slew_upper_threshold_pct_fall 70]} second] $second
} -result {1 {rise and fall slew thresholds differ, so one input ramp can't serve both edges} 1 {rise and fall slew thresholds differ, so one input ramp can't serve both edges}}

test deck-ramp-inverted {lower slew thresholds above the upper ones fail} -body {
    whet::deck::ramp [dict replace $header slew_lower_threshold_pct_rise 80 slew_lower_threshold_pct_fall 80 \
        slew_upper_threshold_pct_rise 20 slew_upper_threshold_pct_fall 20]
} -returnCodes error -match glob -result {*slew*threshold*}

test deck-ramp-waveform {a driver waveform that is not a ramp fails} -body {
    whet::deck::ramp [dict set header driver_waveform driver_waveform_name preDriver]
} -returnCodes error -result {driver waveform is preDriver, only a ramp is supported}

# circuit and first block of inv_1

test deck-circuit-inverter {the inv_1 circuit has its title, one model library and no control block} -body {
    set deck [whet::deck::circuit [session inv_1 1.8]]
    set lines [split $deck \n]
    list [lindex $lines 0] \
        [llength [lsearch -all -glob $lines ".lib *"]] \
        [lsearch -inline -glob $lines "xdut *"] \
        [lsearch -all -inline -glob $lines ".control*"] \
        [regexp {\{[A-Z][A-Z_0-9]*\}} $deck] \
        [lindex [split [string trimright $deck] \n] end]
} -result {{* whet arc deck sky130_fd_sc_hd__inv_1 tt_025C_1v80} 1 {xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1} {} 0 .end}

test deck-circuit-models {the model library line names the kit's file and the process} -body {
    set lines [split [whet::deck::circuit [session inv_1 1.8]] \n]
    string equal [lsearch -inline -glob $lines ".lib *"] ".lib [dict get $paths models] tt"
} -result 1

test deck-block-inverter {every pass of inv_1 sets one thread, saves its pins and cleans up} -body {
    lmap session [passes [session inv_1 1.8]] {
        set lines [split [dict get [whet::control::block $session] block] \n]
        list [lindex $lines 0] \
            [expr {[lsearch -glob $lines "*destroy all"] >= 0}] \
            [lsearch -all -inline -glob $lines "save *"] \
            [lsearch -all -inline -regexp $lines {^\.(control|endc|end)}]
    }
} -result {{{set num_threads=1} 1 {{save v(a) i(va) v(y)}} {}} {{set num_threads=1} 1 {{save v(a) i(va) v(y)}} {}} {{set num_threads=1} 1 {{save v(a) i(va) v(y)}} {}}}

test deck-expected-one {one supply gives each level of the truth table, the sizing line and every point listed} -body {
    set session [session inv_1 1.8]
    lassign [lmap session [passes $session] {dict get [whet::control::block $session] expected}] truth sizing points
    list $truth $sizing [llength $points] [llength [lsort -unique $points]] \
        [lsort -unique [lmap name $points {dict get [whet::measure::fields $name] tag}]]
} -result {{level:1v80:Y:0 level:1v80:Y:1} {cmax:1v80:A.Y.negative_unate:0 slope:1v80:A.Y.negative_unate:0 intercept:1v80:A.Y.negative_unate:0} 54 54 1v80}

test deck-expected-two {two supplies double the names, each under its tag} -body {
    set names [dict get [whet::control::block [pass [session inv_1 {1.6 1.8}] points]] expected]
    list [llength $names] [llength [lsort -unique $names]] \
        [lsort -unique [lmap name $names {dict get [whet::measure::fields $name] tag}]]
} -result {108 108 {1v60 1v80}}

test deck-expected-sizing {every arc and side state of a221oi_1 is sized and probed at nine points} -body {
    set session [session a221oi_1 1.8]
    set sizing [dict get [whet::control::block [pass $session sizing]] expected]
    set points [dict get [whet::control::block [pass $session points]] expected]
    list [llength $sizing] [lsort -unique [lmap name $sizing {dict get [whet::measure::fields $name] kind}]] \
        [llength $points] [expr {21 * 9 * 6}]
} -result {63 {cmax intercept slope} 1134 1134}

test deck-block-truth {the truth table of nand3_1 sets every vector and reads each level at its operating point} -body {
    set lines [split [dict get [whet::control::block [pass [session nand3_1 1.8] truth]] block] \n]
    set first [lsearch -exact $lines "* truth table at 1v80"]
    list [llength [lsearch -all -exact $lines op]] [lrange $lines $first+1 $first+10] \
        [lsearch -all -inline -glob $lines "echo \"level:1v80:Y:7 *"]
} -result {8 {{alterparam lo_a = 0} {alterparam hi_a = 0} {alterparam lo_b = 0} {alterparam hi_b = 0} {alterparam lo_c = 0} {alterparam hi_c = 0} reset op {let level = v(y)} {echo "level:1v80:Y:0 = $&level"}} {{echo "level:1v80:Y:7 = $&level"}}}

test deck-block-sizing-target {the sizing target is the largest table slew times the derate} -body {
    set session [pass [session inv_1 1.8] sizing]
    set targets {}
    foreach derate {1.0 0.5} {
        set block [dict get [whet::control::block [dict replace $session derate $derate]] block]
        regexp -line {^let size_cmax = \((\S+) - size_intercept\) / size_slope$} $block -> target
        lappend targets $target
    }
    return $targets
} -result {1.5e-09 7.5e-10}

test deck-block-points {a pass of points runs the slews and loads that its runs list, with its output's window line where sizing gave no line of the group} -body {
    set session [pass [session inv_1 1.8] points]
    set lines [split [dict get [whet::control::block $session] block] \n]
    list [lsearch -all -inline -glob $lines "\\* A to Y*"] \
        [lrange [lsearch -inline -glob $lines "compose run_loads values *"] 3 end] \
        [lsearch -all -inline -glob $lines "let slope_y = *"]
} -result {{{* A to Y negative_unate, side state 0, at 1v80, 9 points}} {5e-16 7.07106781e-15 1e-13 5e-16 7.07106781e-15 1e-13 5e-16 7.07106781e-15 1e-13} {{let slope_y = 0} {let slope_y = 9000}}}

test deck-block-window-lines {each timing group of xnor2_1 sets its own window line before its points, and a group without one takes its output's} -body {
    set session [pass [session xnor2_1 1.8] points]
    dict set session axes 1v80 Y lines [dict create A.Y.negative_unate {slope 7e3 intercept 4e-12} \
        A.Y.positive_unate {slope 8e3 intercept 6e-12} B.Y.negative_unate {slope 1.1e4 intercept 3e-12}]
    set lines [split [dict get [whet::control::block $session] block] \n]
    lmap line $lines {
        if {![string match "let slope_y = *" $line] && ![string match "let intercept_y = *" $line] && ![string match "\\* ? to Y *" $line]} {
            continue
        }
        set line
    }
} -result {{let slope_y = 0} {let intercept_y = 0} {let slope_y = 7000} {let intercept_y = 4e-12} {* A to Y negative_unate, side state 0, at 1v80, 9 points} {let slope_y = 8000} {let intercept_y = 6e-12} {* A to Y positive_unate, side state 0, at 1v80, 9 points} {let slope_y = 11000} {let intercept_y = 3e-12} {* B to Y negative_unate, side state 0, at 1v80, 9 points} {let slope_y = 9000} {let intercept_y = 5e-12} {* B to Y positive_unate, side state 0, at 1v80, 9 points}}

test deck-block-one-point {a run of one point sets its slew and load without a vector, which ngspice would make a scalar} -body {
    set session [pass [session inv_1 1.8] points]
    dict set session runs 1v80 A.Y.negative_unate 0 {{2e-11 3e-15}}
    set lines [split [dict get [whet::control::block $session] block] \n]
    list [lsearch -all -inline -glob $lines "compose run_*"] [lsearch -all -inline -glob $lines "let slew = *"] \
        [lsearch -all -inline -glob $lines "let load = *"] [dict get [whet::control::block $session] expected]
} -result {{} {{let slew = 0} {let slew = 2e-11}} {{let load = 0} {let load = 3e-15}} {cell_fall:1v80:A.Y.negative_unate:0:0 cell_rise:1v80:A.Y.negative_unate:0:0 fall_transition:1v80:A.Y.negative_unate:0:0 rise_transition:1v80:A.Y.negative_unate:0:0 charge_rise:1v80:A.Y.negative_unate:0:0 charge_fall:1v80:A.Y.negative_unate:0:0}}

test deck-block-two-supplies {a two-supply block sets each supply in turn} -body {
    set lines [split [dict get [whet::control::block [pass [session inv_1 {1.6 1.8}] sizing]] block] \n]
    list [lsearch -all -inline -glob $lines "alterparam vdd = *"] [lsearch -all -inline -glob $lines "\\* supply *"]
} -result {{{alterparam vdd = 1.6} {alterparam vdd = 1.8}} {{* supply 1v60} {* supply 1v80}}}

test deck-block-unknown-pass {a pass of another kind is refused} -body {
    whet::control::block [pass [session inv_1 1.8] grid]
} -returnCodes error -result {a pass is a truth table, a sizing pass or a pass of points, not 'grid'}

# names and the lines that print them

# the names a block prints as ngspice runs it: the value arm of each echo, and the names inside
# a foreach over k once for each of the loop's values
proc printed {block} {
    set names {}
    set looped {}
    set values {}
    foreach line [split $block \n] {
        if {[regexp {^foreach k (.*)$} $line -> values]} {
            continue
        }
        if {$line eq "end" && [llength $values] > 0} {
            foreach k $values {
                foreach name $looped {
                    lappend names [string map [list {$k} $k] $name]
                }
            }
            set looped {}
            set values {}
            continue
        }
        if {![regexp {^\s*echo "(\S+) = (.*)"$} $line -> name value] || $value eq "failed"} {
            continue
        }
        if {[llength $values] > 0} {
            lappend looped $name
        } else {
            lappend names $name
        }
    }
    return $names
}

test deck-block-printed {the names each pass returns are those its block prints, in order, for runs of many points and of one} -body {
    lmap {name supplies} {inv_1 {1.6 1.8} nand3_1 1.8 xnor2_1 1.8 fa_2 1.8} {
        set session [session $name $supplies]
        set single [pass $session points]
        dict set single runs 1v80 [whet::measure::group_key [lindex [dict get $session arcs] 0]] 0 {{2e-11 3e-15}}
        lmap pass [list {*}[passes $session] $single] {
            set request [whet::control::block $pass]
            list [llength [dict get $request expected]] [expr {[printed [dict get $request block]] eq [dict get $request expected]}]
        }
    }
} -result {{{4 1} {6 1} {108 1} {60 1}} {{8 1} {9 1} {162 1} {114 1}} {{4 1} {12 1} {216 1} {168 1}} {{16 1} {54 1} {972 1} {924 1}}}

test deck-unroll {a loop's names are listed once for each value of its variable, substituted as $k or as $&k} -body {
    set names {}
    whet::control::unroll names {a:$k {} b:$&k {}} k {0 1 2}
    dict keys $names
} -result {a:0 b:0 a:1 b:1 a:2 b:2}

test deck-echo {an echo line's name joins the names once, though echoed in both arms of an if} -body {
    set names {}
    list [whet::control::echo names a:1 failed] [whet::control::echo names a:1 {$&r}] [whet::control::echo names b:1 {$&r}] [dict keys $names]
} -result {{echo "a:1 = failed"} {echo "a:1 = $&r"} {echo "b:1 = $&r"} {a:1 b:1}}

# side levels

test deck-side-levels {the side levels of each arc of nand3_1 hold every input but the arc's own, in the order of the inputs} -body {
    set session [session nand3_1 1.8]
    lmap arc [dict get $session arcs] {
        whet::control::side_levels $session $arc [lindex [dict get $arc states] 0]
    }
} -result {{B 1 C 1} {A 1 C 1} {A 1 B 1}}

test deck-side-levels-refused {a side state that misses an input or holds one at other than 0 or 1 is refused, by the levels and by every block that holds the sides} -body {
    set session [session nand3_1 1.8]
    set arc [lindex [dict get $session arcs] 1]
    set messages [lmap side {{A 1} {A 1 C 2} {A 0.5 C 1} {A 1 C {}}} {
        catch {whet::control::side_levels $session $arc [dict create side $side sense negative_unate]} message
        set message
    }]
    dict set arc states [list [dict create side {A 1} sense negative_unate]]
    set broken [dict replace $session arcs [lreplace [dict get $session arcs] 1 1 $arc]]
    foreach script {
        {whet::control::block [pass $broken sizing]}
        {whet::control::block [pass $broken points]}
        {whet::control::ac_block $broken}
        {whet::control::dc_block $broken}
        {whet::control::dc_check_block $broken {1v80 {B.Y.negative_unate {0 {vil 0.7 vih 0.9 vm 0.8}}}}}
    } {
        lappend messages [list [catch $script message] $message]
    }
    set messages
} -result {{side state of B to Y gives no level for C} {side state of B to Y holds C at '2', not 0 or 1} {side state of B to Y holds A at '0.5', not 0 or 1} {side state of B to Y holds C at '', not 0 or 1} {1 {side state of B to Y gives no level for C}} {1 {side state of B to Y gives no level for C}} {1 {side state of B to Y gives no level for C}} {1 {side state of B to Y gives no level for C}} {1 {side state of B to Y gives no level for C}}}

# typed lines are not lower-cased, so every parameter a block alters must be spelled as
# ngspice stores the circuit's own (design review, finding 9)
proc parameters {deck} {
    set names {}
    foreach line [split $deck \n] {
        if {[regexp {^\.param (.*)$} $line -> assignments]} {
            foreach {all name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)=} $assignments] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

test deck-block-parameters {every parameter that each pass of a221oi_1 alters is a lower-case parameter of its circuit} -body {
    set session [session a221oi_1 1.8]
    set known [parameters [whet::deck::circuit $session]]
    lmap pass [passes $session] {
        set altered [lsort -unique [lmap {all name} [regexp -all -inline -line {alterparam (\S+) =} [dict get [whet::control::block $pass] block]] {set name}]]
        list [llength $altered] [lmap name $altered {expr {$name in $known && $name eq [string tolower $name] ? [continue] : $name}}]
    }
} -result {{11 {}} {12 {}} {12 {}}}

test deck-block-vectors {no vector or node of a221oi_1's passes carries an upper-case letter} -body {
    set session [session a221oi_1 1.8]
    set block [join [lmap pass [passes $session] {dict get [whet::control::block $pass] block}] \n]
    set names {}
    foreach line [split $block \n] {
        # comments and the measure names inside echo strings keep the pins as the kit spells them
        if {[string match "\\**" $line]} {
            continue
        }
        regsub {echo "[^"]*"} $line {} line
        foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $line] {
            if {$word ne [string tolower $word]} {
                lappend names $word
            }
        }
    }
    lsort -unique $names
} -result {}

# side inputs of nand3_1

test deck-block-side-levels {nand3_1 holds its side inputs high and the switching input still at 0 through their level parameters, with the output unloaded} -body {
    set deck [dict get [whet::control::block [pass [session nand3_1 1.8] points]] block]
    list [block $deck "* A to Y negative_unate, side state 0, at 1v80, 9 points"] [block $deck "* B to Y negative_unate, side state 0, at 1v80, 9 points"] \
        [block $deck "* C to Y negative_unate, side state 0, at 1v80, 9 points"]
} -result {{{alterparam lo_a = 0} {alterparam hi_a = 0} {alterparam lo_b = 1} {alterparam hi_b = 1} {alterparam lo_c = 1} {alterparam hi_c = 1} {alterparam cload_y = 0}} {{alterparam lo_a = 1} {alterparam hi_a = 1} {alterparam lo_b = 0} {alterparam hi_b = 0} {alterparam lo_c = 1} {alterparam hi_c = 1} {alterparam cload_y = 0}} {{alterparam lo_a = 1} {alterparam hi_a = 1} {alterparam lo_b = 1} {alterparam hi_b = 1} {alterparam lo_c = 0} {alterparam hi_c = 0} {alterparam cload_y = 0}}}

test deck-block-edges {each point of nand3_1's B sets its load and then ramps B up and down from its operating point by alter, with no reset between} -body {
    set lines [split [dict get [whet::control::block [pass [session nand3_1 1.8] points]] block] \n]
    set start [lsearch -exact $lines "* B to Y negative_unate, side state 0, at 1v80, 9 points"]
    set end [lsearch -start $start -exact $lines "* C to Y negative_unate, side state 0, at 1v80, 9 points"]
    set part [lrange $lines $start $end]
    list [lsearch -all -inline -regexp $part {^\s*(alter |reset)}] [llength [lsearch -all -regexp $part {^\s*tran }]]
} -result {{reset {  alter cload_y = $&load} {  alter @vb[pwl] = [ 0 0 50e-12 0 $&tramp 1.8 ]} {  alter @vb[pwl] = [ 0 1.8 50e-12 1.8 $&tramp 0 ]}} 2}

test deck-block-other-output {every group of fa_2 puts its load on both outputs, as signoff's decks do, for COUT and for SUM, and the reset before it leaves both at 0} -body {
    set lines [split [dict get [whet::control::block [pass [session fa_2 1.8] points]] block] \n]
    set result {}
    foreach {heading next} {"* A to COUT positive_unate, side state 0, at 1v80, 9 points" "* A to COUT positive_unate, side state 1, at 1v80, 9 points"
            "* CIN to SUM negative_unate, side state 1, at 1v80, 9 points" "* CIN to SUM positive_unate, side state 0, at 1v80, 9 points"} {
        set start [lsearch -exact $lines $heading]
        set part [lrange $lines $start [lsearch -start $start -exact $lines $next]]
        lappend result [lsearch -all -inline -regexp $part {cload_}]
    }
    set result
} -result [lrepeat 2 {{alterparam cload_cout = 0} {alterparam cload_sum = 0} {  alter cload_cout = $&load} {  alter cload_sum = $&load}}]

test deck-block-one-output {a cell of one output alters its one load, so its blocks are those of the runs before fa_2} -body {
    set lines [split [dict get [whet::control::block [pass [session nand3_1 1.8] points]] block] \n]
    lsort -unique [lsearch -all -inline -regexp $lines {alter cload_}]
} -result {{  alter cload_y = $&load}}

test deck-block-altered-devices {every device that the passes of a221oi_1 and its FO4 inverter alter is a device of its circuit} -body {
    set session [session a221oi_1 1.8]
    set devices [lmap line [split [whet::deck::circuit $session] \n] {expr {[regexp {^([a-z][a-z0-9_]*) } $line -> name] ? $name : [continue]}}]
    set fo4 [dict get $session fo4]
    set blocks [join [list {*}[lmap pass [passes $session] {dict get [whet::control::block $pass] block}] [dict get [whet::control::block [pass $fo4 points]] block] \
        [dict get [whet::control::ac_block $session] block] [dict get [whet::control::dc_block $session] block]] \n]
    set altered [lsort -unique [lmap {all name} [regexp -all -inline -line {^\s*alter @?([a-z0-9_]+)} $blocks] {set name}]]
    list $altered [lmap name $altered {expr {$name in $devices ? [continue] : $name}}]
} -result {{cload_fo4_y cload_y va1 va2 vb1 vb2 vc1 vfo4_a} {}}

test deck-circuit-side-sources {every input of nand3_1 is a source between its level parameters} -body {
    set lines [split [whet::deck::circuit [session nand3_1 1.8]] \n]
    list [lsearch -all -inline -glob $lines ".param lo_*"] [llength [lsearch -all -glob $lines "v\[abc\] *"]] \
        [lsearch -inline -glob $lines "vb *"] [lsearch -all -inline -glob [split [dict get [whet::control::block [pass [session nand3_1 1.8] sizing]] block] \n] "save *"]
} -result {{{.param lo_a=0 hi_a=0 lo_b=0 hi_b=0 lo_c=0 hi_c=0 lo_fo4_a=0 hi_fo4_a=0}} 3 {vb b vgnd dc {lo_b*vdd} ac 0 pwl(0 {lo_b*vdd} {t1} {lo_b*vdd} {t1+ramp} {hi_b*vdd})} {{save v(a) i(va) v(b) i(vb) v(c) i(vc) v(y)}}}

test deck-circuit-fo4 {the FO4 inverter of nand3_1's session is inv_1 on nodes of its own, with its own source and load} -body {
    set lines [split [whet::deck::circuit [session nand3_1 1.8]] \n]
    list [lsearch -inline -glob $lines "xfo4 *"] [lsearch -inline -glob $lines "vfo4_a *"] \
        [lsearch -inline -glob $lines "cload_fo4_y *"] [lsearch -all -inline -glob $lines "x*"]
} -match glob -result {{xfo4 fo4_a vgnd vgnd vpwr vpwr fo4_y sky130_fd_sc_hd__inv_1} {vfo4_a fo4_a vgnd dc {lo_fo4_a*vdd} ac 0 pwl(*)} {cload_fo4_y fo4_y vgnd {cload_fo4_y}} {{xdut *} {xfo4 *}}}

test deck-effort-parameters {every parameter that the FO4, small-signal and transfer passes of a221oi_1 alter is a lower-case parameter of its circuit} -body {
    set session [session a221oi_1 1.8]
    set known [parameters [whet::deck::circuit $session]]
    set fo4 [dict get $session fo4]
    set blocks [list [dict get [whet::control::block [pass $fo4 sizing]] block] [dict get [whet::control::block [pass $fo4 points]] block] \
        [dict get [whet::control::ac_block $session] block] [dict get [whet::control::dc_block $session] block]]
    lmap block $blocks {
        set altered [lsort -unique [lmap {all name} [regexp -all -inline -line {alterparam (\S+) =} $block] {set name}]]
        list [llength $altered] [lmap name $altered {expr {$name in $known && $name eq [string tolower $name] ? [continue] : $name}}]
    }
} -result {{4 {}} {4 {}} {3 {}} {3 {}}}

cleanupTests
