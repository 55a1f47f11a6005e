# bin/chillvt check_synth ?CORNER LIBRARY NAME?, check_synth library, check_synth built or
# check_synth library mapping: synth/small.v mapped by Yosys onto the fixed sample's libraries,
# the library given, or the committed library or the build of make library at each of its corners,
# its slowest paths in OpenSTA and the critical path again with the SDF that OpenSTA writes, that SDF
# against the library's tables at one stage, and the slowest of those paths that levels of the other
# inputs sensitize, timed again by OpenSTA and against ngspice of the whole mapped netlist, with the
# results in build/reports/synth_NAME_CORNER.tcl. The word mapping stops before ngspice.
source [root flows sample.tcl]
set spice 1
if {$arguments eq "library mapping"} {
    set arguments library
    set spice 0
}
set checks [library_checks $arguments check_synth]

# Runs one step in the caller, and prints FAIL with the message when it fails
# or when a step that it needs has failed.
proc synth_step {label step needed script} {
    upvar 1 failed failed failures failures
    if {!$needed} {
        puts "FAIL  $label $step: not run, as a step before it failed"
        lappend failures $step "not run"
        set failed 1
        return 0
    }
    if {[catch {uplevel 1 $script} message]} {
        puts "FAIL  $label $step: $message"
        lappend failures $step $message
        set failed 1
        return 0
    }
    return 1
}

set failed 0
foreach check $checks {
    lassign $check corner path name
    corner $corner
    set label "$corner $name"
    set folder [build runs $corner synth $name]
    set failures {}
    set mapped [dict create netlist {} cells {} inputs {} outputs {}]
    set record {}
    set rows {}
    set rank {}
    set chosen {}
    set levels {}

    set have_map [synth_step $label map 1 {
        set mapped [synth::map $path [file join $folder yosys]]
        set count [tcl::mathop::+ {*}[dict values [dict get $mapped cells]]]
        puts "pass  $label map: $count cells, [join [lmap {cell number} [dict get $mapped cells] {
            list [char::short $cell] $number
        }] {, }]"
    }]

    set have_path [synth_step $label "critical path" $have_map {
        lassign [synth::point $path] transition load
        set record [synth::critical_path $path [dict get $mapped netlist] $transition $load [file join $folder sta]]
        set doubled 0
        foreach stage [dict get $record stages] {
            if {[dict get $stage iopaths] > 1} {
                incr doubled
            }
        }
        puts [format "pass  %s critical path at %.6g ns and %.6g pF: %s %s to %s %s through %d stages,\
            %.5f ns, %.5f ns with the SDF read back, where %d stages through pins that are not unate take the later of their IOPATH lines" \
            $label $transition $load [dict get $record startpoint] [dict get $record start_edge] \
            [dict get $record endpoint] [dict get $record end_edge] [llength [dict get $record stages]] \
            [dict get $record arrival] [dict get $record sdf_arrival] $doubled]
    }]

    synth_step $label SDF $have_path {
        set timescale [dict get [synth::parse_sdf [read_text [dict get $record sdf]]] timescale]
        set rows [synth::sdf_check $path [dict get $record sdf] $record]
        foreach row $rows {
            puts [format "%s  %s SDF %s %s %s to %s %s: SDF %.6f ns at timescale %g ns, Liberty %.6f ns,\
                difference %.4f%%, bound %g%%" \
                [expr {[dict get $row pass] ? "pass" : "FAIL"}] $label [dict get $row instance] \
                [char::short [dict get $row cell]] [dict get $row from] [dict get $row to] [dict get $row edge] \
                [dict get $row sdf] $timescale [dict get $row liberty] [expr {100 * [dict get $row difference]}] \
                [expr {100 * $synth::bound}]]
            if {![dict get $row pass]} {
                lappend failures SDF "[dict get $row instance] [dict get $row edge] misses the bound"
                set failed 1
            }
        }
    }

    set have_levels [synth_step $label levels $have_path {
        set choice [synth::first_sensitized $path [dict get $mapped netlist] [dict get $record paths]]
        set rank [dict get $choice rank]
        set chosen [dict get $choice path]
        set levels [dict get $choice levels]
        puts [format "pass  %s levels on path %d of the %d slowest, %s %s to %s %s through %d stages at %.5f ns,\
            against the critical path's %.5f ns, with %s switching: %s" \
            $label $rank [llength [dict get $record paths]] [dict get $chosen startpoint] [dict get $chosen start_edge] \
            [dict get $chosen endpoint] [dict get $chosen end_edge] [llength [dict get $chosen stages]] \
            [dict get $chosen arrival] [dict get $record arrival] [dict get $chosen startpoint] \
            [join [lmap {port level} $levels {string cat $port = $level}] { }]]
    }]

    set spice_row {}
    if {!$spice} {
        puts "skip  $label ngspice: the mapping form times no path in ngspice, make library does"
    } else {
        synth_step $label ngspice $have_levels {
            set spice_row [path::design_check $path [liberty::read $path] $corner [dict get $mapped netlist] \
                [dict get $chosen stages] [dict get $chosen startpoint] [dict get $chosen endpoint] $levels \
                $transition $load [file join $folder path]]
            puts [path::row_line $spice_row]
            if {![dict get $spice_row pass]} {
                lappend failures ngspice "the chosen path misses ngspice by more than its bound"
                set failed 1
            }
        }
    }

    write_text [build reports synth_${name}_$corner.tcl] "[list library $path netlist [dict get $mapped netlist] \
        inputs [dict get $mapped inputs] outputs [dict get $mapped outputs] cells [dict get $mapped cells] \
        path [dict remove $record paths] sdf $rows rank $rank chosen $chosen levels $levels spice $spice_row \
        failures $failures]\n"
}
if {$failed} {
    fail {SYNTH FAILED} "a check of the mapped design failed"
}
