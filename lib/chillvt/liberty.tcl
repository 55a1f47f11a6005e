namespace eval ::chillvt::liberty {
    # blanks, newlines, continuations and comments between two tokens
    variable gap_pattern {\A(?:[ \t\r\f\n]+|\\[ \t\r]*\n|/\*(?:[^*]|\*+[^*/])*\*+/)*}
    variable comment_pattern {/\*(?:[^*]|\*+[^*/])*\*+/}
    variable continuation_pattern {\\[ \t\r]*\n}
    variable string_pattern {\A"(?:[^"\\\n]|\\.)*"}
    variable word_pattern {\A(?:[^\s{}();:,"\\/]|/(?!\*))+}
    variable bare_pattern {^(?:[^\s{}();:,"\\/]|/(?!\*))+$}
    variable quotable_pattern {^(?:[^"\\\n]|\\[^\n])*$}

    # everything up to the next brace, with strings and comments taken whole
    variable skip_pattern {\A(?:[^{}"/]+|"(?:[^"\\\n]|\\.)*"|/(?!\*)|/\*(?:[^*]|\*+[^*/])*\*+/)*}

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable row_pattern {^\s*NUMBER(?:\s*,\s*NUMBER)*\s*$}
    set row_pattern [string map [list NUMBER {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}] $row_pattern]

    # attributes read as numbers, checked where they are parsed
    variable table_attributes {index_1 index_2 index_3 index_4 values}

    # transition and load variables
    variable unsigned_variable_pattern {transition|capacitance}

    # types that Liberty knows only as groups, so a brace must follow them
    variable group_types {
        cell pin bus bundle pg_pin timing internal_power leakage_power
        cell_rise cell_fall rise_transition fall_transition rise_power fall_power
        rise_constraint fall_constraint retaining_rise retaining_fall
        output_current_rise output_current_fall receiver_capacitance
        receiver_capacitance1_rise receiver_capacitance1_fall
        receiver_capacitance2_rise receiver_capacitance2_fall
        ccsn_first_stage ccsn_last_stage dc_current vector
        output_voltage_rise output_voltage_fall propagated_noise_high propagated_noise_low
        lu_table_template power_lut_template output_current_template
        operating_conditions wire_load wire_load_selection normalized_driver_waveform
        ff latch ff_bank latch_bank statetable test_cell
    }
    variable number_attributes {
        area capacitance rise_capacitance fall_capacitance max_capacitance min_capacitance
        max_transition min_transition max_fanout fanout_load cell_leakage_power
        nom_voltage nom_temperature nom_process voltage temperature process
        slew_derate_from_library
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        default_cell_leakage_power default_fanout_load default_max_transition
        default_inout_pin_cap default_input_pin_cap default_output_pin_cap
        default_leakage_power_density
    }
}

proc ::chillvt::liberty::parse {text {source text}} {
    return [parse_text $text $source 0 {}]
}

# With filter set, cell groups of the top group whose name is not a key of
# wanted are skipped by brace matching.
proc ::chillvt::liberty::parse_text {text source filter wanted} {
    set state(text) $text
    set state(source) $source
    set state(position) 0
    set state(filter) $filter
    set state(wanted) $wanted
    set state(templates) [dict create]
    set state(cell) 0
    set state(child) 0
    set state(trail) {}
    set state(fault) {}
    set state(places) {}

    next state
    if {$state(kind) eq "end"} {
        fail_at state $state(at) "no group in the text"
    }
    if {$state(kind) ne "word"} {
        fail_at state $state(at) "expected a group, found [found state]"
    }
    set at $state(at)
    lassign [statement state 0 {}] kind top
    if {$kind ne "group"} {
        fail_at state $at "the top statement [lindex $top 1] is not a group"
    }

    switch -- $state(kind) {
        end {}
        "\}" {
            fail_brace state $state(at) $state(at) "unbalanced brace: \} closes no group"
        }
        default {
            fail_brace state $state(at) $state(at) "text after the top group: [found state]"
        }
    }
    return $top
}

proc ::chillvt::liberty::read {path args} {
    set filter 0
    set wanted [dict create]
    if {[llength $args] == 2 && [lindex $args 0] eq "-cells"} {
        set filter 1
        foreach cell [lindex $args 1] {
            dict set wanted $cell 1
        }
    } elseif {[llength $args]} {
        ::chillvt::fail USAGE "wrong arguments \"$args\": should be read FILE ?-cells NAMES?"
    }

    set library [parse_text [::chillvt::read_text $path] $path $filter $wanted]

    set missing {}
    foreach cell [dict keys $wanted] {
        if {![llength [groups $library cell $cell]]} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        ::chillvt::fail {LIBERTY CELL} "$path has no cell [join $missing {, }]"
    }
    return $library
}

proc ::chillvt::liberty::line_of {text at} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$at - 1}]]] + 1}]
}

proc ::chillvt::liberty::fail_at {var at message} {
    upvar 1 $var state
    ::chillvt::fail {LIBERTY SYNTAX} "$state(source):[line_of $state(text) $at]: $message"
}

proc ::chillvt::liberty::found {var} {
    upvar 1 $var state
    switch -- $state(kind) {
        end {
            return "the end of the text"
        }
        string {
            return "\"$state(value)\""
        }
        default {
            return $state(value)
        }
    }
}

# Reads the token after the current one into state: kind (word, string, end
# or the punctuation character itself), value, at (its offset) and newline
# (whether a line ended between the two tokens).
proc ::chillvt::liberty::next {var} {
    upvar 1 $var state
    variable gap_pattern
    variable comment_pattern
    variable continuation_pattern
    variable string_pattern
    variable word_pattern

    set position $state(position)
    regexp -start $position -indices $gap_pattern $state(text) span
    set at [expr {[lindex $span 1] + 1}]
    set state(at) $at
    set state(newline) 0
    if {$at > $position} {
        set blank [string range $state(text) $position [expr {$at - 1}]]
        if {[string first \n $blank] >= 0} {
            regsub -all $comment_pattern $blank {} blank
            regsub -all $continuation_pattern $blank {} blank
            set state(newline) [expr {[string first \n $blank] >= 0}]
        }
    }

    set char [string index $state(text) $at]
    switch -- $char {
        "" {
            set state(kind) end
            set state(value) ""
            set state(position) $at
        }
        "\{" - "\}" - ( - ) - ";" - : - , {
            set state(kind) $char
            set state(value) $char
            set state(position) [expr {$at + 1}]
        }
        "\"" {
            if {![regexp -start $at -indices $string_pattern $state(text) span]} {
                fail_at state $at "unterminated string"
            }
            set end [lindex $span 1]
            set state(kind) string
            set state(value) [regsub -all $continuation_pattern [string range $state(text) [expr {$at + 1}] [expr {$end - 1}]] {}]
            set state(position) [expr {$end + 1}]
        }
        "\\" {
            fail_at state $at "backslash that does not end a line"
        }
        default {
            if {$char eq "/" && [string index $state(text) $at+1] eq "*"} {
                fail_at state $at "unterminated comment"
            }
            regexp -start $at -indices $word_pattern $state(text) span
            set end [lindex $span 1]
            set state(kind) word
            set state(value) [string range $state(text) $at $end]
            set state(position) [expr {$end + 1}]
        }
    }
}

# The current token names the statement, in a group of type parent. Returns
# {simple STATEMENT}, {complex STATEMENT}, {group GROUP} or {skipped {}}.
proc ::chillvt::liberty::statement {var depth parent} {
    upvar 1 $var state
    variable number_attributes
    variable table_attributes
    variable group_types
    set name $state(value)
    set at $state(at)
    next state

    # simple attribute
    if {$state(kind) eq ":"} {
        next state
        if {$state(kind) ni {word string}} {
            fail_at state $at "missing value for attribute $name"
        }
        if {($name in $number_attributes || ($name eq "value" && $parent eq "leakage_power"))
                && [to_number [string trim $state(value)]] eq ""} {
            fail_at state $state(at) "$name value \"$state(value)\" is not a number"
        }
        set item [list simple $name $state(value) [expr {$state(kind) eq "string"}]]
        next state
        finish state $name
        return [list simple $item]
    }
    if {$state(kind) ne "("} {
        fail_at state $at "expected : or ( after $name, found [found state]"
    }

    # arguments
    set values {}
    set quoted {}
    set places {}
    next state
    if {$state(kind) ne ")"} {
        while 1 {
            if {$state(kind) ni {word string}} {
                fail_at state $state(at) "missing argument of $name, found [found state]"
            }
            lappend values $state(value)
            lappend quoted [expr {$state(kind) eq "string"}]
            lappend places $state(at)
            next state
            if {$state(kind) eq ")"} {
                break
            }
            if {$state(kind) ne ","} {
                fail_at state $state(at) "expected , or ) in the arguments of $name, found [found state]"
            }
            next state
        }
    }
    next state

    # group or complex attribute
    if {$state(kind) eq "\{"} {
        return [group_body state $name $values $depth]
    }
    if {$name in $group_types} {
        fail_at state $at "[label $name $values] is a group, but no \{ follows it"
    }
    finish state $name
    if {$name in $table_attributes} {
        check_rows state $name $values $places
        set state(places) $places
    }
    return [list complex [list complex $name $values $quoted]]
}

# A statement ends at a semicolon, or without one where its line ends.
proc ::chillvt::liberty::finish {var name} {
    upvar 1 $var state
    if {$state(kind) eq ";"} {
        next state
        return
    }
    if {$state(newline) || $state(kind) eq "end"} {
        return
    }
    fail_at state $state(at) "missing ; after $name, found [found state]"
}

# The current token is the group's opening brace. Tables are checked when
# they close; the first fault of a cell is reported when the cell closes, so
# that the message can name the groups around the table by their attributes.
proc ::chillvt::liberty::group_body {var type values depth} {
    upvar 1 $var state
    variable table_attributes
    set open $state(at)
    set label [label $type $values]

    if {$depth == 1 && $type eq "cell" && $state(filter) && ![dict exists $state(wanted) [lindex $values 0]]} {
        skip state $open $label
        next state
        return {skipped {}}
    }
    # A cell inside another group most often follows a lost closing brace that
    # only the indentation further on places, so the whole text is judged.
    if {$type eq "cell" && $depth > 1} {
        fail_brace state $open [string length $state(text)] "unbalanced brace: $label is not directly in the top group"
    }

    # where this group stands among the groups of its cell
    if {$depth == 1 && $type eq "cell"} {
        set state(cell) 1
        set state(trail) {}
        set state(fault) {}
    } elseif {$state(cell)} {
        lappend state(trail) $state(child)
    }

    set statements {}
    set groups {}
    set places [dict create]
    next state
    while {$state(kind) ne "\}"} {
        switch -- $state(kind) {
            end {
                fail_brace state $open $state(at) "unbalanced brace: $label is not closed"
            }
            word {
                set state(child) [llength $groups]
                lassign [statement state [expr {$depth + 1}] $type] kind item
                switch -- $kind {
                    simple {
                        lappend statements $item
                    }
                    complex {
                        lappend statements $item
                        if {[lindex $item 1] in $table_attributes} {
                            dict set places [lindex $item 1] [list [lindex $item 2] $state(places)]
                        }
                    }
                    group {
                        lappend groups $item
                    }
                }
            }
            default {
                fail_at state $state(at) "expected an attribute or a group in $label, found [found state]"
            }
        }
    }
    next state
    set group [list $type $values $statements $groups]

    if {$depth == 1} {
        if {[string match *_template $type]} {
            add_template state $group $places
        } elseif {$type eq "cell"} {
            set state(cell) 0
            if {[llength $state(fault)]} {
                fail_table state $group
            }
        }
    } elseif {$state(cell)} {
        if {[dict exists $places values] && ![llength $state(fault)]} {
            set fault [table_fault state $type $values $places $open]
            if {[llength $fault]} {
                set state(fault) [linsert $fault 1 $state(trail)]
            }
        }
        set state(trail) [lrange $state(trail) 0 end-1]
    }
    return [list group $group]
}

# Moves past the brace that closes the group opened at open, without
# tokenising what lies between. Strings and comments are still matched.
proc ::chillvt::liberty::skip {var open label} {
    upvar 1 $var state
    variable skip_pattern
    set depth 1
    set position $state(position)
    while 1 {
        regexp -start $position -indices $skip_pattern $state(text) span
        set position [expr {[lindex $span 1] + 1}]
        switch -- [string index $state(text) $position] {
            "\{" {
                incr depth
            }
            "\}" {
                if {[incr depth -1] == 0} {
                    set state(position) [expr {$position + 1}]
                    return
                }
            }
            "\"" {
                fail_at state $position "unterminated string"
            }
            "/" {
                fail_at state $position "unterminated comment"
            }
            "" {
                fail_brace state $open $position "unbalanced brace: $label is not closed"
            }
        }
        incr position
    }
}

proc ::chillvt::liberty::check_rows {var name values places} {
    upvar 1 $var state
    variable row_pattern
    foreach value $values place $places {
        # An exponent of three digits can overflow a double, so its row is read entry by entry.
        if {[regexp $row_pattern $value] && ![regexp {[eE][-+]?[0-9]{3}} $value]} {
            continue
        }
        foreach item [split $value ,] {
            if {[to_number [string trim $item]] eq ""} {
                fail_at state $place "$name entry \"[string trim $item]\" is not a number"
            }
        }
        if {![regexp $row_pattern $value]} {
            fail_at state $place "$name row \"$value\" is not a list of numbers"
        }
    }
}

proc ::chillvt::liberty::count_of {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}

# Reads the entries of the index attribute name, given as its arguments and
# their offsets, into the variable entries. check_rows has read each entry as
# a number. Returns {} or {OFFSET MESSAGE} when the entries do not strictly
# increase, or when one is negative on an index of a transition or a load,
# the template variable named by variable.
proc ::chillvt::liberty::index_fault {name arguments places variable var} {
    upvar 1 $var entries
    variable unsigned_variable_pattern
    set unsigned [regexp $unsigned_variable_pattern $variable]
    set entries {}
    set previous ""
    foreach argument $arguments place $places {
        foreach item [split $argument ,] {
            set item [string trim $item]
            set value [to_number $item]
            if {$unsigned && $value < 0} {
                return [list $place "$name entry [expr {[llength $entries] + 1}] ($item) is a negative $variable"]
            }
            if {[llength $entries] && !($value > [lindex $entries end])} {
                return [list $place "$name does not increase: entry [expr {[llength $entries] + 1}] ($item) follows entry [llength $entries] ($previous)"]
            }
            lappend entries $value
            set previous $item
        }
    }
    return {}
}

# A template gives the length of each of its indices, the number of indices,
# the highest of its variable_N and index_N, and the variable of each index.
proc ::chillvt::liberty::add_template {var group places} {
    upvar 1 $var state
    set name [lindex $group 1 0]
    set lengths [dict create]
    set variables [dict create]
    set size 0
    foreach statement [lindex $group 2] {
        if {[regexp {^variable_([0-9]+)$} [lindex $statement 1] -> number]} {
            dict set variables $number [lindex $statement 2]
            if {$number > $size} {
                set size $number
            }
        }
    }
    foreach attribute [lsort [dict keys $places index_*]] {
        lassign [dict get $places $attribute] arguments offsets
        set number [string range $attribute 6 end]
        set variable [expr {[dict exists $variables $number] ? [dict get $variables $number] : ""}]
        set fault [index_fault $attribute $arguments $offsets $variable entries]
        if {[llength $fault]} {
            lassign $fault at message
            ::chillvt::fail {LIBERTY TABLE} "$state(source):[line_of $state(text) $at]: [label_of $group]: $message"
        }
        dict set lengths $number [llength $entries]
        if {$number > $size} {
            set size $number
        }
    }
    if {$name ne "" && ![dict exists $state(templates) $name]} {
        dict set state(templates) $name [list $lengths $size $variables]
    }
}

# Checks a table, a group of a cell holding values, against its own indices
# and its template's. An index that the table leaves out is the template's.
# The rows run over every index but the last, index_1 slowest, and the values
# of a row over the last index. Returns {} or {OFFSET MESSAGE}.
proc ::chillvt::liberty::table_fault {var type arguments places open} {
    upvar 1 $var state
    set template [lindex $arguments 0]
    if {$template eq ""} {
        return [list $open "the table names no template"]
    }
    if {$template eq "scalar"} {
        set template_lengths [dict create]
        set variables [dict create]
        set size 0
    } elseif {[dict exists $state(templates) $template]} {
        lassign [dict get $state(templates) $template] template_lengths size variables
    } else {
        return [list $open "template $template is not defined before the table"]
    }

    # the table's own indices
    set lengths [dict create]
    foreach attribute [lsort [dict keys $places index_*]] {
        lassign [dict get $places $attribute] index_arguments offsets
        set number [string range $attribute 6 end]
        set variable [expr {[dict exists $variables $number] ? [dict get $variables $number] : ""}]
        set fault [index_fault $attribute $index_arguments $offsets $variable entries]
        if {[llength $fault]} {
            return $fault
        }
        if {[dict exists $template_lengths $number] && [llength $entries] != [dict get $template_lengths $number]} {
            return [list [lindex $offsets 0] "$attribute has [count_of [llength $entries] entry entries], template $template has [dict get $template_lengths $number]"]
        }
        dict set lengths $number [llength $entries]
        if {$template ne "scalar" && $number > $size} {
            set size $number
        }
    }

    # the shape the indices call for
    set height 1
    set width 1
    for {set number 1} {$number <= $size} {incr number} {
        if {[dict exists $lengths $number]} {
            set length [dict get $lengths $number]
        } elseif {[dict exists $template_lengths $number]} {
            set length [dict get $template_lengths $number]
        } else {
            return [list $open "neither the table nor template $template gives index_$number"]
        }
        if {$number < $size} {
            set height [expr {$height * $length}]
        } else {
            set width $length
        }
    }
    if {$size == 0 && $template ne "scalar"} {
        return [list $open "neither the table nor template $template gives index_1"]
    }

    lassign [dict get $places values] rows offsets
    if {[llength $rows] != $height} {
        return [list $open "[count_of [llength $rows] row rows] of values, expected $height"]
    }
    set number 1
    foreach row $rows offset $offsets {
        set count [expr {[regexp -all , $row] + 1}]
        if {$count != $width} {
            return [list $offset "row $number has [count_of $count value values], expected $width"]
        }
        incr number
    }
    return {}
}

# A group by its arguments, or when it has none by the attributes that tell
# it from its neighbours: timing (related_pin "A").
proc ::chillvt::liberty::context_label {group} {
    lassign $group type values statements
    if {[llength $values]} {
        return [label $type $values]
    }
    set parts {}
    foreach name {related_pin when} {
        set found [lsearch -inline -exact -index 1 $statements $name]
        if {[llength $found]} {
            lappend parts "$name \"[lindex $found 2]\""
        }
    }
    return "$type ([join $parts {, }])"
}

# Reports the table fault held for the cell group, naming the groups from
# the cell down to the table.
proc ::chillvt::liberty::fail_table {var cell} {
    upvar 1 $var state
    lassign $state(fault) at trail message
    set labels [list [context_label $cell]]
    set group $cell
    foreach child $trail {
        set group [lindex $group 3 $child]
        lappend labels [context_label $group]
    }
    ::chillvt::fail {LIBERTY TABLE} "$state(source):[line_of $state(text) $at]: [join $labels {, }]: $message"
}

# The parse stopped at offset limit for a brace reason. When the layout of
# the braces up to there points at the fault, that is reported instead of
# the plain message at.
proc ::chillvt::liberty::fail_brace {var at limit message} {
    upvar 1 $var state
    set fault [layout_fault $state(text) $limit]
    if {[llength $fault]} {
        lassign $fault at message
    }
    fail_at state $at $message
}

# Compares each closing brace that starts its line with the line of the
# brace that opened its group. At the first that disagrees, a closing brace
# indented less means its group was never closed, and one indented more
# means an extra brace closed the group whose opening is indented as it is.
# Returns {OFFSET MESSAGE} or {} when the layout does not tell.
proc ::chillvt::liberty::layout_fault {text limit} {
    variable skip_pattern
    set opened {}
    set closed [dict create]
    set position 0
    while 1 {
        regexp -start $position -indices $skip_pattern $text span
        set position [expr {[lindex $span 1] + 1}]
        set char [string index $text $position]
        if {$position > $limit || ($char ne "\{" && $char ne "\}")} {
            return {}
        }

        # indentation of the brace's line, tabs to every eighth column
        set start [expr {[string last \n $text $position] + 1}]
        regexp -start $start {\A[ \t]*} $text lead
        set indent 0
        foreach blank [split $lead ""] {
            set indent [expr {$blank eq "\t" ? ($indent / 8 + 1) * 8 : $indent + 1}]
        }
        set first [expr {$start + [string length $lead] == $position}]

        if {$char eq "\{"} {
            lappend opened [list $position $indent]
            incr position
            continue
        }

        if {![llength $opened]} {
            if {!$first} {
                return {}
            }
            return [extra_brace $closed $indent $position]
        }
        lassign [lindex $opened end] open open_indent
        set opened [lrange $opened 0 end-1]
        if {$first && $indent < $open_indent} {
            return [list $open "unbalanced brace: [opening_label $text $open] is not closed (judged from the indentation)"]
        }
        if {$first && $indent > $open_indent} {
            return [extra_brace $closed $indent $position]
        }
        dict set closed $open_indent [list $position [expr {$first && $indent == $open_indent}]]
        incr position
    }
}

# The extra brace is the one that closed the group opened at indent, unless
# that brace stood where it should, in which case it is the brace at position.
proc ::chillvt::liberty::extra_brace {closed indent position} {
    set at $position
    if {[dict exists $closed $indent]} {
        lassign [dict get $closed $indent] brace fitting
        if {!$fitting} {
            set at $brace
        }
    }
    return [list $at "unbalanced brace: extra \} (judged from the indentation)"]
}

# The type and arguments written before the opening brace at offset open.
proc ::chillvt::liberty::opening_label {text open} {
    set before [string range $text [expr {max(0, $open - 400)}] [expr {$open - 1}]]
    if {[regexp {([A-Za-z_][A-Za-z0-9_]*)[ \t]*\(([^()]*)\)\s*$} $before -> type arguments]} {
        return "$type ([string trim $arguments])"
    }
    return "the group opened here"
}

proc ::chillvt::liberty::label {type values} {
    return "$type ([join [lmap value $values {string cat \" $value \"}] {, }])"
}

proc ::chillvt::liberty::label_of {group} {
    return [label [lindex $group 0] [lindex $group 1]]
}

proc ::chillvt::liberty::type {group} {
    return [lindex $group 0]
}

proc ::chillvt::liberty::args {group} {
    return [lindex $group 1]
}

proc ::chillvt::liberty::name {group} {
    if {![llength [lindex $group 1]]} {
        ::chillvt::fail {LIBERTY MISSING} "[label_of $group] has no name"
    }
    return [lindex $group 1 0]
}

proc ::chillvt::liberty::statements {group} {
    return [lindex $group 2]
}

# groups GROUP ?TYPE ?NAME??
proc ::chillvt::liberty::groups {group args} {
    if {[llength $args] > 2} {
        ::chillvt::fail USAGE "wrong arguments \"$args\": should be groups GROUP ?TYPE ?NAME??"
    }
    lassign $args type name
    set found {}
    foreach child [lindex $group 3] {
        if {[llength $args] >= 1 && [lindex $child 0] ne $type} {
            continue
        }
        if {[llength $args] == 2 && [lindex $child 1 0] ne $name} {
            continue
        }
        lappend found $child
    }
    return $found
}

# group GROUP TYPE ?NAME?
proc ::chillvt::liberty::group {group type args} {
    if {[llength $args] > 1} {
        ::chillvt::fail USAGE "wrong arguments \"$args\": should be group GROUP TYPE ?NAME?"
    }
    set found [groups $group $type {*}$args]
    set what [expr {[llength $args] ? [label $type $args] : $type}]
    switch -- [llength $found] {
        1 {
            return [lindex $found 0]
        }
        0 {
            ::chillvt::fail {LIBERTY MISSING} "[label_of $group] has no $what"
        }
        default {
            ::chillvt::fail {LIBERTY AMBIGUOUS} "[label_of $group] has [llength $found] groups $what, expected one"
        }
    }
}

proc ::chillvt::liberty::has {group name} {
    return [expr {[lsearch -exact -index 1 [lindex $group 2] $name] >= 0}]
}

proc ::chillvt::liberty::find_statement {group name} {
    set found [lsearch -all -inline -exact -index 1 [lindex $group 2] $name]
    switch -- [llength $found] {
        1 {
            return [lindex $found 0]
        }
        0 {
            ::chillvt::fail {LIBERTY MISSING} "[label_of $group] has no attribute $name"
        }
        default {
            ::chillvt::fail {LIBERTY AMBIGUOUS} "[label_of $group] has [llength $found] attributes $name, expected one"
        }
    }
}

# the value of a simple attribute, the argument list of a complex one
proc ::chillvt::liberty::attribute {group name} {
    return [lindex [find_statement $group $name] 2]
}

proc ::chillvt::liberty::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# a decimal number as a double, or an empty string when text is none
proc ::chillvt::liberty::to_number {text} {
    if {![is_number $text]} {
        return ""
    }
    # scan rather than expr, which would read 010 as octal
    set value [scan $text %g]
    if {!($value > -Inf && $value < Inf)} {
        return ""
    }
    return $value
}

# The reader checks table rows where it parses them, so this fails only on a
# structure that was made rather than read.
proc ::chillvt::liberty::table_row {group name arguments row} {
    set values {}
    foreach item [split [lindex $arguments $row] ,] {
        set item [string trim $item]
        set value [to_number $item]
        if {$value eq ""} {
            ::chillvt::fail {LIBERTY TABLE} "[label_of $group]: $name entry \"$item\" is not a number"
        }
        lappend values $value
    }
    return $values
}

proc ::chillvt::liberty::table_arguments {group name} {
    set statement [find_statement $group $name]
    if {[lindex $statement 0] ne "complex"} {
        ::chillvt::fail {LIBERTY TABLE} "[label_of $group]: $name is a simple attribute, not a list"
    }
    return [lindex $statement 2]
}

proc ::chillvt::liberty::check_shape {label index1 index2 rows} {
    if {![llength $index1]} {
        ::chillvt::fail {LIBERTY TABLE} "$label: index_1 is empty"
    }
    if {[llength $index2]} {
        set height [llength $index1]
        set width [llength $index2]
    } else {
        set height 1
        set width [llength $index1]
    }
    if {[llength $rows] != $height} {
        ::chillvt::fail {LIBERTY TABLE} "$label: [llength $rows] rows of values, expected $height"
    }
    set number 1
    foreach row $rows {
        if {[llength $row] != $width} {
            ::chillvt::fail {LIBERTY TABLE} "$label: row $number has [llength $row] values, expected $width"
        }
        incr number
    }
}

# {INDEX1 INDEX2 ROWS} of a table group, all numbers
proc ::chillvt::liberty::table {group} {
    set arguments [table_arguments $group index_1]
    set index1 {}
    for {set row 0} {$row < [llength $arguments]} {incr row} {
        lappend index1 {*}[table_row $group index_1 $arguments $row]
    }

    set index2 {}
    if {[has $group index_2]} {
        set arguments [table_arguments $group index_2]
        for {set row 0} {$row < [llength $arguments]} {incr row} {
            lappend index2 {*}[table_row $group index_2 $arguments $row]
        }
    }

    set arguments [table_arguments $group values]
    set rows {}
    for {set row 0} {$row < [llength $arguments]} {incr row} {
        lappend rows [table_row $group values $arguments $row]
    }

    check_shape [label_of $group] $index1 $index2 $rows
    return [list $index1 $index2 $rows]
}

proc ::chillvt::liberty::check_flag {name flag} {
    if {$flag ni {0 1}} {
        ::chillvt::fail USAGE "quoting flag \"$flag\" of $name is not 0 or 1"
    }
}

proc ::chillvt::liberty::simple {name value {quoted ""}} {
    if {$quoted eq ""} {
        set quoted [expr {![is_number $value]}]
    }
    check_flag $name $quoted
    return [list simple $name $value $quoted]
}

# One flag for several arguments applies to each of them.
proc ::chillvt::liberty::complex {name values {quoted ""}} {
    if {$quoted eq ""} {
        set quoted [lmap value $values {expr {![is_number $value]}}]
    } elseif {[llength $quoted] == 1 && [llength $values] != 1} {
        set quoted [lrepeat [llength $values] $quoted]
    }
    if {[llength $quoted] != [llength $values]} {
        ::chillvt::fail USAGE "$name has [llength $values] arguments and [llength $quoted] quoting flags"
    }
    foreach flag $quoted {
        check_flag $name $flag
    }
    return [list complex $name $values $quoted]
}

proc ::chillvt::liberty::make_group {type values statements groups} {
    foreach statement $statements {
        if {[llength $statement] != 4 || [lindex $statement 0] ni {simple complex}} {
            ::chillvt::fail USAGE "[label $type $values]: \"$statement\" is not a simple or complex statement"
        }
    }
    foreach child $groups {
        if {[llength $child] != 4} {
            ::chillvt::fail USAGE "[label $type $values]: a subgroup has [llength $child] elements, expected 4"
        }
    }
    return [list $type $values $statements $groups]
}

# The kit writes eleven digits: ten decimals below 10 (0.0143656000,
# 1.8000000000) and one fewer for each further integer digit (25.000000000).
# Below 1e-4 that layout keeps fewer than seven significant digits, so such
# values are written with an exponent and ten significant digits instead.
proc ::chillvt::liberty::format_number {value} {
    set number [to_number $value]
    if {$number eq ""} {
        ::chillvt::fail USAGE "\"$value\" is not a number"
    }
    if {$number == 0} {
        return 0.0000000000
    }
    set magnitude [expr {abs($number)}]
    if {$magnitude < 1e-4} {
        return [format %.9e $number]
    }

    # rounding can add an integer digit, 99.99999999999 becomes 100.00000000
    set decimals 10
    set text [format %.*f $decimals $magnitude]
    while {$decimals > 0 && [string first . $text] + $decimals > 11} {
        incr decimals -1
        set text [format %.*f $decimals $magnitude]
    }
    return [expr {$number < 0 ? "-$text" : $text}]
}

proc ::chillvt::liberty::format_list {values} {
    return [join [lmap value $values {format_number $value}] {, }]
}

proc ::chillvt::liberty::make_table {type template index1 index2 rows} {
    check_shape [label $type [list $template]] $index1 $index2 $rows
    set statements [list [list complex index_1 [list [format_list $index1]] 1]]
    if {[llength $index2]} {
        lappend statements [list complex index_2 [list [format_list $index2]] 1]
    }
    set values [lmap row $rows {format_list $row}]
    lappend statements [list complex values $values [lrepeat [llength $values] 1]]
    return [list $type [list $template] $statements {}]
}

proc ::chillvt::liberty::quote {name value quoted} {
    variable bare_pattern
    variable quotable_pattern
    check_flag $name $quoted
    if {$quoted} {
        if {![regexp $quotable_pattern $value]} {
            ::chillvt::fail {LIBERTY WRITE} "$name: value \"$value\" holds a bare quote or a line break"
        }
        return "\"$value\""
    }
    if {![regexp $bare_pattern $value]} {
        ::chillvt::fail {LIBERTY WRITE} "$name: value \"$value\" cannot be written without quotes"
    }
    return $value
}

proc ::chillvt::liberty::emit {group level var} {
    upvar 1 $var lines
    variable bare_pattern
    if {[llength $group] != 4} {
        ::chillvt::fail {LIBERTY WRITE} "a group has [llength $group] elements, expected 4: [string range $group 0 80]"
    }
    lassign $group type values statements groups
    if {![regexp $bare_pattern $type]} {
        ::chillvt::fail {LIBERTY WRITE} "\"$type\" cannot be a group type"
    }
    set pad [string repeat "    " $level]
    set inner "$pad    "

    lappend lines "$pad$type ([join [lmap value $values {quote $type $value 1}] {, }]) \{"
    foreach statement $statements {
        lassign $statement kind name value quoted
        if {[llength $statement] != 4 || ![regexp $bare_pattern $name]} {
            ::chillvt::fail {LIBERTY WRITE} "[label $type $values]: \"$statement\" is not a statement"
        }
        switch -- $kind {
            simple {
                lappend lines "$inner$name : [quote $name $value $quoted];"
            }
            complex {
                if {[llength $value] != [llength $quoted]} {
                    ::chillvt::fail {LIBERTY WRITE} "$name has [llength $value] arguments and [llength $quoted] quoting flags"
                }
                set parts [lmap item $value flag $quoted {quote $name $item $flag}]
                if {$name eq "values" && [llength $parts] > 1} {
                    lappend lines "$inner${name}([lindex $parts 0], \\"
                    foreach part [lrange $parts 1 end-1] {
                        lappend lines "$inner    $part, \\"
                    }
                    lappend lines "$inner    [lindex $parts end]);"
                } else {
                    lappend lines "$inner${name}([join $parts {, }]);"
                }
            }
            default {
                ::chillvt::fail {LIBERTY WRITE} "[label $type $values]: \"$statement\" is not a statement"
            }
        }
    }
    foreach child $groups {
        if {[lindex $child 0] eq "cell"} {
            lappend lines ""
        }
        emit $child [expr {$level + 1}] lines
    }
    lappend lines "$pad\}"
}

# write GROUP ?-comment LINES?
proc ::chillvt::liberty::write {group args} {
    set comment {}
    if {[llength $args] == 2 && [lindex $args 0] eq "-comment"} {
        set comment [lindex $args 1]
    } elseif {[llength $args]} {
        ::chillvt::fail USAGE "wrong arguments \"$args\": should be write GROUP ?-comment LINES?"
    }

    set lines {}
    if {[llength $comment]} {
        lappend lines /*
        foreach line $comment {
            if {[string first */ $line] >= 0 || [string first \n $line] >= 0} {
                ::chillvt::fail USAGE "comment line \"$line\" holds */ or a line break"
            }
            lappend lines [string trimright " * $line"]
        }
        lappend lines " */"
    }
    emit $group 0 lines
    return "[join $lines \n]\n"
}

proc ::chillvt::liberty::write_file {path group args} {
    ::chillvt::write_text $path [write $group {*}$args]
    return $path
}

# Returns {SEGMENT FRACTION} of value on an increasing axis, as OpenSTA picks
# a table's interpolation points. Outside the axis the first or last segment
# is kept, so the fraction falls below 0 or above 1 and the value is
# extrapolated from the two nearest points. An axis of one point is constant.
proc ::chillvt::liberty::axis_position {axis value} {
    set size [llength $axis]
    if {$size == 0} {
        ::chillvt::fail {LIBERTY TABLE} "an index is empty"
    }
    if {![::chillvt::is_number $value]} {
        ::chillvt::fail {LIBERTY LOOKUP} "\"$value\" is not a number"
    }
    for {set i 1} {$i < $size} {incr i} {
        if {!([lindex $axis $i] > [lindex $axis $i-1])} {
            ::chillvt::fail {LIBERTY TABLE} "index \"$axis\" does not increase"
        }
    }
    if {$size == 1} {
        return {0 0.0}
    }

    if {$value <= [lindex $axis 0]} {
        set segment 0
    } elseif {$value >= [lindex $axis end]} {
        set segment [expr {$size - 2}]
    } else {
        set segment 0
        while {$value >= [lindex $axis $segment+1]} {
            incr segment
        }
    }
    set low [lindex $axis $segment]
    set high [lindex $axis $segment+1]
    return [list $segment [expr {(double($value) - $low) / ($high - $low)}]]
}

# lookup TABLE X1 ?X2?, with TABLE as table returns it and X1 on index_1
proc ::chillvt::liberty::lookup {table args} {
    lassign $table index1 index2 rows
    if {[llength $index2]} {
        if {[llength $args] != 2} {
            ::chillvt::fail USAGE "a table of two indices is looked up at two values, not \"$args\""
        }
        lassign $args value1 value2
        lassign [axis_position $index1 $value1] row fraction1
        lassign [axis_position $index2 $value2] column fraction2
        set next_row [expr {[llength $index1] > 1 ? $row + 1 : $row}]
        set next_column [expr {[llength $index2] > 1 ? $column + 1 : $column}]
        set y00 [lindex $rows $row $column]
        set y01 [lindex $rows $row $next_column]
        set y10 [lindex $rows $next_row $column]
        set y11 [lindex $rows $next_row $next_column]
        return [expr {(1.0 - $fraction1) * (1.0 - $fraction2) * $y00
            + $fraction1 * (1.0 - $fraction2) * $y10
            + $fraction1 * $fraction2 * $y11
            + (1.0 - $fraction1) * $fraction2 * $y01}]
    }

    if {[llength $args] != 1} {
        ::chillvt::fail USAGE "a table of one index is looked up at one value, not \"$args\""
    }
    lassign [axis_position $index1 [lindex $args 0]] column fraction
    set next_column [expr {[llength $index1] > 1 ? $column + 1 : $column}]
    set values [lindex $rows 0]
    return [expr {(1.0 - $fraction) * [lindex $values $column] + $fraction * [lindex $values $next_column]}]
}

# The table of a timing or power group, with any index the group leaves out
# taken from its template, and the template's variable of each index.
# Returns {INDEX1 INDEX2 ROWS VARIABLE1 VARIABLE2}.
proc ::chillvt::liberty::template_table {library group} {
    set template_name [name $group]
    if {$template_name eq "scalar"} {
        set value [table_row $group values [table_arguments $group values] 0]
        if {[llength $value] != 1} {
            ::chillvt::fail {LIBERTY TABLE} "[label_of $group]: a scalar table holds [llength $value] values"
        }
        return [list {0.0} {} [list $value] {} {}]
    }
    set template {}
    foreach type {lu_table_template power_lut_template output_current_template} {
        set found [groups $library $type $template_name]
        if {[llength $found]} {
            set template [lindex $found 0]
            break
        }
    }
    if {![llength $template]} {
        ::chillvt::fail {LIBERTY MISSING} "[label_of $group]: the library has no template $template_name"
    }

    set statements [statements $group]
    foreach index {index_1 index_2} variable {variable_1 variable_2} {
        if {[has $template $variable] && ![has $group $index]} {
            if {![has $template $index]} {
                ::chillvt::fail {LIBERTY TABLE} "[label_of $group]: neither the table nor template $template_name gives $index"
            }
            lappend statements [find_statement $template $index]
        }
    }
    set variables [lmap variable {variable_1 variable_2} {
        expr {[has $template $variable] ? [attribute $template $variable] : ""}
    }]
    if {[has $template variable_3]} {
        ::chillvt::fail {LIBERTY TABLE} "[label_of $group]: template $template_name has three variables"
    }
    lassign [table [list [type $group] [args $group] $statements {}]] index1 index2 rows
    if {([lindex $variables 1] eq "") != ([llength $index2] == 0)} {
        ::chillvt::fail {LIBERTY TABLE} "[label_of $group]: template $template_name has variables \"[string trim [join $variables]]\" for [expr {[llength $index2] ? 2 : 1}] indices"
    }
    return [list $index1 $index2 $rows {*}$variables]
}

# table_value LIBRARY GROUP POINT, with POINT a dictionary from template
# variable (input_net_transition, total_output_net_capacitance and others) to
# value. The template decides which value goes on which index.
proc ::chillvt::liberty::table_value {library group point} {
    lassign [template_table $library $group] index1 index2 rows variable1 variable2
    if {$variable1 eq ""} {
        return [lindex $rows 0 0]
    }
    set values {}
    foreach variable [list $variable1 $variable2] {
        if {$variable eq ""} {
            continue
        }
        if {![dict exists $point $variable]} {
            ::chillvt::fail {LIBERTY LOOKUP} "[label_of $group] is indexed by $variable, which the point \"$point\" does not give"
        }
        lappend values [dict get $point $variable]
    }
    return [lookup [list $index1 $index2 $rows] {*}$values]
}

# Where value lies on an increasing axis, counted from 1: {point N},
# {between N N+1}, {below 1} or {above LAST}.
proc ::chillvt::liberty::grid_place {axis value} {
    lassign [axis_position $axis $value] segment fraction
    set size [llength $axis]
    for {set i 0} {$i < $size} {incr i} {
        if {$value == [lindex $axis $i]} {
            return [list point [expr {$i + 1}]]
        }
    }
    if {$value < [lindex $axis 0]} {
        return {below 1}
    }
    if {$value > [lindex $axis end]} {
        return [list above $size]
    }
    return [list between [expr {$segment + 1}] [expr {$segment + 2}]]
}

# Every number in a group and its subgroups that lies within tolerance of
# target: table entries, simple attributes and the arguments of complex ones.
# Returns {PATH ATTRIBUTE VALUE} for each, PATH being the labels of the groups.
proc ::chillvt::liberty::find_numbers {group target tolerance {path {}}} {
    set found {}
    lappend path [label_of $group]
    foreach statement [statements $group] {
        lassign $statement kind name value
        set items [expr {$kind eq "simple" ? [list $value] : [concat {*}[lmap argument $value {split $argument ,}]]}]
        foreach item $items {
            set number [to_number [string trim $item]]
            if {$number ne "" && abs($number - $target) <= $tolerance} {
                lappend found [list $path $name [string trim $item]]
            }
        }
    }
    foreach child [lindex $group 3] {
        lappend found {*}[find_numbers $child $target $tolerance $path]
    }
    return $found
}
