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

source [file join $root char spec.tcl]
set spec [mcmlspec::load [file join $root spec mcml.tcl]]

# deck: a chain of like cells on the generator's VBN, read where it has settled
set vdd [need SIGNOFF_VDD]
set count $netlist::stages
lassign [netlist::row $cell $vdd [dict get $spec swing]] row high low
set deck [file join $rundir dcop.sp]
set out [open $deck w]
puts $out "dcop $cell"
puts $out ".include $header"
foreach path $included {
    puts $out ".include $path"
}
puts $out [join [netlist::generator] \n]
puts $out [join $row \n]
puts $out ".control"
puts $out "set num_threads=1"
foreach {state a a_n} [list 1 $high $low 0 $low $high] {
    puts $out "alter vin dc = $a"
    puts $out "alter vinn dc = $a_n"
    puts $out "op"
    puts $out "echo state $state"
    puts $out "print v(vbn)"
    for {set k 1} {$k <= $count} {incr k} {
        foreach vector [list v(s$k) v(s${k}n) v(xs$k.tail) i(vcc$k)] {
            puts $out "print $vector"
        }
        foreach name [dict keys $devices] {
            set path "@n.xs$k.[string tolower $name].nsg13_lv_nmos"
            puts $out "print ${path}\[ids\] ${path}\[vds\] ${path}\[vgs\] ${path}\[vdss\]"
        }
    }
}
puts $out ".endc"
puts $out ".end"
close $out

if {[catch {netlist::spice dcop $rundir $deck dcop.log} log]} {
    puts stderr $log
    exit 1
}

if {[catch {
    set values [netlist::readop $log]
    set swings [netlist::swings $values $count]
    set stage [netlist::settled $swings]
    set figures [netlist::figures [netlist::stage $values $stage] $devices $roles]
} message]} {
    puts stderr "dcop: $message"
    exit 1
}
dict set figures stage $stage
dict set figures swing_first [lindex $swings 0]
dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
