package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set standins [file join $root tests cases runner]
set scratch [file join [temporaryDirectory] runner-[pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# exit status and output lines of tests/all.tcl on the stand-ins named in FILES
proc runner {files args} {
    set out [file join $::scratch out]
    set status 0
    if {[catch {exec [interpreter] [file join $::root tests all.tcl] -testdir $::standins \
            -tmpdir [file join $::scratch files] -file $files {*}$args >$out 2>@1} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    list $status [split [string trimright [slurp $out] \n] \n]
}

# the status, the last line and the lines after the file totals that match PATTERN
proc outcome {files pattern args} {
    lassign [runner $files {*}$args] status lines
    list $status [lindex $lines end] [lsearch -all -inline -regexp [lrange $lines [lsearch $lines all.tcl:*] end] $pattern]
}

# files that pass or fail by their cases

test runner-pass {a file whose cases pass gives its counts, its skipped listed miss and status 0} -body {
    outcome pass.test {^(Files|Number|\t)} -jobs 1
} -result [list 0 {3 passed, 0 failed} [list "Number of tests skipped for each constraint:" "\t1\tlistedMiss"]]

test runner-listed-miss {-constraints goes on to each file, so the listed miss runs and fails} -body {
    outcome pass.test {^(Files|Number|\t)} -constraints listedMiss
} -result {1 {3 passed, 1 failed} {{Files with failing tests: pass.test}}}

test runner-failing-case {a file with a failing case fails the run and is named} -body {
    outcome failing.test {^(Files|Number|\t)}
} -result {1 {1 passed, 1 failed} {{Files with failing tests: failing.test}}}

test runner-match {-match goes on to each file, so only the matching case runs} -body {
    outcome failing.test {^(Files|Number|\t)} -match failing-right
} -result {0 {1 passed, 0 failed} {}}

test runner-nothing-passed {a run in which every case is skipped fails} -body {
    outcome pass.test {^(Files|Number)} -skip pass-*
} -result {1 {0 passed, 0 failed} {}}

test runner-no-files {a run that finds no file fails} -body {
    outcome nosuch.test {^Files}
} -result {1 {0 passed, 0 failed} {}}

# files that break, each beside one that passes

test runner-cut {a file that exits with status 0 before its totals is a failure named with the file} -body {
    outcome {pass.test cut.test} ^Files
} -result {1 {3 passed, 1 failed} {{Files that broke: cut.test (printed no totals line)}}}

test runner-crash {a file that stops on an error is a failure named with the file and its status} -body {
    outcome {pass.test crash.test} ^Files
} -result {1 {3 passed, 1 failed} {{Files that broke: crash.test (exited with status 1, printed no totals line)}}}

test runner-garbled {a totals line with a word for a count is a failure named with the file} -body {
    outcome {pass.test garbled.test} ^Files
} -result {1 {3 passed, 1 failed} {{Files that broke: garbled.test (printed a totals line that does not parse)}}}

test runner-uneven {a totals line whose counts do not add up is a failure named with the file} -body {
    outcome {pass.test uneven.test} ^Files
} -result {1 {3 passed, 1 failed} {{Files that broke: uneven.test (printed a totals line that does not parse)}}}

# the whole run

test runner-whole {on three workers every file's output stands whole under its own heading, and each file has its own folder} -body {
    file delete -force [file join $scratch files]
    lassign [runner {*.test} -jobs 3] status lines
    set blocks [dict create]
    foreach line [lrange $lines 1 [lsearch $lines all.tcl:*]-2] {
        if {[regexp {^(\w+)\.test, [0-9.]+ s$} $line -> heading]} {
            dict set blocks $heading {}
        } else {
            dict lappend blocks $heading {*}[regexp -all -inline {\m(?:pass|failing|cut|crash|garbled|uneven)(?=[.-])} $line]
        }
    }
    set mixed [dict filter $blocks script {heading named} {expr {[lsort -unique $named] ne $heading}}]
    list $status [lindex $lines 0] [lindex $lines end] [lsort [dict keys $blocks]] $mixed \
        [lsort [glob -tails -directory [file join $scratch files] *]]
} -result {1 {test files 6, workers 3} {4 passed, 5 failed} {crash cut failing garbled pass uneven} {} {crash cut failing garbled pass uneven}}

test runner-real-folder {the stand-ins lie outside the files that a run of tests/ finds} -body {
    set out [file join $scratch out]
    set status [catch {exec [interpreter] [file join $root tests all.tcl] -tmpdir [file join $scratch files] \
        -file {pass.test failing.test cut.test crash.test garbled.test uneven.test} >$out 2>@1}]
    set lines [split [string trimright [slurp $out] \n] \n]
    list $status [lsearch -inline $lines "test files *"] [lindex $lines end]
} -result {1 {test files 0, workers 0} {0 passed, 0 failed}}

test runner-jobs {a job count of zero or with a letter is refused} -body {
    list [runner pass.test -jobs 0] [runner pass.test -jobs 2x]
} -result {{1 {{-jobs takes a count of one or more, got '0'}}} {1 {{-jobs takes a count of one or more, got '2x'}}}}

file delete -force $scratch
cleanupTests
