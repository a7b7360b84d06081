namespace eval ::whet::files {
    namespace export build_path key_lines output_folder relative write_part write_whole
    namespace path ::whet
    variable key_options {-comments {trailing whole} -repeats {refused allowed}}
}

# rows of a key file as line number, first word and the rest of the line. Blank lines and lines
# that begin with # are skipped, and with -comments trailing so is the rest of a line from a #.
proc files::key_lines {path what args} {
    variable key_options
    set options [dict create -comments trailing -repeats refused]
    foreach {option value} $args {
        if {![dict exists $key_options $option] || $value ni [dict get $key_options $option]} {
            error "key file option '$option $value' is none of [join [lmap {name values} $key_options {string cat "$name [join $values |]"}] {, }]"
        }
        dict set options $option $value
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $what $path: $channel"
    }
    set text [::read $channel]
    close $channel

    set rows {}
    set first [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[dict get $options -comments] eq "trailing"} {
            set line [regsub {#.*$} $line ""]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key value]} {
            error "$path:$number: key $line has no value"
        }
        if {[dict exists $first $key] && [dict get $options -repeats] eq "refused"} {
            error "$path:$number: key $key repeated, first on line [dict get $first $key]"
        }
        if {![dict exists $first $key]} {
            dict set first $key $number
        }
        lappend rows [list $number $key $value]
    }
    return $rows
}

# TEXT beside PATH as .NAME.PID.part, for a rename into place, or no part at all
proc files::write_part {path text} {
    # a rename onto a folder would move the file into it
    if {[file isdirectory $path]} {
        error "$path is a folder"
    }
    set part [file join [file dirname $path] .[file tail $path].[pid].part]
    try {
        set channel [open $part w]
        try {
            fconfigure $channel -encoding utf-8 -translation lf
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
    } on error {message options} {
        file delete -force -- $part
        return -options $options $message
    }
    return $part
}

# the parts of PATH that runs ended by a signal left, which no reader takes for PATH but which
# would otherwise stay, because each run's part carries its own process id
proc files::clear_parts {path} {
    set cleared {}
    set own [file join [file dirname $path] .[file tail $path].[pid].part]
    foreach part [glob -nocomplain -types f -directory [file dirname $path] .[file tail $path].*.part] {
        if {$part ne $own && [regexp {\.[0-9]+\.part$} $part]} {
            file delete -- $part
            lappend cleared $part
        }
    }
    return $cleared
}

# a reader of PATH finds the earlier file or the new one, never a part
proc files::write_whole {path text} {
    file rename -force -- [files::write_part $path $text] $path
    return $path
}

proc files::build_path {run args} {
    return [file join [dict get $run build] {*}$args]
}

# anchor runs write under build/anchor, apart from the released outputs
proc files::output_folder {run kind} {
    if {[dict get $run mode] eq "anchor"} {
        return [files::build_path $run anchor $kind [dict get $run view]]
    }
    return [files::build_path $run $kind [dict get $run view]]
}

proc files::relative {run path} {
    set root [file normalize [dict get $run root]]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}
