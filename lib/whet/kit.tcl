namespace eval ::whet::kit {
    namespace export area devices header paths pins session_files
    namespace path ::whet
    variable kits {sky130_fd_sc_hd}
}

proc kit::paths {kit} {
    variable kits
    if {$kit ni $kits} {
        error "unknown kit $kit (known: [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }

    set root [file join $::env(PDK_ROOT) sky130A]
    set reference [file join $root libs.ref $kit]
    set paths [dict create \
        root $root \
        models [file join $root libs.tech combined sky130.lib.spice] \
        spinit [file join $root libs.tech combined spinit] \
        netlist [file join $reference spice $kit.spice] \
        lef [file join $reference lef $kit.lef] \
        libdir [file join $reference lib]]

    set missing {}
    foreach key {models spinit netlist lef} {
        if {![file isfile [dict get $paths $key]]} {
            lappend missing "$key [dict get $paths $key]"
        }
    }
    if {![file isdirectory [dict get $paths libdir]]} {
        lappend missing "libdir [dict get $paths libdir]"
    }
    if {[llength $missing] > 0} {
        error "kit $kit is incomplete, missing [join $missing {; }]"
    }
    return $paths
}

# library header

proc kit::header {libfile} {
    set number_keys [liberty::header_keys numbers]
    set unit_keys [liberty::header_keys units]

    # lines up to the first cell, so no table is read
    if {[catch {open $libfile r} channel]} {
        error "cannot read Liberty file $libfile: $channel"
    }
    set text ""
    while {[gets $channel line] >= 0} {
        append text $line \n
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
    }
    close $channel

    set header [dict create]
    foreach library [liberty::parse $libfile $text cell] {
        lassign $library kind name arguments line statements
        if {$kind ne "group" || $name ne "library"} {
            error "$libfile:$line: $name outside the library group"
        }
        foreach statement $statements {
            lassign $statement kind name value line members
            if {$kind eq "simple" && ($name in $number_keys || $name in $unit_keys)} {
                kit::header_once $libfile $line $header $name
                if {$name in $number_keys} {
                    set value [numbers::decimal "$libfile:$line: $name" $value]
                }
                dict set header $name $value
            } elseif {$kind eq "complex" && $name eq "capacitive_load_unit"} {
                kit::header_once $libfile $line $header $name
                liberty::capacitive_load_unit $libfile:$line: $value
                dict set header $name [list [numbers::decimal "$libfile:$line: $name" [lindex $value 0]] [lindex $value 1]]
            } elseif {$kind eq "group" && $name eq "normalized_driver_waveform"} {
                kit::header_once $libfile $line $header $name
                dict set header $name [kit::driver_waveform $libfile $value $members]
            }
        }
    }
    return [kit::header_checked $libfile $header]
}

proc kit::driver_waveform {libfile arguments statements} {
    set waveform [dict create template [lindex $arguments 0]]
    foreach statement $statements {
        lassign $statement kind name value line
        if {$kind eq "simple" && $name eq "driver_waveform_name"} {
            dict set waveform $name $value
        } elseif {$kind eq "complex" && $name in {index_1 index_2}} {
            dict set waveform $name [liberty::numbers $libfile $line $name $value]
        } elseif {$kind eq "complex" && $name eq "values"} {
            dict set waveform values [lmap row $value {liberty::numbers $libfile $line $name [list $row]}]
        }
    }
    return $waveform
}

# required names, waveform in seconds
proc kit::header_checked {libfile header} {
    set missing {}
    foreach name [liberty::header_keys scalars] {
        if {![dict exists $header $name]} {
            lappend missing $name
        }
    }
    if {![dict exists $header normalized_driver_waveform]} {
        lappend missing normalized_driver_waveform
    } else {
        set waveform [dict get $header normalized_driver_waveform]
        foreach name {driver_waveform_name index_1 index_2 values} {
            if {![dict exists $waveform $name]} {
                lappend missing "normalized_driver_waveform $name"
            }
        }
    }
    if {[llength $missing] > 0} {
        error "$libfile: library header lacks [join $missing {, }]"
    }

    set waveform [dict get $header normalized_driver_waveform]
    set slews [llength [dict get $waveform index_1]]
    set voltages [llength [dict get $waveform index_2]]
    set rows [dict get $waveform values]
    if {[llength $rows] != $slews} {
        error "$libfile: normalized_driver_waveform has [llength $rows] rows of values for $slews entries of index_1"
    }
    foreach row $rows {
        if {[llength $row] != $voltages} {
            error "$libfile: normalized_driver_waveform has a row of [llength $row] values for $voltages entries of index_2"
        }
    }

    # waveform times in seconds
    set scale [kit::time_scale $libfile [dict get $header time_unit]]
    dict set header driver_waveform [dict create \
        driver_waveform_name [dict get $waveform driver_waveform_name] \
        index_1 [lmap value [dict get $waveform index_1] {expr {$value * $scale}}] \
        index_2 [dict get $waveform index_2] \
        values [lmap row $rows {lmap value $row {expr {$value * $scale}}}]]
    dict unset header normalized_driver_waveform
    return $header
}

proc kit::time_scale {libfile unit} {
    if {![regexp {^\s*([0-9.eE+-]+)\s*(fs|ps|ns|us|ms|s)$} $unit -> value prefix]
            || ![numbers::is_decimal $value]} {
        error "$libfile: time_unit \"$unit\" is not a number of s, ms, us, ns, ps or fs"
    }
    set scales {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    return [expr {[numbers::decimal "$libfile: time_unit" $value] * [dict get $scales $prefix]}]
}

proc kit::header_once {libfile line header name} {
    if {[dict exists $header $name]} {
        error "$libfile:$line: $name given twice in the library header"
    }
}

# cell subcircuit and area

proc kit::subckt_name {name cell} {
    expr {[string equal -nocase $name $cell] || [string match -nocase *__$cell $name]}
}

# the cell's subcircuit: its line, the words of its header after the name, and its element cards
proc kit::subckt {netlist cell} {
    if {[catch {open $netlist r} channel]} {
        error "cannot read netlist $netlist: $channel"
    }
    set text [read $channel]
    close $channel

    # continuation lines joined
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $cards] > 0} {
            lset cards end 0 "[lindex $cards end 0] $rest"
        } else {
            lappend cards [list $line $number]
        }
    }

    set found {}
    set inside 0
    foreach card $cards {
        lassign $card line number
        set words [regexp -all -inline {[^ \t\r]+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [kit::subckt_name [lindex $words 1] $cell]
            if {$inside} {
                lappend found [dict create number $number words [lrange $words 2 end] elements {}]
            }
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first ne "" && ![string match .* $first]} {
            set last [lindex $found end]
            dict lappend last elements $line
            lset found end $last
        }
    }
    if {[llength $found] == 0} {
        error "no subcircuit for cell $cell in $netlist"
    }
    if {[llength $found] > 1} {
        error "cell $cell matches [llength $found] subcircuits in $netlist (lines [join [lmap item $found {dict get $item number}] {, }])"
    }
    return [lindex $found 0]
}

proc kit::pins {netlist cell} {
    set subckt [kit::subckt $netlist $cell]
    set pins {}
    foreach word [dict get $subckt words] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend pins $word
    }
    if {[llength $pins] == 0} {
        error "$netlist:[dict get $subckt number]: subcircuit of cell $cell has no pins"
    }
    return $pins
}

# transistors and subcircuit instances of the cell, which set the cost of one of its transients
proc kit::devices {netlist cell} {
    set subckt [kit::subckt $netlist $cell]
    set count [llength [dict get $subckt elements]]
    if {$count == 0} {
        error "$netlist:[dict get $subckt number]: subcircuit of cell $cell has no devices"
    }
    return $count
}

proc kit::area {lef cell} {
    if {[catch {open $lef r} channel]} {
        error "cannot read LEF $lef: $channel"
    }
    set text [read $channel]
    close $channel

    set macro ""
    set sizes {}
    set matches 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {[^ \t\r;]+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                if {[kit::subckt_name [lindex $words 1] $cell]} {
                    set macro [lindex $words 1]
                    incr matches
                }
            }
            END {
                if {$macro ne "" && [lindex $words 1] eq $macro} {
                    set macro ""
                }
            }
            SIZE {
                if {$macro ne ""} {
                    lappend sizes [list $number $words]
                }
            }
        }
    }
    if {$matches == 0} {
        error "no MACRO for cell $cell in $lef"
    }
    if {$matches > 1 || [llength $sizes] > 1} {
        error "cell $cell has [llength $sizes] SIZE lines in $matches MACROs of $lef"
    }
    if {[llength $sizes] == 0} {
        error "MACRO of cell $cell in $lef has no SIZE"
    }

    lassign [lindex $sizes 0] number words
    lassign $words keyword width by height
    if {$by ne "BY" || [llength $words] != 4 || ![numbers::is_decimal $width] || ![numbers::is_decimal $height]} {
        error "$lef:$number: SIZE of cell $cell is not \"SIZE width BY height\""
    }
    set area [expr {[numbers::decimal "$lef:$number: SIZE width" $width] * [numbers::decimal "$lef:$number: SIZE height" $height]}]
    if {$area <= 0} {
        error "$lef:$number: cell $cell has area $area"
    }
    return $area
}

# model files of one section

# the files a session of that process reads, which key its cache entries
proc kit::session_files {paths process} {
    return [list {*}[kit::model_files [dict get $paths models] $process] [dict get $paths netlist]]
}

proc kit::model_files {models section} {
    set files [dict create]
    set visited [dict create]
    if {![file isfile $models]} {
        error "no model library $models"
    }
    kit::model_walk [file normalize $models] $section files visited
    return [lsort [dict keys $files]]
}

# section "" reads the lines outside every section, as .include does
proc kit::model_walk {path section filesName visitedName} {
    upvar 1 $filesName files $visitedName visited
    if {[dict exists $visited [list $path $section]]} {
        return
    }
    dict set visited [list $path $section] 1
    dict set files $path 1
    set text [kit::model_text $path]

    set folder [file dirname $path]
    set inside ""
    set found [expr {$section eq ""}]
    foreach span [regexp -all -inline -indices -line -nocase {^[ \t]*\.(?:inc[a-z]*|lib|endl)\y[^\n]*} $text] {
        set line [string trim [string range $text {*}$span]]
        set words [regexp -all -inline {[^ \t\r]+} $line]
        set directive [string tolower [lindex $words 0]]
        set where "$path:[expr {[regexp -all \n [string range $text 0 [lindex $span 0]]] + 1}]"

        if {$directive eq ".endl" || ($directive eq ".lib" && [llength $words] == 2)} {
            set inside [kit::model_section $where $directive $words $inside]
            if {$section ne "" && [string equal -nocase $inside $section]} {
                set found 1
            }
            continue
        }

        # skip what another section holds
        if {$section eq ""} {
            set wanted [expr {$inside eq ""}]
        } else {
            set wanted [string equal -nocase $inside $section]
        }
        if {$wanted} {
            kit::model_walk {*}[kit::model_include $where $folder $line $directive $words] files visited
        }
    }
    if {$inside ne ""} {
        error "$path: section $inside has no .endl"
    }
    if {!$found} {
        error "$path has no section $section"
    }
}

proc kit::model_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read model file $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# the section open after an .endl or a .lib NAME line
proc kit::model_section {where directive words inside} {
    if {$directive eq ".endl"} {
        if {$inside eq ""} {
            error "$where: .endl outside a section"
        }
        return ""
    }
    if {$inside ne ""} {
        error "$where: section [lindex $words 1] opens inside section $inside"
    }
    return [lindex $words 1]
}

# the file and section that an include or a .lib FILE SECTION line reads
proc kit::model_include {where folder line directive words} {
    if {$directive eq ".lib" && [llength $words] == 3} {
        return [list [kit::model_path $where $folder [lindex $words 1]] [lindex $words 2]]
    }
    if {$directive ne ".lib" && [llength $words] == 2} {
        return [list [kit::model_path $where $folder [lindex $words 1]] ""]
    }
    error "$where: cannot read \"$line\""
}

proc kit::model_path {where folder name} {
    regexp {^["'](.*)["']$} $name -> name
    set path [file normalize [file join $folder $name]]
    if {![file isfile $path]} {
        error "$where: included file $name is missing ($path)"
    }
    return $path
}
