source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_estimate_[pid]_[clock clicks]]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# made-up fits of the two devices that the sky130_fd_sc_hd cells use
proc fits {nfet_vth pfet_vth} {
    set common {icc 6.666667e-7 width 1.0 length 0.15 swing_linear {value 90.0} swing_saturation {value 100.0} \
        dibl 50.0 alpha {value 1.5 scale 3e-4} ion 4e-4 ioff 1e-12}
    dict create nfet_01v8 [dict merge $common [dict create vth_linear [list value [expr {$nfet_vth + 0.0875}]] \
            vth_saturation [list value $nfet_vth]]] \
        pfet_01v8_hvt [dict merge $common [dict create vth_linear [list value [expr {$pfet_vth + 0.0875}]] \
            vth_saturation [list value $pfet_vth]]]
}

test estimate-spice-value {numbers with scale suffixes, as the kit writes widths} -body {
    lmap text {650000u 1e+06u 0.15 2.5meg 10p} {format %.6g [::chillvt::estimate::spice_value $text]}
} -result {0.65 1 0.15 2.5e+06 1e-11}

test estimate-devices {the transistors of a kit cell with widths and lengths in um} -body {
    lmap device [::chillvt::estimate::devices [dict get [::chillvt::kit::subcircuit sky130_fd_sc_hd__nand2_1] text]] {
        lassign $device name drain gate source model polarity width length
        list $name $gate $model [format %.3f $width] [format %.3f $length]
    }
} -result {{X0 A pfet_01v8_hvt 1.000 0.150} {X1 B pfet_01v8_hvt 1.000 0.150} {X2 B nfet_01v8 0.650 0.150} {X3 A nfet_01v8 0.650 0.150}}

test estimate-network-one-two {one device against a stack of two, unequal widths in both orders} -body {
    list [::chillvt::estimate::network_width {{out gnd 2.0}} out gnd] \
        [format %.6f [::chillvt::estimate::network_width {{out mid 1.0} {mid gnd 3.0}} out gnd]] \
        [format %.6f [::chillvt::estimate::network_width {{out mid 3.0} {mid gnd 1.0}} out gnd]] \
        [format %.6f [::chillvt::estimate::network_width {{out mid 2.0} {mid gnd 2.0}} out gnd]]
} -result {2.0 0.750000 0.750000 1.000000}

test estimate-network-parallel {two parallel devices against one, unequal widths in both orders} -body {
    list [::chillvt::estimate::network_width {{out gnd 1.0} {out gnd 3.0}} out gnd] \
        [::chillvt::estimate::network_width {{gnd out 3.0} {out gnd 1.0}} out gnd] \
        [format %.6f [::chillvt::estimate::network_width {{out a 1.0} {a gnd 1.0} {out gnd 2.0}} out gnd]] \
        [::chillvt::estimate::network_width {{out a 1.0}} out gnd]
} -result {4.0 4.0 2.500000 0.0}

test estimate-stages {buf_1 switches its inner node and then X, nand2_1 falls through its stack} -body {
    set buf [::chillvt::estimate::devices [dict get [::chillvt::kit::subcircuit sky130_fd_sc_hd__buf_1] text]]
    set nand [::chillvt::estimate::devices [dict get [::chillvt::kit::subcircuit sky130_fd_sc_hd__nand2_1] text]]
    list [lmap stage [::chillvt::estimate::stages $buf {} A 1 X] {lrange $stage 0 1}] \
        [lmap stage [::chillvt::estimate::stages $nand {B 1} A 1 Y] {list [lindex $stage 0] [lindex $stage 1] [llength [lindex $stage 2]]}] \
        [error_of {::chillvt::estimate::stages $nand {B 0} A 1 Y}]
} -result {{{a_27_47# 0} {X 1}} {{Y 0 2}} {{CHILLVT ESTIMATE NETLIST} {the edge on A does not switch Y}}}

test estimate-current-continuous {the fitted current is continuous at the threshold and anchored there, not at Ioff} -body {
    set fitted [dict get [fits 0.6 0.7] nfet_01v8]
    set vth [expr {0.6875 - 0.05 * (0.9 - 0.05)}]
    list [near [::chillvt::estimate::current $fitted [expr {$vth - 1e-9}] 0.9] 6.666667e-7 1e-6] \
        [near [::chillvt::estimate::current $fitted [expr {$vth + 1e-9}] 0.9] 6.666667e-7 1e-6] \
        [near [::chillvt::estimate::current $fitted [expr {$vth - 0.1}] 0.9] 6.666667e-8 1e-9]
} -result {1 1 1}

test estimate-supplies {near-threshold supplies from the larger threshold, nfet or pfet} -body {
    list [::chillvt::estimate::near_threshold_supplies [fits 0.80 0.70]] \
        [::chillvt::estimate::near_threshold_supplies [fits 0.70 0.7649]] \
        [::chillvt::estimate::corner_name 0.76]
} -result {{0.96 0.80 0.64} {0.92 0.76 0.61} tt_025C_0v76}

test estimate-supplies-committed {a refit on the committed side of the rounding edge keeps the supplies, one just past it fails and names both} -body {
    set committed {device pfet_01v8_hvt vth_saturation 0.7649 supplies {0.92 0.76 0.61}}
    list [::chillvt::estimate::check_supplies [fits 0.60 0.7649] $committed] \
        [::chillvt::estimate::check_supplies [fits 0.60 0.7645] $committed] \
        [error_of {::chillvt::estimate::check_supplies [fits 0.60 0.7651] $committed}] \
        [error_of {::chillvt::estimate::check_supplies [fits 0.7651 0.60] $committed}]
} -result {{0.92 0.76 0.61} {0.92 0.76 0.61} {{CHILLVT ESTIMATE SUPPLY} {the refit saturation threshold of pfet_01v8_hvt, 0.76510 V, rounds to the supplies 0.92, 0.77, 0.61 V where 0.92, 0.76, 0.61 V are committed from pfet_01v8_hvt of 0.7649 V, so the corners would be renamed}} {{CHILLVT ESTIMATE SUPPLY} {the refit saturation threshold of nfet_01v8, 0.76510 V, rounds to the supplies 0.92, 0.77, 0.61 V where 0.92, 0.76, 0.61 V are committed from pfet_01v8_hvt of 0.7649 V, so the corners would be renamed}}}

test estimate-supplies-garbled {committed supplies without their threshold, or not a record, fail} -body {
    list [error_of {::chillvt::estimate::check_supplies [fits 0.60 0.7649] {device pfet_01v8_hvt supplies {0.92 0.76 0.61}}}] \
        [error_of {::chillvt::estimate::check_supplies [fits 0.60 0.7649] {device}}] \
        [error_of {::chillvt::estimate::check_supplies [dict remove [fits 0.60 0.7649] nfet_01v8] {device pfet_01v8_hvt vth_saturation 0.7649 supplies {0.92 0.76 0.61}}}]
} -result {{{CHILLVT ESTIMATE SUPPLY} {the committed near-threshold supplies have no vth_saturation}} {{CHILLVT ESTIMATE SUPPLY} {the committed near-threshold supplies have no device}} {{CHILLVT ESTIMATE FITS} {the fits have no nfet_01v8}}}

test estimate-supply-range {a supply below the fitted range, or above the sweeps, fails and names the cause} -body {
    set fits [fits 0.6 0.7]
    # the nfet fit covers 3 decades of 100 mV below its 0.6 V threshold, down to 0.3 V
    list [error_of {::chillvt::estimate::arc sky130_fd_sc_hd__inv_1 A Y {} 1 0.29 0.005 $fits}] \
        [lindex [error_of {::chillvt::estimate::arc sky130_fd_sc_hd__inv_1 A Y {} 1 0.31 0.005 $fits}] 0] \
        [error_of {::chillvt::estimate::arc sky130_fd_sc_hd__inv_1 A Y {} 1 1.9 0.005 $fits}]
} -result {{{CHILLVT ESTIMATE SUPPLY} {supply 0.29 V is below the range of the nfet_01v8 fit, which starts at 0.300 V}} no {{CHILLVT ESTIMATE SUPPLY} {supply 1.9 V is above the 1.8 V of the sweeps}}}

test estimate-fits-file {a missing or garbled fits file fails and names the cause} -body {
    ::chillvt::write_text [file join $work garbled.tcl] "revision x results {{device nfet_01v8 temperature 27 fitted {icc 1}}}\n"
    ::chillvt::write_text [file join $work broken.tcl] "revision x\n"
    list [lindex [error_of {::chillvt::estimate::load_fits [file join $work absent.tcl]}] 1] \
        [error_of {::chillvt::estimate::load_fits [file join $work garbled.tcl]}] \
        [lindex [error_of {::chillvt::estimate::load_fits [file join $work broken.tcl]}] 1]
} -match glob -result {{no fits file */absent.tcl: run bin/chillvt devices first} {{CHILLVT ESTIMATE FITS} {*garbled.tcl is garbled: an entry lacks a fitted figure}} {*broken.tcl is garbled: it has no results}}

test estimate-transition-index {a span of exactly three ratios of 2.3 takes four points, one just past it takes five} -body {
    set exact [::chillvt::estimate::geometric_index 0.1 [expr {0.1 * 2.3 ** 3}] 2.3]
    set past [::chillvt::estimate::geometric_index 0.1 [expr {0.1 * 2.3 ** 3 * 1.001}] 2.3]
    list [llength $exact] [llength $past] [lindex $exact 0] [lindex $past end] \
        [expr {[lindex $past 1] / [lindex $past 0] <= 2.3}]
} -result {4 5 0.1 1.21792 1}

# The fitted nfet_01v8 figures at 27 C of reports/fits.md, which doc/manual.rst
# works by hand for inv_1 fall at 0.76 V and the middle load, 0.00337533 pF.
set manual_fits [fits 0.6 0.7]
dict set manual_fits nfet_01v8 [dict merge [dict get $manual_fits nfet_01v8] [dict create \
    vth_linear {value 0.69281} vth_saturation {value 0.59794} dibl 54.211 swing_saturation {value 92.31} \
    alpha {value 1.8906 scale 3.3533e-4}]]

test estimate-inv-hand {inv_1 fall at 0.76 V agrees within 1% with the hand figure of the manual, 0.5885 ns} -body {
    set estimate [::chillvt::estimate::arc sky130_fd_sc_hd__inv_1 A Y {} 1 0.76 0.00337533 $manual_fits]
    set stage [lindex [dict get $estimate stages] 0]
    list [dict get $estimate edge] [near [dict get $estimate delay] 0.5885 0.01] \
        [near [dict get $stage current] 2.4990e-6 0.001] [near [dict get $stage capacitance] 0.00387033 1e-6]
} -result {fall 1 1 1}

test estimate-ramp {a ramp input adds (1/2 - (1 - Vth/Vdd) / (1 + alpha)) of its 0 to 100% time} -body {
    set step [dict get [::chillvt::estimate::arc sky130_fd_sc_hd__inv_1 A Y {} 1 0.76 0.00337533 $manual_fits] delay]
    set ramped [dict get [::chillvt::estimate::arc sky130_fd_sc_hd__inv_1 A Y {} 1 0.76 0.00337533 $manual_fits fit 0.6] delay]
    # a 0.6 ns transition between 20% and 80% is a 1 ns ramp
    set vth [expr {0.69281 - 0.054211 * (0.38 - 0.05)}]
    near [expr {$ramped - $step}] [expr {0.5 - (1 - $vth / 0.76) / 2.8906}] 1e-6
} -result 1

file delete -force $work
cleanupTests
