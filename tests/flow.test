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

file delete -force $scratch
cleanupTests
