set root [file normalize [file join [file dirname [info script]] ..]]
package require fileutil
source [file join $root bench step.tcl]
source [file join $root char variant.tcl]

namespace eval sweep {
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

    # the corner of least zeta beside the typical one
    variable corners {
        tt   {process tt res typ vcc 1.80 temp 27}
        cold {process ss res wcs vcc 1.71 temp -40}
    }
}

proc sweep::run {folder args} {
    set log [file join $folder [file tail [lindex $args 0]].log]
    if {[catch {exec {*}$args > $log 2>@1}]} {
        error "sweep: [lindex $args 0] failed in $folder, see $log"
    }
}

# draw, mark and extract one variant in its own project root
proc sweep::build {name sizes {parent sweep}} {
    variable magicrc
    set folder [file join $::root build $parent $name]
    file delete -force $folder
    file mkdir [file join $folder cells] [file join $folder signoff]
    fileutil::writeFile [file join $folder cells mcml_buf_1.spice] [variant::schematic [variant::sizes $sizes]]
    fileutil::writeFile [file join $folder signoff sweep.toml] [join {
        {kind = "cells"}
        {kit = "ihp-sg13g2"}
        {[[corner]]}
        {name = "tt"}
        {process = "tt"}
        {vdd = 1.8}
        {temp = 27}
        {[[corner]]}
        {name = "ss"}
        {process = "ss"}
        {vdd = 1.71}
        {temp = 125}
        {[library]}
        {cells = ["mcml_buf_1"]}
        {layout = "build/gds/{cell}.gds"}
        {schematic = "cells/{cell}.spice"}
        {joined = ["VCC", "VSS", "VBN"]}
    } \n]\n

    set ::env(MCML_CELL) mcml_buf_1
    set ::env(MCML_SIZES) $sizes
    set ::env(MCML_OUT) [file join $folder build]
    run $folder magic -dnull -noconsole -rcfile $magicrc [file join $::root layout run.tcl]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    run $folder $python [file join $::root layout rhigh_layers.py] [file join $folder build gds mcml_buf_1.gds]
    set here [pwd]
    cd $folder
    try {
        run $folder signoff extract signoff/sweep.toml mcml_buf_1
    } finally {
        cd $here
    }
    return $folder
}

proc sweep::header {folder corner vbn} {
    variable models
    variable corners
    dict with corners $corner {}
    set path [file join $folder header_$corner.spice]
    fileutil::writeFile $path [join [list "* $corner" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".temp $temp" ".param vdd=$vcc" ".param vbn=$vbn"] \n]\n
    return $path
}

# the VBN at which the cell's own swing is the specification's, as a
# replica servo would set it
proc sweep::servo {folder corner netlist swing} {
    variable corners
    set vcc [dict get $corners $corner vcc]
    set run [file join $folder servo_$corner]
    file mkdir $run
    set header [header $run $corner 0.4]
    fileutil::writeFile [file join $run servo.sp] [join [servo_deck $header $netlist $vcc $swing] \n]\n
    set values [netlist::readop [step::spice $run servo.sp servo.log]]
    return [netlist::lookup $values servo vbnset]
}

# a like cell fed 0.30 V under VCC drives the cell under test, loaded by a third
proc sweep::servo_deck {header netlist vcc swing} {
    list "servo" ".include $header" ".include $netlist" \
        "vcc vcc 0 {vdd}" "vbn vbn 0 0.4" \
        "vb b 0 [expr {$vcc - 0.55}]" "vbn_ b_n 0 [expr {$vcc - 0.85}]" \
        "xdrv b b_n d d_n vbn vcc 0 mcml_buf_1" "xdut d d_n y y_n vbn vcc 0 mcml_buf_1" \
        "xload y y_n o o_n vbn vcc 0 mcml_buf_1" \
        .control "set num_threads=1" "dc vbn 0.15 0.9 0.0025" "let swing = v(y)-v(y_n)" \
        "meas dc vbnset find v(vbn) when swing=$swing" "echo state servo" {print vbnset} .endc .end
}

# the step bench at one corner with the servoed VBN
proc sweep::measure {folder corner netlist swing} {
    set vbn [servo $folder $corner $netlist $swing]
    set run [file join $folder step_$corner]
    file mkdir $run
    set ::env(SIGNOFF_HEADER) [header $run $corner $vbn]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_VDD) [dict get $sweep::corners $corner vcc]
    set figures [dict create vbn $vbn]
    set output {}
    if {[catch {exec tclsh [file join $::root bench step.tcl] mcml_buf_1 fixed 2>@1} output]} {
        dict set figures failed [lindex [split $output \n] end]
    }
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# the same variant with its rbias shorted in the netlist, for delay and overshoot only
proc sweep::twin {folder netlist {swing {}}} {
    set run [file join $folder twin]
    file mkdir $run
    set elements [netlist::elements $netlist mcml_buf_1]
    set shorted {}
    foreach output {Y Y_N} {
        lappend shorted {*}[dict get [netlist::load $elements $output] chain]
    }
    set lines {}
    foreach line [split [fileutil::cat $netlist] \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {$name in $shorted} {
            lassign [lindex [dict get $elements $name] 1] a b
            set line "R$name $a $b 1m"
        }
        lappend lines $line
    }
    set copy [file join $run twin.spice]
    fileutil::writeFile $copy [join $lines \n]

    if {$swing eq ""} {
        set swing [dict get [mcmlspec::load [file join $::root spec mcml.tcl]] swing]
    }
    set vbn [servo $folder tt $copy $swing]
    set header [header $run tt $vbn]
    set vcm [expr {[dict get $sweep::corners tt vcc] - 0.70}]
    set deck [list "twin" ".include $header" ".include $copy" "vcc vcc 0 {vdd}" "vbn vbn 0 {vbn}" \
        {*}[step::fullswing mcml_buf_1 $vcm 20e-15] \
        .control "set num_threads=1" "tran 1p ${step::stop}p" "wrdata full.txt v(d)-v(d_n) v(z)-v(z_n) v(z) v(z_n)" .endc .end]
    fileutil::writeFile [file join $run twin.sp] [join $deck \n]\n
    step::spice $run twin.sp twin.log
    set edges [step::fulledges [file join $run full.txt]]
    return [dict create vbn $vbn \
        overshoot_pct [expr {100 * max([dict get $edges overshoot], [dict get $edges overshoot_single])}] \
        delay_rise_ps [expr {1e12 * [dict get $edges delay_rise]}] \
        delay_fall_ps [expr {1e12 * [dict get $edges delay_fall]}]]
}

proc sweep::area {folder} {
    set lef [fileutil::cat [file join $folder build lef mcml_buf_1.lef]]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> width height]} {
        error "sweep: no SIZE in the variant's LEF"
    }
    return [list $width [expr {$width * $height}]]
}

# one variant: build, then both corners, then a result file
proc sweep::one {name sizes {twin 0}} {
    set spec [mcmlspec::load [file join $::root spec mcml.tcl]]
    set folder [build $name $sizes]
    set netlist [file join $folder build extracted mcml_buf_1.spice]
    set result [dict create name $name sizes $sizes]
    lassign [area $folder] width area
    dict set result width $width
    dict set result area $area
    foreach corner {tt cold} {
        dict set result $corner [measure $folder $corner $netlist [dict get $spec swing]]
    }
    if {$twin} {
        dict set result twin [twin $folder $netlist]
    }
    fileutil::writeFile [file join $folder result.txt] $result\n
    return $result
}

# load width of a length from equation (6), in fingers of at most 1 um
proc sweep::load {length {scale 1.0}} {
    set width [expr {$scale * [sizing::load_ratio $length] * $length}]
    foreach fingers {1 2 4} {
        if {$width / $fingers <= 1.0} {
            break
        }
    }
    set finger [expr {round($width / $fingers / 0.01) * 0.01}]
    return [dict create load_l $length load_w [format %.3f [expr {$finger * $fingers}]] load_nf $fingers]
}

# the drawn load at the drawn length, whose width was set for the tail current on the
# extracted cell; at another length the width of (6), scaled by the drawn load's ratio
# to its own width of (6)
proc sweep::drawn {length} {
    set defaults [variant::sizes {}]
    set drawn [dict get $defaults load_l]
    if {abs($drawn - $length) < 1e-9} {
        return [dict filter $defaults key load_*]
    }
    set scale [expr {[dict get $defaults load_w] / ([sizing::load_ratio $drawn] * $drawn)}]
    load $length $scale
}

# rbias of each target zeta of (5b), scaled from the base point, where G goes as zeta squared
proc sweep::plan {length base zetas} {
    set zeta0 [dict get $base tt zeta_5b]
    set r0 [expr {1e3 * [dict get $base tt rbias_kohm]}]
    set variants {}
    foreach zeta $zetas {
        set resistance [expr {$r0 * ($zeta0 / $zeta) ** 2}]
        set geometry [sizing::rhigh_geometry $resistance]
        set sizes [dict merge [drawn $length] [dict filter $geometry key rbias_*]]
        lappend variants [format "l%03d_z%03d" [expr {round($length * 100)}] [expr {round($zeta * 100)}]] $sizes
    }
    return $variants
}

# at most three variants at once, each in its own process and folder
proc sweep::pool {variants {width 3} {command {}}} {
    variable pending $variants
    variable running 0
    variable results {}
    variable failures {}
    if {$command eq ""} {
        set command [list tclsh [info script] one]
    }
    while {[llength $pending] || $running} {
        while {$running < $width && [llength $pending]} {
            set pending [lassign $pending name sizes]
            set channel [open |[list {*}$command $name $sizes 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sweep::Collect $channel $name]
            incr running
        }
        vwait sweep::running
    }
    if {[llength $failures]} {
        error "sweep: [join $failures {; }]"
    }
    return $results
}

proc sweep::Collect {channel name} {
    variable running
    variable results
    variable failures
    variable output
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: [string trim $message]"
    } else {
        dict set results $name [lindex [split [string trim $output($name)] \n] end]
    }
    incr running -1
}

proc sweep::delay {figures} {
    expr {([dict get $figures delay_rise_ps] + [dict get $figures delay_fall_ps]) / 2.0}
}

# least typical delay whose overshoot at the corner of least zeta is within the limit
# at one load length where one is given: the drawn length of the design point
proc sweep::choose {results limit {length {}}} {
    set best {}
    dict for {name result} $results {
        if {[dict exists $result tt failed] || [dict exists $result cold failed]} {
            continue
        }
        if {$length ne "" && abs([dict get $result sizes load_l] - $length) > 1e-9} {
            continue
        }
        if {[dict get $result cold overshoot_pct] > $limit} {
            continue
        }
        set delay [delay [dict get $result tt]]
        if {$best eq "" || $delay < [lindex $best 1]} {
            set best [list $name $delay]
        }
    }
    if {$best eq ""} {
        error "sweep: no variant[expr {$length eq "" ? "" : " at L = $length um"}] keeps the overshoot within $limit %"
    }
    return [lindex $best 0]
}

proc sweep::Cell {result corner key format} {
    if {[dict exists $result $corner $key]} {
        return [format $format [dict get $result $corner $key]]
    }
    return undecided
}

proc sweep::table {results chosen twin command} {
    set lines [list ".. generated by bench/sweep.tcl from spec/mcml.tcl ($command); do not edit" ""]
    set header {point L W RBIAS R area {zeta (5b)} {zeta full} {zeta fit} delay overshoot {zeta (5b) cold} {zeta fit cold} {overshoot cold}}
    set units {{} um um {} kOhm um2 {} {} {} ps % {} {} %}
    set rows {}
    dict for {name result} $results {
        set sizes [dict get $result sizes]
        dict with sizes {}
        set mark [expr {$name eq $chosen ? "$name (chosen)" : $name}]
        set delay [expr {[dict exists $result tt delay_rise_ps] ? [format %.1f [delay [dict get $result tt]]] : "failed"}]
        lappend rows [list $mark $load_l $load_w "$rbias_segments x $rbias_w x $rbias_l" \
            [Cell $result tt rbias_kohm %.2f] [format %.1f [dict get $result area]] \
            [Cell $result tt zeta_5b %.2f] [Cell $result tt zeta_full %.2f] [Cell $result tt zeta_fit %.2f] \
            $delay [Cell $result tt overshoot_pct %.1f] \
            [Cell $result cold zeta_5b %.2f] [Cell $result cold zeta_fit %.2f] [Cell $result cold overshoot_pct %.1f]]
    }
    if {$twin ne ""} {
        set sizes [dict get $results $chosen sizes]
        lappend rows [list "$chosen, RBIAS shorted" [dict get $sizes load_l] [dict get $sizes load_w] short {} {} {} {} {} \
            [format %.1f [delay $twin]] [format %.1f [dict get $twin overshoot_pct]] {} {} {}]
    }

    set widths {}
    foreach column $header unit $units {
        lappend widths [string length [string trim "$column $unit"]]
    }
    foreach row $rows {
        set next {}
        foreach cell $row width $widths {
            lappend next [expr {max($width, [string length $cell])}]
        }
        set widths $next
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    lappend lines $rule
    lappend lines [Row [lmap column $header unit $units {string trim "$column $unit"}] $widths]
    lappend lines $rule
    foreach row $rows {
        lappend lines [Row $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]\n
}

proc sweep::Row {cells widths} {
    set text {}
    foreach cell $cells width $widths {
        lappend text [format %-${width}s $cell]
    }
    return [string trimright [join $text]]
}

proc sweep::main {lengths zetas out} {
    set spec [mcmlspec::load [file join $::root spec mcml.tcl]]

    # base point of each length, then the zeta points of all lengths at once
    set bases {}
    foreach length $lengths {
        set sizes [dict merge [drawn $length] [dict filter [sizing::rhigh_geometry 5000] key rbias_*]]
        lappend bases [format "l%03d_base" [expr {round($length * 100)}]] $sizes
    }
    set base [pool $bases]
    set variants {}
    foreach length $lengths {name sizes} $bases {
        lappend variants {*}[plan $length [dict get $base $name] $zetas]
    }
    set results [pool $variants]

    set chosen [choose $results [expr {100 * [dict get $spec overshoot_max]}] [dict get [variant::sizes {}] load_l]]
    set folder [file join $::root build sweep $chosen]
    set twin [twin $folder [file join $folder build extracted mcml_buf_1.spice]]
    set command "tclsh bench/sweep.tcl all {$lengths} {$zetas}"
    fileutil::writeFile $out [table $results $chosen $twin $command]
    return [list $chosen [dict get $results $chosen sizes]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $root char sizing.tcl]
    sizing::use [file join $root spec mcml.tcl]
    set arguments [lassign $argv command]
    if {[catch {
        switch -- $command {
            one {
                set result [sweep::one {*}$arguments]
            }
            all {
                lassign $arguments lengths zetas
                set result [sweep::main $lengths $zetas [file join $root doc sweep_table.rst]]
            }
            default {
                error "usage: tclsh bench/sweep.tcl one NAME SIZES ?TWIN? | all LENGTHS ZETAS"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $result
}
