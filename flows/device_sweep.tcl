# bin/chillvt device_sweep ?DEVICE ...?: sweep devices at every temperature into build/devices
set devices [expr {[llength $argv] ? $argv : $device::devices}]
foreach path [device::sweep $devices $device::temperatures] {
    puts "$path written"
}
