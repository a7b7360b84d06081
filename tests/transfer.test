package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] transfer-[pid]]
file delete -force $scratch

# synthetic curves at 1 mV steps
proc sweep {from to body} {
    set vin {}
    set vout {}
    set count [expr {round(($to - $from) * 1000)}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$from + $k * 0.001}]
        lappend vin $x
        lappend vout [apply [list x $body] $x]
    }
    list $vin $vout
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance ? "near" : "$value against $reference"}
}

proc figures {result names} {
    lmap name $names {format %.6f [dict get $result $name]}
}

# an inverter-like step, 0.9 (1 - tanh(10 (x - 0.8))): the slope -9 sech^2 reaches -1 where
# cosh u = 3, u = 1.7627472, so V_IL = 0.8 - u/10 and V_IH = 0.8 + u/10; V_M solves
# 0.9 (1 - tanh(10 (x - 0.8))) = x, 0.8100302 V by bisection outside the test
set step {expr {0.9 * (1 - tanh(10 * ($x - 0.8)))}}

test transfer-analyse-tanh {V_IL, V_IH, V_M, the rails and both margins of a tanh step are the hand values within 0.01 mV} -body {
    lassign [sweep 0 1.8 $step] vin vout
    set result [whet::transfer::analyse $vin $vout negative_unate 1.8]
    list [near [dict get $result vil] 0.6237253 1e-5] [near [dict get $result vih] 0.9762747 1e-5] \
        [near [dict get $result vm] 0.8100302 1e-5] [near [dict get $result voh] 1.7999998 1e-6] \
        [near [dict get $result vol] 3.7e-9 1e-9] [near [dict get $result nm_l] 0.6237253 1e-5] \
        [near [dict get $result nm_h] 0.8237251 1e-5] [llength [dict get $result crossings]]
} -result {near near near near near near near 2}

# two steps of 0.45 V, 0.45 (1 - tanh(20 (x - c))) at c = 0.5 and 1.2, each with a peak slope
# of -9, so each crosses -1 at c -+ u/20; the sweep stops at 1.25 V inside the second step,
# which leaves three crossings: 0.4118626, 0.5881374 and 1.1118626. Between the steps the
# output is 0.9 V less the second step's tail, 0.9 exp(-40 (1.2 - x)) or 5.5 uV at 0.9 V, so
# V_M is 0.899995 V.
set steps {expr {0.45 * (1 - tanh(20 * ($x - 0.5))) + 0.45 * (1 - tanh(20 * ($x - 1.2)))}}

test transfer-analyse-three {of three crossings V_IL is the lowest and V_IH the highest} -body {
    lassign [sweep 0 1.25 $steps] vin vout
    set result [whet::transfer::analyse $vin $vout negative_unate 1.25]
    list [lmap x [dict get $result crossings] hand {0.4118626 0.5881374 1.1118626} {near $x $hand 2e-5}] \
        [near [dict get $result vil] 0.4118626 2e-5] [near [dict get $result vih] 1.1118626 2e-5] \
        [near [dict get $result vm] 0.899995 2e-6]
} -result {{near near near} near near near}

test transfer-analyse-reversed {the same curve given from the highest input down gives the same figures} -body {
    lassign [sweep 0 1.25 $steps] vin vout
    set forward [whet::transfer::analyse $vin $vout negative_unate 1.25]
    set backward [whet::transfer::analyse [lreverse $vin] [lreverse $vout] negative_unate 1.25]
    # the ends are 0.45 (2 + tanh 10 + tanh 24) and 0.45 (1 - tanh 15) + 0.45 (1 - tanh 1)
    list [expr {$forward eq $backward}] [figures $backward {vil vih voh vol}]
} -result {1 {0.411855 1.111855 1.800000 0.107283}}

# 0.9 (1 + tanh(10 (x - 0.8))) crosses +1 at the same inputs, V_OL is 0.9 (1 - tanh 8) and
# V_OH 0.9 (1 + tanh 10)
test transfer-analyse-positive {a positive-unate step reads its slope at +1 and V_M at half the supply, with V_OL at the low end} -body {
    lassign [sweep 0 1.8 {expr {0.9 * (1 + tanh(10 * ($x - 0.8)))}}] vin vout
    set result [whet::transfer::analyse $vin $vout positive_unate 1.8]
    list [near [dict get $result vil] 0.6237253 1e-5] [near [dict get $result vih] 0.9762747 1e-5] \
        [near [dict get $result vm] 0.8 1e-6] [near [dict get $result vol] 2.03e-7 1e-9] \
        [near [dict get $result voh] 1.8 1e-8] [near [dict get $result nm_l] 0.6237251 1e-5] \
        [near [dict get $result nm_h] 0.8237253 1e-5]
} -result {near near near near near near near}

test transfer-analyse-unity {the slope is read at the value of whet::transfer::unity} -body {
    lassign [sweep 0 1.8 $step] vin vout
    set whet::transfer::unity 0.5
    set result [whet::transfer::analyse $vin $vout negative_unate 1.8]
    set whet::transfer::unity 1
    # cosh u = sqrt(18), u = 2.1241455
    near [dict get $result vil] 0.5875854 1e-5
} -result near

test transfer-analyse-flat {a flat curve has no noise margin} -body {
    lassign [sweep 0 1.8 {expr {0.9}}] vin vout
    whet::transfer::analyse $vin $vout negative_unate 1.8
} -returnCodes error -result {transfer curve never reaches a slope of -1}

test transfer-analyse-steep {a straight line steeper than -1 never crosses it} -body {
    lassign [sweep 0 0.9 {expr {1.8 - 2 * $x}}] vin vout
    whet::transfer::analyse $vin $vout negative_unate 1.8
} -returnCodes error -result {transfer curve never reaches a slope of -1}

test transfer-analyse-single {a sweep that stops inside the step crosses once and fails} -body {
    lassign [sweep 0 0.8 $step] vin vout
    whet::transfer::analyse $vin $vout negative_unate 1.8
} -returnCodes error -result {transfer curve crosses a slope of -1 once only, at 0.6237 V}

test transfer-analyse-no-vm {an output that stays above the input has no V_M} -body {
    lassign [sweep 0 1.8 "$step + 2.0"] vin vout
    whet::transfer::analyse $vin $vout negative_unate 1.8
} -returnCodes error -result {transfer curve has no V_M: the output never equals the input}

test transfer-analyse-no-half {a positive-unate output that never reaches half the supply has no V_M} -body {
    lassign [sweep 0 1.8 {expr {0.4 * (1 + tanh(10 * ($x - 0.8)))}}] vin vout
    whet::transfer::analyse $vin $vout positive_unate 1.8
} -returnCodes error -result {transfer curve has no V_M: the output never crosses half the supply}

test transfer-analyse-missing {a point missing from the outputs fails} -body {
    lassign [sweep 0 1.8 $step] vin vout
    whet::transfer::analyse $vin [lreplace $vout 900 900] negative_unate 1.8
} -returnCodes error -result {transfer curve has 1801 inputs and 1800 outputs}

test transfer-analyse-garbled {a garbled or empty point fails and is named} -body {
    lassign [sweep 0 1.8 $step] vin vout
    list [catch {whet::transfer::analyse $vin [lreplace $vout 900 900 0.8x] negative_unate 1.8} first] $first \
        [catch {whet::transfer::analyse $vin [lreplace $vout 12 12 {}] negative_unate 1.8} second] $second \
        [catch {whet::transfer::analyse $vin [lreplace $vout 3 3 nan] negative_unate 1.8} third] $third
} -result {1 {transfer curve point 900 output '0.8x' is not a finite number} 1 {transfer curve point 12 output '' is not a finite number} 1 {transfer curve point 3 output 'nan' is not a finite number}}

test transfer-analyse-short {two points are refused} -body {
    whet::transfer::analyse {0 1.8} {1.8 0} negative_unate 1.8
} -returnCodes error -result {transfer curve needs three points or more, got 2}

test transfer-analyse-repeated {two points at one input are refused} -body {
    whet::transfer::analyse {0 0.9 0.9 1.8} {1.8 1 0.8 0} negative_unate 1.8
} -returnCodes error -result {transfer curve has two points at input 0.9 V}

test transfer-analyse-sense {a non-unate sense is refused} -body {
    whet::transfer::analyse {0 0.9 1.8} {1.8 0.9 0} non_unate 1.8
} -returnCodes error -result {transfer curve has sense 'non_unate', expected positive_unate or negative_unate}

# points from parsed values

proc standin {supplies} {
    dict create cell whet_inverter supplies $supplies inputs A outputs Y \
        arcs [list [dict create input A output Y timing_sense negative_unate \
            states [list [dict create side {} sense negative_unate]]]]
}

test transfer-curve-points {the points of a sweep come back in step order at 1 mV} -body {
    set session [standin 0.5]
    set values [dict create]
    foreach k [whet::control::range 501] {
        dict set values vtc:0v50:A.Y.negative_unate:0:$k [expr {0.5 - $k * 0.001}]
    }
    lassign [whet::transfer::curve $session 0v50 $values [lindex [dict get $session arcs] 0] 0] vin vout
    list [llength $vin] [lindex $vin 250] [lindex $vout 250] [lindex $vin end] [lindex $vout end]
} -result {501 0.25 0.25 0.5 0.0}

test transfer-curve-missing {a sweep with a step missing fails and names it} -body {
    set session [standin 0.5]
    set values [dict create]
    foreach k [whet::control::range 501] {
        if {$k != 317} {
            dict set values vtc:0v50:A.Y.negative_unate:0:$k 0.1
        }
    }
    whet::transfer::curve $session 0v50 $values [lindex [dict get $session arcs] 0] 0
} -returnCodes error -result {the transfer sweep of A to Y, side state 0, at 0v50 has no point 317 (vtc:0v50:A.Y.negative_unate:0:317)}

test transfer-curve-supply {a supply the session does not run is refused} -body {
    whet::transfer::curve [standin 0.5] 1v80 {} [lindex [dict get [standin 0.5] arcs] 0] 0
} -returnCodes error -result {whet_inverter is not run at supply 1v80}

# worst side state

test transfer-worst-order {the state with the least margin is named whichever margin it is and in either order} -body {
    set low {nm_l 0.60 nm_h 0.95}
    set high {nm_l 0.70 nm_h 0.65}
    set wide {nm_l 0.70 nm_h 0.90}
    list [whet::transfer::worst [dict create 0 $wide 1 $low]] [whet::transfer::worst [dict create 0 $low 1 $wide]] \
        [whet::transfer::worst [dict create 0 $wide 1 $high 2 $wide]] [whet::transfer::worst [dict create 2 $low 0 $high]]
} -result {1 0 1 2}

test transfer-worst-tie {equal margins name the lowest index} -body {
    list [whet::transfer::worst [dict create 3 {nm_l 0.6 nm_h 0.9} 1 {nm_l 0.9 nm_h 0.6}]] \
        [whet::transfer::worst [dict create 0 {nm_l 0.6 nm_h 0.9} 1 {nm_l 0.6 nm_h 0.9}]]
} -result {1 0}

test transfer-worst-garbled {a state without a finite margin, or no state, is refused} -body {
    list [catch {whet::transfer::worst [dict create 0 {nm_l 0.6 nm_h 0.9} 1 {nm_l 0.6}]} first] $first \
        [catch {whet::transfer::worst [dict create 0 {nm_l 0.6x nm_h 0.9}]} second] $second \
        [catch {whet::transfer::worst {}} third] $third
} -result {1 {side state 1 has no nm_h} 1 {side state 0 nm_l '0.6x' is not a finite number} 1 {no side state to judge}}

# comparison against the second measurement

set reference {vil 0.700 vih 0.880 vm 0.800 nm_l 0.700 nm_h 0.920}

proc shifted {figure mv} {
    set figures $::reference
    dict set figures $figure [expr {[dict get $figures $figure] + $mv / 1000.0}]
}

foreach figure {vil vih vm nm_l nm_h} {
    test transfer-compare-$figure "a $figure difference just past 10 mV fails and one just inside passes, of either sign" -body {
        lmap mv {10.01 -10.01 9.99 -9.99} {
            set entry [dict get [whet::transfer::compare [shifted $figure $mv] $reference 10] $figure]
            list [format %.2f [dict get $entry difference_mv]] [dict get $entry pass]
        }
    } -result {{10.01 0} {-10.01 0} {9.99 1} {-9.99 1}}
}

test transfer-compare-others {a shift of one figure leaves the others passing} -body {
    set result [whet::transfer::compare [shifted vm 30] $reference 10]
    lmap figure {vil vih vm nm_l nm_h} {dict get $result $figure pass}
} -result {1 1 0 1 1}

test transfer-compare-missing {a missing or garbled figure in either measurement is refused} -body {
    list [catch {whet::transfer::compare [dict remove $reference vm] $reference 10} first] $first \
        [catch {whet::transfer::compare $reference [dict replace $reference nm_h failed] 10} second] $second \
        [catch {whet::transfer::compare $reference $reference 0} third] $third
} -result {1 {the first measurement has no vm} 1 {the second measurement's nm_h 'failed' is not a finite number} 1 {noise margin bound in mV '0' is not a finite positive number}}

# names and blocks

test transfer-names {a sweep step and a second-measurement figure read back to their fields} -body {
    list [whet::measure::fields [whet::measure::name vtc 1v80 A.Y.negative_unate 0 1800]] [whet::measure::fields [whet::measure::name vil2 1v80 B1.Y.positive_unate 2]] \
        [whet::measure::name vtc 1v80 A.Y.negative_unate 0 {$&k}] [catch {whet::measure::fields vtc:1v80:A.Y.negative_unate:0} short] $short \
        [catch {whet::measure::fields vm2:1v80:A.Y.negative_unate:0:3} long] $long
} -result {{kind vtc tag 1v80 input A output Y timing_sense negative_unate state 0 point 1800} {kind vil2 tag 1v80 input B1 output Y timing_sense positive_unate state 2} {vtc:1v80:A.Y.negative_unate:0:$&k} 1 {measure vtc:1v80:A.Y.negative_unate:0 has 4 fields, vtc has 5} 1 {measure vm2:1v80:A.Y.negative_unate:0:3 has 5 fields, vm2 has 4}}

test transfer-parse-garbled {a sweep line cut inside its name is refused, not skipped} -body {
    whet::measure::parse "vtc:1v80:A.Y.negative_unate:0:0 = 1.8\nvtc:1v80:A.Y.negative_unate\n" {vtc:1v80:A.Y.negative_unate:0:0} inv_1
} -returnCodes error -result {inv_1: line 2 is garbled: 'vtc:1v80:A.Y.negative_unate'}

set paths [whet::kit::paths sky130_fd_sc_hd]
set kitheader [whet::kit::header [file join [dict get $paths libdir] sky130_fd_sc_hd__tt_025C_1v80.lib]]
set cells [whet::cell::load [file join $root cells sky130_fd_sc_hd.cells]]

proc session {name supplies} {
    set name sky130_fd_sc_hd__$name
    set corner [dict create spec tt_025C_1v80 process tt temperature 25 supplies $supplies]
    whet::deck::session $name [dict get $::cells $name] [whet::kit::pins [dict get $::paths netlist] $name] \
        $corner $::paths $::kitheader [whet::table::grid]
}

proc echoed {block} {
    lmap {all name value} [regexp -all -inline -line {^\s*echo "(\S+) = (.*)"$} $block] {
        list $name $value
    }
}

test transfer-block-expected {the sweeps of nand3_1 at two supplies list one name per millivolt step} -body {
    set names [dict get [whet::control::dc_block [session nand3_1 {1.6 1.8}]] expected]
    list [llength $names] [lindex $names 0] [lindex $names 1600] [lindex $names 1601] [lindex $names end]
} -result {10206 vtc:1v60:A.Y.negative_unate:0:0 vtc:1v60:A.Y.negative_unate:0:1600 vtc:1v60:B.Y.negative_unate:0:0 vtc:1v80:C.Y.negative_unate:0:1800}

test transfer-block-printed {the names the transfer block returns are those it echoes, k running over every point of the sweep before each echo} -body {
    set request [whet::control::dc_block [session nand3_1 {1.6 1.8}]]
    set names {}
    foreach line [split [dict get $request block] \n] {
        if {[regexp {^dc \S+ (\S+) (\S+) (\S+)$} $line -> from to step]} {
            set count [expr {round(($to - $from) / $step) + 1}]
        }
        if {[regexp {^\s*echo "(\S+):\$&k = (.*)"$} $line -> name value]} {
            for {set k 0} {$k < $count} {incr k} {
                lappend names $name:$k
            }
        }
    }
    list [llength $names] [expr {$names eq [dict get $request expected]}]
} -result {10206 1}

test transfer-block-supply {a supply that is not a whole number of millivolts is refused} -body {
    whet::control::dc_block [session inv_1 1.8005]
} -returnCodes error -result {a transfer sweep needs a supply of whole 1 mV steps, got 1.8005 V}

test transfer-block-lines {the transfer block frees and unloads the output, holds the side inputs at the rails and sweeps the input in 1 mV steps} -body {
    set block [dict get [whet::control::dc_block [session nand3_1 1.6]] block]
    set lines [split $block \n]
    set start [lsearch -exact $lines "* transfer of B to Y negative_unate, side state 0, at 1v60"]
    list [lrange $lines 0 4] [lsearch -all -inline -glob $lines "alterparam *"] [lrange $lines $start+1 $start+9] \
        [lsort -unique [lmap pair [echoed $block] {lindex $pair 0}]]
} -result {{{set num_threads=1} {save v(a) v(b) v(c) v(y)} {let k = 0} {let point = 0} {* supply 1v60}} {{alterparam vdd = 1.6} {alterparam rf_y = 1e12} {alterparam cload_y = 0}} {{alter va dc = 1.6} {alter vc dc = 1.6} {dc vb 0 1.6 0.001} {let k = 0} {while k < length(v(y))} {  let point = v(y)[k]} {  echo "vtc:1v60:B.Y.negative_unate:0:$&k = $&point"} {  let k = k + 1} end} {{vtc:1v60:A.Y.negative_unate:0:$&k} {vtc:1v60:B.Y.negative_unate:0:$&k} {vtc:1v60:C.Y.negative_unate:0:$&k}}}

# typed lines are not lower-cased, and destroy all keeps only the vectors made before the first analysis
test transfer-block-lower {every word both blocks type is lower case and every vector they let is made before the first analysis} -body {
    set session [session nand3_1 {1.6 1.8}]
    set windows [dict create 1v80 [dict create B.Y.negative_unate [dict create 0 {vil 0.72 vih 0.88 vm 0.80}]]]
    lmap request [list [whet::control::dc_block $session] [whet::control::dc_check_block $session $windows]] {
        set block [dict get $request block]
        set lines [split $block \n]
        set first [lsearch -glob $lines "dc *"]
        set declared [lmap line [lrange $lines 0 $first] {
            expr {[regexp {^let (\S+) = 0$} $line -> name] ? $name : [continue]}
        }]
        set upper {}
        set undeclared {}
        foreach line $lines {
            if {[string match "\\**" $line]} {
                continue
            }
            if {[regexp {^\s*let (\S+) = } $line -> name] && $name ni $declared} {
                lappend undeclared $name
            }
            regsub {echo "[^"]*"} $line {} line
            foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $line] {
                if {$word ne [string tolower $word]} {
                    lappend upper $word
                }
            }
        }
        list [lindex $lines 0] $declared [lsort -unique $upper] [lsort -unique $undeclared]
    }
} -result {{{set num_threads=1} {k point} {} {}} {{set num_threads=1} {slope gap low high voh vol} {} {}}}

test transfer-check-block {the second measurement of one window sweeps the rails and three fine windows, each figure printed once as a value and once as failed} -body {
    set session [session nand3_1 {1.6 1.8}]
    set windows [dict create 1v80 [dict create B.Y.negative_unate [dict create 0 {vil 0.72 vih 0.88 vm 0.80}]]]
    set request [whet::control::dc_check_block $session $windows]
    set block [dict get $request block]
    set lines [split $block \n]
    set expected [dict get $request expected]
    set printed [echoed $block]
    list $expected [lsearch -all -inline -glob $lines "dc *"] [lsearch -all -inline -glob $lines "*meas *"] \
        [lsearch -all -inline -glob $lines "alter *"] \
        [expr {[lmap pair $printed {expr {[lindex $pair 1] eq "failed" ? [continue] : [lindex $pair 0]}}] eq $expected}] \
        [lmap pair $printed {expr {[lindex $pair 1] eq "failed" ? [lindex $pair 0] : [continue]}}]
} -result {{voh2:1v80:B.Y.negative_unate:0 vol2:1v80:B.Y.negative_unate:0 vil2:1v80:B.Y.negative_unate:0 vih2:1v80:B.Y.negative_unate:0 vm2:1v80:B.Y.negative_unate:0} {{dc vb 0 1.8 1.8} {dc vb 0.67 0.77 0.0001} {dc vb 0.83 0.93 0.0001} {dc vb 0.75 0.85 0.0001}} {{  meas dc m_found when slope=-1 cross=1} {  meas dc m_found when slope=-1 cross=last} {  meas dc m_found when v(y)=v(b) cross=1}} {{alter va dc = 1.8} {alter vc dc = 1.8}} 1 {vil2:1v80:B.Y.negative_unate:0 vih2:1v80:B.Y.negative_unate:0 vm2:1v80:B.Y.negative_unate:0}}

test transfer-check-positive {a positive-unate window reads the slope at +1 and V_M at half the supply, and a window is cut at the rails} -body {
    set session [session xnor2_1 1.8]
    set windows [dict create 1v80 [dict create A.Y.positive_unate [dict create 0 {vil 0.02 vih 1.79 vm 0.9}]]]
    set lines [split [dict get [whet::control::dc_check_block $session $windows] block] \n]
    list [lsearch -all -inline -glob $lines "dc *"] [lsearch -all -inline -glob $lines "*meas *"] \
        [lsearch -all -inline -glob $lines "let gap = *"] [lsearch -all -inline -glob $lines "let vo? = *"] \
        [lsearch -all -inline -glob $lines "alter *"]
} -result {{{dc va 0 1.8 1.8} {dc va 0 0.07 0.0001} {dc va 1.74 1.8 0.0001} {dc va 0.85 0.95 0.0001}} {{  meas dc m_found when slope=1 cross=1} {  meas dc m_found when slope=1 cross=last} {  meas dc m_found when v(y)=0.9 cross=1}} {{let gap = 0} {let gap = slope - 1} {let gap = slope - 1} {let gap = v(y) - 0.9}} {{let voh = 0} {let vol = 0} {let voh = v(y)[1]} {let vol = v(y)[0]}} {{alter vb dc = 1.8}}}

test transfer-check-windows {windows naming a supply, arc or side state that the session lacks, or a figure missing or off the supply, are refused} -body {
    set session [session nand3_1 1.8]
    lmap windows [list \
        {1v60 {A.Y.negative_unate {0 {vil 0.7 vih 0.9 vm 0.8}}}} \
        {1v80 {A.X {0 {vil 0.7 vih 0.9 vm 0.8}}}} \
        {1v80 {A.Y.negative_unate {1 {vil 0.7 vih 0.9 vm 0.8}}}} \
        {1v80 {A.Y.negative_unate {0 {vil 0.7 vm 0.8}}}} \
        {1v80 {A.Y.negative_unate {0 {vil 0.7 vih 1.9 vm 0.8}}}} \
        {1v80 {A.Y.negative_unate {0 {vil 0.7x vih 0.9 vm 0.8}}}}] {
        catch {whet::control::dc_check_block $session $windows} message
        set message
    }
} -result {{the noise margin windows name supply 1v60, which sky130_fd_sc_hd__nand3_1 is not run at} {the noise margin windows name arc A.X, which sky130_fd_sc_hd__nand3_1 does not have} {the noise margin windows name side state '1' of A.Y.negative_unate, which has 1} {the noise margin window of A.Y.negative_unate, side state 0, at 1v80 has no vih} {the noise margin window of A.Y.negative_unate, side state 0, at 1v80, vih in V '1.9' is not a number from 0 to 1.8} {the noise margin window of A.Y.negative_unate, side state 0, at 1v80, vil in V '0.7x' is not a number from 0 to 1.8}}

# inv_1, nand3_1 and xnor2_1, whose A to Y is positive unate with B high, live through both
# measurements; another inv_1 session is given a V_IL window far below the crossing, where the
# slope stays near 0

set bounds [whet::spec::load [file join $root spec whet.spec]]
set bound [whet::spec::get $bounds noise_margin_mv]
set first [dict create]
set second [dict create]
set seconds [dict create]

proc job {name session {windows {}}} {
    dict create name $name folder [file join $::scratch runs $name] circuit [whet::deck::circuit $session] \
        files {} spiceinit [dict get $::paths spinit] next [list apply {{session windows name state last} {
            if {$last eq ""} {
                return [list $state [whet::control::dc_block $session]]
            }
            if {[dict get $last pass] == 1} {
                set results [dict create]
                foreach supply [dict get $session supplies] {
                    set tag [whet::control::supply_tag $supply]
                    foreach arc [dict get $session arcs] {
                        foreach state_index [whet::control::range [llength [dict get $arc states]]] {
                            dict set results $tag [whet::measure::group_key $arc] $state_index \
                                [whet::transfer::figures $session $tag [dict get $last values] $arc $state_index]
                        }
                    }
                }
                dict set ::first $name $results
                if {$windows eq ""} {
                    set windows [whet::transfer::windows $results]
                }
                return [list $state [whet::control::dc_check_block $session $windows]]
            }
            dict set ::second $name [dict get $last values]
            return [list $state ""]
        }} $session $windows $name]
}

set sessions [dict create inv_1 [session inv_1 1.8] nand3_1 [session nand3_1 1.8] xnor2_1 [session xnor2_1 1.8]]
set live [whet::run::sessions [list [job inv_1 [dict get $sessions inv_1]] [job nand3_1 [dict get $sessions nand3_1]] \
    [job xnor2_1 [dict get $sessions xnor2_1]] \
    [job inv_1_off [dict get $sessions inv_1] {1v80 {A.Y.negative_unate {0 {vil 0.2 vih 0.876 vm 0.797}}}}]] 2 [file join $scratch cache]]

# both measurements of every arc, printed with their pass times
set agreement [dict create]
foreach name {inv_1 nand3_1 xnor2_1} {
    set result [dict get $live $name]
    if {[dict get $result status] ne "ok"} {
        puts "$name: [dict get $result error]"
        continue
    }
    puts "$name at tt_025C_1v80: transfer pass [format %.1f [dict get [lindex [dict get $result passes] 0] seconds]] s (models loaded in it), second measurement [format %.1f [dict get [lindex [dict get $result passes] 1] seconds]] s"
    set session [dict get $sessions $name]
    foreach arc [dict get $session arcs] {
        set group_key [whet::measure::group_key $arc]
        dict for {state_index one} [dict get $first $name 1v80 $group_key] {
            set two [whet::transfer::second_figures 1v80 [dict get $second $name] $arc $state_index]
            foreach {label figures} [list first $one second $two] {
                puts [format "  %s side state %d %-6s V_IL %.4f V_IH %.4f V_M %.4f V_OL %.3g V_OH %.4f NM_L %.4f NM_H %.4f" \
                    $group_key $state_index $label {*}[lmap figure {vil vih vm vol voh nm_l nm_h} {dict get $figures $figure}]]
            }
            set compared [whet::transfer::compare $one $two $bound]
            puts "  $group_key side state $state_index differences: [join [lmap figure {vil vih vm nm_l nm_h} {format "%s %+.3f mV" $figure [dict get $compared $figure difference_mv]}] {, }]"
            dict set agreement $name $group_key:$state_index $compared
        }
    }
}

foreach {name pairs} {inv_1 1 nand3_1 3 xnor2_1 4} {
    test transfer-live-$name "every figure of $name at tt_025C_1v80 agrees with the second measurement within noise_margin_mv" -body {
        if {[dict get $live $name status] ne "ok"} {
            return [dict get $live $name error]
        }
        set misses {}
        dict for {pair compared} [dict get $agreement $name] {
            dict for {figure entry} $compared {
                if {![dict get $entry pass]} {
                    lappend misses $pair $figure [dict get $entry difference_mv]
                }
            }
        }
        list [dict size [dict get $agreement $name]] $misses
    } -result [list $pairs {}]
}

test transfer-live-margins {inv_1 switches below mid-supply, so its NM_L is the smaller margin in both measurements} -body {
    if {[dict get $live inv_1 status] ne "ok"} {
        return [dict get $live inv_1 error]
    }
    set one [dict get $first inv_1 1v80 A.Y.negative_unate 0]
    set two [whet::transfer::second_figures 1v80 [dict get $second inv_1] [lindex [dict get $sessions inv_1 arcs] 0] 0]
    list [expr {[dict get $one vm] < 0.9}] [expr {[dict get $one nm_l] < [dict get $one nm_h]}] \
        [expr {[dict get $two nm_l] < [dict get $two nm_h]}]
} -result {1 1 1}

test transfer-live-failed {a window that holds no unity-gain point prints its figure as failed, which fails the session on that measure} -body {
    set result [dict get $live inv_1_off]
    list [dict get $result status] [lindex [split [dict get $result error] \n] 0]
} -result {failed {inv_1_off: inv_1_off pass 2: measure vil2:1v80:A.Y.negative_unate:0 failed; ngspice's last lines:}}

# V_M of inv_1 by hand, from the two transistors of its own subcircuit biased alone: the
# alpha-power law I_D = k W (V_GS - V_t)^alpha of The CMOS Inverter, section Switching
# Threshold V_M and Sizing, fitted exactly through three gate levels with |V_DS| at the
# supply, gives V_M = (V_tn + r (V_DD - |V_tp|)) / (1 + r) with r = (k_p W_p / k_n W_n)^(1/alpha),
# alpha being the mean of the two devices' own

test transfer-hand-devices {the deck's two devices are inv_1's own, by model, width and length} -body {
    set channel [open [dict get $paths netlist]]
    set text [read $channel]
    close $channel
    regexp {\.subckt sky130_fd_sc_hd__inv_1 .*?\.ends} $text subckt
    set channel [open [file join $cases transfer-devices.sp]]
    set deck [read $channel]
    close $channel
    set devices [lsearch -all -inline -glob [split $deck \n] {x[np] *}]
    lmap line [lsearch -all -inline -regexp [split $subckt \n] {^X}] {
        set fields [lrange $line 5 end]
        expr {[lsearch -exact [lmap device $devices {lrange $device 5 end}] $fields] >= 0 ? "found" : "$fields missing"}
    }
} -result {found found}

proc alpha_fit {gates currents} {
    lassign $gates g1 g2 g3
    lassign $currents i1 i2 i3
    # V_t by bisection on the ratio of logarithms, which rises from 0 to 1 as V_t falls from g1
    set ratio [expr {log($i3 / $i2) / log($i2 / $i1)}]
    set low [expr {$g1 - 10.0}]
    set high [expr {$g1 - 1e-9}]
    for {set n 0} {$n < 200} {incr n} {
        set vt [expr {($low + $high) / 2}]
        set guess [expr {log(($g3 - $vt) / ($g2 - $vt)) / log(($g2 - $vt) / ($g1 - $vt))}]
        if {$guess < $ratio} {
            set high $vt
        } else {
            set low $vt
        }
    }
    set alpha [expr {log($i2 / $i1) / log(($g2 - $vt) / ($g1 - $vt))}]
    list $vt $alpha [expr {$i2 / ($g2 - $vt) ** $alpha}]
}

proc hand_vm {currents drain gates supply} {
    foreach device {n p} {
        set fit($device) [alpha_fit $gates [lmap gate $gates {dict get $currents id_$device:$drain:$gate}]]
    }
    lassign $fit(n) vtn alphan betan
    lassign $fit(p) vtp alphap betap
    set alpha [expr {($alphan + $alphap) / 2}]
    set r [expr {($betap / $betan) ** (1.0 / $alpha)}]
    set vm [expr {($vtn + $r * ($supply - $vtp)) / (1 + $r)}]
    dict create vtn $vtn vtp $vtp alpha_n $alphan alpha_p $alphap alpha $alpha beta_ratio [expr {$betap / $betan}] r $r vm $vm
}

set folder [file join $scratch devices]
file mkdir $folder
set channel [open [file join $cases transfer-devices.sp]]
set template [read $channel]
close $channel
set channel [open [file join $folder deck.sp] w]
puts -nonewline $channel [string map [list {{MODELS}} [dict get $paths models] {{PROCESS}} tt {{VDD}} 1.8 \
    {{TEMP}} 25 {{CORNER}} tt_025C_1v80 {{GATES}} {0.7 0.9 1.1 1.35 1.8} {{DRAINS}} {0.9 1.8}] $template]
close $channel
file copy -force [dict get $paths spinit] [file join $folder .spiceinit]
catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder} devicetext
set currents [dict create]
foreach {all name value} [regexp -all -inline -line {^(id_[np]:\S+) = (\S+)$} $devicetext] {
    dict set currents $name $value
}
set hand {}
if {[dict size $currents] == 20} {
    set hand [hand_vm $currents 1.8 {0.9 1.35 1.8} 1.8]
    set near [hand_vm $currents 0.9 {0.7 0.9 1.1} 1.8]
    foreach {label figures} [list "|V_DS| 1.8 V, V_GS 0.9 1.35 1.8 V" $hand "|V_DS| 0.9 V, V_GS 0.7 0.9 1.1 V" $near] {
        puts [format "inv_1 by hand, %s: V_tn %.4f V, |V_tp| %.4f V, alpha_n %.3f, alpha_p %.3f, beta_p/beta_n %.4f, r %.4f, V_M %.4f V" \
            $label {*}[lmap key {vtn vtp alpha_n alpha_p beta_ratio r vm} {dict get $figures $key}]]
    }
}

# the fit through the strong-inversion gate levels puts V_M 51 mV above the simulated 0.797 V;
# a curve with NM_L and NM_H swapped switches at V_DD - V_M = 1.003 V, 155 mV from the hand
# value, so 100 mV passes the one and catches the other
set handbound 0.1

test transfer-hand-vm {V_M of inv_1 at tt_025C_1v80 is within 100 mV of the alpha-power hand calculation, and the swapped curve's is not} -body {
    if {$hand eq ""} {
        return "the device deck printed [dict size $currents] of 20 currents"
    }
    if {[dict get $live inv_1 status] ne "ok"} {
        return [dict get $live inv_1 error]
    }
    set vm [dict get $first inv_1 1v80 A.Y.negative_unate 0 vm]
    list [expr {abs($vm - [dict get $hand vm]) <= $handbound}] [expr {abs(1.8 - $vm - [dict get $hand vm]) <= $handbound}] \
        [expr {[dict get $hand vm] < 0.9}]
} -result {1 0 1}

# V_IL lies below V_M and V_IH above it, so NM_L is below V_M - V_OL and NM_H below V_OH - V_M;
# with the hand V_M of 0.848 V that gives 0.848 V and 0.952 V, which inv_1's NM_L of 0.696 V and
# NM_H of 0.924 V meet and the swapped pair (0.924 V against 0.848 V) does not; the hand V_M below
# half the supply also puts NM_L below NM_H
test transfer-hand-margins {NM_L and NM_H of inv_1 lie under the bounds that the hand V_M sets, and swapped they do not} -body {
    if {$hand eq ""} {
        return "the device deck printed [dict size $currents] of 20 currents"
    }
    if {[dict get $live inv_1 status] ne "ok"} {
        return [dict get $live inv_1 error]
    }
    set figures [dict get $first inv_1 1v80 A.Y.negative_unate 0]
    set vm [dict get $hand vm]
    set low [expr {$vm - [dict get $figures vol]}]
    set high [expr {[dict get $figures voh] - $vm}]
    set nml [dict get $figures nm_l]
    set nmh [dict get $figures nm_h]
    list [expr {$nml < $low && $nmh < $high}] [expr {$nmh < $low && $nml < $high}] \
        [expr {($vm < 0.9) == ($nml < $nmh)}] [expr {($vm < 0.9) == ($nmh < $nml)}]
} -result {1 0 1 0}

# the first gate levels tried, around the middle of the supply at half-supply drains, lie near
# the hvt pfet's threshold, where the fitted alpha_p of 5 shows that the law does not hold
# figure: hand-calculation
test transfer-hand-vm-threshold {V_M of inv_1 is within 100 mV of the hand calculation fitted at gate levels 0.7, 0.9 and 1.1 V} -constraints listedMiss -body {
    set near [hand_vm $currents 0.9 {0.7 0.9 1.1} 1.8]
    expr {abs([dict get $first inv_1 1v80 A.Y.negative_unate 0 vm] - [dict get $near vm]) <= $handbound}
} -result 1

file delete -force $scratch
cleanupTests
