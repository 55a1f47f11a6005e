# bin/chillvt driver_matrix ?CORNER LIBRARY NAME? or driver_matrix library:
# every cell output of the library as a driver into inv_1, nand2_1 and nor3_4,
# the driven stage in ngspice against the receiver's table at the driver's
# transition and against benches driven by each candidate edge, in the fixed
# sample's libraries, in the library given or in the committed library at each
# of its corners, with the rows in build/reports/matrix_NAME_CORNER.tcl.
# A stage outside the bound must stand on signoff/pending, and a row there
# must name a stage that misses.
source [root flows sample.tcl]
set checks [library_checks $arguments driver_matrix]
set listed [matrix::listed [root signoff pending]]

set failed 0
foreach check $checks {
    lassign $check corner_name path name
    set library [liberty::read $path]
    set cells [lmap cell [liberty::groups $library cell] {liberty::name $cell}]
    foreach cell $cells {
        cell::load $cell
    }
    kit::liberty $cells
    set corner [corner $corner_name]
    set difference [edge::difference [edge::from_library $library $corner_name] [edge::read $corner_name]]
    if {$difference > 1e-6} {
        puts "FAIL  $name $corner_name: the library's waveforms differ from edges/$corner_name.tcl by $difference slew times"
        set failed 1
    }
    set_option runs [file join matrix $name runs]
    set run [matrix::run $cells $corner [build [option runs] $corner_name]]
    set rows [matrix::rows [dict get $run stages] [dict get $run found] [dict get $run benches] $library]
    set ring [matrix::ring $library $corner [build [option runs] $corner_name]]
    write_text [build reports matrix_${name}_$corner_name.tcl] [list path $path corner $corner_name \
        method [dict get [edge::read $corner_name] method] receivers [dict get $run receivers] \
        cpu [dict get $run cpu] ring $ring rows $rows]\n
    foreach row $rows {
        puts [matrix::row_line $row]
    }
    puts [format "%s %s: %d stages, %.0f CPU s" $name $corner_name [llength $rows] [dict get $run cpu]]
    puts [format "%s %s: ring of %d inv_1, %.5g ns from the library, %.5g ns in ngspice, %+.2f%%" $name $corner_name \
        [dict get $ring stages] [dict get $ring library] [dict get $ring spice] [expr {100 * [dict get $ring error]}]]
    set method [dict get [edge::read $corner_name] method]
    set problems [matrix::compare_listed [matrix::misses $rows $name $corner_name] $listed $name $corner_name]
    foreach problem $problems {
        puts "FAIL  $problem"
        set failed 1
    }
    if {[llength $problems]} {
        puts "the rows of this run's misses:"
        foreach row $rows {
            if {abs([dict get $row table_error]) > $matrix::bound} {
                puts [matrix::pending_row $row $name $corner_name $method]
            }
        }
    }
}
if {$failed} {
    fail {MATRIX FAILED} "a driver matrix stage outside the bound is not on signoff/pending, or a row there names a stage that no longer misses"
}
