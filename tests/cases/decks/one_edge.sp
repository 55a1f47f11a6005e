* one falling edge on A of nor3_4 from the DC state with A high, B and C low
.lib "@MODELS@" @SECTION@
.include "cell.sp"
.option scale=1e-6
.option klu method=gear reltol=1e-4 chgtol=1e-16
.temp 25

.param vdd=1.8 ramp=@RAMP@
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
vA A 0 pwl(0 {vdd} 10p {vdd} {10p+ramp} 0)
vB B 0 0
vC C 0 0
x1 A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nor3_4
cload Y 0 @LOAD@

.control
echo "point one_edge"
tran @STEP@ @STOP@ 0 @STEP@
meas tran delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
echo "end one_edge"
.endc
.end
