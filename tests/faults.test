package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# every planted fault that a sign-off configuration names, by name and patch
proc faults {} {
    set faults {}
    foreach path [lsort [glob -directory [file join $::root signoff] *.toml]] {
        set name ""
        foreach line [split [slurp $path] \n] {
            regexp {^name = "([^"]+)"} $line -> name
            if {[regexp {^patch = "([^"]+)"} $line -> patch]} {
                lappend faults $name $patch
            }
        }
    }
    return $faults
}

test faults-named {the anchor's configuration names its four faults} -body {
    dict keys [faults]
} -result {effort_fit_swapped delay_from_10pct unity_gain_half mux2i_select_capacitance}

test faults-apply {every fault's patch says it is a deliberate test bug and applies to the tree as it is} -body {
    set failing {}
    foreach {name patch} [faults] {
        set path [file join $root $patch]
        if {![file exists $path]} {
            lappend failing "$name: no $patch"
            continue
        }
        if {[lindex [split [slurp $path] \n] 0] ne "deliberate test bug: $name"} {
            lappend failing "$name: the first line does not say it is a deliberate test bug"
        }
        if {[catch {exec git -C $root apply --check $path} message]} {
            lappend failing "$name: $message"
        }
    }
    set failing
} -result {}

test faults-test-patches {every patch in tests/faults that no configuration names says it is a deliberate test bug and applies to the tree} -body {
    set named [lmap {name patch} [faults] {file tail $patch}]
    set failing {}
    set others {}
    foreach path [lsort [glob -directory [file join $root tests faults] *.patch]] {
        if {[file tail $path] in $named} {
            continue
        }
        set name [file rootname [file tail $path]]
        lappend others $name
        if {[lindex [split [slurp $path] \n] 0] ne "deliberate test bug: $name"} {
            lappend failing "$name: the first line does not say it is a deliberate test bug"
        }
        if {[catch {exec git -C $root apply --check $path} message]} {
            lappend failing "$name: $message"
        }
    }
    list $others $failing
} -result {signal_between_outputs {}}

test faults-stale {a patch whose context the tree no longer holds is refused by the same check} -setup {
    set stale [file join [temporaryDirectory] stale.patch]
    set channel [open $stale w]
    puts -nonewline $channel [string map {"variable unity 1" "variable unity 7"} [slurp [file join $root tests faults unity_gain_half.patch]]]
    close $channel
} -body {
    catch {exec git -C $root apply --check $stale}
} -cleanup {
    file delete $stale
} -result 1

cleanupTests
