namespace eval ::whet::passes {
    namespace export added effort_done effort_work library_cell missed_at next state tables \
        tables_done
    namespace path ::whet
    # each step takes the values of the pass that its name asked for
    variable steps {
        truth passes::truth
        sizing passes::sizing
        points passes::points
        fo4_sizing passes::fo4_sizing
        fo4_centre passes::fo4_centre
        fo4 passes::fo4
        fit passes::fit
        ac passes::small_signal
        dc passes::dc
        dc_check passes::dc_check
    }
}

# a cell session's state as its job starts
proc passes::state {label session effort settings} {
    return [dict create label $label session $session effort_wanted $effort settings $settings]
}

proc passes::get {state key} {
    if {![dict exists $state $key]} {
        set label [expr {[dict exists $state label] ? " of [dict get $state label]" : ""}]
        error "the session state$label has no $key"
    }
    return [dict get $state $key]
}

proc passes::step {name} {
    variable steps
    if {![dict exists $steps $name]} {
        error "no pass step is named '$name'; the steps are [join [dict keys $steps] {, }]"
    }
    return [dict get $steps $name]
}

# pool callback per pass
proc passes::next {state last} {
    if {$last eq ""} {
        return [passes::ask $state truth [passes::get $state session] truth]
    }
    return [{*}[passes::step [passes::get $state step]] $state [dict get $last values]]
}

# the control block of a pass of SESSION, whose session is kept to file the values that come back
proc passes::ask {state step session pass {more {}}} {
    set session [dict merge $session [dict create pass $pass] $more]
    dict set state asked $session
    dict set state step $step
    return [list $state [control::block $session]]
}

# a request of its own block, not a pass of points
proc passes::then {state step request} {
    dict set state step $step
    return [list $state $request]
}

# table passes
proc passes::truth {state values} {
    set session [passes::get $state session]
    table::truth $session $values
    return [passes::ask $state sizing $session sizing]
}

proc passes::sizing {state values} {
    set session [passes::get $state session]
    set axes [table::size $session $values]
    set probes [table::probes $axes]
    set state [dict merge $state [dict create axes $axes probes $probes store {} refinements 0 added 0]]
    return [passes::ask $state points $session points \
        [dict create axes $axes runs [table::probe_runs $session $probes]]]
}

proc passes::points {state values} {
    set session [passes::get $state session]
    dict set state store [table::collect [passes::get $state store] [passes::get $state asked] $values]
    if {![dict exists $state chosen]} {
        dict set state chosen [table::chosen [dict get $state store] $session [passes::get $state probes]]
    }
    return [passes::refine $state]
}

proc passes::refine {state} {
    set session [passes::get $state session]
    set settings [passes::get $state settings]
    set asked [passes::get $state asked]
    set store [passes::get $state store]
    set chosen [passes::get $state chosen]

    # grid, centres, refinement rounds
    set screen [list [dict get $settings refine_bound] [dict get $settings screen_share]]
    while 1 {
        set runs [table::grid_runs $store $session [dict get $state axes] $chosen]
        if {[dict size $runs] == 0} {
            set runs [table::centre_runs $store $session [dict get $state axes] $chosen $screen]
        }
        if {[dict size $runs] > 0} {
            # a pass that came back without the points it ran would otherwise be asked for again
            if {[dict exists $asked runs] && [dict get $asked runs] eq $runs} {
                error "the points of the last pass are still missing after it ran"
            }
            return [passes::ask $state points $session points [dict create axes [dict get $state axes] runs $runs]]
        }

        # refine or stop
        if {[dict get $state refinements] >= [dict get $settings passes]} {
            break
        }
        set misses [table::review $store $session [dict get $state axes] $chosen [dict get $settings refine_bound] $screen]
        if {[llength $misses] == 0} {
            break
        }
        dict set state axes [table::refine [dict get $state axes] $misses]
        dict incr state refinements
        set count [passes::count [table::grid_runs $store $session [dict get $state axes] $chosen]]
        dict incr state added $count
        puts "[dict get $state label] refinement pass [dict get $state refinements]: [llength $misses] intervals past half the bound, $count grid points added"
    }

    # misses past the arc bound
    dict set state missed [passes::missed [table::review $store $session [dict get $state axes] $chosen \
        [dict get $settings arc_bound] $screen] $settings]
    dict set state capacitances [passes::pin_capacitances $state]
    if {[passes::get $state effort_wanted]} {
        return [passes::fo4_start $state]
    }
    return [list $state ""]
}

proc passes::count {runs} {
    set count 0
    dict for {tag arcs} $runs {
        dict for {group_key states} $arcs {
            dict for {state_index points} $states {
                incr count [llength $points]
            }
        }
    }
    return $count
}

proc passes::missed {misses settings} {
    # misses by supply
    set bytag [dict create]
    foreach miss $misses {
        dict lappend bytag [dict get $miss tag] $miss
    }

    # worst of each
    set missed [dict create]
    lassign [dict get $settings arc_bound] fraction floor
    dict for {tag list} $bytag {
        set worst [lindex $list 0]
        foreach miss $list {
            if {[dict get $miss error] > [dict get $worst error]} {
                set worst $miss
            }
        }
        dict set missed $tag [format "%d intervals past %g%% or %g ps after %d passes, worst %s %s at slew %.4g ps, load %.4g fF: interpolated %.4g ps, simulated %.4g ps (%.3g ps)" \
            [llength $list] [expr {$fraction * 100}] [expr {$floor * 1e12}] [dict get $settings passes] \
            [dict get $worst arc] [dict get $worst kind] \
            [expr {[dict get $worst slew] * 1e12}] [expr {[dict get $worst load] * 1e15}] \
            [expr {[dict get $worst interpolated] * 1e12}] [expr {[dict get $worst simulated] * 1e12}] \
            [expr {[dict get $worst error] * 1e12}]]
    }
    return $missed
}

# input capacitances at every supply, taken once from the finished tables for both the library
# and the effort loads; a supply where they can't be taken keeps its error for either to raise
proc passes::pin_capacitances {state} {
    set session [passes::get $state session]
    set capacitances [dict create]
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        if {[catch {table::pin_capacitances [passes::get $state store] $session [passes::get $state probes] $tag $supply} pins]} {
            dict set capacitances $tag [dict create error $pins]
        } else {
            dict set capacitances $tag [dict create pins $pins]
        }
    }
    return $capacitances
}

# FO4 passes
proc passes::fo4_start {state} {
    set session [passes::get $state session]
    set state [dict merge $state [dict create effort_session $session \
        member [effort::member [dict get $session cell]] fo4_slews [dict create] fo4_history [dict create] \
        fo4_pending [dict create]]]
    return [passes::ask $state fo4_sizing [dict get $session fo4] sizing]
}

proc passes::fo4_sizing {state values} {
    set fo4 [dict get [passes::get $state session] fo4]
    set axes [table::size $fo4 $values]
    set probes [table::probes $axes]
    set group_key [measure::group_key [lindex [dict get $fo4 arcs] 0]]
    set runs [dict create]
    dict for {tag outputs} $probes {
        dict set runs $tag $group_key 0 [list [lindex [dict values $outputs] 0 4]]
    }
    dict set state fo4_axes $axes
    dict set state fo4_probes $probes
    return [passes::ask $state fo4_centre $fo4 points [dict create axes $axes runs $runs]]
}

proc passes::fo4_centre {state values} {
    set fo4 [dict get [passes::get $state session] fo4]
    set store [table::collect {} [passes::get $state asked] $values]
    foreach supply [dict get $fo4 supplies] {
        set tag [control::supply_tag $supply]
        set pins [table::pin_capacitances $store $fo4 [passes::get $state fo4_probes] $tag $supply]
        dict set state fo4_capacitances $tag [dict get [lindex [dict values $pins] 0] capacitance]
    }
    dict set state fo4_store [dict create]
    return [passes::fo4_round $state]
}

proc passes::fo4 {state values} {
    dict set state fo4_store [table::collect [passes::get $state fo4_store] [passes::get $state asked] $values]
    return [passes::fo4_round $state]
}

# FO4 runs of the supplies not yet settled, then the fit
proc passes::fo4_round {state} {
    set session [passes::get $state session]
    set fo4 [dict get $session fo4]
    set arc [lindex [dict get $fo4 arcs] 0]
    set group_key [measure::group_key $arc]
    set runs [dict create]
    dict for {tag cin} [passes::get $state fo4_capacitances] {
        if {[dict exists $state fo4_slews $tag]} {
            continue
        }
        set load [effort::fo4_load $cin]
        if {[dict exists $state fo4_pending $tag]} {
            set slew [dict get $state fo4_pending $tag]
            set key [table::key $slew $load]
            set found {}
            foreach kind {rise_transition fall_transition} {
                set stored [list $kind $tag $group_key 0]
                if {![dict exists $state fo4_store $stored $key]} {
                    error "the FO4 run at $tag has no $kind"
                }
                lappend found [dict get $state fo4_store $stored $key]
            }
            set history {}
            if {[dict exists $state fo4_history $tag]} {
                set history [dict get $state fo4_history $tag]
            }
            lappend history [list $slew [expr {([lindex $found 0] + [lindex $found 1]) / 2.0}]]
            dict set state fo4_history $tag $history
            lassign [effort::fo4_step $history] verdict slew
            if {$verdict eq "done"} {
                dict set state fo4_slews $tag $slew
                dict unset state fo4_pending $tag
                continue
            }
        } else {
            # first slew from the sizing line
            set axis [dict get $state fo4_axes $tag [dict get $arc output]]
            set slew [expr {([dict get $axis intercept] + [dict get $axis slope] * $load) / [dict get $fo4 derate]}]
        }
        dict set state fo4_pending $tag $slew
        dict set runs $tag $group_key 0 [list [list $slew $load]]
    }
    if {[dict size $runs] > 0} {
        return [passes::ask $state fo4 $fo4 points [dict create axes [dict get $state fo4_axes] runs $runs]]
    }

    # input capacitances from the tables
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        dict set state input_capacitances $tag [dict map {pin data} [passes::capacitances $state $tag] {
            dict get $data capacitance
        }]
    }
    dict set state effort_store [dict create]
    return [passes::fit_ask $state]
}

# fit, small-signal and DC passes
proc passes::fit_ask {state} {
    set session [passes::get $state effort_session]
    set runs [dict create]
    foreach tag [dict keys [passes::get $state fo4_slews]] {
        foreach arc [dict get $session arcs] {
            set group_key [measure::group_key $arc]
            set points [effort::points [dict get $state fo4_slews $tag] \
                [dict get $state input_capacitances $tag [dict get $arc input]] [passes::get $state member]]
            foreach state_index [control::range [llength [dict get $arc states]]] {
                dict set runs $tag $group_key $state_index $points
            }
        }
    }
    return [passes::ask $state fit $session points [dict create axes [passes::get $state axes] runs $runs]]
}

proc passes::fit {state values} {
    dict set state effort_store [table::collect [passes::get $state effort_store] [passes::get $state asked] $values]
    if {[passes::get $state member]} {
        dict set state effort_session cpar 1
    }
    set session [dict get $state effort_session]
    return [passes::then $state ac [control::ac_block $session]]
}

proc passes::small_signal {state values} {
    dict set state small_signal $values
    set session [passes::get $state session]
    return [passes::then $state dc [control::dc_block $session]]
}

proc passes::dc {state values} {
    set session [passes::get $state session]
    set first [dict create]
    foreach supply [dict get $session supplies] {
        set tag [control::supply_tag $supply]
        foreach arc [dict get $session arcs] {
            foreach state_index [control::range [llength [dict get $arc states]]] {
                dict set first $tag [measure::group_key $arc] $state_index \
                    [transfer::figures $session $tag $values $arc $state_index]
            }
        }
    }
    dict set state transfer $first
    set windows [transfer::windows $first]
    return [passes::then $state dc_check [control::dc_check_block $session $windows]]
}

proc passes::dc_check {state values} {
    dict set state effort [effort::work [passes::get $state effort_session] [passes::get $state member] \
        [passes::get $state fo4_slews] [passes::get $state fo4_history] [passes::get $state fo4_capacitances] \
        [passes::get $state input_capacitances] [passes::get $state effort_store] [passes::get $state small_signal] \
        [passes::get $state transfer] $values]
    dict unset state step
    return [list $state ""]
}

# a session's results for the stages after the pool
proc passes::added {state} {
    if {[dict exists $state added]} {
        return [dict get $state added]
    }
    return 0
}

# a session that failed before its tables were done has none
proc passes::tables_done {state} {
    return [dict exists $state missed]
}

proc passes::tables {state} {
    if {![passes::tables_done $state]} {
        error "the session [passes::get $state label] has no finished tables"
    }
    return [dict filter $state key store axes chosen probes session missed refinements capacitances]
}

proc passes::effort_done {state} {
    return [dict exists $state effort]
}

proc passes::effort_work {state} {
    return [passes::get $state effort]
}

# a supply's miss of the tables, or nothing
proc passes::missed_at {tables tag} {
    if {[dict exists $tables missed $tag]} {
        return [dict get $tables missed $tag]
    }
    return ""
}

proc passes::misses {tables} {
    return [passes::get $tables missed]
}

proc passes::refinements {tables} {
    return [passes::get $tables refinements]
}

proc passes::capacitances {tables tag} {
    if {![dict exists $tables capacitances $tag]} {
        error "the tables have no input capacitances at $tag"
    }
    set found [dict get $tables capacitances $tag]
    if {[dict exists $found error]} {
        error [dict get $found error]
    }
    return [dict get $found pins]
}

proc passes::library_cell {tables tag celldict area} {
    return [table::cell [passes::get $tables store] [passes::get $tables session] [passes::get $tables axes] \
        [passes::get $tables chosen] [passes::get $tables probes] $tag [passes::capacitances $tables $tag] $celldict $area]
}
