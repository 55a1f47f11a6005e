namespace eval ::chillvt::sta {
    variable program sta
    variable edge_tables {
        ^ {cell_rise rise_transition}
        v {cell_fall fall_transition}
    }
}

# A design of one instance of cell, with a port on each of its pins.
proc ::chillvt::sta::design {library cell} {
    set group [::chillvt::liberty::group $library cell $cell]
    set ports {}
    set declarations {}
    set connections {}
    foreach pin [::chillvt::liberty::groups $group pin] {
        set name [::chillvt::liberty::name $pin]
        set direction [::chillvt::liberty::attribute $pin direction]
        if {$direction ni {input output inout}} {
            ::chillvt::fail {STA INPUT} "$cell pin $name has direction \"$direction\""
        }
        lappend ports $name
        lappend declarations "  $direction $name;"
        lappend connections ".$name\($name\)"
    }
    return [join [list "module top ([join $ports {, }]);" {*}$declarations \
        "  $cell driver ([join $connections {, }]);" endmodule] \n]\n
}

# Runs OpenSTA's delay calculation of one arc at each point {TRANSITION LOAD},
# with the transition set on the input port and the load on the output port.
# Returns one dictionary a point and an output edge: point, edge, delay,
# slew, transition and load as OpenSTA used them, and the two table names.
proc ::chillvt::sta::delay_calculation {path cell from to points folder} {
    set library [::chillvt::liberty::read $path -cells [list $cell]]
    file mkdir $folder
    ::chillvt::write_text [file join $folder top.v] [design $library $cell]

    set lines [list "read_liberty [file normalize $path]" "read_verilog top.v" "link_design top"]
    set number 0
    foreach point $points {
        lassign $point transition load
        foreach value [list $transition $load] {
            if {![::chillvt::is_number $value]} {
                ::chillvt::fail {STA INPUT} "point \"$point\" is not a transition and a load"
            }
        }
        lappend lines "set_input_transition $transition \[get_ports $from\]" \
            "set_load $load \[get_ports $to\]" \
            "puts \"chillvt point $number\"" \
            "report_dcalc -from driver/$from -to driver/$to -digits 8"
        incr number
    }
    lappend lines "puts \"chillvt end\""
    return [parse_dcalc [run_script $folder $lines] [llength $points]]
}

# Runs OpenSTA on the script lines in folder, keeping the script as run.tcl and
# its output as sta.txt. Returns the output.
proc ::chillvt::sta::run_script {folder lines} {
    variable program
    ::chillvt::write_text [file join $folder run.tcl] "[join $lines \n]\n"
    if {[auto_execok $program] eq ""} {
        ::chillvt::fail {STA MISSING} "$program is not on the PATH"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec setpriv --pdeathsig TERM $program -no_init -no_splash -exit run.tcl 2>@1} output]
    cd $here
    ::chillvt::write_text [file join $folder sta.txt] $output
    if {$status} {
        ::chillvt::fail {STA FAILED} "$program failed in $folder: [string range $output 0 400]"
    }
    return $output
}

# Reads the report_dcalc output of delay_calculation. Every point must hold
# one rise and one fall block, and every line must be one that is known.
proc ::chillvt::sta::parse_dcalc {text count} {
    variable edge_tables
    set results {}
    set point -1
    set edge ""
    set ended 0
    set blocks {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^chillvt point (\d+)$} $line -> number]} {
            if {$number != $point + 1 || $ended} {
                ::chillvt::fail {STA REPORT} "point $number out of order"
            }
            set point $number
            set edge ""
            continue
        }
        if {$line eq "chillvt end"} {
            set ended 1
            continue
        }
        if {[regexp -nocase {warning|error} $line]} {
            ::chillvt::fail {STA REPORT} "OpenSTA says: $line"
        }
        if {[regexp {^\S+ [v^] -> \S+ ([v^])$} $line -> edge]} {
            dict set blocks $point $edge [dict create point $point edge $edge tables [dict get $edge_tables $edge]]
            continue
        }
        if {$line eq ""} {
            continue
        }
        if {$point < 0} {
            ::chillvt::fail {STA REPORT} "line \"$line\" before the first point"
        }
        if {[regexp {^(Library|Cell|Arc sense|Arc type): } $line]} {
            continue
        }
        if {$edge eq ""} {
            ::chillvt::fail {STA REPORT} "unparsed line \"$line\""
        }
        if {[regexp {^-+ input_net_transition = (\S+)$} $line -> value]} {
            dict set blocks $point $edge transition $value
        } elseif {[regexp {^\| +total_output_net_capacitance = (\S+)$} $line -> value]} {
            dict set blocks $point $edge load $value
        } elseif {[regexp {^Delay = (\S+)$} $line -> value]} {
            dict set blocks $point $edge delay $value
        } elseif {[regexp {^Slew = (\S+)$} $line -> value]} {
            dict set blocks $point $edge slew $value
        } elseif {![regexp {^(P = |Table value|PVT scale|Driver waveform|\.+$|\||v |[-0-9.e]+ \|)} $line]} {
            ::chillvt::fail {STA REPORT} "unparsed line \"$line\""
        }
    }
    if {!$ended} {
        ::chillvt::fail {STA REPORT} "the report ends before its last point"
    }
    for {set point 0} {$point < $count} {incr point} {
        foreach edge {^ v} {
            if {![dict exists $blocks $point $edge]} {
                ::chillvt::fail {STA REPORT} "point $point has no output edge $edge"
            }
            set block [dict get $blocks $point $edge]
            foreach key {transition load delay slew} {
                if {![dict exists $block $key] || ![::chillvt::is_number [dict get $block $key]]} {
                    ::chillvt::fail {STA REPORT} "point $point edge $edge has no $key"
                }
            }
            lappend results $block
        }
    }
    if {[dict size $blocks] != $count} {
        ::chillvt::fail {STA REPORT} "[dict size $blocks] points reported, expected $count"
    }
    return $results
}

# One point line of a report_checks path: {DESCRIPTION EDGE CAP SLEW DELAY
# TIME}, with the columns that the point has no figure for empty, or nothing
# when the line is not a point.
proc ::chillvt::sta::report_point {line} {
    if {![regexp {^(.*?) ([v^]) (.+)$} $line -> numbers mark description]
            || [llength [set numbers [regexp -all -inline {\S+} $numbers]]] ni {2 3 4}} {
        return {}
    }
    # a point leaves the columns that it has no figure for blank at the left
    set figures [lrange [list {} {} {*}$numbers] end-3 end]
    foreach figure $figures {
        if {$figure ne "" && ![::chillvt::is_number $figure]} {
            ::chillvt::fail {STA REPORT} "unparsed line \"$line\""
        }
    }
    return [list $description [expr {$mark eq "^" ? "rise" : "fall"}] {*}$figures]
}
