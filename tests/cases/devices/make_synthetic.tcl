# Writes synthetic.tcl, a sweep table of a made-up device for the fit tests.
# Below threshold the current is an exact exponential of 100 mV/decade. The
# saturation row is the linear row moved 0.1 V down in gate voltage, and it
# carries 0.5 uA of leakage below -0.05 V, above the threshold current.
set gates {}
for {set i 0} {$i <= 100} {incr i} {
    lappend gates [format %.2f [expr {-0.2 + 0.02 * $i}]]
}
set linear {}
set saturation {}
foreach gate $gates {
    if {$gate <= 0.5} {
        lappend linear [format %.10e [expr {1e-7 * 10 ** (($gate - 0.4) / 0.1)}]]
    } else {
        lappend linear [format %.10e [expr {1e-6 + 2e-6 * ($gate - 0.5)}]]
    }
    if {$gate <= 0.4} {
        set current [expr {1e-7 * 10 ** (($gate - 0.3) / 0.1)}]
    } else {
        set current [expr {1e-6 + 5e-6 * ($gate - 0.4)}]
    }
    if {$gate < -0.05} {
        set current [expr {$current + 5e-7}]
    }
    lappend saturation [format %.10e $current]
}
set table [dict create note "written by tests/cases/devices/make_synthetic.tcl" \
    device nfet_test subcircuit none section none temperature 27 width 1.0 length 0.5 \
    gate $gates drain {0.05 1.8} current [list $linear $saturation]]
set channel [open [file join [file dirname [info script]] synthetic.tcl] w]
puts $channel $table
close $channel
