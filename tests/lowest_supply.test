package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root reports lowest-supply.tcl]

set scratch [file join [temporaryDirectory] lowest-supply-[pid]]
file delete -force $scratch
file mkdir $scratch

# a straight falling line from HIGH to LOW over a supply of 1 V in 1 mV steps
proc line {high low} {
    set vin {}
    set vout {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend vin [expr {$k * 0.001}]
        lappend vout [expr {$high + ($low - $high) * $k * 0.001}]
    }
    list $vin $vout
}

proc verdict {high low} {
    lassign [line $high $low] vin vout
    lindex [switches $vin $vout 1.0] 0
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the line's gain is HIGH - LOW, and each case lies 0.05% of the supply inside or past a limit

test lowest-switches-rails {an output just past 90% and 10% of the supply switches, and just short of either does not} -body {
    list [verdict 0.9005 -0.1] [verdict 0.8995 -0.1005] [verdict 1.1 0.0995] [verdict 1.1005 0.1005]
} -result {1 0 1 0}

test lowest-switches-gain {a gain just above 1 switches, and one just below does not} -body {
    list [verdict 0.95 -0.0505] [verdict 0.95 -0.0495]
} -result {1 0}

test lowest-switches-order {a rising curve is judged as the falling one} -body {
    lassign [line 1.0005 -0.0005] vin vout
    list [lindex [switches [lreverse $vin] [lreverse $vout] 1.0] 0] [lindex [switches $vin [lreverse $vout] 1.0] 0]
} -result {1 1}

test lowest-curve-garbled {a curve file with a garbled line fails, naming the line} -body {
    write [file join $scratch garbled.txt] " 0.00000000e+00  9.05566043e-02 \n 1.5e-04  9.0x \n"
    curve [file join $scratch garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt: unparsed line " 1.5e-04  9.0x"}

test lowest-curve-missing {a missing curve file fails} -body {
    curve [file join $scratch none.txt]
} -returnCodes error -match glob -result {no curve */none.txt}

# a second simulation at the supply that sets whet::corner::lowest_supply: ss at 125 C, 0.09 V switching
# and 0.08 V not, with a sweep ten times finer and gain and rails taken by ngspice itself
set paths [whet::kit::paths sky130_fd_sc_hd]
set folder [file join $scratch second]
file mkdir $folder
file copy [dict get $paths spinit] [file join $folder .spiceinit]
set lines [list "* whet lowest supply second simulation" ".lib [dict get $paths models] ss" \
    ".include [dict get $paths netlist]" ".temp 125" "vpwr vpwr 0 1" "vgnd vgnd 0 0" "va a 0 0" \
    "xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1" ".control" "set num_threads=1"]
foreach supply {0.09 0.08} {
    lappend lines "alter vpwr dc = $supply" "dc va 0 $supply [expr {$supply / 10000}]" \
        "let gain = vecmax(abs(deriv(v(y))))" "let high = vecmax(v(y)) / $supply" "let low = vecmin(v(y)) / $supply" \
        "echo \"second:$supply = \$&gain \$&high \$&low\""
}
lappend lines ".endc" ".end"
write [file join $folder deck.sp] [join $lines \n]\n
catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder} output
set second [dict create]
foreach {all supply gain high low} [regexp -all -inline -line {^second:(\S+) = (\S+) (\S+) (\S+)$} $output] {
    dict set second $supply [list [expr {$gain > 1 && $high >= 0.9 && $low <= 0.1}] $gain $high $low]
}

test lowest-second-simulation {ss at 125 C switches at 0.09 V and not at 0.08 V in a second simulation, as whet::corner::lowest_supply has it} -body {
    if {[dict size $second] != 2} {
        return "the second simulation printed [dict size $second] of 2 lines: $output"
    }
    list [lindex [dict get $second 0.09] 0] [lindex [dict get $second 0.08] 0] $whet::corner::lowest_supply
} -result {1 0 0.09}

file delete -force $scratch
cleanupTests
