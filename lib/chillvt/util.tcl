namespace eval ::chillvt {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # tables and runs name the folders under build that hold the tables records
    # and the run folders, one of each for each build, so the sample and the
    # library never read or replace each other's
    variable settings [dict create jobs 0 build build tables tables runs runs]
    # the temperatures that the device sweeps and the kit's corners span, in C
    variable temperature_range {-40 125}
}

proc ::chillvt::root {args} {
    variable root
    return [file join $root {*}$args]
}

# build folder, relative paths are taken from the project root
proc ::chillvt::build {args} {
    variable settings
    set base [dict get $settings build]
    if {[file pathtype $base] ne "absolute"} {
        set base [root $base]
    }
    return [file join $base {*}$args]
}

proc ::chillvt::set_option {name value} {
    variable settings
    if {![dict exists $settings $name]} {
        error "unknown option $name" {} {CHILLVT USAGE}
    }
    if {$name eq "jobs" && !([string is digit -strict $value] && [scan $value %d] > 0)} {
        error "-jobs takes a positive whole number, not \"$value\"" {} {CHILLVT USAGE}
    }
    dict set settings $name $value
}

proc ::chillvt::option {name} {
    variable settings
    return [dict get $settings $name]
}

proc ::chillvt::fail {code message} {
    return -code error -errorcode [list CHILLVT {*}$code] $message
}

# a finite decimal number; NaN, Inf, hexadecimal and overflowing values are not
# median of a list of numbers, the mean of the middle two for an even count
proc ::chillvt::median {values} {
    if {![llength $values]} {
        fail {NO VALUES} "the median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc ::chillvt::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

proc ::chillvt::read_text {path} {
    if {![file readable $path]} {
        fail {FILE MISSING} "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The text goes to a temporary file in the same folder, which is renamed over
# path once it is complete, so a failed or interrupted write leaves the
# previous file or none.
proc ::chillvt::write_text {path text} {
    set partial [partial_name $path]
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $partial w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $partial $path
    } message]} {
        catch {file delete -force $partial}
        regsub -all {\s*"file[0-9]+"} $message {} message
        fail {FILE WRITE} "cannot write $path: $message"
    }
}

proc ::chillvt::partial_name {path} {
    return "$path.[pid].partial"
}

# gnuplot draws into a temporary file as write_text does, and the plot is
# renamed over output once gnuplot has finished
proc ::chillvt::draw_plot {script commands output} {
    set partial [partial_name $output]
    write_text $script "[join [linsert $commands 1 "set output '$partial'"] \n]\n"
    if {[catch {exec gnuplot $script} message]} {
        catch {file delete -force $partial}
        fail {FILE WRITE} "gnuplot could not draw $output: $message"
    }
    file rename -force $partial $output
}

proc ::chillvt::log {text} {
    puts stderr "chillvt: $text"
}

# Traps SIGINT, SIGTERM and SIGHUP with ::chillvt::stop. A trapped signal is
# handled between commands and inside vwait, but not during a blocking exec,
# which runs to its end first.
proc ::chillvt::trap_signals {} {
    # TclX 8.4 replaces the core lassign with its own, which needs a variable,
    # so the core command is kept aside and put back.
    rename ::lassign ::chillvt::core_lassign
    set status [catch {package require Tclx}]
    if {!$status} {
        rename ::lassign {}
    }
    rename ::chillvt::core_lassign ::lassign
    if {$status} {
        fail {TOOL MISSING} "the Tclx package is not installed, and a stopped flow would leave its ngspice runs behind"
    }
    signal trap {SIGINT SIGTERM SIGHUP} {::chillvt::stop %S}
}

# stop on a trapped signal
proc ::chillvt::stop {signal} {
    # shell status of each signal
    set statuses {SIGHUP 129 SIGINT 130 SIGTERM 143}

    set count [spice::end_running]
    set message "stopped by $signal, [liberty::count_of $count {ngspice run} {ngspice runs}] ended"
    set abandoned [writer::abandon]
    if {$abandoned ne ""} {
        append message ", $abandoned"
    }
    log $message
    exit [expr {[dict exists $statuses $signal] ? [dict get $statuses $signal] : 1}]
}

proc ::chillvt::processor_count {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    fail {TOOL MISSING} "nproc did not give the processor count"
}

proc ::chillvt::git_revision {} {
    if {[catch {exec git -C [root] rev-parse --short HEAD} revision]} {
        return "no commit"
    }
    if {![catch {exec git -C [root] status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append revision "+changes"
    }
    return $revision
}
