package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] effort-accuracy-[pid]]
file delete -force $scratch
set paths [whet::kit::paths sky130_fd_sc_hd]
set corner [dict create name tt_025C_1v80 spec tt_025C_1v80 process tt temperature 25 supply 1.8 \
    view plain extrapolation 0]
set bounds [whet::spec::load [file join $root spec whet.spec]]
set family [lmap size {1 2 4 6 8} {string cat sky130_fd_sc_hd__inv_ $size}]
set cellnames [list {*}$family sky130_fd_sc_hd__nand3_1]

# the Liberty capacitance of one pin, as the run below gave it to the effort file
proc capacitance {cellname pin} {
    expr {[dict get $::effort cells sky130_fd_sc_hd__$cellname pins $pin liberty_capacitance_ff] * 1e-15}
}

# the sessions of CELLNAMES at CORNER through their effort passes, then the effort stage, with every
# built file in FOLDER; gives the effort file as read, the effort work of each session and the run
# folders. A 3 x 3 grid without refinement stands in for the tables: its centre is the 7 x 7 grid's,
# where the pin capacitances and so the effort loads come from, and only the tables' own intervals,
# which the effort figures do not use, are coarser.
proc stage {corner cellnames mode folder} {
    global root bounds
    set name [dict get $corner name]
    set tag [whet::control::supply_tag [dict get $corner supply]]
    set run [whet::flow::prepared [dict create corners [list $corner] cells $cellnames workers 2 mode $mode \
        command tests/effort_accuracy.test root $root build $folder bounds $bounds \
        settings {points 3 passes 0}]]
    foreach step {whet::flow::setup whet::flow::jobs whet::flow::gather} {
        set run [dict merge $run [$step $run]]
    }
    set library [dict create cells [dict create]]
    dict for {cellname table} [dict get $run tables [dict get $corner spec]] {
        dict for {pin data} [whet::passes::capacitances $table $tag] {
            dict set library cells $cellname pins $pin [dict create direction input capacitance [dict get $data capacitance]]
        }
    }
    dict set run libraries [dict create $name $library]
    set outcome [whet::effort::stage $run]
    lassign [whet::flow::publish [dict get $outcome files] {}] written
    return [dict create effort [whet::effort_file::read [lindex $written 0]] \
        efforts [dict get $run efforts [dict get $corner spec]] folders [lmap job [dict get $run jobs] {dict get $job folder}]]
}

# a deck of tests/cases started in batch in a folder of its own, with the kit's spinit as .spiceinit
proc batch {name template values} {
    global cases paths scratch
    set channel [open [file join $cases $template]]
    set text [read $channel]
    close $channel
    set deck [string map [list {{MODELS}} [dict get $paths models] {{NETLIST}} [dict get $paths netlist] {*}$values] $text]
    if {[regexp {\{[A-Z_]+\}} $deck placeholder]} {
        error "$template: $placeholder is not filled in"
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    file copy -force [dict get $paths spinit] [file join $folder .spiceinit]
    open |[list sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder] r
}

# the values a batch run printed as NAME = VALUE, each exactly once
proc parse {text name names} {
    set values [dict create]
    foreach wanted $names {
        set found [regexp -all -inline -line "^$wanted = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "$name batch run printed $wanted [expr {[llength $found] / 2}] times, expected once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "$name batch run printed $wanted as '$value', not a number"
        }
        dict set values $wanted $value
    }
    return $values
}

proc printed {channel name names} {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        error "$name batch run failed ($message): [join [lrange [split [string trim $text] \n] end-3 end] { / }]"
    }
    parse $text $name $names
}

proc show {label measured reference unit scale bound} {
    set difference [expr {$measured - $reference}]
    puts [format "%s: second simulation %.4f%s, effort file %.4f%s, difference %+.4f%s (%+.2f%%), bound %s" \
        $label [expr {$measured * $scale}] $unit [expr {$reference * $scale}] $unit \
        [expr {$difference * $scale}] $unit [expr {100.0 * $difference / $reference}] $bound]
}

proc verdict {measured reference bound} {
    expr {abs($measured - $reference) <= $bound ? "within" : "outside"}
}

# the helpers alone

test effort-accuracy-parse {each value printed once is read, in the order asked for} -body {
    parse "x\ncpar:1 = 6.02425E-16\nnand_fall = 8.693e-11\n" t {nand_fall cpar:1}
} -result {nand_fall 8.693e-11 cpar:1 6.02425E-16}

test effort-accuracy-parse-missing {a value not printed fails} -body {
    parse "nand_fall = 8.693e-11\n" t {nand_fall nand_rise}
} -returnCodes error -result {t batch run printed nand_rise 0 times, expected once}

test effort-accuracy-parse-repeated {a value printed twice fails} -body {
    parse "nand_fall = 8.693e-11\nnand_fall = 8.7e-11\n" t nand_fall
} -returnCodes error -result {t batch run printed nand_fall 2 times, expected once}

test effort-accuracy-parse-garbled {a value that is not a number fails} -body {
    parse "nand_fall = failed\n" t nand_fall
} -returnCodes error -result {t batch run printed nand_fall as 'failed', not a number}

test effort-accuracy-printed-exit {a run that exits with an error fails, though it printed its value} -body {
    printed [open |[list sh -c {echo "nand_fall = 8.693e-11"; exit 1}] r] t nand_fall
} -returnCodes error -result {t batch run failed (child process exited abnormally): nand_fall = 8.693e-11}

test effort-accuracy-placeholder {a deck left with a placeholder is refused before it runs} -body {
    batch placeholder effort-loads.sp {{{EDGE_END}} 2e-10}
} -returnCodes error -result {effort-loads.sp: {LOW_LOAD} is not filled in}

test effort-accuracy-verdict {a difference at the bound is within, just past it outside, on either side} -body {
    list [verdict 1.25 1.0 0.25] [verdict 0.75 1.0 0.25] [verdict 1.2500001 1.0 0.25] [verdict 0.7499999 1.0 0.25]
} -result {within within outside outside}

# the stage, then both batch runs side by side at the file's FO4 slew

set failure ""
set start [clock milliseconds]
if {[catch {
    set outcome [stage $corner $cellnames anchor [file join $scratch build]]
    set effort [dict get $outcome effort]
    set efforts [dict get $outcome efforts]
    set folders [dict get $outcome folders]
    set staged [clock milliseconds]
    set slew [expr {[dict get $effort fo4 slew_ps] * 1e-12}]
    set cin [capacitance inv_4 A]
    set loads [batch loads effort-loads.sp [list {{EDGE_END}} [expr {100e-12 + $slew / 0.6}] {{STOP}} 1.5n \
        {{LOW_LOAD}} [expr {2 * $cin}] {{HIGH_LOAD}} [expr {6 * $cin}] {{GATE_LOAD}} [expr {4 * $cin}] {{FO4_LOAD}} [expr {4 * [capacitance inv_1 A]}]]]
    set fit_hs [dict get [whet::effort::heights] fit]
    if {[llength $fit_hs] != 7} {
        error "effort-fit-inv4.sp holds seven loads, and the fit has [llength $fit_hs] h"
    }
    set fit_run [batch fit effort-fit-inv4.sp [list {{EDGE_END}} [expr {100e-12 + $slew / 0.6}] {{STOP}} 1.5n \
        {*}[concat {*}[lmap h $fit_hs index {1 2 3 4 5 6 7} {list "{LOAD_$index}" [expr {$h * $cin}]}]]]]
    set triangle [batch triangle ac-triangle.sp {}]
    set delays [printed $loads loads {inv_fall_low inv_fall_high nand_fall inv_rise_low inv_rise_high nand_rise fo4_fall fo4_rise}]
    set fit_delays [printed $fit_run fit {fall_1 fall_2 fall_3 fall_4 fall_5 fall_6 fall_7 rise_1 rise_2 rise_3 rise_4 rise_5 rise_6 rise_7}]
    set cpar [printed $triangle triangle {cpar:0 cpar:1}]
    puts [format "effort stage %.1f s, batch runs %.1f s, FO4 slew %.2f ps" \
        [expr {($staged - $start) / 1000.0}] [expr {([clock milliseconds] - $staged) / 1000.0}] [expr {$slew * 1e12}]]
} message]} {
    set failure $message
    puts "effort accuracy setup failed: $message"
}

test effort-accuracy-stage {the stage wrote an effort file at the anchor holding every cell it ran} -body {
    if {$failure ne ""} {
        return $failure
    }
    list [dict get $effort corner] [dict get $effort view] [lsort [dict keys [dict get $effort cells]]] [dict keys [dict get $effort left_out]]
} -result {tt_025C_1v80 plain {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nand3_1} {}}

# every analysis of a cell ran in its one session: the FO4 runs, the effort loads, the small-signal
# pass and both DC measurements are blocks of the same log, which shows one model load. ngspice
# echoed only the tail of a typed line past 80 characters when run with no TERM set, so each
# marker is a short line
test effort-accuracy-one-load {each of the six sessions loaded the models once for its tables and every effort pass} -body {
    if {$failure ne ""} {
        return $failure
    }
    lmap folder $folders {
        set channel [open [file join $folder ngspice.log]]
        set log [read $channel]
        close $channel
        list [file tail $folder] [whet::run::model_loads [file join $folder ngspice.log]] \
            [regexp {save v\(fo4_a\) i\(vfo4_a\) v\(fo4_y\)} $log] [regexp {ac lin 1 } $log] \
            [regexp {meas dc m_found when} $log]
    }
} -result {{sky130_fd_sc_hd__inv_1 1 1 1 1} {sky130_fd_sc_hd__inv_2 1 1 1 1} {sky130_fd_sc_hd__inv_4 1 1 1 1} {sky130_fd_sc_hd__inv_6 1 1 1 1} {sky130_fd_sc_hd__inv_8 1 1 1 1} {sky130_fd_sc_hd__nand3_1 1 1 1 1}}

# design review R3-1: the sessions of different cells each find the FO4 slew themselves, with the
# same circuit and iteration, so they agree to the digits that ngspice prints
test effort-accuracy-fo4-sessions {the FO4 slew and its runs are the same in the session of every cell} -body {
    if {$failure ne ""} {
        return $failure
    }
    set found [lsort -unique [lmap {cellname work} $efforts {
        list [dict get $work fo4 1v80] [dict get $work history 1v80] [dict get $work fo4cin 1v80]
    }]]
    list [dict size $efforts] [llength $found] [dict get $effort fo4 sessions] [dict get $effort fo4 spread_pct]
} -result {6 1 6 0}

# the FO4 slew: inv_1 at four times its input capacitance, driven at the file's FO4 slew, gives it
# back as the mean of its output slews, within the 1% at which the iteration stops and the 2 ps
# that the two decks' different ramp starts and time steps may add

if {$failure eq ""} {
    set fo4_second [expr {([dict get $delays fo4_rise] + [dict get $delays fo4_fall]) / 2}]
    show "FO4 slew" $fo4_second $slew " ps" 1e12 2%
}

test effort-accuracy-fo4 {inv_1 at FO4, driven at the file's FO4 slew, gives that slew back within 2%, and not half or twice it} -body {
    if {$failure ne ""} {
        return $failure
    }
    lmap reference [list $slew [expr {2 * $slew}] [expr {$slew / 2}]] {
        verdict $fo4_second $reference [expr {0.02 * $reference}]
    }
} -result {within outside outside}

# tau and p_inv from inv_4 at the fit's own h, run by a deck of its own and fitted again here by a
# search that shares no code with effort::minimax: for each slope tried, the intercept of least
# worst share of the unseen-stage bound is found by golden sections, and the slope likewise

# the worst share of the bound over POINTS {h delay bound} of the line of SLOPE and INTERCEPT
proc worst_share {points slope intercept} {
    set worst 0.0
    foreach point $points {
        lassign $point h delay bound
        set worst [expr {max($worst, abs($slope * $h + $intercept - $delay) / $bound)}]
    }
    return $worst
}

# the argument in LOW to HIGH at which the convex SCRIPT, a command taking one number, is least
proc golden {script low high} {
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set step 0} {$step < 200} {incr step} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[{*}$script $a] <= [{*}$script $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    return [expr {($low + $high) / 2}]
}

proc best_intercept {points slope} {
    set residuals [lmap point $points {expr {[lindex $point 1] - $slope * [lindex $point 0]}}]
    golden [list apply {{points slope intercept} {worst_share $points $slope $intercept}} $points $slope] \
        [tcl::mathfunc::min {*}$residuals] [tcl::mathfunc::max {*}$residuals]
}

# slope and intercept of least worst share over POINTS {h delay bound}, searched between half and
# one and a half times the chord of the least and greatest h
proc refit {points} {
    if {[llength $points] < 3} {
        error "a refit needs three points or more, got [llength $points]"
    }
    set sorted [lsort -real -index 0 $points]
    set first [lindex $sorted 0]
    set last [lindex $sorted end]
    set chord [expr {([lindex $last 1] - [lindex $first 1]) / ([lindex $last 0] - [lindex $first 0])}]
    set low [expr {0.5 * $chord}]
    set high [expr {1.5 * $chord}]
    set slope [golden [list apply {{points slope} {worst_share $points $slope [best_intercept $points $slope]}} $points] $low $high]
    if {abs($slope - $low) < 1e-6 * abs($chord) || abs($high - $slope) < 1e-6 * abs($chord)} {
        error "the refit's slope lies at an end of its search, $low to $high"
    }
    return [list $slope [best_intercept $points $slope]]
}

# the search alone, on the hand case of tests/effort.test (effort-fit-hand): slope 2.25 ps,
# intercept 7.625 ps, 0.0625 of the bound
test effort-accuracy-refit-hand {the refit finds the line of least worst share of three points worked by hand, in either order} -body {
    set points {{1 10e-12 2e-12} {2 12e-12 2e-12} {3 14.5e-12 2e-12}}
    lmap order [list $points [lreverse $points]] {
        lassign [refit $order] slope intercept
        list [format %.4f [expr {$slope * 1e12}]] [format %.4f [expr {$intercept * 1e12}]] [format %.4f [worst_share $order $slope $intercept]]
    }
} -result {{2.2500 7.6250 0.0625} {2.2500 7.6250 0.0625}}

test effort-accuracy-refit-short {a refit of two points is refused} -body {
    refit {{1 10e-12 2e-12} {2 12e-12 2e-12}}
} -returnCodes error -result {a refit needs three points or more, got 2}

test effort-accuracy-refit-edge {a slope that the search finds at an end of its range is refused, not taken} -body {
    # a steep point at h = 2 pulls the line of least worst share past 1.5 times the chord
    refit {{1 10e-12 0.1e-12} {2 40e-12 0.1e-12} {3 14e-12 0.1e-12} {30 20e-12 50e-12}}
} -returnCodes error -match glob -result {the refit's slope lies at an end of its search, *}

set figures [dict create]
if {$failure eq ""} {
    foreach edge {rise fall} {
        # the h of inv_4's fit for this edge, as the file gives its range
        foreach arc [dict get $effort cells sky130_fd_sc_hd__inv_4 arcs] {
            if {[dict get $arc edge] eq $edge} {
                set range [list [dict get $arc fit h_min] [dict get $arc fit h_max]]
            }
        }
        set points {}
        foreach h $fit_hs index {1 2 3 4 5 6 7} {
            if {$h < [lindex $range 0] || $h > [lindex $range 1]} {
                continue
            }
            set delay [dict get $fit_delays ${edge}_$index]
            lappend points [list $h $delay [expr {max([whet::spec::get $bounds unseen_stage_pct] / 100.0 * $delay, [whet::spec::get $bounds unseen_stage_ps] * 1e-12)}]]
        }
        lassign [refit $points] slope intercept
        dict set figures tau_$edge $slope
        dict set figures p_inv_$edge [expr {$intercept / $slope}]
        dict set figures share_$edge [worst_share $points $slope $intercept]
        dict set figures file_tau_$edge [expr {[dict get $effort inverter tau_${edge}_ps] * 1e-12}]
        dict set figures file_p_inv_$edge [dict get $effort inverter p_inv_$edge]
        puts [format "inv_4 %s refitted over h = %g to %g: %.3f of the unseen-h bound at its worst point" \
            $edge {*}$range [dict get $figures share_$edge]]
        show tau_$edge [dict get $figures tau_$edge] [dict get $figures file_tau_$edge] " ps" 1e12 3%
        show p_inv_$edge [dict get $figures p_inv_$edge] [dict get $figures file_p_inv_$edge] "" 1 8%
        # the slope between h = 2 and 6 alone, printed beside them: the falling output bends, so a
        # chord of two points is not the line of least worst share over the range
        set chord [expr {([dict get $delays inv_${edge}_high] - [dict get $delays inv_${edge}_low]) / 4.0}]
        show "chord of inv_4 between h = 2 and 6 against tau_$edge" $chord [dict get $figures file_tau_$edge] " ps" 1e12 "none, printed only"
    }
}

# 3% and 8% put a factor of 2 and the other edge's figure (tau about 2 times, p_inv 1.2 to
# 1.4 times) far outside
foreach edge {rise fall} other {fall rise} {
    test effort-accuracy-tau-$edge "the slope of inv_4's line of least worst share at the fit's own h agrees with tau_$edge within 3%, and not with tau_$other or a factor of 2" -body {
        if {$failure ne ""} {
            return $failure
        }
        set slope [dict get $figures tau_$edge]
        lmap reference [list [dict get $figures file_tau_$edge] [dict get $figures file_tau_$other] \
                [expr {2 * [dict get $figures file_tau_$edge]}] [expr {[dict get $figures file_tau_$edge] / 2}]] {
            verdict $slope $reference [expr {0.03 * $reference}]
        }
    } -result {within outside outside outside}

    test effort-accuracy-p-inv-$edge "intercept over slope of inv_4's line at the fit's own h agrees with p_inv_$edge within 8%, and not with p_inv_$other or a factor of 2" -body {
        if {$failure ne ""} {
            return $failure
        }
        set p [dict get $figures p_inv_$edge]
        lmap reference [list [dict get $figures file_p_inv_$edge] [dict get $figures file_p_inv_$other] \
                [expr {2 * [dict get $figures file_p_inv_$edge]}] [expr {[dict get $figures file_p_inv_$edge] / 2}]] {
            verdict $p $reference [expr {0.08 * $reference}]
        }
    } -result {within outside outside outside}
}

# gamma of inv_1 from the triangle run

if {$failure eq ""} {
    set member [dict get $effort inverter members sky130_fd_sc_hd__inv_1]
    set triangle_gamma [expr {([dict get $cpar cpar:0] + [dict get $cpar cpar:1]) / 2 / [capacitance inv_1 A]}]
    show "C_par of inv_1, input low" [dict get $cpar cpar:0] [expr {[dict get $member cpar_input_low_ff] * 1e-15}] " fF" 1e15 2%
    show "C_par of inv_1, input high" [dict get $cpar cpar:1] [expr {[dict get $member cpar_input_high_ff] * 1e-15}] " fF" 1e15 2%
    show "gamma of inv_1" $triangle_gamma [dict get $member gamma] "" 1 2%
    show "gamma of the family against inv_1's triangle" $triangle_gamma [dict get $effort inverter gamma] "" 1 2%
}

# the triangle's 50 ps ramps gave C_par 0.92% below the file's with the input low and 0.24% below
# with it high, and the two levels differ by about 10%, so 2% also tells the levels apart
test effort-accuracy-gamma {C_par over C_in of inv_1 by the triangle run agrees with its gamma in the file within 2%, and not with a factor of 2} -body {
    if {$failure ne ""} {
        return $failure
    }
    set gamma [dict get $effort inverter members sky130_fd_sc_hd__inv_1 gamma]
    lmap reference [list $gamma [expr {2 * $gamma}] [expr {$gamma / 2}]] {
        verdict $triangle_gamma $reference [expr {0.02 * $reference}]
    }
} -result {within outside outside}

test effort-accuracy-cpar-levels {C_par of inv_1 in the file agrees with the triangle run at each input level within 2%, and not with the other level} -body {
    if {$failure ne ""} {
        return $failure
    }
    set low [expr {[dict get $member cpar_input_low_ff] * 1e-15}]
    set high [expr {[dict get $member cpar_input_high_ff] * 1e-15}]
    list [verdict [dict get $cpar cpar:0] $low [expr {0.02 * $low}]] [verdict [dict get $cpar cpar:1] $high [expr {0.02 * $high}]] \
        [verdict [dict get $cpar cpar:1] $low [expr {0.02 * $low}]] [verdict [dict get $cpar cpar:0] $high [expr {0.02 * $high}]]
} -result {within within outside outside}

test effort-accuracy-gamma-family {the family's gamma agrees with inv_1's by the triangle run within 2%} -body {
    if {$failure ne ""} {
        return $failure
    }
    set gamma [dict get $effort inverter gamma]
    verdict $triangle_gamma $gamma [expr {0.02 * $gamma}]
} -result within

# nand3_1 from A into one inv_4, h the Liberty capacitance of inv_4's A over nand3_1's

if {$failure eq ""} {
    set h [expr {[capacitance inv_4 A] / [capacitance nand3_1 A]}]
    set chain [expr {[whet::spec::get $bounds chain_pct] / 100.0}]
    foreach arc [dict get $effort cells sky130_fd_sc_hd__nand3_1 arcs] {
        if {[dict get $arc input] eq "A"} {
            dict set figures nand_[dict get $arc edge] [dict create g [dict get $arc g] p [dict get $arc p] \
                tau [expr {[dict get $effort inverter tau_[dict get $arc edge]_ps] * 1e-12}]]
        }
    }
    foreach edge {rise fall} {
        set figure [dict get $figures nand_$edge]
        set g [dict get $figure g]
        set p [dict get $figure p]
        set tau [dict get $figure tau]
        set delay [dict get $delays nand_$edge]
        set predicted [expr {$tau * ($g * $h + $p)}]
        dict set figures nand_$edge delay $delay
        dict set figures nand_$edge implied [expr {($delay / $tau - $p) / $h}]
        dict set figures nand_$edge bound [expr {$chain * ($g * $h + $p) / $h}]
        show [format "nand3_1 A %s delay into inv_4 at h = %.4f" $edge $h] $delay $predicted " ps" 1e12 \
            "[whet::spec::get $bounds chain_pct]% (chain_pct)"
        show "nand3_1 A $edge g implied" [dict get $figures nand_$edge implied] $g "" 1 \
            [format %.4f [dict get $figures nand_$edge bound]]
    }
}

# the prediction uses a gate load where the fit used a capacitor, as a chain does, so the bound is
# chain_pct; g's bound is the shift that a delay error of chain_pct makes at this h (0.17 rise,
# 0.34 fall). The other edge's g and p and a factor of 2 in either must fall outside.
proc nand_delays {edge other} {
    set figure [dict get $::figures nand_$edge]
    set p [dict get $figure p]
    lmap value [list $p [dict get $::figures nand_$other p] [expr {2 * $p}] [expr {$p / 2}]] {
        set predicted [expr {[dict get $figure tau] * ([dict get $figure g] * $::h + $value)}]
        verdict [dict get $figure delay] $predicted [expr {$::chain * $predicted}]
    }
}

proc nand_g {edge other} {
    set figure [dict get $::figures nand_$edge]
    set g [dict get $figure g]
    lmap reference [list $g [dict get $::figures nand_$other g] [expr {2 * $g}] [expr {$g / 2}]] {
        verdict [dict get $figure implied] $reference [dict get $figure bound]
    }
}

test effort-accuracy-nand3-delay-rise {nand3_1 A to Y rise into inv_4 agrees with tau_rise (g h + p) within chain_pct, and not with the fall edge's p or a factor of 2 in p} -body {
    if {$failure ne ""} {
        return $failure
    }
    nand_delays rise fall
} -result {within outside outside outside}

test effort-accuracy-nand3-g-rise {the g that nand3_1's rise into inv_4 implies agrees with the file's, and not with the fall edge's or a factor of 2} -body {
    if {$failure ne ""} {
        return $failure
    }
    nand_g rise fall
} -result {within outside outside outside}

# the falling output ran 12.9% below tau_fall (g h + p), 86.9 ps against 99.8 ps. A capacitor of
# inv_4's Liberty capacitance in place of the gate gave 100.0 ps, and inv_4 unloaded, at 8 fF or
# at 1 pF, or four inv_1, gave 86.7 to 87.3 ps, so the gap lies in the gate load itself: the charge
# a falling gate draws up to its 50% crossing is likely below half of its full-swing charge
# figure: real-gate-stage
test effort-accuracy-nand3-delay-fall {nand3_1 A to Y fall into inv_4 agrees with tau_fall (g h + p) within chain_pct, and not with the rise edge's p or a factor of 2 in p} -constraints listedMiss -body {
    if {$failure ne ""} {
        return $failure
    }
    nand_delays fall rise
} -result {within outside outside outside}

# figure: real-gate-stage
test effort-accuracy-nand3-g-fall {the g that nand3_1's fall into inv_4 implies agrees with the file's, and not with the rise edge's or a factor of 2} -constraints listedMiss -body {
    if {$failure ne ""} {
        return $failure
    }
    nand_g fall rise
} -result {within outside outside outside}

# inv_4 past the effort fit's range at sf_025C_1v80. The inverter family alone runs its effort
# passes there, then one batch run drives inv_4 at the file's FO4 slew into h = 11, 1.5 and 1.05
# times the C_in of the slowest_at_fo4 record of each output edge. The rising output's fit covers
# h = 1 to 8; the falling output's covers h = 2 to 8, because its line through h = 1 to 8 strays
# past 0.9 of the unseen-stage bound.

set sf [dict create name sf_025C_1v80 spec sf_025C_1v80 process sf temperature 25 supply 1.8 view plain extrapolation 0]
set range_failure ""
set range_start [clock milliseconds]
if {[catch {
    set range_effort [dict get [stage $sf $family release [file join $scratch build-sf]] effort]
    set range_staged [clock milliseconds]
    set range_slew [expr {[dict get $range_effort fo4 slew_ps] * 1e-12}]
    set range_taus [dict create rise [expr {[dict get $range_effort inverter tau_rise_ps] * 1e-12}] \
        fall [expr {[dict get $range_effort inverter tau_fall_ps] * 1e-12}]]
    set range_records [dict create]
    foreach arc [dict get $range_effort cells sky130_fd_sc_hd__inv_4 arcs] {
        if {[dict get $arc input] eq "A" && [dict get $arc slowest_at_fo4]} {
            dict set range_records [dict get $arc edge] $arc
        }
    }
    # one copy of inv_4 per h serves both edges, so both records must give one C_in
    set range_cin [expr {[dict get $range_records fall cin_ff] * 1e-15}]
    if {[dict get $range_records rise cin_ff] != [dict get $range_records fall cin_ff]} {
        error "inv_4's rise and fall records give C_in [dict get $range_records rise cin_ff] and [dict get $range_records fall cin_ff] fF"
    }
    set range_run [batch range effort-range-inv4.sp [list {{EDGE_END}} [expr {100e-12 + $range_slew / 0.6}] {{STOP}} 0.8n \
        {{PAST_LOAD}} [expr {11 * $range_cin}] {{INSIDE_LOAD}} [expr {1.5 * $range_cin}] {{NEAR_LOAD}} [expr {1.05 * $range_cin}]]]
    set range_delays [printed $range_run range {past_fall inside_fall near_fall past_rise inside_rise near_rise}]
    puts [format "effort range stage %.1f s, batch run %.1f s, FO4 slew %.2f ps, inv_4 C_in %.4f fF" \
        [expr {($range_staged - $range_start) / 1000.0}] [expr {([clock milliseconds] - $range_staged) / 1000.0}] \
        [expr {$range_slew * 1e12}] [expr {$range_cin * 1e15}]]
} message]} {
    set range_failure $message
    puts "effort range setup failed: $message"
}

# the prediction from the file's tau and the record's g and p, as printed, and the direct delay
# against the unseen-stage bound
proc range_figure {edge h} {
    global range_records range_taus range_delays bounds
    set prediction [whet::effort::predict [dict get $range_records $edge] $range_taus $h]
    set simulated [dict get $range_delays [dict get {11 past 1.5 inside 1.05 near} $h]_$edge]
    set bound [expr {max([whet::spec::get $bounds unseen_stage_pct] / 100.0 * $simulated, [whet::spec::get $bounds unseen_stage_ps] * 1e-12)}]
    set shift [expr {[dict get $prediction predicted] - $simulated}]
    return [dict merge $prediction [dict create simulated $simulated bound $bound shift $shift \
        text [format "inv_4 A to Y %s at h = %g, sf_025C_1v80: %s, second simulation %.2f ps, shift %+.2f ps (%+.2f%%), %.2f of the bound of %.2f ps" \
            $edge $h [whet::effort::predicted $prediction] [expr {$simulated * 1e12}] [expr {$shift * 1e12}] \
            [expr {100.0 * $shift / $simulated}] [expr {abs($shift) / $bound}] [expr {$bound * 1e12}]]]]
}

# the direct delay against the prediction, then against the other edge's tau, twice g and half g
proc range_verdicts {edge h} {
    global range_records range_taus
    set figure [range_figure $edge $h]
    set record [dict get $range_records $edge]
    set other [dict get $range_taus [expr {$edge eq "rise" ? "fall" : "rise"}]]
    set g [dict get $record g]
    set p [dict get $record p]
    set tau [dict get $range_taus $edge]
    lmap predicted [list [dict get $figure predicted] [expr {$other * ($g * $h + $p)}] \
            [expr {$tau * (2 * $g * $h + $p)}] [expr {$tau * ($g / 2 * $h + $p)}]] {
        verdict [dict get $figure simulated] $predicted [dict get $figure bound]
    }
}

if {$range_failure eq ""} {
    foreach edge {fall rise} {
        foreach h {11 1.5 1.05} {
            puts [dict get [range_figure $edge $h] text]
        }
    }
}

test effort-accuracy-range-printed {a printed prediction carries extrapolation with its record's range exactly where h lies outside it: at h = 11 on both edges, and at h = 1.5 and 1.05 on the falling output, whose fit starts at h = 2} -body {
    if {$range_failure ne ""} {
        return $range_failure
    }
    lmap edge {fall rise} {
        set record [dict get $range_records $edge]
        set low [dict get $record fit h_min]
        set high [dict get $record fit h_max]
        list $low $high [lmap h {11 1.5 1.05} {
            list [regexp "\\(extrapolation, fit h = $low to $high\\)" [dict get [range_figure $edge $h] text]] \
                [expr {$h < $low || $h > $high}]
        }]
    }
} -result {{2 8 {{1 1} {1 1} {1 1}}} {1 8 {{1 1} {0 0} {0 0}}}}

# the output edge here is fall, Y falling on a rising A. It ran 95.74 ps against 100.68 ps predicted
# (+5.16%, 1.03 of the bound). The fall delay bends below the fit's line at both ends of its range,
# and past h = 8 the gap grows
# figure: extrapolated-stage
test effort-accuracy-extrapolated-fall {inv_4 A to Y fall at h = 11, past the fit's range, agrees with tau_fall (g h + p) within the unseen-stage bound, and not with tau_rise, 2 g or g / 2} -constraints listedMiss -body {
    if {$range_failure ne ""} {
        return $range_failure
    }
    range_verdicts fall 11
} -result {within outside outside outside}

# Below h = 2 the falling output's delay bends further under the line: 32.41 ps at h = 1.5 against
# 35.12 ps predicted (+8.36%, 1.35 of the bound). No line through h = 1 to 8 holds this edge at
# sf_025C_1v80 within the bound, so its fit starts at h = 2, and these stages lie outside the range
# that the file states
# figure: extrapolated-stage
test effort-accuracy-below-fall {inv_4 A to Y fall at h = 1.5 and 1.05, below the fit's range of h = 2 to 8, agrees with tau_fall (g h + p) within the unseen-stage bound, and not with tau_rise, 2 g or g / 2} -constraints listedMiss -body {
    if {$range_failure ne ""} {
        return $range_failure
    }
    list [range_verdicts fall 1.5] [range_verdicts fall 1.05]
} -result {{within outside outside outside} {within outside outside outside}}

test effort-accuracy-extrapolated-rise {inv_4 A to Y rise at h = 11, past the fit's range, agrees with tau_rise (g h + p) within the unseen-stage bound, and not with tau_fall, 2 g or g / 2} -body {
    if {$range_failure ne ""} {
        return $range_failure
    }
    range_verdicts rise 11
} -result {within outside outside outside}

test effort-accuracy-inside-rise {inv_4 A to Y rise at h = 1.5 and 1.05, inside the fit's range, agrees with tau_rise (g h + p) within the unseen-stage bound, and not with tau_fall, 2 g or g / 2} -body {
    if {$range_failure ne ""} {
        return $range_failure
    }
    list [range_verdicts rise 1.5] [range_verdicts rise 1.05]
} -result {{within outside outside outside} {within outside outside outside}}

puts [format "effort range: %.1f s" [expr {([clock milliseconds] - $range_start) / 1000.0}]]
puts [format "effort accuracy: %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
file delete -force $scratch
cleanupTests
