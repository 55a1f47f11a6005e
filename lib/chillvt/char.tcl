namespace eval ::chillvt::char {
    variable measures {delay1 first1 second1 settled1 delay2 first2 second2 settled2}
    # each retry widens the settling time four times, at most twice
    variable retries 2
    variable widen 4
    variable reltol 1e-4
    # maximum internal step as a share of one edge's window
    variable steps 1000
    # settling after an input edge, as a multiple of the estimated delay and
    # output transition of the slower edge, and never below the floor
    variable settle_factor 4.0
    variable settle_floor 50e-12
    # an output counts as settled within 2% of the supply of its rail
    variable settled_share 0.02
    variable statistics [dict create decks 0 points 0 cpu 0.0 wall 0.0 retries 0 tables 0 \
        table_decks 0 table_points 0 table_cpu 0.0]
}

# Settling time in s after the input ramp of a point, from the delay
# estimate of both edges of the arc at its transition and load.
proc ::chillvt::char::settle_time {cell arc state corner transition load} {
    variable settle_factor
    variable settle_floor
    set fits [::chillvt::estimate::fits]
    set longest 0.0
    foreach rising {1 0} {
        set estimate [::chillvt::estimate::arc $cell [dict get $arc related] [dict get $arc output] $state $rising \
            [dict get $corner vdd] $load $fits fit $transition]
        set longest [expr {max($longest, abs([dict get $estimate delay]) + [dict get $estimate transition])}]
    }
    return [expr {max($settle_factor * $longest * 1e-9, $settle_floor)}]
}

# ramp time of a grid transition, 0 to 100% of the swing
proc ::chillvt::char::ramp {transition_ns edge} {
    set thresholds [::chillvt::kit::thresholds]
    set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
    set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
    set derate [dict get $thresholds slew_derate_from_library]
    return [expr {$transition_ns * 1e-9 * $derate * 100.0 / ($upper - $lower)}]
}

proc ::chillvt::char::output_edges {sense} {
    switch -- $sense {
        positive_unate {return {rise fall}}
        negative_unate {return {fall rise}}
        default {::chillvt::fail {ARC SENSE} "arc sense $sense is not unate"}
    }
}

# Each input source ramps from start_PIN to end_PIN. The related pin's levels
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

proc ::chillvt::char::source_lines {inputs} {
    set template [::chillvt::spice::template input.sp]
    set lines {}
    foreach pin $inputs {
        append lines [::chillvt::spice::fill $template [dict create PIN $pin]]
    }
    return $lines
}

# The control lines of one table point. Each output edge is its own transient,
# which starts from the DC operating point of its own initial input vector, so
# no edge inherits the charge that another left on the internal nodes.
proc ::chillvt::char::point_lines {tag arc corner transition load settle} {
    variable steps
    set vdd [dict get $corner vdd]
    set thresholds [::chillvt::kit::thresholds]
    lassign [output_edges [dict get $arc sense]] out1 out2
    set rise [ramp $transition rise]
    set fall [ramp $transition fall]
    set start 10e-12
    set values [dict create TAG $tag RELATED [dict get $arc related] OUTPUT [dict get $arc output] VDD $vdd \
        RISE [::chillvt::spice::number $rise] FALL [::chillvt::spice::number $fall] \
        CLOAD [::chillvt::spice::number [expr {$load * 1e-12}]] SETTLE [::chillvt::spice::number $settle] \
        START [::chillvt::spice::number [expr {$start / 2}]] \
        IN1 [expr {$vdd * [dict get $thresholds input_threshold_pct_rise] / 100.0}] \
        IN2 [expr {$vdd * [dict get $thresholds input_threshold_pct_fall] / 100.0}] \
        DIR1 $out1 DIR2 $out2]
    foreach {number edge input} [list 1 $out1 $rise 2 $out2 $fall] {
        set stop [expr {$start + $input + $settle}]
        set step [expr {($input + $settle) / $steps}]
        dict set values STOP$number [::chillvt::spice::number $stop]
        dict set values STEP$number [::chillvt::spice::number $step]
        dict set values END$number [::chillvt::spice::number [expr {$stop + 10 * $step}]]
        set lower [expr {$vdd * [dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
        set upper [expr {$vdd * [dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
        dict set values OUT$number [expr {$vdd * [dict get $thresholds output_threshold_pct_$edge] / 100.0}]
        if {$edge eq "rise"} {
            dict set values FIRST$number $lower
            dict set values SECOND$number $upper
        } else {
            dict set values FIRST$number $upper
            dict set values SECOND$number $lower
        }
    }
    return [::chillvt::spice::fill [::chillvt::spice::template point.sp] $values]
}

proc ::chillvt::char::arc_deck {cell arc state corner points} {
    variable reltol
    set definition [::chillvt::cell::get $cell]
    set vdd [dict get $corner vdd]
    set lines {}
    foreach point $points {
        lassign $point tag transition load settle
        append lines [point_lines $tag $arc $corner $transition $load $settle]
    }
    return [::chillvt::spice::fill [::chillvt::spice::template arc.sp] [dict create \
        CELL $cell RELATED [dict get $arc related] OUTPUT [dict get $arc output] \
        STATE [::chillvt::cell::state_name $state] CORNER [dict get $corner name] \
        MODELS [::chillvt::kit::model_file] SECTION [::chillvt::kit::section [dict get $corner process]] \
        RELTOL $reltol TEMP [dict get $corner temperature] VDD $vdd \
        LEVELS [level_lines [dict get $definition inputs] [dict get $arc related] $state $vdd] \
        SOURCES [source_lines [dict get $definition inputs]] \
        PORTS [dict get $definition ports] POINTS $lines]]
}

# check a finished run and return its tagged points
proc ::chillvt::char::run_points {folder result tags measures {kind other}} {
    set log [file join $folder run.log]
    if {[dict get $result exit] != 0} {
        ::chillvt::fail {RUN FAILED} "ngspice exited with [dict get $result exit] in $folder"
    }
    set text [::chillvt::read_text $log]
    set first [string first "\npoint " $text]
    set head [expr {$first < 0 ? $text : [string range $text 0 [expr {$first - 1}]]}]
    if {[regexp -line {^.*(Error|error:|could not find).*$} $head line]} {
        ::chillvt::fail {RUN FAILED} "ngspice: [string trim $line] in $log"
    }
    account $folder $result [llength $tags] $kind
    return [::chillvt::spice::parse_log $text $tags $measures]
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
    if {$kind eq "table"} {
        dict incr statistics table_decks
        dict incr statistics table_points $points
        dict set statistics table_cpu [expr {[dict get $statistics table_cpu] + $cpu}]
    }
}

# derived values of one point, or a reason why it failed
proc ::chillvt::char::point_values {arc corner measured} {
    variable settled_share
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
                set folder [::chillvt::build runs [dict get $corner name] [short $cell] \
                    [dict get $arc output]_[dict get $arc related]_[dict get $arc sense]_[::chillvt::cell::state_name $state]]
                set pending {}
                set grid [dict create]
                foreach transition $index1 i [lsearch -all $index1 *] {
                    foreach load $index2 j [lsearch -all $index2 *] {
                        lappend pending [list p${i}_$j $transition $load [settle_time $cell $arc $state $corner $transition $load]]
                        dict set grid [list $transition $load] p${i}_$j
                    }
                }
                lappend jobs [dict create cell $cell arc $arc arcnumber $arcnumber state $state \
                    index1 $index1 index2 $index2 folder $folder base $folder pending $pending grid $grid \
                    found {} reasons {} cpu 0.0]
            }
        }
    }
    return $jobs
}

# run every table, retrying failed points with a longer settling time;
# other folders run in the pool of the first round, and their results come back too
proc ::chillvt::char::run_tables {jobs corner {others {}}} {
    variable measures
    variable retries
    variable widen
    variable statistics
    set other_results [dict create]
    for {set attempt 0} {$attempt <= $retries} {incr attempt} {
        set folders {}
        foreach job $jobs {
            if {![llength [dict get $job pending]]} {
                continue
            }
            set folder [dict get $job folder]
            if {$attempt} {
                set folder $folder/retry$attempt
                dict incr statistics retries [llength [dict get $job pending]]
            }
            set cell [dict get $job cell]
            ::chillvt::spice::prepare $folder \
                [arc_deck $cell [dict get $job arc] [dict get $job state] $corner [dict get $job pending]] \
                [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]
            lappend folders $folder
        }
        if {$attempt == 0} {
            lappend folders {*}$others
        }
        if {![llength $folders]} {
            break
        }
        set results [::chillvt::spice::run $folders]
        if {$attempt == 0} {
            set other_results [dict filter $results script {folder result} {expr {$folder in $others}}]
        }

        set updated {}
        foreach job $jobs {
            if {![llength [dict get $job pending]]} {
                lappend updated $job
                continue
            }
            set folder [dict get $job folder]
            if {$attempt} {
                set folder $folder/retry$attempt
            }
            set tags [lmap point [dict get $job pending] {lindex $point 0}]
            set result [dict get $results $folder]
            set points [run_points $folder $result $tags $measures table]
            dict set job cpu [expr {[dict get $job cpu] + [dict get $result user] + [dict get $result system]}]
            set again {}
            set reasons {}
            foreach point [dict get $job pending] {
                lassign $point tag transition load settle
                lassign [dict get $points $tag] status data
                if {$status eq "values"} {
                    lassign [point_values [dict get $job arc] $corner $data] status data
                }
                if {$status eq "values"} {
                    dict set job found $tag $data
                } else {
                    lappend again [list $tag $transition $load [expr {$settle * $widen}]]
                    lappend reasons "$tag: $data"
                }
            }
            if {[llength $again]} {
                ::chillvt::log "$folder: [llength $again] points failed, first [lindex $reasons 0]"
            }
            dict set job pending $again
            dict set job reasons $reasons
            lappend updated $job
        }
        set jobs $updated
    }

    set failed {}
    foreach job $jobs {
        if {[llength [dict get $job pending]]} {
            lappend failed "[short [dict get $job cell]] [dict get $job arc related] to [dict get $job arc output]\
                state [::chillvt::cell::state_name [dict get $job state]]: [llength [dict get $job pending]]\
                points, [lindex [dict get $job reasons] 0]"
        }
    }
    if {[llength $failed]} {
        ::chillvt::fail {TABLE FAILED} "tables failed after $retries retries at [dict get $corner name]:\n[join $failed \n]"
    }
    return [list $jobs $other_results]
}

# the four tables of one job on its grid, each point found by its values
proc ::chillvt::char::job_tables {job} {
    set tables [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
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
        set tables [dict create]
        set worst [dict create]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            lassign [::chillvt::function::worst [lmap job $mine {dict get [job_tables $job] $name}]] rows indices
            dict set tables $name $rows
            dict set worst $name $indices
        }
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

# capacitance of each input: the first side state of its first arc, the middle
# transition of that arc's grid and its smallest load
proc ::chillvt::char::capacitance_points {cell corner cells} {
    variable steps
    set definition [::chillvt::cell::get $cell]
    set inputs [dict get $definition inputs]
    set vdd [dict get $corner vdd]
    set points {}
    foreach pin $inputs {
        set chosen {}
        foreach arc [dict get $definition arcs] {
            if {[dict get $arc related] eq $pin && [llength [dict get $arc states]]} {
                set chosen $arc
                break
            }
        }
        if {$chosen eq ""} {
            ::chillvt::fail {PIN STATE} "$cell input $pin switches no output"
        }
        lassign [grid $cell $chosen $corner $cells] index1 index2
        set transition [lindex $index1 [expr {[llength $index1] / 2}]]
        set load [lindex $index2 0]
        set state [lindex [dict get $chosen states] 0]
        set levels [dict create]
        foreach other $inputs {
            dict set levels $other [expr {$other eq $pin ? 0 : [dict get $state $other]}]
        }
        set settle [settle_time $cell $chosen $state $corner $transition $load]
        set values [dict create LEVELS [alter_levels $inputs $levels $vdd] TAG c_$pin PIN $pin VDD $vdd \
            CLOAD [::chillvt::spice::number [expr {$load * 1e-12}]] SETTLE [::chillvt::spice::number $settle]]
        foreach number {1 2} edge {rise fall} {
            set input [ramp $transition $edge]
            set stop [expr {10e-12 + $input + $settle}]
            set step [expr {($input + $settle) / $steps}]
            dict set values [string toupper $edge] [::chillvt::spice::number $input]
            dict set values STOP$number [::chillvt::spice::number $stop]
            dict set values STEP$number [::chillvt::spice::number $step]
            dict set values END$number [::chillvt::spice::number [expr {$stop + 10 * $step}]]
        }
        lappend points [dict create tag c_$pin pin $pin state $state transition $transition load $load \
            text [::chillvt::spice::fill [::chillvt::spice::template capacitance.sp] $values]]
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
        CELL $cell CORNER [dict get $corner name] MODELS [::chillvt::kit::model_file] \
        SECTION [::chillvt::kit::section [dict get $corner process]] RELTOL $reltol \
        TEMP [dict get $corner temperature] VDD [dict get $corner vdd] \
        LEVELS ".param [join $levels { }]" SOURCES [source_lines $inputs] \
        PORTS [dict get $definition ports] LOADS $loads \
        POINTS [join [lmap point $points {dict get $point text}] ""]]]
}

proc ::chillvt::char::pins_folder {cell corner} {
    return [::chillvt::build runs [dict get $corner name] [short $cell] pins]
}

proc ::chillvt::char::prepare_pins {cell corner cells} {
    set points [concat [capacitance_points $cell $corner $cells] [leakage_points $cell $corner]]
    set folder [pins_folder $cell $corner]
    ::chillvt::spice::prepare $folder [pins_deck $cell $corner $points] \
        [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]
    return [list $folder $points]
}

# capacitance in pF from charge over swing; leakage in nW
proc ::chillvt::char::pin_results {cell corner folder result points} {
    set vdd [dict get $corner vdd]
    set capacitance [dict create]
    set leakage {}
    set captags [lmap point $points {expr {[string match c_* [dict get $point tag]] ? [dict get $point tag] : [continue]}}]
    set leaktags [lmap point $points {expr {[string match l_* [dict get $point tag]] ? [dict get $point tag] : [continue]}}]
    set measured [run_points $folder $result $captags {charge1 charge2} pins]
    set measured [dict merge $measured [::chillvt::spice::parse_log [::chillvt::read_text $folder/run.log] $leaktags {power}]]
    foreach point $points {
        set tag [dict get $point tag]
        lassign [dict get $measured $tag] status data
        if {$status ne "values"} {
            ::chillvt::fail {PIN FAILED} "$cell at [dict get $corner name], $tag: $data"
        }
        if {[string match c_* $tag]} {
            set rise [expr {-[dict get $data charge1] / $vdd * 1e12}]
            set fall [expr {[dict get $data charge2] / $vdd * 1e12}]
            if {$rise <= 0 || $fall <= 0} {
                ::chillvt::fail {PIN FAILED} "$cell input [dict get $point pin]: charge over swing is not positive ($rise, $fall pF)"
            }
            dict set capacitance [dict get $point pin] [dict create rise_capacitance $rise fall_capacitance $fall \
                capacitance [expr {($rise + $fall) / 2}] state [dict get $point state] \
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

    # pins decks share the pool with the first round of tables
    set pinruns [dict create]
    foreach cell $cells {
        dict set pinruns $cell [char::prepare_pins $cell $corner $cells]
    }
    set jobs [char::arc_jobs $cells $corner]
    dict incr char::statistics tables [llength $jobs]
    lassign [char::run_tables $jobs $corner [lmap cell $cells {lindex [dict get $pinruns $cell] 0}]] jobs pinresults
    lassign [refine::tables $jobs $corner] jobs refinement

    set written {}
    foreach cell $cells {
        lassign [dict get $pinruns $cell] folder points
        set pins [char::pin_results $cell $corner $folder [dict get $pinresults $folder] $points]
        set groups {}
        foreach group [char::timing_groups $cell $jobs] {
            dict set group refinement [dict get $refinement [refine::group_name $cell [dict get $group arcnumber]]]
            lappend groups $group
        }
        set record [dict create cell $cell corner $corner_name groups $groups \
            capacitance [dict get $pins capacitance] leakage [dict get $pins leakage]]
        set path [build [option tables] $corner_name $cell.tcl]
        write_text $path "$record\n"
        lappend written $path
    }
    return $written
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
    foreach key {cell corner groups capacitance leakage} {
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
