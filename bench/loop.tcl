set root [file normalize [file join [file dirname [info script]] ..]]
package require fileutil
source [file join $root bench netlist.tcl]
source [file join $root char spec.tcl]

namespace eval loop {
    # ac sweep, points a decade, from and to in Hz
    variable sweep {40 1e3 1e10}

    # nets of the three replicas that a tail or bleed on VBN drains
    variable replica {tail high low sense_tail sense_h sense_l}

}

# a copy of the generator whose replica tails and bleeds take their gates
# from a port of their own (VBNR), so that the loop can be broken there
proc loop::broken {path} {
    set elements [netlist::elements $path mcml_bias_1]
    set replica {}
    dict for {name element} $elements {
        lassign $element kind nodes model
        lassign $nodes drain gate source
        if {$kind eq "mos" && $gate eq "VBN" && ([lsearch -exact $loop::replica $drain] >= 0
                || [lsearch -exact $loop::replica $source] >= 0)} {
            lappend replica $name
        }
    }
    if {[llength $replica] == 0} {
        error "loop: no replica device on VBN in $path"
    }

    set lines {}
    set text [string map [list "\n+" " "] [fileutil::cat $path]]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "mcml_bias_1"} {
            set inside 1
            set line [join [list .subckt mcml_bias_1_loop {*}[lrange $words 2 end] VBNR]]
        } elseif {$first eq ".ends" && $inside} {
            set inside 0
            set line ".ends mcml_bias_1_loop"
        } elseif {$inside && [lindex $words 0] in $replica} {
            set line [join [lreplace $words 2 2 VBNR]]
        } elseif {!$inside} {
            continue
        }
        lappend lines $line
    }
    return [list [join $lines \n]\n [llength $replica]]
}

# two ac runs on the broken loop: a series voltage and a shunt current at VBN
proc loop::deck {header netlist load} {
    variable sweep
    lassign $sweep points from to
    lappend lines "loop mcml_bias_1" ".include $header" ".include $netlist"
    lappend lines "vref vref 0 {vref}" "vcc vcc 0 {vdd}"
    lappend lines "xbias vbn vref vcc 0 vbnr mcml_bias_1_loop" "cload vbn 0 $load"
    lappend lines "vinj vbnr vbn dc 0 ac 1" "iinj 0 vbn dc 0 ac 0"
    lappend lines .control "set num_threads=1" "set wr_singlescale" op
    lappend lines "ac dec $points $from $to"
    lappend lines "wrdata voltage.txt real(v(vbnr)) imag(v(vbnr)) real(v(vbn)) imag(v(vbn))"
    lappend lines "alter vinj ac = 0" "alter iinj ac = 1"
    lappend lines "ac dec $points $from $to"
    lappend lines "wrdata current.txt real(i(vinj)) imag(i(vinj))"
    lappend lines .endc .end
    return [join $lines \n]\n
}

# columns of an ngspice wrdata file with one scale: frequency and complex pairs
proc loop::read {text pairs} {
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 1 + 2 * $pairs} {
            error "loop: a line of [llength $words] columns, expected [expr {1 + 2 * $pairs}]: $line"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "loop: unparsed word $word in: $line"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 3} {
        error "loop: [llength $rows] frequencies in the sweep"
    }
    return $rows
}

# complex arithmetic on {re im}
proc loop::Mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loop::Div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "loop: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc loop::Add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# return ratio by Middlebrook's two injections: Tv = -v(a) / v(b) with the
# series source between the driving side a and the driven side b, and
# Ti = i(a) / i(b) for a unit shunt current into a, of which i(b) passes the
# series source into b; T = (Tv Ti - 1) / (Tv + Ti + 2)
proc loop::ratio {voltage current} {
    if {[llength $voltage] != [llength $current]} {
        error "loop: the two runs have [llength $voltage] and [llength $current] frequencies"
    }
    set result {}
    foreach v $voltage i $current {
        lassign $v f br bi ar ai
        lassign $i g yr yi
        if {abs($f - $g) > 1e-6 * $f} {
            error "loop: the two runs differ in frequency at $f Hz"
        }
        set tv [Div [list [expr {-$ar}] [expr {-$ai}]] [list $br $bi]]

        # ngspice gives the current into the source's positive node, which is b
        set ib [list [expr {-$yr}] [expr {-$yi}]]
        set ia [list [expr {1.0 + $yr}] $yi]
        set ti [Div $ia $ib]

        set top [Add [Mul $tv $ti] {-1 0}]
        set bottom [Add [Add $tv $ti] {2 0}]
        lappend result [list $f {*}[Div $top $bottom]]
    }
    return $result
}

# unity crossing of |T|, and the phase margin there; a loop that never crosses
# or crosses more than once is not judged
proc loop::margin {ratio} {
    set crossings {}
    set previous {}
    foreach row $ratio {
        lassign $row f re im
        set gain [expr {hypot($re, $im)}]
        if {$previous ne "" && ([lindex $previous 1] - 1.0) * ($gain - 1.0) < 0} {
            lassign $previous f0 g0 p0
            set phase [expr {atan2($im, $re)}]
            set t [expr {log($g0) / (log($g0) - log($gain))}]
            set x [expr {exp(log($f0) + $t * (log($f) - log($f0)))}]
            set dp [expr {$phase - $p0}]
            if {$dp > acos(-1)} {
                set dp [expr {$dp - 2 * acos(-1)}]
            } elseif {$dp < -acos(-1)} {
                set dp [expr {$dp + 2 * acos(-1)}]
            }
            set angle [expr {$p0 + $t * $dp}]
            lappend crossings [list $x [expr {180.0 + $angle * 180.0 / acos(-1)}]]
        }
        set previous [list $f $gain [expr {atan2($im, $re)}]]
    }
    if {[llength $crossings] != 1} {
        error "loop: |T| crosses 1 at [llength $crossings] frequencies"
    }
    lassign [lindex $crossings 0] frequency margin
    if {$margin > 180.0} {
        set margin [expr {$margin - 360.0}]
    }
    set low [lindex $ratio 0]
    if {[lindex $low 1] <= 0} {
        error "loop: T at [lindex $low 0] Hz is not positive, the loop is not negative feedback"
    }
    return [list $frequency $margin [expr {hypot([lindex $low 1], [lindex $low 2])}]]
}

# a gain ratio in dB
proc loop::decibels {gain} {
    if {![string is double -strict $gain] || $gain <= 0} {
        error "loop: a gain of $gain has no value in dB"
    }
    return [expr {20 * log10($gain)}]
}

# least phase margin of the runs, from figures named phase_margin_RUN_deg
proc loop::worst {figures} {
    set margins [dict values [dict filter $figures key phase_margin_*_deg]]
    if {[llength $margins] == 0} {
        error "loop: no phase margin among the figures"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# extremes of a step response about its final value after a start time, as
# |deviation|, one for each half period of the ringing
proc loop::extremes {times values start} {
    set final [lindex $values end]
    set result {}
    set sign 0
    set best 0.0
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        set deviation [expr {$value - $final}]
        set now [expr {$deviation > 0 ? 1 : ($deviation < 0 ? -1 : 0)}]
        if {$now != 0 && $now != $sign} {
            if {$sign != 0} {
                lappend result $best
            }
            set sign $now
            set best 0.0
        }
        set best [expr {max($best, abs($deviation))}]
    }
    if {$sign != 0} {
        lappend result $best
    }
    return $result
}

# phase margin of the second-order loop whose ringing decays by a ratio each
# half period: ratio = exp(-pi zeta / sqrt(1 - zeta^2))
proc loop::ringing_margin {ratio} {
    if {$ratio <= 0 || $ratio >= 1} {
        error "loop: a decay ratio of $ratio is no damped ringing"
    }
    set l [expr {log($ratio)}]
    set zeta [expr {-$l / sqrt(acos(-1) ** 2 + $l * $l)}]
    set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    return [expr {atan(2 * $zeta / $root) * 180.0 / acos(-1)}]
}

proc loop::main {argv} {
    variable figures
    if {$argv ne "mcml_bias_1"} {
        error "usage: tclsh bench/loop.tcl mcml_bias_1"
    }
    set header [netlist::need loop SIGNOFF_HEADER]
    set netlist [netlist::need loop SIGNOFF_NETLIST]
    set folder [netlist::need loop SIGNOFF_DIR]
    set spec [mcmlspec::load [file join $::root spec mcml.tcl]]

    lassign [broken $netlist] text count
    set copy [file join $folder broken.spice]
    fileutil::writeFile $copy $text

    set cell [dict get $spec vbn_cell_cap]
    set figures {}
    foreach {name cells} [list least [dict get $spec vbn_cells_min] largest [dict get $spec vbn_cells_max]] {
        set run [file join $folder $name]
        file mkdir $run
        fileutil::writeFile [file join $run loop.sp] [deck $header $copy [expr {$cells * $cell}]]
        netlist::spice loop $run loop.sp loop.log
        set voltage [read [fileutil::cat [file join $run voltage.txt]] 2]
        set current [read [fileutil::cat [file join $run current.txt]] 1]
        lassign [margin [ratio $voltage $current]] frequency margin gain
        dict set figures phase_margin_${name}_deg $margin
        dict set figures crossing_${name}_mhz [expr {1e-6 * $frequency}]
        dict set figures dc_gain_${name}_db [decibels $gain]
    }
    dict set figures phase_margin_deg [worst $figures]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [netlist::command ::loop::main ::loop::figures $argv]
}
