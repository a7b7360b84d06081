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
    return [whet::flow::git_revision $repository]
}

test flow-revision-clean {a clean checkout is its short revision alone} -body {
    set repository [repository clean]
    expr {[revision $repository] eq [git $repository rev-parse --short HEAD]}
} -result 1

test flow-revision-untracked {an untracked corner spec is counted} -body {
    set repository [repository untracked]
    file copy [file join $cases tt_150C_1v80.corner] [file join $repository corners]
    string map [list [git $repository rev-parse --short HEAD] HEAD] [revision $repository]
} -result {HEAD with 1 untracked file under corners/ and cells/}

test flow-revision-untracked-both {untracked files in both folders, one in a subfolder, are counted} -body {
    set repository [repository both]
    file copy [file join $cases tt_150C_1v80.corner] [file join $repository corners]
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
    file copy [file join $cases tt_150C_1v80.corner] [file join $repository corners]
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
    set fields [whet::measure::fields $name]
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
            set group_key [whet::measure::group_key $fields]
            set slew [lindex [dict get $asked runs [dict get $fields tag] $group_key [dict get $fields state]] [dict get $fields point] 0]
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
            if {[dict get $job next] eq "::whet::passes::next"} {
                set ::asked [whet::passes::get $state asked]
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
set bounds [whet::spec::load [file join $root spec whet.spec]]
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

test flow-jobs-order {the session of most side-state pairs times devices starts first, so fa_2 goes before a221oi_1, which has more pairs, and the rest keep the order given} -body {
    set corner [dict create name tt_025C_1v80 spec tt_025C_1v80 process tt temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set run [whet::flow::prepared [run [project order {cells decks}] [list $corner] {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 \
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__fa_2} anchor]]
    set run [dict merge $run [whet::flow::setup $run]]
    set jobs [dict get [whet::flow::jobs $run] jobs]
    list [lmap job $jobs {dict get $job weight}] \
        [lmap job [whet::flow::ordered $jobs] {string map {sky130_fd_sc_hd__ "" @tt_025C_1v80 ""} [dict get $job name]}]
} -result {{4 32 2 210 18 576} {fa_2 a221oi_1 nor2_4 nand3_1 inv_2 inv_1}}

test flow-ordered-ties {sessions of unequal weight go heaviest first in either order given, and equal weights keep their order} -body {
    set jobs [lmap {name weight} {a 3 b 5 c 3 d 1} {dict create name $name weight $weight}]
    list [lmap job [whet::flow::ordered $jobs] {dict get $job name}] \
        [lmap job [whet::flow::ordered [lreverse $jobs]] {dict get $job name}]
} -result {{b a c d} {b c a d}}

test flow-ordered-weightless {a job without a weight is an error, not the last in the queue} -body {
    whet::flow::ordered [list [dict create name a weight 2] [dict create name b]]
} -returnCodes error -result {key "weight" not known in dictionary}

test flow-characterise-step {a cell still past the bound after three rounds leaves the library, and its pending row is named} -setup {
    set project [project step {cells decks}]
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
    set stepped 1
} -body {
    set corner [dict create name tt_025C_1v80 spec tt_025C_1v80 process tt temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set result [whet::flow::characterise [run $project [list $corner] {sky130_fd_sc_hd__inv_1} anchor]]
    lassign [dict get $result misses] cell where reason
    list [dict get $result written] $cell $where [whet::passes::refinements [dict get $result tables tt_025C_1v80 sky130_fd_sc_hd__inv_1]] \
        [whet::flow::pending_row [dict get $result configuration] $cell $where $reason]
} -cleanup {
    set stepped 0
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
} -match glob -result {{} sky130_fd_sc_hd__inv_1 tt_025C_1v80 3 {hd_anchor:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present * intervals past 5% or 2 ps after 3 passes, worst A.Y.negative_unate *}}

test flow-characterise-rest {a cell whose session fails is a miss, and the rest is written} -setup {
    set project [project rest {cells decks}]
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
} -body {
    set corner [dict create name sf_025C_1v80 spec sf_025C_1v80 process sf temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set result [whet::flow::characterise [run $project [list $corner] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2} release]]
    set written [dict get $result written]
    set channel [open [lindex $written 0]]
    set text [read $channel]
    close $channel
    list [llength $written] [regexp -all {cell \("sky130_fd_sc_hd__inv_[0-9]"\)} $text] \
        [string match {*cell ("sky130_fd_sc_hd__inv_1")*} $text] [lrange [dict get $result misses] 0 1] \
        [string match "*ngspice exited in pass 1*" [lindex [dict get $result misses] 2]]
} -cleanup {
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
} -result {1 1 1 {sky130_fd_sc_hd__inv_2 sf_025C_1v80} 1}

test flow-characterise-effort-fails {sessions that fail in their effort passes keep their cells in the library, and the corner loses its old effort file and is a miss} -setup {
    set project [project effort {cells decks spec}]
    set old [file join $project build effort plain sf_025C_1v80.json]
    file mkdir [file dirname $old]
    close [open $old w]
    set ::failing none
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
} -body {
    set corner [dict create name sf_025C_1v80 spec sf_025C_1v80 process sf temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set cells [lmap size {1 2 4 6 8} {string cat sky130_fd_sc_hd__inv_ $size}]
    set result [whet::flow::characterise [run $project [list $corner] $cells release]]
    set channel [open [lindex [dict get $result written] 0]]
    set text [read $channel]
    close $channel
    list [llength [dict get $result written]] [regexp -all {cell \("sky130_fd_sc_hd__inv_[0-9]"\)} $text] \
        [file exists $old] [dict get $result misses]
} -cleanup {
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
    set ::failing *inv_2@*
} -result {1 5 0 {- sf_025C_1v80 {the effort stage failed: corner sf_025C_1v80: tau can't be fitted, because sky130_fd_sc_hd__inv_1 its effort runs failed: sky130_fd_sc_hd__inv_1@sf_025C_1v80: transfer curve never reaches a slope of -1}}}

# every variable of the package's namespaces but the pool's and the cache's, by name
proc namespace_state {} {
    set state [dict create]
    foreach namespace {spec corner kit cell deck control measure table transfer liberty effort ring effort_file passes check flow pending whet} {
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
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
} -body {
    set before [namespace_state]
    whet::flow::characterise [run $project [list $sfcorner] $inverters release]
    set after [namespace_state]
    set changed {}
    dict for {name value} $after {
        if {![dict exists $before $name] || [dict get $before $name] ne $value} {
            lappend changed $name
        }
    }
    set changed
} -cleanup {
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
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
    lmap stage {whet::flow::setup whet::flow::jobs whet::flow::gather whet::flow::libraries whet::effort::stage} {info args $stage}
} -result {run run run run run}

test flow-spec-once {the stages take the specification's bounds from the run and never load spec/whet.spec themselves} -setup {
    set project [project once {cells decks}]
    set ::failing none
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
    rename whet::spec::load saved_load
    proc whet::spec::load {path} {
        error "whet::spec::load called for $path"
    }
} -body {
    set result [whet::flow::characterise [run $project [list $sfcorner] $inverters release]]
    lindex [dict get $result misses] 2
} -cleanup {
    rename whet::spec::load {}
    rename saved_load whet::spec::load
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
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
    rename whet::run::sessions saved_sessions
    rename counting_sessions whet::run::sessions
} -body {
    set failed [catch {whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed [string match "the run can't write to */build/lib/plain: *" $message] $::started
} -cleanup {
    rename whet::run::sessions counting_sessions
    rename saved_sessions whet::run::sessions
} -result {1 1 0}

test flow-unwritable-cache {an unwritable cache folder is named before any session starts} -setup {
    set project [project nocache {cells decks}]
    file mkdir [file join $project build]
    close [open [file join $project build cache] w]
    set ::started 0
    rename whet::run::sessions saved_sessions
    rename counting_sessions whet::run::sessions
} -body {
    set failed [catch {whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed [string match "the run can't write to */build/cache: *" $message] $::started
} -cleanup {
    rename whet::run::sessions counting_sessions
    rename saved_sessions whet::run::sessions
} -result {1 1 0}

# the stand-in that takes the times folder away while the sessions run
proc times_lost_sessions {jobs workers cachefolder} {
    set times [file join [file dirname $cachefolder] times]
    file delete -force $times
    close [open $times w]
    constant_sessions $jobs $workers $cachefolder
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test flow-record-keeps-misses {a times file that can't be written fails the run after the misses, which stay, and replaces no library} -setup {
    set project [project lost {cells decks}]
    set library [file join $project build lib plain sky130_fd_sc_hd__sf_025C_1v80.lib]
    file mkdir [file dirname $library]
    set channel [open $library w]
    puts $channel "the library of an earlier run"
    close $channel
    rename whet::run::sessions saved_sessions
    rename times_lost_sessions whet::run::sessions
} -body {
    set result [whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2} release]]
    list [lrange [dict get $result misses] 0 1] [llength [dict get $result written]] \
        [string match "the times could not be recorded: *" [lindex [dict get $result failures] 0]] \
        [slurp $library]
} -cleanup {
    rename whet::run::sessions times_lost_sessions
    rename saved_sessions whet::run::sessions
} -match glob -output * -result {{sky130_fd_sc_hd__inv_2 sf_025C_1v80} 0 1 {the library of an earlier run
}}

# the outputs of an earlier run, which a run that fails must leave as they were

proc earlier {project} {
    set library [file join $project build lib plain sky130_fd_sc_hd__sf_025C_1v80.lib]
    set effort [file join $project build effort plain sf_025C_1v80.json]
    file mkdir [file dirname $library] [file dirname $effort]
    foreach path [list $library $effort] {
        set channel [open $path w]
        puts $channel "earlier [file tail $path]"
        close $channel
    }
    return [list $library $effort]
}

test flow-library-unwritable {a library that can't be written fails the run, not a cell, and the earlier pair stays} -setup {
    set project [project unwritten {cells decks spec}]
    set earlier [earlier $project]
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
    rename whet::liberty::text saved_text
    proc whet::liberty::text {library} {
        error "capacitive_load_unit (1,nokit) can't be read"
    }
} -body {
    set result [whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]]
    list [dict get $result misses] [dict get $result written] [dict get $result failures] \
        [lmap path $earlier {slurp $path}]
} -cleanup {
    rename whet::liberty::text {}
    rename saved_text whet::liberty::text
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
} -output * -match glob -result {{} {} {{the library build/lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib can't be written: capacitive_load_unit (1,nokit) can't be read}} {{earlier sky130_fd_sc_hd__sf_025C_1v80.lib
} {earlier sf_025C_1v80.json
}}}

test flow-effort-unwritable {an effort file that can't be written fails the run, not the corner, and the earlier pair stays} -setup {
    set project [project effortless {cells decks spec}]
    set earlier [earlier $project]
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
    rename whet::effort::stage saved_stage
    proc whet::effort::stage {run} {
        return -code error -errorcode {WHET WRITE} "the effort file build/effort/plain/sf_025C_1v80.json can't be written: effort file value 'NaN' is not a finite number"
    }
} -body {
    set result [whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]]
    list [dict get $result misses] [dict get $result written] [dict get $result failures] \
        [lmap path $earlier {slurp $path}]
} -cleanup {
    rename whet::effort::stage {}
    rename saved_stage whet::effort::stage
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
} -output * -match glob -result {{} {} {{the effort file build/effort/plain/sf_025C_1v80.json can't be written: effort file value 'NaN' is not a finite number}} {{earlier sky130_fd_sc_hd__sf_025C_1v80.lib
} {earlier sf_025C_1v80.json
}}}

test flow-effort-fault {a fault of Whet's own files in the effort stage ends the run with it, and the earlier pair stays} -setup {
    set project [project effortfault {cells decks spec}]
    set earlier [earlier $project]
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
    rename whet::effort::stage saved_stage
    proc whet::effort::stage {run} {
        return -code error -errorcode {WHET FAULT} "cache ledger build/cache/ledger.d/east.101: line 3 is not a key"
    }
} -body {
    set failed [catch {whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message options]
    list $failed [dict get $options -errorcode] $message [lmap path $earlier {slurp $path}] \
        [glob -nocomplain -directory [file join $project build locks] *]
} -cleanup {
    rename whet::effort::stage {}
    rename saved_stage whet::effort::stage
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
} -output * -match glob -result {1 {WHET FAULT} {cache ledger build/cache/ledger.d/east.101: line 3 is not a key} {{earlier sky130_fd_sc_hd__sf_025C_1v80.lib
} {earlier sf_025C_1v80.json
}} {}}

# inv_1 on a 3 x 3 grid, written whatever its interpolation error, because the test is of the
# cache and not of the tables
test flow-ledger-garbled {a garbled ledger line with every entry present fails the run before any session, and the earlier library stays byte for byte} -body {
    set project [project ledger {cells decks spec}]
    set settings [dict create settings {points 3 passes 0 arc_bound {10.0 1e-6}}]
    set first [whet::flow::characterise [dict merge [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release] $settings]]
    set library [lindex [dict get $first written] 0]
    set before [slurp $library]
    set ledger [lindex [whet::cache::ledgers [file join $project build cache]] 0]
    set channel [open $ledger a]
    puts $channel "not a key"
    close $channel
    set failed [catch {whet::flow::characterise [dict merge [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release] $settings]} message options]
    list [llength [dict get $first written]] $failed [dict get $options -errorcode] \
        [string match "cache ledger */build/cache/ledger.d/*: line * is not a key (\"not a key\"); remove that ledger to start it afresh" $message] \
        [string equal [slurp $library] $before] [glob -nocomplain -directory [file join $project build locks] *]
} -output * -match glob -result {1 1 {WHET FAULT} 1 1 {}}

test flow-publish-pair {a corner's library and effort file are renamed into place together, and a stale file goes} -body {
    set project [project publish {}]
    lassign [earlier $project] library effort
    set stale [file join $project build effort plain sf_025C_1v60.json]
    close [open $stale w]
    lassign [whet::flow::publish [dict create $library "library two\n" $effort "effort two\n"] \
        [list $stale [file join $project build effort plain tt_100C_1v60.json]]] written removed
    list [lmap path $written {file tail $path}] [lmap path $removed {file tail $path}] [slurp $library] [slurp $effort] \
        [glob -nocomplain -tails -directory [file dirname $library] .*.part] [file exists $stale]
} -result {{sky130_fd_sc_hd__sf_025C_1v80.lib sf_025C_1v80.json} sf_025C_1v60.json {library two
} {effort two
} {} 0}

test flow-publish-old-parts {the parts that an ended run left beside an output go when the output is published, and others stay} -body {
    set project [project oldparts {}]
    lassign [earlier $project] library effort
    set folder [file dirname $library]
    foreach name [list .[file tail $library].4194305.part .[file tail $library].17.part \
            .sky130_fd_sc_hd__ss_100C_1v60.lib.17.part .[file tail $library].part] {
        close [open [file join $folder $name] w]
    }
    whet::flow::publish [dict create $library "library two\n" $effort "effort two\n"] {}
    list [lsort [glob -nocomplain -tails -directory $folder .*.part]] [slurp $library]
} -result {{.sky130_fd_sc_hd__sf_025C_1v80.lib.part .sky130_fd_sc_hd__ss_100C_1v60.lib.17.part} {library two
}}

# the writer of a copy of lib/ with tests/faults/signal_between_outputs.patch applied, which
# sends itself SIGTERM after the library of the corner and before its effort file
test flow-publish-signal {a signal between a corner's library and its effort file leaves the earlier pair} -body {
    set project [project signal {lib}]
    exec git -C $project apply [file join $root tests faults signal_between_outputs.patch]
    lassign [earlier $project] library effort
    set script [file join $project publish.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $project lib]]
    puts $channel "package require whet"
    puts $channel [list whet::flow::publish [dict create $library "library two\n" $effort "effort two\n"] {}]
    close $channel
    catch {exec tclsh $script} message options
    list [lrange [dict get $options -errorcode] 0 0] [lrange [dict get $options -errorcode] 2 2] [slurp $library] [slurp $effort]
} -result {CHILDKILLED SIGTERM {earlier sky130_fd_sc_hd__sf_025C_1v80.lib
} {earlier sf_025C_1v80.json
}}

test flow-publish-unwritable {an output that can't be written replaces none, and leaves no part behind} -body {
    set project [project unpublished {}]
    lassign [earlier $project] library effort
    file mkdir [file join [file dirname $effort] .[file tail $effort].[pid].part]
    set failed [catch {whet::flow::publish [dict create $library "library two\n" $effort "effort two\n"] {}} message]
    list $failed [string match "the outputs could not be written, so none is replaced: *" $message] \
        [slurp $library] [slurp $effort] [glob -nocomplain -tails -directory [file dirname $library] .*.part]
} -result {1 1 {earlier sky130_fd_sc_hd__sf_025C_1v80.lib
} {earlier sf_025C_1v80.json
} {}}

test flow-publish-folder {an output whose place is a folder is refused before anything is replaced} -body {
    set project [project publishfolder {}]
    lassign [earlier $project] library effort
    file delete $effort
    file mkdir $effort
    list [catch {whet::flow::publish [dict create $library "library two\n" $effort "effort two\n"] {}} message] \
        $message [slurp $library]
} -match glob -result {1 {the outputs could not be written, so none is replaced: */sf_025C_1v80.json is a folder} {earlier sky130_fd_sc_hd__sf_025C_1v80.lib
}}

# a process that lives until the test ends, once it runs its own command, and the id of one
# that has ended
proc living {command} {
    set channel [open |$command r]
    lappend ::children $channel
    set id [pid $channel]
    for {set try 0} {$try < 100 && [whet::flow::command $id] ne [join $command " "]} {incr try} {
        after 20
    }
    return $id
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

test flow-lock-held {a second run of a spec and view that a live whet run holds is refused with its process id} -setup {
    set project [project held {cells decks}]
    set holder [living [list tclsh [file join $cases lock-holder bin whet]]]
    set path [lockfile $project "$holder [info hostname]"]
    set ::started 0
    rename whet::run::sessions saved_sessions
    rename counting_sessions whet::run::sessions
} -body {
    set failed [catch {whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed [string equal $message "corner spec sf_025C_1v80, view plain, is being characterised by process $holder (lock $path)"] \
        $::started [file exists $path]
} -cleanup {
    rename whet::run::sessions counting_sessions
    rename saved_sessions whet::run::sessions
} -result {1 1 0 1}

test flow-lock-not-whet {a lock whose live process is no whet run is cleared with a line naming it, and the run goes on} -setup {
    set project [project notwhet {cells decks}]
    set holder [living [list sleep 60]]
    set path [lockfile $project "$holder [info hostname]"]
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
} -body {
    set result [whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]]
    list [llength [dict get $result written]] [file exists $path]
} -cleanup {
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
} -match glob -output "cleared the lock of corner spec sf_025C_1v80, view plain, left by process *, which is not a whet run (sleep 60)\n*" \
    -result {1 0}

test flow-lock-other-host {a lock of another host is refused naming that host, never judged by this host's processes} -setup {
    set project [project otherhost {cells decks}]
    set path [lockfile $project "[ended] nokit-build-07"]
    set ::started 0
    rename whet::run::sessions saved_sessions
    rename counting_sessions whet::run::sessions
} -body {
    set failed [catch {whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed [string match "corner spec sf_025C_1v80, view plain, is held by process * on host nokit-build-07 (lock $path); remove the lock once no run of that spec is going there" $message] \
        $::started [file exists $path]
} -cleanup {
    rename whet::run::sessions counting_sessions
    rename saved_sessions whet::run::sessions
} -result {1 1 0 1}

set stale [ended]
test flow-lock-stale {a lock whose process has ended is cleared with a line naming it, the run goes on and leaves no lock} -setup {
    set project [project stale {cells decks}]
    set path [lockfile $project "$stale [info hostname]"]
    rename whet::run::sessions saved_sessions
    rename constant_sessions whet::run::sessions
} -body {
    set result [whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]]
    list [llength [dict get $result written]] [file exists $path]
} -cleanup {
    rename whet::run::sessions constant_sessions
    rename saved_sessions whet::run::sessions
} -match glob -output "cleared the lock of corner spec sf_025C_1v80, view plain, left by process $stale, which has ended*" \
    -result {1 0}

test flow-lock-garbled {a lock that holds no process id and host is refused, naming it} -setup {
    set project [project garbled {cells decks}]
    set path [lockfile $project "12a"]
} -body {
    set failed [catch {whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed $message
} -result [list 1 "the lock [file join $scratch garbled build locks sf_025C_1v80.plain.lock] holds '12a', not a process id and host; remove it once no run of that spec is going"]

test flow-lock-written {a run's lock holds its process id and this host} -setup {
    set project [project written {cells decks}]
    rename whet::run::sessions saved_sessions
    proc whet::run::sessions {jobs workers cachefolder} {
        set ::seen [whet::flow::holder [file join [file dirname $cachefolder] locks sf_025C_1v80.plain.lock]]
        error "stopped after reading the lock"
    }
} -body {
    catch {whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]}
    set ::seen
} -cleanup {
    rename whet::run::sessions {}
    rename saved_sessions whet::run::sessions
} -output * -match glob -result [list [pid] [info hostname]]

test flow-whet-run {a command line runs whet when a word is bin/whet} -body {
    lmap command {
        {tclsh bin/whet characterise sf_025C_1v80}
        {/bin/sh /home/x/whet/bin/whet anchor tt_025C_1v80}
        {tclsh ./bin/whet}
        {sleep 60}
        {tclsh tests/flow.test}
        {vi bin/whet.tcl}
        {tclsh whet}
    } {whet::flow::whet_run $command}
} -result {1 1 1 0 0 0 0}

test flow-lock-released {a run that fails in its stages leaves no lock} -setup {
    set project [project released {cells decks}]
    rename whet::run::sessions saved_sessions
    proc whet::run::sessions {jobs workers cachefolder} {
        error "the pool broke"
    }
} -body {
    set failed [catch {whet::flow::characterise [run $project [list $sfcorner] {sky130_fd_sc_hd__inv_1} release]} message]
    list $failed $message [glob -nocomplain -directory [file join $project build locks] *]
} -cleanup {
    rename whet::run::sessions {}
    rename saved_sessions whet::run::sessions
} -match glob -output * -result {1 {the pool broke} {}}

foreach child $children {
    catch {exec kill {*}[pid $child]}
    catch {close $child}
}

file delete -force $scratch
cleanupTests
