package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] pending-[pid]]
file delete -force $scratch

test pending-read {the project's list reads, and no row of it is an accuracy check} -body {
    set rows [pending::read [file join $root signoff pending]]
    list [expr {[llength $rows] > 0}] [pending::accuracy $rows]
} -result {1 {}}

test pending-accuracy {a reference row is an accuracy check} -body {
    lmap row [pending::accuracy [pending::read [file join $cases pending-accuracy]]] {lindex $row 0}
} -result {hd_anchor:reference}

test pending-arcs {arcs rows and the project's own check rows are accuracy checks, liberty rows are not} -body {
    pending::accuracy {
        {hd_corners:arcs:sky130_fd_sc_hd__inv_1/sf_025C_1v80/delay/A-Y/fall {past 2 ps}}
        {check:ring {3% off}}
        {hd_anchor:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/present {left out, 6 ps past}}
        {build:effort:unseen {not built yet}}
    }
} -result {{hd_corners:arcs:sky130_fd_sc_hd__inv_1/sf_025C_1v80/delay/A-Y/fall {past 2 ps}} {check:ring {3% off}}}

test pending-concrete {the project's list names every miss, with no pattern row} -body {
    pending::patterns [pending::read [file join $root signoff pending]]
} -result {}

test pending-patterns {a row keyed by a pattern is found, a concrete one is not} -body {
    lmap row [pending::patterns {
        {miss:case:* {a test case that fails}}
        {hd_extracted:liberty:*/present {a cell left out}}
        {hd_anchor:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/present {left out, 6 ps past}}
    }] {lindex $row 0}
} -result {miss:case:* hd_extracted:liberty:*/present}

test pending-garbled {a row without a reason fails naming its line} -body {
    pending::read [file join $cases pending-garbled]
} -returnCodes error -match glob -result {*pending-garbled:2: a row needs a key and a reason*}

test pending-missing {a missing list fails} -body {
    pending::read [file join $cases no-such-pending]
} -returnCodes error -match glob -result {pending list * is missing}

test pending-command {whet pending fails when an accuracy check stands on the list} -body {
    set folder [file join $scratch accuracy]
    file mkdir [file join $folder signoff]
    foreach part {bin lib spec cells corners} {
        file copy [file join $root $part] [file join $folder $part]
    }
    file copy [file join $cases pending-accuracy] [file join $folder signoff pending]
    list [catch {exec tclsh [file join $folder bin whet] pending} message] \
        [string match "*accuracy check stands on the pending list: hd_anchor:reference*" $message]
} -result {1 1}

test pending-command-pattern {whet pending fails when a row names misses by pattern} -body {
    set folder [file join $scratch pattern]
    file mkdir [file join $folder signoff]
    foreach part {bin lib spec cells corners} {
        file copy [file join $root $part] [file join $folder $part]
    }
    file copy [file join $cases pending-pattern] [file join $folder signoff pending]
    list [catch {exec tclsh [file join $folder bin whet] pending} message] \
        [string match "*names misses by pattern rather than by name: miss:case:\\*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
