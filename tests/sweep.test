package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sweep.tcl]
source [file join $root char sizing.tcl]
sizing::use [file join $root spec mcml.tcl]

set extracted [file join $root build extracted mcml_buf_1.spice]
set scratch [fileutil::maketempdir -prefix mcml-sweep-]

# results of two points, each with tt delays and the overshoot at the cold corner
proc Results {first second} {
    set results {}
    foreach name {a b} point [list $first $second] {
        lassign $point delay overshoot
        dict set results $name [dict create \
            tt [dict create delay_rise_ps $delay delay_fall_ps $delay] \
            cold [dict create overshoot_pct $overshoot]]
    }
    return $results
}

test sweep-choose-first {the faster point wins when it is first} -body {
    sweep::choose [Results {80 2} {85 1}] 5
} -result a

test sweep-choose-second {the faster point wins when it is second} -body {
    sweep::choose [Results {85 1} {80 2}] 5
} -result b

test sweep-choose-limit {a point at the overshoot limit stays in} -body {
    sweep::choose [Results {80 5.0} {85 1}] 5
} -result a

proc Lengths {first second} {
    set results [Results $first $second]
    foreach name {a b} length {0.47 0.69} {
        dict set results $name sizes [dict create load_l $length]
    }
    return $results
}

test sweep-choose-length {at the drawn length the slower point wins, in both orders} -body {
    list [sweep::choose [Lengths {80 2} {85 1}] 5 0.69] [sweep::choose [dict create b [dict get [Lengths {80 2} {85 1}] b] a [dict get [Lengths {80 2} {85 1}] a]] 5 0.69]
} -result {b b}

test sweep-choose-length-none {no variant at the drawn length within the limit fails} -body {
    sweep::choose [Lengths {80 2} {85 5.01}] 5 0.69
} -returnCodes error -result "sweep: no variant at L = 0.69 um keeps the overshoot within 5 %"

test sweep-choose-past-limit {a point just past the overshoot limit is left out} -body {
    sweep::choose [Results {80 5.01} {85 1}] 5
} -result b

test sweep-choose-failed {a point whose bench failed is left out} -body {
    set results [Results {80 2} {85 1}]
    dict set results a tt failed {fit: undecided}
    sweep::choose $results 5
} -result b

test sweep-choose-none {no point within the limit fails} -body {
    sweep::choose [Results {80 6} {85 7}] 5
} -returnCodes error -result {sweep: no variant keeps the overshoot within 5 %}

test sweep-delay {delay is the mean of both edges} -body {
    sweep::delay {delay_rise_ps 80 delay_fall_ps 84}
} -result 82.0

# rbias goes as one over zeta squared in (5b): 10 kOhm at 1.0 is 40 kOhm at 0.5
test sweep-plan-scaling {the rbias of each zeta from the base point} -body {
    set base {tt {zeta_5b 1.0 rbias_kohm 10.0}}
    set variants [sweep::plan 0.26 $base {0.5 2.0}]
    set hand [list l026_z050 [dict filter [sizing::rhigh_geometry 40e3] key rbias_*] \
        l026_z200 [dict filter [sizing::rhigh_geometry 2.5e3] key rbias_*]]
    dict map {name sizes} $variants {
        expr {[dict filter $sizes key rbias_*] eq [dict get $hand $name]}
    }
} -result {l026_z050 1 l026_z200 1}

test sweep-load-fingers {the load width of (6) in fingers of at most 1 um} -body {
    set sizes [sweep::load 0.26]
    list [dict get $sizes load_nf] [expr {[dict get $sizes load_w] / [dict get $sizes load_nf] <= 1.0}]
} -result {2 1}

# the servo deck's driver: 0.55 V and 0.85 V under VCC, both inside the supply
test sweep-servo-levels {the driver of the servo deck sits 0.55 V and 0.85 V under VCC} -body {
    set lines [sweep::servo_deck header.spice cell.spice 1.71 0.24]
    set high [lindex [lsearch -inline $lines "vb *"] 3]
    set low [lindex [lsearch -inline $lines "vbn_ *"] 3]
    list [format %.2f $high] [format %.2f $low] [expr {$high > $low && $high < 1.71 && $low > 0}] \
        [llength [lsearch -all $lines "meas dc vbnset find v(vbn) when swing=0.24"]]
} -result {1.16 0.86 1 1}

# the servo's VBN, put back into an operating point at that VBN, gives the swing it was set for
test sweep-servo-swing {the searched VBN gives 0.30 V at the operating point} -body {
    set folder [file join $scratch servo]
    file mkdir $folder
    set vbn [sweep::servo $folder tt $extracted 0.30]
    set run [file join $folder op]
    file mkdir $run
    set lines [list "op" ".include [sweep::header $run tt $vbn]" ".include $extracted" \
        "vcc vcc 0 {vdd}" "vbn vbn 0 {vbn}" "vb b 0 1.25" "vbn_ b_n 0 0.95" \
        "xdrv b b_n d d_n vbn vcc 0 mcml_buf_1" "xdut d d_n y y_n vbn vcc 0 mcml_buf_1" \
        "xload y y_n o o_n vbn vcc 0 mcml_buf_1" \
        .control "set num_threads=1" op "echo state op" "print v(y)-v(y_n)" .endc .end]
    fileutil::writeFile [file join $run op.sp] [join $lines \n]\n
    set values [netlist::readop [step::spice $run op.sp op.log]]
    expr {abs([netlist::lookup $values op v(y)-v(y_n)] - 0.30) < 0.002}
} -result 1

test sweep-servo-missing {a missing netlist fails} -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    sweep::servo $folder tt [file join $scratch none.spice] 0.30
} -returnCodes error -match glob -result {step: ngspice failed on servo.sp*}

file delete -force $scratch
cleanupTests
