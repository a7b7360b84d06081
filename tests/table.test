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

set arc {input A output Y timing_sense non_unate states {{side {B 0} sense positive_unate} {side {B 1} sense negative_unate}}}
set inverter {input A output Y timing_sense negative_unate states {{side {} sense negative_unate}}}
set session [dict create cell sky130_fd_sc_hd__inv_1 arcs [list $inverter]]

proc number {value} {
    return [format %.9g $value]
}

# grid values of FUNCTION in ps over the units, with each centre at its bilinear value
proc sheet {function} {
    set sheet [dict create]
    foreach x $::units slew $::slews {
        foreach y $::units load $::loads {
            dict set sheet [table::key $slew $load] [expr {[apply $function $x $y] * 1e-12}]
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
            set slew [table::centre [lindex $::slews $i] [lindex $::slews $i+1]]
            set load [table::centre [lindex $::loads $j] [lindex $::loads $j+1]]
            dict set sheet [table::key $slew $load] [expr {$sum / 4 * 1e-12}]
        }
    }
    return $sheet
}

# the inverter with KIND given by FUNCTION, every other kind flat at 50 ps, and the
# centre of interval I, J run at its bilinear value divided by RATIO
proc reviewed {kind function i j ratio} {
    set store [dict create]
    foreach other $table::kinds {
        if {$other eq $kind} {
            set sheet [sheet $function]
        } else {
            set sheet [sheet {{x y} {expr {50.0}}}]
        }
        dict set store [list $other 1v80 A.Y 0] $sheet
    }
    set slew [table::centre [lindex $::slews $i] [lindex $::slews $i+1]]
    set load [table::centre [lindex $::loads $j] [lindex $::loads $j+1]]
    set key [table::key $slew $load]
    set centre [dict get $store [list $kind 1v80 A.Y 0] $key]
    dict set store [list $kind 1v80 A.Y 0] $key [expr {$centre / $ratio}]
    return $store
}

# curved along one axis and straight along the other
set curved_slew {{x y} {expr {100 + 2.0 * $x * $x + 3.0 * $y}}}
set curved_load {{x y} {expr {100 + 3.0 * $x + 2.0 * $y * $y}}}

proc misses {store} {
    lmap miss [table::review $store $::session $::axes $table::refine_bound] {
        dict with miss {list $kind $i $j $split_slew $split_load}
    }
}

# every kind of one side state of A to Y on the grid points, OFFSET ps above a plane
proc plane {store stateindex offset} {
    foreach kind $table::kinds {
        foreach x $::units slew $::slews {
            foreach y $::units load $::loads {
                dict set store [list $kind 1v80 A.Y $stateindex] [table::key $slew $load] \
                    [expr {(50 + 10 * $x + 5 * $y + $offset) * 1e-12}]
            }
        }
    }
    return $store
}

# geometric grid

test table-1.1 {ends are exact} -body {
    set values [table::geometric 5e-12 1.5e-9 7]
    list [llength $values] [expr {[lindex $values 0] == 5e-12}] [expr {[lindex $values end] == 1.5e-9}]
} -result {7 1 1}

test table-1.2 {ratio is constant} -body {
    set values [table::geometric 5e-12 1.5e-9 7]
    set ratio [expr {pow(300.0, 1.0 / 6)}]
    lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        expr {abs($high / $low / $ratio - 1) < 1e-12}
    }
} -result {1 1 1 1 1 1}

test table-1.3 {one point} -body {
    table::geometric 5e-12 1.5e-9 1
} -returnCodes error -result {geometric grid needs two or more points between two increasing positive ends, got 1 from 5e-12 to 1.5e-9}

test table-1.4 {equal ends} -body {
    table::geometric 5e-12 5e-12 7
} -returnCodes error -result {geometric grid needs two or more points between two increasing positive ends, got 7 from 5e-12 to 5e-12}

test table-1.5 {decreasing ends} -body {
    table::geometric 1.5e-9 5e-12 7
} -returnCodes error -result {geometric grid needs two or more points between two increasing positive ends, got 7 from 1.5e-9 to 5e-12}

test table-1.6 {first pass grid} -body {
    set grid [table::grid]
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
    lmap x $xs {lmap y $ys {table::interpolate $xs $ys $rows $x $y}}
} -result $rows

test table-2.2 {off the grid in both axes} -body {
    # corners 8 16 20 35.5 at u = v = 0.4
    set hand [expr {0.6 * 0.6 * 8 + 0.6 * 0.4 * 16 + 0.4 * 0.6 * 20 + 0.4 * 0.4 * 35.5}]
    list [number [table::interpolate $xs $ys $rows 1.6 0.9]] [number $hand]
} -result {17.2 17.2}

test table-2.3 {last interval of both axes} -body {
    # corners 16 20 35.5 43.25 at u = 2/3, v = 0.6
    set u [expr {2.0 / 3}]
    set hand [expr {(1 - $u) * 0.4 * 16 + (1 - $u) * 0.6 * 20 + $u * 0.4 * 35.5 + $u * 0.6 * 43.25}]
    list [number [table::interpolate $xs $ys $rows 2 1.8]] [number $hand]
} -result {32.9 32.9}

test table-2.4 {on the far edge of each axis} -body {
    lmap point {{2.5 1.8} {1.6 2} {2.5 2}} {number [table::interpolate $xs $ys $rows {*}$point]}
} -result {40.15 29.3 43.25}

test table-2.5 {below the slew index} -body {
    table::interpolate $xs $ys $rows 0.4 1
} -returnCodes error -result {0.4 lies outside the index 0.5 to 2.5}

test table-2.6 {past the load index} -body {
    table::interpolate $xs $ys $rows 1 2.01
} -returnCodes error -result {2.01 lies outside the index 0.2 to 2}

test table-2.7 {index of one point} -body {
    table::interpolate {1} $ys {{1 2 3 4}} 1 1
} -returnCodes error -result {interpolation needs an index of two or more points}

# slowest side state

proc pair {first second} {
    set key [table::key 2e-11 2e-15]
    dict create {cell_rise 1v80 A.Y 0} [list $key $first] {cell_rise 1v80 A.Y 1} [list $key $second]
}

proc slowest {store} {
    lmap value [table::slowest $store cell_rise 1v80 $::arc 2e-11 2e-15] {number $value}
}

test table-3.1 {first state slower} -body {
    slowest [pair 120e-12 100e-12]
} -result {1.2e-10 2e-11}

test table-3.2 {second state slower} -body {
    slowest [pair 100e-12 120e-12]
} -result {1.2e-10 2e-11}

test table-3.3 {tie} -body {
    slowest [pair 100e-12 100e-12]
} -result {1e-10 0}

test table-3.4 {state missing at the point} -body {
    set store [pair 100e-12 120e-12]
    dict set store {cell_rise 1v80 A.Y 1} [table::key 2e-11 4e-15] 130e-12
    dict unset store {cell_rise 1v80 A.Y 1} [table::key 2e-11 2e-15]
    slowest $store
} -result {}

test table-3.5 {matrix takes the slower state} -body {
    set store [plane [plane {} 0 0] 1 3]
    table::matrix $store cell_rise 1v80 $arc $slews $loads
} -result [lmap x $units {lmap y $units {expr {(50 + 10 * $x + 5 * $y + 3) * 1e-12}}}]

test table-3.6 {matrix names the point a state misses} -body {
    set store [plane [plane {} 0 0] 1 3]
    dict unset store {cell_rise 1v80 A.Y 1} [table::key 2e-11 4e-15]
    table::matrix $store cell_rise 1v80 $arc $slews $loads
} -returnCodes error -result {A to Y has no cell_rise at slew 2e-11, load 4e-15 for every side state}

# bounds

test table-4.1 {relative half bound} -body {
    list [table::outside 410.1e-12 400e-12 $table::refine_bound] \
        [table::outside 409.9e-12 400e-12 $table::refine_bound] \
        [table::outside 389.9e-12 400e-12 $table::refine_bound] \
        [table::outside 390.1e-12 400e-12 $table::refine_bound]
} -result {1 0 1 0}

test table-4.2 {absolute floor of the half bound} -body {
    list [table::outside 21.01e-12 20e-12 $table::refine_bound] \
        [table::outside 20.99e-12 20e-12 $table::refine_bound]
} -result {1 0}

test table-4.3 {relative arc bound} -body {
    list [table::outside 420.1e-12 400e-12 $table::arc_bound] \
        [table::outside 419.9e-12 400e-12 $table::arc_bound]
} -result {1 0}

test table-4.4 {absolute floor of the arc bound} -body {
    list [table::outside 22.01e-12 20e-12 $table::arc_bound] \
        [table::outside 21.99e-12 20e-12 $table::arc_bound]
} -result {1 0}

# bend

test table-5.1 {quadratic gives h^2 |f''| / 8} -body {
    # f'' = 6, widths 1 2 1
    set knots {1 2 4 5}
    set values [lmap x $knots {expr {3.0 * $x * $x - 2 * $x + 1}}]
    lmap k {0 1 2} {number [table::bend $knots $values $k]}
} -result {0.75 3 0.75}

test table-5.2 {straight line} -body {
    set knots {1 2 4 5}
    set values [lmap x $knots {expr {2.0 * $x + 1}}]
    lmap k {0 1 2} {number [table::bend $knots $values $k]}
} -result {0 0 0}

# review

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

test table-6.5 {missing centre run} -body {
    set store [reviewed cell_fall $curved_slew 1 0 1]
    set slew [table::centre [lindex $slews 0] [lindex $slews 1]]
    set load [table::centre [lindex $loads 1] [lindex $loads 2]]
    dict unset store {cell_rise 1v80 A.Y 0} [table::key $slew $load]
    table::review $store $session $axes $table::refine_bound
} -returnCodes error -result "sky130_fd_sc_hd__inv_1 A to Y: no centre run at slew [table::centre 1e-11 2e-11], load [table::centre 2e-15 4e-15]"

# refine

proc refined {store} {
    set misses [table::review $store $::session $::axes $table::refine_bound]
    lassign [table::refine $store $::session $::axes $misses] axes points
    list [dict get $axes 1v80 Y slews] [dict get $axes 1v80 Y loads] [dict get $points 1v80 Y]
}

test table-7.1 {slew split adds three grid points and four centres} -body {
    set added [table::centre 2e-11 4e-11]
    set centres [list [table::centre 1e-15 2e-15] [table::centre 2e-15 4e-15]]
    set expected [list [list 1e-11 2e-11 $added 4e-11] $loads [list \
        [list $added 1e-15] [list $added 2e-15] [list $added 4e-15] \
        [list [table::centre 2e-11 $added] [lindex $centres 0]] \
        [list [table::centre 2e-11 $added] [lindex $centres 1]] \
        [list [table::centre $added 4e-11] [lindex $centres 0]] \
        [list [table::centre $added 4e-11] [lindex $centres 1]]]]
    set result [refined [reviewed cell_fall $curved_slew 1 0 1.0251]]
    list [expr {$result eq $expected}] [llength [lindex $result 2]]
} -result {1 7}

test table-7.2 {load split adds three grid points and four centres} -body {
    set added [table::centre 2e-15 4e-15]
    set centres [list [table::centre 1e-11 2e-11] [table::centre 2e-11 4e-11]]
    set expected [list $slews [list 1e-15 2e-15 $added 4e-15] [list \
        [list 1e-11 $added] [list 2e-11 $added] [list 4e-11 $added] \
        [list [lindex $centres 0] [table::centre 2e-15 $added]] \
        [list [lindex $centres 0] [table::centre $added 4e-15]] \
        [list [lindex $centres 1] [table::centre 2e-15 $added]] \
        [list [lindex $centres 1] [table::centre $added 4e-15]]]]
    set result [refined [reviewed rise_transition $curved_load 0 1 1.0251]]
    list [expr {$result eq $expected}] [llength [lindex $result 2]]
} -result {1 7}

test table-7.3 {a new point already in the store is not run again} -body {
    set store [reviewed cell_fall $curved_slew 1 0 1.0251]
    set added [table::centre 2e-11 4e-11]
    dict set store {cell_rise 1v80 A.Y 0} [table::key $added 2e-15] 110e-12
    set points [lindex [refined $store] 2]
    list [llength $points] [expr {[list $added 2e-15] in $points}]
} -result {6 0}

# collect

set collected [dict create derate 1.0 points {1v80 {Y {{3e-11 3e-15}}}}]

test table-8.1 {grid, centre and listed points} -body {
    set values {
        cell_rise:1v80:A.Y:0:g:1:2 1.1e-10
        cell_rise:1v80:A.Y:0:c:0:1 1.2e-10
        cell_rise:1v80:A.Y:0:r:0 1.3e-10
        charge_rise:1v80:A.Y:0:g:1:2 -3.7e-15
        fall_transition:1v80:A.Y:1:g:0:0 4e-11
    }
    table::collect {} $collected $axes $values
} -result {{cell_rise 1v80 A.Y 0} {{2.000000e-11 4.000000e-15} 1.1e-10 {1.500000e-11 3.000000e-15} 1.2e-10 {3.000000e-11 3.000000e-15} 1.3e-10} {fall_transition 1v80 A.Y 1} {{1.000000e-11 1.000000e-15} 4e-11}}

test table-8.2 {later pass adds to the store} -body {
    set store [table::collect {} $collected $axes {cell_rise:1v80:A.Y:0:g:0:0 1e-10}]
    dict size [dict get [table::collect $store $collected $axes {cell_rise:1v80:A.Y:0:r:0 1.3e-10}] {cell_rise 1v80 A.Y 0}]
} -result 2

test table-8.3 {unknown point kind} -body {
    table::collect {} $collected $axes {cell_rise:1v80:A.Y:0:x:1:2 1.1e-10}
} -returnCodes error -result {measure cell_rise:1v80:A.Y:0:x:1:2 has no point}

test table-8.4 {grid index past the axis} -body {
    table::collect {} $collected $axes {cell_rise:1v80:A.Y:0:g:3:0 1.1e-10}
} -returnCodes error -match glob -result {*cell_rise:1v80:A.Y:0:g:3:0*}

# the input ramp lasts the table slew times the derate between the slew thresholds, so a stage
# whose output has the same time between those thresholds has its own input slew as its
# transition, whatever the derate
test table-8.5 {a transition is its time between the slew thresholds over the derate} -body {
    set header [kit::header [file join $root tests cases kit-header-derate.lib]]
    set derate [dict get $header slew_derate_from_library]
    set thresholds [deck::thresholds $header]
    set span [expr {[dict get $thresholds slew_upper_rise] - [dict get $thresholds slew_lower_rise]}]
    set slew [lindex $slews 1]
    set measured [expr {$slew * [deck::ramp $header] * $span}]
    set store [table::collect {} [dict replace $collected derate $derate] $axes \
        [list rise_transition:1v80:A.Y:0:g:1:0 $measured cell_rise:1v80:A.Y:0:g:1:0 $measured]]
    list $derate [number [expr {$measured / $slew}]] \
        [number [dict get $store {rise_transition 1v80 A.Y 0} [table::key $slew 1e-15]]] \
        [number [dict get $store {cell_rise 1v80 A.Y 0} [table::key $slew 1e-15]]]
} -result {0.5 0.5 2e-11 1e-11}

# sizing: the load axis comes from the arc and side state that reaches the largest slew first

set sizedsession [dict create cell sky130_fd_sc_hd__test supplies 1.8 outputs Y \
    slews $slews load_min 1e-15 load_count 3 arcs [list $arc [dict replace $inverter input B]]]

proc sizing {cmax0 cmax1 cmaxb} {
    set values [dict create]
    foreach {input state cmax slope} [list A 0 $cmax0 1e4 A 1 $cmax1 2e4 B 0 $cmaxb 3e4] {
        dict set values cmax:1v80:$input.Y:$state $cmax
        dict set values slope:1v80:$input.Y:$state $slope
        dict set values intercept:1v80:$input.Y:$state 1e-12
    }
    set axis [dict get [table::size $::sizedsession $values] 1v80 Y]
    list [number [lindex [dict get $axis loads] end]] [dict get $axis sized_by] [number [dict get $axis slope]]
}

test table-10.1 {the slower side state of an arc sizes the load axis} -body {
    list [sizing 80e-15 60e-15 90e-15] [sizing 60e-15 80e-15 90e-15]
} -result {{6e-14 {A 1} 20000} {6e-14 {A 0} 10000}}

test table-10.2 {the slower arc sizes the load axis, in both orders} -body {
    list [sizing 80e-15 90e-15 70e-15] [sizing 70e-15 90e-15 80e-15]
} -result {{7e-14 {B 0} 30000} {7e-14 {A 0} 10000}}

test table-10.3 {a tie keeps the first state} -body {
    sizing 70e-15 70e-15 80e-15
} -result {7e-14 {A 0} 10000}

test table-10.4 {the load axis is geometric from the smallest load} -body {
    set values [dict create]
    foreach {input state} {A 0 A 1 B 0} {
        dict set values cmax:1v80:$input.Y:$state 100e-15
        dict set values slope:1v80:$input.Y:$state 1e4
        dict set values intercept:1v80:$input.Y:$state 1e-12
    }
    lmap load [dict get [table::size $sizedsession $values] 1v80 Y loads] {number $load}
} -result {1e-15 1e-14 1e-13}

test table-10.5 {a missing sizing line fails} -body {
    set values [dict create cmax:1v80:A.Y:0 1e-13 slope:1v80:A.Y:0 1e4 intercept:1v80:A.Y:0 1e-12]
    table::size $sizedsession $values
} -returnCodes error -match glob -result {*cmax:1v80:A.Y:1*}

test table-10.6 {a largest load at or below the smallest fails} -body {
    set values [dict create]
    foreach {input state} {A 0 A 1 B 0} {
        dict set values cmax:1v80:$input.Y:$state 2e-15
        dict set values slope:1v80:$input.Y:$state 1e4
        dict set values intercept:1v80:$input.Y:$state 1e-12
    }
    dict set values cmax:1v80:A.Y:1 1e-15
    table::size $sizedsession $values
} -returnCodes error -result {output Y of sky130_fd_sc_hd__test reaches the largest slew at 1e-15 F, not above the smallest load}

# Liberty entries of a cell

set celldict {outputs {Y {!(A ^ B)}}}

# charges of rise and fall at the middle point for states 0 and 1, and a larger one off it
proc charges {rise0 rise1 fall0 fall1} {
    dict create \
        charge_rise:1v80:A.Y:0:g:1:1 $rise0 charge_rise:1v80:A.Y:1:g:1:1 $rise1 \
        charge_fall:1v80:A.Y:0:g:1:1 $fall0 charge_fall:1v80:A.Y:1:g:1:1 $fall1 \
        charge_rise:1v80:A.Y:0:g:2:2 -9e-15 charge_fall:1v80:A.Y:1:g:0:0 9e-15
}

proc capacitance {entry} {
    set pin [dict get $entry pins A]
    lmap name {rise_capacitance fall_capacitance capacitance} {format %.4f [expr {[dict get $pin $name] * 1e15}]}
}

set cellsession [dict create cell sky130_fd_sc_hd__xnor2_1 slews $slews load_count 3 inputs {A} outputs {Y} arcs [list $arc]]

test table-9.1 {capacitance from the larger state, rise at state 0 and fall at state 1} -body {
    set store [plane [plane {} 0 3] 1 0]
    capacitance [table::cell $store $cellsession $axes [charges -3.7e-15 -3.0e-15 2.9e-15 3.3e-15] 1.8 $celldict 10]
} -result {2.0556 1.8333 1.9444}

test table-9.2 {capacitance from the larger state, rise at state 1 and fall at state 0} -body {
    set store [plane [plane {} 0 0] 1 3]
    capacitance [table::cell $store $cellsession $axes [charges -3.0e-15 -3.7e-15 3.3e-15 2.9e-15] 1.8 $celldict 10]
} -result {2.0556 1.8333 1.9444}

test table-9.3 {output limits are the last slew and load} -body {
    set store [plane [plane {} 0 3] 1 0]
    set pin [dict get [table::cell $store $cellsession $axes [charges -3.7e-15 -3.0e-15 2.9e-15 3.3e-15] 1.8 $celldict 10] pins Y]
    list [dict get $pin max_transition] [dict get $pin max_capacitance] [dict get $pin function]
} -result {4e-11 4e-15 {!(A ^ B)}}

test table-9.4 {tables from the slower state and its spread} -body {
    set store [plane [plane {} 0 0] 1 3]
    set entry [table::cell $store $cellsession $axes [charges -3.7e-15 -3.0e-15 2.9e-15 3.3e-15] 1.8 $celldict 10]
    set spread [lindex [dict get $entry spreads] 0]
    list [number [lindex [dict get [lindex [dict get $entry arcs] 0] cell_fall] 2 2]] \
        [lrange $spread 0 1] [number [lindex $spread 2]]
} -result {1.13e-10 {A Y} 3e-12}

test table-9.6 {input limit is the largest slew of its arcs} -body {
    set store [plane [plane {} 0 3] 1 0]
    set pin [dict get [table::cell $store $cellsession $axes [charges -3.7e-15 -3.0e-15 2.9e-15 3.3e-15] 1.8 $celldict 10] pins A]
    dict get $pin max_transition
} -result 4e-11

test table-9.7 {a rising edge whose charge has the wrong sign fails its point} -body {
    set store [plane [plane {} 0 3] 1 0]
    table::cell $store $cellsession $axes [charges -3.7e-15 3.0e-15 2.9e-15 3.3e-15] 1.8 $celldict 10
} -returnCodes error -result {sky130_fd_sc_hd__xnor2_1: charge_rise:1v80:A.Y:1:g:1:1 is 3.0e-15 C, of the wrong sign for a rise edge, so its window did not hold that edge}

test table-9.8 {a falling edge whose charge has the wrong sign fails its point} -body {
    set store [plane [plane {} 0 3] 1 0]
    table::cell $store $cellsession $axes [charges -3.7e-15 -3.0e-15 -2.9e-15 3.3e-15] 1.8 $celldict 10
} -returnCodes error -result {sky130_fd_sc_hd__xnor2_1: charge_fall:1v80:A.Y:0:g:1:1 is -2.9e-15 C, of the wrong sign for a fall edge, so its window did not hold that edge}

test table-9.5 {input without an arc} -body {
    set store [plane [plane {} 0 0] 1 3]
    table::cell $store [dict replace $cellsession inputs {A B}] $axes \
        [charges -3.7e-15 -3.0e-15 2.9e-15 3.3e-15] 1.8 $celldict 10
} -returnCodes error -result {sky130_fd_sc_hd__xnor2_1: input B drives no arc, so it has no capacitance}

cleanupTests
