namespace eval ::chillvt::report {}

proc ::chillvt::report::statistics {} {
    return $::chillvt::char::statistics
}
