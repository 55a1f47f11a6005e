alterparam cload=@CLOAD@
alterparam tsettle=@SETTLE@
alterparam ramp=@RAMP@
alterparam vhold=@HOLD@
alterparam held_after=0
alterparam start_@RELATED@=@FROM@
alterparam end_@RELATED@=@TO@
reset
echo "point @TAG@"
tran @STEP@ @END@ 0 @STEP@
meas tran released find v(@OUTPUT@) at=@TSTART@
meas tran delay trig v(@RELATED@) val=@IN@ td=@START@ @INDIRECTION@=1 targ v(@OUTPUT@) val=@OUT@ td=@START@ @DIRECTION@=1
meas tran first when v(@OUTPUT@)=@FIRST@ td=@START@ @DIRECTION@=1
meas tran second when v(@OUTPUT@)=@SECOND@ td=@START@ @DIRECTION@=1
meas tran settled find v(@OUTPUT@) at=@STOP@
echo "end @TAG@"
