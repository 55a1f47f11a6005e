* chillvt pin capacitance by small-signal sweep: @CELL@ @PIN@, corner @CORNER@
.lib "@MODELS@" @SECTION@
.include "cell.sp"
.option scale=1e-6
.option klu method=gear reltol=@RELTOL@ chgtol=1e-16 noinit
.temp @TEMP@

vpwr VPWR 0 @VDD@
vpb VPB 0 @VDD@
vgnd VGND 0 0
vnb VNB 0 0
@SOURCES@
x1 @PORTS@ @CELL@
@LOADS@

.control
@POINTS@
.endc
.end
