# bin/chillvt choose_edge: the driver matrix of the library's cells, with no
# library, at tt_025C_1v80 and the three near-threshold supplies, the input
# edge chosen on the near-threshold rows, and edges/CORNER.tcl written for
# each corner with reports/edge_choice.md
source [root flows sample.tcl]
set_option runs [file join study edge runs]
foreach name $library_cells {
    cell::load $name
}
kit::liberty $library_cells
set fits [estimate::load_fits]
set near [lmap supply [estimate::check_supplies $fits $near_threshold] {estimate::corner_name $supply}]
set corners [concat {tt_025C_1v80} $near]

set results [dict create]
foreach corner_name $corners {
    set corner [corner $corner_name]
    set run [matrix::run $library_cells $corner [build [option runs] $corner_name]]
    dict set results $corner_name $run
    dict set results $corner_name rows [matrix::rows [dict get $run stages] [dict get $run found] [dict get $run benches]]
    puts [format "%s: %d stages, %.0f CPU s" $corner_name [llength [dict get $run stages]] [dict get $run cpu]]
}

# the choice on the near-threshold rows, then each corner's figures
set near_rows [concat {*}[lmap corner_name $near {dict get $results $corner_name rows}]]
set choice [matrix::choose $near_rows]
set method [dict get $choice chosen]
puts "chosen edge: $method"
set revision [git_revision]
foreach corner_name $corners {
    set record [dict get $results $corner_name records $method]
    write_text [root edges $corner_name.tcl] [edge::text $record $revision]
}
write_text [root reports edge_choice.md] [report::edge_choice $results $corners $near $choice $revision]
write_text [build reports edge_choice.tcl] "[list corners $corners near $near choice $choice results [dict map {corner_name run} $results {
    dict create rows [dict get $run rows] receivers [dict get $run receivers] cpu [dict get $run cpu] records [dict get $run records]
}]]\n"
