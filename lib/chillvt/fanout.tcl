namespace eval ::chillvt::fanout {
    variable inverter sky130_fd_sc_hd__inv_1
    # inv_1 inputs on each output, the load of a fanout of four
    variable fanout 4
    # the fixed point of inv_1's transitions at its own fanout of four
    variable iterations 100
    variable tolerance 1e-9
    # the chain's delay against the table's, the timed paths' bound
    variable bound 0.10
}

# The load in pF of a fanout of four for an output edge: four inv_1 A inputs,
# each as OpenSTA takes it for that edge.
proc ::chillvt::fanout::load {library edge} {
    variable inverter
    variable fanout
    return [expr {$fanout * [::chillvt::matrix::pin_capacitance $library $inverter A $edge]}]
}

# the table of a timing group at a transition in ns and a load in pF
proc ::chillvt::fanout::value {library group table transition load} {
    return [::chillvt::liberty::table_value $library [::chillvt::liberty::group $group $table] \
        [dict create input_net_transition $transition total_output_net_capacitance $load]]
}

# The output transitions in ns of inv_1 driven by inv_1, each at a fanout of
# four: {rise NS fall NS}. A rising output follows a falling input, so the
# two are solved together, from the first transition index value.
proc ::chillvt::fanout::inverter_transitions {library} {
    variable inverter
    variable iterations
    variable tolerance
    set groups [lmap group [dict get [::chillvt::path::cell_view $library $inverter] groups] {
        if {[dict get $group related] ne "A" || [dict get $group type] ne "combinational"} {
            continue
        }
        dict get $group group
    }]
    if {[llength $groups] != 1} {
        ::chillvt::fail {FANOUT LIBRARY} "inv_1 has [llength $groups] combinational timing groups from A, not one"
    }
    set group [lindex $groups 0]
    set rise_load [load $library rise]
    set fall_load [load $library fall]
    set rise [lindex [::chillvt::liberty::template_table $library [::chillvt::liberty::group $group rise_transition]] 0 0]
    set fall $rise
    for {set count 0} {$count < $iterations} {incr count} {
        set next_rise [value $library $group rise_transition $fall $rise_load]
        set next_fall [value $library $group fall_transition $rise $fall_load]
        set change [expr {max(abs($next_rise - $rise) / $next_rise, abs($next_fall - $fall) / $next_fall)}]
        set rise $next_rise
        set fall $next_fall
        if {$change <= $tolerance} {
            return [dict create rise $rise fall $fall]
        }
    }
    ::chillvt::fail {FANOUT FIXED POINT} "inv_1's transitions at a fanout of four do not settle in $iterations steps"
}

# the input edges that give an output edge through an arc of sense
proc ::chillvt::fanout::input_edges {sense edge} {
    switch -- $sense {
        positive_unate {
            return [list $edge]
        }
        negative_unate {
            return [list [::chillvt::matrix::opposite $edge]]
        }
        non_unate {
            return {rise fall}
        }
    }
    ::chillvt::fail {FANOUT LIBRARY} "timing sense \"$sense\""
}

# Every delay of a cell's timing groups at a fanout of four, with each input
# driven by inv_1's transition of that edge: a list of {related R output O
# type T sense S edge E input_edge E transition NS load PF delay NS}.
# Disable groups are not delays into a load, and are left out.
proc ::chillvt::fanout::delays {library cell transitions} {
    set delays {}
    foreach group [dict get [::chillvt::path::cell_view $library $cell] groups] {
        if {[dict get $group type] ni {combinational three_state_enable}} {
            continue
        }
        foreach edge {rise fall} {
            set load [load $library $edge]
            foreach input_edge [input_edges [dict get $group sense] $edge] {
                set transition [dict get $transitions $input_edge]
                lappend delays [dict create related [dict get $group related] output [dict get $group output] \
                    type [dict get $group type] sense [dict get $group sense] edge $edge input_edge $input_edge \
                    transition $transition load $load \
                    delay [value $library [dict get $group group] cell_$edge $transition $load]]
            }
        }
    }
    if {![llength $delays]} {
        ::chillvt::fail {FANOUT LIBRARY} "[::chillvt::matrix::short $cell] has no timing group into a load"
    }
    return $delays
}

# the greatest delay, the first of equal ones
proc ::chillvt::fanout::slowest {delays} {
    if {![llength $delays]} {
        ::chillvt::fail {FANOUT LIBRARY} "no delay to take the greatest of"
    }
    set worst [lindex $delays 0]
    foreach delay [lrange $delays 1 end] {
        if {[dict get $delay delay] > [dict get $worst delay]} {
            set worst $delay
        }
    }
    return $worst
}

# Each cell's slowest delay at a fanout of four at each corner, with the
# ratio to the first corner's: {transitions {CORNER {rise NS fall NS}}
# loads {CORNER {rise PF fall PF}} cells {CELL {CORNER {DELAY ... ratio R}}}}. libraries is a list of
# {CORNER LIBRARY}, in which each library is read.
proc ::chillvt::fanout::table {libraries cells} {
    set result [dict create transitions {} loads {} cells {}]
    foreach item $libraries {
        lassign $item corner library
        set transitions [inverter_transitions $library]
        dict set result transitions $corner $transitions
        dict set result loads $corner [dict create rise [load $library rise] fall [load $library fall]]
        foreach cell $cells {
            dict set result cells $cell $corner [slowest [delays $library $cell $transitions]]
        }
    }
    set first [lindex $libraries 0 0]
    foreach cell $cells {
        set reference [dict get $result cells $cell $first delay]
        foreach item $libraries {
            set corner [lindex $item 0]
            dict set result cells $cell $corner ratio [expr {[dict get $result cells $cell $corner delay] / $reference}]
        }
    }
    return $result
}

# The one figure of the table that a chain in ngspice checks: a cell's
# slowest delay at a fanout of four in the library at library_path, with the
# worst side state that the library records at the nearest grid point. Runs
# in folder and returns the comparison with the table's figure beside it.
proc ::chillvt::fanout::check {library_path corner_name cell folder} {
    variable inverter
    set library [::chillvt::liberty::read $library_path]
    set transitions [inverter_transitions $library]
    set delay [slowest [delays $library $cell $transitions]]
    set sides [dict create]
    dict for {pin figures} [dict get [::chillvt::path::cell_view $library $cell] pins] {
        if {[dict get $figures direction] eq "input" && $pin ne [dict get $delay related]} {
            dict set sides $pin {}
        }
    }
    set state [::chillvt::path::worst_state [::chillvt::path::read_states $library_path $corner_name] \
        [dict merge $delay [dict create cell $cell sides $sides]] [dict get $delay edge] \
        [dict get $delay transition] [dict get $delay load]]
    set stage [stage $cell $delay $state]
    lassign [::chillvt::matrix::run_chains [list $stage] [::chillvt::corner $corner_name] $folder] found cpu
    return [dict merge [dict create corner $corner_name cell $cell delay $delay state $state cpu $cpu] \
        [compare $library $cell $delay [dict get $found [dict get $stage name]]]]
}

# The chain that a figure of the table is set against: 10 ps ramp, two inv_1,
# the second loaded by the cell's input and three more inv_1 inputs, then the
# cell loaded by four inv_1. Only a negative unate combinational delay has
# such a chain. Returns the matrix stage.
proc ::chillvt::fanout::stage {cell delay state} {
    variable inverter
    variable fanout
    if {[dict get $delay type] ne "combinational" || [dict get $delay sense] ne "negative_unate"} {
        ::chillvt::fail {FANOUT CHAIN} "[::chillvt::matrix::short $cell] [dict get $delay related] to [dict get $delay output] is [dict get $delay sense] [dict get $delay type], not a negative unate combinational delay"
    }
    set name [format fanout_%s_%s_%s [::chillvt::matrix::short $cell] [dict get $delay related] [dict get $delay edge]]
    return [dict create name $name edge [dict get $delay input_edge] load light \
        driver [dict create cell $inverter related A output Y sense negative_unate state {}] \
        receiver [dict create cell $cell pin [dict get $delay related] state $state] \
        driver_fanout [expr {$fanout - 1}] receiver_fanout $fanout]
}

# The chain's verdict on a table figure: the table at the transition that the
# chain measured on the cell's input and a fanout of four, against the chain's
# delay, and the table of the other output edge at the same point, which must
# miss, so that an exchanged edge fails.
proc ::chillvt::fanout::compare {library cell delay found} {
    variable bound
    set view [::chillvt::path::cell_view $library $cell]
    foreach group [dict get $view groups] {
        if {[dict get $group related] eq [dict get $delay related] && [dict get $group output] eq [dict get $delay output]
                && [dict get $group type] eq [dict get $delay type]} {
            break
        }
    }
    set edge [dict get $delay edge]
    set other [::chillvt::matrix::opposite $edge]
    set transition [dict get $found transition]
    set real [dict get $found delay]
    set table [value $library [dict get $group group] cell_$edge $transition [load $library $edge]]
    set exchanged [value $library [dict get $group group] cell_$other $transition [load $library $edge]]
    set error [::chillvt::matrix::stage_error $table $real]
    set exchanged_error [::chillvt::matrix::stage_error $exchanged $real]
    return [dict create transition $transition chain $real table $table error $error \
        exchanged $exchanged exchanged_error $exchanged_error \
        pass [expr {abs($error) <= $bound && abs($exchanged_error) > $bound}]]
}
