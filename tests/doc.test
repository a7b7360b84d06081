package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set method [slurp [file join $root doc method.rst]]

# the first cell of each row of every list-table
proc first_cells {text} {
    regexp -all -inline -line {^   \* - (\S.*)$} $text
}

# a revision is a word of seven to forty hex digits with at least one digit and one letter a-f,
# so that words such as 'decade', 'faded' and numbers such as 1234567 are not taken for one
proc revisions {text} {
    set found {}
    foreach word [regexp -all -inline {\m[0-9a-f]{7,40}\M} $text] {
        if {[regexp {[0-9]} $word] && [regexp {[a-f]} $word]} {
            lappend found $word
        }
    }
    return $found
}

# the reports/ paths that a text names
proc report_paths {text} {
    lsort -unique [regexp -all -inline {reports/[A-Za-z0-9_.-]*[A-Za-z0-9_]} $text]
}

# what a report's text lacks of its run: a revision, and a command or test
proc report_lacks {text} {
    set lacking {}
    if {[llength [revisions $text]] == 0} {
        lappend lacking revision
    }
    if {![regexp {`(\.ci/run|whet |signoff |tclsh |sh )|tests/[a-z_]+\.test} $text]} {
        lappend lacking command
    }
    return $lacking
}

# grammar table

test doc-grammar-kinds {every measure kind is a row of the grammar table in the method} -body {
    set rows {}
    foreach {all cell} [first_cells $method] {
        lappend rows $cell
    }
    set missing {}
    foreach kind [whet::measure::kinds] {
        if {$kind ni $rows} {
            lappend missing $kind
        }
    }
    list [llength [whet::measure::kinds]] $missing
} -result {20 {}}

test doc-grammar-forms {each kind's row gives a name that whet::measure::fields reads as that kind} -body {
    set wrong {}
    foreach kind [whet::measure::kinds] {
        if {![regexp -line "^   \\* - $kind\n     - (\\S+)$" $method -> form]} {
            lappend wrong $kind "no form"
            continue
        }
        # an example name from the form, with each field given a plausible value
        set example [string map {TAG 1v80 INPUT.OUTPUT.SENSE A.Y.negative_unate INPUT.OUTPUT A.Y STATE 0 LEVEL 1 OUTPUT Y :K :3 :N :11} $form]
        if {[catch {dict get [whet::measure::fields $example] kind} read] || $read ne $kind} {
            lappend wrong $kind $form
        }
    }
    set wrong
} -result {}

# no run logs in the method

test doc-revisions-found {the revision pattern finds a revision and leaves words and numbers alone} -body {
    revisions "CI of 8b6d774 and e1f2fa0; a decade faded, 1234567 cells, deadbeef, cafe, 0123abc"
} -result {8b6d774 e1f2fa0 0123abc}

test doc-method-no-revision {the method names no revision, since run logs live in reports/} -body {
    revisions $method
} -result {}

# reports name their runs

test doc-reports-runs {every report names a revision and the command or test that made its figures} -body {
    set lacking {}
    foreach path [lsort [glob -directory [file join $root reports] *.md]] {
        if {[file tail $path] eq "README.md"} {
            continue
        }
        foreach missing [report_lacks [slurp $path]] {
            lappend lacking [file tail $path] $missing
        }
    }
    set lacking
} -result {}

test doc-report-lacks {a report without a revision or a command is caught, and one with both passes} -body {
    list [report_lacks "# Cost\n\nThe run took 744 s on two cores.\n"] \
        [report_lacks "Made by `.ci/run` on a defaced clone.\n"] \
        [report_lacks "The run of tests/ring.test at revision 992191f.\n"]
} -result {{revision command} revision {}}

test doc-generators-name-report {every script under reports/ says at its top which report it generates} -body {
    set lacking {}
    foreach path [lsort [glob -directory [file join $root reports] *.tcl *.sh]] {
        set top [join [lrange [split [slurp $path] \n] 0 2] \n]
        set named [report_paths $top]
        set found 0
        foreach report $named {
            if {[file tail $report] ne [file tail $path] && [file exists [file join $root $report]]} {
                set found 1
            }
        }
        if {![regexp {Generates} $top] || !$found} {
            lappend lacking [file tail $path]
        }
    }
    set lacking
} -result {}

test doc-method-reports-exist {every reports/ path that the method names exists} -body {
    set paths [report_paths $method]
    set missing {}
    foreach path $paths {
        if {![file exists [file join $root $path]]} {
            lappend missing $path
        }
    }
    list [expr {[llength $paths] > 0}] $missing
} -result {1 {}}

test doc-report-paths-missing {a path that does not exist is reported} -body {
    set missing {}
    foreach path [report_paths "see reports/no-such-report.md and reports/README.md."] {
        if {![file exists [file join $root $path]]} {
            lappend missing $path
        }
    }
    set missing
} -result {reports/no-such-report.md}

cleanupTests
