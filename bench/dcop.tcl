set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench netlist.tcl]

proc need {name} {
    if {[catch {netlist::need dcop $name} value]} {
        puts stderr $value
        exit 1
    }
    return $value
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh bench/dcop.tcl CELL"
    exit 1
}
set cell [lindex $argv 0]

set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set rundir [need SIGNOFF_DIR]

set devices [netlist::mos $netlist $cell]
if {[catch {netlist::includes $netlist mcml_bias_1} included]} {
    puts stderr "dcop: $included"
    exit 1
}
set roles [netlist::roles $devices]
foreach role {tail pair load bleed} {
    if {[llength [dict get $roles $role]] == 0} {
        puts stderr "dcop: no $role device found in $cell"
        exit 1
    }
}

# deck: ideal levels into a driver cell, the cell under test, one cell of load, all on the generator's VBN
set vdd [need SIGNOFF_VDD]
set high [expr {$vdd - 0.55}]
set low [expr {$vdd - 0.85}]
set deck [file join $rundir dcop.sp]
set out [open $deck w]
puts $out "dcop $cell"
puts $out ".include $header"
foreach path $included {
    puts $out ".include $path"
}
puts $out "vcc vcc 0 {vdd}"
puts $out "vccdut vccdut 0 {vdd}"
puts $out [join [netlist::generator] \n]
puts $out "vin in 0 $high"
puts $out "vinn in_n 0 $low"
puts $out "xdrv in in_n d d_n vbn vcc 0 $cell"
puts $out "xdut d d_n y y_n vbn vccdut 0 $cell"
puts $out "xload y y_n o o_n vbn vcc 0 $cell"
puts $out ".control"
puts $out "set num_threads=1"
foreach {state a a_n} [list 1 $high $low 0 $low $high] {
    puts $out "alter vin dc = $a"
    puts $out "alter vinn dc = $a_n"
    puts $out "op"
    puts $out "echo state $state"
    foreach vector {v(y) v(y_n) v(xdut.tail) v(vbn) i(vccdut)} {
        puts $out "print $vector"
    }
    foreach name [dict keys $devices] {
        set path "@n.xdut.[string tolower $name].nsg13_lv_nmos"
        puts $out "print ${path}\[ids\] ${path}\[vds\] ${path}\[vgs\] ${path}\[vdss\]"
    }
}
puts $out ".endc"
puts $out ".end"
close $out

if {[catch {netlist::spice dcop $rundir $deck dcop.log} log]} {
    puts stderr $log
    exit 1
}

if {[catch {netlist::figures [netlist::readop $log] $devices $roles} figures]} {
    puts stderr "dcop: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
