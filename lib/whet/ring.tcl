namespace eval ::whet::ring {
    namespace export compare converge effort_figure predict stage
    namespace path ::whet
    variable cell sky130_fd_sc_hd__inv_1
    variable stages {11 31}
    # fixed point settling share
    variable tolerance 0.005
    variable runs 10
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    # period between rise crossings
    variable first_rise 3
    variable last_rise 8
    # swing on node 1
    variable swing_delays 20
    variable rail_fraction 0.1
    # window sizing and retries
    variable margin 1.25
    variable tries 4
    variable steps_per_delay 10
}

proc ring::odd {stages} {
    if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        error "a ring needs an odd number of stages, three or more, got '$stages'"
    }
    return $stages
}

proc ring::arc_checked {arc} {
    variable kinds
    # four tables present
    foreach key [list index_1 index_2 {*}$kinds] {
        if {![dict exists $arc $key]} {
            error "the ring's arc has no $key"
        }
    }
    set slews [dict get $arc index_1]
    set loads [dict get $arc index_2]

    # finite positive indices
    foreach index {index_1 index_2} {
        foreach value [dict get $arc $index] {
            numbers::positive "a value of $index" $value
        }
    }

    # table shapes
    foreach kind $kinds {
        set rows [dict get $arc $kind]
        if {[llength $rows] != [llength $slews]} {
            error "$kind has [llength $rows] rows, index_1 has [llength $slews] slews"
        }
        foreach row $rows {
            if {[llength $row] != [llength $loads]} {
                error "a row of $kind has [llength $row] values, index_2 has [llength $loads] loads"
            }
            foreach value $row {
                numbers::finite "a value of $kind" $value
            }
        }
    }
    return $arc
}

proc ring::lookup {arc kind slew load} {
    table::interpolate [dict get $arc index_1] [dict get $arc index_2] [dict get $arc $kind] $slew $load
}

# the verdict on a fixed-point iteration of slews: done, or the next input
proc ring::converge {what history tolerance runs} {
    if {[llength $history] == 0} {
        error "$what has no run yet"
    }
    lassign [lindex $history end] input output
    numbers::positive "run [llength $history] of $what input slew" $input
    numbers::positive "run [llength $history] of $what output slew" $output
    if {abs($output - $input) / $input < $tolerance} {
        return [list done $output]
    }
    if {[llength $history] >= $runs} {
        set steps [join [lmap run $history {format "%.4g to %.4g ps" [expr {[lindex $run 0] * 1e12}] [expr {[lindex $run 1] * 1e12}]}] ", "]
        error "$what did not settle within [format %g [expr {$tolerance * 100}]]% in $runs runs ($steps)"
    }
    return [list next $output]
}

proc ring::step {history} {
    variable tolerance
    variable runs
    return [ring::converge "the transition fixed point" $history $tolerance $runs]
}

proc ring::fixed_point {arc load} {
    ring::arc_checked $arc
    numbers::positive "the ring's load" $load

    # transition fixed point
    set slew [lindex [dict get $arc index_1] 0]
    set history {}
    while 1 {
        if {[catch {
            expr {([ring::lookup $arc rise_transition $slew $load] + [ring::lookup $arc fall_transition $slew $load]) / 2.0}
        } output]} {
            error "the transition fixed point left the table after [llength $history] runs: $output"
        }
        lappend history [list $slew $output]
        lassign [ring::step $history] verdict slew
        if {$verdict eq "done"} {
            break
        }
    }

    # t_p at the fixed point
    set rise [ring::lookup $arc cell_rise $slew $load]
    set fall [ring::lookup $arc cell_fall $slew $load]
    set tp [expr {($rise + $fall) / 2.0}]
    if {!($tp > 0)} {
        error "t_p at the fixed point ($slew s, $load F) is $tp s, not positive"
    }
    return [dict create slew $slew load $load history $history cell_rise $rise cell_fall $fall tp $tp]
}

proc ring::predict {tp stages} {
    numbers::positive "t_p" $tp
    ring::odd $stages
    return [expr {1.0 / (2 * $stages * $tp)}]
}

# effort model at unit h
proc ring::effort_figure {tau p_inv stages} {
    numbers::positive "tau" $tau
    numbers::nonnegative p_inv $p_inv
    ring::odd $stages
    return [expr {1.0 / (2 * $stages * $tau * (1 + $p_inv))}]
}

proc ring::compare {predicted simulated pct} {
    numbers::positive "the predicted frequency" $predicted
    numbers::positive "the simulated frequency" $simulated
    numbers::positive "the ring bound" $pct
    set error [expr {100.0 * ($predicted - $simulated) / $simulated}]
    return [dict create predicted $predicted simulated $simulated error_pct $error pct $pct \
        pass [expr {abs($error) <= $pct}]]
}

proc ring::session {paths corner estimates {counts ""}} {
    variable cell
    variable stages
    if {$counts eq ""} {
        set counts $stages
    }
    return [dict create cell $cell corner [dict get $corner spec] \
        process [dict get $corner process] temperature [dict get $corner temperature] \
        supplies [dict get $corner supplies] \
        models [dict get $paths models] netlist [dict get $paths netlist] \
        pins [kit::pins [dict get $paths netlist] $cell] input A output Y \
        stages $counts estimates $estimates]
}

proc ring::session_checked {session} {
    set stages [dict get $session stages]
    if {[llength $stages] == 0} {
        error "the ring session has no ring"
    }
    foreach count $stages {
        ring::odd $count
    }
    if {[llength [lsort -unique $stages]] != [llength $stages]} {
        error "the ring session lists a ring twice ($stages)"
    }
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        if {![dict exists $session estimates $tag]} {
            error "the ring session has no t_p estimate at $tag"
        }
        numbers::positive "the t_p estimate at $tag" [dict get $session estimates $tag]
    }
    foreach pin [list [dict get $session input] [dict get $session output]] {
        if {$pin ni [dict get $session pins]} {
            error "[dict get $session cell] has no pin $pin"
        }
    }
    return $session
}

proc ring::node {stages index} {
    return r${stages}_[expr {$index % $stages}]
}

proc ring::circuit {session} {
    ring::session_checked $session
    set lines {}
    set conditions {}
    foreach stages [dict get $session stages] {
        for {set index 0} {$index < $stages} {incr index} {
            set nodes {}
            foreach pin [dict get $session pins] {
                if {$pin eq [dict get $session input]} {
                    lappend nodes [ring::node $stages $index]
                } elseif {$pin eq [dict get $session output]} {
                    lappend nodes [ring::node $stages [expr {$index + 1}]]
                } elseif {[deck::supply_node $pin] ne ""} {
                    lappend nodes [deck::supply_node $pin]
                } else {
                    error "[dict get $session cell] pin $pin is neither the ring's input, its output nor a supply"
                }
            }
            lappend lines "x${stages}_$index [join $nodes] [dict get $session cell]"
        }
        lappend conditions ".ic v([ring::node $stages 0])=0"
    }
    set values [dict merge [deck::values $session] [dict create \
        RINGS [join $lines \n] CONDITIONS [join $conditions \n]]]
    return [deck::render [deck::template ring] $values]
}

proc ring::vectors {session} {
    set vectors {window step tries bad flat last prev}
    foreach stages [dict get $session stages] {
        foreach prefix {high_ low_ rises_ period_ swing_} {
            lappend vectors $prefix$stages
        }
    }
    return $vectors
}

proc ring::block {session} {
    ring::session_checked $session
    set stages [dict get $session stages]
    set printed {}

    # saved nodes and vectors
    set lines [list "set num_threads=1"]
    lappend lines "save [join [lmap count $stages {
        string cat "v([ring::node $count 0]) v([ring::node $count 1])"
    }]]"
    foreach vector [ring::vectors $session] {
        lappend lines "let $vector = 0"
    }

    # one supply at a time
    foreach supply [dict get $session supplies] {
        lappend lines {*}[ring::search_lines $session $supply]
        lappend lines {*}[ring::figure_lines $stages $supply printed]
    }
    return [control::request $lines $printed]
}

# runs that double the window until every ring gives its rises
proc ring::search_lines {session supply} {
    variable last_rise
    variable swing_delays
    variable margin
    variable tries
    variable steps_per_delay
    set stages [dict get $session stages]
    set longest [tcl::mathfunc::max {*}$stages]
    set tag [control::supply_tag $supply]
    set estimate [dict get $session estimates $tag]
    set window [expr {$swing_delays * $estimate + $margin * $last_rise * 2 * $longest * $estimate}]
    set lines [list "* supply $tag" "alterparam vdd = $supply" "reset"]
    foreach count $stages {
        foreach prefix {high_ low_ rises_ period_ swing_} {
            lappend lines "let $prefix$count = 0"
        }
    }
    # window and step
    lappend lines "let window = [control::deck_number $window]"
    lappend lines "let step = [control::deck_number [expr {$estimate / $steps_per_delay}]]"
    lappend lines "let tries = 0" "let bad = 1"
    lappend lines "while bad > 0" "  let tries = tries + 1" "  if tries > $tries" "    break" "  end"
    lappend lines "  tran \$&step \$&window" "  let bad = 0" "  let flat = 0"
    foreach count $stages {
        lappend lines {*}[ring::measure_lines $count $supply $estimate]
    }
    # stop or double the window
    lappend lines "  destroy all" "  if flat > 0" "    break" "  end" "  if bad > 0" "    let window = window * 2" "  end" "end"
    return $lines
}

# one ring's swing and rises in a run
proc ring::measure_lines {count supply estimate} {
    variable first_rise
    variable last_rise
    variable swing_delays
    variable rail_fraction
    set periods [expr {$last_rise - $first_rise}]
    set half [control::deck_number [expr {$supply / 2.0}]]
    set swing_end [control::deck_number [expr {$swing_delays * $estimate}]]
    set top [control::deck_number [expr {(1 - $rail_fraction) * $supply}]]
    set bottom [control::deck_number [expr {$rail_fraction * $supply}]]
    set first [ring::node $count 0]
    set second [ring::node $count 1]

    # take the swing from node 1 because node 0 starts at its initial condition
    set lines {}
    lappend lines "  meas tran m_high max v($second) from=0 to=$swing_end"
    lappend lines "  meas tran m_low min v($second) from=0 to=$swing_end"
    lappend lines "  let high_$count = m_high" "  let low_$count = m_low"
    lappend lines "  if high_$count < $top | low_$count > $bottom" "    let flat = flat + 1" "  end"
    # a typed > redirects output, so the comparison is written gt
    lappend lines "  let above = v($first) gt $half"
    lappend lines "  let last = length(above) - 1" "  let prev = last - 1"
    lappend lines "  let rises_$count = mean(above\[1,\$&last\] * (1 - above\[0,\$&prev\])) * last"
    # run meas only on a ring with enough rise crossings, because a meas that finds none
    # prints an ngspice error
    lappend lines "  if rises_$count < [expr {$last_rise - 0.5}]" "    let bad = bad + 1" "  else"
    lappend lines "    meas tran m_first when v($first)=$half rise=$first_rise"
    lappend lines "    meas tran m_last when v($first)=$half rise=$last_rise"
    lappend lines "    let period_$count = (m_last - m_first) / $periods" "  end"
    return $lines
}

# swing and period of every ring, printed into the dict named into
proc ring::figure_lines {stages supply into} {
    upvar 1 $into printed
    variable last_rise
    variable rail_fraction
    set tag [control::supply_tag $supply]
    set top [control::deck_number [expr {(1 - $rail_fraction) * $supply}]]
    set bottom [control::deck_number [expr {$rail_fraction * $supply}]]
    set lines {}
    foreach count $stages {
        set swing [measure::name swing $tag $count]
        set period [measure::name period $tag $count]
        lappend lines "let swing_$count = high_$count - low_$count"
        lappend lines "if high_$count >= $top & low_$count <= $bottom" \
            "  [control::echo printed $swing \$&swing_$count]" "else" "  [control::echo printed $swing failed]" "end"
        lappend lines "if rises_$count < [expr {$last_rise - 0.5}] | period_$count <= 0" \
            "  [control::echo printed $period failed]" "else" "  [control::echo printed $period \$&period_$count]" "end"
    }
    return $lines
}

proc ring::job {name folder session files spiceinit} {
    return [dict create name $name folder $folder circuit [ring::circuit $session] \
        files $files spiceinit $spiceinit next [list [namespace which ring::next] $session] state {}]
}

proc ring::next {session entry last} {
    if {$last ne ""} {
        return [list [dict create values [dict get $last values]] ""]
    }
    return [list $entry [ring::block $session]]
}

# sessions in folders under RUNS, their cache in CACHE
proc ring::stage {run corners cache runs} {
    variable cell
    set paths [dict get $run paths]
    # fixed point per corner
    set rings [dict create]
    set estimates [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set inverter [dict get $run libraries $name cells $cell]
        if {[catch {ring::fixed_point [lindex [dict get $inverter arcs] 0] [dict get $inverter pins A capacitance]} fixed]} {
            dict set rings $name [dict create error "the fixed point of inv_1's tables: $fixed"]
            continue
        }
        dict set rings $name [dict create fixed $fixed]
        dict set estimates [dict get $corner spec] [control::supply_tag [dict get $corner supply]] [dict get $fixed tp]
    }

    # one session per spec
    set jobs {}
    dict for {spec tags} $estimates {
        set specdict [corner::session_spec $corners $spec]
        set supplies {}
        foreach supply [dict get $specdict supplies] {
            if {[dict exists $tags [control::supply_tag $supply]]} {
                lappend supplies $supply
            }
        }
        dict set specdict supplies $supplies
        set session [ring::session $paths $specdict $tags]
        set files [kit::session_files $paths [dict get $specdict process]]
        set job [ring::job [run::job_name $cell $spec ring] [file join $runs $spec [dict get $run view] $cell-ring] \
            $session $files [dict get $paths spinit]]
        lappend jobs [dict merge $job [dict create spec $spec session $session]]
    }
    set results [run::sessions $jobs [dict get $run workers] $cache]

    # figures or errors
    set costs {}
    foreach job $jobs {
        set result [dict get $results [dict get $job name]]
        lappend costs {*}[run::summary [dict get $job name] $result 0]
        foreach corner $corners {
            set name [dict get $corner name]
            if {[dict get $corner spec] ne [dict get $job spec] || [dict exists $rings $name error]} {
                continue
            }
            if {[dict get $result status] ne "ok"} {
                dict set rings $name error "the ring run failed: [lindex [split [dict get $result error] \n] 0]"
                continue
            }
            set figures [ring::figures [dict get $job session] [dict get $result state values]]
            dict set rings $name figures [dict get $figures [control::supply_tag [dict get $corner supply]]]
        }
    }
    return [dict create figures $rings costs $costs]
}

proc ring::figures {session values} {
    set figures [dict create]
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        foreach count [dict get $session stages] {
            foreach kind {period swing} {
                set name [measure::name $kind $tag $count]
                if {![dict exists $values $name]} {
                    error "the ring session has no $name"
                }
            }
            set period [numbers::positive "the period of ring $count at $tag" [dict get $values [measure::name period $tag $count]]]
            dict set figures $tag $count [dict create period $period frequency [expr {1.0 / $period}] \
                swing [dict get $values [measure::name swing $tag $count]]]
        }
    }
    return $figures
}
