set path [lindex $argv 0]
if {![file readable $path]} {
    puts "pending: cannot read $path"
    exit 1
}
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

# the kit median, the tables between points and the timed paths are never pending
set gates {reference arcs paths}
set wrong {}
set rows 0
foreach line $lines {
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
        lappend wrong "not a row of a key and a reason: $line"
        continue
    }
    incr rows
    set parts [split $key :]
    if {[lindex $parts 1] in $gates} {
        lappend wrong "accuracy gate on the pending list: $key"
    }
}
foreach message $wrong {
    puts "pending: $message"
}
puts "pending: $rows rows"
exit [expr {[llength $wrong] ? 1 : 0}]
