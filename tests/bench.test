package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench netlist.tcl]

set cases [file join $root tests cases]
set extracted [file join $root build extracted mcml_buf_1.spice]
set scratch [fileutil::maketempdir -prefix mcml-bench-]

# square-law swing of the load pair at tt, 27 C
# operating point of the extracted buffer with VBN at 0.389 V, all four load fingers,
# where the cell's own swing is the specification's
# beta is the mean of gm / (VGS - VT) and 2 ID / (VGS - VT)^2 of the on load
set hand {
    beta        1.010e-3
    vt_on       0.3665
    vt_off      0.3872
    current_on  121.6e-6
    current_off 26.09e-6
    swing       0.2427
}

proc Netlist {label text} {
    global scratch
    set path [file join $scratch $label.spice]
    fileutil::writeFile $path $text
    return $path
}

proc Within {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}

proc Rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.6g $value]
    }
    return $result
}

# netlist reading
set mixed {* two cells and stray devices
.subckt mcml_inv_1 A Y VBN VCC VSS
Xother Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends mcml_inv_1
.subckt mcml_buf_1 A A_N Y Y_N VBN VCC VSS
* tail
Xtail tail VBN VSS VSS sg13_lv_nmos
+ w=20u l=0.5u ng=10
Xpair_a Y_N A tail
+ VSS sg13_lv_nmos w=8u l=0.13u ng=4
Xr_y1 gate_y VCC VSS rhigh w=0.5u l=5.8u b=0
C1 Y VSS 1f
R1 Y Y_N 1k
Xload_y VCC gate_y Y VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
.ends mcml_buf_1
.subckt mcml_buf_2 A A_N Y Y_N VBN VCC VSS
Xwide tail VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=20
.ends mcml_buf_2
}

test bench-mos-reads {only the named cell's nmos devices, continuations joined} -body {
    netlist::mos [Netlist mixed $mixed] mcml_buf_1
} -result {Xtail {tail VBN VSS VSS} Xpair_a {Y_N A tail VSS} Xload_y {VCC gate_y Y VSS}}

test bench-mos-other-cell {another cell of the same file} -body {
    netlist::mos [Netlist mixed $mixed] mcml_inv_1
} -result {Xother {Y A VSS VSS}}

test bench-mos-missing-file {a missing file fails} -body {
    netlist::mos [file join $scratch absent.spice] mcml_buf_1
} -returnCodes error -result "netlist: cannot read [file join $scratch absent.spice]"

test bench-mos-absent-cell {a cell not in the file fails} -body {
    netlist::mos [Netlist mixed $mixed] mcml_xor_1
} -returnCodes error -result "netlist: [file join $scratch mixed.spice] holds 0 subcircuits named mcml_xor_1"

test bench-mos-twice {a cell defined twice fails} -body {
    set again ".subckt mcml_buf_1 A A_N Y Y_N VBN VCC VSS\nXtail tail VBN VSS VSS sg13_lv_nmos\n.ends mcml_buf_1\n"
    netlist::mos [Netlist twice $mixed$again] mcml_buf_1
} -returnCodes error -result "netlist: [file join $scratch twice.spice] holds 2 subcircuits named mcml_buf_1"

test bench-mos-no-nmos {a cell without sg13_lv_nmos fails} -body {
    set text ".subckt mcml_rbias A B VSS\nXr1 A B VSS rhigh w=0.5u l=5.8u b=0\n.ends mcml_rbias\n"
    netlist::mos [Netlist resistors $text] mcml_rbias
} -returnCodes error -result "netlist: mcml_rbias in [file join $scratch resistors.spice] has no sg13_lv_nmos"

# device roles
proc Role {nodes} {
    set roles [netlist::roles [dict create Xone $nodes]]
    dict for {role names} $roles {
        if {"Xone" in $names} {
            return $role
        }
    }
    return none
}

set connections {
    load_source_output   {VCC gate_y Y VSS}     load
    load_drain_output    {Y gate_y VCC VSS}     load
    bleed_drain_output   {Y VBN VSS VSS}        bleed
    bleed_source_output  {VSS VBN Y_N VSS}      bleed
    tail_drain_inner     {tail VBN VSS VSS}     tail
    tail_source_inner    {VSS VBN tail VSS}     tail
    pair_drain_output    {Y_N A tail VSS}       pair
    pair_source_output   {tail A_N Y VSS}       pair
    pair_select          {Y S tail VSS}         pair
}
foreach {label nodes role} $connections {
    test bench-roles-$label "$nodes is a $role" -body [list Role $nodes] -result $role
}

test bench-roles-unknown {a device of no known role fails} -body {
    netlist::roles {Xodd {Y gate_x tail VSS}}
} -returnCodes error -result {netlist: Xodd (Y gate_x tail VSS) has no known role}

# a device of nf fingers extracts as that many devices a side
test bench-roles-extracted {role counts of the extracted buffer} -body {
    source [file join $root char variant.tcl]
    set sizes [variant::sizes {}]
    set roles [netlist::roles [netlist::mos $extracted mcml_buf_1]]
    set counts [dict map {role names} $roles {llength $names}]
    foreach {role key} {load load_nf pair pair_nf bleed bleed_nf} {
        dict set counts $role [expr {[dict get $counts $role] / (2.0 * [dict get $sizes $key])}]
    }
    set counts
} -result {tail 10 pair 1.0 load 1.0 bleed 1.0}

# log parsing
set log {Circuit: dcop mcml_buf_1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
state 1
v(y) = 1.089538e+00
@n.xdut.x0.nsg13_lv_nmos[ids] = 2.504813e-05
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
state 0
V(Y) = 7.923763e-01
@n.xdut.x0.nsg13_lv_nmos[ids] = 5.380706e-08
Note: Simulation executed from .control section
}

test bench-readop-states {both states are read, chatter is skipped} -body {
    netlist::readop $log
} -result [list \
    1 [list v(y) 1.089538e+00 {@n.xdut.x0.nsg13_lv_nmos[ids]} 2.504813e-05] \
    0 [list v(y) 7.923763e-01 {@n.xdut.x0.nsg13_lv_nmos[ids]} 5.380706e-08]]

set garbled {
    two_words      {v(a) -i(b) = 1.0}   {netlist: unparsed line in state 1: v(a) -i(b) = 1.0}
    open_exponent  {v(a) = 1.0e}        {netlist: value of v(a) in state 1 is not a number: 1.0e}
    no_value       {v(a) = }            {netlist: unparsed line in state 1: v(a) = }
    text_value     {v(a) = low}         {netlist: value of v(a) in state 1 is not a number: low}
}
foreach {label line message} $garbled {
    test bench-readop-$label "a line \"$line\" fails" \
        -body [list netlist::readop "state 1\nv(y) = 1.0\n$line\n"] \
        -returnCodes error -result $message
}

# a diverged operating point can print nan
test bench-readop-nan {a value of nan fails} -body {
    netlist::readop "state 1\nv(y) = nan\n"
} -returnCodes error -result {netlist: value of v(y) in state 1 is not a number: nan}

test bench-readop-inf {a value of inf fails} -body {
    netlist::readop "state 1\nv(y) = inf\n"
} -returnCodes error -result {netlist: value of v(y) in state 1 is not a number: inf}

test bench-readop-bare-equals {a line ending at the equals sign fails} -body {
    netlist::readop "state 1\nv(y) = 1.0\nv(y_n) =\n"
} -returnCodes error -result {netlist: unparsed line in state 1: v(y_n) =}

test bench-readop-no-state {values before any state line fail} -body {
    netlist::readop "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nv(y) = 1.0\n"
} -returnCodes error -result {netlist: no operating point in the log}

test bench-readop-empty {an empty log fails} -body {
    netlist::readop ""
} -returnCodes error -result {netlist: no operating point in the log}

# figures from hand values
set devices {
    Xtail  {tail VBN VSS VSS}
    Xpair  {Y_N A tail VSS}
    Xload  {VCC gate_y Y VSS}
    Xbleed {Y VBN VSS VSS}
}
set roles {tail Xtail pair Xpair load Xload bleed Xbleed}

# device fields: ids vds vgs vdss
set base {
    1 {
        v(y) 1.10 v(y_n) 0.80 v(xdut.tail) 0.45 i(vccdut) -120e-6
        Xtail  {100e-6 0.45 0.40 0.15}
        Xpair  {90e-6 0.35 0.65 0.17}
        Xload  {110e-6 0.70 0.70 0.25}
        Xbleed {10e-6 1.10 0.40 0.15}
    }
    0 {
        v(y) 0.79 v(y_n) 1.10 v(xdut.tail) 0.46 i(vccdut) -121e-6
        Xtail  {101e-6 0.46 0.40 0.15}
        Xpair  {1e-6 0.60 0.30 0.12}
        Xload  {20e-6 0.71 0.71 0.19}
        Xbleed {11e-6 0.79 0.40 0.15}
    }
}

proc Field {name field} {
    return "@n.xdut.[string tolower $name].nsg13_lv_nmos\[$field\]"
}

# edits of state, key, field and value, where - drops the key
proc Values {{edits {}} {table {}}} {
    if {$table eq ""} {
        set table $::base
    }
    set values {}
    dict for {state entries} $table {
        dict set values $state {}
        dict for {key value} $entries {
            if {[string match X* $key]} {
                foreach field {ids vds vgs vdss} number $value {
                    dict set values $state [Field $key $field] $number
                }
            } else {
                dict set values $state $key $value
            }
        }
    }
    foreach {state key field value} $edits {
        if {[string match X* $key]} {
            set key [Field $key $field]
        }
        if {$value eq "-"} {
            dict unset values $state $key
        } else {
            dict set values $state $key $value
        }
    }
    return $values
}

proc Figures {{edits {}}} {
    Rounded [netlist::figures [Values $edits] $::devices $::roles]
}

test bench-figures-hand {every figure of the hand values} -body {
    Figures
} -result {swing 0.3 tail_current_ua 100 tail_current_max_ua 101 supply_current_ua 120 tail_node_v 0.45 tail_vdsat_mv 150 pair_margin_mv 180 tail_margin_mv 300 vmax 1.1}

test bench-figures-swing-state1 {swing takes state 1 when it is smaller} -body {
    dict get [Figures] swing
} -result 0.3

test bench-figures-swing-state0 {swing takes state 0 when it is smaller} -body {
    dict get [Figures {0 v(y_n) {} 1.08}] swing
} -result 0.29

test bench-figures-swing-sense {a swing of the wrong sense comes out negative} -body {
    dict get [Figures {0 v(y) {} 1.10 0 v(y_n) {} 0.79}] swing
} -result -0.31

test bench-figures-margins-state0 {margins take state 0 when it is smaller} -body {
    set figures [Figures {0 Xpair vdss 0.50 0 Xtail vdss 0.20}]
    dict filter $figures key *margin_mv
} -result {pair_margin_mv 100 tail_margin_mv 260}

set vmax_cases {
    drain_source  {0 Xpair vds 1.30}                   1.3
    gate_source   {0 Xpair vgs 1.25}                   1.25
    gate_drain    {0 Xpair vgs 0.70 0 Xpair vds -0.60} 1.3
    negative_vds  {1 Xload vds -1.40 1 Xload vgs -1.00} 1.4
    negative_vgs  {1 Xload vds -0.30 1 Xload vgs -1.35} 1.35
}
foreach {label edits vmax} $vmax_cases {
    test bench-figures-vmax-$label "vmax picks $label" \
        -body "dict get \[Figures [list $edits]\] vmax" \
        -result $vmax
}

# second tail finger with drain and source swapped
proc Fingers {ids vds vdss} {
    set devices [dict merge $::devices {Xtail2 {VSS VBN tail VSS}}]
    set roles [dict replace $::roles tail {Xtail Xtail2}]
    set table $::base
    foreach state {1 0} {
        dict set table $state Xtail2 [list $ids $vds -0.05 $vdss]
    }
    Rounded [netlist::figures [Values {} $table] $devices $roles]
}

test bench-figures-tail-vdsat-first {tail VDSAT takes the first finger when it is greatest} -body {
    dict get [Fingers -40e-6 -0.45 0.10] tail_vdsat_mv
} -result 150

test bench-figures-tail-vdsat-second {tail VDSAT takes the second finger when it is greatest} -body {
    dict get [Fingers -40e-6 -0.45 0.20] tail_vdsat_mv
} -result 200

test bench-figures-tail-vdsat-state0 {tail VDSAT takes state 0 when it is greatest} -body {
    dict get [Figures {0 Xtail vdss 0.17}] tail_vdsat_mv
} -result 170

test bench-figures-tail-sum {tail current sums |ids| of the fingers} -body {
    dict filter [Fingers -40e-6 -0.45 0.15] key tail_current*
} -result {tail_current_ua 140 tail_current_max_ua 141}

test bench-figures-tail-finger-first {tail margin takes the first finger when it is least} -body {
    dict get [Fingers -40e-6 -0.45 0.10] tail_margin_mv
} -result 300

test bench-figures-tail-finger-second {tail margin takes the second finger when it is least} -body {
    dict get [Fingers -40e-6 -0.45 0.20] tail_margin_mv
} -result 250

test bench-figures-missing-state {a missing state fails} -body {
    netlist::figures [dict remove [Values] 0] $devices $roles
} -returnCodes error -result {netlist: states 1 in the log, expected 0 and 1}

test bench-figures-third-state {a third state fails} -body {
    set values [Values]
    dict set values 2 [dict get $values 1]
    netlist::figures $values $devices $roles
} -returnCodes error -result {netlist: states 0,1,2 in the log, expected 0 and 1}

test bench-figures-missing-device {a missing device value fails} -body {
    netlist::figures [Values {0 Xpair vdss -}] $devices $roles
} -returnCodes error -result {netlist: @n.xdut.xpair.nsg13_lv_nmos[vdss] missing in state 0}

test bench-figures-missing-node {a missing node voltage fails} -body {
    netlist::figures [Values {1 v(y_n) {} -}] $devices $roles
} -returnCodes error -result {netlist: v(y_n) missing in state 1}

# the settled stage of a chain
test bench-settled-first {a chain that settles at once reads its first stage} -body {
    netlist::settled {0.2400 0.2401 0.2401}
} -result 1

test bench-settled-late {a chain that settles late reads the first stage within 0.2 % of the next} -body {
    netlist::settled {0.2496 0.2425 0.2419 0.2418 0.2418}
} -result 3

test bench-settled-edge {a step just past 0.2 % of the next swing is not settled, one just inside is} -body {
    list [catch {netlist::settled {0.24049 0.24}}] [netlist::settled {0.24047 0.24 0.24}]
} -result {1 1}

test bench-settled-rising {a chain that rises to its swing settles like one that falls} -body {
    netlist::settled {0.2300 0.2380 0.2399 0.2400}
} -result 3

test bench-settled-never {a chain that never settles fails} -body {
    netlist::settled {0.26 0.25 0.24 0.23 0.22}
} -returnCodes error -result {netlist: the chain has not settled within 5 stages (0.26, 0.25, 0.24, 0.23, 0.22)}

test bench-settled-one {a single stage cannot be judged} -body {
    netlist::settled {0.24}
} -returnCodes error -result {netlist: 1 stage swings, at least two are needed}

test bench-settled-garbled {a swing that is no number or not positive fails} -body {
    list [catch {netlist::settled {0.24 x 0.24}} one] $one [catch {netlist::settled {0.24 -0.24}} two] $two
} -result {1 {netlist: a stage swing of x} 1 {netlist: a stage swing of -0.24}}

test bench-swings-states {each stage takes the lesser swing of the two states, signed by the input} -body {
    netlist::swings {1 {v(s1) 1.20 v(s1n) 0.95 v(s2) 1.20 v(s2n) 0.96} 0 {v(s1) 0.96 v(s1n) 1.20 v(s2) 0.95 v(s2n) 1.20}} 2
} -result {0.24 0.24}

test bench-swings-sense {a stage of the wrong sense comes out negative} -body {
    netlist::swings {1 {v(s1) 0.95 v(s1n) 1.20} 0 {v(s1) 1.20 v(s1n) 0.95}} 1
} -result -0.25

test bench-swings-missing {a stage missing from the log fails} -body {
    netlist::swings {1 {v(s1) 1.20 v(s1n) 0.95} 0 {v(s1) 0.95 v(s1n) 1.20}} 2
} -returnCodes error -result {netlist: v(s2) missing in state 0}

test bench-stage-names {stage 2 is read under the names of a lone cell, other stages are dropped} -body {
    netlist::stage {1 {v(vbn) 0.4 v(s2) 1.2 v(s2n) 0.96 v(s12) 9 v(xs2.tail) 0.3 i(vcc2) -1e-4 i(vcc1) -2e-4
        @n.xs2.x1.nsg13_lv_nmos[ids] 1e-4 @n.xs1.x1.nsg13_lv_nmos[ids] 2e-4}} 2
} -result {1 {v(vbn) 0.4 v(y) 1.2 v(y_n) 0.96 v(xdut.tail) 0.3 i(vccdut) -1e-4 {@n.xdut.x1.nsg13_lv_nmos[ids]} 1e-4}}

test bench-row-levels {the chain's first stage is driven at the library's own swing below VCC} -body {
    lassign [netlist::row mcml_buf_1 1.8 0.24 2] lines high low
    list [format %.3f $high] [format %.3f $low] [llength $lines] [lindex $lines end]
} -result {1.190 0.950 8 {xs3 s2 s2n s3 s3n vbn vcc3 0 mcml_buf_1}}

# a fresh run of the bench at tt, 27 C on the netlist that make extracts
proc Real {} {
    global root extracted scratch real
    if {[info exists real]} {
        return $real
    }
    source [file join $root char spec.tcl]
    set spec [mcmlspec::load [file join $root spec mcml.tcl]]
    set corner [dict get $spec corners tt]
    set folder [file join $scratch real]
    file mkdir $folder
    set header [netlist::header $spec tt [file join $folder header.spice]]

    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $extracted \
        SIGNOFF_DIR $folder SIGNOFF_VDD [dict get $corner vcc]]
    try {
        set output [exec tclsh [file join $root bench dcop.tcl] mcml_buf_1 2>@1]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }

    set devices [netlist::mos $extracted mcml_buf_1]
    set roles [netlist::roles $devices]
    if {![regexp -line {^stage = (\d+)$} $output -> stage]} {
        error "bench: no settled stage in the output of the bench"
    }
    set values [netlist::stage [netlist::readop [fileutil::cat [file join $folder dcop.log]]] $stage]
    set real [list [dict get $roles tail] $values [netlist::figures $values $devices $roles]]
    return $real
}

test bench-real-tail-current {tail current against the supply less two bleeds of the spec's share} -body {
    lassign [Real] tail values figures
    set ratio [dict get [mcmlspec::load [file join $root spec mcml.tcl]] bleed_ratio]
    set expected [expr {[dict get $figures supply_current_ua] / (1 + 2 * $ratio)}]
    Within [dict get $figures tail_current_ua] $expected [expr {0.1 * $expected}]
} -result ok

test bench-real-swing {swing against the output voltages of both states} -body {
    lassign [Real] tail values figures
    set swing [dict get $figures swing]
    set high [expr {[dict get $values 1 v(y)] - [dict get $values 1 v(y_n)]}]
    set low [expr {[dict get $values 0 v(y_n)] - [dict get $values 0 v(y)]}]
    list [Within $swing $high 1e-3] [Within $swing $low 1e-3] [expr {$swing > 0}]
} -result {ok ok 1}

# a tail finger has its source on VSS, so its VDS is the tail node voltage
test bench-real-tail-margin {tail margin against the tail node voltage} -body {
    lassign [Real] tail values figures
    set least {}
    foreach state {0 1} {
        foreach name $tail {
            set vds [netlist::device $values $state $name vds]
            set vdsat [netlist::device $values $state $name vdss]
            set margin [expr {abs($vds) - $vdsat}]
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin $state $vdsat]
            }
        }
    }
    lassign $least margin state vdsat
    set node [expr {1e3 * [dict get $values $state v(xdut.tail)]}]
    Within [expr {[dict get $figures tail_margin_mv] + 1e3 * $vdsat}] $node 1.0
} -result ok

# the tail's drain swept at the servoed VBN, against its saturated line through
# 0.4 V and 0.5 V, which takes out the channel-length modulation: the current
# reaches 95 % of the line at 0.78 VDSAT in the square law and at 3 Ut in weak
# inversion, so VDSAT must lie between that reading and the reading over 0.776
test bench-real-tail-vdsat {tail VDSAT against a drain sweep of the tail alone} -body {
    global root scratch
    lassign [Real] tail values figures
    set folder [file join $scratch real]
    set lines [list "sweep" ".include [file join $folder header.spice]" \
        "vg g 0 [dict get $values 1 v(vbn)]" "vd d 0 0.6" \
        "xtail d g 0 0 sg13_lv_nmos w=20u l=0.5u ng=10" \
        .control "set num_threads=1" "dc vd 0 0.6 0.001" "let id = -i(vd)" \
        "meas dc high find id at=0.5" "meas dc low find id at=0.4" \
        "let ratio = id / (high - (high - low) / 0.1 * (0.5 - v(d)))" \
        "meas dc at95 when ratio=0.95" "echo state sweep" "print at95" .endc .end]
    fileutil::writeFile [file join $folder sweep.sp] [join $lines \n]\n
    set here [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    try {
        exec ngspice -b sweep.sp > sweep.log 2>@1
    } finally {
        cd $here
    }
    set at95 [netlist::lookup [netlist::readop [fileutil::cat [file join $folder sweep.log]]] sweep at95]
    set vdsat [expr {1e-3 * [dict get $figures tail_vdsat_mv]}]
    list [expr {$vdsat > $at95}] [expr {$vdsat < $at95 / 0.776}]
} -result {1 1}

test bench-hand-swing {square-law swing of the load pair} -body {
    dict with hand {
        set on [expr {$vt_on + sqrt(2 * $current_on / $beta)}]
        set off [expr {$vt_off + sqrt(2 * $current_off / $beta)}]
        Within [expr {$on - $off}] $swing 0.5e-3
    }
} -result ok

test bench-real-hand-swing {swing of the log against the square-law swing} -body {
    lassign [Real] tail values figures
    set swing [dict get $hand swing]
    Within [dict get $figures swing] $swing [expr {0.1 * $swing}]
} -result ok

# the bench command itself
proc Bench {environment args} {
    global root
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $environment
    set code [catch {exec tclsh [file join $root bench dcop.tcl] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code [lindex [split $output \n] 0]]
}

test bench-command-no-cell {the bench without a cell fails} -body {
    Bench {}
} -result {1 {usage: tclsh bench/dcop.tcl CELL}}

test bench-command-no-header {the bench outside signoff fails} -body {
    Bench {} mcml_buf_1
} -result {1 {dcop: SIGNOFF_HEADER is not set}}

test bench-command-no-netlist {a missing netlist fails} -body {
    Bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_DIR $scratch] mcml_buf_1
} -match glob -result {1 {netlist: cannot read *none.spice}}

file delete -force $scratch
cleanupTests
