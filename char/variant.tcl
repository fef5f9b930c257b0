namespace eval variant {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable file [file join $root layout mcml_buf_1.sizes]
    variable counts {one two three four five six seven eight nine ten eleven twelve}
}

# the layout's defaults with a variant's overrides, checked against the drawable ranges
proc variant::sizes {overrides} {
    Load
    return [mcml_buf_1::merge $overrides]
}

proc variant::schematic {sizes} {
    variable counts
    Load
    mcml_buf_1::check $sizes
    dict with sizes {}

    set load "sg13_lv_nmos w=[Number $load_w]u l=[Number $load_l]u ng=$load_nf"
    set bleed "sg13_lv_nmos w=[Number $bleed_w]u l=0.5u ng=$bleed_nf"
    set pair "sg13_lv_nmos w=[Number $pair_w]u l=0.13u ng=$pair_nf"
    set segment "rhigh w=[Number $rbias_w]u l=[Number $rbias_l]u b=0"
    set count [lindex $counts [expr {$rbias_segments - 1}]]
    set noun [expr {$rbias_segments == 1 ? "segment" : "segments"}]

    set lines {}
    lappend lines "* mcml_buf_1: shunt-peaked MCML buffer, Y = A, Y_N = !A"
    lappend lines ".subckt mcml_buf_1 A A_N Y Y_N VBN VCC VSS"
    lappend lines ""
    lappend lines "* tail and bleeds"
    lappend lines "Xtail tail VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10"
    lappend lines "Xbleed_y Y VBN VSS VSS $bleed"
    lappend lines "Xbleed_yn Y_N VBN VSS VSS $bleed"
    lappend lines ""
    lappend lines "* pair"
    lappend lines "Xpair_a Y_N A tail VSS $pair"
    lappend lines "Xpair_an Y A_N tail VSS $pair"
    lappend lines ""
    lappend lines "* active-inductor loads"
    lappend lines "Xload_y VCC gate_y Y VSS $load"
    lappend lines "Xload_yn VCC gate_yn Y_N VSS $load"
    lappend lines ""
    lappend lines "* rbias, $count rhigh $noun a side"
    lappend lines {*}[rbias $segment $rbias_segments]
    lappend lines ".ends mcml_buf_1"
    return "[join $lines \n]\n"
}

# each load gate's chain of segments to VCC
proc variant::rbias {segment count} {
    set lines {}
    foreach side {y yn} {
        set from gate_$side
        for {set i 1} {$i <= $count} {incr i} {
            set to [expr {$i == $count ? "VCC" : "r_$side$i"}]
            lappend lines "Xr_$side$i $from $to VSS $segment"
            set from $to
        }
    }
    return $lines
}

proc variant::Load {} {
    variable file
    if {![file readable $file]} {
        error "variant: cannot read $file"
    }
    namespace eval :: [list source $file]
}

proc variant::Number {value} {
    return [format %g $value]
}

# tclsh char/variant.tcl ?KEY VALUE ...? prints the schematic of one variant
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {variant::schematic [variant::sizes $argv]} text]} {
        puts stderr $text
        exit 1
    }
    puts -nonewline $text
}
