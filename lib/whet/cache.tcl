package require sha256

namespace eval cache {
    variable digests [dict create]
    # per ledger the bytes read so far, its line count and its keys
    variable ledgers [dict create]
}

proc cache::file_digest {path} {
    variable digests
    if {![file readable $path]} {
        error "cache key: $path is not readable"
    }
    # reuse a digest while unchanged
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $digests $path] && [lindex [dict get $digests $path] 0] eq $stamp} {
        return [lindex [dict get $digests $path] 1]
    }
    set digest [sha2::sha256 -hex -file $path]
    dict set digests $path [list $stamp $digest]
    return $digest
}

# a pass is keyed by the circuit and every block up to its own, every file they read and the
# simulator's version line
proc cache::key {texts files version} {
    set parts [list version $version]
    foreach text $texts {
        lappend parts text [sha2::sha256 -hex -- $text]
    }
    foreach path [lsort -unique $files] {
        lappend parts $path [cache::file_digest $path]
    }
    return [sha2::sha256 -hex [join $parts \n]]
}

proc cache::path {folder key} {
    return [file join $folder $key]
}

# digest line, then text
proc cache::load {folder key} {
    set path [cache::path $folder $key]
    if {![file exists $path]} {
        return ""
    }
    if {[catch {open $path r} channel]} {
        error "unreadable: $channel"
    }
    fconfigure $channel -encoding utf-8 -translation lf
    set failed [catch {read $channel} entry]
    close $channel
    if {$failed} {
        error "unreadable: $entry"
    }

    # check the digest
    set end [string first \n $entry]
    if {$end < 0 || ![regexp {^sha256 ([0-9a-f]{64})$} [string range $entry 0 $end-1] -> digest]} {
        error "no digest line"
    }
    set text [string range $entry $end+1 end]
    if {[sha2::sha256 -hex -- $text] ne $digest} {
        error "digest mismatch"
    }
    return $text
}

proc cache::drop {folder key} {
    file delete -force [cache::path $folder $key]
}

proc cache::store {folder key text} {
    if {![regexp {^[0-9a-f]{64}$} $key]} {
        error "cache key \"$key\" is not a SHA-256 digest"
    }
    file mkdir $folder
    set path [cache::path $folder $key]
    # refuse a folder in the entry's place, because the rename would move the entry into it
    if {[file isdirectory $path]} {
        error "the entry $path is a folder"
    }
    # replace the entry whole
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel "sha256 [sha2::sha256 -hex -- $text]\n$text"
    close $channel
    file rename -force $temporary $path

    # a cache from before the ledger has its entries listed when the ledger begins
    set ledger [cache::ledger $folder]
    if {[file exists $ledger]} {
        set keys [list $key]
    } else {
        set keys [lsearch -all -inline -regexp [lsort [glob -nocomplain -tails -types f -directory $folder *]] {^[0-9a-f]{64}$}]
    }
    set channel [open $ledger a]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $keys \n]\n
    close $channel
}

# every key the cache stored, one a line and never removed, so that an entry deleted later
# can be told from one never made
proc cache::ledger {folder} {
    return [file join $folder ledger]
}

# the ledger is read on from where the last look stopped, since a run adds to it with every pass
proc cache::stored {folder key} {
    variable ledgers
    set path [cache::ledger $folder]
    if {![file exists $path]} {
        return 0
    }
    file stat $path stat
    set state [list $stat(ino) 0 0 [dict create]]
    if {[dict exists $ledgers $path]} {
        set state [dict get $ledgers $path]
    }
    lassign $state inode offset count keys

    # a ledger made afresh is read from its start
    if {$inode != $stat(ino) || $stat(size) < $offset} {
        lassign [list $stat(ino) 0 0 [dict create]] inode offset count keys
    }
    set size $stat(size)
    if {$size > $offset} {
        set channel [open $path r]
        fconfigure $channel -translation binary
        seek $channel $offset
        set text [read $channel]
        close $channel
        set lines [split $text \n]
        foreach line [lrange $lines 0 end-1] {
            incr count
            if {![regexp {^[0-9a-f]{64}$} $line]} {
                error "cache ledger $path: line $count is not a key (\"[string range $line 0 79]\"); remove the ledger to start it afresh"
            }
            dict set keys $line 1
        }
        if {[lindex $lines end] ne ""} {
            error "cache ledger $path: line [incr count] has no line end, so it may be cut short; remove the ledger to start it afresh"
        }
        incr offset [string length $text]
        dict set ledgers $path [list $inode $offset $count $keys]
    }
    return [dict exists $keys $key]
}

# measure lines only
proc cache::measures {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\S+:\S* = } $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}
