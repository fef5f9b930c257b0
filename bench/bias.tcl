set root [file normalize [file join [file dirname [info script]] ..]]
package require fileutil
source [file join $root bench netlist.tcl]
source [file join $root char spec.tcl]

namespace eval bias {
    # sense replica's high output held here, far under shift, so the amplifier pulls up with all it has
    variable held 0.6

    # forced VBN sweep for the fold-back of the replica difference
    variable sweep {0.15 1.0 0.002}

    variable resistors {typ wcs bcs}
}

proc bias::need {name} {
    return [netlist::need bias $name]
}

proc bias::spice {folder deck log} {
    return [netlist::spice bias $folder $deck $log]
}

# the corner's header with the resistor section of cornerRES replaced
proc bias::header {text res} {
    set count [regsub -all -line {^(\.lib\s+\S*cornerRES\.lib\s+)res_\w+\s*$} $text "\\1res_$res" result]
    if {$count != 1} {
        error "bias: the header has $count cornerRES lines, expected one"
    }
    return $result
}

# operating-point fields of every transistor: name -> model
proc bias::transistors {elements} {
    set result {}
    dict for {name element} $elements {
        lassign $element kind nodes model
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            dict set result $name $model
        }
    }
    if {[dict size $result] == 0} {
        error "bias: the generator has no transistors"
    }
    return $result
}

# equal segments carry one current, so their drops must agree; an operating
# point where they do not is no solution of the circuit
proc bias::drops {values nodes} {
    set drops {}
    foreach a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] {
        lappend drops [expr {[netlist::lookup $values op v(xzero.[string tolower $a])] \
            - [netlist::lookup $values op v(xzero.[string tolower $b])]}]
    }
    set least [tcl::mathfunc::min {*}$drops]
    set most [tcl::mathfunc::max {*}$drops]
    if {$least <= 0 || $most > 1.02 * $least} {
        error "bias: the drops across rref run from [format %.2f [expr {1e3 * $least}]] mV\
            to [format %.2f [expr {1e3 * $most}]] mV, so the operating point is false"
    }
    return [tcl::mathop::+ {*}$drops]
}

# generator from a zero start, from VBN held high, at its clamp, and with VBN forced
proc bias::deck {header netlist elements} {
    variable held
    variable sweep
    lappend lines "bias mcml_bias_1" ".include $header" ".include $netlist"
    lappend lines "vref vref 0 {vref}"
    lappend lines "vcc_zero vcc_zero 0 {vdd}" "xzero vbn_zero vref vcc_zero 0 mcml_bias_1"
    lappend lines "vcc_high vcc_high 0 {vdd}" "xhigh vbn_high vref vcc_high 0 mcml_bias_1"
    lappend lines ".nodeset v(vbn_high)={vdd}"
    lappend lines "vcc vcc 0 {vdd}" "xceiling vbn_ceiling vref vcc 0 mcml_bias_1"
    lappend lines "vheld xceiling.sense_h 0 $held"
    lappend lines "xfold vbn_fold vref vcc 0 mcml_bias_1" "vfold vbn_fold 0 0.3"
    lappend lines .control "set num_threads=1" op "echo state op"
    foreach start {zero high} {
        lappend lines "print v(vbn_$start) v(x$start.sense_h)-v(x$start.sense_l) i(vcc_$start)"
    }
    lappend lines "print v(vbn_ceiling)"
    foreach node [dict get [netlist::chain $elements shift sense_l rppd] nodes] {
        lappend lines "print v(xzero.[string tolower $node])"
    }
    dict for {name model} [transistors $elements] {
        set path "@n.xzero.[string tolower $name].n$model"
        lappend lines "print ${path}\[vds\]" "print ${path}\[vgs\]"
    }
    lappend lines "dc vfold $sweep" "wrdata fold.txt v(xfold.sense_h)-v(xfold.sense_l)"
    lappend lines .endc .end
    return [join $lines \n]\n
}

# a chain of buffers on the generator's VBN, read where it has settled
proc bias::buffer {header netlists vdd swing} {
    lassign [netlist::row mcml_buf_1 $vdd $swing] row high low
    lappend lines "swing mcml_buf_1" ".include $header"
    foreach path $netlists {
        lappend lines ".include $path"
    }
    lappend lines {*}[netlist::generator] {*}$row
    lappend lines .control "set num_threads=1"
    foreach {state a a_n} [list 1 $high $low 0 $low $high] {
        lappend lines "alter vin dc = $a" "alter vinn dc = $a_n" op "echo state $state"
        for {set k 1} {$k <= $netlist::stages} {incr k} {
            lappend lines "print v(s$k) v(s${k}n)"
        }
        lappend lines "print v(xbias.sense_h)-v(xbias.sense_l) v(xbias.shift)-v(xbias.sense_l)"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# the replica difference against its drop, the worst of several runs, in % of the drop
proc bias::offset {pairs} {
    if {[llength $pairs] == 0} {
        error "bias: no replica difference to compare with its drop"
    }
    set worst {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "bias: a replica difference and drop of [llength $pair] values"
        }
        lassign $pair difference drop
        if {![string is double -strict $difference] || ![string is double -strict $drop] || $drop <= 0} {
            error "bias: a replica difference of $difference against a drop of $drop"
        }
        set share [expr {100.0 * abs($difference - $drop) / $drop}]
        if {$worst eq "" || $share > $worst} {
            set worst $share
        }
    }
    return $worst
}

# VBN at the peak of the replica difference, from "vbn difference" rows
proc bias::fold {text} {
    set best {}
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
        if {[llength $words] != 2 || ![regexp $number [lindex $words 0]] \
            || ![regexp $number [lindex $words 1]]} {
            error "bias: unparsed line of the fold sweep: $line"
        }
        lassign $words vbn difference
        incr count
        if {$best eq "" || $difference > [lindex $best 1]} {
            set best [list $vbn $difference]
        }
    }
    if {$count < 3} {
        error "bias: the fold sweep has $count points"
    }
    return $best
}

# figures of the generator's own run
proc bias::figures {values elements fold sweep} {
    set figures {}
    foreach start {zero high} {
        dict set figures vbn_$start [netlist::lookup $values op v(vbn_$start)]
        dict set figures swing_$start [netlist::lookup $values op "v(x$start.sense_h)-v(x$start.sense_l)"]
        dict set figures supply_ua_$start [expr {-1e6 * [netlist::lookup $values op i(vcc_$start)]}]
    }
    dict set figures start_difference_mv \
        [expr {1e3 * abs([dict get $figures vbn_high] - [dict get $figures vbn_zero])}]

    set ceiling [netlist::lookup $values op v(vbn_ceiling)]
    lassign $fold peak
    lassign $sweep first last
    if {$peak <= $first || $peak >= $last} {
        error "bias: the replica difference peaks at the end of the sweep ($peak V)"
    }
    dict set figures ceiling_v $ceiling
    dict set figures fold_v $peak
    dict set figures clamp_headroom_mv [expr {1e3 * ($ceiling - [dict get $figures vbn_zero])}]
    dict set figures fold_margin_mv [expr {1e3 * ($peak - $ceiling)}]

    set vmax 0.0
    dict for {name model} [transistors $elements] {
        set path "@n.xzero.[string tolower $name].n$model"
        set vds [netlist::lookup $values op "${path}\[vds\]"]
        set vgs [netlist::lookup $values op "${path}\[vgs\]"]
        set vmax [expr {max($vmax, abs($vds), abs($vgs), abs($vgs - $vds))}]
    }
    dict set figures vmax $vmax
    return $figures
}

# swing of the settled stage
proc bias::swing {values} {
    set swings [netlist::swings $values $netlist::stages]
    return [lindex $swings [netlist::settled $swings]-1]
}

proc bias::main {argv} {
    variable resistors
    variable sweep
    variable figures
    if {$argv ne "mcml_bias_1"} {
        error "usage: tclsh bench/bias.tcl mcml_bias_1"
    }
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set elements [netlist::elements $netlist mcml_bias_1]
    set nominal [dict get [mcmlspec::load [file join $::root spec mcml.tcl]] swing]

    # generator alone
    fileutil::writeFile [file join $folder bias.sp] [deck $header $netlist $elements]
    set values [netlist::readop [spice $folder bias.sp bias.log]]
    set fold [fold [fileutil::cat [file join $folder fold.txt]]]
    set figures [figures $values $elements $fold [lrange $sweep 0 1]]
    dict set figures drop [drops $values [dict get [netlist::chain $elements shift sense_l rppd] nodes]]
    dict set figures offset_mv [expr {1e3 * ([dict get $figures swing_zero] - [dict get $figures drop])}]
    set pairs [list [list [dict get $figures swing_zero] [dict get $figures drop]]]

    # buffer swing at each resistor corner with the same VREF
    set text [fileutil::cat $header]
    set included [netlist::includes $netlist {mcml_bias_1 mcml_buf_1}]
    set swings {}
    foreach res $resistors {
        set path [file join $folder header_$res.spice]
        fileutil::writeFile $path [header $text $res]
        fileutil::writeFile [file join $folder swing_$res.sp] [buffer $path $included $vdd $nominal]
        set values [netlist::readop [spice $folder swing_$res.sp swing_$res.log]]
        set swing [swing $values]
        dict set figures swing_res_$res $swing
        lappend pairs [list [netlist::lookup $values 1 v(xbias.sense_h)-v(xbias.sense_l)] \
            [netlist::lookup $values 1 v(xbias.shift)-v(xbias.sense_l)]]
        lappend swings $swing
    }
    dict set figures res_spread_mv \
        [expr {1e3 * ([tcl::mathfunc::max {*}$swings] - [tcl::mathfunc::min {*}$swings])}]
    dict set figures offset_pct [offset $pairs]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [netlist::command ::bias::main ::bias::figures $argv]
}
