package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] ac-[pid]]
file delete -force $scratch

# sessions from the kit
set paths [whet::kit::paths sky130_fd_sc_hd]
set kitheader [whet::kit::header [file join [dict get $paths libdir] sky130_fd_sc_hd__tt_025C_1v80.lib]]
set cells [whet::cell::load [file join $root cells sky130_fd_sc_hd.cells]]

proc session {name supplies {cpar 0}} {
    set name sky130_fd_sc_hd__$name
    set corner [dict create spec tt_025C_1v80 process tt temperature 25 supplies $supplies]
    set session [whet::deck::session $name [dict get $::cells $name] [whet::kit::pins [dict get $::paths netlist] $name] \
        $corner $::paths $::kitheader [whet::table::grid]]
    dict set session cpar $cpar
    return $session
}

# a stand-in cell of the netlist in tests/cases, with no models; the session's FO4 inverter is
# the 2 fF stand-in, which stays still through the small-signal pass
proc standin {name supplies cpar} {
    set netlist [file join $::cases ac-standin.spice]
    set fo4 [dict create cell whet_capacitor pins {FO4_A VGND VNB VPB VPWR FO4_Y} inputs FO4_A outputs FO4_Y]
    dict create cell $name corner standin_025C process tt temperature 25 supplies $supplies \
        models [file join $::cases ac-models.lib] netlist $netlist pins [whet::kit::pins $netlist $name] \
        inputs A outputs Y arcs [whet::cell::arcs {outputs {Y "(!A)"}}] cpar $cpar ramp 1.5 fo4 $fo4
}

# one small-signal pass per session, values kept in ::acvalues by session name
proc job {name session} {
    dict create name $name folder [file join $::scratch runs $name] circuit [whet::deck::circuit $session] \
        files {} spiceinit [dict get $::paths spinit] next [list apply {{session name state last} {
            if {$last ne ""} {
                dict set ::acvalues $name [dict get $last values]
                return [list $state ""]
            }
            list $state [whet::control::ac_block $session]
        }} $session $name]
}

proc echoed {block} {
    set names {}
    foreach {all name value} [regexp -all -inline -line {^\s*echo "(\S+) = (.*)"$} $block] {
        lappend names [list $name $value]
    }
    return $names
}

proc relative {value reference} {
    expr {abs($value - $reference) / $reference}
}

# circuit

test ac-circuit-inverter {the inv_1 circuit gives its input a DC value at its start level and an AC drive that is off, and ties its output to a forcing source through a free resistance} -body {
    set lines [split [whet::deck::circuit [session inv_1 1.8]] \n]
    list [lsearch -all -inline -glob $lines ".param rf*"] [lsearch -inline -glob $lines "va *"] \
        [lsearch -all -inline -glob $lines "vforce* *"] [lsearch -all -inline -glob $lines "r* *"] \
        [lsearch -inline -glob $lines "xdut *"] [lsearch -all -inline -glob $lines ".control*"]
} -result {{{.param rf_y=1e12}} {va a vgnd dc {lo_a*vdd} ac 0 pwl(0 {lo_a*vdd} {t1} {lo_a*vdd} {t1+ramp} {hi_a*vdd})} {{vforce_y force_y vgnd dc 0 ac 0}} {{rforce_y y force_y {rf_y}}} {xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1} {}}

test ac-circuit-nand3 {every input of nand3_1 is a source whose DC value is its start level and whose AC drive is off} -body {
    lmap line [lsearch -all -inline -regexp [split [whet::deck::circuit [session nand3_1 1.8]] \n] {^v[a-z] }] {
        string range $line 0 [string first " pwl(" $line]-1
    }
} -result {{va a vgnd dc {lo_a*vdd} ac 0} {vb b vgnd dc {lo_b*vdd} ac 0} {vc c vgnd dc {lo_c*vdd} ac 0}}

# block and names

test ac-block-names {the blocks of inv_1 and nand3_1 print every name they return exactly once as a value and once as failed, and nothing else} -body {
    lmap session [list [session inv_1 {1.6 1.8} 1] [session nand3_1 1.8]] {
        set request [whet::control::ac_block $session]
        set expected [dict get $request expected]
        set printed [echoed [dict get $request block]]
        set values [lmap pair $printed {lassign $pair name value; expr {$value eq "failed" ? [continue] : $name}}]
        set failed [lmap pair $printed {lassign $pair name value; expr {$value eq "failed" ? $name : [continue]}}]
        list [llength $expected] [expr {$values eq $expected}] [expr {$failed eq $expected}] \
            [lsort -unique [lmap pair $printed {lindex $pair 1}]]
    }
} -result {{6 1 1 {{$&cvalue} failed}} {3 1 1 {{$&cvalue} failed}}}

test ac-expected-order {each supply lists cin of every arc and side state, then cpar low and high} -body {
    list [dict get [whet::control::ac_block [session inv_1 {1.6 1.8} 1]] expected] \
        [dict get [whet::control::ac_block [session nand3_1 1.8]] expected]
} -result {{cin:1v60:A.Y.negative_unate:0 cpar:1v60:A.Y:0 cpar:1v60:A.Y:1 cin:1v80:A.Y.negative_unate:0 cpar:1v80:A.Y:0 cpar:1v80:A.Y:1} {cin:1v80:A.Y.negative_unate:0 cin:1v80:B.Y.negative_unate:0 cin:1v80:C.Y.negative_unate:0}}

test ac-expected-no-cpar {a session without the cpar key measures cin alone} -body {
    dict get [whet::control::ac_block [dict remove [session inv_1 1.8] cpar]] expected
} -result {cin:1v80:A.Y.negative_unate:0}

test ac-expected-cpar-inputs {cpar is refused on a cell of more than one input} -body {
    whet::control::ac_block [session nand3_1 1.8 1]
} -returnCodes error -result {cpar needs a cell of one input and one output, sky130_fd_sc_hd__nand3_1 has 3 inputs and 1 outputs}

test ac-expected-cpar-value {a cpar key other than 0 or 1 is refused} -body {
    whet::control::ac_block [session inv_1 1.8 2]
} -returnCodes error -result {cpar is '2', expected 0 or 1}

# typed lines are not lower-cased, so every name a block types must be lower case
test ac-block-lower {every parameter, vector and node the blocks type is lower case, and each altered parameter is the circuit's own} -body {
    lmap session [list [session inv_1 1.8 1] [session nand3_1 1.8]] {
        set block [dict get [whet::control::ac_block $session] block]
        set parameters [lmap {all name} [regexp -all -inline -line {^\.param (.*)$} [whet::deck::circuit $session]] {
            lmap {all word} [regexp -all -inline {([a-z_][a-z0-9_]*)=} $name] {set word}
        }]
        set altered [lsort -unique [lmap {all name} [regexp -all -inline -line {alterparam (\S+) =} $block] {set name}]]
        set upper {}
        foreach line [split $block \n] {
            if {[string match "\\**" $line]} {
                continue
            }
            regsub {echo "[^"]*"} $line {} line
            foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $line] {
                if {$word ne [string tolower $word]} {
                    lappend upper $word
                }
            }
        }
        list $altered [lmap name $altered {expr {$name in [join $parameters] ? [continue] : $name}}] [lsort -unique $upper]
    }
} -result {{{cload_y rf_y vdd} {} {}} {{cload_y rf_y vdd} {} {}}}

# destroy all after each analysis keeps only the const plot, where the lets before it put them
test ac-block-declared {every vector the sweeps assign is made with let before the first analysis} -body {
    set lines [split [dict get [whet::control::ac_block [session nand3_1 {1.6 1.8}]] block] \n]
    set first [lsearch -glob $lines "*ac lin *"]
    set declared [lmap line [lrange $lines 0 $first] {
        expr {[regexp {^let (\S+) = 0$} $line -> name] ? $name : [continue]}
    }]
    set assigned [lsort -unique [lmap line $lines {
        expr {[regexp {^\s*let (\S+) = } $line -> name] ? $name : [continue]}
    }]]
    list [lindex $lines 0] [lmap name $assigned {expr {$name in $declared ? [continue] : $name}}] \
        [llength [lsearch -all -glob $lines "*ac lin 1 1000000 1000000"]] [llength [lsearch -all -glob $lines "*destroy all"]]
} -result {{set num_threads=1} {} 6 12}

test ac-block-side-levels {nand3_1 holds the side inputs of each sweep at the supply and drives the swept input alone} -body {
    set lines [split [dict get [whet::control::ac_block [session nand3_1 1.6]] block] \n]
    set start [lsearch -exact $lines "* cin of B to Y negative_unate, side state 0, at 1v60"]
    list [lrange $lines $start+1 $start+3] [lsearch -all -inline -glob $lines "alter v? acmag = *"] \
        [lsearch -inline -glob $lines "  let bias = *"]
} -result {{{alter va dc = 1.6} {alter vc dc = 1.6} {alter vb acmag = 1}} {{alter va acmag = 1} {alter va acmag = 0} {alter vb acmag = 1} {alter vb acmag = 0} {alter vc acmag = 1} {alter vc acmag = 0}} {  let bias = k * 1.6 / 180}}

test ac-block-forced {C_par forces the output through the small resistance and holds the input low, then high} -body {
    set lines [split [dict get [whet::control::ac_block [session inv_1 1.6 1]] block] \n]
    set start [lsearch -exact $lines "* cpar of Y at 1v60"]
    list [lsearch -all -inline -glob $lines "alterparam rf_y = *"] [lrange $lines $start+1 $start+4] \
        [lsearch -all -inline -glob [lrange $lines $start end] "alter va dc = *"] \
        [lsearch -all -inline -glob $lines "*i(vforce_y)*"]
} -result {{{alterparam rf_y = 1e12} {alterparam rf_y = 1e-3}} {{alterparam rf_y = 1e-3} reset {alter va dc = 0} {alter vforce_y acmag = 1}} {{alter va dc = 0} {alter va dc = 1.6}} {{save i(va) i(vforce_y)} {    let cnow = -imag(i(vforce_y)) / 6283185.31} {    let cnow = -imag(i(vforce_y)) / 6283185.31}}}

# stand-in cells run live: hand values, a negative capacitance and a circuit with no operating point

set acvalues [dict create]
set standins [whet::run::sessions [list \
    [job capacitor [standin whet_capacitor {1.8 1.2} 1]] \
    [job bridge [standin whet_bridge {1.8 1.2} 1]] \
    [job inductor [standin whet_inductor 1.8 0]] \
    [job clamp [standin whet_clamp 1.8 0]]] 2 [file join $scratch cache]]

proc within {name expected} {
    set result [dict get $::standins $name]
    if {[dict get $result status] ne "ok"} {
        return [dict get $result error]
    }
    set values [dict get $::acvalues $name]
    set far {}
    dict for {measure value} $values {
        set reference [dict get $expected [dict get [whet::measure::fields $measure] kind]]
        if {[relative $value $reference] > 0.005} {
            lappend far $measure $value
        }
    }
    list [dict size $values] $far
}

test ac-standin-capacitor {2 fF on the input and 3 fF on the output give cin 2 fF and cpar 3 fF within 0.5% at each supply and level} -body {
    within capacitor {cin 2e-15 cpar 3e-15}
} -result {6 {}}

test ac-standin-bridge {1 fF from input to output gives cin 2.75 fF with the output free and cpar 4 fF with the input held} -body {
    within bridge {cin 2.75e-15 cpar 4e-15}
} -result {6 {}}

test ac-standin-negative {an input whose capacitance comes out negative fails its session on the measure} -body {
    set result [dict get $standins inductor]
    list [dict get $result status] [lindex [split [dict get $result error] \n] 0]
} -result {failed {inductor: inductor pass 1: measure cin:1v80:A.Y.negative_unate:0 failed; ngspice's last lines:}}

test ac-standin-no-operating-point {a sweep with no operating point fails its session} -body {
    set result [dict get $standins clamp]
    list [dict get $result status] [lindex [split [dict get $result error] \n] 0]
} -result {failed {clamp: pass 1: ngspice printed an error; ngspice's last lines:}}

# inv_1 with the kit's models, beside the triangle run of its output in batch

proc triangle {} {
    set channel [open [file join $::cases ac-triangle.sp]]
    set template [read $channel]
    close $channel
    set folder [file join $::scratch triangle]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [string map [list {{MODELS}} [dict get $::paths models] \
        {{NETLIST}} [dict get $::paths netlist]] $template]
    close $channel
    file copy -force [dict get $::paths spinit] [file join $folder .spiceinit]
    open |[list sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder] r
}

set batch [triangle]
set inverter [dict get [whet::run::sessions [list [job inv_1 [session inv_1 1.8 1]]] 1 [file join $scratch cache]] inv_1]
set triangletext [read $batch]
close $batch
set triangle [dict create]
foreach {all level value} [regexp -all -inline -line {^cpar:([01]) = (\S+)$} $triangletext] {
    dict set triangle $level $value
}
if {[dict get $inverter status] eq "ok"} {
    set values [dict get $acvalues inv_1]
    puts [format "inv_1 at tt_025C_1v80: cin of A %.4f fF, cpar %.4f fF low and %.4f fF high, in %.1f s with the model load" \
        [expr {[dict get $values cin:1v80:A.Y.negative_unate:0] * 1e15}] [expr {[dict get $values cpar:1v80:A.Y:0] * 1e15}] \
        [expr {[dict get $values cpar:1v80:A.Y:1] * 1e15}] [dict get $inverter seconds]]
}
if {[dict size $triangle] == 2} {
    puts [format "inv_1 triangle run: C_par %.4f fF low and %.4f fF high" \
        [expr {[dict get $triangle 0] * 1e15}] [expr {[dict get $triangle 1] * 1e15}]]
}

# 2.056 fF here against 2.06 fF by charge over swing, the same quantity found by another route
test ac-inv1-cin {the small-signal capacitance of inv_1's A over the sweep is within 1% of the 2.06 fF of charge over swing} -body {
    if {[dict get $inverter status] ne "ok"} {
        return [dict get $inverter error]
    }
    expr {[relative [dict get $acvalues inv_1 cin:1v80:A.Y.negative_unate:0] 2.06e-15] < 0.01}
} -result 1

# at 50 ps ramps the triangle gave C_par 0.9% below the AC figure with the input low and 0.25%
# below with it high, and closer at 100 ps; 2% catches a factor of 2 and levels swapped,
# whose C_par differ by about 10%
foreach level {0 1} {
    test ac-inv1-cpar-$level "inv_1's C_par with the input at level $level agrees with the triangle run within 2%" -body {
        if {[dict get $inverter status] ne "ok"} {
            return [dict get $inverter error]
        }
        if {![dict exists $triangle $level]} {
            return "the triangle run printed no C_par at level $level"
        }
        set ac [dict get $acvalues inv_1 cpar:1v80:A.Y:$level]
        set other [dict get $triangle $level]
        expr {[relative $ac $other] < 0.02 ? "agree" : "ac [expr {$ac * 1e15}] fF, triangle [expr {$other * 1e15}] fF"}
    } -result agree
}

test ac-inv1-levels {C_par with the input low is the larger in both runs} -body {
    if {[dict get $inverter status] ne "ok" || [dict size $triangle] != 2} {
        return "missing run"
    }
    list [expr {[dict get $acvalues inv_1 cpar:1v80:A.Y:0] > [dict get $acvalues inv_1 cpar:1v80:A.Y:1]}] \
        [expr {[dict get $triangle 0] > [dict get $triangle 1]}]
} -result {1 1}

file delete -force $scratch
cleanupTests
