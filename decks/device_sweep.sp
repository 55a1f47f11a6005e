* chillvt sweep of one device: @MODEL@ w=@W@ l=@L@, section @SECTION@, @TEMP@ C
.lib "@MODELS@" @SECTION@
.option scale=1e-6
.temp @TEMP@

vd d 0 0
vg g 0 0
x1 d g 0 0 @MODEL@ w=@W@ l=@L@

.control
option gmin=1e-15
set wr_singlescale
set wr_vecnames
@SWEEPS@
echo "sweep done"
.endc
.end
