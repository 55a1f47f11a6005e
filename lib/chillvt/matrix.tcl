namespace eval ::chillvt::matrix {
    variable receivers {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor3_4}
    # the heavy load in pF beside the receiver's input on the driver's output
    variable heavy_load 0.02
    # a stage whose table delay misses the driven stage by more than this share stands on signoff/pending
    variable bound 0.05
    # a listed stage's row gives its error within this many percentage points
    variable listed_error_slack 0.5
    # the candidate edges, in the order that the report prints them
    variable candidates {ramp inv_1 median midrange}
    # The chain's source is a ramp of this time in s, 0 to 100%, into two
    # inv_1 stages that shape the driver's input edge.
    variable source_ramp 10e-12
    # The first run of a chain takes its window from the delay estimate, which
    # is several times too long near threshold, at this share of it as its
    # maximum step. It serves to find the edges, and the chain runs again over
    # twice the time to its last edge at the step that they need.
    variable window_steps 200
    # The slowest-input bench has no rerun, so it keeps the finer step.
    variable slowest_steps 2000
    # a run whose step was coarser than a twentieth of an edge runs again at a fortieth of it
    variable step_check 20.0
    variable step_rerun 40.0
    # a chain whose nets have not settled runs again with four times the window, at most twice
    variable retries 2
}

proc ::chillvt::matrix::files {cells} {
    set files [dict create]
    foreach cell [lsort -unique $cells] {
        dict set files $cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]
    }
    return $files
}

proc ::chillvt::matrix::short {cell} {
    return [string map {sky130_fd_sc_hd__ ""} $cell]
}

# each output's first combinational arc, in its first side state
proc ::chillvt::matrix::driver_arcs {cell} {
    set definition [::chillvt::cell::get $cell]
    set arcs {}
    foreach output [dict get $definition outputs] {
        foreach arc [dict get $definition arcs] {
            if {[dict get $arc output] eq $output && [dict get $arc type] eq "combinational"} {
                lappend arcs [dict create cell $cell output $output related [dict get $arc related] \
                    sense [dict get $arc sense] state [lindex [dict get $arc states] 0]]
                break
            }
        }
    }
    return $arcs
}

# the input edge that gives an output edge through an arc of sense
proc ::chillvt::matrix::input_edge {sense output_edge} {
    switch -- $sense {
        positive_unate {return $output_edge}
        negative_unate {return [expr {$output_edge eq "rise" ? "fall" : "rise"}]}
        default {::chillvt::fail {MATRIX ARC} "arc sense $sense is not unate"}
    }
}

# every driver output, edge and load into each receiver pin {pin state}
proc ::chillvt::matrix::stages {drivers receiver_pins} {
    variable receivers
    set stages {}
    foreach cell $drivers {
        foreach arc [driver_arcs $cell] {
            foreach edge {rise fall} {
                foreach load {light heavy} {
                    foreach receiver $receivers {
                        lassign [dict get $receiver_pins $receiver] pin state
                        set name [format %s_%s_%s_%s_%s_%s [short $cell] [dict get $arc output] $edge $load [short $receiver] $pin]
                        lappend stages [dict create name $name driver $arc edge $edge load $load \
                            receiver [dict create cell $receiver pin $pin state $state]]
                    }
                }
            }
        }
    }
    return $stages
}

# the arc of a receiver pin: its one combinational arc, negative unate
proc ::chillvt::matrix::receiver_arc {cell pin} {
    foreach arc [dict get [::chillvt::cell::get $cell] arcs] {
        if {[dict get $arc related] eq $pin && [dict get $arc type] eq "combinational"} {
            return $arc
        }
    }
    ::chillvt::fail {MATRIX ARC} "[short $cell] has no arc from $pin"
}

proc ::chillvt::matrix::instance_line {name cell pins} {
    set ports [dict get [::chillvt::kit::subcircuit $cell] ports]
    return "x$name [join [lmap port $ports {expr {[dict exists $pins $port] ? [dict get $pins $port] : $port}}]] $cell"
}

# side inputs of an instance, each on a net of its own held by a source
proc ::chillvt::matrix::side_pins {instance state vdd pins_var lines_var} {
    upvar $pins_var pins $lines_var lines
    dict for {pin level} $state {
        dict set pins $pin ${instance}_$pin
        lappend lines "v${instance}_$pin ${instance}_$pin 0 [expr {$level ? $vdd : 0}]"
    }
}

proc ::chillvt::matrix::deck_header {title corner cells} {
    set vdd [dict get $corner vdd]
    set models [::chillvt::kit::cell_models [::chillvt::kit::section [dict get $corner process]] $cells]
    return [list "* chillvt driver matrix: $title, corner [dict get $corner name]" ".include \"$models\"" \
        {*}[lmap cell $cells {format ".include \"%s.sp\"" $cell}] ".option scale=1e-6" \
        ".option klu method=gear reltol=$::chillvt::char::reltol chgtol=1e-16 noinit" ".temp [dict get $corner temperature]" \
        "" "vpwr VPWR 0 $vdd" "vpb VPB 0 $vdd" "vgnd VGND 0 0" "vnb VNB 0 0"]
}

# The crossing measures of a net's edge at each measured level. Each takes
# the last crossing, because the driver's input couples a dip of more than
# 0.1% of the swing into its output before the edge starts (buf_1 at 0.76 V).
proc ::chillvt::matrix::crossing_lines {net edge vdd td} {
    set lines {}
    foreach level [::chillvt::edge::measured_levels] number [lsearch -all [::chillvt::edge::measured_levels] *] {
        set value [expr {$edge eq "rise" ? $level * $vdd : (1.0 - $level) * $vdd}]
        lappend lines "meas tran c$number when v($net)=[format %.6g $value] td=$td $edge=last"
    }
    return $lines
}

proc ::chillvt::matrix::crossing_names {} {
    return [lmap number [lsearch -all [::chillvt::edge::measured_levels] *] {format c%d $number}]
}

proc ::chillvt::matrix::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# the delay and slew measures of a receiver whose input net moves by edge
proc ::chillvt::matrix::receiver_lines {input output edge vdd td stop} {
    set thresholds [::chillvt::kit::thresholds]
    set out [opposite $edge]
    set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$out] / 100.0}]
    set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$out] / 100.0}]
    return [list \
        "meas tran delay trig v($input) val=[expr {$vdd * [dict get $thresholds input_threshold_pct_$edge] / 100.0}] td=$td $edge=1 targ v($output) val=[expr {$vdd * [dict get $thresholds output_threshold_pct_$out] / 100.0}] td=$td $out=1" \
        "meas tran first when v($output)=[expr {$out eq "rise" ? $lower : $upper}] td=$td $out=1" \
        "meas tran second when v($output)=[expr {$out eq "rise" ? $upper : $lower}] td=$td $out=1" \
        "meas tran final find v($output) at=[::chillvt::spice::number $stop]"]
}

# The number of inv_1 inputs on the driver's output beside the receiver's,
# and on the receiver's output: none and one in the matrix, more in a stage
# that gives driver_fanout and receiver_fanout.
proc ::chillvt::matrix::fanouts {stage} {
    set driver [expr {[dict exists $stage driver_fanout] ? [dict get $stage driver_fanout] : 0}]
    set receiver [expr {[dict exists $stage receiver_fanout] ? [dict get $stage receiver_fanout] : 1}]
    return [list $driver $receiver]
}

# chain deck, from the DC state
proc ::chillvt::matrix::chain_deck {stage corner window step} {
    variable heavy_load
    variable source_ramp
    set vdd [dict get $corner vdd]
    set inverter sky130_fd_sc_hd__inv_1
    set driver [dict get $stage driver]
    set receiver [dict get $stage receiver]
    set edge [dict get $stage edge]
    set input [input_edge [dict get $driver sense] $edge]
    set cells [lsort -unique [list $inverter [dict get $driver cell] [dict get $receiver cell]]]
    set lines [deck_header [dict get $stage name] $corner $cells]

    set from [expr {$input eq "rise" ? 0 : $vdd}]
    set to [expr {$vdd - $from}]
    lappend lines "vin in 0 pwl(0 $from 10p $from [::chillvt::spice::number [expr {10e-12 + $source_ramp}]] $to)"
    lappend lines [instance_line shape1 $inverter {A in Y shaped1}] [instance_line shape2 $inverter {A shaped1 Y shaped2}]
    set pins [dict create [dict get $driver related] shaped2 [dict get $driver output] drv]
    side_pins driver [dict get $driver state] $vdd pins lines
    lappend lines [instance_line driver [dict get $driver cell] $pins]
    set pins [dict create [dict get $receiver pin] drv Y rcv]
    side_pins receiver [dict get $receiver state] $vdd pins lines
    lassign [fanouts $stage] driver_fanout receiver_fanout
    lappend lines [instance_line receiver [dict get $receiver cell] $pins] [instance_line load $inverter {A rcv Y end}]
    for {set count 1} {$count < $receiver_fanout} {incr count} {
        lappend lines [instance_line load$count $inverter [list A rcv Y end$count]]
    }
    for {set count 1} {$count <= $driver_fanout} {incr count} {
        lappend lines [instance_line side$count $inverter [list A drv Y side$count]]
    }
    if {[dict get $stage load] eq "heavy"} {
        lappend lines "cheavy drv 0 [::chillvt::spice::number [expr {$heavy_load * 1e-12}]]"
    }

    set td [::chillvt::spice::number 5e-12]
    lappend lines "" ".control" "echo \"point [dict get $stage name]\"" \
        "tran [::chillvt::spice::number $step] [::chillvt::spice::number [expr {$window + 10 * $step}]] 0 [::chillvt::spice::number $step]" \
        {*}[crossing_lines drv $edge $vdd $td] {*}[receiver_lines drv rcv $edge $vdd $td $window] \
        "meas tran driven find v(drv) at=[::chillvt::spice::number $window]" \
        "echo \"end [dict get $stage name]\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::chillvt::matrix::chain_measures {} {
    return [concat [crossing_names] {delay first second final driven}]
}

# first window of a chain in s, from the delay estimate
proc ::chillvt::matrix::chain_window {stage corner} {
    variable heavy_load
    variable source_ramp
    set inverter sky130_fd_sc_hd__inv_1
    set inverter_arc [receiver_arc $inverter A]
    set light 0.002
    set driver [dict get $stage driver]
    set receiver [dict get $stage receiver]
    lassign [fanouts $stage] driver_fanout receiver_fanout
    set driver_load [expr {[dict get $stage load] eq "heavy" ? $light + $heavy_load : $light}]
    set driver_load [expr {$driver_load + $driver_fanout * $light}]
    set window [expr {10e-12 + $source_ramp}]
    set transition 0.0
    foreach item [list [list $inverter $inverter_arc {} $light] [list $inverter $inverter_arc {} $light] \
            [list [dict get $driver cell] [driver_definition_arc $driver] [dict get $driver state] $driver_load] \
            [list [dict get $receiver cell] [receiver_arc [dict get $receiver cell] [dict get $receiver pin]] \
                [dict get $receiver state] [expr {$receiver_fanout * $light}]]] {
        lassign $item cell arc state load
        set settle [::chillvt::char::settle_time $cell $arc $state $corner $transition $load]
        set window [expr {$window + $settle}]
        set transition [expr {$settle / 4 * 1e9}]
    }
    return $window
}

proc ::chillvt::matrix::driver_definition_arc {driver} {
    foreach arc [dict get [::chillvt::cell::get [dict get $driver cell]] arcs] {
        if {[dict get $arc related] eq [dict get $driver related] && [dict get $arc output] eq [dict get $driver output]
                && [dict get $arc sense] eq [dict get $driver sense] && [dict get $arc type] eq "combinational"} {
            return $arc
        }
    }
    ::chillvt::fail {MATRIX ARC} "no arc of [dict get $driver cell] for the driver"
}

# The chain's verdict from its measures: {values {crossings {S ...}
# transition NS delay NS receiver_transition NS}}, {retry REASON} for a run
# that failed or did not settle, or {rerun {STEP WINDOW}} in s for a step
# coarser than the rule allows.
proc ::chillvt::matrix::chain_values {stage corner step window status data} {
    variable step_check
    variable step_rerun
    set vdd [dict get $corner vdd]
    if {$status ne "values"} {
        return [list retry $data]
    }
    set edge [dict get $stage edge]
    set final [dict get $data final]
    set driven [dict get $data driven]
    set out_rail [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set in_rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    set share $::chillvt::char::settled_share
    if {abs($final - $out_rail) > $share * $vdd || abs($driven - $in_rail) > $share * $vdd} {
        return [list retry "the nets have not settled at the end of the window"]
    }
    set crossings [lmap name [crossing_names] {dict get $data $name}]
    lassign [::chillvt::edge::thresholds $edge] lower upper
    set levels [::chillvt::edge::measured_levels]
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    set slew [expr {[lindex $crossings [lsearch -real -exact $levels $upper]] - [lindex $crossings [lsearch -real -exact $levels $lower]]}]
    set receiver_slew [expr {abs([dict get $data second] - [dict get $data first])}]
    set shortest [expr {min($slew, $receiver_slew)}]
    if {$step > $shortest / $step_check} {
        set end [expr {max([lindex $crossings end], [dict get $data second])}]
        return [list rerun [list [expr {$shortest / $step_rerun}] [expr {min($window, 2 * $end)}]]]
    }
    return [list values [dict create crossings $crossings transition [expr {$slew / $derate * 1e9}] \
        delay [expr {[dict get $data delay] * 1e9}] receiver_transition [expr {$receiver_slew / $derate * 1e9}]]]
}

# every chain in one pool: stage name -> values
proc ::chillvt::matrix::run_chains {stages corner folder} {
    variable window_steps
    variable retries
    variable step_rerun
    set pending [dict create]
    foreach stage $stages {
        set window [chain_window $stage $corner]
        dict set pending [dict get $stage name] [dict create stage $stage window $window \
            step [expr {$window / $window_steps}] tries 0 reruns 0]
    }
    set found [dict create]
    set cpu 0.0
    while {[dict size $pending]} {
        set folders [dict create]
        dict for {name job} $pending {
            set path [file join $folder chains $name]
            ::chillvt::spice::prepare $path [chain_deck [dict get $job stage] $corner [dict get $job window] [dict get $job step]] \
                [files [list sky130_fd_sc_hd__inv_1 [dict get $job stage driver cell] [dict get $job stage receiver cell]]]
            dict set folders $path $name
        }
        set results [::chillvt::spice::run [dict keys $folders]]
        set next [dict create]
        dict for {path name} $folders {
            set job [dict get $pending $name]
            set result [dict get $results $path]
            set cpu [expr {$cpu + [dict get $result user] + [dict get $result system]}]
            set parsed [dict get [::chillvt::spice::parse_log [::chillvt::read_text [file join $path run.log]] [list $name] [chain_measures]] $name]
            lassign [chain_values [dict get $job stage] $corner [dict get $job step] [dict get $job window] {*}$parsed] verdict value
            switch -- $verdict {
                values {
                    dict set found $name $value
                }
                retry {
                    if {[dict get $job tries] >= $retries} {
                        ::chillvt::fail {MATRIX RUN} "chain $name failed after $retries retries: $value"
                    }
                    dict incr job tries
                    dict set job window [expr {4 * [dict get $job window]}]
                    dict set job step [expr {4 * [dict get $job step]}]
                    dict set next $name $job
                }
                rerun {
                    if {[dict get $job reruns] >= 2} {
                        ::chillvt::fail {MATRIX RUN} "chain $name still has too coarse a step after two reruns"
                    }
                    dict incr job reruns
                    dict set job step [lindex $value 0]
                    dict set job window [lindex $value 1]
                    dict set next $name $job
                }
            }
        }
        set pending $next
    }
    return [list $found $cpu]
}

# receiver bench of one candidate edge, points {name edge transition settle step}
proc ::chillvt::matrix::bench_deck {receiver record corner points} {
    set vdd [dict get $corner vdd]
    set inverter sky130_fd_sc_hd__inv_1
    set cells [lsort -unique [list $inverter [dict get $receiver cell]]]
    set pin [dict get $receiver pin]
    set lines [deck_header "[short [dict get $receiver cell]] $pin, edge [dict get $record method]" $corner $cells]
    lappend lines ".param ramp=1n tstart=10p start_$pin=0 end_$pin=0" [string trimright [::chillvt::edge::source_line $pin $record]]
    set pins [dict create $pin $pin Y rcv]
    side_pins receiver [dict get $receiver state] $vdd pins lines
    lappend lines [instance_line receiver [dict get $receiver cell] $pins] [instance_line load $inverter {A rcv Y end}]
    lappend lines "" ".control"
    set td [::chillvt::spice::number 5e-12]
    foreach point $points {
        lassign $point name edge transition settle step
        set span [::chillvt::edge::span $record $edge $transition]
        set stop [expr {10e-12 + $span + $settle}]
        set from [expr {$edge eq "rise" ? 0 : $vdd}]
        lappend lines "alterparam start_$pin=$from" "alterparam end_$pin=[expr {$vdd - $from}]" \
            "alterparam ramp=[::chillvt::spice::number $span]" reset "echo \"point $name\"" \
            "tran [::chillvt::spice::number $step] [::chillvt::spice::number [expr {$stop + 10 * $step}]] 0 [::chillvt::spice::number $step]" \
            {*}[receiver_lines $pin rcv $edge $vdd $td $stop] "echo \"end $name\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# candidate edges of a corner from its chains
proc ::chillvt::matrix::candidate_records {stages found corner_name} {
    set shapes [dict create rise {} fall {}]
    set reference [dict create]
    foreach stage $stages {
        set edge [dict get $stage edge]
        set times [::chillvt::edge::from_crossings [dict get $found [dict get $stage name] crossings] $edge]
        dict lappend shapes $edge $times
        if {[dict get $stage driver cell] eq "sky130_fd_sc_hd__inv_1" && [dict get $stage load] eq "light"
                && [dict get $stage receiver cell] eq "sky130_fd_sc_hd__inv_1"} {
            dict set reference $edge $times
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $reference $edge]} {
            ::chillvt::fail {MATRIX RUN} "the matrix has no $edge edge of inv_1 driving inv_1 at the light load"
        }
    }
    set records [dict create]
    dict set records ramp [::chillvt::edge::ramp_record $corner_name]
    dict set records inv_1 [::chillvt::edge::record $corner_name inv_1 [dict get $reference rise] [dict get $reference fall]]
    foreach how {median midrange} {
        dict set records $how [::chillvt::edge::record $corner_name $how \
            [::chillvt::edge::combine $how rise [dict get $shapes rise]] [::chillvt::edge::combine $how fall [dict get $shapes fall]]]
    }
    return $records
}

# benches of every candidate: candidate -> stage name -> {delay NS transition NS}
proc ::chillvt::matrix::run_benches {stages found records corner folder} {
    variable step_rerun
    set groups [dict create]
    foreach stage $stages {
        set receiver [dict get $stage receiver]
        set key [list [dict get $receiver cell] [dict get $receiver pin]]
        set values [dict get $found [dict get $stage name]]
        set settle [expr {4e-9 * ([dict get $values delay] + [dict get $values receiver_transition])}]
        set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
        set step [expr {min([dict get $values transition], [dict get $values receiver_transition]) * $derate * 1e-9 / $step_rerun}]
        set points [expr {[dict exists $groups $key] ? [dict get $groups $key points] : {}}]
        lappend points [list [dict get $stage name] [dict get $stage edge] [dict get $values transition] $settle $step]
        dict set groups $key [dict create receiver $receiver points $points]
    }
    set folders [dict create]
    dict for {method record} $records {
        dict for {key group} $groups {
            set path [file join $folder benches ${method}_[short [lindex $key 0]]_[lindex $key 1]]
            ::chillvt::spice::prepare $path [bench_deck [dict get $group receiver] $record $corner [dict get $group points]] \
                [files [list sky130_fd_sc_hd__inv_1 [lindex $key 0]]]
            dict set folders $path [list $method [lmap point [dict get $group points] {lindex $point 0}]]
        }
    }
    set results [::chillvt::spice::run [dict keys $folders]]
    set cpu 0.0
    set benches [dict create]
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    dict for {path entry} $folders {
        lassign $entry method names
        set result [dict get $results $path]
        set cpu [expr {$cpu + [dict get $result user] + [dict get $result system]}]
        set parsed [::chillvt::spice::parse_log [::chillvt::read_text [file join $path run.log]] $names {delay first second final}]
        foreach name $names {
            lassign [dict get $parsed $name] status data
            if {$status ne "values"} {
                ::chillvt::fail {MATRIX RUN} "bench $method of stage $name failed: $data"
            }
            dict set benches $method $name [dict create delay [expr {[dict get $data delay] * 1e9}] \
                transition [expr {abs([dict get $data second] - [dict get $data first]) / $derate * 1e9}]]
        }
    }
    return [list $benches $cpu]
}

# The slowest input of a receiver with more than one: the input whose two
# edges take longest in the ramp bench at a transition of transition ns.
# Returns cell -> {pin state} for every receiver.
proc ::chillvt::matrix::receiver_pins {corner transition folder} {
    variable receivers
    variable slowest_steps
    set ramp [::chillvt::edge::ramp_record [dict get $corner name]]
    set folders [dict create]
    set chosen [dict create]
    foreach cell $receivers {
        set inputs [dict get [::chillvt::cell::get $cell] inputs]
        foreach pin $inputs {
            set arc [receiver_arc $cell $pin]
            if {[llength [dict get $arc states]] != 1} {
                ::chillvt::fail {MATRIX ARC} "[short $cell] $pin has [llength [dict get $arc states]] side states"
            }
            set state [lindex [dict get $arc states] 0]
            if {[llength $inputs] == 1} {
                dict set chosen $cell [list $pin $state]
                continue
            }
            set settle [::chillvt::char::settle_time $cell $arc $state $corner $transition 0.002]
            set step [expr {$settle / $slowest_steps}]
            set points [lmap edge {rise fall} {list $edge $edge $transition $settle $step}]
            set path [file join $folder slowest [short $cell]_$pin]
            ::chillvt::spice::prepare $path [bench_deck [dict create cell $cell pin $pin state $state] $ramp $corner $points] \
                [files [list sky130_fd_sc_hd__inv_1 $cell]]
            dict set folders $path [list $cell $pin $state]
        }
    }
    set results [::chillvt::spice::run [dict keys $folders]]
    set slowest [dict create]
    dict for {path entry} $folders {
        lassign $entry cell pin state
        set parsed [::chillvt::spice::parse_log [::chillvt::read_text [file join $path run.log]] {rise fall} {delay first second final}]
        set total 0.0
        foreach edge {rise fall} {
            lassign [dict get $parsed $edge] status data
            if {$status ne "values"} {
                ::chillvt::fail {MATRIX RUN} "the slowest-input bench of [short $cell] $pin failed: $data"
            }
            set total [expr {$total + [dict get $data delay]}]
        }
        if {![dict exists $slowest $cell] || $total > [lindex [dict get $slowest $cell] 0]} {
            dict set slowest $cell [list $total $pin $state]
        }
    }
    dict for {cell entry} $slowest {
        dict set chosen $cell [lrange $entry 1 2]
    }
    return $chosen
}

# The capacitance in pF of a library's input pin for an edge at that pin, as
# OpenSTA takes it: rise_capacitance or fall_capacitance where the pin has it.
proc ::chillvt::matrix::pin_capacitance {library cell pin edge} {
    set found [::chillvt::liberty::groups $library cell $cell]
    if {[llength $found] != 1} {
        ::chillvt::fail {MATRIX LIBRARY} "the library has no cell $cell"
    }
    foreach group [::chillvt::liberty::groups [lindex $found 0] pin] {
        if {[::chillvt::liberty::name $group] ne $pin} {
            continue
        }
        foreach name [list ${edge}_capacitance capacitance] {
            if {[::chillvt::liberty::has $group $name]} {
                return [::chillvt::liberty::attribute $group $name]
            }
        }
    }
    ::chillvt::fail {MATRIX LIBRARY} "[short $cell] has no capacitance on $pin"
}

# The table delay of a receiver stage in ns: the receiver's delay table of
# its output edge at the stage's transition and a load of one inv_1 input
# for that edge.
proc ::chillvt::matrix::table_delay {library stage transition} {
    set receiver [dict get $stage receiver]
    set view [::chillvt::path::cell_view $library [dict get $receiver cell]]
    set out [opposite [dict get $stage edge]]
    set load [pin_capacitance $library sky130_fd_sc_hd__inv_1 A $out]
    foreach group [dict get $view groups] {
        if {[dict get $group related] eq [dict get $receiver pin] && [dict get $group type] eq "combinational"} {
            set table [::chillvt::liberty::group [dict get $group group] cell_$out]
            return [::chillvt::liberty::table_value $library $table [dict create \
                input_net_transition $transition total_output_net_capacitance $load]]
        }
    }
    ::chillvt::fail {MATRIX LIBRARY} "the library has no timing group of [short [dict get $receiver cell]] from [dict get $receiver pin]"
}

# error of a delay against the driven stage's
proc ::chillvt::matrix::stage_error {value real} {
    if {![::chillvt::is_number $value] || ![::chillvt::is_number $real] || $real <= 0} {
        ::chillvt::fail {MATRIX ROW} "no error of \"$value\" against \"$real\""
    }
    return [expr {$value / $real - 1.0}]
}

# rows of a corner's matrix, one a stage
proc ::chillvt::matrix::rows {stages found benches {library ""}} {
    variable candidates
    set rows {}
    foreach stage $stages {
        set name [dict get $stage name]
        set values [dict get $found $name]
        set real [dict get $values delay]
        set errors [dict create]
        foreach method $candidates {
            dict set errors $method [stage_error [dict get $benches $method $name delay] $real]
        }
        set driver [dict get $stage driver]
        set row [dict create name $name driver "[short [dict get $driver cell]] [dict get $driver related]-[dict get $driver output]" \
            edge [dict get $stage edge] load [dict get $stage load] \
            receiver "[short [dict get $stage receiver cell]] [dict get $stage receiver pin]" \
            transition [dict get $values transition] real $real errors $errors]
        if {$library ne ""} {
            set table [table_delay $library $stage [dict get $values transition]]
            dict set row table $table
            dict set row table_error [stage_error $table $real]
        }
        lappend rows $row
    }
    return $rows
}

# Worst and median absolute error of each candidate over rows, and the
# chosen candidate: least worst error, then least median error, then name.
proc ::chillvt::matrix::choose {rows} {
    set figures [dict create]
    foreach row $rows {
        dict for {method value} [dict get $row errors] {
            dict lappend figures $method [expr {abs($value)}]
        }
    }
    if {![dict size $figures]} {
        ::chillvt::fail {MATRIX ROW} "no rows to choose an edge on"
    }
    set ranked {}
    dict for {method values} $figures {
        if {[llength $values] != [llength $rows]} {
            ::chillvt::fail {MATRIX ROW} "candidate $method has [llength $values] errors for [llength $rows] rows"
        }
        lappend ranked [list $method [tcl::mathfunc::max {*}$values] [::chillvt::median $values]]
    }
    set ranked [lsort -index 0 $ranked]
    set ranked [lsort -real -index 2 $ranked]
    set ranked [lsort -real -index 1 $ranked]
    return [dict create chosen [lindex $ranked 0 0] figures [lmap entry $ranked {
        list [lindex $entry 0] [lindex $entry 1] [lindex $entry 2]
    }]]
}

# misses as pending keys: key -> error
proc ::chillvt::matrix::misses {rows name corner_name} {
    variable bound
    set misses [dict create]
    foreach row $rows {
        if {![dict exists $row table_error]} {
            ::chillvt::fail {MATRIX ROW} "stage [dict get $row name] has no table error"
        }
        if {abs([dict get $row table_error]) > $bound} {
            dict set misses [pending_key $name $corner_name [dict get $row name]] [dict get $row table_error]
        }
    }
    return $misses
}

proc ::chillvt::matrix::pending_key {name corner_name stage} {
    return "sow:driver_matrix:$name/$corner_name/$stage"
}

# the row of signoff/pending that lists a stage outside the bound
proc ::chillvt::matrix::pending_row {row name corner_name method} {
    return [format "%s  table %+.2f%% of the driven stage, %.5g ns at a transition of %.5g ns, where the bench of the written %s edge gives %+.2f%%" \
        [pending_key $name $corner_name [dict get $row name]] [expr {100 * [dict get $row table_error]}] \
        [dict get $row real] [dict get $row transition] $method [expr {100 * [dict get $row errors $method]}]]
}

# the driver matrix rows of a pending list: key -> reason
proc ::chillvt::matrix::listed {path} {
    set listed [dict create]
    foreach line [split [::chillvt::read_text $path] \n] {
        if {[regexp {^(sow:driver_matrix:\S+)\s+(\S.*)$} $line -> key reason]} {
            dict set listed $key $reason
        } elseif {[string match sow:driver_matrix:* $line]} {
            ::chillvt::fail {PENDING ROW} "not a row of a key and a reason: $line"
        }
    }
    return $listed
}

# The problems of a run's misses against the listed rows of its library and
# corner: a miss that is not listed or whose row gives another error, and a
# listed stage that does not miss.
proc ::chillvt::matrix::compare_listed {misses listed name corner_name} {
    variable listed_error_slack
    set problems {}
    dict for {key value} $misses {
        if {![dict exists $listed $key]} {
            lappend problems [format "%s misses by %+.2f%% and is not on signoff/pending" $key [expr {100 * $value}]]
            continue
        }
        if {![regexp {([-+]?[0-9.]+)%} [dict get $listed $key] -> given]
                || abs($given - 100 * $value) > $listed_error_slack} {
            lappend problems [format "%s misses by %+.2f%%, and its row on signoff/pending gives another error" \
                $key [expr {100 * $value}]]
        }
    }
    dict for {key reason} $listed {
        if {[string match [pending_key $name $corner_name *] $key] && ![dict exists $misses $key]} {
            lappend problems "$key is on signoff/pending but the stage is within the bound"
        }
    }
    return $problems
}

proc ::chillvt::matrix::row_line {row} {
    set line [format "%-6s %-46s transition %.5g ns  driven %.5g ns" \
        [expr {abs([dict get $row table_error]) > $::chillvt::matrix::bound ? "MISS" : "ok"}] \
        [dict get $row name] [dict get $row transition] [dict get $row real]]
    append line [format "  table %+.2f%%" [expr {100 * [dict get $row table_error]}]]
    foreach method $::chillvt::matrix::candidates {
        append line [format "  %s %+.2f%%" $method [expr {100 * [dict get $row errors $method]}]]
    }
    return $line
}

# the matrix of the drivers at a corner
proc ::chillvt::matrix::run {drivers corner folder} {
    set inverter sky130_fd_sc_hd__inv_1
    set fits [::chillvt::estimate::fits]
    set unit [::chillvt::estimate::arc $inverter A Y {} 1 [dict get $corner vdd] 0.002 $fits fit 0.0]
    set pins [receiver_pins $corner [expr {max([dict get $unit transition], 1e-3)}] $folder]
    set stages [stages $drivers $pins]
    lassign [run_chains $stages $corner $folder] found chain_cpu
    set records [candidate_records $stages $found [dict get $corner name]]
    lassign [run_benches $stages $found $records $corner $folder] benches bench_cpu
    return [dict create stages $stages found $found records $records benches $benches receivers $pins \
        cpu [expr {$chain_cpu + $bench_cpu}]]
}

# The period in ns of an odd ring of inv_1 from a library's tables: each
# stage loaded by one inv_1 input for its output edge, the rising and falling
# transitions taken where each stage's output transition equals its input's.
proc ::chillvt::matrix::ring_library {library stages} {
    set view [::chillvt::path::cell_view $library sky130_fd_sc_hd__inv_1]
    set loads [dict create]
    foreach edge {rise fall} {
        dict set loads $edge [pin_capacitance $library sky130_fd_sc_hd__inv_1 A $edge]
    }
    set groups [dict get $view groups]
    if {[llength $groups] != 1} {
        ::chillvt::fail {MATRIX LIBRARY} "inv_1 has [llength $groups] timing groups"
    }
    set group [dict get [lindex $groups 0] group]
    set lookup {{table transition} {
        upvar library library loads loads group group
        set load [dict get $loads [expr {[string match *rise* $table] ? "rise" : "fall"}]]
        ::chillvt::liberty::table_value $library [::chillvt::liberty::group $group $table] \
            [dict create input_net_transition $transition total_output_net_capacitance $load]
    }}
    set fall [apply $lookup fall_transition 1.0]
    set rise 0.0
    for {set round 0} {$round < 200} {incr round} {
        set rise_next [apply $lookup rise_transition $fall]
        set fall_next [apply $lookup fall_transition $rise_next]
        set moved [expr {abs($rise_next - $rise) + abs($fall_next - $fall)}]
        lassign [list $rise_next $fall_next] rise fall
        if {$moved < 1e-9 * ($rise + $fall)} {
            return [expr {$stages * ([apply $lookup cell_rise $fall] + [apply $lookup cell_fall $rise])}]
        }
    }
    ::chillvt::fail {MATRIX LIBRARY} "the ring's transitions did not settle in 200 rounds"
}

# The period in ns of the same ring in ngspice, between the third and fourth
# rising edges of one node, from an operating point with that node held low.
proc ::chillvt::matrix::ring_spice {corner stages estimate transition folder} {
    set inverter sky130_fd_sc_hd__inv_1
    set vdd [dict get $corner vdd]
    set lines [deck_header "ring of $stages inv_1" $corner [list $inverter]]
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend lines [instance_line ring$stage $inverter [list A r$stage Y r[expr {($stage + 1) % $stages}]]]
    }
    set window [expr {6 * $estimate * 1e-9}]
    set step [expr {$transition * 1e-9 / 40}]
    lappend lines ".ic v(r0)=0" "" ".control" "echo \"point ring\"" \
        "tran [::chillvt::spice::number $step] [::chillvt::spice::number $window] 0 [::chillvt::spice::number $step]" \
        "meas tran third when v(r0)=[expr {$vdd / 2}] rise=3" "meas tran fourth when v(r0)=[expr {$vdd / 2}] rise=4" \
        "echo \"end ring\"" ".endc" ".end"
    set path [file join $folder ring]
    ::chillvt::spice::prepare $path "[join $lines \n]\n" [files [list $inverter]]
    set result [dict get [::chillvt::spice::run [list $path]] $path]
    lassign [dict get [::chillvt::spice::parse_log [::chillvt::read_text [file join $path run.log]] ring {third fourth}] ring] status data
    if {$status ne "values"} {
        ::chillvt::fail {MATRIX RUN} "the ring gave no period: $data"
    }
    return [list [expr {([dict get $data fourth] - [dict get $data third]) * 1e9}] \
        [expr {[dict get $result user] + [dict get $result system]}]]
}

# ring from the library and from ngspice
proc ::chillvt::matrix::ring {library corner folder {stages 11}} {
    set period [ring_library $library $stages]
    set view [::chillvt::path::cell_view $library sky130_fd_sc_hd__inv_1]
    set group [dict get [lindex [dict get $view groups] 0] group]
    set transition [::chillvt::liberty::table_value $library [::chillvt::liberty::group $group fall_transition] \
        [dict create input_net_transition 1.0 total_output_net_capacitance [dict get $view pins A capacitance]]]
    lassign [ring_spice $corner $stages $period [expr {min($transition, $period / $stages / 4)}] $folder] spice cpu
    return [dict create stages $stages library $period spice $spice error [stage_error $period $spice] cpu $cpu]
}
