# bin/chillvt tables CORNER CELL ...: characterise cells and keep their tables in build/
lassign $argv corner

# full or short cell names
set cells [lmap name [lrange $argv 1 end] {
    expr {[string match sky130_fd_sc_hd__* $name] ? $name : "sky130_fd_sc_hd__$name"}
}]
char_cells $cells $corner
report::print_statistics
