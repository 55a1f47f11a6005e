namespace eval ::chillvt::kit {
    variable library sky130_fd_sc_hd
    variable header_corner tt_025C_1v80
    variable cache [dict create]
}

proc ::chillvt::kit::pdk {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::chillvt::fail {KIT MISSING} "PDK_ROOT is not set"
    }
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set path [file join $::env(PDK_ROOT) $pdk {*}$args]
    if {![file exists $path]} {
        ::chillvt::fail {KIT MISSING} "kit file $path is not installed"
    }
    return $path
}

proc ::chillvt::kit::model_file {} {
    return [pdk libs.tech combined sky130.lib.spice]
}

proc ::chillvt::kit::netlist_file {} {
    variable library
    return [pdk libs.ref $library spice $library.spice]
}

proc ::chillvt::kit::lef_file {} {
    variable library
    return [pdk libs.ref $library lef $library.lef]
}

proc ::chillvt::kit::liberty_file {corner} {
    variable library
    return [pdk libs.ref $library lib ${library}__$corner.lib]
}

proc ::chillvt::kit::remember {key script} {
    variable cache
    if {![dict exists $cache $key]} {
        dict set cache $key [uplevel 1 $script]
    }
    return [dict get $cache $key]
}

# subcircuit text and ports of one cell
proc ::chillvt::kit::subcircuit {cell} {
    return [remember [list subcircuit $cell] {
        set text [::chillvt::read_text [netlist_file]]
        set start [string first "\n.subckt $cell " $text]
        if {$start < 0} {
            ::chillvt::fail {KIT CELL} "no .subckt $cell in [netlist_file]"
        }
        incr start
        set end [string first "\n.ends" $text $start]
        if {$end < 0} {
            ::chillvt::fail {KIT CELL} "no .ends after .subckt $cell in [netlist_file]"
        }
        set body [string range $text $start [expr {$end + 5}]]
        set first [lindex [split $body \n] 0]
        dict create text "$body\n" ports [lrange $first 2 end]
    }]
}

# cell area from the LEF SIZE statement
proc ::chillvt::kit::area {cell} {
    return [remember [list area $cell] {
        set text [::chillvt::read_text [lef_file]]
        set start [string first "MACRO $cell\n" $text]
        if {$start < 0} {
            ::chillvt::fail {KIT CELL} "no MACRO $cell in [lef_file]"
        }
        set end [string first "END $cell" $text $start]
        if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
            ::chillvt::fail {KIT CELL} "MACRO $cell in [lef_file] has no SIZE"
        }
        expr {$width * $height}
    }]
}

# shipped Liberty: header and the named cells, parsed once
proc ::chillvt::kit::liberty {cells} {
    variable header_corner
    set cells [lsort -unique $cells]
    return [remember [list liberty $cells] {
        ::chillvt::liberty::read [liberty_file $header_corner] -cells $cells
    }]
}

# header values that every written library and every deck uses
proc ::chillvt::kit::thresholds {} {
    set library [liberty {}]
    set values [dict create]
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        set value [::chillvt::liberty::attribute $library $name]
        if {![::chillvt::is_number $value]} {
            ::chillvt::fail {KIT HEADER} "$name in the kit header is not a number: $value"
        }
        dict set values $name $value
    }
    return $values
}

proc ::chillvt::kit::voltage_names {} {
    set names {}
    foreach statement [::chillvt::liberty::statements [liberty {}]] {
        lassign $statement kind name arguments
        if {$kind eq "complex" && $name eq "voltage_map"} {
            lappend names [lindex $arguments 0] [lindex $arguments 1]
        }
    }
    if {![llength $names]} {
        ::chillvt::fail {KIT HEADER} "the kit header has no voltage_map"
    }
    return $names
}

# index grids of the kit's timing group for one related pin
proc ::chillvt::kit::grid {cell output related} {
    set library [liberty [list $cell]]
    set cellgroup [::chillvt::liberty::group $library cell $cell]
    set pin [::chillvt::liberty::group $cellgroup pin $output]
    foreach timing [::chillvt::liberty::groups $pin timing] {
        if {[::chillvt::liberty::attribute $timing related_pin] ne $related} {
            continue
        }
        lassign [::chillvt::liberty::table [::chillvt::liberty::group $timing cell_rise]] index1 index2
        return [list $index1 $index2]
    }
    ::chillvt::fail {KIT CELL} "the kit's $cell has no timing group on $output related to $related"
}

# model sections by their switches
proc ::chillvt::kit::sections {} {
    return [remember sections {
        set sections {}
        set name ""
        foreach line [split [::chillvt::read_text [model_file]] \n] {
            if {[regexp {^\.lib\s+(\S+)\s*$} $line -> name]} {
                set switches [dict create MC_PR_SWITCH 0 MC_MM_SWITCH 0]
            } elseif {$name ne "" && [regexp -nocase {^\.param\s+(MC_PR_SWITCH|MC_MM_SWITCH)\s*=\s*(\S+)} $line -> switch value]} {
                dict set switches [string toupper $switch] $value
            } elseif {$name ne "" && [regexp {^\.endl\s+(\S+)} $line -> ending]} {
                if {$ending ne $name} {
                    ::chillvt::fail {KIT MODELS} ".endl $ending closes .lib $name in [model_file]"
                }
                set class plain
                if {[dict get $switches MC_PR_SWITCH] == 1} {
                    set class process_mc
                } elseif {[dict get $switches MC_MM_SWITCH] == 1} {
                    set class mismatch
                }
                dict set sections $name $class
                set name ""
            }
        }
        if {$name ne ""} {
            ::chillvt::fail {KIT MODELS} ".lib $name is not closed by .endl in [model_file]"
        }
        set sections
    }]
}

proc ::chillvt::kit::section {process} {
    set sections [sections]
    if {![dict exists $sections $process] || [dict get $sections $process] ne "plain"} {
        ::chillvt::fail {KIT MODELS} "no plain model section $process in [model_file]"
    }
    return $process
}
