# Generates the table of reports/ff-probe.md from the signoff reports that reports/ff-probe.sh
# leaves in each worktree.
#   tclsh reports/ff-probe.tcl REVISION=WORKTREE ...
# For each revision it prints inv_1's rise delay and slew at signoff's grid point against
# signoff's own ngspice run, their share of the arc bound (5% of the ngspice value or 2 ps,
# whichever is larger), and the kit median of the two cells.
package require json

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh reports/ff-probe.tcl REVISION=WORKTREE ..."
    exit 2
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

puts "| revision | inv_1 rise delay (ps) | share | inv_1 rise slew (ps) | share | kit median | verdict |"
puts "|---|---|---|---|---|---|---|"
foreach pair $argv {
    if {![regexp {^([0-9a-f]+)=(.+)$} $pair -> revision tree]} {
        error "'$pair' is not REVISION=WORKTREE"
    }
    set report [json::json2dict [slurp [file join $tree build signoff ff-probe report.json]]]
    set checks [dict get $report checks]
    set row [list $revision]
    foreach kind {delay slew} {
        set name sky130_fd_sc_hd__inv_1/ff_n40C_1v95/$kind/A-Y/rise
        set found {}
        foreach item [dict get $checks arcs items] {
            if {[dict get $item name] eq $name} {
                set found $item
            }
        }
        if {$found eq ""} {
            error "$revision: signoff's report has no item $name"
        }
        set table [dict get $found table_ps]
        set ngspice [tcl::mathfunc::max {*}[dict get $found ngspice_ps]]
        set bound [expr {max(0.05 * $ngspice, 2.0)}]
        lappend row [format "%.2f against %.2f (%+.2f%%)" $table $ngspice [expr {100.0 * ($table - $ngspice) / $ngspice}]] \
            [format %+.2f [expr {($table - $ngspice) / $bound}]]
    }
    set figures [dict get $checks reference figures]
    if {![dict exists $figures kit_median_error_ff_n40C_1v95_plain_pct value]} {
        error "$revision: signoff's report has no kit median at ff_n40C_1v95"
    }
    lappend row [format %.2f%% [dict get $figures kit_median_error_ff_n40C_1v95_plain_pct value]] [dict get $report verdict]
    puts "| [join $row { | }] |"
}
