alter v@PIN@ dc=@LEVEL@
echo "point @TAG@"
ac lin 1 @FREQUENCY@ @FREQUENCY@
let capacitance = -imag(i(v@PIN@)) / (2 * pi * @FREQUENCY@)
print capacitance
echo "end @TAG@"
