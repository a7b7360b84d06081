namespace eval ::whet::corner {
    namespace export duplicate find listing session_spec shipped specs views
    namespace path ::whet
    variable processes {tt ss ff sf fs}
    variable views {plain extracted}
    variable keys {process temperature supplies view}
    # the lowest supply at which inv_1 switches at any process and temperature, reports/lowest-supply.md
    variable lowest_supply 0.09
    # the name's form, one digit, v and two digits
    variable highest_supply 9.99
}

proc corner::read {path} {
    variable keys

    set spec [dict create spec [file rootname [file tail $path]]]
    set lines [dict create]
    set last 0
    foreach row [files::key_lines $path "corner spec"] {
        lassign $row number key value
        set last $number
        if {$key ni $keys} {
            error "$path:$number: unknown key $key (keys are [join $keys {, }])"
        }
        dict set lines $key $number
        dict set spec $key [corner::value "$path:$number" $key $value]
        if {$key eq "supplies"} {
            set written [regexp -all -inline {[^ \t]+} $value]
        }
    }

    set missing {}
    foreach key $keys {
        if {![dict exists $lines $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        error "$path: missing key [join $missing {, }] (the spec ends on line $last)"
    }

    corner::distinct "$path:[dict get $lines supplies]" $spec $written
    corner::named $path $spec
    return $spec
}

# one key's value, checked, as the spec holds it
proc corner::value {place key value} {
    variable processes
    variable views

    set words [regexp -all -inline {[^ \t]+} $value]
    switch -- $key {
        process {
            if {[llength $words] != 1 || $value ni $processes} {
                error "$place: key process: \"$value\" is not one of [join $processes {, }]"
            }
            return $value
        }
        temperature {
            set degrees [corner::steps [numbers::decimal "$place: key temperature" $value] 1]
            if {$degrees eq ""} {
                error "$place: key temperature: $value is not a whole number of degrees C, so a corner name (025C) can't carry it exactly"
            }
            return $degrees
        }
        supplies {
            return [corner::supplies $place $words]
        }
        view {
            if {[llength $words] != 1 || $value ni $views} {
                error "$place: key view: \"$value\" is not one of [join $views {, }]"
            }
            return $value
        }
    }
}

proc corner::supplies {place words} {
    variable lowest_supply
    variable highest_supply

    set supplies {}
    foreach word $words {
        set label "$place: key supplies"
        set supply [numbers::decimal $label $word]
        numbers::positive $label $word decimal
        if {$supply < $lowest_supply - 1e-9} {
            error "$place: key supplies: $word is below $lowest_supply V, the lowest supply at which inv_1, the simplest cell, switches at any process at -40, 25 or 125 C"
        }
        if {$supply > $highest_supply + 1e-9} {
            error "$place: key supplies: $word is above $highest_supply V, the highest supply that a corner name (1v80) carries"
        }
        if {[corner::steps $supply 100] eq ""} {
            error "$place: key supplies: $word is not a whole number of 10 mV, so a corner name (1v80) can't carry it exactly"
        }
        lappend supplies $supply
    }
    return $supplies
}

# two supplies that give one name would write one set of files
proc corner::distinct {place spec written} {
    set names [dict create]
    foreach supply [dict get $spec supplies] word $written {
        set name [corner::name [dict get $spec process] [dict get $spec temperature] $supply]
        if {[dict exists $names $name]} {
            error "$place: key supplies: [dict get $names $name] and $word both give $name"
        }
        dict set names $name $word
    }
}

# the file is named for its contents, so a name never runs another corner
proc corner::named {path spec} {
    set process [dict get $spec process]
    set temperature [dict get $spec temperature]
    set supplies [dict get $spec supplies]
    if {[llength $supplies] == 1} {
        set name [corner::name $process $temperature [lindex $supplies 0]]
    } else {
        set name [corner::name $process $temperature]
    }
    if {$name ne [dict get $spec spec]} {
        set volts [lmap supply $supplies {format %.2f $supply}]
        if {[llength $volts] > 1} {
            set volts "[join [lrange $volts 0 end-1] {, }] and [lindex $volts end]"
        }
        error "$path: its contents ($process, $temperature C, $volts V) give the name $name, not [dict get $spec spec]"
    }
}

# a value in whole steps (1 for degrees, 100 for 10 mV), or nothing when it lies between two or
# is infinite. Floating point puts 1.80 V slightly off 180 hundredths, hence the allowance.
proc corner::steps {value scale} {
    set scaled [expr {$value * $scale}]
    if {[catch {expr {round($scaled)}} steps] || abs($scaled - $steps) > 1e-6} {
        return ""
    }
    return $steps
}

# kit style (ss_n40C_1v28), or without a supply the name of a spec of several (ss_n40C)
proc corner::name {process temperature {supply ""}} {
    set degrees [corner::steps $temperature 1]
    if {$degrees eq ""} {
        error "corner name: temperature $temperature C is not a whole number of degrees"
    }
    if {$degrees < 0} {
        set name ${process}_n[format %02d [expr {-$degrees}]]C
    } else {
        set name ${process}_[format %03d $degrees]C
    }
    if {$supply eq ""} {
        return $name
    }

    if {[corner::steps $supply 100] eq ""} {
        error "corner name: supply $supply V is not a whole number of 10 mV"
    }
    return ${name}_[control::supply_tag $supply]
}

proc corner::expand {spec bounds} {
    set low [spec::get $bounds temperature_min_c]
    set high [spec::get $bounds temperature_max_c]
    set temperature [dict get $spec temperature]
    set extrapolation [expr {$temperature < $low || $temperature > $high}]

    set corners {}
    foreach supply [dict get $spec supplies] {
        lappend corners [dict create \
            name [corner::name [dict get $spec process] $temperature $supply] \
            spec [dict get $spec spec] \
            process [dict get $spec process] \
            temperature $temperature \
            supply $supply \
            view [dict get $spec view] \
            extrapolation $extrapolation]
    }
    return $corners
}

# one spec's process, temperature and supplies, gathered from its expanded corners
proc corner::session_spec {corners spec} {
    set members [lsearch -all -inline -exact -index 1 [lmap corner $corners {list $corner [dict get $corner spec]}] $spec]
    set first [lindex $members 0 0]
    return [dict create spec $spec process [dict get $first process] temperature [dict get $first temperature] \
        supplies [lmap member $members {dict get [lindex $member 0] supply}]]
}

proc corner::shipped {libdir} {
    if {![file isdirectory $libdir]} {
        error "no Liberty folder $libdir"
    }
    set files [lsort [glob -nocomplain -tails -directory $libdir *.lib]]
    if {[llength $files] == 0} {
        error "no Liberty files in $libdir"
    }

    set corners [dict create]
    foreach file $files {
        if {![regexp {^[a-z0-9_]+?__([a-z]{2})_(n?)([0-9]+)C_([0-9]+v[0-9]+)(_ccsnoise)?\.lib$} \
                $file -> process sign degrees tag noise]} {
            error "shipped Liberty name $file in $libdir is not LIBRARY__PROCESS_TEMPC_SUPPLY.lib"
        }
        set temperature [numbers::decimal "shipped Liberty name $file" $degrees]
        if {$sign eq "n"} {
            set temperature [expr {-$temperature}]
        }
        set name ${process}_$sign${degrees}C_$tag

        # a ccsnoise file is the same corner with extra tables
        if {[dict exists $corners $name] && $noise ne ""} {
            continue
        }
        dict set corners $name [dict create \
            name $name \
            process $process \
            temperature $temperature \
            supply [control::tag_supply $tag] \
            file $file]
    }
    return [dict values $corners]
}

# equal in whole degrees and whole 10 mV, the resolution of a corner name
proc corner::duplicate {corner shipped} {
    foreach candidate $shipped {
        if {[dict get $candidate process] eq [dict get $corner process]
                && round([dict get $candidate temperature]) == round([dict get $corner temperature])
                && round([dict get $candidate supply] * 100) == round([dict get $corner supply] * 100)} {
            return [dict get $candidate file]
        }
    }
    return ""
}

# a bad spec carries its error, so the good ones still run
proc corner::specs {dir} {
    if {![file isdirectory $dir]} {
        error "no corner folder $dir"
    }
    set specs {}
    set paths {}
    set owners [dict create]
    foreach path [lsort [glob -nocomplain -directory $dir *.corner]] {
        if {[catch {corner::read $path} spec]} {
            set spec [dict create spec [file rootname [file tail $path]] error $spec]
        } else {
            foreach supply [dict get $spec supplies] {
                set name [corner::name [dict get $spec process] [dict get $spec temperature] $supply]
                dict lappend owners $name [llength $specs]
            }
        }
        lappend specs $spec
        lappend paths $path
    }

    # both sides of a clash are bad, since either would overwrite the other's library. A spec is
    # named for its contents, so only a spec of several supplies and the spec of one of its
    # corners alone can clash.
    set clashes {}
    dict for {name indices} $owners {
        if {[llength $indices] < 2} {
            continue
        }
        set from [lmap index $indices {lindex $paths $index}]
        lappend clashes $indices "corner $name comes from both [join $from { and }]"
    }

    # a spec named as another spec's corner would make a corner name mean two runs
    foreach spec $specs path $paths index [control::range [llength $specs]] {
        set name [dict get $spec spec]
        if {![dict exists $owners $name] || $index in [dict get $owners $name]} {
            continue
        }
        foreach owner [dict get $owners $name] {
            if {$owner != $index} {
                lappend clashes [list $index $owner] \
                    "$name names both the spec $path and a corner of [lindex $paths $owner]"
            }
        }
    }

    foreach {indices message} $clashes {
        foreach index $indices {
            set spec [lindex $specs $index]
            if {[dict exists $spec error]} {
                dict append spec error "; $message"
            } else {
                dict set spec error $message
            }
            lset specs $index $spec
        }
    }
    return $specs
}

proc corner::find {dir name bounds} {
    set names {}
    set corners {}
    set bad {}
    foreach spec [corner::specs $dir] {
        if {[dict exists $spec error]} {
            set wanted [expr {[dict get $spec spec] eq $name}]
            if {[dict exists $spec supplies]} {
                foreach corner [corner::expand $spec $bounds] {
                    if {[dict get $corner name] eq $name} {
                        set wanted 1
                    }
                }
            }
            if {$wanted} {
                error [dict get $spec error]
            }
            lappend bad [dict get $spec spec]
            continue
        }
        set expanded [corner::expand $spec $bounds]
        if {[dict get $spec spec] eq $name} {
            return $expanded
        }
        foreach corner $expanded {
            if {[dict get $corner name] eq $name} {
                return [list $corner]
            }
            lappend corners [dict get $corner name]
        }
        lappend names [dict get $spec spec]
    }
    if {[llength $names] == 0 && [llength $bad] == 0} {
        error "no corner $name: $dir holds no corner specs"
    }
    if {[llength $names] == 0} {
        error "no corner $name: $dir holds no good corner spec (bad specs [join $bad {, }])"
    }
    set known "specs [join $names {, }]; corners [join $corners {, }]"
    if {[llength $bad] > 0} {
        append known "; bad specs [join $bad {, }]"
    }
    error "no corner $name in $dir ($known)"
}

proc corner::listing {shipped specs bounds} {
    set lines {}
    lappend lines "shipped"
    foreach corner $shipped {
        lappend lines [format "  %-14s %s" [dict get $corner name] [dict get $corner file]]
    }

    foreach spec $specs {
        if {[dict exists $spec error]} {
            lappend lines "spec [dict get $spec spec] is bad: [dict get $spec error]"
            continue
        }
        lappend lines "spec [dict get $spec spec] ([dict get $spec view])"
        foreach corner [corner::expand $spec $bounds] {
            set line [format "  %-14s %s %g C %.2f V" [dict get $corner name] \
                [dict get $corner process] [dict get $corner temperature] [dict get $corner supply]]
            set file [corner::duplicate $corner $shipped]
            if {$file ne ""} {
                append line ", duplicate of $file"
            }
            if {[dict get $corner extrapolation]} {
                append line ", extrapolation"
            }
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc corner::views {} {
    variable views
    return $views
}
