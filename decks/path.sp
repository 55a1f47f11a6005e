* chillvt timed path @NAME@, corner @CORNER@
.include "@MODELS@"
@INCLUDES@
.option scale=1e-6
.option klu method=gear reltol=@RELTOL@ chgtol=1e-16 noinit
.temp @TEMP@

.param vdd=@VDD@ ramp=1n tstart=10p vhold=0
.param start_@START@=0 end_@START@=0
@PARAMETERS@

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
@SOURCES@
@INSTANCES@
@CAPACITORS@
@HOLD@

.control
@CONTROL@
.endc
.end
