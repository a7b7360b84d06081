package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set cells [whet::cell::load [file join $root cells sky130_fd_sc_hd.cells]]
set scratch [file join [temporaryDirectory] report-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

# figures of one class, numbers to six digits
proc figures {summary class} {
    set figures [dict get $summary $class]
    list [dict get $figures count] {*}[lmap key {median p90 signed} {format %.6g [dict get $figures $key]}]
}

proc histogram {summary class kind} {
    dict get $summary $class histograms $kind
}

# the bins

test report-bin-edges {each edge lands in the bin that it opens, 50 in the last regular bin, and past +-50 in a tail} -body {
    lmap value {-50.001 -50 -49.999 -45 -5 0 4.999 5 45 49.999 50 50.001} {whet::report::bin $value}
} -result {0 1 1 2 10 11 11 12 20 20 20 21}

test report-median-p90 {median of an even and an odd count, and p90 by nearest rank} -body {
    list [whet::report::median {4 1 3 2}] [whet::report::median {5 1 3}] \
        [whet::report::p90 {10 9 8 7 6 5 4 3 2 1}] [whet::report::p90 {1 2 3 4 5 6 7 8 9 10 11}] [whet::report::p90 {7}]
} -result {2.5 3 9 10 7}

# the kit source, worked by hand: inv_1's cell_rise rows make -50.001, -50, -45, 0, 45, 50 and
# 50.001% and its cell_fall row 10%, nand3_1 -10%, a221oi_1 (120 - 80) / 80 = 50% and xnor2_1 1%

test report-kit-histograms {the hand-worked rows land in the bins that the method gives} -body {
    set summary [whet::report::summary [whet::report::kit [case report-kit.csv] $cells] kit report-kit.csv]
    list [histogram $summary inverter cell_rise] [histogram $summary inverter cell_fall] \
        [histogram $summary inverter rise_transition] [histogram $summary nand_nor cell_fall] \
        [histogram $summary aoi_mux rise_transition] [histogram $summary xor_adder fall_transition]
} -result [list \
    {1 1 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 2 1} \
    {0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0} \
    {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} \
    {0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0} \
    {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0} \
    {0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0}]

# inverter: |error| sorted 0 10 45 45 50 50 50.001 50.001, median (45 + 50) / 2, p90 the
# ceil(7.2) = 8th; signed sorted -50.001 -50 -45 0 10 45 50 50.001, median (0 + 10) / 2
test report-kit-figures {count, median and p90 of |error| and the signed median of each class} -body {
    set summary [whet::report::summary [whet::report::kit [case report-kit.csv] $cells] kit report-kit.csv]
    list [figures $summary inverter] [figures $summary nand_nor] [figures $summary aoi_mux] \
        [figures $summary xor_adder] [whet::report::furthest $summary]
} -result {{8 47.5 50.001 5} {1 10 10 -10} {1 50 50 50} {1 1 1 1} aoi_mux}

# the ngspice source, against the slowest state: inv_1 110 on 100, 95 on 100 and 100 on 100,
# nand3_1 80 on 100 (its fastest state 60 is not the reference), a221oi_1 130 on 100 and xnor2_1
# 98 on 100; the capacitance item and the item of sf_025C_1v80 are not counted
test report-ngspice {errors against the greatest of ngspice_ps, by kind and output edge} -body {
    set errors [whet::report::ngspice [case report-signoff.json] tt_025C_1v80 $cells]
    set summary [whet::report::summary $errors ngspice report-signoff.json]
    list [lmap entry $errors {list {*}[lrange $entry 0 1] [format %.6g [lindex $entry 2]]}] \
        [figures $summary inverter] [figures $summary nand_nor] [whet::report::furthest $summary]
} -result {{{inverter cell_fall 10} {inverter cell_rise -5} {inverter rise_transition 0} {nand_nor fall_transition -20} {aoi_mux cell_fall 30} {xor_adder cell_rise -2}} {3 5 10 0} {1 20 20 -20} aoi_mux}

# sources that hold some classes: the kit rows inv_1 +4%, inv_2 -8% and nor2_4 +15%, the ngspice
# items inv_1 103 on 100 and nor2_4 88 on 100 (its fastest state 80 is not the reference), beside an
# xnor2_1 item of sf_025C_1v80 that is not counted

test report-kit-partial {a kit source of two classes gives their figures and names the two it lacks} -body {
    set summary [whet::report::summary [whet::report::kit [case report-kit-partial.csv] $cells] kit report-kit-partial.csv]
    list [dict keys $summary] [figures $summary inverter] [figures $summary nand_nor] \
        [whet::report::lacking $summary] [whet::report::furthest $summary]
} -result {{inverter nand_nor} {2 6 8 -2} {1 15 15 15} {aoi_mux xor_adder} nand_nor}

test report-ngspice-partial {an ngspice source of two classes gives their figures and names the two it lacks} -body {
    set summary [whet::report::summary [whet::report::ngspice [case report-signoff-partial.json] tt_025C_1v80 $cells] \
        ngspice report-signoff-partial.json]
    list [dict keys $summary] [figures $summary inverter] [figures $summary nand_nor] \
        [whet::report::lacking $summary] [whet::report::furthest $summary]
} -result {{inverter nand_nor} {1 3 3 3} {1 12 12 -12} {aoi_mux xor_adder} nand_nor}

# the block's line on the classes that ERRORS lack
proc lacking_line {errors} {
    lsearch -all -inline [split [whet::report::block title [whet::report::summary $errors test -]] \n] "no entry *"
}

test report-block-lacking {the block names one lacking class or several on one line, and none when every class is there} -body {
    list [lacking_line {{inverter cell_rise 1} {nand_nor cell_rise 2} {aoi_mux cell_rise 3}}] \
        [lacking_line {{aoi_mux cell_rise 3}}] \
        [lacking_line {{inverter cell_rise 1} {nand_nor cell_rise 2} {aoi_mux cell_rise 3} {xor_adder cell_rise 4}}]
} -result {{{no entry for class xor_adder in this source}} {{no entry for classes inverter, nand_nor, xor_adder in this source}} {}}

# the furthest class

proc furthest_of {errors} {
    whet::report::furthest [whet::report::summary $errors test -]
}

test report-furthest-order {the larger median |error| is furthest whichever class holds it} -body {
    list [furthest_of {{inverter cell_rise 3} {nand_nor cell_rise -7} {aoi_mux cell_rise 1} {xor_adder cell_rise 2}}] \
        [furthest_of {{inverter cell_rise -7} {nand_nor cell_rise 3} {aoi_mux cell_rise 1} {xor_adder cell_rise 2}}] \
        [furthest_of {{inverter cell_rise 1} {nand_nor cell_rise 2} {aoi_mux cell_rise 3} {xor_adder cell_rise 7.5}}]
} -result {nand_nor inverter xor_adder}

test report-furthest-tie {a tie goes to the class that comes first in the cell table's order} -body {
    list [furthest_of {{inverter cell_rise 1} {nand_nor cell_rise 4} {aoi_mux cell_rise -4} {xor_adder cell_rise 2}}] \
        [furthest_of {{inverter cell_rise 1} {nand_nor cell_rise -4} {aoi_mux cell_rise 4} {xor_adder cell_rise 2}}]
} -result {nand_nor nand_nor}

test report-furthest-partial {among the classes a source holds, the larger median |error| is furthest either way round} -body {
    list [furthest_of {{inverter cell_rise 3} {xor_adder cell_rise -7}}] \
        [furthest_of {{inverter cell_rise -7} {xor_adder cell_rise 3}}]
} -result {xor_adder inverter}

# inputs that must fail

test report-kit-missing-column {a header without the index column fails} -body {
    whet::report::kit [case report-kit-column.csv] $cells
} -returnCodes error -match glob -result {*report-kit-column.csv:1: header 'cell,arc,timing_type,table,own_ps,kit_ps' is not 'cell,arc,timing_type,table,index,own_ps,kit_ps'}

test report-kit-short-row {a row of six columns fails, naming its line} -body {
    whet::report::kit [case report-kit-short.csv] $cells
} -returnCodes error -match glob -result {*report-kit-short.csv:3: 6 columns, expected 7 *}

test report-kit-garbled {a garbled number fails, naming its line} -body {
    whet::report::kit [case report-kit-garbled.csv] $cells
} -returnCodes error -match glob -result {*report-kit-garbled.csv:3: own_ps '11O' is not a finite number}

test report-kit-table {an unknown table kind fails} -body {
    whet::report::kit [case report-kit-table.csv] $cells
} -returnCodes error -match glob -result {*report-kit-table.csv:3: unknown table kind 'rise_power', *}

test report-kit-cell {a cell not in the cell table fails} -body {
    whet::report::kit [case report-kit-cell.csv] $cells
} -returnCodes error -match glob -result {*report-kit-cell.csv:3: cell sky130_fd_sc_hd__inv_3 is not in the cell table}

test report-kit-zero {a zero reference fails} -body {
    whet::report::kit [case report-kit-zero.csv] $cells
} -returnCodes error -match glob -result {*report-kit-zero.csv:3: reference value 0.0 ps is zero, so no error in % can be taken}

test report-kit-negative {a value above a negative reference is a positive error over the reference's size} -body {
    # (-3.2 + 4.1) / 4.1 = +21.95%, beside (110 - 100) / 100 = +10%
    lmap row [whet::report::kit [case report-kit-negative.csv] $cells] {lreplace $row 2 2 [format %.2f [lindex $row 2]]}
} -result {{inverter cell_rise 10.00} {inverter cell_fall 21.95}}

test report-kit-class {a class without a row is left out of the summary} -body {
    dict keys [whet::report::summary [whet::report::kit [case report-kit-class.csv] $cells] kit report-kit-class.csv]
} -result {inverter nand_nor aoi_mux}

test report-kit-empty {a source without a row of any class fails, naming the source} -body {
    whet::report::summary [whet::report::kit [case report-kit-empty.csv] $cells] kit report-kit-empty.csv
} -returnCodes error -result {no class has an entry in the kit source (report-kit-empty.csv)}

test report-kit-missing {a missing CSV fails, naming it} -body {
    whet::report::kit [case report-kit-none.csv] $cells
} -returnCodes error -match glob -result {reference table *report-kit-none.csv is missing}

test report-ngspice-missing {a missing report.json fails, naming it} -body {
    whet::report::ngspice [case report-signoff-none.json] tt_025C_1v80 $cells
} -returnCodes error -match glob -result {signoff report *report-signoff-none.json is missing}

test report-ngspice-no-items {a report.json without checks.arcs.items fails} -body {
    whet::report::ngspice [case report-signoff-no-items.json] tt_025C_1v80 $cells
} -returnCodes error -match glob -result {signoff report *report-signoff-no-items.json has no checks.arcs.items}

test report-ngspice-name {a delay item without its edge fails, naming the item} -body {
    whet::report::ngspice [case report-signoff-name.json] tt_025C_1v80 $cells
} -returnCodes error -match glob -result {*report-signoff-name.json: item sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y: name does not read as *}

test report-ngspice-field {an unknown field after the edge fails, naming the item} -body {
    whet::report::ngspice [case report-signoff-field.json] tt_025C_1v80 $cells
} -returnCodes error -match glob -result {*: item sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall/positive_unate: unknown field 'positive_unate' after the edge, *}

test report-ngspice-kind {an unknown item kind fails, naming the item} -body {
    whet::report::ngspice [case report-signoff-kind.json] tt_025C_1v80 $cells
} -returnCodes error -match glob -result {*: item sky130_fd_sc_hd__inv_1/tt_025C_1v80/power/A-Y/fall: unknown item kind 'power', expected delay, slew or one of capacitance}

test report-ngspice-numbers {a delay item without ngspice_ps fails} -body {
    whet::report::ngspice [case report-signoff-numbers.json] tt_025C_1v80 $cells
} -returnCodes error -match glob -result {*: item sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall: table_ps or ngspice_ps is missing}

test report-ngspice-garbled {a garbled ngspice number fails} -body {
    whet::report::ngspice [case report-signoff-garbled.json] tt_025C_1v80 $cells
} -returnCodes error -match glob -result {*: item sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall: ngspice_ps '1OO' is not a finite number}

test report-ngspice-negative {a table above a negative slowest state is a positive error over its size} -body {
    # (-11.0863 + 11.3301) / 11.3301 = +2.152%
    format %.3f [lindex [whet::report::ngspice [case report-signoff-negative.json] tt_025C_1v80 $cells] end 2]
} -result 2.152

test report-ngspice-senses {an item of one group of a non-unate pin pair names its sense, and is counted} -body {
    # (82 - 80) / 80 = +2.5% for cell_fall, (27 - 30) / 30 = -10% for rise_transition
    lmap row [whet::report::ngspice [case report-signoff-senses.json] tt_025C_1v80 $cells] {
        lreplace $row 2 2 [format %.1f [lindex $row 2]]
    }
} -result {{xor_adder cell_fall 2.5} {xor_adder rise_transition -10.0}}

test report-ngspice-sense-garbled {a sense other than ~neg or ~pos fails, naming the item} -body {
    whet::report::ngspice [case report-signoff-sense-garbled.json] tt_025C_1v80 $cells
} -returnCodes error -match glob -result {*: item sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/slew/A-Y~both/rise/between: name does not read as *}

# the command, on a copy of the project whose build holds the case files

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

set project [file join $scratch project]
file mkdir $project
foreach folder {bin lib cells spec corners} {
    file copy [file join $root $folder] [file join $project $folder]
}

proc signoff_files {configuration report {reference ""}} {
    set folder [file join $::project build signoff $configuration]
    file mkdir [file join $folder models]
    file copy -force [case $report] [file join $folder report.json]
    if {$reference ne ""} {
        file copy -force [case $reference] [file join $folder models reference.tt_025C_1v80.csv]
    }
}

test report-command-anchor {at a shipped corner both sources are printed, kit first} -body {
    signoff_files hd_anchor report-signoff.json report-kit.csv
    lassign [whet $project report tt_025C_1v80] code out err
    set lines [split $out \n]
    list $code $err [lindex $lines 0] [lsearch -all -inline -regexp $lines {^(kit|ngspice|furthest|inverter   cell_rise|class)}]
} -cleanup {
    file delete -force [file join $project build]
} -result {0 {} {report tt_025C_1v80: anchor corner, view plain, signoff configuration hd_anchor} {{kit: 100 (own - kit) / |kit| in %, from build/signoff/hd_anchor/models/reference.tt_025C_1v80.csv} {class      kind             <-50  -50  -45  -40  -35  -30  -25  -20  -15  -10   -5    0    5   10   15   20   25   30   35   40   45  >50} {inverter   cell_rise           1    1    1    0    0    0    0    0    0    0    0    1    0    0    0    0    0    0    0    0    2    1} {furthest: aoi_mux, |error| median 50.00%} {ngspice: 100 (table - slowest state) / |slowest state| in %, from build/signoff/hd_anchor/report.json} {class      kind             <-50  -50  -45  -40  -35  -30  -25  -20  -15  -10   -5    0    5   10   15   20   25   30   35   40   45  >50} {inverter   cell_rise           0    0    0    0    0    0    0    0    0    0    1    0    0    0    0    0    0    0    0    0    0    0} {furthest: aoi_mux, |error| median 30.00%}}}

test report-command-summary {each class's line gives its count, medians and p90} -body {
    signoff_files hd_anchor report-signoff.json report-kit.csv
    lassign [whet $project report tt_025C_1v80] code out err
    lsearch -all -inline [split $out \n] "inverter   count*"
} -cleanup {
    file delete -force [file join $project build]
} -result {{inverter   count 8, |error| median 47.50%, p90 50.00%, signed median +5.00%} {inverter   count 3, |error| median 5.00%, p90 10.00%, signed median +0.00%}}

test report-command-anchor-csv {at a shipped corner the reference CSV is needed} -body {
    signoff_files hd_anchor report-signoff.json
    whet $project report tt_025C_1v80
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {} {whet: reference table */build/signoff/hd_anchor/models/reference.tt_025C_1v80.csv is missing}}

test report-command-release {a new corner reads hd_corners' report.json alone, and only its own corner's items} -body {
    signoff_files hd_corners report-signoff.json
    lassign [whet $project report sf_025C_1v80] code out err
    set lines [split $out \n]
    list $code $err [lindex $lines 0] [lsearch -all -inline -regexp $lines {^(kit|ngspice|no entry|furthest|\S+ +count)}]
} -cleanup {
    file delete -force [file join $project build]
} -result {0 {} {report sf_025C_1v80: release corner, view plain, signoff configuration hd_corners} {{ngspice: 100 (table - slowest state) / |slowest state| in %, from build/signoff/hd_corners/report.json} {inverter   count 1, |error| median 100.00%, p90 100.00%, signed median +100.00%} {no entry for classes nand_nor, aoi_mux, xor_adder in this source} {furthest: inverter, |error| median 100.00%}}}

test report-command-partial {at a corner whose sources hold two classes, both blocks give those two and name the two lacking} -body {
    signoff_files hd_anchor report-signoff-partial.json report-kit-partial.csv
    lassign [whet $project report tt_025C_1v80] code out err
    set lines [split $out \n]
    list $code $err [lsearch -all -inline -regexp $lines {^(no entry|furthest|\S+ +count)}] \
        [lsort -unique [lmap line [lsearch -all -inline -regexp $lines {^\S+ +(cell|rise|fall)_}] {lindex $line 0}]]
} -cleanup {
    file delete -force [file join $project build]
} -result {0 {} {{inverter   count 2, |error| median 6.00%, p90 8.00%, signed median -2.00%} {nand_nor   count 1, |error| median 15.00%, p90 15.00%, signed median +15.00%} {no entry for classes aoi_mux, xor_adder in this source} {furthest: nand_nor, |error| median 15.00%} {inverter   count 1, |error| median 3.00%, p90 3.00%, signed median +3.00%} {nand_nor   count 1, |error| median 12.00%, p90 12.00%, signed median -12.00%} {no entry for classes aoi_mux, xor_adder in this source} {furthest: nand_nor, |error| median 12.00%}} {inverter nand_nor}}

test report-command-empty {a reference CSV without a row of any class fails with nothing printed} -body {
    signoff_files hd_anchor report-signoff-partial.json report-kit-empty.csv
    whet $project report tt_025C_1v80
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {} {whet: no class has an entry in the kit source (*/build/signoff/hd_anchor/models/reference.tt_025C_1v80.csv)}}

test report-command-no-corner {a report.json without an item of the corner fails} -body {
    signoff_files hd_corners report-signoff.json
    whet $project report fs_025C_1v80
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {} {whet: signoff report */build/signoff/hd_corners/report.json holds no delay or slew item of corner fs_025C_1v80}}

test report-command-nothing-printed {a failure in the second source prints nothing of the first} -body {
    signoff_files hd_anchor report-signoff-name.json report-kit.csv
    lassign [whet $project report tt_025C_1v80] code out err
    list $code $out
} -cleanup {
    file delete -force [file join $project build]
} -result {1 {}}

test report-command-unknown {a name that no spec gives and the kit does not ship is refused as no corner} -body {
    signoff_files hd_corners report-signoff.json
    whet $project report nokit_corner
} -cleanup {
    file delete -force [file join $project build]
} -match glob -result {1 {} {whet: no corner nokit_corner in */corners (specs *sf_025C_1v80, *tt_025C, *; corners *sf_025C_1v80, *tt_025C_1v50, tt_025C_1v20, *)}}

test report-command-spec {a spec name is refused, naming its corners} -body {
    signoff_files hd_corners report-signoff.json
    whet $project report tt_025C
} -cleanup {
    file delete -force [file join $project build]
} -result {1 {} {whet: whet report takes a corner, and tt_025C is a spec of the corners tt_025C_1v50, tt_025C_1v20}}

test report-command-view {-view extracted reads hd_extracted} -body {
    whet $project report tt_025C_1v80 -view extracted
} -match glob -result {1 {} {whet: reference table */build/signoff/hd_extracted/models/reference.tt_025C_1v80.csv is missing}}

file delete -force $scratch
cleanupTests
