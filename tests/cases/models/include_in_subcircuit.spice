.subckt dev_a d g s b
.include "inner/devices.spice"
.ends
