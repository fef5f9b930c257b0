source [file join [file dirname [info script]] template.tcl]

# sense replica: tail fingers, bleed width and fingers, pair and load fingers
set tail_fingers 5
set bleed_w 2
set bleed_nf 1
set pair_nf 2
set load_nf 2

# high and low replicas: finger width of tail and bleeds, pair, tail and load fingers
set replica_finger 1
set replica_pair_nf 1
set replica_tail_nf 5
set replica_load_nf 1

# load finger width and length, return width
set load_w 0.57
set load_l 0.66
set return_w 1.7

# a bleed finger wider than 2 um meets the gates of the upper row
set bleed_finger [expr {double($bleed_w) / $bleed_nf}]
if {$bleed_finger < 0.3 || $bleed_finger > 2.0} {
    error "mcml_bias_1: bleed fingers of $bleed_finger um are outside 0.3 to 2.0"
}

# the replica strips take vias at the two lower bus levels, below their own gate bar
if {$replica_finger < 1.0 || $replica_finger > 2.0} {
    error "mcml_bias_1: replica fingers of $replica_finger um are outside 1.0 to 2.0"
}

if {$return_w < 0.3 || $return_w > 2.0} {
    error "mcml_bias_1: return_w of $return_w um is outside 0.3 to 2.0"
}

# rppd array from the left: d dummy, r r1, f rref; the wider gap in the middle
# puts both centroids on the centre
set array {d r r r f r r f r r f r r f r r f r r f r r r r f r r f r r f r r f r r f r r f r r r d}

set outdir [template::outdir mcml_bias_1]

# rows, by the lower edge of their diffusion
set row_l 0.55
set row_h 3.47
set top_row 4.25
set bottom_row 1.31
set res_y 0.45
set pitch 0.8
set height [template::value cell_height]

# metal2 levels of the replica strips
set level_a 0.82
set level_b 1.3
set level_c 1.78
set level_d 2.26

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

# centre of the channel between strips k and k + 1
proc channel {name k} {
    return [expr {([strip $name $k] + [strip $name [expr {$k + 1}]]) / 2.0}]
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

# neighbouring gate bars joined through the gap
proc join_gates {a b} {
    set x [expr {[right $a] + 0.35}]
    rect metal1 [expr {[strip $a [param $a nf]] - 0.1}] [expr {[gate $a] - 0.08}] [expr {$x + 0.1}] [expr {[gate $a] + 0.08}]
    rect metal1 [expr {$x - 0.1}] [expr {min([gate $a], [gate $b]) - 0.08}] [expr {$x + 0.1}] [expr {max([gate $a], [gate $b]) + 0.08}]
    rect metal1 [expr {$x - 0.1}] [expr {[gate $b] - 0.08}] [expr {[strip $b 0] + 0.1}] [expr {[gate $b] + 0.08}]
}

# gate bar stretched sideways to x
proc gate_to {name x} {
    set y [gate $name]
    rect metal1 [expr {min($x, [strip $name 0])}] [expr {$y - 0.08}] [expr {max($x, [strip $name [param $name nf]])}] [expr {$y + 0.08}]
}

# resistor segment 0.5 um wide, placed by the lower left corner of its poly
proc segment {kind name x l {y ""}} {
    global res_y
    if {$y eq ""} {
        set y $res_y
    }
    template::device $kind $name [snap $x] [snap $y] w 0.5 l $l bar 0 guard 0 vias 0
}

proc head {l end {y ""}} {
    global res_y
    if {$y eq ""} {
        set y $res_y
    }
    if {$end eq "bottom"} {
        return [expr {$y + 0.15}]
    }
    return [expr {$y + $l + 0.71}]
}

proc strap {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) + 0.02}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.48}] [expr {$y + 0.1}]
}

proc head_via {x y} {
    rect metal1 [expr {$x + 0.12}] [expr {$y - 0.15}] [expr {$x + 0.38}] [expr {$y + 0.15}]
    via1 [expr {$x + 0.25}] $y
}

# sense_l runs on metal3 under the bias track and drops to the strips it meets
proc sense_drop {x} {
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

# metal2 from y1 to a track at y2
proc riser {x y1 y2 {width 0.2}} {
    vwire metal2 $x $y1 $y2 $width
    via2 $x $y2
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

# columns, left to right: rppd array, capacitor, bias resistor, start-up pair, current source
set rppd_x 0.7
set last [expr {[llength $array] - 1}]
set shift_x [expr {[px $last] + 0.25}]
set comp_x [expr {[px $last] + 1.5}]
set rb_x [expr {$comp_x + [span 2 16] + 0.9}]
set bias_x [expr {$rb_x + 6 * $pitch + 0.95}]
set sub_x [expr {$bias_x + 0.44}]
set vi_x [expr {$sub_x + [span 4 0.5] + 0.34}]
set riser_x [expr {$vi_x + [span 5 1] + 0.37}]
set amp_x [expr {$vi_x + [span 5 1] + 0.7}]
set refd_x [expr {$amp_x + [span 2 8] + 0.38}]

set device {}
template::start mcml_bias_1 0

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

# rref from sense_l at the bottom of its first segment, hopping on metal3 at the top and metal2 at the bottom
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

# source rises from the first r1 segment and sense_l leaves under the bias track
set source_x [expr {[px [lindex $r1 0]] + 0.25}]
head_via [px [lindex $r1 0]] $bottom
vwire metal2 $source_x $bottom 3.36
via2 $source_x 3.36
set rref_x [expr {[px [lindex $rref 0]] + 0.25}]
stack $rref_x $bottom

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

# compensation capacitor, Xcomp and Xcomp2 in parallel as two fingers of 6 um
mos sg13_lv_nmos comp $comp_x $row_l 6 16 2 top
to_vss comp {0 1 2}
set x [expr {[strip comp 0] + 2.0}]
bar_via $x [gate comp]
vbn_drop $x [gate comp]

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

# start-up pair, gate bars on one line and bias from the line above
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
set x [strip sub_d 1]
stack $x 4.4
vwire metal3 $x 4.4 6.3

# reference current source
mos sg13_lv_nmos vi $vi_x $row_l 4 1 5 top
bus vi {1 3 5} 0.82 [strip sub 0]
rect metal2 [expr {[strip vi 1] - 0.1}] 0.45 [expr {[strip vi 5] + 0.1}] 0.95
bus vi {0 2 4} 2.1 [strip sub 1]
via2 [strip vi 4] 2.1
stack [strip vi 5] 3.36
set gate_vi_x [expr {[strip vi 4] + 0.69}]
stack $gate_vi_x [gate vi]

# middle rows, loads and mirrors below, bias and amplifier above
mos sg13_lv_nmos ref $amp_x $row_l 2 8 2 top
mos sg13_lv_nmos return_d [expr {[right ref] + 0.7}] $row_l 2 4 1 top
mos sg13_lv_nmos return [expr {[right return_d] + 0.7}] $row_l $return_w 4 1 top
mos sg13_lv_nmos hold [expr {[right return] + 0.7}] $row_l 1.97 4 2 top
mos sg13_lv_nmos sink [expr {[right hold] + 0.7}] $row_l 2 4 2 top
mos sg13_lv_nmos nb $amp_x $row_h 2 2 4 bottom
mos sg13_lv_nmos nb_c [expr {[right nb] + 0.7}] $row_h 1 2 1 bottom
mos sg13_lv_nmos amp_tail [expr {max([right nb_c] + 0.7, $refd_x + 0.55)}] $row_h 2 8 2 bottom
mos sg13_lv_nmos amp_p [expr {[right amp_tail] + 0.7}] $row_h 2 1 4 bottom
mos sg13_lv_nmos amp_n [expr {[right amp_p] + 0.7}] $row_h 2 1 4 bottom

# gate_vi down the gap to the reference load, bias across it to the bias mirror
rect metal1 [strip vi 5] [expr {[gate vi] - 0.08}] [expr {$riser_x + 0.1}] [expr {[gate vi] + 0.08}]
rect metal1 [expr {$riser_x - 0.1}] 1.0 [expr {$riser_x + 0.1}] [expr {[gate vi] + 0.08}]
rect metal1 [expr {$riser_x - 0.1}] 1.0 [expr {$amp_x + 0.28}] 1.2
rect metal1 [expr {$bias_x - 0.13}] 5.17 [expr {$riser_x + 0.15}] 5.33
bar_via $riser_x 5.25
set x [channel nb 0]
hwire metal2 5.25 $riser_x $x
vwire metal2 $x [gate nb] 5.25
bar_via $x [gate nb]

# bias mirror and cascode bias
diode nb 0
diode nb 4
stack [strip nb 2] 3.78
stack [strip nb_c 1] 4.2
join_gates nb nb_c
join_gates nb_c amp_tail
reach nb_c 0 5.35
bus nb {1 3} 5.2 [strip nb_c 0]
via1 [strip nb_c 0] 5.2
set x [strip ref 1]
via1 $x 2.3
vwire metal2 $x 2.3 5.2

# reference load, ref_d out through the gap beside it
to_vss ref {1}
diode ref 2
via1 [strip ref 2] 1.9
hwire metal2 1.9 [strip ref 2] $refd_x
riser $refd_x 1.9 5.04

# amplifier tail and pair, sources on one bus
bus amp_tail {0 2} 4.2
bus amp_p {0 2 4} 4.2
bus amp_n {0 2 4} 4.2 [strip amp_tail 2]
bus amp_p {1 3} 4.62
bus amp_n {1 3} 5.04
set x [strip amp_p 3]
run metal2 $x 4.52 5.61
via2 $x 5.46
set x [strip amp_n 3]
run metal2 $x 4.94 6.87
via2 $x 6.72
set shift_gate_x [channel amp_p 1]
riser $shift_gate_x [gate amp_p] 2.52
bar_via $shift_gate_x [gate amp_p]

# the tail's ground strip drops to the return mirror
set x [strip amp_tail 1]
via1 $x 3.7
vwire metal2 $x 2.0 3.7
hwire metal2 2.0 [strip return 0] $x
via1 [strip return 0] 2.0

# return mirror: the diode (ground, return) beside the narrower output (ground, sense_l),
# bottoms level and the gate bars joined through the gap
to_vss return_d {0}
to_vss return {0}
diode return_d 1
join_gates return_d return
set x [strip return_d 1]
via1 $x 2.66
riser $x 2.66 2.94 0.3
sense_drop [strip return 1]

# hold mirror, sink gate out to the right
to_vss hold {0 2}
to_vss sink {0 2}
stack [strip hold 1] 1.26
diode sink 1
join_gates hold sink
set sink_x [expr {max([right amp_n], [right sink]) + 0.4}]
gate_to sink $sink_x
bar_via $sink_x [gate sink]
riser $sink_x [gate sink] 7.14

# replicas, the sense replica mirrored against the others; the high and low bleeds sit
# between Xpair and Xtail, so that their outputs rise clear of the clamp drops
set sense_vbn_x [expr {$sink_x + 0.75}]
set replica_x [expr {$sense_vbn_x + 0.45}]
mos sg13_lv_nmos bleed_sl $replica_x $row_l $bleed_finger 0.5 $bleed_nf top
mos sg13_lv_nmos tail_s [expr {[right bleed_sl] + 0.7}] $row_l 2 0.5 $tail_fingers top
mos sg13_lv_nmos bleed_sh [expr {[right tail_s] + 0.7}] $row_l $bleed_finger 0.5 $bleed_nf top
mos sg13_lv_nmos pair_sh [expr {[right bleed_sh] + 0.7}] $row_l 2 0.13 $pair_nf top
mos sg13_lv_nmos pair_sl [expr {[right pair_sh] + 0.7}] $row_l 2 0.13 $pair_nf top
mos sg13_lv_nmos pair [expr {[right pair_sl] + 0.7}] $row_l 2 0.13 $replica_pair_nf top
mos sg13_lv_nmos bleed_l [expr {[right pair] + 0.7}] $row_l $replica_finger 0.5 1 top
mos sg13_lv_nmos bleed_h [expr {[right bleed_l] + 0.7}] $row_l $replica_finger 0.5 1 top
mos sg13_lv_nmos tail [expr {[right bleed_h] + 0.7}] $row_l $replica_finger 0.5 $replica_tail_nf top
set replica_vbn_x [expr {[right tail] + 0.45}]

# ground strips; Xbleed_h turned, its output on the left
foreach name {bleed_sl tail_s bleed_sh bleed_l tail} {
    to_vss $name [strips $name 0]
}
to_vss bleed_h {1}

# vbn gates joined through the gaps, each chain down to the track at its outer end
join_gates bleed_sl tail_s
join_gates tail_s bleed_sh
join_gates bleed_l bleed_h
join_gates bleed_h tail
gate_to bleed_sl $sense_vbn_x
gate_to tail $replica_vbn_x
foreach {name x} [list bleed_sl $sense_vbn_x tail $replica_vbn_x] {
    rect metal1 [expr {$x - 0.13}] 1.26 [expr {$x + 0.13}] [expr {[gate $name] + 0.08}]
    stack $x 1.26
}

# tails to their pairs
bus tail_s [strips tail_s 1] $level_b [strip pair_sl [expr {$pair_nf - 1}]]
foreach name {pair_sh pair_sl} {
    foreach k [strips $name 1] {
        via1 [strip $name $k] $level_b
    }
}
bus tail [strips tail 1] $level_a [strip pair 1]
foreach k [strips pair 1] {
    via1 [strip pair $k] $level_a
}

# sense_l on metal3
foreach k [strips pair_sl 0] {
    sense_drop [strip pair_sl $k]
}
foreach k [strips bleed_sl 1] {
    sense_drop [strip bleed_sl $k]
}
set sense_l_x [strip bleed_sl 1]

# sense_h, up to its load and across to Xamp_n
bus pair_sh [strips pair_sh 0] $level_c
bus bleed_sh [strips bleed_sh 1] $level_c [strip pair_sh 0]
set sense_h_x [strip bleed_sh 1]
bar_via $sense_h_x 3.25
rect metal1 [strip amp_n 4] 3.17 $sense_h_x 3.33

# low rises from Xbleed_l and runs over Xpair to the gate of Xpair_sh
set low_x [strip bleed_l 1]
via1 $low_x $level_b
vwire metal2 $low_x $level_b $level_d
set x [channel pair_sh 1]
bus pair [strips pair 0] $level_d $x $low_x
vwire metal2 $x $level_d [gate pair_sh]
bar_via $x [gate pair_sh]

# high rises from Xbleed_h and runs on the gate line to both pair gates; the riser
# stops flush with the run, clear of the clamp gate drops above it
set high_x [strip bleed_h 0]
via1 $high_x $level_b
run metal2 $high_x [expr {$level_b - 0.15}] [expr {[gate pair] + 0.1}]
set x [channel pair 0]
hwire metal2 [gate pair] $x $high_x
bar_via $x [gate pair]
rect metal1 [strip pair_sl $pair_nf] [expr {[gate pair] - 0.08}] [strip pair 0] [expr {[gate pair] + 0.08}]

# replica loads at the top over their gate resistors, whose supply ends rise past
# the loads to the rail
set rbias_l 0.67
set rbias_y 3.6
set load_y [expr {6.9 - $load_w}]
set output_offset [expr {0.15 + $load_l + 0.38}]

# each output rises where no higher bus crosses it: the sense outputs at their bleeds,
# low on its run short of the Xpair gate drop, high on its run; a load may sit right
# of its riser only as far as the riser keeps its space from the supply riser
set low_range [list [expr {[channel pair_sh 1] + 0.45}] [expr {[channel pair 0] - 0.45}]]
set load_at {}
set x [expr {$sink_x + 0.16}]
foreach {name fingers first last level} [list \
        sl $load_nf $sense_l_x $sense_l_x $level_a \
        sh $load_nf $sense_h_x $sense_h_x $level_c \
        l $replica_load_nf {*}$low_range $level_d \
        h $replica_load_nf [channel pair 0] $high_x [gate pair]] {
    set out [expr {min(max($x + $output_offset, $first), $last)}]
    set x [expr {max($x, $out - $output_offset)}]
    if {$out - $x < 0.66} {
        error "mcml_bias_1: the output of load_$name rises too close to its supply"
    }
    dict set load_at $name [list $x $fingers $out $level]
    set x [expr {$x + [span $fingers $load_l] + 0.7}]
}

foreach name {sl sh l h} {
    lassign [dict get $load_at $name] x fingers out level
    segment rhigh r_$name $x $rbias_l $rbias_y
    mos sg13_lv_nmos load_$name $x $load_y $load_w $load_l $fingers bottom
    gate_to load_$name [strip load_$name 0]
    rect metal1 [expr {$x + 0.15}] [expr {[head $rbias_l top $rbias_y] - 0.08}] [expr {$x + 0.41}] [expr {[gate load_$name] + 0.08}]
    to_vcc load_$name [strips load_$name 0]
    set supply [expr {$x + 0.25}]
    head_via $x [head $rbias_l bottom $rbias_y]
    vwire metal2 $supply [head $rbias_l bottom $rbias_y] 7.3
    bar_via $supply 7.3
    bus load_$name [strips load_$name 1] 6.62 $out
    vwire metal2 $out $level 6.62
}

# a clamp: source to VBN through the replica gate bar below, drain to the pull track,
# gate up to its own track
proc clamp {name x track} {
    global row_h
    mos sg13_lv_nmos $name $x $row_h 2.6 2.6 1 bottom
    set x [strip $name 1]
    set y [gate tail]
    via1 $x 3.8
    vwire metal2 $x $y 3.8
    bar_via $x $y
    set x [strip $name 0]
    via1 $x 4.8
    riser $x 4.8 5.88
    set x [channel $name 0]
    bar_via $x [gate $name]
    riser $x [gate $name] $track
}

# clamp on gate_vi, and the start-up clamp on sub beside it, right of the loads
set clamp_x [expr {[right load_h] + 0.7}]
clamp clamp $clamp_x 4.62
clamp clamp_sub [expr {[right clamp] + 0.5}] 6.3
foreach name {clamp clamp_sub} {
    set x [strip $name 1]
    if {$x - 0.15 > $replica_vbn_x + 0.13 || $x < $high_x + 0.46} {
        error "mcml_bias_1: the clamp $name misses the vbn gates right of the high riser"
    }
}

# pmos rows in one well
set well_x [expr {max([right clamp_sub] + 0.9, $replica_vbn_x + 1.05)}]
mos sg13_lv_pmos ref_n $well_x $bottom_row 2 1 4 bottom
mos sg13_lv_pmos ref_p [expr {[right ref_n] + 0.62}] $bottom_row 2 1 4 bottom
mos sg13_lv_pmos ref_tail [expr {[right ref_p] + 0.62}] $bottom_row 2 2 4 bottom
mos sg13_lv_pmos up_cascode [expr {$well_x + 0.9}] $top_row 2 0.5 1 bottom
mos sg13_lv_pmos up [expr {[right up_cascode] + 0.62}] $top_row 1 1 8 bottom
mos sg13_lv_pmos down [expr {[right up] + 0.62}] $top_row 1 1 8 bottom
mos sg13_lv_pmos down_cascode [expr {[right down] + 0.62}] $top_row 2 0.5 1 bottom
mos sg13_lv_pmos sub_p [expr {[right down_cascode] + 0.62}] $top_row 0.5 4 1 bottom
mos sg13_lv_pmos catch [expr {[right sub_p] + 0.62}] $top_row 0.5 1 1 bottom
mos sg13_lv_pmos pc [expr {max([right ref_tail] + 0.62, [strip down_cascode 1] + 0.3)}] $bottom_row 0.5 3 1 bottom
set mirror_x [expr {max([right catch], [right pc]) + 0.62}]

# reference pair and its tail
foreach k {0 2 4} {
    reach ref_tail $k 3.62
}
diode ref_tail 3
bus ref_n {0 2 4} 2.52
bus ref_p {0 2 4} 2.52
bus ref_tail {1} 2.52 [strip ref_n 0]
set x [strip ref_tail 3]
via1 $x 3.0
riser $x 3.0 3.78

# gate_vi and ref_d rise beside the devices of the top row
set x [expr {$well_x + 0.5}]
bus ref_n {1 3} 2.94 $x
run metal2 $x 2.84 4.77
via2 $x 4.62
set x [expr {[right up] + 0.31}]
bus ref_p {1 3} 2.94 $x
run metal2 $x 2.84 5.19
via2 $x 5.04

# pull-up: the amp_p diodes and Xup, out through its cascode to pull
tie_strip [param up x] [right down]
to_vcc up [strips up 0]
to_vcc down [strips down 0]
diode up 5
diode up 7
bus up {1 3} 4.62 [strip up_cascode 1]
via1 [strip up_cascode 1] 4.62
stack [strip up_cascode 0] 5.88
set x [strip up 5]
via1 $x 4.8
riser $x 4.8 5.46

# pull-down: the amp_n diodes and Xdown, out through its cascode to sink
diode down 1
diode down 3
bus down {5 7} 4.62 [strip down_cascode 0]
via1 [strip down_cascode 0] 4.62
set x [strip down_cascode 1]
via1 $x 5.6
riser $x 5.6 7.14
set x [strip down 1]
via1 $x 4.8
riser $x 4.8 6.72

# pcas to the cascode gates and its diode; each gate riser sits off-centre, away
# from the bus at its source
foreach {name shift} {up_cascode -0.04 down_cascode 0.04} {
    set x [expr {[channel $name 0] + $shift}]
    bar_via $x [gate $name]
    riser $x [gate $name] 4.2 0.32
}
diode pc 0
reach pc 1 3.62
set x [strip pc 0]
via1 $x 1.56
riser $x 1.56 4.2

# start-up source: pbias from the track below, sub out above
to_vcc sub_p {0}
set x [channel sub_p 0]
bar_via $x [gate sub_p]
riser $x [gate sub_p] 3.78 0.34
set x [strip sub_p 1]
via1 $x 4.5
riser $x 4.5 6.3

# catch: pull in from its track, VBN up from the bias track, caught out to the sink beyond the well
set x [strip catch 0]
via1 $x 4.5
riser $x 4.5 5.88
set x [channel catch 0]
bar_via $x [gate catch]
riser $x [gate catch] 1.26
set x [strip catch 1]
via1 $x 4.5
riser $x 4.5 5.04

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

set well_right [expr {[right mirror] + 0.31}]
rect nwell [expr {$well_x - 0.31}] 1.0 $well_right 6.56

# catch sink beyond the well, its two gate bars on one line
mos sg13_lv_nmos caught [expr {$well_right + 0.6}] $row_l 0.5 4 1 top
mos sg13_lv_nmos catch_sink [param caught x] [expr {[gate caught] + 0.22}] 1.5 4 1 bottom
to_vss caught {1}
diode caught 0
vbn_drop [strip catch_sink 0] 2.5
vss_drop [strip catch_sink 1] 2.5
set caught_x [channel caught 0]
bar_via $caught_x [gate caught]
riser $caught_x [gate caught] 5.04

# long tracks on metal3
hwire metal3 0.6 $rref_x [strip pair_sl $pair_nf]
hwire metal3 2.1 [strip vi 4] [strip mirror 1]
hwire metal3 2.52 $shift_x [strip mirror 3]
hwire metal3 2.94 [strip return_d 1] [strip mirror 5]
hwire metal3 3.36 $source_x [expr {$well_x - 0.45}]
hwire metal3 3.78 [strip nb 2] [channel sub_p 0]
hwire metal3 4.2 [strip nb_c 1] [strip pc 0]
hwire metal3 4.62 $gate_vi_x [expr {$well_x + 0.5}]
hwire metal3 5.04 $refd_x [expr {[right up] + 0.31}]
hwire metal3 5.04 [strip catch 1] $caught_x
hwire metal3 5.46 [strip amp_p 3] [strip up 5]
hwire metal3 5.88 [strip clamp 0] [strip catch 0]
hwire metal3 6.3 [strip sub_d 1] [strip sub_p 1]
hwire metal3 6.72 [strip amp_n 3] [strip down 1]
hwire metal3 7.14 $sink_x [strip down_cascode 1]

# reference input
set track [expr {int(ceil(([strip ref_p 1] + 0.3) / [template::value pin_pitch]))}]
set x [template::pin VREF $track 0.94 2.2]
bar_via $x [gate ref_p]

template::size [template::sites [expr {[right caught] + 0.5}]]
template::rails
template::finish mcml_bias_1 {VBN VREF VCC VSS} $outdir {VBN}
