namespace eval ::whet::pending {
    namespace export read refused
    namespace path ::whet
}

proc pending::read {path} {
    return [lmap row [pending::numbered $path] {lrange $row 1 2}]
}

# each row as its line number, key and reason, where a # is part of the reason
proc pending::numbered {path} {
    return [files::key_lines $path "pending list" -comments whole -repeats allowed]
}

# every refusal of the list at PATH and of the listed misses under ROOT/tests, each with its file and line
proc pending::refused {path root} {
    set refused {}
    set tests [dict create]
    foreach row [pending::numbered $path] {
        lassign $row number key reason
        set why [pending::row $key $reason $root tests]
        if {$why ne ""} {
            lappend refused "$path:$number: $why"
        }
    }

    # every listed miss declares what it measures
    foreach file [lsort [glob -nocomplain -directory [file join $root tests] *.test]] {
        dict for {name case} [pending::cases $file] {
            if {"listedMiss" ni [dict get $case constraints]} {
                continue
            }
            set why [pending::declaration $name [dict get $case figure]]
            if {$why ne ""} {
                lappend refused "$file:[dict get $case line]: $why"
            }
        }
    }
    return $refused
}

# why a row is refused, or nothing, with TESTS the name of the caller's cache of test files read
proc pending::row {key reason root tests} {
    upvar $tests known
    set forms "build:AREA:ITEM, miss:case:NAME, miss:cell:CELL/CORNER/VIEW, NAME:liberty:CELL/CORNER/present or NAME:liberty:CORNER/present"
    if {[string first * $key] >= 0} {
        return "the pending list names misses by pattern rather than by name: $key"
    }

    # the project's forms
    set word {[A-Za-z0-9_.-]+}
    set cell {[A-Za-z0-9_]+}
    set corner {[a-z]+_n?[0-9]+(?:p[0-9]+)?C_[0-9]+v[0-9]+}
    set views [join [corner::views] |]
    if {[regexp "^build:($word):($word)\$" $key -> area item]} {
        set figure [pending::names [list $area $item] $key]
        if {$figure ne "" && [dict get [check::figures] $figure built] ne "no"} {
            return "$key is a build row of the accuracy check $figure, which [dict get [check::figures] $figure built] runs, so its figures must pass"
        }
        return ""
    }
    if {[regexp "^miss:case:($word)\$" $key -> name]} {
        set figure [pending::names [list $name] $key]
        if {$figure ne ""} {
            return "an accuracy check stands on the pending list: $key ($figure)"
        }
        return [pending::listed $key $reason $root known]
    }
    if {[regexp "^miss:cell:$cell/$corner/($views)\$" $key]} {
        return ""
    }
    if {[regexp "^($word):liberty:(?:$cell/)?$corner/present\$" $key -> configuration]} {
        if {[string match *.limits $configuration] || ![file isfile [file join $root signoff $configuration.toml]]} {
            return "$key names $configuration, which is not a configuration under signoff/ (no signoff/$configuration.toml)"
        }
        return ""
    }

    # no form, and perhaps an accuracy check in signoff's or the checks' own words
    set figure [pending::names [split $key :/] $key]
    if {$figure ne ""} {
        return "an accuracy check stands on the pending list: $key ($figure)"
    }
    return "$key has none of the row forms $forms"
}

# the accuracy check that one of PARTS names, by a word of the check's own or by its build row KEY
proc pending::names {parts key} {
    dict for {name figure} [check::figures] {
        if {![dict get $figure gate]} {
            continue
        }
        if {$key in [dict get $figure build]} {
            return $name
        }
        foreach part $parts {
            set spelled -[regsub -all {[_.]} [string tolower $part] -]-
            foreach word [dict get $figure words] {
                if {[string first -$word- $spelled] >= 0} {
                    return $name
                }
            }
        }
    }
    return ""
}

# a miss:case row's reason names its cases as (tests/FILE.test CASE, CASE and CASE), each a listed miss
proc pending::listed {key reason root tests} {
    upvar $tests known
    set named [regexp -all -inline {\((tests/[^\s(),]+)([^()]*)\)} $reason]
    if {[llength $named] == 0} {
        return "$key names no test case in its reason, as (tests/FILE.test CASE)"
    }
    foreach {whole file words} $named {
        if {![regexp {^tests/[A-Za-z0-9_-]+\.test$} $file] || ![file isfile [file join $root $file]]} {
            return "$key names $file, which is not a test file under tests/"
        }
        if {![dict exists $known $file]} {
            dict set known $file [pending::cases [file join $root $file]]
        }
        set cases [dict get $known $file]
        set names [lsearch -all -inline -not -exact [split [string map {, " "} $words]] and]
        set names [lsearch -all -inline -not -exact $names ""]
        if {[llength $names] == 0} {
            return "$key names no case of $file"
        }
        foreach name $names {
            if {![dict exists $cases $name]} {
                return "$key names $name, which $file does not hold"
            }
            if {"listedMiss" ni [dict get $cases $name constraints]} {
                return "$key names $name of $file, which runs without -constraints listedMiss"
            }
        }
    }
    return ""
}

# why a listed miss's declared figure is refused, or nothing
proc pending::declaration {name figure} {
    set figures [check::figures]
    if {$figure eq ""} {
        return "listed miss $name declares no figure, as '# figure: FIGURE' on the line above it"
    }
    if {![dict exists $figures $figure]} {
        return "listed miss $name declares figure $figure, which is none of [join [dict keys $figures] {, }]"
    }
    if {[dict get $figures $figure gate]} {
        return "listed miss $name measures $figure, a gate's own figure, which can't be a listed miss"
    }
    return ""
}

# each case of a test file by name: its line, its constraints and the figure it declares
proc pending::cases {path} {
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set cases [dict create]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp {^\s*test\s} [lindex $lines $index]]} {
            continue
        }
        set first $index
        set command [lindex $lines $index]
        # a line that ends in a backslash goes on, though info complete takes it as whole
        while {(![info complete $command] || [regexp {(^|[^\\])(\\\\)*\\$} $command]) && $index + 1 < $count} {
            incr index
            append command \n [lindex $lines $index]
        }
        set words [pending::words $command]
        set name [lindex $words 1]

        # constraints as an option, or in the old form test NAME DESCRIPTION CONSTRAINTS BODY RESULT
        set constraints {}
        set rest [lrange $words 3 end]
        if {[string match -* [lindex $rest 0]]} {
            foreach {option value} $rest {
                if {$option eq "-constraints"} {
                    set constraints [pending::bare $value]
                }
            }
        } elseif {[llength $rest] == 3} {
            set constraints [pending::bare [lindex $rest 0]]
        }
        set figure ""
        regexp {^\s*#\s*figure:\s*(\S+)\s*$} [lindex $lines $first-1] -> figure
        if {![dict exists $cases $name]} {
            dict set cases $name [dict create line [expr {$first + 1}] constraints $constraints figure $figure]
        }
    }
    return $cases
}

# the words of a complete Tcl command as written, with no substitution
proc pending::words {command} {
    set words {}
    set word ""
    foreach chunk [regexp -all -inline {\S+|\s+} [regsub -all {\\\n\s*} $command " "]] {
        if {$word eq "" && [string is space $chunk]} {
            continue
        }
        append word $chunk
        if {![string is space $chunk] && [info complete $word]} {
            lappend words $word
            set word ""
        }
    }
    return $words
}

# a word's text without its braces or quotes, as a list of words
proc pending::bare {word} {
    if {[regexp {^\{(.*)\}$|^"(.*)"$} $word -> braced quoted]} {
        set word $braced$quoted
    }
    return [regexp -all -inline {\S+} $word]
}
