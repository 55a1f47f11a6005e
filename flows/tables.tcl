# bin/chillvt tables CORNER CELL ...: characterise cells and keep their tables in build/
lassign $argv corner
set cells [lmap short [lrange $argv 1 end] {expr {"sky130_fd_sc_hd__$short"}}]
char_cells $cells $corner
report::print_statistics
