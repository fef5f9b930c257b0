source [file join [file dirname [info script]] template.tcl]
source [file join $root layout mcml_buf_1.sizes]

# sizes, with a variant's overrides from MCML_SIZES
set overrides {}
if {[info exists env(MCML_SIZES)]} {
    set overrides $env(MCML_SIZES)
}
set sizes [mcml_buf_1::merge $overrides]
dict with sizes {}

set outdir [template::outdir mcml_buf_1]

# each load and its rbias chain sit in a section beside the core, Y_N to the left and Y
# mirrored to the right, placed by u, the distance outward from the core
set inset 0.28
set gap 0.6
set margin 0.5
set lowest 0.45

# the rail via sits low so that a mirrored row's via and metal2 keep their space,
# and its pad then bounds the top of the rhigh poly
set rail_via [expr {[template::value cell_height] - 0.26}]
set highest [expr {$rail_via - 0.11 - 0.18 + 0.05}]

# load, gate contact below
# magic's w is the width of one finger, the schematic's the total
set finger [template::snap [expr {double($load_w) / $load_nf}]]
set load_pitch [expr {$load_l + 0.38}]
set load_width [expr {$load_nf * $load_pitch + 0.30}]
set load_bottom [expr {6.9 - 0.37 - $finger}]
set strip_top 6.83
set gate_y [expr {$load_bottom + 0.15}]

# output strips of narrow fingers grow upward to the metal1 minimum area, and their
# via keeps its space from the gate bar
set output_top [expr {max($strip_top, $load_bottom + 0.79)}]
set output_y [expr {($load_bottom + 0.44 + $output_top) / 2.0}]
set output_y [template::snap [expr {min(6.75, max($load_bottom + 0.52, $output_y))}]]
set outer_strip [expr {$inset + 0.15 + $load_nf * $load_pitch}]

# rbias bank, below the load when it fits there, else beside it
set length [expr {$rbias_l + 0.86}]
set rbias_pitch [expr {$rbias_w + 0.3}]
set bank_width [expr {$rbias_segments * $rbias_pitch - 0.3}]
if {$lowest + $length > $highest + 1e-9} {
    error "mcml_buf_1: rbias_l of $rbias_l um does not fit the cell height"
}
set bank_bottom [expr {$load_bottom - $gap - $length}]
set under [expr {$bank_bottom >= $lowest - 1e-9}]
if {$under} {
    set bank $inset
} else {
    set bank [expr {$inset + $load_width + $gap}]
    set bank_bottom [expr {max($lowest, min($highest - $length, $gate_y + 0.15 - $length))}]
}
set bank_bottom [template::snap $bank_bottom]
set heads [list [expr {$bank_bottom + 0.15}] [expr {$bank_bottom + $length - 0.15}]]
set last [expr {$rbias_segments - 1}]
set supply_y [lindex $heads [expr {$rbias_segments % 2 ? 0 : 1}]]
set direct [expr {!$under && $rbias_segments % 2 == 0}]
set column [expr {max($outer_strip, $bank + $last * $rbias_pitch + $rbias_w / 2.0)}]

# gate route, straight down to a bank below, else across and along the first segment
set top [lindex $heads 1]
if {$under} {
    set gate_route [list [list [expr {$inset + 0.15}] [expr {$top - 0.08}] \
        [expr {$inset + 0.41}] [expr {$gate_y + 0.08}]]]
} else {
    set gate_route [list \
        [list [expr {$inset + $load_width - 0.15}] [expr {$gate_y - 0.08}] \
            [expr {$bank + 0.41}] [expr {$gate_y + 0.08}]] \
        [list [expr {$bank + 0.15}] [expr {min($gate_y, $top) - 0.08}] \
            [expr {$bank + 0.41}] [expr {max($gate_y, $top) + 0.08}]]]
}

# core, symmetric about its centre, with the tail row on VBN and the pair above it
set site [template::value site_width]
set tail_pitch 0.88
set bleed_finger [format %g [template::snap [expr {double($bleed_w) / $bleed_nf}]]]
set pair_finger [format %g [template::snap [expr {double($pair_w) / $pair_nf}]]]
set shared [expr {$bleed_finger == 2.0}]

# a bleed as wide as a tail finger shares the tail's device, and a narrower one is a
# device of its own one activ space further out, level with the tail's top so that
# the gate contacts line up
set inner [expr {5 * $tail_pitch + ($shared ? 0 : 0.51)}]
set outer [expr {$inner + $bleed_nf * $tail_pitch + 0.15}]
set bottom [expr {2.55 - $bleed_finger}]

# output vias land at 1.55 um, or higher on a bleed too narrow to hold them there
set landing [template::snap [expr {max(1.55, $bottom + 0.22)}]]

# the core widens by pairs of sites until the tail row keeps 0.33 um from the sections,
# and the even count keeps the centre, the shared row's output strips and the middles
# of the pair on tracks
set core_sites [expr {2 * max(12, int(ceil(($outer + 0.33) / $site - 1e-6)))}]
set core_width [expr {$core_sites * $site}]
set axis [expr {$core_width / 2.0}]
set track [expr {round(($axis - $inner - $tail_pitch) / $site)}]
set pin [expr {-$track * $site}]

# cell width
if {$under} {
    set extent [expr {max($inset + $load_width, $bank + $bank_width, $column + 0.15)}]
} else {
    set extent [expr {$bank + $bank_width}]
}
set side_sites [template::sites [expr {$extent + $margin}]]
template::start mcml_buf_1 [expr {2 * $side_sites + $core_sites}]
set core [expr {$side_sites * $site}]
template::rails

proc shift {x} {
    global core
    return [template::snap [expr {$core + $x}]]
}

proc at {u} {
    global edge direction
    return [template::snap [expr {$edge + $direction * $u}]]
}

proc band {layer u1 y1 u2 y2} {
    set x1 [at $u1]
    set x2 [at $u2]
    template::rect $layer [expr {min($x1, $x2)}] [template::snap $y1] \
        [expr {max($x1, $x2)}] [template::snap $y2]
}

proc lower {u1 u2} {
    return [expr {min([at $u1], [at $u2])}]
}

proc segment {j} {
    global bank rbias_pitch
    return [expr {$bank + $j * $rbias_pitch}]
}

# tail row on VBN, Y_N bleed, ten tail fingers and Y bleed, as strips with their x,
# net and the bottom of their activ
set strips {}
for {set k 0} {$k <= 10} {incr k} {
    lappend strips [expr {$axis + ($k - 5) * $tail_pitch}] [expr {$k % 2 ? "tail" : "VSS"}] 0.55
}
for {set m [expr {$shared ? 1 : 0}]} {$m <= $bleed_nf} {incr m} {
    set offset [expr {$inner + $m * $tail_pitch}]
    lassign [expr {$m % 2 ? {Y_N Y} : {VSS VSS}}] net_yn net_y
    lappend strips [expr {$axis - $offset}] $net_yn $bottom [expr {$axis + $offset}] $net_y $bottom
}

set options [list topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
if {$shared} {
    template::device sg13_lv_nmos tail [shift [expr {$axis - $outer}]] 0.37 \
        w 2 l 0.5 nf [expr {10 + 2 * $bleed_nf}] {*}$options
} else {
    set raised [template::snap [expr {$bottom - 0.18}]]
    template::device sg13_lv_nmos bleed_yn [shift [expr {$axis - $outer}]] $raised \
        w $bleed_finger l 0.5 nf $bleed_nf {*}$options
    template::device sg13_lv_nmos tail [shift [expr {$axis - 4.55}]] 0.37 w 2 l 0.5 nf 10 {*}$options
    template::device sg13_lv_nmos bleed_y [shift [expr {$axis + $inner - 0.15}]] $raised \
        w $bleed_finger l 0.5 nf $bleed_nf {*}$options

    # bleed gate bars joined to the tail's
    foreach {from to} [list [expr {$axis - $inner}] [expr {$axis - 4.4}] \
            [expr {$axis + 4.4}] [expr {$axis + $inner}]] {
        template::rect metal1 [shift $from] 2.69 [shift $to] 2.85
    }
}
foreach {x net base} $strips {
    switch $net {
        VSS {
            template::rect metal1 [shift [expr {$x - 0.13}]] 0 [shift [expr {$x + 0.13}]] \
                [template::snap [expr {$base + 0.07}]]
        }
        tail {
            template::via1 [shift $x] 1.9 0
        }
        default {
            template::via1 [shift $x] $landing 0
        }
    }
}
template::rect metal2 [shift [expr {$axis - 3.67}]] 1.75 [shift [expr {$axis + 3.67}]] 2.05

# vbn jog from the track up to the gate bar
template::stack [shift [expr {$axis - 0.44}]] 2.77
template::rect metal3 [shift [expr {$axis - 0.59}]] 1.01 [shift [expr {$axis - 0.29}]] 2.92

# outputs on the track nearest the inner bleed strip, with the other bleed strips
# joined to it on metal2
set output_x [expr {$track * $site}]
set farthest [expr {$axis - $inner - ($bleed_nf - 1 + $bleed_nf % 2) * $tail_pitch}]
if {$farthest < $output_x - 1e-6 || $farthest > $output_x + 1e-6} {
    set low [expr {min($farthest, $output_x) - 0.1}]
    set high [expr {max($axis - $inner - $tail_pitch, $output_x) + 0.1}]
    set y1 [template::snap [expr {$landing - 0.15}]]
    set y2 [template::snap [expr {$landing + 0.15}]]
    template::rect metal2 [shift $low] $y1 [shift $high] $y2
    template::rect metal2 [shift [expr {$core_width - $high}]] $y1 [shift [expr {$core_width - $low}]] $y2
}
template::pin Y_N [expr {$side_sites + $track}] 1.3 6.9
template::pin Y [expr {$side_sites + $core_sites - $track}] 1.3 6.9

# differential pair, sources on the even strips and a bar below them
# wider fingers grow upward from the source bar, and the gate bar and inputs rise with them
set raise [expr {$pair_finger - 2.0}]
set span [expr {$pair_nf * 0.51 + 0.3}]
foreach {name middle} [list pair_a [expr {$axis - 2.88}] pair_an [expr {$axis + 2.88}]] {
    set left [expr {$middle - $span / 2.0}]
    template::device sg13_lv_nmos $name [shift $left] 3.37 w $pair_finger l 0.13 nf $pair_nf {*}$options
    set first [expr {$left + 0.15}]
    set end [expr {$first + $pair_nf * 0.51}]
    template::rect metal1 [shift [expr {$first - 0.13}]] 3.06 [shift [expr {$end + 0.13}]] 3.36
    for {set k 0} {$k <= $pair_nf} {incr k 2} {
        set x [expr {$first + $k * 0.51}]
        template::rect metal1 [shift [expr {$x - 0.13}]] 3.06 [shift [expr {$x + 0.13}]] 3.7
    }
    template::via1 [shift $middle] 3.21
    template::rect metal2 [shift [expr {$middle - 0.1}]] 1.75 [shift [expr {$middle + 0.1}]] 3.36
    for {set k 1} {$k < $pair_nf} {incr k 2} {
        template::via1 [shift [expr {$first + $k * 0.51}]] 4.35
    }
    template::rect metal1 [shift [expr {$first + 0.12}]] [template::snap [expr {5.67 + $raise}]] \
        [shift [expr {$end - 0.12}]] [template::snap [expr {5.87 + $raise}]]
}

# drain bars from the output pins to the innermost drains
set drain [expr {$axis - 2.88 + $span / 2.0 - 0.66}]
template::rect metal2 [shift [expr {$output_x - 0.1}]] 4.25 [shift [expr {$drain + 0.1}]] 4.45
template::rect metal2 [shift [expr {$core_width - $drain - 0.1}]] 4.25 \
    [shift [expr {$core_width - $output_x + 0.1}]] 4.45

# inputs, on the middle track of each pair
set input_top [template::snap [expr {5.92 + $raise}]]
set input_y [template::snap [expr {5.77 + $raise}]]
template::pin A [expr {$side_sites + $core_sites / 2 - 6}] 4.8 $input_top
template::via1 [shift [expr {$axis - 2.88}]] $input_y
template::pin A_N [expr {$side_sites + $core_sites / 2 + 6}] 4.8 $input_top
template::via1 [shift [expr {$axis + 2.88}]] $input_y

# sections
foreach {output edge direction} [list yn $core -1 y [expr {$core + $core_width}] 1] {

    # load: outer strip and every second one to VCC, the rest to the output
    template::device sg13_lv_nmos load_$output [lower $inset [expr {$inset + $load_width}]] \
        $load_bottom w $finger l $load_l nf $load_nf topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1
    band metal1 [expr {$inset + 0.15}] [expr {$gate_y - 0.08}] \
        [expr {$inset + $load_width - 0.15}] [expr {$gate_y + 0.08}]
    for {set k 0} {$k <= $load_nf} {incr k} {
        set u [expr {$inset + 0.15 + $k * $load_pitch}]
        if {($load_nf - $k) % 2 == 0} {
            band metal1 [expr {$u - 0.13}] [expr {$strip_top - 0.1}] \
                [expr {$u + 0.13}] [template::value cell_height]
        } else {
            band metal1 [expr {$u - 0.13}] [expr {$load_bottom + 0.44}] \
                [expr {$u + 0.13}] $output_top
            template::via1 [at $u] $output_y
            set reach $u
        }
    }
    band metal2 $pin [expr {$output_y - 0.1}] [expr {$reach + 0.1}] [expr {$output_y + 0.1}]

    # rbias chain, straps at the bottom after even segments and at the top after odd ones
    for {set j 0} {$j < $rbias_segments} {incr j} {
        template::device rhigh rbias_${output}_$j \
            [lower [segment $j] [expr {[segment $j] + $rbias_w}]] $bank_bottom \
            w $rbias_w l $rbias_l bar 0 guard 0 vias 0
    }
    for {set j 0} {$j < $last} {incr j} {
        set y [lindex $heads [expr {$j % 2}]]
        band metal1 [expr {[segment $j] + 0.02}] [expr {$y - 0.1}] \
            [expr {[segment [expr {$j + 1}]] + $rbias_w - 0.02}] [expr {$y + 0.1}]
    }

    # gate to the top head of the first segment
    foreach route $gate_route {
        band metal1 {*}$route
    }

    # last segment to VCC, on metal2 unless its free head is a top head in the open
    set centre [expr {[segment $last] + $rbias_w / 2.0}]
    if {$direct} {
        band metal1 [expr {$centre - 0.13}] $supply_y [expr {$centre + 0.13}] [template::value cell_height]
    } else {
        if {$column > $centre} {
            band metal1 $centre [expr {$supply_y - 0.1}] [expr {$column + 0.15}] [expr {$supply_y + 0.1}]
        }
        template::via1 [at $column] $supply_y
        band metal2 [expr {$column - 0.1}] $supply_y [expr {$column + 0.1}] $rail_via
        template::via1 [at $column] $rail_via
    }
}

template::finish mcml_buf_1 {A A_N Y Y_N VBN VCC VSS} $outdir
