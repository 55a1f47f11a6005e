# the cells and corners of the fixed sample, which flows/ci.tcl builds, and of the library, which flows/library.tcl builds
set sample_corners {tt_025C_1v80 tt_025C_0v76}
set sample_cells {
    sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__buf_1
    sky130_fd_sc_hd__nand2_1
    sky130_fd_sc_hd__nor3_4
    sky130_fd_sc_hd__xnor2_1
    sky130_fd_sc_hd__ebufn_2
}

# The near-threshold supplies, 1.2, 1.0 and 0.8 times the larger saturation
# threshold of nfet_01v8 and pfet_01v8_hvt at 27 C, with the threshold they
# came from. bin/chillvt devices refits it and fails when it rounds to others.
set near_threshold {device pfet_01v8_hvt vth_saturation 0.7649 supplies {0.92 0.76 0.61}}
set library_corners [concat tt_025C_1v80 [lmap supply [dict get $near_threshold supplies] {estimate::corner_name $supply}]]
set library_cells [concat $sample_cells {
    sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__a221oi_1
    sky130_fd_sc_hd__fa_2
}]

# The libraries that a check flow runs on, each {CORNER LIBRARY NAME}: the
# one its arguments give, the committed library at each of its corners for
# the word library, the build of make library at each of its corners for the
# word built, or the fixed sample's build at each of its corners.
proc library_checks {arguments flow} {
    variable sample_corners
    variable library_corners
    if {[llength $arguments] == 3} {
        return [list $arguments]
    }
    if {$arguments eq "library"} {
        return [lmap corner $library_corners {list $corner [root libs library chillvt_$corner.lib] library}]
    }
    if {$arguments eq "built"} {
        return [lmap corner $library_corners {list $corner [build library $corner chillvt_$corner.lib] library}]
    }
    if {![llength $arguments]} {
        return [lmap corner $sample_corners {list $corner [build lib $corner chillvt_$corner.lib] lib}]
    }
    fail USAGE "bin/chillvt $flow ?CORNER LIBRARY NAME?, bin/chillvt $flow library or bin/chillvt $flow built"
}
