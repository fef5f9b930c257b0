package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root char sizing.tcl]
source $script

set spec [file join $root spec mcml.tcl]
set scratch [fileutil::maketempdir -prefix mcml-sizing-]
set models [file join [sizing::Pdk] ihp-sg13g2 libs.tech ngspice models]
file copy [file join [sizing::Pdk] ihp-sg13g2 libs.tech ngspice .spiceinit] $scratch
set ::env(PDK) ihp-sg13g2
set ::env(PDK_ROOT) [sizing::Pdk]

proc Within {actual expected tolerance} {
    if {abs($actual / $expected - 1) <= $tolerance} {
        return ok
    }
    return "$actual is not within [expr {100 * $tolerance}] % of $expected"
}

# own decks, apart from the script's runner
proc Ngspice {name lines} {
    global scratch
    fileutil::writeFile [file join $scratch $name.sp] [join $lines \n]\n
    set here [pwd]
    cd $scratch
    try {
        exec ngspice -b $name.sp 2> $name.err
    } finally {
        cd $here
    }
}

proc Value {log key} {
    if {![regexp -line "^[string map {( \\( ) \\) . \\.} $key] = (\\S+)\\s*$" $log -> value]} {
        error "$key not in the log"
    }
    return $value
}

# gate capacitance ratio from a fresh balanced point; a zeta out of reach fails the rule
proc Ratio {length} {
    dict unset sizing::memo [list point $length]
    if {[catch {sizing::gate_ratio $length} ratio options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "SIZING"} {
            return -options $options $ratio
        }
        return Inf
    }
    return $ratio
}

# full form of (3), (5b), (5c) and (7) against hand values

test sizing-form-1 {with Cg0 = 0 and Cgs = CL / 1000 the full form gives (7)} -body {
    set full [sizing::conductance 0.7 344e-6 2e-15 0 2e-12]
    Within $full [sizing::plain 0.7 344e-6 2e-15 0 2e-12] 0.01
} -result ok

test sizing-form-2 {a zeta just below the least reachable fails with the least, 0.6915 by hand} -body {
    sizing::conductance 0.68 344e-6 2.32e-15 2.0e-15 36.7e-15
} -returnCodes error -result "sizing: zeta 0.68 is below the least this load can reach (0.692)"

test sizing-form-3 {a zeta just above the least gives a G whose full-form zeta is the target} -body {
    set g [sizing::conductance 0.70 344e-6 2.32e-15 2.0e-15 36.7e-15]
    Within [dict get [sizing::response $g 344e-6 2.32e-15 2.0e-15 36.7e-15] zeta] 0.70 1e-9
} -result ok

test sizing-form-4 {(5b) and (5c) at G 50 uS, gm 400 uS, Cgs + Cgd 4 fF, CL 40 fF} -body {
    set values [sizing::approximate 50e-6 400e-6 3e-15 1e-15 40e-15]
    list [format %.5f [dict get $values zeta]] [format %.5g [dict get $values wn]]
} -result {0.55902 1.118e+10}

# least and greatest, in both orders

test sizing-pick-1 {least passing length, ascending and descending} -body {
    list [sizing::least_passing {0.20 0 0.30 1 0.40 1}] [sizing::least_passing {0.40 1 0.30 1 0.20 0}]
} -result {0.30 0.30}

test sizing-pick-2 {greatest passing length, ascending and descending} -body {
    list [sizing::greatest_passing {0.20 1 0.30 1 0.40 0}] [sizing::greatest_passing {0.40 0 0.30 1 0.20 1}]
} -result {0.30 0.30}

test sizing-pick-3 {no passing length gives none} -body {
    sizing::least_passing {0.20 0 0.30 0}
} -result {}

# logs and inputs

set good "Circuit: x\n@@figures\nv(a) = 1.000000e+00\n@n.xl1.nsg13_lv_nmos\[vth\] = 4.4e-01\nNote: Simulation executed from .control section\n"

test sizing-log-1 {a well-formed log is read} -body {
    set values [sizing::Parse $good {v(a) @n.xl1.nsg13_lv_nmos[vth]}]
    list [dict get $values v(a)] [dict get $values {@n.xl1.nsg13_lv_nmos[vth]}]
} -result {1.000000e+00 4.4e-01}

test sizing-log-2 {a figure missing from the log fails} -body {
    sizing::Parse $good {v(a) v(b)}
} -returnCodes error -result "sizing: log: v(b) missing from the log"

test sizing-log-3 {nan, a cut line and a doubled figure fail} -body {
    set results {}
    foreach text {
        "@@figures\nv(a) = nan\n"
        "@@figures\nv(a) =\n"
        "@@figures\nv(a) = 1.0\nv(a) = 1.0\n"
        "v(a) = 1.0\n"
    } {
        lappend results [catch {sizing::Parse [subst -nocommands -novariables $text] v(a)}]
    }
    set results
} -result {1 1 1 1}

test sizing-log-4 {ngspice that prints no such vector fails} -body {
    sizing::use $spec
    sizing::Spice broken {"v1 a 0 1" "r1 a 0 1k"} op {v(a) v(nothere)}
} -returnCodes error -match glob -result "*v(nothere) missing from the log"

test sizing-spec-1 {a missing spec file fails} -body {
    exec tclsh $script [file join $scratch nospec.tcl]
} -returnCodes error -match glob -result "*cannot read the file*"

test sizing-spec-2 {an unknown option fails} -body {
    exec tclsh $script --tables x.rst
} -returnCodes error -match glob -result "*unexpected argument*"

# slow: ngspice, about 20 s in all, sharing one search of the length grid

# the point of the first sized buffer, swing 0.30 V, bleed 10 % in one 2 um finger
proc Earlier {} {
    global spec
    sizing::use $spec
    sizing::vary {swing 0.30 bleed_ratio 0.10} {Xbleed_y {w 2 l 0.5 ng 1} Xpair_a {w 8 l 0.13 ng 4}}
}

# at 0.38 um the bank's length dithers between 2.72 um and 2.73 um as Cb follows it
test sizing-slow-10 {a bank length that dithers by one grid step settles} -body {
    Earlier
    set bank [sizing::rbias 0.87 0.38]
    list [dict get $bank rbias_segments] [expr {[dict get $bank rbias_l] in {2.72 2.73}}]
} -result {1 1}

# at 0.15 um, swing 0.25 V and bleed 20 %, the bank's own capacitance moves the
# target across the boundary between one and two segments and back
test sizing-slow-11 {a bank that alternates between segment counts takes the one nearer the zeta asked for} -body {
    sizing::use $spec
    sizing::vary {swing 0.25 bleed_ratio 0.20} {Xbleed_y {w 4 l 0.5 ng 2} Xpair_a {w 8 l 0.13 ng 4}}
    set bank [sizing::rbias 0.94 0.15]
    set point [sizing::Point 0.15]
    set misses {}
    foreach count {1 2} {
        set geometry [sizing::rhigh_geometry [expr {$count * [dict get $bank resistance] / [dict get $bank rbias_segments]}]]
        set cg0 [expr {[dict get $point cgd] + [dict get $point cgb] + [dict get $geometry capacitance]}]
        set zeta [dict get [sizing::response [expr {1.0 / [dict get $geometry resistance]}] \
            [dict get $point gm] [dict get $point cgs] $cg0 [dict get $point cl]] zeta]
        lappend misses [expr {abs($zeta - 0.94)}]
    }
    set taken [lindex $misses [expr {[dict get $bank rbias_segments] - 1}]]
    expr {$taken <= [tcl::mathfunc::min {*}$misses]}
} -result 1

test sizing-vary-key {a key other than swing and bleed share fails} -body {
    sizing::use $spec
    sizing::vary {zeta 0.5}
} -returnCodes error -result "sizing: zeta cannot be varied, only swing and bleed_ratio"

test sizing-vary-garbled {a swing that is no number between 0 and 1 fails} -body {
    sizing::use $spec
    list [catch {sizing::vary {swing abc}}] [catch {sizing::vary {swing 1.2}}] [catch {sizing::vary {bleed_ratio 0}}]
} -result {1 1 1}

test sizing-vary-device {a device without its length fails} -body {
    sizing::use $spec
    sizing::vary {} {Xpair_a {w 8 ng 4}}
} -returnCodes error -result "sizing: Xpair_a needs a positive l"

test sizing-slow-1 {the length search and the report run on the committed spec} -body {
    sizing::use $spec
    set result [sizing::report]
    set bounds [dict get $result bounds]
    set limit [expr {[sizing::Spec device_vmax] - [sizing::Spec high_margin]}]
    set drawn [dict get [sizing::Drawn Xload_y] l]
    list [expr {[dict get $result length] == $drawn}] [expr {$drawn <= [dict get $bounds lmax]}] \
        [expr {![dict get $bounds met] || $drawn >= [dict get $bounds lmin]}]
} -result {1 1 1}

test sizing-slow-2 {the committed table is the one the script writes} -body {
    expr {[sizing::document $result spec/mcml.tcl] eq [fileutil::cat [file join $root doc sizing_table.rst]]}
} -result 1

test sizing-slow-3 {the chosen load gives the swing within 5 % in its own operating point, half its width does not} -body {
    set iss [sizing::Spec tail_current]
    set ib [expr {[sizing::Spec bleed_ratio] * $iss}]
    set lines [list "swing check" ".lib $models/cornerMOSlv.lib mos_tt" ".temp 27" "vcc vcc 0 1.8"]
    foreach name {full half} width [list [dict get $result width] [expr {[dict get $result width] / 2.0}]] {
        set size "w=${width}u l=[dict get $result length]u ng=1"
        lappend lines "x${name}on vcc vcc ${name}on 0 sg13_lv_nmos $size" "i${name}on ${name}on 0 [expr {$iss + $ib}]" \
            "x${name}off vcc vcc ${name}off 0 sg13_lv_nmos $size" "i${name}off ${name}off 0 $ib"
    }
    lappend lines .control "set num_threads=1" op "print v(fullon) v(fulloff) v(halfon) v(halfoff)" .endc .end
    set log [Ngspice swing $lines]
    set swing [sizing::Spec swing]
    list [Within [expr {[Value $log v(fulloff)] - [Value $log v(fullon)]}] $swing 0.05] \
        [Within [expr {[Value $log v(halfoff)] - [Value $log v(halfon)]}] $swing 0.05]
} -match glob -result {ok {* is not within 5.0 % of 0.24}}

test sizing-slow-4 {the high level is within the bound at L_max and past it 0.01 um longer} -body {
    set lmax [dict get $bounds lmax]
    set longer [format %.2f [expr {$lmax + 0.01}]]
    set levels [sizing::HighLevels [list $lmax $longer]]
    list [expr {[dict get $levels $lmax high] <= $limit}] [expr {[dict get $levels $longer high] > $limit}]
} -result {1 1}

test sizing-slow-5 {the quarter rule holds at L_min and fails 0.01 um shorter, or fails at the longest searched} -body {
    set quarter [sizing::Spec gate_cap_ratio_max]
    set lmin [dict get $bounds lmin]
    if {$lmin eq ""} {
        set ratio [Ratio $sizing::longest]
        return [expr {$ratio > $quarter ? "ok" : "no L_min, yet $ratio at the longest length"}]
    }
    set shorter [format %.2f [expr {$lmin - 0.01}]]
    set at [Ratio $lmin]
    set below [Ratio $shorter]
    if {$at <= $quarter && $below > $quarter} {
        return ok
    }
    return "ratio $at at L_min and $below 0.01 um shorter"
} -result ok

test sizing-slow-6 {the chosen rhigh segments in series measure within 2 % of the asked value} -body {
    set geometry [sizing::rhigh_geometry 50e3]
    dict with geometry {}
    set lines [list "rhigh chain" ".lib $models/cornerRES.lib res_typ" ".temp 27" "vcc n0 0 1.8" "ir 0 n$rbias_segments dc 0 ac 1"]
    for {set i 1} {$i <= $rbias_segments} {incr i} {
        lappend lines "xr$i n$i n[expr {$i - 1}] 0 rhigh w=${rbias_w}u l=${rbias_l}u b=0"
    }
    lappend lines .control "set num_threads=1" "ac lin 1 1e3 1e3" "let r = real(v(n$rbias_segments))" "print r" .endc .end
    Within [Value [Ngspice chain $lines] r] 50e3 0.02
} -result ok

test sizing-slow-7 {one ohm past a whole 5.5 um segment takes a second segment} -body {
    set longest [dict get [sizing::Segment {{0.50 5.50}}] {0.50 5.50} r]
    list [dict get [sizing::rhigh_geometry $longest] rbias_segments] [dict get [sizing::rhigh_geometry [expr {$longest + 1}]] rbias_segments]
} -result {1 2}

test sizing-slow-8 {a value below one 2 um by 0.5 um segment fails} -body {
    sizing::rhigh_geometry 300 2.0
} -returnCodes error -match glob -result "*below one 2.00 um by 0.50 um rhigh segment"

test sizing-slow-9 {a value below one 0.5 um segment takes a wider one within 2 %} -body {
    set geometry [sizing::rhigh_geometry 1000]
    list [expr {[dict get $geometry rbias_w] > 0.5}] [Within [dict get $geometry resistance] 1000 0.02]
} -result {1 ok}

# the length and width grids include both ends
test sizing-grid-ends {a grid from 0.50 um to 0.55 um holds both ends} -body {
    sizing::Grid 0.50 0.55
} -result {0.50 0.51 0.52 0.53 0.54 0.55}

test sizing-grid-one {a grid from one value to itself holds that value} -body {
    sizing::Grid 0.66 0.66
} -result 0.66

# the bracket before the smooth RBIAS search tries one to sixty whole segments;
# the damping is a stand-in whose least lies at seven segments of 10 kOhm
test sizing-bracket-whole {the bracket lies at whole segment counts and finds the least} -setup {
    set saved $sizing::memo
    dict set sizing::memo [list point 9.99] {gm 1e-3 cgs 10e-15 cgd 1e-15 cgb 1e-15 cl 40e-15}
    dict set sizing::memo [list segment {0.50 5.50}] {r 10000.0 c 1e-15}
    rename sizing::Damping sizing::DampingDrawn
    rename sizing::rhigh_geometry sizing::GeometryDrawn
    set ::trials {}
    proc sizing::Damping {point logr} {
        lappend ::trials [expr {exp($logr)}]
        expr {($logr - log(70000.0)) ** 2 + 0.5}
    }
    proc sizing::rhigh_geometry {resistance args} {
        dict create resistance $resistance capacitance 1e-15
    }
} -body {
    set result [sizing::least_zeta 9.99]
    set counts [lmap r [lrange $::trials 0 59] {format %.6f [expr {$r / 10000.0}]}]
    list [lrange $counts 0 2] [lindex $counts end] [Within [dict get $result resistance] 70000 0.01]
} -cleanup {
    rename sizing::Damping {}
    rename sizing::rhigh_geometry {}
    rename sizing::DampingDrawn sizing::Damping
    rename sizing::GeometryDrawn sizing::rhigh_geometry
    set sizing::memo $saved
} -result {{1.000000 2.000000 3.000000} 60.000000 ok}

file delete -force $scratch $sizing::scratch
cleanupTests
