# Runs each test file in its own tclsh and adds up tcltest's summary lines.
# A file that prints no summary has crashed and counts as one failure.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}

set passed 0
set failed 0
set skipped 0
foreach file $files {
    set output ""
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
    } else {
        puts "[file tail $file]: no tcltest summary, counted as a failure"
        incr failed
    }
}

# no test may be skipped: a skip counts as a failure
if {$skipped} {
    puts "$skipped skipped tests, counted as failures"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
