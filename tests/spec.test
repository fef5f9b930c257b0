package require tcltest 2.5
package require fileutil
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char spec.tcl]

set scratch [fileutil::maketempdir -prefix mcml-spec-]
set committed [file join $root spec mcml.tcl]
file copy $committed [file join $scratch mcml.tcl]
set good [fileutil::cat [file join $scratch mcml.tcl]]

# case files
proc Case {label edits} {
    global good scratch
    set text $good
    foreach edit $edits {
        set text [Edit $text {*}$edit]
    }
    set path [file join $scratch $label.tcl]
    fileutil::writeFile $path $text
    return $path
}

proc Edit {text operation args} {
    if {$operation eq "line"} {
        return "$text[lindex $args 0]\n"
    }
    set result {}
    set hits 0
    foreach line [split $text \n] {
        set words {}
        if {[string is list $line]} {
            set words $line
        }
        lassign $words command name
        lassign $args target field value
        if {$name ne $target} {
            lappend result $line
            continue
        }
        switch -- $command/$operation {
            spec/key {
                set line [list spec $name $field [lindex $words 3]]
                incr hits
            }
            spec/unit {
                set line [list spec $name [lindex $words 2] $field]
                incr hits
            }
            spec/raw {
                set line $field
                incr hits
            }
            spec/drop {
                incr hits
                continue
            }
            corner/corner {
                set fields [lrange $words 2 end]
                dict set fields $field $value
                set line [list corner $name {*}$fields]
                incr hits
            }
            corner/dropfield {
                set fields [lrange $words 2 end]
                dict unset fields $field
                set line [list corner $name {*}$fields]
                incr hits
            }
            corner/dropcorner {
                incr hits
                continue
            }
        }
        lappend result $line
    }
    if {$hits != 1} {
        error "case edit \"$operation $args\" matched $hits lines"
    }
    return [join $result \n]
}

# verdicts
proc Verdict {path words} {
    if {![catch {mcmlspec::load $path} message]} {
        return loads
    }
    if {[string first "spec: $path" $message] != 0} {
        return "wrong start: $message"
    }
    foreach word $words {
        if {![regexp "\\m[string map {. \\.} $word]\\M" $message]} {
            return "does not name $word: $message"
        }
    }
    return "fails naming $words"
}

proc Check {label edits words} {
    Verdict [Case $label $edits] $words
}

# the committed specification
test spec-committed-loads {spec/mcml.tcl loads} -body {
    set spec [mcmlspec::load $committed]
    list [dict get $spec swing] [dict get $spec temperatures] [dict keys [dict get $spec corners]]
} -result {0.24 {-40 27 125 150} {tt ss ff}}

test spec-committed-corner {a corner holds its four fields in order} -body {
    set spec [mcmlspec::load $committed]
    dict get $spec corners ss
} -result {process ss res wcs vcc 1.71 temp 125}

test spec-committed-keys {every required key is returned} -body {
    set spec [mcmlspec::load $committed]
    set absent {}
    foreach {key type unit} $mcmlspec::keys {
        if {![dict exists $spec $key]} {
            lappend absent $key
        }
    }
    set absent
} -result {}

test spec-good-loads {an unedited copy loads} -body {
    Check good {} {}
} -result loads

# range cases
set ranges {
    vcc_min           {{key vcc_min 1.80}}                         vcc_min          {{key vcc_min 1.7999} {corner ss vcc 1.7999}}
    vcc_max           {{key vcc_max 1.80}}                         vcc_max          {{key vcc_max 1.8001} {corner ff vcc 1.8001}}
    vdd_min           {{key vdd_min 1.20}}                         vdd_min          {{key vdd_min 1.1999}}
    vdd_max           {{key vdd_max 1.20}}                         vdd_max          {{key vdd_max 1.2001}}
    swing_min         {{key swing_min 0.24}}                       swing_min        {{key swing_min 0.2399}}
    swing_max         {{key swing_max 0.2639} {key swing 0.264}}   swing_max        {{key swing_max 0.2641} {key swing 0.264}}
    swing_high        {{key swing 0.264}}                          swing_max        {{key swing 0.2639}}
    bleed_ratio_low   {{key bleed_ratio 0}}                        bleed_ratio      {{key bleed_ratio 0.0001}}
    bleed_ratio_high  {{key bleed_ratio 1}}                        bleed_ratio      {{key bleed_ratio 0.9999}}
    tail_current      {{key tail_current 0}}                       tail_current     {{key tail_current 1e-9}}
    tail_ratio_min_low  {{key tail_ratio_min 0}}                   tail_ratio_min   {{key tail_ratio_min 0.0001}}
    tail_ratio_min_high {{key tail_ratio_min 1}}                   tail_ratio_min   {{key tail_ratio_min 0.9999}}
    tail_ratio_max    {{key tail_ratio_max 1}}                     tail_ratio_max   {{key tail_ratio_max 1.0001}}
    load_cap          {{key load_cap 0}}                           load_cap         {{key load_cap 1e-18}}
    zeta              {{key zeta 0}}                               zeta             {{key zeta 0.0001}}
    zeta_tolerance    {{key zeta_tolerance 0}}                     zeta_tolerance   {{key zeta_tolerance 0.0001}}
    overshoot_max_low  {{key overshoot_max 0}}                     overshoot_max    {{key overshoot_max 0.0001}}
    overshoot_max_high {{key overshoot_max 1}}                     overshoot_max    {{key overshoot_max 0.9999}}
    headroom_min      {{key headroom_min 0}}                       headroom_min     {{key headroom_min 0.0001}}
    device_vmax       {{key device_vmax 0} {key high_margin 0}}    device_vmax      {{key device_vmax 0.0001} {key high_margin 0}}
    switch_share_min_low  {{key switch_share_min 0}}               switch_share_min {{key switch_share_min 0.0001}}
    switch_share_min_high {{key switch_share_min 1.0001}}          switch_share_min {{key switch_share_min 1}}
    phase_margin_min  {{key phase_margin_min 0}}                   phase_margin_min {{key phase_margin_min 0.0001}}
    site_width        {{key site_width 0}}                         site_width       {{key site_width 0.0001}}
    cell_height       {{key cell_height 0}}                        cell_height      {{key cell_height 1.5101}}
    vbn_rail_low      {{key vbn_y 0.25}}                           {vbn_y vbn_width} {{key vbn_y 0.2501}}
    vbn_rail_wide     {{key vbn_width 2.52}}                       {vbn_y vbn_width} {{key vbn_width 2.5199}}
    vbn_rail_high     {{key vbn_y 7.31}}                           {vbn_y cell_height} {{key vbn_y 7.3099}}
    vbn_rail_short    {{key cell_height 1.51}}                     {vbn_y cell_height} {{key cell_height 1.5101}}
    pin_pitch         {{key pin_pitch 0}}                          pin_pitch        {{key pin_pitch 0.0001}}
    well_inset        {{key well_inset -0.0001}}                   well_inset       {{key well_inset 0}}
    rail_width        {{key rail_width 0}}                         rail_width       {{key rail_width 0.0001}}
    vbn_width         {{key vbn_width 0}}                          vbn_width        {{key vbn_width 0.0001}}
    pin_offset        {{key pin_offset -0.0001}}                   pin_offset       {{key pin_offset 0}}
    fit_step_low      {{key fit_step 0}}                           fit_step         {{key fit_step 0.0001}}
    fit_step_high     {{key fit_step 0.24}}                        {fit_step swing} {{key fit_step 0.2399}}
    gain_min          {{key gain_min 0.9999}}                      gain_min         {{key gain_min 1}}
    gate_cap_ratio_max_low  {{key gate_cap_ratio_max 0}}           gate_cap_ratio_max {{key gate_cap_ratio_max 0.0001}}
    gate_cap_ratio_max_high {{key gate_cap_ratio_max 1}}           gate_cap_ratio_max {{key gate_cap_ratio_max 0.9999}}
    high_margin_low   {{key high_margin -0.0001}}                  high_margin      {{key high_margin 0}}
    high_margin_high  {{key high_margin 1.50}}                     {high_margin device_vmax} {{key high_margin 1.4999}}
    vref_low          {{key vref 0}}                               vref             {{key vref 0.0001}}
    vref_high         {{key vref 1.71}}                            {vref vcc_min}   {{key vref 1.7099}}
    vref_tolerance_low  {{key vref_tolerance -0.0001}}             vref_tolerance   {{key vref_tolerance 0}}
    vref_tolerance_high {{key vref_tolerance 1}}                   vref_tolerance   {{key vref_tolerance 0.9999}}
    replica_ratio     {{key replica_ratio 0.9999}}                 replica_ratio    {{key replica_ratio 1}}
    vbn_cells_min     {{key vbn_cells_min 0}}                      vbn_cells_min    {{key vbn_cells_min 1}}
    vbn_cells_max     {{key vbn_cells_min 64} {key vbn_cells_max 63}} {vbn_cells_max vbn_cells_min} {{key vbn_cells_min 64} {key vbn_cells_max 64}}
    vbn_cell_cap      {{key vbn_cell_cap 0}}                       vbn_cell_cap     {{key vbn_cell_cap 1e-18}}
    clamp_margin      {{key clamp_margin 0}}                       clamp_margin     {{key clamp_margin 0.0001}}
    vbn_min           {{key vbn_min 0}}                            vbn_min          {{key vbn_min 0.0001}}
    vbn_max_low       {{key vbn_max 0.15}}                         {vbn_max vbn_min} {{key vbn_max 0.1501}}
    vbn_max_high      {{key vbn_max 1.71}}                         {vbn_max vcc_min} {{key vbn_max 1.7099}}
    bias_current_max  {{key bias_current_max 0}}                   bias_current_max {{key bias_current_max 1e-9}}
    start_difference_max {{key start_difference_max 0}}            start_difference_max {{key start_difference_max 1e-6}}
    res_spread_max    {{key res_spread_max 0}}                     res_spread_max   {{key res_spread_max 1e-6}}
    tail_vdsat_max    {{key tail_vdsat_max 0}}                     tail_vdsat_max   {{key tail_vdsat_max 0.0001}}
}
foreach {label bad words fine} $ranges {
    test spec-range-$label-past "$label just past its bound fails" \
        -body [list Check range-$label-past $bad $words] \
        -result "fails naming $words"
    test spec-range-$label-allowed "$label at its allowed side loads" \
        -body [list Check range-$label-allowed $fine $words] \
        -result loads
}

test spec-unknown-key {a key the reader does not know fails} -body {
    Check unknown-key {{line {spec swing_mx 0.33 V}}} {swing_mx}
} -result "fails naming swing_mx"

test spec-removed-key {the old reference current is refused} -body {
    Check removed-key {{line {spec iref 20e-6 A}}} {unknown iref}
} -result "fails naming unknown iref"

# whole numbers of cells
set counts {
    min_fraction  {{key vbn_cells_min 1.5}}                      {vbn_cells_min whole}
    max_fraction  {{key vbn_cells_max 64.5}}                     {vbn_cells_max whole}
    max_exponent  {{key vbn_cells_max 6.45e1}}                   {vbn_cells_max whole}
}
foreach {label edits words} $counts {
    test spec-count-$label "count case $label fails" \
        -body [list Check count-$label $edits $words] \
        -result "fails naming $words"
}

set whole {
    max_point     {{key vbn_cells_max 64.0}}
    max_exponent  {{key vbn_cells_max 6.4e1}}
}
foreach {label edits} $whole {
    test spec-count-$label-loads "count case $label loads" \
        -body [list Check count-$label-loads $edits {}] \
        -result loads
}

test spec-count-line {a fractional count names its line} -body {
    set path [Case count-line {{key vbn_cells_max 64.5}}]
    set line [lsearch [split [fileutil::cat $path] \n] {spec vbn_cells_max*}]
    catch {mcmlspec::load $path} message
    string first "spec: $path:[incr line]: " $message
} -result 0

# corner cases
set corners {
    vcc_low        {{corner ss vcc 1.7099}}         {ss vcc vcc_min}
    vcc_high       {{corner ff vcc 1.8901}}         {ff vcc vcc_max}
    vbn_field      {{corner tt vbn 0.394}}          {tt unknown vbn}
    vcc_text       {{corner tt vcc high}}           {tt vcc}
    temp_text      {{corner tt temp hot}}           {tt temp}
    process        {{corner tt process nokit}}      {tt process nokit}
    res            {{corner ss res nokit}}          {ss res nokit}
    missing_field  {{dropfield tt temp}}            {tt missing temp}
    extra_field    {{corner tt cap wcs}}            {tt cap}
    no_tt          {{dropcorner tt}}                {tt}
    no_ss          {{dropcorner ss}}                {ss}
    duplicate      {{line {corner tt process tt res typ vcc 1.80 temp 27}}} {tt twice}
    odd_fields     {{line {corner sf process sf res typ vcc 1.80 temp}}} {sf temp}
    bad_name       {{line {corner {a b} process sf res typ vcc 1.80 temp 27}}} {corner}
    no_name        {{line corner}}                  {corner}
}
foreach {label edits words} $corners {
    test spec-corner-$label "corner case $label fails" \
        -body [list Check corner-$label $edits $words] \
        -result "fails naming $words"
}

set allowed {
    vcc_at_min     {{corner tt vcc 1.71}}
    vcc_at_max     {{corner tt vcc 1.89}}
    fields_reordered {{dropcorner ff} {line {corner ff temp -40 vcc 1.89 res bcs process ff}}}
    more_corners   {{line {corner sf process sf res typ vcc 1.80 temp 27}}}
}
foreach {label edits} $allowed {
    test spec-corner-$label "corner case $label loads" \
        -body [list Check corner-$label $edits {}] \
        -result loads
}

test spec-corner-order {corners keep the file's order} -body {
    set path [Case corner-order {{dropcorner tt} {line {corner tt process tt res typ vcc 1.80 temp 27}}}]
    dict keys [dict get [mcmlspec::load $path] corners]
} -result {ss ff tt}

# one test per required key
foreach {key type unit} $mcmlspec::keys {
    test spec-missing-$key "a spec without $key fails" \
        -body [list Check missing-$key [list [list drop $key]] [list missing $key]] \
        -result "fails naming missing $key"
}

# garbled files
set garbled {
    unbalanced_quote  {{raw vcc {spec vcc "1.80 V}}}          {vcc unbalanced}
    exec              {{line {exec ls}}}                       {exec}
    exec_inside       {{raw vcc {spec vcc [exec ls] V}}}      {vcc exec}
    set               {{line {set vcc 1.80}}}                  {set}
    info              {{raw vcc {spec vcc [info commands] V}}} {vcc info}
    namespaced        {{raw vcc {spec vcc [::tcl::mathfunc::abs 1.8] V}}} {vcc}
    variable          {{raw vcc {spec vcc $supply V}}}        {vcc supply}
    extra_characters  {{raw vcc {spec vcc {1.80}x V}}}        {vcc}
    not_a_number      {{key vcc abc}}                          {vcc abc}
    octal_looking     {{key phase_margin_min 060}}             {phase_margin_min}
    hexadecimal       {{key phase_margin_min 0x3c}}            {phase_margin_min}
    not_finite        {{key device_vmax Inf}}                  {device_vmax}
    two_numbers       {{key vcc {1.80 1.90}}}                  {vcc}
    duplicate_key     {{line {spec vcc 1.80 V}}}               {vcc twice}
    too_few_words     {{raw vcc {spec vcc 1.80}}}              {vcc}
    too_many_words    {{raw vcc {spec vcc 1.80 V extra}}}      {vcc}
    no_words          {{line spec}}                            {without key}
    wrong_unit        {{unit tail_current uA}}                 {tail_current uA}
    fit_step_unit     {{unit fit_step mV}}                     {fit_step mV}
    gain_min_unit     {{unit gain_min V/V}}                    {gain_min V/V}
    gate_cap_ratio_max_unit {{unit gate_cap_ratio_max %}}      {gate_cap_ratio_max}
    high_margin_unit  {{unit high_margin mV}}                  {high_margin mV}
    high_margin_no_unit {{unit high_margin {}}}                {high_margin}
    vref_unit         {{unit vref mV}}                         {vref mV}
    vref_text         {{key vref bandgap}}                     {vref bandgap}
    vbn_cell_cap_unit {{unit vbn_cell_cap fF}}                 {vbn_cell_cap fF}
    vbn_cells_max_unit {{unit vbn_cells_max cells}}            {vbn_cells_max cells}
    vbn_cells_max_list {{key vbn_cells_max {64 128}}}          {vbn_cells_max}
    bias_current_max_unit {{unit bias_current_max uA}}         {bias_current_max uA}
    start_difference_max_unit {{unit start_difference_max mV}} {start_difference_max mV}
    res_spread_max_unit {{unit res_spread_max mV}}             {res_spread_max mV}
    tail_vdsat_max_unit {{unit tail_vdsat_max mV}}             {tail_vdsat_max mV}
    clamp_margin_text {{key clamp_margin 20mV}}                {clamp_margin 20mV}
    bad_key_name      {{line {spec Vcc 1.80 V}}}               {Vcc}
    reserved_key      {{line {spec corners 1 {}}}}             {corners}
    temperatures_empty {{key temperatures {}}}                 {temperatures}
    temperatures_text {{key temperatures {-40 hot}}}           {temperatures hot}
    name_two_words    {{key site_name {axp site}}}             {site_name}
    name_number       {{key rail_layer 1}}                     {rail_layer}
}
lappend garbled unbalanced_brace [list [list raw vcc "spec vcc \{1.80 V"]] {vcc unbalanced}
lappend garbled temperatures_list [list [list key temperatures "-40 \{27"]] {temperatures}
lappend garbled unbalanced_bracket [list [list raw vcc "spec vcc \[1.80 V"]] {vcc unbalanced}
foreach {label edits words} $garbled {
    test spec-garbled-$label "garbled case $label fails" \
        -body [list Check garbled-$label $edits $words] \
        -result "fails naming $words"
}

test spec-garbled-line {an error names its line} -body {
    set path [Case garbled-line {{line {exec ls}}}]
    set lines [llength [split [string trimright [fileutil::cat $path] \n] \n]]
    catch {mcmlspec::load $path} message
    string first "spec: $path:$lines: " $message
} -result 0

test spec-missing-file {a missing file fails} -body {
    Verdict [file join $scratch absent.tcl] {}
} -result {fails naming }

test spec-directory {a folder in place of the file fails} -body {
    Verdict $scratch {}
} -result {fails naming }

file delete -force $scratch
cleanupTests
