package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join $root build work cache-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a fresh copy of the model tree per test
proc modeltree {name} {
    set tree [file join $::scratch $name]
    file copy [file join $::cases kit-modeltree] $tree
    return $tree
}

# a circuit with no models and one block that prints through echo
set deck "* cache test\nr1 a 0 1k\n.end\n"
set block "op\necho \"a:1 = 1e-12\"\necho \"b:1 = 2e-12\"\n"
set spinit [dict get [kit::paths sky130_fd_sc_hd] spinit]

# key

test cache-key-deck {the key follows the deck text} -body {
    list [string equal [cache::key [list "* one\n.end\n"] {} ngspice-45] [cache::key [list "* one\n.end\n"] {} ngspice-45]] \
        [string equal [cache::key [list "* one\n.end\n"] {} ngspice-45] [cache::key [list "* two\n.end\n"] {} ngspice-45]]
} -result {1 0}

test cache-key-version {the key follows the simulator's version} -body {
    string equal [cache::key [list "* one\n.end\n"] {} ngspice-45] [cache::key [list "* one\n.end\n"] {} ngspice-44]
} -result 0

test cache-key-passes {pass 2 is keyed by the circuit and both blocks, in order} -body {
    set first [cache::key [list $deck "op\n"] {} ngspice-45]
    set second [cache::key [list $deck "op\n" "tran 1n 10n\n"] {} ngspice-45]
    set changed [cache::key [list $deck "op\nop\n" "tran 1n 10n\n"] {} ngspice-45]
    set swapped [cache::key [list $deck "tran 1n 10n\n" "op\n"] {} ngspice-45]
    set joined [cache::key [list $deck "op\ntran 1n 10n\n"] {} ngspice-45]
    llength [lsort -unique [list $first $second $changed $swapped $joined]]
} -result 5

test cache-key-nested {a changed file deep in the selected section changes the key} -body {
    set tree [modeltree nested]
    set top [file join $tree top.lib.spice]
    set before [cache::key [list $deck] [kit::model_files $top fast] ngspice-45]
    set again [cache::key [list $deck] [kit::model_files $top fast] ngspice-45]

    set deep [file join $tree fast deep fast_deep.spice]
    write $deep [string map {mobility=1.05 mobility=1.055} [slurp $deep]]
    set after [cache::key [list $deck] [kit::model_files $top fast] ngspice-45]
    list [string equal $before $again] [string equal $before $after]
} -result {1 0}

test cache-key-other-section {a file only another section reads leaves the key alone} -body {
    set tree [modeltree other]
    set top [file join $tree top.lib.spice]
    set before [cache::key [list $deck] [kit::model_files $top fast] ngspice-45]

    set slow [file join $tree slow slow_deep.spice]
    write $slow [string map {mobility=0.95 mobility=0.925} [slurp $slow]]
    set after [cache::key [list $deck] [kit::model_files $top fast] ngspice-45]
    list [string equal $before $after] [expr {$slow in [kit::model_files $top fast]}]
} -result {1 0}

test cache-key-vanished {a file that vanished is an error naming it} -body {
    set tree [modeltree vanished]
    set files [kit::model_files [file join $tree top.lib.spice] fast]
    cache::key [list $deck] $files ngspice-45
    file delete [file join $tree fast deep fast_deep.spice]
    cache::key [list $deck] $files ngspice-45
} -returnCodes error -match glob -result {cache key: */vanished/fast/deep/fast_deep.spice is not readable}

# entries

test cache-store-load {an entry reads back as written} -body {
    set folder [file join $scratch entries]
    cache::store $folder abc "a:1 = 1e-12\nb:1 = 2e-12\n"
    list [cache::load $folder abc] [glob -nocomplain -tails -directory $folder *]
} -result [list "a:1 = 1e-12\nb:1 = 2e-12\n" abc]

test cache-store-replace {a second store replaces the entry and leaves no temporary file} -body {
    set folder [file join $scratch replace]
    cache::store $folder abc "a:1 = 1e-12\n"
    cache::store $folder abc "a:1 = 3e-12\n"
    list [cache::load $folder abc] [glob -nocomplain -tails -directory $folder *.tmp] \
        [glob -nocomplain -tails -directory $folder *]
} -result [list "a:1 = 3e-12\n" {} abc]

test cache-load-absent {an absent entry loads as empty} -body {
    cache::load [file join $scratch absent] abc
} -result {}

test cache-drop {a dropped entry is gone} -body {
    set folder [file join $scratch drop]
    cache::store $folder abc "a:1 = 1e-12\n"
    cache::drop $folder abc
    list [file exists [cache::path $folder abc]] [cache::load $folder abc]
} -result {0 {}}

test cache-measures {only the measure lines are kept} -body {
    cache::measures "Circuit: * test\nm_delay1 = 1e-12 targ= 2e-12\na:1 = 1e-12\nNo. of Data Rows : 1\nb:1 = failed\n"
} -result "a:1 = 1e-12\nb:1 = failed"

# a truncated entry

test cache-truncated {a truncated entry is run again and written whole} -body {
    set folder [file join $scratch truncated]
    set job [dict create name truncated folder [file join $folder run] circuit $deck files {} spiceinit $spinit \
        next [list apply {{block name last} {
            if {$last ne ""} {
                return ""
            }
            dict create block $block expected {a:1 b:1}
        }} $block]]
    set first [dict get [run::sessions [list $job] 1 [file join $folder cache]] truncated]
    set key [cache::key [list $deck $block] [list $spinit] [run::version]]
    set whole [cache::load [file join $folder cache] $key]

    cache::store [file join $folder cache] $key [lindex [split $whole \n] 0]
    set second [dict get [run::sessions [list $job] 1 [file join $folder cache]] truncated]
    list [dict get $first status] [dict get $first passes] \
        [dict get $second status] [dict get $second passes] [dict get $second loads] \
        [string equal [cache::load [file join $folder cache] $key] $whole] $whole
} -match glob -result [list ok {{pass 1 cached 0 seconds * transients 0}} ok {{pass 1 cached 0 seconds * transients 0}} 1 1 "a:1 = 1e-12\nb:1 = 2e-12"]

file delete -force $scratch
cleanupTests
