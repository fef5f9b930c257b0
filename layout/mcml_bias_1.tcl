source [file join [file dirname [info script]] template.tcl]

# replicas: tail fingers, bleed width and fingers, load finger width and length, return width
set tail_fingers 5
set bleed_w 2
set bleed_nf 1
set load_w 0.57
set load_l 0.66
set return_w 1.75

# a bleed finger wider than 2 um meets the gates of the upper row
set bleed_finger [expr {double($bleed_w) / $bleed_nf}]
if {$bleed_finger < 0.3 || $bleed_finger > 2.0} {
    error "mcml_bias_1: bleed fingers of $bleed_finger um are outside 0.3 to 2.0"
}
if {$return_w < 0.3 || $return_w > 2.0} {
    error "mcml_bias_1: return_w of $return_w um is outside 0.3 to 2.0"
}

# rppd array from the left: d dummy, r r1, f rref
set array {d r r r f r r f r r f r r f r r f r r f r r f r r f r r r r d}

set outdir [template::outdir mcml_bias_1]

# rows, by the lower edge of their diffusion
set row_l 0.55
set row_h 3.47
set row_hh 5.47
set top_row 4.25
set bottom_row 1.31
set res_y 0.45
set pitch 0.8
set height [template::value cell_height]

proc snap {value} {
    return [template::snap $value]
}

proc rect {layer x1 y1 x2 y2} {
    template::rect $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# wires between via centres, drawn past each end to enclose the vias
proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

# a vertical run that ends exactly where given
proc run {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y} {
    cut via1 $x $y
}

proc via2 {x y} {
    cut via2 $x $y
}

# gate bars are too narrow to enclose a via on their own
proc bar_via {x y} {
    template::via1 [snap $x] [snap $y]
}

proc stack {x y} {
    template::stack [snap $x] [snap $y]
}

# via2 with flat pads, for a run that ends close to a parallel wire
proc via2_flat {x y} {
    via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}

proc span {nf l} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# a transistor placed by the lower left corner of its diffusion, gate contacts on one side
proc mos {kind name x y w l nf side} {
    global device
    set pmos [string match *pmos $kind]
    set dx [expr {$pmos ? 0.31 : 0.0}]
    if {$side eq "top"} {
        set dy [expr {$pmos ? 0.31 : 0.18}]
        set contacts {topc 1 botc 0}
    } else {
        set dy 0.37
        set contacts {topc 0 botc 1}
    }
    template::device $kind $name [snap [expr {$x - $dx}]] [snap [expr {$y - $dy}]] \
        w $w l $l nf $nf {*}$contacts viasrc 0 viadrn 0 viagate 0 conn_gates 1
    dict set device $name [dict create x $x y $y w $w l $l nf $nf side $side]
}

proc param {name key} {
    global device
    return [dict get $device $name $key]
}

proc strip {name k} {
    return [expr {[param $name x] + 0.15 + $k * ([param $name l] + 0.38)}]
}

proc right {name} {
    return [expr {[param $name x] + [span [param $name nf] [param $name l]]}]
}

proc top {name} {
    return [expr {[param $name y] + [param $name w]}]
}

proc gate {name} {
    if {[param $name side] eq "top"} {
        return [expr {[top $name] + 0.22}]
    }
    return [expr {[param $name y] - 0.22}]
}

# metal1 of strip k stretched to y
proc reach {name k y} {
    set x [strip $name $k]
    set low [expr {[param $name y] + 0.07}]
    set high [expr {[top $name] - 0.07}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $low)}] [expr {$x + 0.13}] [expr {max($y, $high)}]
}

proc to_vss {name strips} {
    foreach k $strips {
        reach $name $k 0
    }
}

proc to_vcc {name strips} {
    global height
    foreach k $strips {
        reach $name $k $height
    }
}

# strip joined to its own gate bar
proc diode {name k} {
    if {[param $name side] eq "top"} {
        reach $name $k [expr {[gate $name] + 0.08}]
    } else {
        reach $name $k [expr {[gate $name] - 0.08}]
    }
}

# metal2 bus at y over the given strips, stretching any strip that ends short of it
proc bus {name strips y {from ""} {to ""}} {
    set xs {}
    foreach k $strips {
        set x [strip $name $k]
        if {$y > [top $name] - 0.22} {
            reach $name $k [expr {$y + 0.15}]
        }
        via1 $x $y
        lappend xs $x
    }
    foreach x [list $from $to] {
        if {$x ne ""} {
            lappend xs $x
        }
    }
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# resistor segment 0.5 um wide, placed by the lower left corner of its poly
proc segment {kind name x l} {
    global res_y
    template::device $kind $name [snap $x] $res_y w 0.5 l $l bar 0 guard 0 vias 0
}

proc head {l end} {
    global res_y
    if {$end eq "bottom"} {
        return [expr {$res_y + 0.15}]
    }
    return [expr {$res_y + $l + 0.71}]
}

proc strap {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) + 0.02}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.48}] [expr {$y + 0.1}]
}

proc head_via {x y} {
    rect metal1 [expr {$x + 0.12}] [expr {$y - 0.15}] [expr {$x + 0.38}] [expr {$y + 0.15}]
    via1 [expr {$x + 0.25}] $y
}

# low runs on metal3 under the bias track and drops to the strips it meets
proc low_drop {x} {
    via2 $x 0.6
    rect metal2 [expr {$x - 0.15}] 0.45 [expr {$x + 0.15}] 0.97
    via1 $x 0.82
}

proc vbn_drop {x y} {
    via1 $x $y
    vwire metal2 $x 1.26 $y
    via2 $x 1.26
}

proc vss_drop {x y} {
    via1 $x $y
    vwire metal2 $x 0.26 $y
    bar_via $x 0.26
}

# nwell tie along the top of a full-height device, met by its supply strips
proc tie_strip {x1 x2} {
    rect ntap $x1 5.8 $x2 6.3
    rect ntapc [expr {$x1 + 0.2}] 5.95 [expr {$x2 - 0.2}] 6.15
    rect metal1 [expr {$x1 + 0.2}] 5.95 [expr {$x2 - 0.2}] 6.15
}

# strips of one device that are even (sources) or odd (drains)
proc strips {name parity} {
    set result {}
    for {set k $parity} {$k <= [param $name nf]} {incr k 2} {
        lappend result $k
    }
    return $result
}

proc px {p} {
    global rppd_x pitch
    return [expr {$rppd_x + $p * $pitch}]
}

# rppd link between the heads of segments a and b, over a track on metal2 or metal3
proc hop {layer a b y track} {
    foreach p [list $a $b] {
        set x [expr {[px $p] + 0.25}]
        head_via [px $p] $y
        if {$layer eq "metal3"} {
            vwire metal2 $x $y $track 0.3
            via2 $x $track
        } else {
            vwire metal2 $x $y $track
        }
    }
    hwire $layer $track [expr {[px $a] + 0.25}] [expr {[px $b] + 0.25}]
}

# columns, left to right
set rb_x 0.7
set bias_x [expr {$rb_x + 6 * $pitch + 0.95}]
set sub_x [expr {$bias_x + 0.44}]
set comp_x [expr {$sub_x + [span 4 0.5] + 0.34}]
set vi_x [expr {$comp_x + [span 1 16] + 0.4}]
set riser_x [expr {$vi_x + [span 5 1] + 0.37}]
set amp_x [expr {$vi_x + [span 5 1] + 0.7}]

# upper row from amp_x: amplifier tail with hold, clamp, error amplifier
# lower row from amp_x: reference load, return mirror, second capacitor, replicas
set clamp_x [expr {$amp_x + [span 4 8] + 0.7}]
set clamp_sub_x [expr {$clamp_x + [span 1 3] + 0.5}]
set return_x [expr {$amp_x + [span 2 8] + 0.7}]
set comp2_x [expr {$return_x + 2 * [span 1 4] + 1.4}]
set bleed_h_x [expr {$comp2_x + [span 1 16] + 0.85}]
set tail_x [expr {$bleed_h_x + [span $bleed_nf 0.5] + 0.7}]
set bleed_l_x [expr {$tail_x + [span $tail_fingers 0.5] + 0.7}]
set pair_x [expr {$bleed_l_x + [span $bleed_nf 0.5] + 0.7}]
set pair_right [expr {$pair_x + [span 2 0.13]}]
set amp_n_x [expr {$pair_right - [span 4 1]}]
set amp_p_x [expr {$amp_n_x - 0.7 - [span 4 1]}]
if {$amp_p_x < $clamp_sub_x + [span 1 3] + 0.5} {
    error "mcml_bias_1: the error amplifier does not fit beside the clamps"
}
set high_x [expr {$pair_right + 0.4}]
set loads_x [expr {$high_x + 1.0}]
set load_l_x [expr {$loads_x + [span 2 $load_l] + 0.7}]
set low_x [expr {$load_l_x + [span 2 $load_l] + 0.3}]
set rppd_x [expr {$low_x + 0.75}]
set last [expr {[llength $array] - 1}]
set shift_x [expr {$rppd_x + $last * $pitch + 0.25}]
set well_x [expr {$shift_x + 1.45}]
set sub_p_x [expr {$well_x + [span 4 1] + [span 12 1] + [span 1 0.5] + 2 * 0.62 + 0.53}]
set catch_x [expr {$sub_p_x + [span 1 4] + 0.62}]
set mirror_x [expr {max($well_x + 2 * [span 4 1] + [span 4 2] + 3 * 0.62, $catch_x + [span 1 1] + 0.5)}]
set well_right [expr {$mirror_x + [span 12 4] + 0.31}]
set sites [template::sites [expr {$well_right + [template::value well_inset]}]]

set device {}
template::start mcml_bias_1 $sites
template::rails

# bias resistor, VCC at the top of the first segment and bias at the bottom of the last
set rb_l 5.75
for {set j 0} {$j < 7} {incr j} {
    segment rhigh rb_$j [expr {$rb_x + $j * $pitch}] $rb_l
}
for {set j 0} {$j < 6} {incr j} {
    strap [expr {$rb_x + $j * $pitch}] [expr {$rb_x + ($j + 1) * $pitch}] [head $rb_l [expr {$j % 2 ? "top" : "bottom"}]]
}
rect metal1 [expr {$rb_x + 0.12}] [head $rb_l top] [expr {$rb_x + 0.38}] $height
set y [head $rb_l bottom]
rect metal1 [expr {$rb_x + 6 * $pitch + 0.02}] [expr {$y - 0.1}] [expr {$bias_x + 0.13}] [expr {$y + 0.1}]
rect metal1 [expr {$bias_x - 0.13}] [expr {$y - 0.1}] [expr {$bias_x + 0.13}] 5.33

# start-up pair left of the capacitor, gate bars on one line and bias from the line above
mos sg13_lv_nmos sub $sub_x $row_l 2 0.5 4 top
mos sg13_lv_nmos sub_d $sub_x [expr {[gate sub] + 0.22}] 1 0.5 1 bottom
reach sub_d 0 5.33
reach sub_d 1 4.55
diode sub_d 1
foreach k {0 2 4} {
    via1 [strip sub $k] 0.82
}
foreach k {1 3} {
    via1 [strip sub $k] 2.1
}

# compensation capacitor
mos sg13_lv_nmos comp $comp_x $row_l 4 16 1 top
to_vss comp {0 1}
set x [expr {$comp_x + 2.0}]
stack $x [gate comp]
vwire metal3 $x 1.26 [gate comp]

# bias mirror above the capacitor and the current source, grounded through the capacitor's strip
mos sg13_lv_nmos nb $comp_x $row_hh 1 2 8 bottom
rect metal1 [expr {$bias_x - 0.13}] 5.17 [strip nb 0] 5.33
diode nb 1
diode nb 7
bus nb {0 2 4 6 8} 5.88
set x [strip comp 1]
run metal2 $x 4.15 5.98
via1 $x 4.3
bus nb {3 5} 6.3
via2 [strip nb 5] 6.3
run metal3 [strip nb 5] 3.68 6.45

# sub leaves over the bias mirror, above the pbias riser
set x [strip sub_d 1]
stack $x 4.4
vwire metal3 $x 4.4 7.14
set jog_x [strip nb 8]
hwire metal3 7.14 $x $jog_x
vwire metal3 $jog_x 6.3 7.14

# reference current source
mos sg13_lv_nmos vi $vi_x $row_l 4 1 5 top
bus vi {1 3 5} 0.82 [strip sub 0]
rect metal2 [expr {[strip vi 1] - 0.1}] 0.45 [expr {[strip vi 5] + 0.1}] 0.95
bus vi {0 2 4} 2.1 [strip sub 1]
via2 [strip vi 4] 2.1
stack [strip vi 5] 3.36
set gate_vi_x [expr {[strip vi 4] + 0.69}]
stack $gate_vi_x [gate vi]

# gate_vi down the gap to the reference load, bias across it to the amplifier tail
rect metal1 [strip vi 5] [expr {[gate vi] - 0.08}] [expr {$riser_x + 0.1}] [expr {[gate vi] + 0.08}]
rect metal1 [expr {$riser_x - 0.1}] 1.0 [expr {$riser_x + 0.1}] [expr {[gate vi] + 0.08}]
rect metal1 [expr {$riser_x - 0.1}] 1.0 [expr {$amp_x + 0.28}] 1.2
rect metal1 [strip nb 8] 5.17 [expr {$riser_x + 0.15}] 5.33
bar_via $riser_x [gate nb]
set x [expr {$amp_x + 0.77}]
hwire metal2 [gate nb] $riser_x $x
vwire metal2 $x [expr {$row_h - 0.22}] [gate nb]
bar_via $x [expr {$row_h - 0.22}]

# amplifier tail on the two inner fingers and hold on the outer two, over the reference load
mos sg13_lv_nmos amp_tail $amp_x $row_h 2 8 4 bottom
mos sg13_lv_nmos ref $amp_x $row_l 2 8 2 top
vbn_drop [strip amp_tail 0] 3.8
vbn_drop [strip amp_tail 4] 3.8
stack [strip amp_tail 2] 4.2

# ground strips of the tail drop onto the reference load and, past its end, the return mirror
set x [strip amp_tail 1]
via1 $x 3.8
vwire metal2 $x 2.3 3.8
via1 $x 2.3
to_vss ref {1}
set x [strip amp_tail 3]
via1 $x 3.8
vwire metal2 $x 2.0 3.8

# ref_d leaves through the gap beside the reference load
diode ref 2
set refd_x [expr {[right ref] + 0.38}]
via1 [strip ref 2] 1.9
hwire metal2 1.9 [strip ref 2] $refd_x
vwire metal2 $refd_x 1.9 5.04
via2 $refd_x 5.04

# return mirror: the diode (return, ground) beside the narrower output (ground, low),
# bottoms level and the gate bars joined through the gap
mos sg13_lv_nmos return_d $return_x $row_l 2 4 1 top
mos sg13_lv_nmos return [expr {[right return_d] + 0.7}] $row_l $return_w 4 1 top
to_vss return_d {1}
to_vss return {0}
diode return_d 0
set x [expr {[right return_d] + 0.35}]
rect metal1 [expr {[strip return_d 1] - 0.1}] [expr {[gate return_d] - 0.08}] [expr {$x + 0.1}] [expr {[gate return_d] + 0.08}]
rect metal1 [expr {$x - 0.1}] [expr {[gate return] - 0.08}] [expr {$x + 0.1}] [expr {[gate return_d] + 0.08}]
rect metal1 [expr {$x - 0.1}] [expr {[gate return] - 0.08}] [expr {[strip return 0] + 0.1}] [expr {[gate return] + 0.08}]
low_drop [strip return 1]
set x [strip return_d 0]
via1 $x 2.66
vwire metal2 $x 2.66 2.94 0.3
via2 $x 2.94
hwire metal2 2.0 [strip return 0] [strip amp_tail 3]
via1 [strip return 0] 2.0

# second compensation capacitor, its gate bar met by the drop of the outer hold finger
mos sg13_lv_nmos comp2 $comp2_x $row_l 2 16 1 top
to_vss comp2 {0 1}
set x [strip amp_tail 4]
if {$x < [strip comp2 0] + 0.6 || $x > [strip comp2 1] - 0.6} {
    error "mcml_bias_1: the hold drop misses the gate of comp2"
}
bar_via $x [gate comp2]

# a clamp: source to VBN, drain to the pull track at 5.88, gate up to its metal3 track
proc clamp {name x track} {
    global row_h
    mos sg13_lv_nmos $name $x $row_h 3.4 3 1 bottom
    vbn_drop [strip $name 1] 3.8
    set x [strip $name 0]
    via1 $x 4.8
    vwire metal2 $x 4.8 5.88
    via2 $x 5.88
    set x [expr {([strip $name 0] + [strip $name 1]) / 2.0}]
    bar_via $x [gate $name]
    vwire metal2 $x [gate $name] $track
    via2 $x $track
}

# clamp on gate_vi, and the start-up clamp on sub beside it
clamp clamp $clamp_x 4.62
clamp clamp_sub $clamp_sub_x 6.3

# error amplifier
mos sg13_lv_nmos amp_p $amp_p_x $row_h 2 1 4 bottom
mos sg13_lv_nmos amp_n $amp_n_x $row_h 2 1 4 bottom
bus amp_p {1 3} 4.62
bus amp_n {1 3} 5.04
bus amp_p {0 2 4} 4.2
bus amp_n {0 2 4} 4.2 [strip amp_p 0]
via2 [strip amp_p 0] 4.2
hwire metal3 4.2 [strip amp_tail 2] [strip amp_p 0]
set x [strip amp_p 3]
run metal2 $x 4.52 5.61
via2 $x 5.46
set x [strip amp_n 3]
run metal2 $x 4.94 6.87
via2 $x 6.72
set shift_gate_x [expr {([strip amp_p 1] + [strip amp_p 2]) / 2.0}]
via2 $shift_gate_x 2.52
vwire metal2 $shift_gate_x 2.52 [gate amp_p]
bar_via $shift_gate_x [gate amp_p]

# replicas in the lower row, under the error amplifier
mos sg13_lv_nmos bleed_h $bleed_h_x $row_l $bleed_finger 0.5 $bleed_nf top
mos sg13_lv_nmos tail $tail_x $row_l 2 0.5 $tail_fingers top
mos sg13_lv_nmos bleed_l $bleed_l_x $row_l $bleed_finger 0.5 $bleed_nf top
mos sg13_lv_nmos pair $pair_x $row_l 2 0.13 2 top

to_vss bleed_h [strips bleed_h 0]
to_vss bleed_l [strips bleed_l 0]
set vss {}
set drains {}
for {set k 0} {$k <= $tail_fingers} {incr k} {
    if {$k % 2} {
        lappend drains $k
    } else {
        lappend vss $k
    }
}
to_vss tail $vss
bus tail $drains 1.72 [strip pair 1]
via1 [strip pair 1] 1.72
bus bleed_h [strips bleed_h 1] 1.3 $high_x
foreach k [strips bleed_l 1] {
    low_drop [strip bleed_l $k]
}
low_drop [strip pair 0]
low_drop [strip pair 2]

# vbn gates joined through the gaps, then down to the track on the left
foreach {a b} {bleed_h tail tail bleed_l} {
    set x [expr {[right $a] + 0.35}]
    rect metal1 [expr {[strip $a [param $a nf]] - 0.1}] [expr {[gate $a] - 0.08}] [expr {$x + 0.1}] [expr {[gate $a] + 0.08}]
    rect metal1 [expr {$x - 0.1}] [expr {min([gate $a], [gate $b]) - 0.08}] [expr {$x + 0.1}] [expr {max([gate $a], [gate $b]) + 0.08}]
    rect metal1 [expr {$x - 0.1}] [expr {[gate $b] - 0.08}] [expr {[strip $b 0] + 0.1}] [expr {[gate $b] + 0.08}]
}
set x [expr {[param bleed_h x] - 0.45}]
rect metal1 [expr {$x - 0.1}] [expr {[gate bleed_h] - 0.08}] [strip bleed_h 0] [expr {[gate bleed_h] + 0.08}]
rect metal1 [expr {$x - 0.13}] 1.26 [expr {$x + 0.13}] [expr {[gate bleed_h] + 0.08}]
stack $x 1.26

# high: bleed, pair gate, error amplifier gate and the load
set x [expr {([strip pair 0] + [strip pair 1]) / 2.0}]
rect metal1 [expr {$x - 0.13}] [gate pair] [expr {$x + 0.13}] [gate amp_n]
rect metal1 [strip pair 2] [expr {[gate pair] - 0.08}] [expr {$high_x + 0.15}] [expr {[gate pair] + 0.08}]
bar_via $high_x [gate pair]
rect metal2 [expr {$high_x - 0.1}] 1.15 [expr {$high_x + 0.1}] 6.72

# replica loads above their gate resistors, gate contacts joined along the bottom
set rbias_l 0.67
set load_y [expr {6.9 - $load_w}]
foreach name {h l} x [list $loads_x $load_l_x] {
    segment rhigh r_$name $x $rbias_l
    mos sg13_lv_nmos load_$name $x $load_y $load_w $load_l 2 bottom
    rect metal1 [expr {$x + 0.15}] [expr {[gate load_$name] - 0.08}] [expr {[right load_$name] - 0.15}] [expr {[gate load_$name] + 0.08}]
    rect metal1 [expr {$x + 0.15}] [expr {[head $rbias_l top] - 0.08}] [expr {$x + 0.41}] [expr {[gate load_$name] + 0.08}]
    to_vcc load_$name {0 2}
}
set y [head $rbias_l bottom]
rect metal1 [expr {$loads_x - 0.5}] [expr {$y - 0.1}] [expr {$load_l_x + 0.48}] [expr {$y + 0.1}]
rect metal1 [expr {$loads_x - 0.5}] [expr {$y - 0.1}] [expr {$loads_x - 0.3}] $height
via1 [strip load_h 1] 6.62
hwire metal2 6.62 $high_x [strip load_h 1]
via1 [strip load_l 1] 6.62
hwire metal2 6.62 [strip load_l 1] $low_x
vwire metal2 $low_x 0.6 6.62
via2 $low_x 0.6

# rppd array
set rppd_l 5.75
set r1 {}
set rref {}
foreach kind $array p [lsearch -all $array *] {
    segment rppd rppd_$p [px $p] $rppd_l
    switch -- $kind {
        r {lappend r1 $p}
        f {lappend rref $p}
        d {}
        default {error "mcml_bias_1: unknown segment $kind at $p"}
    }
}
if {[lindex $array 0] ne "d" || [lindex $array end] ne "d" || "d" in [lrange $array 1 end-1]} {
    error "mcml_bias_1: the rppd array needs a dummy at each end and nowhere else"
}
set bottom [head $rppd_l bottom]
set top [head $rppd_l top]

proc other {end} {
    return [expr {$end eq "top" ? "bottom" : "top"}]
}

# r1 from source at the bottom of its first segment: neighbours join on metal1
# at either end, and a hop over rref runs on metal2 at the top only, because the
# bottom tracks belong to rref
if {[lindex $r1 0] > [lindex $rref 0]} {
    error "mcml_bias_1: the source riser would cross the bottom hops of rref"
}
set end top
foreach a [lrange $r1 0 end-1] b [lrange $r1 1 end] {
    if {$b - $a == 1} {
        strap [px $a] [px $b] [head $rppd_l $end]
    } elseif {$end eq "top"} {
        hop metal2 $a $b $top [expr {$top - 0.53}]
    } else {
        error "mcml_bias_1: r1 would hop from $a to $b at the bottom"
    }
    set end [other $end]
}

# the grounded end of r1: down to the rail, or at the top through the last dummy
set p [lindex $r1 end]
if {$end eq "bottom"} {
    rect metal1 [expr {[px $p] + 0.12}] 0 [expr {[px $p] + 0.38}] $bottom
} elseif {$p == $last - 1} {
    strap [px $p] [px $last] $top
} else {
    error "mcml_bias_1: r1 ends at the top of $p, away from the last dummy"
}

# rref from low at the bottom of its first segment, hopping on metal3 at the top and metal2 at the bottom
set end top
foreach a [lrange $rref 0 end-1] b [lrange $rref 1 end] {
    if {$b - $a == 1} {
        error "mcml_bias_1: rref segments $a and $b are neighbours"
    }
    if {$end eq "top"} {
        hop metal3 $a $b $top 7.14
    } else {
        hop metal2 $a $b $bottom [expr {$bottom + 0.46}]
    }
    set end [other $end]
}

# dummies, both ends on VSS
foreach p [list 0 $last] x [list [expr {[px 0] - 0.42}] [expr {[px $last] + 0.7}]] {
    rect metal1 $x 0 [expr {$x + 0.2}] [expr {$top + 0.1}]
    rect metal1 [expr {min($x, [px $p] + 0.02)}] [expr {$top - 0.1}] [expr {max($x + 0.2, [px $p] + 0.48)}] [expr {$top + 0.1}]
    rect metal1 [expr {[px $p] + 0.12}] 0 [expr {[px $p] + 0.38}] $bottom
}

# source rises from the first r1 segment and low leaves under the bias track
set x [expr {[px [lindex $r1 0]] + 0.25}]
head_via [px [lindex $r1 0]] $bottom
vwire metal2 $x $bottom 3.36
via2 $x 3.36
stack [expr {[px [lindex $rref 0]] + 0.25}] $bottom
hwire metal3 0.6 [strip return 1] [expr {[px [lindex $rref 0]] + 0.25}]

# shift leaves the last rref segment over the top or along the bottom, past the last dummy
set p [lindex $rref end]
set x [expr {[px $p] + 0.25}]
if {$end eq "top"} {
    head_via [px $p] $top
    vwire metal2 $x $top 7.14 0.3
    via2 $x 7.14
    hwire metal3 7.14 $x $shift_x
    via2 $shift_x 7.14
    vwire metal2 $shift_x 2.52 7.14
} else {
    set y [expr {$bottom + 0.46}]
    head_via [px $p] $bottom
    vwire metal2 $x $bottom $y
    hwire metal2 $y $x $shift_x
    vwire metal2 $shift_x $y 2.52
}
via2 $shift_x 2.52

# pmos top row: error amplifier loads, the pull-up with its cascode, the start-up source and the catch
mos sg13_lv_pmos amp_nd $well_x $top_row 1 1 4 bottom
mos sg13_lv_pmos up [expr {[right amp_nd] + 0.62}] $top_row 1 1 12 bottom
mos sg13_lv_pmos up_cascode [expr {[right up] + 0.62}] $top_row 2 0.5 1 bottom
mos sg13_lv_pmos sub_p $sub_p_x $top_row 0.5 4 1 bottom
mos sg13_lv_pmos catch $catch_x $top_row 0.5 1 1 bottom
tie_strip $well_x [right up]
to_vcc sub_p {1}
to_vcc amp_nd {0 2 4}
to_vcc up {0 2 4 6 8 10 12}
diode amp_nd 1
diode amp_nd 3
diode up 1
diode up 3
bus up {5 7 9 11} 4.62 [strip up_cascode 0]
via1 [strip up_cascode 0] 4.62
stack [strip up_cascode 1] 5.88
set x [strip amp_nd 1]
via1 $x 4.8
vwire metal2 $x 4.8 6.72
via2 $x 6.72
set x [strip up 1]
via1 $x 4.8
vwire metal2 $x 4.8 5.46
via2 $x 5.46
set x [strip sub_p 0]
via1 $x 4.5
vwire metal2 $x 4.5 6.3
via2 $x 6.3

# catch: pull in from its track, VBN up from the bias track, drain down to VSS
set x [strip catch 0]
via1 $x 4.5
vwire metal2 $x 4.5 5.88
via2 $x 5.88
set x [expr {([strip catch 0] + [strip catch 1]) / 2.0}]
bar_via $x [gate catch]
vwire metal2 $x 1.26 [gate catch]
via2 $x 1.26
vss_drop [strip catch 1] 4.5

# pmos bottom row: reference pair and its tail, then the three mirrors
mos sg13_lv_pmos ref_n $well_x $bottom_row 2 1 4 bottom
mos sg13_lv_pmos ref_p [expr {[right ref_n] + 0.62}] $bottom_row 2 1 4 bottom
mos sg13_lv_pmos ref_tail [expr {[right ref_p] + 0.62}] $bottom_row 2 2 4 bottom
foreach k {0 2 4} {
    reach ref_tail $k 3.62
}
diode ref_tail 3
bus ref_n {0 2 4} 2.52
bus ref_p {0 2 4} 2.52
bus ref_tail {1} 2.52 [strip ref_n 0]

# gate_vi and ref_d rise beside the devices of the top row
set x [expr {$well_x + 0.5}]
bus ref_n {1 3} 2.94 $x
run metal2 $x 2.84 4.77
via2 $x 4.62
set x [expr {[right amp_nd] + 0.31}]
bus ref_p {1 3} 2.94 $x
run metal2 $x 2.84 5.19
via2 $x 5.04

# pbias from the tail diode to the cascode gate
set pbias_x [expr {[param up_cascode x] + 0.59}]
via1 [strip ref_tail 3] 3.0
hwire metal2 3.0 [strip ref_tail 3] $pbias_x
run metal2 $pbias_x 3.0 [gate up_cascode]
via2 $pbias_x 3.78
bar_via $pbias_x [gate up_cascode]
set x [expr {([strip sub_p 0] + [strip sub_p 1]) / 2.0}]
rect metal1 [expr {$pbias_x - 0.15}] [expr {[gate sub_p] - 0.08}] [expr {$x + 0.15}] [expr {[gate sub_p] + 0.08}]

# source to the gate of ref_n, from the left
set x [expr {$well_x - 0.45}]
rect metal1 [expr {$x - 0.15}] [expr {[gate ref_n] - 0.08}] [strip ref_n 0] [expr {[gate ref_n] + 0.08}]
bar_via $x [gate ref_n]
run metal2 $x [gate ref_n] 3.51
via2 $x 3.36

# the three mirrors on twelve fingers of 4 um, drains in the order mirror inject return return inject mirror
mos sg13_lv_pmos mirror $mirror_x $bottom_row 4 4 12 bottom
to_vcc mirror {0 2 4 6 8 10 12}
tie_strip $mirror_x [right mirror]
rect metal1 [expr {[strip ref_tail 0] - 0.13}] 3.42 [expr {[strip mirror 0] + 0.13}] 3.64
set x [expr {[strip mirror 0] + 2.19}]
bar_via $x [gate mirror]
vwire metal2 $x [gate mirror] 2.1
bus mirror {1 11} 2.1 $x
bus mirror {3 9} 2.52
bus mirror {5 7} 2.94
via2 [strip mirror 1] 2.1
via2 [strip mirror 3] 2.52
via2 [strip mirror 5] 2.94

rect nwell [expr {$well_x - 0.31}] 1.0 $well_right 6.56

# long tracks on metal3
hwire metal3 2.1 [strip vi 4] [strip mirror 1]
hwire metal3 2.52 $shift_gate_x [strip mirror 3]
hwire metal3 2.94 [strip return_d 0] [strip mirror 5]
hwire metal3 3.36 [strip vi 5] [expr {$well_x - 0.45}]
hwire metal3 3.78 [strip nb 5] $pbias_x
hwire metal3 4.62 $gate_vi_x [expr {$well_x + 0.5}]
hwire metal3 5.04 $refd_x [expr {[right amp_nd] + 0.31}]
hwire metal3 5.46 [strip amp_p 3] [strip up 1]
hwire metal3 5.88 [strip clamp 0] [strip catch 0]
hwire metal3 6.3 $jog_x [strip sub_p 0]
hwire metal3 6.72 [strip amp_n 3] [strip amp_nd 1]

# reference input
set track [expr {int(ceil(([strip ref_p 1] + 0.3) / [template::value pin_pitch]))}]
set x [template::pin VREF $track 0.94 2.2]
bar_via $x [gate ref_p]

template::finish mcml_bias_1 {VBN VREF VCC VSS} $outdir {VBN}
