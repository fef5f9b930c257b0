package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char stepfit.tcl]

set cases [file join $root tests cases]
set scratch [fileutil::maketempdir -prefix mcml-stepfit-]

# the RLC waveform is simulated afresh, in the scratch folder
file copy [file join $cases stepfit_rlc.sp] $scratch
exec sh -c "cd [list $scratch] && ngspice -b stepfit_rlc.sp > stepfit_rlc.log 2>&1"
set rlc [file join $scratch stepfit_rlc.dat]

# uneven time steps, as ngspice takes them
proc Times {{stop 1.2e-9}} {
    set times {}
    set time 0.0
    set index 0
    while {$time < $stop} {
        lappend times $time
        set time [expr {$time + 4e-12 * (1.0 + 0.5 * sin(1.7 * $index))}]
        incr index
    }
    return $times
}

# sum of twelve uniform draws, with its own fixed seed
proc Noisy {values sigma} {
    expr {srand(1)}
    lmap value $values {
        set draw -6.0
        for {set index 0} {$index < 12} {incr index} {
            set draw [expr {$draw + rand()}]
        }
        expr {$value + $sigma * $draw}
    }
}

# fits a synthetic step and returns the worst error of zeta and wn, and of z
proc Recover {zeta zero noise {gain 0.15}} {
    set wn 2e10
    set z [expr {$zero ? 2.0 * $zeta * $wn : "none"}]
    set params [dict create zeta $zeta wn $wn gain $gain zero $z start 5e-11 base 1.1]
    set times [Times]
    set values [stepfit::response $params $times]
    if {$noise} {
        set values [Noisy $values [expr {$noise * abs($gain)}]]
    }
    set fit [stepfit::fit $times $values -zero [expr {$zero ? "free" : "none"}]]
    set worst [expr {max([stepfit::error_pct $zeta [dict get $fit zeta]], [stepfit::error_pct $wn [dict get $fit wn]])}]
    set zeroError [expr {$zero ? [stepfit::error_pct $z [dict get $fit zero]] : 0.0}]
    list $worst $zeroError
}

proc Within {errors limit {zeroLimit {}}} {
    lassign $errors worst zeroError
    if {$zeroLimit eq ""} {
        set zeroLimit $limit
    }
    expr {$worst <= $limit && $zeroError <= $zeroLimit ? "ok" : "errors $errors"}
}

proc Write {name text} {
    global scratch
    set path [file join $scratch $name]
    fileutil::writeFile $path $text
    return $path
}

proc Lines {count {first 0}} {
    set text {}
    for {set index $first} {$index < $first + $count} {incr index} {
        append text [format " %.8e  %.8e \n" [expr {$index * 1e-12}] [expr {$index * 1e-3}]]
    }
    return $text
}

# response

test response-levels {base before the step and base plus gain at the end} -body {
    set values [stepfit::response {zeta 0.7 wn 2e10 gain -0.2 zero 4e10 start 5e-11 base 1.0} {0 5e-11 2e-9}]
    list [lindex $values 0] [lindex $values 1] [format %.6f [lindex $values 2]]
} -result {1.0 1.0 0.800000}

test response-critical {continuous across zeta 1} -body {
    set times [Times]
    set spread 0.0
    foreach zero {none 3e10} {
        set middle [stepfit::response [list zeta 1.0 wn 2e10 gain 1.0 zero $zero start 5e-11 base 0.0] $times]
        foreach zeta {0.999998 1.0000005 1.000002} {
            set other [stepfit::response [list zeta $zeta wn 2e10 gain 1.0 zero $zero start 5e-11 base 0.0] $times]
            foreach a $middle b $other {
                set spread [expr {max($spread, abs($a - $b))}]
            }
        }
    }
    expr {$spread < 1e-5}
} -result 1

test response-bad-zero {a zero that is not none or positive fails} -body {
    stepfit::response {zeta 0.7 wn 2e10 gain 1 zero -3 start 0 base 0} {0 1e-12}
} -returnCodes error -match glob -result {*zero "-3"*}

# fit of synthetic steps, the zero placed at 2 zeta wn as (5b) and (5c) imply

foreach zeta {0.4 0.7 1.0 1.6} {
    test fit-pure-$zeta "pure second order at zeta $zeta" -body {
        Within [Recover $zeta 0 0] 1.0
    } -result ok

    test fit-pure-noise-$zeta "pure second order at zeta $zeta, 0.2 % noise" -body {
        Within [Recover $zeta 0 0.002] 3.0
    } -result ok
}

foreach zeta {0.4 0.7 1.0} {
    test fit-zero-$zeta "with the zero at zeta $zeta" -body {
        Within [Recover $zeta 1 0] 1.0 5.0
    } -result ok
}

foreach zeta {0.4 0.7} {
    test fit-zero-noise-$zeta "with the zero at zeta $zeta, 0.2 % noise" -body {
        Within [Recover $zeta 1 0.002] 3.0
    } -result ok
}

# the zero sits near the fast pole when zeta is near or above 1, so noise
# trades zeta, wn and z against each other, and at 1.6 the fit finds the
# spread of zeta and wn too wide even without noise
test fit-zero-noise-1.0 {with the zero at zeta 1.0, 0.2 % noise} -constraints miss -body {
    Within [Recover 1.0 1 0.002] 3.0
} -result ok

test fit-zero-1.6 {with the zero at zeta 1.6} -constraints miss -body {
    Within [Recover 1.6 1 0] 1.0 5.0
} -result ok

test fit-zero-noise-1.6 {with the zero at zeta 1.6, 0.2 % noise} -constraints miss -body {
    Within [Recover 1.6 1 0.002] 3.0
} -result ok

test fit-spread-inside {zeta 1.6 with the zero passes under a 9 % spread limit} -setup {
    set saved $stepfit::spreadLimit
    set stepfit::spreadLimit 0.09
} -body {
    Within [Recover 1.6 1 0] 1.0 5.0
} -cleanup {
    set stepfit::spreadLimit $saved
} -result ok

test fit-spread-past {zeta 1.6 with the zero is undecided under the 5 % spread limit} -body {
    Recover 1.6 1 0
} -returnCodes error -match glob -result {*is undecided, its spread is 6.? %}

test fit-falling {a falling step fits as well as a rising one} -body {
    list [Within [Recover 0.7 1 0 -0.15] 1.0 5.0] [Within [Recover 0.7 1 0.002 -0.15] 3.0]
} -result {ok ok}

test fit-options {known start, fixed zero and a window} -body {
    set times [Times]
    set values [stepfit::response {zeta 0.7 wn 2e10 gain 0.15 zero 2.8e10 start 5e-11 base 1.1} $times]
    set fit [stepfit::fit $times $values -start 5e-11 -zero 2.8e10 -window 2e-11 1.1e-9]
    list [dict get $fit start] [dict get $fit zero] \
        [expr {[stepfit::error_pct 0.7 [dict get $fit zeta]] < 0.1}] \
        [expr {[stepfit::error_pct 2e10 [dict get $fit wn]] < 0.1}]
} -result {5e-11 2.8e10 1 1}

# fit limits

# a ramp from -a to +a of the step over the last 10 %
proc Tilted {amplitude} {
    set times [Times]
    set values [stepfit::response {zeta 0.7 wn 2e10 gain 0.15 zero none start 5e-11 base 1.1} $times]
    set count [llength $values]
    set first [expr {$count - max(2, $count / 10)}]
    set span [expr {$count - 1 - $first}]
    for {set index $first} {$index < $count} {incr index} {
        lset values $index [expr {[lindex $values $index] + 0.15 * $amplitude * (2.0 * ($index - $first) / $span - 1.0)}]
    }
    stepfit::fit $times $values -zero none
}

test fit-settle-inside {last 10 % within 1.9 % of the step passes} -body {
    dict exists [Tilted 0.019] zeta
} -result 1

test fit-settle-past {last 10 % straying 2.1 % of the step fails} -body {
    Tilted 0.021
} -returnCodes error -match glob -result {*does not settle*2.1 %*}

test fit-ringing {a step still ringing at the end of the window fails} -body {
    set times [Times]
    stepfit::fit $times [stepfit::response {zeta 0.1 wn 2e10 gain 0.15 zero none start 5e-11 base 1.1} $times]
} -returnCodes error -match glob -result {*does not settle*}

test fit-ten-points {ten points fail} -body {
    set times [lrange [Times] 0 9]
    stepfit::fit $times [stepfit::response {zeta 0.7 wn 2e10 gain 0.15 zero none start 5e-11 base 1.1} $times]
} -returnCodes error -match glob -result {*10 points, 20 are needed*}

test fit-window-points {a window holding too few points fails} -body {
    set times [Times]
    stepfit::fit $times [stepfit::response {zeta 0.7 wn 2e10 gain 0.15 zero none start 5e-11 base 1.1} $times] -window 0 5e-11
} -returnCodes error -match glob -result {*points in the window, 20 are needed*}

# a square wave of amplitude a, outside the last 10 %, leaves an rms of about a sqrt(0.9)
proc Rough {amplitude} {
    set times [Times]
    set values [stepfit::response {zeta 0.7 wn 2e10 gain 0.15 zero none start 5e-11 base 1.1} $times]
    set count [llength $values]
    set first [expr {$count - max(2, $count / 10)}]
    for {set index 0} {$index < $first} {incr index} {
        lset values $index [expr {[lindex $values $index] + 0.15 * $amplitude * ($index % 2 ? 1 : -1)}]
    }
    stepfit::fit $times $values -zero none
}

test fit-rms-inside {rms residual 4.7 % of the gain passes} -body {
    set rms [dict get [Rough 0.05] rms]
    expr {$rms > 0.045 && $rms < 0.05}
} -result 1

test fit-rms-past {rms residual 5.2 % of the gain fails} -body {
    Rough 0.055
} -returnCodes error -match glob -result {*rms residual 0.05? of the gain is above 0.050*}

test fit-first-order {a first-order step leaves zeta and wn undecided} -body {
    set times [Times]
    set values [lmap time $times {expr {$time <= 5e-11 ? 1.1 : 1.1 + 0.15 * (1.0 - exp(-($time - 5e-11) / 5e-11))}}]
    stepfit::fit $times $values -zero none
} -returnCodes error -match glob -result {*is undecided*}

proc Bounded {upper} {
    set saved $stepfit::zetaBounds
    set stepfit::zetaBounds [list 0.05 $upper]
    set times [Times]
    set code [catch {stepfit::fit $times [stepfit::response {zeta 0.7 wn 2e10 gain 0.15 zero none start 5e-11 base 1.1} $times] -zero none} result]
    set stepfit::zetaBounds $saved
    return -code $code $result
}

test fit-bound-inside {zeta 0.7 under a bound of 0.75 is found} -body {
    format %.4f [dict get [Bounded 0.75] zeta]
} -result 0.7000

test fit-bound-past {zeta 0.7 under a bound of 0.6 sits on the bound} -body {
    Bounded 0.6
} -returnCodes error -match glob -result {*zeta 0.59* sits on a bound*}

test fit-iterations {a search cut short fails} -setup {
    set saved $stepfit::iterations
    set stepfit::iterations 20
} -body {
    set times [Times]
    stepfit::fit $times [stepfit::response {zeta 0.7 wn 2e10 gain 0.15 zero none start 5e-11 base 1.1} $times] -zero none
} -cleanup {
    set stepfit::iterations $saved
} -returnCodes error -match glob -result {*did not converge within 20 iterations*}

test fit-garbled {garbled input fails} -body {
    set times [Times]
    set values [stepfit::response {zeta 0.7 wn 2e10 gain 0.15 zero none start 5e-11 base 1.1} $times]
    set results {}
    lappend results [catch {stepfit::fit $times [lrange $values 1 end]}]
    lappend results [catch {stepfit::fit $times [lreplace $values 5 5 volts]}]
    lappend results [catch {stepfit::fit [lreverse $times] $values}]
    lappend results [catch {stepfit::fit $times $values -zero maybe}]
    lappend results [catch {stepfit::fit $times $values -window 1e-9 1e-10}]
    lappend results [catch {stepfit::fit $times $values -start}]
    lappend results [catch {stepfit::fit $times [lmap value $values {expr 1.0}]}]
} -result {1 1 1 1 1 1 1}

# cross-check against a series RLC in ngspice, with wn = 1/sqrt(L C),
# zeta = (R1 + RZ) sqrt(C/L) / 2 and z = 1/(RZ C)

test fit-rlc {fitted zeta and wn of the ngspice RLC within 2 % of the hand values} -body {
    lassign {15.0 5.0 1e-9 2.5e-12} resistance zeroResistance inductance capacitance
    set wn [expr {1.0 / sqrt($inductance * $capacitance)}]
    set zeta [expr {($resistance + $zeroResistance) * sqrt($capacitance / $inductance) / 2.0}]
    set z [expr {1.0 / ($zeroResistance * $capacitance)}]
    set path $rlc
    set results {}
    foreach column {1 2} zero {free none} {
        set data [stepfit::read $path $column]
        set fit [stepfit::fit [dict get $data times] [dict get $data values] -zero $zero]
        lappend results [expr {[stepfit::error_pct $zeta [dict get $fit zeta]] < 2.0}]
        lappend results [expr {[stepfit::error_pct $wn [dict get $fit wn]] < 2.0}]
    }
    lappend results [expr {[stepfit::error_pct $z [dict get [stepfit::fit {*}[dict values [stepfit::read $path 1]]] zero]] < 5.0}]
} -result {1 1 1 1 1}

# error_pct

test error-inside {19.9 % is within a 20 % tolerance} -body {
    expr {[stepfit::error_pct 1.0 1.199] <= 20.0}
} -result 1

test error-past {20.1 % is past a 20 % tolerance} -body {
    expr {[stepfit::error_pct 1.0 1.201] <= 20.0}
} -result 0

test error-orders {the fitted value is the reference, in both orders} -body {
    list [format %.3f [stepfit::error_pct 1.0 0.8]] [format %.3f [stepfit::error_pct 0.8 1.0]] \
        [format %.3f [stepfit::error_pct -2.0 -1.0]]
} -result {20.000 25.000 50.000}

test error-invalid {a fitted 0 or a word fails} -body {
    list [catch {stepfit::error_pct 0 1.0}] [catch {stepfit::error_pct 1.0 abc}] \
        [catch {stepfit::error_pct nan 1.0}] [catch {stepfit::error_pct {} 1.0}]
} -result {1 1 1 1}

# overshoot

set handTimes {}
for {set index 0} {$index < 20} {incr index} {
    lappend handTimes [expr {$index * 1e-12}]
}

test overshoot-rising {peak 1.2 over a final 1.0 from 0 is 20 %} -body {
    format %.6f [stepfit::overshoot $handTimes {0 0 0.5 1.2 1.1 0.95 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0}]
} -result 0.200000

test overshoot-falling {dip to 0.4 below a final 0.5 from 2.0 is 1/15} -body {
    format %.6f [stepfit::overshoot $handTimes {2 2 1 0.4 0.55 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}]
} -result 0.066667

test overshoot-start {points before -start set the initial value} -body {
    format %.6f [stepfit::overshoot $handTimes {0.2 -0.2 0 1.3 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} -start 1.5e-12]
} -result 0.300000

test overshoot-monotonic {a monotonic step gives 0} -body {
    set times [Times]
    stepfit::overshoot $times [lmap time $times {expr {1.0 - exp(-$time / 1e-10)}}]
} -result 0.0

test overshoot-ngspice {overshoot of the RLC capacitor voltage matches zeta 0.5} -body {
    set data [stepfit::read $rlc 2]
    set os [stepfit::overshoot [dict get $data times] [dict get $data values]]
    expr {abs([stepfit::zeta_from_overshoot $os] - 0.5) < 0.005}
} -result 1

test overshoot-garbled {garbled input fails} -body {
    set values {0 0 0.5 1.2 1.1 0.95 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0}
    list [catch {stepfit::overshoot $handTimes [lrange $values 1 end]}] \
        [catch {stepfit::overshoot $handTimes [lreplace $values 3 3 peak]}] \
        [catch {stepfit::overshoot [lrange $handTimes 0 9] [lrange $values 0 9]}] \
        [catch {stepfit::overshoot $handTimes [lrepeat 20 1.0]}] \
        [catch {stepfit::overshoot $handTimes $values -start}]
} -result {1 1 1 1 1}

# zeta_from_overshoot

test zeta-overshoot {16.3 % overshoot is zeta 0.5} -body {
    expr {abs([stepfit::zeta_from_overshoot 0.163] - 0.5) < 0.005}
} -result 1

test zeta-overshoot-invalid {0, negative, 1, above 1 and a word fail} -body {
    lmap os {0 -0.1 1 1.5 much} {catch {stepfit::zeta_from_overshoot $os}}
} -result {1 1 1 1 1}

# read

test read-ngspice {the ngspice wrdata file reads in both columns} -body {
    set path $rlc
    set first [stepfit::read $path]
    set second [stepfit::read $path 2]
    list [llength [dict get $first times]] [expr {[dict get $first times] eq [dict get $second times]}] \
        [format %.3f [expr {[lindex [dict get $first values] end] * 50}]] \
        [format %.3f [expr {[lindex [dict get $second values] end] * 50}]]
} -result {221 1 0.999 0.999}

test read-missing {a missing file fails} -body {
    stepfit::read [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*absent.dat: cannot be read*}

test read-empty {an empty file fails} -body {
    stepfit::read [Write empty.dat ""]
} -returnCodes error -match glob -result {*empty.dat line 1: file ends with no data}

test read-word {a line with a word fails} -body {
    stepfit::read [Write word.dat "[Lines 5] 5.0e-12 volts\n[Lines 20 6]"]
} -returnCodes error -match glob -result {*word.dat line 6: "volts" is not a finite number}

test read-nan {nan fails} -body {
    stepfit::read [Write nan.dat "[Lines 5] 5.0e-12 nan\n[Lines 20 6]"]
} -returnCodes error -match glob -result {*nan.dat line 6: "nan" is not a finite number}

test read-inf {inf fails} -body {
    stepfit::read [Write inf.dat "[Lines 5] 5.0e-12 -inf\n[Lines 20 6]"]
} -returnCodes error -match glob -result {*inf.dat line 6: "-inf" is not a finite number}

test read-decreasing {decreasing times fail} -body {
    stepfit::read [Write back.dat "[Lines 10][Lines 20 5]"]
} -returnCodes error -match glob -result {*back.dat line 11: time * does not increase*}

test read-repeated {a repeated time fails} -body {
    stepfit::read [Write repeat.dat "[Lines 10][Lines 20 9]"]
} -returnCodes error -match glob -result {*repeat.dat line 11: time * does not increase*}

test read-short {19 points fail and 20 pass} -body {
    list [catch {stepfit::read [Write short.dat [Lines 19]]} message] $message \
        [llength [dict get [stepfit::read [Write enough.dat [Lines 20]]] times]]
} -match glob -result {1 {*short.dat line 20: file ends after 19 points, 20 are needed} 20}

test read-column {a column beyond the file fails} -body {
    stepfit::read $rlc 3
} -returnCodes error -match glob -result {*stepfit_rlc.dat line 1: 4 words, no time and value pair 3}

test read-odd {a line with an odd count of numbers fails} -body {
    stepfit::read [Write odd.dat "[Lines 5] 5.0e-12\n[Lines 20 6]"]
} -returnCodes error -match glob -result {*odd.dat line 6: 1 words*}

file delete -force $scratch
cleanupTests
