namespace eval ::chillvt::function {}

# A parsed function is a tree of lists: {const 0}, {const 1}, {pin NAME},
# {not TREE}, {and LEFT RIGHT}, {or LEFT RIGHT} and {xor LEFT RIGHT}.
# Positions in syntax errors count characters from 1.

proc ::chillvt::function::parse {text} {
    set parser [dict create text $text tokens [tokenize $text] cursor 0]
    if {[lindex [dict get $parser tokens] 0 0] eq "end"} {
        syntax_error $text "the function is empty"
    }
    set tree [parse_or parser]
    set token [peek parser]
    if {[lindex $token 0] ne "end"} {
        syntax_error $text "unexpected \"[lindex $token 1]\" at position [lindex $token 2]"
    }
    return $tree
}

proc ::chillvt::function::syntax_error {text message} {
    ::chillvt::fail {FUNCTION SYNTAX} "bad function \"$text\": $message"
}

# Each token is {TYPE TEXT POSITION}. The list ends with an end token placed
# one past the last character.
proc ::chillvt::function::tokenize {text} {
    set tokens {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        set position [expr {$index + 1}]

        if {[string is space $char]} {
            incr index
            continue
        }

        if {[string match {[A-Za-z0-9_]} $char]} {
            set start $index
            while {$index < $length && [string match {[A-Za-z0-9_]} [string index $text $index]]} {
                incr index
            }
            set word [string range $text $start [expr {$index - 1}]]
            if {$word in {0 1}} {
                lappend tokens [list const $word $position]
            } elseif {[string match {[0-9]*} $word]} {
                syntax_error $text "bad pin name \"$word\" at position $position"
            } else {
                lappend tokens [list pin $word $position]
            }
            continue
        }

        switch -- $char {
            ( {set type open}
            ) {set type close}
            ! {set type not}
            ' {set type prime}
            & - * {set type and}
            | - + {set type or}
            ^ {set type xor}
            default {
                syntax_error $text "unknown character \"$char\" at position $position"
            }
        }
        lappend tokens [list $type $char $position]
        incr index
    }
    lappend tokens [list end "" [expr {$length + 1}]]
    return $tokens
}

proc ::chillvt::function::peek {parserName} {
    upvar 1 $parserName parser
    return [lindex [dict get $parser tokens] [dict get $parser cursor]]
}

proc ::chillvt::function::advance {parserName} {
    upvar 1 $parserName parser
    set token [lindex [dict get $parser tokens] [dict get $parser cursor]]
    dict incr parser cursor
    return $token
}

proc ::chillvt::function::parse_or {parserName} {
    upvar 1 $parserName parser
    set tree [parse_and parser]
    while {[lindex [peek parser] 0] eq "or"} {
        advance parser
        set tree [list or $tree [parse_and parser]]
    }
    return $tree
}

# An operand that follows another with no operator between them is ANDed,
# which is how Liberty writes "A B".
proc ::chillvt::function::parse_and {parserName} {
    upvar 1 $parserName parser
    set tree [parse_xor parser]
    while 1 {
        set type [lindex [peek parser] 0]
        if {$type eq "and"} {
            advance parser
        } elseif {$type ni {pin const open not}} {
            break
        }
        set tree [list and $tree [parse_xor parser]]
    }
    return $tree
}

proc ::chillvt::function::parse_xor {parserName} {
    upvar 1 $parserName parser
    set tree [parse_unary parser]
    while {[lindex [peek parser] 0] eq "xor"} {
        advance parser
        set tree [list xor $tree [parse_unary parser]]
    }
    return $tree
}

proc ::chillvt::function::parse_unary {parserName} {
    upvar 1 $parserName parser
    if {[lindex [peek parser] 0] eq "not"} {
        advance parser
        return [list not [parse_unary parser]]
    }
    set tree [parse_primary parser]
    while {[lindex [peek parser] 0] eq "prime"} {
        advance parser
        set tree [list not $tree]
    }
    return $tree
}

proc ::chillvt::function::parse_primary {parserName} {
    upvar 1 $parserName parser
    set text [dict get $parser text]
    lassign [advance parser] type word position
    switch -- $type {
        pin {return [list pin $word]}
        const {return [list const $word]}
        open {
            set tree [parse_or parser]
            lassign [advance parser] closeType closeWord closePosition
            if {$closeType eq "end"} {
                syntax_error $text "\"(\" at position $position is not closed"
            }
            if {$closeType ne "close"} {
                syntax_error $text "expected \")\" at position $closePosition, found \"$closeWord\""
            }
            return $tree
        }
        end {
            syntax_error $text "expected a pin, constant, \"!\" or \"(\" at the end"
        }
        default {
            syntax_error $text "expected a pin, constant, \"!\" or \"(\" at position $position, found \"$word\""
        }
    }
}

proc ::chillvt::function::pins {tree} {
    set names {}
    collect_pins $tree names
    return [lsort -unique $names]
}

proc ::chillvt::function::collect_pins {tree namesName} {
    upvar 1 $namesName names
    switch -- [lindex $tree 0] {
        pin {lappend names [lindex $tree 1]}
        const {}
        not {collect_pins [lindex $tree 1] names}
        and - or - xor {
            collect_pins [lindex $tree 1] names
            collect_pins [lindex $tree 2] names
        }
        default {bad_tree $tree}
    }
}

proc ::chillvt::function::bad_tree {tree} {
    ::chillvt::fail {FUNCTION TREE} "bad function tree node \"$tree\""
}

proc ::chillvt::function::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        const {return [lindex $tree 1]}
        pin {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                ::chillvt::fail {FUNCTION PIN} "no value for pin \"$name\" in \"$values\""
            }
            set value [dict get $values $name]
            if {$value ni {0 1}} {
                ::chillvt::fail {FUNCTION VALUE} "pin \"$name\" has value \"$value\", expected 0 or 1"
            }
            return $value
        }
        not {return [expr {1 - [evaluate [lindex $tree 1] $values]}]}
        and {
            return [expr {[evaluate [lindex $tree 1] $values] & [evaluate [lindex $tree 2] $values]}]
        }
        or {
            return [expr {[evaluate [lindex $tree 1] $values] | [evaluate [lindex $tree 2] $values]}]
        }
        xor {
            return [expr {[evaluate [lindex $tree 1] $values] ^ [evaluate [lindex $tree 2] $values]}]
        }
        default {bad_tree $tree}
    }
}

proc ::chillvt::function::side_states {tree pin inputs} {
    if {[llength [lsort -unique $inputs]] != [llength $inputs]} {
        ::chillvt::fail {FUNCTION PIN} "input list \"$inputs\" names a pin twice"
    }
    if {$pin ni $inputs} {
        ::chillvt::fail {FUNCTION PIN} "pin \"$pin\" is not among the inputs \"$inputs\""
    }
    foreach name [pins $tree] {
        if {$name ni $inputs} {
            ::chillvt::fail {FUNCTION PIN} "function uses pin \"$name\", which is not among the inputs \"$inputs\""
        }
    }

    set others [lsearch -all -inline -exact -not $inputs $pin]
    set count [llength $others]
    set states {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set state [dict create]
        set bit [expr {$count - 1}]
        foreach name $others {
            dict set state $name [expr {($number >> $bit) & 1}]
            incr bit -1
        }

        set low [evaluate $tree [dict replace $state $pin 0]]
        set high [evaluate $tree [dict replace $state $pin 1]]
        if {$low != $high} {
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend states [list $sense $state]
        }
    }
    return $states
}

proc ::chillvt::function::senses {sideStates} {
    set found {}
    foreach sideState $sideStates {
        set sense [lindex $sideState 0]
        if {$sense ni {positive_unate negative_unate}} {
            ::chillvt::fail {FUNCTION SENSE} "bad sense \"$sense\" in side state \"$sideState\""
        }
        lappend found $sense
    }
    return [lsort -unique $found]
}

proc ::chillvt::function::when {state} {
    if {[llength $state] % 2} {
        ::chillvt::fail {FUNCTION VALUE} "side state \"$state\" is not a list of pins and values"
    }
    set terms {}
    foreach {name value} $state {
        switch -- $value {
            0 {lappend terms "!$name"}
            1 {lappend terms $name}
            default {
                ::chillvt::fail {FUNCTION VALUE} "pin \"$name\" has value \"$value\" in side state \"$state\", expected 0 or 1"
            }
        }
    }
    return [join $terms &]
}

proc ::chillvt::function::worst {tables} {
    if {![llength $tables]} {
        ::chillvt::fail {FUNCTION TABLE} "no tables to take the worst of"
    }

    # check shapes and numbers
    set shape [lmap row [lindex $tables 0] {llength $row}]
    set position 0
    foreach table $tables {
        set tableShape [lmap row $table {llength $row}]
        if {![llength $tableShape] || 0 in $tableShape} {
            ::chillvt::fail {FUNCTION TABLE} "table $position is empty or has an empty row"
        }
        if {$tableShape ne $shape} {
            ::chillvt::fail {FUNCTION TABLE} "table $position has row lengths \"$tableShape\", table 0 has \"$shape\""
        }
        foreach row $table {
            foreach value $row {
                if {![finite $value]} {
                    ::chillvt::fail {FUNCTION TABLE} "table $position has \"$value\", which is not a finite number"
                }
            }
        }
        incr position
    }

    # pointwise maximum, earlier table wins a tie
    set worst [lindex $tables 0]
    set indices [lmap row $worst {lrepeat [llength $row] 0}]
    for {set position 1} {$position < [llength $tables]} {incr position} {
        set table [lindex $tables $position]
        for {set row 0} {$row < [llength $shape]} {incr row} {
            for {set column 0} {$column < [lindex $shape $row]} {incr column} {
                set value [lindex $table $row $column]
                if {$value > [lindex $worst $row $column]} {
                    lset worst $row $column $value
                    lset indices $row $column $position
                }
            }
        }
    }
    return [list $worst $indices]
}

proc ::chillvt::function::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {$number ni {Inf -Inf}}]
}
