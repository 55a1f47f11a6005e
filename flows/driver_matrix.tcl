# bin/chillvt driver_matrix ?CORNER LIBRARY NAME?: every cell output of the
# library as a driver into inv_1, nand2_1 and nor3_4, the driven stage in
# ngspice against the receiver's table at the driver's transition and against
# benches driven by each candidate edge, in the fixed sample's libraries or in
# the library given, with the rows in build/reports/matrix_NAME_CORNER.tcl.
# A stage outside the bound must stand on signoff/pending, and a row there
# must name a stage that misses.
source [root flows sample.tcl]
if {[llength $arguments] == 3} {
    set checks [list $arguments]
} elseif {![llength $arguments]} {
    set checks [lmap corner $sample_corners {list $corner [build lib $corner chillvt_$corner.lib] lib}]
} else {
    fail USAGE "bin/chillvt driver_matrix ?CORNER LIBRARY NAME?"
}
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
    set_option runs [file join matrix $name runs]
    set run [matrix::run $cells $corner [build [option runs] $corner_name]]
    set rows [matrix::rows [dict get $run stages] [dict get $run found] [dict get $run benches] $library]
    write_text [build reports matrix_${name}_$corner_name.tcl] \
        "[list path $path corner $corner_name receivers [dict get $run receivers] cpu [dict get $run cpu] rows $rows]\n"
    foreach row $rows {
        puts [matrix::row_line $row]
    }
    puts [format "%s %s: %d stages, %.0f CPU s" $name $corner_name [llength $rows] [dict get $run cpu]]
    foreach problem [matrix::compare_listed [matrix::misses $rows $name $corner_name] $listed $name $corner_name] {
        puts "FAIL  $problem"
        set failed 1
    }
}
if {$failed} {
    fail {MATRIX FAILED} "a driver matrix stage outside the bound is not on signoff/pending, or a row there names a stage that no longer misses"
}
