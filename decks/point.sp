alterparam rise=@RISE@
alterparam fall=@FALL@
alterparam cload=@CLOAD@
alterparam tsettle=@SETTLE@
reset
echo "point @TAG@"
tran @STEP@ @END@ 0 @STEP@
meas tran delay1 trig v(@RELATED@) val=@IN1@ td=@START1@ rise=1 targ v(@OUTPUT@) val=@OUT1@ td=@START1@ @DIR1@=1
meas tran first1 when v(@OUTPUT@)=@FIRST1@ td=@START1@ @DIR1@=1
meas tran second1 when v(@OUTPUT@)=@SECOND1@ td=@START1@ @DIR1@=1
meas tran settled1 find v(@OUTPUT@) at=@START2@
meas tran delay2 trig v(@RELATED@) val=@IN2@ td=@START2@ fall=1 targ v(@OUTPUT@) val=@OUT2@ td=@START2@ @DIR2@=1
meas tran first2 when v(@OUTPUT@)=@FIRST2@ td=@START2@ @DIR2@=1
meas tran second2 when v(@OUTPUT@)=@SECOND2@ td=@START2@ @DIR2@=1
meas tran settled2 find v(@OUTPUT@) at=@STOP@
echo "end @TAG@"
