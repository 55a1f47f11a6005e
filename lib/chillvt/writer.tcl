namespace eval ::chillvt::writer {
    # header groups that the written library does not carry: its own
    # operating_conditions and templates replace the kit's
    variable dropped_groups {operating_conditions lu_table_template power_lut_template normalized_driver_waveform}
    variable replaced {default_operating_conditions nom_voltage nom_temperature nom_process default_max_transition voltage_map}
    variable grounds {VSS VGND VNB}
    # builds of this process, which keeps run identifiers apart within a second
    variable builds 0
    # build under way
    variable building ""
}

proc ::chillvt::writer::number {value} {
    return [format %.10g $value]
}

proc ::chillvt::writer::simple {name value} {
    return [::chillvt::liberty::simple $name $value]
}

proc ::chillvt::writer::template_name {index1 index2} {
    if {![llength $index2]} {
        return del_1_[llength $index1]
    }
    return del_1_[llength $index1]_[llength $index2]
}

# The written axes of a timing group. A disable arc holds its output, so its
# tables have one load and are written over the input transition alone.
proc ::chillvt::writer::group_axes {group} {
    if {[dict get $group type] eq "three_state_disable"} {
        return [list [dict get $group index1] {}]
    }
    return [list [dict get $group index1] [dict get $group index2]]
}

proc ::chillvt::writer::header {corner templates max_transition} {
    variable dropped_groups
    variable replaced
    variable grounds
    set kit [::chillvt::kit::liberty {}]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]

    set statements {}
    foreach statement [::chillvt::liberty::statements $kit] {
        if {[lindex $statement 1] ni $replaced} {
            lappend statements $statement
        }
    }
    lappend statements [simple default_operating_conditions $name]
    lappend statements [simple default_max_transition [number $max_transition]]
    lappend statements [simple nom_process 1.0]
    lappend statements [simple nom_temperature [number [dict get $corner temperature]]]
    lappend statements [simple nom_voltage [number $vdd]]
    foreach {supply level} [::chillvt::kit::voltage_names] {
        set level [expr {$supply in $grounds ? 0.0 : $vdd}]
        lappend statements [::chillvt::liberty::complex voltage_map [list $supply [number $level]]]
    }

    set groups {}
    lappend groups [::chillvt::liberty::make_group operating_conditions [list $name] [list \
        [simple voltage [number $vdd]] [simple process 1.0] \
        [simple temperature [number [dict get $corner temperature]]] \
        [::chillvt::liberty::simple tree_type balanced_tree 1]] {}]
    foreach {template axes} $templates {
        lassign $axes index1 index2
        set axes_statements [list [::chillvt::liberty::simple variable_1 input_net_transition 1]]
        if {[llength $index2]} {
            lappend axes_statements [::chillvt::liberty::simple variable_2 total_output_net_capacitance 1]
        }
        lappend axes_statements [::chillvt::liberty::complex index_1 [list [join [lmap x $index1 {number $x}] {, }]] 1]
        if {[llength $index2]} {
            lappend axes_statements [::chillvt::liberty::complex index_2 [list [join [lmap x $index2 {number $x}] {, }]] 1]
        }
        lappend groups [::chillvt::liberty::make_group lu_table_template [list $template] $axes_statements {}]
    }
    lappend groups {*}[::chillvt::edge::liberty_groups [::chillvt::edge::read $name]]
    foreach group [::chillvt::liberty::groups $kit] {
        if {[::chillvt::liberty::type $group] ni [concat $dropped_groups cell]} {
            lappend groups $group
        }
    }
    return [list $statements $groups]
}

proc ::chillvt::writer::pg_pins {} {
    set pins {}
    foreach {name type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        set statements [list [simple pg_type $type]]
        if {$bias ne ""} {
            lappend statements [simple related_bias_pin $bias]
        } else {
            lappend statements [simple physical_connection device_layer]
        }
        lappend statements [simple voltage_name $name]
        lappend pins [::chillvt::liberty::make_group pg_pin [list $name] $statements {}]
    }
    return $pins
}

proc ::chillvt::writer::timing_group {group} {
    lassign [group_axes $group] index1 index2
    set template [template_name $index1 $index2]
    set names {cell_rise cell_fall rise_transition fall_transition}
    if {[dict get $group type] eq "three_state_disable"} {
        # the output leaves the driven rail for high impedance and has no transition
        set names {cell_rise cell_fall}
    }
    set tables {}
    foreach name $names {
        if {![dict exists $group tables $name]} {
            ::chillvt::fail {TABLE MISSING} "timing group [dict get $group related] to [dict get $group output] has no $name"
        }
        set rows [dict get $group tables $name]
        if {![llength $index2]} {
            set rows [list [lmap row $rows {lindex $row 0}]]
        }
        lappend tables [::chillvt::liberty::make_table $name $template $index1 $index2 $rows]
    }
    if {[dict get $group type] eq "three_state_disable"} {
        # OpenSTA warns on a disable arc without transitions, and the kit writes a
        # scalar zero, because the output leaves for high impedance and has no edge
        foreach name {rise_transition fall_transition} {
            lappend tables [list $name scalar [list [list complex values {0} {1}]] {}]
        }
    }
    return [::chillvt::liberty::make_group timing {} [list \
        [simple related_pin [dict get $group related]] \
        [::chillvt::liberty::simple timing_sense [dict get $group sense] 1] \
        [::chillvt::liberty::simple timing_type [dict get $group type] 1]] $tables]
}

proc ::chillvt::writer::cell_group {record} {
    set cell [dict get $record cell]
    set definition [::chillvt::cell::get $cell]

    # leakage, one group a state and their mean
    set groups {}
    set total 0.0
    if {![llength [dict get $record leakage]]} {
        ::chillvt::fail {TABLE MISSING} "$cell has no leakage state"
    }
    foreach entry [dict get $record leakage] {
        lassign $entry state power
        set total [expr {$total + $power}]
        lappend groups [::chillvt::liberty::make_group leakage_power {} [list \
            [simple value [number $power]] \
            [::chillvt::liberty::simple when [::chillvt::function::when $state] 1]] {}]
    }
    set statements [list [simple area [number [::chillvt::kit::area $cell]]] \
        [simple cell_leakage_power [number [expr {$total / [llength [dict get $record leakage]]}]]]]
    lappend groups {*}[pg_pins]

    foreach pin [dict get $definition inputs] {
        if {![dict exists $record capacitance $pin]} {
            ::chillvt::fail {TABLE MISSING} "$cell input $pin has no capacitance"
        }
        set figures [dict get $record capacitance $pin]
        lappend groups [::chillvt::liberty::make_group pin [list $pin] [list \
            [simple direction input] \
            [simple capacitance [number [dict get $figures capacitance]]] \
            [simple rise_capacitance [number [dict get $figures rise_capacitance]]] \
            [simple fall_capacitance [number [dict get $figures fall_capacitance]]] \
            {*}[::chillvt::edge::pin_statements] \
            [simple related_ground_pin VGND] [simple related_power_pin VPWR]] {}]
    }

    foreach output [dict get $definition outputs] {
        set timings {}
        set largest 0.0
        foreach group [dict get $record groups] {
            if {[dict get $group output] eq $output} {
                lappend timings [timing_group $group]
                set largest [expr {max($largest, [lindex [dict get $group index2] end])}]
            }
        }
        if {![llength $timings]} {
            ::chillvt::fail {TABLE MISSING} "$cell output $output has no timing group"
        }
        set pinstatements [list [simple direction output] \
            [::chillvt::liberty::simple function [dict get $definition functions $output text] 1] \
            [simple max_capacitance [number $largest]] \
            [simple related_ground_pin VGND] [simple related_power_pin VPWR]]
        if {[dict exists $definition three_state $output]} {
            if {![dict exists $record capacitance $output]} {
                ::chillvt::fail {TABLE MISSING} "$cell three-state output $output has no capacitance"
            }
            lappend pinstatements [simple capacitance [number [dict get $record capacitance $output capacitance]]] \
                [::chillvt::liberty::simple three_state [dict get $definition three_state $output] 1]
        }
        lappend groups [::chillvt::liberty::make_group pin [list $output] $pinstatements $timings]
    }
    return [::chillvt::liberty::make_group cell [list $cell] $statements $groups]
}

# write_liberty: the library of one corner from its tables
proc ::chillvt::write_liberty {corner_name cells path args} {
    set corner [corner $corner_name]
    set run [expr {[dict exists $args -run] ? [dict get $args -run] : "the ngspice runs of source revision [git_revision]"}]
    set command [expr {[dict exists $args -command] ? [dict get $args -command] : "write_liberty"}]
    ::chillvt::kit::liberty $cells

    set records [lmap cell $cells {read_tables $corner_name $cell}]
    set templates [dict create]
    set largest 0.0
    foreach record $records {
        cell::load [dict get $record cell]
        foreach group [dict get $record groups] {
            lassign [writer::group_axes $group] index1 index2
            dict set templates [writer::template_name $index1 $index2] [list $index1 $index2]
            set largest [expr {max($largest, [lindex $index1 end])}]
        }
    }
    lassign [writer::header $corner $templates $largest] statements groups
    foreach record $records {
        lappend groups [writer::cell_group $record]
    }
    set library [liberty::make_group library [list chillvt_$corner_name] $statements $groups]
    set comment [list "Generated by chillvt $command, do not edit." \
        "Corner $corner_name: process [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temperature] C."]
    set note [corner_note $corner]
    if {$note ne ""} {
        lappend comment $note
    }
    lappend comment "Tables from $run." \
        "Every input is driven by the corner's [dict get [edge::read $corner_name] method] edge, written as normalized_driver_waveform."
    liberty::write_file $path $library -comment $comment
    return $path
}

# The side states of each written timing group, and at each point of its
# delay tables the position of the state that was worst, beside the library
# as ROOT.states.tcl for the timed paths to tie their side inputs to.
# Returns the path written.
proc ::chillvt::write_states {corner_name cells path args} {
    set run [expr {[dict exists $args -run] ? [dict get $args -run] : "the ngspice runs of source revision [git_revision]"}]
    set command [expr {[dict exists $args -command] ? [dict get $args -command] : "write_states"}]
    set lines [list "# Generated by chillvt $command from $run, do not edit." \
        "# The worst side state at each point of each delay table of chillvt_$corner_name.lib." \
        "corner $corner_name" "cells \{"]
    foreach cell $cells {
        lappend lines "    $cell \{"
        foreach group [dict get [read_tables $corner_name $cell] groups] {
            set index1 [lmap value [dict get $group index1] {writer::number $value}]
            set index2 [lmap value [dict get $group index2] {writer::number $value}]
            lappend lines "        [list [dict create related [dict get $group related] output [dict get $group output] \
                type [dict get $group type] sense [dict get $group sense] states [dict get $group states] \
                index1 $index1 index2 $index2 worst [dict filter [dict get $group worst] key cell_rise cell_fall]]]"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    write_text $path "[join $lines \n]\n"
    return $path
}

# Characterises cells at each corner and writes build/FOLDER/CORNER/chillvt_CORNER.lib,
# its tables in build/FOLDER/tables, its runs in build/FOLDER/runs and the
# run's figures, corner by corner, in build/FOLDER/run.tcl. Returns the run's
# identifier, which the libraries and the run record give.
proc ::chillvt::build_libraries {cells corners folder command} {
    foreach corner $corners {
        set note [corner_note [corner $corner]]
        if {$note ne ""} {
            puts "$corner: $note"
        }
    }
    set started [clock seconds]
    set identifier "$folder-[clock format $started -format %Y%m%dT%H%M%SZ -gmt 1]-[pid]-[incr writer::builds]"
    # the source as the run loaded it, before any later edit
    set revision [git_revision]

    # The run writes into a folder of its own, which replaces the previous
    # build only when every corner is complete, so an interrupted run leaves
    # the last libraries, their tables and their runs as they were.
    writer::recover $folder
    set stage [build $folder.partial]
    file delete -force $stage
    set_option tables $folder.partial/tables
    set_option runs $folder.partial/runs

    # a stopped run leaves the options on the previous build, which is still in place
    set writer::building $folder
    try {
        set by_corner [dict create]
        foreach corner $corners {
            set before [dict merge [report::statistics] [dict create model_loads $spice::model_loads]]
            set corner_started [clock milliseconds]
            char_cells $cells $corner
            dict set by_corner $corner [report::difference $before \
                [dict merge [report::statistics] [dict create model_loads $spice::model_loads]]]
            dict set by_corner $corner elapsed [expr {([clock milliseconds] - $corner_started) / 1000.0}]
            set left_out {}
            foreach cell $cells {
                foreach part [dict get [read_tables $corner $cell] left_out] {
                    puts "left out [dict get $part key]: [join [dict get $part misses] {; }]"
                    lappend left_out $part
                }
            }
            dict set by_corner $corner left_out $left_out
            set run "run $identifier of source revision $revision, whose ngspice runs are in [file tail [build]]/$folder/runs/$corner"
            write_liberty $corner $cells [file join $stage $corner chillvt_$corner.lib] -command $command -run $run
            write_states $corner $cells [file join $stage $corner chillvt_$corner.states.tcl] -command $command -run $run
        }
        report::print_statistics
        report::write_run [file join $stage run.tcl] $started $revision $command $corners $cells $by_corner $identifier
        writer::replace $folder
    } on error {message options} {
        set abandoned [writer::abandon]
        if {$abandoned ne ""} {
            append message ". $abandoned"
        }
        return -options $options $message
    } finally {
        set writer::building ""
        set_option tables $folder/tables
        set_option runs $folder/runs
    }
    foreach corner $corners {
        puts "wrote [build $folder $corner chillvt_$corner.lib]"
    }
    return $identifier
}

# the finished run in place of the previous one
proc ::chillvt::writer::replace {folder} {
    set final [::chillvt::build $folder]
    set previous [::chillvt::build $folder.previous]
    if {[file exists $final]} {
        file rename $final $previous
    }
    file rename [::chillvt::build $folder.partial] $final
    file delete -force $previous
}

# A failed or stopped build keeps only the run folders of its partial folder,
# so that nothing there reads as a result.
proc ::chillvt::writer::abandon {} {
    variable building
    if {$building eq ""} {
        return ""
    }
    set folder $building
    set building ""

    # strip all but the runs
    set stage [::chillvt::build $folder.partial]
    foreach path [glob -nocomplain -directory $stage *] {
        if {[file tail $path] ne "runs"} {
            file delete -force $path
        }
    }

    # undo a stopped replace
    recover $folder
    if {![file exists $stage]} {
        return ""
    }
    return "$stage is incomplete and keeps only its ngspice runs"
}

# A run stopped between the two renames of replace leaves only the previous
# build, which is put back.
proc ::chillvt::writer::recover {folder} {
    set final [::chillvt::build $folder]
    set previous [::chillvt::build $folder.previous]
    if {![file exists $final] && [file exists $previous]} {
        file rename $previous $final
    }
    file delete -force $previous
}
