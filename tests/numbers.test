package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

# the outcome of a check, as 0 and the value or 1 and the message
proc checked {command args} {
    set failed [catch {whet::numbers::$command {*}$args} result]
    list $failed $result
}

# forms

test numbers-decimal-forms {decimal text with or without a point or exponent is taken} -body {
    lmap text {025 -040 08.5 .5 5. +1E-3 1e999} {whet::numbers::is_decimal $text}
} -result {1 1 1 1 1 1 1}

test numbers-decimal-refused {hex, units, NaN, Inf, blanks and a bare exponent are refused} -body {
    lmap text {0x10 1.8V NaN Inf -inf "" " 1" 1e . 1,5} {whet::numbers::is_decimal $text}
} -result {0 0 0 0 0 0 0 0 0 0}

test numbers-unpadded {a zero before another leading digit is refused, since expr reads 010 as octal} -body {
    list [lmap text {0 -0.0 0.5 10 1e-12 .5 +7.} {whet::numbers::is_unpadded $text}] \
        [lmap text {010 00.5 025 -07 0x1f nan} {whet::numbers::is_unpadded $text}]
} -result {{1 1 1 1 1 1 1} {0 0 0 0 0 0}}

test numbers-decimal-value {a leading zero is decimal, a whole number stays whole and a fraction reads as a double} -body {
    list [whet::numbers::decimal x 025] [whet::numbers::decimal x -040] [whet::numbers::decimal x 08.5] [whet::numbers::decimal x 2] \
        [whet::numbers::decimal x 1.80]
} -result {25 -40 8.5 2 1.8}

test numbers-decimal-garbled {a word, an empty text and NaN are refused, naming the argument and quoting the text} -body {
    list [checked decimal "spec.spec:2: beta_ps" two] [checked decimal temperature ""] [checked decimal supply NaN]
} -result {{1 {spec.spec:2: beta_ps 'two' is not a decimal number}} {1 {temperature '' is not a decimal number}} {1 {supply 'NaN' is not a decimal number}}}

test numbers-real {decimal text reads as a double} -body {
    list [whet::numbers::real 10] [whet::numbers::real 010] [whet::numbers::real 1e999]
} -result {10.0 10.0 Inf}

# finite

test numbers-finite-limit {the largest double is finite, and the next text past it is not} -body {
    list [checked finite x 1.7976931348623157e308] [checked finite x -1.7976931348623157e308] \
        [checked finite x 1.7976931348623159e308] [checked finite x -1.8e308]
} -result {{0 1.7976931348623157e308} {0 -1.7976931348623157e308} {1 {x '1.7976931348623159e308' is not a finite number}} {1 {x '-1.8e308' is not a finite number}}}

test numbers-finite-garbled {a word, an empty value, NaN and both infinities are refused} -body {
    lmap value {abc "" NaN -nan Inf -Inf} {checked finite "effort file value" $value}
} -result {{1 {effort file value 'abc' is not a finite number}} {1 {effort file value '' is not a finite number}} {1 {effort file value 'NaN' is not a finite number}} {1 {effort file value '-nan' is not a finite number}} {1 {effort file value 'Inf' is not a finite number}} {1 {effort file value '-Inf' is not a finite number}}}

test numbers-finite-forms {a double may be hex, decimal text may be padded, unpadded text may be neither} -body {
    list [checked finite x 0x10] [checked finite x 0x10 decimal] [checked finite x 010 decimal] \
        [checked finite x 010 unpadded] [checked finite x 1e308 decimal] [checked finite x 1e309 decimal]
} -result {{0 0x10} {1 {x '0x10' is not a finite number}} {0 010} {1 {x '010' is not a finite number}} {0 1e308} {1 {x '1e309' is not a finite number}}}

test numbers-finite-form-unknown {a form that is not known is refused} -body {
    whet::numbers::finite x 1 octal
} -returnCodes error -result {number form 'octal' is not one of double, decimal, unpadded}

# positive

test numbers-positive-limit {the least positive double is taken, zero and the least negative are refused} -body {
    list [checked positive x 4.9e-324] [checked positive x 0] [checked positive x -0.0] [checked positive x -4.9e-324]
} -result {{0 4.9e-324} {1 {x '0' is not a finite positive number}} {1 {x '-0.0' is not a finite positive number}} {1 {x '-4.9e-324' is not a finite positive number}}}

test numbers-positive-garbled {a word, an empty value, NaN and Inf are refused} -body {
    lmap value {1.5fF "" NaN Inf} {checked positive "the ring's load" $value}
} -result {{1 {the ring's load '1.5fF' is not a finite positive number}} {1 {the ring's load '' is not a finite positive number}} {1 {the ring's load 'NaN' is not a finite positive number}} {1 {the ring's load 'Inf' is not a finite positive number}}}

test numbers-positive-unpadded {unpadded text is judged by the value it reads as} -body {
    list [checked positive area 0.001 unpadded] [checked positive area -0.0001 unpadded] [checked positive area 1e999 unpadded]
} -result {{0 0.001} {1 {area '-0.0001' is not a finite positive number}} {1 {area '1e999' is not a finite positive number}}}

# zero or more

test numbers-nonnegative-limit {zero is taken and the least negative double is refused} -body {
    list [checked nonnegative p_inv 0] [checked nonnegative p_inv -0.0] [checked nonnegative p_inv -4.9e-324] \
        [checked nonnegative p_inv 1.7976931348623157e308]
} -result {{0 0} {0 -0.0} {1 {p_inv '-4.9e-324' is not a finite number of zero or more}} {0 1.7976931348623157e308}}

test numbers-nonnegative-garbled {a word, an empty value, NaN and Inf are refused} -body {
    lmap value {x "" NaN Inf} {lindex [checked nonnegative p_inv $value] 0}
} -result {1 1 1 1}

# between

test numbers-between-limits {both limits are taken and a value just past either is refused} -body {
    list [checked between vih 0 0 1.8] [checked between vih 1.8 0 1.8] [checked between vih -1e-12 0 1.8] \
        [checked between vih 1.8000000001 0 1.8]
} -result {{0 0} {0 1.8} {1 {vih '-1e-12' is not a number from 0 to 1.8}} {1 {vih '1.8000000001' is not a number from 0 to 1.8}}}

test numbers-between-garbled {a word, an empty value, NaN and Inf are refused} -body {
    lmap value {0.7x "" NaN Inf} {checked between vil $value 0 1.8}
} -result {{1 {vil '0.7x' is not a number from 0 to 1.8}} {1 {vil '' is not a number from 0 to 1.8}} {1 {vil 'NaN' is not a number from 0 to 1.8}} {1 {vil 'Inf' is not a number from 0 to 1.8}}}

cleanupTests
