package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set scratch [file join [temporaryDirectory] whet-[pid]]
file delete -force $scratch
file mkdir $scratch

# exit code, standard output and standard error of one command
proc whet {project args} {
    set out [file join $::scratch out]
    set err [file join $::scratch err]
    set code 0
    if {[catch {exec tclsh [file join $project bin whet] {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        set code [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    list $code [slurp $out] [string trimright [slurp $err]]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# corner names under each heading of the listing
proc sections {listing} {
    set sections [dict create]
    foreach line [split $listing \n] {
        if {[regexp {^(\S.*)$} $line -> heading]} {
            dict set sections $heading {}
        } elseif {[regexp {^\s+(\S+)} $line -> name]} {
            dict lappend sections $heading $name
        }
    }
    return $sections
}

# a copy of the project with more specs from tests/cases, under the names given
proc copy_project {name args} {
    set project [file join $::scratch $name]
    file mkdir $project
    foreach folder {bin lib cells spec corners decks} {
        file copy [file join $::root $folder] [file join $project $folder]
    }
    foreach {from to} $args {
        file copy [file join $::cases $from] [file join $project corners $to.corner]
    }
    return $project
}

# tt at 100 C with 1.40 and 1.80 V, tt at 1.80 V and 25 C as shipped and one step from it in
# supply or temperature, one past the kit's temperatures and one whose view key is extracted
set project [copy_project project tt_100C.corner tt_100C tt_025C_1v80.corner tt_025C_1v80 \
    tt_025C_1v79.corner tt_025C_1v79 tt_026C_1v80.corner tt_026C_1v80 \
    tt_150C_1v80.corner tt_150C_1v80 fs_030C_1v70.corner fs_030C_1v70]

# a copy with a spec that does not read, two specs that both give tt_025C_1v20 and a spec
# whose contents give another name than its own
set badproject [copy_project badproject corner-bad-key.corner corner-bad-key \
    tt_025C_1v20.corner tt_025C_1v20 corner-name-mismatch.corner tt_080C_1v80]

# a copy with specs whose supplies a corner name can't carry or no cell switches at, and one
# at 24.5 C named as the shipped corner
set lowproject [copy_project lowproject corner-supply-tiny.corner tt_025C_low \
    corner-supply-between.corner tt_025C_odd corner-temperature-fraction.corner tt_025C_1v80]

# every session ends at once under the stand-in, so a refusal that does not hold costs
# no simulation
set savedpath $env(PATH)
set env(WHET_TEST_NGSPICE) [auto_execok ngspice]
set env(PATH) [file join $cases whet-ngspice-exits]:$env(PATH)

proc lines {text} {
    split [string trimright $text \n] \n
}

# corners

test whet-corners {shipped corners and the project's specs are listed} -body {
    lassign [whet $root corners] code out err
    set sections [sections $out]
    list $code $err [expr {"tt_025C_1v80" in [dict get $sections shipped]}] \
        [dict get $sections "spec tt_025C (plain)"] \
        [expr {"tt_025C_1v50" in [dict get $sections shipped]}]
} -result {0 {} 1 {tt_025C_1v50 tt_025C_1v20} 0}

test whet-corners-newline {the listing ends with a newline} -body {
    lassign [whet $root corners] code out err
    list $code [string index $out end]
} -result [list 0 \n]

test whet-corners-duplicate {the listing marks a spec's shipped supply} -body {
    lassign [whet $project corners] code out err
    list $code $err [lsearch -all -inline -regexp [split $out \n] {^\s+tt_100C_1v[48]0 +tt }]
} -result {0 {} {{  tt_100C_1v40   tt 100 C 1.40 V} {  tt_100C_1v80   tt 100 C 1.80 V, duplicate of sky130_fd_sc_hd__tt_100C_1v80.lib}}}

test whet-corners-duplicate-rule {at tt, 1.80 V and 25 C is marked as shipped, 1.79 V at 25 C and 1.80 V at 26 C are not} -body {
    lassign [whet $project corners] code out err
    list $code $err [lsearch -all -inline -regexp [split $out \n] {^\s+tt_02[56]C_1v(79|80) +tt }]
} -result {0 {} {{  tt_025C_1v79   tt 25 C 1.79 V} {  tt_025C_1v80   tt 25 C 1.80 V, duplicate of sky130_fd_sc_hd__tt_025C_1v80.lib} {  tt_026C_1v80   tt 26 C 1.80 V}}}

# refusals before any run

test whet-characterise-shipped {a spec holding a shipped corner is refused before any run} -body {
    lassign [whet $project characterise tt_100C -jobs 1] code out err
    list $code $out $err [file exists [file join $project build]]
} -result {1 {} {whet: corner tt_100C_1v80 of spec tt_100C is shipped by the kit as sky130_fd_sc_hd__tt_100C_1v80.lib; use whet anchor for a shipped corner} 0}

test whet-characterise-shipped-name {an expanded name that is shipped is refused as well} -body {
    lassign [whet $project characterise tt_100C_1v80 -jobs 1] code out err
    list $code $out $err [file exists [file join $project build]]
} -result {1 {} {whet: corner tt_100C_1v80 of spec tt_100C is shipped by the kit as sky130_fd_sc_hd__tt_100C_1v80.lib; use whet anchor for a shipped corner} 0}

test whet-characterise-duplicate-rule {at tt, 1.80 V and 25 C is refused as shipped before any run, while 1.79 V at 25 C and 1.80 V at 26 C go on to their sessions} -body {
    set shipped [whet $project characterise tt_025C_1v80 -cells inv_1 -jobs 1]
    set built [file exists [file join $project build]]
    set result [list $shipped $built]
    foreach name {tt_025C_1v79 tt_026C_1v80} {
        lassign [whet $project characterise $name -cells inv_1 -jobs 1] code out err
        lappend result $code [lsearch -inline [lines $out] "stage runs *"] [lindex [lines $err] end]
    }
    set result
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {{1 {} {whet: corner tt_025C_1v80 of spec tt_025C_1v80 is shipped by the kit as sky130_fd_sc_hd__tt_025C_1v80.lib; use whet anchor for a shipped corner}} 0 3 {stage runs *} {whet: 1 cell missing from the libraries and 1 corner without a library or an effort file} 3 {stage runs *} {whet: 1 cell missing from the libraries and 1 corner without a library or an effort file}}

test whet-anchor-new {anchor refuses a corner the kit does not ship} -body {
    whet $root anchor sf_025C_1v80 -jobs 1
} -result {1 {} {whet: whet anchor takes a corner the kit ships; sf_025C_1v80 is not one (see whet corners)}}

test whet-characterise-unknown {an unknown corner names the specs and corners there are} -body {
    lassign [whet $root characterise nokit_corner -jobs 1] code out err
    list $code $out $err
} -match glob -result {1 {} {whet: no corner nokit_corner in */corners (specs *sf_025C_1v80, *tt_025C, *; corners *sf_025C_1v80, *tt_025C_1v50, tt_025C_1v20, *)}}

test whet-characterise-jobs {a job count that is not a number is refused} -body {
    whet $root characterise sf_025C_1v80 -jobs x
} -result {1 {} {whet: -jobs takes a count of one or more in decimal digits, got 'x' (leave -jobs out for the core count)}}

test whet-characterise-jobs-zero {a job count of zero is refused, not taken as the core count} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 0] code out err
    list $code $out $err [file exists [file join $project build]]
} -result {1 {} {whet: -jobs takes a count of one or more in decimal digits, got '0' (leave -jobs out for the core count)} 0}

test whet-characterise-jobs-digits {a job count in anything but decimal digits is refused before any run} -body {
    set result {}
    foreach count {0x1 " 1" "1 " +1 1.0 0} {
        lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs $count] code out err
        lappend result [list $code $out $err]
    }
    list $result [file exists [file join $project build]]
} -result [list [lmap count {0x1 " 1" "1 " +1 1.0 0} {
    list 1 {} "whet: -jobs takes a count of one or more in decimal digits, got '$count' (leave -jobs out for the core count)"
}] 0]

test whet-characterise-jobs-two {a job count of 2 is taken, and the run goes on to its sessions} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 2] code out err
    list $code [llength [lsearch -all [lines $err] "whet: -jobs *"]] [lindex [lines $err] end]
} -cleanup {
    file delete -force [file join $project build]
} -result {3 0 {whet: 1 cell missing from the libraries and 1 corner without a library or an effort file}}

test whet-characterise-jobs-huge {a job count past 2147483647 is refused with its own message before any run} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 99999999999999999999] code out err
    list $code $out $err [file exists [file join $project build]]
} -cleanup {
    file delete -force [file join $project build]
} -result {1 {} {whet: -jobs takes at most 2147483647 workers, got '99999999999999999999' (leave -jobs out for the core count)} 0}

test whet-characterise-jobs-limit {a job count of 2147483647 is taken and 2147483648 is refused} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 2147483648] code out err
    set refused [list $code $out $err [file exists [file join $project build]]]
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 2147483647] code out err
    list $refused $code [llength [lsearch -all [lines $err] "whet: -jobs *"]] [lindex [lines $err] end]
} -cleanup {
    file delete -force [file join $project build]
} -result {{1 {} {whet: -jobs takes at most 2147483647 workers, got '2147483648' (leave -jobs out for the core count)} 0} 3 0 {whet: 1 cell missing from the libraries and 1 corner without a library or an effort file}}

test whet-characterise-cells-other-library {a cell of another library is refused as typed, before any run} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells sky130_fd_sc_hdll__inv_1 -jobs 1] code out err
    list $code $out $err [file exists [file join $project build]]
} -cleanup {
    file delete -force [file join $project build]
} -result {1 {} {whet: -cells names sky130_fd_sc_hdll__inv_1, a cell of sky130_fd_sc_hdll, and whet characterises sky130_fd_sc_hd cells only} 0}

test whet-characterise-cells-unknown {a cell that is not in the table is refused as typed, in either spelling, before any run} -body {
    list [whet $project characterise sf_025C_1v80 -cells inv_1,inv_3 -jobs 1] \
        [whet $project anchor tt_025C_1v80 -cells sky130_fd_sc_hd__inv_3 -jobs 1] \
        [file exists [file join $project build]]
} -cleanup {
    file delete -force [file join $project build]
} -result {{1 {} {whet: -cells names inv_3, which is not in cells/sky130_fd_sc_hd.cells}} {1 {} {whet: -cells names sky130_fd_sc_hd__inv_3, which is not in cells/sky130_fd_sc_hd.cells}} 0}

test whet-characterise-cells-empty {an empty cell list is refused, not taken as the whole table} -body {
    set result {}
    foreach list {"" "," " , "} {
        lappend result [whet $project characterise sf_025C_1v80 -cells $list -jobs 1]
    }
    list $result [file exists [file join $project build]]
} -result [list [lrepeat 3 {1 {} {whet: -cells names no cell (leave -cells out for the whole table)}}] 0]

test whet-characterise-cells-repeated {a cell named twice is refused, in either spelling} -body {
    list [whet $project characterise sf_025C_1v80 -cells inv_1,inv_2,inv_1 -jobs 1] \
        [whet $project characterise sf_025C_1v80 -cells inv_1,sky130_fd_sc_hd__inv_1 -jobs 1] \
        [file exists [file join $project build]]
} -result {{1 {} {whet: -cells names sky130_fd_sc_hd__inv_1 twice (inv_1 and inv_1)}} {1 {} {whet: -cells names sky130_fd_sc_hd__inv_1 twice (inv_1 and sky130_fd_sc_hd__inv_1)}} 0}

test whet-characterise-option-mistyped {a mistyped option is named} -body {
    lassign [whet $project characterise sf_025C_1v80 -cell inv_1 -jobs 1] code out err
    list $code $out [lindex [lines $err] 0] [lindex [lines $err] 1] [file exists [file join $project build]]
} -result {1 {} {whet: unknown option -cell for whet characterise (options are -cells, -jobs)} {usage: whet corners} 0}

test whet-characterise-option-twice {an option given twice is refused} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -cells inv_2 -jobs 1] code out err
    list $code $out [lindex [lines $err] 0] [file exists [file join $project build]]
} -result {1 {} {whet: option -cells is given twice} 0}

test whet-characterise-option-no-value {an option without its value is refused} -body {
    lassign [whet $project characterise sf_025C_1v80 -jobs 1 -cells] code out err
    list $code $out [lindex [lines $err] 0] [file exists [file join $project build]]
} -result {1 {} {whet: option -cells needs a value} 0}

test whet-characterise-option-value-dash {an option followed by another option has no value} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells -view -jobs 1] code out err
    list $code $out [lindex [lines $err] 0] [file exists [file join $project build]]
} -result {1 {} {whet: option -cells needs a value} 0}

test whet-characterise-view {characterise refuses -view, since the view of a spec is its view key} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -view plain -jobs 1] code out err
    list $code $out $err [file exists [file join $project build]]
} -result {1 {} {whet: whet characterise takes no -view: the view of a corner spec is its view key} 0}

test whet-characterise-view-key {the view comes from the spec's view key} -body {
    lassign [whet $project characterise fs_030C_1v70 -cells inv_1 -jobs 1] code out err
    list $code $out $err [file exists [file join $project build]]
} -result {1 {} {whet: view extracted is not built yet; only plain netlists can be characterised} 0}

test whet-anchor-view {anchor keeps -view and refuses a view that does not exist} -body {
    list [whet $root anchor sf_025C_1v80 -view plain -jobs 1] \
        [whet $root anchor tt_025C_1v80 -view layout -jobs 1]
} -result {{1 {} {whet: whet anchor takes a corner the kit ships; sf_025C_1v80 is not one (see whet corners)}} {1 {} {whet: -view takes plain or extracted, got 'layout'}}}

# batch

test whet-batch-two-corners {an anchor and a characterise run share one pool, then each corner reports its own miss} -body {
    lassign [whet $project batch "anchor tt_025C_1v80 -cells inv_1" "characterise tt_025C_1v79 -cells inv_1" -jobs 1] code out err
    list $code [llength [lsearch -all [lines $out] "stage runs *"]] [lsearch -all -inline [lines $out] "run *"] \
        [lsearch -all -inline -regexp [lines $err] {^miss \S+ \S+:}] [lindex [lines $err] end]
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {3 1 {{run whet anchor tt_025C_1v80 -cells inv_1} {run whet characterise tt_025C_1v79 -cells inv_1}} {{miss sky130_fd_sc_hd__inv_1 tt_025C_1v80:*} {miss sky130_fd_sc_hd__inv_1 tt_025C_1v79:*}} {whet: 1 cell missing from the libraries and 1 corner without a library or an effort file and 1 cell missing from the libraries and 1 corner without a library or an effort file}}

test whet-batch-refused {a batch of no command, another subcommand, a command with its own -jobs, a garbled command or a corner asked twice is refused before any run} -body {
    set result {}
    set garbled "anchor \{tt_025C_1v80"
    foreach arguments [list {} {{check tt_025C_1v80}} {{anchor tt_025C_1v80 -jobs 2}} [list $garbled] \
            {{anchor tt_025C_1v80 -cells inv_1} {anchor tt_025C_1v80 -cells inv_2}} {{anchor tt_025C_1v80} -jobs}] {
        lassign [whet $project batch {*}$arguments] code out err
        # the garbled command's brace is shown as < to keep the expected result a list
        lappend result [list $code $out [string map {\{ <} [lindex [lines $err] 0]]]
    }
    list $result [file exists [file join $project build]]
} -result {{{1 {} {whet: whet batch needs one anchor or characterise command or more}} {1 {} {whet: whet batch takes anchor and characterise commands, got 'check tt_025C_1v80'}} {1 {} {whet: whet batch: -jobs is given to the batch, not to its command 'anchor tt_025C_1v80 -jobs 2'}} {1 {} {whet: whet batch: the command 'anchor <tt_025C_1v80' is not a list of words: unmatched open brace in list}} {1 {} {whet: corner spec tt_025C_1v80, view plain, is asked for twice in one batch (whet anchor tt_025C_1v80 -cells inv_1 and whet anchor tt_025C_1v80 -cells inv_2)}} {1 {} {whet: option -jobs needs a value}}} 0}

test whet-batch-bad-command {a bad command anywhere in the batch stops it before any run} -body {
    lassign [whet $project batch "anchor tt_025C_1v80 -cells inv_1" "characterise nokit_corner -cells inv_1" -jobs 1] code out err
    list $code $out [lindex [lines $err] 0] [file exists [file join $project build]]
} -match glob -result {1 {} {whet: no corner nokit_corner in *} 0}

test whet-characterise-no-corner {characterise without a corner is refused} -body {
    lassign [whet $root characterise] code out err
    list $code $out [lindex [split $err \n] 0]
} -result {1 {} {whet: a corner name is needed}}

test whet-characterise-extra {a stray argument is refused} -body {
    lassign [whet $root characterise sf_025C_1v80 -jobs 1 extra] code out err
    list $code $out [lindex [split $err \n] 0]
} -result {1 {} {whet: unexpected arguments: extra}}

test whet-unknown-subcommand {an unknown subcommand is refused with the usage} -body {
    lassign [whet $root frobnicate] code out err
    list $code $out [lindex [split $err \n] 0] [lindex [split $err \n] 1]
} -result {1 {} {whet: unknown subcommand frobnicate} {usage: whet corners}}

test whet-bare {whet alone prints the usage on standard error and exits 2} -body {
    lassign [whet $root] code out err
    list $code $out [lindex [lines $err] 0] [llength [lines $err]]
} -result {2 {} {usage: whet corners} 7}

test whet-help {help, -h and --help print the usage on standard output and exit 0} -body {
    lmap word {help -h --help} {
        lassign [whet $root $word] code out err
        list $code [lindex [lines $out] 0] [llength [lines $out]] $err
    }
} -result [lrepeat 3 {0 {usage: whet corners} 7 {}}]

test whet-corners-extra {a word after whet corners is refused with the usage} -body {
    lassign [whet $root corners extra] code out err
    list $code $out [lindex [lines $err] 0] [lindex [lines $err] 1]
} -result {1 {} {whet: whet corners takes no arguments, got: extra} {usage: whet corners}}

test whet-pending-extra {a word after whet pending is refused with the usage} -body {
    lassign [whet $root pending extra words] code out err
    list $code $out [lindex [lines $err] 0] [lindex [lines $err] 1]
} -result {1 {} {whet: whet pending takes no arguments, got: extra words} {usage: whet corners}}

# the declaration table

# bin/whet sourced into an interpreter of its own, which declares its commands and runs none
proc declared {} {
    set interpreter [interp create]
    try {
        $interpreter eval [list source [file join $::root bin whet]]
        list [$interpreter eval {dict keys $whet::command::commands}] [$interpreter eval whet::command::usage]
    } finally {
        interp delete $interpreter
    }
}

# the usage as whet help prints it, for the refusals that end with it
set printed [string trimright [lindex [whet $root help] 1] \n]

test whet-usage-declared {the usage gives every declared command on a line of its own, once, and nothing else} -body {
    lassign [declared] names text
    set lines [lines $text]
    set counts [lmap name $names {
        llength [lsearch -all -regexp $lines "^(usage: |       )whet ${name}( |\$)"]
    }]
    list [llength $names] $counts [llength $lines] [string equal $text $::printed]
} -result {7 {1 1 1 1 1 1 1} 7 1}

test whet-usage-readme {the commands table of the README gives the usage lines in their order} -body {
    set rows [regexp -all -inline -line {^\| `(whet [^`]*)` \|} [slurp [file join $root README.md]]]
    set documented [lmap {row command} $rows {string map {\\| |} $command}]
    set lines [lmap line [lines $::printed] {regsub {^(usage: |       )} $line ""}]
    list [llength $lines] [string equal $documented $lines]
} -result {7 1}

test whet-refused-command {an unknown command is refused with the usage} -body {
    whet $root corner
} -result [list 1 {} "whet: unknown subcommand corner\n$printed"]

test whet-refused-option {an option that the command does not declare is refused with the usage, naming those it does} -body {
    list [whet $root anchor tt_025C_1v80 -cell inv_1] [whet $root report tt_025C_1v80 -jobs 2] \
        [whet $root batch "anchor tt_025C_1v80" -cells inv_1]
} -result [list [list 1 {} "whet: unknown option -cell for whet anchor (options are -cells, -view, -jobs)\n$printed"] \
    [list 1 {} "whet: unknown option -jobs for whet report (the option is -view)\n$printed"] \
    [list 1 {} "whet: unknown option -cells for whet batch (the option is -jobs)\n$printed"]]

test whet-refused-option-twice {an option given twice is refused with the usage, the batch's own as well} -body {
    list [whet $root check tt_025C_1v80 -view plain -view plain] \
        [whet $root batch "anchor tt_025C_1v80" -jobs 1 -jobs 2]
} -result [list [list 1 {} "whet: option -view is given twice\n$printed"] [list 1 {} "whet: option -jobs is given twice\n$printed"]]

test whet-refused-option-value {an option without its value is refused with the usage, at the end or before another option} -body {
    list [whet $root anchor tt_025C_1v80 -cells inv_1 -view] [whet $root anchor tt_025C_1v80 -view -jobs 1]
} -result [lrepeat 2 [list 1 {} "whet: option -view needs a value\n$printed"]]

test whet-refused-corner {a command that takes a corner is refused with the usage without one, or with an option in its place} -body {
    lmap arguments {check {report -view plain} {anchor -jobs 1}} {
        whet $root {*}$arguments
    }
} -result [lrepeat 3 [list 1 {} "whet: a corner name is needed\n$printed"]]

test whet-refused-accepted {a command line that the declarations take gets past them, to the refusal of its corner} -body {
    list [whet $root report nokit_corner -view plain] [whet $root anchor nokit_corner -cells inv_1 -view plain -jobs 1]
} -match glob -result {{1 {} {whet: no corner nokit_corner in *}} {1 {} {whet: whet anchor takes a corner the kit ships; nokit_corner is not one (see whet corners)}}}

test whet-characterise-low-supply {a spec with a supply of 1 mV or between two 10 mV steps is refused before any run, naming file and line} -body {
    list [whet $lowproject characterise tt_025C_low -cells inv_1 -jobs 1] \
        [whet $lowproject characterise tt_025C_odd -cells inv_1 -jobs 1] \
        [file exists [file join $lowproject build]]
} -match glob -result {{1 {} {whet: */corners/tt_025C_low.corner:3: key supplies: 0.001 is below 0.09 V, *}} {1 {} {whet: */corners/tt_025C_odd.corner:3: key supplies: 1.805 is not a whole number of 10 mV, *}} 0}

test whet-characterise-temperature-fraction {a spec at 24.5 C named as the shipped corner is refused for its temperature before any run, naming file and line} -body {
    list [whet $lowproject characterise tt_025C_1v80 -cells inv_1 -jobs 1] \
        [file exists [file join $lowproject build]]
} -match glob -result {{1 {} {whet: */corners/tt_025C_1v80.corner:2: key temperature: 24.5 is not a whole number of degrees C, so a corner name (025C) can't carry it exactly}} 0}

# bad specs

test whet-corners-bad {the listing shows every spec, a bad one with its error, and then fails} -body {
    lassign [whet $badproject corners] code out err
    set headings [lsearch -all -inline -regexp [lines $out] {^spec }]
    list $code [lsearch -all -inline -glob $headings "* is bad: *"] \
        [llength [lsearch -all -inline -glob $headings "* (plain)"]] $err
} -match glob -result {1 {{spec corner-bad-key is bad: *corner-bad-key.corner:3: unknown key voltage *} {spec tt_025C is bad: corner tt_025C_1v20 comes from both *corners/tt_025C.corner and *corners/tt_025C_1v20.corner} {spec tt_025C_1v20 is bad: corner tt_025C_1v20 comes from both *corners/tt_025C.corner and *corners/tt_025C_1v20.corner} {spec tt_080C_1v80 is bad: */corners/tt_080C_1v80.corner: its contents (ss, 100 C, 1.50 V) give the name ss_100C_1v50, not tt_080C_1v80}} 5 {whet: bad corner specs: corner-bad-key, tt_025C, tt_025C_1v20, tt_080C_1v80}}

test whet-characterise-beside-bad {a good spec is characterised beside bad ones, with one notice} -body {
    lassign [whet $badproject characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    list [lindex [lines $err] 0] [llength [lsearch -all [lines $err] "*corner-bad-key*"]] \
        [lsearch -inline [lines $out] "stage runs *"] \
        [file exists [file join $badproject build runs sf_025C_1v80 plain sky130_fd_sc_hd__inv_1]]
} -match glob -result {{whet: corner specs corner-bad-key, tt_025C, tt_025C_1v20, tt_080C_1v80 are bad and skipped (whet corners shows why)} 1 {stage runs *} 1}

test whet-characterise-bad-itself {asking for a bad spec or its corner fails with the spec's error} -body {
    list [whet $badproject characterise corner-bad-key -jobs 1] \
        [whet $badproject characterise tt_025C_1v20 -jobs 1] \
        [whet $badproject characterise tt_025C -jobs 1]
} -match glob -result {{1 {} {whet: *corner-bad-key.corner:3: unknown key voltage *}} {1 {} {whet: corner tt_025C_1v20 comes from both *tt_025C.corner and *tt_025C_1v20.corner}} {1 {} {whet: corner tt_025C_1v20 comes from both *tt_025C.corner and *tt_025C_1v20.corner}}}

test whet-characterise-misnamed {a spec whose name does not match its contents is refused naming both, before any run} -body {
    list [whet $badproject characterise tt_080C_1v80 -cells inv_1 -jobs 1] \
        [file exists [file join $badproject build runs tt_080C_1v80]] \
        [file exists [file join $badproject build runs ss_100C_1v50]]
} -match glob -result {{1 {} {whet: */corners/tt_080C_1v80.corner: its contents (ss, 100 C, 1.50 V) give the name ss_100C_1v50, not tt_080C_1v80}} 0 0}

# announcements and the exit code of a characterisation; every session fails under the stand-in

test whet-characterise-extrapolation {an extrapolation is announced before the first run} -body {
    lassign [whet $project characterise tt_150C_1v80 -cells inv_1 -jobs 1] code out err
    set out [lines $out]
    set announced [lsearch -all $out "corner tt_150C_1v80: temperature 150 C is outside the kit's range, an extrapolation"]
    list $announced [expr {[lindex $announced 0] < [lsearch $out "session *"]}]
} -cleanup {
    file delete -force [file join $project build]
} -result {0 1}

test whet-characterise-no-cell {a corner without a cell fails with status 3, removing its old library} -setup {
    set library [file join $project build lib plain sky130_fd_sc_hd__sf_025C_1v80.lib]
    file mkdir [file dirname $library]
    close [open $library w]
} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    list $code [file exists $library] [lsearch -all -inline [lines $out] "removed *"] \
        [lsearch -all -inline [lines $out] "miss *"] \
        [lsearch -all -inline -regexp [lines $err] {^(miss|corner|whet)}]
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {3 0 {{removed build/lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib}} {} {{miss sky130_fd_sc_hd__inv_1 sf_025C_1v80: sky130_fd_sc_hd__inv_1@sf_025C_1v80: *} {corner sf_025C_1v80: no cell was characterised, so no library is written} {whet: 1 cell missing from the libraries and 1 corner without a library or an effort file}}}

test whet-characterise-miss-row {each miss is printed with the row that it takes on the pending list} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    list $code [lsearch -all -inline -glob [lines $err] "  its row on signoff/pending: *"]
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {3 {{  its row on signoff/pending: hd_corners:liberty:sky130_fd_sc_hd__inv_1/sf_025C_1v80/present sky130_fd_sc_hd__inv_1@sf_025C_1v80: *}}}

test whet-characterise-no-cell-fresh {a corner without a cell fails with no library to remove} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1,inv_2 -jobs 1] code out err
    list $code [lsearch -all -inline [lines $out] "removed *"] \
        [lsearch -all -inline -regexp [lines $err] {^(miss|corner|whet)}]
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {3 {} {{miss sky130_fd_sc_hd__inv_1 sf_025C_1v80: *} {miss sky130_fd_sc_hd__inv_2 sf_025C_1v80: *} {corner sf_025C_1v80: no cell was characterised, so no library is written} {whet: 2 cells missing from the libraries and 1 corner without a library or an effort file}}}

# a signal: bin/whet is run by its shell, under a stand-in whose first session writes the
# whet process's id and then waits, and TARGET (whet or shell) gets SIGNAL. env gives the shell
# SIGINT back in case this test runs in a background job, which ignores it.
proc waiting {} {
    set started [file join $::scratch started]
    file delete $started
    set ::env(WHET_TEST_STARTED) $started
    set ::env(PATH) [file join $::cases whet-ngspice-waits]:$::savedpath
    set channel [open |[list env --default-signal=INT [file join $::project bin whet] \
        characterise sf_025C_1v80 -cells inv_1 -jobs 1 2> [file join $::scratch signal.err]] r]
    set shell [pid $channel]
    for {set try 0} {$try < 400 && ![file exists $started]} {incr try} {
        after 50
    }
    set ::env(PATH) [file join $::cases whet-ngspice-exits]:$::savedpath
    if {![file exists $started]} {
        exec kill -TERM $shell
        catch {close $channel}
        error "no session started"
    }
    return [list $channel $shell [string trim [slurp $started]]]
}

# wait for the shell to end, by count, and stop both if it does not
proc finish {channel shell whet} {
    for {set try 0} {$try < 400 && [ended $shell] == 0} {incr try} {
        after 50
    }
    if {![ended $shell]} {
        catch {exec kill -KILL $whet $shell}
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return $status
}

proc interrupt {target {signal INT}} {
    if {[catch waiting started]} {
        return $started
    }
    lassign $started channel shell whet
    set locks [glob -nocomplain -tails -directory [file join $::project build locks] *]
    exec kill -$signal [expr {$target eq "shell" ? $shell : $whet}]
    set status [finish $channel $shell $whet]
    list $status [lines [slurp [file join $::scratch signal.err]]] [file exists /proc/$whet] $locks \
        [glob -nocomplain -tails -directory [file join $::project build locks] *]
}

# a process that is gone or a zombie has ended
proc ended {process} {
    if {[catch {open /proc/$process/stat} channel]} {
        return 1
    }
    set stat [read $channel]
    close $channel
    expr {[lindex [regexp -inline {\) (\S)} $stat] 1] eq "Z"}
}

test whet-interrupt {SIGINT to the whet process ends the run with one line and the signal's status, and releases its lock} -body {
    interrupt whet
} -cleanup {
    file delete -force [file join $project build]
} -result {130 {{whet: interrupted by SIGINT; finished passes stay in build/cache and the next run resumes at the first pass not in it}} 0 sf_025C_1v80.plain.lock {}}

test whet-interrupt-shell {SIGINT to the shell of bin/whet alone is passed on to the whet process} -body {
    interrupt shell
} -cleanup {
    file delete -force [file join $project build]
} -result {130 {{whet: interrupted by SIGINT; finished passes stay in build/cache and the next run resumes at the first pass not in it}} 0 sf_025C_1v80.plain.lock {}}

test whet-terminate {SIGTERM to the shell ends the run with the one line alone, and releases its lock} -body {
    interrupt shell TERM
} -cleanup {
    file delete -force [file join $project build]
} -result {143 {{whet: interrupted by SIGTERM; finished passes stay in build/cache and the next run resumes at the first pass not in it}} 0 sf_025C_1v80.plain.lock {}}

test whet-terminate-whet {SIGTERM to the whet process ends the run with the one line alone, and releases its lock} -body {
    interrupt whet TERM
} -cleanup {
    file delete -force [file join $project build]
} -result {143 {{whet: interrupted by SIGTERM; finished passes stay in build/cache and the next run resumes at the first pass not in it}} 0 sf_025C_1v80.plain.lock {}}

test whet-hangup {SIGHUP to the shell ends the run with one line, and releases its lock} -body {
    interrupt shell HUP
} -cleanup {
    file delete -force [file join $project build]
} -result {129 {{whet: interrupted by SIGHUP; finished passes stay in build/cache and the next run resumes at the first pass not in it}} 0 sf_025C_1v80.plain.lock {}}

# locks

test whet-lock-held {a second run of a spec that a live whet run holds is refused with its process id} -body {
    lassign [waiting] channel shell whet
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    exec kill -INT $shell
    finish $channel $shell $whet
    list $code $out $err
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {} {whet: corner spec sf_025C_1v80, view plain, is being characterised by process * (lock */build/locks/sf_025C_1v80.plain.lock)}}

test whet-lock-not-whet {a lock of a live process that is no whet run is cleared with a line, and the run goes on} -setup {
    set sleeper [open |[list sleep 60] r]
    for {set try 0} {$try < 100 && [whet::flow::command [pid $sleeper]] ne "sleep 60"} {incr try} {
        after 20
    }
    file mkdir [file join $project build locks]
    set channel [open [file join $project build locks sf_025C_1v80.plain.lock] w]
    puts $channel "[pid $sleeper] [info hostname]"
    close $channel
} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    list $code [lsearch -all -inline [lines $out] "cleared the lock *"] \
        [glob -nocomplain -directory [file join $project build locks] *]
} -cleanup {
    catch {exec kill [pid $sleeper]}
    catch {close $sleeper}
    file delete -force [file join $project build]
} -match glob -result {3 {{cleared the lock of corner spec sf_025C_1v80, view plain, left by process *, which is not a whet run (sleep 60)}} {}}

test whet-lock-other-host {a lock of another host fails the run with status 1, naming the host, and stays} -setup {
    set lock [file join $project build locks sf_025C_1v80.plain.lock]
    file mkdir [file dirname $lock]
    set channel [open $lock w]
    puts $channel "1 nokit-build-07"
    close $channel
} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    list $code $err [file exists $lock]
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {whet: corner spec sf_025C_1v80, view plain, is held by process 1 on host nokit-build-07 (lock *); remove the lock once no run of that spec is going there} 1}

# faults of Whet's own files

# the library of an earlier run beside a cache whose ledgers hold LEDGERS, name and text
proc garbled_cache {ledgers} {
    set library [file join $::project build lib plain sky130_fd_sc_hd__sf_025C_1v80.lib]
    file mkdir [file dirname $library] [file join $::project build cache ledger.d]
    file copy [file join $::cases check-synthetic.lib] $library
    foreach {name text} $ledgers {
        set channel [open [file join $::project build cache ledger.d $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $library
}

test whet-ledger-garbled {a garbled ledger line fails the run with status 1 before any session, and the earlier library stays byte for byte} -setup {
    set library [garbled_cache [list east.101 "[string repeat 0a 32]\nnot a key\n"]]
} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    list $code [lsearch -all -inline [lines $out] "session *"] $err \
        [string equal [slurp $library] [slurp [file join $cases check-synthetic.lib]]]
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {} {whet: cache ledger */build/cache/ledger.d/east.101: line 2 is not a key ("not a key"); remove that ledger to start it afresh} 1}

test whet-ledger-garbled-one-of-two {a garbled line in one of two hosts' ledgers fails the run, naming that ledger} -setup {
    set library [garbled_cache [list east.101 "[string repeat 0a 32]\n" west.202 "[string repeat 0b 32]\n[string repeat 0c 31]\n"]]
} -body {
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    list $code $err [string equal [slurp $library] [slurp [file join $cases check-synthetic.lib]]]
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {whet: cache ledger */build/cache/ledger.d/west.202: line 2 is not a key ("0c0c*"); remove that ledger to start it afresh} 1}

# the effort file

source [file join $root tests cases effort-synthetic.tcl]
file mkdir [file join $project signoff]
file copy [file join $root signoff pending] [file join $project signoff pending]

# the synthetic corner's effort file and a library holding its two inverters, tests/cases/check-synthetic.lib
proc effort_file_of {data corner mode} {
    set folder [file join $::project build {*}[expr {$mode eq "anchor" ? "anchor" : ""}]]
    set path [file join $folder effort plain $corner.json]
    file mkdir [file dirname $path] [file join $folder lib plain]
    file copy -force [file join $::cases check-synthetic.lib] [file join $folder lib plain sky130_fd_sc_hd__$corner.lib]
    dict set data corner name $corner
    whet::effort_file::write $path $data
    return $path
}

test whet-check-missing {a corner without an effort file fails, naming the file} -body {
    whet $project check sf_025C_1v80
} -match glob -result {1 {} {whet: effort file */build/effort/plain/sf_025C_1v80.json is missing}}

test whet-check-anchor {a shipped corner is looked for under build/anchor} -body {
    whet $project check tt_025C_1v80
} -match glob -result {1 {} {whet: effort file */build/anchor/effort/plain/tt_025C_1v80.json is missing}}

test whet-check-spec-corner {a corner of a spec with two supplies is looked for under build} -body {
    whet $project check tt_025C_1v20
} -match glob -result {1 {} {whet: effort file */build/effort/plain/tt_025C_1v20.json is missing}}

test whet-check-unknown {a name that no spec gives and the kit does not ship is refused as no corner} -body {
    whet $project check nokit_corner
} -match glob -result {1 {} {whet: no corner nokit_corner in */corners (specs *sf_025C_1v80, *tt_025C, *; corners *sf_025C_1v80, *tt_025C_1v50, tt_025C_1v20, *)}}

test whet-check-spec {a spec name is refused, naming its corners} -body {
    whet $project check tt_025C
} -result {1 {} {whet: whet check takes a corner, and tt_025C is a spec of the corners tt_025C_1v50, tt_025C_1v20}}

test whet-check-pass {every figure within its bound passes, each printed} -body {
    effort_file_of [synthetic] sf_025C_1v80 release
    lassign [whet $project check sf_025C_1v80] code out err
    list $code [llength [lsearch -all [lines $out] "unseen *within"]] [lindex [lines $out] end] $err
} -cleanup {
    file delete -force [file join $project build]
} -result {0 52 {check sf_025C_1v80: all 68 figures within their bounds} {}}

test whet-check-left-out {a cell left out and not on the pending list fails, with its reason} -body {
    set data [synthetic]
    dict set data left_out inv_c [dict create text "6 unseen points past the unseen-h bound of 5% or 2 ps"]
    effort_file_of $data sf_025C_1v80 release
    lassign [whet $project check sf_025C_1v80] code out err
    list $code [lindex [lines $err] 0] [lindex [lines $err] end]
} -cleanup {
    file delete -force [file join $project build]
} -result {1 {miss: left out inv_c and not listed on signoff/pending as miss:cell:inv_c/sf_025C_1v80/plain: 6 unseen points past the unseen-h bound of 5% or 2 ps} {whet: check sf_025C_1v80: 1 of 68 figures miss their bounds or stand unlisted}}

test whet-check-left-out-listed {a cell left out passes when listed by cell, corner and view, and not by cell alone} -setup {
    set list [file join $project signoff pending]
    file copy -force $list $list.kept
} -body {
    set data [synthetic]
    dict set data left_out inv_c [dict create text "6 unseen points past the unseen-h bound of 5% or 2 ps"]
    effort_file_of $data sf_025C_1v80 release
    set codes {}
    foreach key {miss:cell:inv_c miss:cell:inv_c/sf_025C_1v80/plain} {
        file copy -force $list.kept $list
        set channel [open $list a]
        puts $channel [whet::flow::row $key "6 unseen points past 5% or 2 ps"]
        close $channel
        lappend codes [lindex [whet $project check sf_025C_1v80] 0]
    }
    set codes
} -cleanup {
    file rename -force $list.kept $list
    file delete -force [file join $project build]
} -result {1 0}

test whet-check-no-library {an effort file without its library fails, naming the library} -body {
    effort_file_of [synthetic] sf_025C_1v80 release
    file delete [file join $project build lib plain sky130_fd_sc_hd__sf_025C_1v80.lib]
    whet $project check sf_025C_1v80
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {} {whet: can't read Liberty file */build/lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib: *}}

test whet-check-other-corner {a file that holds another corner fails} -body {
    set path [effort_file_of [synthetic] fs_025C_1v80 release]
    file rename $path [file join [file dirname $path] sf_025C_1v80.json]
    whet $project check sf_025C_1v80
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {} {whet: effort file build/effort/plain/sf_025C_1v80.json holds corner fs_025C_1v80, not sf_025C_1v80}}

test whet-characterise-effort-no-family {a corner without the inverter family gets no effort file, and an old one goes} -body {
    set old [effort_file_of [synthetic] sf_025C_1v80 release]
    lassign [whet $project characterise sf_025C_1v80 -cells inv_1 -jobs 1] code out err
    list $code [file exists $old] [lsearch -all -inline [lines $out] "corner sf_025C_1v80: no effort file*"] \
        [lsearch -all -inline [lines $out] "removed *"]
} -cleanup {
    file delete -force [file join $project build]
} -result {3 0 {{corner sf_025C_1v80: no effort file, because the library lacks sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__inv_6, sky130_fd_sc_hd__inv_8 of the inverter family}} {{removed build/lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib} {removed build/effort/plain/sf_025C_1v80.json}}}

# the package

test whet-stage-missing {a missing stage file stops the package, named} -body {
    set copy [file join $scratch stageless]
    file mkdir $copy
    file copy [file join $root lib whet] [file join $copy whet]
    file delete [file join $copy whet table.tcl]
    set script [file join $scratch load.tcl]
    set channel [open $script w]
    puts $channel "lappend auto_path [list $copy]\npackage require whet\nputs loaded"
    close $channel
    set code [catch {exec tclsh $script 2>@1} message]
    list $code [lindex [split $message \n] 0]
} -match glob -result {1 {whet stage file *stageless/whet/table.tcl is missing}}

set env(PATH) $savedpath
unset env(WHET_TEST_NGSPICE)
file delete -force $scratch
cleanupTests
