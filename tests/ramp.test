package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ramp.tcl]

set generator [file join $root build extracted mcml_bias_1.spice]
set buffer [file join $root build extracted mcml_buf_1.spice]
set scratch [fileutil::maketempdir -prefix mcml-ramp-]
set spec [mcmlspec::load [file join $root spec mcml.tcl]]

proc Within {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}

proc Write {name text} {
    set path [file join $::scratch $name]
    fileutil::writeFile $path $text
    return $path
}

# wave files
set wave " time v(d1) v(g1) v(d2) v(g2) v(s2)\n\
    0.0 0.0 0.0 0.0 0.0 0.0\n\
    1e-06 1.2 -0.4 0.3 0.9 0.2\n\
    2e-06 0.5 0.6 1.5 0.1 0.4\n"

test ramp-wave-read {names and rows of a wave file} -body {
    set data [ramp::wavefile [Write wave.txt $wave]]
    list [dict get $data names] [llength [dict get $data rows]] [lindex [dict get $data rows] 1 1]
} -result {{time v(d1) v(g1) v(d2) v(g2) v(s2)} 3 1.2}

test ramp-wave-missing {a missing wave file fails} -body {
    ramp::wavefile [file join $scratch none.txt]
} -returnCodes error -match glob -result {ramp: cannot read *none.txt}

test ramp-wave-garbled {a word that is no number fails} -body {
    ramp::wavefile [Write garbled.txt [string map {0.9 0.9x} $wave]]
} -returnCodes error -match glob -result {ramp: *garbled.txt line 3: 0.9x is not a number}

test ramp-wave-nan {a value of nan fails} -body {
    ramp::wavefile [Write nan.txt [string map {1.5 nan} $wave]]
} -returnCodes error -match glob -result {ramp: *nan.txt line 4: nan is not a number}

test ramp-wave-short-row {a row with a number missing fails} -body {
    ramp::wavefile [Write short.txt [string map {" 0.2\n" "\n"} $wave]]
} -returnCodes error -match glob -result {ramp: *short.txt line 3 has 5 numbers, expected 6}

test ramp-wave-no-names {a file without its line of names fails} -body {
    ramp::wavefile [Write bare.txt [join [lrange [split $wave \n] 1 end] \n]]
} -returnCodes error -match glob -result {ramp: *bare.txt line 1 is no line of names: *}

test ramp-wave-time {a time that does not increase fails} -body {
    ramp::wavefile [Write time.txt [string map {2e-06 1e-06} $wave]]
} -returnCodes error -match glob -result {ramp: *time.txt line 4: time 1e-06 does not increase}

test ramp-wave-empty {a file of names alone fails} -body {
    ramp::wavefile [Write empty.txt " time v(y) v(y_n)\n"]
} -returnCodes error -match glob -result {ramp: *empty.txt holds 0 rows}

test ramp-complete-short {a run that ends short of its stop fails} -body {
    ramp::complete [ramp::wavefile [Write wave.txt $wave]] 2.00001e-6 fast
} -returnCodes error -result {ramp: the fast run ends at 2e-06 s, short of 2.00001e-6 s}

test ramp-complete-full {a run that reaches its stop passes} -body {
    ramp::complete [ramp::wavefile [Write wave.txt $wave]] 2e-6 fast
} -result {}

# largest terminal voltage
set devices {
    xa.M1 {sg13_lv_nmos v(d1) v(g1) 0}
    xb.M2 {sg13_lv_pmos v(d2) v(g2) v(s2)}
}

proc Vmax {text} {
    set worst [ramp::vmax [ramp::wavefile [Write vmax.txt $text]] $::devices]
    dict set worst value [format %.3f [dict get $worst value]]
    return $worst
}

test ramp-vmax-first {the first device at the first time, when it is larger} -body {
    Vmax $wave
} -result {value 1.600 device xa.M1 terminals gd time 1e-06}

test ramp-vmax-second {the second device at the second time, when it is larger} -body {
    Vmax [string map {1.2 1.0 1.5 1.9} $wave]
} -result {value 1.800 device xb.M2 terminals gd time 2e-06}

test ramp-vmax-source {a drain far from a grounded source} -body {
    Vmax [string map {"1e-06 1.2 -0.4" "1e-06 1.75 1.7"} $wave]
} -result {value 1.750 device xa.M1 terminals ds time 1e-06}

test ramp-vmax-gate {a gate far above the source} -body {
    Vmax [string map {"1.5 0.1 0.4" "0.5 2.2 0.4"} $wave]
} -result {value 1.800 device xb.M2 terminals gs time 2e-06}

test ramp-vmax-missing-node {a device node without a column fails} -body {
    ramp::vmax [ramp::wavefile [Write wave.txt $wave]] {xa.M3 {sg13_lv_nmos v(d1) v(xa.none) 0}}
} -returnCodes error -result {ramp: no v(xa.none) in the wave file}

# swing and settling
proc Swing {y y_n} {
    set text " time v(y) v(y_n)\n 0 0.0 0.0\n 1e-6 $y $y_n\n"
    lassign [ramp::swing [ramp::wavefile [Write swing.txt $text]]] times values
    format %.3f [lindex $values end]
}

test ramp-swing-sense {the swing with Y above Y_N is positive} -body {
    Swing 1.19 0.89
} -result 0.300

test ramp-swing-wrong-sense {a swing of the wrong sense comes out negative} -body {
    Swing 0.89 1.19
} -result -0.300

test ramp-swing-missing {a wave without Y_N fails} -body {
    ramp::swing [ramp::wavefile [Write swing.txt " time v(y)\n 0 0.1\n 1e-6 0.2\n"]]
} -returnCodes error -result {ramp: no v(y_n) in the wave file}

proc Settle {values {end 1e-6}} {
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    format %.4f [expr {1e6 * [ramp::settle $times $values $end]}]
}

test ramp-settle-inside {1.97 % under the final swing is inside the band} -body {
    Settle {0 0.1 0.2941 0.3 0.3 0.3}
} -result 0.9995

test ramp-settle-outside {2.03 % under the final swing is outside the band} -body {
    Settle {0 0.1 0.2939 0.3 0.3 0.3}
} -result 1.0164

test ramp-settle-above-inside {1.97 % over the final swing is inside the band} -body {
    Settle {0 0.4 0.3059 0.3 0.3 0.3}
} -result 0.9989

test ramp-settle-above-outside {2.03 % over the final swing is outside the band} -body {
    Settle {0 0.4 0.3061 0.3 0.3 0.3}
} -result 1.0164

test ramp-settle-before-end {a swing settled before the disturbance ends reads zero} -body {
    Settle {0 0.3 0.3 0.3 0.3 0.3} 2e-6
} -result 0.0000

test ramp-settle-late {a swing that moves until the last point settles at the end} -body {
    Settle {0.3 0.3 0.3 0.3 0.3 0.2}
} -result 3.9600

# ports, instances and the circuit
set cells {* two cells
.subckt mcml_bias_1 VBN VREF VCC VSS
X1 VBN high VSS VSS sg13_lv_nmos w=1u l=0.5u
X2 high VREF VCC VCC sg13_lv_pmos w=1u l=1u
X3 high VSS VSS rppd w=0.5u l=5u
.ends
.subckt mcml_buf_1 A A_N Y Y_N
+ VBN VCC VSS
X1 tail VBN VSS VSS sg13_lv_nmos w=2u l=0.5u
X2 Y_N A tail VSS sg13_lv_nmos w=2u l=0.13u
X3 Y A_N tail VSS sg13_lv_nmos w=2u l=0.13u
X4 VCC gate_y Y VSS sg13_lv_nmos w=0.56u l=0.26u
.ends
}

test ramp-subckt-ports {ports of a continued line, and the transistors alone} -body {
    set subckt [ramp::subckt [list [Write cells.spice $cells]] mcml_buf_1]
    list [dict get $subckt ports] [dict keys [dict get $subckt devices]] [dict get $subckt devices X4]
} -result {{A A_N Y Y_N VBN VCC VSS} {X1 X2 X3 X4} {sg13_lv_nmos VCC gate_y Y}}

test ramp-subckt-absent {a cell of no netlist fails} -body {
    ramp::subckt [list [Write cells.spice $cells]] mcml_nokit_1
} -returnCodes error -result {ramp: no netlist holds mcml_nokit_1}

test ramp-subckt-no-transistors {a cell without transistors fails} -body {
    ramp::subckt [list [Write resistors.spice ".subckt mcml_bias_1 VBN VSS\nX1 VBN VSS VSS rppd w=1u l=1u\n.ends\n"]] mcml_bias_1
} -returnCodes error -match glob -result {ramp: mcml_bias_1 in *resistors.spice has no transistors}

test ramp-subckt-short-device {a transistor of three nodes fails} -body {
    ramp::subckt [list [Write three.spice ".subckt mcml_bias_1 VBN VSS\nX1 VBN VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"]] mcml_bias_1
} -returnCodes error -result {ramp: X1 of mcml_bias_1 has 3 nodes, expected 4}

test ramp-instance-nodes {ports map to the instance's nets, ground to 0, the rest below the instance} -body {
    set subckt [ramp::subckt [list [Write cells.spice $cells]] mcml_buf_1]
    lassign [ramp::instance xdut mcml_buf_1 $subckt [lindex [dict get $ramp::instances xdut] 1]] line devices
    list $line [dict get $devices xdut.X1] [dict get $devices xdut.X3] [dict get $devices xdut.X4]
} -result {{xdut d d_n y y_n vbn vcc 0 mcml_buf_1} {sg13_lv_nmos v(xdut.tail) v(vbn) 0} {sg13_lv_nmos v(y) v(d_n) v(xdut.tail)} {sg13_lv_nmos v(vcc) v(xdut.gate_y) v(y)}}

test ramp-instance-open-port {a port that the instance leaves open fails} -body {
    set subckt [ramp::subckt [list [Write cells.spice $cells]] mcml_bias_1]
    ramp::instance xbias mcml_bias_1 $subckt {VBN vbn VCC vcc VSS 0}
} -returnCodes error -result {ramp: mcml_bias_1 has a port VREF that xbias does not connect}

proc Circuit {label} {
    set path [Write cells.spice $::cells]
    set subckts {}
    foreach cell {mcml_bias_1 mcml_buf_1} {
        dict set subckts $cell [ramp::subckt [list $path] $cell]
    }
    return [ramp::circuit [dict get $ramp::cases $label] /h.spice [list $path] $subckts 91e-15]
}

test ramp-circuit-load {VBN carries the load of the spec less the three buffers} -body {
    lsearch -inline [lindex [Circuit fast] 0] cvbn*
} -result {cvbn vbn 0 {vbn_load-3*91e-15}}

test ramp-circuit-one-supply {every cell hangs on the ramped VCC} -body {
    set lines [lindex [Circuit fast] 0]
    list [lsearch -inline $lines vcc*] [llength [lsearch -all -regexp $lines {^x\S+ .* vcc 0 mcml_}]]
} -result {{vcc vcc 0 pwl(0 0 1u {vdd})} 4}

test ramp-circuit-forced {the forced case holds VBN itself at 1 V from a steady VCC} -body {
    set lines [lindex [Circuit forced] 0]
    list [lsearch -all -inline $lines shold*] [lsearch -all -inline $lines vlevel*] [lsearch -inline $lines vcc*]
} -result {{{shold vbn level hold 0 release}} {{vlevel level 0 1.0}} {vcc vcc 0 {vdd}}}

test ramp-circuit-clamped {the clamped case holds the sense replica's high output at 0.6 V through the ramp and 10 us past it} -body {
    set lines [lindex [Circuit clamped] 0]
    list [lsearch -all -inline $lines shold*] [lsearch -all -inline $lines vlevel*] [lsearch -inline $lines vhold*] \
        [lsearch -inline $lines vcc*] [lsearch -inline $lines vref*]
} -result {{{shold xbias.sense_h level hold 0 release}} {{vlevel level 0 0.6}} {vhold hold 0 pwl(0 1 11u 1 11.001u 0)} {vcc vcc 0 pwl(0 0 1u {vdd})} {vref vref 0 {vref}}}

test ramp-circuit-unheld {the ramps, the brownout and the late case hold nothing} -body {
    lmap label {fast slow brownout late} {llength [lsearch -all [lindex [Circuit $label] 0] shold*]}
} -result {0 0 0 0}

test ramp-circuit-late {the late case alone brings VREF 10 us after VCC has settled} -body {
    lmap label {late fast clamped} {lsearch -inline [lindex [Circuit $label] 0] vref*}
} -result {{vref vref 0 pwl(0 0 11u 0 11.001u {vref})} {vref vref 0 {vref}} {vref vref 0 {vref}}}

test ramp-circuit-hold-no-node {a case that holds without naming the node fails} -body {
    ramp::circuit [dict remove [dict get $ramp::cases clamped] node] /h.spice [list [Write cells.spice $cells]] \
        [dict create mcml_bias_1 [ramp::subckt [list [Write cells.spice $cells]] mcml_bias_1] \
            mcml_buf_1 [ramp::subckt [list [Write cells.spice $cells]] mcml_buf_1]] 91e-15
} -returnCodes error -result {ramp: a case with a hold has no node}

test ramp-circuit-hold-no-level {a case that holds without a level fails} -body {
    ramp::circuit [dict remove [dict get $ramp::cases forced] level] /h.spice [list [Write cells.spice $cells]] \
        [dict create mcml_bias_1 [ramp::subckt [list [Write cells.spice $cells]] mcml_bias_1] \
            mcml_buf_1 [ramp::subckt [list [Write cells.spice $cells]] mcml_buf_1]] 91e-15
} -returnCodes error -result {ramp: a case with a hold has no level}

test ramp-deck-control {one thread, a step of 5 ns and every node written} -body {
    lassign [Circuit fast] lines devices
    set vectors [ramp::vectors $devices]
    set deck [split [ramp::deck fast [dict get $ramp::cases fast] $lines $vectors] \n]
    list [lsearch -inline $deck set*num_threads*] [lsearch -inline $deck tran*] \
        [lrange [lsearch -inline $deck wrdata*] 0 4] [llength $vectors]
} -result {{set num_threads=1} {tran 5e-9 21e-6 0 5e-9} {wrdata wave.txt v(y) v(y_n) v(vbn)} 18}

# the command
proc Bench {environment args} {
    global root
    set saved [array get ::env]
    array unset ::env SIGNOFF_*
    array set ::env $environment
    set code [catch {exec tclsh [file join $root bench ramp.tcl] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code [lindex [split $output \n] 0]]
}

set usage {usage: tclsh bench/ramp.tcl mcml_bias_1 ?CASE ...? with CASE one of fast, slow, brownout, clamped, late, forced}

test ramp-command-no-cell {the bench without a cell fails} -body {
    Bench {}
} -result [list 1 $usage]

test ramp-command-other-cell {the bench of another cell fails} -body {
    Bench {} mcml_buf_1
} -result [list 1 $usage]

test ramp-command-unknown-case {an unknown case fails} -body {
    Bench {} mcml_bias_1 fast sudden
} -result [list 1 $usage]

test ramp-command-repeated-case {a case named twice fails} -body {
    Bench {} mcml_bias_1 forced forced
} -result [list 1 $usage]

test ramp-command-no-header {the bench outside signoff fails} -body {
    Bench {} mcml_bias_1
} -result {1 {ramp: SIGNOFF_HEADER is not set}}

test ramp-command-no-netlist {a missing netlist fails} -body {
    Bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8] mcml_bias_1
} -match glob -result {1 {netlist: cannot read *none.spice}}

# a failed case stops the bench after the figures of the cases before it
test ramp-command-failed-case {the figures of a finished case are printed, and the bench fails} -setup {
    rename ramp::run ramp::Run
    proc ramp::run {label case circuit folder} {
        if {$label eq "slow"} {
            error "ramp: ngspice failed"
        }
        return {vmax 1.2 swing 0.3 settle 2e-6}
    }
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [Write header.spice "* tt\n"] \
        SIGNOFF_NETLIST [Write cells.spice $cells] SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8]
} -body {
    netlist::command ::ramp::main ::ramp::figures {mcml_bias_1 fast slow forced}
} -cleanup {
    rename ramp::run {}
    rename ramp::Run ramp::run
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result 1 -output "vmax_fast = 1.2\nswing_fast = 0.3\nsettle_fast_us = 2\n" -errorOutput "ramp: ngspice failed\n"

# each case prints its own figures and nothing is taken over cases, so that a
# forced case far over the limit leaves the late case's figure alone
proc Figures {order values} {
    rename ramp::run ramp::Run
    proc ramp::run {label case circuit folder} \
        "return \[list vmax \[dict get [list $values] \$label\] swing 0.3 settle 1e-6\]"
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [Write header.spice "* tt\n"] \
        SIGNOFF_NETLIST [Write cells.spice $::cells] SIGNOFF_DIR $::scratch SIGNOFF_VDD 1.8]
    try {
        ramp::main [list mcml_bias_1 {*}$order]
        set result {}
        dict for {name value} $ramp::figures {
            if {[string match vmax* $name]} {
                lappend result $name $value
            }
        }
        return $result
    } finally {
        rename ramp::run {}
        rename ramp::Run ramp::run
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
}

test ramp-figures-own-late-first {the late case keeps its own figure with a larger forced case after it} -body {
    Figures {late forced} {late 1.3 forced 1.7}
} -result {vmax_late 1.3 vmax_forced 1.7}

test ramp-figures-own-forced-first {the late case keeps its own figure with a larger forced case before it} -body {
    Figures {forced late} {late 1.3 forced 1.7}
} -result {vmax_forced 1.7 vmax_late 1.3}

test ramp-figures-own-larger-late {a late case larger than the forced one is its own figure too} -body {
    Figures {forced late clamped} {late 1.6 forced 1.2 clamped 1.4}
} -result {vmax_forced 1.2 vmax_late 1.6 vmax_clamped 1.4}

test ramp-figures-all-cases {the bench with no case named runs every case, each with three figures} -body {
    set values {fast 1.1 slow 1.2 brownout 1.3 clamped 1.4 late 1.45 forced 1.7}
    Figures {} $values
    list [dict keys $ramp::figures] [llength [dict keys $ramp::figures]]
} -result {{vmax_fast swing_fast settle_fast_us vmax_slow swing_slow settle_slow_us vmax_brownout swing_brownout settle_brownout_us vmax_clamped swing_clamped settle_clamped_us vmax_late swing_late settle_late_us vmax_forced swing_forced settle_forced_us} 18}

# fresh runs of the fast, forced and clamped cases at tt, 27 C on the
# netlists that make extracts, side by side
proc Real {} {
    global root generator scratch spec real
    if {[info exists real]} {
        return $real
    }
    set saved [array get ::env]
    set channels {}
    try {
        foreach label {fast forced clamped} {
            set folder [file join $scratch real $label]
            file mkdir $folder
            array set ::env [list SIGNOFF_HEADER [netlist::header $spec tt [file join $folder header.spice]] \
                SIGNOFF_NETLIST $generator SIGNOFF_DIR $folder SIGNOFF_VDD [dict get $spec corners tt vcc]]
            dict set channels $label [open |[list tclsh [file join $root bench ramp.tcl] mcml_bias_1 $label 2>@1]]
        }
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    set real {}
    dict for {label channel} $channels {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            error "ramp: the $label case failed: $output"
        }
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\S+) = (\S+)$} $line -> key value]} {
                error "ramp: unparsed line of the bench: $line"
            }
            dict set real $label $key $value
        }
    }
    return $real
}

# the forced circuit at VCC with the switch open, through an operating point
proc Operating {} {
    global generator scratch spec operating
    if {[info exists operating]} {
        return $operating
    }
    set folder [file join $scratch op]
    file mkdir $folder
    set netlists [netlist::includes $generator {mcml_bias_1 mcml_buf_1}]
    set subckts {}
    foreach cell {mcml_bias_1 mcml_buf_1} {
        dict set subckts $cell [ramp::subckt $netlists $cell]
    }
    set case [dict replace [dict get $ramp::cases forced] hold 0]
    set header [netlist::header $spec tt [file join $folder header.spice]]
    lassign [ramp::circuit $case $header $netlists $subckts [dict get $spec vbn_cell_cap]] lines devices
    set deck [list "op of the forced case" {*}$lines .control "set num_threads=1" op "echo state op" "print v(y)-v(y_n)"]
    dict for {name element} $devices {
        set path "@n.[string tolower $name].n[lindex $element 0]"
        lappend deck "print ${path}\[vds\] ${path}\[vgs\]"
    }
    lappend deck .endc .end
    fileutil::writeFile [file join $folder op.sp] [join $deck \n]\n
    set values [netlist::readop [netlist::spice ramp $folder op.sp op.log]]
    set operating [dict create values $values devices $devices]
    return $operating
}

test ramp-real-netlists {the extracted netlists are there} -body {
    list [file readable $generator] [file readable $buffer]
} -result {1 1}

test ramp-real-figures {the fast run prints its own figures and the summary} -body {
    lsort [dict keys [dict get [Real] fast]]
} -result {settle_fast_us swing_fast vmax_fast}

test ramp-real-fast {the fast ramp ends at the operating point's swing, within 20 us} -body {
    set fast [dict get [Real] fast]
    set swing [netlist::lookup [dict get [Operating] values] op v(y)-v(y_n)]
    list [Within [dict get $fast swing_fast] $swing 0.001] \
        [expr {[dict get $fast settle_fast_us] >= 0 && [dict get $fast settle_fast_us] < 20}]
} -result {ok 1}

test ramp-real-forced-vmax {VBN forced to 1 V reaches the gates of the tails, so vmax is at least that} -body {
    expr {[dict get [Real] forced vmax_forced] >= 1.0}
} -result 1

# VBN of the clamped case just before the release against an operating point
# of the generator alone with its sense replica's high output held, as the bias bench finds
# its clamp
test ramp-real-clamped-ceiling {the clamped case holds VBN at the generator's own clamp, then returns} -body {
    set wave [ramp::wavefile [file join $scratch real clamped clamped wave.txt]]
    set column [ramp::column $wave v(vbn)]
    set held {}
    foreach row [dict get $wave rows] {
        if {[lindex $row 0] > 10.9e-6} {
            break
        }
        set held [lindex $row $column]
    }
    set folder [file join $scratch ceiling]
    file mkdir $folder
    set header [netlist::header $spec tt [file join $folder header.spice]]
    fileutil::writeFile [file join $folder ceiling.sp] [join [list "ceiling" ".include $header" \
        ".include $generator" "vref vref 0 {vref}" "vcc vcc 0 {vdd}" "xb vbn vref vcc 0 mcml_bias_1" \
        "vheld xb.sense_h 0 0.6" .control "set num_threads=1" op "echo state op" "print v(vbn)" .endc .end] \n]\n
    set ceiling [netlist::lookup [netlist::readop [netlist::spice ramp $folder ceiling.sp ceiling.log]] op v(vbn)]
    list [Within $held $ceiling 0.005] [expr {$ceiling > 0.3}] \
        [Within [dict get [Real] clamped swing_clamped] [dict get [Real] fast swing_fast] 0.001]
} -result {ok 1 ok}

# terminal voltages from the forced case's last point against the fields of
# each transistor, whose vds and vgs can come with drain and source swapped
test ramp-real-op {node voltages and operating-point fields agree within 10 mV} -body {
    Real
    set wave [ramp::wavefile [file join $scratch real forced forced wave.txt]]
    set last [lindex [dict get $wave rows] end]
    lappend last 0.0
    set ground [expr {[llength $last] - 1}]
    set values [dict get [Operating] values]
    set devices [dict get [Operating] devices]
    set worst 0.0
    dict for {name element} $devices {
        set voltages {}
        foreach vector [lrange $element 1 end] {
            lappend voltages [lindex $last [expr {$vector eq "0" ? $ground : [ramp::column $wave $vector]}]]
        }
        lassign $voltages drain gate source
        set nodes [expr {max(abs($drain - $source), abs($gate - $source), abs($gate - $drain))}]
        set path "@n.[string tolower $name].n[lindex $element 0]"
        set vds [netlist::lookup $values op "${path}\[vds\]"]
        set vgs [netlist::lookup $values op "${path}\[vgs\]"]
        set fields [expr {max(abs($vds), abs($vgs), abs($vgs - $vds))}]
        set worst [expr {max($worst, abs($nodes - $fields))}]
    }
    set instances [lsort -unique [lmap name [dict keys $devices] {lindex [split $name .] 0}]]
    list $instances [Within $worst 0.0 0.010] \
        [Within [dict get [Real] forced swing_forced] [netlist::lookup $values op v(y)-v(y_n)] 0.001]
} -result {{xbias xdrv xdut xload} ok ok}

file delete -force $scratch
cleanupTests
