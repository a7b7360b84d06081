package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] cache-[pid]]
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

proc raw {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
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
set spinit [dict get [whet::kit::paths sky130_fd_sc_hd] spinit]

# key

test cache-key-deck {the key follows the deck text} -body {
    list [string equal [whet::cache::key [list "* one\n.end\n"] {} ngspice-45] [whet::cache::key [list "* one\n.end\n"] {} ngspice-45]] \
        [string equal [whet::cache::key [list "* one\n.end\n"] {} ngspice-45] [whet::cache::key [list "* two\n.end\n"] {} ngspice-45]]
} -result {1 0}

test cache-key-version {the key follows the simulator's version} -body {
    string equal [whet::cache::key [list "* one\n.end\n"] {} ngspice-45] [whet::cache::key [list "* one\n.end\n"] {} ngspice-44]
} -result 0

test cache-key-passes {pass 2 is keyed by the circuit and both blocks, in order} -body {
    set first [whet::cache::key [list $deck "op\n"] {} ngspice-45]
    set second [whet::cache::key [list $deck "op\n" "tran 1n 10n\n"] {} ngspice-45]
    set changed [whet::cache::key [list $deck "op\nop\n" "tran 1n 10n\n"] {} ngspice-45]
    set swapped [whet::cache::key [list $deck "tran 1n 10n\n" "op\n"] {} ngspice-45]
    set joined [whet::cache::key [list $deck "op\ntran 1n 10n\n"] {} ngspice-45]
    llength [lsort -unique [list $first $second $changed $swapped $joined]]
} -result 5

test cache-key-nested {a changed file deep in the selected section changes the key} -body {
    set tree [modeltree nested]
    set top [file join $tree top.lib.spice]
    set before [whet::cache::key [list $deck] [whet::kit::model_files $top fast] ngspice-45]
    set again [whet::cache::key [list $deck] [whet::kit::model_files $top fast] ngspice-45]

    set deep [file join $tree fast deep fast_deep.spice]
    write $deep [string map {mobility=1.05 mobility=1.055} [slurp $deep]]
    set after [whet::cache::key [list $deck] [whet::kit::model_files $top fast] ngspice-45]
    list [string equal $before $again] [string equal $before $after]
} -result {1 0}

test cache-key-other-section {a file only another section reads leaves the key alone} -body {
    set tree [modeltree other]
    set top [file join $tree top.lib.spice]
    set before [whet::cache::key [list $deck] [whet::kit::model_files $top fast] ngspice-45]

    set slow [file join $tree slow slow_deep.spice]
    write $slow [string map {mobility=0.95 mobility=0.925} [slurp $slow]]
    set after [whet::cache::key [list $deck] [whet::kit::model_files $top fast] ngspice-45]
    list [string equal $before $after] [expr {$slow in [whet::kit::model_files $top fast]}]
} -result {1 0}

test cache-key-vanished {a file that vanished is an error naming it} -body {
    set tree [modeltree vanished]
    set files [whet::kit::model_files [file join $tree top.lib.spice] fast]
    whet::cache::key [list $deck] $files ngspice-45
    file delete [file join $tree fast deep fast_deep.spice]
    whet::cache::key [list $deck] $files ngspice-45
} -returnCodes error -match glob -result {cache key: */vanished/fast/deep/fast_deep.spice is not readable}

# entries

set digest [string repeat 0123456789abcdef 4]

test cache-store-load {an entry reads back as written, under a digest line of its text} -body {
    set folder [file join $scratch entries]
    set texts [list "a:1 = 1e-12\nb:1 = 2e-12\n" "a:1 = 3.65199E-15" "-a:1 = 1\r\n" ""]
    set back {}
    foreach text $texts {
        whet::cache::store $folder $digest $text
        lappend back [string equal [whet::cache::load $folder $digest] $text] \
            [string equal [raw [whet::cache::path $folder $digest]] "sha256 [sha2::sha256 -hex -- $text]\n$text"]
    }
    list $back [lsort [glob -nocomplain -tails -directory $folder *]]
} -result [list {1 1 1 1 1 1 1 1} [list $digest ledger.d]]

test cache-store-replace {a second store replaces the entry and leaves no part file} -body {
    set folder [file join $scratch replace]
    whet::cache::store $folder $digest "a:1 = 1e-12\n"
    whet::cache::store $folder $digest "a:1 = 3e-12\n"
    list [whet::cache::load $folder $digest] [glob -nocomplain -tails -directory $folder .*.part] \
        [lsort [glob -nocomplain -tails -directory $folder *]]
} -result [list "a:1 = 3e-12\n" {} [list $digest ledger.d]]

test cache-load-absent {an absent entry loads as empty} -body {
    whet::cache::load [file join $scratch absent] $digest
} -result {}

test cache-drop {a dropped entry is gone} -body {
    set folder [file join $scratch drop]
    whet::cache::store $folder $digest "a:1 = 1e-12\n"
    whet::cache::drop $folder $digest
    list [file exists [whet::cache::path $folder $digest]] [whet::cache::load $folder $digest]
} -result {0 {}}

test cache-store-folder {an entry whose place is taken by a folder is refused, and the folder is left alone} -body {
    set folder [file join $scratch store-folder]
    file mkdir [whet::cache::path $folder $digest]
    list [catch {whet::cache::store $folder $digest "a:1 = 1e-12"} message] $message \
        [glob -nocomplain -tails -directory [whet::cache::path $folder $digest] *]
} -match glob -result {1 {*/store-folder/0123456789abcdef* is a folder} {}}

test cache-store-not-digest {a key that is not a SHA-256 digest is refused, so the ledger holds only digests} -body {
    set folder [file join $scratch store-not-digest]
    list [catch {whet::cache::store $folder abc "a:1 = 1e-12"} message] $message [file exists $folder]
} -result {1 {cache key "abc" is not a SHA-256 digest} 0}

# the ledger of stored keys

set other [string repeat fedcba9876543210 4]
set third [string repeat 00112233 8]

test cache-ledger-stored {the writer's own ledger lists every stored key once a store, and a key never stored is not in it} -body {
    set folder [file join $scratch ledger-stored]
    whet::cache::store $folder $digest "a:1 = 1e-12"
    whet::cache::store $folder $other "a:1 = 2e-12"
    whet::cache::drop $folder $digest
    list [whet::cache::stored $folder $digest] [whet::cache::stored $folder $other] [whet::cache::stored $folder $third] \
        [string equal [slurp [whet::cache::ledger $folder]] "$digest\n$other\n"] \
        [string equal [whet::cache::ledger $folder] [file join $folder ledger.d [info hostname].[pid]]]
} -result {1 1 0 1 1}

test cache-ledger-none {a folder without a ledger has stored nothing} -body {
    whet::cache::stored [file join $scratch ledger-none] $digest
} -result 0

test cache-ledger-read-on {a key stored after a look is found by the next look} -body {
    set folder [file join $scratch ledger-read-on]
    whet::cache::store $folder $digest "a:1 = 1e-12"
    set before [whet::cache::stored $folder $other]
    whet::cache::store $folder $other "a:1 = 2e-12"
    list $before [whet::cache::stored $folder $other] [whet::cache::stored $folder $digest]
} -result {0 1 1}

test cache-ledger-begin {a run's start reads every ledger whole, and its ledgers removed leave no key} -body {
    set folder [file join $scratch ledger-begin]
    whet::cache::store $folder $digest "a:1 = 1e-12"
    whet::cache::store $folder $other "a:1 = 2e-12"
    set before [whet::cache::stored $folder $digest]
    file delete -force [file join $folder ledger.d] [whet::cache::path $folder $digest] [whet::cache::path $folder $other]
    whet::cache::begin $folder
    whet::cache::store $folder $third "a:1 = 3e-12"
    list $before [whet::cache::stored $folder $digest] [whet::cache::stored $folder $third]
} -result {1 0 1}

test cache-ledger-union {the ledgers of two hosts and the single ledger of earlier versions are read as their union} -body {
    set folder [file join $scratch ledger-union]
    file mkdir [file join $folder ledger.d]
    write [file join $folder ledger.d east.101] "$digest\n"
    write [file join $folder ledger.d west.202] "$other\n"
    write [file join $folder ledger] "$third\n"
    whet::cache::begin $folder
    list [whet::cache::stored $folder $digest] [whet::cache::stored $folder $other] [whet::cache::stored $folder $third] \
        [whet::cache::stored $folder [string repeat 4 64]]
} -result {1 1 1 0}

test cache-ledger-own {a store appends to this writer's ledger alone, and another host's is left as it was} -body {
    set folder [file join $scratch ledger-own]
    file mkdir [file join $folder ledger.d]
    set foreign [file join $folder ledger.d east.101]
    write $foreign "$digest\n"
    whet::cache::store $folder $other "a:1 = 2e-12"
    list [slurp $foreign] [slurp [whet::cache::ledger $folder]]
} -result [list "$digest\n" "$other\n"]

test cache-ledger-seeded {a cache from before any ledger has its entries listed by the first store} -body {
    set folder [file join $scratch ledger-seeded]
    file mkdir $folder
    write [whet::cache::path $folder $other] "sha256 [sha2::sha256 -hex -- {}]\n"
    write [file join $folder notes.txt] "not an entry\n"
    whet::cache::store $folder $digest "a:1 = 1e-12"
    list [whet::cache::stored $folder $other] [whet::cache::stored $folder $digest] \
        [lsort [split [string trimright [slurp [whet::cache::ledger $folder]] \n] \n]]
} -result [list 1 1 [lsort [list $digest $other]]]

test cache-ledger-not-seeded {a cache with another writer's ledger lists only the key stored} -body {
    set folder [file join $scratch ledger-not-seeded]
    file mkdir [file join $folder ledger.d]
    write [whet::cache::path $folder $other] "sha256 [sha2::sha256 -hex -- {}]\n"
    write [file join $folder ledger.d east.101] "$other\n"
    whet::cache::store $folder $digest "a:1 = 1e-12"
    slurp [whet::cache::ledger $folder]
} -result "[string repeat 0123456789abcdef 4]\n"

test cache-ledger-garbled {a ledger line that is not a key is an error naming the ledger and the line} -body {
    set folder [file join $scratch ledger-garbled]
    whet::cache::store $folder $digest "a:1 = 1e-12"
    set channel [open [whet::cache::ledger $folder] a]
    puts $channel "[string range $other 0 31] [string range $other 32 end]"
    close $channel
    whet::cache::begin $folder
} -returnCodes error -match glob -result {cache ledger */ledger-garbled/ledger.d/*: line 2 is not a key ("fedcba9876543210fedcba9876543210 fedcba9876543210fedcba9876543210"); remove that ledger to start it afresh}

test cache-ledger-garbled-code {a garbled ledger is a fault of Whet's own files, by its error code} -body {
    set folder [file join $scratch ledger-garbled-code]
    file mkdir [file join $folder ledger.d]
    write [file join $folder ledger.d east.101] "not a key\n"
    catch {whet::cache::begin $folder} message options
    dict get $options -errorcode
} -result {WHET FAULT}

test cache-ledger-garbled-one-of-two {a garbled line in one of two hosts' ledgers fails, naming that ledger} -body {
    set folder [file join $scratch ledger-garbled-two]
    file mkdir [file join $folder ledger.d]
    write [file join $folder ledger.d east.101] "$digest\n"
    write [file join $folder ledger.d west.202] "$other\n[string range $third 1 end]\n"
    whet::cache::begin $folder
} -returnCodes error -match glob -result {cache ledger */ledger-garbled-two/ledger.d/west.202: line 2 is not a key ("*"); remove that ledger to start it afresh}

test cache-ledger-garbled-every-look {a ledger that failed its run's start fails every look after it} -body {
    set folder [file join $scratch ledger-garbled-every]
    file mkdir [file join $folder ledger.d]
    write [file join $folder ledger.d east.101] "$digest\nnot a key\n"
    list [catch {whet::cache::begin $folder}] [catch {whet::cache::stored $folder $digest}] [catch {whet::cache::stored $folder $digest}]
} -result {1 1 1}

test cache-ledger-cut {a last ledger line without its line end is an error} -body {
    set folder [file join $scratch ledger-cut]
    whet::cache::store $folder $digest "a:1 = 1e-12"
    write [whet::cache::ledger $folder] "$digest\n[string range $other 0 40]"
    whet::cache::begin $folder
} -returnCodes error -match glob -result {cache ledger */ledger-cut/ledger.d/*: line 2 has no line end, so it may be cut short; remove that ledger to start it afresh}

# damaged entries

test cache-load-cut {an entry cut inside its last number is refused} -body {
    set folder [file join $scratch load-cut]
    whet::cache::store $folder $digest "a:1 = 1e-12\nb:1 = 3.65199E-15"
    set path [whet::cache::path $folder $digest]
    write $path [string range [slurp $path] 0 end-1]
    list [string match "*b:1 = 3.65199E-1" [slurp $path]] [catch {whet::cache::load $folder $digest} message] $message
} -result {1 1 {digest mismatch}}

test cache-load-no-digest {an entry without its digest line is refused} -body {
    set folder [file join $scratch load-no-digest]
    whet::cache::store $folder $digest "a:1 = 1e-12\nb:1 = 3.65199E-15"
    set path [whet::cache::path $folder $digest]
    write $path [join [lrange [split [slurp $path] \n] 1 end] \n]
    list [catch {whet::cache::load $folder $digest} message] $message
} -result {1 {no digest line}}

test cache-load-garbled-digest {an entry whose digest line is cut short is refused} -body {
    set folder [file join $scratch load-garbled]
    whet::cache::store $folder $digest "a:1 = 1e-12"
    set path [whet::cache::path $folder $digest]
    write $path [string range [slurp $path] 0 39]
    list [catch {whet::cache::load $folder $digest} message] $message
} -result {1 {no digest line}}

test cache-load-folder {an entry that is a folder is refused as unreadable} -body {
    set folder [file join $scratch load-folder]
    file mkdir [whet::cache::path $folder $digest]
    list [catch {whet::cache::load $folder $digest} message] $message
} -match glob -result {1 {unreadable: *}}

test cache-measures {only the measure lines are kept} -body {
    whet::cache::measures "Circuit: * test\nm_delay1 = 1e-12 targ= 2e-12\na:1 = 1e-12\nNo. of Data Rows : 1\nb:1 = failed\n"
} -result "a:1 = 1e-12\nb:1 = failed"

# entries read by a session

# a session of one pass that prints its block's measures, with the values it hands back
# kept in ::values
proc job {name folder block expected} {
    dict create name $name folder [file join $folder run] circuit $::deck files {} spiceinit $::spinit \
        next [list apply {{block expected state last} {
            if {$last ne ""} {
                set ::values [dict get $last values]
                return [list $state ""]
            }
            list $state [dict create block $block expected $expected]
        }} $block $expected]
}

set cutblock "op\necho \"a:1 = 1e-12\"\necho \"b:1 = 3.65199E-15\"\n"

# runs a session once to fill the cache, damages its entry with SCRIPT (given the entry's
# path) and runs it again: the second run's status, cached flags and loads, its values and
# whether its entry then reads back as the first run wrote it
proc damaged {test script} {
    set folder [file join $::scratch $test]
    set cache [file join $folder cache]
    set job [job $test $folder $::cutblock {a:1 b:1}]
    whet::run::sessions [list $job] 1 $cache
    set key [whet::cache::key [list $::deck $::cutblock] [list $::spinit] [whet::run::version]]
    set whole [whet::cache::load $cache $key]

    apply [list {path} $script] [whet::cache::path $cache $key]
    set ::values {}
    set result [dict get [whet::run::sessions [list $job] 1 $cache] $test]
    list [dict get $result status] [lmap pass [dict get $result passes] {dict get $pass cached}] \
        [dict get $result loads] $::values [string equal [whet::cache::load $cache $key] $whole]
}

test cache-session-good {a good entry is taken from the cache without a word and loads no models} -body {
    damaged good {}
} -output {} -result {ok 1 0 {a:1 1e-12 b:1 3.65199e-15} 1}

test cache-session-cut {an entry cut inside its last number is refused, announced and simulated again} -body {
    damaged cut {
        set text [slurp $path]
        write $path [string range $text 0 end-1]
        if {![string match "*b:1 = 3.65199E-1" [slurp $path]]} {
            error "the entry does not end in the cut number"
        }
    }
} -output "session cut pass 1: cache entry refused (digest mismatch), so the pass is simulated again\n" \
    -result {ok 0 1 {a:1 1e-12 b:1 3.65199e-15} 1}

test cache-session-no-digest {an entry without its digest line is refused, announced and simulated again} -body {
    damaged nodigest {
        write $path [join [lrange [split [slurp $path] \n] 1 end] \n]
    }
} -output "session nodigest pass 1: cache entry refused (no digest line), so the pass is simulated again\n" \
    -result {ok 0 1 {a:1 1e-12 b:1 3.65199e-15} 1}

test cache-session-folder {an entry that is a folder is refused as unreadable, announced and simulated again} -body {
    damaged folder {
        file delete $path
        file mkdir $path
    }
} -match glob -output "session folder pass 1: cache entry refused (unreadable: *), so the pass is simulated again\n" \
    -result {ok 0 1 {a:1 1e-12 b:1 3.65199e-15} 1}

# an entry whose digest holds but which lacks a measure

test cache-truncated {an entry that lacks a measure is refused, announced, run again and written whole} -body {
    set folder [file join $scratch truncated]
    set job [dict create name truncated folder [file join $folder run] circuit $deck files {} spiceinit $spinit \
        next [list apply {{block state last} {
            if {$last ne ""} {
                return [list $state ""]
            }
            list $state [dict create block $block expected {a:1 b:1}]
        }} $block]]
    set first [dict get [whet::run::sessions [list $job] 1 [file join $folder cache]] truncated]
    set key [whet::cache::key [list $deck $block] [list $spinit] [whet::run::version]]
    set whole [whet::cache::load [file join $folder cache] $key]

    whet::cache::store [file join $folder cache] $key [lindex [split $whole \n] 0]
    set second [dict get [whet::run::sessions [list $job] 1 [file join $folder cache]] truncated]
    list [dict get $first status] [dict get $first passes] \
        [dict get $second status] [dict get $second passes] [dict get $second loads] \
        [string equal [whet::cache::load [file join $folder cache] $key] $whole] $whole
} -match glob -output "session truncated pass 1: cache entry refused (it does not parse: truncated pass 1: 1 measures missing: b:1), so the pass is simulated again\n" \
    -result [list ok {{pass 1 cached 0 seconds * transients 0}} ok {{pass 1 cached 0 seconds * transients 0}} 1 1 "a:1 = 1e-12\nb:1 = 2e-12"]

file delete -force $scratch
cleanupTests
