source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_build_[pid]_[clock clicks]]
file mkdir $work
::chillvt::set_option build [file join $work build]
::chillvt::set_option jobs 2
set cell sky130_fd_sc_hd__inv_1
set corner tt_025C_1v80
set real_ngspice [auto_execok ngspice]
set path $::env(PATH)

# every file under folder, relative path -> contents
proc snapshot {folder} {
    set files [dict create]
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending current]
        foreach entry [lsort [glob -nocomplain -directory $current * .spiceinit]] {
            if {[file isdirectory $entry]} {
                lappend pending $entry
            } else {
                dict set files [string range $entry [string length $folder] end] [::chillvt::read_text $entry]
            }
        }
    }
    return $files
}

# A stand-in for ngspice, written for this test, that runs the real one until
# its count'th start and then exits with status 3 without running.
proc stand_in {count} {
    global work real_ngspice
    set folder [file join $work stand_in]
    file delete -force $folder
    ::chillvt::write_text [file join $folder ngspice] [join [list "#!/bin/sh" \
        "count=\$((\$(cat [file join $folder count] 2>/dev/null || echo 0) + 1))" \
        "echo \$count > [file join $folder count]" \
        "if \[ \$count -ge $count \]; then echo 'stand-in stops' >&2; exit 3; fi" \
        "exec $real_ngspice \"\$@\""] \n]\n
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

proc library_run {} {
    global work corner
    set text [::chillvt::read_text [file join $work build lib $corner chillvt_$corner.lib]]
    regexp {Tables from run (\S+) of source} $text -> identifier
    return $identifier
}

test build-interrupted {a build stopped by a failing run leaves the previous library, tables, runs and run record as they were, and a clean rerun replaces them} -body {
    set first [::chillvt::build_libraries [list $cell] [list $corner] lib "build.test"]
    set before [snapshot [file join $work build lib]]

    # the stand-in lets the first pool of runs start and stops the build at its fourth run
    ::chillvt::set_option jobs 1
    set ::env(PATH) [stand_in 4]:$path
    set stopped [error_of {::chillvt::build_libraries [list $::cell] [list $::corner] lib "build.test"}]
    set ::env(PATH) $path
    set options [list [::chillvt::option tables] [::chillvt::option runs]]
    ::chillvt::set_option jobs 2
    set after [snapshot [file join $work build lib]]
    set started [llength [glob -nocomplain -directory [file join $work build lib.partial runs $corner inv_1] *]]
    set kept [glob -nocomplain -directory [file join $work build lib.partial] -tails *]

    set second [::chillvt::build_libraries [list $cell] [list $corner] lib "build.test"]
    set record [::chillvt::read_text [file join $work build lib run.tcl]]
    list [lindex $stopped 0] \
        [string match "ngspice exited with 3 in */lib.partial/runs/$corner/*: run.log names no error, its last line is \"stand-in stops\". */lib.partial is incomplete and keeps only its ngspice runs" [lindex $stopped 1]] \
        $kept [expr {$started > 0}] [expr {$before eq $after}] [dict size $before] $options \
        [expr {$first ne $second}] [expr {[library_run] eq $second}] [expr {[dict get $record run] eq $second}] \
        [file exists [file join $work build lib.partial]] [file exists [file join $work build lib.previous]]
} -cleanup {
    set ::env(PATH) $path
    ::chillvt::set_option jobs 2
} -match glob -result {{CHILLVT RUN FAILED} 1 runs 1 1 * {lib/tables lib/runs} 1 1 1 0 0}

test build-recover {a build stopped between its two renames is put back by the next build} -body {
    set identifier [library_run]
    file rename [file join $work build lib] [file join $work build lib.previous]
    ::chillvt::writer::recover lib
    list [expr {[library_run] eq $identifier}] [file exists [file join $work build lib.previous]]
} -result {1 0}

# stand-in ngspice that sleeps
proc sleeping_stand_in {} {
    global work
    set folder [file join $work sleeping]
    file delete -force $folder
    ::chillvt::write_text [file join $folder ngspice] [join [list "#!/bin/sh" \
        "echo \$\$ >> [file join $folder processes]" \
        "exec sleep 300"] \n]\n
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

# whether a process is still running, a zombie counting as ended
proc running {process} {
    if {[catch {::chillvt::read_text [file join /proc $process stat]} stat]} {
        return 0
    }
    return [expr {[lindex [regsub {^.*\) } $stat {}] 0] ne "Z"}]
}

# Sends signal to the tclsh of the ci flow alone at its first stand-in run.
# Returns the exit status, the output, the runs started and those left running.
proc stopped_flow {signal} {
    global work path
    set stand_in [sleeping_stand_in]
    file mkdir [file join $work build reports]
    file copy -force [file join $::cases devices fits.tcl] [file join $work build reports fits.tcl]
    set ::env(PATH) $stand_in:$path
    set channel [open |[list [info nameofexecutable] [file join $::root bin chillvt] -build [file join $work build] -jobs 2 ci 2>@1] r]
    set ::env(PATH) $path
    set processes [file join $stand_in processes]
    for {set poll 0} {$poll < 300 && ![file exists $processes]} {incr poll} {
        after 100
    }
    exec kill -$signal [pid $channel]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set started [expr {[file exists $processes] ? [split [string trim [::chillvt::read_text $processes]] \n] : {}}]

    # The kernel sends a run its parent-death signal as the flow exits, so a
    # run may still be ending when close returns. Poll a few times first.
    for {set poll 0} {$poll < 20} {incr poll} {
        set left [lmap process $started {expr {[running $process] ? $process : [continue]}}]
        if {$left eq {}} {
            break
        }
        after 100
    }
    list $status [string trim $output] [llength $started] $left
}

test build-stopped {a flow sent SIGTERM alone ends its ngspice runs, says so, keeps only the runs of its partial folder and leaves the previous library as it was} -body {
    set before [snapshot [file join $work build lib]]
    lassign [stopped_flow TERM] status output started left
    list $status $output $started $left [expr {$before eq [snapshot [file join $work build lib]]}] \
        [glob -nocomplain -directory [file join $work build lib.partial] -tails *]
} -cleanup {
    set ::env(PATH) $path
} -result [list 143 "chillvt: stopped by SIGTERM, 1 ngspice run ended, [file join $work build lib.partial] is incomplete and keeps only its ngspice runs" 1 {} 1 runs]

test build-stopped-signals {SIGINT and SIGHUP stop the flow in the same way, with the status a shell gives each} -body {
    lmap signal {INT HUP} {
        lassign [stopped_flow $signal] status output started left
        list $status [string match "chillvt: stopped by SIG$signal, 1 ngspice run ended, *" $output] $started $left
    }
} -cleanup {
    set ::env(PATH) $path
} -result {{130 1 1 {}} {129 1 1 {}}}

test build-killed {a flow sent SIGKILL alone leaves no stand-in run running, each run ending with its parent} -body {
    lassign [stopped_flow KILL] status output started left
    list $status $output $started $left
} -cleanup {
    set ::env(PATH) $path
} -result {SIGKILL {} 1 {}}

test build-tools-first {with ngspice missing, the device sweeps stop before any run folder is written} -body {
    set ::env(PATH) [file join $work empty]
    file mkdir $::env(PATH)
    ::chillvt::set_option build [file join $work no_tools]
    set failure [error_of {::chillvt::device::prepare_sweeps $::chillvt::device::devices $::chillvt::device::temperatures}]
    list $failure [file exists [file join $work no_tools]]
} -cleanup {
    set ::env(PATH) $path
    ::chillvt::set_option build [file join $work build]
} -result {{{CHILLVT TOOL MISSING} {ngspice is not on PATH}} 0}

test build-corner-checked-first {a build of a corner name that the kit would not write stops before any run} -body {
    list [error_of {::chillvt::build_libraries [list $::cell] {tt_025C_01v8} other "build.test"}] \
        [file exists [file join $work build other.partial]]
} -result {{{CHILLVT CORNER NAME} {corner name tt_025C_01v8 is not written as the kit writes it, tt_025C_1v80}} 0}

test build-write-full {a write that fails on a full device names the file and leaves the previous file} -body {
    set target [file join $work files table.tcl]
    ::chillvt::write_text $target "previous\n"
    file link -symbolic [::chillvt::partial_name $target] /dev/full
    set failure [error_of {::chillvt::write_text $target [string repeat "0.1234567890 " 100000]}]
    list $failure [::chillvt::read_text $target] [glob -nocomplain -directory [file dirname $target] -tails *]
} -result [list [list {CHILLVT FILE WRITE} "cannot write [file join $work files table.tcl]: error writing: no space left on device"] "previous\n" table.tcl]

test build-write-no-folder {a write whose folder cannot be made names the file} -body {
    ::chillvt::write_text [file join $work plain] "a file\n"
    error_of {::chillvt::write_text [file join $work plain table.tcl] "text\n"}
} -match glob -result [list {CHILLVT FILE WRITE} "cannot write [file join $work plain table.tcl]: *"]

test build-write-whole {a write replaces the previous file and leaves no temporary file} -body {
    set target [file join $work whole table.tcl]
    ::chillvt::write_text $target "first\n"
    ::chillvt::write_text $target "second\n"
    list [::chillvt::read_text $target] [glob -nocomplain -directory [file dirname $target] -tails *]
} -result [list "second\n" table.tcl]

file delete -force $work
cleanupTests
