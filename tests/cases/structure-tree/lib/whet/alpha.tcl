namespace eval alpha {
    variable defaults [dict create colour red]
}

proc alpha::make {} {
    return [dict create size 1 weight 2]
}

# size is written here and in beta
proc alpha::own {record} {
    return [dict get $record size]
}

# height and width are written in beta alone
proc alpha::foreign {record key} {
    # dict get $record depth
    set known [dict exists $record $key]
    set nowhere [dict exists $record unknown]
    list [dict get $record height] [expr {[dict get $record width] * 2}] $known $nowhere
}

proc alpha::later {record} {
    after idle "beta::tick"
    return [whet::beta::measure $record]
}

proc alpha::sixty {} {
    set value1 1
    set value2 2
    set value3 3
    set value4 4
    set value5 5
    set value6 6
    set value7 7
    set value8 8
    set value9 9
    set value10 10
    set value11 11
    set value12 12
    set value13 13
    set value14 14
    set value15 15
    set value16 16
    set value17 17
    set value18 18
    set value19 19
    set value20 20
    set value21 21
    set value22 22
    set value23 23
    set value24 24
    set value25 25
    set value26 26
    set value27 27
    set value28 28
    set value29 29
    set value30 30
    set value31 31
    set value32 32
    set value33 33
    set value34 34
    set value35 35
    set value36 36
    set value37 37
    set value38 38
    set value39 39
    set value40 40
    set value41 41
    set value42 42
    set value43 43
    set value44 44
    set value45 45
    set value46 46
    set value47 47
    set value48 48
    set value49 49
    set value50 50
    set value51 51
    set value52 52
    set value53 53
    set value54 54
    set value55 55
    set value56 56
    set value57 57
    set value58 58
}
