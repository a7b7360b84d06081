package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# each case loads Whet into an interpreter of its own, so that the tcllib packages it loads
# there stay out of the other cases
proc fresh {} {
    set interpreter [interp create]
    $interpreter eval [list lappend auto_path [file join $::root lib]]
    $interpreter eval {package require whet}
    return $interpreter
}

set stages {cache cell check control corner deck effort effort_file files flow kit liberty measure
    numbers passes pending report ring run spec table transfer}

test namespaces-under-whet {every stage's namespace sits under ::whet and none at the top} -setup {
    set interpreter [fresh]
} -body {
    set top [lmap child [$interpreter eval {namespace children ::}] {string range $child 2 end}]
    set under [lmap child [$interpreter eval {namespace children ::whet}] {namespace tail $child}]
    list [lmap stage $stages {expr {$stage in $top}}] [lmap stage $stages {expr {$stage in $under}}]
} -cleanup {
    interp delete $interpreter
} -result [list [lrepeat 22 0] [lrepeat 22 1]]

test namespaces-tcllib {tcllib's control, report and cache, loaded after Whet, add nothing to Whet's namespaces} -setup {
    set interpreter [fresh]
} -body {
    set before [lmap name {control report cache} {lsort [$interpreter eval [list info commands ::whet::${name}::*]]}]
    $interpreter eval {package require control; package require report; package require cache::async}
    set after [lmap name {control report cache} {lsort [$interpreter eval [list info commands ::whet::${name}::*]]}]
    list [expr {$before eq $after}] [$interpreter eval {whet::control::supply_tag 1.8}] \
        [expr {[llength [$interpreter eval {info commands ::control::*}]] > 0}]
} -cleanup {
    interp delete $interpreter
} -result {1 1v80 1}

test namespaces-calls-inside {a stage calls another stage by its short name from inside ::whet} -setup {
    set interpreter [fresh]
} -body {
    $interpreter eval {package require control}
    $interpreter eval {namespace eval ::whet::flow {control::supply_tag 1.8}}
} -cleanup {
    interp delete $interpreter
} -result 1v80

cleanupTests
