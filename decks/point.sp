alterparam cload=@CLOAD@
alterparam tsettle=@SETTLE@
echo "point @TAG@"
@EDGES@echo "end @TAG@"
