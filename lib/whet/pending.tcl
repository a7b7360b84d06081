namespace eval pending {
    # accuracy check keys
    variable accuracy {{^[^:\s]+:(arcs|reference)(:|$)} {^check:}}
}

proc pending::read {path} {
    if {![file readable $path]} {
        error "pending list $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    # key and reason rows
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: a row needs a key and a reason, got '$line'"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

proc pending::accuracy {rows} {
    variable accuracy
    set found {}
    foreach row $rows {
        foreach pattern $accuracy {
            if {[regexp $pattern [lindex $row 0]]} {
                lappend found $row
                break
            }
        }
    }
    return $found
}

# a row whose key holds a pattern would excuse every future miss it matches
proc pending::patterns {rows} {
    set found {}
    foreach row $rows {
        if {[string first * [lindex $row 0]] >= 0} {
            lappend found $row
        }
    }
    return $found
}
