namespace eval ::chillvt::edge {
    # Normalized levels of a recorded edge, as shares of the swing that the
    # edge has travelled. The ends are extrapolated from the two levels next
    # to them, because a real edge reaches a rail only in the limit.
    variable levels {
        0 0.001 0.002 0.005 0.01 0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
        0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.93 0.95 0.97 0.98 0.99 0.995 0.998 0.999 1
    }
    # A written waveform must reach within this share of the swing of each rail.
    variable rail_share 0.001
    # records read: corner name -> record
    variable records [dict create]
    variable waveform_names {rise input_edge_rise fall input_edge_fall}
}

# the levels between the ends, which a run measures
proc ::chillvt::edge::measured_levels {} {
    variable levels
    return [lrange $levels 1 end-1]
}

# Checks a record {corner C method M levels {...} rise {...} fall {...}},
# where each edge holds the times of the levels with the 20 to 80% time of
# the kit's slew thresholds equal to 1. Fails unless the levels rise from
# within rail_share of one rail to within rail_share of the other, each
# edge's times rise with its levels, and the slew thresholds are levels.
proc ::chillvt::edge::check {record {label "edge record"}} {
    variable rail_share
    if {[catch {dict size $record}]} {
        ::chillvt::fail {EDGE RECORD} "$label is not a dict"
    }
    foreach key {corner method levels rise fall} {
        if {![dict exists $record $key]} {
            ::chillvt::fail {EDGE RECORD} "$label has no $key"
        }
    }
    set levels [dict get $record levels]
    if {[llength $levels] < 4} {
        ::chillvt::fail {EDGE RECORD} "$label has [llength $levels] levels"
    }
    foreach level $levels {
        if {![::chillvt::is_number $level]} {
            ::chillvt::fail {EDGE RECORD} "$label has a level that is not a number: $level"
        }
    }
    if {[lindex $levels 0] > $rail_share || [lindex $levels 0] < 0} {
        ::chillvt::fail {EDGE RECORD} "$label starts at [lindex $levels 0] of the swing, not within $rail_share of the rail"
    }
    if {[lindex $levels end] < 1 - $rail_share || [lindex $levels end] > 1} {
        ::chillvt::fail {EDGE RECORD} "$label ends at [lindex $levels end] of the swing, not within $rail_share of the rail"
    }
    foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
        if {$upper <= $lower} {
            ::chillvt::fail {EDGE RECORD} "$label levels do not rise at $lower, $upper"
        }
    }
    foreach edge {rise fall} {
        set times [dict get $record $edge]
        if {[llength $times] != [llength $levels]} {
            ::chillvt::fail {EDGE RECORD} "$label $edge has [llength $times] times for [llength $levels] levels"
        }
        foreach time $times {
            if {![::chillvt::is_number $time]} {
                ::chillvt::fail {EDGE RECORD} "$label $edge has a time that is not a number: $time"
            }
        }
        if {[lindex $times 0] != 0} {
            ::chillvt::fail {EDGE RECORD} "$label $edge starts at [lindex $times 0], not 0"
        }
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] level [lrange $levels 1 end] {
            if {$later <= $earlier} {
                ::chillvt::fail {EDGE RECORD} "$label $edge does not rise monotonically at level $level"
            }
        }
        lassign [thresholds $edge] lower upper
        foreach level [list $lower $upper] {
            if {[lsearch -real -exact $levels $level] < 0} {
                ::chillvt::fail {EDGE RECORD} "$label has no level at the slew threshold $level"
            }
        }
        set span [expr {[time_at $levels $times $upper] - [time_at $levels $times $lower]}]
        if {abs($span - 1.0) > 1e-4} {
            ::chillvt::fail {EDGE RECORD} "$label $edge has a slew time of [format %.6g $span], not 1"
        }
    }
    return $record
}

# the kit's slew thresholds of an edge as shares of the swing travelled
proc ::chillvt::edge::thresholds {edge} {
    set thresholds [::chillvt::kit::thresholds]
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
    return [list $lower $upper]
}

proc ::chillvt::edge::time_at {levels times level} {
    set index [lsearch -real -exact $levels $level]
    if {$index < 0} {
        ::chillvt::fail {EDGE RECORD} "no level $level"
    }
    return [lindex $times $index]
}

# points {time share} in s at an index transition, stretched as signoff stretches a waveform
proc ::chillvt::edge::points {record edge transition_ns} {
    set scale [expr {$transition_ns * 1e-9 * [dict get [::chillvt::kit::thresholds] slew_derate_from_library]}]
    return [lmap time [dict get $record $edge] level [dict get $record levels] {
        list [expr {$time * $scale}] $level
    }]
}

# time in s from the first to the last point of an edge at an index transition
proc ::chillvt::edge::span {record edge transition_ns} {
    return [lindex [points $record $edge $transition_ns] end 0]
}

# record times from measured crossings, ends extrapolated
proc ::chillvt::edge::from_crossings {crossings edge} {
    variable levels
    set inner [measured_levels]
    if {[llength $crossings] != [llength $inner]} {
        ::chillvt::fail {EDGE RECORD} "[llength $crossings] crossings for [llength $inner] levels"
    }
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] level [lrange $inner 1 end] {
        if {$later <= $earlier} {
            ::chillvt::fail {EDGE RECORD} "the $edge edge does not rise monotonically at level $level"
        }
    }
    lassign $inner first second
    lassign [lrange $inner end-1 end] before last
    lassign $crossings time_first time_second
    lassign [lrange $crossings end-1 end] time_before time_last
    set start [expr {$time_first - ($time_second - $time_first) * ($first - [lindex $levels 0]) / ($second - $first)}]
    set end [expr {$time_last + ($time_last - $time_before) * ([lindex $levels end] - $last) / ($last - $before)}]
    set times [concat [list $start] $crossings [list $end]]
    lassign [thresholds $edge] lower upper
    set slew [expr {[time_at $levels $times $upper] - [time_at $levels $times $lower]}]
    return [lmap time $times {expr {($time - $start) / $slew}}]
}

# a straight ramp on the record's levels
proc ::chillvt::edge::ramp_times {edge} {
    variable levels
    lassign [thresholds $edge] lower upper
    return [lmap level $levels {expr {($level - [lindex $levels 0]) / ($upper - $lower)}}]
}

# The median and the middle of the range of several edges' times, level by
# level, each edge taken from its crossing of the input threshold, where a
# delay starts. Each is monotonic where every edge is, and is stretched again
# to a slew time of 1.
proc ::chillvt::edge::combine {how edge shapes} {
    variable levels
    if {![llength $shapes]} {
        ::chillvt::fail {EDGE RECORD} "no edges to combine"
    }
    set middle_level [expr {[dict get [::chillvt::kit::thresholds] input_threshold_pct_$edge] / 100.0}]
    set shapes [lmap shape $shapes {
        set reference [time_at $levels $shape $middle_level]
        lmap time $shape {expr {$time - $reference}}
    }]
    set times {}
    foreach index [lsearch -all $levels *] {
        set values [lsort -real [lmap shape $shapes {lindex $shape $index}]]
        switch -- $how {
            median {
                lappend times [::chillvt::median $values]
            }
            midrange {
                lappend times [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
            }
            default {
                ::chillvt::fail {EDGE RECORD} "no way to combine edges called $how"
            }
        }
    }
    lassign [thresholds $edge] lower upper
    set slew [expr {[time_at $levels $times $upper] - [time_at $levels $times $lower]}]
    return [lmap time $times {expr {($time - [lindex $times 0]) / $slew}}]
}

proc ::chillvt::edge::record {corner_name method rise fall} {
    variable levels
    return [check [dict create corner $corner_name method $method levels $levels rise $rise fall $fall]]
}

# written edge of a corner
proc ::chillvt::edge::read {corner_name} {
    variable records
    if {[dict exists $records $corner_name]} {
        return [dict get $records $corner_name]
    }
    set path [::chillvt::root edges $corner_name.tcl]
    if {![file exists $path]} {
        ::chillvt::fail {EDGE RECORD} "corner $corner_name has no input edge: edges/$corner_name.tcl is missing"
    }
    set text [join [lsearch -all -inline -not -regexp [split [::chillvt::read_text $path] \n] {^#}] \n]
    set record [check $text edges/$corner_name.tcl]
    if {[dict get $record corner] ne $corner_name} {
        ::chillvt::fail {EDGE RECORD} "edges/$corner_name.tcl is of corner [dict get $record corner]"
    }
    dict set records $corner_name $record
    return $record
}

proc ::chillvt::edge::text {record revision} {
    set lines [list "# Generated by bin/chillvt choose_edge at source revision $revision." \
        "# The input edge of every bench at this corner: times of each level, slew time 1."]
    foreach key {corner method levels rise fall} {
        set value [dict get $record $key]
        if {$key in {rise fall}} {
            set value [lmap time $value {format %.6g $time}]
        }
        lappend lines [list $key $value]
    }
    return "[join $lines \n]\n"
}

# The source line of an input pin that moves from start_PIN to end_PIN along
# the record's rising or falling edge, whichever way the levels go. The
# parameter ramp holds the time from the first to the last point.
proc ::chillvt::edge::source_line {pin record} {
    set rise [dict get $record rise]
    set fall [dict get $record fall]
    set rise_end [lindex $rise end]
    set fall_end [lindex $fall end]
    set points [list 0 "{start_$pin}"]
    foreach level [dict get $record levels] up $rise down $fall {
        set up [format %.9g [expr {$up / $rise_end}]]
        set down [format %.9g [expr {$down / $fall_end}]]
        lappend points "{tstart+ramp*(end_$pin>start_$pin ? $up : $down)}" \
            "{start_$pin+(end_$pin-start_$pin)*[format %.9g $level]}"
    }
    return "v$pin $pin 0 pwl([join $points { }])\n"
}

# template and waveforms, a single row at 1 ns
proc ::chillvt::edge::liberty_groups {record} {
    variable waveform_names
    set levels [join [lmap level [dict get $record levels] {::chillvt::liberty::format_number $level}] ", "]
    set groups [list [::chillvt::liberty::make_group lu_table_template driver_waveform_template [list \
        [::chillvt::liberty::simple variable_1 input_net_transition] \
        [::chillvt::liberty::simple variable_2 normalized_voltage] \
        [::chillvt::liberty::complex index_1 [list 1] 1] \
        [::chillvt::liberty::complex index_2 [list $levels] 1]] {}]]
    foreach edge {rise fall} {
        set times [join [lmap time [dict get $record $edge] {::chillvt::liberty::format_number $time}] ", "]
        lappend groups [::chillvt::liberty::make_group normalized_driver_waveform driver_waveform_template [list \
            [::chillvt::liberty::simple driver_waveform_name [dict get $waveform_names $edge] 1] \
            [::chillvt::liberty::complex index_1 [list 1] 1] \
            [::chillvt::liberty::complex index_2 [list $levels] 1] \
            [::chillvt::liberty::complex values [list $times] 1]] {}]
    }
    return $groups
}

# the pin attributes that name the waveforms
proc ::chillvt::edge::pin_statements {} {
    variable waveform_names
    return [list [::chillvt::liberty::simple driver_waveform_rise [dict get $waveform_names rise] 1] \
        [::chillvt::liberty::simple driver_waveform_fall [dict get $waveform_names fall] 1]]
}

# The record that a library's waveforms give, for a corner. Fails unless the
# library holds both waveforms, each a single row at 1 ns over the same levels.
proc ::chillvt::edge::from_library {library corner_name} {
    variable waveform_names
    set found [dict create]
    foreach group [::chillvt::liberty::groups $library normalized_driver_waveform] {
        if {![::chillvt::liberty::has $group driver_waveform_name]} {
            ::chillvt::fail {EDGE RECORD} "a normalized_driver_waveform has no driver_waveform_name"
        }
        dict set found [::chillvt::liberty::attribute $group driver_waveform_name] $group
    }
    set record [dict create corner $corner_name method library]
    foreach edge {rise fall} {
        set name [dict get $waveform_names $edge]
        if {![dict exists $found $name]} {
            ::chillvt::fail {EDGE RECORD} "the library has no normalized_driver_waveform $name"
        }
        lassign [::chillvt::liberty::table [dict get $found $name]] index_1 levels rows
        if {[llength $index_1] != 1 || [lindex $index_1 0] != 1 || [llength $rows] != 1} {
            ::chillvt::fail {EDGE RECORD} "$name is not a single row at 1 ns"
        }
        set times [lindex $rows 0]
        if {[dict exists $record levels] && [dict get $record levels] ne $levels} {
            ::chillvt::fail {EDGE RECORD} "the rising and falling waveforms have different levels"
        }
        dict set record levels $levels
        dict set record $edge $times
    }
    return [check $record "the library's waveforms"]
}

# input edge of a corner for this run
proc ::chillvt::edge::use {corner_name record} {
    variable records
    dict set records $corner_name [check $record "the edge given for $corner_name"]
}

# a straight ramp as a record of corner_name
proc ::chillvt::edge::ramp_record {corner_name} {
    return [record $corner_name ramp [ramp_times rise] [ramp_times fall]]
}

# The largest difference in slew times between two records' points, which
# must share their levels.
proc ::chillvt::edge::difference {first second} {
    if {[llength [dict get $first levels]] != [llength [dict get $second levels]]} {
        ::chillvt::fail {EDGE RECORD} "the records have [llength [dict get $first levels]] and [llength [dict get $second levels]] levels"
    }
    set largest 0.0
    foreach a [dict get $first levels] b [dict get $second levels] {
        if {abs($a - $b) > 1e-9} {
            ::chillvt::fail {EDGE RECORD} "the records have different levels, $a and $b"
        }
    }
    foreach edge {rise fall} {
        foreach a [dict get $first $edge] b [dict get $second $edge] {
            set largest [expr {max($largest, abs($a - $b))}]
        }
    }
    return $largest
}

# The edges of signoff's arc deck: each source edge of an 'alter @V[pwl]'
# line that moves between the rails, as {edge rise|fall start S points
# {{TIME SHARE} ...}} with times in s from the edge's first point and shares
# of the swing travelled. Fails on a deck with no such line.
proc ::chillvt::edge::deck_edges {text vdd} {
    set edges {}
    foreach line [split $text \n] {
        if {![regexp {^alter @v\w+\[pwl\] = \[(.*)\]\s*$} $line -> body]} {
            continue
        }
        set values [string trim $body]
        if {[llength $values] % 2} {
            ::chillvt::fail {EDGE DECK} "a pwl line of signoff's deck has [llength $values] numbers: $line"
        }
        foreach value $values {
            if {![::chillvt::is_number $value]} {
                ::chillvt::fail {EDGE DECK} "a pwl line of signoff's deck holds \"$value\""
            }
        }
        # a level held from the start is no edge
        if {[llength $values] < 6} {
            continue
        }
        # the hold at the start and the hold to the end of time are not the edge
        set pairs [lrange [lmap {time level} $values {list $time $level}] 1 end-1]
        set from [lindex $pairs 0 1]
        set to [lindex $pairs end 1]
        if {abs(abs($to - $from) - $vdd) > 1e-6 * $vdd} {
            continue
        }
        set edge [expr {$to > $from ? "rise" : "fall"}]
        set start [lindex $pairs 0 0]
        lappend edges [dict create edge $edge start $start points [lmap pair $pairs {
            list [expr {[lindex $pair 0] - $start}] [expr {abs([lindex $pair 1] - $from) / $vdd}]
        }]]
    }
    if {![llength $edges]} {
        ::chillvt::fail {EDGE DECK} "signoff's deck has no pwl edge between the rails"
    }
    return $edges
}

# first crossing of a share
proc ::chillvt::edge::crossing {points share} {
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        lassign $earlier t0 s0
        lassign $later t1 s1
        if {$s0 <= $share && $s1 >= $share && $s1 > $s0} {
            return [expr {$t0 + ($t1 - $t0) * ($share - $s0) / ($s1 - $s0)}]
        }
    }
    ::chillvt::fail {EDGE DECK} "the edge never reaches $share of the swing"
}

# The bench's points beside one edge of signoff's deck: the record scaled to
# the deck edge's own slew time. Returns {transition NS rows {{SHARE BENCH
# SIGNOFF} ...} worst W}, with times in s and W the largest difference as a
# share of the edge's span.
proc ::chillvt::edge::side_by_side {record deck_edge} {
    set edge [dict get $deck_edge edge]
    set theirs [dict get $deck_edge points]
    lassign [thresholds $edge] lower upper
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    set transition [expr {([crossing $theirs $upper] - [crossing $theirs $lower]) / $derate * 1e9}]
    set ours [points $record $edge $transition]
    if {[llength $ours] != [llength $theirs]} {
        ::chillvt::fail {EDGE DECK} "signoff's $edge edge has [llength $theirs] points and the bench's [llength $ours]"
    }
    set span [lindex $ours end 0]
    set rows {}
    set worst 0.0
    foreach a $ours b $theirs {
        if {abs([lindex $a 1] - [lindex $b 1]) > 1e-6} {
            ::chillvt::fail {EDGE DECK} "signoff's $edge edge has a point at [lindex $b 1] of the swing where the bench's is at [lindex $a 1]"
        }
        set worst [expr {max($worst, abs([lindex $a 0] - [lindex $b 0]) / $span)}]
        lappend rows [list [lindex $a 1] [lindex $a 0] [lindex $b 0]]
    }
    return [dict create edge $edge transition $transition rows $rows worst $worst]
}
