* chillvt pin capacitance and leakage: @CELL@, corner @CORNER@
.include "@MODELS@"
.include "cell.sp"
.option scale=1e-6
.option klu method=gear reltol=@RELTOL@ chgtol=1e-16 noinit
.temp @TEMP@

.param vdd=@VDD@ ramp=1n cload=1f tstart=10p tsettle=1n
@LEVELS@

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
@SOURCES@
x1 @PORTS@ @CELL@
@LOADS@

.control
@POINTS@
.endc
.end
