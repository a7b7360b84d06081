package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] pending-[pid]]
file delete -force $scratch
file mkdir $scratch

# a project under the scratch folder with the signoff configurations, the test fixtures
# tests/cases/pending-NAME.tcltest as tests/NAME.test, and with code the parts that run whet
proc layout {name tests {code 0}} {
    set project [file join $::scratch $name]
    file mkdir [file join $project signoff] [file join $project tests]
    foreach path [glob [file join $::root signoff *.toml]] {
        file copy $path [file join $project signoff]
    }
    foreach test $tests {
        file copy [file join $::cases pending-$test.tcltest] [file join $project tests $test.test]
    }
    if {$code} {
        foreach part {bin lib spec cells corners} {
            file copy [file join $::root $part] [file join $project $part]
        }
    }
    return $project
}

# the refusals of a fixture list in PROJECT, each as its line and what follows
proc refused {project list} {
    set path [file join $::cases $list]
    lmap line [whet::pending::refused $path $project] {
        string range $line [string length $path:] end
    }
}

# exit status, standard output and standard error of whet pending in PROJECT
proc whet_pending {project} {
    set out [file join $::scratch out]
    set err [file join $::scratch err]
    set status 0
    if {[catch {exec tclsh [file join $project bin whet] pending >$out 2>$err} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [split [string trimright [slurp $out] \n] \n] [split [string trimright [slurp $err] \n] \n]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# reading

test pending-read {the project's list reads} -body {
    expr {[llength [whet::pending::read [file join $root signoff pending]]] > 0}
} -result 1

test pending-garbled {a row without a reason fails naming its line} -body {
    whet::pending::read [file join $cases pending-garbled]
} -returnCodes error -match glob -result {*pending-garbled:2: key build:cell:sky130_fd_sc_hd__nor2_4 has no value}

test pending-repeated {a key listed twice reads as two rows, as lists joined for a test do} -body {
    lmap row [whet::pending::read [file join $cases pending-repeated]] {lindex $row 1}
} -result {{not characterised yet} {OpenSTA path delays are not compared with direct runs yet} {listed again}}

test pending-comments {a comment line and a blank line are skipped, a # in a reason is kept, and an indented row reads} -body {
    whet::pending::numbered [file join $cases pending-comments]
} -result {{3 build:cell:sky130_fd_sc_hd__nand3_1 {not characterised yet, see # 24 of the issues}} {4 build:path:opensta {an indented row}}}

test pending-missing {a missing list fails} -body {
    whet::pending::read [file join $cases no-such-pending]
} -returnCodes error -match glob -result {cannot read pending list *no-such-pending: *}

# the project's own list

test pending-project {the project's list and its listed misses pass} -body {
    whet::pending::refused [file join $root signoff pending] $root
} -result {}

test pending-project-command {whet pending passes on the project, printing every row and the count} -body {
    lassign [whet_pending $root] status out err
    set rows [whet::pending::read [file join $root signoff pending]]
    list $status [expr {[llength $out] == [llength $rows] + 1}] [lindex $out end] $err
} -result [list 0 1 "[llength [whet::pending::read [file join $root signoff pending]]] rows, none of them an accuracy check" {}]

# key forms

test pending-forms {a key of none of the forms is refused with its line, and only such keys} -body {
    lmap line [refused [layout forms {}] pending-forms] {
        regsub { has none of the row forms .*} $line {}
    }
} -result {{2: build:cell} {3: miss:cell:sky130_fd_sc_hd__inv_1/sf_025C_1v80} {4: miss:cell:sky130_fd_sc_hd__inv_1/sf_025C_1v80/typical} {5: hd_anchor:liberty:sky130_fd_sc_hd__inv_8/present} {6: miss:sky130_fd_sc_hd__inv_1} {7: Build:cell:sky130_fd_sc_hd__nor2_4} {8: hd_anchor:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/absent} {9: build:cell:sky130_fd_sc_hd__inv_1:extra}}

test pending-forms-message {a key of no form is refused naming the forms} -body {
    lindex [refused [layout forms-message {}] pending-forms] 0
} -result {2: build:cell has none of the row forms build:AREA:ITEM, miss:case:NAME, miss:cell:CELL/CORNER/VIEW, NAME:liberty:CELL/CORNER/present or NAME:liberty:CORNER/present}

test pending-good {a good row of each form is taken} -body {
    refused [layout good listed] pending-good
} -result {}

test pending-configurations {a liberty row must name a configuration under signoff/, not a limits file} -body {
    refused [layout configurations {}] pending-configurations
} -result {{2: hd_nothing:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/present names hd_nothing, which is not a configuration under signoff/ (no signoff/hd_nothing.toml)} {3: hd_anchor.limits:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/present names hd_anchor.limits, which is not a configuration under signoff/ (no signoff/hd_anchor.limits.toml)} {4: hd_corners.limits:liberty:sf_025C_1v80/present names hd_corners.limits, which is not a configuration under signoff/ (no signoff/hd_corners.limits.toml)} {5: hd_nothing:liberty:sf_025C_1v80/present names hd_nothing, which is not a configuration under signoff/ (no signoff/hd_nothing.toml)}}

test pending-pattern {a row keyed by a pattern is refused with its line} -body {
    refused [layout pattern {}] pending-pattern
} -result {{2: the pending list names misses by pattern rather than by name: miss:case:*}}

# accuracy checks

test pending-accuracy-spellings {a miss row that names an accuracy check in any spelling or form is refused} -body {
    lmap line [refused [layout spellings {}] pending-accuracy-spellings] {
        regsub {: an accuracy check stands on the pending list: \S+} $line {}
    }
} -result {{1 (kit-median)} {2 (unseen-stage)} {3 (timed-path)} {4 (unseen-stage)} {5 (arcs)} {6 (kit-median)} {7 (ring)} {8 (reff)} {9 (noise-margins)} {10 (pin-capacitance)} {11 (chain)} {12 (timed-path)} {13 (kit-median)}}

test pending-accuracy-every-word {every word of every accuracy check, as a miss:case row, is refused as that check} -body {
    set project [layout every-word {}]
    set path [file join $scratch every-word-pending]
    set channel [open $path w]
    set expected {}
    dict for {name figure} [whet::check::figures] {
        foreach word [expr {[dict get $figure gate] ? [dict get $figure words] : {}}] {
            puts $channel "miss:case:$word  a miss"
            lappend expected "an accuracy check stands on the pending list: miss:case:$word ($name)"
        }
    }
    close $channel
    set found [lmap line [whet::pending::refused $path $project] {regsub {^.*?:[0-9]+: } $line {}}]
    list [expr {[llength $expected] >= 9}] [expr {$found eq $expected}]
} -result {1 1}

test pending-built {a build row of a built check is refused, and of chains and timed paths taken while they are not built} -body {
    lmap line [refused [layout built {}] pending-built] {
        regsub {, so its figures must pass$} $line {}
    }
} -result {{1: build:effort:unseen is a build row of the accuracy check unseen-stage, which whet check runs} {2: build:effort:reff is a build row of the accuracy check reff, which whet check runs} {3: build:effort:ring is a build row of the accuracy check ring, which whet check runs} {4: build:transfer:noise-margins is a build row of the accuracy check noise-margins, which whet check runs} {5: build:effort:pin-capacitance is a build row of the accuracy check pin-capacitance, which whet check runs} {6: build:liberty:arcs is a build row of the accuracy check arcs, which signoff runs} {7: build:liberty:kit-median is a build row of the accuracy check kit-median, which signoff runs}}

test pending-checks {the accuracy checks are the gate figures, chains and timed paths alone not built, and whet check runs the rest of its own} -body {
    set built {}
    set gates {}
    dict for {name figure} [whet::check::figures] {
        if {[dict get $figure gate]} {
            lappend gates $name
            lappend built [dict get $figure built]
        }
    }
    list $gates $built [whet::check::judges cell] [whet::check::judges corner]
} -result {{kit-median arcs unseen-stage noise-margins reff pin-capacitance ring chain timed-path} {signoff signoff {whet check} {whet check} {whet check} {whet check} {whet check} no no} {check::unseen check::transfer check::reff check::pins} check::ring}

# listed misses

test pending-cases {a miss:case row must name an existing case of a test file under tests/ that runs only as a listed miss} -body {
    refused [layout cases listed] pending-cases
} -result {{2: miss:case:absent-file names tests/absent.test, which is not a test file under tests/} {3: miss:case:absent-case names listed-absent, which tests/listed.test does not hold} {4: miss:case:plain names listed-plain of tests/listed.test, which runs without -constraints listedMiss} {5: miss:case:untold names no test case in its reason, as (tests/FILE.test CASE)} {6: miss:case:outside names tests/../bin/whet, which is not a test file under tests/} {7: miss:case:partly names listed-plain of tests/listed.test, which runs without -constraints listedMiss} {8: miss:case:bare names no case of tests/listed.test} {9: miss:case:shorthand names -hand, which tests/listed.test does not hold}}

test pending-cases-read {a test file's cases are read with their lines, constraints and declared figures, in either form of test} -body {
    set found [whet::pending::cases [file join $cases pending-listed.tcltest]]
    lmap name {listed-stage listed-hand listed-plain listed-indented} {
        list $name {*}[dict values [dict get $found $name]]
    }
} -result {{listed-stage 5 listedMiss real-gate-stage} {listed-hand 11 {listedMiss unix} hand-calculation} {listed-plain 15 {} {}} {listed-indented 21 listedMiss extrapolated-stage}}

test pending-gate-figure {a listed miss that measures a gate's own figure is refused with its file and line, built or not} -body {
    set project [layout gate gate]
    lmap line [whet::pending::refused [file join $cases pending-gate] $project] {
        string range $line [string length $project/] end
    }
} -result {{tests/gate.test:5: listed miss gate-median measures kit-median, a gate's own figure, which can't be a listed miss} {tests/gate.test:10: listed miss gate-path measures timed-path, a gate's own figure, which can't be a listed miss}}

test pending-undeclared {a listed miss whose line above is not its declaration is refused with its file and line} -body {
    set project [layout undeclared undeclared]
    lmap line [whet::pending::refused [file join $cases pending-undeclared] $project] {
        string range $line [string length $project/] end
    }
} -result {{tests/undeclared.test:4: listed miss undeclared-bare declares no figure, as '# figure: FIGURE' on the line above it} {tests/undeclared.test:10: listed miss undeclared-apart declares no figure, as '# figure: FIGURE' on the line above it} {tests/undeclared.test:16: listed miss undeclared-below declares no figure, as '# figure: FIGURE' on the line above it}}

test pending-unknown-figure {a listed miss that declares a figure not on the list is refused, even with no row naming it} -body {
    set project [layout unknown {listed unknown}]
    lmap line [whet::pending::refused [file join $cases pending-good] $project] {
        regsub { which is none of .*} [string range $line [string length $project/] end] {}
    }
} -match glob -result {{tests/unknown.test:5: listed miss unknown-word declares figure lucky-guess,} {tests/unknown.test:10: listed miss unknown-capital declares figure Real-Gate-Stage,}}

# the command

test pending-command {whet pending prints every row, then names each refused row with its file and line and fails} -body {
    set project [layout command {listed undeclared} 1]
    set list [file join $project signoff pending]
    set channel [open $list w]
    foreach name {pending-good pending-forms pending-accuracy-spellings pending-built pending-pattern} {
        puts -nonewline $channel [slurp [file join $cases $name]]
    }
    close $channel
    lassign [whet_pending $project] status out err
    set lines [lmap line [lrange $err 0 end-1] {
        regsub {:([0-9]+): .*} [string range $line [string length $project/] end] {:\1}
    }]
    list $status [llength $out] $lines [lindex $err end]
} -result {1 44 {signoff/pending:13 signoff/pending:14 signoff/pending:15 signoff/pending:16 signoff/pending:17 signoff/pending:18 signoff/pending:19 signoff/pending:20 signoff/pending:21 signoff/pending:22 signoff/pending:23 signoff/pending:24 signoff/pending:25 signoff/pending:26 signoff/pending:27 signoff/pending:28 signoff/pending:29 signoff/pending:30 signoff/pending:31 signoff/pending:32 signoff/pending:33 signoff/pending:34 signoff/pending:35 signoff/pending:36 signoff/pending:37 signoff/pending:38 signoff/pending:39 signoff/pending:40 signoff/pending:44 tests/undeclared.test:4 tests/undeclared.test:10 tests/undeclared.test:16} {whet: 32 refused on the pending list and its listed misses}}

test pending-command-accuracy {whet pending fails when an accuracy check stands on the list} -body {
    set project [layout command-accuracy {} 1]
    file copy [file join $cases pending-accuracy-spellings] [file join $project signoff pending]
    lassign [whet_pending $project] status out err
    list $status [lsearch -all -inline -glob $err "*signoff/pending:6: an accuracy check stands on the pending list: hd_anchor:reference (kit-median)"]
} -match glob -result {1 */signoff/pending:6:*}

test pending-command-pass {whet pending passes a list of good rows, ending with its count} -body {
    set project [layout command-pass listed 1]
    file copy [file join $cases pending-good] [file join $project signoff pending]
    lassign [whet_pending $project] status out err
    list $status [lindex $out end] $err
} -result {0 {11 rows, none of them an accuracy check} {}}

# the row of a cell left out of an effort file

test pending-cell-key {a cell left out of an effort file is keyed by cell, corner and view} -body {
    whet::check::cell_key sky130_fd_sc_hd__nand3_1 sf_025C_1v80 plain
} -result miss:cell:sky130_fd_sc_hd__nand3_1/sf_025C_1v80/plain

file delete -force $scratch
cleanupTests
