source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_fanout_[pid]_[clock clicks]]
file mkdir $work
set case [file join $cases liberty fanout.lib]
set library [::chillvt::liberty::read $case]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-8 * abs($expected)}
}

proc delay_of {delays related edge} {
    foreach delay $delays {
        if {[dict get $delay related] eq $related && [dict get $delay edge] eq $edge} {
            return $delay
        }
    }
    error "no delay from $related, $edge"
}

# the case's text with one table's values replaced
proc variant {name mapping} {
    upvar 1 work work case case
    set text [string map $mapping [::chillvt::read_text $case]]
    set path [file join $work $name.lib]
    ::chillvt::write_text $path $text
    return [::chillvt::liberty::read $path]
}

test fanout-inverter-transitions {inv_1 at a fanout of four settles where R = 0.06 + 0.5 F and F = 0.04 + 0.25 R} -body {
    # rise_transition is 0.02 + 0.5 t + 10 c and fall_transition 0.01 + 0.25 t + 5 c, with
    # four inputs of 0.001 pF rising and 0.0015 pF falling, so R = 0.08 / 0.875 and F = 0.04 + R / 4
    set transitions [::chillvt::fanout::inverter_transitions $library]
    list [near [dict get $transitions rise] [expr {0.08 / 0.875}]] \
        [near [dict get $transitions fall] [expr {0.04 + 0.08 / 0.875 / 4}]] \
        [format %.4f [::chillvt::fanout::load $library rise]] [format %.4f [::chillvt::fanout::load $library fall]]
} -result {1 1 0.0040 0.0060}

test fanout-inverter-diverges {a gain above one on both edges has no fixed point, and fails} -body {
    # the second rows of rise_transition and fall_transition, at 0.2 ns, now rise by 10 a ns
    set diverging [variant diverging {{"0.13, 0.22"} {"2.0, 2.1"} {"0.065, 0.11"} {"2.0, 2.1"}}]
    error_of {::chillvt::fanout::inverter_transitions $diverging}
} -result {{CHILLVT FANOUT FIXED POINT} {inv_1's transitions at a fanout of four do not settle in 100 steps}}

test fanout-delays {each edge of each group takes inv_1's transition of its input edge and the load of its output edge} -body {
    set transitions [::chillvt::fanout::inverter_transitions $library]
    set rise [dict get $transitions rise]
    set fall [dict get $transitions fall]
    set delays [::chillvt::fanout::delays $library sky130_fd_sc_hd__nand2_1 $transitions]
    # B cell_rise is 0.06 + 0.5 t + 10 c, A cell_fall 0.049 + 0.5 t + 10 c
    list [llength $delays] \
        [near [dict get [delay_of $delays B rise] delay] [expr {0.06 + 0.5 * $fall + 10 * 0.004}]] \
        [near [dict get [delay_of $delays A fall] delay] [expr {0.049 + 0.5 * $rise + 10 * 0.006}]] \
        [dict get [delay_of $delays A fall] input_edge]
} -result {4 1 1 rise}

test fanout-slowest {the greatest delay whichever comes first, and the enable group but not the disable} -body {
    set transitions [::chillvt::fanout::inverter_transitions $library]
    set delays [::chillvt::fanout::delays $library sky130_fd_sc_hd__nand2_1 $transitions]
    set forward [::chillvt::fanout::slowest $delays]
    set backward [::chillvt::fanout::slowest [lreverse $delays]]
    set buffer [::chillvt::fanout::slowest [::chillvt::fanout::delays $library sky130_fd_sc_hd__ebufn_2 $transitions]]
    list [dict get $forward related] [dict get $forward edge] [dict get $backward related] [dict get $backward edge] \
        [dict get $buffer type] [dict get $buffer edge] [near [dict get $buffer delay] [expr {0.2 + 0.1 * [dict get $transitions fall] + 5 * 0.004}]] \
        [error_of {::chillvt::fanout::slowest {}}]
} -result {A fall A fall three_state_enable rise 1 {{CHILLVT FANOUT LIBRARY} {no delay to take the greatest of}}}

test fanout-table {the ratio to the first corner's slowest delay, corners in their order} -body {
    # nand2_1 B cell_rise four times longer
    set slower [variant slower {{"0.075, 0.165"} {"0.3, 0.66"} {"0.17, 0.26"} {"0.68, 1.04"}}]
    set result [::chillvt::fanout::table [list [list fast $library] [list slow $slower]] {sky130_fd_sc_hd__nand2_1}]
    set cell [dict get $result cells sky130_fd_sc_hd__nand2_1]
    list [format %.4f [dict get $cell fast ratio]] [dict get $cell slow related] [dict get $cell slow edge] \
        [near [dict get $cell slow ratio] [expr {[dict get $cell slow delay] / [dict get $cell fast delay]}]] \
        [expr {[dict get $cell slow ratio] > 1.5}]
} -result {1.0000 B rise 1 1}

test fanout-missing {a library without inv_1, or with an input pin without a capacitance, fails} -body {
    set text [::chillvt::read_text $case]
    set start [string first {    cell ("sky130_fd_sc_hd__nand2_1")} $text]
    set path [file join $work no_inverter.lib]
    ::chillvt::write_text $path "[string range $text 0 [string first "    cell (\"sky130_fd_sc_hd__inv_1\")" $text]-1][string range $text $start end]"
    set bare [variant bare {{            capacitance : 0.0012;
            rise_capacitance : 0.001;
            fall_capacitance : 0.0015;
} {}}]
    list [error_of {::chillvt::fanout::inverter_transitions [::chillvt::liberty::read $path]}] \
        [error_of {::chillvt::fanout::load $bare rise}]
} -result {{{CHILLVT PATH LIBRARY} {the library has no cell sky130_fd_sc_hd__inv_1}} {{CHILLVT MATRIX LIBRARY} {inv_1 has no capacitance on A}}}

test fanout-compare {the chain within 10% passes, just past it fails, and so does a point where the other edge is as close} -body {
    set transitions [::chillvt::fanout::inverter_transitions $library]
    set delays [::chillvt::fanout::delays $library sky130_fd_sc_hd__nand2_1 $transitions]
    set fall [dict get $transitions fall]
    set b_rise [delay_of $delays B rise]
    set table [expr {0.06 + 0.5 * $fall + 10 * 0.004}]
    set inside [::chillvt::fanout::compare $library sky130_fd_sc_hd__nand2_1 $b_rise \
        [dict create transition $fall delay [expr {$table / 1.099}]]]
    set outside [::chillvt::fanout::compare $library sky130_fd_sc_hd__nand2_1 $b_rise \
        [dict create transition $fall delay [expr {$table / 1.101}]]]
    set below [::chillvt::fanout::compare $library sky130_fd_sc_hd__nand2_1 $b_rise \
        [dict create transition $fall delay [expr {$table / 0.899}]]]
    # A's cell_fall lies within 1% of its cell_rise, so an exchanged edge would pass unseen
    set a_rise [delay_of $delays A rise]
    set close [::chillvt::fanout::compare $library sky130_fd_sc_hd__nand2_1 $a_rise \
        [dict create transition $fall delay [expr {0.05 + 0.5 * $fall + 10 * 0.004}]]]
    list [dict get $inside pass] [format %.4f [dict get $inside error]] [format %.4f [dict get $inside exchanged]] \
        [dict get $outside pass] [dict get $below pass] [dict get $close pass] [format %.4f [dict get $close error]] \
        [lindex [error_of {::chillvt::fanout::compare $library sky130_fd_sc_hd__nand2_1 $b_rise [dict create transition $fall delay 0]}] 0]
} -result {1 0.0990 0.0729 0 0 0 0.0000 {CHILLVT MATRIX ROW}}

test fanout-stage {only a negative unate combinational delay has a chain, loaded by three inv_1 beside the cell and four after it} -setup {
    foreach cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor3_4} {
        ::chillvt::cell::load $cell
    }
} -body {
    set transitions [::chillvt::fanout::inverter_transitions $library]
    set buffer [::chillvt::fanout::slowest [::chillvt::fanout::delays $library sky130_fd_sc_hd__ebufn_2 $transitions]]
    set stage [::chillvt::fanout::stage sky130_fd_sc_hd__nor3_4 {related A output Y type combinational sense negative_unate edge rise input_edge fall} {B 0 C 0}]
    set deck [::chillvt::matrix::chain_deck $stage [::chillvt::corner tt_025C_0v76] 1e-6 1e-9]
    set lines [split $deck \n]
    list [dict get $stage name] [dict get $stage edge] \
        [llength [lsearch -all -regexp $lines {^xload[0-9]* rcv }]] [llength [lsearch -all -regexp $lines {^xside[0-9]+ drv }]] \
        [llength [lsearch -all -regexp $lines {^xreceiver drv receiver_B receiver_C }]] \
        [error_of {::chillvt::fanout::stage sky130_fd_sc_hd__ebufn_2 $buffer {}}]
} -result {fanout_nor3_4_A_rise fall 4 3 1 {{CHILLVT FANOUT CHAIN} {ebufn_2 TE_B to Z is negative_unate three_state_enable, not a negative unate combinational delay}}}

test fanout-chain-step {a chain whose step is just past a twentieth of its shorter edge runs again at a fortieth of it, either edge the shorter} -body {
    set corner [::chillvt::corner tt_025C_1v80]
    set stage {edge rise}
    lassign [::chillvt::edge::thresholds rise] lower upper
    set slew [expr {($upper - $lower) * 100e-12}]
    set measures [dict create final 0.01 driven 1.79 delay 30e-12 first 1.05e-9]
    foreach name [::chillvt::matrix::crossing_names] level [::chillvt::edge::measured_levels] {
        dict set measures $name [expr {1e-9 + $level * 100e-12}]
    }
    set results {}
    foreach receiver [list [expr {$slew / 2}] [expr {2 * $slew}]] {
        dict set measures second [expr {1.05e-9 + $receiver}]
        set shortest [expr {min($slew, $receiver)}]
        set end [expr {max(1e-9 + [lindex [::chillvt::edge::measured_levels] end] * 100e-12, 1.05e-9 + $receiver)}]
        lassign [::chillvt::matrix::chain_values $stage $corner [expr {1.01 * $shortest / 20}] 1e-6 values $measures] verdict value
        lappend results $verdict [near [lindex $value 0] [expr {$shortest / 40}]] [near [lindex $value 1] [expr {2 * $end}]]
        lassign [::chillvt::matrix::chain_values $stage $corner [expr {1.01 * $shortest / 20}] 2e-9 values $measures] verdict value
        lappend results [near [lindex $value 1] 2e-9]
        lassign [::chillvt::matrix::chain_values $stage $corner [expr {0.99 * $shortest / 20}] 1e-6 values $measures] verdict value
        lappend results $verdict [near [dict get $value receiver_transition] \
            [expr {$receiver / [dict get [::chillvt::kit::thresholds] slew_derate_from_library] * 1e9}]]
    }
    lappend results [lindex [::chillvt::matrix::chain_values $stage $corner 1e-12 1e-6 failed "no measure"] 0]
    dict unset measures final
    lappend results [catch {::chillvt::matrix::chain_values $stage $corner 1e-12 1e-6 values $measures}]
} -result {rerun 1 1 1 values 1 rerun 1 1 1 values 1 retry 1}

test fanout-matrix-decks {a matrix chain and a receiver bench keep one inv_1 load and no more} -setup {
    foreach cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor3_4} {
        ::chillvt::cell::load $cell
    }
} -body {
    set corner [::chillvt::corner tt_025C_0v76]
    set receiver {cell sky130_fd_sc_hd__nor3_4 pin A state {B 0 C 0}}
    set stage [dict create name plain edge fall load light receiver $receiver \
        driver {cell sky130_fd_sc_hd__inv_1 related A output Y sense negative_unate state {}}]
    set chain [split [::chillvt::matrix::chain_deck $stage $corner 1e-6 1e-9] \n]
    set bench [split [::chillvt::matrix::bench_deck $receiver [::chillvt::edge::ramp_record tt_025C_0v76] $corner \
        {{point fall 1.0 1e-6 1e-9}}] \n]
    lmap lines [list $chain $bench] {
        list [llength [lsearch -all -regexp $lines {^xload[0-9]* }]] [llength [lsearch -all -regexp $lines {^xside[0-9]+ }]]
    }
} -result {{1 0} {1 0}}

file delete -force $work
cleanupTests
