source [file join [file dirname [info script]] setup.tcl]

# outputs over all pin values, first pin most significant
proc truth_table {text} {
    set tree [chillvt::function::parse $text]
    set names [chillvt::function::pins $tree]
    set count [llength $names]
    set outputs {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set values {}
        set bit [expr {$count - 1}]
        foreach name $names {
            dict set values $name [expr {($number >> $bit) & 1}]
            incr bit -1
        }
        lappend outputs [chillvt::function::evaluate $tree $values]
    }
    return $outputs
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, result \"$message\""
    }
    list [dict get $options -errorcode] $message
}

test function-kit-1 {inv} -body {
    set tree [chillvt::function::parse "(!A)"]
    list $tree [chillvt::function::pins $tree] [truth_table "(!A)"]
} -result {{not {pin A}} A {1 0}}

test function-kit-2 {buf} -body {
    set tree [chillvt::function::parse "(A)"]
    list $tree [truth_table "(A)"]
} -result {{pin A} {0 1}}

test function-kit-3 {nand2} -body {
    set tree [chillvt::function::parse "(!A) | (!B)"]
    list $tree [chillvt::function::pins $tree] [truth_table "(!A) | (!B)"]
} -result {{or {not {pin A}} {not {pin B}}} {A B} {1 1 1 0}}

test function-kit-4 {nor3} -body {
    set tree [chillvt::function::parse "(!A&!B&!C)"]
    list $tree [truth_table "(!A&!B&!C)"]
} -result {{and {and {not {pin A}} {not {pin B}}} {not {pin C}}} {1 0 0 0 0 0 0 0}}

test function-kit-5 {xnor2} -body {
    truth_table "(!A&!B) | (A&B)"
} -result {1 0 0 1}

test function-kit-6 {a21oi} -body {
    set text "(!A1&!B1) | (!A2&!B1)"
    list [chillvt::function::pins [chillvt::function::parse $text]] [truth_table $text]
} -result {{A1 A2 B1} {1 0 1 0 1 0 0 0}}

test function-kit-7 {ebufn function and three_state} -body {
    set function [chillvt::function::parse "(A)"]
    set enable [chillvt::function::parse "(TE_B)"]
    list $function $enable [chillvt::function::evaluate $enable {TE_B 1}]
} -result {{pin A} {pin TE_B} 1}

test function-syntax-1 {postfix not, also after a group and twice} -body {
    list [chillvt::function::parse "(TE')"] \
        [chillvt::function::parse "(A|B)'"] \
        [chillvt::function::parse "A''"]
} -result {{not {pin TE}} {not {or {pin A} {pin B}}} {not {not {pin A}}}}

test function-syntax-2 {juxtaposition and star are AND} -body {
    list [chillvt::function::parse "A B"] \
        [chillvt::function::parse "A B C"] \
        [chillvt::function::parse "A*B"] \
        [chillvt::function::parse "A' (B)"]
} -result {{and {pin A} {pin B}} {and {and {pin A} {pin B}} {pin C}} {and {pin A} {pin B}} {and {not {pin A}} {pin B}}}

test function-syntax-3 {plus is OR, caret is XOR} -body {
    list [chillvt::function::parse "A+B"] [chillvt::function::parse "A^B"] [truth_table "A^B"]
} -result {{or {pin A} {pin B}} {xor {pin A} {pin B}} {0 1 1 0}}

test function-syntax-4 {constants} -body {
    list [chillvt::function::parse "1"] \
        [chillvt::function::pins [chillvt::function::parse "0|1"]] \
        [truth_table "A&1"] [truth_table "A&0"] [truth_table "A|1"] [truth_table "!0"]
} -result {{const 1} {} {0 1} {0 0} {1 1} 1}

test function-syntax-5 {OR is below AND} -body {
    list [chillvt::function::parse "A|B&C"] [chillvt::function::parse "A&B|C"] \
        [chillvt::function::parse "A B + C"]
} -result {{or {pin A} {and {pin B} {pin C}}} {or {and {pin A} {pin B}} {pin C}} {or {and {pin A} {pin B}} {pin C}}}

test function-syntax-6 {NOT is above XOR} -body {
    list [chillvt::function::parse "!A^B"] [chillvt::function::parse "A^B'"]
} -result {{xor {not {pin A}} {pin B}} {xor {pin A} {not {pin B}}}}

test function-syntax-7 {XOR is above AND} -body {
    list [chillvt::function::parse "A^B&C"] [chillvt::function::parse "A&B^C"] \
        [chillvt::function::parse "A B^C"]
} -result {{and {xor {pin A} {pin B}} {pin C}} {and {pin A} {xor {pin B} {pin C}}} {and {pin A} {xor {pin B} {pin C}}}}

test function-syntax-8 {parentheses override precedence} -body {
    chillvt::function::parse "(A|B)&C"
} -result {and {or {pin A} {pin B}} {pin C}}

test function-pins-1 {pins are sorted and unique} -body {
    chillvt::function::pins [chillvt::function::parse "(B1&B2) | (A1&A2) | (!A1&B1_N)"]
} -result {A1 A2 B1 B1_N B2}

test function-garbled-1 {unclosed parenthesis} -body {
    failure {chillvt::function::parse "(A"}
} -result {{CHILLVT FUNCTION SYNTAX} {bad function "(A": "(" at position 1 is not closed}}

test function-garbled-2 {dangling operator} -body {
    failure {chillvt::function::parse "A &"}
} -result {{CHILLVT FUNCTION SYNTAX} {bad function "A &": expected a pin, constant, "!" or "(" at the end}}

test function-garbled-3 {empty string} -body {
    failure {chillvt::function::parse ""}
} -result {{CHILLVT FUNCTION SYNTAX} {bad function "": the function is empty}}

test function-garbled-4 {unknown character} -body {
    failure {chillvt::function::parse "A # B"}
} -result {{CHILLVT FUNCTION SYNTAX} {bad function "A # B": unknown character "#" at position 3}}

test function-garbled-5 {extra closing parenthesis} -body {
    failure {chillvt::function::parse "(A))"}
} -result {{CHILLVT FUNCTION SYNTAX} {bad function "(A))": unexpected ")" at position 4}}

test function-garbled-6 {leading and doubled operators} -body {
    list [failure {chillvt::function::parse "&A"}] [failure {chillvt::function::parse "A||B"}]
} -result {{{CHILLVT FUNCTION SYNTAX} {bad function "&A": expected a pin, constant, "!" or "(" at position 1, found "&"}} {{CHILLVT FUNCTION SYNTAX} {bad function "A||B": expected a pin, constant, "!" or "(" at position 3, found "|"}}}

test function-garbled-7 {blank text, empty group, name starting with a digit} -body {
    list [failure {chillvt::function::parse "  "}] \
        [failure {chillvt::function::parse "()"}] \
        [failure {chillvt::function::parse "A&2B"}]
} -result {{{CHILLVT FUNCTION SYNTAX} {bad function "  ": the function is empty}} {{CHILLVT FUNCTION SYNTAX} {bad function "()": expected a pin, constant, "!" or "(" at position 2, found ")"}} {{CHILLVT FUNCTION SYNTAX} {bad function "A&2B": bad pin name "2B" at position 3}}}

test function-garbled-8 {group closed by something else} -body {
    failure {chillvt::function::parse "(A B'"}
} -result {{CHILLVT FUNCTION SYNTAX} {bad function "(A B'": "(" at position 1 is not closed}}

test function-evaluate-1 {missing pin} -body {
    failure {chillvt::function::evaluate [chillvt::function::parse "A&B"] {A 1}}
} -result {{CHILLVT FUNCTION PIN} {no value for pin "B" in "A 1"}}

test function-evaluate-2 {value other than 0 or 1} -body {
    failure {chillvt::function::evaluate [chillvt::function::parse "A"] {A 2}}
} -result {{CHILLVT FUNCTION VALUE} {pin "A" has value "2", expected 0 or 1}}

test function-evaluate-3 {garbled tree} -body {
    failure {chillvt::function::evaluate {nand {pin A} {pin B}} {A 1 B 1}}
} -result {{CHILLVT FUNCTION TREE} {bad function tree node "nand {pin A} {pin B}"}}

test function-side-1 {nand2 A} -body {
    chillvt::function::side_states [chillvt::function::parse "(!A) | (!B)"] A {A B}
} -result {{negative_unate {B 1}}}

test function-side-2 {nor3 A} -body {
    chillvt::function::side_states [chillvt::function::parse "(!A&!B&!C)"] A {A B C}
} -result {{negative_unate {B 0 C 0}}}

test function-side-3 {xnor2 A is non-unate} -body {
    set states [chillvt::function::side_states [chillvt::function::parse "(!A&!B) | (A&B)"] A {A B}]
    list $states [chillvt::function::senses $states]
} -result {{{negative_unate {B 0}} {positive_unate {B 1}}} {negative_unate positive_unate}}

test function-side-4 {a21oi B1 has three side states in counting order} -body {
    chillvt::function::side_states [chillvt::function::parse "(!A1&!B1) | (!A2&!B1)"] B1 {A1 A2 B1}
} -result {{negative_unate {A1 0 A2 0}} {negative_unate {A1 0 A2 1}} {negative_unate {A1 1 A2 0}}}

test function-side-5 {an unused input gives no states and doubles the others} -body {
    set tree [chillvt::function::parse "(!A) | (!B)"]
    list [chillvt::function::side_states $tree C {A B C}] \
        [chillvt::function::side_states $tree A {A B C}] \
        [chillvt::function::side_states $tree A {C A B}]
} -result {{} {{negative_unate {B 1 C 0}} {negative_unate {B 1 C 1}}} {{negative_unate {C 0 B 1}} {negative_unate {C 1 B 1}}}}

test function-side-6 {positive unate through a constant} -body {
    chillvt::function::side_states [chillvt::function::parse "A&1"] A {A}
} -result {{positive_unate {}}}

test function-side-7 {pin not among the inputs} -body {
    failure {chillvt::function::side_states [chillvt::function::parse "A&B"] C {A B}}
} -result {{CHILLVT FUNCTION PIN} {pin "C" is not among the inputs "A B"}}

test function-side-8 {function uses a pin that is not an input} -body {
    failure {chillvt::function::side_states [chillvt::function::parse "A&B"] A {A}}
} -result {{CHILLVT FUNCTION PIN} {function uses pin "B", which is not among the inputs "A"}}

test function-side-9 {input listed twice} -body {
    failure {chillvt::function::side_states [chillvt::function::parse "A&B"] A {A B A}}
} -result {{CHILLVT FUNCTION PIN} {input list "A B A" names a pin twice}}

test function-senses-1 {sorted and unique in either order} -body {
    list [chillvt::function::senses {{positive_unate {B 1}} {negative_unate {B 0}} {positive_unate {B 2}}}] \
        [chillvt::function::senses {{negative_unate {B 0}} {positive_unate {B 1}}}] \
        [chillvt::function::senses {{negative_unate {B 1}}}] \
        [chillvt::function::senses {}]
} -result {{negative_unate positive_unate} {negative_unate positive_unate} negative_unate {}}

test function-senses-2 {garbled sense} -body {
    failure {chillvt::function::senses {{negative_unate {B 1}} {rising {B 0}}}}
} -result {{CHILLVT FUNCTION SENSE} {bad sense "rising" in side state "rising {B 0}"}}

test function-when-1 {when strings keep the state order} -body {
    list [chillvt::function::when {A 0 B 1}] [chillvt::function::when {B 1 A 0}] \
        [chillvt::function::when {A1 1}] [chillvt::function::when {}]
} -result {!A&B B&!A A1 {}}

test function-when-2 {when string parses back to a function true only in the state} -body {
    set state {A 0 B 1}
    set tree [chillvt::function::parse [chillvt::function::when $state]]
    lmap values {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {
        chillvt::function::evaluate $tree $values
    }
} -result {0 1 0 0}

test function-when-3 {garbled state} -body {
    list [failure {chillvt::function::when {A 0 B}}] [failure {chillvt::function::when {A x}}]
} -result {{{CHILLVT FUNCTION VALUE} {side state "A 0 B" is not a list of pins and values}} {{CHILLVT FUNCTION VALUE} {pin "A" has value "x" in side state "A x", expected 0 or 1}}}

test function-worst-1 {unequal tables in both orders} -body {
    set first {{1.0 5.0} {4.0 2.0}}
    set second {{2.0 4.0} {3.0 6.0}}
    list [chillvt::function::worst [list $first $second]] \
        [chillvt::function::worst [list $second $first]]
} -result {{{{2.0 5.0} {4.0 6.0}} {{1 0} {0 1}}} {{{2.0 5.0} {4.0 6.0}} {{0 1} {1 0}}}}

test function-worst-2 {ties go to the earlier state} -body {
    list [chillvt::function::worst {{{1 2}} {{1 2}}}] \
        [chillvt::function::worst {{{1 0}} {{3 0}} {{3 0}}}]
} -result {{{{1 2}} {{0 0}}} {{{3 0}} {{1 0}}}}

test function-worst-3 {a value just above the earlier one wins} -body {
    list [chillvt::function::worst {{{1e-10 1}} {{1.0000001e-10 1}}}] \
        [chillvt::function::worst {{{1.0000001e-10 1}} {{1e-10 1}}}]
} -result {{{{1.0000001e-10 1}} {{1 0}}} {{{1.0000001e-10 1}} {{0 0}}}}

test function-worst-4 {one table is its own worst} -body {
    chillvt::function::worst {{{1 2} {3 4}}}
} -result {{{1 2} {3 4}} {{0 0} {0 0}}}

test function-worst-5 {unequal shapes} -body {
    list [failure {chillvt::function::worst {{{1 2}} {{1 2 3}}}}] \
        [failure {chillvt::function::worst {{{1} {2}} {{1}}}}]
} -result {{{CHILLVT FUNCTION TABLE} {table 1 has row lengths "3", table 0 has "2"}} {{CHILLVT FUNCTION TABLE} {table 1 has row lengths "1", table 0 has "1 1"}}}

test function-worst-6 {empty list and empty table} -body {
    list [failure {chillvt::function::worst {}}] [failure {chillvt::function::worst {{{1}} {}}}]
} -result {{{CHILLVT FUNCTION TABLE} {no tables to take the worst of}} {{CHILLVT FUNCTION TABLE} {table 1 is empty or has an empty row}}}

test function-worst-7 {garbled numbers} -body {
    list [failure {chillvt::function::worst {{{1 2}} {{1 x}}}}] \
        [failure {chillvt::function::worst {{{NaN 2}} {{1 2}}}}] \
        [failure {chillvt::function::worst {{{1 Inf}}}}]
} -result {{{CHILLVT FUNCTION TABLE} {table 1 has "x", which is not a finite number}} {{CHILLVT FUNCTION TABLE} {table 0 has "NaN", which is not a finite number}} {{CHILLVT FUNCTION TABLE} {table 0 has "Inf", which is not a finite number}}}

cleanupTests
