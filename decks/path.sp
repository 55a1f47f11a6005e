* chillvt path check: @DRIVER@ A to @RECEIVER@ Y, corner @CORNER@
.include "@MODELS@"
.include "@DRIVER@.sp"
.include "@RECEIVER@.sp"
.option scale=1e-6
.option klu method=gear reltol=@RELTOL@ chgtol=1e-16 noinit
.temp @TEMP@

.param vdd=@VDD@ ramp=1n cload=@CLOAD@ tstart=10p
.param tend='tstart+ramp'
.param start_A=0 end_A=@VDD@ start_TE_B=0 end_TE_B=0

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
@SOURCES@
xdriver @DRIVER_PORTS@ @DRIVER@
xreceiver @RECEIVER_PORTS@ @RECEIVER@
cload Y 0 {cload}

.control
alterparam start_A=0
alterparam end_A=@VDD@
alterparam ramp=@RAMP1@
reset
echo "point @TAG1@"
tran @STEP1@ @END1@ 0 @STEP1@
meas tran path_delay trig v(A) val=@IN1@ td=@START@ rise=1 targ v(Y) val=@OUT1@ td=@START@ @EDGE1@=1
meas tran stage_delay trig v(A) val=@IN1@ td=@START@ rise=1 targ v(z) val=@STAGE1@ td=@START@ rise=1
meas tran y_end find v(Y) at=@STOP1@
meas tran z_end find v(z) at=@STOP1@
meas tran y_first when v(Y)=@Y_FIRST1@ td=@START@ @EDGE1@=1
meas tran y_second when v(Y)=@Y_SECOND1@ td=@START@ @EDGE1@=1
meas tran z_first when v(z)=@Z_FIRST1@ td=@START@ rise=1
meas tran z_second when v(z)=@Z_SECOND1@ td=@START@ rise=1
echo "end @TAG1@"
alterparam start_A=@VDD@
alterparam end_A=0
alterparam ramp=@RAMP2@
reset
echo "point @TAG2@"
tran @STEP2@ @END2@ 0 @STEP2@
meas tran path_delay trig v(A) val=@IN2@ td=@START@ fall=1 targ v(Y) val=@OUT2@ td=@START@ @EDGE2@=1
meas tran stage_delay trig v(A) val=@IN2@ td=@START@ fall=1 targ v(z) val=@STAGE2@ td=@START@ fall=1
meas tran y_end find v(Y) at=@STOP2@
meas tran z_end find v(z) at=@STOP2@
meas tran y_first when v(Y)=@Y_FIRST2@ td=@START@ @EDGE2@=1
meas tran y_second when v(Y)=@Y_SECOND2@ td=@START@ @EDGE2@=1
meas tran z_first when v(z)=@Z_FIRST2@ td=@START@ fall=1
meas tran z_second when v(z)=@Z_SECOND2@ td=@START@ fall=1
echo "end @TAG2@"
.endc
.end
