# bin/chillvt check_cases: each case of tests/cases/steps looked up in the fixed sample's library
# of its corner against its fine-step value, with the rows in build/reports/cases_lib.tcl
source [root flows sample.tcl]
set cases [lsort [glob -nocomplain -directory [root tests cases steps] *.tcl]]
if {![llength $cases]} {
    fail {PROOF INPUT} "tests/cases/steps holds no case"
}

set rows {}
set failed 0
foreach path $cases {
    set case [read_text $path]
    if {[catch {dict get $case corner} corner] || $corner ni $sample_corners} {
        fail {PROOF INPUT} "[file tail $path] names no corner of the fixed sample"
    }
    set row [proof::check_case $case [build lib $corner chillvt_$corner.lib]]
    lappend rows $row
    puts [format "%s  %s %s: table %.5g ns, fine-step run %.5g ns, difference %+.3f%%, bound %g%%" \
        [expr {[dict get $row pass] ? "pass" : "FAIL"}] $corner [dict get $row name] [dict get $row figure] \
        [dict get $row second] [expr {100 * [dict get $row difference]}] [expr {100 * [dict get $row limit]}]]
    if {![dict get $row pass]} {
        set failed 1
    }
}
write_text [build reports cases_lib.tcl] "$rows\n"
if {$failed} {
    fail {PROOF FAILED} "a table misses its fine-step case"
}
