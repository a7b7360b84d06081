package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

# a 3 x 3 grid in steps of 10 ps and 1 fF
set units {1 2 4}
set slews [lmap x $units {expr {$x * 10e-12}}]
set loads [lmap y $units {expr {$y * 1e-15}}]
set axes [dict create 1v80 [dict create Y [dict create slews $slews loads $loads slope 1 intercept 0]]]

# A of !(A & (B ^ C)), a group of two side states of one sense, and an inverter's group
set arc {input A output Y timing_sense negative_unate arc_sense negative_unate states {{side {B 0 C 1} sense negative_unate} {side {B 1 C 0} sense negative_unate}}}
set inverter {input A output Y timing_sense negative_unate arc_sense negative_unate states {{side {} sense negative_unate}}}
set session [dict create cell sky130_fd_sc_hd__inv_1 arcs [list $inverter]]

proc number {value} {
    return [format %.9g $value]
}

# grid values of FUNCTION in ps over the units, with each centre at its bilinear value
proc sheet {function} {
    set sheet [dict create]
    foreach x $::units slew $::slews {
        foreach y $::units load $::loads {
            dict set sheet [whet::table::key $slew $load] [expr {[apply $function $x $y] * 1e-12}]
        }
    }
    foreach i {0 1} {
        foreach j {0 1} {
            set sum 0.0
            foreach x [lrange $::units $i $i+1] {
                foreach y [lrange $::units $j $j+1] {
                    set sum [expr {$sum + [apply $function $x $y]}]
                }
            }
            set slew [whet::table::centre [lindex $::slews $i] [lindex $::slews $i+1]]
            set load [whet::table::centre [lindex $::loads $j] [lindex $::loads $j+1]]
            dict set sheet [whet::table::key $slew $load] [expr {$sum / 4 * 1e-12}]
        }
    }
    return $sheet
}

# the inverter with KIND given by FUNCTION, every other kind flat at 50 ps, and the
# centre of interval I, J run at its bilinear value divided by RATIO
proc reviewed {kind function i j ratio} {
    set store [dict create]
    foreach other $whet::table::kinds {
        if {$other eq $kind} {
            set sheet [sheet $function]
        } else {
            set sheet [sheet {{x y} {expr {50.0}}}]
        }
        dict set store [list $other 1v80 A.Y.negative_unate 0] $sheet
    }
    set slew [whet::table::centre [lindex $::slews $i] [lindex $::slews $i+1]]
    set load [whet::table::centre [lindex $::loads $j] [lindex $::loads $j+1]]
    set key [whet::table::key $slew $load]
    set centre [dict get $store [list $kind 1v80 A.Y.negative_unate 0] $key]
    dict set store [list $kind 1v80 A.Y.negative_unate 0] $key [expr {$centre / $ratio}]
    return $store
}

# curved along one axis and straight along the other
set curved_slew {{x y} {expr {100 + 2.0 * $x * $x + 3.0 * $y}}}
set curved_load {{x y} {expr {100 + 3.0 * $x + 2.0 * $y * $y}}}

# the refine bound and the share of it at which a centre's estimate asks for its run
set screen [list [dict get [whet::table::settings] refine_bound] [dict get [whet::table::settings] screen_share]]

proc misses {store} {
    lmap miss [whet::table::review $store $::session $::axes $::chosen [dict get [whet::table::settings] refine_bound] $::screen] {
        dict with miss {list $kind $i $j $split_slew $split_load}
    }
}

# every kind of one side state of A to Y on the grid points, OFFSET ps above a plane
proc plane {store state_index offset} {
    foreach kind $whet::table::kinds {
        foreach x $::units slew $::slews {
            foreach y $::units load $::loads {
                dict set store [list $kind 1v80 A.Y.negative_unate $state_index] [whet::table::key $slew $load] \
                    [expr {(50 + 10 * $x + 5 * $y + $offset) * 1e-12}]
            }
        }
    }
    return $store
}

# geometric grid

test table-1.1 {ends are exact} -body {
    set values [whet::table::geometric 5e-12 1.5e-9 7]
    list [llength $values] [expr {[lindex $values 0] == 5e-12}] [expr {[lindex $values end] == 1.5e-9}]
} -result {7 1 1}

test table-1.2 {ratio is constant} -body {
    set values [whet::table::geometric 5e-12 1.5e-9 7]
    set ratio [expr {pow(300.0, 1.0 / 6)}]
    lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        expr {abs($high / $low / $ratio - 1) < 1e-12}
    }
} -result {1 1 1 1 1 1}

test table-1.3 {one point} -body {
    whet::table::geometric 5e-12 1.5e-9 1
} -returnCodes error -result {geometric grid needs two or more points between two increasing positive ends, got 1 from 5e-12 to 1.5e-9}

test table-1.4 {equal ends} -body {
    whet::table::geometric 5e-12 5e-12 7
} -returnCodes error -result {geometric grid needs two or more points between two increasing positive ends, got 7 from 5e-12 to 5e-12}

test table-1.5 {decreasing ends} -body {
    whet::table::geometric 1.5e-9 5e-12 7
} -returnCodes error -result {geometric grid needs two or more points between two increasing positive ends, got 7 from 1.5e-9 to 5e-12}

test table-1.6 {first pass grid} -body {
    set grid [whet::table::grid]
    set first [dict get $grid slews]
    list [llength $first] [expr {[lindex $first 0] == 5e-12}] [expr {[lindex $first end] == 1.5e-9}] \
        [expr {[dict get $grid load_min] == 0.5e-15}] [dict get $grid load_count]
} -result {7 1 1 1 7}

# bilinear interpolation

# f = 1 + 2x + 3y + 5xy + x^2 on uneven indices
set xs {0.5 1 2.5}
set ys {0.2 0.5 1.5 2}
set rows [lmap x $xs {lmap y $ys {expr {1.0 + 2 * $x + 3 * $y + 5 * $x * $y + $x * $x}}}]

test table-2.1 {exact at every grid point} -body {
    lmap x $xs {lmap y $ys {whet::table::interpolate $xs $ys $rows $x $y}}
} -result $rows

test table-2.2 {off the grid in both axes} -body {
    # corners 8 16 20 35.5 at u = v = 0.4
    set hand [expr {0.6 * 0.6 * 8 + 0.6 * 0.4 * 16 + 0.4 * 0.6 * 20 + 0.4 * 0.4 * 35.5}]
    list [number [whet::table::interpolate $xs $ys $rows 1.6 0.9]] [number $hand]
} -result {17.2 17.2}

test table-2.3 {last interval of both axes} -body {
    # corners 16 20 35.5 43.25 at u = 2/3, v = 0.6
    set u [expr {2.0 / 3}]
    set hand [expr {(1 - $u) * 0.4 * 16 + (1 - $u) * 0.6 * 20 + $u * 0.4 * 35.5 + $u * 0.6 * 43.25}]
    list [number [whet::table::interpolate $xs $ys $rows 2 1.8]] [number $hand]
} -result {32.9 32.9}

test table-2.4 {on the far edge of each axis} -body {
    lmap point {{2.5 1.8} {1.6 2} {2.5 2}} {number [whet::table::interpolate $xs $ys $rows {*}$point]}
} -result {40.15 29.3 43.25}

test table-2.5 {below the slew index} -body {
    whet::table::interpolate $xs $ys $rows 0.4 1
} -returnCodes error -result {0.4 lies outside the index 0.5 to 2.5}

test table-2.6 {past the load index} -body {
    whet::table::interpolate $xs $ys $rows 1 2.01
} -returnCodes error -result {2.01 lies outside the index 0.2 to 2}

test table-2.7 {index of one point} -body {
    whet::table::interpolate {1} $ys {{1 2 3 4}} 1 1
} -returnCodes error -result {interpolation needs an index of two or more points}

# slowest side state

proc pair {first second} {
    set key [whet::table::key 2e-11 2e-15]
    dict create {cell_rise 1v80 A.Y.negative_unate 0} [list $key $first] {cell_rise 1v80 A.Y.negative_unate 1} [list $key $second]
}

proc slowest {store {states {0 1}}} {
    set found [whet::table::slowest $store cell_rise 1v80 A.Y.negative_unate $states 2e-11 2e-15]
    if {$found eq ""} {
        return {}
    }
    lassign $found high spread slowest
    list [number $high] [number $spread] $slowest
}

test table-3.1 {first state slower} -body {
    slowest [pair 120e-12 100e-12]
} -result {1.2e-10 2e-11 0}

test table-3.2 {second state slower} -body {
    slowest [pair 100e-12 120e-12]
} -result {1.2e-10 2e-11 1}

test table-3.3 {tie} -body {
    slowest [pair 100e-12 100e-12]
} -result {1e-10 0 {0 1}}

proc three {values} {
    set store [dict create]
    foreach {state value} $values {
        dict set store [list cell_rise 1v80 A.Y.negative_unate $state] [whet::table::key 2e-11 2e-15] $value
    }
    return $store
}

test table-3.6 {of three states the slowest is found in either order, and a tie keeps the order of the states given} -body {
    list [slowest [three {0 10e-12 1 12e-12 2 11e-12}] {0 1 2}] [slowest [three {0 12e-12 1 10e-12 2 11e-12}] {0 1 2}] \
        [slowest [three {0 10e-12 1 12e-12 2 12e-12}] {0 1 2}] [slowest [three {0 10e-12 1 12e-12 2 12e-12}] {2 1 0}]
} -result {{1.2e-11 2e-12 1} {1.2e-11 2e-12 0} {1.2e-11 2e-12 {1 2}} {1.2e-11 2e-12 {2 1}}}

test table-3.7 {the kind asked for is the one compared} -body {
    whet::table::slowest [three {0 10e-12 1 12e-12}] cell_fall 1v80 A.Y.negative_unate {0 1} 2e-11 2e-15
} -result {}

test table-3.4 {state missing at the point} -body {
    set store [pair 100e-12 120e-12]
    dict set store {cell_rise 1v80 A.Y.negative_unate 1} [whet::table::key 2e-11 4e-15] 130e-12
    dict unset store {cell_rise 1v80 A.Y.negative_unate 1} [whet::table::key 2e-11 2e-15]
    slowest $store
} -result {}

test table-3.5 {matrix takes the slower state} -body {
    set store [plane [plane {} 0 0] 1 3]
    whet::table::matrix $store cell_rise 1v80 A.Y.negative_unate {0 1} $slews $loads
} -result [lmap x $units {lmap y $units {expr {(50 + 10 * $x + 5 * $y + 3) * 1e-12}}}]

test table-3.6 {matrix names the point a state misses} -body {
    set store [plane [plane {} 0 0] 1 3]
    dict unset store {cell_rise 1v80 A.Y.negative_unate 1} [whet::table::key 2e-11 4e-15]
    whet::table::matrix $store cell_rise 1v80 A.Y.negative_unate {0 1} $slews $loads
} -returnCodes error -result {A to Y negative_unate has no cell_rise at slew 2e-11, load 4e-15 for every side state}

test table-3.7 {matrix of the chosen state alone leaves the other out} -body {
    set store [plane [plane {} 0 0] 1 3]
    dict unset store {cell_rise 1v80 A.Y.negative_unate 1} [whet::table::key 2e-11 4e-15]
    lindex [whet::table::matrix $store cell_rise 1v80 A.Y.negative_unate {0} $slews $loads] 1 2
} -result [expr {(50 + 10 * 2 + 5 * 4) * 1e-12}]

# bounds

test table-4.1 {relative half bound} -body {
    list [whet::table::outside 410.1e-12 400e-12 [dict get [whet::table::settings] refine_bound]] \
        [whet::table::outside 409.9e-12 400e-12 [dict get [whet::table::settings] refine_bound]] \
        [whet::table::outside 389.9e-12 400e-12 [dict get [whet::table::settings] refine_bound]] \
        [whet::table::outside 390.1e-12 400e-12 [dict get [whet::table::settings] refine_bound]]
} -result {1 0 1 0}

test table-4.2 {absolute floor of the half bound} -body {
    list [whet::table::outside 21.01e-12 20e-12 [dict get [whet::table::settings] refine_bound]] \
        [whet::table::outside 20.99e-12 20e-12 [dict get [whet::table::settings] refine_bound]]
} -result {1 0}

test table-4.3 {relative arc bound} -body {
    list [whet::table::outside 420.1e-12 400e-12 [dict get [whet::table::settings] arc_bound]] \
        [whet::table::outside 419.9e-12 400e-12 [dict get [whet::table::settings] arc_bound]]
} -result {1 0}

test table-4.4 {absolute floor of the arc bound} -body {
    list [whet::table::outside 22.01e-12 20e-12 [dict get [whet::table::settings] arc_bound]] \
        [whet::table::outside 21.99e-12 20e-12 [dict get [whet::table::settings] arc_bound]]
} -result {1 0}

# bend

test table-5.1 {quadratic gives h^2 |f''| / 8} -body {
    # f'' = 6, widths 1 2 1
    set knots {1 2 4 5}
    set values [lmap x $knots {expr {3.0 * $x * $x - 2 * $x + 1}}]
    lmap k {0 1 2} {number [whet::table::bend $knots $values $k]}
} -result {0.75 3 0.75}

test table-5.2 {straight line} -body {
    set knots {1 2 4 5}
    set values [lmap x $knots {expr {2.0 * $x + 1}}]
    lmap k {0 1 2} {number [whet::table::bend $knots $values $k]}
} -result {0 0 0}

# review

set chosen {1v80 {A.Y.negative_unate 0}}

test table-6.1 {miss just past the half bound splits the curved slew axis} -body {
    misses [reviewed cell_fall $curved_slew 1 0 1.0251]
} -result {{cell_fall 1 0 1 0}}

test table-6.2 {miss just past the half bound splits the curved load axis} -body {
    misses [reviewed rise_transition $curved_load 0 1 1.0251]
} -result {{rise_transition 0 1 0 1}}

test table-6.3 {miss just inside the half bound} -body {
    misses [reviewed cell_fall $curved_slew 1 0 1.0249]
} -result {}

test table-6.4 {centre at its bilinear value} -body {
    misses [reviewed cell_rise $curved_slew 1 0 1]
} -result {}

test table-6.5 {missing run of a centre that the estimate asks for} -body {
    set store [reviewed cell_fall $curved_slew 1 0 1]
    set slew [whet::table::centre [lindex $slews 1] [lindex $slews 2]]
    set load [whet::table::centre [lindex $loads 1] [lindex $loads 2]]
    dict unset store {cell_rise 1v80 A.Y.negative_unate 0} [whet::table::key $slew $load]
    whet::table::review $store $session $axes $chosen [dict get [whet::table::settings] refine_bound] $screen
} -returnCodes error -result "sky130_fd_sc_hd__inv_1 A to Y: no centre run at slew [whet::table::centre 2e-11 4e-11], load [whet::table::centre 2e-15 4e-15]"

test table-6.6 {a centre that the estimate clears is neither asked for nor judged} -body {
    set store [reviewed cell_fall $curved_slew 0 0 1.5]
    set slew [whet::table::centre [lindex $slews 0] [lindex $slews 1]]
    set load [whet::table::centre [lindex $loads 0] [lindex $loads 1]]
    dict unset store {cell_rise 1v80 A.Y.negative_unate 0} [whet::table::key $slew $load]
    misses $store
} -result {}

# refine

# the axes after one round, the grid points that round runs, and the centres that follow once
# those points hold values
proc refined {store} {
    set misses [whet::table::review $store $::session $::axes $::chosen [dict get [whet::table::settings] refine_bound] $::screen]
    set axes [whet::table::refine $::axes $misses]
    set grid [whet::table::grid_runs $store $::session $axes $::chosen]
    foreach point [dict get $grid 1v80 A.Y.negative_unate 0] {
        foreach kind $whet::table::kinds {
            dict set store [list $kind 1v80 A.Y.negative_unate 0] [whet::table::key {*}$point] 60e-12
        }
    }
    set centres [whet::table::centre_runs $store $::session $axes $::chosen $::screen]
    set axis [whet::table::axis $axes 1v80 $::inverter]
    list [dict get $axis slews] [dict get $axis loads] [dict get $grid 1v80 A.Y.negative_unate 0] [dict get $centres 1v80 A.Y.negative_unate 0]
}

test table-7.1 {slew split adds three grid points and four centres} -body {
    set added [whet::table::centre 2e-11 4e-11]
    set centres [list [whet::table::centre 1e-15 2e-15] [whet::table::centre 2e-15 4e-15]]
    set expected [list [list 1e-11 2e-11 $added 4e-11] $loads \
        [list [list $added 1e-15] [list $added 2e-15] [list $added 4e-15]] [list \
        [list [whet::table::centre 2e-11 $added] [lindex $centres 0]] \
        [list [whet::table::centre 2e-11 $added] [lindex $centres 1]] \
        [list [whet::table::centre $added 4e-11] [lindex $centres 0]] \
        [list [whet::table::centre $added 4e-11] [lindex $centres 1]]]]
    set result [refined [reviewed cell_fall $curved_slew 1 0 1.0251]]
    list [expr {$result eq $expected}] [llength [lindex $result 2]] [llength [lindex $result 3]]
} -result {1 3 4}

test table-7.2 {load split adds three grid points and four centres} -body {
    set added [whet::table::centre 2e-15 4e-15]
    set centres [list [whet::table::centre 1e-11 2e-11] [whet::table::centre 2e-11 4e-11]]
    set expected [list $slews [list 1e-15 2e-15 $added 4e-15] \
        [list [list 1e-11 $added] [list 2e-11 $added] [list 4e-11 $added]] [list \
        [list [lindex $centres 0] [whet::table::centre 2e-15 $added]] \
        [list [lindex $centres 0] [whet::table::centre $added 4e-15]] \
        [list [lindex $centres 1] [whet::table::centre 2e-15 $added]] \
        [list [lindex $centres 1] [whet::table::centre $added 4e-15]]]]
    set result [refined [reviewed rise_transition $curved_load 0 1 1.0251]]
    list [expr {$result eq $expected}] [llength [lindex $result 2]] [llength [lindex $result 3]]
} -result {1 3 4}

test table-7.3 {a new point already in the store is not run again} -body {
    set store [reviewed cell_fall $curved_slew 1 0 1.0251]
    set added [whet::table::centre 2e-11 4e-11]
    foreach kind $whet::table::kinds {
        dict set store [list $kind 1v80 A.Y.negative_unate 0] [whet::table::key $added 2e-15] 110e-12
    }
    set points [lindex [refined $store] 2]
    list [llength $points] [expr {[list $added 2e-15] in $points}]
} -result {2 0}

test table-7.4 {a split goes into the axes of the group that missed, and the output's other group keeps its own, in either order} -body {
    set group_miss [dict create tag 1v80 output Y arc A.Y.negative_unate slew 3e-11 load 3e-15 split_slew 1 split_load 0]
    set group_b {input B output Y timing_sense negative_unate arc_sense negative_unate states {{side {} sense negative_unate}}}
    set result {}
    foreach group_first [list $group_miss [dict replace $group_miss arc B.Y.negative_unate split_slew 0 split_load 1]] {
        set group_refined [whet::table::refine $axes [list $group_first]]
        lappend result [lmap group_arc [list $inverter $group_b] {whet::table::axis $group_refined 1v80 $group_arc}] \
            [dict get $group_refined 1v80 Y slews] [dict get $group_refined 1v80 Y loads]
    }
    set result
} -result [list [list [list slews {1e-11 2e-11 3e-11 4e-11} loads $loads] [list slews $slews loads $loads]] $slews $loads \
    [list [list slews $slews loads $loads] [list slews $slews loads {1e-15 2e-15 3e-15 4e-15}]] $slews $loads]

# collect

set collected [dict create derate 1.0 runs {1v80 {A.Y.negative_unate {0 {{3e-11 3e-15} {2e-11 4e-15}} 1 {{1e-11 1e-15}}}}}]

test table-8.1 {each value is filed under its kind, state and listed point} -body {
    set values {
        cell_rise:1v80:A.Y.negative_unate:0:1 1.1e-10
        cell_rise:1v80:A.Y.negative_unate:0:0 1.3e-10
        charge_rise:1v80:A.Y.negative_unate:0:1 -3.7e-15
        fall_transition:1v80:A.Y.negative_unate:1:0 4e-11
        cmax:1v80:A.Y.negative_unate:0 1e-13
    }
    whet::table::collect {} $collected $values
} -result {{cell_rise 1v80 A.Y.negative_unate 0} {{2.000000e-11 4.000000e-15} 1.1e-10 {3.000000e-11 3.000000e-15} 1.3e-10} {charge_rise 1v80 A.Y.negative_unate 0} {{2.000000e-11 4.000000e-15} -3.7e-15} {fall_transition 1v80 A.Y.negative_unate 1} {{1.000000e-11 1.000000e-15} 4e-11}}

test table-8.2 {later pass adds to the store} -body {
    set store [whet::table::collect {} $collected {cell_rise:1v80:A.Y.negative_unate:0:0 1e-10}]
    dict size [dict get [whet::table::collect $store $collected {cell_rise:1v80:A.Y.negative_unate:0:1 1.3e-10}] {cell_rise 1v80 A.Y.negative_unate 0}]
} -result 2

test table-8.3 {a state that the pass did not run is refused} -body {
    whet::table::collect {} $collected {cell_rise:1v80:A.Y.negative_unate:2:0 1.1e-10}
} -returnCodes error -result {measure cell_rise:1v80:A.Y.negative_unate:2:0 belongs to no run of the pass}

test table-8.4 {a point past the run's list is refused} -body {
    whet::table::collect {} $collected {cell_rise:1v80:A.Y.negative_unate:1:1 1.1e-10}
} -returnCodes error -result {measure cell_rise:1v80:A.Y.negative_unate:1:1 lies past the 1 points of its run}

# the input ramp lasts the table slew times the derate between the slew thresholds, so a stage
# whose output has the same time between those thresholds has its own input slew as its
# transition, whatever the derate
test table-8.5 {a transition is its time between the slew thresholds over the derate} -body {
    set header [whet::kit::header [file join $root tests cases kit-header-derate.lib]]
    set derate [dict get $header slew_derate_from_library]
    set thresholds [whet::deck::thresholds $header]
    set span [expr {[dict get $thresholds slew_upper_rise] - [dict get $thresholds slew_lower_rise]}]
    set slew [lindex $slews 1]
    set measured [expr {$slew * [whet::deck::ramp $header] * $span}]
    set store [whet::table::collect {} [dict replace $collected derate $derate runs [list 1v80 [list A.Y.negative_unate [list 0 [list [list $slew 1e-15]]]]]] \
        [list rise_transition:1v80:A.Y.negative_unate:0:0 $measured cell_rise:1v80:A.Y.negative_unate:0:0 $measured]]
    list $derate [number [expr {$measured / $slew}]] \
        [number [dict get $store {rise_transition 1v80 A.Y.negative_unate 0} [whet::table::key $slew 1e-15]]] \
        [number [dict get $store {cell_rise 1v80 A.Y.negative_unate 0} [whet::table::key $slew 1e-15]]]
} -result {0.5 0.5 2e-11 1e-11}

# sizing: the load axis comes from the arc and side state that reaches the largest slew first

set sizedsession [dict create cell sky130_fd_sc_hd__test supplies 1.8 outputs Y \
    slews $slews load_min 1e-15 load_count 3 arcs [list $arc [dict replace $inverter input B]]]

proc sizing {cmax0 cmax1 cmaxb} {
    set values [dict create]
    foreach {input state cmax slope} [list A 0 $cmax0 1e4 A 1 $cmax1 2e4 B 0 $cmaxb 3e4] {
        dict set values cmax:1v80:$input.Y.negative_unate:$state $cmax
        dict set values slope:1v80:$input.Y.negative_unate:$state $slope
        dict set values intercept:1v80:$input.Y.negative_unate:$state 1e-12
    }
    set axis [dict get [whet::table::size $::sizedsession $values] 1v80 Y]
    list [number [lindex [dict get $axis loads] end]] [dict get $axis sized_by] [number [dict get $axis slope]]
}

test table-10.1 {the slower side state of an arc sizes the load axis} -body {
    list [sizing 80e-15 60e-15 90e-15] [sizing 60e-15 80e-15 90e-15]
} -result {{6e-14 {A.Y.negative_unate 1} 20000} {6e-14 {A.Y.negative_unate 0} 10000}}

test table-10.2 {the slower arc sizes the load axis, in both orders} -body {
    list [sizing 80e-15 90e-15 70e-15] [sizing 70e-15 90e-15 80e-15]
} -result {{7e-14 {B.Y.negative_unate 0} 30000} {7e-14 {A.Y.negative_unate 0} 10000}}

# the window line of each group, from its own slowest state
proc group_lines {cmax0 cmax1} {
    set values [dict create]
    foreach {input state cmax slope intercept} [list A 0 $cmax0 1e4 1e-12 A 1 $cmax1 2e4 2e-12 B 0 50e-15 3e4 3e-12] {
        dict set values cmax:1v80:$input.Y.negative_unate:$state $cmax
        dict set values slope:1v80:$input.Y.negative_unate:$state $slope
        dict set values intercept:1v80:$input.Y.negative_unate:$state $intercept
    }
    dict get [whet::table::size $::sizedsession $values] 1v80 Y lines
}

test table-10.7 {each group's window line is its slower state's, in both orders, beside the output's slowest} -body {
    list [group_lines 80e-15 60e-15] [group_lines 60e-15 80e-15]
} -result {{A.Y.negative_unate {slope 2e4 intercept 2e-12} B.Y.negative_unate {slope 3e4 intercept 3e-12}} {A.Y.negative_unate {slope 1e4 intercept 1e-12} B.Y.negative_unate {slope 3e4 intercept 3e-12}}}

test table-10.3 {a tie keeps the first state} -body {
    sizing 70e-15 70e-15 80e-15
} -result {7e-14 {A.Y.negative_unate 0} 10000}

test table-10.4 {the load axis is geometric from the smallest load} -body {
    set values [dict create]
    foreach {input state} {A 0 A 1 B 0} {
        dict set values cmax:1v80:$input.Y.negative_unate:$state 100e-15
        dict set values slope:1v80:$input.Y.negative_unate:$state 1e4
        dict set values intercept:1v80:$input.Y.negative_unate:$state 1e-12
    }
    lmap load [dict get [whet::table::size $sizedsession $values] 1v80 Y loads] {number $load}
} -result {1e-15 1e-14 1e-13}

test table-10.5 {a missing sizing line fails} -body {
    set values [dict create cmax:1v80:A.Y.negative_unate:0 1e-13 slope:1v80:A.Y.negative_unate:0 1e4 intercept:1v80:A.Y.negative_unate:0 1e-12]
    whet::table::size $sizedsession $values
} -returnCodes error -match glob -result {*cmax:1v80:A.Y.negative_unate:1*}

test table-10.6 {a largest load at or below the smallest fails} -body {
    set values [dict create]
    foreach {input state} {A 0 A 1 B 0} {
        dict set values cmax:1v80:$input.Y.negative_unate:$state 2e-15
        dict set values slope:1v80:$input.Y.negative_unate:$state 1e4
        dict set values intercept:1v80:$input.Y.negative_unate:$state 1e-12
    }
    dict set values cmax:1v80:A.Y.negative_unate:1 1e-15
    whet::table::size $sizedsession $values
} -returnCodes error -result {output Y of sky130_fd_sc_hd__test reaches the largest slew at 1e-15 F, not above the smallest load}

# sizing of a full adder: each output from the slowest state of its own groups

set adder [dict get [whet::cell::load [file join $root cells sky130_fd_sc_hd.cells]] sky130_fd_sc_hd__fa_2]
set addersession [dict create cell sky130_fd_sc_hd__fa_2 supplies 1.8 outputs {COUT SUM} \
    slews $slews load_min 1e-15 load_count 3 arcs [whet::cell::groups $adder]]

# every state at 100 fF except the two given as {group state cmax slope intercept}
proc adder_values {carry sum} {
    set values [dict create]
    foreach group [dict get $::addersession arcs] {
        set group_key [whet::measure::group_key $group]
        foreach state [whet::control::range [llength [dict get $group states]]] {
            dict set values [whet::measure::name cmax 1v80 $group_key $state] 100e-15
            dict set values [whet::measure::name slope 1v80 $group_key $state] 1e4
            dict set values [whet::measure::name intercept 1v80 $group_key $state] 1e-12
        }
    }
    foreach line [list $carry $sum] {
        lassign $line group_key state cmax slope intercept
        foreach kind {cmax slope intercept} {
            set name [whet::measure::name $kind 1v80 $group_key $state]
            if {![dict exists $values $name]} {
                error "the adder has no $name"
            }
            dict set values $name [set $kind]
        }
    }
    return $values
}

proc adder_sizing {carry sum} {
    set axes [whet::table::size $::addersession [adder_values $carry $sum]]
    lmap output {COUT SUM} {
        set axis [dict get $axes 1v80 $output]
        list $output [lmap load [dict get $axis loads] {number $load}] [dict get $axis sized_by] \
            [number [dict get $axis slope]] [number [dict get $axis intercept]]
    }
}

test table-10.8 {each output of two is sized by its own slowest state, the carry's the smaller} -body {
    adder_sizing {B.COUT.positive_unate 1 40e-15 5e4 4e-12} {CIN.SUM.negative_unate 0 70e-15 2e4 3e-12}
} -result {{COUT {1e-15 6.32455532e-15 4e-14} {B.COUT.positive_unate 1} 50000 4e-12} {SUM {1e-15 8.36660027e-15 7e-14} {CIN.SUM.negative_unate 0} 20000 3e-12}}

test table-10.9 {each output of two is sized by its own slowest state, the sum's the smaller} -body {
    adder_sizing {A.COUT.positive_unate 0 70e-15 2e4 3e-12} {B.SUM.positive_unate 1 40e-15 5e4 4e-12}
} -result {{COUT {1e-15 8.36660027e-15 7e-14} {A.COUT.positive_unate 0} 20000 3e-12} {SUM {1e-15 6.32455532e-15 4e-14} {B.SUM.positive_unate 1} 50000 4e-12}}

test table-10.10 {each output of two holds the window lines of its own groups alone} -body {
    set sized [whet::table::size $addersession [adder_values {B.COUT.positive_unate 1 40e-15 5e4 4e-12} {CIN.SUM.negative_unate 0 70e-15 2e4 3e-12}]]
    lmap output {COUT SUM} {dict get $sized 1v80 $output lines}
} -result {{A.COUT.positive_unate {slope 1e4 intercept 1e-12} B.COUT.positive_unate {slope 5e4 intercept 4e-12} CIN.COUT.positive_unate {slope 1e4 intercept 1e-12}} {A.SUM.negative_unate {slope 1e4 intercept 1e-12} A.SUM.positive_unate {slope 1e4 intercept 1e-12} B.SUM.negative_unate {slope 1e4 intercept 1e-12} B.SUM.positive_unate {slope 1e4 intercept 1e-12} CIN.SUM.negative_unate {slope 2e4 intercept 3e-12} CIN.SUM.positive_unate {slope 1e4 intercept 1e-12}}}

test table-10.11 {a missing sizing line of the second output fails} -body {
    set values [adder_values {B.COUT.positive_unate 1 40e-15 5e4 4e-12} {CIN.SUM.negative_unate 0 70e-15 2e4 3e-12}]
    whet::table::size $addersession [dict remove $values cmax:1v80:CIN.SUM.positive_unate:1]
} -returnCodes error -match glob -result {*cmax:1v80:CIN.SUM.positive_unate:1*}

# Liberty entries of a cell

set celldict {outputs {Y {!(A & (B ^ C))}}}
set probes [whet::table::probes $axes]

# the planes of both states and charges of rise and fall at the centre of the grid
proc charged {store rise0 rise1 fall0 fall1} {
    set key [whet::table::key 2e-11 2e-15]
    foreach {kind state value} [list charge_rise 0 $rise0 charge_rise 1 $rise1 charge_fall 0 $fall0 charge_fall 1 $fall1] {
        dict set store [list $kind 1v80 A.Y.negative_unate $state] $key $value
    }
    dict set store {charge_rise 1v80 A.Y.negative_unate 0} [whet::table::key 4e-11 4e-15] -9e-15
    return $store
}

proc capacitance {entry} {
    set pin [dict get $entry pins A]
    lmap name {rise_capacitance fall_capacitance capacitance} {format %.4f [expr {[dict get $pin $name] * 1e15}]}
}

proc celled {store {chosen {1v80 {A.Y.negative_unate {0 1}}}}} {
    whet::table::cell $store $::cellsession $::axes $chosen $::probes 1v80 \
        [whet::table::pin_capacitances $store $::cellsession $::probes 1v80 1.8] $::celldict 10
}

set cellsession [dict create cell sky130_fd_sc_hd__test inputs {A} outputs {Y} arcs [list $arc]]

test table-9.1 {capacitance from the larger state, rise at state 0 and fall at state 1} -body {
    capacitance [celled [charged [plane [plane {} 0 3] 1 0] -3.7e-15 -3.0e-15 2.9e-15 3.3e-15]]
} -result {2.0556 1.8333 1.9444}

test table-9.2 {capacitance from the larger state, rise at state 1 and fall at state 0} -body {
    capacitance [celled [charged [plane [plane {} 0 0] 1 3] -3.0e-15 -3.7e-15 3.3e-15 2.9e-15]]
} -result {2.0556 1.8333 1.9444}

test table-9.3 {output limits are the last slew and load} -body {
    set pin [dict get [celled [charged [plane [plane {} 0 3] 1 0] -3.7e-15 -3.0e-15 2.9e-15 3.3e-15]] pins Y]
    list [dict get $pin max_transition] [dict get $pin max_capacitance] [dict get $pin function]
} -result {4e-11 4e-15 {!(A & (B ^ C))}}

test table-9.4 {tables from the slower state, and the largest spread at the probe points} -body {
    set store [charged [plane [plane {} 0 0] 1 3] -3.7e-15 -3.0e-15 2.9e-15 3.3e-15]
    dict set store {cell_fall 1v80 A.Y.negative_unate 0} [whet::table::key 4e-11 2e-15] 90e-12
    set entry [celled $store]
    lassign [lindex [dict get $entry spreads] 0] group_key spread kind point
    list [number [lindex [dict get [lindex [dict get $entry arcs] 0] cell_fall] 2 2]] \
        $group_key [number $spread] $kind $point
} -result {1.13e-10 A.Y.negative_unate 1.3e-11 cell_fall {4e-11 2e-15}}

test table-9.6 {input limit is the largest slew of its arcs} -body {
    set pin [dict get [celled [charged [plane [plane {} 0 3] 1 0] -3.7e-15 -3.0e-15 2.9e-15 3.3e-15]] pins A]
    dict get $pin max_transition
} -result 4e-11

test table-9.7 {a rising edge whose charge has the wrong sign fails its point} -body {
    celled [charged [plane [plane {} 0 3] 1 0] -3.7e-15 3.0e-15 2.9e-15 3.3e-15]
} -returnCodes error -result {sky130_fd_sc_hd__test: charge_rise of A.Y.negative_unate side state 1 at slew 2e-11, load 2e-15 is 3.0e-15 C, of the wrong sign for a rise edge}

test table-9.8 {a falling edge whose charge has the wrong sign fails its point} -body {
    celled [charged [plane [plane {} 0 3] 1 0] -3.7e-15 -3.0e-15 -2.9e-15 3.3e-15]
} -returnCodes error -result {sky130_fd_sc_hd__test: charge_fall of A.Y.negative_unate side state 0 at slew 2e-11, load 2e-15 is -2.9e-15 C, of the wrong sign for a fall edge}

test table-9.9 {a state that was not chosen stays out of the table} -body {
    set store [charged [plane [plane {} 0 0] 1 3] -3.7e-15 -3.0e-15 2.9e-15 3.3e-15]
    number [lindex [dict get [lindex [dict get [celled $store {1v80 {A.Y.negative_unate 0}}] arcs] 0] cell_fall] 2 2]
} -result 1.1e-10

test table-9.5 {input without an arc} -body {
    whet::table::pin_capacitances [charged [plane [plane {} 0 0] 1 3] -3.7e-15 -3.0e-15 2.9e-15 3.3e-15] \
        [dict replace $cellsession inputs {A B}] $probes 1v80 1.8
} -returnCodes error -result {sky130_fd_sc_hd__test: input B drives no arc, so it has no capacitance}

# probes and the choice of side states

test table-11.1 {nine probe points: corners, edge centres and the centre fifth} -body {
    set points [dict get $probes 1v80 Y]
    list [llength $points] [lindex $points 0] [lindex $points 4] [lindex $points 8]
} -result {9 {1e-11 1e-15} {2e-11 2e-15} {4e-11 4e-15}}

test table-11.2 {every side state of every arc is probed} -body {
    whet::table::probe_runs $cellsession $probes
} -result [list 1v80 [list A.Y.negative_unate [list 0 [dict get $probes 1v80 Y] 1 [dict get $probes 1v80 Y]]]]

# both states on the probe points, SLOW everywhere 1 ps above the other, and the other
# raised by OFFSET ps at one point for one kind
proc probed {slow kind point offset} {
    set fast [expr {1 - $slow}]
    set store [plane [plane {} $slow 1] $fast 0]
    set key [whet::table::key {*}$point]
    set entry [list $kind 1v80 A.Y.negative_unate $fast]
    dict set store $entry $key [expr {[dict get $store $entry $key] + $offset * 1e-12}]
    whet::table::chosen $store $::cellsession $::probes
}

test table-11.3 {the slower state alone runs the grid, in both orders} -body {
    list [probed 0 cell_rise {1e-11 4e-15} 0] [probed 1 cell_rise {1e-11 4e-15} 0]
} -result {{1v80 {A.Y.negative_unate 0}} {1v80 {A.Y.negative_unate 1}}}

test table-11.4 {a state slower at one probe point in one kind runs the grid too, in both orders} -body {
    list [probed 0 cell_rise {1e-11 4e-15} 2] [probed 1 fall_transition {4e-11 1e-15} 1.5]
} -result {{1v80 {A.Y.negative_unate {0 1}}} {1v80 {A.Y.negative_unate {0 1}}}}

test table-11.5 {a probe point where two states tie chooses both, and one just below does not} -body {
    set key [whet::table::key 1e-11 4e-15]
    set results {}
    foreach lower {0 1e-16} {
        set store [plane [plane {} 0 1] 1 0]
        dict set store {cell_rise 1v80 A.Y.negative_unate 1} $key [expr {[dict get $store {cell_rise 1v80 A.Y.negative_unate 0} $key] - $lower}]
        lappend results [whet::table::chosen $store $cellsession $probes]
    }
    return $results
} -result {{1v80 {A.Y.negative_unate {0 1}}} {1v80 {A.Y.negative_unate 0}}}

test table-11.6 {a state slower at one point and faster at another: both run the grid} -body {
    set store [plane [plane {} 0 0] 1 -1]
    dict set store {cell_fall 1v80 A.Y.negative_unate 1} [whet::table::key 4e-11 4e-15] 1e-9
    whet::table::chosen $store $cellsession $probes
} -result {1v80 {A.Y.negative_unate {0 1}}}

test table-11.7 {a probe point a state has not run fails} -body {
    set store [plane [plane {} 0 0] 1 1]
    dict unset store {cell_rise 1v80 A.Y.negative_unate 0} [whet::table::key 2e-11 2e-15]
    whet::table::chosen $store $cellsession $probes
} -returnCodes error -result {A.Y.negative_unate has no cell_rise at slew 2e-11, load 2e-15 for every side state}

# the centre of an interval runs the states slowest at its corners

test table-11.8 {corners that agree give one state, corners that disagree give both} -body {
    set store [plane [plane {} 0 0] 1 -1]
    set agree [whet::table::centre_states $store 1v80 A.Y.negative_unate {0 1} $slews $loads 0 0]
    dict set store {cell_rise 1v80 A.Y.negative_unate 1} [whet::table::key 4e-11 4e-15] 1e-9
    list $agree [whet::table::centre_states $store 1v80 A.Y.negative_unate {0 1} $slews $loads 0 0] \
        [whet::table::centre_states $store 1v80 A.Y.negative_unate {0 1} $slews $loads 1 1]
} -result {0 0 {0 1}}

test table-11.9 {centre runs list each state where it is needed, and leave out the plane's interval that the spike at the far corner does not reach} -body {
    set store [plane [plane {} 0 0] 1 -1]
    dict set store {cell_rise 1v80 A.Y.negative_unate 1} [whet::table::key 4e-11 4e-15] 1e-9
    set runs [whet::table::centre_runs $store $cellsession $axes {1v80 {A.Y.negative_unate {0 1}}} $screen]
    list [dict get $runs 1v80 A.Y.negative_unate 0] [dict get $runs 1v80 A.Y.negative_unate 1]
} -result [list [list [list [whet::table::centre 1e-11 2e-11] [whet::table::centre 2e-15 4e-15]] \
    [list [whet::table::centre 2e-11 4e-11] [whet::table::centre 1e-15 2e-15]] \
    [list [whet::table::centre 2e-11 4e-11] [whet::table::centre 2e-15 4e-15]]] \
    [list [list [whet::table::centre 2e-11 4e-11] [whet::table::centre 2e-15 4e-15]]]]

# centre screen

# rows over the 3 x 3 grid of FUNCTION of the units, in ps
proc rows {function} {
    lmap x $::units {
        lmap y $::units {expr {[apply $function $x $y] * 1e-12}}
    }
}

# the inverter's grid with KIND given by FUNCTION and every other kind flat at 50 ps
proc screened {kind function} {
    set store [dict create]
    foreach other $whet::table::kinds {
        foreach x $::units slew $::slews {
            foreach y $::units load $::loads {
                set value [expr {$other eq $kind ? [apply $function $x $y] : 50.0}]
                dict set store [list $other 1v80 A.Y.negative_unate 0] [whet::table::key $slew $load] [expr {$value * 1e-12}]
            }
        }
    }
    whet::table::wanted $store 1v80 A.Y.negative_unate 0 $::slews $::loads $::screen
}

test table-13.1 {the estimate of a quadratic in both axes is its bilinear error at the centre, by hand a h^2 / 4 + b k^2 / 4} -body {
    # f = 3 x^2 + 2 y^2 ps over widths of 1 and 2 units: at the centre of interval 1, 1 the bilinear
    # value lies 3 * 4 / 4 + 2 * 4 / 4 = 5 ps above the function
    set function {{x y} {expr {3.0 * $x * $x + 2.0 * $y * $y}}}
    set rows [rows $function]
    set estimate [whet::table::estimate $units $units [lmap row $rows {lmap value $row {expr {$value * 1e12}}}] 1 1]
    set interpolated [expr {[whet::table::interpolate $units $units $rows 3.0 3.0] * 1e12}]
    list [lmap value $estimate {number $value}] [number [expr {$interpolated - [apply $function 3 3]}]]
} -result {{3 2} 5}

test table-13.2 {an estimate just past half the refine bound's 1 ps floor asks for the curved intervals' centres, and just inside it for none} -body {
    # f = 10 + k x^2 ps: the estimate of slew interval 1 is k ps, of interval 0 k / 4
    list [screened cell_rise {{x y} {expr {10 + 0.5001 * $x * $x}}}] [screened cell_rise {{x y} {expr {10 + 0.4999 * $x * $x}}}]
} -result {{{1 0} {1 1}} {}}

test table-13.3 {an estimate just past half the refine bound's 2.5% asks for the centre, and just inside it for none} -body {
    # f = 200 + k x^2 ps: interval 1 interpolates to 200 + 10 k at its centre, so its run is asked for
    # once k >= 2.5% / 2 of that, at k = 2.857
    list [screened fall_transition {{x y} {expr {200 + 2.86 * $x * $x}}}] [screened fall_transition {{x y} {expr {200 + 2.85 * $x * $x}}}]
} -result {{{1 0} {1 1}} {}}

test table-13.4 {the larger bend of an interval's two columns and two rows counts, whichever of them holds it} -body {
    # interval 0, 0: x^2 (a bend of 2 / 8) in load column 0 or 1 beside straight columns, then y^2 in
    # slew row 0 or 1 beside straight rows
    set axis {1.0 2.0 4.0}
    set result {}
    foreach rows {{{1.0 1.0 1.0} {4.0 2.0 2.0} {16.0 4.0 4.0}} {{1.0 1.0 1.0} {2.0 4.0 2.0} {4.0 16.0 4.0}}} {
        lappend result [number [lindex [whet::table::estimate $axis $axis $rows 0 0] 0]]
    }
    foreach rows {{{1.0 4.0 16.0} {1.0 2.0 4.0} {1.0 2.0 4.0}} {{1.0 2.0 4.0} {1.0 4.0 16.0} {1.0 2.0 4.0}}} {
        lappend result [number [lindex [whet::table::estimate $axis $axis $rows 0 0] 1]]
    }
    set result
} -result {0.25 0.25 0.25 0.25}

test table-13.5 {any kind's estimate asks for the centre, the first kind or the last} -body {
    set curve {{x y} {expr {10 + 0.6 * $y * $y}}}
    list [screened cell_rise $curve] [screened fall_transition $curve]
} -result {{{0 1} {1 1}} {{0 1} {1 1}}}

test table-13.6 {an axis of two points has no second difference, so every centre is asked for} -body {
    set store [dict create]
    foreach kind $whet::table::kinds {
        foreach slew {1e-11 2e-11} {
            foreach load $loads {
                dict set store [list $kind 1v80 A.Y.negative_unate 0] [whet::table::key $slew $load] 50e-12
            }
        }
    }
    list [whet::table::estimate {1e-11 2e-11} $loads {{1 2 3} {4 5 6}} 0 0] \
        [whet::table::wanted $store 1v80 A.Y.negative_unate 0 {1e-11 2e-11} $loads $screen]
} -result {{} {{0 0} {0 1}}}

test table-13.7 {a grid point missing from the store fails the screen} -body {
    set store [dict create]
    foreach kind $whet::table::kinds {
        foreach slew $slews {
            foreach load $loads {
                dict set store [list $kind 1v80 A.Y.negative_unate 0] [whet::table::key $slew $load] 50e-12
            }
        }
    }
    dict unset store {cell_fall 1v80 A.Y.negative_unate 0} [whet::table::key 2e-11 4e-15]
    whet::table::wanted $store 1v80 A.Y.negative_unate 0 $slews $loads $screen
} -returnCodes error -result {A to Y negative_unate has no cell_fall at slew 2e-11, load 4e-15 for every side state}

# truth table

set truthsession [dict create cell sky130_fd_sc_hd__nand2_1 supplies {1.8} outputs Y \
    vectors [whet::cell::vectors {outputs {Y {!(A&B)}}}]]

proc levels {args} {
    set values [dict create]
    foreach {k level} {0 1.8 1 1.79 2 1.8 3 0.01} {
        dict set values level:1v80:Y:$k $level
    }
    foreach {k level} $args {
        dict set values level:1v80:Y:$k $level
    }
    return $values
}

test table-12.1 {levels within a tenth of the supply of their rails pass} -body {
    whet::table::truth $truthsession [levels 1 1.621 3 0.179]
} -result {}

test table-12.2 {a level just past a tenth of the supply from its rail rejects the cell with its vector} -body {
    list [catch {whet::table::truth $truthsession [levels 1 1.619]} high] $high \
        [catch {whet::table::truth $truthsession [levels 3 0.181]} low] $low
} -result {1 {sky130_fd_sc_hd__nand2_1 disagrees with its function at 1v80: inputs A=0 B=1 give Y = 1.619 V, where the function gives 1 (1.80 V)} 1 {sky130_fd_sc_hd__nand2_1 disagrees with its function at 1v80: inputs A=1 B=1 give Y = 0.181 V, where the function gives 0 (0.00 V)}}

test table-12.3 {a missing level fails} -body {
    whet::table::truth $truthsession [dict remove [levels] level:1v80:Y:2]
} -returnCodes error -match glob -result {*level:1v80:Y:2*}

# truth table of a full adder, every level 10 mV inside its rail except those given as
# OUTPUT VECTOR LEVEL
set addertruth [dict create cell sky130_fd_sc_hd__fa_2 supplies {1.8} outputs {COUT SUM} \
    vectors [whet::cell::vectors $adder]]

proc adder_levels {args} {
    set values [dict create]
    set k 0
    foreach vector [dict get $::addertruth vectors] {
        dict for {output expected} [dict get $vector outputs] {
            dict set values level:1v80:$output:$k [expr {$expected ? 1.79 : 0.01}]
        }
        incr k
    }
    foreach {output k level} $args {
        dict set values level:1v80:$output:$k $level
    }
    return $values
}

test table-12.4 {levels of both outputs of a full adder within a tenth of the supply pass} -body {
    whet::table::truth $addertruth [adder_levels COUT 3 1.621 SUM 3 0.179 COUT 4 0.179 SUM 4 1.621]
} -result {}

test table-12.5 {a wrong carry beside a right sum is refused, naming the carry and the inputs} -body {
    whet::table::truth $addertruth [adder_levels COUT 3 0.01]
} -returnCodes error -result {sky130_fd_sc_hd__fa_2 disagrees with its function at 1v80: inputs A=0 B=1 CIN=1 give COUT = 0.010 V, where the function gives 1 (1.80 V)}

test table-12.6 {a wrong sum beside a right carry is refused, naming the sum and the inputs} -body {
    whet::table::truth $addertruth [adder_levels SUM 4 0.01]
} -returnCodes error -result {sky130_fd_sc_hd__fa_2 disagrees with its function at 1v80: inputs A=1 B=0 CIN=0 give SUM = 0.010 V, where the function gives 1 (1.80 V)}

test table-12.7 {a missing level of the second output fails} -body {
    whet::table::truth $addertruth [dict remove [adder_levels] level:1v80:SUM:7]
} -returnCodes error -match glob -result {*level:1v80:SUM:7*}

# timing groups: A of A ^ B ^ C holds two side states in each sense, each group its own table

set xorcell {outputs {Y {A ^ B ^ C}}}
set xorgroups [lrange [whet::cell::groups $xorcell] 0 1]
set xorsession [dict create cell sky130_fd_sc_hd__test inputs {A} outputs {Y} arcs $xorgroups]

# every kind of each group's two states OFFSETS ps above the plane, in the order negative 0 and 1,
# positive 0 and 1, with charges at the centre of the grid
proc xored {offsets} {
    set store [dict create]
    foreach {group_key state_index} {A.Y.negative_unate 0 A.Y.negative_unate 1 A.Y.positive_unate 0 A.Y.positive_unate 1} offset $offsets {
        foreach kind $whet::table::kinds {
            foreach x $::units slew $::slews {
                foreach y $::units load $::loads {
                    dict set store [list $kind 1v80 $group_key $state_index] [whet::table::key $slew $load] \
                        [expr {(50 + 10 * $x + 5 * $y + $offset) * 1e-12}]
                }
            }
        }
        dict set store [list charge_rise 1v80 $group_key $state_index] [whet::table::key 2e-11 2e-15] -3.6e-15
        dict set store [list charge_fall 1v80 $group_key $state_index] [whet::table::key 2e-11 2e-15] 3.6e-15
    }
    return $store
}

# the first cell_rise of each group and its sense, in ps
proc xor_tables {offsets} {
    set chosen {1v80 {A.Y.negative_unate {0 1} A.Y.positive_unate {0 1}}}
    set store [xored $offsets]
    set entry [whet::table::cell $store $::xorsession $::axes $chosen $::probes 1v80 \
        [whet::table::pin_capacitances $store $::xorsession $::probes 1v80 1.8] $::xorcell 10]
    lmap arc [dict get $entry arcs] {
        list [dict get $arc related_pin] [dict get $arc timing_sense] [number [expr {[lindex [dict get $arc cell_rise] 0 0] * 1e12}]]
    }
}

test table-groups-senses {A of a three-input xor makes one group per sense, each with the states of its own sense} -body {
    lmap group $xorgroups {list [whet::measure::group_key $group] [dict get $group arc_sense] [lmap state [dict get $group states] {dict get $state side}]}
} -result {{A.Y.negative_unate non_unate {{B 0 C 1} {B 1 C 0}}} {A.Y.positive_unate non_unate {{B 0 C 0} {B 1 C 1}}}}

test table-groups-slowest {each group holds the slower of its own states, in both orders} -body {
    list [xor_tables {4 1 2 7}] [xor_tables {1 4 7 2}]
} -result {{{A negative_unate 69} {A positive_unate 72}} {{A negative_unate 69} {A positive_unate 72}}}

test table-groups-other-sense {a much slower state of the other sense enters neither group's table} -body {
    list [xor_tables {1 2 40 3}] [xor_tables {40 2 1 3}]
} -result {{{A negative_unate 67} {A positive_unate 105}} {{A negative_unate 105} {A positive_unate 68}}}

cleanupTests
