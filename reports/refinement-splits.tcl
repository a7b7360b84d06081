# Generates the tables of reports/refinement-splits.md.
#   tclsh reports/refinement-splits.tcl SPLITS CENTRES
# Reads the two logs that reports/refinement-splits.patch makes in a scratch copy of ef3ccfe.
lassign $argv splitpath centrepath

proc lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [lsearch -all -inline -not -exact [split $text \n] {}]
}

proc bucket {value edges labels} {
    foreach edge $edges label $labels {
        if {$edge eq "" || $value < $edge} {
            return $label
        }
    }
}

# points per pass and round
set points [dict create]
set misses {}
foreach line [lines $splitpath] {
    switch -- [lindex $line 0] {
        pass {
            lassign $line - label round what count
            dict incr points "$what, round $round" $count
            dict incr points "$what, all rounds" $count
        }
        miss {
            lappend misses [dict merge [dict create label [lindex $line 1] round [lindex $line 2]] [lrange $line 3 end]]
        }
    }
}
puts "## Points asked for after the probes"
puts ""
puts "| pass | points |"
puts "|---|---|"
foreach key [lsort [dict keys $points]] {
    puts "| $key | [dict get $points $key] |"
}

# misses by kind, axis, bound and place
set tally [dict create]
foreach miss $misses {
    set simulated [dict get $miss simulated]
    set rule [expr {0.025 * abs($simulated) < 1e-12 ? "1 ps floor" : "2.5%"}]
    set axis [expr {[dict get $miss split_slew] && [dict get $miss split_load] ? "both" :
        ([dict get $miss split_slew] ? "slew" : "load")}]
    set slew [bucket [expr {[dict get $miss slew] * 1e12}] {30 100 300 {}} {{below 30 ps} {30 to 100 ps} {100 to 300 ps} {300 ps and above}}]
    set load [bucket [expr {[dict get $miss load] * 1e15}] {2 10 50 {}} {{below 2 fF} {2 to 10 fF} {10 to 50 fF} {50 fF and above}}]
    foreach {heading value} [list kind [dict get $miss kind] "split axis" $axis "bound that ruled" $rule \
            "centre slew" $slew "centre load" $load round [dict get $miss round]] {
        set count 0
        if {[dict exists $tally $heading $value]} {
            set count [dict get $tally $heading $value]
        }
        dict set tally $heading $value [incr count]
    }
}
puts ""
puts "## Intervals past the refine bound ([llength $misses] in all)"
dict for {heading counts} $tally {
    puts ""
    puts "| $heading | intervals |"
    puts "|---|---|"
    foreach value [lsort [dict keys $counts]] {
        puts "| $value | [dict get $counts $value] |"
    }
}

# splits that every group of the output ran against those of the group that missed
set shared 0
set own 0
set groups [dict create]
set splits [dict create]
foreach miss $misses {
    set key [list [dict get $miss label] [dict get $miss output]]
    dict set groups $key [dict get $miss arc] 1
    foreach {flag axis value} [list split_slew slew [dict get $miss slew] split_load load [dict get $miss load]] {
        if {[dict get $miss $flag]} {
            dict set splits [list {*}$key [dict get $miss round]] [dict get $miss arc] $axis $value 1
        }
    }
}
dict for {key byarc} $splits {
    set slews [dict create]
    set loads [dict create]
    dict for {arc axes} $byarc {
        set s [expr {[dict exists $axes slew] ? [dict size [dict get $axes slew]] : 0}]
        set l [expr {[dict exists $axes load] ? [dict size [dict get $axes load]] : 0}]
        incr own [expr {8 * $s + 8 * $l + $s * $l}]
        if {$s} { set slews [dict merge $slews [dict get $axes slew]] }
        if {$l} { set loads [dict merge $loads [dict get $axes load]] }
    }
    set s [dict size $slews]
    set l [dict size $loads]
    set count [dict size [dict get $groups [lrange $key 0 1]]]
    incr shared [expr {$count * (8 * $s + 8 * $l + $s * $l)}]
}
puts ""
puts "## Grid points that the splits add, counted on an 8 x 8 table per group and chosen state"
puts ""
puts "| splits run by | points |"
puts "|---|---|"
puts "| every group of the output | $shared |"
puts "| the group that missed alone | $own |"

# the centre screen: an interval's centre is simulated only where the estimate reaches SHARE of
# the refine bound at its interpolated value in some kind
set judged [dict create]
foreach line [lines $centrepath] {
    lassign $line cell tag arc kind i j slews loads slew load simulated interpolated allowed alongslew alongload
    set key [list $cell $tag $arc $i $j $slews $loads]
    set refine [expr {max(0.025 * abs($interpolated), 1e-12)}]
    set estimate [expr {($alongslew + $alongload) / $refine}]
    set actual [expr {abs($interpolated - $simulated) / $refine}]
    if {[dict exists $judged $key]} {
        lassign [dict get $judged $key] e a
        set estimate [expr {max($e, $estimate)}]
        set actual [expr {max($a, $actual)}]
    }
    dict set judged $key [list $estimate $actual]
}
puts ""
puts "## Centres judged by the refine bound, against a screen at a share of it ([dict size $judged] judgements)"
puts ""
puts "| share | centres left to the estimate | of them past the refine bound | largest error among them, in refine bounds |"
puts "|---|---|---|---|"
foreach share {0.25 0.5 0.6 0.75 1.0} {
    set left 0
    set past 0
    set largest 0.0
    dict for {key pair} $judged {
        lassign $pair estimate actual
        if {$estimate < $share} {
            incr left
            if {$actual > 1} {
                incr past
            }
            set largest [expr {max($largest, $actual)}]
        }
    }
    puts [format "| %s | %d (%.0f%%) | %d | %.2f |" $share $left [expr {100.0 * $left / [dict size $judged]}] $past $largest]
}
