package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require whet

set table [file join $root cells sky130_fd_sc_hd.cells]
set cases [file join $root tests cases]
set cells [whet::cell::load $table]

proc entry {name} {
    return [dict get $::cells sky130_fd_sc_hd__$name]
}

# one {output input timing_sense states} row per arc
proc summary {name} {
    set rows {}
    foreach arc [whet::cell::arcs [entry $name]] {
        lappend rows [list [dict get $arc output] [dict get $arc input] \
            [dict get $arc timing_sense] [llength [dict get $arc states]]]
    }
    return $rows
}

# output over every vector of the sorted inputs
proc truth {function} {
    lmap vector [whet::cell::vectors [dict create outputs [list Y $function]]] {
        dict get $vector outputs Y
    }
}

# table

test cell-1.1 {table holds the eleven cells with their classes} -body {
    dict map {name entry} $cells {dict get $entry class}
} -result [list \
    sky130_fd_sc_hd__inv_1 inverter sky130_fd_sc_hd__inv_2 inverter \
    sky130_fd_sc_hd__inv_4 inverter sky130_fd_sc_hd__inv_6 inverter \
    sky130_fd_sc_hd__inv_8 inverter sky130_fd_sc_hd__nand3_1 nand_nor \
    sky130_fd_sc_hd__nor2_4 nand_nor sky130_fd_sc_hd__a221oi_1 aoi_mux \
    sky130_fd_sc_hd__mux2i_1 aoi_mux sky130_fd_sc_hd__xnor2_1 xor_adder \
    sky130_fd_sc_hd__fa_2 xor_adder]

test cell-1.2 {fa_2 keeps its outputs in table order} -body {
    dict keys [dict get [entry fa_2] outputs]
} -result {COUT SUM}

# arcs per cell

test cell-2.1 {inverters} -body {
    lmap name {inv_1 inv_2 inv_4 inv_6 inv_8} {summary $name}
} -result [lrepeat 5 {{Y A negative_unate 1}}]

test cell-2.2 {nand3_1} -body {
    summary nand3_1
} -result {{Y A negative_unate 1} {Y B negative_unate 1} {Y C negative_unate 1}}

test cell-2.3 {nand3_1 side state of A} -body {
    dict get [lindex [whet::cell::arcs [entry nand3_1]] 0] states
} -result {{side {B 1 C 1} sense negative_unate}}

test cell-2.4 {nor2_4} -body {
    summary nor2_4
} -result {{Y A negative_unate 1} {Y B negative_unate 1}}

test cell-2.5 {nor2_4 side state of B} -body {
    dict get [lindex [whet::cell::arcs [entry nor2_4]] 1] states
} -result {{side {A 0} sense negative_unate}}

test cell-2.6 {a221oi_1} -body {
    summary a221oi_1
} -result [list {Y A1 negative_unate 3} {Y A2 negative_unate 3} {Y B1 negative_unate 3} \
    {Y B2 negative_unate 3} {Y C1 negative_unate 9}]

test cell-2.7 {a221oi_1 side states of A1 in binary count} -body {
    dict get [lindex [whet::cell::arcs [entry a221oi_1]] 0] states
} -result [list {side {A2 1 B1 0 B2 0 C1 0} sense negative_unate} \
    {side {A2 1 B1 0 B2 1 C1 0} sense negative_unate} \
    {side {A2 1 B1 1 B2 0 C1 0} sense negative_unate}]

test cell-2.8 {mux2i_1} -body {
    summary mux2i_1
} -result {{Y A0 negative_unate 2} {Y A1 negative_unate 2} {Y S non_unate 2}}

test cell-2.9 {mux2i_1 select follows or inverts by side state} -body {
    dict get [lindex [whet::cell::arcs [entry mux2i_1]] 2] states
} -result {{side {A0 0 A1 1} sense negative_unate} {side {A0 1 A1 0} sense positive_unate}}

test cell-2.10 {xnor2_1} -body {
    summary xnor2_1
} -result {{Y A non_unate 2} {Y B non_unate 2}}

test cell-2.11 {xnor2_1 A has both senses} -body {
    dict get [lindex [whet::cell::arcs [entry xnor2_1]] 0] states
} -result {{side {B 0} sense negative_unate} {side {B 1} sense positive_unate}}

test cell-2.12 {fa_2} -body {
    summary fa_2
} -result [list {COUT A positive_unate 2} {COUT B positive_unate 2} {COUT CIN positive_unate 2} \
    {SUM A non_unate 4} {SUM B non_unate 4} {SUM CIN non_unate 4}]

test cell-2.13 {fa_2 carry passes A only when B and CIN differ} -body {
    dict get [lindex [whet::cell::arcs [entry fa_2]] 0] states
} -result {{side {B 0 CIN 1} sense positive_unate} {side {B 1 CIN 0} sense positive_unate}}

# timing groups, one per arc and sense

proc groups {name} {
    lmap group [whet::cell::groups [entry $name]] {
        list [dict get $group output] [dict get $group input] [dict get $group timing_sense] \
            [dict get $group arc_sense] [lmap state [dict get $group states] {dict get $state side}]
    }
}

test cell-groups-mux2i {mux2i_1: A0 and A1 one negative group each, S a negative and a positive group} -body {
    groups mux2i_1
} -result {{Y A0 negative_unate negative_unate {{A1 0 S 0} {A1 1 S 0}}} {Y A1 negative_unate negative_unate {{A0 0 S 1} {A0 1 S 1}}} {Y S negative_unate non_unate {{A0 0 A1 1}}} {Y S positive_unate non_unate {{A0 1 A1 0}}}}

test cell-groups-xnor2 {xnor2_1: each input a negative group with the other low and a positive group with it high} -body {
    groups xnor2_1
} -result {{Y A negative_unate non_unate {{B 0}}} {Y A positive_unate non_unate {{B 1}}} {Y B negative_unate non_unate {{A 0}}} {Y B positive_unate non_unate {{A 1}}}}

test cell-groups-unate {a unate arc is one group holding every side state} -body {
    list [groups nand3_1] [llength [lindex [groups a221oi_1] 4 4]]
} -result {{{Y A negative_unate negative_unate {{B 1 C 1}}} {Y B negative_unate negative_unate {{A 1 C 1}}} {Y C negative_unate negative_unate {{A 1 B 1}}}} 9}

test cell-groups-states {the groups of the first list hold each side state once: 32 groups, six arcs split in two} -body {
    set groups 0
    set states 0
    dict for {name entry} $cells {
        foreach group [whet::cell::groups $entry] {
            incr groups
            incr states [llength [dict get $group states]]
        }
    }
    list $groups $states
} -result {32 59}

# totals

test cell-3.1 {first list has 26 arcs and 59 side states} -body {
    set arcs 0
    set states 0
    dict for {name entry} $cells {
        foreach arc [whet::cell::arcs $entry] {
            incr arcs
            incr states [llength [dict get $arc states]]
        }
    }
    list $arcs $states
} -result {26 59}

test cell-3.2 {side states of fa_2 and a221oi_1} -body {
    lmap name {fa_2 a221oi_1} {
        set states 0
        foreach row [summary $name] {
            incr states [lindex $row 3]
        }
        set states
    }
} -result {18 21}

# vectors

test cell-4.1 {inv_1 vectors} -body {
    whet::cell::vectors [entry inv_1]
} -result {{inputs {A 0} outputs {Y 1}} {inputs {A 1} outputs {Y 0}}}

test cell-4.2 {fa_2 vectors add} -body {
    lmap vector [whet::cell::vectors [entry fa_2]] {
        set sum [tcl::mathop::+ {*}[dict values [dict get $vector inputs]]]
        expr {[dict get $vector outputs COUT] * 2 + [dict get $vector outputs SUM] == $sum}
    }
} -result {1 1 1 1 1 1 1 1}

test cell-4.3 {a221oi_1 has 32 vectors in binary count} -body {
    set vectors [whet::cell::vectors [entry a221oi_1]]
    list [llength $vectors] [lindex $vectors 0] [lindex $vectors end]
} -result {32 {inputs {A1 0 A2 0 B1 0 B2 0 C1 0} outputs {Y 1}} {inputs {A1 1 A2 1 B1 1 B2 1 C1 1} outputs {Y 0}}}

# function parser

test cell-5.1 {and binds tighter than or} -body {
    whet::cell::evaluate "A | B & C" {A 1 B 0 C 0}
} -result 1

test cell-5.2 {xor binds tighter than and, as in Liberty} -body {
    list [whet::cell::evaluate "A ^ B & C" {A 1 B 0 C 0}] [whet::cell::evaluate "C & A ^ B" {A 1 B 0 C 0}]
} -result {0 0}

test cell-5.3 {xor binds tighter than or} -body {
    whet::cell::evaluate "A | B ^ C" {A 1 B 1 C 1}
} -result 1

test cell-5.4 {juxtaposition is and} -body {
    list [whet::cell::evaluate "A B | C" {A 0 B 1 C 1}] [truth "A B"] [truth "A (B)"]
} -result {1 {0 0 0 1} {0 0 0 1}}

test cell-5.5 {not binds tighter than and} -body {
    whet::cell::evaluate "!A & B" {A 0 B 0}
} -result 0

test cell-5.6 {both forms of not} -body {
    list [truth "!A"] [truth "A'"] [truth "!(A | B)"] [truth "(A + B)'"] \
        [truth "A' B"] [truth "A * !B"]
} -result {{1 0} {1 0} {1 0 0 0} {1 0 0 0} {0 1 0 0} {0 0 1 0}}

test cell-5.7 {constants} -body {
    list [truth "A & 1"] [truth "A | 0"] [truth "!0"] [whet::cell::inputs "A & 1 | 0"]
} -result {{0 1} {0 1} 1 A}

test cell-5.8 {inputs are sorted once each} -body {
    whet::cell::inputs "(!C1 & B2) | (A2 & !C1) | B2"
} -result {A2 B2 C1}

test cell-5.9 {trailing operator} -body {
    whet::cell::parse "A &"
} -returnCodes error -result {function "A &": expected a pin, 0, 1, ! or ( at the end}

test cell-5.10 {unclosed parenthesis} -body {
    whet::cell::parse "(A | B"
} -returnCodes error -result {function "(A | B": expected ")" at the end}

test cell-5.11 {stray closing parenthesis} -body {
    whet::cell::parse "A)"
} -returnCodes error -result {function "A)": unexpected ")" at character 1}

test cell-5.12 {unknown operator} -body {
    whet::cell::parse "A \$ B"
} -returnCodes error -result {function "A $ B": unexpected character "$" at character 2}

test cell-5.13 {constant other than 0 or 1} -body {
    whet::cell::parse "A & 2"
} -returnCodes error -result {function "A & 2": bad name "2" at character 4}

test cell-5.14 {empty function} -body {
    whet::cell::parse " "
} -returnCodes error -result {function " " is empty}

test cell-5.15 {evaluate with a missing pin} -body {
    whet::cell::evaluate "A & B" {A 1}
} -returnCodes error -result {pin B is missing from the assignment {A 1}}

test cell-5.16 {evaluate with a value other than 0 or 1} -body {
    whet::cell::evaluate "A" {A x}
} -returnCodes error -result {pin A has value "x", expected 0 or 1}

# bad tables

test cell-6.1 {unknown class} -body {
    whet::cell::load [file join $cases cell-bad-class.cells]
} -returnCodes error -match glob -result {*cell-bad-class.cells:3: unknown class "nand" for sky130_fd_sc_hd__nand3_1*}

test cell-6.2 {pair without a function} -body {
    whet::cell::load [file join $cases cell-field-count.cells]
} -returnCodes error -match glob -result {*cell-field-count.cells:4: sky130_fd_sc_hd__inv_2: expected {output function}, got {Y} with 1 fields}

test cell-6.3 {line without outputs} -body {
    whet::cell::load [file join $cases cell-no-outputs.cells]
} -returnCodes error -match glob -result {*cell-no-outputs.cells:2: expected a name, a class and at least one*got 2 fields}

test cell-6.4 {garbled function} -body {
    whet::cell::load [file join $cases cell-garbled.cells]
} -returnCodes error -match glob -result {*cell-garbled.cells:3: sky130_fd_sc_hd__nor2_4 output Y: function "(!A&!B) |": expected*at the end}

test cell-6.5 {duplicate cell} -body {
    whet::cell::load [file join $cases cell-duplicate.cells]
} -returnCodes error -match glob -result {*cell-duplicate.cells:4: cell sky130_fd_sc_hd__inv_1 is listed twice}

test cell-6.6 {input the output never follows} -body {
    whet::cell::load [file join $cases cell-idle-input.cells]
} -returnCodes error -match glob -result {*cell-idle-input.cells:2: sky130_fd_sc_hd__inv_1: output Y does not depend on input B*}

test cell-6.7 {missing table} -body {
    whet::cell::load [file join $cases cell-nokit.cells]
} -returnCodes error -match glob -result {cell table *cell-nokit.cells: cannot read the file}

# pins against the subcircuit

test cell-7.1 {table pin missing from the subcircuit} -body {
    whet::cell::check_pins [entry nand3_1] {A B VGND VNB VPB VPWR Y}
} -returnCodes error -result {table pin C is not a port of the subcircuit (A B VGND VNB VPB VPWR Y)}

test cell-7.2 {subcircuit port missing from the table} -body {
    whet::cell::check_pins [entry nor2_4] {A B C VGND VNB VPB VPWR Y}
} -returnCodes error -result {subcircuit port C is neither an input nor an output of the table}

test cell-7.3 {supply used as a table pin} -body {
    whet::cell::check_pins {class inverter outputs {Y "!VPWR"}} {VGND VNB VPB VPWR Y}
} -returnCodes error -result {table pin VPWR is a supply port of the subcircuit}

test cell-7.4 {every cell matches the kit's subcircuit ports} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $path r]
    set spice [read $channel]
    close $channel
    set checked {}
    dict for {name entry} $cells {
        if {![regexp -line "^\\.subckt $name (.*)\$" $spice -> ports]} {
            error "no subcircuit $name in $path"
        }
        whet::cell::check_pins $entry [string trim $ports]
        lappend checked $name
    }
    llength $checked
} -result 11

cleanupTests
