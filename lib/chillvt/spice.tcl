namespace eval ::chillvt::spice {
    variable running [dict create]
    variable finished [dict create]
    variable simulator ngspice
    variable model_loads 0
}

proc ::chillvt::spice::template {name} {
    return [::chillvt::read_text [::chillvt::root decks $name]]
}

# fill a deck template, refusing any placeholder left open
proc ::chillvt::spice::fill {text values} {
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text open]} {
        ::chillvt::fail {DECK TEMPLATE} "template placeholder $open has no value"
    }
    return $text
}

proc ::chillvt::spice::spiceinit {} {
    # The build ignores OMP_NUM_THREADS and runs two threads by default, which stalls
    # a 2-core machine with parallel runs, so every run folder sets one thread.
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

proc ::chillvt::spice::prepare {folder deck files} {
    check_tools
    file delete -force $folder
    file mkdir $folder
    ::chillvt::write_text [file join $folder .spiceinit] [spiceinit]
    ::chillvt::write_text [file join $folder deck.sp] $deck
    dict for {name text} $files {
        ::chillvt::write_text [file join $folder $name] $text
    }
    return $folder
}

# The tools of a run are looked up on PATH as it is now, not as Tcl cached it.
# prepare looks them up, so every folder that run takes was made with them.
proc ::chillvt::spice::check_tools {} {
    variable simulator
    foreach tool [list $simulator stdbuf pkill setpriv] {
        unset -nocomplain ::auto_execs($tool)
        if {[auto_execok $tool] eq ""} {
            ::chillvt::fail {TOOL MISSING} "$tool is not on PATH"
        }
    }
    if {![file executable /usr/bin/time]} {
        ::chillvt::fail {TOOL MISSING} "/usr/bin/time is not installed"
    }
}

proc ::chillvt::spice::job_count {} {
    set jobs [::chillvt::option jobs]
    if {$jobs > 0} {
        return $jobs
    }
    return [::chillvt::processor_count]
}

# Runs decks, at most job_count at once, and returns folder -> {exit user
# system wall}. The first run that exits non-zero, but for an aborted last
# analysis, or leaves no run time stops the others at once and fails, naming
# its folder.
proc ::chillvt::spice::run {folders} {
    variable running
    variable finished
    variable model_loads
    set finished [dict create]
    set queue $folders
    set limit [job_count]
    set failure ""
    while {[llength $queue] || [dict size $running]} {
        while {$failure eq "" && [llength $queue] && [dict size $running] < $limit} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait ::chillvt::spice::finished
        if {$failure eq ""} {
            set failure [first_failure]
            if {$failure ne ""} {
                set queue {}
                stop_running
            }
        }
    }
    if {$failure ne ""} {
        ::chillvt::fail {RUN FAILED} $failure
    }
    incr model_loads [llength $folders]
    set results [dict create]
    foreach folder $folders {
        dict set results $folder [dict get $finished $folder]
    }
    return $results
}

proc ::chillvt::spice::first_failure {} {
    variable finished
    dict for {folder result} $finished {
        if {[dict get $result exit] != 0 && ![last_aborted $folder $result]} {
            return [exit_failure $folder $result]
        }
        if {![::chillvt::is_number [dict get $result wall]]} {
            return "no run time was recorded in $folder/time.txt"
        }
    }
    return ""
}

proc ::chillvt::spice::exit_failure {folder result} {
    return "ngspice exited with [dict get $result exit] in $folder: [log_cause $folder]"
}

# ngspice exits with 1 when the last analysis of its deck was aborted, as it
# does for a transient that fails to converge, even where the deck ran to its
# end. Such a run is judged point by point when every point of its deck ended
# in the log and the aborted analysis lies inside the last one.
proc ::chillvt::spice::last_aborted {folder result} {
    set deck [file join $folder deck.sp]
    set log [file join $folder run.log]
    if {[dict get $result exit] != 1 || ![file readable $deck] || ![file readable $log]} {
        return 0
    }
    set tags [regexp -all -inline -line {^echo "point (\S+)"$} [::chillvt::read_text $deck]]
    if {![llength $tags]} {
        return 0
    }

    # every point ended
    set text "\n[::chillvt::read_text $log]\n"
    foreach {line tag} $tags {
        if {[string first "\nend $tag\n" $text] < 0} {
            return 0
        }
    }

    # aborted inside the last point
    set last [string last "\npoint " $text]
    set close [string first "\nend " $text $last]
    return [expr {$close > $last && [string first "simulation(s) aborted" [string range $text $last $close]] >= 0}]
}

# first error line of run.log
proc ::chillvt::spice::log_cause {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        return "it left no run.log"
    }
    set last ""
    foreach line [split [::chillvt::read_text $log] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set last $line

        # skip warnings of earlier steps
        if {[regexp -nocase {^warning} $line]} {
            continue
        }
        if {[regexp -nocase {^fatal|\merror\M|timestep too small|singular matrix|no convergence|without convergence|convergence failed|could not find|not available} $line]} {
            return $line
        }
    }
    if {$last eq ""} {
        return "run.log is empty"
    }
    return "run.log names no error, its last line is \"$last\""
}

# ngspice runs as the child of /usr/bin/time, which reports its end
proc ::chillvt::spice::stop_running {} {
    variable running
    dict for {channel folder} $running {
        foreach process [pid $channel] {
            catch {exec pkill -TERM -P $process}
        }
    }
}

# stop and reap every run
proc ::chillvt::spice::end_running {} {
    variable running
    stop_running
    set count [dict size $running]
    dict for {channel folder} $running {
        # a run that had not started ngspice yet ends with its timer
        foreach process [pid $channel] {
            catch {exec kill -TERM $process}
        }
        fconfigure $channel -blocking 1
        catch {close $channel}
    }
    set running [dict create]
    return $count
}

proc ::chillvt::spice::start {folder} {
    variable running
    variable simulator
    # The folder goes to the shell as an argument, so no quoting of its name can break.
    # ngspice writes notes to stderr unbuffered, and one landed inside a buffered
    # result line of stdout, so stdout is line-buffered.
    # The run keeps the channel's pipe open on descriptor 3, so the channel ends
    # when the run ends. Closing a channel waits for its process, and a channel
    # that ended at once blocked the pool until its run was done.
    # Each run and its timer get SIGTERM when their parent ends, so a flow that
    # is killed leaves no orphaned ngspice.
    set command {cd "$1" && exec setpriv --pdeathsig TERM /usr/bin/time -f '%U %S %e' -o time.txt \
        setpriv --pdeathsig TERM stdbuf -oL "$2" -b deck.sp 3>&1 > run.log 2>&1}
    set channel [open |[list sh -c $command sh $folder $simulator] r]
    fconfigure $channel -blocking 0
    dict set running $channel $folder
    fileevent $channel readable [list ::chillvt::spice::collect $channel]
}

proc ::chillvt::spice::collect {channel} {
    variable running
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set folder [dict get $running $channel]
    dict unset running $channel
    set times {}
    catch {set times [string trim [::chillvt::read_text [file join $folder time.txt]]]}
    set last [lindex [split $times \n] end]
    if {[llength $last] == 3 && [::chillvt::is_number [lindex $last 0]]} {
        lassign $last user system wall
    } else {
        lassign {{} {} {}} user system wall
    }
    dict set finished $folder [dict create exit $status user $user system $system wall $wall]
}

# measures of each tagged point in one log
# returns tag -> {values DICT} or {failed REASON}
proc ::chillvt::spice::parse_log {text tags measures} {
    set points [dict create]
    set tag ""
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^point (\S+)$} $line -> tag]} {
            if {$tag in $seen} {
                ::chillvt::fail {RUN LOG} "point $tag is printed twice"
            }
            lappend seen $tag
            dict set points $tag [dict create values [dict create] errors {}]
            continue
        }
        if {$tag eq ""} {
            continue
        }
        if {[regexp {^end (\S+)$} $line -> ending]} {
            if {$ending ne $tag} {
                ::chillvt::fail {RUN LOG} "point $tag closed by end $ending"
            }
            dict set points $tag ended 1
            set tag ""
            continue
        }
        # ngspice only warns when an expression reads a vector of an earlier plot, and goes on
        if {[regexp {failed|[Ee]rror|out of interval|not available|[Ww]arning from checkvalid|simulation\(s\) aborted} $line]} {
            dict with points $tag {lappend errors [string trim $line]}
            continue
        }
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $measures} {
            if {![::chillvt::is_number $value]} {
                dict with points $tag {lappend errors "$name is not a number: $value"}
                continue
            }
            dict set points $tag values $name [expr {double($value)}]
        }
    }

    set result [dict create]
    foreach tag $tags {
        if {![dict exists $points $tag]} {
            dict set result $tag [list failed "point $tag is missing from the log"]
            continue
        }
        set point [dict get $points $tag]
        set missing {}
        foreach name $measures {
            if {![dict exists $point values $name]} {
                lappend missing $name
            }
        }
        if {![dict exists $point ended]} {
            dict set result $tag [list failed "point $tag did not finish"]
        } elseif {[llength [dict get $point errors]]} {
            dict set result $tag [list failed [lindex [dict get $point errors] 0]]
        } elseif {[llength $missing]} {
            dict set result $tag [list failed "point $tag has no value for [join $missing {, }]"]
        } else {
            dict set result $tag [list values [dict get $point values]]
        }
    }
    return $result
}

# engineering number for decks
proc ::chillvt::spice::number {value} {
    return [format %.6g $value]
}
