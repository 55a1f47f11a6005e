* chillvt three-state output capacitance: @CELL@ @OUTPUT@ with its driver off, corner @CORNER@
.include "@MODELS@"
.include "cell.sp"
.option scale=1e-6
.option klu method=gear reltol=@RELTOL@ chgtol=1e-16 noinit
.temp @TEMP@

.param vdd=@VDD@ ramp=1n cload=0 tstart=10p tsettle=1n
@LEVELS@

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
@SOURCES@
x1 @PORTS@ @CELL@

.control
@POINTS@
.endc
.end
