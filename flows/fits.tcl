# bin/chillvt fits: fit the swept tables in build/devices and compare them with the fresh sweeps
check_fits $device::devices $device::temperatures
puts "fits: every figure within its bound"
