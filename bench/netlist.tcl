namespace eval netlist {}

# mos devices of one subcircuit: name -> {drain gate source bulk}
proc netlist::mos {path cell} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text

    set inside 0
    set found 0
    set devices [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }
        if {[lsearch -exact $words sg13_lv_nmos] == 5} {
            dict set devices [lindex $words 0] [lrange $words 1 4]
        }
    }
    if {$found != 1} {
        error "netlist: $path holds $found subcircuits named $cell"
    }
    if {[dict size $devices] == 0} {
        error "netlist: $cell in $path has no sg13_lv_nmos"
    }
    return $devices
}

# roles by connection: loads touch VCC, pairs take an input gate,
# tail and bleed sit on VBN with the bleed draining an output
proc netlist::roles {devices} {
    set roles [dict create tail {} pair {} load {} bleed {}]
    dict for {name nodes} $devices {
        lassign $nodes drain gate source
        set ends [list $drain $source]
        if {"VCC" in $ends} {
            dict lappend roles load $name
        } elseif {$gate eq "VBN" && "VSS" in $ends} {
            set other [expr {$drain eq "VSS" ? $source : $drain}]
            if {$other in {Y Y_N Q Q_N}} {
                dict lappend roles bleed $name
            } else {
                dict lappend roles tail $name
            }
        } elseif {$gate in {A A_N B B_N S S_N D D_N G G_N CI CI_N}} {
            dict lappend roles pair $name
        } else {
            error "netlist: $name ($nodes) has no known role"
        }
    }
    return $roles
}

# "name = value" lines of ngspice, grouped under "state N" lines
proc netlist::readop {log} {
    set values [dict create]
    set state ""
    foreach line [split $log \n] {
        if {[regexp {^state (\S+)\s*$} $line -> state]} {
            continue
        }
        if {$state eq "" || ![string match "*=*" $line] || [string match "Doing analysis*" $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> key value]} {
            error "netlist: unparsed line in state $state: $line"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "netlist: value of $key in state $state is not a number: $value"
        }
        dict set values $state [string tolower $key] $value
    }
    if {[dict size $values] == 0} {
        error "netlist: no operating point in the log"
    }
    return $values
}

proc netlist::lookup {values state key} {
    if {![dict exists $values $state $key]} {
        error "netlist: $key missing in state $state"
    }
    return [dict get $values $state $key]
}

proc netlist::device {values state name field} {
    return [lookup $values $state "@n.xdut.[string tolower $name].nsg13_lv_nmos\[$field\]"]
}

proc netlist::figures {values devices roles} {
    set states [lsort [dict keys $values]]
    if {$states ne {0 1}} {
        error "netlist: states [join $states ,] in the log, expected 0 and 1"
    }

    set swing {}
    set tail_current {}
    set pair_margin {}
    set tail_margin {}
    set vmax {}
    foreach state $states {
        set y [lookup $values $state v(y)]
        set y_n [lookup $values $state v(y_n)]
        set sign [expr {$state == 1 ? 1 : -1}]
        lappend swing [expr {$sign * ($y - $y_n)}]

        set sum 0.0
        foreach name [dict get $roles tail] {
            set sum [expr {$sum + abs([device $values $state $name ids])}]
        }
        lappend tail_current $sum

        foreach role {pair tail} {
            foreach name [dict get $roles $role] {
                set vds [expr {abs([device $values $state $name vds])}]
                lappend ${role}_margin [expr {$vds - [device $values $state $name vdss]}]
            }
        }

        dict for {name nodes} $devices {
            set vds [device $values $state $name vds]
            set vgs [device $values $state $name vgs]
            lappend vmax [expr {abs($vds)}] [expr {abs($vgs)}] [expr {abs($vgs - $vds)}]
        }
    }

    return [dict create \
        swing [tcl::mathfunc::min {*}$swing] \
        tail_current_ua [expr {1e6 * [tcl::mathfunc::min {*}$tail_current]}] \
        tail_current_max_ua [expr {1e6 * [tcl::mathfunc::max {*}$tail_current]}] \
        supply_current_ua [expr {-1e6 * [lookup $values 1 i(vccdut)]}] \
        tail_node_v [lookup $values 1 v(xdut.tail)] \
        pair_margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$pair_margin]}] \
        tail_margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$tail_margin]}] \
        vmax [tcl::mathfunc::max {*}$vmax]]
}
