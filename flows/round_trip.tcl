# bin/chillvt round_trip INPUT OUTPUT ?CELL ...?: rewrite a Liberty file in the project's layout
if {[llength $argv] < 2} {
    fail USAGE "usage: bin/chillvt round_trip INPUT OUTPUT ?CELL ...?"
}
set cells [lassign $argv input output]
set options [expr {[llength $cells] ? [list -cells $cells] : {}}]
set library [liberty::read $input {*}$options]
set text [liberty::write $library -comment [list "Rewritten by bin/chillvt round_trip from $input." \
    "Comments are not kept. Attributes are written before the groups of their group."]]

# the output is written only when it reads back to the same structure
if {[liberty::parse $text $output] ne $library} {
    fail {LIBERTY ROUND TRIP} "$input does not read back equal after writing"
}
write_text $output $text
puts "$output: [llength [liberty::groups $library cell]] cells"
