* chillvt held output: @CELL@ with @OUTPUT@ held by a source, corner @CORNER@
.lib "@MODELS@" @SECTION@
.include "cell.sp"
.option scale=1e-6
.option klu reltol=@RELTOL@ gmin=1e-15
.temp @TEMP@

.param vdd=@VDD@ vhold=0
@LEVELS@

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
@SOURCES@
vhold @OUTPUT@ 0 {vhold}
x1 @PORTS@ @CELL@

.control
@POINTS@
.endc
.end
