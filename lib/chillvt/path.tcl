namespace eval ::chillvt::path {
    variable bound 0.10
    # OpenSTA's stage delay against the own lookup of the same table, the
    # bound of the lookup test
    variable lookup_bound 0.001
    # The transient after the input ramp lasts this multiple of the OpenSTA
    # path delay and output slew of the slower run, and never less than the floor.
    variable settle_factor 4.0
    variable settle_floor 200e-12
    # the net out drives one inv_1 and this many inv_1 inputs more as a capacitor
    variable end_fanout 3
    # the path that is also timed with a wire capacitance in pF on each net, from a SPEF file
    variable spef_path mixed
    variable wire_capacitance 0.002
    variable receiver sky130_fd_sc_hd__inv_1
}

# The fixed path list of sta/paths.tcl: name -> stages, each stage
# {INSTANCE RELATED OUTPUT SENSE}.
proc ::chillvt::path::list_paths {{path ""}} {
    if {$path eq ""} {
        set path [::chillvt::root sta paths.tcl]
    }
    set text [join [lsearch -all -inline -not -regexp [split [::chillvt::read_text $path] \n] {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        ::chillvt::fail {PATH LIST} "$path is not a list of names and stages"
    }
    dict for {name stages} $text {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            ::chillvt::fail {PATH LIST} "path name \"$name\" in $path is not a lower-case word"
        }
        if {![llength $stages]} {
            ::chillvt::fail {PATH LIST} "path $name in $path has no stage"
        }
        foreach stage $stages {
            if {[llength $stage] != 4 || [lindex $stage 3] ni {positive_unate negative_unate}} {
                ::chillvt::fail {PATH LIST} "path $name in $path: stage \"$stage\" is not instance, input, output and sense"
            }
        }
    }
    return $text
}

# A path's structural netlist, as synth::parse_netlist reads it, with its
# nets as SPICE nodes.
proc ::chillvt::path::read_netlist {path} {
    try {
        set parsed [::chillvt::synth::parse_netlist [::chillvt::read_text $path]]
    } trap {CHILLVT SYNTH NETLIST} message {
        ::chillvt::fail {PATH NETLIST} "$path: $message"
    }
    return [spice_netlist $parsed]
}

# The pins and the timing groups of a cell in a parsed library, as
# {pins {PIN {direction D capacitance C}} groups {{related R output O sense S type T group G} ...}}.
proc ::chillvt::path::cell_view {library cell} {
    set found [::chillvt::liberty::groups $library cell $cell]
    if {[llength $found] != 1} {
        ::chillvt::fail {PATH LIBRARY} "the library has no cell $cell"
    }
    set pins [dict create]
    set groups {}
    foreach pin [::chillvt::liberty::groups [lindex $found 0] pin] {
        set name [::chillvt::liberty::name $pin]
        set capacitance [expr {[::chillvt::liberty::has $pin capacitance] ? [::chillvt::liberty::attribute $pin capacitance] : ""}]
        dict set pins $name [dict create direction [::chillvt::liberty::attribute $pin direction] capacitance $capacitance]
        foreach timing [::chillvt::liberty::groups $pin timing] {
            lappend groups [dict create related [::chillvt::liberty::attribute $timing related_pin] output $name \
                sense [::chillvt::liberty::attribute $timing timing_sense] \
                type [::chillvt::liberty::attribute $timing timing_type] group $timing]
        }
    }
    return [dict create pins $pins groups $groups]
}

# The stages of one path in its netlist and the library, each
# {instance I cell C related R output O sense S type T net NET sides {PIN PORT} group G},
# with net the stage's output net.
# Fails unless the stages run from port in to port out, every other input of
# a stage is an input port of its own, every other output of a stage drives
# nothing, every other instance is an inv_1 whose input is on a stage's net
# and whose output drives nothing, the net out drives at least one of them,
# and each stage is one timing group of the library that a path can time.
proc ::chillvt::path::bind {name stages netlist library} {
    variable receiver
    if {[dict get $netlist module] ne $name} {
        ::chillvt::fail {PATH NETLIST} "the netlist of path $name holds module [dict get $netlist module]"
    }
    foreach port {in out} kind {inputs outputs} {
        if {$port ni [dict get $netlist $kind]} {
            ::chillvt::fail {PATH NETLIST} "path $name has no port $port in its $kind"
        }
    }
    set instances [dict create]
    set unused_nets {}
    foreach instance [dict get $netlist instances] {
        lassign $instance instance_name cell pins
        dict set instances $instance_name [list $cell $pins]
    }

    set bound_stages {}
    set net in
    set side_ports {}
    set staged {}
    foreach stage $stages {
        lassign $stage instance related output sense
        # the stage's one timing group
        if {![dict exists $instances $instance]} {
            ::chillvt::fail {PATH NETLIST} "path $name has no instance $instance"
        }
        lassign [dict get $instances $instance] cell pins
        set view [cell_view $library $cell]
        set matches {}
        foreach group [dict get $view groups] {
            if {[dict get $group related] eq $related && [dict get $group output] eq $output && [dict get $group sense] eq $sense} {
                lappend matches $group
            }
        }
        if {[llength $matches] != 1} {
            ::chillvt::fail {PATH LIBRARY} "path $name: $cell has [llength $matches] timing groups from $related to $output $sense"
        }
        set group [lindex $matches 0]
        set type [dict get $group type]
        if {$type ni {combinational three_state_enable}} {
            ::chillvt::fail {PATH LIBRARY} "path $name: $cell $related to $output $sense is a $type arc, which moves no path"
        }
        if {![dict exists $pins $related] || [dict get $pins $related] ne $net} {
            ::chillvt::fail {PATH NETLIST} "path $name: $instance $related is not on net $net"
        }
        if {![dict exists $pins $output]} {
            ::chillvt::fail {PATH NETLIST} "path $name: $instance $output is not connected"
        }

        # side inputs on ports of their own
        set sides [dict create]
        dict for {pin direction} [dict map {pin value} [dict get $view pins] {dict get $value direction}] {
            if {![dict exists $pins $pin]} {
                ::chillvt::fail {PATH NETLIST} "path $name: $instance $pin is not connected"
            }
            set pin_net [dict get $pins $pin]
            if {$pin eq $related || $pin eq $output} {
                continue
            }
            if {$direction eq "input"} {
                if {$pin_net in {in out} || $pin_net ni [dict get $netlist inputs] || $pin_net in $side_ports} {
                    ::chillvt::fail {PATH NETLIST} "path $name: side input $instance $pin is on $pin_net, not on an input port of its own"
                }
                lappend side_ports $pin_net
                dict set sides $pin $pin_net
            } else {
                lappend unused_nets $pin_net
            }
        }
        if {$type eq "three_state_enable" && [llength $bound_stages]} {
            ::chillvt::fail {PATH NETLIST} "path $name: the enable stage $instance must be the first, so that its bench releases the output as the input starts"
        }
        lappend staged $instance
        set net [dict get $pins $output]
        lappend bound_stages [dict create instance $instance cell $cell related $related output $output \
            sense $sense type $type net $net sides $sides group [dict get $group group]]
    }

    # end on out, every input port used
    if {$net ne "out"} {
        ::chillvt::fail {PATH NETLIST} "path $name ends on net $net, not on out"
    }
    set unused_ports [lmap port [dict get $netlist inputs] {expr {$port eq "in" || $port in $side_ports ? [continue] : $port}}]
    if {[llength $unused_ports]} {
        ::chillvt::fail {PATH NETLIST} "path $name: input ports [join $unused_ports {, }] drive no side input"
    }

    # inv_1 loads on stage nets
    set stage_nets [lmap stage $bound_stages {dict get $stage net}]
    set loads [dict create]
    dict for {instance definition} $instances {
        if {$instance in $staged} {
            continue
        }
        lassign $definition cell pins
        if {$cell ne $receiver || ![dict exists $pins A] || [dict get $pins A] ni $stage_nets} {
            ::chillvt::fail {PATH NETLIST} "path $name: instance $instance is neither a stage nor an inv_1 load on a stage's net"
        }
        dict incr loads [dict get $pins A]
        if {[dict exists $pins Y]} {
            lappend unused_nets [dict get $pins Y]
        }
    }
    if {![dict exists $loads out]} {
        ::chillvt::fail {PATH NETLIST} "path $name: out drives no inv_1 load"
    }

    # pins on each net
    set counts [dict create]
    foreach instance [dict get $netlist instances] {
        dict for {pin pin_net} [lindex $instance 2] {
            dict incr counts $pin_net
        }
    }
    foreach unused $unused_nets {
        if {[dict get $counts $unused] != 1} {
            ::chillvt::fail {PATH NETLIST} "path $name: the unused output net $unused has other pins on it"
        }
    }
    foreach stage_net [lrange $stage_nets 0 end-1] {
        set wanted [expr {2 + ([dict exists $loads $stage_net] ? [dict get $loads $stage_net] : 0)}]
        if {[dict get $counts $stage_net] != $wanted} {
            ::chillvt::fail {PATH NETLIST} "path $name: net $stage_net has [dict get $counts $stage_net] pins, not a driver, the next stage and its inv_1 loads"
        }
    }
    return $bound_stages
}

# The runs of a path, each {name NAME input EDGE edges {STAGE_EDGE ...}}:
# the input rising and falling, or with an enable stage first, the input
# edge that enables it and both edges of its output.
proc ::chillvt::path::runs {stages} {
    set first [lindex $stages 0]
    if {[dict get $first type] eq "three_state_enable"} {
        set input [expr {[dict get $first sense] eq "negative_unate" ? "fall" : "rise"}]
        set starts [list [list $input rise] [list $input fall]]
    } else {
        set starts {{rise rise} {fall fall}}
    }
    set runs {}
    foreach start $starts {
        lassign $start input edge
        set edges {}
        foreach stage $stages {
            if {[dict get $stage type] ne "three_state_enable"} {
                set edge [expr {[dict get $stage sense] eq "positive_unate" ? $input : [opposite $input]}]
            }
            lappend edges $edge
            set input $edge
        }
        lappend runs [dict create name [lindex $start 0]_$edge input [lindex $start 0] edges $edges]
    }
    return $runs
}

proc ::chillvt::path::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# The worst side states beside a written library, as ROOT.states.tcl holds
# them: cell -> groups.
proc ::chillvt::path::read_states {library_path corner_name} {
    set path [file rootname $library_path].states.tcl
    if {![file exists $path]} {
        ::chillvt::fail {PATH STATES} "no side-state record $path beside the library"
    }
    set text [join [lsearch -all -inline -not -regexp [split [::chillvt::read_text $path] \n] {^#}] \n]
    if {[catch {dict size $text}] || ![dict exists $text corner] || ![dict exists $text cells]} {
        ::chillvt::fail {PATH STATES} "$path is not a side-state record"
    }
    if {[dict get $text corner] ne $corner_name} {
        ::chillvt::fail {PATH STATES} "$path is of corner [dict get $text corner], not $corner_name"
    }
    return [dict get $text cells]
}

# The side state of a stage that the delay table of its output edge records
# as worst at the grid point nearest to the stage's input transition and
# load, with each axis taken on a log scale, or with no transition and load,
# at the table's first point.
proc ::chillvt::path::worst_state {states stage edge {transition ""} {load ""}} {
    set cell [dict get $stage cell]
    if {![dict exists $states $cell]} {
        ::chillvt::fail {PATH STATES} "the side-state record has no cell $cell"
    }
    set found {}
    foreach group [dict get $states $cell] {
        if {[dict get $group related] eq [dict get $stage related] && [dict get $group output] eq [dict get $stage output]
                && [dict get $group type] eq [dict get $stage type] && [dict get $group sense] eq [dict get $stage sense]} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        ::chillvt::fail {PATH STATES} "the side-state record has [llength $found] groups of $cell [dict get $stage related] to [dict get $stage output]"
    }
    set group [lindex $found 0]
    set table cell_$edge
    if {![dict exists $group worst $table]} {
        ::chillvt::fail {PATH STATES} "the side-state record has no $table of $cell [dict get $stage related] to [dict get $stage output]"
    }
    set row 0
    set column 0
    if {$transition ne ""} {
        set row [nearest [dict get $group index1] $transition]
        set column [nearest [dict get $group index2] $load]
    }
    set position [lindex [dict get $group worst $table] $row $column]
    if {![string is integer -strict $position] || $position < 0 || $position >= [llength [dict get $group states]]} {
        ::chillvt::fail {PATH STATES} "the side-state record of $cell $table gives no state at row $row, column $column"
    }
    set state [lindex [dict get $group states] $position]
    foreach pin [dict keys [dict get $stage sides]] {
        if {![dict exists $state $pin]} {
            ::chillvt::fail {PATH STATES} "the worst state of $cell $table gives no level for $pin"
        }
    }
    return $state
}

proc ::chillvt::path::nearest {index value} {
    if {![llength $index]} {
        return 0
    }
    if {![::chillvt::is_number $value] || $value <= 0} {
        ::chillvt::fail {PATH INPUT} "\"$value\" is not a positive axis value"
    }
    set best 0
    set distance Inf
    foreach point $index position [lsearch -all $index *] {
        set next [expr {abs(log($point / $value))}]
        if {$next < $distance} {
            set best $position
            set distance $next
        }
    }
    return $best
}

# side port levels of a run
proc ::chillvt::path::port_levels {stages states} {
    set levels [dict create]
    foreach stage $stages state $states {
        dict for {pin port} [dict get $stage sides] {
            dict set levels $port [dict get $state $pin]
        }
    }
    return $levels
}

# OpenSTA's script of a path's runs, each with its case analysis.
proc ::chillvt::path::sta_lines {library netlist name stages transition load runs levels spef} {
    set lines [list "read_liberty [file normalize $library]" "read_verilog [file normalize $netlist]" "link_design $name"]
    if {$spef ne ""} {
        lappend lines "read_spef [file normalize $spef]"
    }
    lappend lines {*}[disable_lines $stages]
    lappend lines "set_input_transition $transition \[get_ports in\]" "set_load $load \[get_ports out\]"
    foreach run $runs {
        set run_levels [dict get $levels [dict get $run name]]
        dict for {port level} $run_levels {
            lappend lines "set_case_analysis $level \[get_ports $port\]"
        }
        lappend lines "puts \"chillvt path [dict get $run name]\"" \
            "report_checks -[dict get $run input]_from \[get_ports in\] -[lindex [dict get $run edges] end]_to \[get_ports out\] -unconstrained -fields {cap slew} -digits 8"
        dict for {port level} $run_levels {
            lappend lines "unset_case_analysis \[get_ports $port\]"
        }
    }
    lappend lines "puts \"chillvt end\""
    return $lines
}

# OpenSTA carries into an output the worst transition of every arc into
# it, arcs that case analysis disables included, so the arcs from each
# stage's side inputs and its arc of the other sense are disabled outright.
proc ::chillvt::path::disable_lines {stages} {
    set lines {}
    foreach stage $stages {
        set instance [dict get $stage instance]
        set output [dict get $stage output]
        foreach pin [dict keys [dict get $stage sides]] {
            lappend lines "set_disable_timing -from $pin -to $output \[get_cells $instance\]"
        }
        lappend lines "foreach edge \[get_timing_edges -from \[get_pins $instance/[dict get $stage related]\] -to \[get_pins $instance/$output\]\] \{" \
            "    if \{\[get_property \$edge sense\] ne \"[dict get $stage sense]\"\} \{set_disable_timing \$edge\}" "\}"
    }
    return $lines
}

# Reads the path reports of sta_lines into run -> {startpoint S endpoint E
# arrival A points {{DESCRIPTION EDGE CAP SLEW DELAY TIME} ...}}. Every line
# must be one that is known.
proc ::chillvt::path::parse_report {text} {
    set paths [dict create]
    set run ""
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^chillvt path (\S+)$} $line -> next]} {
            if {$ended || [dict exists $paths $next]} {
                ::chillvt::fail {STA REPORT} "path section $next out of order"
            }
            set run $next
            dict set paths $run [dict create points {}]
            continue
        }
        if {$line eq "chillvt end"} {
            set ended 1
            set run ""
            continue
        }
        if {[regexp -nocase {warning|error} $line]} {
            ::chillvt::fail {STA REPORT} "OpenSTA says: $line"
        }
        if {$line eq ""} {
            continue
        }
        if {$run eq ""} {
            ::chillvt::fail {STA REPORT} "line \"$line\" outside a path section"
        }
        if {[regexp {^(Startpoint|Endpoint): (.*)$} $line -> key value]} {
            dict set paths $run [string tolower $key] $value
        } elseif {[regexp {^(\S+) +data arrival time$} $line -> value]} {
            dict set paths $run arrival $value
        } elseif {[llength [set point [::chillvt::sta::report_point $line]]]} {
            dict set paths $run points [linsert [dict get $paths $run points] end $point]
        } elseif {![regexp {^(Path Group: unconstrained|Path Type: max|Cap +Slew +Delay +Time +Description|-+|\(Path is unconstrained\))$} $line]} {
            ::chillvt::fail {STA REPORT} "unparsed line \"$line\""
        }
    }
    if {!$ended} {
        ::chillvt::fail {STA REPORT} "the report ends before its last path"
    }
    return $paths
}

# OpenSTA's figures of each stage of one run from the port start to the port
# end, from its parsed report: {delay D slew S stages {{transition T load L
# delay D slew S} ...}} in ns and pF.
proc ::chillvt::path::sta_run {report run stages transition load {start in} {end out}} {
    set name [dict get $run name]
    if {![dict exists $report $name]} {
        ::chillvt::fail {STA REPORT} "the report has no path $name"
    }
    set path [dict get $report $name]
    foreach {key wanted} [list startpoint "$start (input port)" endpoint "$end (output port)"] {
        if {![dict exists $path $key] || [dict get $path $key] ne $wanted} {
            ::chillvt::fail {STA REPORT} "path $name has no $key $wanted"
        }
    }

    # the points wanted, in order
    set points [dict get $path points]
    set wanted [list [list "input external delay" [dict get $run input] {delay time}] \
        [list "$start (in)" [dict get $run input] {slew time}]]
    foreach stage $stages edge [dict get $run edges] {
        lappend wanted [list "[dict get $stage instance]/[dict get $stage output] ([dict get $stage cell])" $edge {cap slew delay time}]
    }
    lappend wanted [list "$end (out)" [lindex [dict get $run edges] end] {slew delay time}]
    if {[llength $points] != [llength $wanted]} {
        ::chillvt::fail {STA REPORT} "path $name has [llength $points] points, not [llength $wanted]"
    }
    set figures {}
    foreach point $points want $wanted {
        lassign $want description edge columns
        set row [lassign $point found_description found_edge]
        if {$found_description ne $description || $found_edge ne $edge} {
            ::chillvt::fail {STA REPORT} "path $name has \"$found_description\" $found_edge where $description $edge belongs"
        }
        foreach column {cap slew delay time} value $row {
            if {$column in $columns && $value eq ""} {
                ::chillvt::fail {STA REPORT} "path $name has no $column at $description"
            }
        }
        lappend figures [lassign $row]
    }
    if {![dict exists $path arrival] || abs([dict get $path arrival] - [lindex $figures end 3]) > 1e-6} {
        ::chillvt::fail {STA REPORT} "path $name has no data arrival time at the time of out"
    }

    # transition and load as OpenSTA used them, in single precision
    if {abs([lindex $figures 1 1] / $transition - 1.0) > 1e-6} {
        ::chillvt::fail {STA REPORT} "path $name: OpenSTA used transition [lindex $figures 1 1], not $transition"
    }

    # stage figures
    set rows {}
    for {set position 2} {$position < [llength $figures] - 1} {incr position} {
        lassign [lindex $figures $position] cap slew delay
        lappend rows [dict create transition [lindex $figures $position-1 1] load $cap delay $delay slew $slew]
    }
    return [dict create delay [expr {[lindex $figures end 3] - [lindex $figures 1 3]}] \
        slew [lindex $figures end 1] stages $rows]
}

# Each stage's OpenSTA delay against the own lookup of its table at
# OpenSTA's transition and load. A stage timed from another library's
# table, or read from the wrong line, misses.
proc ::chillvt::path::lookup_rows {library stages run sta} {
    variable lookup_bound
    set rows {}
    foreach stage $stages edge [dict get $run edges] figures [dict get $sta stages] {
        set table [::chillvt::liberty::group [dict get $stage group] cell_$edge]
        set value [::chillvt::liberty::table_value $library $table [dict create \
            input_net_transition [dict get $figures transition] total_output_net_capacitance [dict get $figures load]]]
        set delay [dict get $figures delay]
        set difference [expr {abs($delay - $value) / max(abs($value), 1e-9)}]
        lappend rows [dict create instance [dict get $stage instance] edge $edge sta $delay lookup $value \
            difference $difference pass [expr {$difference <= $lookup_bound}]]
    }
    return $rows
}

# The ngspice deck of a path's runs from the input port entry, with each
# capacitor {NET PF} to ground. Each run starts from its own DC state. A
# three-state net of an enable stage is held at the rail opposite its edge
# through the operating point and released as the input ramp starts.
proc ::chillvt::path::deck {name netlist stages runs corner transition capacitors settle steps {entry in}} {
    set vdd [dict get $corner vdd]
    set thresholds [::chillvt::kit::thresholds]
    set cells [lsort -unique [lmap instance [dict get $netlist instances] {lindex $instance 1}]]
    set start 10e-12
    set side_ports [lsearch -all -inline -not [dict get $netlist inputs] $entry]


    # instances, capacitors and sources
    set instances {}
    foreach instance [dict get $netlist instances] {
        lassign $instance instance_name cell pins
        set ports [dict get [::chillvt::kit::subcircuit $cell] ports]
        lappend instances "x$instance_name [join [lmap port $ports {
            expr {[dict exists $pins $port] ? [dict get $pins $port] : $port}
        }]] $cell"
    }
    # an assign joins two nets by a source of 0 V
    set assigns [expr {[dict exists $netlist assigns] ? [dict get $netlist assigns] : {}}]
    foreach assign $assigns number [lsearch -all $assigns *] {
        lappend instances "vassign$number [join $assign] 0"
    }
    set lines [lmap capacitor $capacitors number [lsearch -all $capacitors *] {
        format "c%d %s 0 %s" $number [lindex $capacitor 0] [::chillvt::spice::number [expr {[lindex $capacitor 1] * 1e-12}]]
    }]
    set sources [::chillvt::char::source_lines $entry [dict get $corner name]]
    foreach port $side_ports {
        append sources "v$port $port 0 {level_$port}\n"
    }
    set hold ""
    if {[dict get [lindex $stages 0] type] eq "three_state_enable"} {
        set held [dict get [lindex $stages 0] net]
        set hold [join [list "vhold hold 0 {vhold}" "vrelease release 0 pwl(0 1 {tstart} 1 {tstart+1f} 0)" \
            "shold $held hold release 0 holding" ".model holding sw vt=0.5 vh=0 ron=1 roff=1e15"] \n]
    }


    # one transient a run
    set control {}
    foreach run $runs step $steps {
        set input [dict get $run input]
        set ramp [::chillvt::char::ramp $transition $input [dict get $corner name]]
        set stop [expr {$start + $ramp + $settle}]
        set levels [dict get $run levels]
        lappend control "alterparam start_$entry=[expr {$input eq "rise" ? 0 : $vdd}]" \
            "alterparam end_$entry=[expr {$input eq "rise" ? $vdd : 0}]" \
            "alterparam ramp=[::chillvt::spice::number $ramp]"
        foreach port $side_ports {
            lappend control "alterparam level_$port=[expr {[dict get $levels $port] * $vdd}]"
        }
        if {$hold ne ""} {
            lappend control "alterparam vhold=[expr {[lindex [dict get $run edges] 0] eq "rise" ? 0 : $vdd}]"
        }
        set end [::chillvt::spice::number [expr {$stop + 10 * $step}]]
        set td [::chillvt::spice::number [expr {$start / 2}]]
        lappend control reset "echo \"point [dict get $run name]\"" \
            "tran [::chillvt::spice::number $step] $end 0 [::chillvt::spice::number $step]" \
            "meas tran input_time when v($entry)=[expr {$vdd * [dict get $thresholds input_threshold_pct_$input] / 100.0}] td=$td $input=1"
        if {$hold ne ""} {
            lappend control "meas tran released find v([dict get [lindex $stages 0] net]) at=[::chillvt::spice::number $start]"
        }
        # each net's threshold, slew points and end
        foreach stage $stages edge [dict get $run edges] number [lsearch -all $stages *] {
            set net [dict get $stage net]
            set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
            set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
            lappend control \
                "meas tran at_$number when v($net)=[expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}] td=$td $edge=1" \
                "meas tran first_$number when v($net)=[expr {$edge eq "rise" ? $lower : $upper}] td=$td $edge=1" \
                "meas tran second_$number when v($net)=[expr {$edge eq "rise" ? $upper : $lower}] td=$td $edge=1" \
                "meas tran end_$number find v($net) at=[::chillvt::spice::number $stop]"
        }
        lappend control "echo \"end [dict get $run name]\""
    }

    set values [dict create NAME $name CORNER [dict get $corner name] \
        MODELS [::chillvt::kit::cell_models [::chillvt::kit::section [dict get $corner process]] $cells] \
        INCLUDES [join [lmap cell $cells {format ".include \"%s.sp\"" $cell}] \n] \
        RELTOL $::chillvt::char::reltol TEMP [dict get $corner temperature] VDD $vdd \
        START $entry PARAMETERS [join [lmap port $side_ports {format ".param level_%s=0" $port}] \n] \
        SOURCES $sources INSTANCES [join $instances \n] CAPACITORS [join $lines \n] HOLD $hold \
        CONTROL [join $control \n]]
    return [::chillvt::spice::fill [::chillvt::spice::template path.sp] $values]
}

proc ::chillvt::path::measures {stages} {
    set names {input_time}
    if {[dict get [lindex $stages 0] type] eq "three_state_enable"} {
        lappend names released
    }
    foreach number [lsearch -all $stages *] {
        lappend names at_$number first_$number second_$number end_$number
    }
    return $names
}

# ngspice's figures of one run from its measures: {delay D stages {D ...}} in ns.
# Fails unless every net of the path switched and settled at its rail, and a
# held three-state net was at its rail when the input started.
proc ::chillvt::path::spice_run {corner stages run status data} {
    set vdd [dict get $corner vdd]
    set name [dict get $run name]
    if {$status ne "values"} {
        ::chillvt::fail {PATH FAILED} "run $name: $data"
    }
    if {[dict exists $data released]} {
        set held [expr {[lindex [dict get $run edges] 0] eq "rise" ? 0.0 : $vdd}]
        if {abs([dict get $data released] - $held) > $::chillvt::char::released_share * $vdd} {
            ::chillvt::fail {PATH FAILED} "run $name: the held net was at [format %.4g [dict get $data released]] V when the input started, not at its rail"
        }
    }

    # each net settled, and its crossing
    set times [list [dict get $data input_time]]
    foreach stage $stages edge [dict get $run edges] number [lsearch -all $stages *] {
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs([dict get $data end_$number] - $rail) > $::chillvt::char::settled_share * $vdd} {
            ::chillvt::fail {PATH FAILED} "run $name: net [dict get $stage net] at [format %.4g [dict get $data end_$number]] V, not settled at the end"
        }
        lappend times [dict get $data at_$number]
    }
    set delays {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend delays [expr {($later - $earlier) * 1e9}]
    }
    set delay [expr {([lindex $times end] - [lindex $times 0]) * 1e9}]
    if {$delay <= 0} {
        ::chillvt::fail {PATH FAILED} "run $name: ngspice path delay $delay ns is not positive"
    }
    return [dict create delay $delay stages $delays]
}

# One row of the check: the relative difference of OpenSTA's delay to
# ngspice's, against the bound.
proc ::chillvt::path::compare {edge sta spice bound} {
    if {![::chillvt::is_number $spice] || $spice <= 0} {
        ::chillvt::fail {PATH FAILED} "$edge: ngspice delay \"$spice\" is not a positive number"
    }
    if {![::chillvt::is_number $sta]} {
        ::chillvt::fail {PATH FAILED} "$edge: OpenSTA delay \"$sta\" is not a number"
    }
    if {![::chillvt::is_number $bound] || $bound <= 0} {
        ::chillvt::fail {PATH INPUT} "bound \"$bound\" is not a positive number"
    }
    set difference [expr {(double($sta) - $spice) / $spice}]
    return [dict create run $edge sta $sta spice $spice difference $difference bound $bound \
        pass [expr {abs($difference) <= $bound}]]
}

# The row of rows with the largest difference in size, the first on a tie.
proc ::chillvt::path::worst {rows} {
    if {![llength $rows]} {
        ::chillvt::fail {PATH INPUT} "no path rows to take the worst of"
    }
    set found [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([dict get $row difference]) > abs([dict get $found difference])} {
            set found $row
        }
    }
    return $found
}

# The timing groups of a library that a path times, as CELL/RELATED-OUTPUT/SENSE,
# every group but a disable arc.
proc ::chillvt::path::library_groups {library} {
    set names {}
    foreach cell [::chillvt::liberty::groups $library cell] {
        set cell_name [::chillvt::liberty::name $cell]
        foreach group [dict get [cell_view $library $cell_name] groups] {
            if {[dict get $group type] ne "three_state_disable"} {
                lappend names [group_name $cell_name $group]
            }
        }
    }
    return $names
}

proc ::chillvt::path::group_name {cell group} {
    return "[::chillvt::char::short $cell]/[dict get $group related]-[dict get $group output]/[dict get $group sense]"
}

# The paths of the list whose cells the library has, each {name N file FILE
# netlist NETLIST stages STAGES} with its netlist read from folder, and the
# library's timing groups that none of them times.
proc ::chillvt::path::applicable {library paths {folder ""}} {
    if {$folder eq ""} {
        set folder [::chillvt::root sta paths]
    }
    set cells [lmap cell [::chillvt::liberty::groups $library cell] {::chillvt::liberty::name $cell}]
    set chosen {}
    set timed {}
    dict for {name stages} $paths {
        set file [file join $folder $name.v]
        set netlist [read_netlist $file]
        set missing [lmap instance [dict get $netlist instances] {
            expr {[lindex $instance 1] in $cells ? [continue] : [lindex $instance 1]}
        }]
        if {[llength $missing]} {
            continue
        }
        set bound_stages [bind $name $stages $netlist $library]
        foreach stage $bound_stages {
            lappend timed [group_name [dict get $stage cell] $stage]
        }
        lappend chosen [dict create name $name file $file netlist $netlist stages $bound_stages]
    }
    set untimed [lmap group [library_groups $library] {expr {$group in $timed ? [continue] : $group}}]
    return [list $chosen $untimed]
}

# A SPEF file of the path's netlist with a capacitance in pF on each net named.
proc ::chillvt::path::spef_text {library netlist capacitances} {
    # header and ports
    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"[dict get $netlist module]\"" {*DATE "0"} {*VENDOR "chillvt"} \
        {*PROGRAM "chillvt"} {*VERSION "0"} {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} "" {*PORTS}]
    foreach port [dict get $netlist inputs] {
        lappend lines "$port I"
    }
    foreach port [dict get $netlist outputs] {
        lappend lines "$port O"
    }

    # one net a capacitance
    dict for {net value} $capacitances {
        set connections {}
        if {$net in [dict get $netlist inputs]} {
            lappend connections "*P $net I"
        } elseif {$net in [dict get $netlist outputs]} {
            lappend connections "*P $net O"
        }
        foreach instance [dict get $netlist instances] {
            lassign $instance instance_name cell pins
            dict for {pin pin_net} $pins {
                if {$pin_net eq $net} {
                    set direction [dict get [cell_view $library $cell] pins $pin direction]
                    lappend connections "*I $instance_name:$pin [expr {$direction eq "input" ? "I" : "O"}]"
                }
            }
        }
        if {[llength $connections] < 2} {
            ::chillvt::fail {PATH INPUT} "net $net of [dict get $netlist module] has [llength $connections] pins"
        }
        set value [::chillvt::liberty::format_number $value]
        # OpenSTA leaves out the pins that no resistor joins to the driver, so
        # each other pin hangs on the first by a resistor of a milliohm
        set nodes [lmap connection $connections {lindex $connection 1}]
        set resistors {}
        foreach node [lrange $nodes 1 end] number [lsearch -all [lrange $nodes 1 end] *] {
            lappend resistors "[expr {$number + 1}] [lindex $nodes 0] $node 0.001"
        }
        lappend lines "" "*D_NET $net $value" "*CONN" {*}$connections "*CAP" "1 [lindex $nodes 0] $value" \
            "*RES" {*}$resistors "*END"
    }
    return "[join $lines \n]\n"
}

# One path at one corner: OpenSTA twice, the second time with each stage's
# side inputs at the state worst at its point, then ngspice of the same chain
# of kit netlists. Returns one row a run.
proc ::chillvt::path::check {library_path library states corner_name path transition load folder {capacitances {}}} {
    set job [prepare $library_path $library $states $corner_name $path $transition $load $folder $capacitances]
    set results [simulate [list $job] [::chillvt::corner $corner_name] $transition]
    return [finish $library $corner_name $job [dict get $results $folder]]
}

# The OpenSTA half of check: a job of the path for simulate, with OpenSTA's
# figures of each run.
proc ::chillvt::path::prepare {library_path library states corner_name path transition load folder capacitances} {
    variable settle_factor
    variable settle_floor
    set name [dict get $path name]
    set stages [dict get $path stages]
    set runs [runs $stages]
    file delete -force $folder
    file mkdir $folder
    set spef ""
    if {[dict size $capacitances]} {
        set spef [file join $folder $name.spef]
        ::chillvt::write_text $spef [spef_text $library [dict get $path netlist] $capacitances]
    }

    # a first state that gives each stage's edge, for OpenSTA's points
    set levels [dict create]
    foreach run $runs {
        set first_states [lmap stage $stages edge [dict get $run edges] {worst_state $states $stage $edge}]
        dict set levels [dict get $run name] [port_levels $stages $first_states]
    }
    set report [parse_report [::chillvt::sta::run_script [file join $folder first] \
        [sta_lines $library_path [dict get $path file] $name $stages $transition $load $runs $levels $spef]]]

    # the worst states at the points that OpenSTA gives
    set chosen {}
    foreach run $runs {
        set sta [sta_run $report $run $stages $transition $load]
        set run_states [lmap stage $stages edge [dict get $run edges] figures [dict get $sta stages] {
            worst_state $states $stage $edge [dict get $figures transition] [dict get $figures load]
        }]
        dict set levels [dict get $run name] [port_levels $stages $run_states]
        lappend chosen [dict merge $run [dict create levels [dict get $levels [dict get $run name]]]]
    }
    set runs $chosen
    set report [parse_report [::chillvt::sta::run_script [file join $folder sta] \
        [sta_lines $library_path [dict get $path file] $name $stages $transition $load $runs $levels $spef]]]
    set longest 0.0
    set sta_runs [dict create]
    foreach run $runs {
        set sta [sta_run $report $run $stages $transition $load]
        dict set sta_runs [dict get $run name] $sta
        set longest [expr {max($longest, [dict get $sta delay] + [dict get $sta slew])}]
    }
    set capacitors [list [list out $load]]
    dict for {net value} $capacitances {
        lappend capacitors [list $net $value]
    }
    return [dict create name $name netlist [dict get $path netlist] stages $stages runs $runs sta $sta_runs \
        capacitors $capacitors settle [expr {max($settle_factor * $longest * 1e-9, $settle_floor)}] \
        folder $folder entry in spef [expr {$spef ne ""}] transition $transition load $load]
}

# The rows of a prepared job from its ngspice figures, one a run.
proc ::chillvt::path::finish {library corner_name job spice_runs} {
    variable bound
    set stages [dict get $job stages]
    set rows {}
    foreach run [dict get $job runs] {
        set run_name [dict get $run name]
        set sta [dict get $job sta $run_name]
        set spice [dict get $spice_runs $run_name]
        set row [compare $run_name [dict get $sta delay] [dict get $spice delay] $bound]
        set lookups [lookup_rows $library $stages $run $sta]
        set stage_rows [lmap stage $stages figures [dict get $sta stages] spice_delay [dict get $spice stages] lookup $lookups {
            dict create instance [dict get $stage instance] cell [::chillvt::char::short [dict get $stage cell]] \
                arc "[dict get $stage related]-[dict get $stage output]" edge [dict get $lookup edge] \
                transition [dict get $figures transition] load [dict get $figures load] \
                sta [dict get $figures delay] spice $spice_delay lookup [dict get $lookup lookup] \
                lookup_pass [dict get $lookup pass]
        }]
        set lookup_pass [expr {[lsearch -exact [lmap lookup $lookups {dict get $lookup pass}] 0] < 0}]
        lappend rows [dict merge [dict create corner $corner_name path [dict get $job name] spef [dict get $job spef]] $row \
            [dict create pass [expr {[dict get $row pass] && $lookup_pass}] lookup_pass $lookup_pass \
            levels [dict get $run levels] transition [dict get $job transition] load [dict get $job load] \
            settle [dict get $job settle] stages $stage_rows]]
    }
    return $rows
}

# ngspice of every job in one pool, each job a deck of its runs in the
# folder spice of its own folder. Returns folder -> run -> {delay D stages {D ...}}.
proc ::chillvt::path::simulate {jobs corner transition} {
    set batches [dict create]
    set by_folder [dict create]

    # one batch a job
    foreach job $jobs {
        set window [lmap run [dict get $job runs] {
            expr {([::chillvt::char::linear_ramp $transition [dict get $run input]] + [dict get $job settle]) / $::chillvt::char::steps}
        }]
        dict set job window $window
        dict set by_folder [dict get $job folder] $job
        set points [lmap run [dict get $job runs] step $window {dict create tag [dict get $run name] steps [list $step]}]
        dict set batches [dict get $job folder] [dict create folder [file join [dict get $job folder] spice] points $points \
            measures [measures [dict get $job stages]] kind other later other]
    }
    lassign [::chillvt::char::step_runs $batches [list ::chillvt::path::step_deck $by_folder $corner $transition] \
        ::chillvt::path::judge] outcome

    # figures of each run
    set results [dict create]
    dict for {folder job} $by_folder {
        foreach run [dict get $job runs] {
            set tag [dict get $run name]
            if {[dict exists $outcome $folder found $tag]} {
                set measured [list values [dict get $outcome $folder found $tag values]]
            } elseif {[dict exists $outcome $folder lost $tag]} {
                set measured [list failed "[dict get $outcome $folder lost $tag] in $folder/spice"]
            } else {
                set measured [list failed "no result in $folder/spice"]
            }
            dict set results $folder $tag [spice_run $corner [dict get $job stages] $run {*}$measured]
        }
    }
    return $results
}

# The deck of one job's pending runs, as step_runs asks for it. A run that
# is not pending runs at the window's step.
proc ::chillvt::path::step_deck {jobs corner transition folder points} {
    set job [dict get $jobs $folder]
    set tags [lmap point $points {dict get $point tag}]
    set steps [lmap run [dict get $job runs] step [dict get $job window] {
        set position [lsearch -exact $tags [dict get $run name]]
        expr {$position < 0 ? $step : [lindex [dict get [lindex $points $position] steps] 0]}
    }]
    set files [dict create]
    foreach cell [lsort -unique [lmap instance [dict get $job netlist instances] {lindex $instance 1}]] {
        dict set files $cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]
    }
    return [list [deck [dict get $job name] [dict get $job netlist] [dict get $job stages] [dict get $job runs] $corner \
        $transition [dict get $job capacitors] [dict get $job settle] $steps [dict get $job entry]] $files]
}

# The verdict on one run for step_runs: its edge for the step rule is the
# shortest edge of the path's nets.
proc ::chillvt::path::judge {name point status data} {
    if {$status ne "values"} {
        return [dict create verdict failed reason $data]
    }
    set pairs {}
    for {set number 0} {[dict exists $data first_$number]} {incr number} {
        lappend pairs [list first_$number second_$number]
    }
    set edges [::chillvt::char::measured_edges $data $pairs]
    return [dict create verdict values values $data edges [list [tcl::mathfunc::min {*}$edges]] rerun $point]
}

# The input transition and end load of the paths in one library: the middle
# of inv_1's A to Y transition index, and end_fanout times inv_1's A capacitance.
proc ::chillvt::path::point {library} {
    variable receiver
    variable end_fanout
    set view [cell_view $library $receiver]
    set group [lsearch -inline -index 1 [lmap group [dict get $view groups] {list [dict get $group group] [dict get $group related]}] A]
    if {![llength $group]} {
        ::chillvt::fail {PATH INPUT} "$receiver has no timing group from A"
    }
    lassign [::chillvt::liberty::template_table $library [::chillvt::liberty::group [lindex $group 0] cell_rise]] index1 index2 rows variable1
    if {$variable1 ne "input_net_transition"} {
        ::chillvt::fail {PATH INPUT} "$receiver A to Y cell_rise has $variable1 on its first index"
    }
    set capacitance [dict get $view pins A capacitance]
    if {![::chillvt::is_number $capacitance] || $capacitance <= 0} {
        ::chillvt::fail {PATH INPUT} "$receiver A capacitance \"$capacitance\" is not a positive number"
    }
    return [list [lindex $index1 [expr {[llength $index1] / 2}]] [expr {$end_fanout * $capacitance}]]
}

# Every applicable path of one corner's library, and the SPEF variant of
# spef_path. Returns {ROWS UNTIMED}.
proc ::chillvt::path::check_library {library_path corner_name name} {
    variable spef_path
    variable wire_capacitance
    set library [::chillvt::liberty::read $library_path]
    set states [read_states $library_path $corner_name]
    lassign [point $library] transition load
    set base [::chillvt::build runs $corner_name paths $name]
    lassign [applicable $library [list_paths]] paths untimed
    set jobs {}
    foreach path $paths {
        lappend jobs [prepare $library_path $library $states $corner_name $path $transition $load \
            [file join $base [dict get $path name]] {}]
        if {[dict get $path name] eq $spef_path} {
            set capacitances [dict create]
            foreach net [concat in [lmap stage [dict get $path stages] {dict get $stage net}]] {
                dict set capacitances $net $wire_capacitance
            }
            lappend jobs [prepare $library_path $library $states $corner_name $path $transition $load \
                [file join $base [dict get $path name]_spef] $capacitances]
        }
    }

    # every path's ngspice runs in one pool
    set results [simulate $jobs [::chillvt::corner $corner_name] $transition]
    set rows {}
    foreach job $jobs {
        lappend rows {*}[finish $library $corner_name $job [dict get $results [dict get $job folder]]]
    }
    return [list $rows $untimed]
}

proc ::chillvt::path::row_line {row} {
    return [format "%s  %s %s%s %s: OpenSTA %.5f ns, ngspice %.5f ns, difference %+.2f%%, bound %.0f%%%s" \
        [expr {[dict get $row pass] ? "pass" : "FAIL"}] [dict get $row corner] [dict get $row path] \
        [expr {[dict get $row spef] ? " with SPEF" : ""}] [dict get $row run] [dict get $row sta] [dict get $row spice] \
        [expr {100 * [dict get $row difference]}] [expr {100 * [dict get $row bound]}] \
        [expr {[dict get $row lookup_pass] ? "" : ", a stage's OpenSTA delay is not its table's"}]]
}

# A bit of a mapped netlist as a SPICE node, buses taken apart
proc ::chillvt::path::node_name {bit} {
    return [string map {[ _ ] "" . _} $bit]
}

# A netlist that synth::parse_netlist read, with SPICE node names, each pin
# left open on a node of its own.
proc ::chillvt::path::spice_netlist {parsed} {
    set instances {}
    foreach instance [dict get $parsed instances] {
        lassign $instance name cell pins
        set nodes [dict create]
        foreach {pin bit} $pins {
            if {$bit in {1'b0 1'b1}} {
                ::chillvt::fail {PATH NETLIST} "$name $pin is tied to a constant, which the bench does not drive"
            }
            dict set nodes $pin [expr {$bit eq "" ? "open_[node_name $name]_$pin" : [node_name $bit]}]
        }
        lappend instances [list $name $cell $nodes]
    }
    return [dict create module [dict get $parsed module] \
        inputs [lmap bit [dict get $parsed inputs] {node_name $bit}] \
        outputs [lmap bit [dict get $parsed outputs] {node_name $bit}] instances $instances \
        assigns [lmap assign [dict get $parsed assigns] {lmap bit $assign {node_name $bit}}]]
}

# One path of a mapped design, given as stages {instance I cell C from PIN
# to PIN from_edge E to_edge E}, with every other input at its level: OpenSTA
# on the mapped netlist with the same case analysis and the arcs off the
# path disabled, against ngspice of the whole mapped netlist. Returns one row.
proc ::chillvt::path::design_check {library_path library corner_name netlist_path path_stages start end levels transition load folder} {
    variable bound
    variable settle_factor
    variable settle_floor
    set corner [::chillvt::corner $corner_name]
    set parsed [::chillvt::synth::parse_netlist [::chillvt::read_text $netlist_path]]
    set netlist [spice_netlist $parsed]
    set name [dict get $parsed module]
    set instances [dict create]
    foreach instance [dict get $netlist instances] {
        dict set instances [lindex $instance 0] [lindex $instance 2]
    }

    # the stages as bind gives them
    set stages {}
    set edges {}
    foreach stage $path_stages {
        set instance [dict get $stage instance]
        set cell [dict get $stage cell]
        set sides [dict create]
        dict for {pin detail} [dict get [cell_view $library $cell] pins] {
            if {[dict get $detail direction] eq "input" && $pin ne [dict get $stage from]} {
                dict set sides $pin [dict get $instances $instance $pin]
            }
        }
        set sense [expr {[dict get $stage from_edge] eq [dict get $stage to_edge] ? "positive_unate" : "negative_unate"}]
        set groups [lmap group [dict get [cell_view $library $cell] groups] {
            expr {[dict get $group related] eq [dict get $stage from] && [dict get $group output] eq [dict get $stage to]
                && [dict get $group sense] eq $sense ? [dict get $group group] : [continue]}
        }]
        if {[llength $groups] != 1} {
            ::chillvt::fail {PATH LIBRARY} "$instance: $cell has [llength $groups] timing groups from [dict get $stage from] to [dict get $stage to] $sense"
        }
        lappend stages [dict create instance $instance cell $cell related [dict get $stage from] output [dict get $stage to] \
            sense $sense type combinational net [dict get $instances $instance [dict get $stage to]] sides $sides \
            group [lindex $groups 0]]
        lappend edges [dict get $stage to_edge]
    }
    set input [dict get [lindex $path_stages 0] from_edge]
    set run [dict create name ${input}_[lindex $edges end] input $input edges $edges]
    set spice_levels [dict create]
    dict for {port level} $levels {
        dict set spice_levels [node_name $port] $level
    }

    # OpenSTA with the other inputs held and the arcs off the path disabled
    file delete -force $folder
    file mkdir $folder
    set lines [list "read_liberty [file normalize $library_path]" "read_verilog [file normalize $netlist_path]" "link_design $name"]
    lappend lines {*}[disable_lines $stages] \
        "set_input_transition $transition \[all_inputs\]" "set_load $load \[all_outputs\]"
    dict for {port level} $levels {
        lappend lines "set_case_analysis $level \[get_ports [list $port]\]"
    }
    lappend lines "puts \"chillvt path [dict get $run name]\"" \
        "report_checks -${input}_from \[get_ports [list $start]\] -[lindex $edges end]_to \[get_ports [list $end]\] -unconstrained -fields {cap slew} -digits 8" \
        "puts \"chillvt end\""
    set sta [sta_run [parse_report [::chillvt::sta::run_script [file join $folder sta] $lines]] $run $stages $transition $load $start $end]
    set settle [expr {max($settle_factor * ([dict get $sta delay] + [dict get $sta slew]) * 1e-9, $settle_floor)}]

    # ngspice of the whole netlist
    set capacitors [lmap port [dict get $netlist outputs] {list $port $load}]
    set job [dict create name $name netlist $netlist stages $stages runs [list [dict replace $run levels $spice_levels]] \
        capacitors [lmap port [dict get $netlist outputs] {list $port $load}] settle $settle folder $folder \
        entry [node_name $start]]
    set spice [dict get [simulate [list $job] $corner $transition] $folder [dict get $run name]]
    set row [compare [dict get $run name] [dict get $sta delay] [dict get $spice delay] $bound]
    set lookups [lookup_rows $library $stages $run $sta]
    set lookup_pass [expr {[lsearch -exact [lmap lookup $lookups {dict get $lookup pass}] 0] < 0}]
    return [dict merge [dict create corner $corner_name path $name spef 0] $row [dict create \
        pass [expr {[dict get $row pass] && $lookup_pass}] lookup_pass $lookup_pass levels $levels \
        transition $transition load $load settle $settle \
        stages [lmap stage $stages figures [dict get $sta stages] spice_delay [dict get $spice stages] {
            dict create instance [dict get $stage instance] cell [::chillvt::char::short [dict get $stage cell]] \
                arc "[dict get $stage related]-[dict get $stage output]" sta [dict get $figures delay] spice $spice_delay
        }]]]
}
