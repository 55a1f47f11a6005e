# bin/chillvt devices: device sweeps, fresh sweeps and the fit proof, in one pool of runs, and the
# near-threshold supplies of the fits against the committed ones
source [root flows sample.tcl]
set started [clock milliseconds]
set sweeps [device::prepare_sweeps $device::devices $device::temperatures]
set fresh [proof::prepare_fresh $device::devices $device::temperatures]
set results [spice::run [concat [dict keys $sweeps] [dict keys $fresh]]]
device::collect_sweeps $sweeps $results
proof::collect_fresh $fresh $results

set cpu 0.0
dict for {folder result} $results {
    set cpu [expr {$cpu + [dict get $result user] + [dict get $result system]}]
}
puts [format "devices: %d decks, %.1f CPU s, %.1f s wall" [dict size $results] $cpu [expr {([clock milliseconds] - $started) / 1000.0}]]
foreach device [device::absent] {
    puts "devices: the kit has no $device model, so it is not swept"
}
check_fits $device::devices $device::temperatures
puts "fits: every figure within its bound"

set supplies [estimate::check_supplies [estimate::load_fits] $near_threshold]
puts "supplies: the fits round to the committed near-threshold supplies, [join $supplies {, }] V"
