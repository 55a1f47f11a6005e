namespace eval ::chillvt::proof {
    # a second method must agree within this ratio, which a factor of 2 cannot meet
    variable bound 1.10
    variable sweep_points 181
    # The AC runs far below the output pole of a near-threshold gate. At 1 MHz
    # the output of inv_1 at 0.76 V lags the input, its Miller charge is lost
    # and the mean falls 16% short of the charge over swing.
    variable frequency 1e3
    # the statement's bound for the fitted figures against fresh sweeps
    variable fit_bound 0.03
    variable fresh_step 0.001
    # a table against a fine-step run at a case, as the step test bounds a step
    variable case_bound 0.005
    # The capacitor hold of the disable check, in pF. The driver's charge moves
    # it by millivolts, which leaves the on current within 1%, and reltol 1e-6
    # resolves that move.
    variable hold_capacitance 0.1
    variable hold_reltol 1e-6
    # the position in the disable table's index of the point of that check
    variable hold_position 2
}

# ratio check of a figure against its second method; fails on a missing or
# non-positive value and on a ratio outside the bound in either direction
proc ::chillvt::proof::compare {name figure second {limit {}}} {
    variable bound
    if {$limit eq ""} {
        set limit $bound
    }
    if {![::chillvt::is_number $limit] || $limit <= 1.0} {
        ::chillvt::fail {PROOF INPUT} "$name: bound '$limit' is not a number above 1"
    }
    foreach value [list $figure $second] {
        if {![::chillvt::is_number $value] || $value <= 0} {
            ::chillvt::fail {PROOF INPUT} "$name: '$value' is not a positive number"
        }
    }
    set ratio [expr {double($figure) / $second}]
    set pass [expr {$ratio <= $limit && $ratio >= 1.0 / $limit}]
    return [dict create name $name figure $figure second $second ratio $ratio limit $limit pass $pass]
}

proc ::chillvt::proof::folder {corner name} {
    return [::chillvt::build runs $corner proof $name]
}

# capacitance of one input as the mean over a DC sweep of its small-signal
# capacitance, to set beside the written charge over swing
proc ::chillvt::proof::capacitance_deck {cell pin corner} {
    set definition [::chillvt::cell::get $cell]
    set state {}
    foreach arc [dict get $definition arcs] {
        if {[dict get $arc related] eq $pin} {
            set state [lindex [dict get $arc states] 0]
            break
        }
    }
    set loads ""
    foreach output [dict get $definition outputs] {
        append loads "cload_$output $output 0 1f\n"
    }
    return [sweep_deck $cell $pin $state $corner $loads]
}

# the same for a three-state output with its driver off, at one input state
proc ::chillvt::proof::output_capacitance_deck {cell output state corner} {
    return [sweep_deck $cell $output $state $corner ""]
}

# An AC deck that sweeps the DC level of pin over the supply, the other inputs
# held at their levels in state. Returns {DECK TAGS}.
proc ::chillvt::proof::sweep_deck {cell pin state corner loads} {
    variable sweep_points
    variable frequency
    set definition [::chillvt::cell::get $cell]
    set vdd [dict get $corner vdd]
    set sources "v$pin $pin 0 dc 0 ac 1\n"
    foreach other [dict get $definition inputs] {
        if {$other ne $pin} {
            append sources "v$other $other 0 [expr {[dict get $state $other] * $vdd}]\n"
        }
    }
    set points ""
    set tags {}
    for {set step 0} {$step < $sweep_points} {incr step} {
        lappend tags s$step
        append points [::chillvt::spice::fill [::chillvt::spice::template capacitance_ac_point.sp] [dict create \
            PIN $pin LEVEL [expr {$vdd * $step / ($sweep_points - 1.0)}] TAG s$step FREQUENCY $frequency]]
    }
    set deck [::chillvt::spice::fill [::chillvt::spice::template capacitance_ac.sp] [dict create \
        CELL $cell PIN $pin CORNER [dict get $corner name] MODELS [::chillvt::kit::model_file] \
        SECTION [::chillvt::kit::section [dict get $corner process]] RELTOL $::chillvt::char::reltol \
        TEMP [dict get $corner temperature] VDD $vdd SOURCES $sources \
        PORTS [dict get $definition ports] LOADS $loads POINTS $points]]
    return [list $deck $tags]
}

# check_output_capacitance: the written capacitance of a three-state output
# against the mean of its small-signal sweeps over the states that turn it off
proc ::chillvt::check_output_capacitance {corner_name cell output} {
    set corner [corner $corner_name]
    cell::load $cell
    set record [read_tables $corner_name $cell]
    set states [dict get $record capacitance $output states]
    set folders {}
    set runs {}
    foreach state $states {
        lassign [proof::output_capacitance_deck $cell $output $state $corner] deck tags
        set folder [proof::folder $corner_name capacitance_${output}_[cell::state_name $state]]
        spice::prepare $folder $deck [dict create cell.sp [dict get [kit::subcircuit $cell] text]]
        lappend folders $folder
        lappend runs [list $folder $tags]
    }
    set results [spice::run $folders]
    set means {}
    foreach run $runs {
        lassign $run folder tags
        lappend means [proof::sweep_mean $folder [dict get $results $folder] $tags]
    }
    return [proof::compare "[char::short $cell] $output capacitance (pF) with the driver off against the small-signal sweeps" \
        [dict get $record capacitance $output capacitance] [expr {[::tcl::mathop::+ {*}$means] / [llength $means]}]]
}

# the mean capacitance in pF of a finished sweep run
proc ::chillvt::proof::sweep_mean {folder result tags} {
    return [mean_over_sweep [sweep_values $folder $result $tags]]
}

# the small-signal capacitance in pF of each point of a sweep
proc ::chillvt::proof::sweep_values {folder result tags} {
    set values [::chillvt::char::run_points $folder $result $tags {capacitance}]
    set sweep {}
    foreach tag $tags {
        lassign [dict get $values $tag] status data
        if {$status ne "values"} {
            ::chillvt::fail {PROOF FAILED} "$folder $tag: $data"
        }
        lappend sweep [expr {[dict get $data capacitance] * 1e12}]
    }
    return $sweep
}

# The second bench of a pin's threshold capacitance: the pin charged from a
# step through a resistor that gives about the charge point's transition on
# its written capacitance, the other pins and the loads as in the charge
# point. The exponential edge differs in shape from the written edge, and the
# charge until the pin crosses its input threshold is measured through a
# source in series with it.
proc ::chillvt::proof::threshold_deck {cell pin corner point} {
    set definition [::chillvt::cell::get $cell]
    set vdd [dict get $corner vdd]
    set thresholds [::chillvt::kit::thresholds]
    set transition [expr {[dict get $point transition] * 1e-9 * [dict get $thresholds slew_derate_from_library]}]
    set resistance [expr {$transition / ([dict get $point capacitance] * 1e-12 * log(4.0))}]
    set sources ""
    foreach other [dict get $definition inputs] {
        if {$other eq $pin} {
            continue
        }
        if {![dict exists $point state $other]} {
            ::chillvt::fail {PROOF INPUT} "the charge point of $cell $pin gives no level for $other"
        }
        append sources "v$other $other 0 [expr {[dict get $point state $other] * $vdd}]\n"
    }
    set loads ""
    foreach output [dict get $definition outputs] {
        append loads "cload_$output $output 0 [::chillvt::spice::number [expr {[dict get $point load] * 1e-12}]]\n"
    }
    return [::chillvt::spice::fill [::chillvt::spice::template capacitance_rc.sp] [dict create \
        CELL $cell PIN $pin CORNER [dict get $corner name] MODELS [::chillvt::kit::model_file] \
        SECTION [::chillvt::kit::section [dict get $corner process]] RELTOL $::chillvt::char::reltol \
        TEMP [dict get $corner temperature] VDD $vdd SOURCES $sources PORTS [dict get $definition ports] LOADS $loads \
        RESISTANCE [::chillvt::spice::number $resistance] STEP [::chillvt::spice::number [expr {$transition / 400}]] \
        STOP [::chillvt::spice::number [expr {10e-12 + 6 * $transition}]] \
        THRESHOLD1 [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}] \
        THRESHOLD2 [expr {$vdd * [dict get $thresholds input_threshold_pct_fall] / 100.0}] \
        LOWER [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_rise] / 100.0}] \
        UPPER [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}]]]
}

# Rise and fall capacitance in pF as a driver's load and the transition in ns
# of the second bench's pin, from its log: the mean of the charges to the input
# threshold and to the far slew threshold, each over its part of the swing.
proc ::chillvt::proof::threshold_values {folder result corner} {
    set vdd [dict get $corner vdd]
    set thresholds [::chillvt::kit::thresholds]
    set values [::chillvt::char::run_points $folder $result {rise fall} {cross charge far_cross far_charge first second}]
    set figures [dict create]
    foreach edge {rise fall} {
        lassign [dict get $values $edge] status data
        if {$status ne "values"} {
            ::chillvt::fail {PROOF FAILED} "$folder $edge: $data"
        }
        set share [expr {[dict get $thresholds input_threshold_pct_$edge] / 100.0}]
        set far_share [expr {[dict get $thresholds [expr {$edge eq "rise" ? "slew_upper_threshold_pct_rise" : "slew_lower_threshold_pct_fall"}]] / 100.0}]
        set swing [expr {$vdd * ($edge eq "rise" ? $share : 1.0 - $share)}]
        set far_swing [expr {$vdd * ($edge eq "rise" ? $far_share : 1.0 - $far_share)}]
        dict set figures $edge [expr {(abs([dict get $data charge]) / $swing + abs([dict get $data far_charge]) / $far_swing) / 2 * 1e12}]
        dict set figures ${edge}_transition [expr {abs([dict get $data second] - [dict get $data first]) \
            / [dict get $thresholds slew_derate_from_library] * 1e9}]
    }
    return $figures
}

# trapezoidal mean of equally spaced samples
proc ::chillvt::proof::mean_over_sweep {values} {
    if {[llength $values] < 2} {
        ::chillvt::fail {PROOF INPUT} "a sweep needs two values or more"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set sum [expr {$sum - ([lindex $values 0] + [lindex $values end]) / 2.0}]
    return [expr {$sum / ([llength $values] - 1)}]
}

# the one device that leaks in an inverter-like state: the off device whose gate is the pin
proc ::chillvt::proof::off_device {cell pin level} {
    set kind [expr {$level ? "pfet" : "nfet"}]
    foreach line [split [dict get [::chillvt::kit::subcircuit $cell] text] \n] {
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)} $line -> d g s b model w l] \
                && $g eq $pin && [string match *${kind}* $model]} {
            return [dict create model $model w $w l $l]
        }
    }
    ::chillvt::fail {PROOF INPUT} "$cell has no $kind with its gate on $pin"
}

proc ::chillvt::proof::leakage_deck {cell pin level corner} {
    set device [off_device $cell $pin $level]
    set vdd [dict get $corner vdd]
    if {$level} {
        set bias [dict create VD 0 VG $vdd VS $vdd VB $vdd]
    } else {
        set bias [dict create VD $vdd VG 0 VS 0 VB 0]
    }
    return [::chillvt::spice::fill [::chillvt::spice::template device_leakage.sp] [dict merge $bias [dict create \
        DEVICE [dict get $device model] W [dict get $device w] L [dict get $device l] CORNER [dict get $corner name] \
        MODELS [::chillvt::kit::model_file] SECTION [::chillvt::kit::section [dict get $corner process]] \
        TEMP [dict get $corner temperature]]]]
}

# check_pins: capacitance and leakage of an inverter against their second methods
proc ::chillvt::check_pins {corner_name cell pin} {
    set corner [corner $corner_name]
    cell::load $cell
    set record [read_tables $corner_name $cell]

    lassign [proof::capacitance_deck $cell $pin $corner] deck tags
    set capfolder [proof::folder $corner_name capacitance_$pin]
    spice::prepare $capfolder $deck [dict create cell.sp [dict get [kit::subcircuit $cell] text]]
    set leakfolders {}
    foreach level {0 1} {
        set folder [proof::folder $corner_name leakage_${pin}$level]
        spice::prepare $folder [proof::leakage_deck $cell $pin $level $corner] {}
        lappend leakfolders $folder
    }
    set results [spice::run [concat [list $capfolder] $leakfolders]]

    set checks [list [proof::compare "$cell $pin capacitance (pF) against the small-signal sweep" \
        [dict get $record capacitance $pin capacitance] [proof::sweep_mean $capfolder [dict get $results $capfolder] $tags]]]
    lappend checks {*}[check_threshold_capacitance $corner_name $cell $pin]

    foreach level {0 1} folder $leakfolders {
        set values [char::run_points $folder [dict get $results $folder] device {power}]
        lassign [dict get $values device] status data
        if {$status ne "values"} {
            fail {PROOF FAILED} "$folder: $data"
        }
        set written {}
        foreach entry [dict get $record leakage] {
            if {[dict get [lindex $entry 0] $pin] == $level} {
                set written [lindex $entry 1]
            }
        }
        lappend checks [proof::compare "$cell leakage (nW) at $pin=$level against its off device alone" \
            $written [expr {[dict get $data power] * 1e9}]]
    }
    return $checks
}

# check_threshold_capacitance: an input's rise_capacitance and
# fall_capacitance against the second bench that charges it through a resistor
proc ::chillvt::check_threshold_capacitance {corner_name cell pin} {
    set corner [corner $corner_name]
    cell::load $cell
    set point [dict get [read_tables $corner_name $cell] capacitance $pin]
    set folder [proof::folder $corner_name threshold_[char::short $cell]_$pin]
    spice::prepare $folder [proof::threshold_deck $cell $pin $corner $point] \
        [dict create cell.sp [dict get [kit::subcircuit $cell] text]]
    set results [spice::run [list $folder]]
    set second [proof::threshold_values $folder [dict get $results $folder] $corner]
    return [lmap edge {rise fall} {
        proof::compare [format "%s %s %s_capacitance (pF) as a driver's load against a resistor's %.4g ns edge" \
            [char::short $cell] $pin $edge [dict get $second ${edge}_transition]] [dict get $point ${edge}_capacitance] [dict get $second $edge]
    }]
}

# relative difference of a figure from a reference of either sign; fails on a
# missing value, a zero reference and a difference above limit in either direction
proc ::chillvt::proof::relative {name figure reference limit} {
    if {![::chillvt::is_number $limit] || $limit <= 0} {
        ::chillvt::fail {PROOF INPUT} "$name: bound '$limit' is not a positive number"
    }
    foreach value [list $figure $reference] {
        if {![::chillvt::is_number $value]} {
            ::chillvt::fail {PROOF INPUT} "$name: '$value' is not a number"
        }
    }
    if {$reference == 0} {
        ::chillvt::fail {PROOF INPUT} "$name: the reference is zero"
    }
    set difference [expr {(double($figure) - $reference) / abs($reference)}]
    set pass [expr {abs($difference) <= $limit}]
    return [dict create name $name figure $figure second $reference difference $difference limit $limit pass $pass]
}

# The fresh sweep names the kit's subcircuit from the device name itself and
# takes L from that subcircuit's bins, so nothing of device_sweep's choice of
# model reaches it.
proc ::chillvt::proof::fresh_deck {device temperature} {
    variable fresh_step
    set section [::chillvt::kit::section $::chillvt::device::process]
    set width $::chillvt::device::width
    set length [::chillvt::kit::smallest_length $section sky130_fd_pr__$device $width]
    set sign [::chillvt::device::sign $device]
    set deck [::chillvt::spice::fill [::chillvt::spice::template device_fresh.sp] [dict create \
        DEVICE $device W $width L $length SECTION $section MODELS [::chillvt::kit::model_file] TEMP $temperature \
        SIGN [expr {$sign > 0 ? "" : "-"}] LINEAR $::chillvt::fit::linear_drain SATURATION $::chillvt::fit::saturation_drain \
        START [expr {$sign * $::chillvt::device::gate_start}] STOP [expr {$sign * $::chillvt::device::gate_stop}] \
        STEP [expr {$sign * $fresh_step}]]]
    return [list $deck [dict create device $device temperature $temperature width $width length $length section $section]]
}

# threshold and swing of one fresh sweep, by the architecture's definitions
proc ::chillvt::proof::measure {gates currents current name} {
    set below [expr {[llength $currents] - 1}]
    while {$below >= 0 && [lindex $currents $below] >= $current} {
        incr below -1
    }
    if {$below < 0 || $below == [llength $currents] - 1 || [lindex $currents $below] <= 0} {
        ::chillvt::fail {PROOF INPUT} "$name: the fresh sweep does not cross [format %.4g $current] A"
    }
    set low [expr {log10([lindex $currents $below])}]
    set high [expr {log10([lindex $currents $below+1])}]
    set fraction [expr {(log10($current) - $low) / ($high - $low)}]
    set vth [expr {[lindex $gates $below] + $fraction * ([lindex $gates $below+1] - [lindex $gates $below])}]

    set points {}
    for {set i $below} {$i >= 0} {incr i -1} {
        set id [lindex $currents $i]
        if {$id > $current * $::chillvt::fit::window_top} {
            continue
        }
        if {$id < $current * $::chillvt::fit::window_bottom} {
            break
        }
        lappend points [list [lindex $gates $i] [expr {log10($id)}]]
    }
    set count [llength $points]
    if {$count < $::chillvt::fit::minimum_points} {
        ::chillvt::fail {PROOF INPUT} "$name: the fresh swing window holds $count points"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    return [list $vth [expr {1000.0 / $slope}]]
}

proc ::chillvt::proof::fresh_figures {folder record} {
    set device [dict get $record device]
    set log [::chillvt::read_text [file join $folder run.log]]
    if {[string first "fresh done" $log] < 0} {
        ::chillvt::fail {RUN FAILED} "$folder: the fresh sweep did not finish"
    }
    set sign [::chillvt::device::sign $device]
    foreach name {on off} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![::chillvt::is_number $value]} {
            ::chillvt::fail {RUN LOG} "$folder: no $name current in the log"
        }
        set $name [expr {-$sign * $value / [dict get $record width]}]
    }

    set step $::chillvt::proof::fresh_step
    set gates [::chillvt::device::gate_voltages $::chillvt::device::gate_start $::chillvt::device::gate_stop $step]
    set current [expr {$::chillvt::fit::threshold_current * [dict get $record width] / [dict get $record length]}]
    set name "$device at [dict get $record temperature] C"
    set linear [::chillvt::device::read_sweep [file join $folder linear.txt] $device $gates]
    set saturation [::chillvt::device::read_sweep [file join $folder saturation.txt] $device $gates]
    lassign [measure $gates $linear $current "$name, Vds $::chillvt::fit::linear_drain V"] vth_linear swing_linear
    lassign [measure $gates $saturation $current "$name, Vds $::chillvt::fit::saturation_drain V"] vth_saturation swing_saturation
    set dibl [expr {1000.0 * ($vth_linear - $vth_saturation) / ($::chillvt::fit::saturation_drain - $::chillvt::fit::linear_drain)}]
    return [dict create vth_linear $vth_linear vth_saturation $vth_saturation swing_linear $swing_linear \
        swing_saturation $swing_saturation dibl $dibl ion $on ioff $off]
}

# each fitted figure against its fresh value; returns the comparisons
proc ::chillvt::proof::compare_fits {name fitted fresh} {
    variable fit_bound
    set checks {}
    foreach figure {vth_linear vth_saturation swing_linear swing_saturation dibl ion ioff} {
        set value [dict get $fitted $figure]
        if {[llength $value] > 1} {
            set value [dict get $value value]
        }
        lappend checks [relative "$name $figure" $value [dict get $fresh $figure] $fit_bound]
    }
    return $checks
}

proc ::chillvt::proof::fresh_path {device temperature} {
    return [::chillvt::build devices fresh [::chillvt::device::label $device $temperature].tcl]
}

proc ::chillvt::proof::prepare_fresh {devices temperatures} {
    set records [dict create]
    foreach device $devices {
        foreach temperature $temperatures {
            lassign [fresh_deck $device $temperature] deck record
            set folder [::chillvt::build runs devices_fresh [::chillvt::device::label $device $temperature]]
            ::chillvt::spice::prepare $folder $deck {}
            dict set records $folder $record
        }
    }
    return $records
}

# Writes the fresh figures of each finished run to build/devices/fresh.
proc ::chillvt::proof::collect_fresh {records results} {
    set paths {}
    dict for {folder record} $records {
        set result [dict get $results $folder]
        ::chillvt::device::check_run $folder $result "fresh done"
        set figures [dict merge $record [fresh_figures $folder $record]]
        dict set figures cpu [expr {[dict get $result user] + [dict get $result system]}]
        set path [fresh_path [dict get $record device] [dict get $record temperature]]
        ::chillvt::write_text $path "$figures\n"
        lappend paths $path
    }
    return $paths
}

# Fits every swept table and compares it with its fresh sweep. Prints one line
# a figure, writes build/reports/fits.tcl and fails when a fit fails, a file
# is missing or a figure misses, after listing every miss.
proc ::chillvt::check_fits {devices temperatures} {
    set results {}
    set misses {}
    foreach device $devices {
        foreach temperature $temperatures {
            set name "$device at $temperature C"
            set table [::chillvt::device::load_table [::chillvt::device::table_path $device $temperature]]
            set fresh_file [::chillvt::proof::fresh_path $device $temperature]
            set fresh [::chillvt::read_text $fresh_file]
            foreach key {device temperature length vth_linear vth_saturation swing_linear swing_saturation dibl ion ioff} {
                if {[catch {dict exists $fresh $key} present] || !$present} {
                    ::chillvt::fail {PROOF INPUT} "$fresh_file has no $key"
                }
            }
            if {[dict get $fresh device] ne $device || [dict get $fresh temperature] != $temperature} {
                ::chillvt::fail {PROOF INPUT} "$fresh_file holds [dict get $fresh device] at [dict get $fresh temperature] C"
            }
            set fitted [::chillvt::fit::subvt $table]
            set checks [::chillvt::proof::compare_fits $name $fitted $fresh]
            foreach check $checks {
                set verdict [expr {[dict get $check pass] ? "pass" : "MISS"}]
                puts [format "%s  %s: fitted %.6g, fresh %.6g, difference %+.3f%%, bound %g%%" $verdict [dict get $check name] \
                    [dict get $check figure] [dict get $check second] [expr {100 * [dict get $check difference]}] \
                    [expr {100 * [dict get $check limit]}]]
                if {![dict get $check pass]} {
                    lappend misses [dict get $check name]
                }
            }
            lappend results [dict create device $device temperature $temperature table [dict remove $table gate drain current] \
                fitted $fitted fresh $fresh checks $checks]
        }
    }
    ::chillvt::write_text [::chillvt::build reports fits.tcl] "[list revision [::chillvt::git_revision] results $results]\n"
    if {[llength $misses]} {
        ::chillvt::fail {PROOF FAILED} "[llength $misses] fitted figures miss their fresh sweeps: [join $misses {, }]"
    }
    return $results
}

# The timing group of a written library that matches an arc of the cell definition.
proc ::chillvt::proof::timing_group {library cell arc} {
    set pin [::chillvt::liberty::group [::chillvt::liberty::group $library cell $cell] pin [dict get $arc output]]
    foreach timing [::chillvt::liberty::groups $pin timing] {
        if {[::chillvt::liberty::attribute $timing related_pin] eq [dict get $arc related]
                && [::chillvt::liberty::attribute $timing timing_type] eq [dict get $arc type]
                && [::chillvt::liberty::attribute $timing timing_sense] eq [dict get $arc sense]} {
            return $timing
        }
    }
    ::chillvt::fail {PROOF INPUT} "$cell has no [dict get $arc type] timing group from [dict get $arc related] to [dict get $arc output]"
}

# Three off-grid points {TAG TRANSITION LOAD} of a table's axes: inside the
# second interval, inside a middle one, and inside the last interval of both
# axes. A table of one index takes the load given.
proc ::chillvt::proof::off_grid_points {index1 index2 load} {
    set points {}
    foreach tag {o1 o2 o3} choice {1 middle last} fraction1 {0.35 0.6 0.5} fraction2 {0.65 0.4 0.5} {
        set values {}
        foreach axis [list $index1 $index2] fraction [list $fraction1 $fraction2] {
            if {![llength $axis]} {
                lappend values $load
                continue
            }
            if {[llength $axis] < 3} {
                ::chillvt::fail {PROOF INPUT} "axis \"$axis\" has too few points for three off-grid points"
            }
            set last [expr {[llength $axis] - 2}]
            set interval [dict get [dict create 1 1 middle [expr {[llength $axis] / 2 - 1}] last $last] $choice]
            lappend values [expr {[lindex $axis $interval] + $fraction * ([lindex $axis $interval+1] - [lindex $axis $interval])}]
        }
        lappend points [list $tag {*}$values]
    }
    return $points
}

# Each table of a timing group against the direct worst at each point, by
# 5% or 2 ps, whichever is larger. tables is name -> {INDEX1 INDEX2 ROWS},
# points a list of {TAG TRANSITION LOAD}. Returns one row a point and table:
# {TAG TRANSITION LOAD TABLE LOOKUP DIRECT ERROR SHARE PASS}.
proc ::chillvt::proof::judge {tables points direct} {
    set rows {}
    foreach point $points {
        lassign $point tag transition load
        dict for {name table} $tables {
            if {![dict exists $direct $tag $name]} {
                ::chillvt::fail {PROOF FAILED} "the direct runs give no $name at $tag"
            }
            set reference [dict get $direct $tag $name]
            set value [expr {[llength [lindex $table 1]] ? [::chillvt::liberty::lookup $table $transition $load]
                : [::chillvt::liberty::lookup $table $transition]}]
            set error [expr {$value - $reference}]
            set share [expr {abs($error) / [::chillvt::refine::bound $reference]}]
            lappend rows [list $tag $transition $load $name $value $reference $error $share [expr {$share <= 1.0}]]
        }
    }
    return $rows
}

# check_three_state: every timing group of a cell with a three-state output,
# looked up in a written library at three off-grid points against direct
# ngspice runs of every side state. The bench takes the output capacitance
# that the library writes. Returns the rows of proof::judge, each with its
# group. The groups named in left_out, by char::part_key, are not run.
proc ::chillvt::check_three_state {corner_name cell path {left_out {}}} {
    set corner [corner $corner_name]
    cell::load $cell
    set definition [cell::get $cell]
    set library [liberty::read $path -cells [list $cell]]
    set cellgroup [liberty::group $library cell $cell]
    dict for {output condition} [dict get $definition three_state] {
        char::set_output_capacitance $corner_name $cell $output \
            [liberty::attribute [liberty::group $cellgroup pin $output] capacitance]
    }

    set jobs {}
    set groups [dict create]
    foreach arc [dict get $definition arcs] number [lsearch -all [dict get $definition arcs] *] {
        if {[char::part_key $cell $corner_name $arc] in $left_out} {
            continue
        }
        set timing [proof::timing_group $library $cell $arc]
        set tables [dict create]
        foreach name [lsort -unique [concat {*}[lmap state [dict get $arc states] {char::state_tables $cell $arc $state}]]] {
            lassign [liberty::template_table $library [liberty::group $timing $name]] index1 index2 rows
            dict set tables $name [list $index1 $index2 $rows]
        }
        lassign [dict get $tables [lindex [dict keys $tables] 0]] index1 index2
        set points [proof::off_grid_points $index1 $index2 [lindex [char::grid $cell $arc $corner [list $cell]] 1 0]]
        foreach state [dict get $arc states] {
            set pending [lmap point $points {
                lassign $point tag transition load
                list $tag $transition $load [char::settle_time $cell $arc $state $corner $transition $load]
            }]
            lappend jobs [dict merge [dict create cell $cell arc $arc arcnumber $number state $state] [char::run_fields $pending \
                [proof::folder $corner_name three_state/[char::short $cell]_${number}_[cell::state_name $state]]]]
        }
        dict set groups $number [list $arc $points $tables]
    }
    lassign [char::run_tables $jobs $corner {} check] jobs

    set rows {}
    dict for {number group} $groups {
        lassign $group arc points tables
        set name "[char::short $cell] [dict get $arc related] to [dict get $arc output] [dict get $arc type]"
        set mine [lmap job $jobs {expr {[dict get $job arcnumber] == $number ? $job : [continue]}}]
        foreach row [proof::judge $tables $points [char::worst_found $mine]] {
            lappend rows [list $name {*}$row]
        }
    }
    return $rows
}

# A case of tests/cases/steps, the value of one table at one point from a
# fine-step run, against the lookup of a written library there. Returns the
# row of proof::relative, with the case's point.
proc ::chillvt::proof::check_case {case path} {
    variable case_bound
    foreach key {cell corner related output sense state table transition load value} {
        if {[catch {dict exists $case $key} present] || !$present} {
            ::chillvt::fail {PROOF INPUT} "the case has no $key"
        }
    }
    set cell [dict get $case cell]
    set library [::chillvt::liberty::read $path -cells [list $cell]]
    set arc [dict create output [dict get $case output] related [dict get $case related] \
        type combinational sense [dict get $case sense]]
    set timing [timing_group $library $cell $arc]
    set table [::chillvt::liberty::template_table $library [::chillvt::liberty::group $timing [dict get $case table]]]
    set value [::chillvt::liberty::lookup $table [dict get $case transition] [dict get $case load]]
    set name "[::chillvt::char::short $cell] [dict get $case related] to [dict get $case output]\
        [dict get $case table] at [dict get $case transition] ns, [dict get $case load] pF"
    return [dict merge [relative $name $value [dict get $case value] $case_bound] \
        [dict create corner [dict get $case corner] transition [dict get $case transition] load [dict get $case load]]]
}

# Continuity of a figure over a sweep of input transitions: each inner point
# against the line through its two neighbours, by 5% or 2 ps of the point's
# value, whichever is larger. Returns {TRANSITION VALUE LINE SHARE} an inner
# point.
proc ::chillvt::proof::continuity {transitions values} {
    if {[llength $transitions] != [llength $values] || [llength $transitions] < 3} {
        ::chillvt::fail {PROOF INPUT} "[llength $values] values at [llength $transitions] transitions, at least 3 of each needed"
    }
    foreach value [concat $transitions $values] {
        if {![::chillvt::is_number $value]} {
            ::chillvt::fail {PROOF INPUT} "sweep value \"$value\" is not a number"
        }
    }
    set rows {}
    for {set k 1} {$k < [llength $values] - 1} {incr k} {
        lassign [lrange $transitions $k-1 $k+1] before here after
        if {$here <= $before || $after <= $here} {
            ::chillvt::fail {PROOF INPUT} "transitions \"$before $here $after\" do not increase"
        }
        set value [lindex $values $k]
        set line [expr {[lindex $values $k-1] + ([lindex $values $k+1] - [lindex $values $k-1])
            * ($here - $before) / ($after - $before)}]
        lappend rows [list $here $value $line [expr {abs($line - $value) / [::chillvt::refine::bound $value]}]]
    }
    return $rows
}

# the row of proof::continuity with the largest share
proc ::chillvt::proof::continuity_worst {rows} {
    if {![llength $rows]} {
        ::chillvt::fail {PROOF INPUT} "no continuity rows"
    }
    set worst [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 3] > [lindex $worst 3]} {
            set worst $row
        }
    }
    return $worst
}

# The disable time in s on the capacitor hold, from its rows {TIME INPUT
# OUTPUT}. The output rests on capacitance F from release, so the charge
# that the driver delivers is the capacitance times the output's move in the
# driven direction. Its lag behind the on current on is the time since release
# less that charge over on, and the delay runs from the input's crossing of
# level in its edge's direction to the last rising crossing of lead by the
# lag, less lead.
proc ::chillvt::proof::held_charge_delay {rows release capacitance on driven level edge lead} {
    foreach {name value} [list release $release capacitance $capacitance on $on lead $lead level $level] {
        if {![::chillvt::is_number $value]} {
            ::chillvt::fail {PROOF INPUT} "$name \"$value\" is not a number"
        }
    }
    if {$capacitance <= 0 || $lead <= 0 || $on == 0} {
        ::chillvt::fail {PROOF INPUT} "capacitance $capacitance, lead $lead and on current $on must not be zero or negative"
    }
    if {$edge ni {rise fall}} {
        ::chillvt::fail {PROOF INPUT} "input edge \"$edge\" is neither rise nor fall"
    }
    set times {}
    set inputs {}
    set outputs {}
    foreach row $rows {
        if {[llength $row] != 3} {
            ::chillvt::fail {PROOF INPUT} "hold row \"$row\" does not hold a time, an input and an output"
        }
        foreach value $row {
            if {![::chillvt::is_number $value]} {
                ::chillvt::fail {PROOF INPUT} "hold row \"$row\" holds a value that is not a number"
            }
        }
        lassign $row time input output
        if {[llength $times] && $time <= [lindex $times end]} {
            ::chillvt::fail {PROOF INPUT} "hold row times do not increase at $time s"
        }
        lappend times $time
        lappend inputs $input
        lappend outputs $output
    }
    set start [lsearch -sorted -real -bisect $times $release]
    if {$start < 0 || $start >= [llength $times] - 1} {
        ::chillvt::fail {PROOF INPUT} "the hold rows do not run past the release at $release s"
    }
    set sign [expr {$driven ? 1.0 : -1.0}]
    set rest [lindex $outputs $start]

    # the input's threshold
    set crossing ""
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [expr {[lindex $inputs $k-1] - $level}]
        set after [expr {[lindex $inputs $k] - $level}]
        if {($edge eq "rise" && $before < 0 && $after >= 0) || ($edge eq "fall" && $before > 0 && $after <= 0)} {
            set crossing [expr {[lindex $times $k-1] + ([lindex $times $k] - [lindex $times $k-1]) * $before / ($before - $after)}]
            break
        }
    }
    if {$crossing eq ""} {
        ::chillvt::fail {PROOF FAILED} "the input never crosses $level V"
    }

    # the last rising crossing of lead by the lag
    set stop ""
    set previous ""
    for {set k $start} {$k < [llength $times]} {incr k} {
        set lag [expr {[lindex $times $k] - $release - $sign * $capacitance * ([lindex $outputs $k] - $rest) / abs($on)}]
        if {$previous ne "" && $previous < $lead && $lag >= $lead} {
            set stop [expr {[lindex $times $k-1] + ([lindex $times $k] - [lindex $times $k-1]) * ($lead - $previous) / ($lag - $previous)}]
        }
        set previous $lag
    }
    if {$stop eq ""} {
        ::chillvt::fail {PROOF FAILED} "the driver's lag never reaches [format %.4g $lead] s"
    }
    return [expr {$stop - $lead - $crossing}]
}

# The disable time in ns of each side state of a three_state_disable arc on
# a capacitor hold, at the transition in ns given for the state in points
# (state -> transition). The table's bench holds the output with a source, this
# one leaves it on a large capacitor from the start of the input edge and takes
# the driver's charge from the output's move. The output's own capacitance at
# the corner must be set. Returns state -> delay.
proc ::chillvt::proof::hold_delays {cell arc corner points name} {
    variable hold_capacitance
    variable hold_reltol
    set vdd [dict get $corner vdd]
    set output [dict get $arc output]
    set own [::chillvt::char::own_capacitance $cell $output [dict get $corner name]]
    set load [lindex [::chillvt::char::grid $cell $arc $corner [list $cell]] 1 0]
    set edge [::chillvt::char::related_edge $arc]
    set runs {}
    dict for {state transition} $points {
        set ramp [::chillvt::char::ramp $transition $edge [dict get $corner name]]
        set settle [::chillvt::char::settle_time $cell $arc $state $corner $transition $load]
        set driven [::chillvt::cell::driven_level $cell $arc $state]
        set from [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set lines [::chillvt::spice::fill [::chillvt::spice::template disable_hold_point.sp] [dict create TAG h1 \
            RELATED [dict get $arc related] OUTPUT $output CLOAD [::chillvt::spice::number [expr {$hold_capacitance * 1e-12}]] \
            RAMP [::chillvt::spice::number $ramp] HOLD [expr {$driven ? 0.0 : $vdd}] FROM $from TO [expr {$vdd - $from}] \
            STEP [::chillvt::spice::number [expr {min($ramp, $settle) / 200}]] \
            END [::chillvt::spice::number [expr {10e-12 + $ramp + $settle}]]]]
        set folder [folder [dict get $corner name] disable_hold/${name}_[::chillvt::cell::state_name $state]]
        ::chillvt::spice::prepare $folder [::chillvt::char::bench_deck $cell $arc $state $corner $lines $hold_reltol] \
            [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]
        lappend runs [list $state $driven $folder]
    }
    set results [::chillvt::spice::run [lmap run $runs {lindex $run end}]]

    set delays [dict create]
    foreach run $runs {
        lassign $run state driven folder
        lassign [dict get [::chillvt::char::run_points $folder [dict get $results $folder] h1 on check] h1] status data
        if {$status ne "values"} {
            ::chillvt::fail {PROOF FAILED} "the hold run in $folder failed: $data"
        }
        set on [dict get $data on]
        set wave [file join $folder h1.txt]
        if {![file exists $wave]} {
            ::chillvt::fail {PROOF FAILED} "the hold run wrote no $wave"
        }
        set samples {}
        foreach line [split [string trim [::chillvt::read_text $wave]] \n] {
            if {[llength $line] != 4} {
                ::chillvt::fail {PROOF FAILED} "$wave: line \"$line\" does not hold two time and value pairs"
            }
            lappend samples [list [lindex $line 0] [lindex $line 1] [lindex $line 3]]
        }
        set lead [expr {$::chillvt::char::disable_step_share * $vdd * $load * 1e-12 / abs($on)}]
        set level [expr {$vdd * [dict get [::chillvt::kit::thresholds] input_threshold_pct_$edge] / 100.0}]
        set delay [held_charge_delay $samples 10e-12 [expr {($hold_capacitance + $own) * 1e-12}] $on $driven \
            $level $edge $lead]
        dict set delays $state [expr {$delay * 1e9}]
    }
    return $delays
}

# check_disable_hold: the disable time of each side state of a cell's
# three_state_disable group on a capacitor hold (proof::hold_delays) against
# the written table at one grid point. Each row also gives the share of the
# bound by which the second figure misses the other table, which must pass 1
# for the point to catch exchanged tables. Returns {GROUP STATE TABLE
# TRANSITION VALUE SECOND SHARE EXCHANGED PASS} a state.
proc ::chillvt::check_disable_hold {corner_name cell path} {
    variable proof::hold_position
    set corner [corner $corner_name]
    cell::load $cell
    set definition [cell::get $cell]
    set library [liberty::read $path -cells [list $cell]]
    set cellgroup [liberty::group $library cell $cell]
    set arcs [lmap arc [dict get $definition arcs] {expr {[dict get $arc type] eq "three_state_disable" ? $arc : [continue]}}]
    if {![llength $arcs]} {
        fail {PROOF INPUT} "[char::short $cell] has no three_state_disable arc"
    }

    set rows {}
    foreach arc $arcs number [lsearch -all $arcs *] {
        set output [dict get $arc output]
        char::set_output_capacitance $corner_name $cell $output \
            [liberty::attribute [liberty::group $cellgroup pin $output] capacitance]
        set timing [proof::timing_group $library $cell $arc]
        set group "[char::short $cell] [dict get $arc related] to $output [dict get $arc type]"
        set points [dict create]
        set tables [dict create]
        foreach state [dict get $arc states] {
            set table [char::state_tables $cell $arc $state]
            lassign [liberty::template_table $library [liberty::group $timing $table]] index1 index2 values
            if {[llength $index1] <= $hold_position} {
                fail {PROOF INPUT} "$table of $group has too few transitions for the hold check"
            }
            dict set points $state [lindex $index1 $hold_position]
            dict set tables $table [list $state [lindex $values 0 $hold_position]]
        }
        if {[dict size $tables] != 2} {
            fail {PROOF INPUT} "$group has [dict size $tables] tables, so an exchange cannot be caught"
        }
        set delays [proof::hold_delays $cell $arc $corner $points [char::short $cell]_$number]
        dict for {table figures} $tables {
            lassign $figures state value
            set second [dict get $delays $state]
            set other [lindex [dict get $tables [lindex [lsearch -all -inline -not -exact [dict keys $tables] $table] 0]] 1]
            set share [expr {abs($value - $second) / [refine::bound $second]}]
            set exchanged [expr {abs($other - $second) / [refine::bound $second]}]
            lappend rows [list $group [cell::state_name $state] $table [dict get $points $state] $value $second $share \
                $exchanged [expr {$share <= 1.0 && $exchanged > 1.0}]]
        }
    }
    return $rows
}

# The measures of the disable study's two levels of the holding current, to
# follow the lines of a disable point: previous, the last fall to 10% of the
# on value, which was the build's definition before the lag, and half, the
# last fall to 50%. The current falls toward zero when the output is driven high.
proc ::chillvt::proof::level_lines {driven} {
    set direction [expr {$driven ? "fall" : "rise"}]
    return [join [list \
        "let previous_level = on * 0.1" \
        "meas tran previous when i(vhold)=\$&previous_level td=5e-12 $direction=last" \
        "let half_level = on * 0.5" \
        "meas tran half when i(vhold)=\$&half_level td=5e-12 $direction=last"] \n]
}
