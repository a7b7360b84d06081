namespace eval flow {
    variable kit sky130_fd_sc_hd
    variable header_corner tt_025C_1v80
    variable stages {}
    variable costs {}
    # per session: the session, its first-pass values, the store and axes so far
    variable live [dict create]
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

proc flow::build {args} {
    return [file join $::whet::root build {*}$args]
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
    set stages {}
    set costs {}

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
    }] tables failed

    lassign [flow::stage liberty {
        flow::libraries $corners $cellnames $cells $paths $header $sessions $tables $failed $mode $view $command
    }] written removed misses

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
    return [dict create written $written removed $removed misses $misses]
}

# one session per cell and spec, serving every supply of the spec
proc flow::jobs {corners cellnames cells paths header view} {
    set specs [dict create]
    foreach corner $corners {
        dict lappend specs [dict get $corner spec] $corner
    }
    set grid [table::grid]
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
                    [dict get $table axes] [dict get $table values] \
                    [dict get $corner supply] [dict get $cells $cellname] $area} entry]} {
                lappend misses $cellname $name $entry
                continue
            }
            dict set library cells $cellname $entry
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
    }
    return [list $written $removed $misses]
}

# stage times and the cost of each session, kept beside the runs
proc flow::record {mode view corners stages total} {
    variable costs
    set name [join [lsort -unique [lmap corner $corners {dict get $corner spec}]] +]
    set path [flow::build times $mode-$view-$name.txt]
    file mkdir [file dirname $path]
    set lines {}
    foreach {stage seconds} $stages {
        lappend lines [format "stage\t%s\t%.1f" $stage $seconds]
    }
    lappend lines [format "stage\ttotal\t%.1f" $total]
    foreach {session seconds transients loads warnings} $costs {
        lappend lines [format "session\t%s\t%.1f\t%d\t%d\t%d" $session $seconds $transients $loads $warnings]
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
            lappend costs $jobname [dict get $result seconds] [dict get $result transients] $loads $count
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

# runs every session and returns the tables of those that finished and the reasons of
# those that failed: a failed session under CELL@SPEC, an interval still past the bound after
# the last pass under CELL@SPEC/SUPPLY, so a miss at one supply leaves the others alone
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
    dict for {jobname result} $results {
        if {[dict get $result status] ne "ok"} {
            dict set failed $jobname [dict get $result error]
            continue
        }
        set entry [dict get $live $jobname]
        dict set tables $jobname [dict filter $entry key store axes values]
        dict for {tag reason} [dict get $entry missed] {
            dict set failed $jobname/$tag $reason
        }
    }
    return [list $tables $failed]
}

proc flow::request {session} {
    return [dict create block [control::block $session] expected [control::expected $session]]
}

# the pool's callback after each pass of a cell: the sizing pass gives the axes, the grid pass
# the first values, and up to three more passes split each interval whose centre run misses
# its interpolation by more than half the arc bound
proc flow::next {jobname last} {
    variable live
    set entry [dict get $live $jobname]
    set session [dict get $entry session]
    if {$last eq ""} {
        return [flow::request $session]
    }

    set values [dict get $last values]
    switch -- [dict get $last pass] {
        1 {
            set axes [table::size $session $values]
            dict set live $jobname axes $axes
            return [flow::request [dict merge $session [dict create axes $axes]]]
        }
        2 {
            set axes [dict get $entry axes]
            set store [table::collect {} $session $axes $values]
            dict set entry values $values
            dict set entry refinements 0
        }
        default {
            set axes [dict get $entry axes]
            set store [table::collect [dict get $entry store] [dict get $entry refined] $axes $values]
        }
    }

    while {[dict get $entry refinements] < $table::passes} {
        set misses [table::review $store $session $axes $table::refine_bound]
        if {[llength $misses] == 0} {
            break
        }
        lassign [table::refine $store $session $axes $misses] axes points
        dict incr entry refinements
        if {[dict size $points] == 0} {
            continue
        }
        set refined [dict merge $session [dict create axes $axes points $points]]
        set count 0
        dict for {tag outputs} $points {
            dict for {output list} $outputs {
                incr count [llength $list]
            }
        }
        puts "$jobname refinement pass [dict get $entry refinements]: [llength $misses] intervals past half the bound, $count points added"
        dict set live $jobname [dict merge $entry [dict create axes $axes store $store refined $refined]]
        return [flow::request $refined]
    }

    # what is still past the full bound leaves the library at that supply
    dict set live $jobname [dict merge $entry [dict create axes $axes store $store \
        missed [flow::missed [table::review $store $session $axes $table::arc_bound]]]]
    return ""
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
