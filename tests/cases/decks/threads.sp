* one nfet_01v8 that switches, then the thread count of the ngspice process that ran it
.include "@MODELS@"
.option scale=1e-6
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vd d 0 0.9
vg g 0 pulse(0 1.8 1n 1n 1n 5n 10n)

.control
tran 0.1n 20n
shell sh threads.sh
.endc
.end
