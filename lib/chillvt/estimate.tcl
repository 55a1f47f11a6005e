namespace eval ::chillvt::estimate {
    variable power VPWR
    variable ground VGND
    # Capacitance a um of device width, in pF. These are judgements, not fits.
    # The gate figure is inv_1's written A capacitance over its total width
    # (0.0020564 pF over 1.65 um). The kit's plain netlists give no drain or
    # source areas, so a diffusion node holds about the overlap capacitance.
    variable gate_capacitance 1.25e-3
    variable diffusion_capacitance 0.3e-3
    # the temperature of the fits used for a corner at 25 C
    variable fit_temperature 27
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    # the fits file that fits reads, build/reports/fits.tcl when empty
    variable fits_path ""
    variable fits_cache {}
}

# the fits of fits_path, read once
proc ::chillvt::estimate::fits {} {
    variable fits_path
    variable fits_cache
    if {![llength $fits_cache] || [lindex $fits_cache 0] ne $fits_path} {
        set fits_cache [list $fits_path [load_fits $fits_path]]
    }
    return [lindex $fits_cache 1]
}

# a SPICE number with its scale suffix, as ngspice reads it
proc ::chillvt::estimate::spice_value {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        ::chillvt::fail {ESTIMATE NETLIST} "\"$text\" is not a SPICE number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $suffixes [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# The transistors of a kit subcircuit: {NAME DRAIN GATE SOURCE DEVICE POLARITY W L}.
# The kit writes w=650000u for 0.65, which the decks' scale of 1e-6 makes um.
proc ::chillvt::estimate::devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6} {
            ::chillvt::fail {ESTIMATE NETLIST} "unparsed line \"$line\""
        }
        lassign $words name drain gate source bulk model
        if {![regexp {^sky130_fd_pr__((n|p)fet_\S+)$} $model -> device polarity]} {
            ::chillvt::fail {ESTIMATE NETLIST} "$name instantiates $model, which is not a transistor"
        }
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                ::chillvt::fail {ESTIMATE NETLIST} "$name has no $key"
            }
        }
        lappend found [list $name $drain $gate $source $device $polarity \
            [spice_value [dict get $parameters w]] [spice_value [dict get $parameters l]]]
    }
    if {![llength $found]} {
        ::chillvt::fail {ESTIMATE NETLIST} "the subcircuit has no transistor"
    }
    return $found
}

# Switch-level DC solution: each node's logic value, 1, 0 or z, with the
# inputs set as vector gives them. A node tied to both rails fails.
proc ::chillvt::estimate::solve {devices vector} {
    variable power
    variable ground
    set values [dict merge [dict create $power 1 $ground 0] $vector]
    for {set pass 0} {$pass <= [llength $devices]} {incr pass} {
        # nodes joined by conducting devices, as sets
        set parent [dict create]
        foreach device $devices {
            lassign $device name drain gate source model polarity
            foreach node [list $drain $source] {
                if {![dict exists $parent $node]} {
                    dict set parent $node $node
                }
            }
            if {[conducts $polarity $values $gate]} {
                set a [root_of parent $drain]
                set b [root_of parent $source]
                if {$a ne $b} {
                    dict set parent $a $b
                }
            }
        }
        set levels [dict create]
        dict for {node -} $parent {
            if {$node in [list $power $ground] || [dict exists $vector $node]} {
                set root [root_of parent $node]
                set level [dict get $values $node]
                if {[dict exists $levels $root] && [dict get $levels $root] ne $level} {
                    ::chillvt::fail {ESTIMATE NETLIST} "node $node is tied to both rails at vector [list $vector]"
                }
                dict set levels $root $level
            }
        }
        set next $values
        dict for {node -} $parent {
            if {$node in [list $power $ground] || [dict exists $vector $node]} {
                continue
            }
            set root [root_of parent $node]
            dict set next $node [expr {[dict exists $levels $root] ? [dict get $levels $root] : "z"}]
        }
        if {$next eq $values} {
            return $values
        }
        set values $next
    }
    ::chillvt::fail {ESTIMATE NETLIST} "no stable state at vector [list $vector]"
}

proc ::chillvt::estimate::root_of {var node} {
    upvar 1 $var parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc ::chillvt::estimate::conducts {polarity values gate} {
    if {![dict exists $values $gate]} {
        return 0
    }
    set level [dict get $values $gate]
    return [expr {($polarity eq "n" && $level eq "1") || ($polarity eq "p" && $level eq "0")}]
}

# Effective width of the conducting devices between node and rail, each
# weighted W, as a conductance network solved by node elimination: series
# devices add as 1/W and parallel ones add their widths.
proc ::chillvt::estimate::network_width {edges node rail} {
    set nodes [lsort -unique [concat {*}[lmap edge $edges {lrange $edge 0 1}]]]
    if {$node ni $nodes || $rail ni $nodes} {
        return 0.0
    }
    set graph [dict create]
    foreach edge $edges {
        lassign $edge a b width
        if {$a eq $b} {
            continue
        }
        foreach {x y} [list $a $b $b $a] {
            set old [expr {[dict exists $graph $x $y] ? [dict get $graph $x $y] : 0.0}]
            dict set graph $x $y [expr {$old + $width}]
        }
    }
    # eliminate every inner node, star to mesh
    foreach inner $nodes {
        if {$inner in [list $node $rail] || ![dict exists $graph $inner]} {
            continue
        }
        set links [dict get $graph $inner]
        set total [tcl::mathop::+ 0.0 {*}[dict values $links]]
        dict unset graph $inner
        foreach {x gx} $links {
            dict unset graph $x $inner
        }
        foreach {x gx} $links {
            foreach {y gy} $links {
                if {$x ne $y} {
                    set old [expr {[dict exists $graph $x $y] ? [dict get $graph $x $y] : 0.0}]
                    dict set graph $x $y [expr {$old + $gx * $gy / $total}]
                }
            }
        }
    }
    return [expr {[dict exists $graph $node $rail] ? [dict get $graph $node $rail] : 0.0}]
}

# The fitted figures of each device at the fit temperature, from the results
# that bin/chillvt devices writes. Returns device -> figures.
proc ::chillvt::estimate::load_fits {{path ""}} {
    variable fit_temperature
    if {$path eq ""} {
        set path [::chillvt::build reports fits.tcl]
    }
    if {![file readable $path]} {
        ::chillvt::fail {ESTIMATE FITS} "no fits file $path: run bin/chillvt devices first"
    }
    set run [::chillvt::read_text $path]
    if {[catch {dict get $run results} results]} {
        ::chillvt::fail {ESTIMATE FITS} "$path is garbled: it has no results"
    }
    set fits [dict create]
    foreach entry $results {
        if {[catch {
            set device [dict get $entry device]
            set temperature [dict get $entry temperature]
            set fitted [dict get $entry fitted]
            foreach key {icc vth_linear vth_saturation swing_saturation dibl alpha ion} {
                dict get $fitted $key
            }
        }]} {
            ::chillvt::fail {ESTIMATE FITS} "$path is garbled: an entry lacks a fitted figure"
        }
        if {$temperature == $fit_temperature} {
            dict set fits $device [dict merge $fitted [dict create length [dict get $entry table length] \
                width [dict get $entry table width]]]
        }
    }
    return $fits
}

proc ::chillvt::estimate::figure {fitted name} {
    set value [dict get $fitted $name]
    return [expr {[llength $value] > 1 ? [dict get $value value] : $value}]
}

# Drain current a um of width (A) at one bias, from the fitted figures. Below
# the threshold at this drain voltage the current is Icc 10^((Vgs - Vth)/swing),
# anchored at the threshold, and above it Icc + B (Vgs - Vth)^alpha.
proc ::chillvt::estimate::current {fitted vgs vds} {
    set vth [expr {[figure $fitted vth_linear] - [figure $fitted dibl] / 1000.0 * ($vds - $::chillvt::fit::linear_drain)}]
    set icc [expr {[dict get $fitted icc] / [dict get $fitted width]}]
    if {$vgs <= $vth} {
        return [expr {$icc * 10 ** (($vgs - $vth) / ([figure $fitted swing_saturation] / 1000.0))}]
    }
    set alpha [dict get $fitted alpha]
    return [expr {$icc + [dict get $alpha scale] / [dict get $fitted width] * ($vgs - $vth) ** [dict get $alpha value]}]
}

# the lowest supply that the fit covers: the bottom of its swing window
proc ::chillvt::estimate::lowest_supply {fitted} {
    set window [expr {log10(1.0 / $::chillvt::fit::window_bottom)}]
    return [expr {[figure $fitted vth_saturation] - $window * [figure $fitted swing_saturation] / 1000.0}]
}

# near-threshold supplies, 1.2, 1.0 and 0.8 times the larger saturation
# threshold of nfet_01v8 and pfet_01v8_hvt, rounded to 10 mV
proc ::chillvt::estimate::near_threshold_supplies {fits} {
    set largest 0.0
    foreach device {nfet_01v8 pfet_01v8_hvt} {
        if {![dict exists $fits $device]} {
            ::chillvt::fail {ESTIMATE FITS} "the fits have no $device"
        }
        set largest [expr {max($largest, [figure [dict get $fits $device] vth_saturation])}]
    }
    return [lmap factor {1.2 1.0 0.8} {format %.2f [expr {round($factor * $largest * 100) / 100.0}]}]
}

# The committed near-threshold supplies, once the fits round to the same ones.
# committed is {device DEVICE vth_saturation VOLTS supplies {HIGH MIDDLE LOW}}.
# A refit that rounds otherwise fails rather than renaming the corners that
# the libraries, signoff and the pending list name.
proc ::chillvt::estimate::check_supplies {fits committed} {
    foreach key {device vth_saturation supplies} {
        if {[catch {dict exists $committed $key} present] || !$present} {
            ::chillvt::fail {ESTIMATE SUPPLY} "the committed near-threshold supplies have no $key"
        }
    }
    set supplies [near_threshold_supplies $fits]
    if {$supplies ne [dict get $committed supplies]} {
        set device [lindex [lsort -real -decreasing -stride 2 -index 1 [concat {*}[lmap name {nfet_01v8 pfet_01v8_hvt} {
            list $name [figure [dict get $fits $name] vth_saturation]
        }]]] 0]
        ::chillvt::fail {ESTIMATE SUPPLY} [format "the refit saturation threshold of %s, %.5f V, rounds to the supplies %s V where %s V are committed from %s of %s V, so the corners would be renamed" \
            $device [figure [dict get $fits $device] vth_saturation] [join $supplies {, }] \
            [join [dict get $committed supplies] {, }] [dict get $committed device] [dict get $committed vth_saturation]]
    }
    return $supplies
}

proc ::chillvt::estimate::corner_name {supply} {
    return tt_025C_[string map {. v} [format %.2f $supply]]
}

# An index from low to high, both included, in geometric steps whose ratio is
# at most limit.
proc ::chillvt::estimate::geometric_index {low high limit} {
    if {!($low > 0) || !($high > $low)} {
        ::chillvt::fail {ESTIMATE INPUT} "no index from $low to $high"
    }
    set intervals [expr {int(ceil(log($high / $low) / log($limit) - 1e-9))}]
    set ratio [expr {($high / $low) ** (1.0 / $intervals)}]
    set index {}
    for {set k 0} {$k <= $intervals} {incr k} {
        lappend index [format %.6g [expr {$k == $intervals ? $high : $low * $ratio ** $k}]]
    }
    return $index
}

# The stages from the related input to the output for one input edge: each
# node that switches and drives a gate or the output, in the order the switching
# reaches it. Returns {NODE FINAL DEVICES} a stage, DEVICES being the conducting
# devices of the pulling network in the final state.
proc ::chillvt::estimate::stages {devices vector related rising output} {
    set before [solve $devices [dict replace $vector $related [expr {$rising ? 0 : 1}]]]
    set after [solve $devices [dict replace $vector $related [expr {$rising ? 1 : 0}]]]
    set gates [lsort -unique [concat [lmap device $devices {lindex $device 2}] [list $output]]]
    set changed [list $related]
    set stages {}
    set waiting {}
    dict for {node value} $after {
        if {[dict exists $before $node] && [dict get $before $node] ne $value && $node ne $related && $node in $gates} {
            lappend waiting $node
        }
    }
    while {[llength $waiting]} {
        set progress 0
        foreach node $waiting {
            set final [dict get $after $node]
            if {$final ni {0 1}} {
                ::chillvt::fail {ESTIMATE NETLIST} "node $node floats after the edge"
            }
            set network [pulling $devices $after $node $final]
            set driven 0
            foreach device $network {
                if {[lindex $device 2] in $changed} {
                    set driven 1
                }
            }
            if {$driven} {
                lappend stages [list $node $final $network]
                lappend changed $node
                set waiting [lsearch -all -inline -not -exact $waiting $node]
                set progress 1
                break
            }
        }
        if {!$progress} {
            ::chillvt::fail {ESTIMATE NETLIST} "nodes [join $waiting {, }] switch, but no switching gate drives them"
        }
    }
    if {![llength $stages] || [lindex $stages end 0] ne $output} {
        ::chillvt::fail {ESTIMATE NETLIST} "the edge on $related does not switch $output"
    }
    return $stages
}

# the conducting devices of the network that pulls node to final: nfets to
# ground for 0, pfets to the supply for 1, joined to node in the final state
proc ::chillvt::estimate::pulling {devices values node final} {
    set polarity [expr {$final ? "p" : "n"}]
    set reached [list $node]
    set network {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign $device name drain gate source model kind
            if {$kind ne $polarity || ![conducts $kind $values $gate] || $device in $network} {
                continue
            }
            if {$drain in $reached || $source in $reached} {
                lappend network $device
                foreach end [list $drain $source] {
                    if {$end ni $reached} {
                        lappend reached $end
                    }
                }
                set grown 1
            }
        }
    }
    return $network
}

# Capacitance of a node in pF: the gates on it, scaled by their length from
# 0.15 um, and the drains and sources on it.
proc ::chillvt::estimate::node_capacitance {devices node} {
    variable gate_capacitance
    variable diffusion_capacitance
    set total 0.0
    foreach device $devices {
        lassign $device name drain gate source model polarity width length
        if {$gate eq $node} {
            set total [expr {$total + $gate_capacitance * $width * $length / 0.15}]
        }
        foreach end [list $drain $source] {
            if {$end eq $node} {
                set total [expr {$total + $diffusion_capacitance * $width}]
            }
        }
    }
    return $total
}

# Drain current a um of width (A) read from the swept table at the fit
# temperature, interpolated between its points.
proc ::chillvt::estimate::table_current {device vgs vds} {
    variable fit_temperature
    set table [::chillvt::device::load_table [::chillvt::device::table_path $device $fit_temperature]]
    set value [::chillvt::liberty::lookup [list [dict get $table drain] [dict get $table gate] [dict get $table current]] $vds $vgs]
    return [expr {$value / [dict get $table width]}]
}

# Delay and output transition (ns) of one arc, side state and input edge at
# one supply and load (pF). Each stage switches its node's capacitance with
# the current of its pulling network at Vgs = Vdd and Vds = Vdd / 2: delay
# C Vdd / (2 I), transition C Vdd / I times the share of the swing between the
# slew thresholds. source is fit for the fitted currents, or table for the
# current read from the sweep table.
proc ::chillvt::estimate::arc {cell related output state rising vdd load fits {source fit} {transition 0.0}} {
    variable power
    variable ground
    if {$vdd > $::chillvt::fit::saturation_drain} {
        ::chillvt::fail {ESTIMATE SUPPLY} "supply $vdd V is above the $::chillvt::fit::saturation_drain V of the sweeps"
    }
    set thresholds [::chillvt::kit::thresholds]
    set devices [devices [dict get [::chillvt::kit::subcircuit $cell] text]]
    set delay 0.0
    set stages {}
    set input $related
    set input_rising $rising
    set input_transition $transition
    foreach stage [stages $devices $state $related $rising $output] {
        lassign $stage node final network
        set kinds [lsort -unique [lmap device $network {lindex $device 4}]]
        if {[llength $kinds] != 1} {
            ::chillvt::fail {ESTIMATE NETLIST} "$cell node $node is pulled by [join $kinds { and }]"
        }
        set kind [lindex $kinds 0]
        if {![dict exists $fits $kind]} {
            ::chillvt::fail {ESTIMATE FITS} "no fit of $kind, which $cell uses"
        }
        set fitted [dict get $fits $kind]
        if {$vdd < [lowest_supply $fitted]} {
            ::chillvt::fail {ESTIMATE SUPPLY} "supply $vdd V is below the range of the $kind fit, which starts at [format %.3f [lowest_supply $fitted]] V"
        }
        set edges [lmap device $network {
            list [lindex $device 1] [lindex $device 3] [expr {[lindex $device 6] * [dict get $fitted length] / [lindex $device 7]}]
        }]
        set width [network_width $edges $node [expr {$final ? $power : $ground}]]
        if {$width <= 0} {
            ::chillvt::fail {ESTIMATE NETLIST} "$cell node $node has no conducting path to its rail"
        }
        set unit [expr {$source eq "table" ? [table_current $kind $vdd [expr {$vdd / 2.0}]] : [current $fitted $vdd [expr {$vdd / 2.0}]]}]
        set drive [expr {$unit * $width}]
        set capacitance [node_capacitance $devices $node]
        if {$node eq $output} {
            set capacitance [expr {$capacitance + $load}]
        }
        set edge [expr {$final ? "rise" : "fall"}]
        set share [expr {([dict get $thresholds slew_upper_threshold_pct_$edge] - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
        set step_delay [expr {$capacitance * $vdd / (2.0 * $drive) * 1e-3}]
        set transition [expr {$share * $capacitance * $vdd / $drive * 1e-3 / [dict get $thresholds slew_derate_from_library]}]

        # The input ramp adds (1/2 - (1 - Vth/Vdd) / (1 + alpha)) of its 0 to
        # 100% time, the alpha-power law delay of a ramp input (Sakurai and
        # Newton), with the pulling device's fitted alpha and its Vth at Vdd / 2.
        set input_edge [expr {$input_rising ? "rise" : "fall"}]
        set ramp [expr {$input_transition * [dict get $thresholds slew_derate_from_library] * 100.0
            / ([dict get $thresholds slew_upper_threshold_pct_$input_edge] - [dict get $thresholds slew_lower_threshold_pct_$input_edge])}]
        set vth [expr {[figure $fitted vth_linear] - [figure $fitted dibl] / 1000.0 * ($vdd / 2.0 - $::chillvt::fit::linear_drain)}]
        set slope_delay [expr {(0.5 - (1.0 - $vth / $vdd) / (1.0 + [figure $fitted alpha])) * $ramp}]
        set stage_delay [expr {$step_delay + $slope_delay}]
        set delay [expr {$delay + $stage_delay}]
        lappend stages [dict create node $node edge $edge width $width current $drive capacitance $capacitance \
            step $step_delay ramp $slope_delay delay $stage_delay transition $transition]
        set input $node
        set input_rising $final
        set input_transition $transition
    }
    return [dict create delay $delay transition [dict get [lindex $stages end] transition] \
        edge [dict get [lindex $stages end] edge] stages $stages]
}

# The transition index of a corner where the kit ships no Liberty: from half
# the shortest to twice the longest output transition that the cells give by
# the estimate there, over their kit load indices and both edges, with the
# input transition of inv_1 at its middle load. Neighbours are at most 2.3 apart.
# Three-state arcs drive through the same output stages as their cell's
# combinational arcs, and are left out.
proc ::chillvt::estimate::transition_index {corner cells} {
    variable indices
    set key [list [dict get $corner name] [lsort $cells]]
    if {[info exists indices] && [dict exists $indices $key]} {
        return [dict get $indices $key]
    }
    set vdd [dict get $corner vdd]
    set fits [fits]
    set inv_load [lindex [lindex [::chillvt::kit::grid sky130_fd_sc_hd__inv_1 Y A] 1] 3]
    set input [tcl::mathfunc::max {*}[lmap rising {1 0} {
        dict get [arc sky130_fd_sc_hd__inv_1 A Y {} $rising $vdd $inv_load $fits] transition
    }]]
    set shortest ""
    set longest 0.0
    foreach cell $cells {
        foreach arc [dict get [::chillvt::cell::get $cell] arcs] {
            if {[dict get $arc type] ne "combinational"} {
                continue
            }
            set loads [lindex [::chillvt::kit::grid $cell [dict get $arc output] [dict get $arc related]] 1]
            foreach state [dict get $arc states] {
                foreach load [list [lindex $loads 0] [lindex $loads end]] {
                    foreach rising {1 0} {
                        set transition [dict get [arc $cell [dict get $arc related] [dict get $arc output] $state \
                            $rising $vdd $load $fits fit $input] transition]
                        if {$shortest eq "" || $transition < $shortest} {
                            set shortest $transition
                        }
                        set longest [expr {max($longest, $transition)}]
                    }
                }
            }
        }
    }
    if {$shortest eq ""} {
        ::chillvt::fail {ESTIMATE INPUT} "no cell to span a transition index"
    }
    dict set indices $key [geometric_index [expr {$shortest / 2.0}] [expr {$longest * 2.0}] 2.3]
    return [dict get $indices $key]
}
