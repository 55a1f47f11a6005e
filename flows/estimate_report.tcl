# bin/chillvt estimate_report ?PATH?: the delay estimate beside ngspice as the supply drops
set output [expr {[llength $argv] ? [lindex $argv 0] : [root reports estimate.md]}]
set plot [file join [file dirname $output] estimate.png]
if {[auto_execok gnuplot] eq ""} {
    fail {TOOL MISSING} "gnuplot is not on the PATH"
}
source [root flows sample.tcl]
set fits [estimate::load_fits]
set fits_run [dict get [read_text [build reports fits.tcl]] revision]
set near [estimate::near_threshold_supplies $fits]
lassign $near high middle low
set supplies [lsort -real -decreasing -unique [concat {1.8 1.5 1.2 1.0} $near \
    [format %.2f [expr {($high + $middle) / 2}]] [format %.2f [expr {($middle + $low) / 2}]]]]

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# every timing group and side state of the sample, both input edges, two loads
set cases {}
foreach cell $sample_cells {
    cell::load $cell
    foreach arc [dict get [cell::get $cell] arcs] {
        lassign [kit::grid $cell [dict get $arc output] [dict get $arc related]] index1 index2
        set loads [list [lindex $index2 0] [lindex $index2 [expr {[llength $index2] / 2}]]]
        foreach state [dict get $arc states] {
            lappend cases [dict create cell $cell arc $arc state $state loads $loads]
        }
    }
}

# ngspice of each case at each supply, the input transition that of inv_1's
# estimated output at the middle load, the window from the estimate
set folders {}
set runs {}
foreach vdd $supplies {
    set corner [corner [estimate::corner_name $vdd]]
    set inv_load [lindex [lindex [kit::grid sky130_fd_sc_hd__inv_1 Y A] 1] 3]
    set transition [tcl::mathfunc::max {*}[lmap rising {1 0} {
        dict get [estimate::arc sky130_fd_sc_hd__inv_1 A Y {} $rising $vdd $inv_load $fits] transition
    }]]
    foreach case $cases {
        set arc [dict get $case arc]
        set points {}
        set estimates {}
        foreach load [dict get $case loads] number {0 1} {
            set longest 0.0
            foreach rising {1 0} {
                foreach source {fit table} {
                    set value [estimate::arc [dict get $case cell] [dict get $arc related] [dict get $arc output] \
                        [dict get $case state] $rising $vdd $load $fits $source $transition]
                    dict set estimates $number $rising $source $value
                    set longest [expr {max($longest, [dict get $value delay] + [dict get $value transition])}]
                }
            }
            lappend points [list l$number $transition $load [expr {10 * abs($longest) * 1e-9 + 2 * $transition * 1e-9}]]
        }
        set folder [build estimate [estimate::corner_name $vdd] [char::short [dict get $case cell]]_[dict get $arc related]_[cell::state_name [dict get $case state]]]
        spice::prepare $folder [char::arc_deck [dict get $case cell] $arc [dict get $case state] $corner $points] \
            [dict create cell.sp [dict get [kit::subcircuit [dict get $case cell]] text]]
        lappend folders $folder
        lappend runs [dict create folder $folder vdd $vdd corner $corner case $case points $points estimates $estimates transition $transition]
    }
}
set started [clock milliseconds]
set results [spice::run $folders]
set cpu 0.0
dict for {folder result} $results {
    set cpu [expr {$cpu + [dict get $result user] + [dict get $result system]}]
}

# estimate against ngspice, as the ratio of the two
set rows {}
set failed {}
foreach run $runs {
    set case [dict get $run case]
    set arc [dict get $case arc]
    set folder [dict get $run folder]
    set measured [char::run_points $folder [dict get $results $folder] {l0 l1} $char::measures]
    foreach number {0 1} load [dict get $case loads] {
        lassign [dict get $measured l$number] status data
        if {$status eq "values"} {
            lassign [char::point_values $arc [dict get $run corner] $data] status data
        }
        if {$status ne "values"} {
            lappend failed [format "%s V, %s %s to %s, state %s, %.4g pF: %s" [dict get $run vdd] [char::short [dict get $case cell]] \
                [dict get $arc related] [dict get $arc output] [cell::state_name [dict get $case state]] $load $data]
            continue
        }
        foreach rising {1 0} {
            set fitted [dict get $run estimates $number $rising fit]
            set tabled [dict get $run estimates $number $rising table]
            set edge [dict get $fitted edge]
            set simulated [dict get $data cell_$edge]
            lappend rows [dict create vdd [dict get $run vdd] cell [char::short [dict get $case cell]] related [dict get $arc related] \
                output [dict get $arc output] state [cell::state_name [dict get $case state]] load $load position $number edge $edge \
                ngspice $simulated fit [dict get $fitted delay] table [dict get $tabled delay]]
        }
    }
}

set lines {}
lappend lines "# Delay estimate against ngspice" ""
lappend lines "Generated by bin/chillvt estimate_report at source revision [git_revision], from the fits of the bin/chillvt devices run at revision $fits_run. Edit the flow, not this file." ""
lappend lines "The estimate gives each stage from the related pin to the output the delay C Vdd / (2 I), with I the current of its pulling network at Vgs = Vdd and Vds = Vdd / 2, as doc/manual.rst describes. The fit column takes I from the fitted subthreshold and alpha-power laws, and the table column from the swept table directly, so the difference between them is the fit's share of the error. ngspice runs each timing group and side state of [join [lmap cell $sample_cells {char::short $cell}] {, }], both edges, at the kit's smallest and middle load. The input transition is the larger estimated output transition of inv_1 at its middle load at that supply. The error is the estimate over ngspice minus one. No bound is claimed." ""
lappend lines "The near-threshold supplies are [join $near {, }] V: 1.2, 1.0 and 0.8 times the larger fitted saturation threshold of nfet_01v8 and pfet_01v8_hvt at 27 C." ""
lappend lines "| supply (V) | input transition (ns) | points | fit: median error | fit: worst error | at | table: median error | table: worst error | at |" \
    "|---|---|---|---|---|---|---|---|---|"
foreach vdd $supplies {
    set mine [lmap row $rows {expr {[dict get $row vdd] == $vdd ? $row : [continue]}}]
    if {![llength $mine]} {
        lappend lines "| $vdd | | 0 | | | every point failed | | | |"
        continue
    }
    foreach run $runs {
        if {[dict get $run vdd] == $vdd} {
            set transition [dict get $run transition]
            break
        }
    }
    set line [format "| %s | %.4g | %d" $vdd $transition [llength $mine]]
    foreach source {fit table} {
        set errors [lmap row $mine {expr {[dict get $row $source] / [dict get $row ngspice] - 1}}]
        set worst 0
        foreach error $errors position [lsearch -all $errors *] {
            if {abs($error) > abs([lindex $errors $worst])} {
                set worst $position
            }
        }
        set row [lindex $mine $worst]
        append line [format " | %+.0f%% | %+.0f%% | %s %s to %s %s, %s, %.4g pF" [expr {100 * [median $errors]}] \
            [expr {100 * [lindex $errors $worst]}] [dict get $row cell] [dict get $row related] [dict get $row output] \
            [dict get $row edge] [dict get $row state] [dict get $row load]]
    }
    lappend lines "$line |"
}
lappend lines "" "The median is of the signed errors. ngspice took [format %.1f $cpu] CPU s over [llength $folders] decks."
if {[llength $failed]} {
    lappend lines "" "These points failed to switch or to settle in ngspice and have no error:" ""
    foreach item $failed {
        lappend lines "- $item"
    }
} else {
    lappend lines "" "Every point switched and settled in ngspice."
}

# plot of inv_1 and nor3_4 A to Y at the middle load
set data_folder [build estimate plot]
file mkdir $data_folder
set series {}
set color 1
foreach cell {inv_1 nor3_4} {
    foreach edge {rise fall} {
        set path [file join $data_folder ${cell}_$edge.dat]
        set text ""
        foreach row $rows {
            if {[dict get $row cell] eq $cell && [dict get $row related] eq "A" && [dict get $row edge] eq $edge
                    && [dict get $row position] == 1} {
                append text "[dict get $row vdd] [dict get $row ngspice] [dict get $row fit] [dict get $row table]\n"
            }
        }
        write_text $path $text
        lappend series "'$path' using 1:2 with linespoints linecolor $color pointtype 7 title '$cell $edge, ngspice'" \
            "'$path' using 1:3 with lines linecolor $color dashtype 2 title '$cell $edge, estimate'"
        incr color
    }
}
set script [file join $data_folder estimate.gp]
write_text $script [join [list "set terminal pngcairo size 640,420 font ',9' noenhanced" "set output '$plot'" \
    "set logscale y" "set xlabel 'supply (V)'" "set ylabel 'delay (ns)'" "set grid" "set key right top" \
    "set title 'A to Y at the middle load'" "plot [join $series {, }]"] \n]\n
exec gnuplot $script
lappend lines "" "## Plot" "" "Delay of inv_1 and nor3_4 A to Y at the middle load against the supply, ngspice (points) and the fitted estimate (dashed)." "" "!\[estimate\](estimate.png)"

write_text $output "[join $lines \n]\n"
puts "$output written"
