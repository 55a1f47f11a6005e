# bin/chillvt check_path ?CORNER LIBRARY NAME?, check_path library or check_path built:
# the fixed paths of sta/paths.tcl timed by OpenSTA against ngspice of the same chains
# of kit netlists, in the fixed sample's libraries, in the library given, or in the
# committed library or the build of make library at each of its corners, with the
# rows in build/reports/paths_NAME_CORNER.tcl.
source [root flows sample.tcl]
set checks [library_checks $arguments check_path]

set failed 0
foreach check $checks {
    lassign $check corner path name
    lassign [path::check_library $path $corner $name] rows untimed
    write_text [build reports paths_${name}_$corner.tcl] "[list path $path untimed $untimed rows $rows]\n"
    foreach row $rows {
        puts [path::row_line $row]
        if {![dict get $row pass]} {
            set failed 1
        }
    }
    set worst [path::worst $rows]
    puts [format "worst  %s %s %s: difference %+.2f%%" $corner [dict get $worst path] [dict get $worst run] \
        [expr {100 * [dict get $worst difference]}]]
    foreach group $untimed {
        puts "FAIL  $corner $group lies on no path"
        set failed 1
    }
}
if {$failed} {
    fail {PATH FAILED} "a timed path misses ngspice by more than its bound, or a timing group lies on no path"
}
