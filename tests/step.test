package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench step.tcl]

set extracted [file join $root build extracted mcml_buf_1.spice]
set scratch [fileutil::maketempdir -prefix mcml-step-]

proc Netlist {label text} {
    global scratch
    set path [file join $scratch $label.spice]
    fileutil::writeFile $path $text
    return $path
}

proc Within {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}

# netlist elements
set cell {* a small cell
.subckt mcml_buf_1 A A_N Y Y_N VBN VCC VSS
X1 Y gate_y VCC VSS sg13_lv_nmos w=0.55u l=0.26u
X2 VCC gate_y Y VSS sg13_lv_nmos
+ w=0.55u l=0.26u
X3 gate_y r1 VSS rhigh l=2u w=0.5u
X4 VCC r1 VSS rhigh l=2u w=0.5u
X5 Y A_N tail VSS sg13_lv_nmos w=2u l=0.13u
X6 Y_N gate_yn VCC VSS sg13_lv_nmos w=0.55u l=0.26u
X7 gate_yn VCC VSS rhigh l=3u w=0.5u
Cw0 Y VSS 1.5f
Cw1 gate_y Y 0.25f
Cw2 VBN Y 2e-16
Cw3 gate_y VSS 0.1f
.ends mcml_buf_1
}

# the load's capacitances over its two devices against the hand sums
proc Half {} {
    global cell
    set elements [netlist::elements [Netlist half $cell] mcml_buf_1]
    set values {}
    foreach {device gm cgs cgd cgsol cgdol cgb} {
        X1 100e-6 2e-15 1.0e-15 0.5e-15 0.50e-15 0.2e-15
        X2 150e-6 3e-15 2.0e-15 0.5e-15 0.25e-15 0.3e-15
        X5 400e-6 5e-15 0.4e-15 0.3e-15 0.30e-15 0.1e-15
    } {
        foreach field {gm cgs cgd cgsol cgdol cgb cjs cjd cdd css cgg ids} value \
                [list $gm $cgs $cgd $cgsol $cgdol $cgb 0.1e-15 0.2e-15 0.05e-15 0 0 50e-6] {
            dict set values bal "[step::path xdut $device]\[$field\]" $value
        }
    }
    dict set values bal i(vrend) 1e-6
    step::halfcircuit $values $elements Y {load_cap 20e-15} {c 1e-9}
}

test step-half-sums {gm, cgs and cgd of the load are the sums over its two devices} -body {
    set half [Half]
    list [format %.3g [dict get $half gm]] [format %.3g [dict get $half cgd]] [format %.3g [dict get $half cgb]] \
        [format %.3g [expr {[dict get $half cgs] - 0.25e-15}]]
} -result {0.00025 3.75e-15 5e-16 6e-15}

test step-elements-kinds {devices, resistors and capacitors are told apart} -body {
    set elements [netlist::elements [Netlist cell $cell] mcml_buf_1]
    lmap name {X2 X3 Cw2} {lrange [dict get $elements $name] 0 1}
} -result {{mos {VCC gate_y Y VSS}} {res {gate_y r1 VSS}} {cap {VBN Y}}}

test step-elements-params {parameters of a continued line} -body {
    dict get [lindex [dict get [netlist::elements [Netlist cell $cell] mcml_buf_1] X2] 3] w
} -result 0.55u

test step-elements-value {a capacitor value with a scale suffix} -body {
    format %.3g [lindex [dict get [netlist::elements [Netlist cell $cell] mcml_buf_1] Cw1] 3]
} -result 2.5e-16

test step-elements-missing {a missing netlist fails} -body {
    netlist::elements [file join $scratch none.spice] mcml_buf_1
} -returnCodes error -match glob -result {netlist: cannot read *none.spice}

test step-elements-garbled {a parameter without a value fails} -body {
    netlist::elements [Netlist garbled [string map {l=0.13u l=} $cell]] mcml_buf_1
} -returnCodes error -result {netlist: unparsed parameter of X5: l=}

test step-elements-bad-capacitor {a capacitor of no number fails} -body {
    netlist::elements [Netlist badcap [string map {1.5f 1.5x5} $cell]] mcml_buf_1
} -returnCodes error -result {netlist: value is not a number: 1.5x5}

foreach {text value} {2e-16 2e-16 0.25f 2.5e-16 3p 3e-12 1meg 1000000.0 2k 2000.0 10 10.0} {
    test step-value-$text "$text reads as $value" -body [list netlist::Value $text] -result $value
}

# loads and rbias chains
test step-load-both-ways {loads written either way round, with their chain in order} -body {
    netlist::load [netlist::elements [Netlist cell $cell] mcml_buf_1] Y
} -result {devices {X1 X2} gate gate_y chain {X3 X4}}

test step-load-other-side {the other output has its own load and chain} -body {
    netlist::load [netlist::elements [Netlist cell $cell] mcml_buf_1] Y_N
} -result {devices X6 gate gate_yn chain X7}

test step-load-open-chain {a chain that ends short of VCC fails} -body {
    set open [string map {"X4 VCC r1" "X4 r2 r1"} $cell]
    netlist::load [netlist::elements [Netlist open $open] mcml_buf_1] Y
} -returnCodes error -result {netlist: the resistors from gate_y branch or end at r2 (0 resistors)}

test step-load-branch {a chain that branches fails} -body {
    set branch [string map {".ends" "X8 gate_y r3 VSS rhigh l=2u w=0.5u\n.ends"} $cell]
    netlist::load [netlist::elements [Netlist branch $branch] mcml_buf_1] Y
} -returnCodes error -result {netlist: the resistors from gate_y branch or end at gate_y (2 resistors)}

test step-load-two-gates {loads of one output on two gate nets fail} -body {
    set split [string map {"X2 VCC gate_y Y" "X2 VCC gate_z Y"} $cell]
    netlist::load [netlist::elements [Netlist split $split] mcml_buf_1] Y
} -returnCodes error -result {netlist: the loads of Y have gates gate_y, gate_z, expected one net}

test step-load-none {an output without a load fails} -body {
    netlist::load [netlist::elements [Netlist cell $cell] mcml_buf_1] Q
} -returnCodes error -result {netlist: no load between VCC and Q}

test step-coupling {capacitors from a node, summed by the other node} -body {
    set coupling [netlist::coupling [netlist::elements [Netlist cell $cell] mcml_buf_1] Y]
    dict map {node value} $coupling {format %.3g $value}
} -result {VSS 1.5e-15 gate_y 2.5e-16 VBN 2e-16}

test step-neighbours {own pair and bleed on the output, and the next cell's gates} -body {
    step::neighbours [netlist::elements [Netlist cell $cell] mcml_buf_1] Y
} -result {xdut X5 xload {}}

# crossing and edges
test step-crossing {a zero crossing is interpolated} -body {
    format %.4g [step::crossing {0 1 2 3} {-0.3 -0.1 0.3 0.5} 0.5]
} -result 1.25

test step-crossing-none {a waveform that never crosses fails} -body {
    step::crossing {0 1 2 3} {0.1 0.2 0.3 0.4} 0
} -returnCodes error -result {step: no zero crossing after 0 ps}

# two edges: a step of gain 1 from -0.3 to 0.3 and back, each with its own peak
proc Edges {peak_rise peak_fall} {
    set times {}
    set input {}
    set output {}
    for {set ps 0} {$ps < 1260} {incr ps} {
        set t [expr {$ps * 1e-12}]
        lappend times $t
        set high [expr {$ps >= 70 && $ps < 670}]
        lappend input [expr {$high ? 0.3 : -0.3}]
        set since [expr {$high ? $ps - 90 : ($ps >= 670 ? $ps - 690 : -1)}]
        set level [expr {$high ? 0.3 : -0.3}]
        set peak [expr {$high ? $peak_rise : $peak_fall}]
        if {$since < 0} {
            lappend output [expr {$ps < 90 ? -0.3 : 0.3}]
        } elseif {$since < 40} {
            lappend output [expr {-$level + 2 * $level * (1 + $peak) * $since / 40.0}]
        } elseif {$since < 80} {
            lappend output [expr {$level * (1 + 2 * $peak) - 2 * $level * $peak * ($since - 40) / 40.0}]
        } else {
            lappend output $level
        }
    }
    set result [step::edges $times $input $output]
    dict map {key value} $result {format %.3g $value}
}

test step-edges-rise-worse {overshoot takes the rising edge where it is larger} -body {
    dict get [Edges 0.08 0.03] overshoot
} -result 0.08

test step-edges-fall-worse {overshoot takes the falling edge where it is larger} -body {
    dict get [Edges 0.02 0.06] overshoot
} -result 0.06

test step-edges-delay {delays from the input to the output crossing} -body {
    set edges [Edges 0.0 0.0]
    list [dict get $edges delay_rise] [dict get $edges delay_fall]
} -result {4.05e-11 4.05e-11}

# single outputs: the worse of the two, whichever output it is on
proc Singles {first second} {
    set times {}
    set input {}
    set output {}
    set waves {{} {}}
    for {set ps 0} {$ps < 1260} {incr ps} {
        lappend times [expr {$ps * 1e-12}]
        set high [expr {$ps >= 70 && $ps < 670}]
        lappend input [expr {$high ? 0.3 : -0.3}]
        lappend output [expr {$ps >= 90 && $ps < 690 ? 0.3 : -0.3}]
        set index 0
        foreach peak [list $first $second] {
            set level [expr {($ps >= 90 && $ps < 690) == ($index == 0) ? 1.2 : 0.9}]
            set since [expr {$ps >= 690 ? $ps - 690 : $ps - 90}]
            if {$since >= 0 && $since < 40} {
                set toward [expr {$level > 1.0 ? 1 : -1}]
                set level [expr {$level + $toward * 0.3 * $peak * sin(acos(-1) * $since / 40.0)}]
            }
            lset waves $index [concat [lindex $waves $index] $level]
            incr index
        }
    }
    format %.3g [dict get [step::edges $times $input $output $waves] overshoot_single]
}

test step-edges-single-first {single overshoot takes the first output where it is larger} -body {
    Singles 0.09 0.04
} -result 0.09

test step-edges-single-second {single overshoot takes the second output where it is larger} -body {
    Singles 0.03 0.07
} -result 0.07

test step-edges-early {an output that moves before its input fails} -body {
    set times {}
    set input {}
    set output {}
    for {set ps 0} {$ps < 1260} {incr ps} {
        lappend times [expr {$ps * 1e-12}]
        lappend input [expr {$ps >= 100 && $ps < 700 ? 1 : -1}]
        lappend output [expr {$ps >= 80 && $ps < 680 ? 1 : -1}]
    }
    step::edges $times $input $output
} -returnCodes error -result {step: the output crosses before the input after 60 ps}

test step-thin {thinning keeps the first and the last point} -body {
    step::thin {0 1 2 3 4 5 6} {a b c d e f g} 3
} -result {{0 3 6} {a d g}}

# hand values of the half circuit: gm 400 uS, Cgs 2 fF, Cgd 0.5 fF, CL 40 fF, RBIAS 10 kOhm
set half {gm 400e-6 cgs 2e-15 cgd 0.5e-15 cgb 0.1e-15 cl 40e-15 wiring 2e-15 g 1e-4 cb 0.3e-15 gatewires 0.1e-15}

test step-predicted-5b {zeta of (5b) by hand: 0.5 sqrt(40f 1e-4 / (2.5f 400u)) = 1.0} -body {
    format %.4f [dict get [step::predicted $half] zeta5b]
} -result 1.0000

test step-predicted-5c {wn of (5c) by hand: sqrt(400u 1e-4 / (2.5f 40f)) = 2e10} -body {
    format %.4g [dict get [step::predicted $half] wn5c]
} -result 2e+10

# by hand, Cg0 = 1.0 fF and D = 40f x 3f + 2f x 1f = 122e-30
test step-predicted-full {the full form with every gate-node capacitance} -body {
    set predicted [step::predicted $half]
    list [format %.4g [dict get $predicted cg0]] [format %.4g [dict get $predicted wnfull]] \
        [format %.4f [dict get $predicted zetafull]] [format %.4g [dict get $predicted zero]]
} -result {1e-15 1.811e+10 1.0412 3.333e+10}

test step-predicted-limit {the full form meets (5b) and (5c) as Cg0 and Cgs over CL vanish} -body {
    set tiny [dict merge $half {cgs 2e-18 cgd 0 cgb 0 cb 0 gatewires 0 g 1e-7}]
    set predicted [step::predicted $tiny]
    list [Within [dict get $predicted zetafull] [dict get $predicted zeta5b] 1e-3] \
        [Within [expr {[dict get $predicted wnfull] / [dict get $predicted wn5c]}] 1.0 1e-3]
} -result {ok ok}

# the bench itself
proc Bench {environment args} {
    global root
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $environment
    set code [catch {exec tclsh [file join $root bench step.tcl] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code [lindex [split $output \n] 0]]
}

test step-command-no-cell {the bench without a cell fails} -body {
    Bench {}
} -result {1 {usage: tclsh bench/step.tcl CELL ?fixed?}}

test step-command-no-header {the bench outside signoff fails} -body {
    Bench {} mcml_buf_1
} -result {1 {step: SIGNOFF_HEADER is not set}}

test step-command-no-netlist {a missing netlist fails} -body {
    Bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8] mcml_buf_1
} -match glob -result {1 {netlist: cannot read *none.spice}}

# a fresh run at tt, 27 C on the netlist that make extracts
proc Header {folder} {
    set spec [mcmlspec::load [file join $::root spec mcml.tcl]]
    return [netlist::header $spec tt [file join $folder header.spice]]
}

proc Real {} {
    global root extracted scratch real
    if {[info exists real]} {
        return $real
    }
    set folder [file join $scratch real]
    file mkdir $folder
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [Header $folder] SIGNOFF_NETLIST $extracted \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.8]
    try {
        set output [exec tclsh [file join $root bench step.tcl] mcml_buf_1 2>@1]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    set real {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> key value]} {
            error "step: unparsed line of the bench: $line"
        }
        dict set real $key $value
    }
    return $real
}

test step-real-5b {zeta and wn of the bench against (5b) and (5c) from its own printed figures} -body {
    set figures [Real]
    dict with figures {
        set cgx [expr {($cgs_ff + $cgd_ff) * 1e-15}]
        set g [expr {1e-3 / $rbias_kohm}]
        set zeta [expr {0.5 * sqrt($cl_ff * 1e-15 * $g / ($cgx * $gm_us * 1e-6))}]
        set wn [expr {1e-9 * sqrt($gm_us * 1e-6 * $g / ($cgx * $cl_ff * 1e-15))}]
        list [Within $zeta $zeta_5b 0.01] [Within $wn $wn_5c_grad [expr {0.01 * $wn}]]
    }
} -result {ok ok}

# the same small step in the frequency domain: with the zero divided out, the
# pole pair has a phase of -90 degrees at wn and a gain of 1 / (2 zeta) there
proc Frequency {} {
    global root extracted scratch
    set folder [file join $scratch ac]
    file mkdir $folder
    set figures [Real]
    set spec [mcmlspec::load [file join $root spec mcml.tcl]]
    set elements [netlist::elements $extracted mcml_buf_1]
    set deck [step::deck mcml_buf_1 [Header $folder] [netlist::includes $extracted mcml_bias_1] \
        [dict get $figures vcm] $elements Y $spec]
    regsub {(?n)^(va a 0 .*)$} $deck {\1 ac 0.5} deck
    regsub {(?n)^(van a_n 0 .*)$} $deck {\1 ac -0.5} deck
    regsub {(?s)\.control.*\.endc} $deck ".control\nset num_threads=1\nac dec 100 1e7 1e12\nwrdata ac.txt real(v(y)-v(y_n)) imag(v(y)-v(y_n))\n.endc" deck
    fileutil::writeFile [file join $folder ac.sp] $deck
    step::spice $folder ac.sp ac.log

    set zero [expr {1e9 * [dict get $figures zero_grad]}]
    set rows {}
    foreach line [split [string trim [fileutil::cat [file join $folder ac.txt]]] \n] {
        lassign $line f re - im
        set w [expr {2 * acos(-1) * $f}]
        # divide out (1 + j w / z)
        set a [expr {1.0}]
        set b [expr {$w / $zero}]
        set norm [expr {$a * $a + $b * $b}]
        set pr [expr {($re * $a + $im * $b) / $norm}]
        set pi [expr {($im * $a - $re * $b) / $norm}]
        lappend rows [list $w $pr $pi]
    }
    set gain [lindex $rows 0 1]
    set previous {}
    foreach row $rows {
        lassign $row w pr pi
        set phase [expr {atan2($pi, $pr) * 180 / acos(-1)}]
        if {$previous ne "" && $phase <= -90 && [lindex $previous 1] > -90} {
            lassign $previous w0 p0 m0
            set wn [expr {$w0 + ($w - $w0) * (-90 - $p0) / ($phase - $p0)}]
            set magnitude [expr {hypot($pr, $pi) / abs($gain)}]
            set zeta [expr {1.0 / (2 * $magnitude)}]
            return [list $wn $zeta]
        }
        set previous [list $w $phase [expr {hypot($pr, $pi)}]]
    }
    error "step: the pole pair never reaches -90 degrees"
}

test step-real-frequency {fitted zeta and wn against the AC response of the same netlist} -body {
    set figures [Real]
    lassign [Frequency] wn zeta
    list [Within $zeta [dict get $figures zeta_fit] [expr {0.15 * $zeta}]] \
        [Within [expr {1e-9 * $wn}] [dict get $figures wn_fit_grad] [expr {0.15e-9 * $wn}]]
} -result {ok ok}

test step-real-delay {the bench's delay against a second measure by ngspice of the same waveform} -body {
    set folder [file join $scratch real]
    set figures [Real]
    set deck [file join $folder meas.sp]
    fileutil::writeFile $deck [join [list "meas" ".include [file join $folder header.spice]" \
        {*}[lmap path [netlist::includes $::extracted mcml_bias_1] {format ".include %s" $path}] \
        "vcc vcc 0 {vdd}" {*}[netlist::generator] \
        {*}[step::fullswing mcml_buf_1 [dict get $figures vcm] 20e-15] \
        ".control" "set num_threads=1" "tran 1p ${step::stop}p" \
        "let din = v(d)-v(d_n)" "let dout = v(z)-v(z_n)" \
        "meas tran rise trig din val=0 rise=1 targ dout val=0 rise=1" \
        "meas tran fall trig din val=0 fall=1 targ dout val=0 fall=1" \
        "echo state meas" "print rise" "print fall" ".endc" ".end"] \n]\n
    set values [netlist::readop [step::spice $folder meas.sp meas.log]]
    list [Within [expr {1e12 * [netlist::lookup $values meas rise]}] [dict get $figures delay_rise_ps] 1.0] \
        [Within [expr {1e12 * [netlist::lookup $values meas fall]}] [dict get $figures delay_fall_ps] 1.0]
} -result {ok ok}

if {![info exists ::env(MCML_KEEP)]} {file delete -force $scratch}
cleanupTests
