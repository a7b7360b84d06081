package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set scratch [file join [temporaryDirectory] accuracy-[pid]]
file delete -force $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# inv_1's sizing and grid passes at the anchor, run live with the session's size printed after
# sizing and at the end, and both blocks run in batch beside the grid pass; the values serve
# the second simulation below
proc first_passes {} {
    global root scratch
    set paths [whet::kit::paths sky130_fd_sc_hd]
    set header [whet::kit::header [file join [dict get $paths libdir] sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set cells [whet::cell::load [file join $root cells sky130_fd_sc_hd.cells]]
    set name sky130_fd_sc_hd__inv_1
    set session [whet::deck::session $name [dict get $cells $name] [whet::kit::pins [dict get $paths netlist] $name] \
        {spec tt_025C_1v80 process tt temperature 25 supplies 1.8} $paths $header [whet::table::grid]]
    set circuit [whet::deck::circuit $session]
    if {![string match "*\n.end\n" $circuit]} {
        error "circuit does not end in .end"
    }
    set work [file join $scratch first]
    set sizing [dict merge $session {pass sizing}]
    set request [whet::control::block $sizing]
    set ::accuracy [dict create session $session sizing [dict get $request block] \
        sizingnames [dict get $request expected] circuit $circuit paths $paths \
        batchfolder [file join $work batch]]

    set job [dict create name inv_1 folder [file join $work live] circuit $circuit files {} \
        spiceinit [dict get $paths spinit] next accuracy_next]
    set result [dict get [whet::run::sessions [list $job] 1 [file join $work cache]] inv_1]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result error]
    }
    set text [slurp [file join $work live ngspice.log]]
    set batchtext [read [dict get $::accuracy batch]]
    close [dict get $::accuracy batch]

    set expected [concat [dict get $::accuracy sizingnames] [dict get $::accuracy gridnames]]
    set sizes [regexp -all -inline {Current ngspice program size =\s+([0-9.]+) MB} $text]
    set peaks [regexp -all -inline {Maximum ngspice program size =\s+([0-9.]+) MB} $text]
    return [dict create session $session axes [dict get $::accuracy axes] \
        values [dict merge [dict get $::accuracy sizingvalues] [dict get $::accuracy gridvalues]] \
        batch [whet::measure::parse $batchtext $expected inv_1-batch] \
        transients [dict get $result transients] \
        sizes [lmap {all size} $sizes {set size}] peak [lindex $peaks end]]
}

# the pool's callback: the sizing block, then a block of every grid point and centre on its
# axes, with the batch run of both started as the second goes out
proc accuracy_next {state last} {
    if {$last eq ""} {
        return [list $state [dict create block [dict get $::accuracy sizing] expected [dict get $::accuracy sizingnames]]]
    }
    if {[dict get $last pass] == 2} {
        dict set ::accuracy gridvalues [dict get $last values]
        return [list $state ""]
    }
    set session [dict get $::accuracy session]
    set axes [whet::table::size $session [dict get $last values]]
    set slews [dict get $axes 1v80 Y slews]
    set loads [dict get $axes 1v80 Y loads]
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
    set grid [dict merge $session [dict create pass points axes $axes runs [list 1v80 [list A.Y.negative_unate [list 0 $points]]]]]
    set request [whet::control::block $grid]
    set block "rusage space\n[dict get $request block]rusage space\n"
    dict set ::accuracy sizingvalues [dict get $last values]
    dict set ::accuracy axes $axes
    dict set ::accuracy gridnames [dict get $request expected]

    set folder [dict get $::accuracy batchfolder]
    set circuit [dict get $::accuracy circuit]
    write [file join $folder deck.sp] \
        "[string range $circuit 0 end-5].control\n[dict get $::accuracy sizing]$block.endc\n.end\n"
    file copy [dict get $::accuracy paths spinit] [file join $folder .spiceinit]
    dict set ::accuracy batch [open |[list sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder] r]
    return [list $state [dict create block $block expected [dict get $::accuracy gridnames]]]
}

proc second_simulation {slew load} {
    global root
    set paths [whet::kit::paths sky130_fd_sc_hd]
    set channel [open [file join $root tests cases accuracy-inv1.sp]]
    set template [read $channel]
    close $channel
    set full [expr {$slew / 0.6}]
    set deck [string map [list {{MODELS}} [dict get $paths models] {{NETLIST}} [dict get $paths netlist] \
        {{LOAD}} $load {{EDGE_END}} [expr {100e-12 + $full}] {{STOP}} 3n] $template]
    set folder [file join $::scratch second]
    write [file join $folder deck.sp] $deck
    file copy -force [dict get $paths spinit] [file join $folder .spiceinit]
    set text [exec sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder]
    set values [dict create]
    foreach name {fall_delay fall_slew rise_delay rise_slew} {
        if {![regexp "\n$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "second simulation printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

set run [first_passes]

# typed lines are not lower-cased and a block on standard input runs as a deck's control block
# would, so every value must agree to the digits printed (design review, findings 9 and 13)
test accuracy-live-batch {every value of inv_1's sizing and grid passes run live agrees with the batch run of the same blocks} -body {
    set values [dict get $run values]
    set batch [dict get $run batch]
    set differing {}
    dict for {name value} $values {
        if {$value != [dict get $batch $name]} {
            lappend differing $name $value [dict get $batch $name]
        }
    }
    list [dict size $values] [expr {[lsort [dict keys $values]] eq [lsort [dict keys $batch]]}] $differing
} -result {513 1 {}}

# the growth per point of two transients, carried to the 2,000 points of the largest session of the first list,
# must stay inside the 300 MB budget; a kept plot of every node cost 2.6 MB a point
test accuracy-memory {fifty points and more of inv_1 stay inside the session budget} -body {
    set sizes [dict get $run sizes]
    set points [expr {([dict get $run transients] - 4) / 2}]
    set growth [expr {([lindex $sizes end] - [lindex $sizes 0]) / $points}]
    set projected [expr {[lindex $sizes 0] + 2000 * $growth}]
    list [expr {$points >= 50}] [llength $sizes] [expr {$projected < 300}] [expr {[dict get $run peak] < 300}]
} -result {1 2 1 1}

# grid point (3, 3): 86.6 ps and the middle load; 1% catches a factor of 2 and a swapped edge,
# since inv_1's rise and fall differ by about 1.7 times here
set values [dict get $run values]
set session [dict get $run session]
set slew [lindex [dict get $session slews] 3]
set load [lindex [dict get $run axes 1v80 Y loads] 3]
set second [second_simulation $slew $load]

foreach {name kind} {
    fall_delay cell_fall rise_delay cell_rise fall_slew fall_transition rise_slew rise_transition
} {
    test accuracy-$name "inv_1 $kind at slew 86.6 ps and the middle load agrees with a second simulation" -body {
        set whet [dict get $values $kind:1v80:A.Y.negative_unate:0:24]
        set other [dict get $second $name]
        expr {abs($whet - $other) / $other < 0.01 ? "agree" : "whet [expr {$whet * 1e12}] ps, second [expr {$other * 1e12}] ps"}
    } -result agree
}

test accuracy-edges {the falling output is the faster edge of inv_1 here, in both simulations} -body {
    list [expr {[dict get $values cell_fall:1v80:A.Y.negative_unate:0:24] < [dict get $values cell_rise:1v80:A.Y.negative_unate:0:24]}] \
        [expr {[dict get $second fall_delay] < [dict get $second rise_delay]}]
} -result {1 1}

test accuracy-capacitance {charge over swing of pin A over the supply is near the 2.06 fF of the design review check run} -body {
    set rise [expr {abs([dict get $values charge_rise:1v80:A.Y.negative_unate:0:24]) / 1.8}]
    set fall [expr {abs([dict get $values charge_fall:1v80:A.Y.negative_unate:0:24]) / 1.8}]
    list [expr {abs($rise - 2.06e-15) < 0.1e-15}] [expr {abs($fall - 2.06e-15) < 0.1e-15}]
} -result {1 1}

# the truth table runs before any timing run and rejects a cell described by another function
proc truth {name} {
    global root
    set paths [whet::kit::paths sky130_fd_sc_hd]
    set header [whet::kit::header [file join [dict get $paths libdir] sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set cells [whet::cell::load [file join $root tests cases cell-wrong-function.cells]]
    set session [whet::deck::session $name [dict get $cells $name] [whet::kit::pins [dict get $paths netlist] $name] \
        {spec tt_025C_1v80 process tt temperature 25 supplies 1.8} $paths $header [whet::table::grid]]
    set truth [dict merge $session {pass truth}]
    set job [dict create name truth folder [file join $::scratch truth $name] \
        circuit [whet::deck::circuit $session] files {} spiceinit [dict get $paths spinit] \
        next [list apply {{truth state last} {
            if {$last eq ""} {
                return [list $state [whet::control::block $truth]]
            }
            whet::table::truth $truth [dict get $last values]
            return [list $state ""]
        }} $truth]]
    set result [dict get [whet::run::sessions [list $job] 1 [file join $::scratch truth cache]] truth]
    list [dict get $result status] [expr {[dict exists $result error] ? [dict get $result error] : ""}] \
        [dict get $result transients]
}

test accuracy-truth-wrong {nand3_1 described as an and gate is rejected at its first vector, with no transient} -body {
    truth sky130_fd_sc_hd__nand3_1
} -match regexp -result {failed {truth: sky130_fd_sc_hd__nand3_1 disagrees with its function at 1v80: inputs A=0 B=0 C=0 give Y = 1\.[0-9]{3} V, where the function gives 0 \(0\.00 V\)} 0}

test accuracy-truth-right {nor2_4 passes its truth table} -body {
    truth sky130_fd_sc_hd__nor2_4
} -result {ok {} 0}

# one point of one arc and side state of a kit cell at tt_025C_1v80, run live as a pass of points,
# with its measures by kind and the transients it took; the axes give only the sizing line, which
# sets the first window and the time step
proc one_point {cellname group_key side slew load {slope 2e4} {intercept 2e-11}} {
    global root
    set paths [whet::kit::paths sky130_fd_sc_hd]
    set header [whet::kit::header [file join [dict get $paths libdir] sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set cells [whet::cell::load [file join $root cells sky130_fd_sc_hd.cells]]
    set name sky130_fd_sc_hd__$cellname
    set session [whet::deck::session $name [dict get $cells $name] [whet::kit::pins [dict get $paths netlist] $name] \
        {spec tt_025C_1v80 process tt temperature 25 supplies 1.8} $paths $header [whet::table::grid]]
    set states {}
    foreach arc [dict get $session arcs] {
        if {[whet::measure::group_key $arc] eq $group_key} {
            set states [lmap state [dict get $arc states] {dict get $state side}]
        }
    }
    set state [lsearch -exact $states $side]
    if {$state < 0} {
        error "$group_key of $cellname has no side state $side"
    }
    set axes [dict create 1v80 [dict create Y [dict create slews [list $slew] loads [list $load] slope $slope intercept $intercept]]]
    set pass [dict merge $session [dict create pass points axes $axes runs [list 1v80 [list $group_key [list $state [list [list $slew $load]]]]]]]
    set folder [file join $::scratch history $cellname-[incr ::points]]
    set job [dict create name $cellname folder [file join $folder whet] \
        circuit [whet::deck::circuit $session] files {} spiceinit [dict get $paths spinit] \
        next [list apply {{pass state last} {
            if {$last ne ""} {
                set ::pointvalues [dict get $last values]
                return [list $state ""]
            }
            list $state [whet::control::block $pass]
        }} $pass]]
    set result [dict get [whet::run::sessions [list $job] 1 [file join $folder cache]] $cellname]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result error]
    }
    set values [dict create transients [dict get $result transients]]
    dict for {measure value} $::pointvalues {
        dict set values [dict get [whet::measure::fields $measure] kind] $value
    }
    return $values
}
set points 0

# a batch deck of tests/cases at tt_025C_1v80, and the NAME = VALUE lines it prints
proc batch_deck {template name values names} {
    global root
    set paths [whet::kit::paths sky130_fd_sc_hd]
    set channel [open [file join $root tests cases $template]]
    set text [read $channel]
    close $channel
    set deck [string map [list {{MODELS}} [dict get $paths models] {{NETLIST}} [dict get $paths netlist] {*}$values] $text]
    set folder [file join $::scratch history $name]
    write [file join $folder deck.sp] $deck
    file copy -force [dict get $paths spinit] [file join $folder .spiceinit]
    set output [exec sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder]
    set printed [dict create]
    foreach wanted $names {
        if {![regexp "\n$wanted\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "$template printed no $wanted"
        }
        dict set printed $wanted $value
    }
    return $printed
}

# a221oi_1's rise through its stacked pull-up at 86.6 ps and 1.06 fF, which a transient holding
# both edges put 7% fast (160.2 against 172.3 ps), against the same edge from its operating point
proc stack_history {slew load} {
    set whet [dict get [one_point a221oi_1 A1.Y.negative_unate {A2 1 B1 1 B2 0 C1 0} $slew $load] cell_rise]
    set single [dict get [batch_deck stack-history.sp single [list {{LOAD}} $load {{EDGE_END}} [expr {100e-12 + $slew / 0.6}] {{STOP}} 2n] rise_delay] rise_delay]
    return [list $whet $single]
}

test accuracy-stack-history {a221oi_1's rise after a falling output agrees with the same edge from its operating point} -body {
    lassign [stack_history 86.6e-12 1.059e-15] whet single
    expr {abs($whet - $single) <= max(0.05 * $single, 2e-12) ? "agree" : [format "whet %.1f ps, single edge %.1f ps" [expr {$whet * 1e12}] [expr {$single * 1e12}]]}
} -result agree

# nor2_4 A to Y with B low at 86.6 ps and 5 fF: a falling output leaves the node between the
# pull-up stack's pfets away from its DC level, so the rise that follows in the same transient
# is fast; Whet's rise starts from the operating point, as the batch deck's single edge does
set slew 86.6e-12
set load 5e-15
set point [one_point nor2_4 A.Y.negative_unate {B 0} $slew $load]
set nor2 [batch_deck history-nor2.sp nor2 [list {{LOAD}} $load {{RAMP}} [expr {$slew / 0.6}]] \
    {held dc_node both_rise single_rise charge_fall charge_rise}]
puts [format "nor2_4 A to Y rise at 86.6 ps, 5 fF: Whet %.3f ps, single edge %.3f ps, after a fall in one transient %.3f ps; the stack node at the second edge %.4f V against %.4f V at DC" \
    [expr {[dict get $point cell_rise] * 1e12}] [expr {[dict get $nor2 single_rise] * 1e12}] \
    [expr {[dict get $nor2 both_rise] * 1e12}] [dict get $nor2 held] [dict get $nor2 dc_node]]

test accuracy-history-node {a transient holding both edges leaves nor2_4's stack node more than 100 mV from its DC level, and its rise more than 0.5% off the single edge} -body {
    list [expr {abs([dict get $nor2 held] - [dict get $nor2 dc_node]) > 0.1}] \
        [expr {abs([dict get $nor2 both_rise] - [dict get $nor2 single_rise]) > 0.005 * [dict get $nor2 single_rise]}]
} -result {1 1}

test accuracy-history-rise {nor2_4's rise in Whet's run equals the same edge from its operating point within 0.2%} -body {
    set whet [dict get $point cell_rise]
    set single [dict get $nor2 single_rise]
    expr {abs($whet - $single) <= 0.002 * $single ? "agree" : [format "whet %.3f ps, single edge %.3f ps" [expr {$whet * 1e12}] [expr {$single * 1e12}]]}
} -result agree

# each edge's charge comes from the transient of that edge alone; the source gives charge on the
# rising edge and takes it back on the falling one, so a swapped edge flips the sign
foreach edge {rise fall} {
    test accuracy-charge-$edge "nor2_4 pin A's charge on the $edge edge agrees with the batch run of that edge within 0.5%" -body {
        set whet [dict get $point charge_$edge]
        set batch [dict get $nor2 charge_$edge]
        expr {abs($whet - $batch) <= 0.005 * abs($batch) ? "agree" : [format "whet %.4g C, batch %.4g C" $whet $batch]}
    } -result agree
}

test accuracy-charge-sign {the rising edge draws charge from the source and the falling edge returns it, in both runs} -body {
    list [expr {[dict get $point charge_rise] < 0}] [expr {[dict get $point charge_fall] > 0}] \
        [expr {[dict get $nor2 charge_rise] < 0}] [expr {[dict get $nor2 charge_fall] > 0}]
} -result {1 1 1 1}

# the window: a sizing line that puts inv_1's output slew at 2 ps at 5 fF gives a first window
# of 36 ps after the ramp's start, which its output does not settle in, so each edge doubles its
# window until it does; at 200 fF it never settles within the four tries, and the point fails
set short [one_point inv_1 A.Y.negative_unate {} 20e-12 5e-15 0 2e-12]
set normal [one_point inv_1 A.Y.negative_unate {} 20e-12 5e-15]
puts [format "inv_1 at 20 ps and 5 fF: %d transients with the short window, %d with the sizing line's; fall %.3f against %.3f ps, rise %.3f against %.3f ps" \
    [dict get $short transients] [dict get $normal transients] [expr {[dict get $short cell_fall] * 1e12}] \
    [expr {[dict get $normal cell_fall] * 1e12}] [expr {[dict get $short cell_rise] * 1e12}] [expr {[dict get $normal cell_rise] * 1e12}]]

test accuracy-window-doubled {inv_1 at 5 fF with a window far too short doubles it on both edges and agrees with the first window that fits within 0.5%} -body {
    set far {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition charge_rise charge_fall} {
        if {abs([dict get $short $kind] - [dict get $normal $kind]) > 0.005 * abs([dict get $normal $kind])} {
            lappend far $kind [dict get $short $kind] [dict get $normal $kind]
        }
    }
    list [expr {[dict get $short transients] > 4}] [dict get $normal transients] $far
} -result {1 2 {}}

test accuracy-window-spent {inv_1 at 200 fF with the same short window has not settled after four tries, and its point fails} -body {
    one_point inv_1 A.Y.negative_unate {} 20e-12 200e-15 0 2e-12
} -returnCodes error -match glob -result {*measure cell_fall:1v80:A.Y.negative_unate:0:0 failed*}

# xnor2_1's positive_unate group of A (B high, so Y follows A) at slew 86.6 ps and 9.72 fF, a
# grid point of its table in the anchor library of a CI run (reports/test-figures.md), against a
# batch deck written for the test
set slew 86.60254038e-12
set load 9.721678811e-15
set xnor [one_point xnor2_1 A.Y.positive_unate {B 1} $slew $load]
set xnorbatch [batch_deck accuracy-xnor2.sp xnor2 [list {{LOAD}} $load {{EDGE_END}} [expr {100e-12 + $slew / 0.6}] {{STOP}} 3n] \
    {rise_delay rise_slew fall_delay fall_slew}]
puts [format "xnor2_1 A to Y positive_unate at 86.6 ps, 9.72 fF: Whet rise %.3f ps, fall %.3f ps; batch deck rise %.3f ps, fall %.3f ps" \
    [expr {[dict get $xnor cell_rise] * 1e12}] [expr {[dict get $xnor cell_fall] * 1e12}] \
    [expr {[dict get $xnorbatch rise_delay] * 1e12}] [expr {[dict get $xnorbatch fall_delay] * 1e12}]]

foreach {kind name} {cell_rise rise_delay cell_fall fall_delay rise_transition rise_slew fall_transition fall_slew} {
    test accuracy-xnor2-$kind "xnor2_1's positive_unate $kind at a grid point agrees with a batch deck within 1%" -body {
        set whet [dict get $xnor $kind]
        set other [dict get $xnorbatch $name]
        expr {abs($whet - $other) <= 0.01 * abs($other) ? "agree" : [format "whet %.3f ps, batch %.3f ps" [expr {$whet * 1e12}] [expr {$other * 1e12}]]}
    } -result agree
}

# the other group's delays at the same point, to show that 1% tells the groups and edges apart
set xnornegative [one_point xnor2_1 A.Y.negative_unate {B 0} $slew $load]

test accuracy-xnor2-apart {a swapped edge or the other sense's group lies more than twice the 1% bound from the batch deck} -body {
    set rise [dict get $xnorbatch rise_delay]
    set fall [dict get $xnorbatch fall_delay]
    list [expr {abs($rise - $fall) > 0.02 * $fall}] \
        [expr {abs([dict get $xnornegative cell_rise] - $rise) > 0.02 * $rise}] \
        [expr {abs([dict get $xnornegative cell_fall] - $fall) > 0.02 * $fall}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
