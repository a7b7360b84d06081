# Generates the table of reports/timestep-trial.md.
#   taskset -c 4,5 tclsh reports/timestep-trial.tcl FOLDER CELL ...
# Each cell runs in one live session at tt_025C_1v80: its sizing pass, then the 49 grid points
# and 36 centres of its first grid three times, with the time step of every point at a
# twentieth (as Whet runs it), a fortieth and a tenth of the shorter of ramp and estimated
# output slew. The step is rewritten in the block text, so the package runs unchanged.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh reports/timestep-trial.tcl FOLDER CELL ..."
    exit 2
}
set argv [lassign $argv folder]
set divisors {20 40 10}

proc session_of {name} {
    global root
    set paths [whet::kit::paths sky130_fd_sc_hd]
    set header [whet::kit::header [file join [dict get $paths libdir] sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set cells [whet::cell::load [file join $root cells sky130_fd_sc_hd.cells]]
    set session [whet::deck::session $name [dict get $cells $name] [whet::kit::pins [dict get $paths netlist] $name] \
        {spec tt_025C_1v80 process tt temperature 25 supplies 1.8} $paths $header [whet::table::grid]]
    if {[llength [dict get $session arcs]] != 1 || [llength [dict get [lindex [dict get $session arcs] 0] states]] != 1} {
        error "$name: the trial takes a cell of one arc and one side state"
    }
    return $session
}

# the points block with its step at a DIVISOR-th; every step line of a point must change
proc with_step {block divisor} {
    set lines [regexp -all -line -inline {^\s*let step = .* / 20$} $block]
    if {[llength $lines] != 2} {
        error "expected the two step lines of a point in the block, found [llength $lines]"
    }
    regsub -all -line {^(\s*let step = .*) / 20$} $block "\\1 / $divisor" block
    return $block
}

# sizing first, then the same points at each divisor in turn
proc trial_next {name last} {
    global trial divisors
    set session [dict get $trial $name session]
    if {$last eq ""} {
        return [whet::control::block [dict merge $session {pass sizing}]]
    }
    set pass [dict get $last pass]
    if {$pass == 1} {
        set axes [whet::table::size $session [dict get $last values]]
        set group_key [whet::measure::group_key [lindex [dict get $session arcs] 0]]
        set output [dict get [lindex [dict get $session arcs] 0] output]
        set slews [dict get $axes 1v80 $output slews]
        set loads [dict get $axes 1v80 $output loads]
        set points {}
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $slew $load]
            }
        }
        foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] {
            foreach near [lrange $loads 0 end-1] far [lrange $loads 1 end] {
                lappend points [list [whet::table::centre $low $high] [whet::table::centre $near $far]]
            }
        }
        set grid [dict merge $session [dict create pass points axes $axes runs [list 1v80 [list $group_key [list 0 $points]]]]]
        dict set trial $name points $points
        set request [whet::control::block $grid]
        dict set trial $name block [dict get $request block]
        dict set trial $name expected [dict get $request expected]
    } else {
        dict set trial $name values [lindex $divisors [expr {$pass - 2}]] [dict get $last values]
    }
    if {$pass - 1 >= [llength $divisors]} {
        return ""
    }
    set divisor [lindex $divisors [expr {$pass - 1}]]
    return [dict create block [with_step [dict get $trial $name block] $divisor] expected [dict get $trial $name expected]]
}

set paths [whet::kit::paths sky130_fd_sc_hd]
set trial [dict create]
set jobs {}
file delete -force $folder
foreach cell $argv {
    set name sky130_fd_sc_hd__$cell
    dict set trial $name session [session_of $name]
    lappend jobs [dict create name $name folder [file join $folder $cell] \
        circuit [whet::deck::circuit [dict get $trial $name session]] files {} \
        spiceinit [dict get $paths spinit] next trial_next]
}
set results [whet::run::sessions $jobs 2 [file join $folder cache]]

puts "| cell | step | values | largest change (%) | at | largest change (ps) | at |"
puts "|---|---|---|---|---|---|---|"
foreach cell $argv {
    set name sky130_fd_sc_hd__$cell
    set result [dict get $results $name]
    if {[dict get $result status] ne "ok"} {
        error "$cell: [dict get $result error]"
    }
    set base [dict get $trial $name values 20]
    set points [dict get $trial $name points]
    foreach divisor [lrange $divisors 1 end] {
        set values [dict get $trial $name values $divisor]
        set count 0
        set worst_pct {0 0 -}
        set worst_ps {0 0 -}
        dict for {measure value} $base {
            set fields [whet::measure::fields $measure]
            if {[string match charge* [dict get $fields kind]]} {
                continue
            }
            incr count
            set other [dict get $values $measure]
            set ps [expr {($other - $value) * 1e12}]
            set pct [expr {100.0 * ($other - $value) / abs($value)}]
            lassign [lindex $points [dict get $fields point]] slew load
            set where [format "%s at %.4g ps, %.4g fF (%.2f ps)" [dict get $fields kind] \
                [expr {$slew * 1e12}] [expr {$load * 1e15}] [expr {$value * 1e12}]]
            if {abs($pct) > abs([lindex $worst_pct 0])} {
                set worst_pct [list $pct $ps $where]
            }
            if {abs($ps) > abs([lindex $worst_ps 1])} {
                set worst_ps [list $pct $ps $where]
            }
        }
        puts [format "| %s | 1/%d | %d | %+.2f%% (%+.2f ps) | %s | %+.2f ps (%+.2f%%) | %s |" $cell $divisor $count \
            [lindex $worst_pct 0] [lindex $worst_pct 1] [lindex $worst_pct 2] \
            [lindex $worst_ps 1] [lindex $worst_ps 0] [lindex $worst_ps 2]]
    }
}
foreach cell $argv {
    set result [dict get $results sky130_fd_sc_hd__$cell]
    set seconds [lmap pass [dict get $result passes] {format %.1f [dict get $pass seconds]}]
    puts "$cell: [dict get $result transients] transients, [dict get $result loads] model load, pass seconds $seconds"
}
