set root [file normalize [file join [file dirname [info script]] ..]]
package require fileutil
source [file join $root bench netlist.tcl]
source [file join $root char spec.tcl]

namespace eval ramp {
    # supply and reference of each case, a node held through a switch until
    # the hold waveform falls, the end of its disturbance and the run's stop
    # and largest step, in seconds
    variable cases {
        fast {
            vcc "pwl(0 0 1u {vdd})" end 1e-6 stop 21e-6 step 5e-9
        }
        slow {
            vcc "pwl(0 0 1m {vdd})" end 1e-3 stop 1.02e-3 step 0.1e-6
        }
        brownout {
            vcc "pwl(0 {vdd} 1u 1.0 6u 1.0 7u {vdd})" end 7e-6 stop 27e-6 step 5e-9
        }
        clamped {
            vcc "pwl(0 0 1u {vdd})" node xbias.sense_h level 0.6 hold "pwl(0 1 11u 1 11.001u 0)"
            end 11.001e-6 stop 31.001e-6 step 5e-9
        }
        late {
            vcc "pwl(0 0 1u {vdd})" vref "pwl(0 0 11u 0 11.001u {vref})"
            end 11.001e-6 stop 31.001e-6 step 5e-9
        }
        forced {
            vcc "{vdd}" node vbn level 1.0 hold "pwl(0 1 1u 1 1.001u 0)" end 1.001e-6 stop 21.001e-6 step 5e-9
        }
    }

    # band about the final swing
    variable band 0.02

    # generator and a row of buffers, port to net
    variable instances {
        xbias {mcml_bias_1 {VBN vbn VREF vref VCC vcc VSS 0}}
        xdrv {mcml_buf_1 {A in A_N in_n Y d Y_N d_n VBN vbn VCC vcc VSS 0}}
        xdut {mcml_buf_1 {A d A_N d_n Y y Y_N y_n VBN vbn VCC vcc VSS 0}}
        xload {mcml_buf_1 {A y A_N y_n Y o Y_N o_n VBN vbn VCC vcc VSS 0}}
    }

    variable figures {}
}

proc ramp::need {name} {
    return [netlist::need ramp $name]
}

# ports and transistors of a cell, from whichever netlist holds it
proc ramp::subckt {paths cell} {
    foreach path $paths {
        set text [fileutil::cat $path]
        regsub -all {\n\+} $text " " text
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $text -> rest]} {
            continue
        }
        set ports {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {![string match *=* $word]} {
                lappend ports $word
            }
        }
        set devices {}
        dict for {name element} [netlist::elements $path $cell] {
            lassign $element kind nodes model
            if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
                continue
            }
            if {[llength $nodes] != 4} {
                error "ramp: $name of $cell has [llength $nodes] nodes, expected 4"
            }
            dict set devices $name [list $model {*}[lrange $nodes 0 2]]
        }
        if {[dict size $devices] == 0} {
            error "ramp: $cell in $path has no transistors"
        }
        return [dict create ports $ports devices $devices]
    }
    error "ramp: no netlist holds $cell"
}

# the instance line, and each transistor's drain, gate and source as vectors
proc ramp::instance {name cell subckt connections} {
    set words [list $name]
    foreach port [dict get $subckt ports] {
        if {![dict exists $connections $port]} {
            error "ramp: $cell has a port $port that $name does not connect"
        }
        lappend words [dict get $connections $port]
    }
    lappend words $cell

    set devices {}
    dict for {device element} [dict get $subckt devices] {
        set vectors {}
        foreach node [lrange $element 1 end] {
            if {[dict exists $connections $node]} {
                set net [dict get $connections $node]
                lappend vectors [expr {$net eq "0" ? "0" : "v($net)"}]
            } else {
                lappend vectors [string tolower "v($name.$node)"]
            }
        }
        dict set devices $name.$device [list [lindex $element 0] {*}$vectors]
    }
    return [list [join $words] $devices]
}

# the circuit of one case: generator, load capacitor, ideal inputs, buffers
proc ramp::circuit {case header netlists subckts cellcap} {
    variable instances
    set lines [list ".include $header"]
    foreach path $netlists {
        lappend lines ".include $path"
    }
    lappend lines "vcc vcc 0 [dict get $case vcc]"
    if {[dict exists $case vref]} {
        lappend lines "vref vref 0 [dict get $case vref]"
    } else {
        lappend lines "vref vref 0 {vref}"
    }

    set devices {}
    set buffers 0
    foreach {name entry} $instances {
        lassign $entry cell connections
        lassign [instance $name $cell [dict get $subckts $cell] $connections] line found
        lappend lines $line
        set devices [dict merge $devices $found]
        if {$cell eq "mcml_buf_1"} {
            incr buffers
        }
    }
    lappend lines "cvbn vbn 0 {vbn_load-$buffers*$cellcap}"

    # inputs stop at ground, as a driving cell's would while VCC is low
    lappend lines "bin in 0 v=max(v(vcc)-0.55,0)" "binn in_n 0 v=max(v(vcc)-0.85,0)"

    # a high replica held under shift drives the amplifier to its limit and VBN
    # to the generator's own clamp, and a VBN held from outside goes past it
    if {[dict exists $case hold]} {
        foreach key {node level} {
            if {![dict exists $case $key]} {
                error "ramp: a case with a hold has no $key"
            }
        }
        lappend lines "vhold hold 0 [dict get $case hold]" "vlevel level 0 [dict get $case level]" \
            "shold [dict get $case node] level hold 0 release" ".model release sw vt=0.5 ron=1 roff=1e12"
    }
    return [list $lines $devices]
}

# vectors of the wave file: every transistor node, and the outputs
proc ramp::vectors {devices} {
    set vectors {v(y) v(y_n)}
    dict for {name element} $devices {
        foreach vector [lrange $element 1 end] {
            if {$vector ne "0" && $vector ni $vectors} {
                lappend vectors $vector
            }
        }
    }
    return $vectors
}

proc ramp::deck {label case lines vectors} {
    set step [dict get $case step]
    # gear integration, because the trapezoidal rule stalls where the loop leaves
    # the clamp during the slow ramp. Its steps are at most 0.1 us, because at
    # 0.25 us gear stalled there as well on the generator without its start-up path.
    set deck [list "ramp $label" {*}$lines ".options method=gear" .control "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "tran $step [dict get $case stop] 0 $step" \
        "wrdata wave.txt [join $vectors]" .endc .end]
    return [join $deck \n]\n
}

proc ramp::wavefile {path} {
    netlist::wavefile ramp $path
}

proc ramp::column {wave vector} {
    set index [lsearch -exact [dict get $wave names] [string tolower $vector]]
    if {$index < 0} {
        error "ramp: no $vector in the wave file"
    }
    return $index
}

# ngspice goes on with the control block after a failed transient, so a
# run that stops short is a failure
proc ramp::complete {wave stop label} {
    set last [lindex [dict get $wave rows] end 0]
    if {abs($last - $stop) > 1e-6 * $stop} {
        error "ramp: the $label run ends at $last s, short of $stop s"
    }
}

# largest of |Vd - Vs|, |Vg - Vs| and |Vg - Vd| over time and devices, from
# node voltages because a transient keeps no operating-point fields
proc ramp::vmax {wave devices} {
    set ground [llength [dict get $wave names]]
    set pairs {}
    dict for {name element} $devices {
        set indices {}
        foreach vector [lrange $element 1 end] {
            lappend indices [expr {$vector eq "0" ? $ground : [column $wave $vector]}]
        }
        lassign $indices drain gate source
        foreach label {ds gs gd} a [list $drain $gate $gate] b [list $source $source $drain] {
            set key [lsort -integer [list $a $b]]
            if {$a != $b && ![dict exists $pairs $key]} {
                dict set pairs $key [list $name $label]
            }
        }
    }

    set best [dict create value -1.0 device {} terminals {} time {}]
    foreach row [dict get $wave rows] {
        lappend row 0.0
        dict for {key owner} $pairs {
            lassign $key a b
            set value [expr {abs([lindex $row $a] - [lindex $row $b])}]
            if {$value > [dict get $best value]} {
                lassign $owner device terminals
                set best [dict create value $value device $device terminals $terminals time [lindex $row 0]]
            }
        }
    }
    if {[dict get $best device] eq ""} {
        error "ramp: no terminals to compare"
    }
    return $best
}

# v(y) - v(y_n) over time
proc ramp::swing {wave} {
    set y [column $wave v(y)]
    set y_n [column $wave v(y_n)]
    set times {}
    set values {}
    foreach row [dict get $wave rows] {
        lappend times [lindex $row 0]
        lappend values [expr {[lindex $row $y] - [lindex $row $y_n]}]
    }
    return [list $times $values]
}

# time after the disturbance at which the swing enters the band about its
# final value for the last time, read at the band's edge
proc ramp::settle {times values end} {
    variable band
    set final [lindex $values end]
    set limit [expr {$band * abs($final)}]
    for {set i [expr {[llength $values] - 2}]} {$i >= 0} {incr i -1} {
        set value [lindex $values $i]
        if {abs($value - $final) > $limit} {
            break
        }
    }
    if {$i < 0} {
        return 0.0
    }
    set edge [expr {$value > $final ? $final + $limit : $final - $limit}]
    set next [lindex $values $i+1]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set time [expr {$t0 + ($t1 - $t0) * ($value - $edge) / ($value - $next)}]
    return [expr {max(0.0, $time - $end)}]
}

# one case in its own folder: figures, the worst device and the run time
proc ramp::run {label case circuit folder} {
    lassign $circuit lines devices
    set vectors [vectors $devices]
    file mkdir $folder
    fileutil::writeFile [file join $folder ramp.sp] [deck $label $case $lines $vectors]
    set start [clock milliseconds]
    netlist::spice ramp $folder ramp.sp ramp.log
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set wave [wavefile [file join $folder wave.txt]]
    complete $wave [dict get $case stop] $label

    set worst [vmax $wave $devices]
    lassign [swing $wave] times values
    set settle [settle $times $values [dict get $case end]]
    fileutil::writeFile [file join $folder summary.txt] [format \
        "run_s %.1f\nworst %s %s %.4f V at %.4f us\n" $seconds [dict get $worst device] \
        [dict get $worst terminals] [dict get $worst value] [expr {1e6 * [dict get $worst time]}]]
    return [dict create vmax [dict get $worst value] swing [lindex $values end] settle $settle]
}

proc ramp::main {argv} {
    variable cases
    variable figures
    set usage "usage: tclsh bench/ramp.tcl mcml_bias_1 ?CASE ...? with CASE one of [join [dict keys $cases] {, }]"
    set labels [lrange $argv 1 end]
    if {[lindex $argv 0] ne "mcml_bias_1" || [llength [lsort -unique $labels]] != [llength $labels]} {
        error $usage
    }
    foreach label $labels {
        if {![dict exists $cases $label]} {
            error $usage
        }
    }
    if {[llength $labels] == 0} {
        set labels [dict keys $cases]
    }

    set header [file normalize [need SIGNOFF_HEADER]]
    set netlist [file normalize [need SIGNOFF_NETLIST]]
    set folder [need SIGNOFF_DIR]
    set spec [mcmlspec::load [file join $::root spec mcml.tcl]]
    set netlists [netlist::includes $netlist {mcml_bias_1 mcml_buf_1}]
    set subckts {}
    foreach cell {mcml_bias_1 mcml_buf_1} {
        dict set subckts $cell [subckt $netlists $cell]
    }

    # every case has figures of its own, so that one case cannot hide another
    set figures {}
    foreach label $labels {
        set case [dict get $cases $label]
        set circuit [circuit $case $header $netlists $subckts [dict get $spec vbn_cell_cap]]
        set result [run $label $case $circuit [file join $folder $label]]
        dict set figures vmax_$label [dict get $result vmax]
        dict set figures swing_$label [dict get $result swing]
        dict set figures settle_${label}_us [expr {1e6 * [dict get $result settle]}]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [netlist::command ::ramp::main ::ramp::figures $argv]
}
