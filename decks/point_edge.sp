alterparam start_@RELATED@=@FROM@
alterparam end_@RELATED@=@TO@
alterparam ramp=@RAMP@
reset
tran @STEP@ @END@ 0 @STEP@
meas tran delay@NUMBER@ trig v(@RELATED@) val=@IN@ td=@START@ @INPUT@=1 targ v(@OUTPUT@) val=@OUT@ td=@START@ @DIRECTION@=1
meas tran first@NUMBER@ when v(@OUTPUT@)=@FIRST@ td=@START@ @DIRECTION@=1
meas tran second@NUMBER@ when v(@OUTPUT@)=@SECOND@ td=@START@ @DIRECTION@=1
meas tran settled@NUMBER@ find v(@OUTPUT@) at=@STOP@
