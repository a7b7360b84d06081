package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]
set bounds [whet::spec::load [file join $root spec whet.spec]]
set scratch [file join [temporaryDirectory] corner-[pid]]
file delete -force $scratch
file mkdir $scratch

proc spec_at {temperature supplies} {
    dict create spec probe process tt temperature $temperature supplies $supplies view plain
}

proc names {corners} {
    lmap corner $corners {dict get $corner name}
}

# empty files named like the kit's Liberty files
proc libdir {name files} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach file $files {
        close [open [file join $dir $file] w]
    }
    return $dir
}

# a folder of corner specs copied from the project and tests/cases, each under its new name
proc folder {name args} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach {from to} $args {
        file copy $from [file join $dir $to.corner]
    }
    return $dir
}

# a spec of TEXT written as NAME.corner in a folder of its own
proc written {folder name text} {
    set dir [file join $::scratch $folder]
    file mkdir $dir
    set path [file join $dir $name.corner]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# reading a spec

test corner-read-good {a spec reads into its dict} -body {
    whet::corner::read [file join $root corners tt_025C.corner]
} -result {spec tt_025C process tt temperature 25 supplies {1.5 1.2} view plain}

test corner-read-bad-key {an unknown key names file, line and key} -body {
    whet::corner::read [file join $cases corner-bad-key.corner]
} -returnCodes error -match glob -result {*corner-bad-key.corner:3: unknown key voltage *}

test corner-read-nokit {a spec naming a kit is refused, since a spec names none} -body {
    whet::corner::read [file join $cases corner-nokit.corner]
} -returnCodes error -match glob -result {*corner-nokit.corner:1: unknown key kit *}

test corner-read-supply-unit {a supply with a unit names file, line and key} -body {
    whet::corner::read [file join $cases corner-supply-unit.corner]
} -returnCodes error -match glob -result {*corner-supply-unit.corner:3: key supplies '1.8V' is not a decimal number}

test corner-read-missing-key {a missing key is named} -body {
    whet::corner::read [file join $cases corner-missing-key.corner]
} -returnCodes error -match glob -result {*corner-missing-key.corner: missing key view (the spec ends on line 3)}

test corner-read-repeated-key {a repeated key names both lines} -body {
    whet::corner::read [file join $cases corner-repeated-key.corner]
} -returnCodes error -match glob -result {*corner-repeated-key.corner:4: key temperature repeated, first on line 2}

test corner-read-zero-supply {a supply of zero is refused} -body {
    whet::corner::read [file join $cases corner-zero-supply.corner]
} -returnCodes error -match glob -result {*corner-zero-supply.corner:3: key supplies '0' is not a finite positive number}

test corner-read-temperature-word {a temperature that is not a number is refused} -body {
    whet::corner::read [file join $cases corner-temperature-word.corner]
} -returnCodes error -match glob -result {*corner-temperature-word.corner:2: key temperature 'hot' is not a decimal number}

test corner-read-supply-clash {two supplies with one name are refused} -body {
    whet::corner::read [file join $cases corner-supply-clash.corner]
} -returnCodes error -match glob -result {*corner-supply-clash.corner:3: key supplies: 1.80 and 1.8 both give tt_025C_1v80}

test corner-read-supply-tiny {a supply of 1 mV is refused, naming file, line and the lowest switching supply} -body {
    whet::corner::read [file join $cases corner-supply-tiny.corner]
} -returnCodes error -match glob -result {*corner-supply-tiny.corner:3: key supplies: 0.001 is below 0.09 V, the lowest supply at which inv_1, the simplest cell, switches at any process at -40, 25 or 125 C}

test corner-read-supply-below {a supply 10 mV below the lowest switching supply is refused} -body {
    whet::corner::read [file join $cases corner-supply-below.corner]
} -returnCodes error -match glob -result {*corner-supply-below.corner:3: key supplies: 0.08 is below 0.09 V, *}

test corner-read-supply-bound {the lowest switching supply and the highest the name carries are taken} -body {
    set spec [whet::corner::read [file join $cases ss_125C.corner]]
    list [dict get $spec supplies] [lmap corner [whet::corner::expand $spec $bounds] {dict get $corner name}]
} -result {{0.09 9.99} {ss_125C_0v09 ss_125C_9v99}}

test corner-read-supply-between {a supply between two 10 mV steps is refused, since its name would round it} -body {
    whet::corner::read [file join $cases corner-supply-between.corner]
} -returnCodes error -match glob -result {*corner-supply-between.corner:3: key supplies: 1.805 is not a whole number of 10 mV, so a corner name (1v80) can't carry it exactly}

test corner-read-supply-high {a supply past 9.99 V is refused, since the name has one digit of volts} -body {
    whet::corner::read [file join $cases corner-supply-high.corner]
} -returnCodes error -match glob -result {*corner-supply-high.corner:3: key supplies: 10.00 is above 9.99 V, the highest supply that a corner name (1v80) carries}

test corner-read-supply-exponent {a supply written with an exponent is taken at its value} -body {
    dict get [whet::corner::read [written exponent tt_025C "process tt\ntemperature 25\nsupplies 18e-1 1.2E0\nview plain"]] supplies
} -result {1.8 1.2}

test corner-read-temperature-fraction {a temperature of 24.5 C is refused, since a corner name carries whole degrees} -body {
    whet::corner::read [file join $cases corner-temperature-fraction.corner]
} -returnCodes error -match glob -result {*corner-temperature-fraction.corner:2: key temperature: 24.5 is not a whole number of degrees C, so a corner name (025C) can't carry it exactly}

test corner-read-temperature-huge {a temperature past the range of a number is refused with file and line} -body {
    whet::corner::read [written huge tt_025C_1v80 "process tt\ntemperature 1e999\nsupplies 1.80\nview plain"]
} -returnCodes error -match glob -result {*huge/tt_025C_1v80.corner:2: key temperature: 1e999 is not a whole number of degrees C, *}

test corner-read-temperature-whole {a whole temperature written with a point or an exponent reads as whole degrees} -body {
    list [dict get [whet::corner::read [file join $cases tt_025C_1v20.corner]] temperature] \
        [dict get [whet::corner::read [written exponent-temperature ff_n40C_1v95 "process ff\ntemperature -4.0e1\nsupplies 1.95\nview plain"]] temperature]
} -result {25 -40}

# the name of a spec

test corner-read-name-mismatch {a spec whose name does not match its contents is refused naming both} -body {
    set dir [folder mismatch [file join $cases corner-name-mismatch.corner] tt_080C_1v80]
    whet::corner::read [file join $dir tt_080C_1v80.corner]
} -returnCodes error -match glob -result {*mismatch/tt_080C_1v80.corner: its contents (ss, 100 C, 1.50 V) give the name ss_100C_1v50, not tt_080C_1v80}

test corner-read-name-forms {a spec of several supplies is named without a supply, and a spec of one with it} -body {
    set result {}
    foreach {folder name text} {
        several tt_025C_1v50 "process tt\ntemperature 25\nsupplies 1.50 1.20\nview plain"
        three tt_025C_1v60 "process tt\ntemperature 25\nsupplies 1.60 1.80 1.95\nview plain"
        one tt_025C "process tt\ntemperature 25\nsupplies 1.50\nview plain"
        cold ss_040C_1v60 "process ss\ntemperature -40\nsupplies 1.60\nview plain"
    } {
        catch {whet::corner::read [written $folder $name $text]} message
        lappend result [regsub {^.*/} $message ""]
    }
    set result
} -result {{tt_025C_1v50.corner: its contents (tt, 25 C, 1.50 and 1.20 V) give the name tt_025C, not tt_025C_1v50} {tt_025C_1v60.corner: its contents (tt, 25 C, 1.60, 1.80 and 1.95 V) give the name tt_025C, not tt_025C_1v60} {tt_025C.corner: its contents (tt, 25 C, 1.50 V) give the name tt_025C_1v50, not tt_025C} {ss_040C_1v60.corner: its contents (ss, -40 C, 1.60 V) give the name ss_n40C_1v60, not ss_040C_1v60}}

test corner-read-name-good {a spec named for its contents reads, in either form} -body {
    list [dict get [whet::corner::read [file join $cases sf_025C.corner]] spec] \
        [dict get [whet::corner::read [file join $cases tt_025C_1v80.corner]] spec] \
        [dict get [whet::corner::read [written good ss_n40C_1v60 "process ss\ntemperature -40\nsupplies 1.60\nview plain"]] spec]
} -result {sf_025C tt_025C_1v80 ss_n40C_1v60}

test corner-read-name-after-content {the name is checked after the contents, so a bad spec with a wrong name gets its own error} -body {
    set dir [folder order [file join $cases corner-bad-key.corner] tt_080C_1v80 \
        [file join $cases corner-temperature-fraction.corner] tt_025C_1v80 \
        [file join $cases corner-supply-clash.corner] tt_025C]
    lmap name {tt_080C_1v80 tt_025C_1v80 tt_025C} {
        catch {whet::corner::read [file join $dir $name.corner]} message
        regsub {^.*/} $message ""
    }
} -result {{tt_080C_1v80.corner:3: unknown key voltage (keys are process, temperature, supplies, view)} {tt_025C_1v80.corner:2: key temperature: 24.5 is not a whole number of degrees C, so a corner name (025C) can't carry it exactly} {tt_025C.corner:3: key supplies: 1.80 and 1.8 both give tt_025C_1v80}}

# names

test corner-name-kit {names follow the kit} -body {
    list [whet::corner::name sf 25 1.80] [whet::corner::name ss -40 1.28] [whet::corner::name ff 100 1.95] \
        [whet::corner::name tt 85 1.8] [whet::corner::name tt 0 1.2]
} -result {sf_025C_1v80 ss_n40C_1v28 ff_100C_1v95 tt_085C_1v80 tt_000C_1v20}

test corner-name-negative {negative and three-digit temperatures} -body {
    list [whet::corner::name ss -5 1.60] [whet::corner::name ss -100 1.60] [whet::corner::name ff 125 1.95] \
        [whet::corner::name ff 150 1.95] [whet::corner::name tt -0.0 1.80]
} -result {ss_n05C_1v60 ss_n100C_1v60 ff_125C_1v95 ff_150C_1v95 tt_000C_1v80}

test corner-name-between {a temperature between whole degrees or a supply between 10 mV steps has no name} -body {
    lmap {temperature supply} {125.5 1.60 -40.5 1.60 24.9 1.80 25 1.805 25 1.799} {
        catch {whet::corner::name ss $temperature $supply} message
        set message
    }
} -result {{corner name: temperature 125.5 C is not a whole number of degrees} {corner name: temperature -40.5 C is not a whole number of degrees} {corner name: temperature 24.9 C is not a whole number of degrees} {corner name: supply 1.805 V is not a whole number of 10 mV} {corner name: supply 1.799 V is not a whole number of 10 mV}}

test corner-name-supply {a supply just off its 10 mV step by floating point keeps its step} -body {
    list [whet::corner::name tt 25 1.15] [whet::corner::name tt 25 [expr {0.6 * 3}]] [whet::corner::name tt 25 0.29] \
        [whet::corner::name tt 25 0.9] [whet::corner::name tt 25 3.3] [whet::corner::name tt 25.0 1.8]
} -result {tt_025C_1v15 tt_025C_1v80 tt_025C_0v29 tt_025C_0v90 tt_025C_3v30 tt_025C_1v80}

test corner-name-spec {without a supply the name is that of a spec of several supplies} -body {
    list [whet::corner::name tt 25] [whet::corner::name ss -40] [whet::corner::name ff 100]
} -result {tt_025C ss_n40C ff_100C}

# expansion

test corner-expand-multi {a spec expands into one corner per supply} -body {
    set corners [whet::corner::expand [whet::corner::read [file join $cases sf_025C.corner]] $bounds]
    list [names $corners] [lmap corner $corners {dict get $corner supply}] \
        [dict get [lindex $corners 0] spec]
} -result {{sf_025C_1v60 sf_025C_1v80} {1.6 1.8} sf_025C}

test corner-expand-shape {an expanded corner carries every key} -body {
    lindex [whet::corner::expand [whet::corner::read [file join $root corners tt_025C.corner]] $bounds] 1
} -result {name tt_025C_1v20 spec tt_025C process tt temperature 25 supply 1.2 view plain extrapolation 0}

test corner-expand-bounds {the bounds themselves are inside} -body {
    list [dict get [lindex [whet::corner::expand [spec_at 125 1.80] $bounds] 0] extrapolation] \
        [dict get [lindex [whet::corner::expand [spec_at -40 1.80] $bounds] 0] extrapolation]
} -result {0 0}

test corner-expand-past {a degree past either bound is an extrapolation} -body {
    list [dict get [lindex [whet::corner::expand [spec_at 126 1.80] $bounds] 0] extrapolation] \
        [dict get [lindex [whet::corner::expand [spec_at -41 1.80] $bounds] 0] extrapolation]
} -result {1 1}

test corner-expand-no-bound {bounds without a temperature limit are refused} -body {
    whet::corner::expand [spec_at 25 1.80] {temperature_min_c -40}
} -returnCodes error -match glob -result {specification has no bound temperature_max_c *}

# shipped corners and duplicates

test corner-shipped-ccsnoise {a ccsnoise file folds into its base corner} -body {
    set dir [libdir fold {
        sky130_fd_sc_hd__ff_n40C_1v95.lib
        sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib
        sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib
        sky130_fd_sc_hd__ss_n40C_1v60.lib
        sky130_fd_sc_hd__tt_025C_1v80.lib
    }]
    whet::corner::shipped $dir
} -result {{name ff_n40C_1v95 process ff temperature -40 supply 1.95 file sky130_fd_sc_hd__ff_n40C_1v95.lib} {name ss_n40C_1v60 process ss temperature -40 supply 1.6 file sky130_fd_sc_hd__ss_n40C_1v60.lib} {name tt_025C_1v80 process tt temperature 25 supply 1.8 file sky130_fd_sc_hd__tt_025C_1v80.lib}}

test corner-shipped-noise-alone {a ccsnoise file without its base still names the corner} -body {
    names [whet::corner::shipped [libdir alone {sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib}]]
} -result {ss_n40C_1v60}

test corner-shipped-unparsable {a Liberty name out of the kit's pattern is an error} -body {
    whet::corner::shipped [libdir odd {sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__typical.lib}]
} -returnCodes error -match glob -result {shipped Liberty name sky130_fd_sc_hd__typical.lib in * is not *}

test corner-shipped-empty {a folder without Liberty files is an error} -body {
    whet::corner::shipped [libdir empty {}]
} -returnCodes error -match glob -result {no Liberty files in *empty}

test corner-shipped-kit {the kit ships tt_025C_1v80 and no ccsnoise corner} -body {
    set shipped [whet::corner::shipped [dict get [whet::kit::paths sky130_fd_sc_hd] libdir]]
    list [expr {"tt_025C_1v80" in [names $shipped]}] [llength $shipped] \
        [llength [lsearch -all -glob [concat {*}$shipped] *ccsnoise*]]
} -result {1 16 0}

set near {{name tt_025C_1v80 process tt temperature 25 supply 1.8 file tt.lib}}

test corner-duplicate-rule {at tt, 1.80 V and 25 C is the shipped corner, while 1.79 V at 25 C and 1.80 V at 26 C are new} -body {
    list [whet::corner::duplicate {process tt temperature 25 supply 1.80} $near] \
        [whet::corner::duplicate {process tt temperature 25 supply 1.79} $near] \
        [whet::corner::duplicate {process tt temperature 26 supply 1.80} $near]
} -result {tt.lib {} {}}

test corner-duplicate-steps {one 10 mV step or one degree to either side is a new corner} -body {
    list [whet::corner::duplicate {process tt temperature 25 supply 1.81} $near] \
        [whet::corner::duplicate {process tt temperature 24 supply 1.80} $near] \
        [whet::corner::duplicate {process tt temperature 26 supply 1.81} $near]
} -result {{} {} {}}

test corner-duplicate-float {a supply just off its 10 mV step by floating point is still the shipped corner} -body {
    list [whet::corner::duplicate [list process tt temperature 25 supply [expr {0.6 * 3}]] $near] \
        [whet::corner::duplicate {process tt temperature 25.0 supply 18e-1} $near]
} -result {tt.lib tt.lib}

test corner-duplicate-process {another process is never a duplicate} -body {
    whet::corner::duplicate {process ss temperature 25 supply 1.8} $near
} -result {}

test corner-duplicate-kit {specs at tt read from files: 1.80 V at 25 C is shipped by the kit, 1.79 V at 25 C and 1.80 V at 26 C are not} -body {
    set shipped [whet::corner::shipped [dict get [whet::kit::paths sky130_fd_sc_hd] libdir]]
    lmap name {tt_025C_1v80 tt_025C_1v79 tt_026C_1v80} {
        set corner [lindex [whet::corner::expand [whet::corner::read [file join $cases $name.corner]] $bounds] 0]
        list [dict get $corner name] [whet::corner::duplicate $corner $shipped]
    }
} -result {{tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib} {tt_025C_1v79 {}} {tt_026C_1v80 {}}}

test corner-duplicate-among-new {one shipped supply among new ones is found} -body {
    set shipped [whet::corner::shipped [dict get [whet::kit::paths sky130_fd_sc_hd] libdir]]
    set spec [whet::corner::read [file join $cases tt_025C.corner]]
    lmap corner [whet::corner::expand $spec $bounds] {
        list [dict get $corner name] [whet::corner::duplicate $corner $shipped]
    }
} -result {{tt_025C_1v60 {}} {tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib} {tt_025C_1v95 {}}}

# the project's specs

test corner-specs-project {every spec in corners/ reads and is new} -body {
    set shipped [whet::corner::shipped [dict get [whet::kit::paths sky130_fd_sc_hd] libdir]]
    set result {}
    foreach spec [whet::corner::specs [file join $root corners]] {
        foreach corner [whet::corner::expand $spec $bounds] {
            lappend result [dict get $corner name] [whet::corner::duplicate $corner $shipped]
        }
    }
    set result
} -result {ff_n40C_1v98 {} fs_025C_1v80 {} sf_025C_1v80 {} ss_125C_1v62 {} tt_025C_1v50 {} tt_025C_1v20 {} tt_085C_1v80 {}}

set clash [folder clash [file join $root corners tt_025C.corner] tt_025C \
    [file join $cases tt_025C_1v20.corner] tt_025C_1v20 \
    [file join $root corners sf_025C_1v80.corner] sf_025C_1v80]
set bad [folder bad [file join $cases corner-bad-key.corner] tt_bad \
    [file join $root corners sf_025C_1v80.corner] sf_025C_1v80]

# each spec's name with its error, or ok
proc verdicts {entries} {
    lmap entry $entries {
        list [dict get $entry spec] [expr {[dict exists $entry error] ? [dict get $entry error] : "ok"}]
    }
}

test corner-specs-clash {two specs giving one corner are both bad, and a third spec is not} -body {
    verdicts [whet::corner::specs $clash]
} -match glob -result {{sf_025C_1v80 ok} {tt_025C {corner tt_025C_1v20 comes from both *clash/tt_025C.corner and *clash/tt_025C_1v20.corner}} {tt_025C_1v20 {corner tt_025C_1v20 comes from both *clash/tt_025C.corner and *clash/tt_025C_1v20.corner}}}

test corner-specs-name-clash {a spec named as another spec's corner, but holding another, makes both bad} -body {
    set dir [folder named [file join $root corners tt_025C.corner] tt_025C \
        [file join $cases corner-name-clash.corner] tt_025C_1v20 \
        [file join $root corners sf_025C_1v80.corner] sf_025C_1v80]
    list [verdicts [whet::corner::specs $dir]] [catch {whet::corner::find $dir tt_025C_1v20 $bounds} message] $message
} -match glob -result {{{sf_025C_1v80 ok} {tt_025C {tt_025C_1v20 names both the spec *named/tt_025C_1v20.corner and a corner of *named/tt_025C.corner}} {tt_025C_1v20 {*named/tt_025C_1v20.corner: its contents (tt, 25 C, 1.60 V) give the name tt_025C_1v60, not tt_025C_1v20; tt_025C_1v20 names both the spec *named/tt_025C_1v20.corner and a corner of *named/tt_025C.corner}}} 1 {tt_025C_1v20 names both the spec *}}

test corner-specs-bad {a spec that does not read is kept with its error beside the good ones} -body {
    set entries [whet::corner::specs $bad]
    list [verdicts $entries] [lindex $entries 0]
} -match glob -result {{{sf_025C_1v80 ok} {tt_bad {*bad/tt_bad.corner:3: unknown key voltage *}}} {spec sf_025C_1v80 process sf temperature 25 supplies 1.8 view plain}}

test corner-find-low-supply {a spec with a supply below the lowest switching supply is bad, and asking for it fails with its file and line} -body {
    set dir [folder low [file join $cases corner-supply-tiny.corner] tt_025C_low \
        [file join $root corners sf_025C_1v80.corner] sf_025C_1v80]
    list [verdicts [whet::corner::specs $dir]] [catch {whet::corner::find $dir tt_025C_low $bounds} message] $message \
        [names [whet::corner::find $dir sf_025C_1v80 $bounds]]
} -match glob -result {{{sf_025C_1v80 ok} {tt_025C_low {*low/tt_025C_low.corner:3: key supplies: 0.001 is below 0.09 V, *}}} 1 {*low/tt_025C_low.corner:3: key supplies: 0.001 is below 0.09 V, *} sf_025C_1v80}

test corner-find-misnamed {a misnamed spec is bad beside a good one, and asking for it fails with its error} -body {
    set dir [folder misnamed [file join $cases corner-name-mismatch.corner] tt_080C_1v80 \
        [file join $root corners sf_025C_1v80.corner] sf_025C_1v80]
    list [verdicts [whet::corner::specs $dir]] [catch {whet::corner::find $dir tt_080C_1v80 $bounds} message] $message \
        [names [whet::corner::find $dir sf_025C_1v80 $bounds]] \
        [catch {whet::corner::find $dir ss_100C_1v50 $bounds} message] $message
} -match glob -result {{{sf_025C_1v80 ok} {tt_080C_1v80 {*misnamed/tt_080C_1v80.corner: its contents (ss, 100 C, 1.50 V) give the name ss_100C_1v50, not tt_080C_1v80}}} 1 {*misnamed/tt_080C_1v80.corner: its contents (ss, 100 C, 1.50 V) give the name ss_100C_1v50, not tt_080C_1v80} sf_025C_1v80 1 {no corner ss_100C_1v50 in *misnamed (specs sf_025C_1v80; corners sf_025C_1v80; bad specs tt_080C_1v80)}}

test corner-find-beside-bad {a good spec is found beside a bad one} -body {
    names [whet::corner::find $bad sf_025C_1v80 $bounds]
} -result {sf_025C_1v80}

test corner-find-bad {a bad spec, by its name or its corner's, fails with its error} -body {
    list [catch {whet::corner::find $bad tt_bad $bounds} message] $message \
        [catch {whet::corner::find $clash tt_025C_1v20 $bounds} message] $message \
        [catch {whet::corner::find $clash tt_025C_1v50 $bounds} message] $message
} -match glob -result {1 {*bad/tt_bad.corner:3: unknown key voltage *} 1 {corner tt_025C_1v20 comes from both *} 1 {corner tt_025C_1v20 comes from both *}}

test corner-find-unknown-bad {an unknown name lists the bad specs too} -body {
    whet::corner::find $bad tt_025C_1v80 $bounds
} -returnCodes error -match glob -result {no corner tt_025C_1v80 in *bad (specs sf_025C_1v80; corners sf_025C_1v80; bad specs tt_bad)}

test corner-find-all-bad {a folder of bad specs names them} -body {
    whet::corner::find [folder allbad [file join $cases corner-bad-key.corner] tt_bad] tt_025C_1v80 $bounds
} -returnCodes error -match glob -result {no corner tt_025C_1v80: *allbad holds no good corner spec (bad specs tt_bad)}

test corner-find-spec {a spec name gives all its corners} -body {
    names [whet::corner::find [file join $root corners] tt_025C $bounds]
} -result {tt_025C_1v50 tt_025C_1v20}

test corner-find-corner {an expanded name gives that corner} -body {
    names [whet::corner::find [file join $root corners] tt_025C_1v20 $bounds]
} -result {tt_025C_1v20}

test corner-find-unknown {an unknown name lists what exists} -body {
    whet::corner::find [file join $root corners] tt_025C_1v80 $bounds
} -returnCodes error -match glob -result {no corner tt_025C_1v80 in * (specs ff_n40C_1v98, *, tt_085C_1v80; corners ff_n40C_1v98, *, tt_025C_1v50, tt_025C_1v20, tt_085C_1v80)}

test corner-listing {the listing marks duplicates and extrapolations} -body {
    set shipped {
        {name tt_025C_1v80 process tt temperature 25 supply 1.8 file sky130_fd_sc_hd__tt_025C_1v80.lib}
    }
    set specs [list [whet::corner::read [file join $cases tt_025C.corner]] \
        [spec_at 126 1.80]]
    whet::corner::listing $shipped $specs $bounds
} -result {shipped
  tt_025C_1v80   sky130_fd_sc_hd__tt_025C_1v80.lib
spec tt_025C (plain)
  tt_025C_1v60   tt 25 C 1.60 V
  tt_025C_1v80   tt 25 C 1.80 V, duplicate of sky130_fd_sc_hd__tt_025C_1v80.lib
  tt_025C_1v95   tt 25 C 1.95 V
spec probe (plain)
  tt_126C_1v80   tt 126 C 1.80 V, extrapolation}

test corner-listing-bad {the listing shows a bad spec with its error in its place} -body {
    whet::corner::listing {} [whet::corner::specs $bad] $bounds
} -match glob -result {shipped
spec sf_025C_1v80 (plain)
  sf_025C_1v80   sf 25 C 1.80 V
spec tt_bad is bad: *bad/tt_bad.corner:3: unknown key voltage (keys are process, temperature, supplies, view)}

file delete -force $scratch
# the supply tag and its inverse

test corner-supply-tag-pair {a supply's tag gives the supply back, in both directions} -body {
    lmap supply {1.8 1.6 0.5 1.95 1.28 3.3} {
        set tag [whet::control::supply_tag $supply]
        list $tag [whet::control::tag_supply $tag] [whet::control::supply_tag [whet::control::tag_supply $tag]]
    }
} -result {{1v80 1.8 1v80} {1v60 1.6 1v60} {0v50 0.5 0v50} {1v95 1.95 1v95} {1v28 1.28 1v28} {3v30 3.3 3v30}}

test corner-supply-tag-garbled {a tag that is not volts and hundredths joined by v is refused} -body {
    lmap tag {1.80 v80 1v 1V80 {} 1v80x} {
        list [catch {whet::control::tag_supply $tag} message] $message
    }
} -result {{1 {supply tag '1.80' is not volts and hundredths joined by v (1v80)}} {1 {supply tag 'v80' is not volts and hundredths joined by v (1v80)}} {1 {supply tag '1v' is not volts and hundredths joined by v (1v80)}} {1 {supply tag '1V80' is not volts and hundredths joined by v (1v80)}} {1 {supply tag '' is not volts and hundredths joined by v (1v80)}} {1 {supply tag '1v80x' is not volts and hundredths joined by v (1v80)}}}

test corner-corner-name-tag {a corner name ends in its supply's tag} -body {
    lmap supply {1.8 1.6 1.95} {
        expr {[whet::corner::name tt 25 $supply] eq "tt_025C_[whet::control::supply_tag $supply]"}
    }
} -result {1 1 1}

cleanupTests
