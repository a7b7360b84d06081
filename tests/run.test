package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] run-[pid]]
file delete -force $scratch
file mkdir $scratch
set spinit [dict get [whet::kit::paths sky130_fd_sc_hd] spinit]

# a circuit with no models, so a session starts at once
set circuit "* run test\n.param lo_a=0\nr1 a 0 1k\nc1 a 0 1p\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.end\n"

# a block that runs one operating point and prints its lines
proc block {args} {
    set lines {op}
    foreach line $args {
        lappend lines "echo \"$line\""
    }
    return [join $lines \n]\n
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a job whose passes are the listed blocks, each with the names it must print; every
# pass that comes back is kept in ::seen, in the order the callbacks ran
proc job {test name passes {spiceinit ""}} {
    if {$spiceinit eq ""} {
        set spiceinit $::spinit
    }
    dict create name $name folder [file join $::scratch $test runs $name] circuit $::circuit \
        files {} spiceinit $spiceinit next [list scripted $passes] state [dict create name $name]
}

set seen {}
proc scripted {passes state last} {
    set name [dict get $state name]
    set index 0
    if {$last ne ""} {
        lappend ::seen [list $name [dict get $last pass] [dict get $last cached] [dict get $last values]]
        set index [dict get $last pass]
    }
    if {$index >= [llength $passes]} {
        return [list $state ""]
    }
    lassign [lindex $passes $index] text expected
    return [list $state [dict create block $text expected $expected]]
}

proc pool {test jobs {workers 2}} {
    set ::seen {}
    whet::run::sessions $jobs $workers [file join $::scratch $test cache]
}

# the cache's entries, without its ledgers
proc entries {cache} {
    lsearch -all -inline -not -exact [glob -nocomplain -tails -directory $cache *] ledger.d
}

proc brief {result} {
    set list [list [dict get $result status] [llength [dict get $result passes]] \
        [lmap pass [dict get $result passes] {dict get $pass cached}] [dict get $result loads]]
    if {[dict exists $result error]} {
        lappend list [dict get $result error]
    }
    return $list
}

set three [list \
    [list [block "a:1 = 1e-12"] {a:1}] \
    [list [block "a:2 = 2e-12" "b:2 = 3e-15"] {a:2 b:2}] \
    [list [block "a:3 = 4.5E-13"] {a:3}]]

test run-version {the simulator's version is read} -body {
    string match ngspice-* [whet::run::version]
} -result 1

# passes of one live session

test run-session-passes {three passes go through one live session and one model load} -body {
    set results [pool passes [list [job passes one $three]]]
    list [brief [dict get $results one]] [lmap entry $::seen {lrange $entry 1 end}]
} -result {{ok 3 {0 0 0} 1} {{1 0 {a:1 1e-12}} {2 0 {a:2 2e-12 b:2 3e-15}} {3 0 {a:3 4.5e-13}}}}

test run-session-folder {the folder holds the circuit, the kit's spinit, each block and one log read to its end} -body {
    set job [job folder one $three]
    pool folder [list $job]
    set folder [dict get $job folder]
    set log [slurp [file join $folder ngspice.log]]
    list [lsort [concat [glob -tails -directory $folder -types {f hidden} *] [glob -tails -directory $folder *]]] \
        [string equal [slurp [file join $folder deck.sp]] $circuit] \
        [string equal [slurp [file join $folder .spiceinit]] [slurp $spinit]] \
        [string equal [slurp [file join $folder pass2.txt]] [lindex $three 1 0]] \
        [regexp -all {Compatibility modes selected} $log] \
        [lindex [split [string trim $log] \n] end]
} -result [list {.spiceinit deck.sp ngspice.log pass1.txt pass2.txt pass3.txt} 1 1 1 1 "[whet::run::version] done"]

test run-session-log-loads {the log of a session of three passes shows one model load} -body {
    set job [job loads one $three]
    pool loads [list $job]
    whet::run::model_loads [file join [dict get $job folder] ngspice.log]
} -result 1

test run-model-loads-two {a log that shows a second start of ngspice counts two loads} -body {
    set path [file join $scratch twice.log]
    set channel [open $path w]
    puts $channel "[whet::run::start_line]\nCircuit: * whet arc deck\nquit\n[whet::run::start_line]\nCircuit: * whet arc deck"
    close $channel
    whet::run::model_loads $path
} -result 2

test run-model-loads-missing {a missing log is an error, not zero loads} -body {
    whet::run::model_loads [file join $scratch nothing.log]
} -returnCodes error -match glob -result {no session log */nothing.log}

test run-session-own-output {sessions printing different values under one name keep their own} -body {
    set jobs {}
    foreach index {1 2 3 4 5} {
        lappend jobs [job own s$index [list [list [block "x:1 = ${index}e-12"] {x:1}] \
            [list [block "y:1 = ${index}e-15"] {y:1}]]]
    }
    pool own $jobs 3
    lsort [lmap entry $::seen {lindex $entry 3}]
} -result {{x:1 1e-12} {x:1 2e-12} {x:1 3e-12} {x:1 4e-12} {x:1 5e-12} {y:1 1e-15} {y:1 2e-15} {y:1 3e-15} {y:1 4e-15} {y:1 5e-15}}

# a fast session runs all its passes while a slow one is still in its first, and the queued
# session starts as soon as a worker is free (design review, finding 11)
test run-session-no-barrier {no session waits for another between passes} -body {
    set slow [list [list "save a\ntran 100p 20u\ndestroy all\necho \"s:1 = 1\"\n" {s:1}]]
    set jobs [list [job barrier fast $three] [job barrier slow $slow] [job barrier queued $three]]
    set results [pool barrier $jobs 2]
    list [lmap entry $::seen {string cat [lindex $entry 0] [lindex $entry 1]}] \
        [lmap name {fast slow queued} {dict get $results $name status}]
} -result {{fast1 fast2 fast3 queued1 queued2 queued3 slow1} {ok ok ok}}

# ngspice echoes every line it reads, so a block written before reading fills both pipes
# (design review, finding 12)
test run-session-large-block {a block larger than 128 KB goes through} -body {
    set lines {}
    for {set index 0} {$index < 4000} {incr index} {
        lappend lines [format "let padding_%04d = %d * 1.5e-12 + 2.5e-12" $index $index]
    }
    set text "[join $lines \n]\n[block {z:1 = 7e-12}]"
    set results [pool large [list [job large big [list [list $text {z:1}]]]]]
    list [expr {[string length $text] > 128 * 1024}] [brief [dict get $results big]] [lindex $::seen 0 3]
} -result {1 {ok 1 0 1} {z:1 7e-12}}

# failures

test run-session-error-line {an Error: line fails the session in that pass with ngspice's own line} -body {
    set bad [list [lindex $three 0] [list "alterparam lo_A = 1\n[block {a:2 = 2e-12}]" {a:2}] [lindex $three 2]]
    set job [job error one $bad]
    set results [pool error [list $job]]
    set cache [file join $scratch error cache]
    set first [whet::cache::key [list $circuit [lindex $bad 0 0]] [list $spinit] [whet::run::version]]
    list [lrange [brief [dict get $results one]] 0 end-1] \
        [string match "one: pass 2: ngspice printed an error; ngspice's last lines:*Error: parameter 'lo_A' not found*" \
            [dict get $results one error]] \
        [llength [entries $cache]] [file exists [whet::cache::path $cache $first]]
} -result {{failed 1 0 1} 1 1 1}

test run-session-exit {a session that exits before its end marker fails with ngspice's last lines} -body {
    set results [pool exit [list [job exit one [list [list "op\necho \"last words\"\nquit\n" {a:1}]]]]]
    set error [dict get $results one error]
    list [lrange [brief [dict get $results one]] 0 end-1] \
        [string match "one: ngspice exited in pass 1 before its end marker; ngspice's last lines:*last words*" $error] \
        [file exists [file join $scratch exit cache]]
} -result {{failed 0 {} 1} 1 0}

test run-session-no-mode {a session whose log reports no compatibility mode fails with ngspice's line} -body {
    set results [pool mode [list [job mode one [lrange $three 0 0] [file join $cases run-spinit-no-mode]]]]
    dict get $results one error
} -match glob -result {one: ngspice did not report the compatibility mode of .spiceinit (it printed: Note: No compatibility mode selected!)*}

test run-session-failed-measure {a failed measure fails the session, names the measure and caches nothing} -body {
    set results [pool failed [list [job failed bad [list [list [block "a:1 = failed"] {a:1}]]] \
        [job failed good [lrange $three 0 0]]]]
    list [dict get $results bad status] [string match "bad: bad pass 1: measure a:1 failed*" [dict get $results bad error]] \
        [dict get $results good status] [llength [entries [file join $scratch failed cache]]]
} -result {failed 1 ok 1}

test run-session-missing-measure {a measure the block never prints fails the session} -body {
    set results [pool missing [list [job missing short [list [list [block "a:1 = 1e-12"] {a:1 b:1}]]]]]
    string match "short: short pass 1: 1 measures missing: b:1*" [dict get $results short error]
} -result 1

test run-session-callback-error {an error of the review after a pass fails the session with it} -body {
    set job [job review one $three]
    dict set job next [list apply {{state last} {
        if {$last eq ""} {
            return [list $state [dict create block [block "a:1 = 1e-12"] expected {a:1}]]
        }
        error "no centre run at slew 1e-11"
    }}]
    set results [pool review [list $job]]
    list [brief [dict get $results one]] [llength [entries [file join $scratch review cache]]]
} -result {{failed 1 0 1 {one: no centre run at slew 1e-11}} 1}

# a fault of Whet's own files stops the pool with its error, because it is no cell's miss

# the pool's error and its code
proc fault {test jobs} {
    set failed [catch {pool $test $jobs} message options]
    list $failed [dict get $options -errorcode] $message
}

test run-session-no-folder {a session whose folder can't be made stops the pool with the cause} -body {
    set blocker [file join $scratch blocker]
    file mkdir $scratch
    set channel [open $blocker w]
    close $channel
    set job [job nofolder one $three]
    dict set job folder [file join $blocker one]
    fault nofolder [list $job [job nofolder two $three]]
} -match glob -result {1 {WHET FAULT} {one: can't start ngspice: *}}

test run-session-no-log {a session whose log can't be opened stops the pool with the cause} -body {
    set job [job nolog one $three]
    file mkdir [file join [dict get $job folder] ngspice.log]
    fault nolog [list $job [job nolog two $three]]
} -match glob -result {1 {WHET FAULT} {one: can't start ngspice: couldn't open "*/nolog/runs/one/ngspice.log": illegal operation on a directory}}

test run-session-no-cache {a pass whose cache entry can't be stored stops the pool with the cause, and no pass is reviewed} -body {
    set cache [file join $scratch nocache cache]
    file mkdir [file dirname $cache]
    set channel [open $cache w]
    close $channel
    list [fault nocache [list [job nocache one $three] [job nocache two $three]]] $::seen
} -match glob -result {{1 {WHET FAULT} {*: pass 1 could not be cached: can't create directory "*/nocache/cache": file already exists}} {}}

test run-session-fault-stops {a fault in one session stops the one beside it, whose cached pass stays} -body {
    set slow [list [lindex $three 0] [list "tran 1n 20m\n[block {a:2 = 2e-12}]" {a:2}] [lindex $three 2]]
    pool stops [list [job stops two [lrange $slow 0 0]]]
    set job [job stops one $three]
    dict set job folder [file join $scratch stops blocked one]
    close [open [file join $scratch stops blocked] w]
    list [fault stops [list [job stops two $slow] $job]] [llength [entries [file join $scratch stops cache]]]
} -match glob -result {{1 {WHET FAULT} {one: can't start ngspice: *}} 1}

test run-pool-workers {a pool without a worker is refused rather than left waiting} -body {
    whet::run::sessions {} 0 [file join $scratch cache]
} -returnCodes error -result {the pool needs one worker or more, got '0'}

test run-pool-empty {no jobs give no results} -body {
    pool empty {}
} -result {}

# warnings

test run-warning-kind {numbers and instance or model names give way to placeholders} -body {
    lmap line {
        {Warning: Eta0 = -0.0328129 is negative.}
        {  Warning:   Eta0 = 1.5e-3 is negative.}
        {warning, can't find model 'sky130_fd_pr__nfet_01v8__model.40' from line}
        {Warning: rshg <= 0.0 for instance m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt, set to 1.0e-3}
        {*** warning(HiSIM_HV(xdut.x3)): Vds = +12 at .5 and 7}
        {Warning: Node a is not available for device m1,}
    } {whet::run::warning_kind $line}
} -result {{Warning: Eta0 = # is negative.} {Warning: Eta0 = # is negative.} {warning, can't find model '<name>' from line} {Warning: rshg <= # for instance <name>, set to #} {*** warning(<name>(<name>)): Vds = # at # and #} {Warning: Node a is not available for device m1,}}

# the block echoes texts that ngspice prints as warnings, and the echoed commands and a line
# that only mentions warnings must not be counted
test run-session-warnings {a session's warnings are counted by kind over its passes} -body {
    set passes [list \
        [list [block "Warning: Eta0 = -0.0328129 is negative." \
            "warning, can't find model 'sky130_fd_pr__nfet_01v8__model.40' from line" \
            "Warning: Eta0 = -0.0291 is negative." "Comments and warnings go to log-file: bsim4.out" \
            "a:1 = 1e-12"] {a:1}] \
        [list [block "warning, can't find model 'sky130_fd_pr__pfet_01v8__model.12' from line" \
            "Warning: Eta0 = -3.2e-2 is negative." "b:1 = 2e-12"] {b:1}]]
    set results [pool warnings [list [job warnings one $passes] [job warnings quiet $three]]]
    list [dict get $results one status] [lsort -stride 2 -index 0 [dict get $results one warnings]] \
        [dict get $results quiet warnings]
} -result {ok {{Warning: Eta0 = # is negative.} 3 {warning, can't find model '<name>' from line} 2} {}}

# the kit's spinit turns the model check off, so only the copy with the check left on
# prints BSIM4's Eta0 warning, once for each analysis
test run-session-warnings-cold {inv_1 at ff and -40 C prints one Eta0 warning per analysis with the model check on} -body {
    set paths [whet::kit::paths sky130_fd_sc_hd]
    set cold "* run test, inv_1 at ff and -40 C\n.lib [dict get $paths models] ff\n"
    append cold ".include [dict get $paths netlist]\n.temp -40\nvpwr vpwr 0 1.98\n"
    append cold "va a 0 pwl(0 0 100p 0 200p 1.98)\nxdut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1\ncload y 0 5f\n.end\n"
    set passes [list [list "tran 1p 400p\nop\necho \"t:1 = 1\"\n" {t:1}] [list "tran 1p 400p\necho \"t:2 = 2\"\n" {t:2}]]
    set jobs {}
    foreach {name spinit} [list kit $spinit check [file join $cases run-spinit-modcheck]] {
        set job [job cold $name $passes $spinit]
        dict set job circuit $cold
        lappend jobs $job
    }
    set results [pool cold $jobs]
    set log [slurp [file join $scratch cold runs check ngspice.log]]
    list [dict get $results kit status] [dict get $results kit warnings] \
        [dict get $results check status] [dict get $results check warnings] \
        [regexp -all -line {^Warning: Eta0 = -[0-9.]+ is negative\.$} $log]
} -result {ok {} ok {{Warning: Eta0 = # is negative.} 3} 3}

# cache and resume

test run-session-cached {a second run takes every pass from the cache and loads nothing} -body {
    set job [job cached one $three]
    pool cached [list $job]
    file delete -force [file join $scratch cached runs]
    set results [pool cached [list $job]]
    list [brief [dict get $results one]] [lmap entry $::seen {lrange $entry 1 end}] \
        [file exists [file join $scratch cached runs]]
} -result {{ok 3 {1 1 1} 0} {{1 1 {a:1 1e-12}} {2 1 {a:2 2e-12 b:2 3e-15}} {3 1 {a:3 4.5e-13}}} 0}

test run-session-spinit-key {another spinit gives other keys, so nothing is taken from the cache} -body {
    set copy [file join $scratch spinit-copy]
    file copy -force $spinit $copy
    pool spinit [list [job spinit one $three $copy]]
    set channel [open $copy a]
    puts $channel "* changed"
    close $channel
    brief [dict get [pool spinit [list [job spinit one $three $copy]]] one]
} -result {ok 3 {0 0 0} 1}

# the key of pass INDEX of the three
proc key_of {index} {
    whet::cache::key [list $::circuit {*}[lmap pass [lrange $::three 0 $index-1] {lindex $pass 0}]] [list $::spinit] [whet::run::version]
}

test run-session-gone {a pass whose entry was stored and is gone is announced once and simulated again} -body {
    set job [job gone one $three]
    pool gone [list $job]
    set cache [file join $scratch gone cache]
    file delete [whet::cache::path $cache [key_of 2]]
    set results [pool gone [list $job]]
    list [brief [dict get $results one]] [llength [entries $cache]]
} -output "session one pass 2: its cache entry was stored by an earlier run and is gone, so the pass is simulated again\n" \
    -result {{ok 3 {1 0 1} 1} 3}

test run-session-gone-never {a pass never cached is simulated without a word, and a ledger that lists other keys changes nothing} -body {
    pool never [list [job never one [lrange $three 0 0]]]
    brief [dict get [pool never [list [job never one $three]]] one]
} -output {} -result {ok 3 {1 0 0} 1}

test run-session-ledger-garbled {a garbled ledger stops the pool before any session starts, naming the ledger's line} -body {
    set job [job garbled one $three]
    pool garbled [list $job]
    set cache [file join $scratch garbled cache]
    set channel [open [whet::cache::ledger $cache] a]
    puts $channel "pass 4"
    close $channel
    list [fault garbled [list $job]] $::seen [llength [glob -nocomplain -directory [file join $scratch garbled runs one] pass*.txt]]
} -output {} -match glob -result {{1 {WHET FAULT} {cache ledger */garbled/cache/ledger.d/*: line 4 is not a key ("pass 4"); remove that ledger to start it afresh}} {} 3}

# ngspice killed in the middle of pass 2 by a stand-in, then run again with the real one
# (design review, finding 10)
test run-session-resume {a session killed in pass 2 keeps pass 1 cached, and the rerun loads once and runs the rest} -setup {
    set savedpath $env(PATH)
    set env(WHET_TEST_NGSPICE) [auto_execok ngspice]
    set env(PATH) [file join $cases run-ngspice-dies]:$env(PATH)
} -body {
    set job [job resume one $three]
    set killed [dict get [pool resume [list $job]] one]
    set env(PATH) $savedpath
    set cache [file join $scratch resume cache]
    set entries [llength [entries $cache]]
    set rerun [dict get [pool resume [list $job]] one]
    list [lrange [brief $killed] 0 end-1] \
        [string match "one: ngspice exited in pass 2 before its end marker*" [dict get $killed error]] \
        $entries [brief $rerun] [lmap entry $::seen {lrange $entry 1 2}]
} -cleanup {
    set env(PATH) $savedpath
    unset env(WHET_TEST_NGSPICE)
} -result {{failed 1 0 1} 1 1 {ok 3 {1 0 0} 1} {{1 1} {2 0} {3 0}}}

file delete -force $scratch
cleanupTests
