* an RC edge for the step runner's tests, 20 to 80% in 138.6 ps
vin in 0 pwl(0 0 10p 0 20p 1)
r1 in out 1k
c1 out 0 100f

.control
@POINTS@
.endc
.end
