set root [file normalize [file join [file dirname [info script]] ..]]
package require fileutil
source [file join $root bench sweep.tcl]
source [file join $root char sizing.tcl]
source [file join $root bench toggle.tcl]

namespace eval point {
    variable script [file normalize [info script]]

    # the grid of candidates
    variable swings {0.24 0.25 0.275 0.30}
    variable bleeds {0.10 0.15 0.20}

    # full-form zeta at tt of each drawn variant of a candidate
    variable zetas {0.80 0.94 1.10}

    # two-level stack of the MUX2, widths of 0.13 um devices in 2 um fingers
    variable uppers {8 10 12 16}
    variable switches {8 16}

    # tail of every cell, um
    variable tail {w 20 l 0.5 ng 10}

    # pair widths and their finger counts, um
    variable pairs {8 4 10 4 12 4 16 8 18 6 20 8 24 8}

    # resizing passes for the tail current at tt, and the allowed error
    variable passes 3
    variable current_tolerance 0.05

    variable spec {}
}

# spec and its corner points

proc point::load {path} {
    variable spec
    set spec [mcmlspec::load $path]
    sizing::use $path
    foreach {name corner} [points] {
        dict set sweep::corners $name $corner
    }
    return $spec
}

proc point::Spec {key} {
    variable spec
    return [dict get $spec $key]
}

# tt at 27 C, ff at the top VCC and the two hottest temperatures, ss at the
# bottom VCC and the coldest and the hottest
proc point::points {} {
    set corners [Spec corners]
    set temperatures [lsort -real [Spec temperatures]]
    set hot [lindex $temperatures end]
    set warm [lindex $temperatures end-1]
    set cold [lindex $temperatures 0]
    set result {}
    foreach {name process vcc temp} [list \
        tt27 tt [Spec vcc] [dict get $corners tt temp] \
        ff$warm ff [Spec vcc_max] $warm \
        ff$hot ff [Spec vcc_max] $hot \
        ss$cold ss [Spec vcc_min] $cold \
        ss$hot ss [Spec vcc_min] $hot] {
        set res {}
        dict for {key corner} $corners {
            if {[dict get $corner process] eq $process} {
                set res [dict get $corner res]
            }
        }
        if {$res eq ""} {
            error "point: the spec has no corner of process $process"
        }
        lappend result $name [dict create process $process res $res vcc $vcc temp $temp]
    }
    return $result
}

proc point::Name {swing bleed {length {}}} {
    set name [format "s%03d_b%02d" [expr {round($swing * 1000)}] [expr {round($bleed * 100)}]]
    if {$length ne ""} {
        append name [format "_l%03d" [expr {round($length * 100)}]]
    }
    return $name
}

# sizes of a candidate

# bleed of one output, in at most two fingers on the 5 nm grid
proc point::bleed {share} {
    variable tail
    set width [expr {$share * [dict get $tail w]}]
    set fingers [expr {$width > 2.0 + 1e-9 ? 2 : 1}]
    set finger [expr {round($width / $fingers / 0.01) * 0.01}]
    dict create w [format %.3f [expr {$finger * $fingers}]] l [dict get $tail l] ng $fingers
}

# pair of equation (8): W/L at least gain^2 times the load's, the least of the
# drawable widths, each an even count of fingers of 2 um to 3 um
proc point::pair {ratio} {
    variable pairs
    set least [expr {[Spec gain_min] ** 2 * $ratio * 0.13}]
    foreach {width fingers} $pairs {
        if {$width >= $least - 1e-9} {
            return [dict create w $width l 0.13 ng $fingers]
        }
    }
    error "point: the pair needs [format %.1f $least] um for a gain of [Spec gain_min], more than [lindex $pairs end-1] um"
}

# load, pair and bleed of one swing and bleed share, the load at the longest
# length that the high-level bound allows or at a shorter one asked for
proc point::size {swing bleed {fixed {}}} {
    set drawn [dict create Xbleed_y [bleed $bleed] Xpair_a [pair 1.0]]

    # the bound sees the pair's leakage and the pair follows the load, so repeat until the pair stays
    for {set pass 0} {$pass < 3} {incr pass} {
        sizing::vary [dict create swing $swing bleed_ratio $bleed] $drawn
        set bounds [sizing::length_bounds]
        set length [dict get $bounds lmax]
        if {$fixed ne ""} {
            if {$fixed > $length + 1e-9} {
                error "point: L = $fixed um is longer than the high-level bound allows ($length um)"
            }
            set length $fixed
        }
        set pair [pair [sizing::load_ratio $length]]
        if {$pair eq [dict get $drawn Xpair_a]} {
            break
        }
        dict set drawn Xpair_a $pair
    }
    if {$pair ne [dict get $drawn Xpair_a]} {
        error "point: the pair of swing $swing and bleed $bleed does not settle"
    }
    set sizes [sweep::load $length]
    dict with drawn {
        dict set sizes bleed_w [dict get $Xbleed_y w]
        dict set sizes bleed_nf [dict get $Xbleed_y ng]
        dict set sizes pair_w [dict get $Xpair_a w]
        dict set sizes pair_nf [dict get $Xpair_a ng]
    }
    return [dict create sizes $sizes bounds $bounds drawn $drawn]
}

# rbias of each zeta that the length can reach
proc point::banks {length} {
    variable zetas
    set result {}
    foreach zeta $zetas {
        if {[catch {sizing::rbias $zeta $length} bank options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "SIZING"} {
                return -options $options $bank
            }
            continue
        }
        dict set result $zeta [dict filter $bank key rbias_*]
    }
    if {![dict size $result]} {
        error "point: no zeta of [join $zetas {, }] is reachable at L = $length um"
    }
    return $result
}

# operating points on the extracted variant at a fixed VBN

proc point::header {folder name vbn} {
    sweep::header $folder $name $vbn
}

proc point::Run {folder name lines} {
    file mkdir $folder
    fileutil::writeFile [file join $folder $name.sp] [join $lines \n]\n
    netlist::readop [netlist::spice point $folder $name.sp $name.log]
}

# driver, cell and load at the servoed VBN, both input states, as the dcop bench reads them
proc point::op {folder name netlist vbn} {
    set vcc [dict get $sweep::corners $name vcc]
    set devices [netlist::mos $netlist mcml_buf_1]
    set roles [netlist::roles $devices]
    set high [expr {$vcc - 0.55}]
    set low [expr {$vcc - 0.85}]
    set run [file join $folder op_$name]
    file mkdir $run
    set lines [list "op $name" ".include [header $run $name $vbn]" ".include $netlist" \
        "vcc vcc 0 {vdd}" "vccdut vccdut 0 {vdd}" "vbn vbn 0 {vbn}" \
        "vin in 0 $high" "vinn in_n 0 $low" \
        "xdrv in in_n d d_n vbn vcc 0 mcml_buf_1" \
        "xdut d d_n y y_n vbn vccdut 0 mcml_buf_1" \
        "xload y y_n o o_n vbn vcc 0 mcml_buf_1" .control "set num_threads=1"]
    foreach {state a a_n} [list 1 $high $low 0 $low $high] {
        lappend lines "alter vin dc = $a" "alter vinn dc = $a_n" op "echo state $state" \
            "print v(y) v(y_n) v(d) v(d_n) v(xdut.tail) i(vccdut)"
        foreach device [dict keys $devices] {
            set path "@n.xdut.[string tolower $device].nsg13_lv_nmos"
            lappend lines "print ${path}\[ids\] ${path}\[vds\] ${path}\[vgs\] ${path}\[vdss\]"
        }
    }
    lappend lines .endc .end
    set values [Run $run op $lines]
    set figures [netlist::figures $values $devices $roles]
    set levels {}
    foreach state {0 1} {
        lappend levels [netlist::lookup $values $state v(y)] [netlist::lookup $values $state v(y_n)]
    }
    dict set figures high [tcl::mathfunc::max {*}$levels]
    dict set figures vcm [expr {([netlist::lookup $values 1 v(d)] + [netlist::lookup $values 1 v(d_n)]) / 2.0}]
    return $figures
}

# small-signal gain about the balanced point, from two operating points; the
# gain row itself is that of equation (8), the square root of the W/L ratio
proc point::gain {folder name netlist vbn vcm} {
    set step 0.005
    set run [file join $folder gain_$name]
    set lines [list "gain $name" ".include [header $run $name $vbn]" ".include $netlist" \
        "vcc vcc 0 {vdd}" "vbn vbn 0 {vbn}" "va a 0 $vcm" "van a_n 0 $vcm" \
        "xdut a a_n y y_n vbn vcc 0 mcml_buf_1" "xload y y_n o o_n vbn vcc 0 mcml_buf_1" \
        .control "set num_threads=1"]
    foreach {state sign} {up 1 down -1} {
        lappend lines "alter va dc = [expr {$vcm + $sign * $step / 2.0}]" \
            "alter van dc = [expr {$vcm - $sign * $step / 2.0}]" op "echo state $state" "print v(y) v(y_n)"
    }
    lappend lines .endc .end
    file mkdir $run
    set values [Run $run gain $lines]
    set up [expr {[netlist::lookup $values up v(y)] - [netlist::lookup $values up v(y_n)]}]
    set down [expr {[netlist::lookup $values down v(y)] - [netlist::lookup $values down v(y_n)]}]
    return [expr {($up - $down) / (2.0 * $step)}]
}

# the MUX2 of the search, Y = S ? B : A, with the buffer's loads, rbias, bleeds and tail
proc point::mux2 {sizes upper switch} {
    variable tail
    dict with sizes {}
    set lines [list ".subckt mcml_mux2 A A_N B B_N S S_N Y Y_N VBN VCC VSS"]
    lappend lines "Xtail tail VBN VSS VSS sg13_lv_nmos w=[dict get $tail w]u l=[dict get $tail l]u ng=[dict get $tail ng]"
    foreach output {Y Y_N} {
        lappend lines "Xbleed_[string tolower $output] $output VBN VSS VSS sg13_lv_nmos w=${bleed_w}u l=[dict get $tail l]u ng=$bleed_nf"
    }
    set fingers [expr {$switch / 2}]
    lappend lines "Xswitch_s sb S tail VSS sg13_lv_nmos w=${switch}u l=0.13u ng=$fingers"
    lappend lines "Xswitch_sn sa S_N tail VSS sg13_lv_nmos w=${switch}u l=0.13u ng=$fingers"
    set fingers [expr {$upper / 2}]
    foreach input {A B} {
        set source s[string tolower $input]
        set name [string tolower $input]
        lappend lines "Xpair_$name Y_N $input $source VSS sg13_lv_nmos w=${upper}u l=0.13u ng=$fingers"
        lappend lines "Xpair_${name}n Y ${input}_N $source VSS sg13_lv_nmos w=${upper}u l=0.13u ng=$fingers"
    }
    foreach output {y yn} port {Y Y_N} {
        lappend lines "Xload_$output VCC gate_$output $port VSS sg13_lv_nmos w=${load_w}u l=${load_l}u ng=$load_nf"
    }
    lappend lines {*}[variant::rbias "rhigh w=${rbias_w}u l=${rbias_l}u b=0" $rbias_segments]
    lappend lines ".ends mcml_mux2"
    return [join $lines \n]\n
}

# every input state of the MUX2, each input driven by a like buffer
proc point::muxop {folder name netlist vbn sizes upper switch} {
    set vcc [dict get $sweep::corners $name vcc]
    set high [expr {$vcc - 0.55}]
    set low [expr {$vcc - 0.85}]
    set run [file join $folder mux_${name}_u${upper}_s$switch]
    file mkdir $run
    fileutil::writeFile [file join $run mux2.spice] [mux2 $sizes $upper $switch]
    set lines [list "mux2 $name" ".include [header $run $name $vbn]" ".include $netlist" \
        ".include [file join $run mux2.spice]" "vcc vcc 0 {vdd}" "vbn vbn 0 {vbn}"]
    foreach input {a b s} {
        lappend lines "vin_$input ${input}0 0 $high" "vin_${input}n ${input}0n 0 $low" \
            "xd$input ${input}0 ${input}0n $input ${input}_n vbn vcc 0 mcml_buf_1"
    }
    lappend lines "xm a a_n b b_n s s_n y y_n vbn vcc 0 mcml_mux2" \
        "xload y y_n o o_n vbn vcc 0 mcml_buf_1" .control "set num_threads=1"
    set devices {tail switch_s switch_sn pair_a pair_an pair_b pair_bn}
    foreach state [States] {
        lassign [split $state {}] s a b
        foreach input {a b s} value [list $a $b $s] {
            lappend lines "alter vin_$input dc = [expr {$value ? $high : $low}]" \
                "alter vin_${input}n dc = [expr {$value ? $low : $high}]"
        }
        lappend lines op "echo state $state" "print v(y) v(y_n)"
        foreach device $devices {
            set path "@n.xm.x$device.nsg13_lv_nmos"
            lappend lines "print ${path}\[ids\] ${path}\[vds\] ${path}\[vdss\]"
        }
    }
    lappend lines .endc .end
    muxfigures [Run $run mux $lines]
}

# states as S, A, B
proc point::States {} {
    list 000 001 010 011 100 101 110 111
}

proc point::muxfigures {values} {
    set field {{values state device key} {
        netlist::lookup $values $state "@n.xm.x$device.nsg13_lv_nmos\[$key\]"
    }}
    set shares {}
    set swings {}
    set uppers {}
    set switches {}
    set tails {}
    foreach state [States] {
        lassign [split $state {}] s a b
        set y [expr {$s ? $b : $a}]
        set swing [expr {[netlist::lookup $values $state v(y)] - [netlist::lookup $values $state v(y_n)]}]
        if {($swing > 0) != $y} {
            error "point: the MUX2 gives Y = [expr {!$y}] in state S A B = $state"
        }
        set tail [apply $field $values $state tail ids]
        set switch [expr {$s ? "switch_s" : "switch_sn"}]
        set upper [expr {$s ? ($b ? "pair_b" : "pair_bn") : ($a ? "pair_a" : "pair_an")}]
        if {$a != $b} {
            lappend shares [expr {[apply $field $values $state $switch ids] / $tail}]
            lappend swings [expr {abs($swing)}]
        }
        lappend uppers [expr {[apply $field $values $state $upper vds] - [apply $field $values $state $upper vdss]}]
        lappend switches [expr {[apply $field $values $state $switch vds] - [apply $field $values $state $switch vdss]}]
        lappend tails [expr {[apply $field $values $state tail vds] - [apply $field $values $state tail vdss]}]
    }
    dict create share [tcl::mathfunc::min {*}$shares] swing [tcl::mathfunc::min {*}$swings] \
        upper_margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$uppers]}] \
        switch_margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$switches]}] \
        tail_margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$tails]}]
}

# rows and their bounds: figure, bound, limit
proc point::limits {swing} {
    set headroom [expr {1e3 * [Spec headroom_min]}]
    set hot [lindex [lsort -real [Spec temperatures]] end]
    set warm [lindex [lsort -real [Spec temperatures]] end-1]
    set cold [lindex [lsort -real [Spec temperatures]] 0]
    list \
        pair_margin_ff$warm min $headroom \
        pair_margin_ff$hot min $headroom \
        high_ff$hot max [expr {[Spec device_vmax] - [Spec high_margin]}] \
        quarter max [Spec gate_cap_ratio_max] \
        gain min [Spec gain_min] \
        tail_margin_ss$cold min $headroom \
        mux_tail_margin_ss$cold min $headroom \
        mux_share_ff$hot min [Spec switch_share_min] \
        mux_swing_ff$hot min [expr {$swing * [Spec swing_min] / [Spec swing]}] \
        mux_upper_margin_ff$hot min $headroom \
        overshoot_cold max [expr {100 * [Spec overshoot_max]}] \
        tail_current_ss$hot min [expr {1e6 * [Spec tail_current] * [Spec tail_ratio_min]}]
}

# shortfall of each row as a share of its limit, zero where it holds
proc point::misses {figures limits} {
    set result {}
    foreach {row bound limit} $limits {
        if {![dict exists $figures $row]} {
            error "point: no figure for the row $row"
        }
        set value [dict get $figures $row]
        if {![string is double -strict $value]} {
            error "point: the row $row has no number ($value)"
        }
        set short [expr {$bound eq "min" ? $limit - $value : $value - $limit}]
        if {$short > 0} {
            dict set result $row [expr {$short / abs($limit)}]
        }
    }
    return $result
}

# fewest rows missed, then the least summed shortfall, then the least delay
proc point::rank {figures limits} {
    set misses [misses $figures $limits]
    set total 0.0
    foreach value [dict values $misses] {
        set total [expr {$total + $value}]
    }

    # shortfalls count in steps of 1 % of their limits, so that a difference in the
    # noise of the runs does not outweigh the delay
    list [dict size $misses] [expr {round($total * 100)}] [dict get $figures delay_ps]
}

proc point::Better {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return 1
        }
        if {$x > $y} {
            return 0
        }
    }
    return 0
}

# the candidate whose rank is least
proc point::choose {results} {
    set best {}
    dict for {name result} $results {
        set rank [rank [dict get $result figures] [dict get $result limits]]
        if {$best eq "" || [Better $rank [lindex $best 1]]} {
            set best [list $name $rank]
        }
    }
    if {$best eq ""} {
        error "point: no candidate to choose from"
    }
    return [lindex $best 0]
}

# the MUX2 stack of the search that misses least at the hot and cold corners
proc point::stack {folder netlist vbns sizes limits} {
    variable uppers
    variable switches
    set hot [lindex [lsort -real [Spec temperatures]] end]
    set cold [lindex [lsort -real [Spec temperatures]] 0]
    set rows {}
    foreach {row bound limit} $limits {
        if {[string match mux_* $row]} {
            lappend rows $row $bound $limit
        }
    }
    set best {}
    foreach upper $uppers {
        foreach switch $switches {
            set hotfigures [muxop $folder ff$hot $netlist [dict get $vbns ff$hot] $sizes $upper $switch]
            set coldfigures [muxop $folder ss$cold $netlist [dict get $vbns ss$cold] $sizes $upper $switch]
            set figures [dict create delay_ps [expr {$upper + $switch}] \
                mux_share_ff$hot [dict get $hotfigures share] \
                mux_swing_ff$hot [dict get $hotfigures swing] \
                mux_upper_margin_ff$hot [dict get $hotfigures upper_margin_mv] \
                mux_switch_margin_ff$hot [dict get $hotfigures switch_margin_mv] \
                mux_tail_margin_ss$cold [dict get $coldfigures tail_margin_mv] \
                mux_share_ss$cold [dict get $coldfigures share] \
                mux_upper $upper mux_switch $switch]
            # the width sum stands in for the delay, so that the smaller stack wins a tie
            set rank [rank $figures $rows]
            if {$best eq "" || [Better $rank [lindex $best 0]]} {
                set best [list $rank [dict remove $figures delay_ps]]
            }
        }
    }
    return [lindex $best 1]
}

# drawn variants of one candidate

proc point::variant {name sizes swing} {
    set folder [sweep::build $name $sizes point]
    set netlist [file join $folder build extracted mcml_buf_1.spice]
    set result [dict create sizes $sizes]
    lassign [sweep::area $folder] width area
    dict set result width $width
    dict set result area $area
    foreach corner {tt cold} {
        dict set result $corner [sweep::measure $folder $corner $netlist $swing]
    }
    return [list $folder $netlist $result]
}

# servoed tail current at tt, resizing the load width where it is off
proc point::current {name sizes swing} {
    variable passes
    variable current_tolerance
    set target [expr {1e6 * [Spec tail_current]}]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set folder [sweep::build ${name}_base $sizes point]
        set netlist [file join $folder build extracted mcml_buf_1.spice]
        set vbn [sweep::servo $folder tt27 $netlist $swing]
        set current [dict get [op $folder tt27 $netlist $vbn] tail_current_ua]
        if {[accept $current $target $current_tolerance]} {
            return [list $sizes $current]
        }
        set width [expr {[dict get $sizes load_w] * $target / $current}]
        set fingers [dict get $sizes load_nf]
        set finger [expr {round($width / $fingers / 0.01) * 0.01}]
        dict set sizes load_w [format %.3f [expr {$finger * $fingers}]]
    }
    error "point: $name draws [format %.1f $current] uA at tt after $passes passes, more than\
        [expr {100 * $current_tolerance}] % off [format %.0f $target] uA"
}

proc point::accept {current target tolerance} {
    if {![string is double -strict $current] || !($current > 0)} {
        error "point: tail current of $current uA"
    }
    expr {abs($current / $target - 1.0) <= $tolerance}
}

proc point::candidate {swing bleed {fixed {}}} {
    set name [Name $swing $bleed $fixed]
    set sized [size $swing $bleed $fixed]
    set sizes [dict get $sized sizes]
    set length [dict get $sizes load_l]
    set banks [banks $length]
    lassign [current $name [dict merge $sizes [lindex [dict values $banks] 0]] $swing] base current
    set sizes [dict filter $base key load_* bleed_* pair_*]

    # damping: the least tt delay whose cold overshoot is within the limit
    set variants {}
    set folders {}
    dict for {zeta bank} $banks {
        set label ${name}_z[format %03d [expr {round($zeta * 100)}]]
        lassign [variant $label [dict merge $sizes $bank] $swing] folder netlist result
        dict set variants $label $result
        dict set folders $label [list $folder $netlist]
    }
    if {[catch {sweep::choose $variants [expr {100 * [Spec overshoot_max]}]} chosen]} {
        set chosen {}
        dict for {label result} $variants {
            set overshoot [dict get $result cold overshoot_pct]
            if {$chosen eq "" || $overshoot < [dict get $variants $chosen cold overshoot_pct]} {
                set chosen $label
            }
        }
    }
    lassign [dict get $folders $chosen] folder netlist
    set variant [dict get $variants $chosen]
    set twin [sweep::twin $folder $netlist $swing]

    # operating points at the servoed VBN of each corner point
    set vbns {}
    set ops {}
    foreach {point corner} [points] {
        dict set vbns $point [sweep::servo $folder $point $netlist $swing]
        dict set ops $point [op $folder $point $netlist [dict get $vbns $point]]
    }
    set hot [lindex [lsort -real [Spec temperatures]] end]
    set warm [lindex [lsort -real [Spec temperatures]] end-1]
    set cold [lindex [lsort -real [Spec temperatures]] 0]
    set tt [dict get $variant tt]
    set figures [dict create \
        delay_ps [sweep::delay $tt] \
        twin_delay_ps [sweep::delay $twin] \
        pair_margin_ff$warm [dict get $ops ff$warm pair_margin_mv] \
        pair_margin_ff$hot [dict get $ops ff$hot pair_margin_mv] \
        high_ff$hot [dict get $ops ff$hot high] \
        quarter [expr {[dict get $tt gate_ground_ff] / [dict get $tt cgs_ff]}] \
        gain [expr {sqrt(([dict get $sizes pair_w] / 0.13) / ([dict get $sizes load_w] / [dict get $sizes load_l]))}] \
        gain_measured [gain $folder tt27 $netlist [dict get $vbns tt27] [dict get $ops tt27 vcm]] \
        tail_margin_ss$cold [dict get $ops ss$cold tail_margin_mv] \
        overshoot_cold [dict get $variant cold overshoot_pct] \
        tail_current_ua [dict get $ops tt27 tail_current_ua] \
        tail_current_ss$hot [dict get $ops ss$hot tail_current_ua] \
        supply_current_ua [dict get $ops tt27 supply_current_ua] \
        zeta_full [dict get $tt zeta_full] \
        rbias_kohm [dict get $tt rbias_kohm]]
    foreach point [list tt27 ff$hot] {
        set run [file join $folder toggle_$point]
        file mkdir $run
        set rate [toggle::measure $netlist mcml_buf_1 [header $run $point [dict get $vbns $point]] \
            [list "vbn vbn 0 {vbn}"] [Spec load_cap] $run]
        dict set figures toggle_${point}_ghz [dict get $rate rate]
    }
    set limits [limits $swing]
    set figures [dict merge $figures [stack $folder $netlist $vbns [dict merge $sizes [dict get $variant sizes]] $limits]]

    set result [dict create name $name swing $swing bleed $bleed sizes [dict get $variant sizes] \
        variant $chosen area [dict get $variant area] bounds [dict get $sized bounds] \
        vbns $vbns figures $figures limits $limits variants $variants]
    fileutil::writeFile [file join $::root build point $name result.txt] $result\n
    return $result
}

# length where the chord from a short load that misses the quarter rule to a long one that
# meets it crosses the limit, rounded up to the 10 nm step; none where the pair does not straddle it
proc point::crossing {short low long high limit} {
    foreach value [list $short $low $long $high $limit] {
        if {![string is double -strict $value]} {
            error "point: $value is no number"
        }
    }
    if {!($short < $long) || !($low > $limit) || $high > $limit} {
        return {}
    }
    set length [expr {$short + ($low - $limit) / ($low - $high) * ($long - $short)}]
    set length [expr {ceil($length * 100 - 1e-6) / 100.0}]
    if {$length >= $long} {
        return {}
    }
    format %.2f $length
}

# every candidate of the grid, then the choice and the table

proc point::main {out width} {
    variable swings
    variable bleeds
    variable script
    set candidates {}
    foreach swing $swings {
        foreach bleed $bleeds {
            lappend candidates [Name $swing $bleed] [list $swing $bleed]
        }
    }
    set results [sweep::pool $candidates $width [list tclsh $script candidate]]

    # where the quarter rule holds short of the bound, the shortest such load too
    set shorter {}
    dict for {name result} $results {
        set bounds [dict get $result bounds]
        set lmin [dict get $bounds lmin]
        if {[dict get $bounds met] && $lmin < [dict get $result sizes load_l] - 1e-9} {
            set swing [dict get $result swing]
            set bleed [dict get $result bleed]
            lappend shorter [Name $swing $bleed $lmin] [list $swing $bleed $lmin]
        }
    }
    if {[llength $shorter]} {
        set results [dict merge $results [sweep::pool $shorter $width [list tclsh $script candidate]]]
    }

    # the drawn gate node carries wiring that the sizing model leaves out, so where the
    # shortest load misses the rule on the drawn cell, try where the chord of the two crosses it
    set limit [Spec gate_cap_ratio_max]
    set between {}
    foreach {name pair} $shorter {
        lassign $pair swing bleed lmin
        set long [dict get $results [Name $swing $bleed]]
        set short [dict get $results $name]
        set crossing [crossing [dict get $short sizes load_l] [dict get $short figures quarter] \
            [dict get $long sizes load_l] [dict get $long figures quarter] $limit]
        if {$crossing ne ""} {
            lappend between [Name $swing $bleed $crossing] [list $swing $bleed $crossing]
        }
    }
    if {[llength $between]} {
        set results [dict merge $results [sweep::pool $between $width [list tclsh $script candidate]]]
    }
    set chosen [choose $results]
    set command "tclsh bench/point.tcl all"
    fileutil::writeFile $out [table $results $chosen $command]
    return $chosen
}

# the table again from the results that the last run left in build/point
proc point::retable {out} {
    set results {}
    foreach path [lsort [glob -nocomplain -directory [file join $::root build point] */result.txt]] {
        set result [fileutil::cat $path]
        if {[catch {dict get $result name} name] || [catch {dict get $result figures}]} {
            error "point: $path holds no result"
        }
        dict set results $name $result
    }
    if {![dict size $results]} {
        error "point: no results in build/point; run tclsh bench/point.tcl all"
    }
    set chosen [choose $results]
    fileutil::writeFile $out [table $results $chosen "results of tclsh bench/point.tcl all, table written by tclsh bench/point.tcl table"]
    return $chosen
}

proc point::Cell {figures key format} {
    if {![dict exists $figures $key]} {
        return "n/a"
    }
    format $format [dict get $figures $key]
}

proc point::table {results chosen command} {
    set hot [lindex [lsort -real [Spec temperatures]] end]
    set warm [lindex [lsort -real [Spec temperatures]] end-1]
    set cold [lindex [lsort -real [Spec temperatures]] 0]
    set text ".. generated by bench/point.tcl from spec/mcml.tcl ($command); do not edit\n"

    # sizes
    set header {point swing bleed {L um} {W um} {pair um} RBIAS {zeta full} {area um2} {tail uA} {supply uA} {MUX2 upper um} {MUX2 switch um}}
    set names [lsort [dict keys $results]]
    set rows {}
    foreach name $names {
        set result [dict get $results $name]
        set sizes [dict get $result sizes]
        set figures [dict get $result figures]
        dict with sizes {}
        lappend rows [list [expr {$name eq $chosen ? "$name (chosen)" : $name}] \
            [format %.3f [dict get $result swing]] "[format %.0f [expr {100 * [dict get $result bleed]}]] %" \
            $load_l $load_w $pair_w "$rbias_segments x $rbias_w x $rbias_l" \
            [Cell $figures zeta_full %.2f] [format %.1f [dict get $result area]] \
            [Cell $figures tail_current_ua %.1f] [Cell $figures supply_current_ua %.1f] \
            [Cell $figures mux_upper %d] [Cell $figures mux_switch %d]]
    }
    append text \n [Grid $header $rows]

    # rows, with the misses of each candidate
    set header [list point "pair ff $warm mV" "pair ff $hot mV" "high ff $hot V" quarter gain "gain measured" \
        "tail ss $cold mV" "MUX2 tail ss $cold mV" "MUX2 share ff $hot %" "MUX2 swing ff $hot V" \
        "MUX2 upper ff $hot mV" "overshoot cold %" "tail ss $hot uA" "delay ps" "shorted ps" "peaking %" \
        "toggle tt GHz" "toggle ff $hot GHz" misses]
    set rows {}
    foreach name $names {
        set result [dict get $results $name]
        set figures [dict get $result figures]
        set misses [dict keys [misses $figures [dict get $result limits]]]
        set peaking [expr {100 * (1 - [dict get $figures delay_ps] / [dict get $figures twin_delay_ps])}]
        lappend rows [list $name \
            [Cell $figures pair_margin_ff$warm %.1f] [Cell $figures pair_margin_ff$hot %.1f] \
            [Cell $figures high_ff$hot %.3f] [Cell $figures quarter %.2f] [Cell $figures gain %.2f] [Cell $figures gain_measured %.2f] \
            [Cell $figures tail_margin_ss$cold %.0f] [Cell $figures mux_tail_margin_ss$cold %.0f] \
            [format %.1f [expr {100 * [dict get $figures mux_share_ff$hot]}]] \
            [Cell $figures mux_swing_ff$hot %.3f] [Cell $figures mux_upper_margin_ff$hot %.1f] \
            [Cell $figures overshoot_cold %.1f] [Cell $figures tail_current_ss$hot %.1f] [Cell $figures delay_ps %.1f] \
            [Cell $figures twin_delay_ps %.1f] [format %.1f $peaking] \
            [Cell $figures toggle_tt27_ghz %.2f] [Cell $figures toggle_ff${hot}_ghz %.2f] \
            [expr {[llength $misses] ? [join $misses {, }] : "none"}]]
    }
    append text \n [Grid $header $rows]
    return $text
}

proc point::Grid {header rows} {
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    set line {{widths cells} {
        string trimright [join [lmap width $widths cell $cells {format %-*s $width $cell}]]
    }}
    set lines [list $rule [apply $line $widths $header] $rule]
    foreach row $rows {
        lappend lines [apply $line $widths $row]
    }
    lappend lines $rule
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq $point::script} {
    point::load [file join $root spec mcml.tcl]
    set arguments [lassign $argv command]
    if {[catch {
        switch -- $command {
            candidate {
                lassign $arguments name pair
                set result [point::candidate {*}$pair]
            }
            table {
                set result [point::retable [file join $root doc point_table.rst]]
            }
            all {
                set width [expr {[llength $arguments] ? [lindex $arguments 0] : 4}]
                set result [point::main [file join $root doc point_table.rst] $width]
            }
            default {
                error "usage: tclsh bench/point.tcl all ?WIDTH? | table | candidate NAME {SWING BLEED ?L?}"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $result
}
