namespace eval ::whet::spec {
    namespace export get load
    namespace path ::whet
}

proc spec::load {path} {
    # key and number per line
    set bounds [dict create]
    foreach row [files::key_lines $path specification] {
        lassign $row number key value
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key] || [regexp {\s} $value]} {
            error "$path:$number: expected \"key number\", got \"$key $value\""
        }
        dict set bounds $key [numbers::decimal "$path:$number: $key" $value]
    }
    return $bounds
}

proc spec::get {bounds key} {
    if {![dict exists $bounds $key]} {
        error "specification has no bound $key (it has [join [lsort [dict keys $bounds]] {, }])"
    }
    return [dict get $bounds $key]
}
