# Generates the counts and lists of reports/structure-counts.md.
#   tclsh reports/structure-counts.tcl TREE
# Reads TREE/lib/whet/*.tcl and TREE/bin/whet and prints three counts with the lists behind them.
#
# procedures over 60 lines: the lines from the proc line to the one holding its closing brace,
# both included, with each command's end found by info complete.
#
# cross-namespace dict reads: a dict get, dict exists or dict with (the last only with a key
# before its body) in a procedure, whose first key, the word after the dictionary or its
# variable, is a plain word (no $, [, braces, quotes or backslash). It counts when no code of
# the reading procedure's own namespace writes that literal key and code of another namespace
# does. A key is written by dict set, dict lappend, dict incr or dict append (the first key after
# the variable), or stands at a key place of dict create or dict replace, in a procedure or in
# a namespace's own script; dict merge counts through the dict create inside it. This is a
# heuristic on literal keys. It does not see keys built from variables, dicts written as list
# literals ({a 1 b 2}) or built by parsing, list, lappend or dict update, nor reads by dict for,
# dict keys or dict update. Only the first key of a path counts, on both sides.
#
# bidirectional namespace pairs: namespaces A and B where a procedure of A holds a word B::x and
# a procedure of B a word A::y, anywhere in its text but comment lines, so a callback in a
# string counts. A Whet namespace is one that a namespace eval or a qualified proc name of the
# tree defines. Every name loses a leading ::, and then a leading whet:: where a namespace is
# left after it, so whet::table::key, ::table::key and table::key are all table's, and the
# counts of the layout under ::whet:: compare with the old one. The global namespace is written
# :: and takes part in the dict reads only.

# reading

proc slurp {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "structure counts: cannot read $path: $message"
    }
    return $text
}

proc tree_files {tree} {
    if {![file isdirectory $tree]} {
        error "structure counts: no tree at $tree"
    }
    set folder [file join $tree lib whet]
    if {![file isdirectory $folder]} {
        error "structure counts: no folder $folder"
    }
    set files [lsort [glob -nocomplain -directory $folder *.tcl]]
    if {[llength $files] == 0} {
        error "structure counts: no .tcl file in $folder"
    }
    set command [file join $tree bin whet]
    if {![file exists $command]} {
        error "structure counts: no file $command"
    }
    lappend files $command
    return $files
}

# words

proc skip_blank {text index} {
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq " " || $char eq "\t"} {
            incr index
        } elseif {$char eq "\\" && [string index $text $index+1] eq "\n"} {
            incr index 2
        } else {
            break
        }
    }
    return $index
}

# each of these takes the index of the opening character and returns the index past the end
proc brace_end {text index} {
    set length [string length $text]
    set depth 0
    while {$index < $length} {
        switch -- [string index $text $index] {
            "\\" {incr index}
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [expr {$index + 1}]
                }
            }
        }
        incr index
    }
    return $length
}

proc bracket_end {text index} {
    set length [string length $text]
    incr index
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\]"} {
            return [expr {$index + 1}]
        } elseif {[string is space $char] || $char eq ";"} {
            incr index
        } else {
            set index [word_end $text $index]
        }
    }
    return $length
}

proc word_end {text index} {
    set length [string length $text]
    set char [string index $text $index]
    if {$char eq "\{"} {
        set index [brace_end $text $index]
        if {[string range $text $index-3 $index-1] ne "\{*\}" || $index >= $length
                || [string is space [string index $text $index]]} {
            return $index
        }
    } elseif {$char eq "\""} {
        incr index
        while {$index < $length} {
            set char [string index $text $index]
            if {$char eq "\\"} {
                incr index 2
            } elseif {$char eq "\["} {
                set index [bracket_end $text $index]
            } elseif {$char eq "\""} {
                return [expr {$index + 1}]
            } else {
                incr index
            }
        }
        return $length
    }
    while {$index < $length} {
        set char [string index $text $index]
        if {[string is space $char] || $char eq ";" || $char eq "\]"} {
            break
        } elseif {$char eq "\\"} {
            incr index 2
        } elseif {$char eq "\["} {
            set index [bracket_end $text $index]
        } else {
            incr index
        }
    }
    return $index
}

# up to COUNT words of the command from INDEX, stopping at its end
proc words_from {text index count} {
    set words {}
    while {[llength $words] < $count} {
        set index [skip_blank $text $index]
        set char [string index $text $index]
        if {$char eq "" || $char eq "\n" || $char eq ";" || $char eq "\]"} {
            break
        }
        set end [word_end $text $index]
        lappend words [string range $text $index $end-1]
        set index $end
    }
    return $words
}

proc plain {word} {
    regexp {^[^\s${}\[\]"\\;]+$} $word
}

# commands

# the complete commands of a script, each as its first line and its text, without comments
proc commands {text firstline path} {
    set found {}
    set chunk ""
    set comment 0
    set number [expr {$firstline - 1}]
    foreach line [split $text \n] {
        incr number
        if {$comment} {
            set comment [regexp {(^|[^\\])(\\\\)*\\$} $line]
            continue
        }
        if {$chunk eq ""} {
            set trimmed [string trimleft $line]
            if {$trimmed eq ""} {
                continue
            }
            if {[string index $trimmed 0] eq "#"} {
                set comment [regexp {(^|[^\\])(\\\\)*\\$} $line]
                continue
            }
            set start $number
            set chunk $line
        } else {
            append chunk \n $line
        }
        if {[info complete $chunk\n]} {
            lappend found $start $chunk
            set chunk ""
        }
    }
    if {$chunk ne ""} {
        error "structure counts: $path:$start: command not complete at the end of the file"
    }
    return $found
}

# a text with its comment lines left empty, so that offsets keep their lines
proc uncommented {text} {
    set lines {}
    foreach line [split $text \n] {
        lappend lines [expr {[string match "#*" [string trimleft $line]] ? "" : $line}]
    }
    join $lines \n
}

# names

proc normal {namespace} {
    regsub {^::} $namespace {} namespace
    regsub {^whet::} $namespace {} namespace
    return $namespace
}

proc qualifier {name} {
    set at [string last :: $name]
    if {$at < 0} {
        return ""
    }
    return [string range $name 0 $at-1]
}

proc join_namespace {outer inner} {
    if {[string match ::* $inner]} {
        return [string range $inner 2 end]
    }
    if {$outer eq ""} {
        return $inner
    }
    return ${outer}::$inner
}

proc shown {namespace} {
    expr {$namespace eq "" ? "::" : $namespace}
}

# walking a tree

# procedures go to ::procedures as dicts, namespace scripts to ::scripts, namespaces to ::spaces
proc walk {text firstline path namespace} {
    foreach {line command} [commands $text $firstline $path] {
        set words [words_from $command 0 4]
        set first [lindex $words 0]
        if {$first eq "proc" && [llength $words] == 4 && [string index [lindex $words 3] 0] eq "\{"} {
            set full [join_namespace $namespace [lindex $words 1]]
            set space [normal [qualifier $full]]
            set tail [namespace tail $full]
            if {$space ne ""} {
                dict set ::spaces $space 1
            }
            lappend ::procedures [dict create namespace $space name [expr {$space eq "" ? "::$tail" : "${space}::$tail"}] \
                path $path line $line length [llength [split $command \n]] text $command]
        } elseif {$first eq "namespace" && [lindex $words 1] eq "eval" && [llength $words] == 4
                && [string index [lindex $words 3] 0] eq "\{"} {
            set inner [join_namespace $namespace [lindex $words 2]]
            if {[normal $inner] ne ""} {
                dict set ::spaces [normal $inner] 1
            }
            set body [lindex $words 3]
            set offset [string first $body $command]
            set bodyline [expr {$line + [regexp -all \n [string range $command 0 $offset]]}]
            walk [string range $body 1 end-1] $bodyline $path $inner
        } else {
            lappend ::scripts [dict create namespace [normal $namespace] path $path line $line text $command]
        }
    }
}

# dict sites: each as its operation, its first key or keys, and its offset
proc dict_sites {text} {
    set text [uncommented $text]
    set sites {}
    set pattern {(?:^|[\n\[;\{])[ \t]*dict[ \t]+(get|exists|with|set|lappend|incr|append|create|replace)(?=[\s\]\\;]|$)}
    foreach {match operation} [regexp -all -indices -inline $pattern $text] {
        set name [string range $text {*}$operation]
        set after [expr {[lindex $match 1] + 1}]
        switch -- $name {
            get - exists {
                set words [words_from $text $after 2]
                set keys [lrange $words 1 1]
                set kind read
            }
            with {
                set words [words_from $text $after 3]
                set keys [expr {[llength $words] == 3 ? [lrange $words 1 1] : {}}]
                set kind read
            }
            set - lappend - incr - append {
                set keys [lrange [words_from $text $after 2] 1 1]
                set kind write
            }
            create - replace {
                set words [words_from $text $after 10000]
                if {$name eq "replace"} {
                    set words [lrange $words 1 end]
                }
                set keys {}
                foreach {key value} $words {
                    if {[string match "\{\\*\}*" $key]} {
                        break
                    }
                    lappend keys $key
                }
                set kind write
            }
        }
        foreach key $keys {
            if {[plain $key]} {
                lappend sites $kind $key [lindex $match 0]
            }
        }
    }
    return $sites
}

proc line_at {text offset firstline} {
    expr {$firstline + [regexp -all \n [string range $text 0 $offset]]}
}

# the counts

proc count {tree} {
    set ::procedures {}
    set ::scripts {}
    set ::spaces [dict create]
    set files [tree_files $tree]
    foreach path $files {
        set relative [string range $path [string length $tree]+1 end]
        walk [slurp $path] 1 $relative ""
    }

    # long procedures
    set long {}
    foreach procedure $::procedures {
        if {[dict get $procedure length] > 60} {
            lappend long [list [dict get $procedure length] [dict get $procedure name] \
                [dict get $procedure path]:[dict get $procedure line]]
        }
    }
    set long [lsort -integer -decreasing -index 0 [lsort -index 1 $long]]

    # keys written per namespace, reads per procedure
    set written [dict create]
    set reads {}
    foreach item [concat $::procedures $::scripts] {
        set text [dict get $item text]
        foreach {kind key offset} [dict_sites $text] {
            if {$kind eq "write"} {
                dict set written $key [dict get $item namespace] 1
            } elseif {[dict exists $item name]} {
                lappend reads [list [dict get $item namespace] [dict get $item name] $key \
                    [dict get $item path]:[line_at $text $offset [dict get $item line]]]
            }
        }
    }
    set crossing {}
    set pairs [dict create]
    foreach read $reads {
        lassign $read space name key place
        if {![dict exists $written $key] || [dict exists $written $key $space]} {
            continue
        }
        set writers [lsort [lmap writer [dict keys [dict get $written $key]] {shown $writer}]]
        lappend crossing [list [shown $space] $name $key $writers $place]
        foreach writer $writers {
            dict incr pairs "[shown $space] $writer"
        }
    }

    # calls between namespaces
    set calls [dict create]
    set pattern {(?:^|[^A-Za-z0-9_:$])((?:::)?[A-Za-z0-9_]+(?:::[A-Za-z0-9_]+)+)}
    foreach procedure $::procedures {
        set caller [dict get $procedure namespace]
        if {$caller eq ""} {
            continue
        }
        foreach {all word} [regexp -all -inline $pattern [uncommented [dict get $procedure text]]] {
            set callee [normal [qualifier $word]]
            if {$callee ne $caller && [dict exists $::spaces $callee]} {
                dict lappend calls "$caller $callee" "[dict get $procedure name] ${callee}::[namespace tail $word]"
            }
        }
    }
    set both {}
    foreach pair [lsort [dict keys $calls]] {
        lassign $pair first second
        if {[string compare $first $second] < 0 && [dict exists $calls "$second $first"]} {
            lappend both [list $first $second [dict get $calls $pair] [dict get $calls "$second $first"]]
        }
    }

    dict create files [llength $files] procedures [llength $::procedures] \
        namespaces [lsort [dict keys $::spaces]] long $long crossing $crossing pairs $pairs both $both
}

proc print {tree counts} {
    dict with counts {}
    puts "tree $tree"
    puts "files $files, procedures $procedures, namespaces [llength $namespaces]: $namespaces"
    puts ""
    puts "procedures over 60 lines: [llength $long]"
    foreach item $long {
        puts [format "    %4d  %-36s %s" {*}$item]
    }
    puts ""
    puts "cross-namespace dict reads: [llength $crossing]"
    foreach item [lsort -index 4 -dictionary $crossing] {
        lassign $item space name key writers place
        puts [format "    %-36s %-20s written in %-24s %s" $name $key [join $writers ,] $place]
    }
    puts "  reads per pair (reading namespace, writing namespace)"
    foreach pair [lsort [dict keys $pairs]] {
        puts [format "    %-14s %-14s %4d" {*}$pair [dict get $pairs $pair]]
    }
    puts ""
    puts "bidirectional namespace pairs: [llength $both]"
    foreach item $both {
        lassign $item first second forth back
        puts "    $first $second: [llength $forth] words of $second in $first (first [lindex $forth 0]),\
            [llength $back] of $first in $second (first [lindex $back 0])"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh reports/structure-counts.tcl TREE"
        exit 2
    }
    set tree [file normalize [lindex $argv 0]]
    if {[catch {count $tree} counts]} {
        puts stderr $counts
        exit 1
    }
    print $tree $counts
}
