* chillvt pin charge through a resistor to the input and far slew thresholds: @CELL@ @PIN@, corner @CORNER@
.lib "@MODELS@" @SECTION@
.include "cell.sp"
.option scale=1e-6
.option klu method=gear reltol=@RELTOL@ chgtol=1e-16 noinit
.temp @TEMP@

.param start=0 end=0
vpwr VPWR 0 @VDD@
vpb VPB 0 @VDD@
vgnd VGND 0 0
vnb VNB 0 0
vstep step 0 pwl(0 {start} 10p {start} 11p {end})
rdrive step sense @RESISTANCE@
vsense sense @PIN@ 0
@SOURCES@
x1 @PORTS@ @CELL@
@LOADS@

.control
alterparam start=0
alterparam end=@VDD@
reset
echo "point rise"
tran @STEP@ @STOP@ 0 @STEP@
meas tran cross when v(@PIN@)=@THRESHOLD1@ rise=1
meas tran charge integ i(vsense) from=0 to=cross
meas tran far_cross when v(@PIN@)=@UPPER@ rise=1
meas tran far_charge integ i(vsense) from=0 to=far_cross
meas tran first when v(@PIN@)=@LOWER@ rise=1
meas tran second when v(@PIN@)=@UPPER@ rise=1
echo "end rise"
alterparam start=@VDD@
alterparam end=0
reset
echo "point fall"
tran @STEP@ @STOP@ 0 @STEP@
meas tran cross when v(@PIN@)=@THRESHOLD2@ fall=1
meas tran charge integ i(vsense) from=0 to=cross
meas tran far_cross when v(@PIN@)=@LOWER@ fall=1
meas tran far_charge integ i(vsense) from=0 to=far_cross
meas tran first when v(@PIN@)=@UPPER@ fall=1
meas tran second when v(@PIN@)=@LOWER@ fall=1
echo "end fall"
.endc
.end
