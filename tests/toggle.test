package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench toggle.tcl]

set buffer [file join $root build extracted mcml_buf_1.spice]
set scratch [fileutil::maketempdir -prefix mcml-toggle-]
set spec [mcmlspec::load [file join $root spec mcml.tcl]]

proc Write {name text} {
    set path [file join $::scratch $name]
    fileutil::writeFile $path $text
    return $path
}

proc Within {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}

# synthetic output: a sine of one period a cycle, 100 points a period, with
# its own height above and below zero in each cycle
proc Sine {tops bottoms {period 1e-9} {periods 1}} {
    set times {}
    set values {}
    set count [expr {100 * [llength $tops]}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $period / 100}]
        set phase [expr {sin(2 * acos(-1) * $i / (100.0 * $periods))}]
        set cycle [expr {min($i / 100, [llength $tops] - 1)}]
        set height [expr {$phase > 0 ? [lindex $tops $cycle] : [lindex $bottoms $cycle]}]
        lappend times $time
        lappend values [expr {$height * $phase}]
    }
    return [list $times $values]
}

proc Judge {tops bottoms {low -0.3} {high 0.3} {periods 1}} {
    lassign [Sine $tops $bottoms 1e-9 $periods] times values
    set result [toggle::judge $times $values 1e-9 $low $high]
    list [dict get $result pass] [dict get $result missed] \
        [format %.4f [dict get $result top]] [format %.4f [dict get $result bottom]]
}

set even [lrepeat 12 0.2]

# cycle judge
test toggle-judge-pass {a steady swing past half the DC output passes} -body {
    Judge $even $even
} -result {1 {} 0.2000 -0.2000}

test toggle-judge-miss-high {one cycle short of the upper half fails} -body {
    Judge [lreplace $even 7 7 0.14] $even
} -result {0 7 0.1400 -0.2000}

test toggle-judge-miss-low {one cycle short of the lower half fails} -body {
    Judge $even [lreplace $even 9 9 0.14]
} -result {0 9 0.2000 -0.1400}

test toggle-judge-skipped {a short cycle among the first four is left out} -body {
    Judge [lreplace $even 3 3 0.05] [lreplace $even 0 0 0.0]
} -result {1 {} 0.2000 -0.2000}

test toggle-judge-first-judged {the fifth cycle is judged} -body {
    Judge [lreplace $even 4 4 0.05] $even
} -result {0 4 0.0500 -0.2000}

test toggle-judge-last {the last cycle is judged} -body {
    Judge $even [lreplace $even 11 11 0.1]
} -result {0 11 0.2000 -0.1000}

test toggle-judge-divides {a chain that divides by two fails every judged cycle} -body {
    lassign [Judge $even $even -0.3 0.3 2] pass missed top bottom
    list $pass $missed [expr {abs($top) < 1e-3 && abs($bottom) < 1e-3}]
} -result {0 {4 5 6 7 8 9 10 11} 1}

test toggle-judge-above-limit {a swing just above half the DC output passes} -body {
    lindex [Judge [lrepeat 12 0.1501] [lrepeat 12 0.1501]] 0
} -result 1

test toggle-judge-below-limit {a swing just below half the DC output fails} -body {
    lindex [Judge [lrepeat 12 0.1499] [lrepeat 12 0.1501]] 0
} -result 0

test toggle-judge-below-limit-low {a swing just short of the lower half fails} -body {
    lindex [Judge [lrepeat 12 0.1501] [lrepeat 12 0.1499]] 0
} -result 0

test toggle-judge-own-high {the upper half is set by the DC output with the input high} -body {
    Judge $even $even -0.3 0.41
} -result {0 {4 5 6 7 8 9 10 11} 0.2000 -0.2000}

test toggle-judge-own-low {the lower half is set by the DC output with the input low} -body {
    Judge $even $even -0.41 0.3
} -result {0 {4 5 6 7 8 9 10 11} 0.2000 -0.2000}

test toggle-judge-least-top-first {the least top is taken where it comes first} -body {
    Judge [lreplace $even 5 5 0.17] [lreplace $even 10 10 0.25]
} -result {1 {} 0.1700 -0.2000}

test toggle-judge-least-top-last {the least top is taken where it comes last} -body {
    Judge [lreplace $even 10 10 0.17] [lreplace $even 5 5 0.25]
} -result {1 {} 0.1700 -0.2000}

test toggle-judge-greatest-bottom {the greatest bottom is taken in either order} -body {
    list [Judge $even [lreplace [lreplace $even 5 5 0.16] 9 9 0.18]] \
        [Judge $even [lreplace [lreplace $even 5 5 0.18] 9 9 0.16]]
} -result {{1 {} 0.2000 -0.1600} {1 {} 0.2000 -0.1600}}

test toggle-judge-empty-cycle {a cycle without a point fails} -body {
    lassign [Sine $even $even] times values
    set kept {}
    set left {}
    foreach time $times value $values {
        if {$time < 6e-9 || $time >= 7e-9} {
            lappend kept $time
            lappend left $value
        }
    }
    toggle::judge $kept $left 1e-9 -0.3 0.3
} -returnCodes error -result {toggle: cycle 6 holds no point of the wave}

# DC outputs
proc Levels {low high} {
    toggle::dc [dict create low [dict create v(o)-v(o_n) $low] high [dict create v(o)-v(o_n) $high]]
}

test toggle-dc-both {the DC outputs with the input low and high} -body {
    Levels -0.2916 0.2917
} -result {-0.2916 0.2917}

test toggle-dc-low-wrong-sense {a low output above zero fails} -body {
    Levels 0.29 0.29
} -returnCodes error -result {toggle: the third cell's output at DC is 0.29 V with the input low, expected below -0.05 V}

test toggle-dc-high-wrong-sense {a high output below zero fails} -body {
    Levels -0.29 -0.29
} -returnCodes error -result {toggle: the third cell's output at DC is -0.29 V with the input high, expected above 0.05 V}

test toggle-dc-zero {a dead chain fails} -body {
    Levels 0.0 0.0
} -returnCodes error -match glob -result {toggle: the third cell's output at DC is 0.0 V with the input low*}

test toggle-dc-low-limit {a low output just inside 50 mV fails, just outside passes} -body {
    list [catch {Levels -0.0499 0.29}] [catch {Levels -0.0501 0.29}]
} -result {1 0}

test toggle-dc-high-limit {a high output just inside 50 mV fails, just outside passes} -body {
    list [catch {Levels -0.29 0.0499}] [catch {Levels -0.29 0.0501}]
} -result {1 0}

test toggle-dc-missing {a log without the high state fails} -body {
    toggle::dc [dict create low [dict create v(o)-v(o_n) -0.29]]
} -returnCodes error -result {netlist: v(o)-v(o_n) missing in state high}

test toggle-dc-log {the printed operating points are read} -body {
    toggle::dc [netlist::readop "state low\nv(o)-v(o_n) = -2.91630e-01\nstate high\nv(o)-v(o_n) = 2.916303e-01\n"]
} -result {-2.91630e-01 2.916303e-01}

test toggle-dc-log-garbled {a garbled operating point fails} -body {
    toggle::dc [netlist::readop "state low\nv(o)-v(o_n) = -2.9163x-01\nstate high\nv(o)-v(o_n) = 2.916303e-01\n"]
} -returnCodes error -result {netlist: value of v(o)-v(o_n) in state low is not a number: -2.9163x-01}

# step and halve
proc Limit {limit rate} {
    return [dict create pass [expr {$rate <= $limit}] top 0 bottom 0]
}

proc Returns {rate} {
    return [dict create pass [expr {$rate <= 1.3 || ($rate >= 3 && $rate <= 5)}] top 0 bottom 0]
}

proc Search {try} {
    set result [toggle::search $try]
    list [dict get $result rate] [dict get $result fail] [dict get $result resolution] \
        [lmap entry [dict get $result tried] {dict get $entry rate}]
}

test toggle-search-limit {steps to the first failure, then six halvings} -body {
    Search {Limit 1.3}
} -result {1.296875 1.3125 0.015625 {0.25 0.5 1.0 2.0 1.5 1.25 1.375 1.3125 1.28125 1.296875}}

test toggle-search-returns {a chain that passes again above its first failure keeps the first failure} -body {
    Search Returns
} -result {1.296875 1.3125 0.015625 {0.25 0.5 1.0 2.0 1.5 1.25 1.375 1.3125 1.28125 1.296875}}

test toggle-search-near-pass {a limit near the last pass} -body {
    lrange [Search {Limit 1.01}] 0 2
} -result {1.0 1.015625 0.015625}

test toggle-search-near-fail {a limit near the first failure} -body {
    lrange [Search {Limit 1.99}] 0 2
} -result {1.984375 2.0 0.015625}

test toggle-search-at-start {a chain that passes the start rate alone} -body {
    lrange [Search {Limit 0.25}] 0 2
} -result {0.25 0.25390625 0.00390625}

test toggle-search-start-fails {a chain that fails at the start rate fails} -body {
    toggle::search {Limit 0.2499}
} -returnCodes error -result {toggle: the chain fails at the start rate of 0.25 GHz}

test toggle-search-never-fails {a chain that passes every rate on the way up fails} -body {
    toggle::search {Limit 100}
} -returnCodes error -result {toggle: the chain still passes at 8.0 GHz after 6 rates}

test toggle-search-last-step {a first failure at the last rate on the way up is found} -body {
    lrange [Search {Limit 7.9}] 0 1
} -result {7.875 7.9375}

test toggle-search-broken-run {a run that fails stops the search} -body {
    toggle::search {apply {{rate} {
        if {$rate > 1} {
            error "toggle: ngspice failed"
        }
        return {pass 1 top 0 bottom 0}
    }}}
} -returnCodes error -result {toggle: ngspice failed}

# wave files
set wave " time                   out\n\
    0.000000000000000e+00 -2.9e-01\n\
    1.000000000000000e-11 -1.0e-01\n\
    2.000000000000000e-11  2.9e-01\n"

test toggle-wave-read {times and the output column} -body {
    toggle::wave [Write wave.txt $wave] 2e-11
} -result {{0.000000000000000e+00 1.000000000000000e-11 2.000000000000000e-11} {-2.9e-01 -1.0e-01 2.9e-01}}

test toggle-wave-missing {a missing wave file fails} -body {
    toggle::wave [file join $scratch none.txt] 2e-11
} -returnCodes error -match glob -result {toggle: cannot read *none.txt}

test toggle-wave-garbled {a word that is no number fails} -body {
    toggle::wave [Write garbled.txt [string map {-1.0e-01 -1.0x-01} $wave]] 2e-11
} -returnCodes error -match glob -result {toggle: *garbled.txt line 3: -1.0x-01 is not a number}

test toggle-wave-repeated-time {a time written twice fails} -body {
    toggle::wave [Write repeated.txt [string map {2.000000000000000e-11 1.000000000000000e-11} $wave]] 2e-11
} -returnCodes error -match glob -result {toggle: *repeated.txt line 4: time 1.000000000000000e-11 does not increase}

test toggle-wave-short {a run that ngspice stops short fails} -body {
    toggle::wave [Write wave.txt $wave] 2.0001e-11
} -returnCodes error -match glob -result {toggle: the run of *wave.txt ends at 2.000000000000000e-11 s, short of 2.0001e-11 s}

test toggle-wave-no-output {a wave without the output fails} -body {
    toggle::wave [Write other.txt [string map {out v(o)} $wave]] 2e-11
} -returnCodes error -match glob -result {toggle: no out in *other.txt}

test toggle-wave-empty {a file of names alone fails} -body {
    toggle::wave [Write empty.txt " time out\n"] 2e-11
} -returnCodes error -match glob -result {toggle: *empty.txt holds 0 rows}

# the chain and its decks
set cell {* a cell with its ports on two lines
.subckt mcml_buf_1 VBN A A_N
+ Y Y_N VCC VSS par=1
X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
}

test toggle-ports {ports of a continued subcircuit line, without parameters} -body {
    netlist::ports [Write cell.spice $cell] mcml_buf_1
} -result {VBN A A_N Y Y_N VCC VSS}

test toggle-ports-absent {a cell that the netlist does not hold fails} -body {
    netlist::ports [Write cell.spice $cell] mcml_nokit_1
} -returnCodes error -match glob -result {netlist: *cell.spice holds 0 subcircuits named mcml_nokit_1}

test toggle-chain-lines {the instances follow the port order, with a capacitor on each wire} -body {
    toggle::chain mcml_buf_1 {VBN A A_N Y Y_N VCC VSS} 20e-15
} -result {{xdrv vbn a a_n d d_n vcc 0 mcml_buf_1} {cd d 0 20e-15} {cd_n d_n 0 20e-15}\
    {x1 vbn d d_n w1 w1_n vcc 0 mcml_buf_1} {cw1 w1 0 20e-15} {cw1_n w1_n 0 20e-15}\
    {x2 vbn w1 w1_n w2 w2_n vcc 0 mcml_buf_1} {cw2 w2 0 20e-15} {cw2_n w2_n 0 20e-15}\
    {x3 vbn w2 w2_n o o_n vcc 0 mcml_buf_1} {co o 0 20e-15} {co_n o_n 0 20e-15}\
    {xload vbn o o_n f f_n vcc 0 mcml_buf_1}}

test toggle-chain-bare {a bare chain has no capacitors} -body {
    toggle::chain mcml_buf_1 {A A_N Y Y_N VBN VCC VSS} 0
} -result {{xdrv a a_n d d_n vbn vcc 0 mcml_buf_1} {x1 d d_n w1 w1_n vbn vcc 0 mcml_buf_1}\
    {x2 w1 w1_n w2 w2_n vbn vcc 0 mcml_buf_1} {x3 w2 w2_n o o_n vbn vcc 0 mcml_buf_1}\
    {xload o o_n f f_n vbn vcc 0 mcml_buf_1}}

test toggle-chain-negative {a negative wire capacitance fails} -body {
    toggle::chain mcml_buf_1 {A A_N Y Y_N VBN VCC VSS} -1e-15
} -returnCodes error -result {toggle: the wire capacitance -1e-15 is no number of farads of at least zero}

test toggle-chain-unit {a capacitance with a unit suffix fails} -body {
    toggle::chain mcml_buf_1 {A A_N Y Y_N VBN VCC VSS} 20f
} -returnCodes error -result {toggle: the wire capacitance 20f is no number of farads of at least zero}

test toggle-chain-other-port {a port that the chain does not drive fails} -body {
    toggle::chain mcml_and2_1 {A A_N B B_N Y Y_N VBN VCC VSS} 20e-15
} -returnCodes error -result {toggle: mcml_and2_1 has a port B that the chain does not drive}

set top [toggle::top "toggle mcml_buf_1" /h.spice /n.spice {"vbn vbn 0 {vbn}"}]

test toggle-deck-wave {a square wave of 2 GHz with edges at a quarter and three quarters of each period} -body {
    set deck [split [toggle::deck $top {} 2.0] \n]
    list [lsearch -all -inline -regexp $deck {^[vb]}] [lsearch -inline $deck tran*] \
        [lsearch -inline $deck set*num_threads*] [lsearch -inline $deck wrdata*]
} -result {{{vcc vcc 0 {vdd}} {vbn vbn 0 {vbn}} {vcm cm 0 {vdd-0.70}}\
    {ba a cm v=0.15*(tanh(((time-5e-10*floor(time/5e-10))-1.25e-10)/9.10239e-12)-tanh(((time-5e-10*floor(time/5e-10))-3.75e-10)/9.10239e-12)-1)}\
    {ban a_n cm v=-0.15*(tanh(((time-5e-10*floor(time/5e-10))-1.25e-10)/9.10239e-12)-tanh(((time-5e-10*floor(time/5e-10))-3.75e-10)/9.10239e-12)-1)}}\
    {tran 5e-12 6e-09 0 5e-12} {set num_threads=1} {wrdata wave.txt out}}

test toggle-deck-short-top {edges that take more than half of a half period fail} -body {
    toggle::deck $top {} 12.6
} -returnCodes error -result {toggle: edges of 20 ps take more than half of each half period at 12.6 GHz}

test toggle-deck-long-top {edges that take less than half of a half period pass} -body {
    lindex [regexp -inline {floor\(time/([^)]+)\)} [toggle::deck $top {} 12.4]] 1
} -result 8.064516129e-11

# the input alone, simulated finely
proc Source {} {
    set folder [file join $::scratch source]
    file mkdir $folder
    set deck [toggle::deck [list "toggle source" "vcm cm 0 1.1"] {} 2.0]
    set deck [string map {"tran 5e-12 6e-09 0 5e-12" "tran 1e-13 1e-09 0 1e-13" v(o)-v(o_n) v(a)-v(a_n)} $deck]
    fileutil::writeFile [file join $folder source.sp] $deck
    netlist::spice toggle $folder source.sp source.log
    lassign [toggle::wave [file join $folder wave.txt] 1e-9] times values
    set crossings {}
    foreach level {-0.24 0.0 0.24} {
        set previous {}
        foreach time $times value $values {
            if {$previous ne ""} {
                lassign $previous t0 v0
                if {($v0 < $level) != ($value < $level)} {
                    lappend crossings [format %.1f [expr {1e12 * ($t0 + ($time - $t0) * ($level - $v0) / ($value - $v0))}]]
                }
            }
            set previous [list $time $value]
        }
    }
    return [list [format %.4f [lindex $values 0]] [format %.4f [tcl::mathfunc::max {*}$values]] $crossings]
}

test toggle-deck-source {the input at 2 GHz starts low, reaches 0.3 V and crosses zero at a quarter and three quarters of each period with 20 ps edges} -body {
    Source
} -result {-0.3000 0.3000 {115.0 385.0 615.0 885.0 125.0 375.0 625.0 875.0 135.0 365.0 635.0 865.0}}

test toggle-deck-levels {both operating points come from the same chain, low first} -body {
    set deck [split [toggle::levels $top {}] \n]
    lrange $deck [lsearch $deck .control] end
} -result {.control {set num_threads=1} op {echo state low} {print v(o)-v(o_n)} {alter va dc=0.15} {alter van dc=-0.15} op {echo state high} {print v(o)-v(o_n)} .endc .end {}}

# the command
proc Bench {environment args} {
    global root
    set saved [array get ::env]
    array unset ::env SIGNOFF_*
    array set ::env $environment
    set code [catch {exec tclsh [file join $root bench toggle.tcl] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code [lindex [split $output \n] 0]]
}

set usage {usage: tclsh bench/toggle.tcl CELL ?fixed? ?bare?}

test toggle-command-no-cell {the bench without a cell fails} -body {
    Bench {}
} -result [list 1 $usage]

test toggle-command-unknown-option {an unknown option fails} -body {
    Bench {} mcml_buf_1 fast
} -result [list 1 $usage]

test toggle-command-repeated-option {an option named twice fails} -body {
    Bench {} mcml_buf_1 bare bare
} -result [list 1 $usage]

test toggle-command-no-header {the bench outside signoff fails} -body {
    Bench {} mcml_buf_1
} -result {1 {toggle: SIGNOFF_HEADER is not set}}

test toggle-command-no-netlist {a missing netlist fails} -body {
    Bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8] mcml_buf_1
} -match glob -result {1 {netlist: cannot read *none.spice}}

test toggle-command-other-cell {a cell that the netlist does not hold fails} -body {
    Bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST [Write cell.spice $cell] SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8] mcml_nokit_1
} -match glob -result {1 {netlist: *cell.spice holds 0 subcircuits named mcml_nokit_1}}

test toggle-command-failed-run {a run that ngspice cannot finish fails the bench} -body {
    set folder [file join $scratch broken]
    file mkdir $folder
    Bench [list SIGNOFF_HEADER [Write broken.spice "* nokit\n.lib /nokit/models.lib mos_tt\n.param vdd=1.8 vbn=0.394\n"] \
        SIGNOFF_NETLIST [Write cell.spice $cell] SIGNOFF_DIR $folder SIGNOFF_VDD 1.8] mcml_buf_1 fixed
} -match glob -result {1 {toggle: ngspice failed on levels.sp, see *levels.log.err}}

# one search on the extracted buffer at tt, 27 C, with VBN fixed at 0.394 V
# and 20 fF a wire
proc Real {} {
    global buffer scratch spec real
    if {[info exists real]} {
        return $real
    }
    set folder [file join $scratch real]
    file mkdir $folder
    set header [netlist::header $spec tt [file join $folder header.spice]]
    set f [open $header a]
    puts $f ".param vbn=0.394"
    close $f
    set real [toggle::measure $buffer mcml_buf_1 $header [list "vbn vbn 0 {vbn}"] [dict get $spec load_cap] $folder]
    return $real
}

# the same chain balanced, small signal: the frequency at which the third
# cell's gain from its input pair falls to one
proc Unity {} {
    global buffer scratch
    set folder [file join $scratch real]
    set header [file join $folder header.spice]
    set chain [toggle::chain mcml_buf_1 [netlist::ports $buffer mcml_buf_1] [dict get $::spec load_cap]]
    set lines [list {*}[toggle::top "unity gain" $header [list $buffer] [list "vbn vbn 0 {vbn}"]] \
        "va a cm dc 0 ac 0.5" "van a_n cm dc 0 ac -0.5" {*}$chain .control "set num_threads=1" \
        "ac dec 50 1e7 2e10" "let gain = mag((v(o)-v(o_n))/(v(w2)-v(w2_n)))" \
        "meas ac unity when gain=1 fall=1" "echo state ac" "print unity" .endc .end]
    fileutil::writeFile [file join $folder unity.sp] [join $lines \n]\n
    set values [netlist::readop [netlist::spice toggle $folder unity.sp unity.log]]
    return [expr {1e-9 * [netlist::lookup $values ac unity]}]
}

test toggle-real-netlist {the extracted buffer is there} -body {
    file readable $buffer
} -result 1

test toggle-real-search {the search steps up from 0.25 GHz and halves six times} -body {
    set real [Real]
    set tried [dict get $real tried]
    set first [lsearch -exact [lmap entry $tried {dict get $entry pass}] 0]
    set up [lmap entry [lrange $tried 0 $first] {dict get $entry rate}]
    list [lindex $up 0] [llength [lrange $tried $first+1 end]] \
        [expr {[dict get $real resolution] == ([lindex $up end] - [lindex $up end-1]) / 64.0}] \
        [expr {[dict get $real fail] - [dict get $real rate] == [dict get $real resolution]}]
} -result {0.25 6 1 1}

# a chain of limiting stages carries the wave down its length only while one
# loaded stage still has a gain of about one at that rate, so the rate sits
# near the unity-gain frequency of a stage from a small-signal run. 25 % either
# way is allowed, which a factor of 2 cannot meet.
test toggle-real-unity {the rate is within 25 % of the unity-gain frequency of a stage} -body {
    set rate [dict get [Real] rate]
    set unity [Unity]
    list [expr {$rate > 0.75 * $unity}] [expr {$rate < 1.25 * $unity}]
} -result {1 1}

# the settled end of each half of the last period at the start rate, from the
# transient, whose input rises at a quarter and falls at three quarters
test toggle-real-dc {the DC outputs agree with the settled wave at the start rate within 1 mV} -body {
    set real [Real]
    set period [toggle::period $toggle::start]
    set last [expr {$toggle::cycles - 1}]
    lassign [toggle::wave [file join $scratch real wave_00.txt] [expr {$period * $toggle::cycles}]] times values
    set high {}
    set low {}
    foreach time $times value $values {
        if {$time <= ($last + 0.75) * $period} {
            set high $value
        }
        if {$time <= ($last + 0.25) * $period} {
            set low $value
        }
    }
    list [Within $high [dict get $real vdc_high] 0.001] [Within $low [dict get $real vdc_low] 0.001]
} -result {ok ok}

file delete -force $scratch
cleanupTests
