package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set scratch [file join [temporaryDirectory] files-[pid]]
file delete -force $scratch
file mkdir $scratch

proc written {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# key files

test files-keys-read {rows read as line, key and the rest of the line, blank and comment lines skipped} -body {
    whet::files::key_lines [written keys "# bounds\n\nalpha 5\n  beta\t2  # note\r\ngamma 1.50 1.20\n"] bounds
} -result {{3 alpha 5} {4 beta 2} {5 gamma {1.50 1.20}}}

test files-keys-whole {with whole comments a # inside a value is kept} -body {
    whet::files::key_lines [written whole "# rows\nbuild:x  issue #24 open\n"] list -comments whole
} -result {{2 build:x {issue #24 open}}}

test files-keys-trailing-empty {a key whose value is only a trailing comment has no value} -body {
    whet::files::key_lines [written trailing "alpha 5\nbeta # none\n"] bounds
} -returnCodes error -match glob -result {*/trailing:2: key beta has no value}

test files-keys-no-value {a key alone names file and line} -body {
    whet::files::key_lines [written bare "alpha 5\n\nbeta\n"] bounds
} -returnCodes error -match glob -result {*/bare:3: key beta has no value}

test files-keys-repeated {a repeated key names both lines} -body {
    whet::files::key_lines [written repeated "alpha 5\nbeta 2\nalpha 6\n"] bounds
} -returnCodes error -match glob -result {*/repeated:3: key alpha repeated, first on line 1}

test files-keys-repeats-allowed {with repeats allowed a repeated key reads as two rows} -body {
    whet::files::key_lines [written allowed "alpha 5\nalpha 6\n"] bounds -repeats allowed
} -result {{1 alpha 5} {2 alpha 6}}

test files-keys-missing {a missing file names what it is} -body {
    whet::files::key_lines [file join $scratch absent] "corner spec"
} -returnCodes error -match glob -result {cannot read corner spec */absent: *}

test files-keys-option {an unknown option or style is refused} -body {
    list [catch {whet::files::key_lines [written option "a 1\n"] x -comments none} first] $first \
        [catch {whet::files::key_lines [written option "a 1\n"] x -quoting on} second]
} -result {1 {key file option '-comments none' is none of -comments trailing|whole, -repeats refused|allowed} 1}

# whole-file writes

test files-write-whole {a file is replaced whole and no part is left} -body {
    set path [file join $scratch replaced.txt]
    whet::files::write_whole $path "first\n"
    list [file tail [whet::files::write_whole $path "second\n"]] [slurp $path] \
        [glob -nocomplain -tails -directory $scratch .replaced.txt.*]
} -result {replaced.txt {second
} {}}

test files-write-part {a part is written beside its place under a hidden name with the process id} -body {
    set part [whet::files::write_part [file join $scratch beside.txt] "text\n"]
    list [file tail $part] [slurp $part] [file exists [file join $scratch beside.txt]]
} -result [list .beside.txt.[pid].part "text\n" 0]

test files-write-folder {a place taken by a folder is refused and the folder is left alone} -body {
    set path [file join $scratch taken]
    file mkdir $path
    list [catch {whet::files::write_whole $path "text\n"} message] $message [file isdirectory $path] \
        [glob -nocomplain -tails -directory $scratch .taken.*]
} -match glob -result {1 {*/taken is a folder} 1 {}}

test files-write-unwritable {a part that can't be opened fails, the earlier file stays and no part is left} -body {
    set path [file join $scratch kept.txt]
    whet::files::write_whole $path "earlier\n"
    file mkdir [file join $scratch .kept.txt.[pid].part]
    list [catch {whet::files::write_whole $path "later\n"}] [slurp $path] [glob -nocomplain -tails -directory $scratch .kept.txt.*]
} -result {1 {earlier
} {}}

file delete -force $scratch
cleanupTests
