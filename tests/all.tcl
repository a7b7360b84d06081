package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
namespace eval ::whet [list source [file join [file dirname $here] lib whet run.tcl]]

# seconds each file took in a run of the suite on two cores. The longest start first so that
# the workers end together, and a file not listed starts before them all.
set seconds {
    accuracy.test 138 effort_accuracy.test 128 whet.test 110 transfer.test 49 ring.test 48
    flow.test 25 run.test 18 ac.test 16 lowest_supply.test 7.3 deck.test 4.5
    kit.test 1.5 report.test 1.2 liberty.test 1.0 effort.test 1.0 runner.test 0.7
    cache.test 0.7 cell.test 0.6 refine.test 0.3 pending.test 0.3 corner.test 0.3
    table.test 0.2 passes.test 0.2 spec.test 0.2 measure.test 0.2 structure.test 0.2 files.test 0.2 numbers.test 0.1
    namespaces.test 0.2 faults.test 0.1 doc.test 0.1
}

# the runner takes -jobs itself and hands every other option to tcltest and on to each file,
# except the output files and the temporary folder (each file gets a folder of its own)
set options {}
for {set index 0} {$index < [llength $argv]} {incr index 2} {
    lassign [lrange $argv $index $index+1] option value
    if {$option eq "-jobs"} {
        set jobs $value
    } else {
        lappend options {*}[lrange $argv $index $index+1]
    }
}
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] {*}$options
set fileoptions {}
foreach {option value} $options {
    if {$option ni {-outfile -errfile -tmpdir}} {
        lappend fileoptions $option $value
    }
}
if {![info exists jobs]} {
    set jobs [whet::run::cores]
} elseif {![regexp {^[1-9][0-9]*$} $jobs]} {
    puts [outputChannel] "-jobs takes a count of one or more, got '$jobs'"
    exit 1
}

set queue {}
foreach path [lsort -unique [tcltest::GetMatchingFiles]] {
    set tail [file tail $path]
    lappend queue [list [expr {[dict exists $seconds $tail] ? [dict get $seconds $tail] : Inf}] $path]
}
set queue [lsort -real -decreasing -index 0 $queue]
puts [outputChannel] "test files [llength $queue], workers [expr {min($jobs, [llength $queue])}]"

proc start {} {
    global queue
    set path [lindex $queue 0 1]
    set queue [lrange $queue 1 end]
    set folder [file join [temporaryDirectory] [file rootname [file tail $path]]]

    # the folder is the file's home as well, because every ngspice session writes its command
    # history to ~/.ngspice_history when it ends
    set ::env(HOME) $folder
    set channel [open |[list [interpreter] $path {*}$::fileoptions -tmpdir $folder 2>@1] r]
    fconfigure $channel -blocking 0
    set ::began($channel) [clock milliseconds]
    set ::output($channel) ""
    fileevent $channel readable [list gather $channel $path]
}

proc gather {channel path} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set seconds [expr {([clock milliseconds] - $::began($channel)) / 1000.0}]
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exited with status [lindex $code 2]"}
            CHILDKILLED {set status "was killed by [lindex $code 2]"}
            default {set status $message}
        }
    }
    judge [file tail $path] $::output($channel) $status $seconds
    unset ::output($channel) ::began($channel)
    if {[llength $::queue] > 0} {
        start
    } else {
        incr ::busy -1
    }
}

# a file counts only when it exits 0 with exactly one totals line of its own that parses and
# adds up. Otherwise it broke, which counts as one failure, and none of its counts are taken.
proc judge {tail text status seconds} {
    global passes skips failures failing broken skipped
    puts [outputChannel] [format "%s, %.1f s" $tail $seconds]
    puts -nonewline [outputChannel] $text
    if {$text ne "" && ![string match *\n $text]} {
        puts [outputChannel] ""
    }

    set prefix $tail:
    set totals {}
    foreach line [split $text \n] {
        set rest [string range $line [string length $prefix] end]
        if {[string equal -length [string length $prefix] $prefix $line] && [regexp {^\s+Total\M} $rest]} {
            lappend totals $rest
        }
    }
    set problems [expr {$status eq "" ? {} : [list $status]}]
    if {[llength $totals] == 0} {
        lappend problems "printed no totals line"
    } elseif {[llength $totals] > 1} {
        lappend problems "printed [llength $totals] totals lines"
    } elseif {![regexp {^\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)$} [lindex $totals 0] -> total passed skip failed]
            || $total != $passed + $skip + $failed} {
        lappend problems "printed a totals line that does not parse"
    }
    if {[llength $problems] > 0} {
        puts [outputChannel] "$tail broke: [join $problems {, }]"
        lappend broken "$tail ([join $problems {, }])"
        incr failures
        flush [outputChannel]
        return
    }

    incr passes $passed
    incr skips $skip
    incr failures $failed
    if {$failed > 0} {
        lappend failing $tail
    }
    if {[regexp {\nNumber of tests skipped for each constraint:\n((?:\t[0-9]+\t[^\n]*\n)+)} $text -> block]} {
        foreach {all count constraint} [regexp -all -inline -line {^\t([0-9]+)\t(.*)$} $block] {
            dict incr skipped $constraint $count
        }
    }
    flush [outputChannel]
}

# the workers
interp bgerror {} {apply {{message options} {
    puts [outputChannel] "the runner failed: [dict get $options -errorinfo]"
    exit 1
}}}
set passes 0
set skips 0
set failures 0
set failing {}
set broken {}
set skipped [dict create]
set busy 0
while {$busy < $jobs && [llength $queue] > 0} {
    start
    incr busy
}
while {$busy > 0} {
    vwait busy
}

# the totals
puts [outputChannel] "\nall.tcl:\tTotal\t[expr {$passes + $skips + $failures}]\tPassed\t$passes\tSkipped\t$skips\tFailed\t$failures"
if {[llength $failing] > 0} {
    puts [outputChannel] "Files with failing tests: $failing"
}
if {[llength $broken] > 0} {
    puts [outputChannel] "Files that broke: [join $broken {; }]"
}
if {[dict size $skipped] > 0} {
    puts [outputChannel] "Number of tests skipped for each constraint:"
    foreach constraint [lsort [dict keys $skipped]] {
        puts [outputChannel] "\t[dict get $skipped $constraint]\t$constraint"
    }
}
puts [outputChannel] "$passes passed, $failures failed"
exit [expr {$failures > 0 || $passes == 0}]
