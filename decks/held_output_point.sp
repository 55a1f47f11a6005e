alterparam vhold=@HOLD@
@ALTER@
reset
echo "point @TAG@"
op
let current = i(vhold)
print current
echo "end @TAG@"
