source [file join [file dirname [info script]] setup.tcl]

# Made-up measures of one charge point at 1.8 V. The rise takes 3.6 fC over
# the swing, 0.9 fC to the threshold and 2.16 fC to 80%, which are 2 fF, 1 fF
# and 1.5 fF. The fall takes 3.24 fC, 0.72 fC to the threshold and 1.584 fC
# to 20%, which are 1.8 fF, 0.8 fF and 1.1 fF.
proc charge_data {args} {
    set data [dict create charge1 -3.6e-15 half1 -0.9e-15 far_charge1 -2.16e-15 \
        charge2 3.24e-15 half2 0.72e-15 far_charge2 1.584e-15]
    return [list values [dict merge $data $args]]
}

proc charge_figures {measured} {
    set point {tag c_A pin A}
    set figures [::chillvt::char::charge_capacitance sky130_fd_sc_hd__inv_1 [::chillvt::corner tt_025C_1v80] $point $measured]
    return [lmap key {rise fall rise_threshold fall_threshold rise_far fall_far rise_load fall_load} {
        format %.4g [expr {[dict get $figures $key] * 1000}]
    }]
}

test pins-charge-load {a pin's load is the mean of its charges to the threshold and to the far slew threshold, each over its swing} -body {
    charge_figures [charge_data]
} -result {2 1.8 1 0.8 1.5 1.1 1.25 0.95}

test pins-charge-edges {the rise takes the upper slew threshold and the fall the lower, so exchanged charges give other loads} -body {
    charge_figures [charge_data far_charge1 -1.584e-15 far_charge2 2.16e-15]
} -result {2 1.8 1 0.8 1.1 1.5 1.05 1.15}

test pins-charge-missing {a charge point without a far charge, with a garbled one or with a charge of the wrong sign fails} -body {
    set data [lindex [charge_data] 1]
    dict unset data far_charge2
    set measured [list values $data]
    list [error_of {charge_figures $measured}] \
        [lindex [error_of {charge_figures [charge_data far_charge1 -2.1x6e-15]}] 0] \
        [lindex [error_of {charge_figures [charge_data far_charge1 2.16e-15]}] 0] \
        [lindex [error_of {charge_figures {failed {no convergence}}}] 0]
} -result {{{CHILLVT PIN FAILED} {sky130_fd_sc_hd__inv_1 at tt_025C_1v80, c_A: no measure far_charge2}} {CHILLVT PIN FAILED} {CHILLVT PIN FAILED} {CHILLVT PIN FAILED}}

cleanupTests
