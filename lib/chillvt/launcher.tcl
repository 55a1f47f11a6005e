namespace eval ::chillvt::launcher {
    # In the forms of each flow, an upper-case word stands for one value, a word
    # ending in ... for one or more values, and any other word for itself.
    variable flows {
        check_cases {{}}
        check_edge {{} {CORNER DECK}}
        check_path {{} {CORNER LIBRARY NAME} library built}
        check_pins {{} library}
        check_synth {{} {CORNER LIBRARY NAME} library built {library mapping}}
        check_three_state {{} {CORNER LIBRARY NAME} library built}
        choose_edge {{}}
        ci {{}}
        device_sweep {{} DEVICE...}
        devices {{}}
        disable_study {{} PATH}
        driver_matrix {{} {CORNER LIBRARY NAME} library}
        estimate_report {{} PATH}
        fanout {{}}
        fits {{}}
        fits_report {{} PATH}
        liberty_report {{} PATH}
        library {{}}
        library_report {{} PATH {-before REVISION} {PATH -before REVISION} {-before REVISION PATH}}
        report {{} PATH {-before REVISION} {PATH -before REVISION} {-before REVISION PATH}}
        review_cases {{}}
        round_trip {{INPUT OUTPUT} {INPUT OUTPUT CELL...}}
        step_study {{} PATH}
        tables {{CORNER CELL...}}
    }
    # options that every flow takes
    variable options {-jobs -build}
}

proc ::chillvt::launcher::flow_names {} {
    variable flows
    return [lsort [dict keys $flows]]
}

proc ::chillvt::launcher::usage {flow} {
    variable flows
    set forms [lmap form [dict get $flows $flow] {
        string trim "bin/chillvt $flow [regsub -all {\.\.\.} $form { ...}]"
    }]
    if {[llength $forms] == 1} {
        return "usage: [lindex $forms 0]"
    }
    return "usage: [join [lrange $forms 0 end-1] {, }] or [lindex $forms end]"
}

proc ::chillvt::launcher::is_value {slot} {
    return [regexp {^[A-Z]+(\.\.\.)?$} $slot]
}

# Matches words against one form. Returns {ok}, {extra INDEX}, {wrong INDEX}
# or {missing SLOT}, with the count of words matched before it.
proc ::chillvt::launcher::match {form words} {
    set index 0
    foreach slot $form {
        if {$index >= [llength $words]} {
            return [list missing [string trimright $slot .] $index]
        }
        set word [lindex $words $index]
        if {[is_value $slot]} {
            if {[string match -* $word]} {
                return [list wrong $index $index]
            }
            incr index
            if {[string match *... $slot]} {
                while {$index < [llength $words] && ![string match -* [lindex $words $index]]} {
                    incr index
                }
            }
        } elseif {$word eq $slot} {
            incr index
        } else {
            return [list wrong $index $index]
        }
    }
    if {$index < [llength $words]} {
        return [list extra $index $index]
    }
    return [list ok {} $index]
}

proc ::chillvt::launcher::check {flow words} {
    variable flows
    if {![dict exists $flows $flow]} {
        ::chillvt::fail USAGE "unknown flow \"$flow\", one of [join [flow_names] {, }]"
    }

    # options that no form names
    set literals [concat {*}[dict get $flows $flow]]
    foreach word $words {
        if {[string match -* $word] && $word ni $literals} {
            ::chillvt::fail USAGE "$flow has no option $word. [usage $flow]"
        }
    }

    # closest form names the fault
    set best {}
    foreach form [dict get $flows $flow] {
        set result [match $form $words]
        if {[lindex $result 0] eq "ok"} {
            return
        }
        if {![llength $best] || [lindex $result 2] > [lindex $best 2]} {
            set best $result
        }
    }
    lassign $best kind detail
    switch -- $kind {
        missing {
            set fault "$flow lacks its argument $detail"
        }
        default {
            set fault "$flow does not take the argument \"[lindex $words $detail]\""
        }
    }
    ::chillvt::fail USAGE "$fault. [usage $flow]"
}

# Returns the options of bin/chillvt as a dict, the flow and the flow's words.
proc ::chillvt::launcher::parse {words} {
    variable options

    # options of bin/chillvt
    set settings [dict create]
    set rest {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {$word in $options} {
            if {![llength $words]} {
                ::chillvt::fail USAGE "$word needs a value"
            }
            set words [lassign $words value]
            dict set settings [string range $word 1 end] $value
        } else {
            lappend rest $word
        }
    }

    # the flow and its words
    set rest [lassign $rest flow]
    if {$flow eq ""} {
        ::chillvt::fail USAGE "no flow given, one of [join [flow_names] {, }]"
    }
    if {[string match -* $flow]} {
        ::chillvt::fail USAGE "unknown option $flow, the options before a flow are [join $options { and }]"
    }
    check $flow $rest
    return [list $settings $flow $rest]
}
