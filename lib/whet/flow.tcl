namespace eval ::whet::flow {
    namespace export batch characterise configuration library_path pending_row publish row
    namespace path ::whet
    variable kit sky130_fd_sc_hd
    variable header_corner tt_025C_1v80
}

proc flow::characterise {run} {
    return [lindex [flow::batch [list $run]] 0]
}

# runs of several corners whose sessions share one pool of workers, each writing its own outputs
proc flow::batch {runs} {
    set seen [dict create]
    foreach run $runs {
        foreach key [lsort -unique [lmap corner [dict get $run corners] {list [dict get $corner spec] [dict get $corner view]}]] {
            lassign $key spec view
            if {[dict exists $seen $key]} {
                error "corner spec $spec, view $view, is asked for twice in one batch ([dict get $seen $key] and [dict get $run command])"
            }
            dict set seen $key [dict get $run command]
        }
    }
    set runs [lmap run $runs {flow::prepared $run}]
    set locks {}
    try {
        foreach run $runs {
            lappend locks {*}[flow::lock $run]
        }
        return [flow::stages $runs]
    } finally {
        flow::unlock $locks
    }
}

proc flow::stages {runs} {
    # kit and decks of each run
    set prepared {}
    foreach run $runs {
        if {[llength $runs] > 1} {
            puts "run [dict get $run command]"
        }
        set stages {}
        foreach {name step} {kit flow::setup decks flow::jobs} {
            set start [clock milliseconds]
            set run [dict merge $run [$step $run]]
            lappend stages $name [flow::timed $name $start]
        }
        dict set run stages $stages
        lappend prepared $run
    }

    # one pool for the sessions of every run
    set start [clock milliseconds]
    set jobs {}
    foreach run $prepared {
        lappend jobs {*}[dict get $run jobs]
    }
    set first [lindex $prepared 0]
    set results [run::sessions [flow::ordered $jobs] [dict get $first workers] [files::build_path $first cache]]
    set seconds [flow::timed runs $start]

    # each run's outputs
    set outcomes {}
    foreach run $prepared {
        if {[llength $runs] > 1} {
            puts "outputs of [dict get $run command]"
        }
        dict set run results $results
        set stages [list {*}[dict get $run stages] runs $seconds]
        set run [dict merge $run [flow::gather $run]]
        set start [clock milliseconds]
        set run [dict merge $run [flow::libraries $run]]
        lappend stages liberty [flow::timed liberty $start]
        lappend outcomes [flow::outputs $run $stages]
    }
    return $outcomes
}

# the costliest sessions first, by side-state pairs times the cell's devices, because a transient
# of fa_2 costs about four of a221oi_1. lsort is a merge sort, so equal weights keep their order.
proc flow::ordered {jobs} {
    set weighted [lmap job $jobs {list [dict get $job weight] $job}]
    return [lmap pair [lsort -integer -decreasing -index 0 $weighted] {lindex $pair 1}]
}

proc flow::outputs {run stages} {
    set failures [dict get $run failures]
    set effort [dict create files {} stale {} misses {} notes {} costs {} failed {}]
    if {[llength $failures] == 0} {
        set start [clock milliseconds]
        set effort [flow::effort $run]
        lappend stages effort [flow::timed effort $start]
        lappend failures {*}[dict get $effort failures]
    }
    set misses [list {*}[dict get $run misses] {*}[dict get $effort failed]]
    foreach note [dict get $effort notes] {
        puts $note
    }

    # total time
    set total 0.0
    foreach {name seconds} $stages {
        set total [expr {$total + $seconds}]
    }
    puts [format "stage %-10s %8.1f s" total $total]

    # a run that fails in Whet's own files writes nothing, so the outputs of an earlier run stay
    set costs [list {*}[dict get $run costs] {*}[dict get $effort costs]]
    if {[llength $failures] == 0} {
        if {[catch {flow::record $run $stages $total $costs} path]} {
            lappend failures "the times could not be recorded: $path"
        } else {
            puts "times in [files::relative $run $path]"
        }
    }
    set written {}
    set removed {}
    if {[llength $failures] == 0} {
        set files [dict merge [dict get $run files] [dict get $effort files]]
        set stale [list {*}[dict get $run stale] {*}[dict get $effort stale]]
        if {[catch {flow::publish $files $stale} published]} {
            lappend failures $published
        } else {
            lassign $published written removed
        }
    }
    foreach path $written {
        puts "wrote [files::relative $run $path]"
    }
    foreach path $removed {
        puts "removed [files::relative $run $path]"
    }
    return [dict create written $written removed $removed misses $misses \
        effort_misses [dict get $effort misses] failures $failures tables [dict get $run tables] \
        configuration [flow::configuration [dict get $run mode] [dict get $run view]] view [dict get $run view]]
}

proc flow::timed {name start} {
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "stage %-10s %8.1f s" $name $seconds]
    return $seconds
}

# a fault of Whet's own files stops the run, an effort file that can't be written fails it, and
# any other failure of the stage costs every corner its effort file
proc flow::effort {run} {
    set outcome [dict create files {} stale {} misses {} notes {} costs {} failed {} failures {}]
    if {![catch {effort::stage $run} result options]} {
        return [dict merge $outcome $result]
    }
    switch -- [dict get $options -errorcode] {
        {WHET FAULT} {
            return -options $options $result
        }
        {WHET WRITE} {
            dict set outcome failures [list $result]
            return $outcome
        }
    }
    set reason "the effort stage failed: [lindex [split $result \n] 0]"
    foreach corner [dict get $run corners] {
        dict lappend outcome stale [effort::path $run [dict get $corner name]]
        dict lappend outcome failed - [dict get $corner name] $reason
    }
    return $outcome
}

# each file is written beside its place first, and only once every one is whole are they renamed
# into place, so that a run stopped on the way leaves the libraries and effort files of the run
# before it as they were, never a library of one run beside an effort file of another
proc flow::publish {files stale} {
    # parts of earlier runs, which the lock of this run's specs says have ended
    dict for {path text} $files {
        files::clear_parts $path
    }

    set parts {}
    try {
        dict for {path text} $files {
            lappend parts [files::write_part $path $text]
        }
    } on error {message} {
        foreach part $parts {
            file delete -force -- $part
        }
        error "the outputs could not be written, so none is replaced: $message"
    }

    # into place
    set written {}
    foreach {path text} $files part $parts {
        file rename -force -- $part $path
        lappend written $path
    }
    set removed {}
    foreach path $stale {
        if {[file exists $path] && ![dict exists $files $path]} {
            file delete -- $path
            lappend removed $path
        }
    }
    return [list $written $removed]
}

proc flow::prepared {run} {
    # one view per run
    set corners [dict get $run corners]
    set views [lsort -unique [lmap corner $corners {dict get $corner view}]]
    if {[llength $views] != 1} {
        error "one run takes corners of one view, got [join $views { and }]"
    }
    set view [lindex $views 0]
    if {$view ne "plain"} {
        error "view $view is not built yet; only plain netlists can be characterised"
    }
    dict set run view $view
    dict set run specs [lsort -unique [lmap corner $corners {dict get $corner spec}]]

    # table settings, test overrides
    set settings [table::settings]
    if {[dict exists $run settings]} {
        set settings [dict merge $settings [dict get $run settings]]
    }
    dict set run settings $settings

    # extrapolated corners
    foreach corner $corners {
        if {[dict get $corner extrapolation]} {
            puts "corner [dict get $corner name]: temperature [dict get $corner temperature] C is outside the kit's range, an extrapolation"
        }
    }

    # writable folders
    foreach folder [flow::folders $run] {
        flow::writable $folder
    }
    return $run
}

proc flow::folders {run} {
    set folders [list [files::build_path $run cache] [files::build_path $run times] [files::build_path $run locks] \
        [flow::library_folder $run] [effort::folder $run]]
    foreach spec [dict get $run specs] {
        lappend folders [files::build_path $run runs $spec [dict get $run view]]
    }
    return $folders
}

# try each folder by writing a file in it because root ignores permission bits
proc flow::writable {folder} {
    if {[catch {file mkdir $folder} message]} {
        error "the run can't write to $folder: $message"
    }
    set probe [file join $folder .whet-write-[pid]]
    if {[catch {close [open $probe w]} message]} {
        error "the run can't write to $folder: $message"
    }
    file delete $probe
}

proc flow::library_folder {run} {
    return [files::output_folder $run lib]
}

proc flow::library_path {run corner} {
    variable kit
    return [file join [flow::library_folder $run] ${kit}__$corner.lib]
}

# lock per spec and view
proc flow::lock {run} {
    set taken {}
    try {
        foreach spec [dict get $run specs] {
            set path [files::build_path $run locks $spec.[dict get $run view].lock]
            flow::take $path $spec [dict get $run view]
            lappend taken $path
        }
    } on error {message options} {
        flow::unlock $taken
        return -options $options $message
    }
    return $taken
}

# the lock appears by a hard link to a file that already holds the process id and host, so no
# run ever reads it empty
proc flow::take {path spec view} {
    set own $path.[pid]
    set channel [open $own w]
    puts $channel "[pid] [info hostname]"
    close $channel
    try {
        for {set tries 0} {$tries < 2} {incr tries} {
            if {![catch {file link -hard $path $own} message]} {
                return
            }
            if {![file exists $path]} {
                error "can't take the lock $path: $message"
            }
            flow::clear $path $spec $view
        }
        error "can't take the lock $path after clearing it"
    } finally {
        file delete $own
    }
}

# another host's process table is not this one's, so its lock is never judged here
proc flow::clear {path spec view} {
    lassign [flow::holder $path] holder host
    set what "corner spec $spec, view $view"
    if {$host ne [info hostname]} {
        error "$what, is held by process $holder on host $host (lock $path); remove the lock once no run of that spec is going there"
    }
    set command [flow::command $holder]
    if {$command eq ""} {
        puts "cleared the lock of $what, left by process $holder, which has ended"
    } elseif {![flow::whet_run $command]} {
        puts "cleared the lock of $what, left by process $holder, which is not a whet run ([string range $command 0 79])"
    } else {
        error "$what, is being characterised by process $holder (lock $path)"
    }
    file delete $path
}

# process id and host
proc flow::holder {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^([0-9]+) (\S+)$} $text -> holder host]} {
        error "the lock $path holds '$text', not a process id and host; remove it once no run of that spec is going"
    }
    return [list $holder $host]
}

# a live process's command line, its words joined by spaces, or nothing for a process that has ended
proc flow::command {process} {
    if {[catch {open /proc/$process/cmdline r} channel]} {
        return ""
    }
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return [join [split [string trimright $text \0] \0] " "]
}

# bin/whet, run by its shell header or by tclsh
proc flow::whet_run {command} {
    foreach word [split $command " "] {
        if {[file tail $word] eq "whet" && [file tail [file dirname $word]] eq "bin"} {
            return 1
        }
    }
    return 0
}

proc flow::unlock {paths} {
    foreach path $paths {
        if {![catch {flow::holder $path} holder] && $holder eq [list [pid] [info hostname]]} {
            file delete $path
        }
    }
}

proc flow::git_revision {root} {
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

    # untracked corner specs and cell tables change the library as much as an edit does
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

proc flow::setup {run} {
    variable kit
    variable header_corner
    set paths [kit::paths $kit]
    set header [kit::header [file join [dict get $paths libdir] ${kit}__$header_corner.lib]]
    set table [cell::load [file join [dict get $run root] cells $kit.cells]]
    set names [dict get $run cells]
    if {[llength $names] == 0} {
        set names [dict keys $table]
    }
    foreach name $names {
        if {![dict exists $table $name]} {
            error "cell $name is not in cells/$kit.cells"
        }
        cell::check_pins [dict get $table $name] [kit::pins [dict get $paths netlist] $name]
    }
    return [dict create paths $paths header $header table $table cells $names \
        revision [flow::git_revision [dict get $run root]]]
}

proc flow::configuration {mode view} {
    return [dict get {anchor,plain hd_anchor release,plain hd_corners anchor,extracted hd_extracted release,extracted hd_extracted} $mode,$view]
}

# row for signoff/pending
proc flow::pending_row {configuration cell corner reason} {
    return [flow::row $configuration:liberty:$cell/$corner/present $reason]
}

proc flow::row {key reason} {
    return [format "%-44s %s" $key [lindex [split $reason \n] 0]]
}

proc flow::jobs {run} {
    set table [dict get $run table]
    set paths [dict get $run paths]
    set names [dict get $run cells]
    set grid [table::grid [dict get $run settings points]]
    set effort [effort::wanted $names]

    # one session per cell and spec
    set jobs {}
    foreach spec [dict get $run specs] {
        set specdict [corner::session_spec [dict get $run corners] $spec]
        set files [kit::session_files $paths [dict get $specdict process]]
        foreach name $names {
            set pairs 0
            foreach arc [cell::groups [dict get $table $name]] {
                incr pairs [llength [dict get $arc states]]
            }
            set weight [expr {$pairs * [kit::devices [dict get $paths netlist] $name]}]
            set pins [kit::pins [dict get $paths netlist] $name]
            set session [deck::session $name [dict get $table $name] $pins $specdict $paths [dict get $run header] $grid]
            set label [run::job_name $name $spec]
            lappend jobs [dict create name $label cell $name spec $spec weight $weight \
                folder [files::build_path $run runs $spec [dict get $run view] $name] \
                circuit [deck::circuit $session] files $files spiceinit [dict get $paths spinit] \
                next [namespace which passes::next] state [passes::state $label $session $effort [dict get $run settings]]]
        }
    }
    return [dict create jobs $jobs]
}

proc flow::gather {run} {
    set jobs [dict get $run jobs]
    if {[dict exists $run results]} {
        set results [dict get $run results]
    } else {
        set results [run::sessions [flow::ordered $jobs] [dict get $run workers] [files::build_path $run cache]]
    }
    set tables [dict create]
    set failed [dict create]
    set efforts [dict create]
    set costs {}
    foreach job $jobs {
        set result [dict get $results [dict get $job name]]
        set state [dict get $result state]
        set cell [dict get $job cell]
        set spec [dict get $job spec]
        lappend costs {*}[run::summary [dict get $job name] $result [passes::added $state]]

        # a session that failed before its tables were done misses at every supply of its spec,
        # and one that failed in its effort passes keeps its tables
        if {![passes::tables_done $state]} {
            dict set failed $spec $cell [dict get $result error]
            continue
        }
        dict set tables $spec $cell [passes::tables $state]
        if {[dict get $result status] ne "ok"} {
            dict set efforts $spec $cell [effort::failed [dict get $result error]]
        } elseif {[passes::effort_done $state]} {
            dict set efforts $spec $cell [passes::effort_work $state]
        }
    }
    return [dict create tables $tables failed $failed efforts $efforts costs $costs]
}

# the libraries' texts, written into place by flow::publish with the effort files
proc flow::libraries {run} {
    variable kit
    set misses {}
    set files [dict create]
    set stale {}
    set failures {}
    set spreads {}
    set libraries [dict create]
    set paths [dict get $run paths]
    foreach corner [dict get $run corners] {
        set name [dict get $corner name]
        set spec [dict get $corner spec]
        set tag [control::supply_tag [dict get $corner supply]]
        set library [dict create name ${kit}__$name corner $corner header [dict get $run header] \
            comment [flow::comment $run $corner] cells [dict create]]

        # cells at this corner
        foreach cell [dict get $run cells] {
            if {[dict exists $run failed $spec $cell]} {
                lappend misses $cell $name [dict get $run failed $spec $cell]
                continue
            }
            set tables [dict get $run tables $spec $cell]
            set missed [passes::missed_at $tables $tag]
            if {$missed ne ""} {
                lappend misses $cell $name $missed
                continue
            }
            set area [kit::area [dict get $paths lef] $cell]
            if {[catch {passes::library_cell $tables $tag [dict get $run table $cell] $area} entry]} {
                lappend misses $cell $name $entry
                continue
            }
            lappend spreads {*}[flow::spread $cell $name [dict get $entry spreads]]
            dict set library cells $cell [dict remove $entry spreads]
        }

        # the old library of a corner left without a cell goes, to avoid sign-off judging a
        # library that this run did not write
        set path [flow::library_path $run $name]
        if {[dict size [dict get $library cells]] == 0} {
            lappend stale $path
            lappend misses - $name "no cell was characterised, so no library is written"
            continue
        }

        # a library that can't be written is no cell's miss
        if {[catch {liberty::text $library} text]} {
            lappend failures "the library [files::relative $run $path] can't be written: $text"
            continue
        }
        dict set files $path $text
        dict set libraries $name $library
    }
    return [dict create files $files stale $stale failures $failures misses $misses libraries $libraries spreads $spreads]
}

proc flow::spread {cell corner spreads} {
    # rows for the times file
    set rows {}
    foreach spread $spreads {
        lassign $spread group_key value kind point
        if {$kind eq ""} {
            continue
        }
        lappend rows [list $cell $corner $group_key $value $kind {*}$point]
    }

    # print the widest
    set widest [lindex [lsort -real -index 1 -decreasing $spreads] 0]
    lassign $widest group_key value kind point
    if {$kind eq ""} {
        puts "spread $cell $corner: every timing group has one side state"
        return $rows
    }
    puts [format "spread %s %s: %.2f ps largest, %s %s at slew %.4g ps, load %.4g fF" $cell $corner \
        [expr {$value * 1e12}] [measure::label $group_key] $kind [expr {[lindex $point 0] * 1e12}] [expr {[lindex $point 1] * 1e15}]]
    return $rows
}

proc flow::record {run stages total costs} {
    set path [files::build_path $run times [dict get $run mode]-[dict get $run view]-[join [dict get $run specs] +].txt]
    set lines {}
    foreach {stage seconds} $stages {
        lappend lines [format "stage\t%s\t%.1f" $stage $seconds]
    }
    lappend lines [format "stage\ttotal\t%.1f" $total]
    foreach {session seconds transients loads warnings added} $costs {
        lappend lines [format "session\t%s\t%.1f\t%d\t%d\t%d\t%d" $session $seconds $transients $loads $warnings $added]
    }
    foreach row [dict get $run spreads] {
        lassign $row cell corner group_key value kind slew load
        lappend lines [format "spread\t%s\t%s\t%s\t%.3f\t%s\t%.4g\t%.4g" $cell $corner $group_key \
            [expr {$value * 1e12}] $kind [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc flow::comment {run corner} {
    set lines [list "Written by Whet ([dict get $run command]) from its own ngspice runs ([run::version]) of the kit's netlists."]
    lappend lines "Revision [dict get $run revision], [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC."
    lappend lines "Corner [dict get $corner name]: process [dict get $corner process], [dict get $corner temperature] C, [dict get $corner supply] V."
    return [join $lines \n]
}
