# bin/chillvt ci: the fixed sample at its corners in build/lib, then its pin figures against their second methods
source [root flows sample.tcl]
build_libraries $sample_cells $sample_corners lib "bin/chillvt ci"
source [root flows check_pins.tcl]
