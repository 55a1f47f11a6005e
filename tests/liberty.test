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
} -match glob -result {{CHILLVT LIBERTY SYNTAX} *unbalanced.lib:*: unbalanced brace: library ("small") is not closed*}

test liberty-unterminated {an unterminated string fails with its line} -body {
    error_of {::chillvt::liberty::read [file join $cases liberty unterminated.lib]}
} -match glob -result {{CHILLVT LIBERTY SYNTAX} *unterminated.lib:38: unterminated string*}

test liberty-unterminated-skipped {an unterminated string in a skipped cell still fails} -body {
    error_of {::chillvt::liberty::read [file join $cases liberty unterminated.lib] -cells one}
} -match glob -result {{CHILLVT LIBERTY SYNTAX} *unterminated.lib:38: unterminated string*}

test liberty-garbled-value {a table entry that is not a number fails} -body {
    set library [::chillvt::liberty::read [file join $cases liberty garbled_value.lib]]
    error_of {::chillvt::liberty::table [::chillvt::liberty::group [::chillvt::liberty::group \
        [::chillvt::liberty::group [::chillvt::liberty::group $library cell one] pin Y] timing] cell_rise]}
} -match glob -result {{CHILLVT LIBERTY TABLE} *garbled_value.lib:31: cell_rise ("del_1_2_2"): values entry "0.0x7" is not a number*}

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

test liberty-kit-round-trip {the kit header and nand2_1 round-trip} -body {
    set library [::chillvt::liberty::read $kitlib -cells sky130_fd_sc_hd__nand2_1]
    expr {[::chillvt::liberty::parse [::chillvt::liberty::write $library]] eq $library}
} -result 1

cleanupTests
