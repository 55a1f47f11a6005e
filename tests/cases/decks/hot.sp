* one pfet_01v8_hvt at 999 C, far past its model's range, where its operating point fails
.include "@MODELS@"
.option scale=1e-6
.temp 999
xp d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vd d 0 0.9
vg g 0 0.9

.control
op
.endc
.end
