namespace eval ::chillvt::report {}

proc ::chillvt::report::statistics {} {
    return $::chillvt::char::statistics
}

proc ::chillvt::report::print_statistics {} {
    set figures [statistics]
    puts [format "decks %d (one model load each), points %d, retried points %d, points rerun at a finer step %d, ngspice CPU %.1f s, summed wall %.1f s" \
        [dict get $figures decks] [dict get $figures points] [dict get $figures retries] [dict get $figures step_reruns] \
        [dict get $figures cpu] [dict get $figures wall]]
}

# figures of this run for the report flow
proc ::chillvt::report::write_run {path started revision command corners cells by_corner identifier} {
    set figures [statistics]
    dict set figures by_corner $by_corner
    dict set figures model_loads $::chillvt::spice::model_loads
    dict set figures command $command
    dict set figures corners $corners
    dict set figures cells $cells
    dict set figures revision $revision
    dict set figures run $identifier
    dict set figures started [clock format $started -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
    dict set figures elapsed [expr {[clock seconds] - $started}]
    dict set figures jobs [::chillvt::spice::job_count]
    dict set figures processors [::chillvt::processor_count]
    ::chillvt::write_text $path "$figures\n"
}

# the figures of a run between two readings of the statistics
proc ::chillvt::report::difference {before after} {
    set result [dict create]
    dict for {key value} $after {
        if {$key eq "cells"} {
            dict set result cells [dict create]
            dict for {cell figures} $value {
                dict for {name figure} $figures {
                    set earlier [expr {[dict exists $before cells $cell $name] ? [dict get $before cells $cell $name] : 0}]
                    dict set result cells $cell $name [expr {$figure - $earlier}]
                }
            }
            continue
        }
        dict set result $key [expr {$value - [dict get $before $key]}]
    }
    return $result
}

# signoff's report.json as a dict
proc ::chillvt::report::read_signoff {path} {
    if {![file readable $path]} {
        ::chillvt::fail {REPORT MISSING} "no signoff report $path"
    }
    package require json
    if {[catch {::json::json2dict [::chillvt::read_text $path]} report]} {
        ::chillvt::fail {REPORT GARBLED} "$path is not JSON: $report"
    }
    foreach key {verdict checks} {
        if {[catch {dict exists $report $key} present] || !$present} {
            ::chillvt::fail {REPORT GARBLED} "$path has no $key"
        }
    }
    return $report
}

proc ::chillvt::report::reference_median {report corner} {
    set name kit_median_error_${corner}_plain_pct
    if {![dict exists $report checks reference figures $name value]} {
        ::chillvt::fail {REPORT GARBLED} "the signoff report has no figure $name"
    }
    set value [dict get $report checks reference figures $name value]
    if {![::chillvt::is_number $value]} {
        ::chillvt::fail {REPORT GARBLED} "$name is not a number: $value"
    }
    return $value
}

# The worst of signoff's delay and slew items against its own ngspice runs, as
# a share of signoff's bound, 5% or 2 ps, whichever is larger. Near zero a delay
# can be negative, so every finite figure is taken and the share decides.
proc ::chillvt::report::worst_arc {report {pattern *}} {
    if {![dict exists $report checks arcs items]} {
        ::chillvt::fail {REPORT GARBLED} "the signoff report has no arcs items"
    }
    set worst {}
    set count 0
    set tool_items 0
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps]} {
            continue
        }
        if {![string match $pattern [dict get $item name]]} {
            continue
        }
        # an item that stands as a 'tool:' row is timed at another load than the table's
        if {[dict exists $item pending] && [string match tool:* [dict get $item pending]]} {
            incr tool_items
            continue
        }
        set table [dict get $item table_ps]
        if {![::chillvt::is_number $table] || ![dict exists $item ngspice_ps] || ![llength [dict get $item ngspice_ps]]} {
            ::chillvt::fail {REPORT GARBLED} "arcs item [dict get $item name] has no table and ngspice figures"
        }
        # The figures are those of the side states. A table holds the slowest
        # of them, so it is compared with the largest.
        set figures [dict get $item ngspice_ps]
        foreach simulated $figures {
            if {![::chillvt::is_number $simulated]} {
                ::chillvt::fail {REPORT GARBLED} "arcs item [dict get $item name]: ngspice figure '$simulated' is not a number"
            }
        }
        set simulated [tcl::mathfunc::max {*}$figures]
        set error [expr {abs($table - $simulated)}]
        set share [expr {$error / max(0.05 * abs($simulated), 2.0)}]
        if {![llength $worst] || $share > [dict get $worst share]} {
            set worst [dict create name [dict get $item name] table_ps $table ngspice_ps $simulated \
                error_ps $error share $share]
        }
        incr count
    }
    if {!$count} {
        ::chillvt::fail {REPORT GARBLED} "the signoff report has no delay or slew item named $pattern"
    }
    dict set worst items $count
    dict set worst tool_items $tool_items
    return $worst
}

# a delay or transition of a written library at one point, by lookup
proc ::chillvt::report::arc_value {library cell output related table transition load} {
    set pin [::chillvt::liberty::group [::chillvt::liberty::group $library cell $cell] pin $output]
    foreach timing [::chillvt::liberty::groups $pin timing] {
        if {[::chillvt::liberty::attribute $timing related_pin] eq $related} {
            return [::chillvt::liberty::table_value $library [::chillvt::liberty::group $timing $table] \
                [dict create input_net_transition $transition total_output_net_capacitance $load]]
        }
    }
    ::chillvt::fail {REPORT INPUT} "$cell has no timing group from $related to $output"
}

# The CPU per table point in s of each corner that the cost table of an
# earlier report gives. Returns corner -> value.
proc ::chillvt::report::table_point_cpu {text} {
    set corners {}
    foreach line [split $text \n] {
        if {[regexp {^\| figure \|(.*)\|$} $line -> header]} {
            set corners [lmap name [split $header |] {string trim $name}]
        }
        if {[regexp {^\| CPU per table point \|(.*)\|$} $line -> row]} {
            set values [lmap value [split $row |] {string trim $value}]
            if {![llength $corners] || [llength $values] != [llength $corners]} {
                ::chillvt::fail {REPORT GARBLED} "the CPU per table point has [llength $values] values for [llength $corners] corners"
            }
            set result [dict create]
            foreach corner $corners value $values {
                if {![regexp {^([0-9.]+) s$} $value -> number] || ![::chillvt::is_number $number]} {
                    ::chillvt::fail {REPORT GARBLED} "the CPU per table point at $corner is \"$value\""
                }
                dict set result $corner $number
            }
            return $result
        }
    }
    ::chillvt::fail {REPORT GARBLED} "the report gives no CPU per table point"
}

# The ngspice CPU in s, the wall time in s and the runs at once of the whole
# run of an earlier report. Returns {cpu CPU wall WALL jobs JOBS}.
proc ::chillvt::report::whole_run {text} {
    set pattern {^The whole run took (\S+) CPU s of ngspice and (\S+) s of wall time, with (\S+) ngspice runs at once}
    if {![regexp -line $pattern $text -> cpu wall jobs]} {
        ::chillvt::fail {REPORT GARBLED} "the report gives no CPU and wall time of the whole run"
    }
    foreach {name value} [list CPU $cpu "wall time" $wall "runs at once" $jobs] {
        if {![::chillvt::is_number $value] || $value <= 0} {
            ::chillvt::fail {REPORT GARBLED} "the whole run's $name is \"$value\""
        }
    }
    return [dict create cpu $cpu wall $wall jobs $jobs]
}

# The median error of each cell's entries in signoff's reference CSV, as
# |own / kit - 1| in percent. Returns cell -> {median PERCENT entries COUNT}.
proc ::chillvt::report::reference_by_cell {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "cell,arc,timing_type,table,index,own_ps,kit_ps"} {
        ::chillvt::fail {REPORT GARBLED} "the reference CSV has the header \"[lindex $lines 0]\""
    }
    set errors [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        lassign $fields cell arc type table index own kit
        if {[llength $fields] != 7 || ![::chillvt::is_number $own] || ![::chillvt::is_number $kit] || $kit == 0} {
            ::chillvt::fail {REPORT GARBLED} "unparsed reference line \"$line\""
        }
        dict lappend errors $cell [expr {abs(double($own) / $kit - 1.0) * 100.0}]
    }
    if {![dict size $errors]} {
        ::chillvt::fail {REPORT GARBLED} "the reference CSV has no entry"
    }
    set result [dict create]
    dict for {cell values} $errors {
        set sorted [lsort -real $values]
        set count [llength $sorted]
        set median [expr {$count % 2 ? [lindex $sorted [expr {$count / 2}]]
            : ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
        dict set result $cell [dict create median $median entries $count]
    }
    return $result
}

# the cost table of a run record, a column for each corner
proc ::chillvt::report::cost_lines {run} {
    set corners [dict get $run corners]
    set lines {}
    lappend lines "## Cost" ""
    lappend lines "Each deck loads the models once, as the subset of the section that holds the devices of its cells. CPU is the user and system time of the ngspice processes. A point is retried with a four times longer window when its output has not settled. A point runs again at a step of 1/[format %g $::chillvt::char::step_rerun] of an output edge that it measured when its step was coarser than 1/[format %g $::chillvt::char::step_check] of that edge. Table points count each grid point once, and their CPU includes every rerun." ""
    lappend lines "| figure | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"
    foreach {label script} {
        "model loads" {dict get $figures model_loads}
        "side-state tables" {format "%d, in %d decks" [dict get $figures tables] [dict get $figures table_decks]}
        "table points" {dict get $figures table_points}
        "retried points" {dict get $figures retries}
        "points rerun at a finer step, in tables, direct runs and pin decks" {dict get $figures step_reruns}
        "CPU per table" {format "%.1f s" [expr {[dict get $figures table_cpu] / [dict get $figures tables]}]}
        "CPU per table point" {format "%.2f s" [expr {[dict get $figures table_cpu] / [dict get $figures table_points]}]}
        "CPU of all decks, tables and pins" {format "%.1f s" [dict get $figures cpu]}
        "wall time of the corner" {format "%.0f s" [dict get $figures elapsed]}
        "table points, CPU per table point and CPU, as multiples of the first corner's" {format "%.2f, %.2f, %.2f" \
            [expr {double([dict get $figures table_points]) / [dict get $first table_points]}] \
            [expr {[dict get $figures table_cpu] / [dict get $figures table_points] / ([dict get $first table_cpu] / [dict get $first table_points])}] \
            [expr {[dict get $figures cpu] / [dict get $first cpu]}]}
    } {
        set cells {}
        set first [dict get $run by_corner [lindex $corners 0]]
        foreach corner $corners {
            set figures [dict get $run by_corner $corner]
            lappend cells [eval $script]
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    lappend lines "" [format "The whole run took %.1f CPU s of ngspice and %.0f s of wall time, with %d ngspice runs at once on %d processors." \
        [dict get $run cpu] [dict get $run elapsed] [dict get $run jobs] [dict get $run processors]]
    return $lines
}

# the cost of each cell of a run record, corner by corner
proc ::chillvt::report::cell_cost_lines {run} {
    set lines {}
    lappend lines "" "## Cost by cell" ""
    lappend lines "A model load is one ngspice deck, with its tables, pin figures, refinement points or direct runs. CPU per table point counts the table decks only, refinement included."
    foreach corner [dict get $run corners] {
        lappend lines "" "### $corner" ""
        lappend lines "| cell | model loads | table points | CPU per table point (s) | CPU of all its decks (s) |" "|---|---|---|---|---|"
        foreach cell [dict get $run cells] {
            set short [string map {sky130_fd_sc_hd__ ""} $cell]
            if {![dict exists $run by_corner $corner cells $short]} {
                ::chillvt::fail {REPORT GARBLED} "the run record has no cost of $short at $corner"
            }
            set figures [dict get $run by_corner $corner cells $short]
            if {[dict get $figures table_points] <= 0} {
                ::chillvt::fail {REPORT GARBLED} "the run record gives $short no table point at $corner"
            }
            lappend lines [format "| %s | %d | %d | %.2f | %.1f |" $short [dict get $figures decks] \
                [dict get $figures table_points] [expr {[dict get $figures table_cpu] / [dict get $figures table_points]}] \
                [dict get $figures cpu]]
        }
    }
    return $lines
}

# One point of each disable table of a written library at the kit's nominal
# corner beside the kit's own disable table at the same input transition and
# its first load. The kit times the arc its own way, so the ratio is reported
# and not bound. Returns {TABLE TRANSITION LOAD OWN KIT RATIO} a table.
proc ::chillvt::report::disable_points {path cell transition} {
    set corner $::chillvt::kit::header_corner
    set own [::chillvt::liberty::read $path -cells [list $cell]]
    set kit [::chillvt::kit::liberty [list $cell]]
    set rows {}
    set found {}
    foreach {name library} [list own $own kit $kit] {
        set pin [::chillvt::liberty::group [::chillvt::liberty::group $library cell $cell] pin Z]
        foreach timing [::chillvt::liberty::groups $pin timing] {
            if {[::chillvt::liberty::attribute $timing timing_type] eq "three_state_disable"} {
                dict set found $name $timing
            }
        }
        if {![dict exists $found $name]} {
            ::chillvt::fail {REPORT INPUT} "the $name library has no disable arc of $cell"
        }
    }
    foreach table {cell_rise cell_fall} {
        set kit_group [::chillvt::liberty::group [dict get $found kit] $table]
        set load [lindex [::chillvt::liberty::template_table $kit $kit_group] 1 0]
        set point [dict create input_net_transition $transition total_output_net_capacitance $load]
        set own_value [::chillvt::liberty::table_value $own [::chillvt::liberty::group [dict get $found own] $table] $point]
        set kit_value [::chillvt::liberty::table_value $kit $kit_group $point]
        if {$kit_value == 0} {
            ::chillvt::fail {REPORT INPUT} "the kit's $table of $cell is zero at $transition ns"
        }
        lappend rows [list $table $transition $load $own_value $kit_value [expr {$own_value / $kit_value}]]
    }
    return $rows
}

proc ::chillvt::report::disable_lines {path cell transition} {
    set lines {}
    lappend lines "" "## Disable arc beside the kit" ""
    lappend lines "The disable time runs from the TE_B threshold until the driver's lag reaches the time in which its on current would move the table's load by 10% of the supply, less that time, with Z held at the rail opposite to the driven one (doc/manual.rst, Disable time). The kit's figure comes from its own bench, so the ratio is not bound. cell_rise is the arc from 0 to high impedance and cell_fall the arc from 1." ""
    lappend lines "| table | input transition (ns) | kit load (pF) | this library (ns) | kit (ns) | ratio |" "|---|---|---|---|---|---|"
    foreach row [disable_points $path $cell $transition] {
        lappend lines [format "| %s | %.4g | %.4g | %.4g | %.4g | %.2f |" {*}$row]
    }
    return $lines
}

# The section of the reports on check_three_state, from its records, a list of {CORNER PATH}.
proc ::chillvt::report::three_state_section {records} {
    set lines [list "" "## Three-state arcs against direct runs" ""]
    lappend lines "bin/chillvt check_three_state runs every timing group of ebufn_2 at three points between grid points, one of them in the last interval of both axes, for every side state, with the written Z capacitance taken off the bench load. It sets the worst over the states against the written tables, by 5% or 2 ps, whichever is larger, so a share above 1 misses. These runs stand in for signoff's ebufn_2 items, whose bench puts the whole index value on Z, and for the disable arc, which signoff does not simulate." ""
    lappend lines "| corner | timing group | points | worst table | at (ns, pF) | table (ns) | direct (ns) | share of bound |" \
        "|---|---|---|---|---|---|---|---|"
    foreach record $records {
        lassign $record corner path
        lappend lines {*}[three_state_lines $path $corner]
    }
    lappend lines "" "The same command runs both disable tables at the third value of their index on a capacitor hold, a second bench that leaves Z on 0.1 pF from the start of the TE_B edge and takes the driver's charge from the move of Z. The bound is 5% or 2 ps of the capacitor hold's figure. The exchanged share is that of the other table against the same figure, and must pass 1 for the point to catch exchanged tables." ""
    lappend lines "| corner | table | state | input transition (ns) | table (ns) | capacitor hold (ns) | share of bound | exchanged share |" \
        "|---|---|---|---|---|---|---|---|"
    foreach record $records {
        lassign $record corner path
        set hold [file join [file dirname $path] [string map {three_state_ disable_hold_} [file tail $path]]]
        set record [check_record $path 10]
        set left_out [expr {[dict exists $record left_out] ? [dict get $record left_out] : {}}]
        if {![file exists $hold] && [lsearch -glob $left_out */three_state_disable/*] >= 0} {
            lappend lines "| $corner | the disable arc, left out of the library and on signoff/pending | | | | | | |"
            continue
        }
        lappend lines {*}[disable_hold_lines $hold $corner]
    }
    return $lines
}

# A record of check_three_state whose rows each hold count fields.
proc ::chillvt::report::check_record {path count} {
    if {![file readable $path]} {
        ::chillvt::fail {REPORT MISSING} "no three-state check $path: run bin/chillvt check_three_state first"
    }
    set record [::chillvt::read_text $path]
    if {[catch {dict get $record rows} rows] || ![llength $rows]} {
        ::chillvt::fail {REPORT GARBLED} "$path holds no rows"
    }
    foreach row $rows {
        if {[llength $row] != $count} {
            ::chillvt::fail {REPORT GARBLED} "$path has a row of [llength $row] fields"
        }
    }
    return $record
}

# The rows of a capacitor hold record of check_three_state.
proc ::chillvt::report::disable_hold_lines {path corner} {
    set lines {}
    foreach row [dict get [check_record $path 9] rows] {
        lassign $row group state table transition value second share exchanged pass
        lappend lines [format "| %s | %s | %s | %.4g | %.5g | %.5g | %.2f | %.2f |" $corner $table $state $transition \
            $value $second $share $exchanged]
    }
    return $lines
}

# The rows of a check_three_state record, the worst table of each timing group.
proc ::chillvt::report::three_state_lines {path corner} {
    set record [check_record $path 10]
    set rows [dict get $record rows]
    set worst [dict create]
    foreach row $rows {
        set group [lindex $row 0]
        if {![dict exists $worst $group] || [lindex $row 8] > [lindex [dict get $worst $group] 8]} {
            dict set worst $group $row
        }
    }
    set lines {}
    dict for {group row} $worst {
        lassign $row name tag transition load table value reference error share pass
        set count [llength [lsort -unique [lmap item $rows {expr {[lindex $item 0] eq $group ? [lindex $item 1] : [continue]}}]]]
        lappend lines [format "| %s | %s | %d | %s | %.4g, %.4g | %.5g | %.5g | %.2f |" $corner $group $count $table \
            $transition $load $value $reference $share]
    }
    if {[dict exists $record left_out]} {
        foreach key [dict get $record left_out] {
            lappend lines "| $corner | $key | left out of the library, on signoff/pending | | | | | |"
        }
    }
    return $lines
}

# The rows of a check record, each a dict with every key of keys and a number
# under each key not in words. writer names the command that writes it.
proc ::chillvt::report::read_rows {path writer keys words} {
    if {![file readable $path]} {
        ::chillvt::fail {REPORT MISSING} "no record $path: run $writer first"
    }
    set rows [::chillvt::read_text $path]
    if {[catch {llength $rows}] || ![llength $rows]} {
        ::chillvt::fail {REPORT GARBLED} "$path holds no rows"
    }
    foreach row $rows {
        foreach key $keys {
            if {[catch {dict get $row $key} value] || ($key ni $words && ![::chillvt::is_number $value])} {
                ::chillvt::fail {REPORT GARBLED} "$path has a row without $key"
            }
        }
    }
    return $rows
}

# The rows of a check_path record of one corner, one a path and run, and the
# worst of them by name.
proc ::chillvt::report::path_lines {path} {
    if {![file readable $path]} {
        ::chillvt::fail {REPORT MISSING} "no record $path: run bin/chillvt check_path first"
    }
    set record [::chillvt::read_text $path]
    if {[catch {dict get $record rows} rows] || ![llength $rows] || [catch {dict get $record untimed} untimed]} {
        ::chillvt::fail {REPORT GARBLED} "$path holds no rows"
    }
    set lines {}
    foreach row $rows {
        foreach key {corner path spef run stages sta spice difference} {
            if {[catch {dict get $row $key} value] || ($key ni {corner path run stages} && ![::chillvt::is_number $value])} {
                ::chillvt::fail {REPORT GARBLED} "$path has a row without $key"
            }
        }
        lappend lines [format "| %s | %s%s | %s | %d | %.5g | %.5g | %+.2f%% |" [dict get $row corner] [dict get $row path] \
            [expr {[dict get $row spef] ? " with SPEF" : ""}] [string map {_ " to "} [dict get $row run]] \
            [llength [dict get $row stages]] [dict get $row sta] [dict get $row spice] [expr {100 * [dict get $row difference]}]]
    }
    set worst [::chillvt::path::worst $rows]
    lappend lines [format "| %s | worst: %s | %s | | | | %+.2f%% |" [dict get $worst corner] [dict get $worst path] \
        [string map {_ " to "} [dict get $worst run]] [expr {100 * [dict get $worst difference]}]]
    foreach group $untimed {
        lappend lines "| [dict get $worst corner] | no path through $group | | | | | |"
    }
    return $lines
}

# The section of the timed paths and of the mapped design, from the records
# of check_path and check_synth of each corner, given as {CORNER PATHS SYNTH}.
proc ::chillvt::report::path_section {records} {
    set lines [list "" "## Timed paths" "" \
        "bin/chillvt check_path times each path of sta/paths.tcl whose cells the library holds in OpenSTA on the written library and in ngspice on the same chain of kit netlists, the input rising and falling, with the side inputs tied to the state that the tables record as worst at each stage's point. The mixed path is also timed with a wire capacitance of [format %g [expr {1000 * $::chillvt::path::wire_capacitance}]] fF on each of its nets, read by OpenSTA from a SPEF file. The bound is [format %g [expr {100 * $::chillvt::path::bound}]]%, and the difference is that of OpenSTA from ngspice." "" \
        "| corner | path | input to output | stages | OpenSTA (ns) | ngspice (ns) | difference |" "|---|---|---|---|---|---|---|"]
    foreach record $records {
        lappend lines {*}[path_lines [lindex $record 1]]
    }
    lappend lines "" "## Mapped design" "" \
        "bin/chillvt check_synth maps synth/small.v with Yosys onto the library, reports its critical path in OpenSTA, and times the slowest of its 20 slowest paths that levels of the other inputs make switch in OpenSTA and in ngspice of the whole mapped netlist." "" \
        "| corner | cells | critical path (ns) | path timed, by rank | OpenSTA (ns) | ngspice (ns) | difference |" "|---|---|---|---|---|---|---|"
    foreach record $records {
        lappend lines [synth_line [lindex $record 0] [lindex $record 2]]
    }
    return $lines
}

# one row of a check_synth record
proc ::chillvt::report::synth_line {corner path} {
    set record [read_record $path check_synth {cells path rank spice}]
    set spice [dict get $record spice]
    return [format "| %s | %d | %.5g | %d | %.5g | %.5g | %+.2f%% |" $corner \
        [tcl::mathop::+ {*}[dict values [dict get $record cells]]] [dict get $record path arrival] [dict get $record rank] \
        [dict get $spice sta] [dict get $spice spice] [expr {100 * [dict get $spice difference]}]]
}

# the grid of every timing group of a run record, corner by corner
proc ::chillvt::report::grid_lines {run} {
    set corners [dict get $run corners]
    set lines {}
    lappend lines ""
    lappend lines "## Grids" ""
    lappend lines "At tt_025C_1v80 each timing group starts on the kit's grid. At a corner where the kit ships no Liberty, the transition index runs from half the shortest to twice the longest output transition that the cells built give there by the delay estimate, in steps of at most 2.3, and the load index is the kit's. Where the estimated error of bilinear interpolation in a grid cell passes half of the bound between grid points along an axis, the midpoint of that interval is added and run, for at most $::chillvt::refine::rounds rounds. Then the centres of the $::chillvt::refine::checked cells with the largest estimates and of the last cell are run directly. The errors are given as shares of the bound, 5% or 2 ps, whichever is larger, so a share above 1 misses. A group whose direct runs miss gains one more round around each miss and is run again around it, and its column gives the worst of all its direct runs, so a share above 1 in a group that is written was mended by that round. CPU is that of the added points and the direct runs."
    foreach corner $corners {
        lappend lines "" "### $corner" ""
        lappend lines "| timing group | grid | points added | rounds | worst estimate | worst direct run between points | direct runs | CPU (s) |" "|---|---|---|---|---|---|---|---|"
        set refine_cpu 0.0
        foreach cell [dict get $run cells] {
            foreach group [dict get [::chillvt::read_tables $corner $cell] groups] {
                set record [dict get $group refinement]
                set n1 [llength [dict get $group index1]]
                set n2 [llength [dict get $group index2]]
                set start1 [expr {$n1 - [llength [dict get $record added1]]}]
                set start2 [expr {$n2 - [llength [dict get $record added2]]}]
                set refine_cpu [expr {$refine_cpu + [dict get $record cpu]}]
                lappend lines [format "| %s %s to %s, %s | %d x %d, from %d x %d | %d | %d%s | %.2f | %.2f | %d | %.1f |" \
                    [string map {sky130_fd_sc_hd__ ""} $cell] [dict get $group related] [dict get $group output] \
                    [string map {_unate ""} [dict get $group sense]] $n1 $n2 $start1 $start2 \
                    [expr {$n1 * $n2 - $start1 * $start2}] [dict get $record rounds] [expr {[dict get $record converged] ? "" : ", not converged"}] \
                    [dict get $record worst] [dict get $record measured] [llength [dict get $record checks]] [dict get $record cpu]]
            }
        }
        lappend lines "" [format "Refinement at %s cost %.1f CPU s in all." $corner $refine_cpu]
        set left_out [dict get $run by_corner $corner left_out]
        if {[llength $left_out]} {
            lappend lines "" "These timing groups still missed between grid points after their extra round, and are left out of the library written at $corner. Each stands on signoff/pending." ""
            lappend lines "| timing group | worst direct run between points | misses |" "|---|---|---|"
            foreach part $left_out {
                lappend lines [format "| %s | %.2f | %s |" [dict get $part key] [dict get $part measured] [join [dict get $part misses] {; }]]
            }
        }
    }
    return $lines
}

# the table of a run record: command, revision, cells and corners
proc ::chillvt::report::run_lines {run} {
    set lines [list "## Run" "" "| item | value |" "|---|---|"]
    lappend lines "| command | [dict get $run command] |"
    lappend lines "| source revision | [dict get $run revision] |"
    lappend lines "| started | [dict get $run started] |"
    lappend lines "| cells | [join [lmap cell [dict get $run cells] {string map {sky130_fd_sc_hd__ ""} $cell}] {, }] |"
    lappend lines "| corners | [join [dict get $run corners] {, }] |"
    lappend lines "| run identifier | [dict get $run run] |"
    lappend lines "| ngspice runs at once | [dict get $run jobs], on [dict get $run processors] processors |" ""
    foreach corner [dict get $run corners] {
        set note [::chillvt::corner_note [::chillvt::corner $corner]]
        if {$note ne ""} {
            lappend lines "$corner: $note" ""
        }
    }
    return $lines
}

# A run record that build_libraries wrote, with every figure of every corner.
# writer names the command that makes it, for the message when it is missing.
proc ::chillvt::report::read_run {path writer} {
    if {![file readable $path]} {
        ::chillvt::fail {REPORT MISSING} "no run record $path: run $writer first"
    }
    set run [::chillvt::read_text $path]
    if {[catch {dict size $run}]} {
        ::chillvt::fail {REPORT GARBLED} "$path is not a run record"
    }
    set keys {revision run started elapsed jobs processors decks points retries step_reruns cpu wall tables table_decks table_points table_cpu model_loads}
    foreach key [concat $keys command cells corners by_corner] {
        if {![dict exists $run $key]} {
            ::chillvt::fail {REPORT GARBLED} "$path has no $key"
        }
    }
    foreach corner [dict get $run corners] {
        foreach key {decks retries step_reruns cpu elapsed tables table_decks table_points table_cpu model_loads cells left_out} {
            if {![dict exists $run by_corner $corner $key]} {
                ::chillvt::fail {REPORT GARBLED} "$path has no $key at $corner"
            }
        }
    }
    return $run
}

# The section of a report that sets this run beside the report committed at
# an earlier revision: the CPU and wall time of the whole run, CPU per table
# point at each corner, and rows of {LABEL BEFORE NOW} that the caller adds.
proc ::chillvt::report::change_lines {run before old_report rows} {
    set old [table_point_cpu $old_report]
    set whole [whole_run $old_report]
    set lines [list "" "## Change from revision $before" ""]
    lappend lines "The earlier figures are those of the report and libraries committed at revision $before." ""
    lappend lines "| figure | revision $before | this run |" "|---|---|---|"
    lappend lines [format "| ngspice CPU of the whole run | %.1f s | %.1f s |" [dict get $whole cpu] [dict get $run cpu]] \
        [format "| wall time of the whole run | %.0f s | %.0f s |" [dict get $whole wall] [dict get $run elapsed]] \
        [format "| ngspice runs at once | %d | %d |" [dict get $whole jobs] [dict get $run jobs]]
    foreach corner [dict get $run corners] {
        set figures [dict get $run by_corner $corner]
        set earlier [expr {[dict exists $old $corner] ? [format "%.2f s" [dict get $old $corner]] : "not built"}]
        lappend lines [format "| CPU per table point at %s | %s | %.2f s |" $corner $earlier \
            [expr {[dict get $figures table_cpu] / [dict get $figures table_points]}]]
    }
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# The rows of bin/chillvt check_cases, one a case.
proc ::chillvt::report::case_lines {path} {
    set lines {}
    foreach row [read_rows $path "bin/chillvt check_cases" {corner name figure second difference limit} {corner name}] {
        lappend lines [format "| %s | %s | %.5g | %.5g | %+.3f%% | %g%% |" [dict get $row corner] [dict get $row name] \
            [dict get $row figure] [dict get $row second] [expr {100 * [dict get $row difference]}] [expr {100 * [dict get $row limit]}]]
    }
    return $lines
}

# the value of -before in a report flow's arguments, and the arguments without it
proc ::chillvt::report::before_option {arguments} {
    set before ""
    if {[set at [lsearch -exact $arguments -before]] >= 0} {
        set before [lindex $arguments $at+1]
        if {$before eq ""} {
            ::chillvt::fail USAGE "-before needs a source revision"
        }
        set arguments [lreplace $arguments $at $at+1]
    }
    return [list $before $arguments]
}

# the figures of each candidate edge over rows: | candidate | worst | median |
proc ::chillvt::report::candidate_lines {figures chosen} {
    set lines [list "| edge | worst stage error | median stage error |" "|---|---|---|"]
    foreach entry $figures {
        lassign $entry method worst median
        set label [expr {$method eq $chosen ? "$method (chosen)" : $method}]
        lappend lines [format "| %s | %.2f%% | %.2f%% |" $label [expr {100 * $worst}] [expr {100 * $median}]]
    }
    return $lines
}

# one table of a corner's matrix rows, with the table column where the rows have it
proc ::chillvt::report::matrix_lines {rows} {
    set table [expr {[llength $rows] && [dict exists [lindex $rows 0] table_error]}]
    set head "| driver | edge | load | receiver | transition (ns) | driven stage (ns) |"
    set rule "|---|---|---|---|---|---|"
    if {$table} {
        append head " table |"
        append rule "---|"
    }
    foreach method $::chillvt::matrix::candidates {
        append head " $method |"
        append rule "---|"
    }
    set lines [list $head $rule]
    foreach row $rows {
        set line [format "| %s | %s | %s | %s | %.5g | %.5g |" [dict get $row driver] [dict get $row edge] \
            [dict get $row load] [dict get $row receiver] [dict get $row transition] [dict get $row real]]
        if {$table} {
            append line [format " %+.2f%% |" [expr {100 * [dict get $row table_error]}]]
        }
        foreach method $::chillvt::matrix::candidates {
            append line [format " %+.2f%% |" [expr {100 * [dict get $row errors $method]}]]
        }
        lappend lines $line
    }
    return $lines
}

proc ::chillvt::report::edge_choice {results corners near choice revision} {
    set heavy [format %g [expr {1000 * $::chillvt::matrix::heavy_load}]]
    set lines [list "# Input edge choice" "" \
        "Generated by bin/chillvt choose_edge at source revision $revision, with no library. It runs the driver matrix of the nine library cells at [join $corners {, }] and chooses the input edge on the rows of [join $near {, }]." "" \
        "Each output of each cell drives, through its first combinational arc in its first side state, both output edges, at a light load (the receiver's input alone) and a heavy load (the receiver's input and $heavy fF). The driver's input is shaped by two inv_1 stages from a [format %g [expr {1e12 * $::chillvt::matrix::source_ramp}]] ps ramp. The receivers are inv_1 A and the slowest input of nand2_1 and of nor3_4, each loaded by one inv_1 input. The driven stage is the receiver's delay in the chain. Each candidate edge drives the same receiver in a bench of its own, scaled so that its 20 to 80% time is the driver's measured transition, and the stage error is that bench's delay against the driven stage." "" \
        "The candidates are a straight ramp, the edge of inv_1 driving inv_1 at the light load, and the median and the middle of the range of every stage's edge at that corner, level by level. The edge with the least worst stage error over the near-threshold rows is chosen, then the least median error." "" \
        "## Choice" "" {*}[candidate_lines [dict get $choice figures] [dict get $choice chosen]]]
    foreach corner_name $corners {
        set run [dict get $results $corner_name]
        set receivers [dict get $run receivers]
        lappend lines "" "## $corner_name" "" \
            [format "The slowest inputs are nand2_1 %s and nor3_4 %s. The matrix took %.0f CPU s." \
                [lindex [dict get $receivers sky130_fd_sc_hd__nand2_1] 0] [lindex [dict get $receivers sky130_fd_sc_hd__nor3_4] 0] [dict get $run cpu]] "" \
            {*}[candidate_lines [dict get [::chillvt::matrix::choose [dict get $run rows]] figures] [dict get $choice chosen]] "" \
            {*}[matrix_lines [dict get $run rows]]
    }
    return "[join $lines \n]\n"
}

# The driver matrix section of a report from the records of bin/chillvt
# driver_matrix, given as {CORNER PATH}, with the ring of each. before is
# a revision whose committed library at each corner gives the ring's period
# before the written edge, or empty.
proc ::chillvt::report::matrix_section {records {old_libraries {}}} {
    set heavy [format %g [expr {1000 * $::chillvt::matrix::heavy_load}]]
    set lines [list "" "## Driver matrix" "" \
        "bin/chillvt driver_matrix drives inv_1 A and the slowest input of nand2_1 and of nor3_4, each loaded by one inv_1 input, from every cell output of the library, through its first combinational arc in its first side state, both output edges, at a light load (the receiver's input alone) and a heavy load (the receiver's input and $heavy fF). The driver's input is shaped by two inv_1 stages. The driven stage is the receiver's delay in that chain in ngspice. The table column is the receiver's delay table looked up at the driver's measured transition and one inv_1 input capacitance, and each candidate column is the receiver's bench driven by that edge scaled to the same transition. Each figure is the difference from the driven stage. A stage whose table misses by more than [format %g [expr {100 * $::chillvt::matrix::bound}]]% stands on signoff/pending. This is a limit of tables indexed by one transition, and the timed paths keep their own bound." ""]
    lappend lines "| corner | edge written | stages | outside [format %g [expr {100 * $::chillvt::matrix::bound}]]% | worst table error | median table error | CPU (s) |" "|---|---|---|---|---|---|---|"
    foreach record $records {
        lassign $record corner path
        set matrix [read_matrix $path]
        set errors [lsort -real [lmap row [dict get $matrix rows] {expr {abs([dict get $row table_error])}}]]
        set count [llength $errors]
        set median [::chillvt::median $errors]
        set outside [llength [lmap value $errors {if {$value > $::chillvt::matrix::bound} {set value} else continue}]]
        lappend lines [format "| %s | %s | %d | %d | %.2f%% | %.2f%% | %.0f |" $corner [dict get $matrix method] $count $outside \
            [expr {100 * [lindex $errors end]}] [expr {100 * $median}] [dict get $matrix cpu]]
    }
    lappend lines "" "### Ring" "" \
        "A ring of 11 inv_1, each loaded by the next and the last driving the first, runs in ngspice from an operating point with one node held low, and its period is taken between the third and fourth rising edges of that node. The library's period is eleven times the sum of inv_1's rise and fall delays at one inv_1 input, where each output transition equals its input's. The ring repeats the case of inv_1 driving inv_1, so it is a report and not a measure of the edge." "" \
        "| corner | library before (ns) | library (ns) | ngspice (ns) | difference before | difference |" "|---|---|---|---|---|---|"
    foreach record $records {
        lassign $record corner path
        set ring [dict get [read_matrix $path] ring]
        set before "not run"
        set before_error "not run"
        if {[dict exists $old_libraries $corner]} {
            set period [::chillvt::matrix::ring_library [::chillvt::liberty::read [dict get $old_libraries $corner]] [dict get $ring stages]]
            set before [format %.5g $period]
            set before_error [format %+.2f%% [expr {100 * ($period / [dict get $ring spice] - 1)}]]
        }
        lappend lines [format "| %s | %s | %.5g | %.5g | %s | %+.2f%% |" $corner $before [dict get $ring library] \
            [dict get $ring spice] $before_error [expr {100 * [dict get $ring error]}]]
    }
    foreach record $records {
        lassign $record corner path
        lappend lines "" "### Stages at $corner" "" {*}[matrix_lines [dict get [read_matrix $path] rows]]
    }
    return $lines
}

proc ::chillvt::report::read_matrix {path} {
    return [read_record $path driver_matrix {method rows ring cpu}]
}

# a check flow's record, which must hold a value for each of keys
proc ::chillvt::report::read_record {path flow keys} {
    if {![file readable $path]} {
        ::chillvt::fail {REPORT MISSING} "no record $path: run bin/chillvt $flow first"
    }
    set record [::chillvt::read_text $path]
    foreach key $keys {
        if {[catch {dict get $record $key} value] || $value eq ""} {
            ::chillvt::fail {REPORT GARBLED} "$path has no $key"
        }
    }
    return $record
}

# Rows {LABEL BEFORE NOW} of each timed path of this run beside the same row
# of the timed-path table of an earlier report. A path that the earlier
# report lacks is given as not run.
proc ::chillvt::report::path_change_rows {old_report records} {
    set old [dict create]
    set inside 0
    foreach line [split $old_report \n] {
        if {[string match "## Timed paths*" $line]} {
            set inside 1
            continue
        }
        if {$inside && [string match "## *" $line]} {
            break
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {$inside && [llength $cells] == 7 && [string match tt_* [lindex $cells 0]] && ![string match worst:* [lindex $cells 1]]} {
            dict set old [list [lindex $cells 0] [lindex $cells 1] [lindex $cells 2]] [lindex $cells 6]
        }
    }
    if {![dict size $old]} {
        ::chillvt::fail {REPORT GARBLED} "the earlier report has no timed-path rows"
    }
    set rows {}
    foreach record $records {
        set record [::chillvt::read_text $record]
        foreach row [dict get $record rows] {
            set name "[dict get $row path][expr {[dict get $row spef] ? " with SPEF" : ""}]"
            set run [string map {_ " to "} [dict get $row run]]
            set key [list [dict get $row corner] $name $run]
            set before [expr {[dict exists $old $key] ? [dict get $old $key] : "not run"}]
            lappend rows [list "timed path $name, $run, at [dict get $row corner], OpenSTA against ngspice" $before \
                [format %+.2f%% [expr {100 * [dict get $row difference]}]]]
        }
    }
    return $rows
}

# The note of signoff's reference check that a corner was not compared, for a
# corner that has no median figure. Fails when the report gives neither.
proc ::chillvt::report::reference_note {report corner} {
    if {[dict exists $report checks reference figures kit_median_error_${corner}_plain_pct]} {
        return ""
    }
    if {[dict exists $report checks reference notes]} {
        foreach note [dict get $report checks reference notes] {
            if {[string match "corner $corner was not compared: *" $note]} {
                return $note
            }
        }
    }
    ::chillvt::fail {REPORT GARBLED} "the signoff report has neither a median figure nor a note for $corner"
}

# The sentence that every corner lies within the temperatures of the device
# sweeps and the kit's corners, or the corners that do not.
proc ::chillvt::report::temperature_lines {corners} {
    lassign $::chillvt::temperature_range low high
    set used {}
    set outside {}
    foreach name $corners {
        set temperature [dict get [::chillvt::corner $name] temperature]
        if {$temperature < $low || $temperature > $high} {
            lappend outside "$name ($temperature C)"
        }
        lappend used $temperature
    }
    if {[llength $outside]} {
        return [list "" "[join $outside {, }] [expr {[llength $outside] > 1 ? "lie" : "lies"}] outside the $low to $high C of the device sweeps and the kit's corners, so [expr {[llength $outside] > 1 ? "their points are" : "its points are"}] extrapolated in temperature."]
    }
    return [list "" "Every corner lies at [join [lsort -real -unique $used] { and }] C, within the $low to $high C of the device sweeps and the kit's corners, so no point is extrapolated in temperature."]
}

# The section of each cell's slowest delay at a fanout of four against supply,
# from the results of bin/chillvt fanout at path, with its plot drawn into
# plot. corners are in the order of the results, the first the reference.
proc ::chillvt::report::fanout_section {path corners cells plot} {
    set result [read_record $path fanout {transitions loads cells check}]
    foreach corner $corners {
        if {![dict exists $result transitions $corner] || ![dict exists $result loads $corner]} {
            ::chillvt::fail {REPORT GARBLED} "$path has no transitions at $corner"
        }
        foreach cell $cells {
            if {![dict exists $result cells $cell $corner ratio]} {
                ::chillvt::fail {REPORT GARBLED} "$path has no delay of $cell at $corner"
            }
        }
    }
    set first [lindex $corners 0]
    set lines [list "" "## Slowest delay at a fanout of four" "" \
        "bin/chillvt fanout looks up each cell's delays in the committed library at a load of four inv_1 A inputs, rise_capacitance for a rising output and fall_capacitance for a falling one. Each input is driven by the transition of its edge that inv_1 gives at that load when driven by inv_1 at that load, solved at each corner. The slowest delay of every combinational and enable timing group is given with its arc and output edge, and the ratio is to the cell's slowest delay at $first. Disable groups move no load and are left out." "" \
        "| corner | supply (V) | four inv_1 inputs, rising and falling (fF) | inv_1 rise transition (ns) | inv_1 fall transition (ns) |" "|---|---|---|---|---|"]
    foreach corner $corners {
        set transitions [dict get $result transitions $corner]
        set loads [dict get $result loads $corner]
        lappend lines [format "| %s | %s | %.4g, %.4g | %.5g | %.5g |" $corner [dict get [::chillvt::corner $corner] vdd] \
            [expr {1000 * [dict get $loads rise]}] [expr {1000 * [dict get $loads fall]}] \
            [dict get $transitions rise] [dict get $transitions fall]]
    }
    set header "| cell |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner: delay (ns), ratio, arc |"
        append rule "---|"
    }
    lappend lines "" $header $rule
    foreach cell $cells {
        set line "| [string map {sky130_fd_sc_hd__ ""} $cell] |"
        foreach corner $corners {
            set delay [dict get $result cells $cell $corner]
            append line [format " %.4g, %.4g, %s to %s %s |" [dict get $delay delay] [dict get $delay ratio] \
                [dict get $delay related] [dict get $delay output] [dict get $delay edge]]
        }
        lappend lines $line
    }

    set check [dict get $result check]
    set delay [dict get $check delay]
    lappend lines "" [format "The same command sets one figure against a chain in ngspice: %s %s to %s %s at %s, a 10 ps ramp through inv_1 into an inv_1 that drives the cell and three more inv_1 inputs, with the cell loaded by four inv_1 and its other inputs at the worst state that the library records there. The table at the %.5g ns that the chain gave at the cell's input and a fanout of four is %.5g ns, against %.5g ns in the chain, %+.2f%% (bound %g%%, that of the timed paths). The table of the other output edge at the same point is %+.2f%% off, so an exchanged edge fails." \
        [string map {sky130_fd_sc_hd__ ""} [dict get $check cell]] [dict get $delay related] [dict get $delay output] \
        [dict get $delay edge] [dict get $check corner] [dict get $check transition] [dict get $check table] [dict get $check chain] \
        [expr {100 * [dict get $check error]}] [expr {100 * $::chillvt::fanout::bound}] [expr {100 * [dict get $check exchanged_error]}]]

    set folder [::chillvt::build fanout plot]
    file mkdir $folder
    set series {}
    foreach cell $cells {
        set name [string map {sky130_fd_sc_hd__ ""} $cell]
        set data [file join $folder $name.dat]
        ::chillvt::write_text $data [join [lmap corner $corners {
            format "%s %.6g" [dict get [::chillvt::corner $corner] vdd] [dict get $result cells $cell $corner delay]
        }] \n]\n
        lappend series "'$data' using 1:2 with linespoints pointtype 7 title '$name'"
    }
    ::chillvt::draw_plot [file join $folder fanout.gp] [list "set terminal pngcairo size 640,420 font ',9' noenhanced" \
        "set logscale y" "set xlabel 'supply (V)'" "set ylabel 'slowest delay at a fanout of four (ns)'" "set grid" \
        "set key right top" "plot [join $series {, }]"] $plot
    lappend lines "" "Each cell's slowest delay at a fanout of four against the supply, on a log scale." "" "!\[fanout\]([file tail $plot])"
    return $lines
}

# The pin figures against their second methods, from the records of
# bin/chillvt check_pins named PREFIXCORNER.tcl under build/reports.
proc ::chillvt::report::pin_lines {corners prefix} {
    set lines [list "" "## Pin figures against a second method" "" \
        "| corner | figure | written | second method | ratio | bound |" "|---|---|---|---|---|---|"]
    foreach corner $corners {
        set path [::chillvt::build reports $prefix$corner.tcl]
        if {![file readable $path]} {
            ::chillvt::fail {REPORT MISSING} "no pin checks $path: run bin/chillvt check_pins first"
        }
        set checks [::chillvt::read_text $path]
        if {[catch {llength $checks} count] || !$count} {
            ::chillvt::fail {REPORT GARBLED} "$path holds no pin check"
        }
        foreach check $checks {
            foreach key {name figure second ratio limit} {
                if {[catch {dict get $check $key} value] || ($key ne "name" && ![::chillvt::is_number $value])} {
                    ::chillvt::fail {REPORT GARBLED} "a pin check of $path has no $key"
                }
            }
            lappend lines [format "| %s | %s | %.5g | %.5g | %.4f | %.2f |" $corner [dict get $check name] [dict get $check figure] \
                [dict get $check second] [dict get $check ratio] [dict get $check limit]]
        }
    }
    return $lines
}
