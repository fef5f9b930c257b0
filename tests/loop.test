package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loop.tcl]

set generator [file join $root build extracted mcml_bias_1.spice]
set scratch [fileutil::maketempdir -prefix mcml-loop-]
set spec [mcmlspec::load [file join $root spec mcml.tcl]]

proc Within {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}

# wrdata files
test loop-read-rows {frequency and complex pairs} -body {
    llength [loop::read " 1e3 1 0\n 1e4 0.5 -0.5\n 1e5 0.1 -0.1\n" 1]
} -result 3

test loop-read-columns {a line with a missing column fails} -body {
    loop::read " 1e3 1 0\n 1e4 0.5\n 1e5 0.1 -0.1\n" 1
} -returnCodes error -result {loop: a line of 2 columns, expected 3:  1e4 0.5}

test loop-read-word {a word that is no number fails} -body {
    loop::read " 1e3 1 0\n 1e4 0.5 nan\n 1e5 0.1 -0.1\n" 1
} -returnCodes error -result {loop: unparsed word nan in:  1e4 0.5 nan}

test loop-read-short {a sweep of two frequencies fails} -body {
    loop::read " 1e3 1 0\n 1e4 0.5 -0.5\n" 1
} -returnCodes error -result {loop: 2 frequencies in the sweep}

test loop-read-empty {an empty file fails} -body {
    loop::read "" 2
} -returnCodes error -result {loop: 0 frequencies in the sweep}

# unity crossing from hand values of T, as {f re im}
proc Polar {f gain degrees} {
    set a [expr {$degrees * acos(-1) / 180.0}]
    return [list $f [expr {$gain * cos($a)}] [expr {$gain * sin($a)}]]
}

test loop-margin-one {one crossing, interpolated on a log scale} -body {
    lassign [loop::margin [list [Polar 1e3 100 -1] [Polar 1e6 2 -100] [Polar 4e6 0.5 -120]]] f margin gain
    list [Within $f 2e6 1e3] [Within $margin 70 1e-9] [Within $gain 100 1e-9]
} -result {ok ok ok}

test loop-margin-wrap {a phase past -180 degrees gives a negative margin} -body {
    lassign [loop::margin [list [Polar 1e3 100 -1] [Polar 1e6 2 -175] [Polar 4e6 0.5 155]]] f margin
    Within $margin -10 1e-9
} -result ok

test loop-margin-none {a gain that never falls to 1 fails} -body {
    loop::margin [list [Polar 1e3 100 -1] [Polar 1e6 20 -100] [Polar 4e6 5 -120]]
} -returnCodes error -result {loop: |T| crosses 1 at 0 frequencies}

test loop-margin-two {a gain that crosses 1 twice fails} -body {
    loop::margin [list [Polar 1e3 100 -1] [Polar 1e6 0.5 -100] [Polar 4e6 2 -120] [Polar 1e7 0.2 -150]]
} -returnCodes error -result {loop: |T| crosses 1 at 3 frequencies}

test loop-margin-positive {a loop with positive feedback at low frequency fails} -body {
    loop::margin [list [Polar 1e3 100 179] [Polar 1e6 2 100] [Polar 4e6 0.5 80]]
} -returnCodes error -result {loop: T at 1e3 Hz is not positive, the loop is not negative feedback}

test loop-ratio-lengths {runs of unequal length fail} -body {
    loop::ratio {{1e3 1 0 -10 0} {1e4 1 0 -10 0}} {{1e3 -0.1 0}}
} -returnCodes error -result {loop: the two runs have 2 and 1 frequencies}

test loop-ratio-frequency {runs at different frequencies fail} -body {
    loop::ratio {{1e3 1 0 -10 0}} {{2e3 -0.1 0}}
} -returnCodes error -result {loop: the two runs differ in frequency at 1e3 Hz}

# the least of the runs, in both orders
# the loop gain in dB
test loop-decibels-hand {a gain of 100 is 40 dB and a gain of 0.5 is -6.02 dB} -body {
    list [format %.2f [loop::decibels 100]] [format %.2f [loop::decibels 0.5]]
} -result {40.00 -6.02}

test loop-decibels-none {a gain of zero, below zero or no number has no value in dB} -body {
    list [catch {loop::decibels 0} one] $one [catch {loop::decibels -2} two] [catch {loop::decibels x} three]
} -result {1 {loop: a gain of 0 has no value in dB} 1 1}

test loop-worst-least-first {the least load has the lower margin} -body {
    loop::worst {phase_margin_least_deg 61 crossing_least_mhz 7 phase_margin_largest_deg 80}
} -result 61

test loop-worst-largest-first {the largest load has the lower margin} -body {
    loop::worst {phase_margin_least_deg 75 phase_margin_largest_deg 59.5}
} -result 59.5

test loop-worst-none {figures without a margin fail} -body {
    loop::worst {crossing_least_mhz 7}
} -returnCodes error -result {loop: no phase margin among the figures}

# ringing
test loop-extremes {alternating deviations about the final value} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 0 1.5 1.2 0.8 0.9 1.05 1.0 1.0}
    lmap value [loop::extremes $times $values 1] {format %.3f $value}
} -result {1.000 0.500 0.200 0.050}

test loop-extremes-monotonic {a response without ringing has one extreme} -body {
    lmap value [loop::extremes {0 1 2 3 4} {0 0.5 0.8 0.95 1.0} 0] {format %.3f $value}
} -result 1.000

test loop-ringing-margin {a second-order loop at zeta 0.3 rings with 37 % and has 33 degrees} -body {
    Within [loop::ringing_margin [expr {exp(-acos(-1) * 0.3 / sqrt(1 - 0.09))}]] 33.3 0.1
} -result ok

test loop-ringing-none {a ratio of 1 or more is no damped ringing} -body {
    loop::ringing_margin 1.0
} -returnCodes error -result {loop: a decay ratio of 1.0 is no damped ringing}

# the broken generator
test loop-broken-missing {a missing netlist fails} -body {
    loop::broken [file join $scratch none.spice]
} -returnCodes error -match glob -result {netlist: cannot read *none.spice}

test loop-broken-no-replica {a generator without replica devices on VBN fails} -body {
    set path [file join $scratch bare.spice]
    fileutil::writeFile $path ".subckt mcml_bias_1 VBN VREF VCC VSS\nX1 VSS VBN VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    loop::broken $path
} -returnCodes error -match glob -result {loop: no replica device on VBN in *bare.spice}

test loop-broken-gates {replica gates move to VBNR, the compensation stays on VBN} -body {
    set path [file join $scratch small.spice]
    fileutil::writeFile $path ".subckt mcml_bias_1 VBN VREF VCC VSS\nX1 tail VBN VSS VSS sg13_lv_nmos w=1u l=1u\nX2 VSS VBN VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    lassign [loop::broken $path] text count
    list $count [regexp {X1 tail VBNR VSS} $text] [regexp {X2 VSS VBN VSS} $text] [regexp {subckt mcml_bias_1_loop VBN VREF VCC VSS VBNR} $text]
} -result {1 1 1 1}

# the method against an analytic loop: a transconductance of 1 mS into 40 kOhm
# and 3.18 pF, then a second pole at 100 MHz, T = 40 / (1 + s 127 ns) / (1 + s 1.59 ns),
# broken between a driving side of 50 kOhm and a driven side of 200 kOhm
proc Analytic {} {
    global scratch
    set folder [file join $scratch analytic]
    file mkdir $folder
    set deck [list "two poles" "ga 0 a d 0 1m" "ra a 0 50k" "ca a 0 1p" "rb b 0 200k" "cb b 0 2.18p" \
        "e1 c 0 b 0 -1" "rc c d 1k" "cc d 0 1.59p" "vinj b a dc 0 ac 1" "iinj 0 a dc 0 ac 0" \
        .control "set num_threads=1" "set wr_singlescale" op "ac dec 40 1e3 1e10" \
        "wrdata voltage.txt real(v(b)) imag(v(b)) real(v(a)) imag(v(a))" \
        "alter vinj ac = 0" "alter iinj ac = 1" "ac dec 40 1e3 1e10" \
        "wrdata current.txt real(i(vinj)) imag(i(vinj))" .endc .end]
    fileutil::writeFile [file join $folder t.sp] [join $deck \n]\n
    netlist::spice loop $folder t.sp t.log
    return [loop::ratio [loop::read [fileutil::cat [file join $folder voltage.txt]] 2] \
        [loop::read [fileutil::cat [file join $folder current.txt]] 1]]
}

test loop-analytic {the margin of the two-pole loop against its hand value} -body {
    set rc1 [expr {40e3 * 3.18e-12}]
    set rc2 [expr {1e3 * 1.59e-12}]
    set low 1e6
    set high 1e9
    for {set k 0} {$k < 60} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set w [expr {2 * acos(-1) * $f}]
        if {40.0 / (hypot(1, $w * $rc1) * hypot(1, $w * $rc2)) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set w [expr {2 * acos(-1) * $low}]
    set hand [expr {180.0 - (atan($w * $rc1) + atan($w * $rc2)) * 180.0 / acos(-1)}]
    lassign [loop::margin [Analytic]] f margin gain
    list [Within $margin $hand 0.5] [Within $f $low [expr {0.02 * $low}]] [Within $gain 40 0.01]
} -result {ok ok ok}

# the bench command
proc Bench {environment args} {
    global root
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $environment
    set code [catch {exec tclsh [file join $root bench loop.tcl] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code [lindex [split $output \n] 0]]
}

test loop-command-no-cell {the bench without a cell fails} -body {
    Bench {}
} -result {1 {usage: tclsh bench/loop.tcl mcml_bias_1}}

test loop-command-no-header {the bench outside signoff fails} -body {
    Bench {} mcml_bias_1
} -result {1 {loop: SIGNOFF_HEADER is not set}}

test loop-command-no-netlist {a missing netlist fails} -body {
    Bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8] mcml_bias_1
} -match glob -result {1 {netlist: cannot read *none.spice}}

# the generator at tt, 27 C, with the largest VBN load of the spec: once as
# drawn, once with a pole of 2 MOhm and 0.2 pF added before the replica
# gates; each by the two injections and by the ringing after a 5 mV step of VREF
proc Copy {name pole} {
    global generator scratch
    lassign [loop::broken $generator] text
    if {$pole} {
        set text [regsub -all { VBNR } $text " VBNR2 "]
        set text [string map [list "VSS VBNR2\n" "VSS VBNR\n" ".ends mcml_bias_1_loop" \
            "rdelay VBNR VBNR2 2Meg\ncdelay VBNR2 VSS 0.2p\n.ends mcml_bias_1_loop"] $text]
    }
    set path [file join $scratch $name.spice]
    fileutil::writeFile $path $text
    return $path
}

proc Margin {name pole} {
    global scratch spec
    set folder [file join $scratch ac_$name]
    file mkdir $folder
    set header [netlist::header $spec tt [file join $folder header.spice]]
    set load [expr {[dict get $spec vbn_cells_max] * [dict get $spec vbn_cell_cap]}]
    fileutil::writeFile [file join $folder loop.sp] [loop::deck $header [Copy $name $pole] $load]
    netlist::spice loop $folder loop.sp loop.log
    return [lindex [loop::margin [loop::ratio [loop::read [fileutil::cat [file join $folder voltage.txt]] 2] \
        [loop::read [fileutil::cat [file join $folder current.txt]] 1]]] 1]
}

proc Ringing {name pole} {
    global scratch spec
    set folder [file join $scratch step_$name]
    file mkdir $folder
    set header [netlist::header $spec tt [file join $folder header.spice]]
    set load [expr {[dict get $spec vbn_cells_max] * [dict get $spec vbn_cell_cap]}]
    set deck [list "step" ".include $header" ".include [Copy $name $pole]" "vcc vcc 0 {vdd}" \
        "vref vref 0 pwl(0 {vref} 2u {vref} 2.001u {vref+0.005})" \
        "xbias vbn vref vcc 0 vbn mcml_bias_1_loop" "cload vbn 0 $load" \
        .control "set num_threads=1" "tran 1n 14u" "wrdata step.txt v(vbn)" .endc .end]
    fileutil::writeFile [file join $folder step.sp] [join $deck \n]\n
    netlist::spice loop $folder step.sp step.log
    set times {}
    set values {}
    foreach line [split [string trim [fileutil::cat [file join $folder step.txt]]] \n] {
        lassign $line time value
        lappend times $time
        lappend values $value
    }
    set before [lindex $values [lsearch -sorted -real -bisect $times 1.9e-6]]
    return [list [loop::extremes $times $values 2e-6] [expr {[lindex $values end] - $before}]]
}

# the first extreme carries the feedthrough of the reference amplifier, so the
# decay is read from the second to the third
test loop-real-ringing {margins by injection and by ringing agree, and tell 34 degrees from 60} -body {
    set slow [Margin pole 1]
    lassign [Ringing pole 1] extremes
    set ringing [loop::ringing_margin [expr {[lindex $extremes 2] / [lindex $extremes 1]}]]
    set drawn [Margin drawn 0]
    lassign [Ringing drawn 0] extremes step
    list [Within $ringing $slow 10] [expr {$slow < 45}] [expr {$drawn > 70}] \
        [expr {[llength $extremes] == 1 || [lindex $extremes 1] < 0.01 * abs($step)}]
} -result {ok 1 1 1}

test loop-real-bench {the bench at tt, 27 C prints both loads and the least margin} -body {
    set folder [file join $scratch bench]
    file mkdir $folder
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [netlist::header $spec tt [file join $folder header.spice]] \
        SIGNOFF_NETLIST $generator SIGNOFF_DIR $folder SIGNOFF_VDD [dict get $spec corners tt vcc]]
    try {
        set output [exec tclsh [file join $root bench loop.tcl] mcml_bias_1 2>@1]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> key value]} {
            error "loop: unparsed line of the bench: $line"
        }
        dict set figures $key $value
    }
    list [lsort [dict keys $figures]] \
        [expr {[dict get $figures phase_margin_deg] == min([dict get $figures phase_margin_least_deg], [dict get $figures phase_margin_largest_deg])}] \
        [expr {[dict get $figures crossing_least_mhz] > [dict get $figures crossing_largest_mhz]}]
} -result {{crossing_largest_mhz crossing_least_mhz dc_gain_largest_db dc_gain_least_db phase_margin_deg phase_margin_largest_deg phase_margin_least_deg} 1 1}

file delete -force $scratch
cleanupTests
