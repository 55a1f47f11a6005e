@LEVELS@
alterparam rise=@RISE@
alterparam fall=@FALL@
alterparam cload=@CLOAD@
alterparam tsettle=@SETTLE@
reset
echo "point @TAG@"
tran @STEP@ @END@ 0 @STEP@
meas tran charge1 integ i(v@PIN@) from=@START1@ to=@START2@
meas tran charge2 integ i(v@PIN@) from=@START2@ to=@STOP@
echo "end @TAG@"
