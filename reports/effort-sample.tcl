#!/usr/bin/env tclsh
# Generates the effort file sample that reports/README.md lists: the whole file but for the cells,
# of which it keeps one. The file must read back as JSON.
# usage: tclsh reports/effort-sample.tcl EFFORT_FILE CELL OUTPUT
package require json

lassign $argv source cell output
if {$output eq ""} {
    puts stderr "usage: tclsh reports/effort-sample.tcl EFFORT_FILE CELL OUTPUT"
    exit 1
}
set channel [open $source]
set lines [split [read $channel] \n]
close $channel

# one cell of the cells object, whose entries open at an indent of eight
set kept {}
set inside 0
set skipping 0
set found 0
foreach line $lines {
    if {[regexp {^    "cells"\s*: \{} $line]} {
        set inside 1
        lappend kept $line
        continue
    }
    if {$inside && [regexp {^    \}} $line]} {
        set inside 0
    }
    if {$inside && [regexp {^        "([^"]+)"\s*: \{} $line -> name]} {
        set skipping [expr {$name ne $cell}]
        if {!$skipping} {
            set found 1
        }
    }
    if {$inside && $skipping} {
        continue
    }
    if {$inside && [regexp {^        \},?$} $line]} {
        set line "        \}"
    }
    lappend kept $line
}
if {!$found} {
    puts stderr "$source has no cell $cell"
    exit 1
}
set text [join $kept \n]
if {[catch {json::json2dict $text} message]} {
    puts stderr "the sample of $source does not read back as JSON: $message"
    exit 1
}
set channel [open $output w]
puts -nonewline $channel $text
close $channel
