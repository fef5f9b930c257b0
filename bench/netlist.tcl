namespace eval netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # chain of like cells: stages read, share of the next stage's swing that counts
    # as settled, and the first input's high level under VCC (the library's A level)
    variable stages 8
    variable settle 0.002
    variable drive 0.61
}

# mos devices of one subcircuit: name -> {drain gate source bulk}
proc netlist::mos {path cell} {
    set devices [dict create]
    dict for {name element} [elements $path $cell] {
        lassign $element kind nodes model
        if {$model eq "sg13_lv_nmos" && [llength $nodes] == 4} {
            dict set devices $name $nodes
        }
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
    set tail_vdsat {}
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
        foreach name [dict get $roles tail] {
            lappend tail_vdsat [device $values $state $name vdss]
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
        tail_vdsat_mv [expr {1e3 * [tcl::mathfunc::max {*}$tail_vdsat]}] \
        pair_margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$pair_margin]}] \
        tail_margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$tail_margin]}] \
        vmax [tcl::mathfunc::max {*}$vmax]]
}

# every element of one subcircuit: name -> {kind nodes model params}
# where kind is mos, res, cap or other
proc netlist::elements {path cell} {
    set text [Text $path]
    regsub -all {\n\+} $text " " text

    set inside 0
    set found 0
    set elements [dict create]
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
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        set name [lindex $words 0]
        switch -- [string index $first 0] {
            c {
                if {[llength $words] < 4} {
                    error "netlist: capacitor $name has no value: $line"
                }
                set value [Value [lindex $words 3]]
                dict set elements $name [list cap [lrange $words 1 2] {} $value]
            }
            x {
                set model {}
                set at 0
                for {set i 1} {$i < [llength $words]} {incr i} {
                    if {[string match *=* [lindex $words $i]]} {
                        break
                    }
                    set at $i
                }
                set model [lindex $words $at]
                set nodes [lrange $words 1 [expr {$at - 1}]]
                set params {}
                foreach pair [lrange $words [expr {$at + 1}] end] {
                    if {![regexp {^([^=]+)=(.+)$} $pair -> key value]} {
                        error "netlist: unparsed parameter of $name: $pair"
                    }
                    dict set params [string tolower $key] $value
                }
                set kind [switch -glob -- $model {
                    sg13_lv_nmos - sg13_lv_pmos {format mos}
                    rhigh - rppd - rsil {format res}
                    default {format other}
                }]
                dict set elements $name [list $kind $nodes $model $params]
            }
            default {
                dict set elements $name [list other [lrange $words 1 end] {} {}]
            }
        }
    }
    if {$found != 1} {
        error "netlist: $path holds $found subcircuits named $cell"
    }
    return $elements
}

# spice number with an optional scale suffix
proc netlist::Value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "netlist: value is not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# the active-inductor load of one output: load devices, gate net and the
# rbias chain from the gate to VCC, in order
proc netlist::load {elements output} {
    set loads {}
    set gates {}
    dict for {name element} $elements {
        lassign $element kind nodes
        if {$kind ne "mos"} {
            continue
        }
        lassign $nodes drain gate source
        if {[lsort [list $drain $source]] eq [lsort [list VCC $output]]} {
            lappend loads $name
            lappend gates $gate
        }
    }
    set gates [lsort -unique $gates]
    if {[llength $loads] == 0} {
        error "netlist: no load between VCC and $output"
    }
    if {[llength $gates] != 1} {
        error "netlist: the loads of $output have gates [join $gates {, }], expected one net"
    }
    set gate [lindex $gates 0]

    set chain [dict get [chain $elements $gate VCC] names]
    return [dict create devices $loads gate $gate chain $chain]
}

# capacitors of the netlist between a node and every other node
proc netlist::coupling {elements node} {
    set result [dict create]
    dict for {name element} $elements {
        lassign $element kind nodes model value
        if {$kind ne "cap"} {
            continue
        }
        lassign $nodes a b
        if {$a eq $node && $b ne $node} {
            dict incr result $b 0
            dict set result $b [expr {[dict get $result $b] + $value}]
        } elseif {$b eq $node && $a ne $node} {
            dict incr result $a 0
            dict set result $a [expr {[dict get $result $a] + $value}]
        }
    }
    return $result
}

# the netlist of the run and, for a cell it lacks, the extraction that make writes
proc netlist::includes {netlist cells} {
    set text [Text $netlist]
    set result [list $netlist]
    foreach cell $cells {
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
            continue
        }
        set path [file join $netlist::root build extracted $cell.spice]
        if {![file readable $path]} {
            error "netlist: $cell is neither in $netlist nor in $path"
        }
        lappend result $path
    }
    return $result
}

# VBN from the generator with an ideal reference and the largest load of the spec
proc netlist::generator {} {
    return [list "vref vref 0 {vref}" "vccbias vccbias 0 {vdd}" \
        "xbias vbn vref vccbias 0 mcml_bias_1" "cvbn vbn 0 {vbn_load}"]
}

# a chain of like cells behind ideal levels at the library's own swing, each
# stage on a supply of its own and loaded by the next; stage count + 1 is load only
proc netlist::row {cell vdd swing {count {}}} {
    variable stages
    variable drive
    if {$count eq ""} {
        set count $stages
    }
    set high [expr {$vdd - $drive}]
    set low [expr {$high - $swing}]
    set lines [list "vin s0 0 $high" "vinn s0n 0 $low"]
    for {set k 1} {$k <= $count + 1} {incr k} {
        set j [expr {$k - 1}]
        lappend lines "vcc$k vcc$k 0 {vdd}" "xs$k s$j s${j}n s$k s${k}n vbn vcc$k 0 $cell"
    }
    return [list $lines $high $low]
}

# first stage whose swing lies within the settling share of the next one's
proc netlist::settled {swings {share {}}} {
    variable settle
    if {$share eq ""} {
        set share $settle
    }
    if {[llength $swings] < 2} {
        error "netlist: [llength $swings] stage swings, at least two are needed"
    }
    foreach swing $swings {
        if {![string is double -strict $swing] || $swing <= 0} {
            error "netlist: a stage swing of $swing"
        }
    }
    for {set k 0} {$k < [llength $swings] - 1} {incr k} {
        set next [lindex $swings [expr {$k + 1}]]
        if {abs([lindex $swings $k] - $next) <= $share * $next} {
            return [expr {$k + 1}]
        }
    }
    error "netlist: the chain has not settled within [llength $swings] stages ([join $swings {, }])"
}

# the values of stage k under the names of a lone cell under test (xdut, y, y_n, vccdut)
proc netlist::stage {values k} {
    set result {}
    set map [list "@n.xs$k." "@n.xdut." "v(s${k}n)" "v(y_n)" "v(s$k)" "v(y)" \
        "v(xs$k.tail)" "v(xdut.tail)" "i(vcc$k)" "i(vccdut)"]
    dict for {state entries} $values {
        dict set result $state {}
        dict for {key value} $entries {
            set name [string map $map $key]
            if {$name ne $key || $key eq "v(vbn)"} {
                dict set result $state $name $value
            }
        }
    }
    return $result
}

# least swing of each stage over the two input states, from v(sk) and v(skn)
proc netlist::swings {values count} {
    set states [lsort [dict keys $values]]
    if {$states ne {0 1}} {
        error "netlist: states [join $states ,] in the log, expected 0 and 1"
    }
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        set least {}
        foreach state $states {
            set sign [expr {$state == 1 ? 1 : -1}]
            set swing [expr {$sign * ([lookup $values $state v(s$k)] - [lookup $values $state v(s${k}n)])}]
            if {$least eq "" || $swing < $least} {
                set least $swing
            }
        }
        lappend result $least
    }
    return $result
}

# a header as signoff writes it, for runs outside signoff
proc netlist::header {spec name path} {
    set corner [dict get $spec corners $name]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set load [expr {[dict get $spec vbn_cells_max] * [dict get $spec vbn_cell_cap]}]
    set f [open $path w]
    puts $f [join [list "* $name" \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vcc]" \
        ".param vref=[dict get $spec vref]" ".param vbn_load=$load"] \n]
    close $f
    return $path
}

proc netlist::Text {path} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# resistors in series from one net to another, of one model or of any:
# their names and the nets along the way
proc netlist::chain {elements from to {model {}}} {
    set names {}
    set nodes [list $from]
    set node $from
    while {$node ne $to} {
        set next {}
        dict for {name element} $elements {
            lassign $element kind ends type
            if {$kind ne "res" || ($model ne "" && $type ne $model) || $name in $names} {
                continue
            }
            lassign $ends a b
            if {$a eq $node} {
                lappend next [list $name $b]
            } elseif {$b eq $node} {
                lappend next [list $name $a]
            }
        }
        if {[llength $next] != 1} {
            error "netlist: the resistors from $from branch or end at $node ([llength $next] resistors)"
        }
        lassign [lindex $next 0] name node
        lappend names $name
        lappend nodes $node
    }
    return [dict create names $names nodes $nodes]
}

# environment of a signoff command, and one ngspice run in a folder
proc netlist::need {who name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$who: $name is not set"
    }
    return $::env($name)
}

proc netlist::spice {who folder deck log} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] \
        [file join $folder .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b $deck > $log 2> $log.err}]} {
            error "$who: ngspice failed on $deck, see [file join $folder $log.err]"
        }
    } finally {
        cd $here
    }
    set f [open [file join $folder $log]]
    set text [read $f]
    close $f
    return $text
}

# a bench run as a signoff command: what was measured before a failure is
# printed, and the run still fails
proc netlist::command {main figures argv} {
    set $figures {}
    set failed [catch {$main $argv} message]
    dict for {name value} [set $figures] {
        puts "$name = [format %.6g $value]"
    }
    if {$failed} {
        puts stderr $message
        return 1
    }
    return 0
}

# ports of a subcircuit line, continuation lines joined
proc netlist::ports {path cell} {
    set text [Text $path]
    regsub -all {\n\+} $text " " text
    set lines [regexp -all -inline -nocase -line "^\\s*\\.subckt\\s+$cell\\s.*$" $text]
    if {[llength $lines] != 1} {
        error "netlist: $path holds [llength $lines] subcircuits named $cell"
    }
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] {
        if {![string match *=* $word]} {
            lappend ports $word
        }
    }
    if {[llength $ports] == 0} {
        error "netlist: $cell in $path has no ports"
    }
    return $ports
}

# wrdata with one time column and a line of names: names and rows
proc netlist::wavefile {who path} {
    if {![file readable $path]} {
        error "$who: cannot read $path"
    }
    set names {}
    set rows {}
    set number 0
    foreach line [split [Text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$names eq ""} {
            if {[string tolower [lindex $words 0]] ne "time" || [llength $words] < 2} {
                error "$who: $path line $number is no line of names: $line"
            }
            set names [string tolower $words]
            continue
        }
        if {[llength $words] != [llength $names]} {
            error "$who: $path line $number has [llength $words] numbers, expected [llength $names]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "$who: $path line $number: $word is not a number"
            }
        }
        if {[llength $rows] && [lindex $words 0] <= [lindex $rows end 0]} {
            error "$who: $path line $number: time [lindex $words 0] does not increase"
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "$who: $path holds [llength $rows] rows"
    }
    return [dict create names $names rows $rows]
}
