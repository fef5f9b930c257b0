package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench bias.tcl]
source [file join $root char spec.tcl]

set generator [file join $root build extracted mcml_bias_1.spice]
set buffer [file join $root build extracted mcml_buf_1.spice]
set scratch [fileutil::maketempdir -prefix mcml-bias-]
set spec [mcmlspec::load [file join $root spec mcml.tcl]]

proc Within {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}

# header
set header {* ss temp=-40
.lib /models/cornerMOSlv.lib mos_ss
.lib /models/cornerRES.lib res_wcs
.temp -40
.param vdd=1.71
}

test bias-header-res {the resistor section is replaced, nothing else} -body {
    set text [bias::header $header bcs]
    list [regexp {cornerRES.lib res_bcs\n} $text] [regexp {mos_ss} $text] [regexp {res_wcs} $text]
} -result {1 1 0}

test bias-header-none {a header without cornerRES fails} -body {
    bias::header "* tt\n.temp 27\n" typ
} -returnCodes error -result {bias: the header has 0 cornerRES lines, expected one}

test bias-header-two {a header with two cornerRES lines fails} -body {
    bias::header "$header.lib /models/cornerRES.lib res_typ\n" typ
} -returnCodes error -result {bias: the header has 2 cornerRES lines, expected one}

# fold-back peak
test bias-fold-early {the peak is found before the end} -body {
    bias::fold " 0.50 0.40\n 0.52 0.55\n 0.54 0.50\n 0.56 0.10\n"
} -result {0.52 0.55}

test bias-fold-late {the peak is found after a dip} -body {
    bias::fold " 0.50 0.40\n 0.52 0.30\n 0.54 0.60\n 0.56 0.59\n"
} -result {0.54 0.60}

test bias-fold-garbled {a line of three words fails} -body {
    bias::fold " 0.50 0.40\n 0.52 0.55 0.1\n 0.54 0.50\n"
} -returnCodes error -result {bias: unparsed line of the fold sweep:  0.52 0.55 0.1}

test bias-fold-text {a word that is no number fails} -body {
    bias::fold " 0.50 0.40\n 0.52 nan\n 0.54 0.50\n"
} -returnCodes error -result {bias: unparsed line of the fold sweep:  0.52 nan}

test bias-fold-short {fewer than three points fail} -body {
    bias::fold " 0.50 0.40\n 0.52 0.55\n"
} -returnCodes error -result {bias: the fold sweep has 2 points}

test bias-fold-empty {an empty sweep fails} -body {
    bias::fold ""
} -returnCodes error -result {bias: the fold sweep has 0 points}

# figures from hand values
set elements {
    Xn {mos {a b c VSS} sg13_lv_nmos {}}
    Xp {mos {d e f VCC} sg13_lv_pmos {}}
    Xr {res {a b VSS} rppd {}}
}

proc Values {{edits {}}} {
    set op [dict create \
        v(vbn_zero) 0.40 "v(xzero.sense_h)-v(xzero.sense_l)" 0.31 i(vcc_zero) -170e-6 \
        v(vbn_high) 0.40 "v(xhigh.sense_h)-v(xhigh.sense_l)" 0.31 i(vcc_high) -170e-6 \
        v(vbn_ceiling) 0.47 \
        {@n.xzero.xn.nsg13_lv_nmos[vds]} 0.90 {@n.xzero.xn.nsg13_lv_nmos[vgs]} 0.40 \
        {@n.xzero.xp.nsg13_lv_pmos[vds]} 1.20 {@n.xzero.xp.nsg13_lv_pmos[vgs]} 0.50]
    foreach {key value} $edits {
        if {$value eq "-"} {
            dict unset op $key
        } else {
            dict set op $key $value
        }
    }
    return [dict create op $op]
}

proc Figures {{edits {}} {fold {0.62 0.70}}} {
    set result {}
    dict for {name value} [bias::figures [Values $edits] $::elements $fold {0.15 1.0}] {
        lappend result $name [format %.6g $value]
    }
    return $result
}

test bias-figures-hand {every figure of the hand values} -body {
    Figures
} -result {vbn_zero 0.4 swing_zero 0.31 supply_ua_zero 170 vbn_high 0.4 swing_high 0.31 supply_ua_high 170 start_difference_mv 0 ceiling_v 0.47 fold_v 0.62 clamp_headroom_mv 70 fold_margin_mv 150 vmax 1.2}

test bias-figures-start-above {a high start that ends above the zero start} -body {
    dict get [Figures {v(vbn_high) 0.4012}] start_difference_mv
} -result 1.2

test bias-figures-start-below {a high start that ends below the zero start} -body {
    dict get [Figures {v(vbn_high) 0.3988}] start_difference_mv
} -result 1.2

test bias-figures-ceiling-below {a clamp under the servoed VBN has negative headroom} -body {
    dict get [Figures {v(vbn_ceiling) 0.39}] clamp_headroom_mv
} -result -10

test bias-figures-fold-below {a fold under the clamp has a negative margin} -body {
    dict get [Figures {} {0.45 0.70}] fold_margin_mv
} -result -20

test bias-figures-fold-at-end {a peak at the end of the sweep fails} -body {
    Figures {} {1.0 0.70}
} -returnCodes error -result {bias: the replica difference peaks at the end of the sweep (1.0 V)}

test bias-figures-fold-at-start {a peak at the start of the sweep fails} -body {
    Figures {} {0.15 0.70}
} -returnCodes error -result {bias: the replica difference peaks at the end of the sweep (0.15 V)}

set vmax_cases {
    nmos_gate_drain {{@n.xzero.xn.nsg13_lv_nmos[vgs]} -0.7}  1.6
    pmos_drain      {{@n.xzero.xp.nsg13_lv_pmos[vds]} 1.45} 1.45
    nmos_gate       {{@n.xzero.xn.nsg13_lv_nmos[vgs]} 1.3 {@n.xzero.xn.nsg13_lv_nmos[vds]} 0.2} 1.3
}
foreach {label edits vmax} $vmax_cases {
    test bias-figures-vmax-$label "vmax picks $label" \
        -body "dict get \[Figures [list $edits]\] vmax" -result $vmax
}

test bias-figures-missing-device {a missing device field fails} -body {
    Figures {{@n.xzero.xp.nsg13_lv_pmos[vgs]} -}
} -returnCodes error -result {netlist: @n.xzero.xp.nsg13_lv_pmos[vgs] missing in state op}

test bias-figures-missing-ceiling {a missing clamp run fails} -body {
    Figures {v(vbn_ceiling) -}
} -returnCodes error -result {netlist: v(vbn_ceiling) missing in state op}

test bias-transistors-none {a generator without transistors fails} -body {
    bias::transistors {Xr {res {a b VSS} rppd {}}}
} -returnCodes error -result {bias: the generator has no transistors}

# rref chain and its drops
set chained {
    Xa {res {shift n1 VSS} rppd {}}
    Xb {res {n2 n1 VSS} rppd {}}
    Xc {res {n2 low VSS} rppd {}}
    Xh {res {VCC bias VSS} rhigh {}}
    Xm {mos {low g VSS VSS} sg13_lv_nmos {}}
}

test bias-chain-order {the chain in order, whichever way each segment is written} -body {
    netlist::chain $chained shift low rppd
} -result {names {Xa Xb Xc} nodes {shift n1 n2 low}}

test bias-chain-branch {a chain that branches fails} -body {
    netlist::chain [dict replace $chained Xd {res {n1 n9 VSS} rppd {}}] shift low rppd
} -returnCodes error -result {netlist: the resistors from shift branch or end at n1 (2 resistors)}

test bias-chain-open {a chain that ends short fails} -body {
    netlist::chain [dict remove $chained Xc] shift low rppd
} -returnCodes error -result {netlist: the resistors from shift branch or end at n2 (0 resistors)}

test bias-chain-model {a resistor of another model is not part of the chain} -body {
    netlist::chain [dict replace $chained Xc {res {n2 low VSS} rhigh {}}] shift low rppd
} -returnCodes error -result {netlist: the resistors from shift branch or end at n2 (0 resistors)}

proc Drops {a b c} {
    set values [dict create op [dict create v(xzero.shift) [expr {$a + $b + $c}] \
        v(xzero.n1) [expr {$b + $c}] v(xzero.n2) $c v(xzero.low) 0.0]]
    bias::drops $values {shift n1 n2 low}
}

test bias-drops-equal {equal drops give the whole drop} -body {
    format %.4f [Drops 0.1 0.1 0.1]
} -result 0.3000

test bias-drops-just-inside {drops 1.9 % apart pass} -body {
    format %.4f [Drops 0.1 0.1019 0.1]
} -result 0.3019

test bias-drops-first {a first segment 2.1 % high fails} -body {
    Drops 0.1021 0.1 0.1
} -returnCodes error -result {bias: the drops across rref run from 100.00 mV to 102.10 mV, so the operating point is false}

test bias-drops-last {a last segment 2.1 % low fails} -body {
    Drops 0.1 0.1 0.0979
} -returnCodes error -result {bias: the drops across rref run from 97.90 mV to 100.00 mV, so the operating point is false}

test bias-drops-missing {a missing node fails} -body {
    bias::drops [dict create op [dict create v(xzero.shift) 0.3]] {shift n1}
} -returnCodes error -result {netlist: v(xzero.n1) missing in state op}

# swing of the buffer, where the chain has settled
proc Chain {swings {sense 1}} {
    set values {}
    foreach state {1 0} {
        set sign [expr {$state == 1 ? $sense : -$sense}]
        set k 0
        foreach swing $swings {
            incr k
            dict set values $state v(s$k) [expr {1.2 + ($sign > 0 ? 0 : -$swing)}]
            dict set values $state v(s${k}n) [expr {1.2 + ($sign > 0 ? -$swing : 0)}]
        }
    }
    return $values
}

test bias-swing-settled {the swing is that of the first stage within 0.2 % of the next} -body {
    format %.4f [bias::swing [Chain {0.2496 0.2425 0.2419 0.2418 0.2418 0.2418 0.2418 0.2418}]]
} -result 0.2419

test bias-swing-never {a chain that never settles fails} -body {
    bias::swing [Chain {0.30 0.29 0.28 0.27 0.26 0.25 0.24 0.23}]
} -returnCodes error -match glob -result {netlist: the chain has not settled within 8 stages*}

test bias-swing-sense {a chain of the wrong sense fails} -body {
    bias::swing [Chain {0.24 0.24 0.24 0.24 0.24 0.24 0.24 0.24} -1]
} -returnCodes error -result {netlist: a stage swing of -0.24}

test bias-swing-missing-state {a missing state fails} -body {
    bias::swing [dict remove [Chain {0.24 0.24 0.24 0.24 0.24 0.24 0.24 0.24}] 0]
} -returnCodes error -result {netlist: states 1 in the log, expected 0 and 1}

# the replica difference against its drop
test bias-offset-first {the worst offset is found when it comes first} -body {
    format %.3f [bias::offset {{0.2424 0.24} {0.2401 0.24}}]
} -result 1.000

test bias-offset-second {the worst offset is found when it comes second} -body {
    format %.3f [bias::offset {{0.2401 0.24} {0.2376 0.24}}]
} -result 1.000

test bias-offset-sense {a difference under its drop counts like one above it} -body {
    list [format %.2f [bias::offset {{0.2376 0.24}}]] [format %.2f [bias::offset {{0.2424 0.24}}]]
} -result {1.00 1.00}

test bias-offset-none {no run fails} -body {
    bias::offset {}
} -returnCodes error -result {bias: no replica difference to compare with its drop}

test bias-offset-garbled {a drop that is no number or not positive fails} -body {
    list [catch {bias::offset {{0.24 x}}} one] $one [catch {bias::offset {{0.24 0}}} two] $two \
        [catch {bias::offset {{0.24}}} three] $three
} -result {1 {bias: a replica difference of 0.24 against a drop of x} 1 {bias: a replica difference of 0.24 against a drop of 0} 1 {bias: a replica difference and drop of 1 values}}

# includes
test bias-includes-missing {a netlist that cannot be read fails} -body {
    netlist::includes [file join $scratch none.spice] mcml_bias_1
} -returnCodes error -match glob -result {netlist: cannot read *none.spice}

test bias-includes-present {a cell in the netlist is not taken again} -body {
    set path [file join $scratch both.spice]
    fileutil::writeFile $path ".subckt mcml_bias_1 VBN VREF VCC VSS\n.ends\n.SUBCKT mcml_buf_1 A\n.ends\n"
    llength [netlist::includes $path {mcml_bias_1 mcml_buf_1}]
} -result 1

test bias-includes-absent {a cell of neither netlist fails} -body {
    set path [file join $scratch one.spice]
    fileutil::writeFile $path ".subckt mcml_bias_1 VBN VREF VCC VSS\n.ends\n"
    netlist::includes $path mcml_nokit_1
} -returnCodes error -match glob -result {netlist: mcml_nokit_1 is neither in * nor in *mcml_nokit_1.spice}

# the command
proc Bench {environment args} {
    global root
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $environment
    set code [catch {exec tclsh [file join $root bench bias.tcl] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code [lindex [split $output \n] 0]]
}

test bias-command-no-cell {the bench without a cell fails} -body {
    Bench {}
} -result {1 {usage: tclsh bench/bias.tcl mcml_bias_1}}

test bias-command-other-cell {the bench of another cell fails} -body {
    Bench {} mcml_buf_1
} -result {1 {usage: tclsh bench/bias.tcl mcml_bias_1}}

test bias-command-no-header {the bench outside signoff fails} -body {
    Bench {} mcml_bias_1
} -result {1 {bias: SIGNOFF_HEADER is not set}}

test bias-command-no-netlist {a missing netlist fails} -body {
    Bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8] mcml_bias_1
} -match glob -result {1 {netlist: cannot read *none.spice}}

# a fresh run at tt, 27 C on the netlists that make extracts
proc Real {} {
    global root generator scratch real spec
    if {[info exists real]} {
        return $real
    }
    set folder [file join $scratch real]
    file mkdir $folder
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [netlist::header $spec tt [file join $folder header.spice]] \
        SIGNOFF_NETLIST $generator SIGNOFF_DIR $folder SIGNOFF_VDD [dict get $spec corners tt vcc]]
    try {
        set output [exec tclsh [file join $root bench bias.tcl] mcml_bias_1 2>@1]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    set real {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> key value]} {
            error "bias: unparsed line of the bench: $line"
        }
        dict set real $key $value
    }
    return $real
}

# the drop is VREF times RREF / R1, counted in the extracted segments
proc Ratio {} {
    set elements [netlist::elements $::generator mcml_bias_1]
    foreach {from to name} {source VSS r1 shift sense_l rref} {
        set $name 0.0
        foreach id [dict get [netlist::chain $elements $from $to rppd] names] {
            set $name [expr {[set $name] + [netlist::Value [dict get [lindex [dict get $elements $id] 3] l]]}]
        }
    }
    return [expr {$rref / $r1}]
}

test bias-real-ratio {rref is 12 of the 30 segments of r1 in the extraction} -body {
    Within [Ratio] [expr {12.0 / 30}] 1e-6
} -result ok

test bias-real-drop {the replica swing against VREF times RREF / R1} -body {
    set figures [Real]
    set drop [expr {[dict get $spec vref] * [Ratio]}]
    list [Within [dict get $figures swing_zero] $drop [expr {0.05 * $drop}]] \
        [Within [dict get $figures swing_res_typ] $drop [expr {0.08 * $drop}]]
} -result {ok ok}

test bias-real-start {both starts end in the same state} -body {
    set figures [Real]
    list [Within [dict get $figures vbn_high] [dict get $figures vbn_zero] 1e-4] \
        [expr {[dict get $figures clamp_headroom_mv] > 0}] [expr {[dict get $figures fold_margin_mv] > 0}]
} -result {ok 1 1}

# the clamp a second way: the error amplifier's sense input tied low inside a
# copy of the generator, so it pulls up with all it has while the replicas run
test bias-real-ceiling {the clamp of the bench against the amplifier forced to its limit} -body {
    set elements [netlist::elements $generator mcml_bias_1]
    set found {}
    dict for {name element} $elements {
        lassign $element kind nodes model
        lassign $nodes drain gate source
        if {$model eq "sg13_lv_nmos" && $gate eq "sense_h" && "amp_n" in [list $drain $source]} {
            lappend found $name
        }
    }
    set lines {}
    foreach line [split [fileutil::cat $generator] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] in $found} {
            set line [join [lreplace $words 2 2 forced]]
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            lappend lines "vforced forced VSS 0.3"
        }
        lappend lines $line
    }
    set folder [file join $scratch forced]
    file mkdir $folder
    fileutil::writeFile [file join $folder forced.spice] [join $lines \n]\n
    set deck [list "forced" ".include [netlist::header $spec tt [file join $folder header.spice]]" \
        ".include [file join $folder forced.spice]" "vcc vcc 0 {vdd}" "vref vref 0 {vref}" \
        "xbias vbn vref vcc 0 mcml_bias_1" .control "set num_threads=1" op "echo state op" "print v(vbn)" .endc .end]
    fileutil::writeFile [file join $folder forced.sp] [join $deck \n]\n
    set ceiling [netlist::lookup [netlist::readop [bias::spice $folder forced.sp forced.log]] op v(vbn)]
    list [expr {[llength $found] > 0}] [Within [dict get [Real] ceiling_v] $ceiling 0.010]
} -result {1 ok}

# one stable state: with VBN forced anywhere below its operating point the
# generator must push current into VBN, or it can rest with every tail off
# (design review case 19). The margin is least at ss, -40 C, with the rppd at
# res_wcs and VREF 2 % low, and with VREF absent, where the start-up path
# stands in for it.
proc Pull {label vref} {
    global generator scratch spec
    set folder [file join $scratch pull_$label]
    file mkdir $folder
    set text [bias::header [fileutil::cat [netlist::header $spec ss [file join $folder ss.spice]]] wcs]
    if {![regsub -line {^\.temp .*$} $text ".temp -40" text]
        || ![regsub -line {^\.param vref=.*$} $text ".param vref=$vref" text]} {
        error "bias: the header has no temperature or no vref"
    }
    fileutil::writeFile [file join $folder header.spice] $text
    set deck [list "pull" ".include [file join $folder header.spice]" ".include $generator" \
        "vcc vcc 0 {vdd}" "vref vref 0 {vref}" "xbias vbn vref vcc 0 mcml_bias_1" "vforce vbn 0 0" \
        .control "set num_threads=1" "dc vforce 0 0.4 0.002" "wrdata pull.txt i(vforce)" .endc .end]
    fileutil::writeFile [file join $folder pull.sp] [join $deck \n]\n
    bias::spice $folder pull.sp pull.log
    set rows {}
    foreach line [split [string trim [fileutil::cat [file join $folder pull.txt]]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            error "bias: unparsed line of the forced sweep: $line"
        }
        lappend rows $words
    }
    set least [lindex [lsort -real -index 1 $rows] 0]
    return [list [llength $rows] [expr {[lindex $least 1] > 0.2e-6 ? "ok" : "least pull-up $least"}]]
}

test bias-real-single-state {VBN forced from 0 V to 0.4 V at ss, -40 C draws current from the generator} -body {
    Pull low [expr {0.98 * [dict get $spec vref]}]
} -result {201 ok}

test bias-real-single-state-absent {the same with VREF absent} -body {
    Pull absent 0
} -result {201 ok}

# square law of the sense replica's loads at the operating point: the high load
# carries the replica bleed at its VGS, and the low load sits one drop lower, so
# its current follows from the same beta; the cell's tail is N times the sense
# replica's tail, which is the low load's current less its bleed. The high load runs in
# moderate inversion, where the square law reads about a quarter high, so the
# test allows 35 %, which still tells a mirror ratio of 1 or 4 from 2.
proc Loads {} {
    global root generator scratch spec
    set folder [file join $scratch loads]
    file mkdir $folder
    set header [netlist::header $spec tt [file join $folder header.spice]]
    set lines [list "loads" ".include $header" ".include $generator" \
        "vcc vcc 0 {vdd}" "vref vref 0 {vref}" "xbias vbn vref vcc 0 mcml_bias_1" \
        .control "set num_threads=1" op "echo state op" "print v(xbias.sense_h) v(xbias.sense_l)"]
    set elements [netlist::elements $generator mcml_bias_1]
    set names {}
    dict for {name element} $elements {
        lassign $element kind nodes model
        lassign $nodes drain gate source
        if {$model eq "sg13_lv_nmos" && $drain eq "VCC" && $source in {sense_h sense_l}} {
            dict lappend names [dict get {sense_h high sense_l low} $source] [string tolower $name]
        } elseif {$model eq "sg13_lv_nmos" && $drain eq "VCC" && $source eq "VCC"} {
            error "bias: a load with both ends on VCC"
        } elseif {$model eq "sg13_lv_nmos" && $source eq "VCC" && $drain in {sense_h sense_l}} {
            dict lappend names [dict get {sense_h high sense_l low} $drain] [string tolower $name]
        } elseif {$model eq "sg13_lv_nmos" && $gate eq "VBN" && "sense_tail" in [list $drain $source]} {
            dict lappend names tail [string tolower $name]
        }
    }
    foreach name [dict get $names tail] {
        lappend lines "print @n.xbias.$name.nsg13_lv_nmos\[ids\]"
    }
    foreach side {high low} {
        foreach name [dict get $names $side] {
            foreach field {ids vgs vth} {
                lappend lines "print @n.xbias.$name.nsg13_lv_nmos\[$field\]"
            }
        }
    }
    lappend lines .endc .end
    fileutil::writeFile [file join $folder loads.sp] [join $lines \n]\n
    set values [netlist::readop [bias::spice $folder loads.sp loads.log]]
    set result {}
    foreach side {high low} {
        set ids 0.0
        set vgs 0.0
        set vth 0.0
        set count [llength [dict get $names $side]]
        foreach name [dict get $names $side] {
            set path "@n.xbias.$name.nsg13_lv_nmos"
            set ids [expr {$ids + [netlist::lookup $values op "$path\[ids\]"]}]
            set vgs [expr {$vgs + [netlist::lookup $values op "$path\[vgs\]"] / $count}]
            set vth [expr {$vth + [netlist::lookup $values op "$path\[vth\]"] / $count}]
        }
        dict set result $side [list $ids $vgs $vth]
    }
    set tail 0.0
    foreach name [dict get $names tail] {
        set tail [expr {$tail + abs([netlist::lookup $values op "@n.xbias.$name.nsg13_lv_nmos\[ids\]"])}]
    }
    dict set result tail $tail
    return $result
}

# the buffer's tail from its own bench at tt, 27 C
proc Buffer {} {
    global root scratch spec buffer dcop_figures
    if {[info exists dcop_figures]} {
        return $dcop_figures
    }
    set folder [file join $scratch dcop]
    file mkdir $folder
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [netlist::header $spec tt [file join $folder header.spice]] \
        SIGNOFF_NETLIST $buffer SIGNOFF_DIR $folder SIGNOFF_VDD [dict get $spec corners tt vcc]]
    try {
        set output [exec tclsh [file join $root bench dcop.tcl] mcml_buf_1 2>@1]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    set dcop_figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> key value]} {
            error "bias: unparsed line of the dcop bench: $line"
        }
        dict set dcop_figures $key $value
    }
    foreach key {tail_current_ua swing} {
        if {![dict exists $dcop_figures $key]} {
            error "bias: no $key from the dcop bench"
        }
    }
    return $dcop_figures
}

test bias-real-mirror {the buffer's tail is the replica tail times the ratio of the spec} -body {
    set tail [expr {1e6 * [dict get $spec replica_ratio] * [dict get [Loads] tail]}]
    set measured [dict get [Buffer] tail_current_ua]
    Within $tail $measured [expr {0.10 * $measured}]
} -result ok

test bias-hand-tail {servoed tail current against the square law of the replica loads} -body {
    lassign [dict get [Loads] high] bleed vgs_high vth_high
    lassign [dict get [Loads] low] - - vth_low
    set drop [expr {[dict get $spec vref] * [Ratio]}]
    set beta [expr {2 * $bleed / ($vgs_high - $vth_high) ** 2}]
    set low [expr {$beta / 2 * ($vgs_high + $drop - $vth_low) ** 2}]
    set tail [expr {[dict get $spec replica_ratio] * ($low - $bleed)}]

    set measured [dict get [Buffer] tail_current_ua]
    Within [expr {1e6 * $tail}] $measured [expr {0.35 * $measured}]
} -result ok

# the settled buffer swing by hand: VREF times RREF / R1, counted in the
# extracted segments, plus the amplifier's offset from the bias bench; the
# sense replica is a settled stage, so 2 % holds, which still tells a swing
# of half or twice the drop, and of the wrong sense
test bias-hand-swing {the settled swing against the drop plus the measured offset} -body {
    set hand [expr {[dict get $spec vref] * [Ratio] + 1e-3 * [dict get [Real] offset_mv]}]
    set swing [dict get [Buffer] swing]
    list [Within $swing $hand [expr {0.02 * $hand}]] [expr {abs([dict get [Real] offset_mv]) < 0.01 * 1e3 * $hand}]
} -result {ok 1}

file delete -force $scratch
cleanupTests
