namespace eval ::chillvt::report {}

proc ::chillvt::report::statistics {} {
    return $::chillvt::char::statistics
}

proc ::chillvt::report::print_statistics {} {
    set figures [statistics]
    puts [format "decks %d (one model load each), points %d, retried points %d, ngspice CPU %.1f s, summed wall %.1f s" \
        [dict get $figures decks] [dict get $figures points] [dict get $figures retries] \
        [dict get $figures cpu] [dict get $figures wall]]
}

# figures of this run for the report flow
proc ::chillvt::report::write_run {path started command corners cells by_corner} {
    set figures [statistics]
    dict set figures by_corner $by_corner
    dict set figures model_loads $::chillvt::spice::model_loads
    dict set figures command $command
    dict set figures corners $corners
    dict set figures cells $cells
    dict set figures revision [::chillvt::git_revision]
    dict set figures started [clock format $started -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
    dict set figures jobs [::chillvt::spice::job_count]
    dict set figures processors [::chillvt::processor_count]
    ::chillvt::write_text $path "$figures\n"
}

# the figures of a run between two readings of the statistics
proc ::chillvt::report::difference {before after} {
    set result [dict create]
    dict for {key value} $after {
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
proc ::chillvt::report::worst_arc {report {corner ""}} {
    if {![dict exists $report checks arcs items]} {
        ::chillvt::fail {REPORT GARBLED} "the signoff report has no arcs items"
    }
    set worst {}
    set count 0
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps]} {
            continue
        }
        if {$corner ne "" && [string first /$corner/ [dict get $item name]] < 0} {
            continue
        }
        set table [dict get $item table_ps]
        if {![::chillvt::is_number $table] || ![dict exists $item ngspice_ps] || ![llength [dict get $item ngspice_ps]]} {
            ::chillvt::fail {REPORT GARBLED} "arcs item [dict get $item name] has no table and ngspice figures"
        }
        foreach simulated [dict get $item ngspice_ps] {
            if {![::chillvt::is_number $simulated]} {
                ::chillvt::fail {REPORT GARBLED} "arcs item [dict get $item name]: ngspice figure '$simulated' is not a number"
            }
            set error [expr {abs($table - $simulated)}]
            set share [expr {$error / max(0.05 * abs($simulated), 2.0)}]
            if {![llength $worst] || $share > [dict get $worst share]} {
                set worst [dict create name [dict get $item name] table_ps $table ngspice_ps $simulated \
                    error_ps $error share $share]
            }
        }
        incr count
    }
    if {!$count} {
        ::chillvt::fail {REPORT GARBLED} "the signoff report has no delay or slew item[expr {$corner eq "" ? "" : " at $corner"}]"
    }
    dict set worst items $count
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

# the CPU per table point that an earlier report of this flow gives, in s
proc ::chillvt::report::table_point_cpu {text} {
    if {![regexp -line {^\| CPU per table point \| ([0-9.]+) s \|$} $text -> value]} {
        ::chillvt::fail {REPORT GARBLED} "the report gives no CPU per table point"
    }
    return $value
}
