source [file join [file dirname [info script]] setup.tcl]

proc error_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, result \"$message\""
    }
    return [list [dict get $options -errorcode] $message]
}

# pass flags of a ratio as figure over second and as second over figure
proc both_orders {figure second args} {
    list [dict get [::chillvt::proof::compare check $figure $second {*}$args] pass] \
        [dict get [::chillvt::proof::compare check $second $figure {*}$args] pass]
}

test proof-bound {the default bound is 1.10} -body {
    set ::chillvt::proof::bound
} -result 1.10

test proof-just-past {a ratio of 1.1001 fails above and below one} -body {
    list [both_orders 1.1001 1] [both_orders [expr {1 / 1.1001}] 1]
} -result {{0 0} {0 0}}

test proof-just-inside {a ratio of 1.0999 passes above and below one} -body {
    list [both_orders 1.0999 1] [both_orders [expr {1 / 1.0999}] 1]
} -result {{1 1} {1 1}}

test proof-at-bound {a ratio of exactly the bound passes in both orders} -body {
    both_orders 1.1 1
} -result {1 1}

test proof-scale {the ratio and not the difference decides} -body {
    list [both_orders 1.0999e-9 1e-9] [both_orders 1.1001e6 1e6]
} -result {{1 1} {0 0}}

test proof-record {the result names the figures and their ratio} -body {
    set result [::chillvt::proof::compare {inv_1 A capacitance} 2.2 2.0]
    list [dict get $result name] [dict get $result figure] [dict get $result second] \
        [expr {abs([dict get $result ratio] - 1.1) < 1e-12}] [dict get $result limit] [dict get $result pass]
} -result {{inv_1 A capacitance} 2.2 2.0 1 1.10 1}

test proof-limit {an explicit limit replaces the bound} -body {
    list [both_orders 1.19 1 1.2] [both_orders 1.21 1 1.2]
} -result {{1 1} {0 0}}

test proof-garbled-limit {a limit that is not a number above one fails} -body {
    list [lindex [error_of {::chillvt::proof::compare x 1.0 1.0 abc}] 0] \
        [lindex [error_of {::chillvt::proof::compare x 1.0 1.0 0.9}] 0] \
        [lindex [error_of {::chillvt::proof::compare x 1.0 1.0 1.0}] 0]
} -result {{CHILLVT PROOF INPUT} {CHILLVT PROOF INPUT} {CHILLVT PROOF INPUT}}

test proof-zero {a zero second or figure fails} -body {
    list [error_of {::chillvt::proof::compare check 1.0 0}] [error_of {::chillvt::proof::compare check 0.0 1.0}]
} -result {{{CHILLVT PROOF INPUT} {check: '0' is not a positive number}} {{CHILLVT PROOF INPUT} {check: '0.0' is not a positive number}}}

test proof-negative {a negative second or figure fails} -body {
    list [error_of {::chillvt::proof::compare check 1.0 -1.0}] [error_of {::chillvt::proof::compare check -1.0 -1.0}]
} -result {{{CHILLVT PROOF INPUT} {check: '-1.0' is not a positive number}} {{CHILLVT PROOF INPUT} {check: '-1.0' is not a positive number}}}

test proof-not-number {a missing or garbled value fails} -body {
    lmap pair {{abc 1.0} {1.0 abc} {{} 1.0} {1.0 {}} {NaN 1.0} {1.0 Inf} {0x10 1.0}} {
        lindex [error_of {::chillvt::proof::compare check {*}$pair}] 0
    }
} -result [lrepeat 7 {CHILLVT PROOF INPUT}]

cleanupTests
