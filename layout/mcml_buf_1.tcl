source [file join [file dirname [info script]] template.tcl]

set outdir [file join $root build]
set width [template::start mcml_buf_1 65]
template::rails

# tail and bleeds share one row of fingers on VBN: Y_N bleed, ten tail fingers, Y bleed
set pitch 0.88
template::device sg13_lv_nmos tail 0.33 0.37 w 2 l 0.5 nf 12 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 conn_gates 1
for {set k 1} {$k <= 11} {incr k 2} {
    set x [expr {0.48 + $k * $pitch}]
    template::rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.62
}
for {set k 2} {$k <= 10} {incr k 2} {
    template::via1 [expr {0.48 + $k * $pitch}] 1.9 0
}
template::rect metal2 2.09 1.75 9.43 2.05

# vbn jog from the track up to the gate bar
template::stack 5.32 2.77
template::rect metal3 5.17 1.01 5.47 2.92

# differential pair, four fingers with the sources outside and in the middle
foreach {name left} {pair_a 1.71 pair_an 7.47} {
    template::device sg13_lv_nmos $name $left 3.37 w 2 l 0.13 nf 4 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1
    set first [expr {$left + 0.15}]
    set middle [expr {$first + 1.02}]
    template::rect metal1 [expr {$first - 0.13}] 3.06 [expr {$first + 2.17}] 3.36
    foreach k {0 2 4} {
        set x [expr {$first + $k * 0.51}]
        template::rect metal1 [expr {$x - 0.13}] 3.06 [expr {$x + 0.13}] 3.7
    }
    template::via1 $middle 3.21
    template::rect metal2 [expr {$middle - 0.1}] 1.75 [expr {$middle + 0.1}] 3.36
    foreach k {1 3} {
        template::via1 [expr {$first + $k * 0.51}] 4.35
    }
    template::rect metal1 [expr {$first + 0.12}] 5.67 [expr {$first + 1.92}] 5.87
}
template::rect metal2 0.38 4.25 3.49 4.45
template::rect metal2 8.03 4.25 11.14 4.45

# loads, gate contact below so that drain and source reach up
template::device sg13_lv_nmos load_yn 0.33 5.83 w 0.7 l 0.13 nf 1 topc 0 botc 1 \
    viasrc 0 viadrn 0 viagate 0
template::device sg13_lv_nmos load_y 10.38 5.83 w 0.7 l 0.13 nf 1 topc 0 botc 1 \
    viasrc 0 viadrn 0 viagate 0
foreach x {0.99 10.53} {
    template::rect metal1 [expr {$x - 0.13}] 6.3 [expr {$x + 0.13}] 7.4
}
template::via1 0.48 6.6 0
template::via1 11.04 6.6 0

# outputs, each joining bleed, pair drain and load source
template::via1 0.48 1.55 0
template::via1 11.04 1.55 0
template::pin Y_N 1 1.3 6.9
template::pin Y 23 1.3 6.9

# inputs, on the middle track of each pair
template::pin A 6 4.8 5.92
template::via1 2.88 5.77
template::pin A_N 18 4.8 5.92
template::via1 8.64 5.77

# rbias banks: Y chain from the left, Y_N chain from the right, VCC in the middle
set segments 12
set bank 11.8
set step 0.8
for {set i 0} {$i < 2 * $segments} {incr i} {
    template::device rhigh rbias$i [expr {$bank + $i * $step}] 0.45 w 0.5 l 5.5 \
        bar 0 guard 0 vias 0
}
set top 6.66
set bottom 0.6
for {set i 0} {$i < $segments - 1} {incr i} {
    set y [expr {$i % 2 ? $top : $bottom}]
    foreach left [list $i [expr {2 * $segments - 2 - $i}]] {
        set x [expr {$bank + $left * $step}]
        template::rect metal1 $x [expr {$y - 0.14}] [expr {$x + $step + 0.5}] [expr {$y + 0.14}]
    }
}
set middle [expr {$bank + ($segments - 1) * $step}]
template::rect metal1 $middle [expr {$top - 0.14}] [expr {$middle + $step + 0.5}] [expr {$top + 0.14}]
template::rect metal1 [expr {$middle + 0.4}] $top [expr {$middle + $step + 0.1}] 7.4

# bias of the Y load on metal1, of the Y_N load on metal3 over the cell
template::rect metal1 10.6 5.88 [expr {$bank + 0.2}] 6.08
template::rect metal1 [expr {$bank + 0.0}] 5.88 [expr {$bank + 0.5}] [expr {$top + 0.14}]
template::rect metal1 0.6 5.88 1.6 6.08
template::stack 1.44 5.98
set far [expr {$bank + (2 * $segments - 1) * $step + 0.25}]
template::rect metal3 1.29 5.83 [expr {$far + 0.15}] 6.13
template::stack $far 5.98
template::rect metal1 [expr {$far - 0.25}] 5.88 [expr {$far + 0.25}] [expr {$top + 0.14}]

template::finish mcml_buf_1 {A A_N Y Y_N VBN VCC VSS} $outdir

