@LEVELS@
alterparam cload=@CLOAD@
alterparam tsettle=@SETTLE@
alterparam start_@PIN@=0
alterparam end_@PIN@=@VDD@
alterparam ramp=@RISE@
reset
echo "point @TAG@"
tran @STEP1@ @END1@ 0 @STEP1@
meas tran charge1 integ i(v@PIN@) from=0 to=@STOP1@
meas tran cross1 when v(@PIN@)=@THRESHOLD1@ rise=1
meas tran half1 integ i(v@PIN@) from=0 to=cross1
meas tran far_cross1 when v(@PIN@)=@FAR1@ rise=1
meas tran far_charge1 integ i(v@PIN@) from=0 to=far_cross1
meas tran first1 when v(@NODE@)=@LOWER@ cross=1
meas tran second1 when v(@NODE@)=@UPPER@ cross=1
alterparam start_@PIN@=@VDD@
alterparam end_@PIN@=0
alterparam ramp=@FALL@
reset
tran @STEP2@ @END2@ 0 @STEP2@
meas tran charge2 integ i(v@PIN@) from=0 to=@STOP2@
meas tran cross2 when v(@PIN@)=@THRESHOLD2@ fall=1
meas tran half2 integ i(v@PIN@) from=0 to=cross2
meas tran far_cross2 when v(@PIN@)=@FAR2@ fall=1
meas tran far_charge2 integ i(v@PIN@) from=0 to=far_cross2
meas tran first2 when v(@NODE@)=@LOWER@ cross=1
meas tran second2 when v(@NODE@)=@UPPER@ cross=1
echo "end @TAG@"
