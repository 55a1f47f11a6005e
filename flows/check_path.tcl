# bin/chillvt check_path: OpenSTA's path delay of ebufn_2 driving inv_1 against ngspice of the same two cells
source [root flows sample.tcl]
set failed 0
foreach corner $sample_corners {
    set rows [path::check_corner [build lib $corner chillvt_$corner.lib] $corner]
    write_text [build reports path_$corner.tcl] "$rows\n"
    foreach row $rows {
        puts [path::row_line $row]
        if {![dict get $row pass]} {
            set failed 1
        }
    }
}
if {$failed} {
    fail {PATH FAILED} "an OpenSTA path delay misses ngspice by more than its bound"
}
