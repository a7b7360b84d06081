package require sha256

namespace eval ::whet::cache {
    namespace export begin drop key load measures store stored
    namespace path ::whet
    variable digests [dict create]
    # per cache folder, the keys its ledgers list, read whole when a run starts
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
    files::write_whole [cache::path $folder $key] "sha256 [sha2::sha256 -hex -- $text]\n$text"

    cache::enter $folder $key
}

# each writer appends to a ledger of its own, build/cache/ledger.d/HOST.PID, so that writers on
# several machines sharing the cache never interleave their lines; a cache from before any ledger
# has its entries listed when the first ledger begins
proc cache::enter {folder key} {
    variable ledgers
    set own [cache::ledger $folder]
    if {[file exists $own] || [llength [cache::ledgers $folder]] > 0} {
        set keys [list $key]
    } else {
        set keys [lsearch -all -inline -regexp [lsort [glob -nocomplain -tails -types f -directory $folder *]] {^[0-9a-f]{64}$}]
    }
    file mkdir [file dirname $own]
    set channel [open $own a]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $keys \n]\n
    close $channel
    if {[dict exists $ledgers $folder]} {
        foreach entered $keys {
            dict set ledgers $folder $entered 1
        }
    }
}

# every key the cache stored, one a line and never removed, so that an entry deleted later
# can be told from one never made
proc cache::ledger {folder} {
    return [file join $folder ledger.d [info hostname].[pid]]
}

# every writer's ledger, and the single ledger of earlier versions
proc cache::ledgers {folder} {
    set paths [lsort [glob -nocomplain -types f -directory [file join $folder ledger.d] *]]
    if {[file isfile [file join $folder ledger]]} {
        lappend paths [file join $folder ledger]
    }
    return $paths
}

# read every ledger whole, as a run starts, so that a garbled line stops the run before any
# session rather than failing the one cell that happens to look it up
proc cache::begin {folder} {
    variable ledgers
    dict unset ledgers $folder
    set keys [dict create]
    foreach path [cache::ledgers $folder] {
        if {[catch {open $path r} channel]} {
            return -code error -errorcode {WHET FAULT} "cache ledger $path can't be read: $channel"
        }
        fconfigure $channel -translation binary
        set text [read $channel]
        close $channel
        set lines [split $text \n]
        set count 0
        foreach line [lrange $lines 0 end-1] {
            incr count
            if {![regexp {^[0-9a-f]{64}$} $line]} {
                return -code error -errorcode {WHET FAULT} \
                    "cache ledger $path: line $count is not a key (\"[string range $line 0 79]\"); remove that ledger to start it afresh"
            }
            dict set keys $line 1
        }
        if {[lindex $lines end] ne ""} {
            return -code error -errorcode {WHET FAULT} \
                "cache ledger $path: line [incr count] has no line end, so it may be cut short; remove that ledger to start it afresh"
        }
    }
    dict set ledgers $folder $keys
}

proc cache::stored {folder key} {
    variable ledgers
    if {![dict exists $ledgers $folder]} {
        cache::begin $folder
    }
    return [dict exists $ledgers $folder $key]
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
