source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_kit_[pid]_[clock clicks]]
file mkdir $work

# run a script against a kit root of the test's own, then restore the
# installed kit; the kit cache is emptied both ways so no file is mixed
proc with_kit {kitroot script} {
    set saved [array get ::env {PDK*}]
    unset -nocomplain ::env(PDK_ROOT) ::env(PDK)
    if {$kitroot ne ""} {
        set ::env(PDK_ROOT) $kitroot
    }
    set ::chillvt::kit::cache [dict create]
    set code [catch {uplevel 1 $script} result options]
    unset -nocomplain ::env(PDK_ROOT) ::env(PDK)
    array set ::env $saved
    set ::chillvt::kit::cache [dict create]
    return -options $options $result
}

# a kit root holding one file at the installed kit's relative path
proc small_kit {name relative text} {
    global work
    set kitroot [file join $work $name]
    ::chillvt::write_text [file join $kitroot sky130A $relative] $text
    return $kitroot
}

test kit-corner-typical {the typical corner} -body {
    ::chillvt::corner tt_025C_1v80
} -result {name tt_025C_1v80 process tt vdd 1.8 temperature 25}

test kit-corner-negative {a negative temperature and a low supply} -body {
    ::chillvt::corner tt_n40C_0v74
} -result {name tt_n40C_0v74 process tt vdd 0.74 temperature -40}

test kit-corner-fast {another kit corner} -body {
    ::chillvt::corner ff_100C_1v95
} -result {name ff_100C_1v95 process ff vdd 1.95 temperature 100}

test kit-corner-garbled {names not of the kit's form fail} -body {
    lmap name {tt_025C_1x80 nokit_corner {} tt_-40C_1v80 TT_025C_1v80 tt_025c_1v80 tt_025C_1v tt_025C_1v80_ccsnoise} {
        error_of {::chillvt::corner $name}
    }
} -result [lmap name {tt_025C_1x80 nokit_corner {} tt_-40C_1v80 TT_025C_1v80 tt_025c_1v80 tt_025C_1v tt_025C_1v80_ccsnoise} {
    list {CHILLVT CORNER NAME} "corner name $name is not of the form tt_025C_1v80"
}]

test kit-corner-no-supply {a corner at 0 V fails} -body {
    error_of {::chillvt::corner tt_025C_0v00}
} -result {{CHILLVT CORNER NAME} {corner tt_025C_0v00 has no supply}}

test kit-corner-rebuilt {a name that its own values do not give again is refused} -body {
    lmap name {tt_025C_01v8 tt_025C_1v800 tt_25C_1v80 tt_0025C_1v80 tt_n040C_1v80 tt_n5C_1v80} {
        error_of {::chillvt::corner $name}
    }
} -result {{{CHILLVT CORNER NAME} {corner name tt_025C_01v8 is not written as the kit writes it, tt_025C_1v80}} {{CHILLVT CORNER NAME} {corner name tt_025C_1v800 is not written as the kit writes it, tt_025C_1v80}} {{CHILLVT CORNER NAME} {corner name tt_25C_1v80 is not written as the kit writes it, tt_025C_1v80}} {{CHILLVT CORNER NAME} {corner name tt_0025C_1v80 is not written as the kit writes it, tt_025C_1v80}} {{CHILLVT CORNER NAME} {corner name tt_n040C_1v80 is not written as the kit writes it, tt_n40C_1v80}} {{CHILLVT CORNER NAME} {corner name tt_n5C_1v80 is not written as the kit writes it, tt_n05C_1v80}}}

test kit-corner-process {a process that is no plain section of the model file is refused} -body {
    list [error_of {::chillvt::corner zz_025C_1v80}] [dict get [::chillvt::corner ss_n40C_1v28] process]
} -match glob -result {{{CHILLVT CORNER NAME} {corner zz_025C_1v80: no plain model section zz in */sky130.lib.spice}} ss}

test kit-corner-extrapolated {a temperature outside -40 to 125 C is noted as extrapolated, and one at either end is not} -body {
    lmap name {tt_n40C_1v80 tt_125C_1v80 tt_n41C_1v80 tt_126C_1v80 tt_999C_1v80} {
        ::chillvt::corner_note [::chillvt::corner $name]
    }
} -result {{} {} {Extrapolated: -41 C lies outside the -40 to 125 C of the device sweeps and the kit's corners.} {Extrapolated: 126 C lies outside the -40 to 125 C of the device sweeps and the kit's corners.} {Extrapolated: 999 C lies outside the -40 to 125 C of the device sweeps and the kit's corners.}}

test kit-jobs {-jobs takes a positive whole number and nothing else} -body {
    set results [lmap value {abc 0 -1 1.5 { 3} 3x {} 0x10} {
        error_of {::chillvt::set_option jobs $value}
    }]
    ::chillvt::set_option jobs 1
    lappend results [::chillvt::option jobs]
    ::chillvt::set_option jobs 12
    lappend results [::chillvt::option jobs]
} -result {{{CHILLVT USAGE} {-jobs takes a positive whole number, not "abc"}} {{CHILLVT USAGE} {-jobs takes a positive whole number, not "0"}} {{CHILLVT USAGE} {-jobs takes a positive whole number, not "-1"}} {{CHILLVT USAGE} {-jobs takes a positive whole number, not "1.5"}} {{CHILLVT USAGE} {-jobs takes a positive whole number, not " 3"}} {{CHILLVT USAGE} {-jobs takes a positive whole number, not "3x"}} {{CHILLVT USAGE} {-jobs takes a positive whole number, not ""}} {{CHILLVT USAGE} {-jobs takes a positive whole number, not "0x10"}} 1 12}

test kit-jobs-launcher {bin/chillvt stops on a -jobs value that is not a positive whole number before any flow runs} -body {
    list [catch {exec [info nameofexecutable] [::chillvt::root bin chillvt] devices -jobs abc 2>@1} output options] \
        [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {1 2 {chillvt: -jobs takes a positive whole number, not "abc"}}

test kit-sections {plain, process Monte Carlo and mismatch sections of the installed models} -body {
    set sections [::chillvt::kit::sections]
    list [dict get $sections tt] [dict get $sections ff] [dict get $sections tt_mm] [dict get $sections mc] \
        [lsort -unique [dict values $sections]]
} -result {plain plain mismatch process_mc {mismatch plain process_mc}}

test kit-section-plain {only a plain section is taken for a process} -body {
    list [::chillvt::kit::section tt] \
        [error_of {::chillvt::kit::section tt_mm}] \
        [error_of {::chillvt::kit::section mc}] \
        [error_of {::chillvt::kit::section nokit}]
} -match glob -result {tt {{CHILLVT KIT MODELS} {no plain model section tt_mm in *}} {{CHILLVT KIT MODELS} {no plain model section mc in *}} {{CHILLVT KIT MODELS} {no plain model section nokit in *}}}

test kit-area {inv_1 area from the kit LEF} -body {
    ::chillvt::kit::area sky130_fd_sc_hd__inv_1
} -result 3.7536

test kit-area-unknown {a made-up cell and a name that only prefixes a cell fail} -body {
    list [error_of {::chillvt::kit::area nokit_inv_1}] [error_of {::chillvt::kit::area sky130_fd_sc_hd__inv}]
} -match glob -result {{{CHILLVT KIT CELL} {no MACRO nokit_inv_1 in *}} {{CHILLVT KIT CELL} {no MACRO sky130_fd_sc_hd__inv in *}}}

test kit-thresholds {delay and slew thresholds of the shipped header} -body {
    set values [::chillvt::kit::thresholds]
    set header [::chillvt::read_text [::chillvt::kit::liberty_file tt_025C_1v80]]
    regexp {\n\s*slew_derate_from_library\s*:\s*([^;\s]+)\s*;} $header -> derate
    set numbers {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        lappend numbers [expr {double([dict get $values $name])}]
    }
    list $numbers [expr {[dict get $values slew_derate_from_library] == $derate}] [dict size $values]
} -result {{50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0} 1 9}

test kit-missing {no kit root, or one without the files, fails} -body {
    list [with_kit "" {error_of {::chillvt::kit::area sky130_fd_sc_hd__inv_1}}] \
        [with_kit [file join $work empty] {error_of {::chillvt::kit::sections}}] \
        [with_kit [file join $work empty] {error_of {::chillvt::kit::thresholds}}]
} -match glob -result {{{CHILLVT KIT MISSING} {PDK_ROOT is not set}} {{CHILLVT KIT MISSING} {kit file */empty/sky130A/libs.tech/combined/sky130.lib.spice is not installed}} {{CHILLVT KIT MISSING} {kit file */empty/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib is not installed}}}

test kit-sections-garbled {a section closed under another name fails} -body {
    set kitroot [small_kit models libs.tech/combined/sky130.lib.spice \
        ".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.endl ff\n"]
    with_kit $kitroot {error_of {::chillvt::kit::sections}}
} -match glob -result {{CHILLVT KIT MODELS} {.endl ff closes .lib tt in *}}

test kit-sections-unclosed {a section left open at the end of the file fails} -body {
    set kitroot [small_kit unclosed libs.tech/combined/sky130.lib.spice \
        ".lib tt\n.param MC_MM_SWITCH=0\n.endl tt\n.lib ss\n.param MC_PR_SWITCH=0\n"]
    with_kit $kitroot {error_of {::chillvt::kit::sections}}
} -match glob -result {{CHILLVT KIT MODELS} {.lib ss is not closed by .endl in *}}

test kit-sections-case {switches are read in any case, as SPICE does} -body {
    set kitroot [small_kit lower libs.tech/combined/sky130.lib.spice \
        ".lib tt\n.param mc_mm_switch=0\n.endl tt\n.lib tt_mm\n.param mc_mm_switch=1\n.endl tt_mm\n.lib tt_mc\n.param Mc_Pr_Switch=1\n.endl tt_mc\n"]
    with_kit $kitroot {::chillvt::kit::sections}
} -result {tt plain tt_mm mismatch tt_mc process_mc}

test kit-area-garbled {a macro without a readable SIZE fails} -body {
    set kitroot [small_kit lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
        "MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\n  SIZE 1.380 BY two ;\nEND sky130_fd_sc_hd__inv_1\n"]
    with_kit $kitroot {error_of {::chillvt::kit::area sky130_fd_sc_hd__inv_1}}
} -match glob -result {{CHILLVT KIT CELL} {MACRO sky130_fd_sc_hd__inv_1 in * has no SIZE}}

test kit-thresholds-garbled {a threshold that is not a number fails in the reader with its line, and a missing one fails} -body {
    set lines {}
    foreach {name value} {input_threshold_pct_rise fifty input_threshold_pct_fall 50.0
            output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0
            slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0
            slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0} {
        lappend lines "    $name : $value;"
    }
    set body [join $lines \n]
    set garbled [small_kit garbled libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
        "library (\"small\") \{\n$body\n    slew_derate_from_library : 1.0;\n\}\n"]
    set short [small_kit short libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
        "library (\"small\") \{\n[string map {fifty 50.0} $body]\n\}\n"]
    list [with_kit $garbled {error_of {::chillvt::kit::thresholds}}] \
        [with_kit $short {error_of {::chillvt::kit::thresholds}}]
} -match glob -result {{{CHILLVT LIBERTY SYNTAX} {*/garbled/*/sky130_fd_sc_hd__tt_025C_1v80.lib:2: input_threshold_pct_rise value "fifty" is not a number}} {{CHILLVT LIBERTY MISSING} {library ("small") has no attribute slew_derate_from_library}}}

test kit-subset-devices {the model subset keeps the wanted subcircuits, those they instantiate, and every other statement in order} -body {
    set text [::chillvt::kit::subset_text {{.param MC_MM_SWITCH=0}} [list [file join $cases models top.spice]] dev_a]
    list [regexp -all -line {^\.subckt\s+(\S+)} $text] [regexp -inline -all -line {^\.subckt\s+\S+} $text] \
        [regexp -inline -all -line {^\.(?:param|model)\s+\S+} $text]
} -result {2 {{.subckt dev_a} {.subckt dev_core}} {{.param MC_MM_SWITCH=0} {.param top_first=1} {.param inner_width=1} {.param inner_after=2} {.model core_model} {.model top_diode}}}

test kit-subset-other-device {a device that instantiates nothing keeps itself alone} -body {
    set text [::chillvt::kit::subset_text {} [list [file join $cases models top.spice]] DEV_B]
    regexp -inline -all -line {^\.subckt\s+\S+} $text
} -result {{.subckt dev_b}}

test kit-subset-missing-device {a device that no file defines fails} -body {
    error_of {::chillvt::kit::subset_text {} [list [file join $cases models top.spice]] dev_c}
} -result {{CHILLVT KIT MODELS} {no subcircuit dev_c in the model files top.spice}}

test kit-subset-garbled {an unclosed subcircuit, an include loop, a .lib inside a file, an include inside a subcircuit and a missing include each fail} -body {
    lmap name {unclosed loop nested_lib include_in_subcircuit missing_include} {
        lrange [error_of {::chillvt::kit::subset_text {} [list [file join $cases models $name.spice]] dev_a}] 0 0
    }
} -result {{{CHILLVT KIT MODELS}} {{CHILLVT KIT MODELS}} {{CHILLVT KIT MODELS}} {{CHILLVT KIT MODELS}} {{CHILLVT FILE MISSING}}}

test kit-instance-names {the subcircuit of an instance is its last word before the first parameter, over continuation lines} -body {
    ::chillvt::kit::instance_names "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\nx1 a b\n+ c d dev_b\n+ w=1\nM2 a b c d nmos"
} -result {dev_b sky130_fd_pr__nfet_01v8}

file delete -force $work
cleanupTests
