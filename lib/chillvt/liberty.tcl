namespace eval ::chillvt::liberty {
    variable text ""
    variable position 0
    variable source text
    variable length 0
    variable wanted {}
}

proc ::chillvt::liberty::syntax {at message} {
    variable text
    variable source
    set line [expr {[regexp -all \n [string range $text 0 [expr {$at - 1}]]] + 1}]
    return -code error -errorcode {CHILLVT LIBERTY SYNTAX} "$source:$line: $message"
}

# next token as {kind value start newline}; kind is word, string, punct or end
proc ::chillvt::liberty::next {} {
    variable text
    variable position
    variable length
    set newline 0
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\n"} {
            set newline 1
            incr position
        } elseif {[string is space $char]} {
            incr position
        } elseif {$char eq "\\" && [regexp -start $position {\A\\[ \t\r]*\n} $text match]} {
            # line continuation
            incr position [string length $match]
        } elseif {$char eq "/" && [string index $text $position+1] eq "*"} {
            set end [string first */ $text $position+2]
            if {$end < 0} {
                syntax $position "comment is not closed"
            }
            if {[string first \n [string range $text $position $end]] >= 0} {
                set newline 1
            }
            set position [expr {$end + 2}]
        } else {
            break
        }
    }
    set start $position
    if {$position >= $length} {
        return [list end {} $start $newline]
    }
    set char [string index $text $position]
    if {$char eq "\""} {
        set end [string first "\"" $text $position+1]
        if {$end < 0} {
            syntax $start "string is not closed"
        }
        set value [string range $text $position+1 $end-1]
        if {[string first \n $value] >= 0 && ![regexp {\\\n} $value]} {
            syntax $start "string is not closed on its line"
        }
        set position [expr {$end + 1}]
        return [list string [regsub -all {\\\n[ \t]*} $value {}] $start $newline]
    }
    if {[string first $char "{}();:,"] >= 0} {
        incr position
        return [list punct $char $start $newline]
    }
    if {[regexp -start $position -indices {[\s{}();:,"]} $text match]} {
        set end [expr {[lindex $match 0] - 1}]
    } else {
        set end [expr {$length - 1}]
    }
    set value [string range $text $position $end]
    set position [expr {$end + 1}]
    return [list word $value $start $newline]
}

proc ::chillvt::liberty::peek {} {
    variable position
    set saved $position
    set token [next]
    set position $saved
    return $token
}

proc ::chillvt::liberty::expect {punct} {
    set token [next]
    if {[lindex $token 0] ne "punct" || [lindex $token 1] ne $punct} {
        syntax [lindex $token 2] "expected '$punct' but found '[lindex $token 1]'"
    }
}

# a statement ends in a semicolon, or at a line end or closing brace
proc ::chillvt::liberty::finish {name} {
    set token [peek]
    if {[lindex $token 0] eq "punct" && [lindex $token 1] eq ";"} {
        next
    } elseif {[lindex $token 3] || ([lindex $token 0] eq "punct" && [lindex $token 1] eq "\}")} {
        return
    } else {
        syntax [lindex $token 2] "statement $name is not ended by ';' before '[lindex $token 1]'"
    }
}

# body of a group after its opening brace
proc ::chillvt::liberty::body {type arguments} {
    variable wanted
    set statements {}
    set groups {}
    while 1 {
        set token [next]
        lassign $token kind value start
        if {$kind eq "punct" && $value eq "\}"} {
            return [list $type $arguments $statements $groups]
        }
        if {$kind eq "end"} {
            syntax $start "group $type is not closed"
        }
        if {$kind ne "word"} {
            syntax $start "expected a name but found '$value'"
        }
        set name $value
        set token [next]
        lassign $token kind value start
        if {$kind eq "punct" && $value eq ":"} {
            set token [next]
            lassign $token kind value start
            if {$kind ni {word string}} {
                syntax $start "attribute $name has no value"
            }
            finish $name
            lappend statements [list simple $name $value [expr {$kind eq "string"}]]
        } elseif {$kind eq "punct" && $value eq "("} {
            lassign [arguments $name] values quoted
            set token [peek]
            if {[lindex $token 0] eq "punct" && [lindex $token 1] eq "\{"} {
                next
                if {$type eq "library" && $name eq "cell" && $wanted ne "*"} {
                    set cell [lindex $values 0]
                    if {$cell ni $wanted} {
                        skip [lindex $token 2]
                        continue
                    }
                }
                lappend groups [body $name $values]
            } else {
                finish $name
                lappend statements [list complex $name $values $quoted]
            }
        } else {
            syntax $start "expected ':' or '(' after $name but found '$value'"
        }
    }
}

proc ::chillvt::liberty::arguments {name} {
    set values {}
    set quoted {}
    set token [next]
    if {[lindex $token 0] eq "punct" && [lindex $token 1] eq ")"} {
        return [list {} {}]
    }
    while 1 {
        lassign $token kind value start
        if {$kind ni {word string}} {
            syntax $start "argument of $name expected but found '$value'"
        }
        lappend values $value
        lappend quoted [expr {$kind eq "string"}]
        set token [next]
        lassign $token kind value start
        if {$kind eq "punct" && $value eq ")"} {
            return [list $values $quoted]
        }
        if {$kind ne "punct" || $value ne ","} {
            syntax $start "expected ',' or ')' in $name but found '$value'"
        }
        set token [next]
    }
}

# skip a group by brace matching, minding strings and comments
proc ::chillvt::liberty::skip {opening} {
    variable text
    variable position
    set depth 1
    while {$depth > 0} {
        if {![regexp -start $position -indices {[{}"]|/\*} $text match]} {
            syntax $opening "group is not closed"
        }
        set at [lindex $match 0]
        set char [string index $text $at]
        if {$char eq "\{"} {
            incr depth
            set position [expr {$at + 1}]
        } elseif {$char eq "\}"} {
            incr depth -1
            set position [expr {$at + 1}]
        } elseif {$char eq "\""} {
            set end [string first "\"" $text $at+1]
            if {$end < 0} {
                syntax $at "string is not closed"
            }
            set position [expr {$end + 1}]
        } else {
            set end [string first */ $text $at+2]
            if {$end < 0} {
                syntax $at "comment is not closed"
            }
            set position [expr {$end + 2}]
        }
    }
}

proc ::chillvt::liberty::parse {input {name text} {cells *}} {
    variable text $input
    variable position 0
    variable source $name
    variable length [string length $input]
    variable wanted $cells
    set token [next]
    lassign $token kind type start
    if {$kind ne "word"} {
        syntax $start "expected a group but found '$type'"
    }
    expect (
    lassign [arguments $type] values
    expect "\{"
    set group [body $type $values]
    set token [next]
    if {[lindex $token 0] eq "punct" && [lindex $token 1] eq ";"} {
        set token [next]
    }
    if {[lindex $token 0] ne "end"} {
        syntax [lindex $token 2] "text after the end of group $type"
    }
    set text ""
    return $group
}

proc ::chillvt::liberty::read {path args} {
    set cells *
    foreach {key value} $args {
        if {$key ne "-cells"} {
            ::chillvt::fail {USAGE} "liberty::read: unknown option $key"
        }
        set cells $value
    }
    set group [parse [::chillvt::read_text $path] $path $cells]
    if {$cells ne "*"} {
        foreach cell $cells {
            if {![llength [groups $group cell $cell]]} {
                ::chillvt::fail {LIBERTY CELL} "$path has no cell $cell"
            }
        }
    }
    return $group
}

proc ::chillvt::liberty::type {group} {return [lindex $group 0]}
proc ::chillvt::liberty::args {group} {return [lindex $group 1]}
proc ::chillvt::liberty::name {group} {return [lindex $group 1 0]}
proc ::chillvt::liberty::statements {group} {return [lindex $group 2]}

proc ::chillvt::liberty::groups {group {type *} {name *}} {
    set found {}
    foreach child [lindex $group 3] {
        if {($type eq "*" || [lindex $child 0] eq $type) && ($name eq "*" || [lindex $child 1 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc ::chillvt::liberty::group {group type {name *}} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        set what [expr {$name eq "*" ? $type : "$type $name"}]
        ::chillvt::fail {LIBERTY GROUP} "[type $group] [name $group] has [llength $found] groups $what, not one"
    }
    return [lindex $found 0]
}

proc ::chillvt::liberty::has {group name} {
    foreach statement [statements $group] {
        if {[lindex $statement 1] eq $name} {
            return 1
        }
    }
    return 0
}

proc ::chillvt::liberty::attribute {group name} {
    foreach statement [statements $group] {
        if {[lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    ::chillvt::fail {LIBERTY ATTRIBUTE} "[type $group] [name $group] has no attribute $name"
}

proc ::chillvt::liberty::numbers {group text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![::chillvt::is_number $item]} {
            ::chillvt::fail {LIBERTY TABLE} "[type $group] [name $group]: $what entry '$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

# {INDEX1 INDEX2 ROWS} of a table group, as numbers
proc ::chillvt::liberty::table {group} {
    set index1 [numbers $group [join [attribute $group index_1] ,] index_1]
    set index2 {}
    if {[has $group index_2]} {
        set index2 [numbers $group [join [attribute $group index_2] ,] index_2]
    }
    set rows [lmap row [attribute $group values] {numbers $group $row values}]
    set width [expr {[llength $index2] ? [llength $index2] : [llength $index1]}]
    set height [expr {[llength $index2] ? [llength $index1] : 1}]
    if {[llength $rows] != $height} {
        ::chillvt::fail {LIBERTY TABLE} "[type $group] [name $group]: [llength $rows] rows for $height index entries"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            ::chillvt::fail {LIBERTY TABLE} "[type $group] [name $group]: a row of [llength $row] values for $width index entries"
        }
    }
    return [list $index1 $index2 $rows]
}

proc ::chillvt::liberty::simple {name value {quoted auto}} {
    if {$quoted eq "auto"} {
        set quoted [expr {![::chillvt::is_number $value]}]
    }
    return [list simple $name $value $quoted]
}

proc ::chillvt::liberty::complex {name values {quoted auto}} {
    if {$quoted eq "auto"} {
        set quoted [lmap value $values {expr {![::chillvt::is_number $value]}}]
    } elseif {[llength $quoted] == 1 && [llength $values] > 1} {
        set quoted [lrepeat [llength $values] $quoted]
    }
    return [list complex $name $values $quoted]
}

proc ::chillvt::liberty::make_group {type arguments statements groups} {
    return [list $type $arguments $statements $groups]
}

proc ::chillvt::liberty::format_number {value} {
    return [format %.10f $value]
}

proc ::chillvt::liberty::make_table {type template index1 index2 rows} {
    set line [list [join [lmap value $index1 {format_number $value}] ", "]]
    set statements [list [list complex index_1 $line 1]]
    if {[llength $index2]} {
        lappend statements [list complex index_2 [list [join [lmap value $index2 {format_number $value}] ", "]] 1]
    }
    set values [lmap row $rows {join [lmap value $row {format_number $value}] ", "}]
    lappend statements [list complex values $values [lrepeat [llength $values] 1]]
    return [list $type [list $template] $statements {}]
}

proc ::chillvt::liberty::quote {value quoted} {
    if {$quoted} {
        return "\"$value\""
    }
    return $value
}

proc ::chillvt::liberty::print {group indent} {
    set pad [string repeat " " $indent]
    set inner [string repeat " " [expr {$indent + 4}]]
    set arguments [join [lmap value [args $group] {quote $value 1}] ", "]
    set lines [list "$pad[type $group] ($arguments) \{"]
    foreach statement [statements $group] {
        lassign $statement kind name value quoted
        if {$kind eq "simple"} {
            lappend lines "$inner$name : [quote $value $quoted];"
        } else {
            set parts [lmap item $value flag $quoted {quote $item $flag}]
            if {$name eq "values" && [llength $parts] > 1} {
                lappend lines "$inner${name}([join $parts ", \\\n$inner    "]);"
            } else {
                lappend lines "$inner${name}([join $parts {, }]);"
            }
        }
    }
    foreach child [lindex $group 3] {
        lappend lines [print $child [expr {$indent + 4}]]
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc ::chillvt::liberty::write {group args} {
    set text ""
    foreach {key value} $args {
        if {$key ne "-comment"} {
            ::chillvt::fail {USAGE} "liberty::write: unknown option $key"
        }
        append text "/*\n" [join [lmap line $value {expr {"   $line"}}] \n] "\n*/\n"
    }
    append text [print $group 0] \n
    return $text
}

proc ::chillvt::liberty::write_file {path group args} {
    ::chillvt::write_text $path [write $group {*}$args]
    return $path
}
