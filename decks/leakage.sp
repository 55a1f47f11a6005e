@LEVELS@
reset
* The default gmin of 1e-12 S puts more current through the node shunts than the
* devices leak at 1.8 V, so leakage is taken with gmin at 1e-15 S.
option gmin=1e-15
echo "point @TAG@"
op
let power = -(i(vpwr) + i(vpb)) * @VDD@
print power
echo "end @TAG@"
