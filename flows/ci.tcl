# bin/chillvt ci: the library of the fixed sample, then its pin figures against their second methods
source [root flows library.tcl]
source [root flows check_pins.tcl]
