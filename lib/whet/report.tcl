package require json

namespace eval ::whet::report {
    namespace export text
    namespace path ::whet
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable header {cell arc timing_type table index own_ps kit_ps}

    # signoff's arcs items, by kind and output edge
    variable tables {
        delay {rise cell_rise fall cell_fall}
        slew {rise rise_transition fall fall_transition}
    }
    # item kinds that carry no table numbers
    variable plain {capacitance}
    # fields allowed after a delay or slew item's edge
    variable further {between}
}

proc report::paths {run corner} {
    set folder [file join [dict get $run build] signoff [flow::configuration [dict get $run mode] [dict get $run view]]]
    set paths [dict create ngspice [file join $folder report.json]]
    if {[dict get $run mode] eq "anchor"} {
        dict set paths kit [file join $folder models reference.$corner.csv]
    }
    return $paths
}

proc report::slurp {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    if {[catch {open $path r} channel]} {
        error "$what $path can't be read: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc report::field_number {text where what} {
    numbers::finite "$where: $what" $text decimal
    return [expr {double([numbers::decimal "$where: $what" $text])}]
}

proc report::class {cells cell where} {
    if {![dict exists $cells $cell]} {
        error "$where: cell $cell is not in the cell table"
    }
    return [dict get $cells $cell class]
}

# over the reference's size, so that a value above a negative delay, as the kit has at slow ramps
# and light loads, is still a positive error
proc report::error_pct {value reference where} {
    if {$reference == 0} {
        error "$where: reference value $reference ps is zero, so no error in % can be taken"
    }
    return [expr {100.0 * ($value - $reference) / abs($reference)}]
}

# class, table kind and error of each row of signoff's reference CSV
proc report::kit {path cells} {
    variable kinds
    variable header
    set lines [split [report::slurp $path "reference table"] \n]

    if {[lindex $lines 0] ne [join $header ,]} {
        error "$path:1: header '[lindex $lines 0]' is not '[join $header ,]'"
    }

    set errors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} {
            continue
        }
        set where $path:$number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$where: [llength $fields] columns, expected [llength $header] ([join $header ,])"
        }
        lassign $fields cell arc type table index own kit
        if {$table ni $kinds} {
            error "$where: unknown table kind '$table', expected one of [join $kinds {, }]"
        }
        set class [report::class $cells $cell $where]
        set own [report::field_number $own $where own_ps]
        set kit [report::field_number $kit $where kit_ps]
        lappend errors [list $class $table [report::error_pct $own $kit $where]]
    }
    return $errors
}

# class, table kind and error of each delay and slew item of CORNER in signoff's report.json,
# against the slowest side state that signoff ran
proc report::ngspice {path corner cells} {
    variable tables
    variable plain
    variable further

    set errors {}
    foreach item [report::signoff_items $path] {
        if {[catch {dict get $item name} name]} {
            error "$path: an arcs item has no name: $item"
        }
        set where "$path: item $name"
        set fields [split $name /]
        set kind [lindex $fields 2]
        if {$kind in $plain} {
            continue
        }
        if {![dict exists $tables $kind]} {
            error "$where: unknown item kind '$kind', expected delay, slew or one of [join $plain {, }]"
        }

        # CELL/CORNER/KIND/ARC/EDGE and known further fields, the arc of a non-unate pin pair
        # carrying its group's sense as ~neg or ~pos
        set extra [lassign $fields cell named kind arc edge]
        if {[llength $fields] < 5 || ![regexp {^[A-Za-z0-9_]+-[A-Za-z0-9_]+(~(neg|pos))?$} $arc]
            || $edge ni {rise fall} || $cell eq "" || $named eq ""} {
            error "$where: name does not read as CELL/CORNER/$kind/INPUT-OUTPUT\[~neg|~pos\]/rise|fall"
        }
        foreach field $extra {
            if {$field ni $further} {
                error "$where: unknown field '$field' after the edge, expected one of [join $further {, }]"
            }
        }
        if {$named ne $corner} {
            continue
        }
        lappend errors [report::item_error $item $where $cells $cell [dict get $tables $kind $edge]]
    }
    return $errors
}

proc report::signoff_items {path} {
    set text [report::slurp $path "signoff report"]
    if {[catch {json::json2dict $text} data]} {
        error "signoff report $path does not parse: $data"
    }
    if {[catch {dict exists $data checks arcs items} found] || !$found} {
        error "signoff report $path has no checks.arcs.items"
    }
    return [dict get $data checks arcs items]
}

# class, table and error of one item against the slowest state's run
proc report::item_error {item where cells cell table} {
    set class [report::class $cells $cell $where]
    if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
        error "$where: table_ps or ngspice_ps is missing"
    }
    set value [report::field_number [dict get $item table_ps] $where table_ps]
    set runs [dict get $item ngspice_ps]
    if {[catch {llength $runs} count] || $count != 2} {
        error "$where: ngspice_ps '$runs' is not a pair \[least, greatest\]"
    }
    lassign [lmap run $runs {report::field_number $run $where ngspice_ps}] least greatest
    if {$least > $greatest} {
        error "$where: ngspice_ps '$runs' is not a pair \[least, greatest\]"
    }
    return [list $class $table [report::error_pct $value $greatest $where]]
}

# tails at 0 and 21, bins 1 to 20 from -50 by 5
proc report::bin {value} {
    if {$value < -50} {
        return 0
    }
    if {$value > 50} {
        return 21
    }

    # the sum can round a value just below an edge up into the next bin, so the
    # estimate is settled against the integer edges themselves
    set bin [expr {min(19, int(floor(($value + 50) / 5.0)))}]
    while {$bin > 0 && $value < -50 + 5 * $bin} {
        incr bin -1
    }
    while {$bin < 19 && $value >= -45 + 5 * $bin} {
        incr bin
    }
    return [expr {$bin + 1}]
}

proc report::histogram {values} {
    set counts [lrepeat 22 0]
    foreach value $values {
        set bin [report::bin $value]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc report::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# nearest rank, ceil(9 n / 10) counted from 1
proc report::p90 {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {(9 * [llength $sorted] + 9) / 10 - 1}]]
}

# figures and histograms of each class that the source holds, in the cell table's order
proc report::summary {errors source path} {
    variable kinds
    set summary [dict create]
    foreach class [cell::classes] {
        set values [lmap entry $errors {
            if {[lindex $entry 0] ne $class} {
                continue
            }
            lindex $entry 2
        }]
        if {[llength $values] == 0} {
            continue
        }
        set absolute [lmap value $values {expr {abs($value)}}]
        set histograms [dict create]
        foreach kind $kinds {
            dict set histograms $kind [report::histogram [lmap entry $errors {
                if {[lindex $entry 0] ne $class || [lindex $entry 1] ne $kind} {
                    continue
                }
                lindex $entry 2
            }]]
        }
        dict set summary $class [dict create count [llength $values] median [report::median $absolute] \
            p90 [report::p90 $absolute] signed [report::median $values] histograms $histograms]
    }
    if {[dict size $summary] == 0} {
        error "no class has an entry in the $source source ($path)"
    }
    return $summary
}

# classes of the cell table that SUMMARY lacks
proc report::lacking {summary} {
    lmap class [cell::classes] {
        if {[dict exists $summary $class]} {
            continue
        }
        set class
    }
}

# largest median absolute error, the earlier class of the cell table's order on a tie
proc report::furthest {summary} {
    set furthest ""
    dict for {class figures} $summary {
        if {$furthest eq "" || [dict get $figures median] > [dict get $summary $furthest median]} {
            set furthest $class
        }
    }
    return $furthest
}

proc report::block {title summary} {
    variable kinds

    # column width from the largest count
    set width 4
    dict for {class figures} $summary {
        foreach counts [dict values [dict get $figures histograms]] {
            set width [expr {max($width, [string length [tcl::mathfunc::max {*}$counts]])}]
        }
    }
    set labels [list <-50]
    for {set edge -50} {$edge < 50} {incr edge 5} {
        lappend labels $edge
    }
    lappend labels >50

    set lines [list $title]
    lappend lines [format "%-10s %-16s" class kind][join [lmap label $labels {format " %*s" $width $label}] ""]
    dict for {class figures} $summary {
        foreach kind $kinds {
            lappend lines [format "%-10s %-16s" $class $kind][join [lmap count [dict get $figures histograms $kind] {
                format " %*d" $width $count
            }] ""]
        }
    }
    dict for {class figures} $summary {
        lappend lines [format "%-10s count %d, |error| median %.2f%%, p90 %.2f%%, signed median %+.2f%%" \
            $class [dict get $figures count] [dict get $figures median] [dict get $figures p90] [dict get $figures signed]]
    }
    set lacking [report::lacking $summary]
    if {[llength $lacking] == 1} {
        lappend lines "no entry for class [lindex $lacking 0] in this source"
    } elseif {[llength $lacking] > 1} {
        lappend lines "no entry for classes [join $lacking {, }] in this source"
    }
    set furthest [report::furthest $summary]
    lappend lines [format "furthest: %s, |error| median %.2f%%" $furthest [dict get $summary $furthest median]]
    return [join $lines \n]
}

# the whole report of CORNER, built before anything is printed
proc report::text {run corner cells} {
    set paths [report::paths $run $corner]
    set blocks {}
    if {[dict exists $paths kit]} {
        set path [dict get $paths kit]
        set summary [report::summary [report::kit $path $cells] kit $path]
        lappend blocks [report::block "kit: 100 (own - kit) / |kit| in %, from [files::relative $run $path]" $summary]
    }
    set path [dict get $paths ngspice]
    set errors [report::ngspice $path $corner $cells]
    if {[llength $errors] == 0} {
        error "signoff report $path holds no delay or slew item of corner $corner"
    }
    set summary [report::summary $errors ngspice $path]
    lappend blocks [report::block "ngspice: 100 (table - slowest state) / |slowest state| in %, from [files::relative $run $path]" $summary]
    return [join $blocks \n\n]
}
