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
set library_corners {tt_025C_1v80}
set library_cells [concat $sample_cells {
    sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__a221oi_1
    sky130_fd_sc_hd__fa_2
}]

# The libraries that a check flow runs on, each {CORNER LIBRARY NAME}: the
# one its arguments give, or the fixed sample's build at each of its corners.
proc library_checks {arguments flow} {
    variable sample_corners
    if {[llength $arguments] == 3} {
        return [list $arguments]
    }
    if {![llength $arguments]} {
        return [lmap corner $sample_corners {list $corner [build lib $corner chillvt_$corner.lib] lib}]
    }
    fail USAGE "bin/chillvt $flow ?CORNER LIBRARY NAME?"
}
