set cell $env(MCML_CELL)
set script [file join [file dirname [info script]] $cell.tcl]
if {[catch {source $script} message]} {
    puts stderr "layout: $cell: $message"
    exit 1
}
quit -noprompt
