source [file join [file dirname [info script]] setup.tcl]

set synthetic [file join $cases devices synthetic.tcl]
set work [file join /tmp chillvt_fit_[pid]_[clock clicks]]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the entry of one row at a gate voltage, read from the table as a person would
proc entry {table row gate} {
    set index [lsearch -exact [dict get $table gate] $gate]
    if {$index < 0} {
        error "no gate voltage $gate"
    }
    lindex [dict get $table current] $row $index
}

test fit-threshold-hand {Vth interpolated by hand in log Id between the two entries around Icc} -body {
    set table [::chillvt::device::load_table $synthetic]
    set figures [::chillvt::fit::subvt $table]
    # Icc is 100 nA x W/L = 200 nA, between the entries at 0.42 and 0.44 V in the linear row
    set low [entry $table 0 0.42]
    set high [entry $table 0 0.44]
    set linear [expr {0.42 + 0.02 * (log10(2e-7) - log10($low)) / (log10($high) - log10($low))}]
    set low [entry $table 1 0.32]
    set high [entry $table 1 0.34]
    set saturation [expr {0.32 + 0.02 * (log10(2e-7) - log10($low)) / (log10($high) - log10($low))}]
    list [near [dict get $figures icc] 2e-7 1e-15] \
        [near [dict get $figures vth_linear value] $linear 1e-9] [near $linear 0.430103 1e-6] \
        [near [dict get $figures vth_saturation value] $saturation 1e-9] [near $saturation 0.330103 1e-6]
} -result {1 1 1 1 1}

test fit-swing-hand {swing from two entries read directly, 100 mV/decade, and the window's points} -body {
    set table [::chillvt::device::load_table $synthetic]
    set figures [::chillvt::fit::subvt $table]
    set hand [expr {1000 * (0.30 - 0.10) / (log10([entry $table 0 0.30]) - log10([entry $table 0 0.10]))}]
    set swing [dict get $figures swing_linear]
    # the window runs from Icc/1000 = 0.2 nA at 0.1301 V to Icc/10 = 20 nA at 0.3301 V
    list [near $hand 100.0 1e-6] [near [dict get $swing value] $hand 1e-6] \
        [near [dict get $figures swing_saturation value] 100.0 1e-6] \
        [dict get $swing points] [dict get $swing from] [dict get $swing to] [expr {[dict get $swing rms] < 1e-9}]
} -result {1 1 1 10 0.14 0.32 1}

test fit-dibl-on-off-hand {DIBL from the two thresholds, Ion and Ioff read from the table per um} -body {
    set table [::chillvt::device::load_table $synthetic]
    set figures [::chillvt::fit::subvt $table]
    set dibl [expr {1000 * ([dict get $figures vth_linear value] - [dict get $figures vth_saturation value]) / (1.8 - 0.05)}]
    list [near [dict get $figures dibl] $dibl 1e-9] [near $dibl [expr {100 / 1.75}] 1e-4] \
        [near [dict get $figures ion] [entry $table 1 1.80] 1e-15] [near [dict get $figures ion] 8e-6 1e-15] \
        [near [dict get $figures ioff] [entry $table 1 0.00] 1e-20] [near [dict get $figures ioff] 1e-10 1e-20]
} -result {1 1 1 1 1 1}

test fit-per-width {Ion and Ioff are per um of width, Icc scales with W/L} -body {
    set table [::chillvt::device::load_table $synthetic]
    dict set table width 2.0
    set figures [::chillvt::fit::subvt $table]
    list [near [dict get $figures ion] 4e-6 1e-15] [near [dict get $figures icc] 4e-7 1e-15]
} -result {1 1}

test fit-crossing-top {leakage above Icc at negative gate voltages does not move the threshold} -body {
    set table [::chillvt::device::load_table $synthetic]
    set saturation [lindex [dict get $table current] 1]
    list [expr {[lindex $saturation 0] > 2e-7}] \
        [near [dict get [::chillvt::fit::subvt $table] vth_saturation value] 0.330103 1e-6]
} -result {1 1}

set gates {0.0 0.1 0.2 0.3 0.4 0.5 0.6}
test fit-window-at-limit {a window of exactly five points, its bounds included, fits} -body {
    # Icc 1 uA: the window runs from 1 nA to 100 nA
    dict get [::chillvt::fit::swing $gates {1e-10 1e-9 3e-9 1e-8 3e-8 1e-7 1e-6} 1e-6 case] points
} -result 5

test fit-window-past-limit {one point too few fails and names the case, at either end of the window} -body {
    list [error_of {::chillvt::fit::swing $gates {1e-10 0.99e-9 3e-9 1e-8 3e-8 1e-7 1e-6} 1e-6 {nfet_test at 27 C}}] \
        [error_of {::chillvt::fit::swing $gates {1e-10 1e-9 3e-9 1e-8 3e-8 1.01e-7 1e-6} 1e-6 {nfet_test at 27 C}}]
} -result {{{CHILLVT FIT WINDOW} {nfet_test at 27 C: the swing window holds 4 points, at least 5 are needed}} {{CHILLVT FIT WINDOW} {nfet_test at 27 C: the swing window holds 4 points, at least 5 are needed}}}

test fit-no-crossing {a sweep that never reaches Icc, or never falls below it, fails} -body {
    list [error_of {::chillvt::fit::threshold $gates {1e-10 1e-9 3e-9 1e-8 3e-8 1e-7 9e-7} 1e-6 case}] \
        [error_of {::chillvt::fit::threshold $gates {2e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6} 1e-6 case}]
} -match glob -result {{{CHILLVT FIT WINDOW} {case: the current never reaches*}} {{CHILLVT FIT WINDOW} {case: no gate voltage gives less than*}}}

test fit-residuals-worst {the worst residual is the largest in magnitude, in either order and sign} -body {
    lmap values {{0.1 -0.3} {-0.3 0.1} {0.3 -0.1} {-0.1 0.3}} {
        dict get [::chillvt::fit::residuals $values] worst
    }
} -result {-0.3 -0.3 0.3 0.3}

test fit-residuals-rms {RMS of the residuals, and none fails} -body {
    list [format %.6f [dict get [::chillvt::fit::residuals {0.3 -0.4}] rms]] [error_of {::chillvt::fit::residuals {}}]
} -result {0.353553 {{CHILLVT FIT INPUT} {no residuals}}}

test fit-table-missing {a missing table fails} -body {
    error_of {::chillvt::device::load_table [file join $work absent.tcl]}
} -match glob -result {{CHILLVT FILE MISSING} *absent.tcl*}

test fit-table-garbled {a table with a short row, a word for a current or no lengths fails} -body {
    set table [::chillvt::read_text $synthetic]
    set short [dict replace $table current [list [lrange [lindex [dict get $table current] 0] 1 end] [lindex [dict get $table current] 1]]]
    set word [dict replace $table current [list [lreplace [lindex [dict get $table current] 0] 3 3 0.x1] [lindex [dict get $table current] 1]]]
    set results {}
    foreach {name text} [list short $short word $word lengthless [dict remove $table length] broken "\{[string range $table 0 40]"] {
        ::chillvt::write_text [file join $work $name.tcl] $text
        lappend results [lindex [error_of {::chillvt::device::load_table [file join $work $name.tcl]}] 0]
    }
    set results
} -result {{CHILLVT SWEEP GARBLED} {CHILLVT SWEEP GARBLED} {CHILLVT SWEEP GARBLED} {CHILLVT SWEEP GARBLED}}

test fit-table-drain {a table without the linear drain voltage fails} -body {
    set table [::chillvt::device::load_table $synthetic]
    error_of {::chillvt::fit::subvt [dict replace $table drain {0.1 1.8}]}
} -result {{CHILLVT FIT INPUT} {the table has no drain voltage of 0.05}}

test fit-alpha {alpha and B of a made-up power law above threshold, and a window one point short fails} -body {
    set gates {}
    set currents {}
    for {set i 0} {$i <= 18} {incr i} {
        set gate [expr {0.9 + 0.05 * $i}]
        lappend gates $gate
        lappend currents [expr {1e-7 + 2e-4 * ($gate - 0.5) ** 1.4}]
    }
    set alpha [::chillvt::fit::alpha $gates $currents 1e-7 0.5 case]
    # from 0.6 V up only the last four points of a short sweep are in the window
    list [format %.6f [dict get $alpha value]] [format %.6g [dict get $alpha scale]] [dict get $alpha points] \
        [expr {[dict get $alpha rms] < 1e-9}] \
        [error_of {::chillvt::fit::alpha {0.5 0.55 0.6 0.65 0.7 0.75} {1e-7 2e-7 3e-7 4e-7 5e-7 6e-7} 1e-7 0.5 case}]
} -result {1.400000 0.0002 19 1 {{CHILLVT FIT WINDOW} {case: the alpha-power window holds 4 points, at least 5 are needed}}}

file delete -force $work
cleanupTests
