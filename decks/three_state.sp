* chillvt three-state arc table: @CELL@ @RELATED@ to @OUTPUT@ @TYPE@, side state @STATE@, corner @CORNER@
.include "@MODELS@"
.include "cell.sp"
.option scale=1e-6
.option klu method=gear reltol=@RELTOL@ chgtol=1e-16 noinit
.temp @TEMP@

.param vdd=@VDD@ ramp=1n cload=1f tstart=10p tsettle=1n vhold=0 held_after=0
@LEVELS@

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
@SOURCES@
x1 @PORTS@ @CELL@
cload @OUTPUT@ 0 {cload}

* The holding source reaches the output through a switch that opens at
* tstart when held_after is 0. Its off resistance passes 1 fA a volt.
vhold hold 0 {vhold}
vrelease release 0 pwl(0 1 {tstart} 1 {tstart+1f} {held_after})
shold @OUTPUT@ hold release 0 holding
.model holding sw vt=0.5 vh=0 ron=1 roff=1e15

.control
@POINTS@
.endc
.end
