set root [file normalize [file join [file dirname [info script]] ..]]
package require fileutil
source [file join $root bench netlist.tcl]
source [file join $root char stepfit.tcl]
source [file join $root char spec.tcl]

namespace eval step {
    variable fields {gm cgs cgd cgsol cgdol cgb cjs cjd cdd css cgg ids}

    # small step at start, full-swing edges at rise and fall, times in ps
    variable start 20
    variable rise 60
    variable fall 660
    variable stop 1260

    # VBN lines of every deck, the generator unless a fixed VBN is asked for
    variable supply {}
}

proc step::need {name} {
    return [netlist::need step $name]
}

proc step::spice {folder deck log} {
    return [netlist::spice step $folder $deck $log]
}

# device paths and the printed fields of one device
proc step::path {instance device} {
    return "@n.$instance.[string tolower $device].nsg13_lv_nmos"
}

proc step::op {values instance device field} {
    return [netlist::lookup $values bal "[path $instance $device]\[$field\]"]
}

# the operating point names the fields after the device's own conduction,
# so the source is always the lower terminal, whichever way Magic wrote it
proc step::fields {values instance device} {
    variable fields
    set result {}
    foreach field $fields {
        dict set result $field [op $values $instance $device $field]
    }
    dict set result gm [expr {abs([dict get $result gm])}]
    return $result
}

# netlists to include, and the VBN lines
proc step::top {header netlists} {
    variable supply
    set lines [list ".include $header"]
    foreach path $netlists {
        lappend lines ".include $path"
    }
    if {$supply eq ""} {
        set supply [netlist::generator]
    }
    return [list {*}$lines "vcc vcc 0 {vdd}" {*}$supply]
}

# the deck: balanced operating point, a small step and a full-swing chain
proc step::deck {cell header netlists vcm elements output spec} {
    variable fields
    variable start
    variable stop
    set load [netlist::load $elements $output]
    set half [expr {[dict get $spec fit_step] / 2.0}]
    set wire [dict get $spec load_cap]

    lappend lines "step $cell" {*}[top $header $netlists]

    # small step about the balanced point
    lappend lines "va a 0 pwl(0 [expr {$vcm - $half}] ${start}p [expr {$vcm - $half}] [expr {$start + 1}]p [expr {$vcm + $half}])"
    lappend lines "van a_n 0 pwl(0 [expr {$vcm + $half}] ${start}p [expr {$vcm + $half}] [expr {$start + 1}]p [expr {$vcm - $half}])"
    lappend lines "xdut a a_n y y_n vbn vcc 0 $cell"
    lappend lines "cy y 0 $wire" "cyn y_n 0 $wire"
    lappend lines "xload y y_n o o_n vbn vcc 0 $cell"

    lappend lines {*}[fullswing $cell $vcm $wire]

    # rbias copies: one for resistance, one for body capacitance
    set chain [dict get $load chain]
    set count [llength $chain]
    foreach kind {r c} {
        set node ${kind}0
        set index 0
        foreach name $chain {
            lassign [dict get $elements $name] type nodes model params
            incr index
            set next [expr {$index == $count ? "${kind}end" : "${kind}$index"}]
            set words [list xprobe$kind$index $node $next 0 $model]
            dict for {key value} $params {
                lappend words $key=$value
            }
            lappend lines [join $words]
            set node $next
        }
    }
    lappend lines "vr0 r0 0 {vdd}" "vrend rend 0 {vdd-0.01}"
    lappend lines "vc0 c0 0 dc {vdd} ac 1" "vcend cend c0 0"

    lappend lines .control "set num_threads=1"
    lappend lines "op" "echo state bal"
    lappend lines "print v(y) v(y_n) i(vrend)"
    foreach device [dict get $load devices] {
        foreach field $fields {
            lappend lines "print [path xdut $device]\[$field\]"
        }
    }
    foreach {instance devices} [step::neighbours $elements $output] {
        foreach device $devices {
            foreach field $fields {
                lappend lines "print [path $instance $device]\[$field\]"
            }
        }
    }
    lappend lines "ac lin 1 1e6 1e6" "echo state probe" "print abs(i(vc0))"
    lappend lines "tran 1p ${stop}p"
    lappend lines "wrdata small.txt v(y)-v(y_n)"
    lappend lines "wrdata full.txt v(d)-v(d_n) v(z)-v(z_n) v(z) v(z_n)"
    lappend lines .endc .end
    return [join $lines \n]\n
}

# full-swing edges through a like driver into the cell z, loaded by a like cell
proc step::fullswing {cell vcm wire} {
    variable rise
    variable fall
    set high [expr {$vcm + 0.15}]
    set low [expr {$vcm - 0.15}]
    set edge "pwl(0 $low ${rise}p $low [expr {$rise + 20}]p $high ${fall}p $high [expr {$fall + 20}]p $low)"
    set back "pwl(0 $high ${rise}p $high [expr {$rise + 20}]p $low ${fall}p $low [expr {$fall + 20}]p $high)"
    return [list "vb b 0 $edge" "vbn_ b_n 0 $back" \
        "xdrv b b_n d d_n vbn vcc 0 $cell" \
        "xfull d d_n z z_n vbn vcc 0 $cell" \
        "cz z 0 $wire" "czn z_n 0 $wire" \
        "xfar z z_n f f_n vbn vcc 0 $cell"]
}

# devices other than the load that touch the output: the cell's own pair and
# bleed, and the pair of the next cell, whose gates are the output
proc step::neighbours {elements output} {
    set port [dict get {Y A Y_N A_N} $output]
    set own {}
    set next {}
    dict for {name element} $elements {
        lassign $element kind nodes
        if {$kind ne "mos"} {
            continue
        }
        lassign $nodes drain gate source
        if {"VCC" in [list $drain $source]} {
            continue
        }
        if {$output in [list $drain $source]} {
            lappend own $name
        }
        if {$gate eq $port} {
            lappend next $name
        }
    }
    return [list xdut $own xload $next]
}

# capacitances of the half circuit at the balanced point
proc step::halfcircuit {values elements output spec probe} {
    set load [netlist::load $elements $output]
    set gate [dict get $load gate]

    set gm 0.0
    set cgs 0.0
    set cgd 0.0
    set cgb 0.0
    set cl [dict get $spec load_cap]
    foreach device [dict get $load devices] {
        set f [fields $values xdut $device]
        set gm [expr {$gm + [dict get $f gm]}]
        set cgs [expr {$cgs + [dict get $f cgs] + [dict get $f cgsol]}]
        set cgd [expr {$cgd + [dict get $f cgd] + [dict get $f cgdol]}]
        set cgb [expr {$cgb + [dict get $f cgb]}]
        set cl [expr {$cl + [dict get $f cjs]}]
    }

    # own pair and bleed have their drains on the output
    lassign [neighbours $elements $output] - own - next
    foreach device $own {
        set f [fields $values xdut $device]
        set cl [expr {$cl + [dict get $f cjd] + [dict get $f cdd] + [dict get $f cgdol]}]
    }
    foreach device $next {
        set cl [expr {$cl + [op $values xload $device cgg] + [op $values xload $device cgsol] \
            + [op $values xload $device cgdol]}]
    }

    # wiring: to the gate it adds to cgs, from the gate elsewhere to the gate node
    set wiring 0.0
    dict for {node value} [netlist::coupling $elements $output] {
        if {$node eq $gate} {
            set cgs [expr {$cgs + $value}]
        } else {
            set wiring [expr {$wiring + $value}]
        }
    }
    set cl [expr {$cl + $wiring}]
    set gatewires 0.0
    dict for {node value} [netlist::coupling $elements $gate] {
        if {$node ne $output && $node ne "VCC"} {
            set gatewires [expr {$gatewires + $value}]
        }
    }

    set current [netlist::lookup $values bal i(vrend)]
    if {$current == 0} {
        error "step: no current through the rbias copy"
    }
    set conductance [expr {abs($current) / 0.01}]
    set body [expr {[dict get $probe c] / (2 * acos(-1) * 1e6)}]
    return [dict create gm $gm cgs $cgs cgd $cgd cgb $cgb cl $cl wiring $wiring \
        g $conductance cb $body gatewires $gatewires]
}

# equations (5b) and (5c), and the full form of (3) with every gate-node
# capacitance to AC ground, whose numerator sets the zero
proc step::predicted {half} {
    dict with half {
        set cgx [expr {$cgs + $cgd}]
        set zeta5b [expr {0.5 * sqrt($cl * $g / ($cgx * $gm))}]
        set wn5c [expr {sqrt($gm * $g / ($cgx * $cl))}]
        set cg0 [expr {$cgd + $cgb + $cb + $gatewires}]
        set d [expr {$cl * ($cgs + $cg0) + $cgs * $cg0}]
        set wnfull [expr {sqrt($gm * $g / $d)}]
        set zetafull [expr {($g * ($cl + $cgs) + $gm * $cg0) / (2 * $wnfull * $d)}]
        set zero [expr {$g / ($cgs + $cg0)}]
    }
    return [dict create zeta5b $zeta5b wn5c $wn5c zetafull $zetafull wnfull $wnfull cg0 $cg0 zero $zero]
}

# worst overshoot and 50 % delays of both full-swing edges, on the
# differential output and on each single output
proc step::edges {times input output {singles {}}} {
    variable rise
    variable fall
    variable stop
    set worst 0.0
    set single 0.0
    set delays {}
    foreach {from to} [list $rise $fall $fall $stop] {
        set worst [expr {max($worst, [stepfit::overshoot {*}[window $times $output $from $to]])}]
        foreach wave $singles {
            set single [expr {max($single, [stepfit::overshoot {*}[window $times $wave $from $to]])}]
        }
        set in [crossing $times $input [expr {$from * 1e-12}]]
        set out [crossing $times $output [expr {$from * 1e-12}]]
        if {$out <= $in} {
            error "step: the output crosses before the input after [expr {$from}] ps"
        }
        lappend delays [expr {$out - $in}]
    }
    return [dict create overshoot $worst overshoot_single $single \
        delay_rise [lindex $delays 0] delay_fall [lindex $delays 1]]
}

# edges of a written full-swing run: input, output and both single outputs
proc step::fulledges {path} {
    set waves {}
    foreach column {1 2 3 4} {
        set full [stepfit::read $path $column]
        lappend waves [dict get $full values]
    }
    lassign $waves input output positive negative
    return [edges [dict get $full times] $input $output [list $positive $negative]]
}

proc step::window {times values from to} {
    set t {}
    set v {}
    foreach time $times value $values {
        if {$time >= $from * 1e-12 && $time < $to * 1e-12} {
            lappend t $time
            lappend v $value
        }
    }
    return [list $t $v]
}

# first zero crossing after a time
proc step::crossing {times values after} {
    set previous {}
    foreach time $times value $values {
        if {$time < $after} {
            set previous [list $time $value]
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($v0 < 0) != ($value < 0)} {
                return [expr {$t0 + ($time - $t0) * $v0 / ($v0 - $value)}]
            }
        }
        set previous [list $time $value]
    }
    error "step: no zero crossing after [format %.4g [expr {$after * 1e12}]] ps"
}

# every k-th point, keeping the last, to bound the fitting time
proc step::thin {times values most} {
    set count [llength $times]
    set stride [expr {max(1, ($count + $most - 1) / $most)}]
    set t {}
    set v {}
    for {set i 0} {$i < $count} {incr i $stride} {
        lappend t [lindex $times $i]
        lappend v [lindex $values $i]
    }
    if {[lindex $t end] != [lindex $times end]} {
        lappend t [lindex $times end]
        lappend v [lindex $values end]
    }
    return [list $t $v]
}

# "fixed" takes VBN from the parameter vbn of the header, for the damping sweep
proc step::main {argv} {
    variable start
    variable supply
    if {[llength $argv] ni {1 2} || ([llength $argv] == 2 && [lindex $argv 1] ne "fixed")} {
        error "usage: tclsh bench/step.tcl CELL ?fixed?"
    }
    set cell [lindex $argv 0]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set spec [mcmlspec::load [file join $::root spec mcml.tcl]]
    set elements [netlist::elements $netlist $cell]
    if {[llength $argv] == 2} {
        set supply [list "vbn vbn 0 {vbn}"]
        set netlists [list $netlist]
    } else {
        set supply [netlist::generator]
        set netlists [netlist::includes $netlist mcml_bias_1]
    }

    # common mode of a like driver's outputs
    set lines [list "levels $cell" {*}[top $header $netlists] \
        "vb b 0 [expr {$vdd - 0.55}]" "vbn_ b_n 0 [expr {$vdd - 0.85}]" \
        "xdrv b b_n d d_n vbn vcc 0 $cell" "xload d d_n o o_n vbn vcc 0 $cell" \
        .control "set num_threads=1" op "echo state levels" "print v(d) v(d_n)" .endc .end]
    fileutil::writeFile [file join $folder levels.sp] [join $lines \n]\n
    set values [netlist::readop [spice $folder levels.sp levels.log]]
    set vcm [expr {([netlist::lookup $values levels v(d)] + [netlist::lookup $values levels v(d_n)]) / 2.0}]

    fileutil::writeFile [file join $folder step.sp] [deck $cell $header $netlists $vcm $elements Y $spec]
    set log [spice $folder step.sp step.log]
    set values [netlist::readop $log]
    set half [halfcircuit $values $elements Y $spec [dict create c [netlist::lookup $values probe abs(i(vc0))]]]
    set predicted [predicted $half]

    set edges [fulledges [file join $folder full.txt]]

    variable figures
    set figures [dict create \
        vcm $vcm \
        gm_us [expr {1e6 * [dict get $half gm]}] \
        cgs_ff [expr {1e15 * [dict get $half cgs]}] \
        cgd_ff [expr {1e15 * [dict get $half cgd]}] \
        gate_ground_ff [expr {1e15 * [dict get $predicted cg0]}] \
        rbody_ff [expr {1e15 * [dict get $half cb]}] \
        cl_ff [expr {1e15 * [dict get $half cl]}] \
        wiring_ff [expr {1e15 * [dict get $half wiring]}] \
        rbias_kohm [expr {1e-3 / [dict get $half g]}] \
        zeta_5b [dict get $predicted zeta5b] \
        zeta_full [dict get $predicted zetafull] \
        wn_5c_grad [expr {1e-9 * [dict get $predicted wn5c]}] \
        wn_full_grad [expr {1e-9 * [dict get $predicted wnfull]}] \
        zero_grad [expr {1e-9 * [dict get $predicted zero]}] \
        overshoot_pct [expr {100 * max([dict get $edges overshoot], [dict get $edges overshoot_single])}] \
        overshoot_diff_pct [expr {100 * [dict get $edges overshoot]}] \
        overshoot_single_pct [expr {100 * [dict get $edges overshoot_single]}] \
        delay_rise_ps [expr {1e12 * [dict get $edges delay_rise]}] \
        delay_fall_ps [expr {1e12 * [dict get $edges delay_fall]}]]

    # fit of the small step, with the zero where the full form puts it
    set small [stepfit::read [file join $folder small.txt]]
    lassign [thin [dict get $small times] [dict get $small values] 400] times values
    set fit [stepfit::fit $times $values -start [expr {($start + 0.5) * 1e-12}] -zero [dict get $predicted zero]]
    dict set figures zeta_fit [dict get $fit zeta]
    dict set figures wn_fit_grad [expr {1e-9 * [dict get $fit wn]}]
    dict set figures fit_rms [dict get $fit rms]
    dict set figures zeta_error_pct [stepfit::error_pct [dict get $fit zeta] [dict get $predicted zeta5b]]
    dict set figures omega_error_pct [stepfit::error_pct [dict get $fit wn] [dict get $predicted wn5c]]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [netlist::command ::step::main ::step::figures $argv]
}
