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

# model sections of the combined model file: name -> {class CLASS includes FILES},
# with CLASS process_mc, mismatch or plain by the section's switches
proc ::chillvt::kit::model_sections {} {
    return [remember model_sections {
        set sections {}
        set name ""
        set folder [file dirname [model_file]]
        foreach line [split [::chillvt::read_text [model_file]] \n] {
            if {[regexp {^\.lib\s+(\S+)\s*$} $line -> name]} {
                set switches [dict create MC_PR_SWITCH 0 MC_MM_SWITCH 0]
                set includes {}
            } elseif {$name ne "" && [regexp -nocase {^\.param\s+(MC_PR_SWITCH|MC_MM_SWITCH)\s*=\s*(\S+)} $line -> switch value]} {
                dict set switches [string toupper $switch] $value
            } elseif {$name ne "" && [regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> include]} {
                lappend includes [file join $folder $include]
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
                dict set sections $name [dict create class $class includes $includes]
                set name ""
            }
        }
        if {$name ne ""} {
            ::chillvt::fail {KIT MODELS} ".lib $name is not closed by .endl in [model_file]"
        }
        set sections
    }]
}

# model sections by their switches: name -> class
proc ::chillvt::kit::sections {} {
    set classes {}
    dict for {name section} [model_sections] {
        dict set classes $name [dict get $section class]
    }
    return $classes
}

proc ::chillvt::kit::section {process} {
    set sections [sections]
    if {![dict exists $sections $process] || [dict get $sections $process] ne "plain"} {
        ::chillvt::fail {KIT MODELS} "no plain model section $process in [model_file]"
    }
    return $process
}

# A device subcircuit in the files of a model section, the model that its one
# transistor instantiates, and that model's bins as {NUMBER lmin lmax wmin
# wmax} in metres. Returns {} when no included file defines the subcircuit.
proc ::chillvt::kit::device_model {section name} {
    return [remember [list device_model $section $name] {
        set found {}
        foreach path [dict get [model_sections] $section includes] {
            set text [::chillvt::read_text $path]
            set start [regexp -inline -indices -line "^\\.subckt\\s+$name\\s" $text]
            if {![llength $start]} {
                continue
            }
            set start [lindex $start 0 0]
            set end [string first "\n.ends" $text $start]
            if {$end < 0} {
                ::chillvt::fail {KIT MODELS} "no .ends after .subckt $name in $path"
            }
            set body [string range $text $start $end]
            set transistors [regexp -all -inline -line {^[Mm]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $body]
            if {[llength $transistors] != 2} {
                ::chillvt::fail {KIT MODELS} ".subckt $name in $path has [expr {[llength $transistors] / 2}] transistors, expected one"
            }
            set model [lindex $transistors 1]
            set bins [model_bins $body $model]
            if {![llength $bins]} {
                ::chillvt::fail {KIT MODELS} ".subckt $name in $path has no bins of model $model"
            }
            set found [dict create subcircuit $name model $model file $path bins $bins]
            break
        }
        set found
    }]
}

proc ::chillvt::kit::model_bins {text model} {
    set bins {}
    set lines [split $text \n]
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        if {![regexp "^\\.model\\s+[string map {. \\.} $model]\\.(\\d+)\\s" [lindex $lines $i] -> number]} {
            continue
        }
        set parameters ""
        while {$i + 1 < $count && [string match "+*" [lindex $lines $i+1]]} {
            incr i
            append parameters " " [string range [lindex $lines $i] 1 end]
        }
        set values [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} $parameters] {
            dict set values [string tolower $key] $value
        }
        set bin [list $number]
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $values $key] || ![::chillvt::is_number [dict get $values $key]]} {
                ::chillvt::fail {KIT MODELS} "bin $model.$number has no number for $key"
            }
            lappend bin [dict get $values $key]
        }
        lappend bins $bin
    }
    return $bins
}

# Smallest L in um of the bins of a device subcircuit that hold width (um).
proc ::chillvt::kit::smallest_length {section name width} {
    set model [device_model $section $name]
    if {![llength $model]} {
        ::chillvt::fail {KIT MODELS} "section $section of the kit has no $name"
    }
    return [shortest_bin [dict get $model bins] $width "[dict get $model model] of $name"]
}

# A bin holds W when wmin <= W < wmax, as ngspice selects a bin.
proc ::chillvt::kit::shortest_bin {bins width name} {
    set w [expr {$width * 1e-6}]
    set smallest ""
    foreach bin $bins {
        lassign $bin number lmin lmax wmin wmax
        if {$w >= $wmin * (1 - 1e-9) && $w < $wmax * (1 - 1e-9)} {
            if {$smallest eq "" || $lmin < $smallest} {
                set smallest $lmin
            }
        }
    }
    if {$smallest eq ""} {
        ::chillvt::fail {KIT MODELS} "no bin of $name holds W = $width um"
    }
    return [expr {round($smallest * 1e9) / 1000.0}]
}
