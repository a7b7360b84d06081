package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] release-[pid]]

# a release is published only from an empty pending list, so a single row refuses it
# figure: release
test release-pending-refused {a release of a copy whose pending list holds a row is refused with status 1, naming the list and the row} -constraints listedMiss -setup {
    file mkdir [file join $scratch signoff]
    foreach part {bin lib spec cells corners decks} {
        file copy [file join $root $part] [file join $scratch $part]
    }
    foreach path [glob [file join $root signoff *.toml]] {
        file copy $path [file join $scratch signoff]
    }
    file copy [file join $cases release-pending] [file join $scratch signoff pending]
} -body {
    set status 0
    if {[catch {exec tclsh [file join $scratch bin whet] release sf_025C_1v80 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [regexp -line {^whet: .*signoff/pending} $output] [string match *build:cell:sky130_fd_sc_hd__fa_2* $output]
} -cleanup {
    file delete -force $scratch
} -result {1 1 1}

cleanupTests
