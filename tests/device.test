source [file join [file dirname [info script]] setup.tcl]

set synthetic [file join $cases devices synthetic.tcl]
set work [file join /tmp chillvt_device_[pid]_[clock clicks]]
file mkdir $work

test device-section-includes {a section lists the model files it includes, in order} -body {
    set includes [dict get [::chillvt::kit::model_sections] tt includes]
    list [expr {[llength $includes] > 3}] [file tail [lindex $includes 0]] \
        [expr {[lsearch -glob $includes */models_fet.spice] >= 0}] [file exists [lindex $includes end]]
} -result {1 parameters_fet_tt.spice 1 1}

test device-kit-models {the model each kit subcircuit instantiates, and the smallest L at W = 1 um} -body {
    set section [::chillvt::kit::section $::chillvt::device::process]
    lmap device $::chillvt::device::devices {
        set model [::chillvt::kit::device_model $section [::chillvt::device::subcircuit $device]]
        list $device [dict get $model model] [::chillvt::kit::smallest_length $section [dict get $model subcircuit] 1.0]
    }
} -result {{nfet_01v8 nshort_model 0.15} {nfet_01v8_lvt nlowvt_model 0.15} {pfet_01v8 pshort_model 0.15} {pfet_01v8_lvt plowvt_model 0.35} {pfet_01v8_hvt phighvt_model 0.15}}

test device-absent {the kit has no nfet_01v8_hvt, and no model is made up for it} -body {
    list [::chillvt::device::absent] [::chillvt::kit::device_model tt sky130_fd_pr__nfet_01v8_hvt]
} -result {nfet_01v8_hvt {}}

set model_text {.subckt nokit_device d g s b
Mnokit_device d g s b nokit_model l = {l} w = {w}
.model nokit_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1.0E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model nokit_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 3E-6
+ wmax = 7E-6
.model nokit_model.3 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 3E-6
.ends nokit_device
}

test device-bins {bins are read with their four limits} -body {
    ::chillvt::kit::model_bins $model_text nokit_model
} -result {{1 5E-7 1.0E-6 1E-6 3E-6} {2 1.5E-7 5E-7 3E-6 7E-6} {3 2.5E-7 5E-7 1E-6 3E-6}}

test device-shortest-bin {the least lmin of the bins that hold W, whichever bin comes first} -body {
    set bins [::chillvt::kit::model_bins $model_text nokit_model]
    list [::chillvt::kit::shortest_bin $bins 1.0 case] [::chillvt::kit::shortest_bin [lreverse $bins] 1.0 case] \
        [::chillvt::kit::shortest_bin $bins 3.0 case] [::chillvt::kit::shortest_bin $bins 2.999 case]
} -result {0.25 0.25 0.15 0.25}

test device-shortest-bin-outside {a width that no bin holds fails, wmax itself included} -body {
    set bins [::chillvt::kit::model_bins $model_text nokit_model]
    list [error_of {::chillvt::kit::shortest_bin $bins 7.0 case}] [error_of {::chillvt::kit::shortest_bin $bins 0.99 case}]
} -result {{{CHILLVT KIT MODELS} {no bin of case holds W = 7.0 um}} {{CHILLVT KIT MODELS} {no bin of case holds W = 0.99 um}}}

test device-bins-garbled {a bin without a number for one of its limits fails} -body {
    error_of {::chillvt::kit::model_bins [string map {"wmax = 3E-6 version" "wmax = none version"} $model_text] nokit_model}
} -result {{CHILLVT KIT MODELS} {bin nokit_model.1 has no number for wmax}}

test device-sweep-deck {a pfet deck mirrors its signs, sweeps every drain voltage, and uses its own L} -body {
    lassign [::chillvt::device::sweep_deck pfet_01v8_lvt 125] deck record
    list [regexp {x1 d g 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35} $deck] [regexp -all {\ndc vg 0.5 -1.8 -0.01\n} $deck] \
        [regexp {alter vd dc=-0.05\n} $deck] [regexp {alter vd dc=-1.8\n} $deck] [regexp {\.temp 125\n} $deck] \
        [dict get $record length] [dict get $record section]
} -result {1 19 1 1 1 0.35 tt}

test device-gates {the gate voltages of the sweep, -0.5 to 1.8 V in 10 mV steps} -body {
    set gates [::chillvt::device::gate_voltages -0.5 1.8 0.01]
    list [llength $gates] [lindex $gates 0] [lindex $gates 50] [lindex $gates end]
} -result {231 -0.5 0.0 1.8}

set sweep_text " v-sweep         i(vd)\n-5.00000000e-01  1.0e-12\n-4.00000000e-01  2.0e-12\n-3.00000000e-01 -3.0e-12\n"

test device-read-sweep {a pfet sweep reads with mirrored gate voltages and currents in the device's sense} -body {
    ::chillvt::write_text [file join $work sweep.txt] [string map {-5.00 5.00 -4.00 4.00 -3.00 3.00 1.0e-12 -1.0e-12 2.0e-12 -2.0e-12 -3.0e-12 3.0e-12} $sweep_text]
    list [::chillvt::device::read_sweep [file join $work sweep.txt] pfet_01v8 {-0.5 -0.4 -0.3}] \
        [::chillvt::device::read_sweep [file join $work sweep.txt] nfet_01v8 {0.5 0.4 0.3}]
} -result {{-1e-12 -2e-12 3e-12} {1e-12 2e-12 -3e-12}}

test device-read-sweep-garbled {a missing file, a wrong header, a short sweep, a word or another gate voltage fails} -body {
    set cases [list header [string map {i(vd) i(vg)} $sweep_text] short [join [lrange [split $sweep_text \n] 0 2] \n] \
        word [string map {2.0e-12 two} $sweep_text] gate [string map {-4.00 -4.10} $sweep_text]]
    set results [list [lindex [error_of {::chillvt::device::read_sweep [file join $work absent.txt] nfet_01v8 {-0.5 -0.4 -0.3}}] 0]]
    foreach {name text} $cases {
        ::chillvt::write_text [file join $work $name.txt] $text
        lappend results [lindex [error_of {::chillvt::device::read_sweep [file join $work $name.txt] nfet_01v8 {-0.5 -0.4 -0.3}}] 1]
    }
    set results
} -match glob -result {{CHILLVT FILE MISSING} {*header is "v-sweep         i(vg)"} {*2 points, expected 3} {*unparsed line*two*} {*gate voltage -4.10000000e-01 where -0.4 was swept}}

test device-measure {the proof's own measure gives the synthetic threshold and swing} -body {
    set table [::chillvt::device::load_table $synthetic]
    lassign [::chillvt::proof::measure [dict get $table gate] [lindex [dict get $table current] 0] 2e-7 case] vth swing
    list [format %.6f $vth] [format %.6f $swing]
} -result {0.430103 100.000000}

test device-compare-fits {a figure 3.1% off its fresh value misses, 2.9% passes, above and below} -body {
    set table [::chillvt::device::load_table $synthetic]
    set fitted [::chillvt::fit::subvt $table]
    set fresh [dict create]
    foreach figure {vth_linear vth_saturation swing_linear swing_saturation dibl ion ioff} factor {1.031 0.969 1.029 0.971 1.0 1.0 1.0} {
        set value [dict get $fitted $figure]
        if {[llength $value] > 1} {
            set value [dict get $value value]
        }
        dict set fresh $figure [expr {$value / $factor}]
    }
    lmap check [::chillvt::proof::compare_fits case $fitted $fresh] {dict get $check pass}
} -result {0 0 1 1 1 1 1}

test device-fresh-log {a fresh run whose log lacks the on current, or did not finish, fails} -body {
    set folder [file join $work fresh]
    file mkdir $folder
    set record {device nfet_01v8 temperature 27 width 1.0 length 0.15 section tt}
    ::chillvt::write_text [file join $folder run.log] "off = -1.0e-12\nfresh done\n"
    set missing [error_of {::chillvt::proof::fresh_figures $folder $record}]
    ::chillvt::write_text [file join $folder run.log] "on = -1.0e-4\noff = -1.0e-12\n"
    list $missing [error_of {::chillvt::proof::fresh_figures $folder $record}]
} -match glob -result {{{CHILLVT RUN LOG} {*no on current in the log}} {{CHILLVT RUN FAILED} {*did not finish}}}

test device-lvt-short {pfet_01v8_lvt has no bin at L = 0.15 um, so ngspice fails there (finding R7)} -body {
    lassign [::chillvt::device::sweep_deck pfet_01v8_lvt 27] deck
    set deck [string map {l=0.35 l=0.15} $deck]
    set folder [file join $work lvt_short]
    ::chillvt::spice::prepare $folder $deck {}
    set failed [catch {::chillvt::spice::run [list $folder]} message]
    list [expr {$failed || [string first "sweep done" [::chillvt::read_text [file join $folder run.log]]] < 0}] \
        [expr {[string first "could not find a valid modelname" [::chillvt::read_text [file join $folder run.log]]] >= 0}]
} -result {1 1}

file delete -force $work
cleanupTests
