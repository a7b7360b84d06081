#!/usr/bin/env tclsh
# Generates the table of reports/lowest-supply.md.
# usage: tclsh reports/lowest-supply.tcl [FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set processes {tt ss ff sf fs}
set temperatures {-40 25 125}

# supplies in whole 10 mV from 1.00 V down to 0.05 V, each swept in 1000 steps
set supplies {}
for {set centi 100} {$centi >= 5} {incr centi -1} {
    lappend supplies $centi
}
set steps 1000

proc volts {centi} {
    format %d.%02d [expr {$centi / 100}] [expr {$centi % 100}]
}

# the transfer curve of one supply as lists of input and output
proc curve {path} {
    if {![file readable $path]} {
        error "no curve $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set vin {}
    set vout {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            error "$path: unparsed line \"$line\""
        }
        lappend vin [lindex $words 0]
        lappend vout [lindex $words 1]
    }
    return [list $vin $vout]
}

# switching: a gain magnitude above 1 somewhere, and the output within 10% of each rail
proc switches {vin vout supply} {
    set gain 0.0
    for {set k 1} {$k < [llength $vin]} {incr k} {
        set slope [expr {abs(([lindex $vout $k] - [lindex $vout $k-1]) / ([lindex $vin $k] - [lindex $vin $k-1]))}]
        if {$slope > $gain} {
            set gain $slope
        }
    }
    set high [tcl::mathfunc::max {*}$vout]
    set low [tcl::mathfunc::min {*}$vout]
    set ok [expr {$gain > 1 && $high >= 0.9 * $supply && $low <= 0.1 * $supply}]
    return [list $ok $gain [expr {$high / $supply}] [expr {$low / $supply}]]
}

# one ngspice run of inv_1 at every supply, each curve written to its own file
proc simulate {paths run process temperature} {
    global supplies steps
    file delete -force $run
    file mkdir $run
    file copy [dict get $paths spinit] [file join $run .spiceinit]

    set lines [list "* whet lowest supply inv_1 $process $temperature C" \
        ".lib [dict get $paths models] $process" ".include [dict get $paths netlist]" \
        ".temp $temperature" "" "* supplies" "vpwr vpwr 0 1" "vgnd vgnd 0 0" "" \
        "* input" "va a 0 0" "" "* device under test" \
        "xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1" "" ".control" "set num_threads=1"]
    foreach centi $supplies {
        set supply [volts $centi]
        lappend lines "alter vpwr dc = $supply" \
            "dc va 0 $supply [expr {$supply / double($steps)}]" \
            "wrdata curve$centi.txt v(y)"
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $run deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp >ngspice.log 2>&1} sh $run} message]} {
        error "ngspice failed at $process $temperature C: $message (see [file join $run ngspice.log])"
    }
    set channel [open [file join $run ngspice.log]]
    set log [read $channel]
    close $channel
    if {[regexp -line {^.*Error.*$} $log line]} {
        error "ngspice printed an error at $process $temperature C: $line"
    }
}

proc main {folder} {
    global processes temperatures supplies steps
    set paths [whet::kit::paths sky130_fd_sc_hd]
    file mkdir $folder
    puts "| process | temperature | lowest switching supply | its gain | its output high, low (share of supply) | next supply down |"
    puts "|---|---|---|---|---|---|"
    set lowest ""
    foreach process $processes {
        foreach temperature $temperatures {
            set run [file join $folder ${process}_$temperature]
            simulate $paths $run $process $temperature

            # step down and stop at the first supply that does not switch
            set found ""
            set below ""
            foreach centi $supplies {
                lassign [curve [file join $run curve$centi.txt]] vin vout
                if {[llength $vin] != $steps + 1} {
                    error "$process $temperature C at [volts $centi] V: [llength $vin] points, not [expr {$steps + 1}]"
                }
                set verdict [switches $vin $vout [volts $centi]]
                if {![lindex $verdict 0]} {
                    set below $centi
                    set failed $verdict
                    break
                }
                set found $centi
                set figures $verdict
            }
            if {$found eq ""} {
                error "inv_1 does not switch at $process $temperature C even at [volts [lindex $supplies 0]] V"
            }
            if {$below eq ""} {
                set next "switches too"
            } else {
                lassign $failed ok gain high low
                set next [format "%s V: gain %.2f, high %.3f, low %.3f" [volts $below] $gain $high $low]

                # a lower supply that switches again would make the stop above too early
                foreach centi [lrange $supplies [lsearch $supplies $below]+1 end] {
                    lassign [curve [file join $run curve$centi.txt]] vin vout
                    if {[lindex [switches $vin $vout [volts $centi]] 0]} {
                        append next "; [volts $centi] V switches again"
                    }
                }
            }
            lassign $figures ok gain high low
            puts [format "| %s | %d C | %s V | %.2f | %.3f, %.3f | %s |" \
                $process $temperature [volts $found] $gain $high $low $next]
            if {$lowest eq "" || $found < [lindex $lowest 0]} {
                set lowest [list $found]
            }
            if {$found == [lindex $lowest 0]} {
                lappend lowest "$process $temperature C"
            }
        }
    }
    puts ""
    puts "lowest over every process and temperature: [volts [lindex $lowest 0]] V at [join [lrange $lowest 1 end] {, }]"
}

# sourced by tests/lowest_supply.test for its procedures alone
if {[file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        set folder [file join $root build work lowest-supply]
    }
    main $folder
}
