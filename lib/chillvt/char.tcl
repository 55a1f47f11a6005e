namespace eval ::chillvt::char {
    variable transient_measures {{delay1 first1 second1 settled1} {delay2 first2 second2 settled2}}
    variable measures [concat {*}$transient_measures]
    variable three_state_measures {
        three_state_enable {delay first second settled released}
        three_state_disable {delay on off final first second}
    }
    # An enable edge must start with the output within this share of the
    # supply of the rail that its holding source gave it.
    variable released_share 0.01
    # The on current of a disable point must pass its off current this many times.
    variable on_off_ratio 1000.0
    # A disable point's delay ends when the charge by which the holding current
    # falls short of its on value would move the table's load by this share of
    # the supply, less the time in which the on current alone moves it so far.
    variable disable_step_share 0.1
    # A disable point fails unless its holding current at the end of the window
    # is below this share of its on value.
    variable disable_final_share 0.1
    # written capacitance in pF of each three-state output: corner -> cell -> output
    variable output_capacitance [dict create]
    variable charge_measures {charge1 charge2 first1 second1 first2 second2 cross1 half1 cross2 half2
        far_cross1 far_charge1 far_cross2 far_charge2}
    # each retry widens the settling time four times, at most twice
    variable retries 2
    variable widen 4
    # ngspice can fail to converge at one exact step and pass at any other, so
    # a point that ran at its own steps retries at nine tenths of them
    variable retry_step 0.9
    variable reltol 1e-4
    # The first run's maximum internal step as a share of one edge's window. The
    # step rule reruns a point whose step was coarse against its edges over a
    # shorter window, so a coarse first run that only measures the edges and
    # shows the output settled costs less than a fine one over the whole window.
    variable steps 200
    # Three-state points keep a thousandth and their held inputs keep their pwl
    # sources. A disable point's delay is the integral of its holding current
    # over the window, and ebufn_2's disable times moved by up to 2.1 ps with a
    # two-hundredth and by up to 1.5 ps with DC sources (reports/cost.md).
    variable three_state_steps 1000
    # A point whose step was coarser than a twentieth of an output edge that it
    # measured runs again at a fortieth of that edge, at most twice. At 0.76 V
    # buf_1 regenerates a 16.7 ns fall from a 388 ns ramp in a 5.3 us window,
    # and the window's step left 3 steps on the edge and the transition 5.3% high.
    variable step_check 20.0
    variable step_rerun 40.0
    variable step_reruns 2
    # A disable point's edge for the step rule runs from the holding current's
    # first crossing of this share of its on value to the time that ends its
    # delay.
    variable disable_edge_share 0.5
    # settling after an input edge, as a multiple of the estimated delay and
    # output transition of the slower edge, and never below the floor
    variable settle_factor 4.0
    variable settle_floor 50e-12
    # an output counts as settled within 2% of the supply of its rail
    variable settled_share 0.02
    variable statistics [dict create decks 0 points 0 cpu 0.0 wall 0.0 retries 0 step_reruns 0 tables 0 \
        table_decks 0 table_points 0 table_cpu 0.0 cells {}]
}

# Settling time in s after the input ramp of a point, from the delay
# estimate of both edges of the arc at its transition and load.
proc ::chillvt::char::settle_time {cell arc state corner transition load} {
    variable settle_factor
    variable settle_floor
    set fits [::chillvt::estimate::fits]
    set longest 0.0
    set edges {1 0}
    if {[dict get $arc type] ne "combinational"} {
        # the disable edge leaves the output floating, so it takes the enable edge's estimate
        set edges [dict get $arc enable_level]
    }
    foreach rising $edges {
        set estimate [::chillvt::estimate::arc $cell [dict get $arc related] [dict get $arc output] $state $rising \
            [dict get $corner vdd] $load $fits fit $transition]
        set longest [expr {max($longest, abs([dict get $estimate delay]) + [dict get $estimate transition])}]
    }
    return [expr {max($settle_factor * $longest * 1e-9, $settle_floor)}]
}

proc ::chillvt::char::arc_measures {arc} {
    variable measures
    variable three_state_measures
    if {[dict get $arc type] eq "combinational"} {
        return $measures
    }
    return [dict get $three_state_measures [dict get $arc type]]
}

# the tables that one side state of an arc gives
proc ::chillvt::char::state_tables {cell arc state} {
    switch -- [dict get $arc type] {
        combinational {
            return {cell_rise cell_fall rise_transition fall_transition}
        }
        three_state_enable {
            set edge [expr {[::chillvt::cell::driven_level $cell $arc $state] ? "rise" : "fall"}]
            return [list cell_$edge ${edge}_transition]
        }
        three_state_disable {
            # Liberty's cell_rise of a disable arc is the 0 to Z transition
            return [expr {[::chillvt::cell::driven_level $cell $arc $state] ? "cell_fall" : "cell_rise"}]
        }
        default {
            ::chillvt::fail {ARC TYPE} "arc type [dict get $arc type] is not known"
        }
    }
}

# The load placed on the bench at an index value. OpenSTA adds the capacitance
# of a three-state output pin to its own net, so such an output gets the index
# value less the capacitance that the library writes for it.
proc ::chillvt::char::bench_load {cell output corner_name load} {
    if {![dict exists [::chillvt::cell::get $cell] three_state $output]} {
        return $load
    }
    set own [own_capacitance $cell $output $corner_name]
    if {$load <= $own} {
        ::chillvt::fail {TABLE INPUT} "[short $cell] $output: load index $load pF does not exceed the output's own $own pF"
    }
    return [expr {$load - $own}]
}

# the written capacitance in pF of a three-state output at a corner
proc ::chillvt::char::own_capacitance {cell output corner_name} {
    variable output_capacitance
    if {![dict exists $output_capacitance $corner_name $cell $output]} {
        ::chillvt::fail {TABLE INPUT} "[short $cell] $output has no written capacitance at $corner_name"
    }
    return [dict get $output_capacitance $corner_name $cell $output]
}

proc ::chillvt::char::set_output_capacitance {corner_name cell output value} {
    variable output_capacitance
    if {![::chillvt::is_number $value] || $value <= 0} {
        ::chillvt::fail {TABLE INPUT} "[short $cell] $output capacitance \"$value\" is not a positive number"
    }
    dict set output_capacitance $corner_name $cell $output $value
}

# time in s from the first to the last point of the corner's input edge at
# a grid transition
proc ::chillvt::char::ramp {transition_ns edge corner_name} {
    return [::chillvt::edge::span [::chillvt::edge::read $corner_name] $edge $transition_ns]
}

# The time in s of a straight ramp of a grid transition, 0 to 100% of the
# swing. The window's step is a share of this time and the settling time,
# not of the written edge's, whose tail within 0.5% of the rail lasts up to
# ten slew times at 0.76 V and would make the step coarser on the edge itself.
proc ::chillvt::char::linear_ramp {transition_ns edge} {
    set thresholds [::chillvt::kit::thresholds]
    set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
    set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
    set derate [dict get $thresholds slew_derate_from_library]
    return [expr {$transition_ns * 1e-9 * $derate * 100.0 / ($upper - $lower)}]
}

# time in s from the first point of the corner's input edge to its upper slew threshold
proc ::chillvt::char::input_upper {transition_ns edge corner_name} {
    set record [::chillvt::edge::read $corner_name]
    lassign [::chillvt::edge::thresholds $edge] lower upper
    foreach point [::chillvt::edge::points $record $edge $transition_ns] {
        lassign $point time level
        if {$level >= $upper} {
            return $time
        }
    }
    ::chillvt::fail {EDGE RECORD} "the $edge edge of $corner_name never reaches its upper slew threshold"
}

proc ::chillvt::char::output_edges {sense} {
    switch -- $sense {
        positive_unate {return {rise fall}}
        negative_unate {return {fall rise}}
        default {::chillvt::fail {ARC SENSE} "arc sense $sense is not unate"}
    }
}

# Each input source moves from start_PIN to end_PIN along the corner's input
# edge, rising or falling as the levels go. The related pin's levels
# are set again by every edge of a point, and a side pin holds its level.
proc ::chillvt::char::level_lines {inputs related state vdd} {
    set params {}
    foreach pin $inputs {
        if {$pin eq $related} {
            lappend params start_$pin=0 end_$pin=$vdd
        } elseif {[dict exists $state $pin]} {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            lappend params start_$pin=$level end_$pin=$level
        } else {
            ::chillvt::fail {ARC STATE} "side state [list $state] gives no level for $pin"
        }
    }
    return ".param [join $params { }]"
}

# Source lines of the inputs. A pin that moving does not name holds its start
# level on a DC source, because each point of a pwl source is a breakpoint at
# which ngspice cuts its step. An empty moving list moves every pin.
proc ::chillvt::char::source_lines {inputs corner_name {moving ""}} {
    set record [::chillvt::edge::read $corner_name]
    set lines {}
    foreach pin $inputs {
        if {$moving ne "" && $pin ni $moving} {
            append lines "v$pin $pin 0 {start_$pin}\n"
        } else {
            append lines [::chillvt::edge::source_line $pin $record]
        }
    }
    return $lines
}

# The control lines of one table point. Each output edge is its own transient,
# which starts from the DC operating point of its own initial input vector, so
# no edge inherits the charge that another left on the internal nodes. steps
# holds the maximum step of each transient, and stops, where it is not empty,
# the time at which each transient ends. A transient whose number kept names
# is left out, because a rerun keeps its measures from the run before.
proc ::chillvt::char::point_lines {tag arc corner transition load settle steps {stops {}} {kept {}}} {
    set vdd [dict get $corner vdd]
    set thresholds [::chillvt::kit::thresholds]
    set start 10e-12

    # one transient an input edge
    set edges {}
    foreach number {1 2} edge [output_edges [dict get $arc sense]] input_edge {rise fall} step $steps stop $stops {
        if {$number in $kept} {
            continue
        }
        set input [ramp $transition $input_edge [dict get $corner name]]
        if {$stop eq ""} {
            set upper [input_upper $transition $input_edge [dict get $corner name]]
            set stop [expr {$start + max($input, $upper + $settle)}]
        }
        set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
        set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
        lassign [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}] first second
        append edges [::chillvt::spice::fill [::chillvt::spice::template point_edge.sp] [dict create \
            NUMBER $number RELATED [dict get $arc related] OUTPUT [dict get $arc output] \
            FROM [expr {$input_edge eq "rise" ? 0 : $vdd}] TO [expr {$input_edge eq "rise" ? $vdd : 0}] \
            RAMP [::chillvt::spice::number $input] STEP [::chillvt::spice::number $step] \
            END [::chillvt::spice::number [expr {$stop + 10 * $step}]] STOP [::chillvt::spice::number $stop] \
            START [::chillvt::spice::number [expr {$start / 2}]] INPUT $input_edge DIRECTION $edge \
            IN [expr {$vdd * [dict get $thresholds input_threshold_pct_$input_edge] / 100.0}] \
            OUT [expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}] FIRST $first SECOND $second]]
    }
    return [::chillvt::spice::fill [::chillvt::spice::template point.sp] [dict create TAG $tag \
        CLOAD [::chillvt::spice::number [expr {$load * 1e-12}]] SETTLE [::chillvt::spice::number $settle] EDGES $edges]]
}

# the edge of the related pin of a three-state arc
proc ::chillvt::char::related_edge {arc} {
    set enabling [expr {[dict get $arc type] eq "three_state_enable"}]
    return [expr {$enabling == [dict get $arc enable_level] ? "rise" : "fall"}]
}

# the window's maximum step in s of each transient of a point of arc
proc ::chillvt::char::window_steps {arc transition settle} {
    variable steps
    variable three_state_steps
    set inputs {rise fall}
    set count $steps
    if {[dict get $arc type] ne "combinational"} {
        set inputs [list [related_edge $arc]]
        set count $three_state_steps
    }
    return [lmap input $inputs {expr {([linear_ramp $transition $input] + $settle) / $count}}]
}

# The output edge in s of each transient of a point, from its measures, pairs
# naming the measures of each transient's edge.
proc ::chillvt::char::measured_edges {measured {pairs {{first1 second1} {first2 second2}}}} {
    return [lmap pair $pairs {
        lassign $pair first second
        foreach name $pair {
            if {![dict exists $measured $name] || ![::chillvt::is_number [dict get $measured $name]]} {
                ::chillvt::fail {STEP INPUT} "the point has no edge measure $name"
            }
        }
        expr {abs([dict get $measured $second] - [dict get $measured $first])}
    }]
}

# The measures of the edge of each transient of an arc's point: the output
# between the slew thresholds, and for a disable point the fall of the holding
# current from disable_edge_share of its on value to the time that ends the
# delay.
proc ::chillvt::char::edge_measures {arc} {
    if {[dict get $arc type] eq "combinational"} {
        return {{first1 second1} {first2 second2}}
    }
    return {{first second}}
}

# The edge in s of each transient of a point of arc at an input transition in
# ns, for the step rule. The holding current of a disable point can step with
# the charge that the input couples in at a corner of its ramp, which ngspice's
# breakpoints resolve, so that edge is never taken shorter than the input's
# own transition.
proc ::chillvt::char::point_edges {arc measured transition} {
    set edges [measured_edges $measured [edge_measures $arc]]
    if {[dict get $arc type] ne "three_state_disable"} {
        return $edges
    }
    set input [expr {$transition * 1e-9 * [dict get [::chillvt::kit::thresholds] slew_derate_from_library]}]
    return [lmap edge $edges {expr {max($edge, $input)}}]
}

# The maximum steps of a point's rerun, one a transient, or an empty list when
# no step was coarser than 1/step_check of the edge that its transient measured.
# A transient that is fine enough keeps its step.
proc ::chillvt::char::finer_steps {steps edges} {
    variable step_check
    variable step_rerun
    if {[llength $steps] != [llength $edges] || ![llength $steps]} {
        ::chillvt::fail {STEP INPUT} "[llength $steps] steps for [llength $edges] measured edges"
    }
    set finer {}
    set rerun 0
    foreach step $steps edge $edges {
        foreach {name value} [list step $step edge $edge] {
            if {![::chillvt::is_number $value] || $value <= 0} {
                ::chillvt::fail {STEP INPUT} "$name \"$value\" s is not a positive number"
            }
        }
        if {$step > $edge / $step_check} {
            lappend finer [expr {$edge / $step_rerun}]
            set rerun 1
        } else {
            lappend finer $step
        }
    }
    return [expr {$rerun ? $finer : {}}]
}

# The time at which each transient of a point's rerun ends: one edge after
# the later of its last slew crossing and its input's upper slew threshold,
# and never past the window of the first run. The written edge's tail past
# that threshold moves no output threshold that a rerun measures. Only the
# edge is measured again, and the first run's window showed the output settled. A disable point keeps its
# window, because its delay ends at the last crossing of the driver's lag and
# its final check is made at the end of the window. Returns an empty list for
# the whole window.
proc ::chillvt::char::rerun_stops {arc measured transition settle corner_name} {
    if {[dict get $arc type] eq "three_state_disable"} {
        return {}
    }
    set start 10e-12
    set inputs {rise fall}
    if {[dict get $arc type] ne "combinational"} {
        set inputs [list [related_edge $arc]]
    }
    return [lmap pair [edge_measures $arc] input $inputs edge [measured_edges $measured [edge_measures $arc]] {
        set ramp [ramp $transition $input $corner_name]
        set upper [input_upper $transition $input $corner_name]
        set crossed [tcl::mathfunc::max {*}[lmap name $pair {dict get $measured $name}] [expr {$start + $upper}]]
        expr {min($crossed + $edge, $start + $ramp + $settle)}
    }]
}

proc ::chillvt::char::arc_deck {cell arc state corner points} {
    set three_state [expr {[dict get $arc type] ne "combinational"}]
    set lines {}
    foreach point $points {
        lassign $point tag transition load settle steps stops kept
        if {![llength $steps]} {
            set steps [window_steps $arc $transition $settle]
        }
        if {$three_state} {
            append lines [three_state_lines $tag $cell $arc $state $corner $transition $load $settle [lindex $steps 0] \
                [lindex $stops 0]]
        } else {
            set load [bench_load $cell [dict get $arc output] [dict get $corner name] $load]
            append lines [point_lines $tag $arc $corner $transition $load $settle $steps $stops $kept]
        }
    }
    return [bench_deck $cell $arc $state $corner $lines]
}

# The deck of an arc's bench around the control lines of its points, at the
# build's reltol unless another is given.
proc ::chillvt::char::bench_deck {cell arc state corner lines {tolerance ""}} {
    variable reltol
    if {$tolerance eq ""} {
        set tolerance $reltol
    }
    set definition [::chillvt::cell::get $cell]
    set vdd [dict get $corner vdd]
    set three_state [expr {[dict get $arc type] ne "combinational"}]
    return [::chillvt::spice::fill [::chillvt::spice::template [expr {$three_state ? "three_state.sp" : "arc.sp"}]] \
        [dict create CELL $cell RELATED [dict get $arc related] OUTPUT [dict get $arc output] TYPE [dict get $arc type] \
        STATE [::chillvt::cell::state_name $state] CORNER [dict get $corner name] \
        MODELS [::chillvt::kit::cell_models [::chillvt::kit::section [dict get $corner process]] [list $cell]] \
        RELTOL $tolerance TEMP [dict get $corner temperature] VDD $vdd \
        LEVELS [level_lines [dict get $definition inputs] [dict get $arc related] $state $vdd] \
        SOURCES [source_lines [dict get $definition inputs] [dict get $corner name] [expr {$three_state ? "" : [list [dict get $arc related]]}]] \
        PORTS [dict get $definition ports] POINTS $lines]]
}

# The control lines of one point of a three-state arc, one edge of the
# related pin, at the index load in pF. The output is held at the rail
# opposite to the driven one. An enable edge releases it as the related pin
# starts to move, so that it starts from that rail and not from the leakage
# balance of the floating output. A disable edge keeps it held and is timed by
# the holding current.
proc ::chillvt::char::three_state_lines {tag cell arc state corner transition load settle step {stop {}}} {
    variable disable_step_share
    variable disable_edge_share
    set vdd [dict get $corner vdd]
    set bench [bench_load $cell [dict get $arc output] [dict get $corner name] $load]
    set thresholds [::chillvt::kit::thresholds]
    set related_edge [related_edge $arc]
    set driven [::chillvt::cell::driven_level $cell $arc $state]
    set output_edge [expr {$driven ? "rise" : "fall"}]
    set input [ramp $transition $related_edge [dict get $corner name]]
    set start 10e-12
    if {$stop eq ""} {
        set stop [expr {$start + $input + $settle}]
    }
    set from [expr {$related_edge eq "rise" ? 0.0 : $vdd}]
    set values [dict create TAG $tag RELATED [dict get $arc related] OUTPUT [dict get $arc output] \
        CLOAD [::chillvt::spice::number [expr {$bench * 1e-12}]] SETTLE [::chillvt::spice::number $settle] \
        RAMP [::chillvt::spice::number $input] FROM $from TO [expr {$vdd - $from}] \
        HOLD [expr {$driven ? 0.0 : $vdd}] IN [expr {$vdd * [dict get $thresholds input_threshold_pct_$related_edge] / 100.0}] \
        INDIRECTION $related_edge TSTART [::chillvt::spice::number $start] EDGE_SHARE $disable_edge_share \
        SHORTFALL [::chillvt::spice::number [expr {$disable_step_share * $vdd * $load * 1e-12}]] \
        START [::chillvt::spice::number [expr {$start / 2}]] \
        STOP [::chillvt::spice::number $stop] STEP [::chillvt::spice::number $step] \
        END [::chillvt::spice::number [expr {$stop + 10 * $step}]]]
    if {[dict get $arc type] eq "three_state_enable"} {
        set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$output_edge] / 100.0}]
        set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$output_edge] / 100.0}]
        dict set values OUT [expr {$vdd * [dict get $thresholds output_threshold_pct_$output_edge] / 100.0}]
        dict set values DIRECTION $output_edge
        dict set values FIRST [expr {$output_edge eq "rise" ? $lower : $upper}]
        dict set values SECOND [expr {$output_edge eq "rise" ? $upper : $lower}]
        return [::chillvt::spice::fill [::chillvt::spice::template enable_point.sp] $values]
    }
    # the holding current flows out of the driven supply, so it falls toward zero from
    # above when the output is driven high and rises toward it from below when driven low
    dict set values DIRECTION [expr {$driven ? "fall" : "rise"}]
    return [::chillvt::spice::fill [::chillvt::spice::template disable_point.sp] $values]
}

# Checks a finished run and returns its tagged points. omitted holds, tag ->
# names, the measures that a point's deck left out.
proc ::chillvt::char::run_points {folder result tags measures {kind other} {omitted {}}} {
    set log [file join $folder run.log]
    if {[dict get $result exit] != 0 && ![::chillvt::spice::last_aborted $folder $result]} {
        ::chillvt::fail {RUN FAILED} [::chillvt::spice::exit_failure $folder $result]
    }
    set text [::chillvt::read_text $log]
    set first [string first "\npoint " $text]
    set head [expr {$first < 0 ? $text : [string range $text 0 [expr {$first - 1}]]}]
    if {[regexp -line {^.*(Error|error:|could not find|not available).*$} $head line]} {
        ::chillvt::fail {RUN FAILED} "ngspice: [string trim $line] in $log"
    }
    account $folder $result [llength $tags] $kind

    # points with measures left out
    set whole [lmap tag $tags {expr {[dict exists $omitted $tag] ? [continue] : $tag}}]
    set points [::chillvt::spice::parse_log $text $whole $measures]
    dict for {tag names} $omitted {
        if {$tag in $tags} {
            set own [lmap name $measures {expr {$name in $names ? [continue] : $name}}]
            dict set points $tag [dict get [::chillvt::spice::parse_log $text [list $tag] $own] $tag]
        }
    }
    return $points
}

proc ::chillvt::char::account {folder result points kind} {
    variable statistics
    foreach field {user system wall} {
        if {![::chillvt::is_number [dict get $result $field]]} {
            ::chillvt::fail {RUN FAILED} "no run time was recorded in $folder/time.txt"
        }
    }
    dict incr statistics decks
    dict incr statistics points $points
    set cpu [expr {[dict get $result user] + [dict get $result system]}]
    dict set statistics cpu [expr {[dict get $statistics cpu] + $cpu}]
    dict set statistics wall [expr {[dict get $statistics wall] + [dict get $result wall]}]
    # a table's later passes rerun points that it counts once
    if {$kind in {table rerun}} {
        dict incr statistics table_decks
        dict incr statistics table_points [expr {$kind eq "table" ? $points : 0}]
        dict set statistics table_cpu [expr {[dict get $statistics table_cpu] + $cpu}]
    }

    # by cell
    set cell [folder_cell $folder]
    if {![dict exists $statistics cells $cell]} {
        dict set statistics cells $cell [dict create decks 0 cpu 0.0 table_points 0 table_cpu 0.0]
    }
    set figures [dict get $statistics cells $cell]
    dict incr figures decks
    dict set figures cpu [expr {[dict get $figures cpu] + $cpu}]
    if {$kind in {table rerun}} {
        dict incr figures table_points [expr {$kind eq "table" ? $points : 0}]
        dict set figures table_cpu [expr {[dict get $figures table_cpu] + $cpu}]
    }
    dict set statistics cells $cell $figures
}

# the cell of a run folder, runs/CORNER/CELL/..., or other for a folder elsewhere
proc ::chillvt::char::folder_cell {folder} {
    set parts [file split $folder]
    set position [lsearch -exact $parts runs]
    if {$position < 0 || [llength $parts] < $position + 3} {
        return other
    }
    return [lindex $parts $position+2]
}

# derived values of one point, or a reason why it failed; a three-state arc's
# values depend on the cell and side state of the point
proc ::chillvt::char::point_values {arc corner measured {cell ""} {state ""}} {
    variable settled_share
    if {[dict get $arc type] ne "combinational"} {
        if {$cell eq ""} {
            ::chillvt::fail {ARC STATE} "a point of a [dict get $arc type] arc needs its cell and side state"
        }
        return [three_state_values $cell $arc $state $corner $measured]
    }
    set vdd [dict get $corner vdd]
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    set values [dict create]
    foreach number {1 2} edge [output_edges [dict get $arc sense]] {
        set settled [dict get $measured settled$number]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs($settled - $rail) > $settled_share * $vdd} {
            return [list failed "output at [format %.4g $settled] V, not settled at the end of edge $number"]
        }
        set transition [expr {([dict get $measured second$number] - [dict get $measured first$number]) / $derate}]
        if {$transition <= 0} {
            return [list failed "transition of edge $number is not positive"]
        }
        dict set values cell_$edge [expr {[dict get $measured delay$number] * 1e9}]
        dict set values ${edge}_transition [expr {$transition * 1e9}]
    }
    return [list values $values]
}

proc ::chillvt::char::three_state_values {cell arc state corner measured} {
    variable settled_share
    variable released_share
    variable on_off_ratio
    variable disable_final_share
    set vdd [dict get $corner vdd]
    set driven [::chillvt::cell::driven_level $cell $arc $state]
    set table [lindex [state_tables $cell $arc $state] 0]
    if {[dict get $arc type] eq "three_state_disable"} {
        set on [dict get $measured on]
        set off [dict get $measured off]
        if {($driven && $on <= 0) || (!$driven && $on >= 0)} {
            return [list failed "holding current [format %.4g $on] A before the edge flows the wrong way"]
        }
        if {abs($on) <= $on_off_ratio * abs($off)} {
            return [list failed "on current [format %.4g $on] A is not [format %g $on_off_ratio] times the off current [format %.4g $off] A"]
        }
        if {abs([dict get $measured final]) > $disable_final_share * abs($on)} {
            return [list failed "holding current [format %.4g [dict get $measured final]] A at the end, not below [format %g $disable_final_share] of its on value"]
        }
        return [list values [dict create $table [expr {[dict get $measured delay] * 1e9}]]]
    }

    set held [expr {$driven ? 0.0 : $vdd}]
    if {abs([dict get $measured released] - $held) > $released_share * $vdd} {
        return [list failed "output at [format %.4g [dict get $measured released]] V when the edge starts, not at the held rail"]
    }
    set rail [expr {$driven ? $vdd : 0.0}]
    if {abs([dict get $measured settled] - $rail) > $settled_share * $vdd} {
        return [list failed "output at [format %.4g [dict get $measured settled]] V, not settled at the end of the edge"]
    }
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    set transition [expr {([dict get $measured second] - [dict get $measured first]) / $derate}]
    if {$transition <= 0} {
        return [list failed "transition is not positive"]
    }
    set edge [expr {$driven ? "rise" : "fall"}]
    return [list values [dict create cell_$edge [expr {[dict get $measured delay] * 1e9}] \
        ${edge}_transition [expr {$transition * 1e9}]]]
}

# The starting grid of an arc: the kit's at the corner whose Liberty the kit
# ships, and elsewhere the estimated transition index of the cells built with
# it and the kit's load index. The cell script's extra points join either.
proc ::chillvt::char::grid {cell arc corner cells} {
    lassign [::chillvt::cell::grid $cell $arc] index1 index2
    if {[dict get $corner name] ne $::chillvt::kit::header_corner} {
        set index1 [::chillvt::estimate::transition_index $corner $cells]
        set extra [dict get [::chillvt::cell::get $cell] index_1]
        if {[dict exists $extra [dict get $arc output]]} {
            set index1 [lsort -real -unique [concat $index1 [dict get $extra [dict get $arc output]]]]
        }
    }
    if {[dict get $arc type] eq "three_state_disable"} {
        # a disable table has one load, the first of the index, whose charge sets the lag's lead
        set index2 [lrange $index2 0 0]
    }
    return [list $index1 $index2]
}

proc ::chillvt::char::short {cell} {
    return [string map {sky130_fd_sc_hd__ ""} $cell]
}

# one job a side-state table of every arc of the cells
proc ::chillvt::char::arc_jobs {cells corner} {
    set jobs {}
    foreach cell $cells {
        set definition [::chillvt::cell::get $cell]
        foreach arc [dict get $definition arcs] arcnumber [lsearch -all [dict get $definition arcs] *] {
            lassign [grid $cell $arc $corner $cells] index1 index2
            foreach state [dict get $arc states] {
                set folder [::chillvt::build [::chillvt::option runs] [dict get $corner name] [short $cell] \
                    [dict get $arc output]_[dict get $arc related]_[dict get $arc sense]_[::chillvt::cell::state_name $state]]
                set pending {}
                set grid [dict create]
                foreach transition $index1 i [lsearch -all $index1 *] {
                    foreach load $index2 j [lsearch -all $index2 *] {
                        lappend pending [list p${i}_$j $transition $load [settle_time $cell $arc $state $corner $transition $load]]
                        dict set grid [list $transition $load] p${i}_$j
                    }
                }
                lappend jobs [dict merge [dict create cell $cell arc $arc arcnumber $arcnumber state $state \
                    tables [state_tables $cell $arc $state] index1 $index1 index2 $index2 base $folder grid $grid] \
                    [run_fields $pending $folder]]
            }
        }
    }
    return $jobs
}

# Runs batches of points under the step rule, every batch's pass in one pool.
# batches is name -> {folder FOLDER points POINTS measures NAMES kind KIND
# later KIND ?first RESULT? ?transient_measures {NAMES ...}?}. Each point is a
# dict with its tag and steps, the maximum step in s of each of its
# transients. kind names the first pass and later the passes after it for the
# cost figures, and first is the finished run of a first pass that the caller
# ran in its own pool. deck is called as
# {*}$deck NAME POINTS and returns {DECK FILES}. judge is called as {*}$judge
# NAME POINT STATUS DATA, with STATUS and DATA as parse_log gives them, and
# returns a dict whose verdict is one of these:
#   values: the point passed with values, its output edge in s of each
#       transient is edges, and rerun is the point as a finer step reruns it
#   retry: the point runs again as point, at most retries times
#   failed: the point is lost for reason
# A point whose step was coarser than 1/step_check of an edge runs again at
# 1/step_rerun of it, at most step_reruns times. Where the batch names the
# measures of each transient, the rerun point's kept lists the numbers of the
# transients whose step was fine, which the deck leaves out and whose measures
# the judge carries over. others are folders that run in
# the first pass's pool. Returns {OUTCOME OTHER_RESULTS}, OUTCOME being name ->
# {found {TAG {values VALUES point POINT}} lost {TAG REASON} cpu CPU}.
proc ::chillvt::char::step_runs {batches deck judge {retries 0} {others {}}} {
    variable step_reruns
    variable step_check
    variable statistics
    set outcome [dict create]
    set pending [dict create]
    set counts [dict create]
    dict for {name batch} $batches {
        dict set outcome $name [dict create found {} lost {} cpu 0.0]
        dict set pending $name [dict get $batch points]
    }
    set other_results [dict create]

    # a point runs once, and once more for each retry and each step rerun
    for {set pass 0} {$pass <= $retries + $step_reruns} {incr pass} {
        set runs [dict create]
        set folders {}
        dict for {name batch} $batches {
            if {![llength [dict get $pending $name]]} {
                continue
            }
            set folder [pass_folder [dict get $batch folder] $pass]
            if {$pass == 0 && [dict exists $batch first]} {
                dict set runs $name [list $folder [dict get $batch first]]
                continue
            }
            lassign [{*}$deck $name [dict get $pending $name]] text files
            ::chillvt::spice::prepare $folder $text $files
            lappend folders $folder
            dict set runs $name [list $folder {}]
        }
        if {$pass == 0} {
            lappend folders {*}$others
        }
        if {![llength $folders] && ![dict size $runs]} {
            break
        }
        set results [dict create]
        if {[llength $folders]} {
            set results [::chillvt::spice::run $folders]
        }
        if {$pass == 0} {
            set other_results [dict filter $results script {folder result} {expr {$folder in $others}}]
        }

        dict for {name run} $runs {
            lassign $run folder result
            set batch [dict get $batches $name]
            if {$result eq ""} {
                set result [dict get $results $folder]
                dict set outcome $name cpu [expr {[dict get $outcome $name cpu] + [dict get $result user] + [dict get $result system]}]
            }
            set tags [lmap point [dict get $pending $name] {dict get $point tag}]
            # measures of kept transients
            set omitted [dict create]
            foreach point [dict get $pending $name] {
                if {[dict exists $point kept] && [llength [dict get $point kept]]} {
                    dict set omitted [dict get $point tag] [concat {*}[lmap number [dict get $point kept] {
                        lindex [dict get $batch transient_measures] $number-1
                    }]]
                }
            }
            set points [run_points $folder $result $tags [dict get $batch measures] \
                [dict get $batch [expr {$pass ? "later" : "kind"}]] $omitted]
            set again {}
            set retried {}
            set recovered {}
            set lost {}
            foreach point [dict get $pending $name] {
                set tag [dict get $point tag]
                lassign [expr {[dict exists $counts $name $tag] ? [dict get $counts $name $tag] : {0 0}}] failed reruns
                set verdict [{*}$judge $name $point {*}[dict get $points $tag]]
                switch -- [dict get $verdict verdict] {
                    retry - failed {
                        dict set counts $name $tag [list [incr failed] $reruns]
                        if {[dict get $verdict verdict] eq "failed" || $failed > $retries} {
                            dict set outcome $name lost $tag [dict get $verdict reason]
                            lappend lost "$tag: [dict get $verdict reason]"
                        } else {
                            dict incr statistics retries
                            lappend again [dict get $verdict point]
                            lappend retried "$tag: [dict get $verdict reason]"
                        }
                        continue
                    }
                    values {
                        if {$failed} {
                            lappend recovered $tag
                        }
                    }
                    default {
                        ::chillvt::fail {STEP INPUT} "$tag: the judge gave no verdict that the runner knows, [dict get $verdict verdict]"
                    }
                }

                # step against the measured edges
                set finer [finer_steps [dict get $point steps] [dict get $verdict edges]]
                if {![llength $finer]} {
                    dict set outcome $name found $tag [dict create values [dict get $verdict values] point $point]
                } elseif {$reruns >= $step_reruns} {
                    dict set outcome $name lost $tag "a step of\
                        [::chillvt::spice::number [tcl::mathfunc::max {*}[dict get $point steps]]] s is still coarser\
                        than 1/[format %g $step_check] of the edges it measured after $reruns reruns"
                    lappend lost "$tag: [dict get $outcome $name lost $tag]"
                } else {
                    dict incr statistics step_reruns
                    dict set counts $name $tag [list $failed [incr reruns]]
                    set rerun [dict replace [dict get $verdict rerun] steps $finer]
                    # transients already fine
                    if {[dict exists $batch transient_measures]} {
                        dict set rerun kept [lmap step [dict get $point steps] value $finer number [lsearch -all $finer *] {
                            expr {$value == $step ? $number + 1 : [continue]}
                        }]
                    }
                    lappend again $rerun
                }
            }
            if {[llength $retried]} {
                ::chillvt::log "$folder: [llength $retried] points to retry, first [lindex $retried 0]"
            }
            if {[llength $recovered]} {
                ::chillvt::log "$folder: retry passed for [join $recovered {, }]"
            }
            if {[llength $lost]} {
                ::chillvt::log "$folder: [llength $lost] points failed, first [lindex $lost 0]"
            }
            dict set pending $name $again
        }
    }

    dict for {name points} $pending {
        foreach point $points {
            dict set outcome $name lost [dict get $point tag] \
                "still pending after [expr {$retries + $step_reruns + 1}] passes"
        }
    }
    return [list $outcome $other_results]
}

# Runs the pending points of every job through step_runs. A point that fails
# is retried with a longer settling time. Pass N of a job runs in its folder's
# passN. Other folders run in the pool of the first pass, and their results
# come back too. kind is table or check, and the later passes of a table add
# CPU to the table's cost but no points. Each job keeps the steps and the
# stops that each of its points ran at, tag -> steps and tag -> stops, and the
# first run's measures of each rerun point, tag -> settled. Returns {JOBS
# OTHERS}.
proc ::chillvt::char::run_tables {jobs corner {others {}} {kind table}} {
    variable retries
    variable transient_measures
    set batches [dict create]
    foreach job $jobs number [lsearch -all $jobs *] {
        set points {}
        foreach entry [dict get $job pending] {
            lassign $entry tag transition load settle steps stops
            set point [dict create tag $tag transition $transition load $load settle $settle steps $steps stops $stops \
                window [expr {![llength $steps]}]]
            if {![llength $steps]} {
                dict set point steps [window_steps [dict get $job arc] $transition $settle]
            }
            if {[llength $stops]} {
                dict set point settled [dict get $job settled $tag]
            }
            lappend points $point
        }
        dict set batches $number [dict create folder [dict get $job folder] points $points \
            measures [arc_measures [dict get $job arc]] kind $kind later [expr {$kind eq "table" ? "rerun" : $kind}]]
        if {[dict get $job arc type] eq "combinational"} {
            dict set batches $number transient_measures $transient_measures
        }
    }
    lassign [step_runs $batches [list ::chillvt::char::table_deck $jobs $corner] \
        [list ::chillvt::char::table_judge $jobs $corner] $retries $others] outcome other_results

    set updated {}
    set failed {}
    foreach job $jobs number [lsearch -all $jobs *] {
        set result [dict get $outcome $number]
        dict set job cpu [expr {[dict get $job cpu] + [dict get $result cpu]}]
        dict for {tag found} [dict get $result found] {
            set point [dict get $found point]
            dict set job found $tag [dict get $found values]
            dict set job steps $tag [dict get $point steps]
            dict set job stops $tag [dict get $point stops]
            if {[dict exists $point settled]} {
                dict set job settled $tag [dict get $point settled]
            }
        }
        dict for {tag reason} [dict get $result lost] {
            dict set job lost $tag "$tag: $reason"
        }
        dict set job pending {}
        if {[dict size [dict get $job lost]]} {
            lappend failed "[short [dict get $job cell]] [dict get $job arc related] to [dict get $job arc output]\
                state [::chillvt::cell::state_name [dict get $job state]]: [dict size [dict get $job lost]]\
                points, [lindex [dict values [dict get $job lost]] 0]"
        }
        lappend updated $job
    }
    if {[llength $failed]} {
        ::chillvt::fail {TABLE FAILED} "tables failed after $retries retries at [dict get $corner name]:\n[join $failed \n]"
    }
    return [list $updated $other_results]
}

# the deck of the points of job number name, as step_runs asks for it
proc ::chillvt::char::table_deck {jobs corner name points} {
    set job [lindex $jobs $name]
    set cell [dict get $job cell]
    set entries [lmap point $points {
        list [dict get $point tag] [dict get $point transition] [dict get $point load] [dict get $point settle] \
            [dict get $point steps] [dict get $point stops] [expr {[dict exists $point kept] ? [dict get $point kept] : {}}]
    }]
    return [list [arc_deck $cell [dict get $job arc] [dict get $job state] $corner $entries] \
        [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]]
}

# The verdict on one point of job number name, for step_runs. A point that
# fails runs again over a window widen times longer, and a point at the
# window's steps takes the new window's steps. A rerun at a finer step ends
# after its edge, so its output settled in the first run's window. A rerun
# takes the measures of the transients that it kept from the run before.
proc ::chillvt::char::table_judge {jobs corner name point status data} {
    variable widen
    variable retry_step
    variable transient_measures
    set job [lindex $jobs $name]
    set arc [dict get $job arc]

    # carried measures
    if {$status eq "values" && [dict exists $point kept]} {
        foreach number [dict get $point kept] {
            foreach measure [lindex $transient_measures $number-1] {
                dict set data $measure [dict get $point carried $measure]
            }
        }
    }
    set measured $data
    if {$status eq "values" && [llength [dict get $point stops]]} {
        set data [dict merge $data [dict filter [dict get $point settled] key settled*]]
    }
    if {$status eq "values"} {
        lassign [point_values $arc $corner $data [dict get $job cell] [dict get $job state]] status data
    }
    if {$status ne "values"} {
        set settle [expr {[dict get $point settle] * $widen}]
        set retry [dict replace $point settle $settle stops {} kept {}]
        if {[dict get $point window]} {
            dict set retry steps [window_steps $arc [dict get $point transition] $settle]
        } else {
            dict set retry steps [lmap step [dict get $point steps] {expr {$retry_step * $step}}]
        }
        return [dict create verdict retry reason $data point $retry]
    }
    set rerun [dict replace $point window 0 carried $measured \
        stops [rerun_stops $arc $measured [dict get $point transition] [dict get $point settle] [dict get $corner name]]]
    if {![llength [dict get $point stops]]} {
        dict set rerun settled $measured
    }
    return [dict create verdict values values $data edges [point_edges $arc $measured [dict get $point transition]] \
        rerun $rerun]
}

# The values of the combinational points tags of a finished run that no step
# rule touches, tag -> values. A point that fails stops the caller.
proc ::chillvt::char::run_values {folder result tags arc corner} {
    variable measures
    set values [dict create]
    dict for {tag point} [run_points $folder $result $tags $measures check] {
        lassign $point status data
        if {$status eq "values"} {
            lassign [point_values $arc $corner $data] status data
        }
        if {$status ne "values"} {
            ::chillvt::fail {RUN FAILED} "$folder $tag: $data"
        }
        dict set values $tag $data
    }
    return $values
}

# The fields of a job that run_tables reads and fills, for points pending in
# folder, with nothing found yet. A job also names its cell, arc, arcnumber
# and state.
proc ::chillvt::char::run_fields {pending folder} {
    return [dict create pending $pending folder $folder found {} lost {} steps {} stops {} settled {} cpu 0.0]
}

proc ::chillvt::char::pass_folder {folder pass} {
    return [expr {$pass ? [file join $folder pass$pass] : $folder}]
}

# the four tables of one job on its grid, each point found by its values
proc ::chillvt::char::job_tables {job} {
    set tables [dict create]
    foreach name [dict get $job tables] {
        set rows {}
        foreach transition [dict get $job index1] {
            set row {}
            foreach load [dict get $job index2] {
                set key [list $transition $load]
                if {![dict exists $job grid $key] || ![dict exists $job found [dict get $job grid $key]]} {
                    ::chillvt::fail {TABLE MISSING} "[short [dict get $job cell]] [dict get $job arc related] to\
                        [dict get $job arc output] has no point at $transition ns, $load pF"
                }
                lappend row [dict get $job found [dict get $job grid $key] $name]
            }
            lappend rows $row
        }
        dict set tables $name $rows
    }
    return $tables
}

# Each table of one arc as the pointwise worst over the side states that give
# it, and at each point the position in jobs of the state that was worst.
# Returns {TABLES WORST}.
proc ::chillvt::char::worst_over_states {jobs} {
    set names {}
    foreach job $jobs {
        foreach name [dict get $job tables] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set tables [dict create]
    set worst [dict create]
    foreach name $names {
        set giving [lsearch -all [lmap job $jobs {expr {$name in [dict get $job tables]}}] 1]
        lassign [::chillvt::function::worst [lmap position $giving {dict get [job_tables [lindex $jobs $position]] $name}]] rows indices
        dict set tables $name $rows
        dict set worst $name [lmap row $indices {lmap index $row {lindex $giving $index}}]
    }
    return [list $tables $worst]
}

# The worst value of each table at each point over the side states of an arc,
# from the jobs of those states that run_tables returns. Returns tag -> table -> value.
proc ::chillvt::char::worst_found {jobs} {
    set worst [dict create]
    foreach job $jobs {
        dict for {tag values} [dict get $job found] {
            dict for {table value} $values {
                if {![dict exists $worst $tag $table] || $value > [dict get $worst $tag $table]} {
                    dict set worst $tag $table $value
                }
            }
        }
    }
    return $worst
}

# timing groups: each table is the pointwise worst over the arc's side states
proc ::chillvt::char::timing_groups {cell jobs} {
    set definition [::chillvt::cell::get $cell]
    set groups {}
    foreach arc [dict get $definition arcs] arcnumber [lsearch -all [dict get $definition arcs] *] {
        set mine {}
        foreach job $jobs {
            if {[dict get $job cell] eq $cell && [dict get $job arcnumber] == $arcnumber} {
                lappend mine $job
            }
        }
        if {![llength $mine]} {
            ::chillvt::fail {TABLE MISSING} "$cell arc [dict get $arc related] to [dict get $arc output] has no table"
        }
        set states [lmap job $mine {dict get $job state}]
        lassign [worst_over_states $mine] tables worst
        lappend groups [dict create output [dict get $arc output] related [dict get $arc related] \
            sense [dict get $arc sense] type [dict get $arc type] arcnumber $arcnumber states $states \
            index1 [dict get [lindex $mine 0] index1] index2 [dict get [lindex $mine 0] index2] \
            tables $tables worst $worst]
    }
    return $groups
}

# every input state in binary order, first input most significant
proc ::chillvt::char::input_states {inputs} {
    set states {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        foreach pin $inputs position [lsearch -all $inputs *] {
            dict set state $pin [expr {($code >> ($count - 1 - $position)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# alterparam lines that hold each input at its level, 0 or 1
proc ::chillvt::char::alter_levels {inputs levels vdd} {
    set lines {}
    foreach pin $inputs {
        set level [expr {[dict get $levels $pin] * $vdd}]
        append lines "alterparam start_$pin=$level\nalterparam end_$pin=$level\n"
    }
    return $lines
}

# the first arc of a cell with a side state whose fields hold the values given
proc ::chillvt::char::first_arc {cell fields} {
    foreach arc [dict get [::chillvt::cell::get $cell] arcs] {
        if {![llength [dict get $arc states]]} {
            continue
        }
        set match 1
        dict for {key value} $fields {
            if {[dict get $arc $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            return $arc
        }
    }
    ::chillvt::fail {PIN STATE} "[short $cell] has no arc of [join [dict values $fields]] with a side state"
}

# The control lines of one charge point: the source on its pin ramps up and
# then down, each edge a transient of its own, with the other pins at their
# levels. The point's node is the one whose edge sets the step.
proc ::chillvt::char::charge_text {point} {
    set thresholds [::chillvt::kit::thresholds]
    set vdd [dict get $point vdd]
    set settle [dict get $point settle]
    set values [dict create LEVELS [dict get $point levels] TAG [dict get $point tag] PIN [dict get $point pin] VDD $vdd \
        NODE [dict get $point node] CLOAD [::chillvt::spice::number [expr {[dict get $point load] * 1e-12}]] \
        SETTLE [::chillvt::spice::number $settle] \
        LOWER [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_rise] / 100.0}] \
        UPPER [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}] \
        THRESHOLD1 [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}] \
        THRESHOLD2 [expr {$vdd * [dict get $thresholds input_threshold_pct_fall] / 100.0}] \
        FAR1 [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}] \
        FAR2 [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_fall] / 100.0}]]
    foreach number {1 2} edge {rise fall} step [dict get $point steps] {
        set input [ramp [dict get $point transition] $edge [dict get $point corner]]
        set stop [expr {10e-12 + $input + $settle}]
        dict set values [string toupper $edge] [::chillvt::spice::number $input]
        dict set values STOP$number [::chillvt::spice::number $stop]
        dict set values STEP$number [::chillvt::spice::number $step]
        dict set values END$number [::chillvt::spice::number [expr {$stop + 10 * $step}]]
    }
    return [::chillvt::spice::fill [::chillvt::spice::template capacitance.sp] $values]
}

# A charge point with its text, at the window's step of each edge. node is the
# output that the input edge moves, or the pin itself where it moves no output.
proc ::chillvt::char::charge_point {tag pin node levels corner transition load settle} {
    variable steps
    set vdd [dict get $corner vdd]
    set corner_name [dict get $corner name]
    set point [dict create tag $tag pin $pin node $node levels $levels vdd $vdd corner $corner_name transition $transition \
        load $load settle $settle steps [lmap edge {rise fall} {expr {([linear_ramp $transition $edge] + $settle) / $steps}}]]
    dict set point text [charge_text $point]
    return $point
}

# capacitance of each input: the first side state of its first arc, the middle
# transition of that arc's grid and its smallest load
proc ::chillvt::char::capacitance_points {cell corner cells} {
    set definition [::chillvt::cell::get $cell]
    set inputs [dict get $definition inputs]
    set vdd [dict get $corner vdd]
    set points {}
    foreach pin $inputs {
        set chosen [first_arc $cell [dict create related $pin]]
        lassign [grid $cell $chosen $corner $cells] index1 index2
        set transition [lindex $index1 [expr {[llength $index1] / 2}]]
        set load [lindex $index2 0]
        set state [lindex [dict get $chosen states] 0]
        set levels [dict create]
        foreach other $inputs {
            dict set levels $other [expr {$other eq $pin ? 0 : [dict get $state $other]}]
        }
        set settle [settle_time $cell $chosen $state $corner $transition $load]
        # an edge that disables a three-state output moves no output, so the pin's own edge sets the step
        set node [expr {[dict get $chosen type] eq "combinational" ? [dict get $chosen output] : $pin}]
        lappend points [dict merge [charge_point c_$pin $pin $node [alter_levels $inputs $levels $vdd] \
            $corner $transition $load $settle] [dict create state $state]]
    }
    return $points
}

proc ::chillvt::char::leakage_points {cell corner} {
    set inputs [dict get [::chillvt::cell::get $cell] inputs]
    set points {}
    foreach state [input_states $inputs] {
        set tag l_[::chillvt::cell::state_name $state]
        lappend points [dict create tag $tag state $state text [::chillvt::spice::fill \
            [::chillvt::spice::template leakage.sp] [dict create LEVELS [alter_levels $inputs $state [dict get $corner vdd]] \
            TAG $tag VDD [dict get $corner vdd]]]]
    }
    return $points
}

proc ::chillvt::char::pins_deck {cell corner points} {
    variable reltol
    set definition [::chillvt::cell::get $cell]
    set inputs [dict get $definition inputs]
    set levels {}
    foreach pin $inputs {
        lappend levels start_$pin=0 end_$pin=0
    }
    set loads {}
    foreach output [dict get $definition outputs] {
        append loads "cload_$output $output 0 {cload}\n"
    }
    return [::chillvt::spice::fill [::chillvt::spice::template pins.sp] [dict create \
        CELL $cell CORNER [dict get $corner name] \
        MODELS [::chillvt::kit::cell_models [::chillvt::kit::section [dict get $corner process]] [list $cell]] RELTOL $reltol \
        TEMP [dict get $corner temperature] VDD [dict get $corner vdd] \
        LEVELS ".param [join $levels { }]" SOURCES [source_lines $inputs [dict get $corner name]] \
        PORTS [dict get $definition ports] LOADS $loads \
        POINTS [join [lmap point $points {dict get $point text}] ""]]]
}

# The capacitance points of each three-state output, one for every input
# state that turns its driver off, at the middle transition of its enable
# arc's grid. A source on the output takes the place of a load.
proc ::chillvt::char::output_capacitance_points {cell corner cells} {
    set definition [::chillvt::cell::get $cell]
    set inputs [dict get $definition inputs]
    set vdd [dict get $corner vdd]
    set points {}
    dict for {output text} [dict get $definition three_state] {
        set enable [first_arc $cell [dict create output $output type three_state_enable]]
        lassign [grid $cell $enable $corner $cells] index1 index2
        set transition [lindex $index1 [expr {[llength $index1] / 2}]]
        set settle [settle_time $cell $enable [lindex [dict get $enable states] 0] $corner $transition [lindex $index2 0]]
        set condition [::chillvt::function::parse $text]
        foreach state [input_states $inputs] {
            if {![::chillvt::function::evaluate $condition $state]} {
                continue
            }
            set tag c_${output}_[::chillvt::cell::state_name $state]
            lappend points [dict merge [charge_point $tag $output $output [alter_levels $inputs $state $vdd] \
                $corner $transition 0 $settle] [dict create state $state]]
        }
    }
    return $points
}

proc ::chillvt::char::output_capacitance_deck {cell corner points} {
    variable reltol
    set definition [::chillvt::cell::get $cell]
    set pins [concat [dict get $definition inputs] [dict keys [dict get $definition three_state]]]
    set levels {}
    foreach pin $pins {
        lappend levels start_$pin=0 end_$pin=0
    }
    return [::chillvt::spice::fill [::chillvt::spice::template output_capacitance.sp] [dict create \
        CELL $cell OUTPUT [join [dict keys [dict get $definition three_state]] { }] CORNER [dict get $corner name] \
        MODELS [::chillvt::kit::cell_models [::chillvt::kit::section [dict get $corner process]] [list $cell]] \
        RELTOL $reltol TEMP [dict get $corner temperature] VDD [dict get $corner vdd] \
        LEVELS ".param [join $levels { }]" SOURCES [source_lines $pins [dict get $corner name]] PORTS [dict get $definition ports] \
        POINTS [join [lmap point $points {dict get $point text}] ""]]]
}

# Runs the output capacitance decks of the cells with three-state outputs and
# keeps each output's capacitance, the mean over its off states and both
# edges, for the benches of its tables. Returns cell -> output -> figures.
proc ::chillvt::char::output_capacitances {cells corner} {
    set runs [dict create]
    foreach cell $cells {
        if {![dict size [dict get [::chillvt::cell::get $cell] three_state]]} {
            continue
        }
        set points [output_capacitance_points $cell $corner $cells]
        set folder [::chillvt::build [::chillvt::option runs] [dict get $corner name] [short $cell] output_capacitance]
        ::chillvt::spice::prepare $folder [output_capacitance_deck $cell $corner $points] \
            [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]
        dict set runs $cell [list $folder $points]
    }
    if {![dict size $runs]} {
        return {}
    }
    set results [::chillvt::spice::run [lmap {cell run} $runs {lindex $run 0}]]
    set finished [dict create]
    dict for {cell run} $runs {
        lassign $run folder points
        dict set finished $cell [list $folder [dict get $results $folder] $points ::chillvt::char::output_capacitance_deck]
    }
    set charges [charge_measures $finished $corner]
    set figures [dict create]
    dict for {cell run} $runs {
        lassign $run folder points
        set measured [dict get $charges $cell]
        set found [dict create]
        foreach point $points {
            set figures_of_point [charge_capacitance $cell $corner $point [dict get $measured [dict get $point tag]]]
            dict lappend found [dict get $point pin] [list [dict get $figures_of_point rise] [dict get $figures_of_point fall]]
        }
        dict for {output pairs} $found {
            set rise [expr {[::tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / [llength $pairs]}]
            set fall [expr {[::tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / [llength $pairs]}]
            set capacitance [expr {($rise + $fall) / 2}]
            set_output_capacitance [dict get $corner name] $cell $output $capacitance
            set mine [lmap point $points {expr {[dict get $point pin] eq $output ? $point : [continue]}}]
            dict set figures $cell $output [dict create capacitance $capacitance rise_capacitance $rise \
                fall_capacitance $fall states [lmap point $mine {dict get $point state}] \
                transition [dict get [lindex $mine 0] transition]]
        }
    }
    return $figures
}

# Rise and fall capacitance in pF of one charge point over the full swing,
# and as a driver's load: the mean of the charges to the input threshold and
# to the far slew threshold, each over its part of the swing. The second
# holds the charge that a receiver takes as its own output moves, which
# lengthens the transition that its driver hands on.
proc ::chillvt::char::charge_capacitance {cell corner point measured} {
    set vdd [dict get $corner vdd]
    set thresholds [::chillvt::kit::thresholds]
    lassign $measured status data
    if {$status ne "values"} {
        ::chillvt::fail {PIN FAILED} "$cell at [dict get $corner name], [dict get $point tag]: $data"
    }
    foreach name {charge1 charge2 half1 half2 far_charge1 far_charge2} {
        if {![dict exists $data $name] || ![::chillvt::is_number [dict get $data $name]]} {
            ::chillvt::fail {PIN FAILED} "$cell at [dict get $corner name], [dict get $point tag]: no measure $name"
        }
    }

    # charge over each swing
    set rise [expr {-[dict get $data charge1] / $vdd * 1e12}]
    set fall [expr {[dict get $data charge2] / $vdd * 1e12}]
    set rise_swing [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}]
    set fall_swing [expr {$vdd * (1.0 - [dict get $thresholds input_threshold_pct_fall] / 100.0)}]
    set rise_far_swing [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}]
    set fall_far_swing [expr {$vdd * (1.0 - [dict get $thresholds slew_lower_threshold_pct_fall] / 100.0)}]
    set rise_threshold [expr {-[dict get $data half1] / $rise_swing * 1e12}]
    set fall_threshold [expr {[dict get $data half2] / $fall_swing * 1e12}]
    set rise_far [expr {-[dict get $data far_charge1] / $rise_far_swing * 1e12}]
    set fall_far [expr {[dict get $data far_charge2] / $fall_far_swing * 1e12}]
    foreach value [list $rise $fall $rise_threshold $fall_threshold $rise_far $fall_far] {
        if {$value <= 0} {
            ::chillvt::fail {PIN FAILED} "$cell pin [dict get $point pin]: charge over swing is not positive ($rise, $fall, $rise_threshold, $fall_threshold, $rise_far, $fall_far pF)"
        }
    }
    return [dict create rise $rise fall $fall rise_threshold $rise_threshold fall_threshold $fall_threshold \
        rise_far $rise_far fall_far $fall_far rise_load [expr {($rise_threshold + $rise_far) / 2}] \
        fall_load [expr {($fall_threshold + $fall_far) / 2}]]
}

proc ::chillvt::char::pins_folder {cell corner} {
    return [::chillvt::build [::chillvt::option runs] [dict get $corner name] [short $cell] pins]
}

proc ::chillvt::char::prepare_pins {cell corner cells} {
    set points [concat [capacitance_points $cell $corner $cells] [leakage_points $cell $corner]]
    set folder [pins_folder $cell $corner]
    ::chillvt::spice::prepare $folder [pins_deck $cell $corner $points] \
        [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]
    return [list $folder $points]
}

# The measures of the charge points of finished runs. Every point whose step
# was coarse against the edge of its node runs again at a finer step, in a deck
# of the cell's coarse points alone. runs is cell -> {FOLDER RESULT POINTS
# DECK}, DECK being the command that writes a deck of charge points for a cell
# and corner. Points without steps are not charge points and are left out.
# Returns cell -> tag -> {STATUS DATA}, as parse_log.
proc ::chillvt::char::charge_measures {runs corner} {
    variable charge_measures
    set batches [dict create]
    dict for {cell run} $runs {
        lassign $run folder result points
        dict set batches $cell [dict create folder $folder first $result measures $charge_measures kind pins later pins \
            points [lmap point $points {expr {[dict exists $point steps] ? $point : [continue]}}]]
    }
    lassign [step_runs $batches [list ::chillvt::char::charge_deck $runs $corner] ::chillvt::char::charge_judge] outcome
    set measured [dict create]
    dict for {cell result} $outcome {
        dict set measured $cell [dict create]
        dict for {tag found} [dict get $result found] {
            dict set measured $cell $tag [list values [dict get $found values]]
        }
        dict for {tag reason} [dict get $result lost] {
            dict set measured $cell $tag [list failed $reason]
        }
    }
    return $measured
}

# a deck of charge points of one cell, as step_runs asks for it
proc ::chillvt::char::charge_deck {runs corner cell points} {
    set deck [lindex [dict get $runs $cell] 3]
    set points [lmap point $points {dict replace $point text [charge_text $point]}]
    return [list [{*}$deck $cell $corner $points] [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]]
}

proc ::chillvt::char::charge_judge {cell point status data} {
    if {$status ne "values"} {
        return [dict create verdict failed reason $data]
    }
    return [dict create verdict values values $data edges [measured_edges $data] rerun $point]
}

# capacitance in pF from charge over swing, from the measures of
# charge_measures; leakage in nW from the log of the pins deck
proc ::chillvt::char::pin_results {cell corner folder points measured} {
    set leaktags [lmap point $points {expr {[string match l_* [dict get $point tag]] ? [dict get $point tag] : [continue]}}]
    set measured [dict merge $measured [::chillvt::spice::parse_log [::chillvt::read_text $folder/run.log] $leaktags {power}]]
    set capacitance [dict create]
    set leakage {}
    foreach point $points {
        set tag [dict get $point tag]
        if {![dict exists $measured $tag]} {
            ::chillvt::fail {PIN FAILED} "$cell at [dict get $corner name], $tag: no measures"
        }
        lassign [dict get $measured $tag] status data
        if {$status ne "values"} {
            ::chillvt::fail {PIN FAILED} "$cell at [dict get $corner name], $tag: $data"
        }
        if {[string match c_* $tag]} {
            set figures [charge_capacitance $cell $corner $point [dict get $measured $tag]]
            dict set capacitance [dict get $point pin] [dict create \
                rise_capacitance [dict get $figures rise_load] fall_capacitance [dict get $figures fall_load] \
                capacitance [expr {([dict get $figures rise] + [dict get $figures fall]) / 2}] state [dict get $point state] \
                transition [dict get $point transition] load [dict get $point load]]
        } else {
            set power [expr {[dict get $data power] * 1e9}]
            if {$power <= 0} {
                ::chillvt::fail {PIN FAILED} "$cell leakage at $tag is not positive: $power nW"
            }
            lappend leakage [list [dict get $point state] $power]
        }
    }
    return [dict create capacitance $capacitance leakage $leakage]
}

# char_cells: every arc table and pin figure of the cells at one corner,
# written to build/tables/CORNER/CELL.tcl
proc ::chillvt::char_cells {cells corner_name} {
    set corner [corner $corner_name]
    foreach cell $cells {
        cell::load $cell
    }
    ::chillvt::kit::liberty $cells

    # three-state outputs first, because their capacitance sets the bench loads
    set outputs [char::output_capacitances $cells $corner]

    # pins decks share the pool with the first round of tables
    set pinruns [dict create]
    foreach cell $cells {
        dict set pinruns $cell [char::prepare_pins $cell $corner $cells]
    }
    set jobs [char::arc_jobs $cells $corner]
    dict incr char::statistics tables [llength $jobs]
    lassign [char::run_tables $jobs $corner [lmap cell $cells {lindex [dict get $pinruns $cell] 0}]] jobs pinresults
    lassign [refine::tables $jobs $corner] jobs refinement

    set finished [dict create]
    dict for {cell run} $pinruns {
        lassign $run folder points
        dict set finished $cell [list $folder [dict get $pinresults $folder] $points ::chillvt::char::pins_deck]
    }
    set charges [char::charge_measures $finished $corner]

    set written {}
    foreach cell $cells {
        lassign [dict get $pinruns $cell] folder points
        set pins [char::pin_results $cell $corner $folder $points [dict get $charges $cell]]
        if {[dict exists $outputs $cell]} {
            dict set pins capacitance [dict merge [dict get $pins capacitance] [dict get $outputs $cell]]
        }
        # a group that misses between grid points after refinement is left out
        set groups {}
        set left_out {}
        foreach group [char::timing_groups $cell $jobs] {
            set record [dict get $refinement [refine::group_name $cell [dict get $group arcnumber]]]
            dict set group refinement $record
            if {[llength [dict get $record misses]]} {
                lappend left_out [dict create key [char::part_key $cell $corner_name $group] \
                    misses [lmap row [dict get $record misses] {refine::miss_text $row}] \
                    measured [dict get $record measured]]
                continue
            }
            lappend groups $group
        }
        set record [dict create cell $cell corner $corner_name groups $groups left_out $left_out \
            capacitance [dict get $pins capacitance] leakage [dict get $pins leakage]]
        set path [build [option tables] $corner_name $cell.tcl]
        write_text $path "$record\n"
        lappend written $path
    }
    return $written
}

# the name of a timing group on the pending list, when it is left out
proc ::chillvt::char::part_key {cell corner_name group} {
    return [format "%s/%s/%s-%s/%s/%s" [short $cell] $corner_name [dict get $group related] \
        [dict get $group output] [dict get $group type] [dict get $group sense]]
}

proc ::chillvt::read_tables {corner_name cell} {
    set path [build [option tables] $corner_name $cell.tcl]
    if {![file exists $path]} {
        fail {TABLE MISSING} "no tables for $cell at $corner_name: $path"
    }
    set record [read_text $path]
    if {[catch {dict size $record}]} {
        fail {TABLE MISSING} "$path is not a tables record"
    }
    foreach key {cell corner groups left_out capacitance leakage} {
        if {![dict exists $record $key]} {
            fail {TABLE MISSING} "$path has no $key"
        }
    }
    foreach {key wanted} [list cell $cell corner $corner_name] {
        if {[dict get $record $key] ne $wanted} {
            fail {TABLE MISSING} "$path holds $key [dict get $record $key], not $wanted"
        }
    }
    return $record
}
