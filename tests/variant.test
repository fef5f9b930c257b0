package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char variant.tcl]

set scratch [fileutil::maketempdir -prefix mcml-variant-]
set schematic [file join $root cells mcml_buf_1.spice]

proc Lines {text pattern} {
    set result {}
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {
            lappend result $line
        }
    }
    return $result
}

# schematic writer
test variant-defaults-match-cell {the defaults give cells/mcml_buf_1.spice exactly} -body {
    set written [variant::schematic [variant::sizes {}]]
    set drawn [fileutil::cat $schematic]
    expr {$written eq $drawn ? "same" : "written:\n$written\ncell:\n$drawn"}
} -result same

test variant-defaults-counted {the cell file holds two loads and the default chains} -body {
    set sizes [variant::sizes {}]
    list [llength [Lines [fileutil::cat $schematic] Xload_*]] \
        [llength [Lines [fileutil::cat $schematic] Xr_*]] [expr {2 * [dict get $sizes rbias_segments]}]
} -result {2 2 2}

test variant-one-segment {one segment runs from the gate straight to VCC} -body {
    set text [variant::schematic [variant::sizes {rbias_segments 1 rbias_w 1.0 rbias_l 0.5}]]
    list [Lines $text Xr_*] [Lines $text {\* rbias*}]
} -result {{{Xr_y1 gate_y VCC VSS rhigh w=1u l=0.5u b=0} {Xr_yn1 gate_yn VCC VSS rhigh w=1u l=0.5u b=0}} {{* rbias, one rhigh segment a side}}}

test variant-twelve-segments {twelve segments in series a side, ending on VCC} -body {
    set text [variant::schematic [variant::sizes {load_w 0.7 load_l 0.13 load_nf 1 rbias_l 5.5 rbias_segments 12}]]
    set chain [Lines $text Xr_y*]
    list [llength $chain] [lindex $chain 0] [lindex $chain 11] [lindex $chain 12] [lindex $chain end]
} -result {24 {Xr_y1 gate_y r_y1 VSS rhigh w=0.5u l=5.5u b=0} {Xr_y12 r_y11 VCC VSS rhigh w=0.5u l=5.5u b=0} {Xr_yn1 gate_yn r_yn1 VSS rhigh w=0.5u l=5.5u b=0} {Xr_yn12 r_yn11 VCC VSS rhigh w=0.5u l=5.5u b=0}}

test variant-load-fingers {the loads carry the whole width and ng} -body {
    Lines [variant::schematic [variant::sizes {load_w 2.8 load_l 0.52 load_nf 4}]] Xload_*
} -result {{Xload_y VCC gate_y Y VSS sg13_lv_nmos w=2.8u l=0.52u ng=4} {Xload_yn VCC gate_yn Y_N VSS sg13_lv_nmos w=2.8u l=0.52u ng=4}}

test variant-tail-fixed {the tail follows no size, and the bleeds and pair not the load's} -body {
    set small [Lines [variant::schematic [variant::sizes {load_w 0.3 load_l 0.13 load_nf 1}]] {X[tbp]*}]
    set large [Lines [variant::schematic [variant::sizes {load_w 12 load_l 1.0 load_nf 4}]] {X[tbp]*}]
    set wide [Lines [variant::schematic [variant::sizes {bleed_w 8 bleed_nf 4 pair_w 24 pair_nf 8}]] Xtail*]
    list [llength $small] [expr {$small eq $large}] $wide
} -result {5 1 {{Xtail tail VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10}}}

# the first sized buffer, on which the hand values below were worked
set first {load_w 1.12 load_l 0.26 load_nf 2 rbias_w 0.5 rbias_l 3.61 rbias_segments 1 bleed_w 2 bleed_nf 1 pair_w 8 pair_nf 4}

# each new size moves its own lines and no other
proc Changed {overrides} {
    global first
    set before [split [variant::schematic [variant::sizes $first]] \n]
    set after [split [variant::schematic [variant::sizes [dict merge $first $overrides]]] \n]
    set result {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend result $new
        }
    }
    return $result
}

set moves {
    {bleed_w 3 bleed_nf 2} {{Xbleed_y Y VBN VSS VSS sg13_lv_nmos w=3u l=0.5u ng=2} {Xbleed_yn Y_N VBN VSS VSS sg13_lv_nmos w=3u l=0.5u ng=2}}
    {bleed_w 1.5} {{Xbleed_y Y VBN VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1} {Xbleed_yn Y_N VBN VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1}}
    {bleed_nf 2} {{Xbleed_y Y VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2} {Xbleed_yn Y_N VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2}}
    {pair_w 12 pair_nf 6} {{Xpair_a Y_N A tail VSS sg13_lv_nmos w=12u l=0.13u ng=6} {Xpair_an Y A_N tail VSS sg13_lv_nmos w=12u l=0.13u ng=6}}
    {pair_w 10} {{Xpair_a Y_N A tail VSS sg13_lv_nmos w=10u l=0.13u ng=4} {Xpair_an Y A_N tail VSS sg13_lv_nmos w=10u l=0.13u ng=4}}
    {pair_w 6 pair_nf 2} {{Xpair_a Y_N A tail VSS sg13_lv_nmos w=6u l=0.13u ng=2} {Xpair_an Y A_N tail VSS sg13_lv_nmos w=6u l=0.13u ng=2}}
    {bleed_w 6 bleed_nf 4 pair_w 16 pair_nf 8} {{Xbleed_y Y VBN VSS VSS sg13_lv_nmos w=6u l=0.5u ng=4} {Xbleed_yn Y_N VBN VSS VSS sg13_lv_nmos w=6u l=0.5u ng=4} {Xpair_a Y_N A tail VSS sg13_lv_nmos w=16u l=0.13u ng=8} {Xpair_an Y A_N tail VSS sg13_lv_nmos w=16u l=0.13u ng=8}}
}
foreach {overrides lines} $moves {
    test variant-moves-[string map {{ } _} $overrides] "$overrides moves only its own lines" -body {
        Changed $overrides
    } -result $lines
}

test variant-schematic-missing-key {a sizes dict without every key fails} -body {
    variant::schematic [dict remove [variant::sizes {}] rbias_l]
} -returnCodes error -result {mcml_buf_1: size rbias_l is missing}

test variant-schematic-unknown-key {a sizes dict with a stray key fails} -body {
    variant::schematic [dict merge [variant::sizes {}] {rbias_m 2}]
} -returnCodes error -result {mcml_buf_1: unknown size rbias_m}

test variant-schematic-checked {the writer checks the ranges too} -body {
    variant::schematic [dict replace [variant::sizes {}] rbias_w 0.4]
} -returnCodes error -result {mcml_buf_1: rbias_w is 0.4, outside 0.5 to 2.0}

# overrides
test variant-sizes-defaults {no overrides give the defaults of the sizes file} -body {
    variant::sizes {}
} -result {load_w 2.28 load_l 0.66 load_nf 4 rbias_w 0.5 rbias_l 0.67 rbias_segments 1 bleed_w 4 bleed_nf 2 pair_w 8 pair_nf 4}

test variant-sizes-override {an override replaces one default} -body {
    dict get [variant::sizes {rbias_segments 6}] rbias_segments
} -result 6

test variant-sizes-unknown {an unknown key fails, naming it} -body {
    variant::sizes {load_w 1.1 rbias_ohms 2000}
} -returnCodes error -match glob -result {mcml_buf_1: unknown size rbias_ohms *}

test variant-sizes-garbled {overrides that are not a dict fail} -body {
    variant::sizes {load_w 1.1 rbias_l}
} -returnCodes error -result {mcml_buf_1: sizes are not a dict: load_w 1.1 rbias_l}

foreach value {abc -1 nan inf 1e3 0x10 {} {1 2}} {
    test variant-sizes-not-number-[string map {{ } _} $value] "rbias_l of '$value' fails" -body {
        variant::sizes [list rbias_l $value]
    } -returnCodes error -match glob -result {mcml_buf_1: rbias_l is *, not a plain number}
}
foreach key {bleed_w bleed_nf pair_w pair_nf} {
    foreach value {abc -2 nan 4e0 {}} {
        test variant-sizes-not-number-$key-[string map {{ } _} $value] "$key of '$value' fails" -body {
            variant::sizes [list $key $value]
        } -returnCodes error -match glob -result "mcml_buf_1: $key is *, not a plain number"
    }
}

# limits, each at the bound and just past it
set limits {
    load_w          {load_nf 1 load_w 0.3}   {load_nf 1 load_w 0.295}   {outside 0.3 to 12.0}
    load_w          {load_nf 4 load_w 12.0}  {load_nf 4 load_w 12.02}   {outside 0.3 to 12.0}
    load_l          {load_l 0.13}            {load_l 0.125}             {outside 0.13 to 1.0}
    load_l          {load_l 1.0}             {load_l 1.005}             {outside 0.13 to 1.0}
    load_nf         {load_nf 1 load_w 1.1}   {load_nf 0}                {outside 1 to 4}
    load_nf         {load_nf 4 load_w 1.2}   {load_nf 5}                {outside 1 to 4}
    rbias_w         {rbias_w 0.5}            {rbias_w 0.495}            {outside 0.5 to 2.0}
    rbias_w         {rbias_w 2.0}            {rbias_w 2.005}            {outside 0.5 to 2.0}
    rbias_l         {rbias_l 0.5}            {rbias_l 0.495}            {outside 0.5 to 5.75}
    rbias_l         {rbias_l 5.75}           {rbias_l 5.755}            {outside 0.5 to 5.75}
    rbias_segments  {rbias_segments 1}       {rbias_segments 0}         {outside 1 to 12}
    rbias_segments  {rbias_segments 12}      {rbias_segments 13}        {outside 1 to 12}
    bleed_w         {bleed_w 1.0}            {bleed_w 0.995}            {outside 1.0 to 8.0}
    bleed_w         {bleed_nf 4 bleed_w 8.0} {bleed_nf 4 bleed_w 8.005} {outside 1.0 to 8.0}
    bleed_nf        {bleed_nf 1}             {bleed_nf 0}               {outside 1 to 4}
    bleed_nf        {bleed_nf 4 bleed_w 4}   {bleed_nf 5 bleed_w 5}     {outside 1 to 4}
    pair_w          {pair_nf 2 pair_w 4.0}   {pair_nf 2 pair_w 3.995}   {outside 4.0 to 24.0}
    pair_w          {pair_nf 8 pair_w 24.0}  {pair_nf 8 pair_w 24.005}  {outside 4.0 to 24.0}
    pair_nf         {pair_nf 2 pair_w 4}     {pair_nf 1 pair_w 4}       {outside 2 to 8}
    pair_nf         {pair_nf 8 pair_w 16}    {pair_nf 9 pair_w 18}      {outside 2 to 8}
}
set index 0
foreach {key inside outside message} $limits {
    incr index
    test variant-limit-$index-inside "$inside is drawable" -body {
        dict get [variant::sizes [dict merge $first $inside]] $key
    } -result [dict get $inside $key]
    test variant-limit-$index-outside "$outside fails" -body {
        variant::sizes [dict merge $first $outside]
    } -returnCodes error -result "mcml_buf_1: $key is [dict get $outside $key], $message"
}

test variant-nf-three {three load fingers fail} -body {
    variant::sizes {load_nf 3 load_w 1.2}
} -returnCodes error -result {mcml_buf_1: load_nf is 3, not 1, 2 or 4}

test variant-segments-whole {a fraction of a segment fails} -body {
    variant::sizes {rbias_segments 2.5}
} -returnCodes error -result {mcml_buf_1: rbias_segments is 2.5, not a whole number}

test variant-bleed-fingers-whole {a fraction of a bleed finger fails} -body {
    variant::sizes {bleed_w 3 bleed_nf 1.5}
} -returnCodes error -result {mcml_buf_1: bleed_nf is 1.5, not a whole number}

test variant-pair-fingers-whole {pair fingers written as a decimal fail} -body {
    variant::sizes {pair_nf 4.0}
} -returnCodes error -result {mcml_buf_1: pair_nf is 4.0, not a whole number}

test variant-pair-fingers-odd {an odd count of pair fingers fails} -body {
    variant::sizes {pair_w 6 pair_nf 3}
} -returnCodes error -result {mcml_buf_1: pair_nf is 3, not 2, 4, 6 or 8}

test variant-pair-fingers-even {every even count of pair fingers is drawable} -body {
    lmap count {2 4 6 8} {dict get [variant::sizes [list pair_nf $count pair_w [expr {2 * $count}]]] pair_nf}
} -result {2 4 6 8}

test variant-finger-least {fingers of 0.3 um are drawable} -body {
    dict get [variant::sizes {load_w 1.2 load_nf 4}] load_w
} -result 1.2

test variant-finger-too-narrow {fingers under 0.3 um fail} -body {
    variant::sizes {load_w 1.18 load_nf 4}
} -returnCodes error -result {mcml_buf_1: load_w gives fingers of 0.295 um, outside 0.3 to 3.0}

test variant-finger-greatest {fingers of 3 um are drawable} -body {
    dict get [variant::sizes {load_w 6.0 load_nf 2}] load_w
} -result 6.0

test variant-finger-too-wide {fingers over 3 um fail} -body {
    variant::sizes {load_w 3.005 load_nf 1}
} -returnCodes error -result {mcml_buf_1: load_w gives fingers of 3.005 um, outside 0.3 to 3.0}

test variant-finger-grid {fingers off the 5 nm grid fail} -body {
    variant::sizes {load_w 1.005 load_nf 2}
} -returnCodes error -result {mcml_buf_1: load_w gives fingers of 0.5025 um, off the 0.01 um grid}

test variant-finger-generator-grid {fingers on the 5 nm grid but off the generator's 10 nm fail} -body {
    list [dict get [variant::sizes {load_w 1.02 load_nf 2}] load_w] [catch {variant::sizes {load_w 1.01 load_nf 2}} message] $message
} -result {1.02 1 {mcml_buf_1: load_w gives fingers of 0.505 um, off the 0.01 um grid}}

# bleed and pair fingers, each at its bounds and just past them
set fingers {
    bleed_w {bleed_nf 2 bleed_w 2.0}  {bleed_nf 2 bleed_w 1.99}   {fingers of 0.995 um, outside 1.0 to 2.0}
    bleed_w {bleed_nf 2 bleed_w 4.0}  {bleed_nf 1 bleed_w 2.005}  {fingers of 2.005 um, outside 1.0 to 2.0}
    pair_w  {pair_nf 4 pair_w 8.0}    {pair_nf 4 pair_w 7.98}     {fingers of 1.995 um, outside 2.0 to 3.0}
    pair_w  {pair_nf 4 pair_w 12.0}   {pair_nf 4 pair_w 12.02}    {fingers of 3.005 um, outside 2.0 to 3.0}
    bleed_w {bleed_nf 2 bleed_w 3.02} {bleed_nf 2 bleed_w 3.01}   {fingers of 1.505 um, off the 0.01 um grid}
    pair_w  {pair_nf 6 pair_w 13.5}   {pair_nf 6 pair_w 14.0}     {fingers of 2.3333333333333335 um, off the 0.01 um grid}
}
set index 0
foreach {key inside outside message} $fingers {
    incr index
    test variant-finger-$index-inside "$inside is drawable" -body {
        dict get [variant::sizes $inside] $key
    } -result [dict get $inside $key]
    test variant-finger-$index-outside "$outside fails" -body {
        variant::sizes $outside
    } -returnCodes error -result "mcml_buf_1: $key gives $message"
}

test variant-length-grid {a length off the 5 nm grid fails} -body {
    variant::sizes {rbias_l 2.001}
} -returnCodes error -result {mcml_buf_1: rbias_l is 2.001, off the 0.005 um grid}

# sizes file
test variant-sizes-file-missing {a missing sizes file fails} -setup {
    set saved $variant::file
    set variant::file [file join $scratch absent.sizes]
} -body {
    variant::sizes {}
} -cleanup {
    set variant::file $saved
} -returnCodes error -result "variant: cannot read [file join $scratch absent.sizes]"

test variant-schematic-file-missing {the writer fails without the sizes file too} -setup {
    set saved $variant::file
    set variant::file [file join $scratch absent.sizes]
} -body {
    variant::schematic {load_w 1.1 load_l 0.26 load_nf 2 rbias_w 0.5 rbias_l 2.0 rbias_segments 2}
} -cleanup {
    set variant::file $saved
} -returnCodes error -result "variant: cannot read [file join $scratch absent.sizes]"

test variant-sizes-file-garbled {a sizes file that does not parse fails} -setup {
    set saved $variant::file
    set variant::file [file join $scratch garbled.sizes]
    fileutil::writeFile $variant::file "namespace eval mcml_buf_1 \{\n"
} -body {
    variant::sizes {}
} -cleanup {
    set variant::file $saved
    variant::sizes {}
} -returnCodes error -match glob -result {*missing close-brace*}

# layout script
proc Draw {sizes out} {
    global root env
    set magic [list magic -dnull -noconsole -rcfile \
        [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
    set saved [array get env MCML_*]
    set env(MCML_CELL) mcml_buf_1
    set env(MCML_SIZES) $sizes
    set env(MCML_OUT) $out
    set code [catch {exec {*}$magic [file join $root layout run.tcl] 2>@1} output]
    array unset env MCML_*
    array set env $saved
    return [list $code $output]
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

test variant-layout-unknown-key {the layout script stops on an unknown key, naming it} -body {
    lassign [Draw {rbias_ohms 2000} [file join $scratch unknown]] code output
    list $code [string match "*unknown size rbias_ohms*" $output] [file exists [file join $scratch unknown]]
} -result {1 1 0}

test variant-layout-out-of-range {the layout script stops on a size out of range, naming it} -body {
    lassign [Draw {rbias_l 5.8} [file join $scratch range]] code output
    list $code [string match "*rbias_l is 5.8, outside 0.5 to 5.75*" $output] [file exists [file join $scratch range]]
} -result {1 1 0}

test variant-layout-out-folder {a variant is written into MCML_OUT at its own width} -body {
    set out [file join $scratch narrow]
    lassign [Draw [dict merge $first {rbias_segments 1 rbias_l 1.0}] $out] code output
    set lef [fileutil::cat [file join $out lef mcml_buf_1.lef]]
    regexp {SIZE (\S+) BY (\S+)} $lef -> width height
    list $code [file exists [file join $out gds mcml_buf_1.gds]] [file exists [file join $out mag mcml_buf_1.mag]] \
        $width $height [expr {round($width / 0.48) * 0.48 == $width}]
} -result {0 1 1 16.320 7.560 1}

# signal pins of a drawn variant as name, centre and top
proc Pins {out} {
    set result {}
    set name {}
    foreach line [split [fileutil::cat [file join $out lef mcml_buf_1.lef]] \n] {
        if {[regexp {^\s*PIN (\S+)} $line -> name]} {
            continue
        }
        if {$name in {A A_N Y Y_N} && [regexp {RECT (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            if {[dict exists $result $name]} {
                error "pin $name has more than one shape"
            }
            dict set result $name [list [format %.3f [expr {($x1 + $x2) / 2.0}]] $y2]
        }
    }
    return $result
}

proc Uses {out} {
    set result {}
    foreach line [split [fileutil::cat [file join $out mag mcml_buf_1.mag]] \n] {
        if {[regexp {^use sg13_lv_nmos\S* +(\S+)} $line -> name]} {
            lappend result $name
        }
    }
    return [lsort $result]
}

proc Width {out} {
    if {![regexp {SIZE (\S+) BY} [fileutil::cat [file join $out lef mcml_buf_1.lef]] -> width]} {
        error "no SIZE in the LEF of $out"
    }
    return $width
}

# the outputs and inputs of a variant sit on tracks, each mirrored about the centre
proc Placed {out} {
    set width [Width $out]
    set pins [Pins $out]
    set result {}
    dict for {name place} $pins {
        set x [lindex $place 0]
        set steps [expr {$x / 0.48}]
        if {abs($steps - round($steps)) > 1e-6} {
            lappend result "$name off track at $x"
        }
    }
    foreach {left right} {Y_N Y A A_N} {
        set sum [expr {[lindex [dict get $pins $left] 0] + [lindex [dict get $pins $right] 0]}]
        if {abs($sum - $width) > 1e-6} {
            lappend result "$left and $right not mirrored"
        }
    }
    return $result
}

test variant-layout-bleed-shared {bleeds as wide as a tail finger widen the tail's device} -body {
    set out [file join $scratch shared]
    lassign [Draw [dict merge $first {bleed_w 4 bleed_nf 2}] $out] code output
    list $code [Width $out] [Uses $out] [Placed $out]
} -result {0 18.240 {load_y load_yn pair_a pair_an tail} {}}

test variant-layout-bleed-own {narrower bleeds are devices of their own beside the tail} -body {
    set out [file join $scratch own]
    lassign [Draw [dict merge $first {bleed_w 3 bleed_nf 2}] $out] code output
    list $code [Width $out] [Uses $out] [Placed $out] [dict get [Pins $out] Y_N]
} -result {0 19.200 {bleed_y bleed_yn load_y load_yn pair_a pair_an tail} {} {3.840 6.900}}

test variant-layout-bleed-narrowest {bleeds of 1 um fingers draw, in four fingers} -body {
    set out [file join $scratch narrowest]
    lassign [Draw [dict merge $first {bleed_w 4 bleed_nf 4}] $out] code output
    list $code [Width $out] [Placed $out]
} -result {0 23.040 {}}

test variant-layout-pair-wide {a pair of 3 um fingers raises the inputs and keeps the width} -body {
    set out [file join $scratch wide]
    lassign [Draw [dict merge $first {pair_w 24 pair_nf 8}] $out] code output
    set pins [Pins $out]
    list $code [Width $out] [Placed $out] [dict get $pins A] [dict get $pins A_N]
} -result {0 16.320 {} {5.280 6.920} {11.040 6.920}}

test variant-layout-pair-odd {the layout script stops on an odd count of pair fingers} -body {
    lassign [Draw {pair_w 6 pair_nf 3} [file join $scratch odd]] code output
    list $code [string match "*pair_nf is 3, not 2, 4, 6 or 8*" $output] [file exists [file join $scratch odd]]
} -result {1 1 0}

test variant-layout-pins-missing {a variant folder without its LEF fails the pin reader} -body {
    Placed [file join $scratch absent]
} -returnCodes error -match glob -result {Cannot read file *}

test variant-layout-pins-garbled {a LEF without its output pin fails the pin reader} -setup {
    set out [file join $scratch garbled]
    file mkdir [file join $out lef]
    fileutil::writeFile [file join $out lef mcml_buf_1.lef] \
        "MACRO mcml_buf_1\n  SIZE 16.320 BY 7.560 ;\n  PIN A\n        RECT 2.780 4.800 2.980 5.920 ;\nEND mcml_buf_1\n"
} -body {
    Placed $out
} -returnCodes error -result {key "Y_N" not known in dictionary}

test variant-layout-pins-off-track {a pin off its track and out of mirror is reported} -setup {
    set out [file join $scratch shifted]
    file mkdir [file join $out lef]
    set pins {A {2.780 2.980} A_N {13.340 13.540} Y {15.260 15.460} Y_N {0.900 1.100}}
    set text "MACRO mcml_buf_1\n  SIZE 16.320 BY 7.560 ;\n"
    dict for {name edges} $pins {
        append text "  PIN $name\n        RECT [lindex $edges 0] 1.300 [lindex $edges 1] 6.900 ;\n"
    }
    fileutil::writeFile [file join $out lef mcml_buf_1.lef] $text
} -body {
    Placed $out
} -result {{Y_N off track at 1.000} {Y_N and Y not mirrored}}

file delete -force $scratch
cleanupTests
