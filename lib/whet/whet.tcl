package require Tcl 8.6
package provide whet 0.1

namespace eval whet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc whet::root {} {
    variable root
    return $root
}

# each file is read inside ::whet, so that its namespace and procedures sit under it and its
# calls of other stages (table::key) find them through the namespace path
foreach stage {numbers files spec corner kit cell deck control cache run measure table transfer liberty effort ring effort_file passes check flow pending report} {
    set path [file join [file dirname [info script]] $stage.tcl]
    if {![file isfile $path]} {
        error "whet stage file $path is missing"
    }
    namespace eval ::whet [list source $path]
}
unset stage path
