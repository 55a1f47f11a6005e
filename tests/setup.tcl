package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require chillvt
set cases [file join $root tests cases]
set ::chillvt::estimate::fits_path [file join $cases devices fits.tcl]

# the error code and message of a script, or that it gave none
proc error_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, result \"$message\""
    }
    return [list [dict get $options -errorcode] $message]
}
