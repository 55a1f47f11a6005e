# bin/chillvt estimate_report ?PATH?: the delay estimate beside ngspice as the supply drops
set output [expr {[llength $argv] ? [lindex $argv 0] : [root reports estimate.md]}]
set plot [file join [file dirname $output] estimate.png]
file mkdir [file dirname $output]
if {[auto_execok gnuplot] eq ""} {
    fail {TOOL MISSING} "gnuplot is not on the PATH"
}
source [root flows sample.tcl]
set fits [estimate::load_fits]
set fits_run [dict get [read_text [build reports fits.tcl]] revision]
set near [estimate::check_supplies $fits $near_threshold]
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

# Every combinational timing group and side state of the sample, both input
# edges, two loads. A cell with a three-state output is left out, because its
# bench needs that output's written capacitance at each supply.
set cases {}
set cells {}
foreach cell $sample_cells {
    cell::load $cell
    if {[dict size [dict get [cell::get $cell] three_state]]} {
        continue
    }
    lappend cells $cell
    foreach arc [dict get [cell::get $cell] arcs] number [lsearch -all [dict get [cell::get $cell] arcs] *] {
        if {[dict get $arc type] ne "combinational"} {
            continue
        }
        lassign [kit::grid $cell [dict get $arc output] [dict get $arc related]] index1 index2
        set loads [list [lindex $index2 0] [lindex $index2 [expr {[llength $index2] / 2}]]]
        foreach state [dict get $arc states] {
            lappend cases [dict create cell $cell arc $arc arcnumber $number state $state loads $loads]
        }
    }
}

# ngspice of each case at each supply, the input transition that of inv_1's
# estimated output at the middle load, the window from the estimate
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
        lappend runs [dict create folder $folder vdd $vdd corner $corner case $case points $points estimates $estimates transition $transition]
    }
}

# each point under the step rule, and once more at the window's step alone,
# which the report used before the rule
set cpu 0.0
set decks 0
set found [dict create]
foreach vdd $supplies {
    set mine [lmap run $runs {expr {[dict get $run vdd] == $vdd ? $run : [continue]}}]
    set jobs [lmap run $mine {
        set case [dict get $run case]
        dict merge [dict create cell [dict get $case cell] arc [dict get $case arc] arcnumber [dict get $case arcnumber] \
            state [dict get $case state]] [char::run_fields [dict get $run points] [dict get $run folder]]
    }]
    set before [dict get $char::statistics decks]
    lassign [char::run_tables $jobs [dict get [lindex $mine 0] corner] {} check] jobs
    incr decks [expr {[dict get $char::statistics decks] - $before}]
    foreach run $mine job $jobs {
        dict set found [dict get $run folder] [dict get $job found]
        set cpu [expr {$cpu + [dict get $job cpu]}]
    }
}
set window_found [dict create]
set folders {}
foreach run $runs {
    set case [dict get $run case]
    set folder [file join [dict get $run folder] window]
    spice::prepare $folder [char::arc_deck [dict get $case cell] [dict get $case arc] [dict get $case state] \
        [dict get $run corner] [dict get $run points]] [dict create cell.sp [dict get [kit::subcircuit [dict get $case cell]] text]]
    lappend folders $folder
}
set results [spice::run $folders]
foreach run $runs folder $folders {
    dict set window_found [dict get $run folder] \
        [char::run_values $folder [dict get $results $folder] {l0 l1} [dict get $run case arc] [dict get $run corner]]
}

# estimate against ngspice, as the ratio of the two
proc estimate_rows {runs found} {
    set rows {}
    foreach run $runs {
        set case [dict get $run case]
        set arc [dict get $case arc]
        foreach number {0 1} load [dict get $case loads] {
            set data [dict get $found [dict get $run folder] l$number]
            foreach rising {1 0} {
                set fitted [dict get $run estimates $number $rising fit]
                set tabled [dict get $run estimates $number $rising table]
                set edge [dict get $fitted edge]
                lappend rows [dict create vdd [dict get $run vdd] cell [::chillvt::char::short [dict get $case cell]] \
                    related [dict get $arc related] output [dict get $arc output] \
                    state [::chillvt::cell::state_name [dict get $case state]] load $load position $number edge $edge \
                    ngspice [dict get $data cell_$edge] fit [dict get $fitted delay] table [dict get $tabled delay]]
            }
        }
    }
    return $rows
}
set rows [estimate_rows $runs $found]
set window_rows [estimate_rows $runs $window_found]

set lines {}
lappend lines "# Delay estimate against ngspice" ""
lappend lines "Generated by bin/chillvt estimate_report at source revision [git_revision], from the fits of the bin/chillvt devices run at revision $fits_run. Edit the flow, not this file." ""
lappend lines "The estimate gives each stage from the related pin to the output the delay C Vdd / (2 I), with I the current of its pulling network at Vgs = Vdd and Vds = Vdd / 2, as doc/manual.rst describes. The fit column takes I from the fitted subthreshold and alpha-power laws, and the table column from the swept table directly, so the difference between them is the fit's share of the error. ngspice runs each timing group and side state of [join [lmap cell $cells {char::short $cell}] {, }] under the step rule, both edges, at the kit's smallest and middle load. The input transition is the larger estimated output transition of inv_1 at its middle load at that supply. The error is the estimate over ngspice minus one. No bound is claimed." ""
lappend lines "The near-threshold supplies are [join $near {, }] V: 1.2, 1.0 and 0.8 times the larger fitted saturation threshold of nfet_01v8 and pfet_01v8_hvt at 27 C." ""
lappend lines "| supply (V) | input transition (ns) | points | fit: median error | fit: worst error | at | table: median error | table: worst error | at |" \
    "|---|---|---|---|---|---|---|---|---|"
foreach vdd $supplies {
    set mine [lmap row $rows {expr {[dict get $row vdd] == $vdd ? $row : [continue]}}]
    if {![llength $mine]} {
        fail {RUN FAILED} "no point of the report ran at $vdd V"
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
lappend lines "" "The median is of the signed errors. Under the step rule ngspice took [format %.1f $cpu] CPU s over $decks decks, and every point switched and settled."
lappend lines "" "## The step rule against the window's step" ""
lappend lines "Before the step rule the same points ran at the window's step alone, a thousandth of the window. This run repeats them so, and gives the median error of the fitted estimate both ways. The report at revision b047f23 ran inv_1, buf_1, nand2_1 and nor3_4 alone at the window's step, and gave fitted medians of +5%, +58% and +119% at 1.8, 0.76 and 0.61 V." ""
lappend lines "| supply (V) | fit: median error under the step rule | fit: median error at the window's step | largest change of one ngspice delay |" "|---|---|---|---|"
foreach vdd $supplies {
    set medians {}
    foreach table [list $rows $window_rows] {
        set mine [lmap row $table {expr {[dict get $row vdd] == $vdd ? $row : [continue]}}]
        lappend medians [median [lmap row $mine {expr {[dict get $row fit] / [dict get $row ngspice] - 1}}]]
    }
    set change 0.0
    foreach row $rows window $window_rows {
        if {[dict get $row vdd] == $vdd} {
            set change [expr {max($change, abs([dict get $window ngspice] / [dict get $row ngspice] - 1))}]
        }
    }
    lappend lines [format "| %s | %+.1f%% | %+.1f%% | %.2f%% |" $vdd [expr {100 * [lindex $medians 0]}] \
        [expr {100 * [lindex $medians 1]}] [expr {100 * $change}]]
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
draw_plot [file join $data_folder estimate.gp] [list "set terminal pngcairo size 640,420 font ',9' noenhanced" \
    "set logscale y" "set xlabel 'supply (V)'" "set ylabel 'delay (ns)'" "set grid" "set key right top" \
    "set title 'A to Y at the middle load'" "plot [join $series {, }]"] $plot
lappend lines "" "## Plot" "" "Delay of inv_1 and nor3_4 A to Y at the middle load against the supply, ngspice (points) and the fitted estimate (dashed)." "" "!\[estimate\](estimate.png)"

write_text $output "[join $lines \n]\n"
puts "$output written"
