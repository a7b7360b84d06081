namespace eval ::whet::control {
    namespace export ac_block block dc_block dc_check_block dc_inputs deck_number echo lower range \
        request resistance supply_tag tag_supply
    namespace path ::whet
    # first window, three doublings
    variable tries 4
    variable sizing_load 50e-15
    variable rail_fraction 0.02
    # small-signal runs
    variable ac_frequency 1e6
    variable ac_steps 180
    variable free_resistance 1e12
    variable forced_resistance 1e-3
    # DC transfer sweeps
    variable dc_step 1e-3
    # the second measurement's window is 50 mV either side because unity_gain_half moves inv_1's
    # V_IL by about 30 mV, and the crossing must stay inside it to be measured
    variable check_window 0.05
    variable check_step 1e-4
}

proc control::supply_tag {supply} {
    set centivolts [expr {round($supply * 100)}]
    return [format %dv%02d [expr {$centivolts / 100}] [expr {$centivolts % 100}]]
}

# the supply a tag or a corner name's supply part stands for
proc control::tag_supply {tag} {
    if {![regexp {^([0-9]+)v([0-9]+)$} $tag -> volts hundredths]} {
        error "supply tag '$tag' is not volts and hundredths joined by v (1v80)"
    }
    return [numbers::decimal "supply tag" $volts.$hundredths]
}

# write names in lower case because ngspice takes typed lines as they are, without folding case
proc control::lower {prefix pin} {
    return ${prefix}[string tolower $pin]
}

proc control::deck_number {value} {
    return [format %.9g $value]
}

proc control::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# an echo line, its name added to the names in the caller's variable. A measure is echoed as a
# value in one arm of an if and as failed in the other, so its name is listed once.
proc control::echo {into name value} {
    upvar 1 $into printed
    dict set printed $name {}
    return "echo \"$name = $value\""
}

# the names a loop prints, once for each value ngspice gives its variable
proc control::unroll {into names variable values} {
    upvar 1 $into printed
    foreach value $values {
        foreach name [dict keys $names] {
            dict set printed [string map [list \$&$variable $value \$$variable $value] $name] {}
        }
    }
}

# a pass's request: its block and the names the block prints, in the order it prints them
proc control::request {lines printed} {
    return [dict create block [join $lines \n]\n expected [dict keys $printed]]
}

# output edges per input edge
proc control::edges {state} {
    switch -- [dict get $state sense] {
        negative_unate {return {fall rise}}
        positive_unate {return {rise fall}}
        default {error "side state has sense [dict get $state sense], expected positive_unate or negative_unate"}
    }
}

# the level of every input but the arc's own
proc control::side_levels {session arc state} {
    set input [dict get $arc input]
    set side [dict get $state side]
    set levels [dict create]
    foreach pin [dict get $session inputs] {
        if {$pin eq $input} {
            continue
        }
        if {![dict exists $side $pin]} {
            error "side state of $input to [dict get $arc output] gives no level for $pin"
        }
        set level [dict get $side $pin]
        if {$level ni {0 1}} {
            error "side state of $input to [dict get $arc output] holds $pin at '$level', not 0 or 1"
        }
        dict set levels $pin $level
    }
    return $levels
}

proc control::set_levels {session arc state} {
    set lines {}
    set levels [control::side_levels $session $arc $state]
    foreach pin [dict get $session inputs] {
        set level 0
        if {[dict exists $levels $pin]} {
            set level [dict get $levels $pin]
        }
        lappend lines "alterparam [control::lower lo_ $pin] = $level" "alterparam [control::lower hi_ $pin] = $level"
    }
    foreach pin [dict get $session outputs] {
        lappend lines "alterparam [control::lower cload_ $pin] = 0"
    }
    lappend lines "reset"
    return $lines
}

# the arc's load goes on every output, as signoff's decks load a cell of two outputs. An alter
# of the load lasts only until the next reset.
proc control::set_loads {session load} {
    lmap output [dict get $session outputs] {
        string cat "alter [control::lower cload_ $output] = " $load
    }
}

proc control::point_names {tag arc state_index state point} {
    lassign [control::edges $state] first second
    set names {}
    foreach kind [list cell_$first cell_$second ${first}_transition ${second}_transition charge_rise charge_fall] {
        lappend names [measure::name $kind $tag [measure::group_key $arc] $state_index $point]
    }
    return [list {delay1 delay2 slew1 slew2 charge1 charge2} $names]
}

proc control::transients {session supply arc state measures} {
    set lines {"let fail = 0"}
    foreach edge {rise fall} index {1 2} {
        set wanted [lsearch -all -inline -glob $measures *$index]
        lappend lines {*}[control::edge $session $supply $arc $state $edge $wanted]
    }
    return $lines
}

proc control::edge {session supply arc state edge measures} {
    set pin [dict get $arc input]
    set input [string tolower $pin]
    set output [string tolower [dict get $arc output]]
    lassign [control::edges $state] first second
    if {$edge eq "rise"} {
        lassign [list $first 0 1] direction start end
    } else {
        lassign [list $second 1 0] direction start end
    }
    set level [control::threshold_levels $session $supply]

    # set the ramp on the input's source by alter because a reset costs about as much as a
    # transient of a221oi_1, and the next reset leaves the input still again
    set from [control::deck_number [expr {$start * $supply}]]
    set to [control::deck_number [expr {$end * $supply}]]
    set lines [list "* input $edge" "let tramp = 50e-12 + slew * [control::deck_number [dict get $session ramp]]" \
        "alter @v$input\[pwl\] = \[ 0 $from 50e-12 $from \$&tramp $to \]" \
        "let settle = settle0" "let tries = 0" "let bad = 1"]
    lappend lines {*}[control::settling_lines $supply $output $direction]
    # measure the crossings only once the output has settled, because a meas that finds none
    # prints an error that ends the session
    lappend lines "  if bad = 0"
    foreach measure $measures {
        switch -glob -- $measure {
            delay* {
                lappend lines "    meas tran m_$measure trig v($input) val=[dict get $level input_$edge] $edge=1 targ v($output) val=[dict get $level output_$direction] $direction=1"
            }
            slew* {
                lappend lines [control::slew_line $measure $level $output $direction]
            }
            charge* {
                lappend lines "    meas tran m_$measure integ i(v$input) from=0 to=\$&tstop"
            }
            default {
                error "unknown measure $measure"
            }
        }
        # a delay may be negative at a slow ramp and a light load, so only a slew must be positive
        if {[string match slew* $measure]} {
            lappend lines "    if m_$measure <= 0" "      let bad = bad + 1" "    end"
        }
    }
    lappend lines "  end"
    lappend lines "  if bad > 0" "    let settle = settle * 2" "    destroy all" "  end"
    lappend lines "end"
    lappend lines {*}[control::result_lines $measures]
    return $lines
}

# threshold levels in volts
proc control::threshold_levels {session supply} {
    set level [dict create]
    foreach {key fraction} [dict get $session thresholds] {
        dict set level $key [control::deck_number [expr {$supply * $fraction}]]
    }
    return $level
}

# double the window until settled, to the rail of the output's direction
proc control::settling_lines {supply output direction} {
    variable tries
    variable rail_fraction
    set rail [dict get {rise 1 fall 0} $direction]
    set tolerance [control::deck_number [expr {$rail_fraction * $supply}]]
    set lines {}
    lappend lines "while bad > 0" "  let tries = tries + 1" "  if tries > $tries" "    break" "  end"
    lappend lines "  let tstop = 50e-12 + settle" "  let tend = tstop - settle / 100"
    lappend lines "  tran \$&step \$&tstop"
    lappend lines "  meas tran m_end find v($output) at=\$&tend" "  let bad = 0"
    lappend lines "  if abs(m_end - [control::deck_number [expr {$rail * $supply}]]) > $tolerance" "    let bad = 1" "  end"
    return $lines
}

proc control::slew_line {measure level output direction} {
    set lower [dict get $level slew_lower_$direction]
    set upper [dict get $level slew_upper_$direction]
    if {$direction eq "rise"} {
        return "    meas tran m_$measure trig v($output) val=$lower rise=1 targ v($output) val=$upper rise=1"
    }
    return "    meas tran m_$measure trig v($output) val=$upper fall=1 targ v($output) val=$lower fall=1"
}

# fail or keep the results
proc control::result_lines {measures} {
    set lines [list "if bad > 0" "  let fail = fail + 1" "else"]
    foreach measure $measures {
        lappend lines "  let r_$measure = m_$measure"
    }
    lappend lines "  destroy all" "end"
    return $lines
}

proc control::report {into measures names} {
    upvar 1 $into printed
    set lines {"if fail > 0"}
    foreach name $names {
        lappend lines "  [control::echo printed $name failed]"
    }
    lappend lines "else"
    foreach measure $measures name $names {
        lappend lines "  [control::echo printed $name \$&r_$measure]"
    }
    lappend lines "end"
    return $lines
}

proc control::indent {prefix lines} {
    return [lmap line $lines {string cat $prefix $line}]
}

proc control::sizing {into session supply arc state_index state} {
    variable sizing_load
    upvar 1 $into printed
    set tag [control::supply_tag $supply]
    set slews [dict get $session slews]
    # the output slew is measured between its thresholds, so the target is the table slew times
    # the derate
    set target [control::deck_number [expr {[lindex $slews end] * [dict get $session derate]}]]
    set minimum [dict get $session load_min]

    # secant search for cmax
    set lines [list "* sizing [measure::label [measure::group_key $arc]], side state $state_index, at $tag"]
    lappend lines {*}[control::set_levels $session $arc $state]
    lappend lines "let slew = [control::deck_number [lindex $slews 0]]"
    lappend lines "let load_a = $sizing_load" "let sizefail = 0"
    lappend lines {*}[control::sizing_run $session $supply $arc $state load_a slew_a $target]
    lappend lines "let load_b = load_a * $target / slew_a"
    lappend lines {*}[control::sizing_run $session $supply $arc $state load_b slew_b $target]
    lappend lines "let size_slope = (slew_b - slew_a) / (load_b - load_a)"
    lappend lines "let size_intercept = slew_a - size_slope * load_a"
    lappend lines "let size_cmax = ($target - size_intercept) / size_slope"
    lappend lines "if size_cmax <= $minimum" "  let sizefail = sizefail + 1" "end"

    # report the slew line
    set names [lmap kind {cmax slope intercept} {
        measure::name $kind $tag [measure::group_key $arc] $state_index
    }]
    lappend lines "if sizefail > 0"
    foreach name $names {
        lappend lines "  [control::echo printed $name failed]"
    }
    lappend lines "else"
    foreach name $names vector {size_cmax size_slope size_intercept} {
        lappend lines "  [control::echo printed $name \$&$vector]"
    }
    lappend lines "end"
    return $lines
}

proc control::sizing_run {session supply arc state load slew target} {
    set lines [control::set_loads $session "\$&$load"]
    lappend lines "let settle0 = [control::deck_number [expr {4 * $target}]]"
    lappend lines "let step = [control::deck_number [expr {$target / 100}]]"
    lappend lines {*}[control::transients $session $supply $arc $state {slew1 slew2}]
    lappend lines "if fail > 0" "  let sizefail = sizefail + 1" "  let $slew = 1" "else"
    lappend lines "  let $slew = r_slew1" "  if r_slew2 > r_slew1" "    let $slew = r_slew2" "  end"
    lappend lines "end"
    return $lines
}

proc control::point {into session supply arc state_index state point} {
    upvar 1 $into printed
    set tag [control::supply_tag $supply]
    set output [dict get $arc output]
    set ramp [dict get $session ramp]
    lassign [control::point_names $tag $arc $state_index $state $point] measures names
    set lines [control::set_loads $session "\$&load"]
    # window from the sizing line
    lappend lines "let guess = [control::lower intercept_ $output] + [control::lower slope_ $output] * load"
    lappend lines "if guess < 2e-12" "  let guess = 2e-12" "end"
    lappend lines "let settle0 = slew * $ramp + 4 * guess + 20e-12"
    lappend lines "let step = guess / 20"
    lappend lines "if slew * $ramp < guess" "  let step = slew * $ramp / 20" "end"
    lappend lines {*}[control::transients $session $supply $arc $state $measures]
    lappend lines {*}[control::report printed $measures $names]
    return $lines
}

proc control::points {into session supply arc state_index state points} {
    upvar 1 $into printed
    set tag [control::supply_tag $supply]
    set lines [list "* [measure::label [measure::group_key $arc]], side state $state_index, at $tag, [llength $points] points"]
    lappend lines {*}[control::set_levels $session $arc $state]

    # ngspice makes a vector of one value a scalar, which can't be indexed
    if {[llength $points] == 1} {
        lassign [lindex $points 0] slew load
        lappend lines "let slew = [control::deck_number $slew]" "let load = [control::deck_number $load]"
        lappend lines {*}[control::point printed $session $supply $arc $state_index $state 0]
        return $lines
    }

    # slews and loads as vectors
    lappend lines "compose run_slews values [join [lmap point $points {control::deck_number [lindex $point 0]}]]"
    lappend lines "compose run_loads values [join [lmap point $points {control::deck_number [lindex $point 1]}]]"
    lappend lines "foreach k [control::range [llength $points]]"
    lappend lines "  let slew = run_slews\[\$k\]" "  let load = run_loads\[\$k\]"
    set looped {}
    lappend lines {*}[control::indent "  " [control::point looped $session $supply $arc $state_index $state {$k}]]
    lappend lines "end"
    control::unroll printed $looped k [control::range [llength $points]]
    return $lines
}

proc control::truth {into session supply} {
    upvar 1 $into printed
    set tag [control::supply_tag $supply]
    set lines [list "* truth table at $tag"]
    set k 0
    foreach vector [dict get $session vectors] {
        dict for {pin level} [dict get $vector inputs] {
            lappend lines "alterparam [control::lower lo_ $pin] = $level" "alterparam [control::lower hi_ $pin] = $level"
        }
        lappend lines "reset" "op"
        foreach pin [dict get $session outputs] {
            lappend lines "let level = v([string tolower $pin])"
            lappend lines [control::echo printed [measure::name level $tag $pin $k] {$&level}]
        }
        lappend lines "destroy all"
        incr k
    }
    return $lines
}

proc control::block {session} {
    set pass [dict get $session pass]
    set printed {}
    set lines [control::start_lines $session]

    # each supply
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        if {$pass eq "points" && ![dict exists $session runs $tag]} {
            continue
        }
        lappend lines "* supply $tag" "alterparam vdd = $supply"
        switch -- $pass {
            truth {
                lappend lines {*}[control::truth printed $session $supply]
            }
            sizing {
                lappend lines {*}[control::sizing_pass printed $session $supply]
            }
            points {
                lappend lines {*}[control::points_pass printed $session $supply]
            }
            default {
                error "a pass is a truth table, a sizing pass or a pass of points, not '$pass'"
            }
        }
    }
    return [control::request $lines $printed]
}

# saved nodes and the pass's vectors
proc control::start_lines {session} {
    set lines [list "set num_threads=1"]
    set saves {}
    foreach pin [dict get $session inputs] {
        set node [string tolower $pin]
        lappend saves "v($node)" "i(v$node)"
    }
    foreach pin [dict get $session outputs] {
        lappend saves "v([string tolower $pin])"
    }
    lappend lines "save [join $saves]"

    # every pass makes its own vectors for a pass run after a resume, and made here they live in
    # the const plot, which destroy all leaves alone
    set vectors {sizefail tries bad fail settle settle0 step tstop tend tramp slew load guess level
        load_a load_b slew_a slew_b size_cmax size_slope size_intercept
        r_delay1 r_delay2 r_slew1 r_slew2 r_charge1 r_charge2}
    foreach output [dict get $session outputs] {
        foreach prefix {slope_ intercept_} {
            lappend vectors [control::lower $prefix $output]
        }
    }
    foreach vector $vectors {
        lappend lines "let $vector = 0"
    }
    return $lines
}

# every side state of every arc at one supply
proc control::sizing_pass {into session supply} {
    upvar 1 $into printed
    set lines {}
    foreach arc [dict get $session arcs] {
        set state_index 0
        foreach state [dict get $arc states] {
            lappend lines {*}[control::sizing printed $session $supply $arc $state_index $state]
            incr state_index
        }
    }
    return $lines
}

# the probed points of every timing group at one supply
proc control::points_pass {into session supply} {
    upvar 1 $into printed
    set tag [control::supply_tag $supply]
    set lines {}
    foreach arc [dict get $session arcs] {
        set group_key [measure::group_key $arc]
        if {![dict exists $session runs $tag $group_key]} {
            continue
        }
        lappend lines {*}[control::window_line [dict get $session axes $tag [dict get $arc output]] $arc]
        dict for {state_index points} [dict get $session runs $tag $group_key] {
            set state [lindex [dict get $arc states] $state_index]
            lappend lines {*}[control::points printed $session $supply $arc $state_index $state $points]
        }
    }
    return $lines
}

# the window line of a timing group, where sizing gave it one, else its output's
proc control::window_line {axis arc} {
    set line $axis
    if {[dict exists $axis lines [measure::group_key $arc]]} {
        set line [dict get $axis lines [measure::group_key $arc]]
    }
    set output [dict get $arc output]
    return [list "let [control::lower slope_ $output] = [control::deck_number [dict get $line slope]]" \
        "let [control::lower intercept_ $output] = [control::deck_number [dict get $line intercept]]"]
}

proc control::ac_sweep {into source supply name} {
    variable ac_frequency
    variable ac_steps
    upvar 1 $into printed
    set frequency [control::deck_number $ac_frequency]
    set omega [control::deck_number [expr {2 * acos(-1) * $ac_frequency}]]
    set lines [list "alter $source acmag = 1" "let k = 0" "let csum = 0" "let acfail = 0" "destroy all"]
    # trapezoid sum of C(V)
    lappend lines "while k <= $ac_steps"
    lappend lines "  let bias = k * [control::deck_number $supply] / $ac_steps" "  alter $source dc = \$&bias"
    lappend lines "  ac lin 1 $frequency $frequency"
    # an ac whose operating point fails leaves the const plot current, so strcmp on the plot name
    # counts it as a failed point
    lappend lines "  strcmp acplot \$curplot const"
    lappend lines "  if \$acplot = 0" "    let acfail = acfail + 1" "  else"
    lappend lines "    let cnow = -imag(i($source)) / $omega"
    lappend lines "    if k = 0" "      let cnow = cnow / 2" "    end"
    lappend lines "    if k = $ac_steps" "      let cnow = cnow / 2" "    end"
    lappend lines "    let csum = csum + cnow" "  end"
    lappend lines "  destroy all" "  let k = k + 1" "end"
    lappend lines "alter $source acmag = 0" "alter $source dc = 0"
    lappend lines "let cvalue = csum / $ac_steps"
    lappend lines "if acfail > 0 | cvalue <= 0" "  [control::echo printed $name failed]" "else" \
        "  [control::echo printed $name {$&cvalue}]" "end"
    return $lines
}

proc control::ac_forced {session} {
    if {![dict exists $session cpar]} {
        return 0
    }
    set cpar [dict get $session cpar]
    if {$cpar ni {0 1}} {
        error "cpar is '$cpar', expected 0 or 1"
    }
    if {!$cpar} {
        return 0
    }
    set inputs [llength [dict get $session inputs]]
    set outputs [llength [dict get $session outputs]]
    if {$inputs != 1 || $outputs != 1} {
        error "cpar needs a cell of one input and one output, [dict get $session cell] has $inputs inputs and $outputs outputs"
    }
    return 1
}

proc control::ac_block {session} {
    variable forced_resistance
    set forced [control::ac_forced $session]
    set printed {}
    set lines [list "set num_threads=1"]
    # saved currents
    set saves {}
    foreach pin [dict get $session inputs] {
        lappend saves "i(v[string tolower $pin])"
    }
    foreach pin [dict get $session outputs] {
        lappend saves "i(vforce_[string tolower $pin])"
    }
    lappend lines "save [join $saves]"
    foreach vector {k bias cnow csum acfail cvalue} {
        lappend lines "let $vector = 0"
    }

    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        lappend lines {*}[control::dc_supply $session $supply]

        # input capacitance, outputs free
        foreach arc [dict get $session arcs] {
            set input [dict get $arc input]
            set state_index 0
            foreach state [dict get $arc states] {
                lappend lines "* cin of [measure::label [measure::group_key $arc]], side state $state_index, at $tag"
                lappend lines {*}[control::hold_sides $session $arc $state $supply]
                lappend lines {*}[control::ac_sweep printed [control::lower v $input] $supply \
                    [measure::name cin $tag [measure::group_key $arc] $state_index]]
                incr state_index
            }
        }

        # C_par, output forced
        if {$forced} {
            set input [lindex [dict get $session inputs] 0]
            set output [lindex [dict get $session outputs] 0]
            lappend lines "* cpar of $output at $tag" "alterparam [control::lower rf_ $output] = $forced_resistance" "reset"
            foreach level {0 1} {
                lappend lines "alter [control::lower v $input] dc = [control::deck_number [expr {$level * $supply}]]"
                lappend lines {*}[control::ac_sweep printed [control::lower vforce_ $output] $supply \
                    [measure::name cpar $tag $input.$output $level]]
            }
        }
    }
    return [control::request $lines $printed]
}

proc control::resistance {state} {
    variable free_resistance
    variable forced_resistance
    return [dict get [dict create free $free_resistance forced $forced_resistance] $state]
}

proc control::dc_inputs {supply} {
    variable dc_step
    return [lmap k [control::range [control::dc_points $supply]] {expr {$k * $dc_step}}]
}

proc control::dc_points {supply} {
    variable dc_step
    set steps [expr {round($supply / $dc_step)}]
    if {$steps < 2 || abs($steps * $dc_step - $supply) > 1e-9} {
        error "a transfer sweep needs a supply of whole [control::deck_number [expr {$dc_step * 1e3}]] mV steps, got $supply V"
    }
    return [expr {$steps + 1}]
}

proc control::hold_sides {session arc state supply} {
    set lines {}
    dict for {pin level} [control::side_levels $session $arc $state] {
        lappend lines "alter [control::lower v $pin] dc = [control::deck_number [expr {$level * $supply}]]"
    }
    return $lines
}

proc control::dc_start {session vectors} {
    set lines [list "set num_threads=1"]
    set saves {}
    foreach pin [list {*}[dict get $session inputs] {*}[dict get $session outputs]] {
        lappend saves "v([string tolower $pin])"
    }
    lappend lines "save [join $saves]"
    foreach vector $vectors {
        lappend lines "let $vector = 0"
    }
    return $lines
}

# free, unloaded outputs
proc control::dc_supply {session supply} {
    variable free_resistance
    set lines [list "* supply [control::supply_tag $supply]" "alterparam vdd = $supply"]
    foreach pin [dict get $session outputs] {
        lappend lines "alterparam [control::lower rf_ $pin] = $free_resistance" "alterparam [control::lower cload_ $pin] = 0"
    }
    lappend lines "reset"
    return $lines
}

proc control::dc_block {session} {
    variable dc_step
    set printed {}
    set lines [control::dc_start $session {k point}]
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        set count [control::dc_points $supply]
        lappend lines {*}[control::dc_supply $session $supply]
        # each arc and side state
        foreach arc [dict get $session arcs] {
            set input [dict get $arc input]
            set output [string tolower [dict get $arc output]]
            set state_index 0
            foreach state [dict get $arc states] {
                set name [measure::name vtc $tag [measure::group_key $arc] $state_index {$&k}]
                lappend lines "* transfer of [measure::label [measure::group_key $arc]], side state $state_index, at $tag"
                lappend lines {*}[control::hold_sides $session $arc $state $supply]
                lappend lines "dc [control::lower v $input] 0 [control::deck_number $supply] [control::deck_number $dc_step]"
                # echo prints six significant digits (10 uV near 1.8 V), which moves a central difference over
                # two steps by at most 0.005
                set looped {}
                lappend lines "let k = 0" "while k < length(v($output))" "  let point = v($output)\[k\]"
                lappend lines "  [control::echo looped $name {$&point}]" "  let k = k + 1" "end" "destroy all"
                control::unroll printed $looped k [control::range $count]
                incr state_index
            }
        }
    }
    return [control::request $lines $printed]
}

proc control::dc_check_entries {session windows} {
    # windows name known arcs
    set tags {}
    foreach supply [dict get $session supplies] {
        lappend tags [control::supply_tag $supply]
    }
    dict for {tag arcs} $windows {
        if {$tag ni $tags} {
            error "the noise margin windows name supply $tag, which [dict get $session cell] is not run at"
        }
        dict for {group_key states} $arcs {
            set found 0
            foreach arc [dict get $session arcs] {
                if {[measure::group_key $arc] eq $group_key} {
                    set found 1
                }
            }
            if {!$found} {
                error "the noise margin windows name arc $group_key, which [dict get $session cell] does not have"
            }
        }
    }

    # one sweep per window
    set entries {}
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        if {![dict exists $windows $tag]} {
            continue
        }
        foreach arc [dict get $session arcs] {
            set group_key [measure::group_key $arc]
            if {![dict exists $windows $tag $group_key]} {
                continue
            }
            set states [dict get $arc states]
            dict for {state_index window} [dict get $windows $tag $group_key] {
                if {![measure::index $state_index] || $state_index >= [llength $states]} {
                    error "the noise margin windows name side state '$state_index' of $group_key, which has [llength $states]"
                }
                foreach figure {vil vih vm} {
                    if {![dict exists $window $figure]} {
                        error "the noise margin window of $group_key, side state $state_index, at $tag has no $figure"
                    }
                    numbers::between "the noise margin window of $group_key, side state $state_index, at $tag, $figure in V" \
                        [dict get $window $figure] 0 $supply
                }
                lappend entries [list $supply $tag $arc $state_index [lindex $states $state_index] $window]
            }
        }
    }
    return $entries
}

proc control::dc_check_names {tag arc state_index} {
    lmap kind {voh2 vol2 vil2 vih2 vm2} {
        measure::name $kind $tag [measure::group_key $arc] $state_index
    }
}

proc control::dc_window {into input output supply centre gap when cross name} {
    variable check_window
    variable check_step
    upvar 1 $into printed
    set low [expr {max(0.0, $centre - $check_window)}]
    set high [expr {min($supply, $centre + $check_window)}]
    set lines [list "dc $input [control::deck_number $low] [control::deck_number $high] [control::deck_number $check_step]"]
    if {[string match slope* $when]} {
        lappend lines "let slope = deriv(v($output))"
    }
    lappend lines "let gap = $gap" "let low = vecmin(gap)" "let high = vecmax(gap)"
    # look for the sign change first, because a meas that finds nothing prints an Error line that
    # ends the whole session
    lappend lines "if low < 0 & high > 0"
    lappend lines "  meas dc m_found when $when $cross" "  [control::echo printed $name {$&m_found}]"
    lappend lines "else" "  [control::echo printed $name failed]" "end" "destroy all"
    return $lines
}

proc control::dc_check_block {session windows} {
    set entries [control::dc_check_entries $session $windows]
    set printed {}
    set lines [control::dc_start $session {slope gap low high voh vol}]
    set supplies {}
    # each window entry
    foreach entry $entries {
        lassign $entry supply tag arc state_index state window
        if {$supply ni $supplies} {
            lappend supplies $supply
            lappend lines {*}[control::dc_supply $session $supply]
        }
        set source [control::lower v [dict get $arc input]]
        set node [string tolower [dict get $arc input]]
        set output [string tolower [dict get $arc output]]
        lassign [control::dc_check_names $tag $arc $state_index] voh vol vil vih vm
        # slope sign by sense
        switch -- [dict get $state sense] {
            negative_unate {
                lassign {0 1} high low
                set unity -1
                set gap "slope + 1"
                set crossing "v($output) - v($node)"
                set equal "v($output)=v($node)"
            }
            positive_unate {
                lassign {1 0} high low
                set unity 1
                set gap "slope - 1"
                set half [control::deck_number [expr {$supply / 2.0}]]
                set crossing "v($output) - $half"
                set equal "v($output)=$half"
            }
            default {
                error "side state has sense [dict get $state sense], expected positive_unate or negative_unate"
            }
        }

        # rails, V_IL, V_IH and V_M
        lappend lines "* second measurement of [measure::label [measure::group_key $arc]], side state $state_index, at $tag"
        lappend lines {*}[control::hold_sides $session $arc $state $supply]
        lappend lines "dc $source 0 [control::deck_number $supply] [control::deck_number $supply]"
        lappend lines "let voh = v($output)\[$high\]" "let vol = v($output)\[$low\]"
        lappend lines [control::echo printed $voh {$&voh}] [control::echo printed $vol {$&vol}] "destroy all"
        lappend lines {*}[control::dc_window printed $source $output $supply [dict get $window vil] $gap "slope=$unity" cross=1 $vil]
        lappend lines {*}[control::dc_window printed $source $output $supply [dict get $window vih] $gap "slope=$unity" cross=last $vih]
        lappend lines {*}[control::dc_window printed $source $output $supply [dict get $window vm] $crossing $equal cross=1 $vm]
    }
    return [control::request $lines $printed]
}
