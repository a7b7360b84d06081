package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set chatter {
Circuit: * whet arc deck sky130_fd_sc_hd__inv_1 tt_025C_1v80
Doing analysis at TEMP = 25.000000 and TNOM = 25.000000
m_delay1            =  1.200000e-11 targ=  6.200000e-11 trig=  5.000000e-11
No. of Data Rows : 412
}

# clean output

test measure-parse-clean {measure lines are read among ngspice's chatter} -body {
    set text "$chatter\ncell_fall:1v80:A.Y.negative_unate:0:0 = 1.25E-11\n$chatter\ncmax:1v80:A.Y.negative_unate:0 = 5e-14\nslope:1v80:A.Y.negative_unate:0 = 4123.5\n"
    whet::measure::parse $text {cell_fall:1v80:A.Y.negative_unate:0:0 slope:1v80:A.Y.negative_unate:0 cmax:1v80:A.Y.negative_unate:0} inv_1@tt
} -result {cell_fall:1v80:A.Y.negative_unate:0:0 1.25e-11 cmax:1v80:A.Y.negative_unate:0 5e-14 slope:1v80:A.Y.negative_unate:0 4123.5}

test measure-parse-negative {a negative delay reads as a number} -body {
    whet::measure::parse "cell_rise:1v80:A.Y.negative_unate:0:48 = -3.5e-12\n" {cell_rise:1v80:A.Y.negative_unate:0:48} inv_1@tt
} -result {cell_rise:1v80:A.Y.negative_unate:0:48 -3.5e-12}

test measure-parse-leading-zero {a leading zero still reads as a decimal number} -body {
    whet::measure::parse "a:1 = 010\n" {a:1} deck
} -result {a:1 10.0}

test measure-parse-nothing-expected {no expected names and no measure lines give an empty dict} -body {
    whet::measure::parse $chatter {} deck
} -result {}

# failures

test measure-parse-failed {a failed measure names the deck and the measure} -body {
    whet::measure::parse "a:1 = 1e-12\nb:1 = failed\n" {a:1 b:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: measure b:1 failed}

test measure-parse-missing {a missing measure gives the count and its name} -body {
    whet::measure::parse "$chatter\na:1 = 1e-12\n" {a:1 b:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: 1 measures missing: b:1}

test measure-parse-missing-many {past five missing names the rest are counted} -body {
    whet::measure::parse "" {a:1 a:2 a:3 a:4 a:5 a:6 a:7} inv_1@tt
} -returnCodes error -result {inv_1@tt: 7 measures missing: a:1, a:2, a:3, a:4, a:5, and 2 more}

test measure-parse-missing-cap {five missing names are all listed, and a sixth is counted} -body {
    list [catch {whet::measure::parse "a:0 = 1\n" {a:0 a:1 a:2 a:3 a:4 a:5} inv_1@tt} five] $five \
        [catch {whet::measure::parse "" {a:1 a:2 a:3 a:4 a:5 a:6} inv_1@tt} six] $six
} -result {1 {inv_1@tt: 5 measures missing: a:1, a:2, a:3, a:4, a:5} 1 {inv_1@tt: 6 measures missing: a:1, a:2, a:3, a:4, a:5, and 1 more}}

test measure-parse-twice {a repeated name names the deck, the measure and the line} -body {
    whet::measure::parse "a:1 = 1e-12\nb:1 = 2e-12\na:1 = 1e-12\n" {a:1 b:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: a:1 is printed twice (line 3)}

test measure-parse-text {text in place of a number is refused} -body {
    whet::measure::parse "a:1 = 1.2e-11 targ=6e-11\n" {a:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: line 1: measure a:1 '1.2e-11 targ=6e-11' is not a finite number}

test measure-parse-empty-value {an empty value is refused} -body {
    whet::measure::parse "a:1 = \n" {a:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: line 1: measure a:1 '' is not a finite number}

test measure-parse-nan {nan is refused} -body {
    whet::measure::parse "a:1 = nan\n" {a:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: line 1: measure a:1 'nan' is not a finite number}

test measure-parse-minus-nan {-nan is refused} -body {
    whet::measure::parse "a:1 = -nan\n" {a:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: line 1: measure a:1 '-nan' is not a finite number}

test measure-parse-inf {inf and -Inf are refused} -body {
    list [catch {whet::measure::parse "a:1 = inf\n" {a:1} inv_1@tt} first] $first \
        [catch {whet::measure::parse "a:1 = -Inf\n" {a:1} inv_1@tt} second] $second
} -result {1 {inv_1@tt: line 1: measure a:1 'inf' is not a finite number} 1 {inv_1@tt: line 1: measure a:1 '-Inf' is not a finite number}}

test measure-parse-overflow {a number past the double range is refused} -body {
    whet::measure::parse "a:1 = 1e999\n" {a:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: line 1: measure a:1 '1e999' is not a finite number}

test measure-parse-unexpected {a colon name the deck does not measure is refused} -body {
    whet::measure::parse "a:1 = 1e-12\nc:9 = 2e-12\n" {a:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: line 2 prints c:9, which the deck does not measure}

test measure-parse-garbled {a line cut inside a measure name is refused, not skipped} -body {
    whet::measure::parse "cell_fall:1v80:A.Y.negative_unate:0:0 = 1e-11\ncell_rise:1v80:A.Y.negative_unate:0:\n" \
        {cell_fall:1v80:A.Y.negative_unate:0:0 cell_rise:1v80:A.Y.negative_unate:0:0} inv_1@tt
} -returnCodes error -result {inv_1@tt: line 2 is garbled: 'cell_rise:1v80:A.Y.negative_unate:0:'}

test measure-parse-garbled-ac {a capacitance line cut inside its name is refused, not skipped} -body {
    whet::measure::parse "cin:1v80:A.Y.negative_unate:0 = 2.05e-15\ncpar:1v80:A.\n" {cin:1v80:A.Y.negative_unate:0 cpar:1v80:A.Y:0} inv_1@tt
} -returnCodes error -result {inv_1@tt: line 2 is garbled: 'cpar:1v80:A.'}

test measure-parse-ac-failed {a failed capacitance names its measure} -body {
    whet::measure::parse "cin:1v80:A.Y.negative_unate:0 = 2.05e-15\ncpar:1v80:A.Y:1 = failed\n" {cin:1v80:A.Y.negative_unate:0 cpar:1v80:A.Y:1} inv_1@tt
} -returnCodes error -result {inv_1@tt: measure cpar:1v80:A.Y:1 failed}

# names, made and read back by the same pair of procedures

test measure-name-forms {each form of name reads back to the fields it was made from} -body {
    lmap name [list \
        [whet::measure::name cell_rise 1v80 A1.Y.negative_unate 2 34] \
        [whet::measure::name charge_fall 1v60 B.X.positive_unate 0 5] \
        [whet::measure::name slope 1v80 A.Y.negative_unate 3] \
        [whet::measure::name cmax 1v60 C1.X.positive_unate 12] \
        [whet::measure::name level 1v80 Y 31]] {
        list $name [whet::measure::fields $name]
    }
} -result {{cell_rise:1v80:A1.Y.negative_unate:2:34 {kind cell_rise tag 1v80 input A1 output Y timing_sense negative_unate state 2 point 34}} {charge_fall:1v60:B.X.positive_unate:0:5 {kind charge_fall tag 1v60 input B output X timing_sense positive_unate state 0 point 5}} {slope:1v80:A.Y.negative_unate:3 {kind slope tag 1v80 input A output Y timing_sense negative_unate state 3}} {cmax:1v60:C1.X.positive_unate:12 {kind cmax tag 1v60 input C1 output X timing_sense positive_unate state 12}} {level:1v80:Y:31 {kind level tag 1v80 output Y vector 31}}}

test measure-arc {a timing group's arc name holds its input, output and sense, and reads back to them} -body {
    set group {input S output Y timing_sense positive_unate states {}}
    set name [whet::measure::name cell_fall 1v80 [whet::measure::group_key $group] 0 3]
    list [whet::measure::group_key $group] [whet::measure::group_key [whet::measure::fields $name]] [whet::measure::label [whet::measure::group_key $group]]
} -result {S.Y.positive_unate S.Y.positive_unate {S to Y positive_unate}}

test measure-arc-senses {the two senses of one pin pair make two names} -body {
    list [whet::measure::name cell_rise 1v80 A.Y.negative_unate 0 1] [whet::measure::name cell_rise 1v80 A.Y.positive_unate 0 1]
} -result {cell_rise:1v80:A.Y.negative_unate:0:1 cell_rise:1v80:A.Y.positive_unate:0:1}

test measure-name-loop {a block's loop variables may stand for the indices} -body {
    list [whet::measure::name cell_fall 1v80 A.Y.negative_unate 0 {$k}] [whet::measure::name level 1v80 Y {$k}]
} -result {{cell_fall:1v80:A.Y.negative_unate:0:$k} {level:1v80:Y:$k}}

test measure-name-count {a name with the wrong number of fields is not made} -body {
    list [catch {whet::measure::name cell_rise 1v80 A.Y.negative_unate 0} first] $first \
        [catch {whet::measure::name slope 1v80 A.Y.negative_unate 0 3} second] $second \
        [catch {whet::measure::name level 1v80 Y} third] $third
} -result {1 {measure name: cell_rise takes an arc and its sense, a side state and a point, got 'A.Y.negative_unate 0'} 1 {measure name: slope takes an arc and its sense and a side state, got 'A.Y.negative_unate 0 3'} 1 {measure name: level takes an output and a vector, got 'Y'}}

test measure-name-pin {a pin that would break the fields is not named} -body {
    list [catch {whet::measure::name cell_rise 1v80 A.B.Y.negative_unate 0 1} first] $first \
        [catch {whet::measure::name cell_rise 1v80 A-B.Y.negative_unate 0 1} second] $second
} -result {1 {measure name: arc 'A.B.Y.negative_unate' is not INPUT.OUTPUT.SENSE} 1 {measure name: input 'A-B' is not a plain name}}

test measure-name-sense {an arc without its sense, or with non_unate or another word, is not named} -body {
    lmap arc {A.Y A.Y.non_unate A.Y.unate A.Y.positive_unate.x} {
        catch {whet::measure::name cell_rise 1v80 $arc 0 1} message
        set message
    }
} -result {{measure name: arc 'A.Y' is not INPUT.OUTPUT.SENSE} {measure name: arc 'A.Y.non_unate' has sense 'non_unate', not negative_unate or positive_unate} {measure name: arc 'A.Y.unate' has sense 'unate', not negative_unate or positive_unate} {measure name: arc 'A.Y.positive_unate.x' is not INPUT.OUTPUT.SENSE}}

test measure-fields-missing {a name with a missing field is refused} -body {
    list [catch {whet::measure::fields cell_rise:1v80:A.Y.negative_unate:0} first] $first \
        [catch {whet::measure::fields cmax:1v80:A.Y.negative_unate} second] $second \
        [catch {whet::measure::fields level:1v80:Y} third] $third
} -result {1 {measure cell_rise:1v80:A.Y.negative_unate:0 has 4 fields, cell_rise has 5} 1 {measure cmax:1v80:A.Y.negative_unate has 3 fields, cmax has 4} 1 {measure level:1v80:Y has 3 fields, level has 4}}

test measure-fields-extra {a name with an extra field is refused} -body {
    list [catch {whet::measure::fields cell_rise:1v80:A.Y.negative_unate:0:3:1} first] $first \
        [catch {whet::measure::fields intercept:1v80:A.Y.negative_unate:0:1} second] $second \
        [catch {whet::measure::fields level:1v80:Y:3:1} third] $third
} -result {1 {measure cell_rise:1v80:A.Y.negative_unate:0:3:1 has 6 fields, cell_rise has 5} 1 {measure intercept:1v80:A.Y.negative_unate:0:1 has 5 fields, intercept has 4} 1 {measure level:1v80:Y:3:1 has 5 fields, level has 4}}

test measure-fields-garbled {an index that is not a number, a name with no arc or no sense and an unknown kind are refused} -body {
    list [catch {whet::measure::fields cell_rise:1v80:A.Y.negative_unate:0:x} first] $first \
        [catch {whet::measure::fields cell_rise:1v80:AY:0:3} second] $second \
        [catch {whet::measure::fields cell_rise:1v80:A.Y:0:3} third] $third \
        [catch {whet::measure::fields delay:1v80:A.Y.negative_unate:0:3} fourth] $fourth \
        [catch {whet::measure::fields level:1v80:Y:x} fifth] $fifth
} -result {1 {measure cell_rise:1v80:A.Y.negative_unate:0:x has 'x' where an index belongs} 1 {measure cell_rise:1v80:AY:0:3 names no arc INPUT.OUTPUT.SENSE} 1 {measure cell_rise:1v80:A.Y:0:3 names no arc INPUT.OUTPUT.SENSE} 1 {measure delay:1v80:A.Y.negative_unate:0:3 has an unknown kind} 1 {measure level:1v80:Y:x has 'x' where an index belongs}}

test measure-fields-empty {a name with an empty field is refused} -body {
    list [catch {whet::measure::fields slope:1v80:A.Y.negative_unate:} first] $first \
        [catch {whet::measure::fields cell_rise::A.Y.negative_unate:0:3} second] $second
} -result {1 {measure slope:1v80:A.Y.negative_unate: has an empty or garbled field ''} 1 {measure cell_rise::A.Y.negative_unate:0:3 has an empty or garbled field ''}}

test measure-name-index {an index that is neither a number nor a loop variable is not named} -body {
    whet::measure::name cmax 1v80 A.Y.negative_unate 07
} -returnCodes error -result {measure name: index '07' is neither a number nor a loop variable}

test measure-name-ac {an input capacitance is named by its group and side state and C_par by its arc and the level of its input} -body {
    lmap name [list [whet::measure::name cin 1v80 B.Y.positive_unate 2] [whet::measure::name cpar 1v60 A.Y 0] [whet::measure::name cpar 1v80 A.Y 1]] {
        list $name [whet::measure::fields $name]
    }
} -result {{cin:1v80:B.Y.positive_unate:2 {kind cin tag 1v80 input B output Y timing_sense positive_unate state 2}} {cpar:1v60:A.Y:0 {kind cpar tag 1v60 input A output Y level 0}} {cpar:1v80:A.Y:1 {kind cpar tag 1v80 input A output Y level 1}}}

test measure-name-ac-count {a capacitance name with the wrong number of fields is not made} -body {
    list [catch {whet::measure::name cin 1v80 A.Y.negative_unate} first] $first \
        [catch {whet::measure::name cpar 1v80 A.Y 0 1} second] $second \
        [catch {whet::measure::name cpar 1v80 A.Y.negative_unate 0} third] $third
} -result {1 {measure name: cin takes an arc and its sense and a side state, got 'A.Y.negative_unate'} 1 {measure name: cpar takes an arc and an input level, got 'A.Y 0 1'} 1 {measure name: arc 'A.Y.negative_unate' is not INPUT.OUTPUT}}

test measure-name-cpar-level {a level just past 1 is not named} -body {
    list [catch {whet::measure::name cpar 1v80 A.Y 2} first] $first [catch {whet::measure::name cpar 1v80 A.Y {$k}} second] $second
} -result {1 {measure name: cpar holds its input at level 0 or 1, not '2'} 1 {measure name: cpar holds its input at level 0 or 1, not '$k'}}

test measure-fields-ac {a capacitance name with a missing, extra or garbled field is refused} -body {
    lmap name {cin:1v80:A.Y.negative_unate cpar:1v80:A.Y:0:1 cin:1v80:A.Y.negative_unate:x cin:1v80:A.Y:0 cpar:1v80:A.Y.negative_unate:0 cpar:1v80:A.Y:2 cpar::A.Y:0} {
        catch {whet::measure::fields $name} message
        set message
    }
} -result {{measure cin:1v80:A.Y.negative_unate has 3 fields, cin has 4} {measure cpar:1v80:A.Y:0:1 has 5 fields, cpar has 4} {measure cin:1v80:A.Y.negative_unate:x has 'x' where an index belongs} {measure cin:1v80:A.Y:0 names no arc INPUT.OUTPUT.SENSE} {measure cpar:1v80:A.Y.negative_unate:0 names no arc INPUT.OUTPUT} {measure cpar:1v80:A.Y:2 has level '2', cpar holds its input at 0 or 1} {measure cpar::A.Y:0 has an empty or garbled field ''}}

test measure-fields-loop {a loop variable left in a printed name is refused} -body {
    whet::measure::fields {cell_rise:1v80:A.Y.negative_unate:0:$k}
} -returnCodes error -result {measure cell_rise:1v80:A.Y.negative_unate:0:$k has an empty or garbled field '$k'}

cleanupTests
