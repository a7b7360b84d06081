package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

# the step table

set names {truth sizing points fo4_sizing fo4_centre fo4 fit ac dc dc_check}

test passes-steps-procedures {every step of a cell session names a procedure of two arguments, the state and the values} -body {
    lmap name $names {
        set command [whet::passes::step $name]
        list $name [llength [info procs ::whet::$command]] [info args ::whet::$command]
    }
} -result {{truth 1 {state values}} {sizing 1 {state values}} {points 1 {state values}} {fo4_sizing 1 {state values}} {fo4_centre 1 {state values}} {fo4 1 {state values}} {fit 1 {state values}} {ac 1 {state values}} {dc 1 {state values}} {dc_check 1 {state values}}}

test passes-step-unknown {a step that the table lacks is refused, naming the steps there are} -body {
    whet::passes::step check
} -returnCodes error -result {no pass step is named 'check'; the steps are truth, sizing, points, fo4_sizing, fo4_centre, fo4, fit, ac, dc, dc_check}

test passes-next-unknown-step {values that come back to a state waiting on no known step fail the session} -body {
    whet::passes::next [dict create label inv_1@tt step done] [dict create pass 3 values {}]
} -returnCodes error -result {no pass step is named 'done'; the steps are truth, sizing, points, fo4_sizing, fo4_centre, fo4, fit, ac, dc, dc_check}

test passes-state-lacking {a state without a key that its step reads fails, naming the session and the key} -body {
    list [catch {whet::passes::next [dict create label inv_1@tt] [dict create pass 1 values {}]} message] $message \
        [catch {whet::passes::next {} ""} message] $message \
        [catch {whet::passes::truth [dict create label inv_1@tt] {}} message] $message
} -result {1 {the session state of inv_1@tt has no step} 1 {the session state has no session} 1 {the session state of inv_1@tt has no session}}

test passes-first-pass {a session starts with its truth pass and waits on the truth step} -body {
    set session [dict create cell test_cell supplies 1.8 inputs A outputs Y \
        vectors [whet::cell::vectors {outputs {Y !A}}] pins {A VGND VNB VPB VPWR Y}]
    lassign [whet::passes::next [whet::passes::state test_cell@tt $session 0 {}] ""] state request
    list [whet::passes::get $state step] [dict get [whet::passes::get $state asked] pass] [lsort [dict keys $request]]
} -result {truth truth {block expected}}

# the finished tables of a session

test passes-tables-unfinished {a session that failed before its tables were done has none, and says so} -body {
    set state [whet::passes::state inv_1@tt {} 0 {}]
    list [whet::passes::tables_done $state] [whet::passes::added $state] [catch {whet::passes::tables $state} message] $message \
        [whet::passes::effort_done $state]
} -result {0 0 1 {the session inv_1@tt has no finished tables} 0}

test passes-capacitances {the input capacitances of a supply are taken as the tables keep them, and a supply whose capacitances failed raises its error} -body {
    set tables [dict create capacitances [dict create 1v80 [dict create pins {A {capacitance 2e-15}}] \
        1v60 [dict create error "test_cell: charge_rise of A.Y.negative_unate side state 0 is 3e-15 C, of the wrong sign for a rise edge"]]]
    list [whet::passes::capacitances $tables 1v80] [catch {whet::passes::capacitances $tables 1v60} message] $message \
        [catch {whet::passes::capacitances $tables 1v20} message] $message
} -result {{A {capacitance 2e-15}} 1 {test_cell: charge_rise of A.Y.negative_unate side state 0 is 3e-15 C, of the wrong sign for a rise edge} 1 {the tables have no input capacitances at 1v20}}

test passes-missed-at {a supply's miss is its reason, and a supply without one gives nothing} -body {
    set tables [dict create missed [dict create 1v80 "3 intervals past 5%"]]
    list [whet::passes::missed_at $tables 1v80] [whet::passes::missed_at $tables 1v60]
} -result {{3 intervals past 5%} {}}

cleanupTests
