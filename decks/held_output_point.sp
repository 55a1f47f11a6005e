alterparam vhold=@HOLD@
@ALTER@
reset
echo "point @TAG@"
op
let current = i(vhold)
let pull_up = -(i(vpwr) + i(vpb))
let pull_down = i(vgnd) + i(vnb)
print current pull_up pull_down
echo "end @TAG@"
