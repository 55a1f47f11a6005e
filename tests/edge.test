source [file join [file dirname [info script]] setup.tcl]
set work [file join /tmp chillvt_edge_[pid]_[clock clicks]]
file mkdir $work
::chillvt::set_option build $work
::chillvt::set_option jobs 2

# A made-up edge on the record's levels: a quadratic start, a straight part
# through the slew thresholds and a long tail, slew time 1. Rising and
# falling differ in their tails.
proc made_up {tail} {
    set times {}
    foreach level $::chillvt::edge::levels {
        if {$level <= 0.2} {
            set time [expr {0.5 * sqrt($level / 0.2)}]
        } elseif {$level <= 0.8} {
            set time [expr {0.5 + ($level - 0.2) / 0.6}]
        } else {
            set time [expr {1.5 + $tail * (($level - 0.8) / 0.2) ** 3}]
        }
        lappend times $time
    }
    return $times
}
set shape [::chillvt::edge::record nokit made_up [made_up 2.0] [made_up 5.0]]

# a record whose levels are cut to those from first to last, times kept
proc cut {record first last} {
    set keep [lmap level [dict get $record levels] {expr {$level >= $first && $level <= $last}}]
    foreach key {levels rise fall} {
        dict set record $key [lmap value [dict get $record $key] flag $keep {if {$flag} {set value} else continue}]
    }
    dict set record rise [lmap time [dict get $record rise] {expr {$time - [lindex [dict get $record rise] 0]}}]
    dict set record fall [lmap time [dict get $record fall] {expr {$time - [lindex [dict get $record fall] 0]}}]
    return $record
}

test edge-scaling {the made-up shape scaled to 2.5 ns has a slew time of 2.5 ns and keeps its shape, rising and falling} -body {
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    lmap edge {rise fall} {
        set points [::chillvt::edge::points $shape $edge 2.5]
        set at [dict create]
        foreach point $points {
            dict set at [lindex $point 1] [lindex $point 0]
        }
        list [format %.6f [expr {([dict get $at 0.8] - [dict get $at 0.2]) * 1e9 / $derate}]] \
            [format %.4f [expr {[::chillvt::edge::span $shape $edge 2.5] * 1e9 / $derate}]] \
            [format %.4f [expr {[dict get $at 0.5] * 1e9 / $derate}]]
    }
} -result {{2.500000 8.7500 2.5000} {2.500000 16.2500 2.5000}}

test edge-rails {a shape cut at 95% or at 99.8%, or starting at 0.2%, fails, and one from 0 to 99.9% passes} -body {
    list [error_of {::chillvt::edge::check [cut $shape 0 0.95]}] \
        [error_of {::chillvt::edge::check [cut $shape 0 0.998]}] \
        [error_of {::chillvt::edge::check [cut $shape 0.002 1]}] \
        [dict get [::chillvt::edge::check [cut $shape 0 0.999]] method]
} -result {{{CHILLVT EDGE RECORD} {edge record ends at 0.95 of the swing, not within 0.001 of the rail}} {{CHILLVT EDGE RECORD} {edge record ends at 0.998 of the swing, not within 0.001 of the rail}} {{CHILLVT EDGE RECORD} {edge record starts at 0.002 of the swing, not within 0.001 of the rail}} made_up}

test edge-monotonic {a time that does not rise with its level fails, in the record and in measured crossings} -body {
    set record $shape
    dict set record fall [lreplace [dict get $shape fall] 25 25 [lindex [dict get $shape fall] 24]]
    set crossings [lrange [made_up 2.0] 1 end-1]
    set crossings [lreplace $crossings 3 3 [lindex $crossings 2]]
    list [error_of {::chillvt::edge::check $record}] [error_of {::chillvt::edge::from_crossings $crossings rise}]
} -result {{{CHILLVT EDGE RECORD} {edge record fall does not rise monotonically at level 0.95}} {{CHILLVT EDGE RECORD} {the rise edge does not rise monotonically at level 0.01}}}

test edge-slew-time {a record whose slew time is not 1 fails} -body {
    set record $shape
    dict set record rise [lmap time [dict get $shape rise] {expr {$time * 1.01}}]
    error_of {::chillvt::edge::check $record}
} -result {{CHILLVT EDGE RECORD} {edge record rise has a slew time of 1.01, not 1}}

test edge-from-crossings {crossings in s give the record's times, the ends extrapolated from their neighbours} -body {
    set crossings [lmap time [lrange [made_up 2.0] 1 end-1] {expr {3e-9 + 4e-9 * $time}}]
    set times [::chillvt::edge::from_crossings $crossings rise]
    set expected [made_up 2.0]
    set start [expr {[lindex $expected 1] - ([lindex $expected 2] - [lindex $expected 1])}]
    set end [expr {[lindex $expected end-1] + ([lindex $expected end-1] - [lindex $expected end-2])}]
    list [format %.6f [lindex $times 0]] [format %.6f [expr {[lindex $times 15] + $start}]] \
        [format %.6f [expr {[lindex $times end] + $start}]] [format %.6f $end]
} -result {0.000000 1.000000 3.499701 3.499701}

test edge-missing {a corner with no edge file and a garbled edge file fail} -body {
    set saved $::chillvt::root
    set ::chillvt::root $work
    file mkdir [file join $work edges]
    ::chillvt::write_text [file join $work edges tt_025C_0v90.tcl] "corner tt_025C_0v90 method x levels {0 1} rise {0 x} fall {0 1}\n"
    ::chillvt::write_text [file join $work edges tt_025C_0v88.tcl] "corner tt_025C_0v88 method x levels \{0 1\n"
    set result [list [error_of {::chillvt::edge::read tt_025C_0v89}] [error_of {::chillvt::edge::read tt_025C_0v90}] \
        [error_of {::chillvt::edge::read tt_025C_0v88}]]
    set ::chillvt::root $saved
    set result
} -result {{{CHILLVT EDGE RECORD} {corner tt_025C_0v89 has no input edge: edges/tt_025C_0v89.tcl is missing}} {{CHILLVT EDGE RECORD} {edges/tt_025C_0v90.tcl has 2 levels}} {{CHILLVT EDGE RECORD} {edges/tt_025C_0v88.tcl is not a dict}}}

# the made-up shape as a library's waveforms, through the writer and reader
proc waveform_library {record {edit {}}} {
    set library [::chillvt::liberty::make_group library [list nokit] {} [::chillvt::edge::liberty_groups $record]]
    set path [file join $::work waveform[clock clicks].lib]
    ::chillvt::liberty::write_file $path $library
    set text [string map $edit [::chillvt::read_text $path]]
    ::chillvt::write_text $path $text
    return [::chillvt::liberty::read $path]
}

test edge-liberty {the written waveforms read back as the record, with their template and names} -body {
    set library [waveform_library $shape]
    set read [::chillvt::edge::from_library $library nokit]
    list [expr {[llength [dict get $read levels]] == [llength $::chillvt::edge::levels]}] \
        [expr {[::tcl::mathfunc::max {*}[lmap a [dict get $read fall] b [dict get $shape fall] {expr {abs($a - $b)}}]] < 1e-9}] \
        [lmap group [::chillvt::liberty::groups $library normalized_driver_waveform] {
            ::chillvt::liberty::attribute $group driver_waveform_name
        }]
} -result {1 1 {input_edge_rise input_edge_fall}}

test edge-liberty-missing {a library without the falling waveform, or with a garbled value, fails} -body {
    list [error_of {::chillvt::edge::from_library [waveform_library $shape {input_edge_fall input_edge_other}] nokit}] \
        [lindex [error_of {::chillvt::edge::from_library [waveform_library $shape {values(\"0.0000000000, values(\"x.0000000000,}] nokit}] 0]
} -result {{{CHILLVT EDGE RECORD} {the library has no normalized_driver_waveform input_edge_fall}} {CHILLVT LIBERTY SYNTAX}}

test edge-combine {the median and middle of the range of three shapes, given in both orders, at 50% and in the tail} -body {
    set shapes [list [made_up 1.0] [made_up 2.0] [made_up 6.0]]
    set results {}
    foreach order [list $shapes [lreverse $shapes]] {
        foreach how {median midrange} {
            set times [::chillvt::edge::combine $how rise $order]
            lappend results [format %.4f [lindex $times 15]] [format %.4f [lindex $times end]]
        }
    }
    set results
} -result {1.0000 3.5000 1.0000 5.0000 1.0000 3.5000 1.0000 5.0000}

# An ngspice bench of the source line of the made-up record: each edge's
# slew thresholds and its 95% level are crossed where the record says.
test edge-source {ngspice drives the made-up record's source line as its points give, rising and falling} -body {
    set transition 3.0
    set lines [list "* edge source" ".param vdd=1.8 ramp=1n tstart=10p start_A=0 end_A=0" \
        [string trimright [::chillvt::edge::source_line A $shape]] "r1 A 0 1k" ".control"]
    foreach edge {rise fall} {
        set from [expr {$edge eq "rise" ? 0 : 1.8}]
        set span [::chillvt::edge::span $shape $edge $transition]
        lappend lines "alterparam start_A=$from" "alterparam end_A=[expr {1.8 - $from}]" \
            "alterparam ramp=[::chillvt::spice::number $span]" reset "echo \"point $edge\"" \
            "tran 0.1p [::chillvt::spice::number [expr {$span + 1e-9}]]"
        foreach name {low high top} level {0.2 0.8 0.95} {
            set value [expr {$edge eq "rise" ? 1.8 * $level : 1.8 * (1 - $level)}]
            lappend lines "meas tran $name when v(A)=$value $edge=1"
        }
        lappend lines "echo \"end $edge\""
    }
    lappend lines ".endc" ".end"
    set folder [::chillvt::spice::prepare [file join $work source] "[join $lines \n]\n" {}]
    ::chillvt::spice::run [list $folder]
    set parsed [::chillvt::spice::parse_log [::chillvt::read_text [file join $folder run.log]] {rise fall} {low high top}]
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    lmap edge {rise fall} {
        lassign [dict get $parsed $edge] status data
        set top [expr {10e-12 + [lindex [::chillvt::edge::points $shape $edge $transition] [lsearch -real $::chillvt::edge::levels 0.95] 0]}]
        list [format %.4f [expr {([dict get $data high] - [dict get $data low]) * 1e9 / $derate}]] \
            [expr {abs([dict get $data top] - $top) < 1e-3 * $top}]
    }
} -result {{3.0000 1} {3.0000 1}}

# An ngspice bench of the source line at ten times of each edge, each in the
# middle of a segment of the record, against the record's straight line there,
# and of a pin whose levels are equal, which must not move.
test edge-source-points {the source follows the made-up record within 1e-6 of the swing at ten points of each edge, and a held pin stays at its level} -body {
    set transition 3.0
    set lines [list "* edge source points" ".param vdd=1.8 ramp=1n tstart=10p start_A=0 end_A=0 start_B=1.8 end_B=1.8" \
        [string trimright [::chillvt::edge::source_line A $shape]] [string trimright [::chillvt::edge::source_line B $shape]] \
        "r1 A 0 1k" "r2 B 0 1k" ".control"]
    set expected [dict create]
    foreach edge {rise fall} {
        set from [expr {$edge eq "rise" ? 0 : 1.8}]
        set points [::chillvt::edge::points $shape $edge $transition]
        set span [lindex $points end 0]
        lappend lines "alterparam start_A=$from" "alterparam end_A=[expr {1.8 - $from}]" \
            "alterparam ramp=[format %.9g $span]" reset "echo \"point $edge\"" \
            "tran 0.1p [::chillvt::spice::number [expr {$span + 1e-9}]]"
        foreach index {3 6 9 12 15 18 21 24 27 30} {
            lassign [lindex $points $index] before low
            lassign [lindex $points [expr {$index + 1}]] after high
            set time [expr {($before + $after) / 2}]
            set level [expr {($low + $high) / 2}]
            dict set expected $edge a$index [expr {$edge eq "rise" ? 1.8 * $level : 1.8 * (1 - $level)}]
            lappend lines "meas tran a$index find v(A) at=[format %.9g [expr {10e-12 + $time}]]"
        }
        lappend lines "meas tran b_low min v(B)" "meas tran b_high max v(B)" "echo \"end $edge\""
    }
    lappend lines ".endc" ".end"
    set folder [::chillvt::spice::prepare [file join $work source_points] "[join $lines \n]\n" {}]
    ::chillvt::spice::run [list $folder]
    set names [concat [lmap index {3 6 9 12 15 18 21 24 27 30} {string cat a $index}] b_low b_high]
    set parsed [::chillvt::spice::parse_log [::chillvt::read_text [file join $folder run.log]] {rise fall} $names]
    lmap edge {rise fall} {
        lassign [dict get $parsed $edge] status data
        set worst 0.0
        dict for {name value} [dict get $expected $edge] {
            set worst [expr {max($worst, abs([dict get $data $name] - $value) / 1.8)}]
        }
        list [expr {$worst < 1e-6}] [expr {[dict get $data b_low] == 1.8}] [expr {[dict get $data b_high] == 1.8}]
    }
} -result {{1 1 1} {1 1 1}}

# matrix rows of made-up errors: {name ERRORS ?table_error E?}
proc made_rows {entries} {
    lmap entry $entries {
        lassign $entry name errors table
        set row [dict create name $name errors $errors]
        if {$table ne ""} {
            dict set row table_error $table
        }
        set row
    }
}

test matrix-choose-order {the candidates and rows in both orders choose the same edge, by worst error and then median} -body {
    set rows [made_rows {
        {a {ramp -0.20 inv_1 0.10 median 0.04 midrange 0.06}}
        {b {ramp -0.01 inv_1 0.02 median -0.10 midrange 0.10}}
        {c {ramp -0.30 inv_1 -0.01 median 0.01 midrange -0.01}}
    }]
    set reversed [lmap row [lreverse $rows] {
        set pairs [lmap {method value} [dict get $row errors] {list $method $value}]
        dict create name [dict get $row name] errors [dict create {*}[concat {*}[lreverse $pairs]]]
    }]
    set first [::chillvt::matrix::choose $rows]
    set second [::chillvt::matrix::choose $reversed]
    list [dict get $first chosen] [dict get $second chosen] [expr {[dict get $first figures] eq [dict get $second figures]}] \
        [lmap entry [dict get $first figures] {lindex $entry 0}]
} -result {inv_1 inv_1 1 {inv_1 median midrange ramp}}

test matrix-choose-missing {a candidate without an error on every row, or no rows, fails} -body {
    list [error_of {::chillvt::matrix::choose [made_rows {{a {ramp 0.1 inv_1 0.2}} {b {ramp 0.1}}}]}] \
        [error_of {::chillvt::matrix::choose {}}]
} -result {{{CHILLVT MATRIX ROW} {candidate inv_1 has 1 errors for 2 rows}} {{CHILLVT MATRIX ROW} {no rows to choose an edge on}}}

test matrix-misses {a stage just past 5% either way is listed, one just inside is not} -body {
    set rows [made_rows {
        {past {} 0.0501} {inside {} 0.0499} {below {} -0.0501} {above {} -0.0499}
    }]
    dict keys [::chillvt::matrix::misses $rows lib tt_025C_0v76]
} -result {sow:driver_matrix:lib/tt_025C_0v76/past sow:driver_matrix:lib/tt_025C_0v76/below}

test matrix-misses-garbled {a row without a table error fails} -body {
    error_of {::chillvt::matrix::misses [made_rows {{a {} {}}}] lib tt_025C_0v76}
} -result {{CHILLVT MATRIX ROW} {stage a has no table error}}

test matrix-listed {a miss not listed, a listed miss with another error and a listed stage within the bound each fail, and a listed miss passes} -body {
    set key [::chillvt::matrix::pending_key lib tt_025C_0v76 a]
    set other [::chillvt::matrix::pending_key lib tt_025C_0v76 b]
    set elsewhere [::chillvt::matrix::pending_key library tt_025C_0v76 b]
    set misses [dict create $key 0.0734]
    list [::chillvt::matrix::compare_listed $misses {} lib tt_025C_0v76] \
        [::chillvt::matrix::compare_listed $misses [dict create $key "table delay +8.01% of the driven stage"] lib tt_025C_0v76] \
        [::chillvt::matrix::compare_listed $misses [dict create $key "table delay +7.34% of the driven stage" $other "+6.00%"] lib tt_025C_0v76] \
        [::chillvt::matrix::compare_listed $misses [dict create $key "table delay +7.34% of the driven stage" $elsewhere "+6.00%"] lib tt_025C_0v76]
} -result {{{sow:driver_matrix:lib/tt_025C_0v76/a misses by +7.34% and is not on signoff/pending}} {{sow:driver_matrix:lib/tt_025C_0v76/a misses by +7.34%, and its row on signoff/pending gives another error}} {{sow:driver_matrix:lib/tt_025C_0v76/b is on signoff/pending but the stage is within the bound}} {}}

test matrix-listed-garbled {a driver matrix row without a reason fails} -body {
    set path [file join $work pending]
    ::chillvt::write_text $path "# rows\nsow:driver_matrix:lib/tt_025C_0v76/a\n"
    error_of {::chillvt::matrix::listed $path}
} -result {{CHILLVT PENDING ROW} {not a row of a key and a reason: sow:driver_matrix:lib/tt_025C_0v76/a}}

# A made-up inv_1 whose transitions and delays are straight lines in the
# input transition s: rise out 0.5 s + 0.1, fall out 0.2 s + 0.3, cell_rise
# s + 1 and cell_fall 2. The ring's transitions settle at r = 0.25 / 0.9 and
# f = 0.2 r + 0.3, so a period is 11 (f + 1 + 2) = 36.911111 ns.
proc line_table {name slope offset} {
    set low [expr {$slope * 0.1 + $offset}]
    set high [expr {$slope * 2.0 + $offset}]
    return "$name (grid) {
                    values (\"$low, $low\", \"$high, $high\");
                }"
}
test matrix-ring-hand {an 11-stage ring's period from a made-up library is the hand figure} -body {
    set path [file join $work ring.lib]
    ::chillvt::write_text $path "library (ring) {
    delay_model : table_lookup;
    time_unit : \"1ns\";
    capacitive_load_unit (1, pf);
    lu_table_template (grid) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 (\"0.1, 2.0\");
        index_2 (\"0.001, 0.1\");
    }
    cell (sky130_fd_sc_hd__inv_1) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : \"(!A)\";
            timing () {
                related_pin : \"A\";
                timing_sense : negative_unate;
                timing_type : combinational;
                [line_table cell_rise 1.0 1.0]
                [line_table cell_fall 0.0 2.0]
                [line_table rise_transition 0.5 0.1]
                [line_table fall_transition 0.2 0.3]
            }
        }
    }
}
"
    format %.6f [::chillvt::matrix::ring_library [::chillvt::liberty::read $path] 11]
} -result 36.911111

# An arc deck's pwl line of the made-up record at 2 ns from 1.5 ns, as
# signoff writes its edges, with one point's time moved by a share of the span.
proc deck_line {edge {moved 0.0} {at 20}} {
    set vdd 0.76
    set points [::chillvt::edge::points $::shape $edge 2.0]
    set span [lindex $points end 0]
    set from [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set numbers [list 0 $from]
    foreach point $points index [lsearch -all $points *] {
        lassign $point time share
        if {$index == $at} {
            set time [expr {$time + $moved * $span}]
        }
        lappend numbers [format %.10g [expr {1.5e-9 + $time}]] [format %.10g [expr {$edge eq "rise" ? $share * $vdd : $vdd * (1 - $share)}]]
    }
    lappend numbers 1000 [expr {$vdd - $from}]
    return "alter @va\[pwl\] = \[ [join $numbers { }] \]"
}

test edge-deck-side {signoff's edges of the made-up record match the bench's, and a point moved by 0.11% of the span passes the bound where one moved by 0.09% does not} -body {
    set text "[deck_line rise]\nalter @va\[pwl\] = \[ 0 0.76 1000 0.76 \]\n[deck_line fall]\n"
    set results [lmap deck_edge [::chillvt::edge::deck_edges $text 0.76] {
        set result [::chillvt::edge::side_by_side $shape $deck_edge]
        list [dict get $result edge] [format %.4f [dict get $result transition]] [expr {[dict get $result worst] < 1e-9}]
    }]
    foreach moved {0.0011 0.0009} {
        set deck_edge [lindex [::chillvt::edge::deck_edges [deck_line fall $moved] 0.76] 0]
        lappend results [expr {[dict get [::chillvt::edge::side_by_side $shape $deck_edge] worst] > 1e-3}]
    }
    set results
} -result {{rise 2.0000 1} {fall 2.0000 1} 1 0}

test edge-deck-garbled {a deck with no edge, a garbled number or another count of points fails} -body {
    set short [regsub { 1000 0.76 \]$} [deck_line rise] { 1000 0.76 ]}]
    set points [lmap value [string trim [lindex [regexp -inline {\[ (.*) \]} [deck_line rise]] 1]] {set value}]
    set fewer "alter @va\[pwl\] = \[ [join [concat [lrange $points 0 3] [lrange $points 6 end]] { }] \]"
    list [error_of {::chillvt::edge::deck_edges "tran 1p 1n\n" 0.76}] \
        [error_of {::chillvt::edge::deck_edges [string map {" 1000 " " 1e3x "} [deck_line rise]] 0.76}] \
        [lindex [error_of {::chillvt::edge::side_by_side $shape [lindex [::chillvt::edge::deck_edges $fewer 0.76] 0]}] 1]
} -result {{{CHILLVT EDGE DECK} {signoff's deck has no pwl edge between the rails}} {{CHILLVT EDGE DECK} {a pwl line of signoff's deck holds "1e3x"}} {signoff's rise edge has 32 points and the bench's 33}}

test edge-deck-signoff {signoff's own pwl lines for inv_1 at 0.76 V give both edges of the written record at their transitions} -body {
    set text [::chillvt::read_text [file join $root tests fixtures signoff_inv_1_arcs.sp]]
    set record [::chillvt::edge::read tt_025C_0v76]
    lmap deck_edge [::chillvt::edge::deck_edges $text 0.76] {
        set result [::chillvt::edge::side_by_side $record $deck_edge]
        list [dict get $result edge] [llength [dict get $result rows]] [expr {[dict get $result worst] < 1e-4}]
    }
} -result {{rise 33 1} {fall 33 1}}

test median-values {the median of an odd and an even count given unsorted, and of no values, which fails} -body {
    list [::chillvt::median {3.0 1.0 2.0}] [::chillvt::median {4.0 1.0 3.0 2.0}] [error_of {::chillvt::median {}}]
} -result {2.0 2.5 {{CHILLVT NO VALUES} {the median of no values}}}

cleanupTests
