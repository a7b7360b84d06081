package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet
source [file join $root tests cases effort-synthetic.tcl]
source [file join $root tests cases effort-fields.tcl]

set scratch [file join [temporaryDirectory] effort-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

# the fit

test effort-fit-hand {three points of one bound: the chord of the ends moved halfway to the middle point, worked by hand} -body {
    # every delay under 40 ps, so every bound is 2 ps; the chord of the ends has slope 2.25 ps and
    # lies 0.25 ps above the middle point, so the line sits 0.125 ps under it: intercept 7.625 ps,
    # and each point strays 0.125 ps, 0.0625 of its bound, with alternating signs
    set fit [whet::effort::fit {{1 10e-12} {2 12e-12} {3 14.5e-12}} 5 2]
    list [near [dict get $fit slope] 2.25e-12] [near [dict get $fit intercept] 7.625e-12] [near [dict get $fit share] 0.0625] \
        [lmap residual [dict get $fit residuals] {format %.4f [dict get $residual share]}]
} -result {1 1 1 {0.0625 -0.0625 0.0625}}

test effort-fit-weighted {three points of unequal bounds, worked by hand} -body {
    # bounds 2, 3.1 and 5 ps; the slopes between the points are 22 and 19 ps, so the level is
    # -3 / ((2 + 3.1) / 1 + (3.1 + 5) / 2) = -20/61, the slope 22 - 5.1 * 20/61 = 1240/61 ps and
    # the intercept 40 + 2 * 20/61 - 1240/61 = 1240/61 ps. A line of equal weights would level the
    # three at 1 ps and have slope 20 ps
    set fit [whet::effort::fit {{1 40e-12} {2 62e-12} {4 100e-12}} 5 2]
    list [near [dict get $fit slope] [expr {1240.0 / 61 * 1e-12}]] [near [dict get $fit intercept] [expr {1240.0 / 61 * 1e-12}]] \
        [near [dict get $fit share] [expr {20.0 / 61}]] \
        [lmap residual [dict get $fit residuals] {format %.4f [expr {[dict get $residual residual] * 1e12}]}]
} -result {1 1 1 {-0.6557 1.0164 -1.6393}}

test effort-fit-order {the line is the same whatever order the points come in} -body {
    set points {{1 31.2e-12} {1.5 36.9e-12} {2 41.9e-12} {3 50.2e-12} {4 57.3e-12} {6 70.6e-12} {8 83.9e-12}}
    set forward [whet::effort::fit $points 5 2]
    set backward [whet::effort::fit [lreverse $points] 5 2]
    set shuffled [whet::effort::fit [lmap index {3 0 6 2 5 1 4} {lindex $points $index}] 5 2]
    list [near [dict get $forward slope] [dict get $backward slope]] [near [dict get $forward slope] [dict get $shuffled slope]] \
        [near [dict get $forward intercept] [dict get $shuffled intercept]] [dict get $forward h_min]
} -result {1 1 1 1}

# Three points on 5 ps h + 20 ps from h = 2 and one X ps under it at h = 1, every bound 2 ps: the
# reference of h = 1, 2 and 4 levels them at X / 6, so the line of all four strays 0.9 of the
# bound at X = 5.4 ps
proc bent {x} {
    whet::effort::fit [list [list 1 [expr {(25 - $x) * 1e-12}]] {2 30e-12} {3 35e-12} {4 40e-12}] 5 2
}

test effort-fit-kept {a line of all the points that strays just under 0.9 of the bound keeps h = 1} -body {
    set fit [bent 5.39]
    list [dict get $fit h_min] [format %.5f [dict get $fit share]] [llength [dict get $fit below]]
} -result {1 0.89833 0}

test effort-fit-narrowed {a line of all the points that strays just past 0.9 of the bound gives way to the points from h = 2, and the others are kept with their residuals} -body {
    set fit [bent 5.41]
    list [dict get $fit h_min] [dict get $fit h_max] [near [dict get $fit slope] 5e-12] [expr {[dict get $fit share] < 1e-9}] \
        [format %.5f [dict get $fit full]] \
        [lmap residual [dict get $fit below] {list [dict get $residual h] [format %.2f [expr {[dict get $residual residual] * 1e12}]]}]
} -result {2 4 1 1 0.90167 {{1 -5.41}}}

test effort-fit-narrowed-short {a narrowed fit needs three h from h = 2, else all the points stay} -body {
    set fit [whet::effort::fit {{1 19.59e-12} {1.5 27.5e-12} {2 30e-12} {4 40e-12}} 5 2]
    list [dict get $fit h_min] [expr {[dict get $fit share] > 0.9}]
} -result {1 1}

test effort-fit-exact {points on a line leave no residual} -body {
    set fit [whet::effort::fit [line 3.5 7.0 {1 1.5 2 3 4 6 8}] 5 2]
    list [near [dict get $fit slope] 3.5e-12] [near [dict get $fit intercept] 7e-12] \
        [expr {abs([dict get $fit largest residual]) < 1e-24}] [dict get $fit h_min] [dict get $fit h_max]
} -result {1 1 1 1 8}

test effort-fit-two-points {a fit of two points is refused} -body {
    whet::effort::fit {{1 10e-12} {2 12e-12}} 5 2
} -returnCodes error -result {effort fit needs three points or more, got 2}

test effort-fit-garbled {a point that is not a number is refused} -body {
    whet::effort::fit {{1 10e-12} {2 abc} {3 14e-12}} 5 2
} -returnCodes error -result {effort fit point '2 abc' value 'abc' is not a finite number}

test effort-fit-short-point {a point of one field is refused} -body {
    whet::effort::fit {{1 10e-12} {2} {3 14e-12}} 5 2
} -returnCodes error -result {effort fit point '2' is not an electrical effort and a delay}

test effort-fit-negative {a delay below zero is refused} -body {
    whet::effort::fit {{1 10e-12} {2 -1e-12} {3 14e-12}} 5 2
} -returnCodes error -result {effort fit point '2 -1e-12' has a delay that is not positive}

test effort-fit-one-h {points at one h make no line} -body {
    whet::effort::fit {{2 10e-12} {2 11e-12} {2 12e-12}} 5 2
} -returnCodes error -result {effort fit points all lie at h = 2}

test effort-fit-two-h {points at two h make no line of least worst share} -body {
    whet::effort::fit {{1 10e-12} {1 11e-12} {2 12e-12}} 5 2
} -returnCodes error -result {effort fit needs points at three distinct h}

test effort-fit-undecided {two points at one h further apart than any three of distinct h level fail, naming the h} -body {
    # 10 and 20 ps at h = 1 need a share of 10 / (2 + 2) = 2.5 at least, while the most that three
    # points of distinct h level is 1.25 (20, 12 and 14 ps)
    whet::effort::fit {{1 10e-12} {1 20e-12} {2 12e-12} {3 14e-12}} 5 2
} -returnCodes error -result {effort fit: two points at h = 1 lie 2.5 of the bound apart, more than the 1.25 that three points of distinct h level, so no one line is of least worst share}

test effort-fit-same-h {points at one h closer than the levelled share are fitted, in either order} -body {
    # 10.4 ps at h = 1 lies 0.1 of the bound from 10 ps, and 10.4, 12 and 14.5 ps level at 0.1125
    set points {{1 10e-12} {1 10.4e-12} {2 12e-12} {3 14.5e-12}}
    set forward [whet::effort::fit $points 5 2]
    set backward [whet::effort::fit [lreverse $points] 5 2]
    list [near [dict get $forward slope] [dict get $backward slope]] [format %.4f [dict get $forward share]]
} -result {1 0.1125}

test effort-fit-range {the fit's range is the least and greatest h of its own points, in any order} -body {
    set fit [whet::effort::fit {{11 60e-12} {1.5 20e-12} {2 24e-12}} 5 2]
    list [dict get $fit h_min] [dict get $fit h_max]
} -result {1.5 11}

# delays of whole seconds, so every bound is 5% of its delay: the line strays the same share at
# three points, and the most in seconds at h = 5, whose bound is the largest of them
test effort-fit-largest-order {the largest residual is found in either order} -body {
    set points {{1 10} {2 12} {3 14} {4 17} {5 18}}
    set forward [dict get [whet::effort::fit $points 5 2] largest h]
    set backward [dict get [whet::effort::fit [lreverse $points] 5 2] largest h]
    list $forward $backward
} -result {5 5}

# the FO4 iteration

test effort-fo4-settled {a move just under 1% settles, with the output as the slew} -body {
    whet::effort::fo4_step {{100e-12 100.99e-12}}
} -result {done 100.99e-12}

test effort-fo4-just-past {a move just past 1% runs again from the output} -body {
    whet::effort::fo4_step {{100e-12 101.01e-12}}
} -result {next 101.01e-12}

test effort-fo4-falling {a move down just past 1% runs again} -body {
    whet::effort::fo4_step {{100e-12 98.99e-12}}
} -result {next 98.99e-12}

test effort-fo4-fifth {the fifth run still settles} -body {
    whet::effort::fo4_step {{1e-10 8e-11} {8e-11 7e-11} {7e-11 6.5e-11} {6.5e-11 6.3e-11} {6.3e-11 6.29e-11}}
} -result {done 6.29e-11}

test effort-fo4-five-runs {five runs that do not settle fail} -body {
    whet::effort::fo4_step {{1e-10 8e-11} {8e-11 7e-11} {7e-11 6.5e-11} {6.5e-11 6.3e-11} {6.3e-11 6.2e-11}}
} -returnCodes error -match glob -result {the FO4 slew did not settle within 1% in 5 runs (100 to 80 ps, *)}

test effort-fo4-garbled {a run without a slew fails} -body {
    whet::effort::fo4_step {{1e-10 failed}}
} -returnCodes error -result {run 1 of the FO4 slew output slew 'failed' is not a finite positive number}

test effort-fo4-zero {a slew of zero fails} -body {
    whet::effort::fo4_step {{1e-10 0}}
} -returnCodes error -match glob -result {run 1 of the FO4 slew output slew '0' is not a finite positive number}

test effort-fo4-empty {no run yet fails} -body {
    whet::effort::fo4_step {}
} -returnCodes error -result {the FO4 slew has no run yet}

# the FO4 slew that every session found for itself

proc works {args} {
    set works [dict create]
    foreach {cellname slew} $args {
        dict set works $cellname [dict create fo4 [dict create 1v80 $slew] history [dict create 1v80 [list [list 70e-12 $slew]]] \
            fo4cin [dict create 1v80 2e-15]]
    }
    return $works
}

test effort-fo4-agreed {sessions whose slews differ by 0.099% agree, and the first session's runs and load are kept} -body {
    set agreed [whet::effort::fo4_agreed [works inv_1 66.7e-12 nand3_1 66.766e-12] 1v80]
    list [dict get $agreed slew] [dict get $agreed runs] [dict get $agreed load] [dict get $agreed sessions] \
        [format %.4f [expr {[dict get $agreed spread] * 100}]]
} -result {66.7e-12 {{70e-12 66.7e-12}} 8e-15 2 0.0990}

test effort-fo4-disagreed {sessions whose slews differ by 0.101% are refused, naming the slowest and the fastest} -body {
    whet::effort::fo4_agreed [works inv_1 66.7e-12 nand3_1 66.7674e-12 inv_2 66.72e-12] 1v80
} -returnCodes error -result {the FO4 slew at 1v80 differs between sessions by 0.101%, more than 0.1%: nand3_1 66.7674 ps, inv_1 66.7000 ps}

test effort-fo4-disagreed-order {the slowest and the fastest are named whatever order the sessions come in} -body {
    whet::effort::fo4_agreed [works nand3_1 66.7674e-12 inv_2 66.72e-12 inv_1 66.7e-12] 1v80
} -returnCodes error -result {the FO4 slew at 1v80 differs between sessions by 0.101%, more than 0.1%: nand3_1 66.7674 ps, inv_1 66.7000 ps}

test effort-fo4-agreed-missing {a session without a slew at the supply fails} -body {
    whet::effort::fo4_agreed [dict merge [works inv_1 66.7e-12] [dict create nand3_1 [dict create fo4 {}]]] 1v80
} -returnCodes error -result {nand3_1 found no FO4 slew at 1v80}

test effort-fo4-agreed-none {no session at all fails} -body {
    whet::effort::fo4_agreed {} 1v80
} -returnCodes error -result {no session found an FO4 slew at 1v80}

# the slowest side state at the FO4 point marks one fit of each group and edge

proc store_of {values} {
    set store [dict create]
    set key [whet::table::key 5e-11 8e-15]
    foreach {state value} $values {
        dict set store [list cell_rise 1v80 A.Y.negative_unate $state] $key $value
    }
    return $store
}

# delays of OFFSETS ps above a line in h at every height of the fit, for both edges
proc fit_store {offsets} {
    set store [dict create]
    foreach edge {rise fall} {
        foreach offset $offsets state [whet::control::range [llength $offsets]] {
            foreach h [concat {*}[dict values [dict remove [whet::effort::heights] reff]]] {
                dict set store [list cell_$edge 1v80 A.Y.negative_unate $state] [whet::table::key 5e-11 [expr {$h * 2e-15}]] \
                    [expr {(10.0 + $offset + 5.0 * $h) * 1e-12}]
            }
        }
    }
    return $store
}

proc slowest_marks {store count} {
    set states [lmap index [whet::control::range $count] {dict create side {} sense negative_unate}]
    set session [dict create arcs [list [dict create input A output Y timing_sense negative_unate states $states]]]
    set fits [whet::effort::cell_fits $store $session 1v80 5e-11 {A 2e-15} 0 5 2]
    lmap fit $fits {
        if {![dict get $fit slowest]} continue
        list [dict get $fit edge] [dict get $fit state]
    }
}

test effort-slowest-order {the slowest state at the FO4 point is marked in either order} -body {
    list [slowest_marks [fit_store {0 2 1}] 3] [slowest_marks [fit_store {2 0 1}] 3]
} -result {{{rise 1} {fall 1}} {{rise 0} {fall 0}}}

test effort-slowest-tie {a tie goes to the lowest index} -body {
    slowest_marks [fit_store {0 2 2}] 3
} -result {{rise 1} {fall 1}}

test effort-slowest-missing {a state without a delay at the FO4 point fails} -body {
    set store [fit_store {0 2}]
    dict unset store {cell_rise 1v80 A.Y.negative_unate 1} [whet::table::key 5e-11 8e-15]
    slowest_marks $store 2
} -returnCodes error -result {A.Y.negative_unate has no cell_rise at slew 5e-11, load 8e-15 for every side state}

test effort-slowest-edge {the edge of the fit is the one compared} -body {
    set store [fit_store {0 2}]
    dict unset store {cell_fall 1v80 A.Y.negative_unate 0} [whet::table::key 5e-11 8e-15]
    slowest_marks $store 2
} -returnCodes error -result {A.Y.negative_unate has no cell_fall at slew 5e-11, load 8e-15 for every side state}

test effort-delay-missing {a point that the store lacks fails, named} -body {
    whet::effort::delay [store_of {0 10e-12}] 1v80 A.Y.negative_unate 0 rise 5e-11 2e-15 2.5
} -returnCodes error -result {A.Y.negative_unate side state 0 has no cell_rise at h = 2.5}

test effort-delay-found {a point of the store is found from its h} -body {
    whet::effort::delay [store_of {0 10e-12}] 1v80 A.Y.negative_unate 0 rise 5e-11 2e-15 4
} -result 10e-12

# the family, g and p

test effort-family-edges {tau and p_inv of each edge, tau the mean, p_inv the mean intercept over tau} -body {
    set family [whet::effort::family_fit [family_fits] 5 2]
    list [near [dict get $family tau_rise] 12e-12 1e-6] [near [dict get $family tau_fall] 8e-12 1e-6] \
        [near [dict get $family p_inv_rise] 1.5 1e-6] [near [dict get $family p_inv_fall] 1.25 1e-6] \
        [near [dict get $family tau] 10e-12 1e-6] [near [dict get $family p_inv] 1.4 1e-6] \
        [dict get $family fit_rise largest cell]
} -result {1 1 1 1 1 1 inv_a}

test effort-normalise-edge {g and p are divided by tau of their own edge} -body {
    set family [whet::effort::family_fit [family_fits] 5 2]
    set arcs [whet::effort::normalise [lindex [dict values [family_fits]] 0] $family]
    lmap arc $arcs {list [dict get $arc edge] [format %.4f [dict get $arc g]] [format %.4f [dict get $arc p]]}
} -result {{rise 1.0000 1.5000} {fall 1.0000 1.2500}}

test effort-family-narrowed {a family whose pooled line through every point strays past 0.9 of the bound fits from h = 2, and its points below keep their cells} -body {
    # both inverters' falls are 13 ps under their line at h = 1, as in effort-check-narrowed
    set fits [family_fits]
    dict for {cellname arcs} $fits {
        set arc [lindex $arcs 1]
        dict set arc fit [whet::effort::fit [list {1 5e-12} {*}[line 8.0 10.0 {1.5 2 3 4 6 8}]] 5 2]
        lset arcs 1 $arc
        dict set fits $cellname $arcs
    }
    set family [whet::effort::family_fit $fits 5 2]
    list [dict get $family fit_fall h_min] [dict get $family fit_rise h_min] [near [dict get $family tau_fall] 8e-12 1e-6] \
        [lsort [lmap residual [dict get $family fit_fall below] {list [dict get $residual cell] [dict get $residual h]}]]
} -result {2 1 1 {{inv_a 1} {inv_a 1.5} {inv_b 1} {inv_b 1.5}}}

test effort-family-flat {a family whose delay does not grow with h fails} -body {
    set fits [dict create inv_a [list \
        [dict create edge rise fit [whet::effort::fit [line 0.0 10.0 {1 2 3}] 5 2]] \
        [dict create edge fall fit [whet::effort::fit [line 1.0 10.0 {1 2 3}] 5 2]]]]
    whet::effort::family_fit $fits 5 2
} -returnCodes error -match glob -result {the inverter family's rise delay does not grow with h*}

# the unseen check

proc unseen_arc {g p simulated} {
    dict create input A output Y timing_sense negative_unate state 0 edge rise g $g p $p fit {h_min 1 h_max 8} \
        unseen [list [list 5 $simulated]]
}

test effort-unseen-percent {past 5% of a slow stage misses, just inside passes} -body {
    # tau 10 ps, g 2, p 0: predicted 100 ps at h = 5, and the bound is 5% of the simulated delay,
    # so the edge lies at 100 / 1.05 = 95.238 ps
    set taus {rise 10e-12 fall 10e-12}
    set inside [whet::effort::unseen [list [unseen_arc 2.0 0.0 95.25e-12]] $taus 5 2]
    set past [whet::effort::unseen [list [unseen_arc 2.0 0.0 94.9e-12]] $taus 5 2]
    list [dict get [lindex $inside 0] pass] [dict get [lindex $past 0] pass] \
        [format %.3f [expr {[dict get [lindex $past 0] bound] * 1e12}]]
} -result {1 0 4.745}

test effort-unseen-floor {past 2 ps of a fast stage misses, just inside passes} -body {
    # predicted 20 ps at h = 5, and 5% of it is below the 2 ps floor
    set taus {rise 2e-12 fall 2e-12}
    set inside [whet::effort::unseen [list [unseen_arc 2.0 0.0 21.99e-12]] $taus 5 2]
    set past [whet::effort::unseen [list [unseen_arc 2.0 0.0 22.01e-12]] $taus 5 2]
    list [dict get [lindex $inside 0] pass] [dict get [lindex $past 0] pass] \
        [format %.3f [expr {[dict get [lindex $past 0] shift] * 1e12}]]
} -result {1 0 -2.010}

test effort-unseen-edge-tau {each edge's prediction uses its own tau} -body {
    set arc [unseen_arc 2.0 0.0 100e-12]
    dict set arc edge fall
    set point [lindex [whet::effort::unseen [list $arc] {rise 20e-12 fall 10e-12} 5 2] 0]
    list [format %.1f [expr {[dict get $point predicted] * 1e12}]] [dict get $point pass]
} -result {100.0 1}

# a prediction and its range

proc range_record {fit} {
    dict create input A output Y timing_sense negative_unate edge fall g 2.0 p 3.0 fit $fit
}

test effort-predict-ends {h just inside each end of the range is a prediction, just past it an extrapolation} -body {
    set record [range_record {h_min 1 h_max 8}]
    lmap h {0.999 1 1.001 7.999 8 8.001} {
        dict get [whet::effort::predict $record {rise 20e-12 fall 10e-12} $h] extrapolation
    }
} -result {1 0 0 0 0 1}

test effort-predict-figure {the prediction is tau of the record's own edge times (g h + p), printed with the range past which it extrapolates} -body {
    # 10 ps x (2 x 11 + 3) = 250 ps, where the rise edge's tau would give 500 ps
    set record [range_record {h_min 1 h_max 8}]
    set past [whet::effort::predict $record {rise 20e-12 fall 10e-12} 11]
    set inside [whet::effort::predict $record {rise 20e-12 fall 10e-12} 1.5]
    list [whet::effort::predicted $past] [whet::effort::predicted $inside]
} -result {{predicted 250.00 ps (extrapolation, fit h = 1 to 8)} {predicted 60.00 ps}}

test effort-predict-order {a range whose h_min lies below its h_max is taken, the other order refused} -body {
    set taken [whet::effort::predict [range_record {h_min 1 h_max 8}] {rise 20e-12 fall 10e-12} 4]
    list [dict get $taken h_min] [dict get $taken h_max] \
        [catch {whet::effort::predict [range_record {h_min 8 h_max 1}] {rise 20e-12 fall 10e-12} 4} message] $message
} -result {1 8 1 {the fit of the fall record of A to Y negative_unate has h_min 8 above h_max 1}}

test effort-predict-no-range {a record without its range is refused} -body {
    list [catch {whet::effort::predict [dict remove [range_record {}] fit] {rise 20e-12 fall 10e-12} 4} message] $message \
        [catch {whet::effort::predict [range_record {h_min 1}] {rise 20e-12 fall 10e-12} 4} message] $message
} -result {1 {the fall record of A to Y negative_unate has no fit range} 1 {the fit of the fall record of A to Y negative_unate has no h_max}}

test effort-predict-garbled {a range that is not a number is refused} -body {
    whet::effort::predict [range_record {h_min abc h_max 8}] {rise 20e-12 fall 10e-12} 4
} -returnCodes error -result {the fit of the fall record of A to Y negative_unate h_min 'abc' is not a finite number}

test effort-reason-extrapolation {an unseen point past its record's range misses nothing, while the same point inside its range does} -body {
    set arc [unseen_arc 2.0 0.0 80e-12]
    set bounds [dict create unseen_stage_pct 5 unseen_stage_ps 2]
    set inside [dict create unseen [whet::effort::unseen [list $arc] {rise 10e-12 fall 10e-12} 5 2] transfer {} pins {}]
    dict set arc fit {h_min 1 h_max 4}
    set outside [dict create unseen [whet::effort::unseen [list $arc] {rise 10e-12 fall 10e-12} 5 2] transfer {} pins {}]
    list [whet::effort::reason $outside $bounds] [whet::effort::reason $inside $bounds]
} -result {{} {1 unseen points past the unseen-h bound of 5% or 2 ps, worst A to Y negative_unate, side state 0, rise at h = 5: predicted 100.00 ps, simulated 80.00 ps, shift 20.00 ps against 4.00 ps}}

test effort-worst-order {the point using most of its bound is the worst in either order} -body {
    set a [dict create name a shift 1e-12 bound 2e-12]
    set b [dict create name b shift -3e-12 bound 4e-12]
    set c [dict create name c shift 2e-12 bound 5e-12]
    list [dict get [whet::effort_file::worst_unseen [list $a $b $c]] name] [dict get [whet::effort_file::worst_unseen [list $c $b $a]] name]
} -result {b b}

test effort-worst-judged {an extrapolation is not judged, so a larger share outside its range is never the worst, in either order} -body {
    set a [dict create name a shift 1e-12 bound 2e-12 extrapolation 0]
    set b [dict create name b shift -3e-12 bound 4e-12 extrapolation 1]
    set c [dict create name c shift 2e-12 bound 5e-12 extrapolation 0]
    list [dict get [whet::effort_file::worst_unseen [whet::effort_file::judged [list $a $b $c]]] name] \
        [dict get [whet::effort_file::worst_unseen [whet::effort_file::judged [list $c $b $a]]] name] \
        [lmap point [whet::effort_file::judged [list $b $c $a]] {dict get $point name}]
} -result {a a {c a}}

test effort-worst-empty {no point to judge fails} -body {
    whet::effort_file::worst_unseen {}
} -returnCodes error -result {no unseen point to judge}

# R_eff

test effort-reff-hand {R_eff from tau, worked by hand} -body {
    # tau 10 ps, p_inv 1.6, C_in 2 fF: 10 ps x 1.1 / (0.69 x 2 fF) = 7.9710 kohm, and the
    # delays 170 ps and 182 ps give t_p 176 ps over 0.69 x 32 fF = 7.9710 kohm
    set reff [whet::effort::reff 170e-12 182e-12 2e-15 {tau 10e-12 p_inv 1.6} 5]
    list [format %.4f [expr {[dict get $reff predicted] / 1e3}]] [format %.4f [expr {[dict get $reff measured] / 1e3}]] \
        [dict get $reff pass]
} -result {7.9710 7.9710 1}

test effort-reff-bound {R_eff just past 5% misses and just inside passes} -body {
    # 176 ps x 1.0501 and 1.0499
    set past [whet::effort::reff 184.8176e-12 184.8176e-12 2e-15 {tau 10e-12 p_inv 1.6} 5]
    set inside [whet::effort::reff 184.7824e-12 184.7824e-12 2e-15 {tau 10e-12 p_inv 1.6} 5]
    list [dict get $past pass] [dict get $inside pass] [format %.2f [dict get $past error_pct]]
} -result {0 1 5.01}

test effort-reff-low {R_eff just past 5% below misses} -body {
    set past [whet::effort::reff 167.1824e-12 167.1824e-12 2e-15 {tau 10e-12 p_inv 1.6} 5]
    list [dict get $past pass] [format %.2f [dict get $past error_pct]]
} -result {0 -5.01}

# the second pin capacitance

test effort-pin-largest {the largest side state is compared, in either order} -body {
    set a [whet::effort::pin_capacitance 2e-15 {2.1e-15 2.19e-15} 10]
    set b [whet::effort::pin_capacitance 2e-15 {2.19e-15 2.1e-15} 10]
    list [dict get $a ac] [dict get $b ac] [dict get $a pass]
} -result {2.19e-15 2.19e-15 1}

test effort-pin-bound {just past 10% misses, above and below} -body {
    list [dict get [whet::effort::pin_capacitance 2e-15 {2.201e-15} 10] pass] \
        [dict get [whet::effort::pin_capacitance 2e-15 {1.799e-15} 10] pass] \
        [dict get [whet::effort::pin_capacitance 2e-15 {1.801e-15} 10] pass]
} -result {0 0 1}

test effort-pin-none {no AC capacitance fails} -body {
    whet::effort::pin_capacitance 2e-15 {} 10
} -returnCodes error -result {no AC capacitance to compare}

test effort-gamma-hand {gamma is the mean C_par over C_in} -body {
    set gamma [whet::effort::gamma 2.4e-15 2.0e-15 2e-15]
    list [format %.3g [dict get $gamma cpar]] [format %.3f [dict get $gamma gamma]]
} -result {2.2e-15 1.100}

# the effort file and the check

proc bounds {} {
    whet::spec::load [file join $::root spec whet.spec]
}

# the library's pin capacitances that the synthetic corner was written from
proc library_of {} {
    dict create inv_a {A 2e-15} inv_b {A 2e-15}
}

proc written {data} {
    set path [file join $::scratch written.json]
    whet::effort_file::write $path $data
    return $path
}

test effort-file-round {a written file reads back with its figures in ps and fF} -body {
    set data [whet::effort_file::read [written [synthetic]]]
    list [dict get $data corner] [dict get $data inverter tau_rise_ps] [dict get $data inverter tau_fall_ps] \
        [dict get $data fo4 slew_ps] [dict get $data cells inv_a pins A liberty_capacitance_ff] \
        [dict get [lindex [dict get $data cells inv_a arcs] 1] edge] [dict get $data worst_unseen cell]
} -result {tt_025C_1v80 12 8 50 2 fall inv_a}

# the leaves of a JSON text by path, each with its kind (number, string, boolean, null, or empty
# for an empty object or array), its value as written and the keys and indices that reach it

proc json_leaves {text} {
    set position 0
    set leaves [dict create]
    json_value $text position {} leaves
    if {![regexp -start $position {\A\s*\Z} $text]} {
        error "JSON text goes on past character $position"
    }
    return $leaves
}

# the submatches of a pattern at the position, which moves past it, or 0 where it does not match
proc json_match {text positionVar pattern} {
    upvar 1 $positionVar position
    set found [regexp -start $position -inline -indices "\\A\\s*(?:$pattern)" $text]
    if {[llength $found] == 0} {
        return 0
    }
    set position [expr {[lindex $found 0 1] + 1}]
    return [list 1 {*}[lmap pair [lrange $found 1 end] {string range $text {*}$pair}]]
}

proc json_value {text positionVar steps leavesVar} {
    upvar 1 $positionVar position $leavesVar leaves
    set name [join [lmap step $steps {lindex $step 1}] .]

    # objects and arrays
    lassign [json_match $text position {([\{\[])}] matched bracket
    if {$matched} {
        set close [expr {$bracket eq "\{" ? "\\\}" : "\\\]"}]
        set count 0
        while {![lindex [json_match $text position $close] 0]} {
            if {$count > 0 && ![lindex [json_match $text position ,] 0]} {
                error "JSON text has no comma at character $position"
            }
            if {$bracket eq "\{"} {
                lassign [json_match $text position {"([^"\\]*)"\s*:}] matched key
                if {!$matched} {
                    error "JSON text has no key at character $position"
                }
                set step [list key $key]
            } else {
                set step [list index $count]
            }
            json_value $text position [list {*}$steps $step] leaves
            incr count
        }
        if {$count == 0} {
            dict set leaves $name [dict create kind empty value {} steps $steps]
        }
        return
    }

    # single values
    foreach {kind pattern} {string {"((?:[^"\\]|\\.)*)"} literal {(true|false|null)} number {(-?[0-9][-+.eE0-9]*)}} {
        lassign [json_match $text position $pattern] matched value
        if {$matched} {
            if {$kind eq "literal"} {
                set kind [expr {$value eq "null" ? "null" : "boolean"}]
            }
            dict set leaves $name [dict create kind $kind value $value steps $steps]
            return
        }
    }
    error "JSON text has no value at character $position"
}

test effort-json-leaves {the leaves of a JSON text are found with their kinds, an empty object among them} -body {
    set leaves [json_leaves {{"a": [1.5, "x y", true], "b": {"c": null, "d": {}}, "e": -2e-3}}]
    dict map {name leaf} $leaves {list [dict get $leaf kind] [dict get $leaf value]}
} -result {a.0 {number 1.5} a.1 {string {x y}} a.2 {boolean true} b.c {null null} b.d {empty {}} e {number -2e-3}}

test effort-json-leaves-garbled {a JSON text cut short is refused} -body {
    json_leaves {{"a": [1.5, "x"}}
} -returnCodes error -result {JSON text has no comma at character 15}

# what the reader gives at the steps of a leaf
proc reached {data steps} {
    foreach step $steps {
        lassign $step kind name
        if {$kind eq "key"} {
            set data [dict get $data $name]
        } else {
            set data [lindex $data $name]
        }
    }
    return $data
}

# every leaf of a written file against the table, each wrong one named
proc field_errors {path} {
    set channel [open $path]
    set leaves [json_leaves [read $channel]]
    close $channel
    set data [whet::effort_file::read $path]
    set errors {}
    set names {}
    foreach {name kind value} [fields_expected] {
        lappend names $name
        if {![dict exists $leaves $name]} {
            lappend errors "$name is not in the file"
            continue
        }
        set leaf [dict get $leaves $name]
        if {[catch {reached $data [dict get $leaf steps]} read]} {
            lappend errors "$name does not read back: $read"
            continue
        }
        set written [dict get $leaf kind]
        switch -- $kind {
            number {set right [expr {$written eq "number" && $read == $value}]}
            string - boolean - empty {set right [expr {$written eq $kind && $read eq $value}]}
            version {set right [expr {$written eq "string" && $read eq [whet::run::version]}]}
            utc {set right [expr {$written eq "string" && [regexp {^\d{4}-\d\d-\d\d \d\d:\d\d$} $read]}]}
            default {error "the table gives $name the kind $kind"}
        }
        if {!$right} {
            lappend errors "$name reads back as $written '$read', the table gives $kind '$value'"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        lappend errors "the table names a leaf twice"
    }
    foreach name [dict keys $leaves] {
        if {$name ni $names} {
            lappend errors "$name is in the file but not in the table"
        }
    }
    return $errors
}

test effort-file-every-field {every leaf of a written file reads back in the file's units as the table gives it, and the file holds no leaf the table lacks} -body {
    field_errors [written [fields_data]]
} -result {}

test effort-file-leaves-named {a leaf that the table does not list and one that the file lacks are both named} -body {
    set data [fields_data]
    dict set data cells inv_a pins A states {4.924e-15 2.3e-15}
    dict set data cells nand2_a pins B states {3.207e-15}
    field_errors [written $data]
} -result {{cells.nand2_a.pins.B.ac_by_side_state_ff.1 is not in the file} {cells.inv_a.pins.A.ac_by_side_state_ff.1 is in the file but not in the table}}

proc garbled {pattern replacement {after {}}} {
    set channel [open [written [synthetic]]]
    set text [read $channel]
    close $channel
    set start [expr {$after eq "" ? 0 : [string first $after $text]}]
    if {![regsub -start $start $pattern $text $replacement text]} {
        error "$pattern is not in the file"
    }
    set path [file join $::scratch effort-garbled.json]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test effort-file-old-format {a file of the format before the fits of least worst share is refused by its format line} -body {
    whet::effort_file::read [garbled {logical effort 4} {logical effort 3}]
} -returnCodes error -match glob -result {effort file * has format 'whet logical effort 3', expected 'whet logical effort 4'}

test effort-file-range-missing {an arc record's fit without its h_max is refused} -body {
    whet::effort_file::read [garbled {\s*"h_max"\s*: [^,]*,} {} {"cells"}]
} -returnCodes error -match glob -result {effort file *: the fit of arc record 0 of inv_a has no h_max}

test effort-file-range-garbled {an arc record's fit whose h_min is not a number is refused} -body {
    whet::effort_file::read [garbled {"h_min"(\s*): [^,]*,} {"h_min"\1: "one",} {"cells"}]
} -returnCodes error -match glob -result {effort file *: the fit of arc record 0 of inv_a h_min 'one' is not a finite number}

test effort-file-range-reversed {the inverter's fall fit whose h_min lies above its h_max is refused} -body {
    whet::effort_file::read [garbled {"h_min"(\s*): [^,]*,} {"h_min"\1: 9,} {"fit_fall"}]
} -returnCodes error -match glob -result {effort file *: the inverter's fit_fall has h_min 9 above h_max 8}

test effort-file-missing {a missing file fails} -body {
    whet::effort_file::read [file join $scratch nothing.json]
} -returnCodes error -match glob -result {effort file * is missing}

test effort-file-garbled {a cut file fails} -body {
    set path [written [synthetic]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 400]
    close $channel
    whet::effort_file::read $path
} -returnCodes error -match glob -result {effort file * does not parse: *}

test effort-file-part {a file without its cells fails} -body {
    set path [file join $scratch part.json]
    set channel [open $path w]
    puts $channel {{"format": "whet logical effort 4", "corner": "tt_025C_1v80"}}
    close $channel
    whet::effort_file::read $path
} -returnCodes error -match glob -result {effort file * has no run}

test effort-check-pass {every figure of the synthetic corner is within its bound} -body {
    set result [whet::check::effort [whet::effort_file::read [written [synthetic]]] [bounds] {} [library_of]]
    list [dict get $result count] [llength [dict get $result misses]] \
        [llength [lsearch -all [dict get $result lines] "unseen *"]]
} -result {68 0 52}

test effort-check-unseen {an unseen point shifted past its bound misses and is named} -body {
    set data [synthetic]
    set arcs [dict get $data cells inv_b arcs]
    set arc [lindex $arcs 0]
    dict set arc g 1.2
    lset arcs 0 $arc
    dict set data cells inv_b arcs $arcs
    set result [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]]
    lindex [dict get $result misses] 0
} -match glob -result {unseen inv_b A to Y negative_unate, side state 0, rise at h = 1.05: predicted * MISS: past the unseen-h bound}

test effort-check-extrapolation {an unseen point past its record's range is printed as an extrapolation and not judged, though it strays past its bound, and one inside it is judged} -body {
    set data [synthetic]
    set arcs [dict get $data cells inv_b arcs]
    set arc [lindex $arcs 0]
    dict set arc fit h_max 4
    lset arcs 0 $arc
    dict set data cells inv_b arcs $arcs
    dict set data cells inv_b unseen [lmap point [dict get $data cells inv_b unseen] {
        if {[dict get $point h] == 5 && [dict get $point edge] eq "rise"} {
            dict set point simulated 60e-12
        }
        set point
    }]
    set result [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]]
    set lines [dict get $result lines]
    list [dict get $result count] [dict get $result misses] [llength [lsearch -all $lines "unseen *(extrapolation*"]] \
        [lsearch -all -inline $lines "unseen inv_b A to Y negative_unate, side state 0, rise at h = 5:*"] \
        [lsearch -all -inline $lines "unseen inv_b A to Y negative_unate, side state 0, rise at h = 2.5:*"]
} -match glob -result {64 {} 4 {{unseen inv_b A to Y negative_unate, side state 0, rise at h = 5: predicted 78.00 ps (extrapolation, fit h = 1 to 4), simulated 60.00 ps, shift 18.00 ps against 3.00 ps, not judged: outside the fit's range}} {{unseen inv_b A to Y negative_unate, side state 0, rise at h = 2.5: predicted 48.00 ps, simulated 48.00 ps, *within}}}

test effort-check-narrowed {a fit that starts above its lowest point is printed with its range and the share that its line through every point would stray, and one that does not is printed without} -body {
    set data [synthetic]
    set arcs [dict get $data cells inv_b arcs]
    set arc [lindex $arcs 0]
    dict set arc fit [whet::effort::fit [list {1 17e-12} {*}[line 12.0 18.0 {1.5 2 3 4 6 8}]] 5 2]
    lset arcs 0 $arc
    dict set data cells inv_b arcs $arcs
    set lines [dict get [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]] lines]
    list [lsearch -all -inline $lines "figure inv_b A to Y negative_unate, side state 0, rise:*"] \
        [lsearch -all -inline $lines "figure inv_b A to Y negative_unate, side state 0, fall:*"]
} -result {{{figure inv_b A to Y negative_unate, side state 0, rise: g 1.000, p 1.500, fit h = 2 to 8, largest residual 0.00 ps (0.00%), 0.00 of the unseen-h bound at its worst point, narrowed because the line of every fit point strays 2.83 of it}} {{figure inv_b A to Y negative_unate, side state 0, fall: g 1.000, p 1.250, fit h = 1 to 8, largest residual 0.00 ps (0.00%), 0.00 of the unseen-h bound at its worst point}}}

test effort-check-share-missing {a fit without its share of the bound fails whet check, naming it} -body {
    whet::check::effort [whet::effort_file::read [garbled {\s*"full_range_bound_share"\s*: [^,]*,} {} {"cells"}]] [bounds] {} [library_of]
} -returnCodes error -match glob -result {effort file: inv_a has no fit.full_range_bound_share}

test effort-check-pin {a pin capacitance past its bound misses} -body {
    set data [synthetic]
    dict set data cells inv_a pins A [whet::effort::pin_capacitance 2e-15 {2.25e-15} 10]
    set result [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]]
    dict get $result misses
} -match glob -result {{pin_capacitance inv_a A: 2.25 fF along the DC sweep, 2 fF in the Liberty file, 12.50% against 10%, MISS: past the pin capacitance bound}}

test effort-check-reff {an R_eff past its bound misses} -body {
    set data [synthetic]
    dict set data cells inv_a reff [whet::effort::reff 190e-12 190e-12 2e-15 [dict get $data inverter] 5]
    set result [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]]
    dict get $result misses
} -match glob -result {{reff inv_a at h = 16: * MISS: past the R_eff bound}}

test effort-check-left-out {a cell left out must be listed by cell, corner and view} -body {
    set data [synthetic]
    dict set data left_out nand3_x [dict create text "3 unseen points past 5% or 2 ps"]
    set path [written $data]
    set misses {}
    foreach key {miss:cell:other/tt_025C_1v80/plain miss:cell:nand3_x miss:cell:nand3_x/sf_025C_1v80/plain
            miss:cell:nand3_x/tt_025C_1v80/extracted miss:cell:nand3_x/tt_025C_1v80/plain} {
        lappend misses [llength [dict get [whet::check::effort [whet::effort_file::read $path] [bounds] [list [list $key x]] [library_of]] misses]]
    }
    list [dict get [whet::check::effort [whet::effort_file::read $path] [bounds] {} [library_of]] misses] $misses
} -result {{{left out nand3_x and not listed on signoff/pending as miss:cell:nand3_x/tt_025C_1v80/plain: 3 unseen points past 5% or 2 ps}} {1 1 1 1 0}}

test effort-check-no-view {an effort file without its view fails} -body {
    set path [written [synthetic]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {"view"\s*:\s*"plain",} $text {}]
    close $channel
    whet::effort_file::read $path
} -returnCodes error -match glob -result {effort file * has no view}

test effort-check-stale {a Liberty capacitance that differs from the file's fails as stale} -body {
    set result [whet::check::effort [whet::effort_file::read [written [synthetic]]] [bounds] {} \
        [dict create inv_a {A 2.001e-15} inv_b {A 2e-15}]]
    dict get $result misses
} -result {{inv_a pin A has 2.001 fF in the Liberty file and 2 fF in the effort file, so one of them is stale}}

test effort-check-stale-edge {a Liberty capacitance within a part in ten thousand of the file's is the same one} -body {
    set result [whet::check::effort [whet::effort_file::read [written [synthetic]]] [bounds] {} \
        [dict create inv_a {A 2.00019e-15} inv_b {A 1.99981e-15}]]
    dict get $result misses
} -result {}

test effort-check-not-in-library {a cell that the Liberty file lacks fails} -body {
    set result [whet::check::effort [whet::effort_file::read [written [synthetic]]] [bounds] {} [dict create inv_a {A 2e-15}]]
    dict get $result misses
} -result {{inv_b pin A is not in the Liberty file}}

test effort-ring-figures {each ring is predicted from t_p and compared with its run, the effort figure beside it} -body {
    # 1 / (2 x 11 x 26.66 ps) = 1.7050 GHz and 1 / (2 x 31 x 26.66 ps) = 0.6050 GHz; the family's
    # tau 10 ps and p_inv 1.4 give 1 / (2 x 11 x 24 ps) = 1.8939 GHz and 0.6720 GHz
    set ring [dict get [synthetic] ring]
    lmap count {11 31} {
        set figure [dict get $ring stages $count]
        format "%.4f %.4f %.2f %d %.4f" [expr {[dict get $figure predicted] / 1e9}] [expr {[dict get $figure simulated] / 1e9}] \
            [dict get $figure error_pct] [dict get $figure pass] [expr {[dict get $figure effort] / 1e9}]
    }
} -result {{1.7050 1.7155 -0.61 1 1.8939} {0.6050 0.6087 -0.61 1 0.6720}}

proc ring_run {frequency} {
    set data [synthetic]
    dict set data ring [whet::effort::ring [dict create \
        fixed [dict create slew 20e-12 tp 26.66e-12 load 2e-15 history {{5e-12 18e-12} {18e-12 19.95e-12}}] \
        figures [dict create 11 [list frequency $frequency swing 1.9]]] [dict get $data inverter] 5]
    dict get [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {{miss:cell:ring x}} [library_of]] misses
}

test effort-check-ring {a ring just past its bound misses either way, and no pending row excuses it} -body {
    # 1.7050 GHz predicted: 5.04% above 1.6232 GHz, 4.96% above 1.6244 GHz, 4.96% and 5.04% below
    # 1.7940 and 1.7955 GHz
    list [llength [ring_run 1.6232e9]] [llength [ring_run 1.6244e9]] [llength [ring_run 1.7940e9]] \
        [llength [ring_run 1.7955e9]] [lindex [ring_run 1.6232e9] 0]
} -match glob -result {1 0 0 1 {ring of 11 inv_1: 1.7050 GHz predicted from t_p 26.660 ps at the slew 20.000 ps, 1.6232 GHz simulated, 5.04% against 5%, MISS (the FO4-slew effort model gives 1.8939 GHz, not judged): past the ring bound}}

test effort-check-ring-error {a ring that did not run misses} -body {
    set data [synthetic]
    dict set data ring [dict create error "the ring run failed: no swing"]
    dict get [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]] misses
} -result {{ring: the ring run failed: no swing}}

test effort-check-noise-margin {a DC figure whose two measurements differ just past 10 mV misses, just inside passes} -body {
    set data [synthetic]
    dict set data cells inv_a transfer [transfer_of 0.01001]
    set past [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]]
    dict set data cells inv_a transfer [transfer_of -0.00999]
    set inside [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]]
    list [llength [dict get $past misses]] [llength [dict get $inside misses]] [lindex [dict get $past misses] 0]
} -match glob -result {1 0 {noise margins inv_a A to Y negative_unate side state 0, Whet's sweep/ngspice's measure: VIL 0.6900/0.7000 V (-10.01 mV), * against 10 mV, MISS: past the noise margin bound}}

test effort-largest-shift-order {the figure whose two measurements differ most is found in either order} -body {
    set a [list {A to Y negative_unate} 0 vil [dict create difference_mv 3.0]]
    set b [list {A to Y negative_unate} 1 vih [dict create difference_mv -12.0]]
    set c [list {B to Y positive_unate} 0 vm [dict create difference_mv 11.0]]
    list [lindex [whet::effort::largest_shift [list $a $b $c]] 2] [lindex [whet::effort::largest_shift [list $c $b $a]] 2]
} -result {vih vih}

test effort-largest-shift-empty {no figure to judge fails} -body {
    whet::effort::largest_shift {}
} -returnCodes error -result {no DC transfer figure to judge}

test effort-check-empty {a file with no cell misses} -body {
    set data [synthetic]
    dict set data cells [dict create]
    dict get [whet::check::effort [whet::effort_file::read [written $data]] [bounds] {} [library_of]] misses
} -result {{the effort file holds no cell}}

# the steps of the check and of the stage, each on its own

test effort-check-steps {the check's steps each judge one kind of figure, and the whole check is their sum} -body {
    set data [whet::effort_file::read [written [synthetic]]]
    set family [whet::check::family $data]
    set start [dict create lines {} count 0 misses {} unseen {}]
    set context [dict create family $family bounds [bounds] liberty [library_of]]
    set counts {}
    dict for {cellname cell} [dict get $data cells] {
        foreach step {whet::check::unseen whet::check::transfer whet::check::reff whet::check::pins} {
            lappend counts [dict get [$step $cellname $cell $context $start] count]
        }
    }
    lappend counts [dict get [whet::check::ring $data $context $start] count]
    set whole [dict get [whet::check::effort $data [bounds] {} [library_of]] count]
    list [expr {[tcl::mathop::+ {*}$counts] == $whole}] [expr {0 ni $counts}] [llength $counts]
} -result {1 1 9}

test effort-check-judged {a judged line counts once and is a miss only when it fails} -body {
    set result [dict create lines {} count 0 misses {}]
    set result [whet::check::judged $result "a within" 1 "past a"]
    set result [whet::check::judged $result "b MISS" 0 "past b"]
    list [dict get $result count] [dict get $result lines] [dict get $result misses]
} -result {2 {{a within} {b MISS}} {{b MISS: past b}}}

test effort-ready {a corner whose library lacks part of the family is named with its effort file, which goes when the outputs are written, and the other is ready} -setup {
    set build [file join $scratch ready]
    set old [file join $build effort plain ss_100C_1v60.json]
    file mkdir [file dirname $old]
    close [open $old w]
} -body {
    set family [lmap size {1 2 4 6 8} {string cat sky130_fd_sc_hd__inv_ $size}]
    set whole [dict create cells [dict create]]
    foreach member $family {
        dict set whole cells $member {}
    }
    set part [dict create cells [dict remove [dict get $whole cells] sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__inv_2]]
    set run [dict create mode release view plain build $build \
        corners [list {name ss_100C_1v80} {name ss_100C_1v60}] \
        libraries [dict create ss_100C_1v80 $whole ss_100C_1v60 $part]]
    lassign [whet::effort::ready $run] ready stale notes
    list [lmap corner $ready {dict get $corner name}] [string equal $stale [list $old]] $notes [file exists $old]
} -cleanup {
    file delete -force $build
} -result {ss_100C_1v80 1 {{corner ss_100C_1v60: no effort file, because the library lacks sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_8 of the inverter family}} 1}

# two timing groups of one pin pair, whose lines differ, each judged on its own unseen points
proc two_senses {} {
    set data [synthetic]
    set family [dict get $data inverter]
    set arcs [dict get $data cells inv_b arcs]
    foreach edge {rise fall} slope {20.0 16.0} intercept {30.0 25.0} {
        lappend arcs {*}[whet::effort::normalise [list [dict create input A output Y timing_sense positive_unate edge $edge \
            state 0 side {} slowest 1 cin 2e-15 fit [whet::effort::fit [line $slope $intercept {1 1.5 2 3 4 6 8}] 5 2] \
            unseen [line $slope $intercept {1.05 1.1 1.25 1.75 2.1 2.25 2.5 2.75 3.5 5 7 7.5 7.9}]]] $family]
    }
    set taus [dict create rise [dict get $family tau_rise] fall [dict get $family tau_fall]]
    dict set data cells inv_b arcs $arcs
    dict set data cells inv_b unseen [whet::effort::unseen $arcs $taus 5 2]
    return $data
}

test effort-check-senses {each group of a pin pair meets its own unseen points, and a record without its sense fails} -body {
    set data [whet::effort_file::read [written [two_senses]]]
    set result [whet::check::effort $data [bounds] {} [library_of]]
    set arcs [dict get $data cells inv_b arcs]
    lset arcs 2 [dict remove [lindex $arcs 2] timing_sense]
    dict set data cells inv_b arcs $arcs
    list [dict get $result count] [dict get $result misses] \
        [llength [lsearch -all [dict get $result lines] "unseen inv_b A to Y positive_unate*"]] \
        [catch {whet::check::effort $data [bounds] {} [library_of]} message] $message
} -result {94 {} 26 1 {effort file: an arc of inv_b has no timing_sense}}

file delete -force $scratch
cleanupTests
