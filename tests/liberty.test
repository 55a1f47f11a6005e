source [file join [file dirname [info script]] setup.tcl]

set small [file join $cases liberty small.lib]
set kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

proc error_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

test liberty-read {groups, attributes, define, comments and continuations} -body {
    set library [::chillvt::liberty::read $small]
    list [::chillvt::liberty::name $library] \
        [::chillvt::liberty::attribute $library delay_model] \
        [::chillvt::liberty::attribute $library default_wire_load_mode] \
        [::chillvt::liberty::attribute $library capacitive_load_unit] \
        [lindex [::chillvt::liberty::statements $library] 0] \
        [::chillvt::liberty::table [::chillvt::liberty::group [::chillvt::liberty::group \
            [::chillvt::liberty::group [::chillvt::liberty::group $library cell one] pin Y] timing] cell_rise]] \
        [string equal [::chillvt::liberty::attribute [::chillvt::liberty::group $library cell two] comment] \
            "a \} brace in a string"]
} -result {small table_lookup top {1.0000000000 pf} {complex define {sim_opt timing string} {0 0 0}} {{0.01 0.1} {0.001 0.01} {{0.02 0.05} {0.03 0.07}}} 1}

test liberty-quoting {quoted and unquoted values are told apart} -body {
    set library [::chillvt::liberty::read $small]
    list [lindex [::chillvt::liberty::statements $library] 2] [lindex [::chillvt::liberty::statements $library] 5]
} -result {{simple delay_model table_lookup 1} {simple default_wire_load_mode top 0}}

test liberty-round-trip {parse, print and parse give an equal structure} -body {
    set library [::chillvt::liberty::read $small]
    expr {[::chillvt::liberty::parse [::chillvt::liberty::write $library -comment {a comment}]] eq $library}
} -result 1

test liberty-round-trip-changes {a changed attribute, a dropped group and a reordered table differ} -body {
    set library [::chillvt::liberty::read $small]
    set text [::chillvt::liberty::write $library]
    set changed [::chillvt::liberty::parse [string map {"area : 3.75;" "area : 3.76;"} $text]]
    set dropped [::chillvt::liberty::parse [regsub {cell \("two"\) \{[^\}]*\}[^\}]*\}} $text {}]]
    set reordered [::chillvt::liberty::parse [string map {{"0.02, 0.05"} {"0.05, 0.02"}} $text]]
    list [expr {$changed eq $library}] [expr {$dropped eq $library}] [expr {$reordered eq $library}] \
        [llength [::chillvt::liberty::groups $dropped cell]]
} -result {0 0 0 1}

test liberty-missing-semicolon {a statement not ended in the middle of a line fails with its line} -body {
    error_of {::chillvt::liberty::read [file join $cases liberty missing_semicolon.lib]}
} -match glob -result {{CHILLVT LIBERTY SYNTAX} *missing_semicolon.lib:21: missing ; after max_transition*}

test liberty-unbalanced {an unclosed group fails} -body {
    error_of {::chillvt::liberty::read [file join $cases liberty unbalanced.lib]}
} -result [list {CHILLVT LIBERTY SYNTAX} "[file join $cases liberty unbalanced.lib]:37: unbalanced brace: pin (\"B\") is not closed (judged from the indentation)"]

test liberty-unterminated {an unterminated string fails with its line} -body {
    error_of {::chillvt::liberty::read [file join $cases liberty unterminated.lib]}
} -match glob -result {{CHILLVT LIBERTY SYNTAX} *unterminated.lib:38: unterminated string*}

test liberty-unterminated-skipped {an unterminated string in a skipped cell still fails} -body {
    error_of {::chillvt::liberty::read [file join $cases liberty unterminated.lib] -cells one}
} -match glob -result {{CHILLVT LIBERTY SYNTAX} *unterminated.lib:38: unterminated string*}

test liberty-garbled-value {a table entry that is not a number fails where it is read} -body {
    error_of {::chillvt::liberty::read [file join $cases liberty garbled_value.lib]}
} -match glob -result {{CHILLVT LIBERTY SYNTAX} *garbled_value.lib:31: values entry "0.0x7" is not a number*}

test liberty-garbled-attribute {a numeric attribute that is not a number fails with its line} -body {
    list [error_of {::chillvt::liberty::read [file join $cases liberty garbled_attribute.lib]}] \
        [error_of {::chillvt::liberty::parse "library (x) \{\n cell (y) \{\n leakage_power () \{\n value : 1.2.3;\n \}\n \}\n\}\n" inline}]
} -match glob -result {{{CHILLVT LIBERTY SYNTAX} {*garbled_attribute.lib:20: capacitance value "0.00x23" is not a number}} {{CHILLVT LIBERTY SYNTAX} {inline:4: value value "1.2.3" is not a number}}}

test liberty-overflow {an entry or attribute past the range of a double fails where it is read, and one just inside reads} -body {
    set text [::chillvt::read_text [file join $cases liberty table_fit.lib]]
    set results {}
    foreach {from to} {
        {values("0.02, 0.05",} {values("0.02, 1e999",}
        {index_1("0.01, 0.1");} {index_1("0.01, 1e309");}
        {capacitance : 0.0023;} {capacitance : 1e999;}
        {values("0.02, 0.05",} {values("0.02, 1e300",}
    } {
        if {[string first $from $text] < 0} {
            error "table_fit.lib has no \"$from\""
        }
        lappend results [error_of {::chillvt::liberty::parse [string map [list $from $to] $text] fit}]
    }
    set results
} -result {{{CHILLVT LIBERTY SYNTAX} {fit:40: values entry "1e999" is not a number}} {{CHILLVT LIBERTY SYNTAX} {fit:38: index_1 entry "1e309" is not a number}} {{CHILLVT LIBERTY SYNTAX} {fit:25: capacitance value "1e999" is not a number}} {no error}}

test liberty-made-table {a made table with an entry that is not a number fails} -body {
    error_of {::chillvt::liberty::table {cell_rise t {{complex index_1 {{0.1, 0.2}} 1} {complex values {{1, x}} 1}} {}}}
} -match glob -result {{CHILLVT LIBERTY TABLE} {cell_rise ("t"): values entry "x" is not a number}}

test liberty-missing-file {a missing file fails and names it} -body {
    error_of {::chillvt::liberty::read [file join $cases liberty absent.lib]}
} -match glob -result {{CHILLVT FILE MISSING} *absent.lib*}

test liberty-cells {-cells keeps the named cells and fails on a missing one} -body {
    set library [::chillvt::liberty::read $small -cells two]
    list [lmap cell [::chillvt::liberty::groups $library cell] {::chillvt::liberty::name $cell}] \
        [error_of {::chillvt::liberty::read $small -cells three}]
} -match glob -result {two {{CHILLVT LIBERTY CELL} *has no cell three*}}

test liberty-kit {the kit header and two cells, read in place} -body {
    set library [::chillvt::liberty::read $kitlib -cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}]
    set inv [::chillvt::liberty::group $library cell sky130_fd_sc_hd__inv_1]
    set timing [::chillvt::liberty::group [::chillvt::liberty::group $inv pin Y] timing]
    lassign [::chillvt::liberty::table [::chillvt::liberty::group $timing cell_rise]] index1 index2 rows
    list [expr {[::chillvt::liberty::attribute $library slew_lower_threshold_pct_rise] == 20}] \
        [expr {[::chillvt::liberty::attribute $library nom_voltage] == 1.8}] \
        [llength $index1] [llength $index2] [lindex $index1 0] [lindex $rows 0 0] \
        [llength [::chillvt::liberty::groups $library cell]]
} -result {1 1 7 7 0.01 0.0203433 2}

proc timing_types {cell} {
    set types {}
    foreach pin [::chillvt::liberty::groups $cell pin] {
        foreach timing [::chillvt::liberty::groups $pin timing] {
            lappend types [::chillvt::liberty::attribute $timing related_pin]/[::chillvt::liberty::attribute $timing timing_type]
        }
    }
    return $types
}

test liberty-full {the groups and attributes of a full library, unknown ones kept} -body {
    set library [::chillvt::liberty::read [file join $cases liberty full_fit.lib]]
    set cell [::chillvt::liberty::group $library cell buffer]
    set z [::chillvt::liberty::group $cell pin Z]
    set disable [lindex [::chillvt::liberty::groups $z timing] 2]
    list [lmap statement [::chillvt::liberty::statements $library] {
            if {[lindex $statement 1] ne "define"} continue
            lindex $statement 2
        }] \
        [::chillvt::liberty::attribute [::chillvt::liberty::group $library power_lut_template power_inputs_1] variable_1] \
        [::chillvt::liberty::attribute [::chillvt::liberty::group $library operating_conditions tt_025C_1v80] voltage] \
        [lmap pin [::chillvt::liberty::groups $cell pg_pin] {::chillvt::liberty::attribute $pin pg_type}] \
        [::chillvt::liberty::attribute $z three_state] \
        [lmap group [::chillvt::liberty::groups $cell leakage_power] {
            list [::chillvt::liberty::attribute $group when] [::chillvt::liberty::attribute $group value]
        }] \
        [timing_types $cell] \
        [::chillvt::liberty::attribute [::chillvt::liberty::group $library vendor_notes layout] limits] \
        [::chillvt::liberty::attribute $library user_library_flag] \
        [::chillvt::liberty::table [::chillvt::liberty::group $disable future_table]] \
        [::chillvt::liberty::attribute [::chillvt::liberty::group $cell pin A] driver_type_note]
} -result {{{sim_opt timing string} {driver_type_note pin string}} input_transition_time 1.8000000000 {primary_power primary_ground} (TE_B) {{A&!TE_B 0.0101} {!A&TE_B 0.0145}} {A/combinational TE_B/three_state_enable TE_B/three_state_disable} {1 2 three} 42 {{0.01 0.1} {} {{1.0 2.0}}} plain}

test liberty-full-round-trip {the full library round-trips, and a change to each part is seen} -body {
    set library [::chillvt::liberty::read [file join $cases liberty full_fit.lib]]
    set text [::chillvt::liberty::write $library]
    set changes {
        {three_state : "(TE_B)";} {three_state : "(!TE_B)";}
        {value : 0.0145;} {value : 0.0146;}
        {limits(1, 2, "three");} {limits(1, 2, "four");}
    }
    set row_break ", \\\n                        "
    lappend changes "\"0.04, 0.08\"$row_break\"0.05, 0.09\"" "\"0.05, 0.09\"$row_break\"0.04, 0.08\""
    set results [expr {[::chillvt::liberty::parse $text] eq $library}]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "the written text has no \"$from\""
        }
        lappend results [expr {[::chillvt::liberty::parse [string map [list $from $to] $text]] eq $library}]
    }
    set dropped [regsub {vendor_notes \("layout"\) \{[^\}]*\}} $text {} text_dropped]
    lappend results $dropped [expr {[::chillvt::liberty::parse $text_dropped] eq $library}]
} -result {1 0 0 0 0 1 0}

test liberty-kit-round-trip {the kit header, a221oi_1 and ebufn_2 round-trip} -body {
    set library [::chillvt::liberty::read $kitlib -cells {sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__ebufn_2}]
    set text [::chillvt::liberty::write $library]
    list [expr {[::chillvt::liberty::parse $text] eq $library}] \
        [timing_types [::chillvt::liberty::group $library cell sky130_fd_sc_hd__a221oi_1]] \
        [timing_types [::chillvt::liberty::group $library cell sky130_fd_sc_hd__ebufn_2]] \
        [llength [::chillvt::liberty::groups [::chillvt::liberty::group $library cell sky130_fd_sc_hd__a221oi_1] leakage_power]]
} -result {1 {A1/combinational A2/combinational B1/combinational B2/combinational C1/combinational} {A/combinational TE_B/three_state_enable TE_B/three_state_disable} 32}

test liberty-kit-round-trip-changes {a changed attribute, a dropped group and a reordered table of the kit cell are seen} -body {
    set library [::chillvt::liberty::read $kitlib -cells sky130_fd_sc_hd__a221oi_1]
    set text [::chillvt::liberty::write $library]
    set cell [::chillvt::liberty::group $library cell sky130_fd_sc_hd__a221oi_1]
    set timing [lindex [::chillvt::liberty::groups [::chillvt::liberty::group $cell pin Y] timing] 4]
    set values [::chillvt::liberty::attribute [::chillvt::liberty::group $timing cell_rise] values]

    set changed [string map {{timing_type : "combinational";} {timing_type : "rising_edge";}} $text]
    set first [string first "leakage_power () \{" $text]
    set dropped [string replace $text $first [string first "\}" $text $first] {}]
    set rows [lreplace $values 0 1 [lindex $values 1] [lindex $values 0]]
    set reordered [string map [list "\"[lindex $values 0]\", \\\n" "\"[lindex $values 1]\", \\\n" \
        "\"[lindex $values 1]\", \\\n" "\"[lindex $values 0]\", \\\n"] $text]
    list [expr {$changed ne $text}] [expr {[::chillvt::liberty::parse $changed] eq $library}] \
        [expr {$dropped ne $text}] [expr {[::chillvt::liberty::parse $dropped] eq $library}] \
        [expr {$reordered ne $text}] [expr {[::chillvt::liberty::parse $reordered] eq $library}]
} -result {1 0 1 0 1 0}

test liberty-own-round-trip {the project's written libraries round-trip, and write back as they were} -body {
    set results {}
    foreach path [list [file join $root libs chillvt_tt_025C_1v80.lib] [file join $root libs library chillvt_tt_025C_1v80.lib]] {
        set library [::chillvt::liberty::read $path]
        set text [::chillvt::liberty::write $library]
        set file [::chillvt::read_text $path]
        set body [string range $file [expr {[string first " */\n" $file] + 4}] end]
        lappend results [expr {[::chillvt::liberty::parse $text] eq $library}] [expr {$text eq $body}] \
            [expr {[llength [::chillvt::liberty::groups $library cell]] >= 4}]
    }
    set results
} -result {1 1 1 1 1 1}

test liberty-round-trip-flow {bin/chillvt round_trip writes a copy that reads back equal} -body {
    set output [::chillvt::build tests round_trip full_fit.lib]
    file delete $output
    exec [info nameofexecutable] [file join $root bin chillvt] round_trip [file join $cases liberty full_fit.lib] $output
    expr {[::chillvt::liberty::read $output] eq [::chillvt::liberty::read [file join $cases liberty full_fit.lib]]}
} -result 1

test liberty-round-trip-flow-garbled {bin/chillvt round_trip on a garbled file fails with its line and writes nothing} -body {
    set output [::chillvt::build tests round_trip garbled.lib]
    file delete $output
    set status [catch {exec [info nameofexecutable] [file join $root bin chillvt] round_trip \
        [file join $cases liberty garbled_attribute.lib] $output} message]
    list $status [string match {*garbled_attribute.lib:20: capacitance value*} $message] [file exists $output]
} -result {1 1 0}

proc case_error {name args} {
    return [error_of [list ::chillvt::liberty::read [file join $::cases liberty $name] {*}$args]]
}

proc case_fault {code name line message} {
    return [list [list CHILLVT LIBERTY $code] "[file join $::cases liberty $name]:$line: $message"]
}

set cell_rise_path {cell ("one"), pin ("Y"), timing (related_pin "A"), cell_rise ("del_1_2_2")}

test liberty-table-row-short {a values row one value short fails at its line; a cell that -cells skips is not checked} -body {
    set library [::chillvt::liberty::read [file join $cases liberty table_row_short.lib] -cells two]
    list [case_error table_row_short.lib] [llength [::chillvt::liberty::groups $library cell]]
} -result [list [case_fault TABLE table_row_short.lib 30 "$cell_rise_path: row 1 has 1 value, expected 2"] 1]

test liberty-table-row-long {a values row one value long fails at its line} -body {
    case_error table_row_long.lib
} -result [case_fault TABLE table_row_long.lib 31 "$cell_rise_path: row 2 has 3 values, expected 2"]

test liberty-table-index-short {an index one entry shorter than its template's fails at its line} -body {
    case_error table_index_short.lib
} -result [case_fault TABLE table_index_short.lib 28 "$cell_rise_path: index_1 has 1 entry, template del_1_2_2 has 2"]

test liberty-table-index-long {an index one entry longer than its template's fails, though the rows fit it} -body {
    case_error table_index_long.lib
} -result [case_fault TABLE table_index_long.lib 29 "$cell_rise_path: index_2 has 3 entries, template del_1_2_2 has 2"]

test liberty-table-index-order {an index that decreases or repeats an entry fails at its line, in a table or a template} -body {
    list [case_error table_index_order.lib] [case_error table_index_equal.lib] [case_error template_index_equal.lib]
} -result [list \
    [case_fault TABLE table_index_order.lib 29 "$cell_rise_path: index_2 does not increase: entry 2 (0.001) follows entry 1 (0.01)"] \
    [case_fault TABLE table_index_equal.lib 28 "$cell_rise_path: index_1 does not increase: entry 2 (0.1) follows entry 1 (0.1)"] \
    [case_fault TABLE template_index_equal.lib 14 {lu_table_template ("del_1_2_2"): index_2 does not increase: entry 2 (2) follows entry 1 (2)}]]

proc case_cell_rise {name} {
    set library [::chillvt::liberty::read [file join $::cases liberty $name]]
    set pin [::chillvt::liberty::group [::chillvt::liberty::group $library cell one] pin Y]
    return [::chillvt::liberty::table [::chillvt::liberty::group [::chillvt::liberty::group $pin timing] cell_rise]]
}

test liberty-table-index-negative {a negative entry of index_1 of a table fails at its line} -body {
    case_error table_index_negative.lib
} -result [case_fault TABLE table_index_negative.lib 28 "$cell_rise_path: index_1 entry 1 (-0.01) is a negative input_net_transition"]

test liberty-table-index-zero {index_1 of a table may start at 0} -body {
    case_cell_rise table_index_zero.lib
} -result {{0.0 0.1} {0.001 0.01} {{0.02 0.05} {0.03 0.07}}}

test liberty-table-index2-negative {a negative entry of index_2 of a table fails at its line} -body {
    case_error table_index2_negative.lib
} -result [case_fault TABLE table_index2_negative.lib 29 "$cell_rise_path: index_2 entry 1 (-0.001) is a negative total_output_net_capacitance"]

test liberty-table-index2-zero {index_2 of a table may start at 0.0} -body {
    case_cell_rise table_index2_zero.lib
} -result {{0.01 0.1} {0.0 0.01} {{0.02 0.05} {0.03 0.07}}}

test liberty-template-index-negative {a negative entry of an index of a template fails at its line} -body {
    case_error template_index_negative.lib
} -result [case_fault TABLE template_index_negative.lib 14 {lu_table_template ("del_1_2_2"): index_2 entry 1 (-1) is a negative total_output_net_capacitance}]

test liberty-template-index-zero {an index of a template may start at 0} -body {
    set library [::chillvt::liberty::read [file join $cases liberty template_index_zero.lib]]
    ::chillvt::liberty::attribute [::chillvt::liberty::group $library lu_table_template del_1_2_2] index_2
} -result {{0, 2}}

test liberty-table-index-voltage {the voltage indices of a noise table may run below 0} -body {
    set library [::chillvt::liberty::read [file join $cases liberty table_index_voltage.lib]]
    set stage [::chillvt::liberty::group [::chillvt::liberty::group [::chillvt::liberty::group $library cell inv_1] pin A] ccsn_first_stage]
    lrange [::chillvt::liberty::table [::chillvt::liberty::group $stage dc_current]] 0 1
} -result {{-1.8 0.0 1.8} {-1.8 0.0}}

test liberty-table-template {a table whose template is not defined, or defined only after it, fails at its opening} -body {
    list [case_error table_no_template.lib] [case_error table_template_late.lib]
} -result [list \
    [case_fault TABLE table_no_template.lib 27 {cell ("one"), pin ("Y"), timing (related_pin "A"), cell_rise ("del_1_3_3"): template del_1_3_3 is not defined before the table}] \
    [case_fault TABLE table_template_late.lib 21 "$cell_rise_path: template del_1_2_2 is not defined before the table"]]

test liberty-table-template-index {full.lib's future_table leaves index_2 to its template, which calls for two rows} -body {
    case_error full.lib
} -result [case_fault TABLE full.lib 130 {cell ("buffer"), pin ("Z"), timing (related_pin "TE_B"), future_table ("del_1_2_2"): 1 row of values, expected 2}]

test liberty-table-fit {tables that just fit their indices read, and fail one entry off} -body {
    set path [file join $cases liberty table_fit.lib]
    set library [::chillvt::liberty::read $path]
    set text [::chillvt::read_text $path]
    set results [list [llength [::chillvt::liberty::groups $library cell]]]
    foreach {from to} {
        {values("0.02, 0.05",} {values("0.02",}
        {index_1("1, 1.000000001");} {index_1("1, 1");}
        {values("0.0031, 0.0029");} {values("0.0031");}
        {"0.02, 0.05");} {"0.02, 0.05", "0.03, 0.06");}
        {values("0.03");} {values("0.03, 0.04");}
        {values("0.0, 0.1, 0.02");} {values("0.0, 0.1, 0.02, 0.03");}
        {index_2("0.001");} {index_2("0.001, 0.002");}
    } {
        if {[string first $from $text] < 0} {
            error "table_fit.lib has no \"$from\""
        }
        lassign [error_of {::chillvt::liberty::parse [string map [list $from $to] $text] fit}] code message
        set line [lindex [split $message :] 1]
        lappend results [list $code "$line: [string range $message [string last "): " $message]+3 end]"]
    }
    set results
} -result {1 {{CHILLVT LIBERTY TABLE} {40: row 1 has 1 value, expected 2}} {{CHILLVT LIBERTY TABLE} {14: index_1 does not increase: entry 2 (1) follows entry 1 (1)}} {{CHILLVT LIBERTY TABLE} {28: row 1 has 1 value, expected 2}} {{CHILLVT LIBERTY TABLE} {43: 3 rows of values, expected 2}} {{CHILLVT LIBERTY TABLE} {49: row 1 has 2 values, expected 1}} {{CHILLVT LIBERTY TABLE} {57: row 1 has 4 values, expected 3}} {{CHILLVT LIBERTY TABLE} {52: 1 row of values, expected 2}}}

test liberty-brace-table-open {a table with no opening brace fails at its own line} -body {
    case_error brace_table_open.lib
} -result [case_fault SYNTAX brace_table_open.lib 68 "cell_rise (\"del_1_12_16\") is a group, but no \{ follows it"]

test liberty-brace-row-extra {an extra closing brace after a values row fails at its line} -body {
    case_error brace_row_extra.lib
} -result [case_fault SYNTAX brace_row_extra.lib 82 "unbalanced brace: extra \} (judged from the indentation)"]

test liberty-brace-timing-close {a timing group that is not closed fails at its opening} -body {
    case_error brace_timing_close.lib
} -result [case_fault SYNTAX brace_timing_close.lib 64 {unbalanced brace: timing () is not closed (judged from the indentation)}]

test liberty-brace-cell-open {a cell left open fails at its opening, in the whole-file read as with -cells} -body {
    list [case_error brace_cell_open.lib] [case_error brace_cell_open.lib -cells buf_1] [case_error brace_cell_open.lib -cells inv_1]
} -result [lrepeat 3 [case_fault SYNTAX brace_cell_open.lib 7 {unbalanced brace: cell ("inv_1") is not closed (judged from the indentation)}]]

test liberty-brace-cell-fit {the same library with the cell closed reads, whole and with -cells} -body {
    set path [file join $cases liberty brace_cell_fit.lib]
    lmap library [list [::chillvt::liberty::read $path] [::chillvt::liberty::read $path -cells buf_1]] {
        lmap cell [::chillvt::liberty::groups $library cell] {::chillvt::liberty::name $cell}
    }
} -result {{inv_1 buf_1} buf_1}

test liberty-stray-character {a stray @ alone on a line fails at that line} -body {
    case_error stray_character.lib
} -result [case_fault SYNTAX stray_character.lib 11 "expected : or ( after @, found capacitance"]

test liberty-stray-character-fit {the same @ as the value of an attribute reads} -body {
    set library [::chillvt::liberty::read [file join $cases liberty stray_character_fit.lib]]
    ::chillvt::liberty::attribute [::chillvt::liberty::group [::chillvt::liberty::group $library cell inv_1] pin A] note
} -result @

test liberty-brace-layout {indentation decides nothing in a text that parses, nor where it tells nothing} -body {
    set odd "library (x) \{\n      cell (a) \{\n area : 1;\n    \}\n  \}\n"
    set flat "library (x) \{\ncell (a) \{\npin (b) \{\ncell (c) \{\n\}\n\}\n\}\n\}\n"
    list [::chillvt::liberty::name [::chillvt::liberty::group [::chillvt::liberty::parse $odd] cell a]] \
        [error_of {::chillvt::liberty::parse $flat flat}]
} -result {a {{CHILLVT LIBERTY SYNTAX} {flat:4: unbalanced brace: cell ("c") is not directly in the top group}}}

test liberty-round-trip-flow-table {bin/chillvt round_trip on a table one value short fails with its line and writes nothing} -body {
    set output [::chillvt::build tests round_trip table_row_short.lib]
    file delete $output
    set status [catch {exec [info nameofexecutable] [file join $root bin chillvt] round_trip \
        [file join $cases liberty table_row_short.lib] $output} message]
    list $status [string match "*table_row_short.lib:30: cell (\"one\"), pin (\"Y\")*row 1 has 1 value*" $message] \
        [file exists $output]
} -result {1 1 0}

cleanupTests
