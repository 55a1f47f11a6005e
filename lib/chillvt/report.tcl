namespace eval ::chillvt::report {}

proc ::chillvt::report::statistics {} {
    return $::chillvt::char::statistics
}

proc ::chillvt::report::print_statistics {} {
    set figures [statistics]
    puts [format "decks %d (one model load each), points %d, retried points %d, ngspice CPU %.1f s, summed wall %.1f s" \
        [dict get $figures decks] [dict get $figures points] [dict get $figures retries] \
        [dict get $figures cpu] [dict get $figures wall]]
}

# figures of this run for the report flow
proc ::chillvt::report::write_run {path started} {
    set figures [statistics]
    dict set figures revision [::chillvt::git_revision]
    dict set figures started [clock format $started -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
    dict set figures jobs [::chillvt::spice::job_count]
    dict set figures processors [::chillvt::processor_count]
    ::chillvt::write_text $path "$figures\n"
}
