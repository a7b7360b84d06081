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
        set value59 59
    }
}
