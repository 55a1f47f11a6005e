* chillvt leakage of one device: @DEVICE@ w=@W@ l=@L@, corner @CORNER@
.lib "@MODELS@" @SECTION@
.option scale=1e-6
.temp @TEMP@

vd d 0 @VD@
vg g 0 @VG@
vs s 0 @VS@
vb b 0 @VB@
x1 d g s b @DEVICE@ w=@W@ l=@L@

.control
option gmin=1e-15
echo "point device"
op
let power = -(i(vd) * @VD@ + i(vs) * @VS@ + i(vb) * @VB@)
print power
echo "end device"
.endc
.end
