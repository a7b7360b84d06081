namespace eval flow {
    variable kit sky130_fd_sc_hd
    variable header_corner tt_025C_1v80
    variable stages {}
    variable costs {}
    variable spreads_seen {}
    # per session: the session, the pass asked for, the axes, probes, chosen states and store so far
    variable live [dict create]
    variable buildroot ""
}

proc flow::stage {name script} {
    variable stages
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend stages $name $seconds
    puts [format "stage %-10s %8.1f s" $name $seconds]
    return $result
}

# every built file lies under the build folder, which a test may move elsewhere
proc flow::build {args} {
    variable buildroot
    if {$buildroot eq ""} {
        return [file join $::whet::root build {*}$args]
    }
    return [file join $buildroot {*}$args]
}

proc flow::library_path {mode view corner} {
    variable kit
    set name ${kit}__$corner.lib
    if {$mode eq "anchor"} {
        return [flow::build anchor lib $view $name]
    }
    return [flow::build lib $view $name]
}

# a corner spec or cell table not yet added to git changes the library as much as an edit does
proc flow::git_revision {} {
    set root $::whet::root
    if {[catch {exec git -C $root rev-parse --short HEAD} revision]} {
        return "no git revision"
    }
    set notes {}
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        return "$revision with a git status that failed"
    }
    if {$changes ne ""} {
        lappend notes "uncommitted changes"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=all -- corners cells} listed]} {
        return "$revision with a git status that failed"
    }
    set untracked [llength [lsearch -all [split $listed \n] {\?\? *}]]
    if {$untracked > 0} {
        lappend notes "$untracked untracked file[expr {$untracked == 1 ? "" : "s"}] under corners/ and cells/"
    }
    if {[llength $notes] > 0} {
        append revision " with [join $notes { and }]"
    }
    return $revision
}

# CORNERS are expanded corner dicts of one view; one session per cell serves every supply of a spec
proc flow::characterise {corners cellnames workers mode command} {
    variable kit
    variable header_corner
    variable stages
    variable costs
    variable spreads_seen
    set stages {}
    set costs {}
    set spreads_seen {}

    set views [lsort -unique [lmap corner $corners {dict get $corner view}]]
    if {[llength $views] != 1} {
        error "one run takes corners of one view, got [join $views { and }]"
    }
    set view [lindex $views 0]
    if {$view ne "plain"} {
        error "view $view is not built yet; only plain netlists can be characterised"
    }
    foreach corner $corners {
        if {[dict get $corner extrapolation]} {
            puts "corner [dict get $corner name]: temperature [dict get $corner temperature] C is outside the kit's range, an extrapolation"
        }
    }

    set setup [flow::stage kit {
        set paths [kit::paths $kit]
        set header [kit::header [file join [dict get $paths libdir] ${kit}__$header_corner.lib]]
        set cells [cell::load [file join $::whet::root cells $kit.cells]]
        if {[llength $cellnames] == 0} {
            set cellnames [dict keys $cells]
        }
        foreach name $cellnames {
            if {![dict exists $cells $name]} {
                error "cell $name is not in cells/$kit.cells"
            }
            cell::check_pins [dict get $cells $name] [kit::pins [dict get $paths netlist] $name]
        }
        list $paths $header $cells
    }]
    lassign $setup paths header cells

    lassign [flow::stage decks {
        flow::jobs $corners $cellnames $cells $paths $header $view
    }] sessions jobs

    # every pass of a cell goes to its own live session, refined as its passes come back
    lassign [flow::stage runs {
        flow::gather $sessions $jobs $workers
    }] tables failed efforts

    lassign [flow::stage liberty {
        flow::libraries $corners $cellnames $cells $paths $header $sessions $tables $failed $mode $view $command
    }] written removed misses libraries

    # the effort figures come from each session's own effort passes, and only the ring runs
    # here; a failure keeps the libraries and writes no effort file
    set efforts [flow::stage effort {
        if {[catch {effort::stage $corners $libraries $efforts $jobs $paths $workers $mode $view $command \
                [file join $::whet::root spec whet.spec]} outcome]} {
            set reason "the effort stage failed: [lindex [split $outcome \n] 0]"
            foreach corner $corners {
                set path [effort::path $mode $view [dict get $corner name]]
                if {[file exists $path]} {
                    file delete $path
                    append reason ", and the old effort file is removed"
                }
                lappend misses - [dict get $corner name] $reason
            }
            set outcome [dict create written {} misses {} notes {}]
        }
        set outcome
    }]
    lappend written {*}[dict get $efforts written]
    foreach note [dict get $efforts notes] {
        puts $note
    }

    foreach path $written {
        puts "wrote [flow::relative $path]"
    }
    foreach path $removed {
        puts "removed [flow::relative $path]"
    }
    set total 0.0
    foreach {name seconds} $stages {
        set total [expr {$total + $seconds}]
    }
    puts [format "stage %-10s %8.1f s" total $total]
    flow::record $mode $view $corners $stages $total
    return [dict create written $written removed $removed misses $misses \
        effort_misses [dict get $efforts misses] configuration [flow::configuration $mode $view]]
}

# the sign-off configuration that judges a library of this mode and view
proc flow::configuration {mode view} {
    return [dict get {anchor,plain hd_anchor release,plain hd_corners anchor,extracted hd_extracted release,extracted hd_extracted} $mode,$view]
}

# the row that a cell left out of a library takes on signoff/pending, with the first line of its error
proc flow::pending_row {configuration cell corner reason} {
    return [flow::row $configuration:liberty:$cell/$corner/present $reason]
}

# a row of signoff/pending, keyed and with the first line of its reason
proc flow::row {key reason} {
    return [format "%-44s %s" $key [lindex [split $reason \n] 0]]
}

# one session per cell and spec, serving every supply of the spec, which goes on to the effort
# passes when the run holds the inverter family; the cells with the most arc and side-state pairs
# go first, so that the longest session does not start last
proc flow::jobs {corners cellnames cells paths header view} {
    set pairs [lmap name $cellnames {
        set count 0
        foreach arc [cell::arcs [dict get $cells $name]] {
            incr count [llength [dict get $arc states]]
        }
        list $name $count
    }]
    set cellnames [lmap pair [lsort -integer -decreasing -index 1 $pairs] {lindex $pair 0}]
    set specs [dict create]
    foreach corner $corners {
        dict lappend specs [dict get $corner spec] $corner
    }
    set grid [table::grid]
    set effort [effort::wanted $cellnames]
    set sessions [dict create]
    set jobs {}
    dict for {spec members} $specs {
        set first [lindex $members 0]
        set sessioncorner [dict create spec $spec process [dict get $first process] \
            temperature [dict get $first temperature] \
            supplies [lmap member $members {dict get $member supply}]]
        set files [list {*}[kit::model_files [dict get $paths models] [dict get $first process]] \
            [dict get $paths netlist]]
        foreach name $cellnames {
            set pins [kit::pins [dict get $paths netlist] $name]
            set session [deck::session $name [dict get $cells $name] $pins $sessioncorner $paths $header $grid]
            dict set session effort $effort
            set jobname $name@$spec
            dict set sessions $jobname $session
            lappend jobs [dict create name $jobname folder [flow::build runs $spec $view $name] \
                circuit [deck::circuit $session] files $files spiceinit [dict get $paths spinit] \
                next flow::next]
        }
    }
    return [list $sessions $jobs]
}

# one library per expanded corner, without the cells that missed there; a corner left without
# a cell loses its old library, so that sign-off never judges a library this run did not write
proc flow::libraries {corners cellnames cells paths header sessions tables failed mode view command} {
    variable kit
    set misses {}
    set written {}
    set removed {}
    set libraries [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set library [dict create name ${kit}__$name corner $corner header $header \
            comment [flow::comment $corner $command] cells [dict create]]
        foreach cellname $cellnames {
            set jobname $cellname@[dict get $corner spec]
            set tagged $jobname/[control::supply_tag [dict get $corner supply]]
            if {[dict exists $failed $jobname]} {
                lappend misses $cellname $name [dict get $failed $jobname]
                continue
            }
            if {[dict exists $failed $tagged]} {
                lappend misses $cellname $name [dict get $failed $tagged]
                continue
            }
            set area [kit::area [dict get $paths lef] $cellname]
            set table [dict get $tables $jobname]
            if {[catch {table::cell [dict get $table store] [dict get $sessions $jobname] \
                    [dict get $table axes] [dict get $table chosen] [dict get $table probes] \
                    [dict get $corner supply] [dict get $cells $cellname] $area} entry]} {
                lappend misses $cellname $name $entry
                continue
            }
            flow::spread $cellname $name [dict get $entry spreads]
            dict set library cells $cellname [dict remove $entry spreads]
        }

        set path [flow::library_path $mode $view $name]
        if {[dict size [dict get $library cells]] == 0} {
            set reason "no cell was characterised, so no library is written"
            if {[file exists $path]} {
                file delete $path
                lappend removed $path
                append reason " and the old one is removed"
            }
            lappend misses - $name $reason
            continue
        }
        file mkdir [file dirname $path]
        liberty::write $library $path
        lappend written $path
        dict set libraries $name $library
    }
    return [list $written $removed $misses $libraries]
}

# the largest spread between the fastest and slowest side state of each arc at the probe points
proc flow::spread {cellname corner spreads} {
    variable spreads_seen
    foreach spread $spreads {
        lassign $spread input output value kind point
        if {$kind eq ""} {
            continue
        }
        lappend spreads_seen $cellname $corner $input $output $value $kind {*}$point
    }
    set widest [lindex [lsort -real -index 2 -decreasing $spreads] 0]
    lassign $widest input output value kind point
    if {$kind eq ""} {
        puts "spread $cellname $corner: every arc has one side state"
        return
    }
    puts [format "spread %s %s: %.2f ps largest, %s to %s %s at slew %.4g ps, load %.4g fF" $cellname $corner \
        [expr {$value * 1e12}] $input $output $kind [expr {[lindex $point 0] * 1e12}] [expr {[lindex $point 1] * 1e15}]]
}

# stage times and the cost of each session, kept beside the runs
proc flow::record {mode view corners stages total} {
    variable costs
    variable spreads_seen
    set name [join [lsort -unique [lmap corner $corners {dict get $corner spec}]] +]
    set path [flow::build times $mode-$view-$name.txt]
    file mkdir [file dirname $path]
    set lines {}
    foreach {stage seconds} $stages {
        lappend lines [format "stage\t%s\t%.1f" $stage $seconds]
    }
    lappend lines [format "stage\ttotal\t%.1f" $total]
    foreach {session seconds transients loads warnings added} $costs {
        lappend lines [format "session\t%s\t%.1f\t%d\t%d\t%d\t%d" $session $seconds $transients $loads $warnings $added]
    }
    foreach {cellname corner input output value kind slew load} $spreads_seen {
        lappend lines [format "spread\t%s\t%s\t%s.%s\t%.3f\t%s\t%.4g\t%.4g" $cellname $corner $input $output \
            [expr {$value * 1e12}] $kind [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "times in [flow::relative $path]"
}

proc flow::relative {path} {
    set root [file normalize $::whet::root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc flow::comment {corner command} {
    set lines [list "Written by Whet ($command) from its own ngspice runs ([run::version]) of the kit's netlists."]
    lappend lines "Revision [flow::git_revision], [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC."
    lappend lines "Corner [dict get $corner name]: process [dict get $corner process], [dict get $corner temperature] C, [dict get $corner supply] V."
    return [join $lines \n]
}

proc flow::sessions {results} {
    variable costs
    variable live
    dict for {jobname result} $results {
        set passes [dict get $result passes]
        set cached 0
        foreach pass $passes {
            incr cached [dict get $pass cached]
        }
        set loads [dict get $result loads]
        set text [format "session %s: %d pass%s (%d from the cache), %.1f s, %d transients, %d model load%s" \
            $jobname [llength $passes] [expr {[llength $passes] == 1 ? "" : "es"}] $cached \
            [dict get $result seconds] [dict get $result transients] $loads [expr {$loads == 1 ? "" : "s"}]]
        set warnings [flow::warnings [dict get $result warnings]]
        if {$warnings ne ""} {
            append text ", " $warnings
        }
        if {[dict get $result status] ne "ok"} {
            append text ", failed"
        }
        puts $text
        if {$cached < [llength $passes] || $loads > 0} {
            set count 0
            foreach number [dict values [dict get $result warnings]] {
                incr count $number
            }
            set added 0
            if {[dict exists $live $jobname added]} {
                set added [dict get $live $jobname added]
            }
            lappend costs $jobname [dict get $result seconds] [dict get $result transients] $loads $count $added
        }
    }
}

# a session's warnings, most frequent kind first, or nothing when it printed none
proc flow::warnings {kinds} {
    set total 0
    set parts {}
    set ordered [lsort -stride 2 -index 1 -integer -decreasing [lsort -stride 2 -index 0 $kinds]]
    foreach {kind count} $ordered {
        incr total $count
        lappend parts "$count of '$kind'"
    }
    if {$total == 0} {
        return ""
    }
    return [format "%d warning%s: %s" $total [expr {$total == 1 ? "" : "s"}] [join $parts ", "]]
}

# runs every session and returns the tables of those that finished them, the reasons of those
# that failed and the effort work of each session that did it: a session that failed before its
# tables were done under CELL@SPEC, an interval still past the bound after the last pass under
# CELL@SPEC/SUPPLY, so a miss at one supply leaves the others alone
proc flow::gather {sessions jobs workers} {
    variable live
    set live [dict create]
    dict for {jobname session} $sessions {
        dict set live $jobname [dict create session $session]
    }
    set results [run::sessions $jobs $workers [flow::build cache]]
    flow::sessions $results

    set tables [dict create]
    set failed [dict create]
    set efforts [dict create]
    dict for {jobname result} $results {
        set entry [dict get $live $jobname]
        # a session that failed in its effort passes keeps its tables
        if {![dict exists $entry missed]} {
            dict set failed $jobname [dict get $result error]
            continue
        }
        dict set tables $jobname [dict filter $entry key store axes chosen probes]
        dict for {tag reason} [dict get $entry missed] {
            dict set failed $jobname/$tag $reason
        }
        if {[dict get $result status] ne "ok"} {
            dict set efforts $jobname [dict create error [dict get $result error]]
        } elseif {[dict exists $entry effort]} {
            dict set efforts $jobname [dict get $entry effort]
        }
    }
    return [list $tables $failed $efforts]
}

proc flow::request {session pass {more {}}} {
    set session [dict merge $session [dict create pass $pass] $more]
    return [dict create block [control::block $session] expected [control::expected $session] session $session]
}

# the pool's callback after each pass of a cell. The truth table comes first, then the sizing
# pass, which gives the axes, and the probes of every side state, which choose the states
# slowest at any probe point. Those run the whole grid, and each interval's centre runs with
# the states slowest at its corners. Up to three rounds of new grid points and centres then
# split each interval whose centre misses its interpolation by more than half the arc bound.
proc flow::next {jobname last} {
    variable live
    set entry [dict get $live $jobname]
    set session [dict get $entry session]
    if {$last eq ""} {
        return [flow::ask $jobname [flow::request $session truth]]
    }
    if {[dict exists $entry effort]} {
        lassign [effort::next $entry $last] entry request
        dict set live $jobname $entry
        return $request
    }

    set values [dict get $last values]
    set asked [dict get $entry asked]
    switch -- [dict get $asked pass] {
        truth {
            table::truth $session $values
            return [flow::ask $jobname [flow::request $session sizing]]
        }
        sizing {
            set axes [table::size $session $values]
            set probes [table::probes $axes]
            dict set live $jobname axes $axes
            dict set live $jobname probes $probes
            dict set live $jobname store [dict create]
            dict set live $jobname refinements 0
            dict set live $jobname added 0
            return [flow::ask $jobname [flow::request $session points \
                [dict create axes $axes runs [table::probe_runs $session $probes]]]]
        }
        points {
            set store [table::collect [dict get $entry store] $asked $values]
            dict set live $jobname store $store
            if {![dict exists $entry chosen]} {
                dict set live $jobname chosen [table::chosen $store $session [dict get $entry probes]]
            }
        }
    }

    set entry [dict get $live $jobname]
    set store [dict get $entry store]
    set chosen [dict get $entry chosen]
    while 1 {
        foreach wanted {grid_runs centre_runs} {
            set runs [table::$wanted $store $session [dict get $entry axes] $chosen]
            if {[dict size $runs] == 0} {
                continue
            }
            # a pass that came back without the points it ran would otherwise be asked for again
            if {[dict exists $asked runs] && [dict get $asked runs] eq $runs} {
                error "the points of the last pass are still missing after it ran"
            }
            dict set live $jobname $entry
            return [flow::ask $jobname [flow::request $session points [dict create axes [dict get $entry axes] runs $runs]]]
        }
        if {[dict get $entry refinements] >= $table::passes} {
            break
        }
        set misses [table::review $store $session [dict get $entry axes] $chosen $table::refine_bound]
        if {[llength $misses] == 0} {
            break
        }
        dict set entry axes [table::refine [dict get $entry axes] $misses]
        dict incr entry refinements
        set count [flow::count [table::grid_runs $store $session [dict get $entry axes] $chosen]]
        dict incr entry added $count
        puts "$jobname refinement pass [dict get $entry refinements]: [llength $misses] intervals past half the bound, $count grid points added"
    }

    # what is still past the full bound leaves the library at that supply
    dict set entry missed [flow::missed [table::review $store $session [dict get $entry axes] $chosen $table::arc_bound]]
    set request ""
    if {[dict exists $session effort] && [dict get $session effort]} {
        lassign [effort::next $entry ""] entry request
    }
    dict set live $jobname $entry
    return $request
}

# the request goes out with the session it describes kept, so its values can be filed
proc flow::ask {jobname request {livename ::flow::live}} {
    upvar #0 $livename live
    dict set live $jobname asked [dict get $request session]
    return [dict remove $request session]
}

proc flow::count {runs} {
    set count 0
    dict for {tag arcs} $runs {
        dict for {arcname states} $arcs {
            dict for {stateindex points} $states {
                incr count [llength $points]
            }
        }
    }
    return $count
}

# the reason for each supply with an interval still past the arc bound, naming the worst
proc flow::missed {misses} {
    set bytag [dict create]
    foreach miss $misses {
        dict lappend bytag [dict get $miss tag] $miss
    }
    set missed [dict create]
    lassign $table::arc_bound fraction floor
    dict for {tag list} $bytag {
        set worst [lindex $list 0]
        foreach miss $list {
            if {[dict get $miss error] > [dict get $worst error]} {
                set worst $miss
            }
        }
        dict set missed $tag [format "%d intervals past %g%% or %g ps after %d passes, worst %s %s at slew %.4g ps, load %.4g fF: interpolated %.4g ps, simulated %.4g ps (%.3g ps)" \
            [llength $list] [expr {$fraction * 100}] [expr {$floor * 1e12}] $table::passes \
            [dict get $worst arc] [dict get $worst kind] \
            [expr {[dict get $worst slew] * 1e12}] [expr {[dict get $worst load] * 1e15}] \
            [expr {[dict get $worst interpolated] * 1e12}] [expr {[dict get $worst simulated] * 1e12}] \
            [expr {[dict get $worst error] * 1e12}]]
    }
    return $missed
}
