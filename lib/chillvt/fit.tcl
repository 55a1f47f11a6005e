namespace eval ::chillvt::fit {
    # constant-current threshold: 100 nA times W/L
    variable threshold_current 100e-9
    # swing window, as fractions of the threshold current
    variable window_top 0.1
    variable window_bottom 0.001
    variable minimum_points 5
    variable linear_drain 0.05
    variable saturation_drain 1.8
    variable on_gate 1.8
}

proc ::chillvt::fit::index_of {values value what} {
    set index 0
    foreach item $values {
        if {abs($item - $value) < 1e-9} {
            return $index
        }
        incr index
    }
    ::chillvt::fail {FIT INPUT} "the table has no $what of $value"
}

# least-squares line through points: {SLOPE MEAN_X MEAN_Y}
proc ::chillvt::fit::line {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    return [list [expr {$sxy / $sxx}] $mean_x $mean_y]
}

# RMS and worst (largest in magnitude, with its sign) of a list of residuals
proc ::chillvt::fit::residuals {values} {
    if {![llength $values]} {
        ::chillvt::fail {FIT INPUT} "no residuals"
    }
    set sum 0.0
    set worst 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [dict create rms [expr {sqrt($sum / [llength $values])}] worst $worst]
}

# The index below the constant-current crossing nearest the top of the sweep:
# the highest gate voltage whose current is below current, with the point
# above it at or over current. Leakage that rises again at negative gate
# voltages lies below that crossing and does not move it.
proc ::chillvt::fit::crossing {gates currents current name} {
    set index [expr {[llength $currents] - 1}]
    if {[lindex $currents $index] < $current} {
        ::chillvt::fail {FIT WINDOW} "$name: the current never reaches [format %.4g $current] A"
    }
    while {$index >= 0 && [lindex $currents $index] >= $current} {
        incr index -1
    }
    if {$index < 0} {
        ::chillvt::fail {FIT WINDOW} "$name: no gate voltage gives less than [format %.4g $current] A"
    }
    if {[lindex $currents $index] <= 0} {
        ::chillvt::fail {FIT WINDOW} "$name: current [lindex $currents $index] A below the threshold is not positive"
    }
    return $index
}

# Vth at one drain voltage: the gate voltage at which the current is the
# threshold current, interpolated in log10 Id between the two points around it.
# The residuals are those of that line at the two points on each side, in decades.
proc ::chillvt::fit::threshold {gates currents current name} {
    set index [crossing $gates $currents $current $name]
    set v0 [lindex $gates $index]
    set v1 [lindex $gates $index+1]
    set y0 [expr {log10([lindex $currents $index])}]
    set y1 [expr {log10([lindex $currents $index+1])}]
    set slope [expr {($y1 - $y0) / ($v1 - $v0)}]
    set vth [expr {$v0 + (log10($current) - $y0) / $slope}]

    set differences {}
    foreach point [list [expr {$index - 1}] $index [expr {$index + 1}] [expr {$index + 2}]] {
        if {$point < 0 || $point >= [llength $currents] || [lindex $currents $point] <= 0} {
            continue
        }
        lappend differences [expr {log10([lindex $currents $point]) - ($y0 + $slope * ([lindex $gates $point] - $v0))}]
    }
    return [dict merge [dict create value $vth index $index] [residuals $differences]]
}

# Swing at one drain voltage: the inverse slope of log10 Id against the gate
# voltage, by least squares over the contiguous points below the threshold
# crossing whose current lies between the window's bounds, in mV/decade.
proc ::chillvt::fit::swing {gates currents current name} {
    variable window_top
    variable window_bottom
    variable minimum_points
    set top [expr {$current * $window_top}]
    set bottom [expr {$current * $window_bottom}]
    set index [crossing $gates $currents $current $name]
    while {$index >= 0 && [lindex $currents $index] > $top} {
        incr index -1
    }
    set xs {}
    set ys {}
    while {$index >= 0 && [lindex $currents $index] >= $bottom} {
        lappend xs [lindex $gates $index]
        lappend ys [expr {log10([lindex $currents $index])}]
        incr index -1
    }
    if {[llength $xs] < $minimum_points} {
        ::chillvt::fail {FIT WINDOW} "$name: the swing window holds [llength $xs] points, at least $minimum_points are needed"
    }

    set count [llength $xs]
    lassign [line $xs $ys] slope mean_x mean_y
    if {$slope <= 0} {
        ::chillvt::fail {FIT WINDOW} "$name: log Id does not rise with the gate voltage in the swing window"
    }
    set differences [lmap x $xs y $ys {expr {$y - ($mean_y + $slope * ($x - $mean_x))}}]
    return [dict merge [dict create value [expr {1000.0 / $slope}] points $count \
        from [lindex $xs end] to [lindex $xs 0]] [residuals $differences]]
}

# All figures of one swept table, as the architecture defines them. Voltages
# and currents are magnitudes, so a pfet's Vth is positive. Vth in V, swing in
# mV/decade, DIBL in mV/V, Ion and Ioff in A/um.
proc ::chillvt::fit::subvt {table} {
    variable threshold_current
    variable linear_drain
    variable saturation_drain
    variable on_gate
    set name "[dict get $table device] at [dict get $table temperature] C"
    set gates [dict get $table gate]
    set drains [dict get $table drain]
    set rows [dict get $table current]
    set width [dict get $table width]
    set icc [expr {$threshold_current * $width / [dict get $table length]}]

    set linear [lindex $rows [index_of $drains $linear_drain "drain voltage"]]
    set saturation [lindex $rows [index_of $drains $saturation_drain "drain voltage"]]
    set figures [dict create icc $icc]
    dict set figures vth_linear [threshold $gates $linear $icc "$name, Vds $linear_drain V"]
    dict set figures vth_saturation [threshold $gates $saturation $icc "$name, Vds $saturation_drain V"]
    dict set figures swing_linear [swing $gates $linear $icc "$name, Vds $linear_drain V"]
    dict set figures swing_saturation [swing $gates $saturation $icc "$name, Vds $saturation_drain V"]
    dict set figures dibl [expr {1000.0 * ([dict get $figures vth_linear value] - [dict get $figures vth_saturation value])
        / ($saturation_drain - $linear_drain)}]
    dict set figures alpha [alpha $gates $saturation $icc [dict get $figures vth_saturation value] "$name, Vds $saturation_drain V"]
    dict set figures ion [expr {[lindex $saturation [index_of $gates $on_gate "gate voltage"]] / $width}]
    dict set figures ioff [expr {[lindex $saturation [index_of $gates 0.0 "gate voltage"]] / $width}]
    return $figures
}

# Above threshold, I = Icc + B (Vgs - Vth)^alpha at the saturation drain
# voltage. alpha is the least-squares slope of log(I - Icc) against
# log(Vgs - Vth) over the points from Vth + 0.1 V to the top of the sweep, and B
# puts the curve through the current at the top, so it meets the on-current
# and is continuous with the subthreshold law at Vth. Residuals in decades.
proc ::chillvt::fit::alpha {gates currents current vth name} {
    variable minimum_points
    set xs {}
    set ys {}
    foreach gate $gates id $currents {
        if {$gate >= $vth + 0.1 && $id > $current} {
            lappend xs [expr {log10($gate - $vth)}]
            lappend ys [expr {log10($id - $current)}]
        }
    }
    set count [llength $xs]
    if {$count < $minimum_points} {
        ::chillvt::fail {FIT WINDOW} "$name: the alpha-power window holds $count points, at least $minimum_points are needed"
    }
    set exponent [lindex [line $xs $ys] 0]
    set top [expr {[llength $gates] - 1}]
    set scale [expr {([lindex $currents $top] - $current) / ([lindex $gates $top] - $vth) ** $exponent}]
    set differences [lmap x $xs y $ys {expr {$y - log10($scale * (10 ** $x) ** $exponent)}}]
    return [dict merge [dict create value $exponent scale $scale points $count] [residuals $differences]]
}
