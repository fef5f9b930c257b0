package require Tcl 8.6
package require fileutil

source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable spec {}
    variable scratch {}
    variable decks 0
    variable memo {}

    # length grid of the search, um
    variable shortest 0.13
    variable longest 1.00
    variable step 0.01

    # rhigh segment, um
    variable segment {wmin 0.5 wmax 2.0 lmin 0.5 lmax 5.5 grid 0.01}

    variable figures {ids vgs vds vth gm gmb cgs cgsol cgd cgdol cgb cgg cjs cjd}

    # pair and bleed of a candidate, {instance {w l ng}}, else the drawn ones
    variable devices {}
}

# spec and corners

proc sizing::use {path} {
    variable spec
    variable memo
    variable devices
    set spec [mcmlspec::load $path]
    set memo {}
    set devices {}
    return $spec
}

# a candidate of the design-point study: swing and bleed share in place of the
# spec's, and the pair and bleed in place of the drawn ones
proc sizing::vary {overrides {drawn {}}} {
    variable spec
    variable memo
    variable devices
    if {$spec eq ""} {
        error "sizing: no spec loaded"
    }
    dict for {key value} $overrides {
        if {$key ni {swing bleed_ratio}} {
            error "sizing: $key cannot be varied, only swing and bleed_ratio"
        }
        if {![string is double -strict $value] || !($value > 0 && $value < 1)} {
            error "sizing: $key of $value is not a number between 0 and 1"
        }
        dict set spec $key $value
    }
    dict for {instance size} $drawn {
        if {$instance ni {Xpair_a Xbleed_y}} {
            error "sizing: $instance cannot be varied, only Xpair_a and Xbleed_y"
        }
        foreach key {w l ng} {
            if {![dict exists $size $key] || !([dict get $size $key] > 0)} {
                error "sizing: $instance needs a positive $key"
            }
        }
    }
    set devices $drawn
    set memo {}
    return $spec
}

proc sizing::Spec {key} {
    variable spec
    if {$spec eq ""} {
        error "sizing: no spec loaded"
    }
    return [dict get $spec $key]
}

proc sizing::Corner {process} {
    dict for {name corner} [Spec corners] {
        if {[dict get $corner process] eq $process} {
            return $corner
        }
    }
    error "sizing: the spec has no corner of process $process"
}

proc sizing::Bleed {} {
    expr {[Spec bleed_ratio] * [Spec tail_current]}
}

proc sizing::Memo {key script} {
    variable memo
    if {![dict exists $memo $key]} {
        dict set memo $key [uplevel 1 $script]
    }
    return [dict get $memo $key]
}

proc sizing::Remember {kind values} {
    variable memo
    dict for {key value} $values {
        dict set memo [list $kind $key] $value
    }
}

# the drawn RBIAS of the Y load: shape, resistance and body capacitance
proc sizing::DrawnBank {} {
    variable root
    set text [fileutil::cat [file join $root cells mcml_buf_1.spice]]
    set shapes [regexp -all -inline -nocase {(?n)^Xr_y\d+\s.*\srhigh\s+w=(\S+)u\s+l=(\S+)u} $text]
    if {![llength $shapes]} {
        error "sizing: no rhigh segment Xr_y in cells/mcml_buf_1.spice"
    }
    set shape {}
    foreach {line w l} $shapes {
        set this [list [format %.2f $w] [format %.2f $l]]
        if {$shape ne "" && $this ne $shape} {
            error "sizing: the rhigh segments of Xr_y differ ($shape and $this)"
        }
        set shape $this
    }
    set count [expr {[llength $shapes] / 3}]
    set figures [dict get [Segment [list $shape]] $shape]
    dict create rbias_w [lindex $shape 0] rbias_l [lindex $shape 1] rbias_segments $count \
        resistance [expr {$count * [dict get $figures r]}] cb [expr {$count * [dict get $figures c]}]
}

# drawn pair and bleed of the buffer: {w l ng} in um
proc sizing::Drawn {instance} {
    variable root
    variable devices
    if {[dict exists $devices $instance]} {
        return [dict get $devices $instance]
    }
    set text [fileutil::cat [file join $root cells mcml_buf_1.spice]]
    set pattern "(?n)^$instance\\s.*\\ssg13_lv_nmos\\s+w=(\\S+)u\\s+l=(\\S+)u\\s+ng=(\\d+)"
    if {![regexp -nocase $pattern $text -> w l ng]} {
        error "sizing: no sg13_lv_nmos $instance with w, l and ng in cells/mcml_buf_1.spice"
    }
    return [dict create w $w l $l ng $ng]
}

# ngspice

proc sizing::Scratch {} {
    variable root
    variable scratch
    if {$scratch eq "" || ![file isdirectory $scratch]} {
        set parent [file join $root build sizing]
        file mkdir $parent
        set scratch [fileutil::maketempdir -prefix run- -dir $parent]
        file copy -force [file join [Pdk] ihp-sg13g2 libs.tech ngspice .spiceinit] $scratch
    }
    return $scratch
}

proc sizing::Pdk {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc sizing::Models {process res} {
    set models [file join [Pdk] ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    if {$process ne ""} {
        lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
    }
    if {$res ne ""} {
        lappend lines ".lib [file join $models cornerRES.lib] res_$res"
    }
    return $lines
}

proc sizing::Spice {name netlist control keys} {
    variable decks
    set folder [Scratch]
    set base [format %s-%03d $name [incr decks]]
    set deck [file join $folder $base.sp]

    set lines [list "sizing $name" {*}$netlist .control "set num_threads=1" {*}$control "echo @@figures"]
    foreach key $keys {
        lappend lines "print $key"
    }
    lappend lines .endc .end
    fileutil::writeFile $deck [join $lines \n]\n

    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) [Pdk]
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $base.sp > $base.log 2> $base.err
    } on error {message} {
        error "sizing: ngspice failed on $deck ($message), see $base.err"
    } finally {
        cd $here
    }
    return [Parse [fileutil::cat [file join $folder $base.log]] $keys $deck]
}

# figures after the marker, each "key = number" exactly once
proc sizing::Parse {log keys {deck log}} {
    set values {}
    set seen 0
    foreach line [split $log \n] {
        if {!$seen} {
            set seen [expr {[string trim $line] eq "@@figures"}]
            continue
        }
        if {[string trim $line] eq "" || [string match "Note: *" $line]} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> key value]} {
            error "sizing: $deck: unparsed line \"$line\""
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "sizing: $deck: $key is not a number ($value)"
        }
        if {[dict exists $values $key]} {
            error "sizing: $deck: $key printed twice"
        }
        dict set values $key $value
    }
    if {!$seen} {
        error "sizing: $deck: no figures in the log"
    }
    set result {}
    foreach key $keys {
        set key [string tolower $key]
        if {![dict exists $values $key]} {
            error "sizing: $deck: $key missing from the log"
        }
        dict set result $key [dict get $values $key]
    }
    return $result
}

proc sizing::Param {prefix name} {
    return "@n.$prefix.nsg13_lv_nmos\[$name\]"
}

proc sizing::Figures {values prefix names} {
    set result {}
    foreach name $names {
        dict set result $name [dict get $values [Param $prefix $name]]
    }
    return $result
}

# loads with drain and gate on VCC, each on its own sink; items: {L W current}
proc sizing::Loads {items process temp vcc {names {}}} {
    variable figures
    if {$names eq ""} {
        set names $figures
    }
    set netlist [Models $process {}]
    lappend netlist ".temp $temp" "vcc vcc 0 $vcc"
    set keys {}
    set k 0
    foreach item $items {
        lassign $item length width current
        incr k
        lappend netlist "xl$k vcc vcc s$k 0 sg13_lv_nmos w=[format %.6g $width]u l=[format %.6g $length]u ng=1"
        lappend netlist "i$k s$k 0 [format %.6g $current]"
        lappend keys v(s$k)
        foreach name $names {
            lappend keys [Param xl$k $name]
        }
    }
    set values [Spice loads $netlist op $keys]

    set result {}
    for {set k 1} {$k <= [llength $items]} {incr k} {
        lappend result [dict merge [dict create source [dict get $values v(s$k)]] [Figures $values xl$k $names]]
    }
    return $result
}

# temp and vcc default to the spec's corner of that process, the current to the balanced point
proc sizing::device {length width {process tt} {temp {}} {vcc {}} {current {}}} {
    if {[catch {Corner $process} corner]} {
        set corner [Corner tt]
    }
    if {$temp eq ""} {
        set temp [dict get $corner temp]
    }
    if {$vcc eq ""} {
        set vcc [dict get $corner vcc]
    }
    if {$current eq ""} {
        set current [expr {[Spec tail_current] / 2.0 + [Bleed]}]
    }
    lindex [Loads [list [list $length $width $current]] $process $temp $vcc] 0
}

# equation (6), large-signal, with the bleed and each load's own threshold

proc sizing::LoadRatios {lengths} {
    set corner [Corner tt]
    set iss [Spec tail_current]
    set ib [Bleed]
    set swing [Spec swing]
    set root2 [expr {2.0 * (sqrt($iss + $ib) - sqrt($ib)) ** 2}]

    set ratios {}
    foreach length $lengths {
        dict set ratios $length 4.0
    }
    set pending $lengths
    set done {}
    set last {}
    for {set pass 0} {[llength $pending] && $pass < 30} {incr pass} {
        set items {}
        foreach length $pending {
            set width [expr {[dict get $ratios $length] * $length}]
            lappend items [list $length $width [expr {$iss + $ib}]] [list $length $width $ib]
        }
        set points [Loads $items tt [dict get $corner temp] [dict get $corner vcc] {vgs vth}]

        set next {}
        foreach length $pending {on off} $points {
            set ratio [dict get $ratios $length]
            set vt_on [dict get $on vth]
            set vt_off [dict get $off vth]
            set spread [expr {([dict get $on vgs] - $vt_on) - ([dict get $off vgs] - $vt_off)}]
            set room [expr {$swing - ($vt_on - $vt_off)}]
            if {$spread <= 0 || $room <= 0} {
                error "sizing: at L = $length um the loads' thresholds take the whole swing"
            }
            set mucox [expr {$root2 / $spread ** 2 / $ratio}]
            set new [expr {$root2 / $room ** 2 / $mucox}]

            # secant on new - ratio once two passes exist; the plain update shrinks the error only fourfold a pass
            set guess $new
            if {[dict exists $last $length]} {
                lassign [dict get $last $length] before after
                set slope [expr {(($new - $ratio) - ($after - $before)) / ($ratio - $before)}]
                if {$slope != 0} {
                    set guess [expr {$ratio - ($new - $ratio) / $slope}]
                }
                if {$guess <= 0} {
                    set guess $new
                }
            }
            dict set last $length [list $ratio $new]
            dict set ratios $length $guess
            if {abs($new / $ratio - 1) < 1e-3} {
                dict set done $length [dict create ratio $new mucox $mucox \
                    vt_on $vt_on vt_off $vt_off low [dict get $on source] high [dict get $off source] \
                    swing [expr {[dict get $off source] - [dict get $on source]}]]
            } else {
                lappend next $length
            }
        }
        set pending $next
    }
    if {[llength $pending]} {
        error "sizing: equation (6) did not settle in 30 passes at L = [join $pending {, }] um"
    }
    return $done
}

proc sizing::Load {length} {
    Memo [list load $length] {
        dict get [LoadRatios [list $length]] $length
    }
}

proc sizing::load_ratio {length} {
    dict get [Load $length] ratio
}

# balanced point: load at ISS/2 + IB, with copies of the pair and bleed at its source voltage

proc sizing::Balanced {lengths {widths {}}} {
    set corner [Corner tt]
    set iss [Spec tail_current]
    set ib [Bleed]
    set pair [Drawn Xpair_a]
    set bleed [Drawn Xbleed_y]
    set roles {
        load {gm cgs cgsol cgd cgdol cgb cjs}
        pair {cjd cgd cgdol cgg cgsol}
        bleed {cjd cgd cgdol}
    }
    set size {{d} {format "w=%gu l=%gu ng=%d" [dict get $d w] [dict get $d l] [dict get $d ng]}}

    set netlist [Models tt {}]
    lappend netlist ".temp [dict get $corner temp]" "vcc vcc 0 [dict get $corner vcc]"
    lappend netlist "xref g g 0 0 sg13_lv_nmos [apply $size $bleed]" "iref vcc g $ib"
    set keys {}
    set k 0
    foreach length $lengths {
        incr k
        if {[dict exists $widths $length]} {
            set width [dict get $widths $length]
        } else {
            set width [expr {[load_ratio $length] * $length}]
        }
        lappend netlist "xl$k vcc vcc o$k 0 sg13_lv_nmos w=[format %.6g $width]u l=${length}u ng=1"
        lappend netlist "il$k o$k 0 [expr {$iss / 2.0 + $ib}]"
        lappend netlist "ep$k p$k 0 o$k 0 1" "xp$k p$k p$k t$k 0 sg13_lv_nmos [apply $size $pair]"
        lappend netlist "it$k t$k 0 [expr {$iss / 2.0}]"
        lappend netlist "eb$k b$k 0 o$k 0 1" "xb$k b$k g 0 0 sg13_lv_nmos [apply $size $bleed]"
        lappend keys v(o$k)
        foreach prefix [list xl$k xp$k xb$k] role {load pair bleed} {
            foreach name [dict get $roles $role] {
                lappend keys [Param $prefix $name]
            }
        }
    }
    set values [Spice balanced $netlist op $keys]

    set result {}
    set k 0
    foreach length $lengths {
        incr k
        set load [Figures $values xl$k [dict get $roles load]]
        set pair [Figures $values xp$k [dict get $roles pair]]
        set bleed [Figures $values xb$k [dict get $roles bleed]]
        set parts [dict create \
            wire [Spec load_cap] \
            pair [expr {[dict get $pair cjd] + [dict get $pair cgd] + [dict get $pair cgdol]}] \
            bleed [expr {[dict get $bleed cjd] + [dict get $bleed cgd] + [dict get $bleed cgdol]}] \
            load [dict get $load cjs] \
            next [expr {[dict get $pair cgg] + [dict get $pair cgsol] + [dict get $pair cgdol]}]]
        set cl [tcl::mathop::+ {*}[dict values $parts]]
        dict set result $length [dict create level [dict get $values v(o$k)] \
            gm [dict get $load gm] \
            cgs [expr {[dict get $load cgs] + [dict get $load cgsol]}] \
            cgd [expr {[dict get $load cgd] + [dict get $load cgdol]}] \
            cgb [dict get $load cgb] cl $cl parts $parts]
    }
    return $result
}

proc sizing::Point {length} {
    Memo [list point $length] {
        dict get [Balanced [list $length]] $length
    }
}

# full form of (3), (5b), (5c) and (7)

proc sizing::conductance {zeta gm cgs cg0 cl} {
    set d [expr {$cl * ($cgs + $cg0) + $cgs * $cg0}]
    set a [expr {$cl + $cgs}]
    set b [expr {2.0 * $zeta * sqrt($gm * $d)}]
    set c [expr {$gm * $cg0}]
    set discriminant [expr {$b * $b - 4.0 * $a * $c}]
    if {$discriminant < 0} {
        set least [expr {sqrt($a * $cg0 / $d)}]
        return -code error -errorcode [list SIZING ZETA $least] \
            "sizing: zeta [format %.3g $zeta] is below the least this load can reach ([format %.3g $least])"
    }
    set x [expr {($b + sqrt($discriminant)) / (2.0 * $a)}]
    return [expr {$x * $x}]
}

proc sizing::response {g gm cgs cg0 cl} {
    set d [expr {$cl * ($cgs + $cg0) + $cgs * $cg0}]
    set wn [expr {sqrt($gm * $g / $d)}]
    set zeta [expr {($g * ($cl + $cgs) + $gm * $cg0) / $d / (2.0 * $wn)}]
    return [dict create zeta $zeta wn $wn]
}

proc sizing::approximate {g gm cgs cgd cl} {
    set zeta [expr {0.5 * sqrt($cl * $g / (($cgs + $cgd) * $gm))}]
    set wn [expr {sqrt($gm * $g / (($cgs + $cgd) * $cl))}]
    return [dict create zeta $zeta wn $wn]
}

proc sizing::plain {zeta gm cgs cgd cl} {
    expr {4.0 * $zeta ** 2 * ($cgs + $cgd) * $gm / $cl}
}

# RBIAS of the full form at the balanced point of a load length; Cb follows the drawn bank
proc sizing::rbias {zeta length} {
    set point [Point $length]
    dict with point {}
    set cb 0.0
    set seen {}
    set banks {}
    for {set pass 0} {$pass < 30} {incr pass} {
        set cg0 [expr {$cgd + $cgb + $cb}]
        set g [conductance $zeta $gm $cgs $cg0 $cl]
        set geometry [rhigh_geometry [expr {1.0 / $g}]]
        set shape [dict remove $geometry resistance capacitance]
        if {$shape in $seen} {
            set last [lindex $seen end]
            if {$shape ne $last && [dict get $shape rbias_segments] != [dict get $last rbias_segments]} {
                # the bank's own capacitance moves the target across a segment boundary and
                # back, so take whichever of the two banks lands nearer the zeta asked for
                return [Nearer $zeta $point [list $geometry [dict get $banks $last]]]
            }
            # a length that dithers by one grid step has settled as far as the grid allows
            return [dict merge $geometry [dict create conductance $g cb $cb cg0 $cg0]]
        }
        dict set banks $shape $geometry
        lappend seen $shape
        set cb [dict get $geometry capacitance]
    }
    error "sizing: RBIAS at L = $length um did not settle"
}

# the bank whose full-form zeta lies nearer the target, each with its own body capacitance
proc sizing::Nearer {zeta point geometries} {
    set best {}
    foreach geometry $geometries {
        set g [expr {1.0 / [dict get $geometry resistance]}]
        set cb [dict get $geometry capacitance]
        set cg0 [expr {[dict get $point cgd] + [dict get $point cgb] + $cb}]
        set reached [dict get [response $g [dict get $point gm] [dict get $point cgs] $cg0 [dict get $point cl]] zeta]
        set miss [expr {abs($reached - $zeta)}]
        if {$best eq "" || $miss < [lindex $best 0]} {
            set best [list $miss [dict merge $geometry [dict create conductance $g cb $cb cg0 $cg0]]]
        }
    }
    return [lindex $best 1]
}

# rhigh segments from the kit's subcircuit, AC at 1 MHz: R with one end driven, C with both ends tied

proc sizing::Segments {shapes} {
    set corner [Corner tt]
    set vcc [dict get $corner vcc]
    set netlist [Models {} [dict get $corner res]]
    lappend netlist ".temp [dict get $corner temp]" "vcc vcc 0 $vcc"
    set control [list "ac lin 1 1e6 1e6"]
    set keys {}
    set k 0
    foreach shape $shapes {
        lassign $shape w l
        incr k
        lappend netlist "xr$k a$k vcc 0 rhigh w=${w}u l=${l}u b=0" "ir$k 0 a$k dc 0 ac 1"
        lappend netlist "xc$k t$k t$k 0 rhigh w=${w}u l=${l}u b=0" "vt$k t$k 0 dc $vcc ac 1"
        lappend control "let r$k = real(v(a$k))" "let c$k = -imag(i(vt$k))/(2*pi*1e6)"
        lappend keys r$k c$k
    }
    set values [Spice rhigh $netlist $control $keys]

    set result {}
    set k 0
    foreach shape $shapes {
        incr k
        set r [dict get $values r$k]
        set c [dict get $values c$k]
        if {$r <= 0 || $c <= 0} {
            error "sizing: rhigh $shape gave R $r and C $c"
        }
        dict set result $shape [dict create r $r c $c]
    }
    return $result
}

proc sizing::Grid {from to} {
    variable segment
    set grid [dict get $segment grid]
    set values {}
    for {set i [expr {round($from / $grid)}]} {$i <= round($to / $grid)} {incr i} {
        lappend values [format %.2f [expr {$i * $grid}]]
    }
    return $values
}

proc sizing::Segment {shapes} {
    variable memo
    set missing {}
    foreach shape $shapes {
        if {![dict exists $memo [list segment $shape]]} {
            lappend missing $shape
        }
    }
    if {[llength $missing]} {
        Remember segment [Segments $missing]
    }
    set result {}
    foreach shape $shapes {
        dict set result $shape [dict get $memo [list segment $shape]]
    }
    return $result
}

# every width at the shortest length
proc sizing::Widths {} {
    variable segment
    set shapes {}
    foreach w [Grid [dict get $segment wmin] [dict get $segment wmax]] {
        lappend shapes [list $w [format %.2f [dict get $segment lmin]]]
    }
    Segment $shapes
}

proc sizing::rhigh_geometry {resistance {w {}}} {
    variable segment
    dict with segment {}
    if {!($resistance > 0)} {
        error "sizing: RBIAS of $resistance ohm"
    }
    set lmin [format %.2f $lmin]
    set lmax [format %.2f $lmax]

    # width: 0.5 um, or the narrowest that one shortest segment allows
    if {$w eq ""} {
        set w [format %.2f $wmin]
        if {$resistance < [dict get [Segment [list [list $w $lmin]]] [list $w $lmin] r]} {
            set rows {}
            dict for {shape figures} [Widths] {
                lappend rows [lindex $shape 0] [expr {[dict get $figures r] <= $resistance}]
            }
            set w [least_passing $rows]
            if {$w eq ""} {
                error "sizing: RBIAS of [format %.4g $resistance] ohm is below one $wmax um by $lmin um rhigh segment"
            }
        }
    } elseif {$w < $wmin || $w > $wmax} {
        error "sizing: rhigh width $w um is outside $wmin um to $wmax um"
    }
    set w [format %.2f $w]
    set ends [Segment [list [list $w $lmin] [list $w $lmax]]]
    set shortest [dict get $ends [list $w $lmin] r]
    set longest [dict get $ends [list $w $lmax] r]
    if {$resistance < $shortest} {
        error "sizing: RBIAS of [format %.4g $resistance] ohm is below one $w um by $lmin um rhigh segment"
    }

    # fewest segments, then the grid length nearest the value, walking from the straight-line guess
    set count [expr {max(1, int(ceil($resistance / $longest - 1e-9)))}]
    set target [expr {$resistance / $count}]
    set guess [expr {$lmin + ($target - $shortest) / ($longest - $shortest) * ($lmax - $lmin)}]
    set index [expr {round($guess / $grid)}]
    set first [expr {round($lmin / $grid)}]
    set last [expr {round($lmax / $grid)}]
    for {set walk 0} {$walk < 50} {incr walk} {
        set shapes {}
        foreach i [list [expr {$index - 1}] $index [expr {$index + 1}]] {
            if {$i >= $first && $i <= $last} {
                lappend shapes [list $w [format %.2f [expr {$i * $grid}]]]
            }
        }
        set best {}
        dict for {shape figures} [Segment $shapes] {
            set miss [expr {abs($count * [dict get $figures r] - $resistance)}]
            if {$best eq "" || $miss < [lindex $best 0]} {
                set best [list $miss [lindex $shape 1] $figures]
            }
        }
        lassign $best miss l figures
        set moved [expr {round($l / $grid)}]
        if {$moved == $index} {
            break
        }
        set index $moved
    }
    return [dict create rbias_w $w rbias_l $l rbias_segments $count \
        resistance [expr {$count * [dict get $figures r]}] \
        capacitance [expr {$count * [dict get $figures c]}]]
}

# length rules

proc sizing::gate_ratio {length} {
    set point [Point $length]
    set bank [rbias [Spec zeta] $length]
    expr {([dict get $point cgd] + [dict get $point cgb] + [dict get $bank cb]) / [dict get $point cgs]}
}

# a like driver and the cell, with the drawn pair and ideal tail and bleed sinks, swept
# in current; the off pair device's leakage at the hot corner lands in the off load and
# lowers the high level, so the pair is part of the deck
proc sizing::HighLevels {lengths} {
    set iss [Spec tail_current]
    set ratio [Spec bleed_ratio]
    set swing [Spec swing]
    set vcc [Spec vcc_max]
    set pair [Drawn Xpair_a]
    set pair "w=[dict get $pair w]u l=[dict get $pair l]u ng=[dict get $pair ng]"
    set netlist [Models ff {}]
    lappend netlist ".temp [tcl::mathfunc::max {*}[Spec temperatures]]" "vcc vcc 0 $vcc" "vctl ctl 0 $iss" \
        "vin in 0 [expr {$vcc - 0.55}]" "vinn in_n 0 [expr {$vcc - 0.85}]"
    set control [list [format "dc vctl %g %g %g" [expr {0.1 * $iss}] [expr {4.0 * $iss}] [expr {0.01 * $iss}]]]
    set keys {}
    set k 0
    foreach length $lengths {
        incr k
        set size "w=[format %.6g [expr {[load_ratio $length] * $length}]]u l=${length}u ng=1"
        foreach stage {d y} input [list {in in_n} [list d${k}p d${k}n]] {
            lassign $input plus minus
            set p $stage${k}p
            set n $stage${k}n
            set t $stage${k}t
            lappend netlist "xl$p vcc vcc $p 0 sg13_lv_nmos $size" "xl$n vcc vcc $n 0 sg13_lv_nmos $size" \
                "xp$p $n $plus $t 0 sg13_lv_nmos $pair" "xp$n $p $minus $t 0 sg13_lv_nmos $pair" \
                "bt$t $t 0 i = v(ctl)" "bb$p $p 0 i = v(ctl)*$ratio" "bb$n $n 0 i = v(ctl)*$ratio"
        }
        lappend control "let sw$k = v(y${k}p) - v(y${k}n)" \
            "meas dc iss$k find v(ctl) when sw$k=$swing" "meas dc high$k find v(y${k}p) when sw$k=$swing"
        lappend keys iss$k high$k
    }
    set values [Spice high $netlist $control $keys]

    set result {}
    set k 0
    foreach length $lengths {
        incr k
        dict set result $length [dict create iss [dict get $values iss$k] high [dict get $values high$k]]
    }
    return $result
}

proc sizing::high_level {length} {
    Memo [list high $length] {
        dict get [HighLevels [list $length]] $length
    }
}

# rows: {length passes ...}
proc sizing::least_passing {rows} {
    set best {}
    foreach {length passes} $rows {
        if {$passes && ($best eq "" || $length < $best)} {
            set best $length
        }
    }
    return $best
}

proc sizing::greatest_passing {rows} {
    set best {}
    foreach {length passes} $rows {
        if {$passes && ($best eq "" || $length > $best)} {
            set best $length
        }
    }
    return $best
}

proc sizing::length_bounds {} {
    variable shortest
    variable longest
    variable step
    Memo bounds {
        set lengths {}
        for {set i 0} {$shortest + $i * $step <= $longest + 1e-9} {incr i} {
            lappend lengths [format %.2f [expr {$shortest + $i * $step}]]
        }

        # batched decks for the whole grid, then the per-length rules
        Remember load [LoadRatios $lengths]
        Remember point [Balanced $lengths]
        Remember high [HighLevels $lengths]

        set quarter {}
        set device {}
        set ratios {}
        set limit [expr {[Spec device_vmax] - [Spec high_margin]}]
        foreach length $lengths {
            if {[catch {gate_ratio $length} ratio options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "SIZING"} {
                    return -options $options $ratio
                }
                set ratio Inf
            }
            dict set ratios $length $ratio
            lappend quarter $length [expr {$ratio <= [Spec gate_cap_ratio_max]}]
            lappend device $length [expr {[dict get [high_level $length] high] <= $limit}]
        }

        set lmin [least_passing $quarter]
        set lmax [greatest_passing $device]
        if {$lmax eq ""} {
            error "sizing: no length from $shortest um to $longest um keeps the high level at or below $limit V"
        }
        set met [expr {$lmin ne "" && $lmin <= $lmax}]
        dict create lmin $lmin lmax $lmax chosen [expr {$met ? $lmin : $lmax}] met $met ratios $ratios
    }
}

# least full-form zeta over RBIAS, with the body capacitance of each drawn bank
proc sizing::least_zeta {length} {
    variable segment
    package require math::optimize
    set point [Point $length]
    set shape [list [format %.2f [dict get $segment wmin]] [format %.2f [dict get $segment lmax]]]
    set whole [dict get [Segment [list $shape]] $shape r]

    # each added segment brings its heads' capacitance, so zeta jumps there; bracket the best
    # count of whole segments before the smooth search
    set rows {}
    for {set count 1} {$count <= 60} {incr count} {
        lappend rows [Damping $point [expr {log($count * $whole)}]] $count
    }
    set count [lindex [lsort -real -stride 2 $rows] 1]
    lassign [math::optimize::min_bound_1d [list sizing::Damping $point] \
        [expr {log(max(0.5, $count - 1) * $whole)}] [expr {log(($count + 1) * $whole)}] -relerror 1e-4] best zeta
    if {[Damping $point [expr {log($count * $whole)}]] < $zeta} {
        set best [expr {log($count * $whole)}]
    }
    set geometry [rhigh_geometry [expr {exp($best)}]]
    set cg0 [expr {[dict get $point cgd] + [dict get $point cgb] + [dict get $geometry capacitance]}]
    set zeta [dict get [response [expr {1.0 / [dict get $geometry resistance]}] \
        [dict get $point gm] [dict get $point cgs] $cg0 [dict get $point cl]] zeta]
    dict merge $geometry [dict create zeta $zeta cb [dict get $geometry capacitance] cg0 $cg0 \
        conductance [expr {1.0 / [dict get $geometry resistance]}]]
}

proc sizing::Damping {point logr} {
    set resistance [expr {exp($logr)}]
    set cb [dict get [rhigh_geometry $resistance] capacitance]
    set cg0 [expr {[dict get $point cgd] + [dict get $point cgb] + $cb}]
    dict get [response [expr {1.0 / $resistance}] [dict get $point gm] [dict get $point cgs] $cg0 [dict get $point cl]] zeta
}

# every figure of the table at the chosen length

proc sizing::report {} {
    set bounds [length_bounds]
    dict with bounds {}

    # the drawn load, which the design-point study chose between the two bounds; its
    # balanced point replaces that of (6)'s width at its length
    set load_drawn [Drawn Xload_y]
    set length [format %.2f [dict get $load_drawn l]]
    if {$length > $lmax + 1e-9} {
        error "sizing: the drawn load of $length um is longer than L_max, $lmax um"
    }
    Remember point [Balanced [list $length] [dict create $length [dict get $load_drawn w]]]
    set load [Load $length]
    set point [Point $length]
    set iss [Spec tail_current]
    set swing [Spec swing]
    set vcc [dict get [Corner tt] vcc]
    set zeta [Spec zeta]

    # load width, three ways
    set ratio [dict get $load ratio]
    set mucox [dict get $load mucox]
    set vt [dict get $load vt_on]
    set own [expr {$vcc - [dict get $load low] - $vt}]
    set printed [expr {$vcc - $vt}]
    set linear [expr {2.0 * $iss / (2.0 * $swing * $mucox * $own)}]
    set naive [expr {2.0 * $iss / (2.0 * $swing * $mucox * $printed)}]

    # rbias, or the least reachable zeta where the target is out of reach
    dict with point {}
    set reached 1
    if {[catch {rbias $zeta $length} bank options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "SIZING"} {
            return -options $options $bank
        }
        set reached 0
        set bank [least_zeta $length]
    }
    set bank [dict merge $bank [DrawnBank]]
    set drawn [expr {1.0 / [dict get $bank resistance]}]
    set cb [dict get $bank cb]

    set pair [Drawn Xpair_a]
    set pair_ratio [expr {[dict get $pair w] / [dict get $pair l]}]

    dict create bounds $bounds length $length load $load point $point \
        width [expr {round($ratio * $length * 100) / 100.0}] width_drawn [dict get $load_drawn w] \
        own $own printed $printed linear $linear naive $naive \
        plain [expr {1.0 / [plain $zeta $gm $cgs $cgd $cl]}] \
        bank $bank reached $reached \
        ratio_chosen [expr {($cgd + $cgb + $cb) / $cgs}] \
        ratio_lmin [expr {$lmin eq "" ? "" : [gate_ratio $lmin]}] \
        high_lmax [high_level $lmax] high_chosen [high_level $length] \
        approximate [approximate $drawn $gm $cgs $cgd $cl] \
        full [response $drawn $gm $cgs [expr {$cgd + $cgb + $cb}] $cl] \
        pair_min [expr {[Spec gain_min] ** 2 * [dict get $load_drawn w] / $length}] \
        pair $pair pair_gain [expr {sqrt($pair_ratio * $length / [dict get $load_drawn w])}]
}

proc sizing::Unit {value scale unit {digits 3}} {
    format "%.${digits}g %s" [expr {$value / $scale}] $unit
}

proc sizing::Fixed {value scale unit {places 3}} {
    format "%.${places}f %s" [expr {$value / $scale}] $unit
}

proc sizing::rows {result} {
    dict with result {}
    set iss [Spec tail_current]
    set limit [expr {[Spec device_vmax] - [Spec high_margin]}]
    set quarter [Spec gate_cap_ratio_max]
    set corner [Corner tt]
    set hot "ff, [Spec vcc_max] V, [tcl::mathfunc::max {*}[Spec temperatures]] C"
    set rows {}
    set add {{quantity value basis} {upvar 1 rows rows; lappend rows [list $quantity $value $basis]}}

    # inputs
    apply $add "tail current ISS" [Unit $iss 1e-6 uA] specification
    apply $add "bleed current IB" [Unit [Bleed] 1e-6 uA] "[Spec bleed_ratio] ISS, on each output"
    apply $add "swing, single-ended" [Fixed [Spec swing] 1 V] "differential swing [Fixed [expr {2 * [Spec swing]}] 1 V]"
    apply $add "damping factor zeta" [Spec zeta] specification
    dict for {part label} {wire "CL, external" pair "CL, pair drain" bleed "CL, bleed drain" load "CL, load source" next "CL, next pair gate"} {
        set basis [dict get {
            wire "specification, per wire"
            pair "cjd + cgd + cgdol of the drawn pair"
            bleed "cjd + cgd + cgdol of the drawn bleed"
            load "cjs of the load"
            next "cgg + cgsol + cgdol of a like cell's pair"
        } $part]
        apply $add $label [Unit [dict get $point parts $part] 1e-15 fF] $basis
    }
    apply $add "CL, wiring" "not included" "comes from the extracted netlist"
    apply $add "CL" [Unit [dict get $point cl] 1e-15 fF] "balanced point, tt, [dict get $corner temp] C"

    # device
    apply $add "mu Cox" [Unit [dict get $load mucox] 1e-6 uA/V^2 4] "operating points of the two loads, per drawn W/L"
    apply $add "VT, on load" [Fixed [dict get $load vt_on] 1 V] "at V_OL [Fixed [dict get $load low] 1 V], ISS + IB"
    apply $add "VT, off load" [Fixed [dict get $load vt_off] 1 V] "at V_OH [Fixed [dict get $load high] 1 V], IB"

    # length
    if {[dict get $bounds lmin] eq ""} {
        apply $add "L_min, quarter rule" "none up to $::sizing::longest um" "ratio at most $quarter"
    } else {
        apply $add "L_min, quarter rule" "[dict get $bounds lmin] um" "ratio [format %.4f $ratio_lmin], at most $quarter"
    }
    apply $add "L_max, high level" "[dict get $bounds lmax] um" \
        "[Fixed [dict get $high_lmax high] 1 V] at $hot with ISS [Unit [dict get $high_lmax iss] 1e-6 uA], at most [Fixed $limit 1 V]"
    if {[dict get $bounds met] && $length >= [dict get $bounds lmin] - 1e-9} {
        apply $add "L, drawn" "$length um" "both rules met; the extracted gate node meets the quarter rule"
    } elseif {[dict get $bounds met]} {
        apply $add "L, drawn" "$length um" "shorter than L_min, the quarter rule is not met"
    } else {
        apply $add "L, drawn" "$length um" "no length meets both rules, the quarter rule is not met"
    }
    apply $add "gate capacitance ratio" [format %.3f $ratio_chosen] "(Cgd + cgb + Cb) / Cgs at L, without wiring, limit $quarter"

    # load
    set ratio [dict get $load ratio]
    apply $add "W/L, large-signal (6)" [format %.3f $ratio] "W [format %.2f $width] um"
    apply $add "W, drawn" "[dict get $result width_drawn] um" "set for ISS on the extracted cell at tt"
    apply $add "W/L, linear (6)" [format %.3f $linear] \
        "W [format %.2f [expr {$linear * $length}]] um, overdrive VCC - V_OL - VT = [Fixed $own 1 V]"
    apply $add "W/L, (6) as printed" [format %.3f $naive] \
        "W [format %.2f [expr {$naive * $length}]] um, VDD - VT = [Fixed $printed 1 V], [format %.2f [expr {$ratio / $naive}]] times too narrow"

    # balanced point
    apply $add "gm" [Unit [dict get $point gm] 1e-6 uS] "balanced point, ISS/2 + IB"
    apply $add "Cgs" [Unit [dict get $point cgs] 1e-15 fF] "cgs + cgsol"
    apply $add "Cgd" [Unit [dict get $point cgd] 1e-15 fF] "cgd + cgdol"
    apply $add "cgb" [Unit [dict get $point cgb] 1e-15 fF] "gate to body"
    apply $add "Cb" [Unit [dict get $bank cb] 1e-15 fF] "body capacitance of the RBIAS bank"

    # rbias
    apply $add "RBIAS, (7)" [Unit $plain 1e3 kOhm] "G = 4 zeta^2 (Cgs + Cgd) gm / CL"
    set shape "[dict get $bank rbias_segments] x [dict get $bank rbias_w] um x [dict get $bank rbias_l] um rhigh"
    if {$reached} {
        apply $add "RBIAS, full form of (3)" [Unit [expr {1.0 / [dict get $bank conductance]}] 1e3 kOhm] "zeta [Spec zeta]"
    } else {
        apply $add "RBIAS, full form of (3)" "out of reach" "zeta [Spec zeta] is below the least, [format %.3f [dict get $bank zeta]]"
    }
    apply $add "RBIAS, drawn" [Unit [dict get $bank resistance] 1e3 kOhm] \
        "$shape[expr {$reached ? {} : {, at the least zeta}}]"
    apply $add "zeta, (5b)" [format %.3f [dict get $approximate zeta]] "drawn RBIAS"
    apply $add "wn, (5c)" [Unit [dict get $approximate wn] 1e9 Grad/s] "drawn RBIAS"
    apply $add "zeta, full form" [format %.3f [dict get $full zeta]] "drawn RBIAS, Cg0 = Cgd + cgb + Cb"
    apply $add "wn, full form" [Unit [dict get $full wn] 1e9 Grad/s] "drawn RBIAS"

    # pair
    apply $add "pair W/L, (8)" "at least [format %.1f $pair_min]" "gain [Spec gain_min], drawn load"
    apply $add "pair gain, drawn" [format %.2f $pair_gain] "[dict get $pair w] um / [dict get $pair l] um pair"
    return $rows
}

proc sizing::table {rows source} {
    set header {quantity value basis}
    set widths {}
    foreach column {0 1 2} {
        set width [string length [lindex $header $column]]
        foreach row $rows {
            set width [expr {max($width, [string length [lindex $row $column]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set line {{widths row} {
        string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] " "]
    }}
    set lines [list ".. generated by char/sizing.tcl from $source; do not edit" "" $rule [apply $line $widths $header] $rule]
    foreach row $rows {
        lappend lines [apply $line $widths $row]
    }
    lappend lines $rule
    return [join $lines \n]\n
}

proc sizing::main {arguments} {
    variable root
    variable scratch
    set path [file join $root spec mcml.tcl]
    set out {}
    set usage "usage: tclsh char/sizing.tcl ?SPEC? ?--table OUT.rst?"
    set given 0
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        if {$argument eq "--table"} {
            if {$i + 1 >= [llength $arguments]} {
                error "sizing: --table needs a file name; $usage"
            }
            set out [lindex $arguments [incr i]]
        } elseif {[string match -* $argument] || $given} {
            error "sizing: unexpected argument \"$argument\"; $usage"
        } else {
            set path $argument
            set given 1
        }
    }

    use $path
    set result [report]
    set source [file normalize $path]
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    }
    set text [document $result $source]
    puts -nonewline $text
    if {$out ne ""} {
        fileutil::writeFile $out $text
    }
    file delete -force $scratch
}

proc sizing::document {result source} {
    set text [table [rows $result] $source]
    if {![dict get $result bounds met]} {
        set lmin [dict get $result bounds lmin]
        append text "\nNo length meets both rules. The high-level bound allows [dict get $result bounds lmax] um,\
            and at the drawn [dict get $result length] um (Cgd + cgb + Cb) / Cgs is\
            [format %.3f [dict get $result ratio_chosen]] against [Spec gate_cap_ratio_max]. The quarter rule needs\
            [expr {$lmin eq "" ? "more than $::sizing::longest um" : "$lmin um"}].\n"
    }
    if {![dict get $result reached]} {
        append text "\nThe full form of (3) cannot reach zeta [Spec zeta] at this length. RBIAS is drawn\
            for the least zeta, [format %.3f [dict get $result bank zeta]].\n"
    }
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $::argv} message]} {
        puts stderr $message
        if {$sizing::scratch ne "" && [file isdirectory $sizing::scratch]} {
            puts stderr "sizing: decks and logs kept in $sizing::scratch"
        }
        exit 1
    }
    exit 0
}
