package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] whet-flow-[pid]]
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
    set saved $::whet::root
    set ::whet::root $repository
    try {
        return [flow::git_revision]
    } finally {
        set ::whet::root $saved
    }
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
            set vector [lindex [dict get $flow::live $::current asked vectors] [dict get $fields vector]]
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
            set asked [dict get $flow::live $::current asked]
            set arcname [dict get $fields input].[dict get $fields output]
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
                warnings {} error "$name: ngspice exited in pass 1 before its end marker"]
            continue
        }
        set last {}
        set pass 0
        set result [dict create status ok passes {} loads 1 seconds 0 transients 0 warnings {}]
        set ::current $name
        while 1 {
            if {[catch {{*}[dict get $job next] $name $last} request]} {
                dict set result status failed
                dict set result error "$name: $request"
                break
            }
            if {$request eq ""} {
                break
            }
            incr pass
            set values [dict create]
            foreach measure [dict get $request expected] {
                dict set values $measure [constant $measure]
            }
            dict lappend result passes [dict create pass $pass cached 0 seconds 0 transients 0]
            set last [dict create pass $pass values $values cached 0]
        }
        dict set results $name $result
    }
    return $results
}

test flow-jobs-order {the cell with the most arc and side-state pairs starts first, the rest in the order given} -body {
    set paths [kit::paths sky130_fd_sc_hd]
    set header [kit::header [file join [dict get $paths libdir] sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set cells [cell::load [file join $root cells sky130_fd_sc_hd.cells]]
    set corner [dict create name tt_025C_1v80 spec tt_025C_1v80 process tt temperature 25 supply 1.8 \
        view plain extrapolation 0]
    lassign [flow::jobs [list $corner] {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__inv_1 \
        sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__nand3_1} $cells $paths $header plain] sessions jobs
    lmap job $jobs {string map {sky130_fd_sc_hd__ "" @tt_025C_1v80 ""} [dict get $job name]}
} -result {a221oi_1 nand3_1 nor2_4 inv_2 inv_1}

test flow-characterise-step {a cell still past the bound after three rounds leaves the library, and its pending row is named} -setup {
    set project [file join $scratch step]
    file mkdir $project
    foreach folder {cells decks} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    set savedroot $::whet::root
    set ::whet::root $project
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
    set stepped 1
} -body {
    set corner [dict create name tt_025C_1v80 spec tt_025C_1v80 process tt temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set result [flow::characterise [list $corner] {sky130_fd_sc_hd__inv_1} 1 anchor test]
    lassign [dict get $result misses] cell where reason
    list [dict get $result written] $cell $where [dict get $flow::live sky130_fd_sc_hd__inv_1@tt_025C_1v80 refinements] \
        [flow::pending_row [dict get $result configuration] $cell $where $reason]
} -cleanup {
    set stepped 0
set failing *inv_2@*
    rename run::sessions constant_sessions
    rename saved_sessions run::sessions
    set ::whet::root $savedroot
} -match glob -result {{} sky130_fd_sc_hd__inv_1 tt_025C_1v80 3 {hd_anchor:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present * intervals past 5% or 2 ps after 3 passes, worst A.Y *}}

test flow-characterise-rest {a cell whose session fails is a miss, and the rest is written} -setup {
    set project [file join $scratch rest]
    file mkdir $project
    foreach folder {cells decks} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    set savedroot $::whet::root
    set ::whet::root $project
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
} -body {
    set corner [dict create name sf_025C_1v80 spec sf_025C_1v80 process sf temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set result [flow::characterise [list $corner] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2} 1 release test]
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
    set ::whet::root $savedroot
} -result {1 1 1 {sky130_fd_sc_hd__inv_2 sf_025C_1v80} 1}

test flow-characterise-effort-fails {sessions that fail in their effort passes keep their cells in the library, and the corner loses its old effort file and is a miss} -setup {
    set project [file join $scratch effort]
    file mkdir $project
    foreach folder {cells decks spec} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    set old [file join $project build effort plain sf_025C_1v80.json]
    file mkdir [file dirname $old]
    close [open $old w]
    set savedroot $::whet::root
    set ::whet::root $project
    set ::failing none
    rename run::sessions saved_sessions
    rename constant_sessions run::sessions
} -body {
    set corner [dict create name sf_025C_1v80 spec sf_025C_1v80 process sf temperature 25 supply 1.8 \
        view plain extrapolation 0]
    set cells [lmap size {1 2 4 6 8} {string cat sky130_fd_sc_hd__inv_ $size}]
    set result [flow::characterise [list $corner] $cells 1 release test]
    set channel [open [lindex [dict get $result written] 0]]
    set text [read $channel]
    close $channel
    list [llength [dict get $result written]] [regexp -all {cell \("sky130_fd_sc_hd__inv_[0-9]"\)} $text] \
        [file exists $old] [dict get $result misses]
} -cleanup {
    rename run::sessions constant_sessions
    rename saved_sessions run::sessions
    set ::whet::root $savedroot
    set ::failing *inv_2@*
} -result {1 5 0 {- sf_025C_1v80 {the effort stage failed: corner sf_025C_1v80: tau can't be fitted, because sky130_fd_sc_hd__inv_1 its effort runs failed: sky130_fd_sc_hd__inv_1@sf_025C_1v80: transfer curve never reaches a slope of -1, and the old effort file is removed}}}

file delete -force $scratch
cleanupTests
