package require Tcl 8.6
package provide whet 0.1

namespace eval whet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc whet::root {} {
    variable root
    return $root
}

foreach stage {numbers files spec corner kit cell deck control cache run measure table transfer liberty effort ring effort_file passes check flow pending report} {
    set path [file join [file dirname [info script]] $stage.tcl]
    if {![file isfile $path]} {
        error "whet stage file $path is missing"
    }
    source $path
}
unset stage path
