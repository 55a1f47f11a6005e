namespace eval ::chillvt::device {
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt}
    variable models {
        nfet_01v8 sky130_fd_pr__nfet_01v8
        nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt
        pfet_01v8 sky130_fd_pr__pfet_01v8
        pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
        pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt
    }
    # flavours the statement of work names that the kit may lack, reported as such
    variable looked_for {nfet_01v8_hvt sky130_fd_pr__nfet_01v8_hvt}
    variable temperatures {-40 27 125}
    variable process tt
    variable width 1.0

    # The gate sweep starts below zero so that the swing window of a leaky
    # device at 125 C still holds points (finding R7).
    variable gate_start -0.5
    variable gate_stop 1.8
    variable gate_step 0.01
    variable drain_voltages {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8}
}

proc ::chillvt::device::polarity {device} {
    switch -glob -- $device {
        nfet_* {
            return n
        }
        pfet_* {
            return p
        }
    }
    ::chillvt::fail {DEVICE NAME} "$device is neither an nfet nor a pfet"
}

proc ::chillvt::device::sign {device} {
    return [expr {[polarity $device] eq "n" ? 1 : -1}]
}

proc ::chillvt::device::subcircuit {device} {
    variable models
    if {![dict exists $models $device]} {
        ::chillvt::fail {DEVICE NAME} "no device $device"
    }
    return [dict get $models $device]
}

# temperature as it appears in a file name, m40 for -40
proc ::chillvt::device::label {device temperature} {
    return ${device}_[string map {- m} $temperature]C
}

proc ::chillvt::device::gate_voltages {start stop step} {
    set count [expr {round(($stop - $start) / $step)}]
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {round(($start + $i * $step) * 1e6) / 1e6}]
    }
    return $values
}

proc ::chillvt::device::sweep_folder {device temperature} {
    return [::chillvt::build runs devices [label $device $temperature]]
}

proc ::chillvt::device::table_path {device temperature} {
    return [::chillvt::build devices [label $device $temperature].tcl]
}

proc ::chillvt::device::sweep_deck {device temperature} {
    variable process
    variable width
    variable gate_start
    variable gate_stop
    variable gate_step
    variable drain_voltages
    set sign [sign $device]
    set name [subcircuit $device]
    set section [::chillvt::kit::section $process]
    set length [::chillvt::kit::smallest_length $section $name $width]

    set sweeps {}
    set number 0
    foreach drain $drain_voltages {
        lappend sweeps "alter vd dc=[expr {$sign * $drain}]" \
            "dc vg [expr {$sign * $gate_start}] [expr {$sign * $gate_stop}] [expr {$sign * $gate_step}]" \
            "wrdata drain_$number.txt i(vd)"
        incr number
    }
    set deck [::chillvt::spice::fill [::chillvt::spice::template device_sweep.sp] [dict create \
        MODEL $name W $width L $length SECTION $section MODELS [::chillvt::kit::model_file] \
        TEMP $temperature SWEEPS [join $sweeps \n]]]
    return [list $deck [dict create device $device subcircuit $name section $section \
        temperature $temperature width $width length $length]]
}

# Reads one wrdata file of a gate sweep: a header line and one line a point
# with the gate voltage and i(vd). Returns the currents in the device's own
# sense, positive when it conducts, after checking the gate voltages.
proc ::chillvt::device::read_sweep {path device gates} {
    set sign [sign $device]
    set lines [split [string trim [::chillvt::read_text $path]] \n]
    if {![regexp {^\s*v-sweep\s+i\(vd\)\s*$} [lindex $lines 0]]} {
        ::chillvt::fail {SWEEP GARBLED} "$path: the header is \"[lindex $lines 0]\""
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != [llength $gates]} {
        ::chillvt::fail {SWEEP GARBLED} "$path: [llength $rows] points, expected [llength $gates]"
    }
    set currents {}
    foreach row $rows gate $gates {
        if {[llength $row] != 2 || ![::chillvt::is_number [lindex $row 0]] || ![::chillvt::is_number [lindex $row 1]]} {
            ::chillvt::fail {SWEEP GARBLED} "$path: unparsed line \"$row\""
        }
        lassign $row voltage current
        if {abs($voltage - $sign * $gate) > 1e-6} {
            ::chillvt::fail {SWEEP GARBLED} "$path: gate voltage $voltage where [expr {$sign * $gate}] was swept"
        }
        lappend currents [expr {-$sign * $current}]
    }
    return $currents
}

# The table of one run: the record of sweep_deck with gate, the gate voltages
# (magnitudes), drain, the drain voltages (magnitudes), and current, one row of
# drain currents per drain voltage.
proc ::chillvt::device::read_table {folder record} {
    variable gate_start
    variable gate_stop
    variable gate_step
    variable drain_voltages
    set device [dict get $record device]
    set gates [gate_voltages $gate_start $gate_stop $gate_step]
    set rows {}
    set number 0
    foreach drain $drain_voltages {
        lappend rows [read_sweep [file join $folder drain_$number.txt] $device $gates]
        incr number
    }
    return [dict merge $record [dict create gate $gates drain $drain_voltages current $rows]]
}

# One deck a device and temperature, each with one model load. Returns the
# run folders, each with its record.
proc ::chillvt::device::prepare_sweeps {devices temperatures} {
    set records [dict create]
    foreach device $devices {
        foreach temperature $temperatures {
            lassign [sweep_deck $device $temperature] deck record
            set folder [sweep_folder $device $temperature]
            ::chillvt::spice::prepare $folder $deck {}
            dict set records $folder $record
        }
    }
    return $records
}

# A run that failed or did not finish stops the flow and names its log.
proc ::chillvt::device::check_run {folder result marker} {
    set log [file join $folder run.log]
    if {[dict get $result exit] != 0} {
        ::chillvt::fail {RUN FAILED} [::chillvt::spice::exit_failure $folder $result]
    }
    if {[string first $marker [::chillvt::read_text $log]] < 0} {
        ::chillvt::fail {RUN FAILED} "$folder: the deck did not finish, see $log"
    }
}

# Writes the table of each finished sweep to build/devices and returns the paths.
proc ::chillvt::device::collect_sweeps {records results} {
    set paths {}
    dict for {folder record} $records {
        set result [dict get $results $folder]
        check_run $folder $result "sweep done"
        set table [read_table $folder $record]
        dict set table cpu [expr {[dict get $result user] + [dict get $result system]}]
        set path [table_path [dict get $record device] [dict get $record temperature]]
        ::chillvt::write_text $path "$table\n"
        lappend paths $path
    }
    return $paths
}

proc ::chillvt::device::sweep {devices temperatures} {
    set records [prepare_sweeps $devices $temperatures]
    return [collect_sweeps $records [::chillvt::spice::run [dict keys $records]]]
}

proc ::chillvt::device::load_table {path} {
    set table [::chillvt::read_text $path]
    if {[catch {dict size $table}]} {
        ::chillvt::fail {SWEEP GARBLED} "$path is not a table"
    }
    foreach key {device subcircuit section temperature width length gate drain current} {
        if {![dict exists $table $key]} {
            ::chillvt::fail {SWEEP GARBLED} "$path has no $key"
        }
    }
    set count [llength [dict get $table gate]]
    if {[llength [dict get $table current]] != [llength [dict get $table drain]]} {
        ::chillvt::fail {SWEEP GARBLED} "$path: [llength [dict get $table current]] rows for [llength [dict get $table drain]] drain voltages"
    }
    foreach row [dict get $table current] {
        if {[llength $row] != $count} {
            ::chillvt::fail {SWEEP GARBLED} "$path: a row of [llength $row] currents for $count gate voltages"
        }
        foreach value $row {
            if {![::chillvt::is_number $value]} {
                ::chillvt::fail {SWEEP GARBLED} "$path: current \"$value\" is not a number"
            }
        }
    }
    return $table
}

# the flavours looked for that the kit's section does not define
proc ::chillvt::device::absent {} {
    variable looked_for
    variable process
    set section [::chillvt::kit::section $process]
    set missing {}
    foreach {device name} $looked_for {
        if {![llength [::chillvt::kit::device_model $section $name]]} {
            lappend missing $device
        }
    }
    return $missing
}
