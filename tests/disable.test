source [file join [file dirname [info script]] setup.tcl]
set work [file join /tmp chillvt_disable_[pid]_[clock clicks]]
file mkdir $work
::chillvt::set_option build $work

set cell sky130_fd_sc_hd__ebufn_2
::chillvt::cell::load $cell
lassign [dict get [::chillvt::cell::get $cell] arcs] combinational enable disable
set corner [::chillvt::corner tt_025C_0v76]
::chillvt::char::set_output_capacitance tt_025C_0v76 $cell Z 0.002
set transition 0.6
set load 0.0032537

# A disable point of ebufn_2 at 0.76 V, driven high, whose holding current is
# the waveform of tests/cases/disable/NAME.txt (ns, nA). The study's two
# levels are measured beside the lag, and map edits the point's lines.
proc wave_point {name {map {}}} {
    set lines [::chillvt::char::three_state_lines p1 $::cell $::disable {A 1} $::corner $::transition $::load 40e-9 5e-12]
    set lines [string map [list "echo \"end " "[::chillvt::proof::level_lines 1]\necho \"end "] $lines]
    set lines [string map $map $lines]
    set wave {}
    foreach line [split [string trim [::chillvt::read_text [file join $::cases disable $name.txt]]] \n] {
        lassign $line time current
        lappend wave [expr {$time * 1e-9}] [expr {$current * 1e-9}]
    }
    set deck [::chillvt::spice::fill [::chillvt::read_text [file join $::cases disable bench.sp]] \
        [dict create WAVE [join $wave " "] POINTS $lines]]
    set folder [::chillvt::build runs wave $name[llength $map]]
    ::chillvt::spice::prepare $folder $deck {}
    set results [::chillvt::spice::run [list $folder]]
    return [dict get [::chillvt::char::run_points $folder [dict get $results $folder] p1 \
        [concat [::chillvt::char::arc_measures $::disable] {input previous half}]] p1]
}

# delays in ns of a wave point by the lag and by the last fall to 10%
proc wave_delays {name} {
    lassign [wave_point $name] status data
    if {$status ne "values"} {
        return -code error "$name: $data"
    }
    list [expr {[dict get $data delay] * 1e9}] [expr {([dict get $data previous] - [dict get $data input]) * 1e9}]
}

test disable-bump {a tail bump that ends just above or just below 10% moves the last fall to 10% by more than a nanosecond and the lag by less than 20 ps} -body {
    lassign [wave_delays bump_above] lag_above previous_above
    lassign [wave_delays bump_below] lag_below previous_below
    list [expr {abs($previous_above - $previous_below) > 1.0}] [expr {abs($lag_above - $lag_below) < 0.02}]
} -result {1 1}

test disable-abrupt {a driver that stops at once at 2 ns is timed at its stop, within 2 ps of the hand figure} -body {
    lassign [wave_delays abrupt] lag
    set threshold [expr {10e-12 + [::chillvt::char::ramp $transition rise tt_025C_0v76] / 2}]
    set hand [expr {(2.0005e-9 - $threshold) * 1e9}]
    expr {abs($lag - $hand) < 0.002 ? "within" : "lag $lag ns, hand $hand ns"}
} -result within

test disable-never-falls {a holding current that never falls fails its point} -body {
    lindex [wave_point never_falls] 0
} -result failed

test disable-garbled-measure {a lag measure line without its value fails its point} -body {
    lindex [wave_point bump_above [list "when lag=\$&lead" "when lag="]] 0
} -result failed

# hold rows {TIME INPUT OUTPUT} of a driver of on A that stops at once at stop s on
# capacitance F, the input rising from 0 to 0.76 V over the first nanosecond
proc hold_rows {on capacitance stop driven} {
    set rows {}
    set sign [expr {$driven ? 1.0 : -1.0}]
    set rest [expr {$driven ? 0.0 : 0.76}]
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 10e-12}]
        set input [expr {min($time / 1e-9, 1.0) * 0.76}]
        set output [expr {$rest + $sign * abs($on) * (min($time, $stop) - 0.0) / $capacitance}]
        lappend rows [list $time $input $output]
    }
    return $rows
}

test disable-hold-hand {the capacitor hold gives an abrupt stop at 2 ns, driven high and low, less the input's threshold at 0.5 ns} -body {
    lmap driven {1 0} {
        set delay [::chillvt::proof::held_charge_delay [hold_rows 1e-7 1e-13 2e-9 $driven] 0.0 1e-13 \
            [expr {$driven ? 1e-7 : -1e-7}] $driven 0.38 rise 1e-9]
        format %.4f [expr {$delay * 1e9}]
    }
} -result {1.5000 1.5000}

test disable-hold-never-stops {a driver that keeps its on current never reaches its lead} -body {
    error_of {::chillvt::proof::held_charge_delay [hold_rows 1e-7 1e-13 1.0 1] 0.0 1e-13 1e-7 1 0.38 rise 1e-9}
} -result {{CHILLVT PROOF FAILED} {the driver's lag never reaches 1e-09 s}}

test disable-hold-garbled {garbled, unordered or short hold rows and an input that never crosses fail} -body {
    set rows [hold_rows 1e-7 1e-13 2e-9 1]
    lmap case [list [lreplace $rows 5 5 {5e-11 0.038 x}] [lreplace $rows 5 5 {5e-11 0.038}] \
            [lreplace $rows 5 5 [lindex $rows 3]] [lrange $rows 0 0]] {
        lindex [error_of {::chillvt::proof::held_charge_delay $case 0.0 1e-13 1e-7 1 0.38 rise 1e-9}] 0
    }
} -result [lrepeat 4 {CHILLVT PROOF INPUT}]

test disable-hold-no-crossing {an input that never reaches its threshold fails} -body {
    error_of {::chillvt::proof::held_charge_delay [hold_rows 1e-7 1e-13 2e-9 1] 0.0 1e-13 1e-7 1 0.9 rise 1e-9}
} -result {{CHILLVT PROOF FAILED} {the input never crosses 0.9 V}}

test disable-continuity-share {a point just past 5% of its value off the line through its neighbours misses and one just inside passes, above and below} -body {
    lmap line {1.0499 1.0501 0.9501 0.9499} {
        set row [lindex [::chillvt::proof::continuity {1 2 3} [list [expr {$line - 0.5}] 1.0 [expr {$line + 0.5}]]] 0]
        expr {[lindex $row 3] <= 1.0}
    }
} -result {1 0 1 0}

test disable-continuity-floor {below 40 ps the bound is 2 ps, just past it misses and just inside passes, above and below} -body {
    lmap line {0.0219 0.0221 0.0181 0.0179} {
        set row [lindex [::chillvt::proof::continuity {1 2 3} [list [expr {$line - 0.01}] 0.02 [expr {$line + 0.01}]]] 0]
        expr {[lindex $row 3] <= 1.0}
    }
} -result {1 0 1 0}

test disable-continuity-uneven {the line is drawn on the transitions, not on the point count} -body {
    lindex [::chillvt::proof::continuity {1 2 5} {1.0 2.0 5.0}] 0 3
} -result 0.0

test disable-continuity-worst {the worst row is taken whichever comes first} -body {
    set low {2 1.0 1.01 0.2}
    set high {3 1.0 1.2 4.0}
    list [::chillvt::proof::continuity_worst [list $low $high]] [::chillvt::proof::continuity_worst [list $high $low]]
} -result {{3 1.0 1.2 4.0} {3 1.0 1.2 4.0}}

test disable-continuity-input {short, unequal, garbled or unordered sweeps fail} -body {
    lmap case {{{1 2} {1 2}} {{1 2 3} {1 2}} {{1 2 3} {1 x 3}} {{1 3 2} {1 2 3}} {{1 2 2} {1 2 3}}} {
        lindex [error_of {::chillvt::proof::continuity {*}$case}] 0
    }
} -result [lrepeat 5 {CHILLVT PROOF INPUT}]

test disable-continuity-empty {no rows have no worst} -body {
    error_of {::chillvt::proof::continuity_worst {}}
} -result {{CHILLVT PROOF INPUT} {no continuity rows}}

file delete -force $work
cleanupTests
