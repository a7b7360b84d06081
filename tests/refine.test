package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set scratch [file join [temporaryDirectory] refine-[pid]]
file delete -force $scratch

# a one-arc cell whose tables follow a formula; whet::run::sessions is replaced by one that answers
# each pass from the session it was asked for: the truth table by the function, the sizing
# line with a largest load of 100 fF, and every listed point by the formula below
set header [dict create \
    input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
    output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 \
    slew_derate_from_library 1.0 driver_waveform {driver_waveform_name ramp}]
set session [dict create cell test_cell corner refine process tt temperature 25 supplies 1.8 \
    models models.spice netlist cells.spice pins {A VGND VNB VPB VPWR Y} inputs A outputs Y \
    arcs {{input A output Y timing_sense negative_unate states {{side {} sense negative_unate}}}} \
    vectors [whet::cell::vectors {outputs {Y !A}}] \
    thresholds [whet::deck::thresholds $header] ramp [whet::deck::ramp $header] derate 1.0 \
    slews {1e-11 1e-10 1e-9} load_min 1e-15 load_count 3]

proc formula {slew load {tag 1v80}} {
    set shape $::shape
    if {$shape eq "step at 1v80"} {
        set shape [expr {$tag eq "1v80" ? "step" : "bilinear"}]
    }
    switch -- $shape {
        bilinear {return [expr {1e-11 + 0.2 * $slew + 3e3 * $load + 1e13 * $slew * $load}]}
        step {return [expr {1e-11 + ($slew > 3.3e-10 ? 8e-12 : 0.0)}]}
        kink {return [expr {1e-11 + [lindex $::kink 0] * max(0.0, $slew - [lindex $::kink 1])}]}
    }
}

# the values of one pass; SKIP holds {kind slew load} points that print nothing
proc answer {asked expected skip} {
    set values [dict create]
    foreach name $expected {
        set fields [whet::measure::fields $name]
        set tag [dict get $fields tag]
        set supply [expr {[string range $tag 0 0] + [string range $tag 2 end] / 100.0}]
        switch -- [dict get $fields kind] {
            level {
                set vector [lindex [dict get $asked vectors] [dict get $fields vector]]
                dict set values $name [expr {[dict get $vector outputs [dict get $fields output]] * $supply}]
            }
            cmax {dict set values $name 1e-13}
            slope {dict set values $name 1e4}
            intercept {dict set values $name 1e-12}
            charge_rise {dict set values $name -3.7e-15}
            charge_fall {dict set values $name 3.7e-15}
            default {
                set group_key [whet::measure::group_key $fields]
                lassign [lindex [dict get $asked runs $tag $group_key [dict get $fields state]] [dict get $fields point]] slew load
                if {[list [dict get $fields kind] [whet::table::key $slew $load]] in [lmap point $skip {list [lindex $point 0] [whet::table::key {*}[lrange $point 1 2]]}]} {
                    continue
                }
                dict set values $name [formula $slew $load $tag]
            }
        }
    }
    return $values
}

proc whet::run::sessions {jobs workers cachefolder} {
    set results [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        set last {}
        set pass 0
        set state [dict get $job state]
        set result [dict create status ok passes {} loads 1 seconds 0 transients 0 warnings {}]
        while 1 {
            if {[catch {{*}[dict get $job next] $state $last} answer]} {
                dict set result status failed
                dict set result error "$name: $answer"
                break
            }
            lassign $answer state request
            if {$request eq ""} {
                break
            }
            incr pass
            set values [answer [whet::passes::get $state asked] [dict get $request expected] [dict get $job skip]]
            if {![dict exists $job lenient] && [dict size $values] < [llength [dict get $request expected]]} {
                dict set result status failed
                dict set result error "$name: pass $pass: [expr {[llength [dict get $request expected]] - [dict size $values]}] measures missing"
                break
            }
            dict lappend result passes [dict create pass $pass cached 0 seconds 0 transients 0]
            set last [dict create pass $pass values $values cached 0]
        }
        dict set result state $state
        dict set results $name $result
    }
    return $results
}

# a job of the cell session SESSION under NAME, as whet::flow::jobs makes it
proc job {name session skip {settings {}}} {
    set settings [dict merge [whet::table::settings] $settings]
    dict create name $name cell [lindex [split $name @] 0] spec refine weight 1 skip $skip next whet::passes::next \
        state [whet::passes::state $name $session 0 $settings]
}

# the tables, the failures and the entries of a gather; a missed supply is named CELL/TAG
proc gathered {jobs} {
    set gathered [whet::flow::gather [dict create jobs $jobs workers 1 build [file join $::scratch gather]]]
    set tables [dict create]
    set failed [dict create]
    dict for {cell table} [expr {[dict exists $gathered tables refine] ? [dict get $gathered tables refine] : {}}] {
        dict set tables $cell@refine $table
        dict for {tag reason} [whet::passes::misses $table] {
            dict set failed $cell@refine/$tag $reason
        }
    }
    if {[dict exists $gathered failed refine]} {
        dict for {cell reason} [dict get $gathered failed refine] {
            dict set failed $cell@refine $reason
        }
    }
    set ::entries $tables
    return [list $tables $failed]
}

# the tables, the failures and the refinement passes of the first session
proc refine {args} {
    set jobs {}
    foreach {name skip} $args {
        lappend jobs [job $name [dict get $::sessions $name] $skip $::settings]
    }
    lassign [gathered $jobs] tables failed
    set first [lindex $args 0]
    set passes 0
    if {[dict exists $::entries $first]} {
        set passes [whet::passes::refinements [dict get $::entries $first]]
    }
    return [list $tables $failed $passes]
}

set sessions [dict create test_cell@refine $session other@refine $session]
set settings {}

test refine-bilinear {a bilinear table needs no pass and keeps its cell} -body {
    set shape bilinear
    lassign [refine test_cell@refine {}] tables failed passes
    list [dict keys $tables] [dict size $failed] $passes
} -result {test_cell@refine 0 0}

test refine-step {a step that no split resolves leaves the cell out after three passes, with its error} -body {
    set shape step
    lassign [refine test_cell@refine {}] tables failed passes
    list [dict keys $failed] $passes [string match "*past 5% or 2 ps after 3 passes*" [dict get $failed test_cell@refine/1v80]]
} -result {test_cell@refine/1v80 3 1}

test refine-third-pass {a table resolved exactly on the third pass keeps its cell, and two passes would not} -body {
    set shape kink
    set kink {0.04 2e-10}
    lassign [refine test_cell@refine {}] tables failed passes
    set three [list $passes [dict keys $tables] [dict size $failed]]
    set entry [dict get $::entries test_cell@refine]
    set remaining [whet::table::review [whet::passes::get $entry store] $session [whet::passes::get $entry axes] [whet::passes::get $entry chosen] \
        [dict get [whet::table::settings] refine_bound] [list [dict get [whet::table::settings] refine_bound] [dict get [whet::table::settings] screen_share]]]
    set settings {passes 2}
    lassign [refine test_cell@refine {}] tables failed passes
    list {*}$three [llength $remaining] [dict keys $failed]
} -cleanup {
    set settings {}
} -result {3 test_cell@refine 0 0 test_cell@refine/1v80}

# the step's slew interval is curved, so its centres are simulated
test refine-missing-centre {a session without one centre run fails its cell and leaves the others} -body {
    set shape step
    lassign [refine test_cell@refine [list [list cell_rise 5.5e-10 5.5e-15]] other@refine {}] tables failed passes
    list [dict keys $tables] [string match "*1 measures missing*" [dict get $failed test_cell@refine]]
} -result {other@refine 1}

test refine-asked-again {points still missing after the pass that ran them fail the cell rather than being asked for again} -body {
    set shape step
    set jobs [list [dict merge [job test_cell@refine $session [list [list cell_rise 5.5e-10 5.5e-15]]] {lenient 1}]]
    lassign [gathered $jobs] tables failed
    dict get $failed test_cell@refine
} -result {test_cell@refine: the points of the last pass are still missing after it ran}

test refine-one-supply {a step at one supply of a two-supply spec leaves the cell out at that supply alone} -body {
    set shape "step at 1v80"
    set saved $sessions
    dict set sessions test_cell@refine [dict replace $session supplies {1.6 1.8}]
    lassign [refine test_cell@refine {}] tables failed passes
    set sessions $saved
    list [dict keys $tables] [dict keys $failed]
} -result {test_cell@refine test_cell@refine/1v80}

test refine-step-axis {the passes split the slew axis where the step lies and leave the loads} -body {
    set shape step
    lassign [refine test_cell@refine {}] tables failed passes
    set axis [whet::table::axis [whet::passes::get [dict get $::entries test_cell@refine] axes] 1v80 [lindex [dict get $session arcs] 0]]
    list $passes [llength [dict get $axis slews]] [llength [dict get $axis loads]]
} -result {3 6 3}

# session lines and the times file

set quiet [dict create status ok passes {{pass 1 cached 0 seconds 1.5 transients 4}} loads 1 \
    seconds 1.5 transients 4 warnings {}]
set noisy [dict replace $quiet warnings {{Warning: Eta0 = # is negative.} 2 {warning(<name>): Vds = #} 5}]

test refine-warnings-line {a session's line gives its warnings, most frequent kind first, and nothing when there are none} -body {
    foreach {name result} [list quiet@refine $quiet noisy@refine $noisy \
            failed@refine [dict replace $noisy status failed error "failed@refine: ngspice exited"]] {
        whet::run::summary $name $result 0
    }
} -output "session quiet@refine: 1 pass (0 from the cache), 1.5 s, 4 transients, 1 model load
session noisy@refine: 1 pass (0 from the cache), 1.5 s, 4 transients, 1 model load, 7 warnings: 5 of 'warning(<name>): Vds = #', 2 of 'Warning: Eta0 = # is negative.'
session failed@refine: 1 pass (0 from the cache), 1.5 s, 4 transients, 1 model load, 7 warnings: 5 of 'warning(<name>): Vds = #', 2 of 'Warning: Eta0 = # is negative.', failed
"

test refine-warnings-order {kinds of unequal counts are ordered by count whichever comes first, equal ones by text} -body {
    list [whet::run::warnings {b 2 a 5}] [whet::run::warnings {a 5 b 2}] [whet::run::warnings {b 3 a 3}] \
        [whet::run::warnings {a 1}] [whet::run::warnings {}]
} -result {{7 warnings: 5 of 'a', 2 of 'b'} {7 warnings: 5 of 'a', 2 of 'b'} {6 warnings: 3 of 'a', 3 of 'b'} {1 warning: 1 of 'a'} {}}

test refine-warnings-times {the times file gives each session's warning count and its refinement points} -setup {
    set build [file join $scratch times]
    file mkdir [file join $build times]
} -body {
    set costs [list {*}[whet::run::summary quiet@refine $quiet 0] {*}[whet::run::summary noisy@refine $noisy 12]]
    set run [dict create build $build mode release view plain specs refine spreads {}]
    set channel [open [whet::flow::record $run {runs 1.5} 1.5 $costs]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lrange $lines 2 end
} -cleanup {
    file delete -force $build
} -match glob -output * -result [list "session\tquiet@refine\t1.5\t4\t1\t0\t0" "session\tnoisy@refine\t1.5\t4\t1\t7\t12"]

file delete -force $scratch
cleanupTests
