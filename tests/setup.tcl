package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require chillvt
set cases [file join $root tests cases]
set ::chillvt::estimate::fits_path [file join $cases devices fits.tcl]
