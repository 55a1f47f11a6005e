@LEVELS@
reset
echo "point @TAG@"
op
let power = -(i(vpwr) + i(vpb)) * @VDD@
print power
echo "end @TAG@"
