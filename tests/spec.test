package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set cases [file join $root tests cases]

test spec-load-project {the project's bounds load as numbers} -body {
    set bounds [whet::spec::load [file join $root spec whet.spec]]
    list [whet::spec::get $bounds temperature_min_c] [whet::spec::get $bounds temperature_max_c] \
        [whet::spec::get $bounds unseen_stage_pct] [whet::spec::get $bounds noise_margin_mv]
} -result {-40 125 5 10}

test spec-load-comments {comments and blank lines are skipped} -body {
    whet::spec::load [file join $cases spec-comments.spec]
} -result {alpha_pct 5 beta_ps 2 gamma_mv -15.0}

test spec-load-garbled {a line with two values names file and line} -body {
    whet::spec::load [file join $cases spec-garbled.spec]
} -returnCodes error -match glob -result {*spec-garbled.spec:2: expected "key number", got "beta_ps 2 3"}

test spec-load-word {a word for a number names file, line and key} -body {
    whet::spec::load [file join $cases spec-not-number.spec]
} -returnCodes error -match glob -result {*spec-not-number.spec:2: beta_ps 'two' is not a decimal number}

test spec-load-unit {a number with a unit is refused} -body {
    whet::spec::load [file join $cases spec-unit.spec]
} -returnCodes error -match glob -result {*spec-unit.spec:2: beta_ps '2%' is not a decimal number}

test spec-load-repeated {a repeated key names both lines} -body {
    whet::spec::load [file join $cases spec-repeated.spec]
} -returnCodes error -match glob -result {*spec-repeated.spec:2: key key repeated, first on line 1}

test spec-load-missing-file {a missing file is an error} -body {
    whet::spec::load [file join $cases spec-absent.spec]
} -returnCodes error -match glob -result {cannot read specification *spec-absent.spec*}

test spec-get-missing {a missing bound is an error naming it} -body {
    whet::spec::get {alpha_pct 5} ring_pct
} -returnCodes error -result {specification has no bound ring_pct (it has alpha_pct)}

cleanupTests
