* chillvt fresh sweep for the fit proof: sky130_fd_pr__@DEVICE@ w=@W@ l=@L@, section @SECTION@, @TEMP@ C
.lib "@MODELS@" @SECTION@
.option scale=1e-6
.temp @TEMP@

vd d 0 0
vg g 0 0
x1 d g 0 0 sky130_fd_pr__@DEVICE@ w=@W@ l=@L@

.control
option gmin=1e-15
set wr_singlescale
set wr_vecnames
alter vd dc=@SIGN@@LINEAR@
dc vg @START@ @STOP@ @STEP@
wrdata linear.txt i(vd)
alter vd dc=@SIGN@@SATURATION@
dc vg @START@ @STOP@ @STEP@
wrdata saturation.txt i(vd)
alter vg dc=@SIGN@@SATURATION@
op
let on = i(vd)
print on
alter vg dc=0
op
let off = i(vd)
print off
echo "fresh done"
.endc
.end
