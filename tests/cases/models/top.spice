* a model file of the subset tests, in the layout of the kit's sections
.param top_first=1
.include "inner/devices.spice"
.model top_diode d is=1e-15
