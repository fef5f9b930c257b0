set root [file normalize [file join [file dirname [info script]] ..]]
package require fileutil
source [file join $root bench netlist.tcl]
source [file join $root char spec.tcl]

namespace eval toggle {
    # ideal square wave: 10 to 90 % edge in seconds, swing of each wire
    # about vdd-0.70
    variable edge 20e-12
    variable swing 0.15

    # cycles of one run, cycles left out at its start, time steps a period
    variable cycles 12
    variable skipped 4
    variable points 100

    # rates in GHz: start, step factor and the most rates on the way up,
    # then the halvings between the last pass and the first failure
    variable start 0.25
    variable factor 2
    variable steps 6
    variable halvings 6

    # least DC output of a working chain, differential
    variable vdc_min 0.05

    variable figures {}
}

proc toggle::need {name} {
    return [netlist::need toggle $name]
}

# an instance on the chain, its ports taken from the subcircuit line
proc toggle::instance {name cell ports input output} {
    set connections [dict create A $input A_N ${input}_n Y $output Y_N ${output}_n \
        VBN vbn VCC vcc VSS 0]
    set words [list $name]
    foreach port $ports {
        set key [string toupper $port]
        if {![dict exists $connections $key]} {
            error "toggle: $cell has a port $port that the chain does not drive"
        }
        lappend words [dict get $connections $key]
    }
    return [join [list {*}$words $cell]]
}

# driver, three cells and a like load, the capacitance on both wires of
# every output but the load's
proc toggle::chain {cell ports cap} {
    if {![string is double -strict $cap] || $cap < 0} {
        error "toggle: the wire capacitance $cap is no number of farads of at least zero"
    }
    set lines {}
    foreach {name input output} {xdrv a d x1 d w1 x2 w1 w2 x3 w2 o xload o f} {
        lappend lines [instance $name $cell $ports $input $output]
        if {$name ne "xload" && $cap > 0} {
            lappend lines "c$output $output 0 $cap" "c${output}_n ${output}_n 0 $cap"
        }
    }
    return $lines
}

proc toggle::top {title header netlists supply} {
    set lines [list $title ".include $header"]
    foreach path $netlists {
        lappend lines ".include $path"
    }
    return [list {*}$lines "vcc vcc 0 {vdd}" {*}$supply "vcm cm 0 {vdd-0.70}"]
}

# the third cell's output at DC with the input held low and high
proc toggle::levels {top chain} {
    variable swing
    set lines [list {*}$top "va a cm dc -$swing" "van a_n cm dc $swing" {*}$chain \
        .control "set num_threads=1" \
        op "echo state low" "print v(o)-v(o_n)" \
        "alter va dc=$swing" "alter van dc=-$swing" \
        op "echo state high" "print v(o)-v(o_n)" .endc .end]
    return [join $lines \n]\n
}

# four like cells keep the input's sense, whether the cell inverts or not
proc toggle::dc {values} {
    variable vdc_min
    set low [netlist::lookup $values low v(o)-v(o_n)]
    set high [netlist::lookup $values high v(o)-v(o_n)]
    if {$low > -$vdc_min} {
        error "toggle: the third cell's output at DC is $low V with the input low, expected below -$vdc_min V"
    }
    if {$high < $vdc_min} {
        error "toggle: the third cell's output at DC is $high V with the input high, expected above $vdc_min V"
    }
    return [list $low $high]
}

proc toggle::period {rate} {
    return [expr {1e-9 / $rate}]
}

# the square wave has tanh edges centred at a quarter and three quarters
# of each period, with the edge as the 10 to 90 % time. It sets no
# breakpoints, because with the generator on VBN ngspice stopped at the
# corner of a pulse edge with a time step too small.
proc toggle::deck {top chain rate} {
    variable edge
    variable swing
    variable cycles
    variable points
    set period [period $rate]
    if {$period / 2 < 2 * $edge} {
        error "toggle: edges of [format %g [expr {$edge * 1e12}]] ps take more than half of each half period at $rate GHz"
    }
    set tau [format %.6g [expr {$edge / log(9)}]]
    set phase [format "(time-%.10g*floor(time/%.10g))" $period $period]
    set rise [format %.10g [expr {$period / 4}]]
    set fall [format %.10g [expr {3 * $period / 4}]]
    set wave "$swing*(tanh(($phase-$rise)/$tau)-tanh(($phase-$fall)/$tau)-1)"
    set step [format %.10g [expr {$period / $points}]]
    set stop [format %.10g [expr {$period * $cycles}]]

    # fifteen digits, because ngspice can take steps near the stop that the
    # default nine cannot tell apart
    set lines [list {*}$top "ba a cm v=$wave" "ban a_n cm v=-$wave" \
        {*}$chain .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=15" \
        "tran $step $stop 0 $step" "let out = v(o)-v(o_n)" "wrdata wave.txt out" .endc .end]
    return [join $lines \n]\n
}

# the output of a written run, which must reach its stop, because ngspice
# goes on with the control block after a failed transient
proc toggle::wave {path stop} {
    set wave [netlist::wavefile toggle $path]
    set names [dict get $wave names]
    set column [lsearch -exact $names out]
    if {$column < 0} {
        error "toggle: no out in $path"
    }
    set last [lindex [dict get $wave rows] end 0]
    if {abs($last - $stop) > 1e-6 * $stop} {
        error "toggle: the run of $path ends at $last s, short of $stop s"
    }
    set times {}
    set values {}
    foreach row [dict get $wave rows] {
        lappend times [lindex $row 0]
        lappend values [lindex $row $column]
    }
    return [list $times $values]
}

# each judged cycle must rise above half the DC output with the input high
# and fall below half of it with the input low, and the least top and the
# greatest bottom of those cycles are returned
proc toggle::judge {times values period low high} {
    variable cycles
    variable skipped
    set tops [lrepeat $cycles {}]
    set bottoms [lrepeat $cycles {}]
    foreach time $times value $values {
        set cycle [expr {int(floor($time / $period))}]
        if {$cycle < $skipped || $cycle >= $cycles} {
            continue
        }
        set top [lindex $tops $cycle]
        if {$top eq "" || $value > $top} {
            lset tops $cycle $value
        }
        set bottom [lindex $bottoms $cycle]
        if {$bottom eq "" || $value < $bottom} {
            lset bottoms $cycle $value
        }
    }

    set missed {}
    for {set cycle $skipped} {$cycle < $cycles} {incr cycle} {
        set top [lindex $tops $cycle]
        set bottom [lindex $bottoms $cycle]
        if {$top eq ""} {
            error "toggle: cycle $cycle holds no point of the wave"
        }
        if {$top <= $high / 2.0 || $bottom >= $low / 2.0} {
            lappend missed $cycle
        }
    }
    set tops [lrange $tops $skipped end]
    set bottoms [lrange $bottoms $skipped end]
    return [dict create pass [expr {[llength $missed] == 0}] missed $missed \
        top [tcl::mathfunc::min {*}$tops] bottom [tcl::mathfunc::max {*}$bottoms]]
}

# step up to the first failure, then halve the interval to the last pass.
# No rate above the first failure is tried, because a chain can pass again
# there by dividing.
proc toggle::search {try} {
    variable start
    variable factor
    variable steps
    variable halvings
    set tried {}
    set pass {}
    set fail {}
    set rate $start
    for {set step 0} {$step < $steps && $fail eq ""} {incr step} {
        set result [{*}$try $rate]
        lappend tried [dict merge [dict create rate $rate] $result]
        if {[dict get $result pass]} {
            set pass $rate
            set rate [expr {$rate * $factor}]
        } else {
            set fail $rate
        }
    }
    if {$pass eq ""} {
        error "toggle: the chain fails at the start rate of $start GHz"
    }
    if {$fail eq ""} {
        error "toggle: the chain still passes at $pass GHz after $steps rates"
    }

    for {set halving 0} {$halving < $halvings} {incr halving} {
        set rate [expr {($pass + $fail) / 2.0}]
        set result [{*}$try $rate]
        lappend tried [dict merge [dict create rate $rate] $result]
        if {[dict get $result pass]} {
            set pass $rate
        } else {
            set fail $rate
        }
    }
    return [dict create rate $pass fail $fail resolution [expr {$fail - $pass}] tried $tried]
}

# one rate in the run folder
proc toggle::run {folder top chain low high rate} {
    variable cycles
    set index [format %02d [llength [glob -nocomplain -directory $folder rate_*.sp]]]
    set deck rate_$index.sp
    fileutil::writeFile [file join $folder $deck] [deck $top $chain $rate]
    file delete [file join $folder wave.txt]
    netlist::spice toggle $folder $deck rate_$index.log
    set period [period $rate]
    lassign [wave [file join $folder wave.txt] [expr {$period * $cycles}]] times values
    file rename -force [file join $folder wave.txt] [file join $folder wave_$index.txt]
    return [judge $times $values $period $low $high]
}

# the maximum toggle rate of a cell in a netlist: rate, first failure and
# resolution in GHz, the DC outputs and every rate tried
proc toggle::measure {netlist cell header supply cap folder} {
    set netlist [file normalize $netlist]
    set header [file normalize $header]
    set folder [file normalize $folder]
    set ports [netlist::ports $netlist $cell]

    # cells that the VBN lines instantiate
    set cells {}
    foreach line $supply {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            lappend cells [lindex $words end]
        }
    }
    set netlists [netlist::includes $netlist $cells]
    set chain [chain $cell $ports $cap]
    file mkdir $folder
    foreach stale [glob -nocomplain -directory $folder rate_* wave*.txt] {
        file delete $stale
    }

    set top [top "toggle $cell levels" $header $netlists $supply]
    fileutil::writeFile [file join $folder levels.sp] [levels $top $chain]
    lassign [dc [netlist::readop [netlist::spice toggle $folder levels.sp levels.log]]] low high

    set top [lreplace $top 0 0 "toggle $cell"]
    set result [search [list toggle::run $folder $top $chain $low $high]]

    set lines {}
    foreach entry [dict get $result tried] {
        lappend lines [format "%.6f GHz %s top %.4f V bottom %.4f V" [dict get $entry rate] \
            [expr {[dict get $entry pass] ? "pass" : "fail"}] [dict get $entry top] [dict get $entry bottom]]
    }
    fileutil::writeFile [file join $folder tried.txt] [join $lines \n]\n
    return [dict merge $result [dict create vdc_low $low vdc_high $high]]
}

# "fixed" takes VBN from the parameter vbn of the header, "bare" leaves the
# wires without the spec's load capacitance
proc toggle::main {argv} {
    variable figures
    set options [lrange $argv 1 end]
    if {[llength $argv] < 1 || [llength [lsort -unique $options]] != [llength $options]
            || [llength [lsearch -all -inline -not -regexp $options {^(fixed|bare)$}]]} {
        error "usage: tclsh bench/toggle.tcl CELL ?fixed? ?bare?"
    }
    set cell [lindex $argv 0]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set folder [need SIGNOFF_DIR]
    set spec [mcmlspec::load [file join $::root spec mcml.tcl]]

    set supply [netlist::generator]
    if {"fixed" in $options} {
        set supply [list "vbn vbn 0 {vbn}"]
    }
    set cap [dict get $spec load_cap]
    if {"bare" in $options} {
        set cap 0
    }
    set result [measure $netlist $cell $header $supply $cap $folder]
    set figures [dict create rate_ghz [dict get $result rate] \
        resolution_ghz [dict get $result resolution] \
        fail_ghz [dict get $result fail] \
        vdc_low [dict get $result vdc_low] \
        vdc_high [dict get $result vdc_high] \
        runs [llength [dict get $result tried]]]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [netlist::command ::toggle::main ::toggle::figures $argv]
}
