* an RC edge decided after the next tran, which reads a measure of the plot before it
vin in 0 pwl(0 0 10p 0 110p 1)
r1 in out 1k
c1 out 0 100f

.control
echo "point late"
tran 10p 2n 0 10p
meas tran first1 when v(out)=0.2 rise=1
meas tran second1 when v(out)=0.8 rise=1
tran 10p 2n 0 10p
if 5.27e-9 > (second1 - first1) / 20
  echo "coarse"
else
  echo "fine"
end
echo "end late"
.endc
.end
