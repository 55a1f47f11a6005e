source [file join [file dirname [info script]] setup.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A quadratic surface, whose second derivatives are 2a along index_1 and 2b
# along index_2. Bilinear interpolation reproduces its x y term, so its error
# at a cell's centre is h1^2 a / 4 + h2^2 b / 4 exactly.
set a 0.3
set b 40.0
proc surface {x y} {
    expr {0.05 + $::a * $x * $x + $::b * $y * $y + 2.0 * $x * $y + 0.4 * $x + 3.0 * $y}
}
set index1 {0.01 0.05 0.2 0.6 1.5}
set index2 {0.0005 0.002 0.01 0.04}
set rows [lmap x $index1 {lmap y $index2 {surface $x $y}}]

test refine-estimate {the estimate on a known curvature, inside and in the last interval of both axes} -body {
    set cells [::chillvt::refine::estimate $index1 $index2 $rows]
    set results {}
    foreach wanted {{1 1} {3 2} {0 2}} {
        lassign $wanted i j
        set cell [lsearch -inline -regexp $cells "^$i $j "]
        lassign $cell -> -> along1 along2
        set h1 [expr {[lindex $index1 $i+1] - [lindex $index1 $i]}]
        set h2 [expr {[lindex $index2 $j+1] - [lindex $index2 $j]}]
        set centre [::chillvt::refine::centre $index1 $index2 $wanted]
        set error [expr {[::chillvt::liberty::lookup [list $index1 $index2 $rows] {*}$centre] - [surface {*}$centre]}]
        lappend results [near $along1 [expr {$h1 ** 2 * $a / 4}] 1e-12] [near $along2 [expr {$h2 ** 2 * $b / 4}] 1e-12] \
            [near [expr {$along1 + $along2}] $error 1e-12]
    }
    list [llength $cells] $results
} -result {12 {1 1 1 1 1 1 1 1 1}}

test refine-second-differences {second differences on an uneven axis, ends from their neighbours} -body {
    lmap value [::chillvt::refine::second_differences {0 1 3 4} {0 1 9 16}] {format %.6f $value}
} -result {2.000000 2.000000 2.000000 2.000000}

# f = 1 + a x^2 on {0 1 2}: the first cell has corners 1, 1 + a and mean 1 + a/2,
# its estimate is a/4, and its margin 2.5% of the mean passes it for a > 0.1052632.
set limit [expr {0.025 / (0.25 - 0.0125)}]

test refine-split-margin {a cell just past the margin is split and one just inside is not, on each axis} -body {
    set results {}
    foreach factor {1.01 0.99} {
        set curve [expr {$factor * $limit}]
        set line [lmap x {0 1 2} {expr {1.0 + $curve * $x * $x}}]
        set down [lmap value $line {list $value $value}]
        set across [list $line $line]
        lassign [::chillvt::refine::splits {0 1 2} {0 1} [dict create cell_rise $down]] new1 new2
        lappend results $new1 $new2
        lassign [::chillvt::refine::splits {0 1} {0 1 2} [dict create cell_rise $across]] new1 new2
        lappend results $new1 $new2
    }
    set results
} -result {0.5 {} {} 0.5 {} {} {} {}}

test refine-split-floor {below 40 ps the 1 ps floor decides, not 2.5%, so 1.03 ps splits and 0.98 ps does not} -body {
    set small [lmap x {0 1 2} {expr {0.01 + 0.0041 * $x * $x}}]
    set smaller [lmap x {0 1 2} {expr {0.01 + 0.0039 * $x * $x}}]
    list [lindex [::chillvt::refine::splits {0 1 2} {0 1} [dict create cell_fall [lmap v $small {list $v $v}]]] 0] \
        [lindex [::chillvt::refine::splits {0 1 2} {0 1} [dict create cell_fall [lmap v $smaller {list $v $v}]]] 0]
} -result {{0.5 1.5} {}}

test refine-chosen {the cell of largest estimate is chosen whichever end it lies at, and the last cell is added} -body {
    set saved $::chillvt::refine::checked
    set ::chillvt::refine::checked 1
    set axis {0 1 2 3 4 5 6}
    # a bump of 0.2 ns at the second point and one of 0.1 ns at the sixth
    set bumps {1.0 1.2 1.0 1.0 1.0 1.1 1.0}
    set first [::chillvt::refine::chosen_cells $axis {0 1} [dict create cell_rise [lmap v $bumps {list $v $v}]]]
    set second [::chillvt::refine::chosen_cells $axis {0 1} [dict create cell_rise [lmap v [lreverse $bumps] {list $v $v}]]]
    set ::chillvt::refine::checked $saved
    list $first $second
} -result {{{0 0} {5 0}} {{4 0} {5 0}}}

test refine-chosen-tables {a cell is ranked by its largest estimate over the tables, in either order of the tables} -body {
    set saved $::chillvt::refine::checked
    set ::chillvt::refine::checked 1
    set flat [lmap x {0 1 2 3} {list 1.0 1.0}]
    set bent [lmap x {0 1 2 3} {expr {$x == 1 ? [list 1.5 1.5] : [list 1.0 1.0]}}]
    set first [::chillvt::refine::chosen_cells {0 1 2 3} {0 1} [dict create cell_rise $flat cell_fall $bent]]
    set second [::chillvt::refine::chosen_cells {0 1 2 3} {0 1} [dict create cell_rise $bent cell_fall $flat]]
    set ::chillvt::refine::checked $saved
    list $first $second
} -result {{{0 0} {2 0}} {{0 0} {2 0}}}

# an evaluator that samples a function afresh on each new grid, and counts its calls
proc sample {function wanted} {
    incr ::calls
    set result [dict create]
    dict for {name grid} $wanted {
        dict set result $name [dict create cell_rise [lmap x [dict get $grid index1] {
            lmap y [dict get $grid index2] {apply $function $x $y}
        }]]
    }
    return $result
}

test refine-rounds-converge {a curved table gains points until its estimate is inside the margin} -body {
    set ::calls 0
    set function {{x y} {expr {1.0 + 0.5 * $x * $x + $y}}}
    set groups [dict create one [dict create index1 {0 1 2 4} index2 {0 1} tables [dict get [sample $function \
        [dict create one [dict create index1 {0 1 2 4} index2 {0 1}]]] one]]]
    set ::calls 0
    lassign [::chillvt::refine::rounds $groups [list sample $function]] groups records
    list [dict get $records one converged] [dict get $records one rounds] $::calls \
        [dict get $groups one index1] [expr {[dict get $records one worst] <= 1.0}]
} -result {1 2 2 {0 0.5 1 1.5 2 2.5 3.0 4} 1}

test refine-rounds-limit {a table that never converges stops after the round limit and is named} -body {
    set function {{x y} {expr {exp($x / 0.001)}}}
    set groups [dict create steep [dict create index1 {0 0.01 0.02} index2 {0 1} tables [dict get [sample $function \
        [dict create steep [dict create index1 {0 0.01 0.02} index2 {0 1}]]] steep]]]
    set ::calls 0
    lassign [::chillvt::refine::rounds $groups [list sample $function]] groups records
    list [dict get $records steep converged] [dict get $records steep rounds] $::calls \
        [llength [dict get $groups steep index1]] $::chillvt::refine::rounds
} -result {0 3 3 17 3}

test refine-garbled {a ragged or unsorted table, a table of one row, or a group with no tables back fails} -body {
    list [lindex [error_of {::chillvt::refine::estimate {0 1 2} {0 1} {{1 2} {3} {5 6}}}] 0] \
        [error_of {::chillvt::refine::second_differences {0 2 1} {1 2 3}}] \
        [lindex [error_of {::chillvt::refine::estimate {0} {0 1} {{1 2}}}] 0] \
        [error_of {::chillvt::refine::rounds [dict create one [dict create index1 {0 1 2} index2 {0 1} \
            tables [dict create cell_rise {{1 1} {2 2} {9 9}}]]] {apply {{wanted} {dict create}}}}]
} -result {{CHILLVT LIBERTY TABLE} {{CHILLVT REFINE INPUT} {axis "0 2 1" does not increase}} {CHILLVT REFINE INPUT} {{CHILLVT REFINE INPUT} {no refined tables came back for one}}}

test refine-compare {a table 5.1% off its direct run misses and 4.9% passes, either way, and 2 ps holds below 40 ps} -body {
    set index {0 1}
    set results {}
    foreach {table direct} {1.0 0.953289 1.0 0.951475 1.0 1.051525 1.0 1.053741 0.03 0.0281 0.03 0.0279 0.03 0.0319 0.03 0.0321} {
        set rows [list [list $table $table] [list $table $table]]
        set share [lindex [::chillvt::refine::compare $index $index [dict create cell_rise $rows] {0.5 0.5} \
            [dict create cell_rise $direct]] end]
        lappend results [expr {$share > 1 ? "miss" : "pass"}]
    }
    set results
} -result {pass miss pass miss pass miss pass miss}

test refine-compare-worst {the worst table is reported whichever comes first, and a missing one fails} -body {
    set index {0 1}
    set rows {{1.0 1.0} {1.0 1.0}}
    set direct [dict create cell_rise 1.01 cell_fall 1.04]
    list [lindex [::chillvt::refine::compare $index $index [dict create cell_rise $rows cell_fall $rows] {0.5 0.5} $direct] 0] \
        [lindex [::chillvt::refine::compare $index $index [dict create cell_fall $rows cell_rise $rows] {0.5 0.5} $direct] 0] \
        [error_of {::chillvt::refine::compare $index $index [dict create rise_transition $rows] {0.5 0.5} $direct}]
} -result {cell_fall cell_fall {{CHILLVT REFINE INPUT} {the direct run gives no rise_transition}}}

test refine-t6 {the committed sample's nand2_1 A to Y cell_fall at 1.171 ns and 0.01236 pF is within 5% of 273.1 ps} -body {
    set library [::chillvt::liberty::read [file join $root libs chillvt_tt_025C_1v80.lib] -cells sky130_fd_sc_hd__nand2_1]
    set value [::chillvt::report::arc_value $library sky130_fd_sc_hd__nand2_1 Y A cell_fall 1.171 0.01236]
    list [expr {abs($value - 0.2731) <= 0.05 * 0.2731}] [format %.4f $value]
} -match glob -result {1 *}

test refine-added {an extra round adds only values new to an axis, none to a table of one load, in either order} -body {
    list [::chillvt::refine::added {0.0032537} {0.0032537}] [::chillvt::refine::added {0.1 0.4} {0.1 0.2 0.4}] \
        [::chillvt::refine::added {0.4 0.1} {0.2 0.1 0.4 0.3}]
} -result {{} 0.2 {0.2 0.3}}

test refine-one-column {a disable table of one column is estimated along index_1 alone, and its last cell and centres keep the load} -body {
    set index1 {0.0 1.0 2.0 4.0}
    set rows [lmap x $index1 {list [expr {$x * $x}]}]
    set cells [::chillvt::refine::estimate $index1 {0.003} $rows]
    list [lmap cell $cells {lrange $cell 0 3}] \
        [::chillvt::refine::centre $index1 {0.003} {2 0}] \
        [lindex [::chillvt::refine::chosen_cells $index1 {0.003} [dict create cell_rise $rows]] end] \
        [lrange [::chillvt::refine::splits $index1 {0.003} [dict create cell_rise $rows]] 0 1]
} -result {{{0 0 0.25 0.0} {1 0 0.25 0.0} {2 0 1.0 0.0}} {3.0 0.003} {2 0} {{0.5 1.5 3.0} {}}}

cleanupTests
