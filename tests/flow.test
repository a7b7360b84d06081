package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] flow-[pid]]
file delete -force $scratch
file mkdir $scratch

proc git {repository args} {
    exec -ignorestderr git -C $repository -c user.name=Whet -c user.email=maintainers@users.noreply.whet.example {*}$args
}

# a scratch repository with one corner spec and the cell table committed
proc repository {name} {
    set repository [file join $::scratch $name]
    file mkdir [file join $repository corners] [file join $repository cells]
    file copy [file join $::root corners sf_025C_1v80.corner] [file join $repository corners]
    file copy [file join $::root cells sky130_fd_sc_hd.cells] [file join $repository cells]
    git $repository init -q
    git $repository add corners cells
    git $repository commit -q -m start
    return $repository
}

# the revision of REPOSITORY, read as if Whet were installed there
proc revision {repository} {
    return [flow::git_revision $repository]
}

test flow-revision-clean {a clean checkout is its short revision alone} -body {
    set repository [repository clean]
    expr {[revision $repository] eq [git $repository rev-parse --short HEAD]}
} -result 1

test flow-revision-untracked {an untracked corner spec is counted} -body {
    set repository [repository untracked]
    file copy [file join $cases whet-extrapolation.corner] [file join $repository corners tt_150C.corner]
    string map [list [git $repository rev-parse --short HEAD] HEAD] [revision $repository]
} -result {HEAD with 1 untracked file under corners/ and cells/}

test flow-revision-untracked-both {untracked files in both folders, one in a subfolder, are counted} -body {
    set repository [repository both]
    file copy [file join $cases whet-extrapolation.corner] [file join $repository corners tt_150C.corner]
    file mkdir [file join $repository cells extra]
    file copy [file join $cases cell-duplicate.cells] [file join $repository cells extra]
    string map [list [git $repository rev-parse --short HEAD] HEAD] [revision $repository]
} -result {HEAD with 2 untracked files under corners/ and cells/}

test flow-revision-untracked-elsewhere {an untracked file outside corners/ and cells/ is not counted} -body {
    set repository [repository elsewhere]
    close [open [file join $repository notes.txt] w]
    string map [list [git $repository rev-parse --short HEAD] HEAD] [revision $repository]
} -result {HEAD}

test flow-revision-changed-untracked {a changed file and an untracked spec are both named} -body {
    set repository [repository changed]
    set channel [open [file join $repository corners sf_025C_1v80.corner] a]
    puts $channel "# changed"
    close $channel
    file copy [file join $cases whet-extrapolation.corner] [file join $repository corners tt_150C.corner]
    string map [list [git $repository rev-parse --short HEAD] HEAD] [revision $repository]
} -result {HEAD with uncommitted changes and 1 untracked file under corners/ and cells/}

test flow-revision-changed {a changed file alone keeps its wording} -body {
    set repository [repository changedonly]
    set channel [open [file join $repository cells sky130_fd_sc_hd.cells] a]
    puts $channel "# changed"
    close $channel
    string map [list [git $repository rev-parse --short HEAD] HEAD] [revision $repository]
} -result {HEAD with uncommitted changes}

# a run of two cells in which one session fails: the pool is replaced by one that answers
# every measure with a constant and each level with its rail, except for the failing cell,
# so no ngspice runs; an error in a session's callback fails that session, as in the real pool
proc constant {name} {
    set fields [measure::fields $name]
    switch -- [dict get $fields kind] {
        level {
            set vector [lindex [dict get $::asked vectors] [dict get $fields vector]]
            return [expr {[dict get $vector outputs [dict get $fields output]] * 1.8}]
        }
        cmax {return 1e-13}
        slope {return 1e4}
        intercept {return 1e-12}
        charge_rise {return -3.7e-15}
        charge_fall {return 3.7e-15}
        default {
            if {!$::stepped} {
                return 5e-11
            }
            # a step in slew that no split resolves
            set asked $::asked
            set arcname [measure::arc $fields]
            set slew [lindex [dict get $asked runs [dict get $fields tag] $arcname [dict get $fields state]] [dict get $fields point] 0]
            return [expr {$slew > 3.3e-10 ? 5.8e-11 : 5e-11}]
        }
    }
}
set stepped 0
set failing *inv_2@*

proc constant_sessions {jobs workers cachefolder} {
    set results [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        if {[string match $::failing $name]} {
            dict set results $name [dict create status failed passes {} loads 1 seconds 0 transients 0 \
                warnings {} state {} error "$name: ngspice exited in pass 1 before its end marker"]
            continue
        }
        set last {}
        set pass 0
        set state [dict get $job state]
        set result [dict create status ok passes {} loads 1 seconds 0 transients 0 warnings {}]
        while 1 {
            if {[catch {{*}[dict get $job next] $state $last} answer]} {
                dict set result status failed
                dict set result error "$name: $answer"
                break
            }
            lassign $answer state request
            if {$request eq ""} {
                break
            }
            if {[dict exists $state asked]} {
                set ::asked [dict get $state asked]
            }
            incr pass
            set values [dict create]
            foreach measure [dict get $request expected] {
                dict set values $measure [constant $measure]
            }
            dict lappend result passes [dict create pass $pass cached 0 seconds 0 transients 0]
            set last [dict create pass $pass values $values cached 0]
        }
        dict set result state $state
        dict set results $name $result
    }
    return $results
}

# a run of PROJECT, a copy of the cells, decks and spec folders, as whet's command makes it
set bounds [spec::load [file join $root spec whet.spec]]
proc run {project corners cells mode} {
    dict create corners $corners cells $cells workers 1 mode $mode command test root $project \
        build [file join $project build] bounds $::bounds
}

proc project {name folders} {
    set project [file join $::scratch $name]
    file mkdir $project
    foreach folder $folders {
        file copy [file join $::root $folder] [file join $project $folder]
    }
    return $project
}

test flow-jobs-order {the cell with the most arc and side-state pairs starts first, the rest in the order given} -body {
    set corner [dict create name tt_025C_1v80 spec tt_025C_1v80 process tt temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set run [flow::checked [run [project order {cells decks}] [list $corner] {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 \
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__nand3_1} anchor]]
    set run [dict merge $run [flow::setup $run]]
    lmap job [dict get [flow::jobs $run] jobs] {string map {sky130_fd_sc_hd__ "" @tt_025C_1v80 ""} [dict get $job name]}
} -result {a221oi_1 nand3_1 nor2_4 inv_2 inv_1}

test flow-characterise-step {a cell still past the bound after three rounds leaves the library, and its pending row is named} -setup {
    set project [project step {cells decks}]
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
    set stepped 1
} -body {
    set corner [dict create name tt_025C_1v80 spec tt_025C_1v80 process tt temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set result [flow::characterise [run $project [list $corner] {sky130_fd_sc_hd__inv_1} anchor]]
    lassign [dict get $result misses] cell where reason
    list [dict get $result written] $cell $where [dict get $result tables tt_025C_1v80 sky130_fd_sc_hd__inv_1 refinements] \
        [flow::pending_row [dict get $result configuration] $cell $where $reason]
} -cleanup {
    set stepped 0
    rename run::sessions constant_sessions
    rename saved_sessions run::sessions
} -match glob -result {{} sky130_fd_sc_hd__inv_1 tt_025C_1v80 3 {hd_anchor:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present * intervals past 5% or 2 ps after 3 passes, worst A.Y.negative_unate *}}

test flow-characterise-rest {a cell whose session fails is a miss, and the rest is written} -setup {
    set project [project rest {cells decks}]
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
} -body {
    set corner [dict create name sf_025C_1v80 spec sf_025C_1v80 process sf temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set result [flow::characterise [run $project [list $corner] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2} release]]
    set written [dict get $result written]
    set channel [open [lindex $written 0]]
    set text [read $channel]
    close $channel
    list [llength $written] [regexp -all {cell \("sky130_fd_sc_hd__inv_[0-9]"\)} $text] \
        [string match {*cell ("sky130_fd_sc_hd__inv_1")*} $text] [lrange [dict get $result misses] 0 1] \
        [string match "*ngspice exited in pass 1*" [lindex [dict get $result misses] 2]]
} -cleanup {
    rename run::sessions constant_sessions
    rename saved_sessions run::sessions
} -result {1 1 1 {sky130_fd_sc_hd__inv_2 sf_025C_1v80} 1}

test flow-characterise-effort-fails {sessions that fail in their effort passes keep their cells in the library, and the corner loses its old effort file and is a miss} -setup {
    set project [project effort {cells decks spec}]
    set old [file join $project build effort plain sf_025C_1v80.json]
    file mkdir [file dirname $old]
    close [open $old w]
    set ::failing none
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
} -body {
    set corner [dict create name sf_025C_1v80 spec sf_025C_1v80 process sf temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set cells [lmap size {1 2 4 6 8} {string cat sky130_fd_sc_hd__inv_ $size}]
    set result [flow::characterise [run $project [list $corner] $cells release]]
    set channel [open [lindex [dict get $result written] 0]]
    set text [read $channel]
    close $channel
    list [llength [dict get $result written]] [regexp -all {cell \("sky130_fd_sc_hd__inv_[0-9]"\)} $text] \
        [file exists $old] [dict get $result misses]
} -cleanup {
    rename run::sessions constant_sessions
    rename saved_sessions run::sessions
    set ::failing *inv_2@*
} -result {1 5 0 {- sf_025C_1v80 {the effort stage failed: corner sf_025C_1v80: tau can't be fitted, because sky130_fd_sc_hd__inv_1 its effort runs failed: sky130_fd_sc_hd__inv_1@sf_025C_1v80: transfer curve never reaches a slope of -1, and the old effort file is removed}}}

# every variable of the package's namespaces but the pool's and the cache's, by name
proc namespace_state {} {
    set state [dict create]
    foreach namespace {spec corner kit cell deck control measure table transfer liberty effort ring effort_file check flow pending whet} {
        foreach name [lsort [info vars ::${namespace}::*]] {
            if {[array exists $name]} {
                dict set state $name [array get $name]
            } elseif {[info exists $name]} {
                dict set state $name [set $name]
            }
        }
    }
    return $state
}

set inverters [lmap size {1 2 4 6 8} {string cat sky130_fd_sc_hd__inv_ $size}]
set sfcorner [dict create name sf_025C_1v80 spec sf_025C_1v80 process sf temperature 25 supply 1.8 \
    view plain extrapolation 0]

test flow-no-shared-state {a run through every stage leaves no state behind in any namespace but the pool's} -setup {
    set project [project state {cells decks}]
    set ::failing none
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
} -body {
    set before [namespace_state]
    flow::characterise [run $project [list $sfcorner] $inverters release]
    set after [namespace_state]
    set changed {}
    dict for {name value} $after {
        if {![dict exists $before $name] || [dict get $before $name] ne $value} {
            lappend changed $name
        }
    }
    set changed
} -cleanup {
    rename run::sessions constant_sessions
    rename saved_sessions run::sessions
    set ::failing *inv_2@*
} -match glob -output * -result {}

test flow-no-shared-reads {no file of the package reads or writes another namespace's variables} -body {
    set found {}
    foreach path [lsort [glob [file join $root lib whet *.tcl]]] {
        set own [file rootname [file tail $path]]
        set channel [open $path]
        set number 0
        while {[gets $channel line] >= 0} {
            incr number
            foreach {all name} [regexp -all -inline {(?:\$|\mset |\mvariable |\mupvar #0 )(?:::)?([a-z_]+)::[a-z_]+} $line] {
                if {$name ni [list $own env]} {
                    lappend found [file tail $path]:$number
                }
            }
            if {[regexp {upvar #0|namespace upvar} $line]} {
                lappend found [file tail $path]:$number
            }
        }
        close $channel
    }
    set found
} -result {}

test flow-stages-take-a-run {every stage takes the run alone and returns a dict of its own} -body {
    lmap stage {flow::setup flow::jobs flow::gather flow::libraries effort::stage} {info args $stage}
} -result {run run run run run}

test flow-spec-once {the stages take the specification's bounds from the run and never load spec/whet.spec themselves} -setup {
    set project [project once {cells decks}]
    set ::failing none
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
    rename spec::load saved_load
    proc spec::load {path} {
        error "spec::load called for $path"
    }
} -body {
    set result [flow::characterise [run $project [list $sfcorner] $inverters release]]
    lindex [dict get $result misses] 2
} -cleanup {
    rename spec::load {}
    rename saved_load spec::load
    rename run::sessions constant_sessions
    rename saved_sessions run::sessions
    set ::failing *inv_2@*
} -match glob -output * -result {the effort stage failed: corner sf_025C_1v80: tau can't be fitted, because *transfer curve never reaches a slope of -1*}

test flow-spec-one-place {spec/whet.spec is named in one place, the command's} -body {
    set found {}
    foreach path [list {*}[glob [file join $root lib whet *.tcl]] [file join $root bin whet]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        lappend found {*}[lmap match [regexp -all -inline {whet\.spec} $text] {file tail $path}]
    }
    set found
} -result {whet}

# bad build folders and two runs of one spec

# the pool stand-in counting the sessions it was asked for
proc counting_sessions {jobs workers cachefolder} {
    incr ::started [llength $jobs]
    constant_sessions $jobs $workers $cachefolder
}

test flow-unwritable-folder {a folder that the run can't write is named before any session starts} -setup {
    set project [project unwritable {cells decks}]
    file mkdir [file join $project build lib]
    close [open [file join $project build lib plain] w]
    set ::started 0
    rename run::sessions saved_sessions
    rename counting_sessions run::sessions
} -body {
    set failed [catch {flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed [string match "the run can't write to */build/lib/plain: *" $message] $::started
} -cleanup {
    rename run::sessions counting_sessions
    rename saved_sessions run::sessions
} -result {1 1 0}

test flow-unwritable-cache {an unwritable cache folder is named before any session starts} -setup {
    set project [project nocache {cells decks}]
    file mkdir [file join $project build]
    close [open [file join $project build cache] w]
    set ::started 0
    rename run::sessions saved_sessions
    rename counting_sessions run::sessions
} -body {
    set failed [catch {flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed [string match "the run can't write to */build/cache: *" $message] $::started
} -cleanup {
    rename run::sessions counting_sessions
    rename saved_sessions run::sessions
} -result {1 1 0}

# the stand-in that takes the times folder away while the sessions run
proc times_lost_sessions {jobs workers cachefolder} {
    set times [file join [file dirname $cachefolder] times]
    file delete -force $times
    close [open $times w]
    constant_sessions $jobs $workers $cachefolder
}

test flow-record-keeps-misses {a times file that can't be written is reported after the misses, which stay} -setup {
    set project [project lost {cells decks}]
    rename run::sessions saved_sessions
    rename times_lost_sessions run::sessions
} -body {
    set result [flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2} release]]
    list [lrange [dict get $result misses] 0 1] [llength [dict get $result written]] \
        [string match "the times could not be recorded: *" [lindex [dict get $result failures] 0]]
} -cleanup {
    rename run::sessions times_lost_sessions
    rename saved_sessions run::sessions
} -match glob -output * -result {{sky130_fd_sc_hd__inv_2 sf_025C_1v80} 1 1}

# a process that lives until the test ends, and the id of one that has ended
proc living {} {
    set channel [open |[list sleep 60] r]
    lappend ::children $channel
    return [pid $channel]
}
proc ended {} {
    set channel [open |[list true] r]
    set id [pid $channel]
    close $channel
    return $id
}
set children {}

proc lockfile {project text} {
    set path [file join $project build locks sf_025C_1v80.plain.lock]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test flow-lock-held {a second run of a spec and view that another live process holds is refused with its process id} -setup {
    set project [project held {cells decks}]
    set holder [living]
    set path [lockfile $project $holder]
    set ::started 0
    rename run::sessions saved_sessions
    rename counting_sessions run::sessions
} -body {
    set failed [catch {flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed [string equal $message "corner spec sf_025C_1v80, view plain, is being characterised by process $holder (lock $path)"] \
        $::started [file exists $path]
} -cleanup {
    rename run::sessions counting_sessions
    rename saved_sessions run::sessions
} -result {1 1 0 1}

set stale [ended]
test flow-lock-stale {a lock whose process has ended is cleared with a line naming it, the run goes on and leaves no lock} -setup {
    set project [project stale {cells decks}]
    set path [lockfile $project $stale]
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
} -body {
    set result [flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]]
    list [llength [dict get $result written]] [file exists $path]
} -cleanup {
    rename run::sessions constant_sessions
    rename saved_sessions run::sessions
} -match glob -output "cleared the lock of corner spec sf_025C_1v80, view plain, left by process $stale, which has ended*" \
    -result {1 0}

test flow-lock-garbled {a lock that holds no process id is refused, naming it} -setup {
    set project [project garbled {cells decks}]
    set path [lockfile $project "12a"]
} -body {
    set failed [catch {flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed $message
} -result [list 1 "the lock [file join $scratch garbled build locks sf_025C_1v80.plain.lock] holds '12a', not a process id; remove it once no run of that spec is going"]

test flow-lock-released {a run that fails in its stages leaves no lock} -setup {
    set project [project released {cells decks}]
    rename run::sessions saved_sessions
    proc run::sessions {jobs workers cachefolder} {
        error "the pool broke"
    }
} -body {
    set failed [catch {flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed $message [glob -nocomplain -directory [file join $project build locks] *]
} -cleanup {
    rename run::sessions {}
    rename saved_sessions run::sessions
} -match glob -output * -result {1 {the pool broke} {}}

foreach child $children {
    catch {exec kill [pid $child]}
    catch {close $child}
}

file delete -force $scratch
cleanupTests
