package ifneeded chillvt 0.1 [list apply {{dir} {
    foreach file {util launcher liberty function kit spice edge cell char writer proof report sta path matrix fanout device fit refine estimate synth} {
        source [file join $dir $file.tcl]
    }
    package provide chillvt 0.1
}} $dir]
