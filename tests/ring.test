package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet
package require json

set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set scratch [file join [temporaryDirectory] ring-[pid]]
file delete -force $scratch
set paths [whet::kit::paths sky130_fd_sc_hd]
set bounds [whet::spec::load [file join $root spec whet.spec]]

proc number {value} {
    format %.6g $value
}

proc ps {values} {
    lmap value $values {format %.6g [expr {$value * 1e12}]}
}

# a synthetic 3 x 3 arc in seconds and farads, slews 10, 30 and 90 ps, loads 1, 2 and 4 fF.
# At 1.5 fF the mean transition is 16 ps at 10 ps and 24 ps at 30 ps, so between them it is
# 12 ps + 0.4 s and the fixed point is 20 ps.
proc arc {{changes {}}} {
    set arc [dict create index_1 {10e-12 30e-12 90e-12} index_2 {1e-15 2e-15 4e-15}]
    foreach {kind rows} {
        rise_transition {{14 20 30} {22 28 40} {50 60 75}}
        fall_transition {{13 17 26} {20 26 36} {45 52 70}}
        cell_rise {{20 25 35} {26 32 44} {40 50 70}}
        cell_fall {{10 14 20} {15 19 27} {30 36 50}}
    } {
        dict set arc $kind [lmap row $rows {lmap value $row {expr {$value * 1e-12}}}]
    }
    return [dict merge $arc $changes]
}

# fixed point

# runs from 10 ps: 16, 18.4, 19.36, 19.744, 19.8976 and 19.95904 ps, the last move 0.309%
test ring-fixed-point-synthetic {the fixed point of the synthetic arc at 1.5 fF, found from its smallest slew, settles on the sixth run} -body {
    set found [whet::ring::fixed_point [arc] 1.5e-15]
    list [ps [dict get $found slew]] [ps [lmap run [dict get $found history] {lindex $run 1}]] \
        [ps [lmap run [dict get $found history] {lindex $run 0}]]
} -result {19.959 {16 18.4 19.36 19.744 19.8976 19.959} {10 16 18.4 19.36 19.744 19.8976}}

# at u = (19.95904 - 10) / 20 and v = 0.5: cell_rise 22.5 + 6.5 u, cell_fall 12 + 5 u
test ring-fixed-point-tp {t_p is the mean of cell_rise and cell_fall at the fixed point} -body {
    set found [whet::ring::fixed_point [arc] 1.5e-15]
    set u [expr {(19.95904 - 10) / 20.0}]
    set rise [expr {22.5 + 6.5 * $u}]
    set fall [expr {12 + 5 * $u}]
    list [ps [list [dict get $found cell_rise] [dict get $found cell_fall] [dict get $found tp]]] \
        [lmap value [list $rise $fall [expr {($rise + $fall) / 2}]] {number $value}]
} -result {{25.7367 14.4898 20.1132} {25.7367 14.4898 20.1132}}

test ring-step-past {a run that moves the slew 0.51% up or down goes on} -body {
    list [whet::ring::step {{100e-12 100.51e-12}}] [whet::ring::step {{100e-12 99.49e-12}}]
} -result {{next 100.51e-12} {next 99.49e-12}}

test ring-step-inside {a run that moves the slew 0.49% up or down stops there} -body {
    list [whet::ring::step {{100e-12 100.49e-12}}] [whet::ring::step {{100e-12 99.51e-12}}]
} -result {{done 100.49e-12} {done 99.51e-12}}

test ring-step-tenth {the tenth run that moves the slew 0.51% fails, naming every run, and the ninth goes on} -body {
    set nine [lrepeat 9 {100e-12 100.51e-12}]
    list [whet::ring::step $nine] [catch {whet::ring::step [list {*}$nine {100e-12 100.51e-12}]} message] \
        [string range $message 0 80] [regexp -all {to 100.5 ps} $message]
} -result {{next 100.51e-12} 1 {the transition fixed point did not settle within 0.5% in 10 runs (100 to 100.5 ps} 10}

# the mean transition at the 1 fF row is 0.9 s + 9 ps on both intervals, so from 10 ps
# the runs reach 90 - 80 (0.9^k) ps and still move 4.5% on the tenth
test ring-fixed-point-slow {a fixed point that does not settle in ten runs fails with its runs} -body {
    set slow [arc [dict create index_1 {10e-12 50e-12 90e-12} \
        rise_transition {{18e-12 1e-12 1e-12} {54e-12 1e-12 1e-12} {90e-12 1e-12 1e-12}} \
        fall_transition {{18e-12 2e-12 2e-12} {54e-12 2e-12 2e-12} {90e-12 2e-12 2e-12}}]]
    catch {whet::ring::fixed_point $slow 1e-15} message
    list [string range $message 0 63] [llength [split $message ,]] [regexp {59.01 to 62.11 ps\)$} $message]
} -result {{the transition fixed point did not settle within 0.5% in 10 runs} 10 1}

test ring-fixed-point-missing {an arc without a transition table or an index fails} -body {
    list [catch {whet::ring::fixed_point [dict remove [arc] fall_transition] 1.5e-15} first] $first \
        [catch {whet::ring::fixed_point [dict remove [arc] index_2] 1.5e-15} second] $second
} -result {1 {the ring's arc has no fall_transition} 1 {the ring's arc has no index_2}}

test ring-fixed-point-garbled {a short row, a word in a table and a load that is not a number fail} -body {
    list [catch {whet::ring::fixed_point [arc {cell_rise {{1 2 3} {1 2} {1 2 3}}}] 1.5e-15} first] $first \
        [catch {whet::ring::fixed_point [arc {cell_fall {{1 2 3} {1 x 3} {1 2 3}}}] 1.5e-15} second] $second \
        [catch {whet::ring::fixed_point [arc] 1.5fF} third] $third
} -result {1 {a row of cell_rise has 2 values, index_2 has 3 loads} 1 {a value of cell_fall 'x' is not a finite number} 1 {the ring's load '1.5fF' is not a finite positive number}}

test ring-fixed-point-off-table {a load past index_2 fails, naming the run it stopped in} -body {
    whet::ring::fixed_point [arc] 5e-15
} -returnCodes error -result {the transition fixed point left the table after 0 runs: 5e-15 lies outside the index 1e-15 to 4e-15}

# interpolation as the ring uses it; table.test already checks whet::table::interpolate off the grid
# in both axes and in the last interval of both on a table whose corners all differ, so this
# adds the arc's own units and geometric-like spacing

test ring-lookup-off-grid {cell_rise at 20 ps and 3 fF, off the grid in both axes} -body {
    # corners 25 35 32 44 at u = 0.5, v = 0.5
    number [expr {[whet::ring::lookup [arc] cell_rise 20e-12 3e-15] * 1e12}]
} -result [number [expr {0.25 * (25 + 35 + 32 + 44)}]]

test ring-lookup-last {fall_transition at 70 ps and 3.5 fF, in the last interval of both axes} -body {
    # corners 26 36 52 70 at u = 40 / 60, v = 0.75
    set u [expr {40.0 / 60}]
    number [expr {[whet::ring::lookup [arc] fall_transition 70e-12 3.5e-15] * 1e12}]
} -result [number [expr {(1 - 2.0 / 3) * 0.25 * 26 + (1 - 2.0 / 3) * 0.75 * 36 + 2.0 / 3 * 0.25 * 52 + 2.0 / 3 * 0.75 * 70}]]

# prediction, bound and the effort figure

test ring-predict {20 ps a stage in 11 stages is 1 / 440 ps} -body {
    list [number [whet::ring::predict 20e-12 11]] [number [expr {1 / 440e-12}]]
} -result {2.27273e+09 2.27273e+09}

test ring-predict-refused {an even ring, a ring of one stage and a t_p that is not positive are refused} -body {
    list [catch {whet::ring::predict 20e-12 10} first] $first [catch {whet::ring::predict 20e-12 1} second] \
        [catch {whet::ring::predict 0 11} third] $third
} -result {1 {a ring needs an odd number of stages, three or more, got '10'} 1 1 {t_p '0' is not a finite positive number}}

test ring-compare-past {5.02% fast or slow fails} -body {
    lmap predicted {1.0502e9 0.9498e9} {
        set found [whet::ring::compare $predicted 1e9 5]
        list [format %.2f [dict get $found error_pct]] [dict get $found pass]
    }
} -result {{5.02 0} {-5.02 0}}

test ring-compare-inside {4.98% fast or slow passes} -body {
    lmap predicted {1.0498e9 0.9502e9} {
        set found [whet::ring::compare $predicted 1e9 5]
        list [format %.2f [dict get $found error_pct]] [dict get $found pass]
    }
} -result {{4.98 1} {-4.98 1}}

test ring-compare-order {the error is taken against the simulated frequency, not the predicted one} -body {
    format %.4f [dict get [whet::ring::compare 1.1e9 1e9 5] error_pct]
} -result 10.0000

test ring-compare-garbled {a missing frequency fails} -body {
    whet::ring::compare "" 1e9 5
} -returnCodes error -result {the predicted frequency '' is not a finite positive number}

test ring-effort-figure {tau 10 ps and p_inv 1.5 give 1 / (2 x 11 x 10 ps x 2.5) = 1.81818 GHz} -body {
    number [whet::ring::effort_figure 10e-12 1.5 11]
} -result 1.81818e+09

test ring-effort-figure-refused {a negative p_inv is refused} -body {
    whet::ring::effort_figure 10e-12 -1 11
} -returnCodes error -result {p_inv '-1' is not a finite number of zero or more}

# measure names

test ring-names {period and swing names carry the supply tag and the number of stages, and read back} -body {
    set names [list [whet::measure::name period 1v80 11] [whet::measure::name swing 1v60 31]]
    list $names [lmap name $names {whet::measure::fields $name}]
} -result {{period:1v80:11 swing:1v60:31} {{kind period tag 1v80 stages 11} {kind swing tag 1v60 stages 31}}}

test ring-names-garbled {a period without stages, with a word for stages or with an extra field is refused} -body {
    list [catch {whet::measure::name period 1v80} first] $first [catch {whet::measure::fields period:1v80:x} second] $second \
        [catch {whet::measure::fields swing:1v80:11:2} third] $third
} -result {1 {measure name: period takes a number of stages, got ''} 1 {measure period:1v80:x has 'x' where a number of stages belongs} 1 {measure swing:1v80:11:2 has 4 fields, swing has 3}}

test ring-parse-failed {a ring that prints failed fails the parse} -body {
    whet::measure::parse "swing:1v80:11 = failed\nperiod:1v80:11 = 5e-10\n" {swing:1v80:11 period:1v80:11} ring
} -returnCodes error -result {ring: measure swing:1v80:11 failed}

# circuit and block

proc session {{supplies 1.8} {stages {11 31}}} {
    set corner [dict create spec tt_025C_1v80 process tt temperature 25 supplies $supplies]
    set estimates [dict create]
    foreach supply $supplies {
        dict set estimates [whet::control::supply_tag $supply] 20e-12
    }
    whet::ring::session $::paths $corner $estimates $stages
}

test ring-circuit {each ring closes on itself, every stage drives the next stage's input alone, and node 0 of each holds an initial condition} -body {
    set lines [split [whet::ring::circuit [session]] \n]
    set stages [lsearch -all -inline -glob $lines "x*"]
    list [lindex $lines 0] [llength $stages] [lrange $stages 0 1] [lindex $stages 10] [lindex $stages end] \
        [lsearch -all -inline -glob $lines ".ic *"] [lsearch -all -inline -glob $lines "c*"]
} -result {{* whet ring deck sky130_fd_sc_hd__inv_1 tt_025C_1v80} 42 {{x11_0 r11_0 vgnd vgnd vpwr vpwr r11_1 sky130_fd_sc_hd__inv_1} {x11_1 r11_1 vgnd vgnd vpwr vpwr r11_2 sky130_fd_sc_hd__inv_1}} {x11_10 r11_10 vgnd vgnd vpwr vpwr r11_0 sky130_fd_sc_hd__inv_1} {x31_30 r31_30 vgnd vgnd vpwr vpwr r31_0 sky130_fd_sc_hd__inv_1} {{.ic v(r11_0)=0} {.ic v(r31_0)=0}} {}}

test ring-circuit-refused {an even ring, a ring listed twice and a supply without an estimate are refused} -body {
    set missing [dict replace [session {1.6 1.8}] estimates [dict create 1v80 20e-12]]
    list [catch {whet::ring::circuit [session 1.8 {11 10}]} first] $first \
        [catch {whet::ring::circuit [session 1.8 {11 11}]} second] $second \
        [catch {whet::ring::block $missing} third] $third
} -result {1 {a ring needs an odd number of stages, three or more, got '10'} 1 {the ring session lists a ring twice (11 11)} 1 {the ring session has no t_p estimate at 1v60}}

test ring-expected {each supply lists the swing and the period of every ring} -body {
    dict get [whet::ring::block [session {1.6 1.8}]] expected
} -result {swing:1v60:11 period:1v60:11 swing:1v60:31 period:1v60:31 swing:1v80:11 period:1v80:11 swing:1v80:31 period:1v80:31}

test ring-block-names {the block prints every name it returns once as a value and once as failed} -body {
    set request [whet::ring::block [session {1.6 1.8}]]
    set printed [regexp -all -inline -line {^\s*echo "(\S+) = (.*)"$} [dict get $request block]]
    set values {}
    set failed {}
    foreach {all name value} $printed {
        if {$value eq "failed"} {
            lappend failed $name
        } else {
            lappend values $name
        }
    }
    list [expr {$values eq [dict get $request expected]}] [expr {$failed eq [dict get $request expected]}]
} -result {1 1}

# typed lines are not lower-cased, and destroy all keeps only what the lets before the first
# analysis made
test ring-block-typed {the block starts with one thread, declares every assigned vector before the first transient, and types only lower case} -body {
    set lines [split [dict get [whet::ring::block [session {1.6 1.8}]] block] \n]
    set first [lsearch -glob $lines "*tran *"]
    set declared [lmap line [lrange $lines 0 $first] {
        expr {[regexp {^let (\S+) = } $line -> name] ? $name : [continue]}
    }]
    set transient {above m_high m_low m_first m_last}
    set assigned [lsort -unique [lmap line $lines {
        expr {[regexp {^\s*let (\S+) = } $line -> name] ? $name : [continue]}
    }]]
    set upper [lsort -unique [regexp -all -inline {[A-Z]\w*} [regsub -all -line {^\*.*$|echo "[^"]*"} [join $lines \n] ""]]]
    list [lindex $lines 0] [lmap name $assigned {expr {$name in $declared || $name in $transient ? [continue] : $name}}] \
        [lsearch -all -inline -glob $lines "alterparam *"] [llength [lsearch -all -glob $lines "reset"]] $upper \
        [lsearch -all -inline -regexp $lines {^\s*let \S+ = .*[<>]}]
} -result {{set num_threads=1} {} {{alterparam vdd = 1.6} {alterparam vdd = 1.8}} 2 {} {}}

# at 20 ps a stage: the swing window is 400 ps, and the window holds it and the eighth rise of
# the 31-stage ring with a quarter to spare, 400 ps + 1.25 x 8 x 62 x 20 ps = 12.8 ns
test ring-block-window {the window, step, swing window and rails come from the estimate and the supply} -body {
    set lines [split [dict get [whet::ring::block [session 1.6]] block] \n]
    list [lindex [lsearch -all -inline -glob $lines "let window = *"] end] [lindex [lsearch -all -inline -glob $lines "let step = *"] end] \
        [lsearch -inline -glob $lines "*max v(r31_1)*"] [lsearch -inline -glob $lines "if high_11 >= *"] \
        [lsearch -all -inline -glob $lines "*when v(r11_0)=*"]
} -result {{let window = 1.28e-08} {let step = 2e-12} {  meas tran m_high max v(r31_1) from=0 to=4e-10} {if high_11 >= 1.44 & low_11 <= 0.16} {{    meas tran m_first when v(r11_0)=0.8 rise=3} {    meas tran m_last when v(r11_0)=0.8 rise=8}}}

# stand-in stages run live, with no models: a full swing, levels 8% and 12% of the supply
# inside the rails, a stage without gain, and an estimate too fast for the first window

proc standin {name supplies estimate} {
    set netlist [file join $::cases ring-standin.spice]
    set estimates [dict create]
    foreach supply $supplies {
        dict set estimates [whet::control::supply_tag $supply] $estimate
    }
    dict create cell whet_ring_$name corner standin_025C process tt temperature 25 supplies $supplies \
        models [file join $::cases ring-models.lib] netlist $netlist pins [whet::kit::pins $netlist whet_ring_$name] \
        input A output Y stages {11 31} estimates $estimates
}

proc standin_job {name cell supplies estimate} {
    whet::ring::job $name [file join $::scratch runs $name] [standin $cell $supplies $estimate] {} [dict get $::paths spinit]
}

set standins [whet::run::sessions [list \
    [standin_job full full {1.8 1.2} 15e-12] \
    [standin_job inside inside 1.8 15e-12] \
    [standin_job short short 1.8 15e-12] \
    [standin_job flat flat 1.8 15e-12] \
    [standin_job slow full 1.8 5e-12]] 2 [file join $scratch cache]]

proc standin_values {name} {
    set result [dict get $::standins $name]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result error]
    }
    dict get $result state values
}

proc printed {name} {
    set channel [open [file join $::scratch runs $name ngspice.log]]
    set text [read $channel]
    close $channel
    lmap {all line} [regexp -all -inline -line {^((?:swing|period):\S+ = .*)$} $text] {set line}
}

proc transients {name} {
    set channel [open [file join $::scratch runs $name ngspice.log]]
    set text [read $channel]
    close $channel
    regexp -all {Initial Transient Solution} $text
}

# a steep stage behind R C crosses mid-supply ln 2 R C after its input does, so a ring of N
# stages has a period of 2 N R C ln 2, 305.0 ps for 11 stages and 859.5 ps for 31
test ring-standin-period {the full-swing stand-in's periods are 2 N R C ln 2 within 1% at both supplies} -body {
    set values [standin_values full]
    set far {}
    foreach tag {1v80 1v20} {
        foreach stages {11 31} {
            set hand [expr {2 * $stages * 10e3 * 2e-15 * log(2)}]
            set period [dict get $values period:$tag:$stages]
            if {abs($period - $hand) / $hand > 0.01} {
                lappend far $tag $stages $period $hand
            }
        }
    }
    list [dict size $values] $far
} -result {8 {}}

test ring-standin-swing {the full-swing stand-in swings the supply within 1%} -body {
    set values [standin_values full]
    lmap {tag supply} {1v80 1.8 1v20 1.2} {
        expr {abs([dict get $values swing:$tag:11] - $supply) / $supply < 0.01 && abs([dict get $values swing:$tag:31] - $supply) / $supply < 0.01}
    }
} -result {1 1}

test ring-standin-inside {levels 8% inside each rail pass the swing, which is 84% of the supply} -body {
    set values [standin_values inside]
    lmap stages {11 31} {format %.2f [expr {[dict get $values swing:1v80:$stages] / 1.8}]}
} -result {0.84 0.84}

test ring-standin-short {levels 12% inside each rail fail the swing, while the period is still printed} -body {
    set result [dict get $standins short]
    list [dict get $result status] [lindex [split [dict get $result error] \n] 0] \
        [lmap line [printed short] {regsub {= [0-9].*$} $line {= NUMBER}}]
} -result {failed {short: short pass 1: measure swing:1v80:11 failed; ngspice's last lines:} {{swing:1v80:11 = failed} {period:1v80:11 = NUMBER} {swing:1v80:31 = failed} {period:1v80:31 = NUMBER}}}

test ring-standin-flat {a ring of stages without gain fails its swing and prints no period, in one transient} -body {
    set result [dict get $standins flat]
    list [dict get $result status] [printed flat] [transients flat]
} -result {failed {{swing:1v80:11 = failed} {period:1v80:11 = failed} {swing:1v80:31 = failed} {period:1v80:31 = failed}} 1}

# the slow run's step is a third of the other's, which moved the period by 0.08%
test ring-standin-window {an estimate of a third of the stage delay doubles the window once and gives the same period within 0.2%} -body {
    set slow [standin_values slow]
    set full [standin_values full]
    list [dict get $standins slow transients] \
        [lmap stages {11 31} {expr {abs([dict get $slow period:1v80:$stages] / [dict get $full period:1v80:$stages] - 1) < 0.002}}]
} -result {2 {1 1}}

# inv_1 at tt_025C_1v80 and sf_025C_1v80, predicted from the written libraries of the inverter
# family runs (the inv_1 group of each, with the library header, in tests/fixtures)

proc liberty_arc {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {time_unit : "1ns";} $text] || ![regexp {capacitive_load_unit \(1, pf\);} $text]} {
        error "$path: units are not 1ns and 1 pf"
    }
    set start [string first {cell ("sky130_fd_sc_hd__inv_1")} $text]
    if {$start < 0} {
        error "$path has no inv_1"
    }
    set text [string range $text $start end]
    if {![regexp {pin \("A"\) \{\s*direction : "input";\s*capacitance : (\S+);} $text -> capacitance]} {
        error "$path: inv_1 pin A has no capacitance"
    }
    set arc [dict create load [expr {$capacitance * 1e-12}]]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set pattern [string map [list KIND $kind] {KIND \("[^"]*"\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);}]
        if {![regexp $pattern $text -> index_1 index_2 values]} {
            error "$path: inv_1 has no $kind table"
        }
        dict set arc index_1 [lmap value [split $index_1 ,] {expr {[string trim $value] * 1e-9}}]
        dict set arc index_2 [lmap value [split $index_2 ,] {expr {[string trim $value] * 1e-12}}]
        dict set arc $kind [lmap {all row} [regexp -all -inline {"([^"]*)"} $values] {
            lmap value [split $row ,] {expr {[string trim $value] * 1e-9}}
        }]
    }
    return $arc
}

proc effort_inverter {corner} {
    set channel [open [file join $::fixtures ring-effort-$corner.json]]
    set data [json::json2dict [read $channel]]
    close $channel
    dict create tau [expr {[dict get $data inverter tau_ps] * 1e-12}] p_inv [dict get $data inverter p_inv]
}

set inverter [dict create]
set jobs {}
foreach {corner process} {tt_025C_1v80 tt sf_025C_1v80 sf} {
    set arc [liberty_arc [file join $fixtures ring-inv1-$corner.lib]]
    set found [whet::ring::fixed_point $arc [dict get $arc load]]
    dict set inverter $corner [dict merge $found [effort_inverter $corner]]
    set session [whet::ring::session $paths [dict create spec $corner process $process temperature 25 supplies 1.8] \
        [dict create 1v80 [dict get $found tp]]]
    dict set inverter $corner session $session
    set files [list {*}[whet::kit::model_files [dict get $paths models] $process] [dict get $paths netlist]]
    lappend jobs [whet::ring::job $corner [file join $scratch runs $corner] $session $files [dict get $paths spinit]]
}
set live [whet::run::sessions $jobs 2 [file join $scratch cache]]

set figures [dict create]
dict for {corner result} $live {
    if {[dict get $result status] ne "ok"} {
        puts "ring $corner: [dict get $result error]"
        continue
    }
    set data [dict get $inverter $corner]
    set rings [whet::ring::figures [dict get $data session] [dict get $result state values]]
    foreach stages {11 31} {
        set predicted [whet::ring::predict [dict get $data tp] $stages]
        set simulated [dict get $rings 1v80 $stages frequency]
        set compared [whet::ring::compare $predicted $simulated [whet::spec::get $bounds ring_pct]]
        dict set figures $corner $stages $compared
        puts [format "ring %s N = %d: fixed point %.3f ps after %d runs, t_p %.3f ps, predicted %.4f GHz, simulated %.4f GHz (period %.2f ps, swing %.3f V), error %+.2f%%, effort figure %.4f GHz, session %.1f s" \
            $corner $stages [expr {[dict get $data slew] * 1e12}] [llength [dict get $data history]] \
            [expr {[dict get $data tp] * 1e12}] [expr {$predicted / 1e9}] [expr {$simulated / 1e9}] \
            [expr {[dict get $rings 1v80 $stages period] * 1e12}] [dict get $rings 1v80 $stages swing] \
            [dict get $compared error_pct] [expr {[whet::ring::effort_figure [dict get $data tau] [dict get $data p_inv] $stages] / 1e9}] \
            [dict get $result seconds]]
    }
}

proc judged {corner stages} {
    if {![dict exists $::figures $corner $stages]} {
        return "no figures: [dict get $::live $corner status]"
    }
    set compared [dict get $::figures $corner $stages]
    expr {[dict get $compared pass] ? "pass" : [format "%+.2f%%" [dict get $compared error_pct]]}
}

foreach corner {tt_025C_1v80 sf_025C_1v80} {
    foreach stages {11 31} {
        test ring-inv1-$corner-$stages "the $stages-stage inv_1 ring at $corner runs within ring_pct of the prediction from its written library" -body {
            judged $corner $stages
        } -result pass
    }

    # a swapped ring or a factor of 2 in one period moves this ratio far past 2%
    test ring-inv1-$corner-ratio "the periods of the 31 and 11-stage rings at $corner stand as 31 to 11 within 2%" -body {
        if {![dict exists $figures $corner]} {
            return "no figures"
        }
        set ratio [expr {[dict get $figures $corner 11 simulated] / [dict get $figures $corner 31 simulated]}]
        expr {abs($ratio / (31.0 / 11) - 1) < 0.02}
    } -result 1

    test ring-inv1-$corner-swing "both inv_1 rings at $corner swing at least the supply" -body {
        if {[dict get $live $corner status] ne "ok"} {
            return [dict get $live $corner error]
        }
        lmap stages {11 31} {expr {[dict get $live $corner state values swing:1v80:$stages] >= 1.8}}
    } -result {1 1}
}

# the reviewers' FO1 fixed point at tt gave a slew of 19.6 ps and 1.713 GHz at N = 11
test ring-inv1-reviewers {the fixed-point slew and the 11-stage prediction at tt_025C_1v80 are within 2% of the reviewers'} -body {
    list [expr {abs([dict get $inverter tt_025C_1v80 slew] / 19.6e-12 - 1) < 0.02}] \
        [expr {abs([whet::ring::predict [dict get $inverter tt_025C_1v80 tp] 11] / 1.713e9 - 1) < 0.02}]
} -result {1 1}

file delete -force $scratch
cleanupTests
