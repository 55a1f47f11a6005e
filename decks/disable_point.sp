alterparam cload=@CLOAD@
alterparam tsettle=@SETTLE@
alterparam ramp=@RAMP@
alterparam vhold=@HOLD@
alterparam held_after=1
alterparam start_@RELATED@=@TO@
alterparam end_@RELATED@=@TO@
reset
echo "point @TAG@"
op
let off = i(vhold)
print off
alterparam start_@RELATED@=@FROM@
reset
tran @STEP@ @END@ 0 @STEP@
meas tran on find i(vhold) at=@START@
let target = on * @SHARE@
meas tran delay trig v(@RELATED@) val=@IN@ td=@START@ @INDIRECTION@=1 targ i(vhold) val=$&target td=@START@ @DIRECTION@=last
let edge = on * @EDGE_SHARE@
meas tran first when i(vhold)=$&edge td=@START@ @DIRECTION@=1
meas tran second when i(vhold)=$&target td=@START@ @DIRECTION@=last
meas tran final find i(vhold) at=@STOP@
echo "end @TAG@"
