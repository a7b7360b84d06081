namespace eval ::whet::run {
    namespace export cores job_name sessions summary version
    namespace path ::whet
    variable version ""
    # ngspice lines quoted on failure
    variable tail 12
    variable state
    variable results [dict create]
    variable queue {}
    variable busy 0
    variable workers 1
    variable unfinished 0
    variable cachefolder ""
    # the first fault of Whet's own files or of starting ngspice, which stops the pool
    variable fault ""
}

proc run::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    error "can't count the cores (nproc failed); give -jobs"
}

proc run::version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v} text]} {
            # ngspice -v exits non-zero on some builds but still prints its version
            set text $::errorInfo
        }
        if {![regexp {(ngspice-\S+)} $text -> version]} {
            error "ngspice is missing or printed no version line"
        }
    }
    return $version
}

proc run::marker {pass} {
    return whet-end-$pass
}

# a job's NEXT takes its state and the last pass and returns its state and the next request
proc run::sessions {jobs count folder} {
    variable state
    variable results
    variable queue
    variable busy
    variable unfinished
    variable workers
    variable cachefolder
    variable fault
    if {![string is integer -strict $count] || $count < 1} {
        error "the pool needs one worker or more, got '$count'"
    }
    set workers $count
    set cachefolder $folder
    array unset state
    set results [dict create]
    set queue {}
    set busy 0
    set unfinished 0
    set fault ""
    run::version
    cache::begin $folder

    foreach job $jobs {
        set name [dict get $job name]
        if {[info exists state($name)]} {
            error "two sessions are named $name"
        }
        set initial [expr {[dict exists $job state] ? [dict get $job state] : {}}]
        set state($name) [dict create job $job entry $initial pass 0 blocks {} channel "" phase idle \
            passes {} loads 0 partial "" output "" recent {} compatibility "" finished 0 \
            warnings [dict create]]
        incr unfinished
    }
    foreach job $jobs {
        run::advance [dict get $job name] {}
    }
    run::schedule
    while {$unfinished > 0} {
        vwait [namespace current]::unfinished
    }
    if {$fault ne ""} {
        return -code error -errorcode {WHET FAULT} $fault
    }
    return $results
}

proc run::advance {name last} {
    variable state
    variable queue
    if {[dict get $state($name) finished]} {
        return
    }
    while 1 {
        set job [dict get $state($name) job]
        if {[catch {{*}[dict get $job next] [dict get $state($name) entry] $last} answer]} {
            run::fail $name $answer 0
            return
        }
        lassign $answer entry request
        dict set state($name) entry $entry
        if {$request eq ""} {
            run::finish $name
            return
        }
        set pass [expr {[dict get $state($name) pass] + 1}]
        set blocks [list {*}[dict get $state($name) blocks] [dict get $request block]]
        if {[catch {cache::key [list [dict get $job circuit] {*}$blocks] [run::files $job] [run::version]} key]} {
            run::fault $name "pass $pass: $key"
            return
        }
        dict set state($name) pass $pass
        dict set state($name) blocks $blocks
        dict set state($name) key $key
        dict set state($name) expected [dict get $request expected]

        lassign [run::cached $name] outcome values
        if {$outcome eq "fault"} {
            return
        }
        if {$outcome eq "miss"} {
            break
        }
        dict lappend state($name) passes [dict create pass $pass cached 1]
        set last [dict create pass $pass values $values cached 1]
    }

    # a session that is already live goes first, so its models serve it before another loads
    if {[dict get $state($name) channel] ne ""} {
        set queue [linsert $queue 0 $name]
    } else {
        lappend queue $name
    }
}

# the session's pass from the cache, as hit and its values, miss, or fault once reported
proc run::cached {name} {
    variable state
    variable cachefolder
    set pass [dict get $state($name) pass]
    set key [dict get $state($name) key]

    if {[catch {cache::load $cachefolder $key} text]} {
        puts "session $name pass $pass: cache entry refused ($text), so the pass is simulated again"
        catch {cache::drop $cachefolder $key}
        return miss
    }
    if {$text eq ""} {
        if {[catch {cache::stored $cachefolder $key} stored]} {
            run::fault $name "pass $pass: $stored"
            return fault
        }
        if {$stored} {
            puts "session $name pass $pass: its cache entry was stored by an earlier run and is gone, so the pass is simulated again"
        }
        return miss
    }
    if {[catch {measure::parse $text [dict get $state($name) expected] "$name pass $pass"} values]} {
        puts "session $name pass $pass: cache entry refused (it does not parse: $values), so the pass is simulated again"
        catch {cache::drop $cachefolder $key}
        return miss
    }
    return [list hit $values]
}

proc run::job_name {cell spec {kind ""}} {
    if {$kind eq ""} {
        return $cell@$spec
    }
    return $cell@$spec/$kind
}

proc run::files {job} {
    return [list {*}[dict get $job files] [dict get $job spiceinit]]
}

proc run::schedule {} {
    variable queue
    variable busy
    variable workers
    variable fault
    while {$fault eq "" && $busy < $workers && [llength $queue] > 0} {
        set queue [lassign $queue name]
        run::send $name
    }
}

proc run::send {name} {
    variable state
    variable busy
    if {[dict get $state($name) channel] eq ""} {
        if {[catch {run::launch $name} message]} {
            run::fault $name "can't start ngspice: $message"
            return
        }
    }
    set pass [dict get $state($name) pass]
    set block [lindex [dict get $state($name) blocks] end]
    set folder [dict get $state($name) job folder]
    if {[catch {run::write [file join $folder pass$pass.txt] $block} message]} {
        run::fault $name "pass $pass could not be written to its folder: $message"
        return
    }

    dict set state($name) phase block
    dict set state($name) output ""
    dict set state($name) start [clock milliseconds]
    incr busy
    # ngspice echoes every line it reads, so a large block is written in the background
    # while the reader drains the output; the marker is echoed once the block is through
    run::type $name "${block}echo [run::marker $pass]\n" "pass $pass could not be sent to ngspice"
}

proc run::type {name text failure} {
    variable state
    set channel [dict get $state($name) channel]
    if {[catch {
        puts -nonewline $channel $text
        flush $channel
    } message]} {
        run::fail $name "$failure: $message"
    }
}

# a second start in the same run appends to the log, so each model load shows there
proc run::launch {name} {
    variable state
    set job [dict get $state($name) job]
    set folder [dict get $job folder]
    file mkdir $folder
    run::write [file join $folder deck.sp] [dict get $job circuit]
    file copy -force [dict get $job spiceinit] [file join $folder .spiceinit]
    set log [open [file join $folder ngspice.log] [expr {[dict get $state($name) loads] == 0 ? "w" : "a"}]]
    puts $log [run::start_line]
    flush $log
    set command [list sh -c {cd "$1" && exec ngspice -p deck.sp 2>&1} sh $folder]
    if {[catch {open |$command r+} channel]} {
        close $log
        error $channel
    }
    fconfigure $channel -blocking 0 -buffering full -translation lf
    dict set state($name) channel $channel
    dict set state($name) log $log
    dict set state($name) partial ""
    dict set state($name) recent {}
    dict set state($name) compatibility ""
    dict incr state($name) loads
    fileevent $channel readable [list [namespace current]::readable $name]
}

proc run::start_line {} {
    return "* whet: ngspice -p deck.sp started, loading the models"
}

proc run::model_loads {path} {
    if {![file readable $path]} {
        error "no session log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [llength [lsearch -all -exact [split $text \n] [run::start_line]]]
}

proc run::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run::readable {name} {
    variable state
    if {[catch {run::drain $name} message]} {
        run::fail $name "reading ngspice's output failed: $message"
    }
}

proc run::drain {name} {
    variable state
    set channel [dict get $state($name) channel]
    set data [read $channel]
    puts -nonewline [dict get $state($name) log] $data
    set lines [split [dict get $state($name) partial]$data \n]
    dict set state($name) partial [lindex $lines end]
    foreach line [lrange $lines 0 end-1] {
        run::line $name $line
        if {[dict get $state($name) finished]} {
            return
        }
    }
    if {[eof $channel]} {
        run::ended $name
    }
}

proc run::line {name line} {
    variable state
    variable tail
    set recent [lrange [list {*}[dict get $state($name) recent] $line] end-[expr {$tail - 1}] end]
    dict set state($name) recent $recent
    if {[dict get $state($name) phase] eq "block"} {
        dict append state($name) output $line \n
    }
    if {[regexp -nocase {compatibility mode} $line] && [dict get $state($name) compatibility] eq ""} {
        dict set state($name) compatibility [string trim $line]
    }
    if {[regexp -nocase {^[\s*]*(?:numparam\s+)?warning\M} $line]} {
        set warnings [dict get $state($name) warnings]
        dict incr warnings [run::warning_kind $line]
        dict set state($name) warnings $warnings
    }
    if {[string first "Error:" $line] >= 0} {
        run::fail $name "pass [dict get $state($name) pass]: ngspice printed an error"
        return
    }
    if {$line eq [run::marker [dict get $state($name) pass]] && [dict get $state($name) phase] eq "block"} {
        run::done $name
    }
}

# end marker of a block
proc run::done {name} {
    variable state
    variable busy
    variable cachefolder
    incr busy -1
    dict set state($name) phase idle
    set pass [dict get $state($name) pass]
    set seconds [expr {([clock milliseconds] - [dict get $state($name) start]) / 1000.0}]
    set text [dict get $state($name) output]

    set compatibility [dict get $state($name) compatibility]
    if {![string match "*Compatibility modes selected*" $compatibility]} {
        if {$compatibility eq ""} {
            set compatibility "no line on compatibility modes"
        }
        run::fail $name "ngspice did not report the compatibility mode of .spiceinit (it printed: $compatibility)"
        return
    }
    if {[catch {measure::parse $text [dict get $state($name) expected] "$name pass $pass"} values]} {
        run::fail $name $values
        return
    }
    if {[catch {cache::store $cachefolder [dict get $state($name) key] [cache::measures $text]} message]} {
        run::fault $name "pass $pass could not be cached: $message"
        return
    }
    dict lappend state($name) passes [dict create pass $pass cached 0 seconds $seconds \
        transients [regexp -all {Initial Transient Solution} $text]]
    run::advance $name [dict create pass $pass values $values cached 0]
    run::schedule
}

# no pass is left: quit and read to the end before closing, since a close with output
# unread kills ngspice on its next write
proc run::finish {name} {
    variable state
    set channel [dict get $state($name) channel]
    if {$channel eq ""} {
        run::conclude $name ok ""
        return
    }
    dict set state($name) phase quitting
    run::type $name "quit\n" "ngspice did not take quit"
}

# numbers and instance or model names become placeholders, so a warning that ngspice repeats
# for every instance, bin and analysis counts once; a top-level name such as m1 is kept
proc run::warning_kind {line} {
    set text [regsub -all {\s+} [string trim $line] " "]
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*(?:[.:/#][A-Za-z0-9_]+)+|[A-Za-z0-9]*_[A-Za-z0-9_]*} $text <name>]
    return [regsub -all {(^|[^A-Za-z0-9_])[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?} $text {\1#}]
}

proc run::ended {name} {
    variable state
    set channel [dict get $state($name) channel]
    fileevent $channel readable {}
    set phase [dict get $state($name) phase]
    set pass [dict get $state($name) pass]
    if {$phase eq "block"} {
        run::fail $name "ngspice exited in pass $pass before its end marker"
        return
    }
    if {$phase ne "quitting"} {
        run::fail $name "ngspice exited between passes, with pass $pass waiting"
        return
    }
    fconfigure $channel -blocking 1
    set closed [catch {close $channel} message]
    dict set state($name) channel ""
    close [dict get $state($name) log]
    if {$closed} {
        run::conclude $name failed "$name: ngspice ended with an error after quit ($message)"
        return
    }
    run::conclude $name ok ""
}

# failed session
proc run::fail {name message {quote 1}} {
    variable state
    variable busy
    variable queue
    if {[dict get $state($name) finished]} {
        return
    }
    if {[dict get $state($name) phase] eq "block"} {
        incr busy -1
    }
    dict set state($name) phase failed
    set queue [lsearch -all -inline -not -exact $queue $name]
    set channel [dict get $state($name) channel]
    if {$channel ne ""} {
        fileevent $channel readable {}
        catch {exec kill {*}[pid $channel]}
        fconfigure $channel -blocking 1
        catch {close $channel}
        catch {close [dict get $state($name) log]}
        dict set state($name) channel ""
    }
    set recent [lmap line [dict get $state($name) recent] {
        if {[string trim $line] eq ""} continue
        string cat "    " $line
    }]
    set text "$name: $message"
    if {$quote && [llength $recent] > 0} {
        append text "; ngspice's last lines:\n" [join $recent \n]
    }
    run::conclude $name failed $text
    run::schedule
}

# a fault of Whet's own files (the cache, its ledger, a run folder) or of starting ngspice is no
# cell's miss, so it stops every session, keeps what is cached, and ends the pool with its error
proc run::fault {name message} {
    variable fault
    variable state
    if {$fault eq ""} {
        set fault "$name: $message"
    }
    run::fail $name $message 0
    foreach other [lsort [array names state]] {
        run::fail $other "stopped by the fault of $name" 0
    }
}

proc run::conclude {name status error} {
    variable state
    variable results
    variable unfinished
    dict set state($name) finished 1
    set passes [dict get $state($name) passes]
    set seconds 0.0
    set transients 0
    foreach pass $passes {
        if {![dict get $pass cached]} {
            set seconds [expr {$seconds + [dict get $pass seconds]}]
            incr transients [dict get $pass transients]
        }
    }
    set result [dict create status $status passes $passes loads [dict get $state($name) loads] \
        seconds $seconds transients $transients warnings [dict get $state($name) warnings] \
        state [dict get $state($name) entry]]
    if {$status ne "ok"} {
        dict set result error $error
    }
    dict set results $name $result
    incr unfinished -1
}

# session line and cost row
proc run::summary {name result added} {
    set passes [dict get $result passes]
    set cached 0
    foreach pass $passes {
        incr cached [dict get $pass cached]
    }
    set loads [dict get $result loads]
    set text [format "session %s: %d pass%s (%d from the cache), %.1f s, %d transients, %d model load%s" \
        $name [llength $passes] [expr {[llength $passes] == 1 ? "" : "es"}] $cached \
        [dict get $result seconds] [dict get $result transients] $loads [expr {$loads == 1 ? "" : "s"}]]
    set warnings [run::warnings [dict get $result warnings]]
    if {$warnings ne ""} {
        append text ", " $warnings
    }
    if {[dict get $result status] ne "ok"} {
        append text ", failed"
    }
    puts $text
    if {$cached == [llength $passes] && $loads == 0} {
        return {}
    }
    set count 0
    foreach number [dict values [dict get $result warnings]] {
        incr count $number
    }
    return [list $name [dict get $result seconds] [dict get $result transients] $loads $count $added]
}

# warnings, most frequent first
proc run::warnings {kinds} {
    set total 0
    set parts {}
    set ordered [lsort -stride 2 -index 1 -integer -decreasing [lsort -stride 2 -index 0 $kinds]]
    foreach {kind count} $ordered {
        incr total $count
        lappend parts "$count of '$kind'"
    }
    if {$total == 0} {
        return ""
    }
    return [format "%d warning%s: %s" $total [expr {$total == 1 ? "" : "s"}] [join $parts ", "]]
}
