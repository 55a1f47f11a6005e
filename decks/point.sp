alterparam cload=@CLOAD@
alterparam tsettle=@SETTLE@
alterparam start_@RELATED@=0
alterparam end_@RELATED@=@VDD@
alterparam ramp=@RISE@
reset
echo "point @TAG@"
tran @STEP1@ @END1@ 0 @STEP1@
meas tran delay1 trig v(@RELATED@) val=@IN1@ td=@START@ rise=1 targ v(@OUTPUT@) val=@OUT1@ td=@START@ @DIR1@=1
meas tran first1 when v(@OUTPUT@)=@FIRST1@ td=@START@ @DIR1@=1
meas tran second1 when v(@OUTPUT@)=@SECOND1@ td=@START@ @DIR1@=1
meas tran settled1 find v(@OUTPUT@) at=@STOP1@
alterparam start_@RELATED@=@VDD@
alterparam end_@RELATED@=0
alterparam ramp=@FALL@
reset
tran @STEP2@ @END2@ 0 @STEP2@
meas tran delay2 trig v(@RELATED@) val=@IN2@ td=@START@ fall=1 targ v(@OUTPUT@) val=@OUT2@ td=@START@ @DIR2@=1
meas tran first2 when v(@OUTPUT@)=@FIRST2@ td=@START@ @DIR2@=1
meas tran second2 when v(@OUTPUT@)=@SECOND2@ td=@START@ @DIR2@=1
meas tran settled2 find v(@OUTPUT@) at=@STOP2@
echo "end @TAG@"
