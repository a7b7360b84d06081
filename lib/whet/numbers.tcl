namespace eval ::whet::numbers {
    namespace export between decimal finite is_decimal nonnegative positive real
    namespace path ::whet
    variable largest 1.7976931348623157e308
    variable forms {double decimal unpadded}
}

# decimal text only, because expr reads 025 as octal and takes hex, Inf and NaN as numbers
proc numbers::is_decimal {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# decimal text that expr reads as written, with no zero before another leading digit
proc numbers::is_unpadded {text} {
    regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# the value of decimal text, by scan rather than expr, because expr reads 025 as octal
proc numbers::decimal {label text} {
    if {![numbers::is_decimal $text]} {
        error "$label '$text' is not a decimal number"
    }
    if {[regexp {^[-+]?[0-9]+$} $text]} {
        scan $text %lld value
    } else {
        scan $text %f value
    }
    return $value
}

# decimal text as a double
proc numbers::real {text} {
    scan $text %e value
    return $value
}

# a double is Tcl's own number, as a computed value is. Decimal and unpadded texts come from
# files and are judged by the value they read as, so 1e999 is not finite.
proc numbers::is_finite {value {form double}} {
    variable largest
    switch -- $form {
        double {
            if {![string is double -strict $value]} {
                return 0
            }
        }
        decimal {
            if {![numbers::is_decimal $value]} {
                return 0
            }
            set value [numbers::real $value]
        }
        unpadded {
            if {![numbers::is_unpadded $value]} {
                return 0
            }
            set value [numbers::real $value]
        }
        default {
            variable forms
            error "number form '$form' is not one of [join $forms {, }]"
        }
    }
    expr {$value == $value && abs($value) <= $largest}
}

# checks, each returning the value as given

proc numbers::finite {label value {form double}} {
    if {![numbers::is_finite $value $form]} {
        error "$label '$value' is not a finite number"
    }
    return $value
}

proc numbers::positive {label value {form double}} {
    if {![numbers::is_finite $value $form] || !([numbers::value $value $form] > 0)} {
        error "$label '$value' is not a finite positive number"
    }
    return $value
}

proc numbers::nonnegative {label value {form double}} {
    if {![numbers::is_finite $value $form] || !([numbers::value $value $form] >= 0)} {
        error "$label '$value' is not a finite number of zero or more"
    }
    return $value
}

# LOW and HIGH included
proc numbers::between {label value low high {form double}} {
    if {![numbers::is_finite $value $form]
            || !([numbers::value $value $form] >= $low && [numbers::value $value $form] <= $high)} {
        error "$label '$value' is not a number from $low to $high"
    }
    return $value
}

proc numbers::value {value form} {
    if {$form eq "double"} {
        return $value
    }
    return [numbers::real $value]
}
