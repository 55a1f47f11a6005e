# the cells and corners that flows/ci.tcl and flows/library.tcl build
set sample_corners {tt_025C_1v80 tt_025C_0v76}
set sample_cells {
    sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__buf_1
    sky130_fd_sc_hd__nand2_1
    sky130_fd_sc_hd__nor3_4
}
