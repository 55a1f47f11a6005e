# bin/chillvt library: characterise the default cells at the default corners and write their Liberty
source [root flows sample.tcl]
set started [clock seconds]
set by_corner [dict create]
foreach corner $sample_corners {
    set before [dict merge [report::statistics] [dict create model_loads $spice::model_loads]]
    char_cells $sample_cells $corner
    dict set by_corner $corner [report::difference $before \
        [dict merge [report::statistics] [dict create model_loads $spice::model_loads]]]
    set path [write_liberty $corner $sample_cells [build lib $corner chillvt_$corner.lib] -command "bin/chillvt library"]
    puts "wrote $path"
}
report::print_statistics
report::write_run [build reports run.tcl] $started "bin/chillvt library" $sample_corners $sample_cells $by_corner
