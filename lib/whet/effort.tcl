namespace eval effort {
    variable fit_h {1 2 3 4 6 8}
    variable unseen_h {2.5 5 7}
    variable reff_h 16
    variable fo4_h 4
    variable fo4_tolerance 0.01
    variable fo4_runs 5
    variable fo4_cell sky130_fd_sc_hd__inv_1
    variable family {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4
        sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__inv_8}
    variable edges {rise fall}
    # per job: its kind, session, the pass asked for, and what its passes gave
    variable live [dict create]
}

# least squares line through {h delay} points, with each point's residual
proc effort::fit {points} {
    # refuse a short fit, because two points always lie on a line
    set n [llength $points]
    if {$n < 3} {
        error "effort fit needs three points or more, got $n"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "effort fit point '$point' is not an electrical effort and a delay"
        }
        foreach value $point {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "effort fit point '$point' holds '$value', not a finite number"
            }
        }
        if {[lindex $point 1] <= 0} {
            error "effort fit point '$point' has a delay that is not positive"
        }
    }
    set hs [lsort -real -unique [lmap point $points {lindex $point 0}]]
    if {[llength $hs] < 2} {
        error "effort fit points all lie at h = [lindex $hs 0]"
    }

    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point h delay
        set sx [expr {$sx + $h}]
        set sy [expr {$sy + $delay}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point h delay
        set sxx [expr {$sxx + ($h - $mx) ** 2}]
        set sxy [expr {$sxy + ($h - $mx) * ($delay - $my)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]

    # residuals, measured less fitted, with the largest in time kept
    set residuals {}
    set largest {}
    foreach point $points {
        lassign $point h delay
        set fitted [expr {$slope * $h + $intercept}]
        set residual [expr {$delay - $fitted}]
        set entry [dict create h $h delay $delay fitted $fitted residual $residual \
            residual_pct [expr {100.0 * $residual / $delay}]]
        lappend residuals $entry
        if {$largest eq "" || abs($residual) > abs([dict get $largest residual])} {
            set largest $entry
        }
    }
    return [dict create slope $slope intercept $intercept residuals $residuals largest $largest]
}

# an iteration that feeds each run's output slew back as the next input: HISTORY holds the
# {input output} slews of the runs so far; it has settled once a run moves the slew by less than
# TOLERANCE, and the last output is its slew, and it fails after RUNS runs that do not settle
proc effort::settle {what history tolerance runs} {
    if {[llength $history] == 0} {
        error "$what has no run yet"
    }
    lassign [lindex $history end] input output
    foreach value [list $input $output] {
        if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
            error "run [llength $history] of $what gave input slew '$input' and output slew '$output', not two positive numbers"
        }
    }
    if {abs($output - $input) / $input < $tolerance} {
        return [list done $output]
    }
    if {[llength $history] >= $runs} {
        set steps [join [lmap run $history {format "%.4g to %.4g ps" [expr {[lindex $run 0] * 1e12}] [expr {[lindex $run 1] * 1e12}]}] ", "]
        error "$what did not settle within [format %g [expr {$tolerance * 100}]]% in $runs runs ($steps)"
    }
    return [list next $output]
}

# the FO4 slew of inv_1 at four times its input capacitance
proc effort::fo4_step {history} {
    variable fo4_tolerance
    variable fo4_runs
    return [effort::settle "the FO4 slew" $history $fo4_tolerance $fo4_runs]
}

# the side state of one arc whose output EDGE is slowest at one point; the lowest index wins a tie
proc effort::slowest {store tag arcname states edge point} {
    set key [table::key {*}$point]
    set best ""
    foreach stateindex $states {
        set entry [list cell_$edge $tag $arcname $stateindex]
        if {![dict exists $store $entry $key]} {
            error "$arcname side state $stateindex has no cell_$edge at slew [lindex $point 0], load [lindex $point 1]"
        }
        set delay [dict get $store $entry $key]
        if {$best eq "" || $delay > [lindex $best 1]} {
            set best [list $stateindex $delay]
        }
    }
    return [lindex $best 0]
}

# the points at which one arc runs: every h of the fit and the unseen check, and h = 16 for the
# inverter family, all at the FO4 slew
proc effort::points {fo4 cin member} {
    variable fit_h
    variable unseen_h
    variable reff_h
    set hs [list {*}$fit_h {*}$unseen_h]
    if {$member} {
        lappend hs $reff_h
    }
    return [lmap h $hs {list $fo4 [expr {$h * $cin}]}]
}

# a delay of the store at one h, or an error naming it
proc effort::delay {store tag arcname state edge fo4 cin h} {
    set key [table::key $fo4 [expr {$h * $cin}]]
    set entry [list cell_$edge $tag $arcname $state]
    if {![dict exists $store $entry $key]} {
        error "$arcname side state $state has no cell_$edge at h = $h"
    }
    return [dict get $store $entry $key]
}

# the fit of every arc and output edge of one cell at one supply, each in the slowest side state
proc effort::cell_fits {store session tag chosen fo4 capacitances member} {
    variable fit_h
    variable unseen_h
    variable reff_h
    set fits {}
    foreach arc [dict get $session arcs] {
        set input [dict get $arc input]
        set arcname [table::arcname $arc]
        set cin [dict get $capacitances $input]
        foreach edge {rise fall} {
            set state [dict get $chosen $tag $arcname $edge]
            set points [lmap h $fit_h {
                list $h [effort::delay $store $tag $arcname $state $edge $fo4 $cin $h]
            }]
            set fit [effort::fit $points]
            set unseen [lmap h $unseen_h {
                list $h [effort::delay $store $tag $arcname $state $edge $fo4 $cin $h]
            }]
            set entry [dict create input $input output [dict get $arc output] edge $edge state $state \
                side [dict get [lindex [dict get $arc states] $state] side] cin $cin fit $fit unseen $unseen]
            if {$member} {
                dict set entry reff [effort::delay $store $tag $arcname $state $edge $fo4 $cin $reff_h]
            }
            lappend fits $entry
        }
    }
    return $fits
}

# tau and p_inv from the inverter family fitted together, one line per output edge
proc effort::family_fit {fits} {
    set result [dict create]
    foreach edge {rise fall} {
        set points {}
        set labels {}
        dict for {cellname arcs} $fits {
            foreach arc $arcs {
                if {[dict get $arc edge] ne $edge} {
                    continue
                }
                foreach residual [dict get $arc fit residuals] {
                    lappend points [list [dict get $residual h] [dict get $residual delay]]
                    lappend labels $cellname
                }
            }
        }
        set fit [effort::fit $points]
        dict set fit residuals [lmap residual [dict get $fit residuals] cellname $labels {
            dict set residual cell $cellname
        }]
        set largest [dict get $fit largest]
        foreach residual [dict get $fit residuals] {
            if {[dict get $residual h] == [dict get $largest h] && [dict get $residual delay] == [dict get $largest delay]} {
                dict set fit largest $residual
                break
            }
        }
        if {[dict get $fit slope] <= 0} {
            error "the inverter family's $edge delay does not grow with h (slope [dict get $fit slope] s)"
        }
        dict set result tau_$edge [dict get $fit slope]
        dict set result p_inv_$edge [expr {[dict get $fit intercept] / [dict get $fit slope]}]
        dict set result fit_$edge $fit
    }
    set tau [expr {([dict get $result tau_rise] + [dict get $result tau_fall]) / 2.0}]
    set intercept [expr {([dict get $result fit_rise intercept] + [dict get $result fit_fall intercept]) / 2.0}]
    dict set result tau $tau
    dict set result p_inv [expr {$intercept / $tau}]
    return $result
}

# g and p of every arc and edge, divided by tau of the same edge
proc effort::normalise {arcs family} {
    lmap arc $arcs {
        set tau [dict get $family tau_[dict get $arc edge]]
        dict set arc g [expr {[dict get $arc fit slope] / $tau}]
        dict set arc p [expr {[dict get $arc fit intercept] / $tau}]
        set arc
    }
}

# each unseen point against the fit's prediction, within the larger of the two bounds
proc effort::unseen {arcs tau_by_edge pct ps} {
    set points {}
    foreach arc $arcs {
        set tau [dict get $tau_by_edge [dict get $arc edge]]
        foreach pair [dict get $arc unseen] {
            lassign $pair h simulated
            set predicted [expr {$tau * ([dict get $arc g] * $h + [dict get $arc p])}]
            set shift [expr {$predicted - $simulated}]
            set bound [expr {max($pct / 100.0 * $simulated, $ps * 1e-12)}]
            lappend points [dict create input [dict get $arc input] output [dict get $arc output] \
                edge [dict get $arc edge] h $h predicted $predicted simulated $simulated \
                shift $shift bound $bound pass [expr {abs($shift) <= $bound}]]
        }
    }
    return $points
}

# the point that uses most of its bound; the first wins a tie
proc effort::worst {points} {
    set worst ""
    foreach point $points {
        set share [expr {abs([dict get $point shift]) / [dict get $point bound]}]
        if {$worst eq "" || $share > [lindex $worst 0]} {
            set worst [list $share $point]
        }
    }
    if {$worst eq ""} {
        error "no unseen point to judge"
    }
    return [lindex $worst 1]
}

# R_eff of an inverter at h = 16 against the one that the family's tau gives
proc effort::reff {rise fall cin family pct} {
    variable reff_h
    set tp [expr {($rise + $fall) / 2.0}]
    set measured [expr {$tp / (0.69 * $reff_h * $cin)}]
    set predicted [expr {[dict get $family tau] * (1 + [dict get $family p_inv] / $reff_h) / (0.69 * $cin)}]
    set error [expr {100.0 * ($measured - $predicted) / $predicted}]
    return [dict create h $reff_h load [expr {$reff_h * $cin}] rise $rise fall $fall tp $tp \
        measured $measured predicted $predicted error_pct $error pass [expr {abs($error) <= $pct}]]
}

# the second pin capacitance, the largest over side states, against the Liberty's
proc effort::pin_capacitance {liberty states pct} {
    if {[llength $states] == 0} {
        error "no AC capacitance to compare"
    }
    set ac [tcl::mathfunc::max {*}$states]
    set error [expr {100.0 * ($ac - $liberty) / $liberty}]
    return [dict create liberty $liberty ac $ac states $states error_pct $error pass [expr {abs($error) <= $pct}]]
}

# C_par of an inverter, the mean over the input held low and high, and its gamma
proc effort::gamma {cpar_low cpar_high cin} {
    set cpar [expr {($cpar_low + $cpar_high) / 2.0}]
    return [dict create cpar_low $cpar_low cpar_high $cpar_high cpar $cpar cin $cin gamma [expr {$cpar / $cin}]]
}

# one pass of points for a job, as flow::request makes it, with the session asked for kept
proc effort::ask {jobname pass {more {}}} {
    variable live
    return [flow::ask $jobname [flow::request [dict get $live $jobname session] $pass $more] ::effort::live]
}

proc effort::points_pass {jobname runs} {
    variable live
    return [effort::ask $jobname points [dict create axes [dict get $live $jobname axes] runs $runs]]
}

# the pool's callback. Each transient job replays the truth table and sizing pass of the
# characterisation, which come from the cache, for the window lines. The FO4 job then runs
# inv_1 at four times its input capacitance until its slew settles; a cell's job runs every side
# state at h = 4 where an arc has more than one, and then the slowest state of each output edge
# at every h. The AC job runs one block.
proc effort::next {jobname last} {
    variable live
    set entry [dict get $live $jobname]
    set session [dict get $entry session]
    if {[dict get $entry kind] eq "ac"} {
        return [effort::ac_next $jobname $last]
    }
    if {$last eq ""} {
        return [effort::ask $jobname truth]
    }

    set values [dict get $last values]
    set asked [dict get $entry asked]
    switch -- [dict get $asked pass] {
        truth {
            table::truth $session $values
            return [effort::ask $jobname sizing]
        }
        sizing {
            dict set live $jobname axes [table::size $session $values]
            dict set live $jobname store [dict create]
            if {[dict get $entry kind] eq "fo4"} {
                return [effort::fo4_next $jobname]
            }
            return [effort::choice_next $jobname]
        }
        points {
            dict set live $jobname store [table::collect [dict get $entry store] $asked $values]
            switch -- [dict get $entry stage] {
                fo4 {
                    return [effort::fo4_next $jobname]
                }
                choice {
                    effort::choose $jobname
                    return [effort::fit_next $jobname]
                }
                fit {
                    return ""
                }
            }
        }
    }
    error "effort job $jobname has no pass after [dict get $asked pass]"
}

# the small-signal job: the AC pass, then the DC transfer sweep of every arc and side state read
# with Whet's own slope code, then ngspice's own measures in windows around what it found
proc effort::ac_next {jobname last} {
    variable live
    set entry [dict get $live $jobname]
    set session [dict get $entry session]
    if {$last eq ""} {
        dict set live $jobname stage ac
        return [dict create block [control::ac_block $session] expected [control::ac_expected $session]]
    }
    set values [dict get $last values]
    switch -- [dict get $entry stage] {
        ac {
            dict set live $jobname values $values
            dict set live $jobname stage dc
            return [dict create block [control::dc_block $session] expected [control::dc_expected $session]]
        }
        dc {
            set first [dict create]
            foreach supply [dict get $session supplies] {
                set tag [control::supply_tag $supply]
                foreach arc [dict get $session arcs] {
                    foreach stateindex [control::range [llength [dict get $arc states]]] {
                        dict set first $tag [table::arcname $arc] $stateindex \
                            [transfer::figures $session $tag $values $arc $stateindex]
                    }
                }
            }
            dict set live $jobname transfer $first
            dict set live $jobname stage check
            set windows [transfer::windows $first]
            return [dict create block [control::dc_check_block $session $windows] \
                expected [control::dc_check_expected $session $windows]]
        }
        check {
            dict set live $jobname checked $values
            return ""
        }
    }
    error "small-signal job $jobname has no pass after [dict get $entry stage]"
}

# one FO4 run per supply that has not settled; the first input slew is the sizing line's
# output slew at the FO4 load, and each later one is the output slew of the run before
proc effort::fo4_next {jobname} {
    variable live
    variable fo4_h
    set entry [dict get $live $jobname]
    set session [dict get $entry session]
    set arc [lindex [dict get $session arcs] 0]
    set arcname [table::arcname $arc]
    set runs [dict create]
    dict for {tag capacitances} [dict get $entry cin] {
        if {[dict exists $entry fo4 $tag]} {
            continue
        }
        set load [expr {$fo4_h * [dict get $capacitances [dict get $arc input]]}]
        if {[dict exists $entry pending $tag]} {
            set slew [dict get $entry pending $tag]
            set key [table::key $slew $load]
            set found {}
            foreach kind {rise_transition fall_transition} {
                set stored [list $kind $tag $arcname 0]
                if {![dict exists $entry store $stored $key]} {
                    error "the FO4 run of $arcname at $tag has no $kind"
                }
                lappend found [dict get $entry store $stored $key]
            }
            set history {}
            if {[dict exists $entry history $tag]} {
                set history [dict get $entry history $tag]
            }
            lappend history [list $slew [expr {([lindex $found 0] + [lindex $found 1]) / 2.0}]]
            dict set entry history $tag $history
            lassign [effort::fo4_step $history] verdict slew
            if {$verdict eq "done"} {
                dict set entry fo4 $tag $slew
                dict unset entry pending $tag
                continue
            }
        } else {
            set axis [dict get $entry axes $tag [dict get $arc output]]
            set slew [expr {([dict get $axis intercept] + [dict get $axis slope] * $load) / [dict get $session derate]}]
        }
        dict set entry pending $tag $slew
        dict set runs $tag $arcname 0 [list [list $slew $load]]
    }
    dict set entry stage fo4
    dict set live $jobname $entry
    if {[dict size $runs] == 0} {
        return ""
    }
    return [effort::points_pass $jobname $runs]
}

# each supply with a settled FO4 slew and each arc of the job, as {tag arc}
proc effort::tag_arcs {entry} {
    set pairs {}
    foreach tag [dict keys [dict get $entry fo4]] {
        foreach arc [dict get $entry session arcs] {
            lappend pairs [list $tag $arc]
        }
    }
    return $pairs
}

# the point where side states are compared: the FO4 slew and h = 4
proc effort::choice_point {entry tag arc} {
    variable fo4_h
    return [list [dict get $entry fo4 $tag] [expr {$fo4_h * [dict get $entry cin $tag [dict get $arc input]]}]]
}

# every side state of the arcs that have more than one, at the choice point
proc effort::choice_next {jobname} {
    variable live
    set entry [dict get $live $jobname]
    set runs [dict create]
    foreach pair [effort::tag_arcs $entry] {
        lassign $pair tag arc
        set count [llength [dict get $arc states]]
        foreach stateindex [expr {$count > 1 ? [control::range $count] : {}}] {
            dict set runs $tag [table::arcname $arc] $stateindex [list [effort::choice_point $entry $tag $arc]]
        }
    }
    dict set live $jobname stage choice
    if {[dict size $runs] == 0} {
        effort::choose $jobname
        return [effort::fit_next $jobname]
    }
    return [effort::points_pass $jobname $runs]
}

# the slowest side state of each arc and output edge at the choice point, the only one where
# an arc has one
proc effort::choose {jobname} {
    variable live
    set entry [dict get $live $jobname]
    set chosen [dict create]
    foreach pair [effort::tag_arcs $entry] {
        lassign $pair tag arc
        set states [control::range [llength [dict get $arc states]]]
        foreach edge {rise fall} {
            set state 0
            if {[llength $states] > 1} {
                set state [effort::slowest [dict get $entry store] $tag [table::arcname $arc] $states $edge \
                    [effort::choice_point $entry $tag $arc]]
            }
            dict set chosen $tag [table::arcname $arc] $edge $state
        }
    }
    dict set live $jobname chosen $chosen
}

# the chosen states of every arc at each h
proc effort::fit_next {jobname} {
    variable live
    set entry [dict get $live $jobname]
    set member [dict get $entry member]
    set runs [dict create]
    foreach pair [effort::tag_arcs $entry] {
        lassign $pair tag arc
        set arcname [table::arcname $arc]
        set points [effort::points [dict get $entry fo4 $tag] [dict get $entry cin $tag [dict get $arc input]] $member]
        foreach stateindex [lsort -integer -unique [dict values [dict get $entry chosen $tag $arcname]]] {
            dict set runs $tag $arcname $stateindex $points
        }
    }
    dict set live $jobname stage fit
    return [effort::points_pass $jobname $runs]
}

# the input capacitance of each pin of a cell in a written library, in farads
proc effort::capacitances {library cellname} {
    set capacitances [dict create]
    dict for {pin data} [dict get $library cells $cellname pins] {
        if {[dict get $data direction] eq "input"} {
            dict set capacitances $pin [dict get $data capacitance]
        }
    }
    return $capacitances
}

# the effort runs and files of the corners whose libraries hold the inverter family; a corner
# without it gets no effort file, and an old one is removed so that no stale file is checked
proc effort::stage {corners libraries sessions jobs paths workers mode view command specification} {
    variable live
    variable family
    variable fo4_cell
    set live [dict create]
    set notes {}
    set written {}
    set misses {}

    set ready {}
    foreach corner $corners {
        set name [dict get $corner name]
        set path [effort::path $mode $view $name]
        set cells {}
        if {[dict exists $libraries $name]} {
            set cells [dict keys [dict get $libraries $name cells]]
        }
        set lacking {}
        foreach member $family {
            if {$member ni $cells} {
                lappend lacking $member
            }
        }
        if {[llength $lacking] > 0} {
            set note "corner $name: no effort file, because the library lacks [join $lacking {, }] of the inverter family"
            if {[file exists $path]} {
                file delete $path
                append note ", and the old one is removed"
            }
            lappend notes $note
            continue
        }
        lappend ready $corner
    }
    if {[llength $ready] == 0} {
        return [dict create written {} misses {} notes $notes]
    }
    set bounds [spec::load $specification]

    # the FO4 slew of each supply, then every cell's runs, with the model files of its
    # characterisation job
    set files [dict create]
    foreach job $jobs {
        dict set files [dict get $job name] [dict filter $job key files spiceinit]
    }
    foreach corner $ready {
        set spec [dict get $corner spec]
        set tag [control::supply_tag [dict get $corner supply]]
        dict for {cellname data} [dict get $libraries [dict get $corner name] cells] {
            foreach kind {effort ac} {
                set jobname $cellname@$spec/$kind
                set session [dict get $sessions $cellname@$spec]
                if {$kind eq "ac" && $cellname in $family} {
                    dict set session cpar 1
                }
                if {![dict exists $live $jobname]} {
                    dict set live $jobname [dict merge [dict get $files $cellname@$spec] [dict create kind $kind \
                        session $session member [expr {$cellname in $family}] \
                        cin [dict create] fo4 [dict create]]]
                }
                dict set live $jobname cin $tag [effort::capacitances [dict get $libraries [dict get $corner name]] $cellname]
            }
        }
        set jobname $fo4_cell@$spec/fo4
        if {![dict exists $live $jobname]} {
            dict set live $jobname [dict merge [dict get $files $fo4_cell@$spec] [dict create kind fo4 \
                session [dict get $sessions $fo4_cell@$spec] member 1 cin [dict create] fo4 [dict create]]]
        }
        dict set live $jobname cin $tag [dict get $live $fo4_cell@$spec/effort cin $tag]
    }
    set results [effort::run [dict filter $live key */fo4] $workers $view]
    dict for {jobname result} $results {
        if {[dict get $result status] ne "ok"} {
            error "the FO4 slew could not be found: [dict get $result error]"
        }
        set spec [lindex [split [lindex [split $jobname /] 0] @] 1]
        foreach effortjob [dict keys [dict filter $live key *@$spec/effort]] {
            dict set live $effortjob fo4 [dict get $live $jobname fo4]
        }
    }
    # the ring of each spec, its window sized by the fixed point of inv_1's own tables
    set rings [dict create]
    set estimates [dict create]
    foreach corner $ready {
        set name [dict get $corner name]
        set inverter [dict get $libraries $name cells $fo4_cell]
        if {[catch {ring::fixed_point [lindex [dict get $inverter arcs] 0] [dict get $inverter pins A capacitance]} fixed]} {
            dict set rings $name [dict create error "the fixed point of inv_1's tables: $fixed"]
            continue
        }
        dict set rings $name [dict create fixed $fixed]
        dict set estimates [dict get $corner spec] [control::supply_tag [dict get $corner supply]] [dict get $fixed tp]
    }
    set ringjobs {}
    set ringsessions [dict create]
    dict for {spec tags} $estimates {
        set members [lsearch -all -inline -exact -index 1 [lmap corner $ready {list $corner [dict get $corner spec]}] $spec]
        set first [lindex $members 0 0]
        set supplies {}
        foreach member $members {
            set supply [dict get [lindex $member 0] supply]
            if {[dict exists $tags [control::supply_tag $supply]]} {
                lappend supplies $supply
            }
        }
        set session [ring::session $paths [dict create spec $spec process [dict get $first process] \
            temperature [dict get $first temperature] supplies $supplies] $tags]
        set jobname $fo4_cell@$spec/ring
        dict set ringsessions $jobname $session
        lappend ringjobs [ring::job $jobname [flow::build runs $spec $view $fo4_cell-ring] \
            $session [dict get $files $fo4_cell@$spec files] [dict get $files $fo4_cell@$spec spiceinit]]
    }
    set results [dict merge $results [effort::run [dict filter $live key */effort */ac] $workers $view $ringjobs]]
    foreach corner $ready {
        set name [dict get $corner name]
        set jobname $fo4_cell@[dict get $corner spec]/ring
        if {[dict exists $rings $name error] || ![dict exists $results $jobname]} {
            continue
        }
        set result [dict get $results $jobname]
        if {[dict get $result status] ne "ok"} {
            dict set rings $name error "the ring run failed: [lindex [split [dict get $result error] \n] 0]"
            continue
        }
        set figures [ring::figures [dict get $ringsessions $jobname] [dict get $ring::values $jobname]]
        dict set rings $name figures [dict get $figures [control::supply_tag [dict get $corner supply]]]
    }

    foreach corner $ready {
        set outcome [effort::corner $corner [dict get $libraries [dict get $corner name]] $results $bounds]
        dict set outcome ring [effort::ring [dict get $rings [dict get $corner name]] [dict get $outcome inverter] \
            [spec::get $bounds ring_pct]]
        set path [effort::path $mode $view [dict get $corner name]]
        file mkdir [file dirname $path]
        effort_file::write $path [dict merge $outcome [dict create corner $corner command $command bounds $bounds]]
        lappend written $path
        lappend notes [effort::summary [dict get $corner name] $outcome]
        dict for {cellname reason} [dict get $outcome left_out] {
            lappend misses $cellname [dict get $corner name] [dict get $reason text]
        }
    }
    return [dict create written $written misses $misses notes $notes]
}

proc effort::path {mode view corner} {
    if {$mode eq "anchor"} {
        return [flow::build anchor effort $view $corner.json]
    }
    return [flow::build effort $view $corner.json]
}

# the jobs of LIVE on the pool, each in a run folder of its own, with any jobs made elsewhere
proc effort::run {entries workers view {jobs {}}} {
    dict for {jobname entry} $entries {
        lassign [split $jobname /] cellspec kind
        lassign [split $cellspec @] cellname spec
        set session [dict get $entry session]
        if {$kind eq "ac"} {
            set circuit [deck::ac_circuit $session]
        } else {
            set circuit [deck::circuit $session]
        }
        lappend jobs [dict create name $jobname folder [flow::build runs $spec $view $cellname-$kind] \
            circuit $circuit files [dict get $entry files] spiceinit [dict get $entry spiceinit] next effort::next]
    }
    set results [run::sessions $jobs $workers [flow::build cache]]
    flow::sessions $results
    return $results
}

# the figures of one corner from its jobs, and the cells that leave its effort file with the reason
proc effort::corner {corner library results bounds} {
    variable live
    variable family
    variable fo4_cell
    set spec [dict get $corner spec]
    set tag [control::supply_tag [dict get $corner supply]]
    set pct [spec::get $bounds unseen_stage_pct]
    set ps [spec::get $bounds unseen_stage_ps]
    set cells [dict keys [dict get $library cells]]

    # a failed job leaves its cell out; the inverter family is needed whole
    set left_out [dict create]
    foreach cellname $cells {
        foreach kind {effort ac} {
            set result [dict get $results $cellname@$spec/$kind]
            if {[dict get $result status] ne "ok"} {
                dict set left_out $cellname [dict create text "its $kind runs failed: [lindex [split [dict get $result error] \n] 0]"]
            }
        }
    }
    foreach member $family {
        if {[dict exists $left_out $member]} {
            error "corner [dict get $corner name]: tau can't be fitted, because $member [dict get $left_out $member text]"
        }
    }

    set fits [dict create]
    foreach cellname $cells {
        if {[dict exists $left_out $cellname]} {
            continue
        }
        set entry [dict get $live $cellname@$spec/effort]
        dict set fits $cellname [effort::cell_fits [dict get $entry store] [dict get $entry session] $tag \
            [dict get $entry chosen] [dict get $entry fo4 $tag] [dict get $entry cin $tag] [dict get $entry member]]
    }
    set inverter [effort::family_fit [dict filter $fits script {cellname arcs} {expr {$cellname in $family}}]]
    set taus [dict create rise [dict get $inverter tau_rise] fall [dict get $inverter tau_fall]]

    set figures [dict create]
    set members [dict create]
    foreach cellname $cells {
        if {[dict exists $left_out $cellname]} {
            continue
        }
        set arcs [effort::normalise [dict get $fits $cellname] $inverter]
        set unseen [effort::unseen $arcs $taus $pct $ps]
        set capacitances [dict get $live $cellname@$spec/effort cin $tag]
        set values [dict get $live $cellname@$spec/ac values]
        set pins [effort::pins [dict get $live $cellname@$spec/ac session] $tag $values $capacitances \
            [spec::get $bounds pin_capacitance_pct]]
        set transfer [effort::transfer [dict get $live $cellname@$spec/ac] $tag [spec::get $bounds noise_margin_mv]]
        set figure [dict create arcs $arcs unseen $unseen pins $pins transfer $transfer]
        if {$cellname in $family} {
            set delays [dict create]
            foreach arc $arcs {
                dict set delays [dict get $arc edge] [dict get $arc reff]
            }
            set arc [lindex $arcs 0]
            set input [dict get $arc input]
            set cin [dict get $capacitances $input]
            set member [dict create reff [effort::reff [dict get $delays rise] [dict get $delays fall] $cin \
                $inverter [spec::get $bounds reff_pct]]]
            set cpar {}
            foreach level {0 1} {
                set name [measure::name cpar $tag $input [dict get $arc output] $level]
                if {![dict exists $values $name]} {
                    error "$cellname: no $name"
                }
                lappend cpar [dict get $values $name]
            }
            set member [dict merge $member [effort::gamma {*}$cpar $cin]]
            dict set members $cellname $member
            dict set figure reff [dict get $member reff]
        }
        set reason [effort::reason $figure $bounds]
        if {$reason ne ""} {
            dict set left_out $cellname [dict create text $reason figure $figure]
            continue
        }
        dict set figures $cellname $figure
    }
    set gammas [lmap member $family {dict get $members $member gamma}]
    dict set inverter gamma [expr {[tcl::mathop::+ {*}$gammas] / [llength $gammas]}]
    dict set inverter members $members

    set fo4 [dict get $live $fo4_cell@$spec/fo4]
    return [dict create inverter $inverter cells $figures left_out $left_out \
        fo4 [dict create slew [dict get $fo4 fo4 $tag] runs [dict get $fo4 history $tag] \
            load [expr {$effort::fo4_h * [dict get $fo4 cin $tag A]}]]]
}

# both DC measurements of every arc and side state, compared figure by figure, with the worst
# side state of each arc named
proc effort::transfer {entry tag bound} {
    set session [dict get $entry session]
    set arcs {}
    foreach arc [dict get $session arcs] {
        set arcname [table::arcname $arc]
        set states [dict create]
        set records {}
        foreach stateindex [control::range [llength [dict get $arc states]]] {
            set first [dict get $entry transfer $tag $arcname $stateindex]
            set second [transfer::checked $tag [dict get $entry checked] $arc $stateindex]
            dict set states $stateindex $first
            set state [lindex [dict get $arc states] $stateindex]
            lappend records [dict create state $stateindex side [dict get $state side] sense [dict get $state sense] \
                first $first second $second compared [transfer::compare $first $second $bound]]
        }
        lappend arcs [dict create input [dict get $arc input] output [dict get $arc output] \
            worst [transfer::worst $states] states $records]
    }
    return $arcs
}

# the second pin capacitance of each input, the largest over the side states of its arcs
proc effort::pins {session tag values capacitances pct} {
    set pins [dict create]
    foreach input [dict get $session inputs] {
        set states {}
        foreach arc [dict get $session arcs] {
            if {[dict get $arc input] ne $input} {
                continue
            }
            foreach stateindex [control::range [llength [dict get $arc states]]] {
                set name [measure::name cin $tag $input [dict get $arc output] $stateindex]
                if {![dict exists $values $name]} {
                    error "[dict get $session cell]: no $name"
                }
                lappend states [dict get $values $name]
            }
        }
        dict set pins $input [effort::pin_capacitance [dict get $capacitances $input] $states $pct]
    }
    return $pins
}

# why a cell misses, naming its worst figure of each kind, or nothing when it passes
proc effort::reason {figure bounds} {
    set parts {}
    set failing {}
    foreach point [dict get $figure unseen] {
        if {![dict get $point pass]} {
            lappend failing $point
        }
    }
    if {[llength $failing] > 0} {
        set point [effort::worst $failing]
        lappend parts [format "%d unseen points past the unseen-h bound of %g%% or %g ps, worst %s to %s %s at h = %g: predicted %.2f ps, simulated %.2f ps, shift %.2f ps against %.2f ps" \
            [llength $failing] [spec::get $bounds unseen_stage_pct] [spec::get $bounds unseen_stage_ps] \
            [dict get $point input] [dict get $point output] [dict get $point edge] [dict get $point h] \
            [expr {[dict get $point predicted] * 1e12}] [expr {[dict get $point simulated] * 1e12}] \
            [expr {[dict get $point shift] * 1e12}] [expr {[dict get $point bound] * 1e12}]]
    }
    if {[dict exists $figure reff] && ![dict get $figure reff pass]} {
        set reff [dict get $figure reff]
        lappend parts [format "R_eff at h = %g is %.4g kohm against %.4g kohm from tau (%.2f%%, bound %g%%)" \
            [dict get $reff h] [expr {[dict get $reff measured] / 1e3}] [expr {[dict get $reff predicted] / 1e3}] \
            [dict get $reff error_pct] [spec::get $bounds reff_pct]]
    }
    set failing {}
    foreach arc [dict get $figure transfer] {
        foreach record [dict get $arc states] {
            dict for {name compared} [dict get $record compared] {
                if {![dict get $compared pass]} {
                    lappend failing [list [dict get $arc input] [dict get $arc output] [dict get $record state] $name $compared]
                }
            }
        }
    }
    if {[llength $failing] > 0} {
        lassign [effort::largest_shift $failing] input output state name compared
        lappend parts [format "%d DC transfer figures past the noise margin bound of %g mV, worst %s of %s to %s in side state %d: %.4f V by Whet's sweep, %.4f V by ngspice's own measure (%.2f mV)" \
            [llength $failing] [spec::get $bounds noise_margin_mv] $name $input $output $state \
            [dict get $compared first] [dict get $compared second] [dict get $compared difference_mv]]
    }
    dict for {pin data} [dict get $figure pins] {
        if {![dict get $data pass]} {
            lappend parts [format "pin %s capacitance along the DC sweep %.4g fF against %.4g fF in the Liberty file (%.2f%%, bound %g%%)" \
                $pin [expr {[dict get $data ac] * 1e15}] [expr {[dict get $data liberty] * 1e15}] \
                [dict get $data error_pct] [spec::get $bounds pin_capacitance_pct]]
        }
    }
    return [join $parts "; "]
}

# one line of a corner's effort figures, with its worst unseen point
proc effort::summary {name outcome} {
    set inverter [dict get $outcome inverter]
    set text [format "effort %s: tau %.3f ps (rise %.3f, fall %.3f), p_inv %.3f, gamma %.3f, FO4 slew %.2f ps" $name \
        [expr {[dict get $inverter tau] * 1e12}] [expr {[dict get $inverter tau_rise] * 1e12}] \
        [expr {[dict get $inverter tau_fall] * 1e12}] [dict get $inverter p_inv] [dict get $inverter gamma] \
        [expr {[dict get $outcome fo4 slew] * 1e12}]]
    set points {}
    dict for {cellname figure} [dict get $outcome cells] {
        foreach point [dict get $figure unseen] {
            lappend points [dict set point cell $cellname]
        }
    }
    set ring [dict get $outcome ring]
    if {[dict exists $ring error]} {
        append text ", ring: [dict get $ring error]"
    } else {
        dict for {count figure} [dict get $ring stages] {
            append text [format ", ring of %d %.4f GHz predicted, %.4f GHz simulated (%+.2f%%)" $count \
                [expr {[dict get $figure predicted] / 1e9}] [expr {[dict get $figure simulated] / 1e9}] [dict get $figure error_pct]]
        }
    }
    if {[llength $points] > 0} {
        set worst [effort::worst $points]
        append text [format ", worst unseen point %s pin %s %s at h = %g, shift %.2f ps against %.2f ps" \
            [dict get $worst cell] [dict get $worst input] [dict get $worst edge] [dict get $worst h] \
            [expr {[dict get $worst shift] * 1e12}] [expr {[dict get $worst bound] * 1e12}]]
    }
    return $text
}

# the ring of one corner: each count's prediction from the tables' fixed point against its
# direct run, and the FO4-slew effort model's figure beside it, which is not judged
proc effort::ring {ring inverter pct} {
    if {[dict exists $ring error]} {
        return [dict create error [dict get $ring error]]
    }
    set fixed [dict get $ring fixed]
    set stages [dict create]
    dict for {count figure} [dict get $ring figures] {
        set compared [ring::compare [ring::predict [dict get $fixed tp] $count] [dict get $figure frequency] $pct]
        dict set compared swing [dict get $figure swing]
        dict set compared effort [ring::effort_figure [dict get $inverter tau] [dict get $inverter p_inv] $count]
        dict set stages $count $compared
    }
    return [dict create slew [dict get $fixed slew] tp [dict get $fixed tp] load [dict get $fixed load] \
        runs [dict get $fixed history] stages $stages]
}

# of {input output state figure compared} items, the one whose two measurements differ most; the
# first wins a tie
proc effort::largest_shift {items} {
    set largest ""
    foreach item $items {
        set difference [expr {abs([dict get [lindex $item 4] difference_mv])}]
        if {$largest eq "" || $difference > [lindex $largest 0]} {
            set largest [list $difference $item]
        }
    }
    if {$largest eq ""} {
        error "no DC transfer figure to judge"
    }
    return [lindex $largest 1]
}
