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
alterparam start_@PIN@=@VDD@
alterparam end_@PIN@=0
alterparam ramp=@FALL@
reset
tran @STEP2@ @END2@ 0 @STEP2@
meas tran charge2 integ i(v@PIN@) from=0 to=@STOP2@
echo "end @TAG@"
