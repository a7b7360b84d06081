package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set script [file join $root reports structure-counts.tcl]
set tree [file join $root tests cases structure-tree]
set scratch [file join [temporaryDirectory] structure-[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

# exit status, standard output and standard error of the script on TREE
proc counts {args} {
    set out [file join $::scratch out]
    set err [file join $::scratch err]
    set status 0
    if {[catch {exec [interpreter] $::script {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    set channel [open $out r]
    set printed [read $channel]
    close $channel
    set channel [open $err r]
    set failed [string trim [read $channel]]
    close $channel
    list $status $printed $failed
}

# a copy of the tree to spoil
proc copy {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file copy $::tree $copy
    return $copy
}

# the three counts of the stand-in tree

test structure-long {a procedure of 61 lines counts and one of exactly 60 does not} -body {
    dict get [count $tree] long
} -result {{61 beta::sixtyone lib/whet/beta.tcl:12}}

test structure-reads {keys written only in another namespace count, a key written in the reader's own, a variable key, a key written nowhere and a comment do not} -body {
    lsort -index 4 [dict get [count $tree] crossing]
} -result {{:: ::main size {alpha beta} bin/whet:7} {alpha alpha::foreign height beta lib/whet/alpha.tcl:18} {alpha alpha::foreign width beta lib/whet/alpha.tcl:19} {gamma gamma::call weight alpha lib/whet/gamma.tcl:6}}

test structure-read-pairs {a read of a key that two namespaces write counts in both pairs} -body {
    set pairs [dict get [count $tree] pairs]
    lmap pair [lsort [dict keys $pairs]] {list $pair [dict get $pairs $pair]}
} -result {{{:: alpha} 1} {{:: beta} 1} {{alpha beta} 2} {{gamma alpha} 1}}

test structure-both {namespaces that call each other, one by a callback string, count once, and a one-way call does not} -body {
    lmap item [dict get [count $tree] both] {lrange $item 0 1}
} -result {{alpha beta}}

test structure-namespaces {the three layouts of a namespace give the same name} -body {
    list [dict get [count $tree] namespaces] \
        [lmap name {::whet::table whet::table ::table table whet ::whet} {normal $name}]
} -result {{alpha beta gamma whet} {table table table table whet whet}}

test structure-words {a dict in brackets is one word, and a create's keys stop at an expansion} -body {
    set sites {}
    foreach {kind key offset} [dict_sites "set models \[dict get \[dict get \$run kit\] models\]\nset x \[dict create a 1 {*}\$more b 2\]"] {
        lappend sites $kind $key
    }
    set sites
} -result {read models read kit write a}

test structure-printed {the script prints the three counts of the tree and exits 0} -body {
    lassign [counts $tree] status printed failed
    list $status [regexp -all -inline -line {^[a-z0-9 -]+: [0-9]+$} $printed] $failed
} -result {0 {{procedures over 60 lines: 1} {cross-namespace dict reads: 4} {bidirectional namespace pairs: 1}} {}}

# refusals

test structure-no-tree {a missing tree fails} -body {
    counts [file join $scratch no-such-tree]
} -match glob -result {1 {} {structure counts: no tree at */no-such-tree}}

test structure-unreadable {a file that can't be read fails, naming it} -body {
    set copy [copy unreadable]
    # a link whose target is then removed
    set target [file join $copy gone.tcl]
    close [open $target w]
    file link -symbolic [file join $copy lib whet broken.tcl] $target
    file delete $target
    counts $copy
} -match glob -result {1 {} {structure counts: cannot read */lib/whet/broken.tcl: couldn't open *}}

test structure-folder-named-file {a folder where a file should be fails} -body {
    set copy [copy folder]
    file mkdir [file join $copy lib whet folder.tcl]
    counts $copy
} -match glob -result {1 {} {structure counts: cannot read */lib/whet/folder.tcl: *}}

test structure-garbled {a command left open at the end of a file fails, naming file and line} -body {
    set copy [copy garbled]
    set channel [open [file join $copy lib whet gamma.tcl] a]
    puts $channel "proc gamma::open \{\} \{\n    return 1"
    close $channel
    counts $copy
} -result {1 {} {structure counts: lib/whet/gamma.tcl:10: command not complete at the end of the file}}

test structure-no-command {a tree without bin/whet fails} -body {
    set copy [copy command]
    file delete [file join $copy bin whet]
    counts $copy
} -match glob -result {1 {} {structure counts: no file */bin/whet}}

test structure-no-library {a tree without a .tcl file in lib/whet fails} -body {
    set copy [copy library]
    foreach path [glob -directory [file join $copy lib whet] *.tcl] {
        file delete $path
    }
    counts $copy
} -match glob -result {1 {} {structure counts: no .tcl file in */lib/whet}}

test structure-usage {no tree given is a usage error} -body {
    counts
} -result {2 {} {usage: tclsh reports/structure-counts.tcl TREE}}

file delete -force $scratch
cleanupTests
