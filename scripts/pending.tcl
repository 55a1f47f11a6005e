# usage: tclsh scripts/pending.tcl PENDING ?RUN_RECORD ...?
set path [lindex $argv 0]
if {![file readable $path]} {
    puts "pending: cannot read $path"
    exit 1
}
set records [lrange $argv 1 end]
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

# the kit median, the tables between points and the timed paths are never pending
set gates {reference arcs paths}
# A signoff arcs item that signoff cannot judge may stand as a 'tool:' row
# when the reason names the project's own check that stands in for items of
# its kind, and the item is of a cell that the check runs: the three-state
# check for ebufn_2's delays and slews, and the pin check for its pin
# capacitance.
set stand_ins {
    delay {bin/chillvt check_three_state} slew {bin/chillvt check_three_state}
    capacitance {bin/chillvt check_pins}
}
set stand_in_cells {sky130_fd_sc_hd__ebufn_2}
set wrong {}
set rows 0
set tool_rows [dict create]
set listed [dict create]
foreach line $lines {
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
        lappend wrong "not a row of a key and a reason: $line"
        continue
    }
    incr rows
    dict set listed $key $reason
    set parts [split $key :]
    lassign [split [lindex $parts 2] /] cell corner kind
    set stand_in [expr {[dict exists $stand_ins $kind] ? [dict get $stand_ins $kind] : ""}]
    if {[lindex $parts 1] eq "arcs" && [llength $parts] > 2 && [string match tool:* $reason] && $stand_in ne ""
            && [string first $stand_in $reason] >= 0 && $cell in $stand_in_cells} {
        dict incr tool_rows $stand_in
    } elseif {[lindex $parts 1] in $gates} {
        lappend wrong "accuracy gate on the pending list: $key"
    }
}
# Every part that a build left out stands on the list, and every part listed
# as left out at a corner and cell that a record built is left out there.
set left_out 0
foreach record $records {
    if {![file readable $record]} {
        lappend wrong "cannot read run record $record"
        continue
    }
    set channel [open $record]
    set run [read $channel]
    close $channel
    if {[catch {
        set built {}
        foreach corner [dict get $run corners] {
            foreach part [dict get $run by_corner $corner left_out] {
                set key sow:left_out:[dict get $part key]
                incr left_out
                if {![dict exists $listed $key]} {
                    lappend wrong "left out by the build but not listed: $key"
                }
            }
            foreach cell [dict get $run cells] {
                lappend built [string map {sky130_fd_sc_hd__ ""} $cell]/$corner
            }
        }
        dict for {key reason} $listed {
            if {![regexp {^sow:left_out:([^/]+/[^/]+)/} $key -> place] || $place ni $built} {
                continue
            }
            set found 0
            foreach corner [dict get $run corners] {
                foreach part [dict get $run by_corner $corner left_out] {
                    if {"sow:left_out:[dict get $part key]" eq $key} {
                        set found 1
                    }
                }
            }
            if {!$found} {
                lappend wrong "listed as left out but written by the build: $key"
            }
        }
    } message]} {
        lappend wrong "run record $record is garbled: $message"
    }
}

foreach message $wrong {
    puts "pending: $message"
}
puts "pending: $rows rows"
if {[llength $records]} {
    puts "pending: $left_out parts left out in [llength $records] run records"
}
dict for {stand_in count} $tool_rows {
    puts "pending: $count of them 'tool:' rows on signoff arcs items, with $stand_in standing in"
}
exit [expr {[llength $wrong] ? 1 : 0}]
