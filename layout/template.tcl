set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char spec.tcl]
set spec [mcmlspec::load [file join $root spec mcml.tcl]]

namespace eval template {
    variable width 0
    variable ports {}
}

proc template::value {key} {
    global spec
    return [dict get $spec $key]
}

proc template::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via cuts are centred on (x, y), with the end overlap along the wire
proc template::via1 {x y {horizontal 1}} {
    set cut 0.1
    rect via1 [expr {$x-$cut}] [expr {$y-$cut}] [expr {$x+$cut}] [expr {$y+$cut}]
    if {$horizontal} {
        rect metal1 [expr {$x-0.15}] [expr {$y-0.11}] [expr {$x+0.15}] [expr {$y+0.11}]
    } else {
        rect metal1 [expr {$x-0.11}] [expr {$y-0.15}] [expr {$x+0.11}] [expr {$y+0.15}]
    }
    rect metal2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
}

proc template::via2 {x y} {
    set cut 0.1
    rect via2 [expr {$x-$cut}] [expr {$y-$cut}] [expr {$x+$cut}] [expr {$y+$cut}]
    rect metal2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    rect metal3 [expr {$x-0.15}] [expr {$y-0.11}] [expr {$x+0.15}] [expr {$y+0.11}]
}

# metal1 to metal3, with enough metal2 to meet the minimum area
proc template::stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
}

proc template::start {name sites} {
    variable width
    variable ports {}
    random seed 20261219
    load $name -silent
    select top cell
    erase *
    return [size $sites]
}

# the width in whole sites, for a cell whose extent is known only once it is drawn
proc template::size {sites} {
    variable width
    set width [expr {$sites * [value site_width]}]
    return $width
}

# a generated device with the lower left corner of its bounding box at (x, y)
proc template::device {kind name x y args} {
    set parameters [sg13g2::${kind}_defaults]
    foreach {key val} $args {
        dict set parameters $key $val
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name {*}$parameters
    select clear
}

proc template::terminal {name layer x1 y1 x2 y2} {
    variable ports
    dict lappend ports $name [list $layer $x1 $y1 $x2 $y2]
}

# rails, substrate strip and bias track, all across the full width
proc template::rails {} {
    variable width
    set height [value cell_height]
    set half [expr {[value rail_width] / 2.0}]

    # one contact in the middle of every site, so that the strips of two rows that share
    # this edge line up whatever the cells and their flips
    rect ptap 0 -0.15 $width 0.15
    set site [value site_width]
    for {set k 0} {$k < round($width / $site)} {incr k} {
        set x [expr {($k + 0.5) * $site}]
        rect ptapc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
    }
    rect metal1 0 -$half $width $half
    rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    terminal VSS metal1 0 -$half $width $half
    terminal VCC metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    set y [value vbn_y]
    set w [expr {[value vbn_width] / 2.0}]
    rect metal3 0 [expr {$y - $w}] $width [expr {$y + $w}]
    terminal VBN metal3 0 [expr {$y - $w}] $width [expr {$y + $w}]
}

# signal pin on a vertical metal2 track
proc template::pin {name track y1 y2} {
    set x [expr {$track * [value pin_pitch] + [value pin_offset]}]
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    terminal $name metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    return $x
}

proc template::finish {name order outdir {outputs {Y Y_N Q Q_N}}} {
    variable width
    variable ports
    set height [value cell_height]

    if {[lsort $order] ne [lsort [dict keys $ports]]} {
        error "template: $name has ports [dict keys $ports], expected $order"
    }
    set index 1
    foreach port $order {
        set use [expr {$port eq "VSS" ? "ground" : ($port eq "VCC" ? "power" : "signal")}]
        set class [expr {$port in $outputs ? "output" : ($port in {VCC VSS} ? "inout" : "input")}]
        foreach shape [dict get $ports $port] {
            lassign $shape layer x1 y1 x2 y2
            box values ${x1}um ${y1}um ${x2}um ${y2}um
            label $port center $layer
            port make $index
            port use $use
            port class $class
        }
        incr index
    }

    select top cell
    property FIXED_BBOX "0 0 $width $height"
    property LEFsite [value site_name]
    property LEFclass "CORE"
    property LEFsymmetry "X Y"

    file mkdir [file join $outdir mag] [file join $outdir gds] [file join $outdir lef]
    cd [file join $outdir mag]
    writeall force
    gds write [file join $outdir gds $name.gds]
    lef write [file join $outdir lef $name.lef] -hide
}

# build/, or the folder that MCML_OUT names for a variant
proc template::outdir {name} {
    global env root
    if {![info exists env(MCML_OUT)]} {
        return [file join $root build]
    }
    if {[string trim $env(MCML_OUT)] eq ""} {
        error "$name: MCML_OUT is set but empty"
    }
    return [file normalize $env(MCML_OUT)]
}

# least number of whole sites that covers a length
proc template::sites {length} {
    set site [value site_width]
    return [expr {int(ceil($length / $site - 1e-6))}]
}

# rounded to the 5 nm manufacturing grid
proc template::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}
