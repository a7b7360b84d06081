namespace eval spec {}

# refuse units, hex, Inf, NaN
proc spec::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# scan rather than expr, because expr reads 025 as octal
proc spec::number {text} {
    if {![spec::is_number $text]} {
        error "\"$text\" is not a plain number"
    }
    if {[regexp {^[-+]?[0-9]+$} $text]} {
        scan $text %lld value
    } else {
        scan $text %f value
    }
    return $value
}

proc spec::load {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read specification $path: $channel"
    }
    set text [read $channel]
    close $channel

    # key and number per line
    set bounds [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)[ \t]+([^ \t]+)$} $line -> key value]} {
            error "$path:$number: expected \"key number\", got \"$line\""
        }
        if {![spec::is_number $value]} {
            error "$path:$number: $key: \"$value\" is not a plain number"
        }
        # no repeated key
        if {[dict exists $lines $key]} {
            error "$path:$number: $key repeated, first on line [dict get $lines $key]"
        }
        dict set lines $key $number
        dict set bounds $key [spec::number $value]
    }
    return $bounds
}

proc spec::get {bounds key} {
    if {![dict exists $bounds $key]} {
        error "specification has no bound $key (it has [join [lsort [dict keys $bounds]] {, }])"
    }
    return [dict get $bounds $key]
}
