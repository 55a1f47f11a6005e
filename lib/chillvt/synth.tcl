namespace eval ::chillvt::synth {
    variable program yosys
    variable design [::chillvt::root synth small.v]
    variable top datapath
    variable dont_use {sky130_fd_sc_hd__fa_2}
    # abc prints this for every combinational design, and nothing else in its log may warn
    variable notice {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
    variable sdf_digits 6
    # slowest paths that critical_path reports, and so the paths that the levels are sought on
    variable path_count 20
    # the least relative gap of cell_rise and cell_fall at the stage that the SDF check takes
    variable spread 0.10
    variable bound 0.01
    # nanoseconds in a unit of time
    variable time_units {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6}
    variable identifier {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}
}

# Each cell of a parsed library: pin -> {direction DIRECTION tree TREE
# three_state TEXT capacitance {rise RISE fall FALL}}, each empty where the
# pin has none.
proc ::chillvt::synth::library_cells {library} {
    set cells [dict create]
    foreach cell [::chillvt::liberty::groups $library cell] {
        set pins [dict create]
        foreach pin [::chillvt::liberty::groups $cell pin] {
            set entry [dict create direction [::chillvt::liberty::attribute $pin direction] tree {} three_state {} \
                capacitance {}]
            if {[::chillvt::liberty::has $pin function]} {
                dict set entry tree [::chillvt::function::parse [::chillvt::liberty::attribute $pin function]]
            }
            if {[::chillvt::liberty::has $pin three_state]} {
                dict set entry three_state [::chillvt::liberty::attribute $pin three_state]
            }
            foreach edge {rise fall} {
                foreach name [list ${edge}_capacitance capacitance] {
                    if {[::chillvt::liberty::has $pin $name]} {
                        dict set entry capacitance $edge [::chillvt::liberty::attribute $pin $name]
                        break
                    }
                }
            }
            dict set pins [::chillvt::liberty::name $pin] $entry
        }
        dict set cells [::chillvt::liberty::name $cell] $pins
    }
    return $cells
}

# constant -> {CELL PIN} of each constant that a cell of the library drives
proc ::chillvt::synth::tie_cells {cells} {
    set ties [dict create]
    dict for {cell pins} $cells {
        set inputs [dict filter $pins script {pin entry} {expr {[dict get $entry direction] ne "output"}}]
        if {[dict size $inputs]} {
            continue
        }
        dict for {pin entry} $pins {
            set tree [dict get $entry tree]
            if {[lindex $tree 0] eq "const" && ![dict exists $ties [lindex $tree 1]]} {
                dict set ties [lindex $tree 1] [list $cell $pin]
            }
        }
    }
    return $ties
}

proc ::chillvt::synth::script {library cells netlist} {
    variable design
    variable top
    variable dont_use
    set abc "abc -liberty $library"
    foreach cell $dont_use {
        append abc " -dont_use $cell"
    }
    set lines [list "read_verilog $design" "synth -top $top -flatten" $abc opt_clean]

    # abc leaves constants as they are, so a library with tie cells gets them here
    set ties [tie_cells $cells]
    if {[dict size $ties]} {
        set hilomap hilomap
        foreach {constant option} {1 -hicell 0 -locell} {
            if {[dict exists $ties $constant]} {
                append hilomap " $option [join [dict get $ties $constant]]"
            }
        }
        lappend lines $hilomap
    }
    # -noexpr writes a gate that abc left unmapped as a cell, not as an expression
    lappend lines "write_verilog -noattr -noexpr $netlist"
    return "[join $lines \n]\n"
}

# Maps synth/small.v onto the library with Yosys in folder. Returns netlist,
# the path of the mapped netlist, cells, each library cell used -> count, and
# inputs and outputs, the netlist's bits as parse_netlist gives them.
proc ::chillvt::synth::map {library folder} {
    variable program
    set library [file normalize $library]
    set folder [file normalize $folder]
    set cells [library_cells [::chillvt::liberty::read $library]]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder mapped.v]
    ::chillvt::write_text [file join $folder run.ys] [script $library $cells $netlist]

    if {[auto_execok $program] eq ""} {
        ::chillvt::fail {SYNTH MISSING} "$program is not on the PATH"
    }
    set status [catch {exec setpriv --pdeathsig TERM $program -s [file join $folder run.ys] 2>@1} output]
    ::chillvt::write_text [file join $folder yosys.txt] $output
    if {$status} {
        ::chillvt::fail {SYNTH FAILED} "$program failed in $folder: [string range $output end-400 end]"
    }
    check_log $output
    if {![file exists $netlist]} {
        ::chillvt::fail {SYNTH FAILED} "$program wrote no mapped netlist $netlist"
    }
    set parsed [parse_netlist [::chillvt::read_text $netlist]]
    set used [check_netlist $library $cells $parsed]
    return [dict create netlist $netlist cells $used inputs [dict get $parsed inputs] outputs [dict get $parsed outputs]]
}

# Fails on any line of a Yosys log that warns or reports an error, other than
# the known notice of abc, and on a log that stops before its script's end.
proc ::chillvt::synth::check_log {text} {
    variable notice
    set ended 0
    foreach line [split $text \n] {
        if {$line eq $notice} {
            continue
        }
        # a word of its own, so that a folder named like warnings_study in a path does not count
        if {[regexp -nocase {(^|[^/\w])(warning|error)([^/\w]|$)} $line]} {
            ::chillvt::fail {SYNTH LOG} "Yosys says: [string trim $line]"
        }
        if {[string match "End of script.*" $line]} {
            set ended 1
        }
    }
    if {!$ended} {
        ::chillvt::fail {SYNTH LOG} "the Yosys log ends before the end of its script"
    }
}

# Reads the one module of a netlist that write_verilog -noattr wrote. Returns
# module, inputs and outputs (their bits in the order that the ports are
# declared, each bus from its left index), instances ({NAME CELL PIN BIT ...},
# an unconnected pin on an empty bit) and assigns ({TARGET SOURCE} one a bit).
# A constant bit is 1'b0 or 1'b1.
proc ::chillvt::synth::parse_netlist {text} {
    variable identifier
    set module ""
    set ended 0
    set ports {}
    set directions [dict create]
    set ranges [dict create]
    set instances {}
    set assigns {}
    set instance {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^/\*.*\*/$} $line]} {
            continue
        }
        if {$ended} {
            ::chillvt::fail {SYNTH NETLIST} "line \"$line\" after endmodule"
        }
        if {[llength $instance]} {
            if {[regexp {^\.([A-Za-z_][A-Za-z0-9_]*)\((.*)\),?$} $line -> pin expression]} {
                if {[dict exists [lindex $instance 2] $pin]} {
                    ::chillvt::fail {SYNTH NETLIST} "instance [lindex $instance 0] connects $pin twice"
                }
                lset instance 2 [dict replace [lindex $instance 2] $pin $expression]
            } elseif {$line eq ");"} {
                lappend instances $instance
                set instance {}
            } else {
                ::chillvt::fail {SYNTH NETLIST} "unparsed line \"$line\" in instance [lindex $instance 0]"
            }
            continue
        }
        if {[regexp "^module ($identifier) ?\\((.*)\\);\$" $line -> name list]} {
            if {$module ne ""} {
                ::chillvt::fail {SYNTH NETLIST} "the netlist holds a second module $name"
            }
            set module [string trimleft $name \\]
            set ports [lmap port [split $list ,] {string trim $port}]
        } elseif {$module eq ""} {
            ::chillvt::fail {SYNTH NETLIST} "line \"$line\" before the module"
        } elseif {[regexp "^(input|output|wire) (?:\\\[(\\d+):(\\d+)\\\] )?($identifier);\$" $line -> kind left right name]} {
            set name [string trimleft $name \\]
            if {$kind ne "wire"} {
                dict set directions $name $kind
            }
            set range [expr {$left eq "" ? {} : [list [scan $left %d] [scan $right %d]]}]
            if {[dict exists $ranges $name] && [dict get $ranges $name] ne $range} {
                ::chillvt::fail {SYNTH NETLIST} "net $name is declared with two widths"
            }
            dict set ranges $name $range
        } elseif {[regexp {^assign (.+) = (.+);$} $line -> target source]} {
            lappend assigns [list $target $source $line]
        } elseif {[regexp "^($identifier) +($identifier) *\\(\$" $line -> cell name]} {
            set instance [list [string trimleft $name \\] [string trimleft $cell \\] {}]
        } elseif {$line eq "endmodule"} {
            set ended 1
        } else {
            ::chillvt::fail {SYNTH NETLIST} "unparsed line \"$line\""
        }
    }
    if {!$ended || [llength $instance]} {
        ::chillvt::fail {SYNTH NETLIST} "the netlist holds no whole module"
    }

    # bits of ports, connections and assigns
    set bits [dict create inputs {} outputs {}]
    foreach port $ports {
        if {![dict exists $directions $port]} {
            ::chillvt::fail {SYNTH NETLIST} "port $port is not declared an input or output"
        }
        dict lappend bits [dict get $directions $port]s {*}[expression_bits $ranges $port]
    }
    if {[dict size $directions] != [llength $ports]} {
        ::chillvt::fail {SYNTH NETLIST} "the module declares inputs or outputs that it does not list as ports"
    }
    set connected {}
    foreach instance $instances {
        lassign $instance name cell pins
        set connections [dict create]
        dict for {pin expression} $pins {
            set pin_bits [expression_bits $ranges $expression]
            if {[llength $pin_bits] > 1} {
                ::chillvt::fail {SYNTH NETLIST} "instance $name pin $pin is on [llength $pin_bits] bits"
            }
            dict set connections $pin [lindex $pin_bits 0]
        }
        lappend connected [list $name $cell $connections]
    }
    set pairs {}
    foreach assign $assigns {
        lassign $assign target source line
        if {[catch {
            set targets [expression_bits $ranges $target]
            set sources [expression_bits $ranges $source]
        }]} {
            ::chillvt::fail {SYNTH NETLIST} "\"$line\" is logic that is not a library cell, or an unparsed assign"
        }
        if {[llength $targets] != [llength $sources] || [lsearch -glob $targets 1'b*] >= 0} {
            ::chillvt::fail {SYNTH NETLIST} "unparsed assign \"$line\""
        }
        foreach target $targets source $sources {
            lappend pairs [list $target $source]
        }
    }
    return [dict create module $module inputs [dict get $bits inputs] outputs [dict get $bits outputs] \
        instances $connected assigns $pairs]
}

# The bits of a net expression of the netlist: a net, a bit or a range of a
# bus, a sized constant, or a concatenation of those, leftmost bit first.
# Empty for an empty expression, which leaves a pin unconnected.
proc ::chillvt::synth::expression_bits {ranges expression} {
    variable identifier
    set expression [string trim $expression]
    if {[regexp {^\{(.*)\}$} $expression -> inner]} {
        set items [split $inner ,]
    } else {
        set items [list $expression]
    }
    set bits {}
    foreach item $items {
        set item [string trim $item]
        if {$item eq "" && [llength $items] == 1} {
            continue
        }
        if {[regexp {^(\d+)'([bh])([0-9a-fA-F]+)$} $item -> width base digits]} {
            set value 0
            foreach digit [split $digits ""] {
                set value [expr {$value * ($base eq "b" ? 2 : 16) + [scan $digit %x]}]
                if {$base eq "b" && $digit ni {0 1}} {
                    ::chillvt::fail {SYNTH NETLIST} "constant \"$item\" is not binary"
                }
            }
            for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
                lappend bits "1'b[expr {($value >> $bit) & 1}]"
            }
            continue
        }
        if {![regexp "^($identifier) ?(?:\\\[(\\d+)(?::(\\d+))?\\\])?\$" $item -> name left right]} {
            ::chillvt::fail {SYNTH NETLIST} "\"$item\" is not a net, a bit or a constant"
        }
        set name [string trimleft $name \\]
        if {![dict exists $ranges $name]} {
            ::chillvt::fail {SYNTH NETLIST} "net $name is not declared"
        }
        set range [dict get $ranges $name]
        if {![llength $range]} {
            if {$left ne ""} {
                ::chillvt::fail {SYNTH NETLIST} "net $name is not a bus, in \"$item\""
            }
            lappend bits $name
            continue
        }
        if {$left eq ""} {
            lassign $range left right
        } elseif {$right eq ""} {
            set right $left
        }
        set low [tcl::mathfunc::min {*}$range]
        set high [tcl::mathfunc::max {*}$range]
        foreach index [list $left $right] {
            if {$index < $low || $index > $high} {
                ::chillvt::fail {SYNTH NETLIST} "\"$item\" lies outside $name\[[join $range :]\]"
            }
        }
        set step [expr {$right >= $left ? 1 : -1}]
        for {set index $left} {$index != $right + $step} {incr index $step} {
            lappend bits "$name\[$index\]"
        }
    }
    return $bits
}

# Fails on a cell that the library does not define or abc was told not to
# use, and on a constant that no tie cell drives. Returns cell -> count.
proc ::chillvt::synth::check_netlist {library cells netlist} {
    variable dont_use
    set used [dict create]
    set constants {}
    foreach instance [dict get $netlist instances] {
        lassign $instance name cell connections
        if {![dict exists $cells $cell]} {
            if {[string match {$*} $cell]} {
                ::chillvt::fail {SYNTH CELL} "instance $name is Yosys's $cell, which is not a library cell"
            }
            ::chillvt::fail {SYNTH CELL} "instance $name is $cell, which $library does not define"
        }
        if {$cell in $dont_use} {
            ::chillvt::fail {SYNTH CELL} "instance $name is $cell, which abc was told not to use"
        }
        dict for {pin bit} $connections {
            if {![dict exists $cells $cell $pin]} {
                ::chillvt::fail {SYNTH CELL} "instance $name connects $pin, which $cell has not"
            }
            if {[string match 1'b* $bit]} {
                lappend constants "$name/$pin to [string index $bit end]"
            }
        }
        dict incr used $cell
    }
    foreach pair [dict get $netlist assigns] {
        lassign $pair target source
        if {[string match 1'b* $source]} {
            lappend constants "$target to [string index $source end]"
        }
    }
    if {[llength $constants]} {
        set ties [tie_cells $cells]
        if {![dict size $ties]} {
            ::chillvt::fail {SYNTH CONSTANT} "the mapped netlist ties [join $constants {, }], which needs a constant driver cell, and $library has none"
        }
        ::chillvt::fail {SYNTH CONSTANT} "the mapped netlist still ties [join $constants {, }] after hilomap"
    }
    return [lsort -stride 2 $used]
}

# The flow's operating point in a written library: the middle value of
# inv_1's A to Y input_net_transition index, and four times its A
# capacitance. Returns {TRANSITION LOAD}.
proc ::chillvt::synth::point {library_path} {
    set cell sky130_fd_sc_hd__inv_1
    set library [::chillvt::liberty::read $library_path -cells [list $cell]]
    set group [::chillvt::liberty::group $library cell $cell]
    set timing [timing_group [::chillvt::liberty::group $group pin Y] A]
    if {![llength $timing]} {
        ::chillvt::fail {SYNTH INPUT} "$cell Y in $library_path has no single timing group related to A"
    }
    set table [::chillvt::liberty::template_table $library [::chillvt::liberty::group $timing cell_rise]]
    set position [lsearch -exact [lrange $table 3 4] input_net_transition]
    if {$position < 0} {
        ::chillvt::fail {SYNTH INPUT} "$cell A to Y cell_rise in $library_path has no input_net_transition index"
    }
    set index [lindex $table $position]
    set capacitance [::chillvt::liberty::attribute [::chillvt::liberty::group $group pin A] capacitance]
    if {![::chillvt::is_number $capacitance] || $capacitance <= 0} {
        ::chillvt::fail {SYNTH INPUT} "$cell A capacitance \"$capacitance\" in $library_path is not a positive number"
    }
    return [list [lindex $index [expr {[llength $index] / 2}]] [expr {4 * $capacitance}]]
}

# net -> edge -> the capacitance of the input pins on each driven net, with
# load added for each output port on it, as OpenSTA takes them for that edge
proc ::chillvt::synth::net_loads {cells netlist load} {
    set sources [sources $netlist]
    set loads [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance name cell connections
        dict for {pin bit} $connections {
            if {![dict exists $cells $cell $pin]} {
                ::chillvt::fail {SYNTH NETLIST} "instance $name connects $pin, which $cell has not"
            }
            if {$bit eq "" || [dict get $cells $cell $pin direction] ne "output"} {
                continue
            }
            dict set loads [root_net $sources $bit] {rise 0.0 fall 0.0}
        }
    }
    foreach instance [dict get $netlist instances] {
        lassign $instance name cell connections
        dict for {pin bit} $connections {
            set entry [dict get $cells $cell $pin]
            if {$bit eq "" || [dict get $entry direction] ne "input"} {
                continue
            }
            set net [root_net $sources $bit]
            if {![dict exists $loads $net]} {
                continue
            }
            foreach edge {rise fall} {
                if {![dict exists $entry capacitance $edge]} {
                    ::chillvt::fail {SYNTH INPUT} "$cell $pin has no capacitance"
                }
                dict set loads $net $edge [expr {[dict get $loads $net $edge] + [dict get $entry capacitance $edge]}]
            }
        }
    }
    foreach output [dict get $netlist outputs] {
        set net [root_net $sources $output]
        if {[dict exists $loads $net]} {
            foreach edge {rise fall} {
                dict set loads $net $edge [expr {[dict get $loads $net $edge] + $load}]
            }
        }
    }
    return $loads
}

# the net on an output pin of an instance
proc ::chillvt::synth::output_net {netlist sources instance pin} {
    foreach candidate [dict get $netlist instances] {
        lassign $candidate name cell connections
        if {$name eq $instance && [dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
            return [root_net $sources [dict get $connections $pin]]
        }
    }
    ::chillvt::fail {SYNTH NETLIST} "the netlist has no instance $instance with $pin connected"
}

# the one combinational timing group of a pin related to an input, or empty
proc ::chillvt::synth::timing_group {pin related} {
    set found {}
    foreach timing [::chillvt::liberty::groups $pin timing] {
        if {[::chillvt::liberty::attribute $timing related_pin] ne $related} {
            continue
        }
        if {[::chillvt::liberty::has $timing timing_type]
                && [::chillvt::liberty::attribute $timing timing_type] ne "combinational"} {
            continue
        }
        lappend found $timing
    }
    return [expr {[llength $found] == 1 ? [lindex $found 0] : {}}]
}

# OpenSTA's path_count slowest paths of the mapped netlist, with transition
# on every input and load on every output, and the critical path again with
# the SDF that OpenSTA writes read back. Returns the critical path as
# startpoint, endpoint, start_edge, end_edge, transition (as OpenSTA used
# it), load, arrival, sdf (the SDF's path), sdf_arrival and stages, and
# paths, the slowest paths in the report's order with the critical path
# first, each as startpoint, endpoint, start_edge, end_edge, transition,
# arrival and stages. Each stage is a dictionary of instance, cell, from, to,
# from_edge, to_edge, slew (at from), load (on to), delay, arrival,
# output_slew, pin_slews (input edge -> OpenSTA's max slew at from) and loads
# (output edge -> the capacitance on to), and on the critical path also
# sdf_delay (read back) and iopaths (the number of the SDF's IOPATH lines for
# the arc).
proc ::chillvt::synth::critical_path {library netlist transition load folder} {
    variable sdf_digits
    variable path_count
    foreach value [list $transition $load] {
        if {![::chillvt::is_number $value] || $value <= 0} {
            ::chillvt::fail {SYNTH INPUT} "transition $transition and load $load must be positive numbers"
        }
    }
    set library [file normalize $library]
    set netlist [file normalize $netlist]
    set folder [file normalize $folder]
    set parsed [parse_netlist [::chillvt::read_text $netlist]]
    set cells [library_cells [::chillvt::liberty::read $library]]
    file delete -force $folder
    set sdf [file join $folder design.sdf]
    set setup [list "read_liberty $library" "read_verilog $netlist" "link_design [dict get $parsed module]" \
        "set_input_transition $transition \[all_inputs\]" "set_load $load \[all_outputs\]"]
    set report "report_checks -unconstrained -path_delay max -fields {cap slew input_pins} -digits 8"

    # the slowest paths, the slews at every input pin and the SDF
    set slowest "$report -group_path_count $path_count -endpoint_path_count $path_count"
    set lines [concat $setup [list "puts \"chillvt path\"" $slowest "puts \"chillvt slews\""]]
    foreach instance [dict get $parsed instances] {
        lassign $instance name cell connections
        dict for {pin bit} $connections {
            if {[dict exists $cells $cell $pin] && [dict get $cells $cell $pin direction] eq "input"} {
                lappend lines "report_slews -digits 8 \[get_pins {$name/$pin}\]"
            }
        }
    }
    lappend lines "puts \"chillvt end\"" "write_sdf -digits $sdf_digits -no_timestamp -no_version $sdf"
    file mkdir [file join $folder sta]
    set found [parse_report [::chillvt::sta::run_script [file join $folder sta] $lines] {path slews}]
    if {[llength [dict get $found paths]] > $path_count} {
        ::chillvt::fail {STA REPORT} "OpenSTA reported [llength [dict get $found paths]] paths, more than the $path_count asked for"
    }
    set loads [net_loads $cells $parsed $load]
    set sources [sources $parsed]
    set paths {}
    foreach path [dict get $found paths] {
        if {abs([dict get $path transition] / $transition - 1.0) > 1e-6} {
            ::chillvt::fail {STA REPORT} "OpenSTA used transition [dict get $path transition] at [dict get $path startpoint], not $transition"
        }
        set stages {}
        foreach stage [dict get $path stages] {
            set pin [dict get $stage instance]/[dict get $stage from]
            if {![dict exists $found slews $pin]} {
                ::chillvt::fail {STA REPORT} "OpenSTA reported no slews at $pin"
            }
            set pin_slews [dict get $found slews $pin]
            if {abs([dict get $pin_slews [dict get $stage from_edge]] - [dict get $stage slew]) > 1e-6} {
                ::chillvt::fail {STA REPORT} "the path's slew [dict get $stage slew] at $pin is not OpenSTA's max slew [dict get $pin_slews [dict get $stage from_edge]]"
            }
            set output [output_net $parsed $sources [dict get $stage instance] [dict get $stage to]]
            set net_loads [dict get $loads $output]
            if {abs([dict get $net_loads [dict get $stage to_edge]] / [dict get $stage load] - 1.0) > 1e-5} {
                ::chillvt::fail {STA REPORT} "OpenSTA's load [dict get $stage load] on $output is not the [dict get $stage to_edge] load [dict get $net_loads [dict get $stage to_edge]] of the pins on it"
            }
            lappend stages [dict replace $stage pin_slews $pin_slews loads $net_loads]
        }
        lappend paths [dict replace $path stages $stages]
    }
    set path [lindex $paths 0]
    set stages [dict get $path stages]
    if {![file exists $sdf]} {
        ::chillvt::fail {STA REPORT} "OpenSTA wrote no SDF $sdf"
    }

    # the same path with the SDF read back
    set through [list -[dict get $path start_edge]_from "\[get_ports {[dict get $path startpoint]}\]"]
    foreach stage $stages {
        foreach end {from to} {
            lappend through -[dict get $stage ${end}_edge]_through \
                "\[get_pins {[dict get $stage instance]/[dict get $stage $end]}\]"
        }
    }
    lappend through -[dict get $path end_edge]_to "\[get_ports {[dict get $path endpoint]}\]"
    set lines [concat $setup [list "read_sdf $sdf" "puts \"chillvt path\"" "$report [join $through]" "puts \"chillvt end\""]]
    file mkdir [file join $folder sdf]
    set again [parse_report [::chillvt::sta::run_script [file join $folder sdf] $lines] {path}]
    if {[llength [dict get $again paths]] != 1} {
        ::chillvt::fail {STA REPORT} "OpenSTA reported [llength [dict get $again paths]] paths through the critical path's pins with the SDF, not one"
    }
    dict set path load $load
    set record [read_back $path $stages [lindex [dict get $again paths] 0] [parse_sdf [::chillvt::read_text $sdf]] $sdf]
    return [dict replace $record paths $paths]
}

# The path record from the path, its stages with their slews, the path read
# back with the SDF and the parsed SDF. Each stage read back must take the
# SDF's value of its output edge, and where the SDF gives its arc in one
# IOPATH line, that value must be OpenSTA's own delay. OpenSTA writes the two
# timing arcs of a pin that is not unate (xnor2_1 A to Y) as two IOPATH lines
# without edges, and reads the later one back for both, so such a stage is
# held to its later line and its delay may move.
proc ::chillvt::synth::read_back {path stages again sdf sdf_path} {
    variable sdf_digits
    set scale [dict get $sdf timescale]
    # one unit of the SDF's last digit for its rounding, and a relative part for OpenSTA's single precision
    set unit [expr {pow(10, -$sdf_digits) * $scale}]
    foreach key {startpoint endpoint start_edge end_edge} {
        if {[dict get $again $key] ne [dict get $path $key]} {
            ::chillvt::fail {SYNTH SDF} "the path read back with the SDF has $key [dict get $again $key], not [dict get $path $key]"
        }
    }
    if {[llength [dict get $again stages]] != [llength $stages]} {
        ::chillvt::fail {SYNTH SDF} "the path read back with the SDF has [llength [dict get $again stages]] stages, not [llength $stages]"
    }
    set record {}
    foreach stage $stages second [dict get $again stages] {
        set name [dict get $stage instance]
        foreach key {instance cell from to from_edge to_edge} {
            if {[dict get $second $key] ne [dict get $stage $key]} {
                ::chillvt::fail {SYNTH SDF} "stage $name read back with the SDF has $key [dict get $second $key], not [dict get $stage $key]"
            }
        }
        set arc "$name [dict get $stage from] to [dict get $stage to]"
        set iopaths [sdf_iopaths $sdf $name [dict get $stage cell] [dict get $stage from] [dict get $stage to]]
        if {![llength $iopaths]} {
            ::chillvt::fail {SYNTH SDF} "the SDF has no IOPATH $arc"
        }
        set value [expr {[sdf_value [lindex $iopaths end] [dict get $stage to_edge]] * $scale}]
        set tolerance [expr {$unit + 1e-6 * abs($value)}]
        if {abs([dict get $second delay] - $value) > $tolerance} {
            ::chillvt::fail {SYNTH SDF} "OpenSTA read back [dict get $second delay] ns for $arc [dict get $stage to_edge], where the SDF gives $value ns"
        }
        if {[llength $iopaths] == 1 && abs([dict get $stage delay] - $value) > $tolerance} {
            ::chillvt::fail {SYNTH SDF} "the SDF gives $value ns for $arc [dict get $stage to_edge], where OpenSTA's path has [dict get $stage delay] ns"
        }
        lappend record [dict replace $stage sdf_delay [dict get $second delay] iopaths [llength $iopaths]]
    }
    return [dict merge [dict remove $path stages] [dict create sdf $sdf_path sdf_arrival [dict get $again arrival] stages $record]]
}

# Reads the sections of critical_path's OpenSTA output, marked by chillvt
# lines, and fails unless they are the sections named, in that order. Every
# line must be one that is known. Returns paths, one a Startpoint line in the
# report's order, each with startpoint, endpoint, start_edge, end_edge,
# transition, arrival and stages, and slews (pin -> edge -> max slew).
proc ::chillvt::synth::parse_report {text sections} {
    set section ""
    set seen {}
    set ended 0
    set paths {}
    set points {}
    set figures [dict create]
    set slews [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^chillvt (path|slews|end)$} $line -> next]} {
            if {$ended || $next in $seen} {
                ::chillvt::fail {STA REPORT} "section $next out of order"
            }
            if {$next eq "end"} {
                set ended 1
                set section ""
            } else {
                lappend seen $next
                set section $next
            }
            continue
        }
        if {[regexp -nocase {warning|error} $line]} {
            ::chillvt::fail {STA REPORT} "OpenSTA says: $line"
        }
        if {$line eq ""} {
            continue
        }
        switch -- $section {
            path {
                if {[regexp {^(Startpoint|Endpoint): (\S+) \((input|output) port\)$} $line -> key port]} {
                    set key [string tolower $key]
                    if {$key eq "startpoint" && ([dict size $figures] || [llength $points])} {
                        lappend paths [path_points $figures $points]
                        set figures [dict create]
                        set points {}
                    }
                    if {[dict exists $figures $key]} {
                        ::chillvt::fail {STA REPORT} "the path has a second $key line \"$line\""
                    }
                    dict set figures $key $port
                } elseif {[regexp {^(\S+) +data arrival time$} $line -> value]} {
                    dict set figures arrival $value
                } elseif {[llength [set point [::chillvt::sta::report_point $line]]]} {
                    lappend points $point
                } elseif {![regexp {^(Path Group: unconstrained|Path Type: max|Cap +Slew +Delay +Time +Description|-+|\(Path is unconstrained\))$} $line]} {
                    ::chillvt::fail {STA REPORT} "unparsed line \"$line\""
                }
            }
            slews {
                set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
                if {![regexp "^(\\S+) \\^ $number:$number v $number:$number\$" $line -> pin rise_min rise fall_min fall]} {
                    ::chillvt::fail {STA REPORT} "unparsed line \"$line\""
                }
                dict set slews $pin [dict create rise $rise fall $fall]
            }
            default {
                ::chillvt::fail {STA REPORT} "line \"$line\" outside a section"
            }
        }
    }
    if {!$ended} {
        ::chillvt::fail {STA REPORT} "the report ends before its last section"
    }
    if {$seen ne $sections} {
        ::chillvt::fail {STA REPORT} "the report has the sections \"$seen\", not \"$sections\""
    }
    if {[dict size $figures] || [llength $points]} {
        lappend paths [path_points $figures $points]
    }
    if {![llength $paths]} {
        ::chillvt::fail {STA REPORT} "the report holds no path"
    }
    return [dict create paths $paths slews $slews]
}

# The path of one report from its header figures and its points, which must
# run from the start port through an input and an output pin of each stage to
# the end port.
proc ::chillvt::synth::path_points {figures points} {
    foreach key {startpoint endpoint arrival} {
        if {![dict exists $figures $key]} {
            ::chillvt::fail {STA REPORT} "the path has no $key"
        }
    }
    if {![::chillvt::is_number [dict get $figures arrival]]} {
        ::chillvt::fail {STA REPORT} "the path's data arrival time \"[dict get $figures arrival]\" is not a number"
    }
    set start [dict get $figures startpoint]
    set end [dict get $figures endpoint]
    if {[llength $points] < 5} {
        ::chillvt::fail {STA REPORT} "the path has [llength $points] points, too few for a stage"
    }
    set first [report_point [lindex $points 0] {delay time}]
    set input [report_point [lindex $points 1] {cap slew delay time}]
    set output [report_point [lindex $points end] {slew delay time}]
    foreach {found wanted} [list $first "input external delay" $input "$start (in)" $output "$end (out)"] {
        if {[dict get $found description] ne $wanted} {
            ::chillvt::fail {STA REPORT} "the path has \"[dict get $found description]\" where \"$wanted\" belongs"
        }
    }
    if {[dict get $first edge] ne [dict get $input edge]} {
        ::chillvt::fail {STA REPORT} "the path's input delay and $start have different edges"
    }

    set stages {}
    set previous $input
    set middle [lrange $points 2 end-1]
    if {[llength $middle] % 2} {
        ::chillvt::fail {STA REPORT} "the path's pins do not pair into stages"
    }
    foreach {from to} $middle {
        set from [report_point $from {slew delay time}]
        set to [report_point $to {cap slew delay time}]
        if {![regexp {^(\S+)/(\S+) \((\S+)\)$} [dict get $from description] -> instance pin cell]
                || ![regexp {^(\S+)/(\S+) \((\S+)\)$} [dict get $to description] -> output_instance output_pin output_cell]
                || $output_instance ne $instance || $output_cell ne $cell} {
            ::chillvt::fail {STA REPORT} "\"[dict get $from description]\" and \"[dict get $to description]\" are not the input and output of one stage"
        }
        if {[dict get $from slew] != [dict get $previous slew] || [dict get $from edge] ne [dict get $previous edge]} {
            ::chillvt::fail {STA REPORT} "$instance/$pin does not take the slew and edge of the point before it"
        }
        lappend stages [dict create instance $instance cell $cell from $pin to $output_pin \
            from_edge [dict get $from edge] to_edge [dict get $to edge] slew [dict get $from slew] \
            load [dict get $to cap] delay [dict get $to delay] arrival [dict get $to time] \
            output_slew [dict get $to slew]]
        set previous $to
    }
    if {[dict get $output edge] ne [dict get $previous edge]} {
        ::chillvt::fail {STA REPORT} "$end has an edge other than the last stage's"
    }
    if {abs([dict get $figures arrival] - [dict get $output time]) > 1e-6} {
        ::chillvt::fail {STA REPORT} "the path arrives at [dict get $figures arrival], not at the time [dict get $output time] of $end"
    }
    return [dict create startpoint $start endpoint $end start_edge [dict get $input edge] \
        end_edge [dict get $output edge] transition [dict get $input slew] \
        arrival [dict get $figures arrival] stages $stages]
}

# One point of a path, {DESCRIPTION EDGE CAP SLEW DELAY TIME}, as a
# dictionary, when it fills the columns given.
proc ::chillvt::synth::report_point {row columns} {
    set figures [lassign $row description edge]
    set result [dict create description $description edge $edge]
    foreach column {cap slew delay time} value $figures {
        if {$column in $columns && $value eq ""} {
            ::chillvt::fail {STA REPORT} "the path has no $column at $description"
        }
        dict set result $column $value
    }
    return $result
}

# Reads an SDF file as OpenSTA writes it. Returns timescale (ns a unit),
# design and cells, instance -> {celltype CELL iopaths {{FROM TO VALUES} ...}}
# with VALUES a list of {MIN TYP MAX} triples, empty where a figure is left out.
proc ::chillvt::synth::parse_sdf {text} {
    variable time_units
    set stack {}
    set timescale ""
    set design ""
    set cells [dict create]
    set cell {}
    set opened 0
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        set line [string trim $line]
        set top [lindex $stack end]
        if {$line eq ""} {
            continue
        }
        if {$line eq ")"} {
            if {![llength $stack]} {
                ::chillvt::fail {SDF SYNTAX} "\")\" closes no block"
            }
            if {$top eq "CELL"} {
                if {![dict exists $cell celltype] || ![dict exists $cell instance]} {
                    ::chillvt::fail {SDF SYNTAX} "a CELL block has no CELLTYPE or INSTANCE"
                }
                if {[dict get $cell instance] ne ""} {
                    if {[dict exists $cells [dict get $cell instance]]} {
                        ::chillvt::fail {SDF SYNTAX} "instance [dict get $cell instance] has two CELL blocks"
                    }
                    dict set cells [dict get $cell instance] \
                        [dict create celltype [dict get $cell celltype] iopaths [dict get $cell iopaths]]
                }
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {[regexp {^\((DELAYFILE|CELL|DELAY|ABSOLUTE)$} $line -> block]} {
            set parent [dict get {DELAYFILE {} CELL DELAYFILE DELAY CELL ABSOLUTE DELAY} $block]
            if {$top ne $parent || ($block eq "DELAYFILE" && $opened)} {
                ::chillvt::fail {SDF SYNTAX} "($block out of place"
            }
            if {$block eq "DELAYFILE"} {
                set opened 1
            } elseif {$block eq "CELL"} {
                set cell [dict create iopaths {}]
            }
            lappend stack $block
            continue
        }
        if {$top eq "DELAYFILE" && [regexp {^\((SDFVERSION|DESIGN|DATE|VENDOR|PROGRAM|VERSION|PROCESS) "([^"]*)"\)$} $line -> key value]} {
            if {$key eq "DESIGN"} {
                set design $value
            }
        } elseif {$top eq "DELAYFILE" && [regexp "^\\((VOLTAGE|TEMPERATURE) ${number}(?::$number:$number|::$number)?\\)\$" $line]} {
        } elseif {$top eq "DELAYFILE" && [regexp {^\(DIVIDER [./]\)$} $line]} {
        } elseif {$top eq "DELAYFILE" && [regexp {^\(TIMESCALE (1|10|100)(?:\.0*)? ?([munpf]?s)\)$} $line -> size unit]} {
            if {$timescale ne ""} {
                ::chillvt::fail {SDF SYNTAX} "a second TIMESCALE"
            }
            set timescale [expr {$size * [dict get $time_units $unit]}]
        } elseif {$top eq "CELL" && [regexp {^\(CELLTYPE "([^"]+)"\)$} $line -> celltype]} {
            dict set cell celltype $celltype
        } elseif {$top eq "CELL" && [regexp {^\(INSTANCE ?([^()\s]*)\)$} $line -> instance]} {
            dict set cell instance $instance
        } elseif {$top eq "ABSOLUTE" && [regexp {^\((IOPATH|INTERCONNECT) (\S+) (\S+)((?: \([^()]*\))+)\)$} $line -> kind from to values]} {
            set triples [lmap value [regexp -all -inline {\([^()]*\)} $values] {
                sdf_triple [string range $value 1 end-1] $line
            }]
            if {$kind eq "IOPATH"} {
                dict lappend cell iopaths [list $from $to $triples]
            }
        } else {
            ::chillvt::fail {SDF SYNTAX} "unparsed line \"$line\""
        }
    }
    if {[llength $stack] || !$opened} {
        ::chillvt::fail {SDF SYNTAX} "the SDF ends before its DELAYFILE block is closed"
    }
    if {$timescale eq ""} {
        ::chillvt::fail {SDF SYNTAX} "the SDF has no TIMESCALE"
    }
    return [dict create timescale $timescale design $design cells $cells]
}

# {MIN TYP MAX} of one SDF figure: a single value stands for all three
proc ::chillvt::synth::sdf_triple {text line} {
    if {[string trim $text] eq ""} {
        return {{} {} {}}
    }
    set parts [split $text :]
    if {[llength $parts] == 1} {
        set parts [lrepeat 3 $text]
    }
    if {[llength $parts] != 3} {
        ::chillvt::fail {SDF SYNTAX} "figure ($text) is not a value or a triple, in \"$line\""
    }
    foreach part $parts {
        if {$part ne "" && ![::chillvt::is_number $part]} {
            ::chillvt::fail {SDF SYNTAX} "figure ($text) is not a value or a triple, in \"$line\""
        }
    }
    return $parts
}

# the IOPATH lines from one pin to another of an instance, in the SDF's order
proc ::chillvt::synth::sdf_iopaths {sdf instance cell from to} {
    if {![dict exists $sdf cells $instance]} {
        ::chillvt::fail {SYNTH SDF} "the SDF has no instance $instance"
    }
    set found [dict get $sdf cells $instance]
    if {[dict get $found celltype] ne $cell} {
        ::chillvt::fail {SYNTH SDF} "the SDF gives instance $instance as [dict get $found celltype], not $cell"
    }
    set iopaths {}
    foreach iopath [dict get $found iopaths] {
        if {[lindex $iopath 0] eq $from && [lindex $iopath 1] eq $to} {
            lappend iopaths $iopath
        }
    }
    return $iopaths
}

# The max figure of an output edge of an IOPATH line, in the SDF's unit. One
# figure stands for both edges.
proc ::chillvt::synth::sdf_value {iopath edge} {
    lassign $iopath from to triples
    set position [expr {$edge eq "rise" || [llength $triples] == 1 ? 0 : 1}]
    set value [lindex $triples $position 2]
    if {![::chillvt::is_number $value]} {
        ::chillvt::fail {SYNTH SDF} "IOPATH $from $to has no max $edge figure"
    }
    return $value
}

# The SDF's rise and fall of one stage of the path against the library's
# cell_rise and cell_fall at its input slew and its load. The stage is the
# first whose arc is one unate timing group and one IOPATH line, and whose
# cell_rise and cell_fall lie more than the spread apart, so that rise and
# fall exchanged miss by more than the bound. The output edge of the path is
# looked up at the report's slew and cap. OpenSTA computed the SDF's figure of
# the other edge from the other input edge's slew and the pins' capacitance
# for that edge, so that edge is looked up there. Returns one row an edge:
# instance, cell, from, to, edge, sdf and liberty in ns, difference and pass.
proc ::chillvt::synth::sdf_check {library_path sdf_path record} {
    variable spread
    variable bound
    variable time_units
    set sdf [parse_sdf [::chillvt::read_text $sdf_path]]
    set library [::chillvt::liberty::read $library_path]
    set unit [::chillvt::liberty::attribute $library time_unit]
    if {![regexp {^(1|10|100)([munpf]?s)$} $unit -> size name]} {
        ::chillvt::fail {SYNTH INPUT} "time_unit \"$unit\" of $library_path is not one that the check reads"
    }
    set scale [expr {$size * [dict get $time_units $name]}]

    foreach stage [dict get $record stages] {
        dict with stage {}
        set group [::chillvt::liberty::group $library cell $cell]
        set timing [timing_group [::chillvt::liberty::group $group pin $to] $from]
        if {![llength $timing]} {
            continue
        }
        set sense [::chillvt::liberty::attribute $timing timing_sense]
        if {$sense ni {positive_unate negative_unate}} {
            continue
        }
        set iopaths [sdf_iopaths $sdf $instance $cell $from $to]
        if {[llength $iopaths] != 1} {
            continue
        }

        # each output edge at the slew of the input edge that makes it
        set values [dict create]
        foreach edge {rise fall} other {fall rise} {
            set input [expr {$sense eq "positive_unate" ? $edge : $other}]
            set point [dict create input_net_transition [dict get $pin_slews $input] \
                total_output_net_capacitance [dict get $loads $edge]]
            dict set values $edge [expr {$scale * [::chillvt::liberty::table_value $library \
                [::chillvt::liberty::group $timing cell_$edge] $point]}]
        }
        set rise [dict get $values rise]
        set fall [dict get $values fall]
        if {abs($rise - $fall) <= $spread * max($rise, $fall)} {
            continue
        }
        set rows {}
        foreach edge {rise fall} {
            set figure [expr {[sdf_value [lindex $iopaths 0] $edge] * [dict get $sdf timescale]}]
            set liberty [dict get $values $edge]
            set difference [expr {abs($figure - $liberty) / $liberty}]
            lappend rows [dict create instance $instance cell $cell from $from to $to edge $edge \
                sdf $figure liberty $liberty difference $difference pass [expr {$difference <= $bound}]]
        }
        return $rows
    }
    ::chillvt::fail {SYNTH SDF} "no stage of the path has one unate arc whose cell_rise and cell_fall lie more than [expr {round(100 * $spread)}]% apart"
}

# The levels of the inputs other than the path's start, under which the
# start's edge makes every net of the path switch with its edge. The levels
# are tried in binary counting over the inputs in the netlist's order, the
# first the most significant, and the first that works is taken. Returns
# input bit -> 0 or 1. A path that no levels sensitize fails as SYNTH FALSE
# PATH, apart from every other failure.
proc ::chillvt::synth::sensitize {library_path netlist_path record} {
    set cells [library_cells [::chillvt::liberty::read $library_path]]
    set netlist [parse_netlist [::chillvt::read_text $netlist_path]]
    set model [model $cells $netlist]
    set start [dict get $record startpoint]
    set inputs [dict get $netlist inputs]
    if {$start ni $inputs} {
        ::chillvt::fail {SYNTH SENSITIZE} "the path starts at $start, which is not an input of the netlist"
    }

    # the nets of the path and their edges
    set net [root_net [dict get $model sources] $start]
    set nets [list $net [dict get $record start_edge]]
    set drivers [dict get $model drivers]
    foreach stage [dict get $record stages] {
        dict with stage {}
        if {![dict exists $model pins $instance]} {
            ::chillvt::fail {SYNTH SENSITIZE} "the netlist has no instance $instance"
        }
        if {[dict get $model cells $instance] ne $cell} {
            ::chillvt::fail {SYNTH SENSITIZE} "instance $instance is [dict get $model cells $instance] in the netlist, not $cell"
        }
        set pins [dict get $model pins $instance]
        if {![dict exists $pins $from] || [dict get $pins $from] ne $net} {
            ::chillvt::fail {SYNTH SENSITIZE} "$instance/$from is not on the net $net of the stage before"
        }
        if {![dict exists $pins $to] || ![dict exists $drivers [dict get $pins $to]]
                || [dict get $drivers [dict get $pins $to]] ne [list $instance $to]} {
            ::chillvt::fail {SYNTH SENSITIZE} "$instance/$to drives no net"
        }
        set net [dict get $pins $to]
        lappend nets $net $to_edge
    }
    set end [dict get $record endpoint]
    if {$end ni [dict get $netlist outputs] || [root_net [dict get $model sources] $end] ne $net} {
        ::chillvt::fail {SYNTH SENSITIZE} "the path's last net $net is not the output $end"
    }

    set others [lsearch -all -inline -exact -not $inputs $start]
    set initial [expr {[dict get $record start_edge] eq "rise" ? 0 : 1}]
    set furthest 0
    foreach levels [::chillvt::char::input_states $others] {
        set before [simulate $model [dict replace $levels $start $initial]]
        set after [simulate $model [dict replace $levels $start [expr {1 - $initial}]]]
        set switched 0
        foreach {net edge} $nets {
            set level [expr {$edge eq "rise" ? 1 : 0}]
            if {[dict get $before $net] == $level || [dict get $after $net] != $level} {
                break
            }
            incr switched
        }
        if {$switched == [llength $nets] / 2} {
            return $levels
        }
        set furthest [expr {max($furthest, $switched)}]
    }
    set net [lindex $nets [expr {2 * $furthest}]]
    ::chillvt::fail {SYNTH FALSE PATH} "no levels of the other inputs make every net of the path from $start to $end switch as the report gives. At best the first $furthest of its [expr {[llength $nets] / 2}] nets do, and then net $net does not [lindex $nets [expr {2 * $furthest + 1}]]"
}

# The first of the paths, given slowest first as critical_path reports them,
# that sensitize finds levels for. Returns rank (1 for the first path), path
# and levels.
proc ::chillvt::synth::first_sensitized {library_path netlist_path paths} {
    if {![llength $paths]} {
        ::chillvt::fail {SYNTH SENSITIZE} "no paths to sensitize"
    }
    set arrivals [lmap path $paths {dict get $path arrival}]
    for {set rank 2} {$rank <= [llength $arrivals]} {incr rank} {
        lassign [lrange $arrivals $rank-2 $rank-1] before arrival
        if {$arrival > $before} {
            ::chillvt::fail {SYNTH SENSITIZE} "path $rank arrives at $arrival ns, after path [expr {$rank - 1}] at $before ns, so the paths are not slowest first"
        }
    }

    # a false path moves on to the next, and any other failure stops the search
    set rank 0
    foreach path $paths {
        incr rank
        if {![catch {sensitize $library_path $netlist_path $path} levels options]} {
            return [dict create rank $rank path $path levels $levels]
        }
        if {[dict get $options -errorcode] ne {CHILLVT SYNTH FALSE PATH}} {
            return -options $options $levels
        }
    }
    ::chillvt::fail {SYNTH SENSITIZE} "none of the [llength $paths] slowest paths, from [lindex $arrivals 0] ns to [lindex $arrivals end] ns, has levels of the other inputs that make every net of it switch as the report gives"
}

# The netlist ready to evaluate: each bit on its root net (assigns followed
# back to their source), drivers (net -> {INSTANCE PIN} or input or the
# constant), cells and pins (instance -> pin -> net) and steps, one an
# instance in an order where every net is driven before it is read.
proc ::chillvt::synth::model {cells netlist} {
    set sources [sources $netlist]
    set model [dict create sources $sources drivers [dict create 1'b0 constant 1'b1 constant] cells {} pins {} steps {}]
    foreach input [dict get $netlist inputs] {
        dict set model drivers [root_net [dict get $model sources] $input] input
    }
    foreach instance [dict get $netlist instances] {
        lassign $instance name cell connections
        if {![dict exists $cells $cell]} {
            ::chillvt::fail {SYNTH SENSITIZE} "instance $name is $cell, which the library does not define"
        }
        dict set model cells $name $cell
        dict set model pins $name {}
        foreach pin [dict keys $connections] {
            if {![dict exists $cells $cell $pin]} {
                ::chillvt::fail {SYNTH SENSITIZE} "instance $name connects $pin, which $cell has not"
            }
        }
        dict for {pin entry} [dict get $cells $cell] {
            set bit [expr {[dict exists $connections $pin] ? [dict get $connections $pin] : ""}]
            if {$bit eq ""} {
                continue
            }
            set net [root_net [dict get $model sources] $bit]
            dict set model pins $name $pin $net
            if {[dict get $entry direction] ne "output" || [dict get $entry three_state] ne ""} {
                continue
            }
            if {[dict exists $model drivers $net]} {
                ::chillvt::fail {SYNTH SENSITIZE} "net $net has two drivers"
            }
            dict set model drivers $net [list $name $pin]
        }
    }

    # instances in an order where each reads only driven nets
    set order {}
    set state [dict create]
    foreach instance [dict get $netlist instances] {
        visit $model $cells [lindex $instance 0] state order
    }
    foreach name $order {
        set pins [dict get $model pins $name]
        set reads {}
        set writes {}
        dict for {pin entry} [dict get $cells [dict get $model cells $name]] {
            if {[dict get $entry direction] eq "output" && [dict get $entry three_state] eq ""} {
                if {[dict exists $pins $pin]} {
                    lappend writes [dict get $pins $pin] [dict get $entry tree]
                }
            } elseif {[dict get $entry direction] eq "input" && [dict exists $pins $pin]} {
                lappend reads $pin [dict get $pins $pin]
            }
        }
        dict lappend model steps [list $reads $writes]
    }
    return $model
}

proc ::chillvt::synth::visit {model cells name stateName orderName} {
    upvar 1 $stateName state $orderName order
    if {[dict exists $state $name]} {
        if {[dict get $state $name] eq "open"} {
            ::chillvt::fail {SYNTH SENSITIZE} "the netlist loops through instance $name"
        }
        return
    }
    dict set state $name open
    set cell [dict get $model cells $name]
    set pins [dict get $model pins $name]
    dict for {pin entry} [dict get $cells $cell] {
        if {[dict get $entry three_state] ne ""} {
            ::chillvt::fail {SYNTH SENSITIZE} "instance $name is the three-state $cell, which the check does not evaluate"
        }
        if {[dict get $entry direction] eq "output"} {
            if {![llength [dict get $entry tree]]} {
                ::chillvt::fail {SYNTH SENSITIZE} "$cell $pin has no function"
            }
            foreach used [::chillvt::function::pins [dict get $entry tree]] {
                if {![dict exists $pins $used]} {
                    ::chillvt::fail {SYNTH SENSITIZE} "$name/$used is not connected"
                }
            }
            continue
        }
        if {[dict get $entry direction] ne "input"} {
            ::chillvt::fail {SYNTH SENSITIZE} "$cell $pin has direction [dict get $entry direction]"
        }
        if {![dict exists $pins $pin]} {
            continue
        }
        set net [dict get $pins $pin]
        if {![dict exists $model drivers $net]} {
            ::chillvt::fail {SYNTH SENSITIZE} "net $net at $name/$pin has no driver"
        }
        set driver [dict get $model drivers $net]
        if {[llength $driver] == 2} {
            visit $model $cells [lindex $driver 0] state order
        }
    }
    dict set state $name done
    lappend order $name
}

# target -> source of each assigned bit
proc ::chillvt::synth::sources {netlist} {
    set sources [dict create]
    foreach pair [dict get $netlist assigns] {
        lassign $pair target source
        if {[dict exists $sources $target]} {
            ::chillvt::fail {SYNTH NETLIST} "net $target is assigned twice"
        }
        dict set sources $target $source
    }
    return $sources
}

# the net that a bit stands for, following assigns back to their source
proc ::chillvt::synth::root_net {sources bit} {
    set seen {}
    while {[dict exists $sources $bit]} {
        if {$bit in $seen} {
            ::chillvt::fail {SYNTH NETLIST} "assigns loop through $bit"
        }
        lappend seen $bit
        set bit [dict get $sources $bit]
    }
    return $bit
}

# net -> level of every net, from input bit -> level
proc ::chillvt::synth::simulate {model levels} {
    set values [dict create 1'b0 0 1'b1 1]
    dict for {bit level} $levels {
        dict set values [root_net [dict get $model sources] $bit] $level
    }
    foreach step [dict get $model steps] {
        lassign $step reads writes
        set pins [dict create]
        foreach {pin net} $reads {
            dict set pins $pin [dict get $values $net]
        }
        foreach {net tree} $writes {
            dict set values $net [::chillvt::function::evaluate $tree $pins]
        }
    }
    return $values
}
