namespace eval ::chillvt::kit {
    variable library sky130_fd_sc_hd
    variable header_corner tt_025C_1v80
    variable cache [dict create]
    # model subsets that this process wrote, path -> 1
    variable written [dict create]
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

# model sections of the combined model file: name -> {class CLASS includes
# FILES parameters LINES}, with CLASS process_mc, mismatch or plain by the
# section's switches, and LINES the section's own .param lines
proc ::chillvt::kit::model_sections {} {
    return [remember model_sections {
        set sections {}
        set name ""
        set folder [file dirname [model_file]]
        foreach line [split [::chillvt::read_text [model_file]] \n] {
            if {[regexp {^\.lib\s+(\S+)\s*$} $line -> name]} {
                set switches [dict create MC_PR_SWITCH 0 MC_MM_SWITCH 0]
                set includes {}
                set parameters {}
            } elseif {$name ne "" && [regexp -nocase {^\.param\s} $line]} {
                # the subset of cell_models writes a section's parameters before its files
                if {[llength $includes]} {
                    ::chillvt::fail {KIT MODELS} "section $name sets a parameter after its first .include in [model_file]"
                }
                lappend parameters $line
                if {[regexp -nocase {^\.param\s+(MC_PR_SWITCH|MC_MM_SWITCH)\s*=\s*(\S+)} $line -> switch value]} {
                    dict set switches [string toupper $switch] $value
                }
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
                dict set sections $name [dict create class $class includes $includes parameters $parameters]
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

# The statements of a model file in order, with its includes read in place:
# {subcircuit NAME TEXT} for each subcircuit and {text TEXT} for the lines
# between them. within holds the files that include this one.
proc ::chillvt::kit::model_units {path {within {}}} {
    if {$path in $within} {
        ::chillvt::fail {KIT MODELS} "$path includes itself through [lindex $within end]"
    }
    set units {}
    set text ""
    set name ""
    set depth 0
    foreach line [split [::chillvt::read_text $path] \n] {
        if {$depth} {
            append body $line \n
            if {[regexp -nocase {^\.(include|lib)\M} $line]} {
                ::chillvt::fail {KIT MODELS} "$path reads another file inside .subckt $name, which the model subset does not follow"
            }
            if {[regexp -nocase {^\.subckt\s} $line]} {
                incr depth
            } elseif {[regexp -nocase {^\.ends\M} $line] && ![incr depth -1]} {
                lappend units [list subcircuit $name $body]
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend units [list text $text]
            set text ""
            set body "$line\n"
            set depth 1
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> include]} {
            lappend units [list text $text]
            set text ""
            lappend units {*}[model_units [file join [file dirname $path] $include] [concat $within [list $path]]]
        } elseif {[regexp -nocase {^\.(lib|endl)\M} $line -> statement]} {
            ::chillvt::fail {KIT MODELS} "$path holds a .$statement statement inside an included file, which the model subset does not read"
        } else {
            append text $line \n
        }
    }
    if {$depth} {
        ::chillvt::fail {KIT MODELS} "no .ends after .subckt $name in $path"
    }
    lappend units [list text $text]
    return [lmap unit $units {expr {[lindex $unit 0] eq "text" && [string trim [lindex $unit 1]] eq "" ? [continue] : $unit}}]
}

# the subcircuits that the instance lines of a netlist name
proc ::chillvt::kit::instance_names {text} {
    set names {}
    regsub -all {\n\+} $text " " joined
    foreach line [split $joined \n] {
        if {![regexp {^[Xx]\S*\s+(.*)$} $line -> rest]} {
            continue
        }
        set name ""
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] >= 0} {
                break
            }
            set name $word
        }
        lappend names $name
    }
    return [lsort -unique $names]
}

# The text of a section's files with only the subcircuits that devices need,
# directly or through their own instances, and every other statement in its
# order. A missing device fails.
proc ::chillvt::kit::subset_text {parameters includes devices} {
    set units {}
    foreach path $includes {
        lappend units {*}[model_units $path]
    }
    set bodies [dict create]
    foreach unit $units {
        lassign $unit kind name body
        if {$kind eq "subcircuit"} {
            dict set bodies [string tolower $name] $body
        }
    }
    set wanted {}
    set queue [lmap device $devices {string tolower $device}]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {$name in $wanted} {
            continue
        }
        if {![dict exists $bodies $name]} {
            ::chillvt::fail {KIT MODELS} "no subcircuit $name in the model files [join [lmap path $includes {file tail $path}] {, }]"
        }
        lappend wanted $name
        foreach inner [instance_names [dict get $bodies $name]] {
            if {[dict exists $bodies [string tolower $inner]]} {
                lappend queue [string tolower $inner]
            }
        }
    }
    set text "[join $parameters \n]\n"
    foreach unit $units {
        lassign $unit kind name body
        if {$kind eq "text"} {
            append text $name
        } elseif {[string tolower $name] in $wanted} {
            append text $body
        }
    }
    return $text
}

# The model file that a deck of the cells includes at a section: the section
# without the device subcircuits that the cells do not instantiate, written
# once a build in build/models. The whole tt section takes 3.3 s of CPU to
# load, nearly all of it in the 22 subcircuits of models_fet.spice, and the
# subset gives the same measures to the last printed digit.
proc ::chillvt::kit::cell_models {section cells} {
    variable written
    set devices {}
    foreach cell $cells {
        lappend devices {*}[instance_names [dict get [subcircuit $cell] text]]
    }
    set devices [lsort -unique $devices]
    set path [::chillvt::build models $section [join [lmap device $devices {string map {sky130_fd_pr__ ""} $device}] -].spice]
    # a test can empty the build folder between decks, so the file is written again when it is gone
    if {![file exists $path] || ![dict exists $written $path]} {
        if {![dict exists [model_sections] $section]} {
            ::chillvt::fail {KIT MODELS} "no model section $section in [model_file]"
        }
        set definition [dict get [model_sections] $section]
        ::chillvt::write_text $path "* generated by chillvt from section $section of [model_file],\
            with the subcircuits of [join $devices {, }]\n[subset_text [dict get $definition parameters] \
            [dict get $definition includes] $devices]"
        dict set written $path 1
    }
    return $path
}
