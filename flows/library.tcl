# bin/chillvt library: characterise the library's cells at its corners and write build/library/CORNER/chillvt_CORNER.lib
source [root flows sample.tcl]
build_libraries $library_cells $library_corners library "bin/chillvt library"
