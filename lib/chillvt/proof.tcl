namespace eval ::chillvt::proof {
    # a second method must agree within this ratio, which a factor of 2 cannot meet
    variable bound 1.10
    variable sweep_points 37
    variable frequency 1e6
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
    variable sweep_points
    variable frequency
    set definition [::chillvt::cell::get $cell]
    set inputs [dict get $definition inputs]
    set vdd [dict get $corner vdd]
    set state {}
    foreach arc [dict get $definition arcs] {
        if {[dict get $arc related] eq $pin} {
            set state [lindex [dict get $arc states] 0]
            break
        }
    }
    set sources ""
    foreach other $inputs {
        if {$other eq $pin} {
            append sources "v$pin $pin 0 dc 0 ac 1\n"
        } else {
            append sources "v$other $other 0 [expr {[dict get $state $other] * $vdd}]\n"
        }
    }
    set loads ""
    foreach output [dict get $definition outputs] {
        append loads "cload_$output $output 0 1f\n"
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

    set values [char::run_points $capfolder [dict get $results $capfolder] $tags {capacitance}]
    set sweep {}
    foreach tag $tags {
        lassign [dict get $values $tag] status data
        if {$status ne "values"} {
            fail {PROOF FAILED} "$capfolder $tag: $data"
        }
        lappend sweep [expr {[dict get $data capacitance] * 1e12}]
    }
    set checks [list [proof::compare "$cell $pin capacitance (pF) against the small-signal sweep" \
        [dict get $record capacitance $pin capacitance] [proof::mean_over_sweep $sweep]]]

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
