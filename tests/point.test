package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench point.tcl]
point::load [file join $root spec mcml.tcl]

set extracted [file join $root build extracted mcml_buf_1.spice]
set scratch [fileutil::maketempdir -prefix mcml-point-]

proc Within {actual expected tolerance} {
    if {abs($actual / $expected - 1) <= $tolerance} {
        return ok
    }
    return "$actual is not within [expr {100 * $tolerance}] % of $expected"
}

# figures of a candidate that holds every row, with one row moved
proc Figures {args} {
    set figures [dict create pair_margin_ff125 80 pair_margin_ff150 60 high_ff150 1.40 quarter 0.20 \
        gain 3.5 tail_margin_ss-40 150 mux_tail_margin_ss-40 100 mux_share_ff150 0.995 \
        mux_swing_ff150 0.29 mux_upper_margin_ff150 60 overshoot_cold 2.0 tail_current_ss150 70 delay_ps 80]
    dict merge $figures $args
}

set limits [point::limits 0.30]

# tail current of a candidate at tt

test point-current-inside {a tail current just inside 5 % on either side is taken} -body {
    list [point::accept 104.9 100 0.05] [point::accept 95.1 100 0.05]
} -result {1 1}

test point-current-past {a tail current just past 5 % on either side is refused} -body {
    list [point::accept 105.1 100 0.05] [point::accept 94.9 100 0.05]
} -result {0 0}

test point-current-garbled {a current that is no positive number fails} -body {
    list [catch {point::accept abc 100 0.05}] [catch {point::accept 0 100 0.05}] [catch {point::accept nan 100 0.05}]
} -result {1 1 1}

# rows

test point-limits {bounds of the rows at a 0.30 V swing} -body {
    set limits
} -result {pair_margin_ff125 min 50.0 pair_margin_ff150 min 50.0 high_ff150 max 1.45 quarter max 0.25 gain min 3 tail_margin_ss-40 min 50.0 mux_tail_margin_ss-40 min 50.0 mux_share_ff150 min 0.99 mux_swing_ff150 min 0.27 mux_upper_margin_ff150 min 50.0 overshoot_cold max 5.0 tail_current_ss150 min 60.0}

test point-limits-swing {the MUX2 swing row follows the candidate's swing band} -body {
    set limits [point::limits 0.24]
    Within [lindex $limits [lsearch -exact $limits mux_swing_ff150]+2] 0.216 1e-9
} -result ok

test point-misses-none {a candidate on every limit misses nothing} -body {
    point::misses [Figures pair_margin_ff150 50.0 quarter 0.25 mux_share_ff150 0.99 overshoot_cold 5.0] $limits
} -result {}

test point-misses-past {a row just past its lower or upper limit is a miss} -body {
    dict keys [point::misses [Figures pair_margin_ff150 49.9 quarter 0.251 tail_current_ss150 59.9] $limits]
} -result {pair_margin_ff150 quarter tail_current_ss150}

test point-misses-share {the shortfall is a share of the limit} -body {
    Within [dict get [point::misses [Figures mux_share_ff150 0.94] $limits] mux_share_ff150] [expr {0.05 / 0.99}] 1e-9
} -result ok

test point-misses-missing {a row with no figure fails} -body {
    point::misses [dict remove [Figures] gain] $limits
} -returnCodes error -result "point: no figure for the row gain"

test point-misses-garbled {a row whose figure is no number fails} -body {
    point::misses [Figures gain n/a] $limits
} -returnCodes error -result "point: the row gain has no number (n/a)"

# choice, in both orders

proc Results {args} {
    global limits
    set results {}
    foreach {name figures} $args {
        dict set results $name [dict create figures $figures limits $limits]
    }
    return $results
}

test point-choose-fewer {fewer missed rows win over a faster point, in both orders} -body {
    set a [Figures delay_ps 90 mux_share_ff150 0.95]
    set b [Figures delay_ps 70 mux_share_ff150 0.96 pair_margin_ff150 49]
    list [point::choose [Results a $a b $b]] [point::choose [Results b $b a $a]]
} -result {a a}

test point-choose-shortfall {with as many misses the smaller shortfall wins, in both orders} -body {
    set a [Figures mux_share_ff150 0.95]
    set b [Figures mux_share_ff150 0.97]
    list [point::choose [Results a $a b $b]] [point::choose [Results b $b a $a]]
} -result {b b}

test point-choose-delay {among points that hold every row the least delay wins, in both orders} -body {
    set a [Figures delay_ps 81]
    set b [Figures delay_ps 80]
    list [point::choose [Results a $a b $b]] [point::choose [Results b $b a $a]]
} -result {b b}

test point-choose-noise {shortfalls within 1 % of their limits leave the choice to the delay, in both orders} -body {
    set a [Figures delay_ps 89.2 mux_share_ff150 0.9552 mux_swing_ff150 0.2133]
    set b [Figures delay_ps 88.4 mux_share_ff150 0.9549 mux_swing_ff150 0.2130]
    list [point::choose [Results a $a b $b]] [point::choose [Results b $b a $a]]
} -result {b b}

test point-choose-step {a shortfall larger by more than 1 % of its limit loses to a slower point} -body {
    set a [Figures delay_ps 89.2 mux_share_ff150 0.955]
    set b [Figures delay_ps 80.0 mux_share_ff150 0.940]
    list [point::choose [Results a $a b $b]] [point::choose [Results b $b a $a]]
} -result {a a}

test point-choose-empty {no candidate fails} -body {
    point::choose {}
} -returnCodes error -result "point: no candidate to choose from"

# sizes of a candidate

test point-bleed {bleeds of 10, 15 and 20 % of a 20 um tail} -body {
    lmap share {0.10 0.15 0.20} {point::bleed $share}
} -result {{w 2.000 l 0.5 ng 1} {w 3.000 l 0.5 ng 2} {w 4.000 l 0.5 ng 2}}

test point-pair {the pair of (8) for load W/L of 4.3, 9.17 and 14, 5.0, 10.7 and 16.4 um by hand} -body {
    list [point::pair 4.3] [point::pair 9.17] [point::pair 14]
} -result {{w 8 l 0.13 ng 4} {w 12 l 0.13 ng 4} {w 18 l 0.13 ng 6}}

test point-pair-edge {a load W/L whose pair just fits 10 um, and one just past} -body {
    list [point::pair [expr {10 / 9.0 / 0.13}]] [point::pair [expr {10.01 / 9.0 / 0.13}]]
} -result {{w 10 l 0.13 ng 4} {w 12 l 0.13 ng 4}}

test point-pair-wide {a pair wider than the layout draws fails} -body {
    point::pair 21.0
} -returnCodes error -result "point: the pair needs 24.6 um for a gain of 3, more than 24 um"

# the length between a short load that misses the quarter rule and a long one that meets it

test point-crossing-chord {the chord from 0.47 um at 0.342 to 0.78 um at 0.207 crosses 0.25 at 0.681 um} -body {
    point::crossing 0.47 0.342 0.78 0.207 0.25
} -result 0.69

test point-crossing-edge {a long load just past the limit, or a short one on it, gives no length} -body {
    list [point::crossing 0.47 0.342 0.78 0.2501 0.25] [point::crossing 0.47 0.25 0.78 0.207 0.25]
} -result {{} {}}

test point-crossing-order {the short and the long load given the other way round give no length} -body {
    point::crossing 0.78 0.342 0.47 0.207 0.25
} -result {}

test point-crossing-garbled {a ratio that is no number fails} -body {
    point::crossing 0.47 n/a 0.78 0.207 0.25
} -returnCodes error -result "point: n/a is no number"

# MUX2 operating points, from synthetic logs

proc Mux {args} {
    set values {}
    foreach state [point::States] {
        lassign [split $state {}] s a b
        set y [expr {$s ? $b : $a}]
        dict set values $state v(y) [expr {$y ? 1.40 : 1.11}]
        dict set values $state v(y_n) [expr {$y ? 1.11 : 1.40}]
        foreach device {tail switch_s switch_sn pair_a pair_an pair_b pair_bn} {
            dict set values $state "@n.xm.x$device.nsg13_lv_nmos\[ids\]" 1e-4
            dict set values $state "@n.xm.x$device.nsg13_lv_nmos\[vds\]" 0.3
            dict set values $state "@n.xm.x$device.nsg13_lv_nmos\[vdss\]" 0.2
        }
        dict set values $state "@n.xm.x[expr {$s ? "switch_s" : "switch_sn"}].nsg13_lv_nmos\[ids\]" 0.98e-4
    }
    foreach {state key value} $args {
        dict set values $state $key $value
    }
    return $values
}

test point-mux-figures {share, swing and margins of the synthetic states} -body {
    set figures [point::muxfigures [Mux]]
    list [format %.3f [dict get $figures share]] [format %.3f [dict get $figures swing]] \
        [format %.1f [dict get $figures upper_margin_mv]] [format %.1f [dict get $figures tail_margin_mv]]
} -result {0.980 0.290 100.0 100.0}

test point-mux-share-order {the least share is taken, whichever A and B state holds it} -body {
    list [format %.3f [dict get [point::muxfigures [Mux 001 {@n.xm.xswitch_sn.nsg13_lv_nmos[ids]} 0.95e-4]] share]] \
        [format %.3f [dict get [point::muxfigures [Mux 110 {@n.xm.xswitch_s.nsg13_lv_nmos[ids]} 0.95e-4]] share]]
} -result {0.950 0.950}

test point-mux-share-equal {a state with A equal to B does not count for the share} -body {
    format %.3f [dict get [point::muxfigures [Mux 111 {@n.xm.xswitch_s.nsg13_lv_nmos[ids]} 0.90e-4]] share]
} -result 0.980

test point-mux-swing-order {the least swing with A and B different is taken, in either state} -body {
    list [format %.3f [dict get [point::muxfigures [Mux 010 v(y_n) 1.15]] swing]] \
        [format %.3f [dict get [point::muxfigures [Mux 101 v(y) 1.36]] swing]]
} -result {0.250 0.250}

test point-mux-upper {the margin of the conducting upper device, in the selected pair} -body {
    list [format %.1f [dict get [point::muxfigures [Mux 101 {@n.xm.xpair_b.nsg13_lv_nmos[vds]} 0.24]] upper_margin_mv]] \
        [format %.1f [dict get [point::muxfigures [Mux 101 {@n.xm.xpair_a.nsg13_lv_nmos[vds]} 0.24]] upper_margin_mv]]
} -result {40.0 100.0}

test point-mux-logic {an output of the wrong sense fails} -body {
    point::muxfigures [Mux 100 v(y) 1.6]
} -returnCodes error -result "point: the MUX2 gives Y = 1 in state S A B = 100"

test point-mux-missing {a missing device value fails} -body {
    point::muxfigures [dict remove [Mux] 011]
} -returnCodes error -result "netlist: v(y) missing in state 011"

# second simulations at one point: tt, 27 C, the drawn buffer at its servo, its
# schematic sizes in the MUX2

proc Servo {} {
    global extracted scratch
    set folder [file join $scratch servo]
    file mkdir $folder
    sweep::servo $folder tt27 $extracted 0.30
}

test point-gain-ac {gain of two operating points against an AC run of the same circuit} -body {
    set vbn [Servo]
    set folder [file join $scratch gain]
    set op [point::op $folder tt27 $extracted $vbn]
    set vcm [dict get $op vcm]
    set gain [point::gain $folder tt27 $extracted $vbn $vcm]
    set lines [list "ac gain" ".include [point::header $folder tt27 $vbn]" ".include $extracted" \
        "vcc vcc 0 {vdd}" "vbn vbn 0 {vbn}" "va a 0 dc $vcm ac 0.5" "van a_n 0 dc $vcm ac -0.5" \
        "xdut a a_n y y_n vbn vcc 0 mcml_buf_1" "xload y y_n o o_n vbn vcc 0 mcml_buf_1" \
        .control "set num_threads=1" "ac lin 1 1e5 1e5" "echo state ac" "print abs(v(y)-v(y_n))" .endc .end]
    set values [point::Run $folder ac $lines]
    Within $gain [netlist::lookup $values ac abs(v(y)-v(y_n))] 0.02
} -result ok

test point-share-sense {switch share against currents read by sense sources in the same MUX2} -body {
    set vbn [Servo]
    set folder [file join $scratch mux]
    set sizes {load_w 1.12 load_l 0.26 load_nf 2 bleed_w 2 bleed_nf 1 rbias_w 0.5 rbias_l 3.61 rbias_segments 1}
    dict set sweep::corners tt27 [dict get [point::points] tt27]
    set figures [point::muxop $folder tt27 $extracted $vbn $sizes 8 8]

    # state S A B = 101: switch_s conducts into the B pair
    set text [point::mux2 $sizes 8 8]
    set text [string map {"Xswitch_s sb S tail" "vsense_s sb sbx 0\nXswitch_s sbx S tail" \
        "Xtail tail VBN" "vsense_t tail tailx 0\nXtail tailx VBN"} $text]
    set run [file join $folder sense]
    file mkdir $run
    fileutil::writeFile [file join $run mux2.spice] $text
    set high [expr {1.80 - 0.55}]
    set low [expr {1.80 - 0.85}]
    set lines [list "sense" ".include [point::header $run tt27 $vbn]" ".include $extracted" \
        ".include [file join $run mux2.spice]" "vcc vcc 0 {vdd}" "vbn vbn 0 {vbn}"]
    foreach input {a b s} value {0 1 1} {
        lappend lines "vin_$input ${input}0 0 [expr {$value ? $high : $low}]" \
            "vin_${input}n ${input}0n 0 [expr {$value ? $low : $high}]" \
            "xd$input ${input}0 ${input}0n $input ${input}_n vbn vcc 0 mcml_buf_1"
    }
    lappend lines "xm a a_n b b_n s s_n y y_n vbn vcc 0 mcml_mux2" "xload y y_n o o_n vbn vcc 0 mcml_buf_1" \
        .control "set num_threads=1" op "echo state sense" "print i(v.xm.vsense_s) i(v.xm.vsense_t)" .endc .end
    set values [point::Run $run sense $lines]
    set share [expr {[netlist::lookup $values sense i(v.xm.vsense_s)] / [netlist::lookup $values sense i(v.xm.vsense_t)]}]
    list [expr {[dict get $figures share] <= $share + 1e-3}] [Within $share [dict get $figures share] 0.005]
} -result {1 ok}

file delete -force $scratch
cleanupTests
