set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char spec.tcl]
set spec [mcmlspec::load [file join $root spec mcml.tcl]]
set out [lindex $argv 0]

set f [open $out w]
puts $f "VERSION 5.7 ;"
puts $f "SITE [dict get $spec site_name]"
puts $f "  CLASS CORE ;"
puts $f "  SYMMETRY Y ;"
puts $f "  SIZE [format %.3f [dict get $spec site_width]] BY [format %.3f [dict get $spec cell_height]] ;"
puts $f "END [dict get $spec site_name]"
puts $f "END LIBRARY"
close $f
