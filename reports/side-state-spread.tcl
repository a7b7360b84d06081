# Generates the tables of reports/side-state-spread.md.
#   tclsh reports/side-state-spread.tcl BUILD CORNER CELL
# Reads the probe pass (pass 3, after the truth table and sizing) of one cell's session in
# BUILD/runs/CORNER/plain/sky130_fd_sc_hd__CELL: its block for the points of each arc and side
# state, and its measures from the session's log up to the pass's end marker. For each arc
# and table it prints the largest spread between the fastest and slowest side state at one
# probe point, in ps and as a share of the fastest state's value where that is positive.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh reports/side-state-spread.tcl BUILD CORNER CELL"
    exit 2
}
lassign $argv build corner cell
set folder [file join $build runs $corner plain sky130_fd_sc_hd__$cell]
set probe_pass 3

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the points of each arc and side state, in the order that names them
set points [dict create]
set listing ""
foreach line [split [slurp [file join $folder pass$probe_pass.txt]] \n] {
    if {[regexp {^\* (\S+) to (\S+), side state ([0-9]+), at (\S+), ([0-9]+) points$} $line -> input output state tag count]} {
        if {$count != 9} {
            error "pass $probe_pass lists $count points for $input to $output, side state $state, not the nine probes"
        }
        set listing [list $tag $input.$output $state]
        continue
    }
    if {[regexp {^compose run_(slews|loads) values (.*)$} $line -> axis values]} {
        if {$listing eq ""} {
            error "pass $probe_pass has points outside an arc's listing"
        }
        dict set points {*}$listing $axis $values
    }
}
if {[dict size $points] == 0} {
    error "pass $probe_pass of $cell lists no points"
}

# the probe pass's measures: the log between the ends of passes 2 and 3
set log [slurp [file join $folder ngspice.log]]
set from [string first "\nwhet-end-[expr {$probe_pass - 1}]\n" $log]
set to [string first "\nwhet-end-$probe_pass\n" $log]
if {$from < 0 || $to < 0} {
    error "the log of $cell has no end marker of pass [expr {$probe_pass - 1}] or $probe_pass"
}
set values [dict create]
foreach line [split [string range $log $from $to] \n] {
    if {![regexp {^(\S+:\S+) = (\S+)$} $line -> name value]} {
        continue
    }
    set fields [whet::measure::fields $name]
    set kind [dict get $fields kind]
    if {$kind ni {cell_rise cell_fall rise_transition fall_transition}} {
        continue
    }
    if {![string is double -strict $value]} {
        error "$name is '$value'"
    }
    set group_key [whet::measure::group_key $fields]
    dict set values [dict get $fields tag] $group_key $kind [dict get $fields point] [dict get $fields state] $value
}

puts "| arc | table | states | largest spread (ps) | at | largest spread (%) | at |"
puts "|---|---|---|---|---|---|---|"
dict for {tag arcs} $values {
    dict for {group_key kinds} $arcs {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set widest {0 0 -}
            set relative {0 0 -}
            dict for {point states} [dict get $kinds $kind] {
                set list [dict values $states]
                set fast [tcl::mathfunc::min {*}$list]
                set slow [tcl::mathfunc::max {*}$list]
                set state [lindex [dict keys $states] 0]
                set slew [lindex [dict get $points $tag $group_key $state slews] $point]
                set load [lindex [dict get $points $tag $group_key $state loads] $point]
                set where [format "%.4g ps, %.4g fF: %.2f to %.2f ps" [expr {$slew * 1e12}] [expr {$load * 1e15}] \
                    [expr {$fast * 1e12}] [expr {$slow * 1e12}]]
                set spread [expr {($slow - $fast) * 1e12}]
                set share [expr {100.0 * ($slow - $fast) / $fast}]
                if {$spread > [lindex $widest 0]} {
                    set widest [list $spread $share $where]
                }
                # a share is taken only over a positive fastest value, since a delay can be negative
                if {$fast > 0 && $share > [lindex $relative 1]} {
                    set relative [list $spread $share $where]
                }
            }
            puts [format "| %s | %s | %d | %.3f | %s | %.1f%% | %s |" $group_key $kind [dict size $states] \
                [lindex $widest 0] [lindex $widest 2] [lindex $relative 1] [lindex $relative 2]]
        }
    }
}
