namespace eval ::chillvt::path {
    variable driver sky130_fd_sc_hd__ebufn_2
    variable receiver sky130_fd_sc_hd__inv_1
    variable bound 0.10
    # Loads of the flow's points, as multiples of the receiver's input capacitance.
    variable fanouts {4 20}
    # The transient after the input ramp lasts this multiple of the OpenSTA
    # path delay and output slew of the slower edge, and never less than the floor.
    variable settle_factor 4.0
    variable settle_floor 200e-12
    variable measures {path_delay stage_delay y_end z_end y_first y_second z_first z_second}
    # Y edge -> edge of A and of the net z between the cells
    variable input_edges {rise fall fall rise}
}

proc ::chillvt::path::design {} {
    variable driver
    variable receiver
    return [join [list "module top (A, TE_B, Y);" "  input A;" "  input TE_B;" "  output Y;" "  wire z;" \
        "  $driver buffer (.A(A), .TE_B(TE_B), .Z(z));" \
        "  $receiver inverter (.A(z), .Y(Y));" endmodule] \n]\n
}

# OpenSTA's path from A to Y for each edge of Y, with TE_B held at 0 by case analysis.
# Returns Y edge -> {delay transition slew stage z_load load} in ns and pF,
# with transition the slew at A and z_load the load that OpenSTA puts on the net z.
proc ::chillvt::path::sta_paths {library transition load folder} {
    foreach value [list $transition $load] {
        if {![::chillvt::is_number $value] || $value <= 0} {
            ::chillvt::fail {PATH INPUT} "transition $transition ns and load $load pF must be positive numbers"
        }
    }
    file delete -force $folder
    file mkdir $folder
    ::chillvt::write_text [file join $folder top.v] [design]
    set lines [list "read_liberty [file normalize $library]" "read_verilog top.v" "link_design top" \
        "set_case_analysis 0 \[get_ports TE_B\]" \
        "set_input_transition $transition \[get_ports A\]" \
        "set_load $load \[get_ports Y\]"]
    foreach edge {rise fall} {
        lappend lines "puts \"chillvt path $edge\"" \
            "report_checks -from \[get_ports A\] -${edge}_to \[get_ports Y\] -unconstrained -fields {cap slew} -digits 8"
    }
    lappend lines "puts \"chillvt end\""
    set paths [parse_paths [::chillvt::sta::run_script $folder $lines]]

    # transition and load as OpenSTA used them
    dict for {edge path} $paths {
        # OpenSTA holds its values in single precision
        foreach {key value} [list transition $transition load $load] {
            if {abs([dict get $path $key] / $value - 1.0) > 1e-6} {
                ::chillvt::fail {STA REPORT} "path to Y $edge: OpenSTA used $key [dict get $path $key], not $value"
            }
        }
    }
    return $paths
}

# Reads the two path reports of sta_paths. Every line must be one that is
# known, and each section must hold the whole path with its edges.
proc ::chillvt::path::parse_paths {text} {
    variable driver
    variable receiver
    variable input_edges
    set paths [dict create]
    set edge ""
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^chillvt path (rise|fall)$} $line -> next]} {
            if {$ended || [dict exists $paths $next]} {
                ::chillvt::fail {STA REPORT} "path section $next out of order"
            }
            set edge $next
            dict set paths $edge [dict create]
            continue
        }
        if {$line eq "chillvt end"} {
            set ended 1
            set edge ""
            continue
        }
        if {[regexp -nocase {warning|error} $line]} {
            ::chillvt::fail {STA REPORT} "OpenSTA says: $line"
        }
        if {$line eq ""} {
            continue
        }
        if {$edge eq ""} {
            ::chillvt::fail {STA REPORT} "line \"$line\" outside a path section"
        }
        if {[regexp {^(Startpoint|Endpoint): (.*)$} $line -> key value]} {
            dict set paths $edge [string tolower $key] $value
        } elseif {[regexp {^(\S+) +data arrival time$} $line -> value]} {
            dict set paths $edge arrival $value
        } elseif {[regexp {^(.*?) ([v^]) (.+)$} $line -> numbers mark description]
                && [llength [set numbers [regexp -all -inline {\S+} $numbers]]] in {2 3 4}} {
            # a point leaves the columns that it has no figure for blank at the left
            set figures [lrange [list {} {} {*}$numbers] end-3 end]
            foreach figure $figures {
                if {$figure ne "" && ![::chillvt::is_number $figure]} {
                    ::chillvt::fail {STA REPORT} "unparsed line \"$line\""
                }
            }
            if {[dict exists $paths $edge point $description]} {
                ::chillvt::fail {STA REPORT} "path $edge lists \"$description\" twice"
            }
            dict set paths $edge point $description [list [expr {$mark eq "^" ? "rise" : "fall"}] {*}$figures]
        } elseif {![regexp {^(Path Group: unconstrained|Path Type: max|Cap +Slew +Delay +Time +Description|-+|\(Path is unconstrained\))$} $line]} {
            ::chillvt::fail {STA REPORT} "unparsed line \"$line\""
        }
    }
    if {!$ended} {
        ::chillvt::fail {STA REPORT} "the report ends before its last path"
    }

    set results [dict create]
    foreach edge {rise fall} {
        if {![dict exists $paths $edge]} {
            ::chillvt::fail {STA REPORT} "the report has no path to Y $edge"
        }
        set path [dict get $paths $edge]
        foreach {key wanted} {startpoint {A (input port)} endpoint {Y (output port)}} {
            if {![dict exists $path $key] || [dict get $path $key] ne $wanted} {
                ::chillvt::fail {STA REPORT} "path to Y $edge has no $key $wanted"
            }
        }
        set input [dict get $input_edges $edge]
        # point -> edge and the columns that it must fill
        set wanted [dict create "A (in)" [list $input {slew time}] \
            "buffer/Z ($driver)" [list $input {cap slew delay time}] \
            "inverter/Y ($receiver)" [list $edge {cap slew delay time}] \
            "Y (out)" [list $edge {slew delay time}]]
        set figures [dict create]
        dict for {point want} $wanted {
            lassign $want point_edge columns
            if {![dict exists $path point $point]} {
                ::chillvt::fail {STA REPORT} "path to Y $edge has no point $point"
            }
            set row [lassign [dict get $path point $point] found]
            if {$found ne $point_edge} {
                ::chillvt::fail {STA REPORT} "path to Y $edge has $point $found, not $point_edge"
            }
            foreach column {cap slew delay time} value $row {
                if {$column in $columns && $value eq ""} {
                    ::chillvt::fail {STA REPORT} "path to Y $edge has no $column at $point"
                }
                dict set figures $point $column $value
            }
        }
        if {![dict exists $path arrival] || ![::chillvt::is_number [dict get $path arrival]]} {
            ::chillvt::fail {STA REPORT} "path to Y $edge has no data arrival time"
        }
        set start [dict get $figures "A (in)" time]
        set end [dict get $figures "Y (out)" time]
        if {abs([dict get $path arrival] - $end) > 1e-6} {
            ::chillvt::fail {STA REPORT} "path to Y $edge arrives at [dict get $path arrival], not at the time $end of Y"
        }
        dict set results $edge [dict create delay [expr {$end - $start}] \
            transition [dict get $figures "A (in)" slew] slew [dict get $figures "Y (out)" slew] \
            stage [dict get $figures "buffer/Z ($driver)" delay] \
            z_load [dict get $figures "buffer/Z ($driver)" cap] \
            load [dict get $figures "inverter/Y ($receiver)" cap]]
    }
    return $results
}

# Instance nodes of a kit subcircuit, each port on the net that nets names
# for it, and any other port on its own name, as the supplies are.
proc ::chillvt::path::nodes {cell nets} {
    set ports [dict get [::chillvt::kit::subcircuit $cell] ports]
    return [join [lmap port $ports {
        expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}
    }] { }]
}

# The deck of both edges, steps holding the maximum step of each transient in
# s, or empty for the window's step.
proc ::chillvt::path::deck {corner transition load settle {steps {}}} {
    variable driver
    variable receiver
    variable input_edges
    set vdd [dict get $corner vdd]
    set thresholds [::chillvt::kit::thresholds]
    if {![llength $steps]} {
        set steps [window_steps $transition $settle]
    }
    set start 10e-12
    set values [dict create DRIVER $driver RECEIVER $receiver CORNER [dict get $corner name] \
        MODELS [::chillvt::kit::cell_models [::chillvt::kit::section [dict get $corner process]] [list $driver $receiver]] \
        RELTOL $::chillvt::char::reltol TEMP [dict get $corner temperature] VDD $vdd \
        CLOAD [::chillvt::spice::number [expr {$load * 1e-12}]] \
        SOURCES [::chillvt::char::source_lines {A TE_B}] \
        DRIVER_PORTS [nodes $driver {A A TE_B TE_B Z z}] \
        RECEIVER_PORTS [nodes $receiver {A z Y Y}] \
        START [::chillvt::spice::number [expr {$start / 2}]]]
    # the deck ramps A up in its first edge and down in its second
    foreach number {1 2} input {rise fall} edge [transient_edges] step $steps {
        set ramp [::chillvt::char::ramp $transition $input]
        set stop [expr {$start + $ramp + $settle}]
        dict set values TAG$number $edge
        dict set values EDGE$number $edge
        dict set values RAMP$number [::chillvt::spice::number $ramp]
        dict set values STOP$number [::chillvt::spice::number $stop]
        dict set values STEP$number [::chillvt::spice::number $step]
        dict set values END$number [::chillvt::spice::number [expr {$stop + 10 * $step}]]
        dict set values IN$number [expr {$vdd * [dict get $thresholds input_threshold_pct_$input] / 100.0}]
        dict set values OUT$number [expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}]
        dict set values STAGE$number [expr {$vdd * [dict get $thresholds output_threshold_pct_$input] / 100.0}]
        foreach node {Y Z} node_edge [list $edge $input] {
            set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$node_edge] / 100.0}]
            set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$node_edge] / 100.0}]
            dict set values ${node}_FIRST$number [expr {$node_edge eq "rise" ? $lower : $upper}]
            dict set values ${node}_SECOND$number [expr {$node_edge eq "rise" ? $upper : $lower}]
        }
    }
    return [::chillvt::spice::fill [::chillvt::spice::template path.sp] $values]
}

# The ngspice delays of both edges of Y from the measures of parse_log.
# Returns Y edge -> {delay stage} in ns.
proc ::chillvt::path::spice_delays {corner measured} {
    variable input_edges
    set vdd [dict get $corner vdd]
    set share $::chillvt::char::settled_share
    set results [dict create]
    foreach edge {rise fall} {
        if {![dict exists $measured $edge]} {
            ::chillvt::fail {PATH FAILED} "ngspice gave no edge $edge of Y"
        }
        lassign [dict get $measured $edge] status data
        if {$status ne "values"} {
            ::chillvt::fail {PATH FAILED} "ngspice edge $edge of Y: $data"
        }
        foreach node {y z} node_edge [list $edge [dict get $input_edges $edge]] {
            set rail [expr {$node_edge eq "rise" ? $vdd : 0.0}]
            set value [dict get $data ${node}_end]
            if {abs($value - $rail) > $share * $vdd} {
                ::chillvt::fail {PATH FAILED} "edge $edge of Y: $node at [format %.4g $value] V, not settled at the end"
            }
        }
        set delay [expr {[dict get $data path_delay] * 1e9}]
        if {$delay <= 0} {
            ::chillvt::fail {PATH FAILED} "edge $edge of Y: ngspice path delay $delay ns is not positive"
        }
        dict set results $edge [dict create delay $delay stage [expr {[dict get $data stage_delay] * 1e9}]]
    }
    return $results
}

proc ::chillvt::path::simulate {corner transition load settle folder} {
    variable measures
    set window [window_steps $transition $settle]
    set points [lmap tag [transient_edges] step $window {dict create tag $tag steps [list $step]}]
    set batches [dict create path [dict create folder $folder points $points measures $measures kind other later other]]
    lassign [::chillvt::char::step_runs $batches \
        [list ::chillvt::path::step_deck $corner $transition $load $settle $window] ::chillvt::path::judge] outcome
    set measured [dict create]
    dict for {tag found} [dict get $outcome path found] {
        dict set measured $tag [list values [dict get $found values]]
    }
    dict for {tag reason} [dict get $outcome path lost] {
        dict set measured $tag [list failed "$reason in $folder"]
    }
    return [spice_delays $corner $measured]
}

# The path deck of the pending transients, as step_runs asks for it. The deck
# runs both transients, and one that is not pending runs at the window's step.
proc ::chillvt::path::step_deck {corner transition load settle window name points} {
    variable driver
    variable receiver
    set steps [lmap tag [transient_edges] step $window {
        set position [lsearch -exact [lmap point $points {dict get $point tag}] $tag]
        expr {$position < 0 ? $step : [lindex [dict get [lindex $points $position] steps] 0]}
    }]
    set files [dict create]
    foreach cell [list $driver $receiver] {
        dict set files $cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]
    }
    return [list [deck $corner $transition $load $settle $steps] $files]
}

# The verdict on one transient for step_runs: its edge for the step rule is
# the shorter of the edges of Y and z.
proc ::chillvt::path::judge {name point status data} {
    if {$status ne "values"} {
        return [dict create verdict failed reason $data]
    }
    set edges [::chillvt::char::measured_edges $data {{y_first y_second} {z_first z_second}}]
    return [dict create verdict values values $data edges [list [tcl::mathfunc::min {*}$edges]] rerun $point]
}

# the edge of Y that each transient of the deck gives, A rising first
proc ::chillvt::path::transient_edges {} {
    variable input_edges
    return [lmap input {rise fall} {lindex [dict filter $input_edges value $input] 0}]
}

proc ::chillvt::path::window_steps {transition settle} {
    return [lmap input {rise fall} {
        expr {([::chillvt::char::ramp $transition $input] + $settle) / $::chillvt::char::steps}
    }]
}

# One row of the check: the relative difference of OpenSTA's delay to
# ngspice's, against the bound.
proc ::chillvt::path::compare {edge sta spice bound} {
    if {![::chillvt::is_number $spice] || $spice <= 0} {
        ::chillvt::fail {PATH FAILED} "edge $edge: ngspice delay \"$spice\" is not a positive number"
    }
    if {![::chillvt::is_number $sta]} {
        ::chillvt::fail {PATH FAILED} "edge $edge: OpenSTA delay \"$sta\" is not a number"
    }
    if {![::chillvt::is_number $bound] || $bound <= 0} {
        ::chillvt::fail {PATH INPUT} "bound \"$bound\" is not a positive number"
    }
    set difference [expr {abs(double($sta) - $spice) / $spice}]
    return [dict create edge $edge sta $sta spice $spice difference $difference bound $bound \
        pass [expr {$difference <= $bound}]]
}

# The path check of one point: OpenSTA on the library, then ngspice on the kit
# netlists of the same two cells, for both edges of Y. Returns one row an edge.
proc ::chillvt::path::check {library corner_name transition load folder} {
    variable bound
    variable settle_factor
    variable settle_floor
    set corner [::chillvt::corner $corner_name]

    # OpenSTA paths, which set the settling time
    set paths [sta_paths $library $transition $load [file join $folder sta]]
    set longest 0.0
    dict for {edge path} $paths {
        set longest [expr {max($longest, [dict get $path delay] + [dict get $path slew])}]
    }
    set settle [expr {max($settle_factor * $longest * 1e-9, $settle_floor)}]
    set delays [simulate $corner $transition $load $settle [file join $folder spice]]

    # one row an edge of Y
    set rows {}
    foreach edge {rise fall} {
        set path [dict get $paths $edge]
        set row [compare $edge [dict get $path delay] [dict get $delays $edge delay] $bound]
        lappend rows [dict merge $row [dict create transition $transition load $load settle $settle \
            sta_stage [dict get $path stage] spice_stage [dict get $delays $edge stage] \
            z_load [dict get $path z_load]]]
    }
    return $rows
}

# The points of the flow in one written library: the middle of the driver's
# A to Z transition index, with the receiver's A capacitance times each fanout.
proc ::chillvt::path::points {library} {
    variable driver
    variable receiver
    variable fanouts
    set group [::chillvt::liberty::read $library -cells [list $driver $receiver]]
    set pin [::chillvt::liberty::group [::chillvt::liberty::group $group cell $driver] pin Z]
    set timing {}
    foreach candidate [::chillvt::liberty::groups $pin timing] {
        if {[::chillvt::liberty::attribute $candidate related_pin] eq "A"} {
            lappend timing $candidate
        }
    }
    if {[llength $timing] != 1} {
        ::chillvt::fail {PATH INPUT} "$driver Z has [llength $timing] timing groups related to A in $library, expected one"
    }
    set table [::chillvt::liberty::template_table $group [::chillvt::liberty::group [lindex $timing 0] rise_transition]]
    set position [lsearch -exact [lrange $table 3 4] input_net_transition]
    if {$position < 0} {
        ::chillvt::fail {PATH INPUT} "$driver A to Z rise_transition in $library has no input_net_transition index"
    }
    set index [lindex $table $position]
    set transition [lindex $index [expr {[llength $index] / 2}]]
    set input [::chillvt::liberty::group [::chillvt::liberty::group $group cell $receiver] pin A]
    set capacitance [::chillvt::liberty::attribute $input capacitance]
    if {![::chillvt::is_number $capacitance] || $capacitance <= 0} {
        ::chillvt::fail {PATH INPUT} "$receiver A capacitance \"$capacitance\" in $library is not a positive number"
    }
    return [lmap fanout $fanouts {
        list fanout$fanout $transition [expr {$fanout * $capacitance}]
    }]
}

# every point of one corner's library, each row with its corner and point
proc ::chillvt::path::check_corner {library corner_name} {
    set rows {}
    foreach point [points $library] {
        lassign $point name transition load
        set folder [::chillvt::build runs $corner_name path $name]
        foreach row [check $library $corner_name $transition $load $folder] {
            lappend rows [dict merge [dict create corner $corner_name point $name] $row]
        }
    }
    return $rows
}

proc ::chillvt::path::row_line {row} {
    return [format "%s  %s %s Y %s: OpenSTA %.5f ns, ngspice %.5f ns, difference %.2f%%, bound %.0f%%" \
        [expr {[dict get $row pass] ? "pass" : "FAIL"}] [dict get $row corner] [dict get $row point] \
        [dict get $row edge] [dict get $row sta] [dict get $row spice] \
        [expr {100 * [dict get $row difference]}] [expr {100 * [dict get $row bound]}]]
}
