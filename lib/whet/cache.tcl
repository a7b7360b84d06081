package require sha256

namespace eval cache {
    variable digests [dict create]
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
