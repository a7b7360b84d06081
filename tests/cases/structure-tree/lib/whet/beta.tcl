namespace eval ::whet::beta {
    proc measure {record} {
        dict set record height 3
        dict set record size 4
        return [dict replace $record width 5]
    }

    proc tick {} {
        return [list ::alpha::own [dict create size 6]]
    }

    proc sixtyone {} {
        lappend items 3
        lappend items 6
        lappend items 9
        lappend items 12
        lappend items 15
        lappend items 18
        lappend items 21
        lappend items 24
        lappend items 27
        lappend items 30
        lappend items 33
        lappend items 36
        lappend items 39
        lappend items 42
        lappend items 45
        lappend items 48
        lappend items 51
        lappend items 54
        lappend items 57
        lappend items 60
        lappend items 63
        lappend items 66
        lappend items 69
        lappend items 72
        lappend items 75
        lappend items 78
        lappend items 81
        lappend items 84
        lappend items 87
        lappend items 90
        lappend items 93
        lappend items 96
        lappend items 99
        lappend items 102
        lappend items 105
        lappend items 108
        lappend items 111
        lappend items 114
        lappend items 117
        lappend items 120
        lappend items 123
        lappend items 126
        lappend items 129
        lappend items 132
        lappend items 135
        lappend items 138
        lappend items 141
        lappend items 144
        lappend items 147
        lappend items 150
        lappend items 153
        lappend items 156
        lappend items 159
        lappend items 162
        lappend items 165
        lappend items 168
        lappend items 171
        lappend items 174
        lappend items 177
    }
}
