namespace eval mcmlspec {
    namespace export load

    # required keys: name, type, unit
    variable keys {
        vcc              number  V
        vcc_min          number  V
        vcc_max          number  V
        vdd              number  V
        vdd_min          number  V
        vdd_max          number  V
        tail_current     number  A
        bleed_ratio      number  {}
        tail_ratio_min   number  {}
        tail_ratio_max   number  {}
        vref             number  V
        vref_tolerance   number  {}
        replica_ratio    number  {}
        vbn_cells_min    number  {}
        vbn_cells_max    number  {}
        vbn_cell_cap     number  F
        clamp_margin     number  V
        vbn_min          number  V
        vbn_max          number  V
        bias_current_max number  A
        start_difference_max number V
        res_spread_max   number  V
        replica_offset_max number {}
        tail_vdsat_max   number  V
        swing            number  V
        swing_min        number  V
        swing_max        number  V
        swing_accuracy   number  {}
        swing_accuracy_typical number {}
        load_cap         number  F
        zeta             number  {}
        zeta_tolerance   number  {}
        overshoot_max    number  {}
        fit_step         number  V
        gain_min         number  {}
        gate_cap_ratio_max number {}
        high_margin      number  V
        headroom_min     number  V
        device_vmax      number  V
        switch_share_min number  {}
        phase_margin_min number  deg
        temperatures     numbers C
        site_name        name    {}
        site_width       number  um
        cell_height      number  um
        rail_layer       name    {}
        rail_width       number  um
        vbn_layer        name    {}
        vbn_width        number  um
        vbn_y            number  um
        pin_layer        name    {}
        pin_pitch        number  um
        pin_offset       number  um
        ptap_policy      name    {}
        well_inset       number  um
    }

    # ranges: key, relation, bound
    variable ranges {
        vcc_min          <  vcc
        vcc_max          >  vcc
        vdd_min          <  vdd
        vdd_max          >  vdd
        swing_min        <  swing
        swing_max        >  swing
        swing_accuracy   >  0
        swing_accuracy   <  1
        swing_accuracy_typical > 0
        swing_accuracy_typical <= swing_accuracy
        bleed_ratio      >  0
        bleed_ratio      <  1
        tail_current     >  0
        tail_ratio_min   >  0
        tail_ratio_min   <  1
        tail_ratio_max   >  1
        vref             >  0
        vref             <  vcc_min
        vref_tolerance   >= 0
        vref_tolerance   <  1
        replica_ratio    >= 1
        vbn_cells_min    >= 1
        vbn_cells_max    >= vbn_cells_min
        vbn_cell_cap     >  0
        clamp_margin     >  0
        vbn_min          >  0
        vbn_max          >  vbn_min
        vbn_max          <  vcc_min
        bias_current_max >  0
        start_difference_max > 0
        res_spread_max   >  0
        replica_offset_max > 0
        replica_offset_max < 1
        tail_vdsat_max   >  0
        load_cap         >  0
        zeta             >  0
        zeta_tolerance   >  0
        overshoot_max    >  0
        overshoot_max    <  1
        fit_step         >  0
        fit_step         <  swing
        gain_min         >= 1
        gate_cap_ratio_max > 0
        gate_cap_ratio_max < 1
        high_margin      >= 0
        high_margin      <  device_vmax
        headroom_min     >  0
        device_vmax      >  0
        switch_share_min >  0
        switch_share_min <= 1
        phase_margin_min >  0
        site_width       >  0
        rail_width       >  0
        vbn_width        >  0
        pin_offset       >= 0
        cell_height      >  0
        pin_pitch        >  0
        well_inset       >= 0
    }

    # counts
    variable whole {vbn_cells_min vbn_cells_max}

    variable fields {process res vcc temp}
    variable processes {tt ss ff sf fs}
    variable resistances {typ wcs bcs}
    variable needed {tt ss}

    variable words {< below <= {at most} > above >= {at least}}
    variable usage "expected: corner NAME process P res R vcc V temp T"

    variable state {}
}

proc mcmlspec::load {path} {
    variable state
    set state [dict create values {} lines {} corners {} cornerlines {} line 0]

    # read the file
    if {[catch {
        set channel [open $path r]
        try {
            fconfigure $channel -encoding utf-8
            read $channel
        } finally {
            close $channel
        }
    } text options]} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "POSIX" ? [lindex $code end] : $text}]
        Fail $path {} "cannot read the file ($reason)"
    }

    # run it in a bare interpreter
    set child [Sandbox]
    try {
        Run $child $path $text
    } finally {
        interp delete $child
    }

    # check the whole
    CheckKeys $path
    CheckWhole $path
    CheckRanges $path
    CheckRail $path
    CheckCorners $path

    set result [dict get $state values]
    dict set result corners [dict get $state corners]
    return $result
}

proc mcmlspec::Sandbox {} {
    set child [interp create -safe]
    foreach command [$child eval {info commands}] {
        $child hide $command
    }
    foreach space [$child invokehidden namespace children ::] {
        $child invokehidden namespace delete $space
    }
    $child alias spec [namespace which DefineKey]
    $child alias corner [namespace which DefineCorner]
    return $child
}

proc mcmlspec::Run {child path text} {
    variable state
    set chunk ""
    set start 0
    set number 0

    # one command at a time
    foreach line [split $text \n] {
        incr number
        if {$chunk eq ""} {
            set start $number
        }
        append chunk $line \n
        if {![info complete $chunk]} {
            continue
        }
        dict set state line $start
        if {[catch {$child eval $chunk} message options]} {
            Fail $path $start [Explain $message [dict get $options -errorcode] $chunk]
        }
        set chunk ""
    }

    # unclosed at the end
    if {[string trim $chunk] ne ""} {
        Fail $path $start "unbalanced brace, bracket or quote, open to the end of the file, near [Excerpt $chunk]"
    }
}

proc mcmlspec::Explain {message code chunk} {
    switch -glob -- $code {
        MCMLSPEC* {
            return $message
        }
        {TCL LOOKUP COMMAND *} {
            return "unknown command \"[lindex $code 3]\" near [Excerpt $chunk]; only spec and corner are allowed"
        }
        {TCL LOOKUP VARNAME *} {
            return "variable \$[lindex $code 3] near [Excerpt $chunk]; write values as they are"
        }
    }
    return "$message near [Excerpt $chunk]"
}

proc mcmlspec::Excerpt {chunk} {
    foreach line [split $chunk \n] {
        set line [string trim $line]
        if {$line ne ""} {
            break
        }
    }
    if {[string length $line] > 60} {
        set line "[string range $line 0 56]..."
    }
    return "\"$line\""
}

proc mcmlspec::Fail {path line message} {
    set place $path
    if {$line ne ""} {
        append place ":$line"
    }
    return -code error -errorcode {MCMLSPEC} "spec: $place: $message"
}

proc mcmlspec::Reject {message} {
    return -code error -errorcode {MCMLSPEC} $message
}

proc mcmlspec::DefineKey {args} {
    variable state
    variable keys

    # shape
    if {[llength $args] != 3} {
        if {[llength $args] == 0} {
            Reject "spec without a key; expected: spec KEY VALUE UNIT"
        }
        Reject "spec [lindex $args 0]: [llength $args] words after spec; expected: spec KEY VALUE UNIT"
    }
    lassign $args key value unit
    if {![regexp {^[a-z][a-z0-9_]*$} $key]} {
        Reject "key \"$key\" is not a name of lower-case letters, digits and underscores"
    }
    if {$key eq "corners"} {
        Reject "key corners is reserved for the corner table"
    }
    if {[dict exists $state values $key]} {
        Reject "key $key given twice, first at line [dict get $state lines $key]"
    }

    # type and unit
    set known 0
    foreach {name type expected} $keys {
        if {$name ne $key} {
            continue
        }
        set known 1
        CheckType "key $key" $type $value
        if {$unit ne $expected} {
            Reject "key $key has unit \"$unit\", expected \"$expected\""
        }
    }
    if {!$known} {
        Reject "unknown key $key"
    }

    dict set state values $key $value
    dict set state lines $key [dict get $state line]
}

proc mcmlspec::CheckType {what type value} {
    switch -- $type {
        number {
            if {![IsNumber $value]} {
                Reject "$what: \"$value\" is not a number"
            }
        }
        numbers {
            if {![string is list $value] || [llength $value] == 0} {
                Reject "$what: \"$value\" is not a non-empty list of numbers"
            }
            foreach item $value {
                if {![IsNumber $item]} {
                    Reject "$what: item \"$item\" is not a number"
                }
            }
        }
        name {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                Reject "$what: \"$value\" is not a name of letters, digits and underscores"
            }
        }
        default {
            error "mcmlspec: unknown type $type"
        }
    }
}

proc mcmlspec::IsNumber {value} {
    regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]*)?([eE][-+]?[0-9]+)?$|^[-+]?\.[0-9]+([eE][-+]?[0-9]+)?$} $value
}

proc mcmlspec::DefineCorner {args} {
    variable state
    variable fields
    variable processes
    variable resistances
    variable usage

    # shape
    if {[llength $args] == 0} {
        Reject "corner without a name; $usage"
    }
    set name [lindex $args 0]
    set pairs [lrange $args 1 end]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        Reject "corner \"$name\" is not a name of lower-case letters, digits and underscores"
    }
    if {[dict exists $state corners $name]} {
        Reject "corner $name given twice, first at line [dict get $state cornerlines $name]"
    }
    if {[llength $pairs] % 2} {
        Reject "corner $name: field [lindex $pairs end] has no value; $usage"
    }

    # fields
    set corner {}
    foreach {field value} $pairs {
        if {$field ni $fields} {
            Reject "corner $name: unknown field \"$field\"; $usage"
        }
        if {[dict exists $corner $field]} {
            Reject "corner $name: field $field given twice"
        }
        dict set corner $field $value
    }
    foreach field $fields {
        if {![dict exists $corner $field]} {
            Reject "corner $name: missing field $field; $usage"
        }
    }

    # values
    set process [dict get $corner process]
    if {$process ni $processes} {
        Reject "corner $name: field process is \"$process\", expected one of [join $processes {, }]"
    }
    set res [dict get $corner res]
    if {$res ni $resistances} {
        Reject "corner $name: field res is \"$res\", expected one of [join $resistances {, }]"
    }
    foreach field {vcc temp} {
        CheckType "corner $name: field $field" number [dict get $corner $field]
    }

    set ordered {}
    foreach field $fields {
        dict set ordered $field [dict get $corner $field]
    }
    dict set state corners $name $ordered
    dict set state cornerlines $name [dict get $state line]
}

proc mcmlspec::Holds {value relation bound} {
    set slack [expr {1e-9 * max(abs(double($value)), abs(double($bound)))}]
    switch -- $relation {
        <  {expr {$bound - $value > $slack}}
        <= {expr {$value - $bound <= $slack}}
        >  {expr {$value - $bound > $slack}}
        >= {expr {$bound - $value <= $slack}}
    }
}

proc mcmlspec::Line {key} {
    variable state
    if {[dict exists $state lines $key]} {
        return [dict get $state lines $key]
    }
    return {}
}

proc mcmlspec::CheckKeys {path} {
    variable state
    variable keys
    foreach {key type unit} $keys {
        if {![dict exists $state values $key]} {
            set kind [dict get {number "a number" numbers "a list of numbers" name "a name"} $type]
            set in [expr {$unit eq "" ? "" : " in $unit"}]
            Fail $path {} "missing key $key ($kind$in)"
        }
    }
}

proc mcmlspec::CheckWhole {path} {
    variable state
    variable whole
    foreach key $whole {
        set value [dict get $state values $key]
        if {double($value) != floor(double($value))} {
            Fail $path [Line $key] "key $key is $value, must be a whole number"
        }
    }
}

proc mcmlspec::CheckRanges {path} {
    variable state
    variable ranges
    variable words
    set values [dict get $state values]
    foreach {key relation bound} $ranges {
        set value [dict get $values $key]
        if {[IsNumber $bound]} {
            set limit $bound
            set shown $bound
        } else {
            set limit [dict get $values $bound]
            set shown "$bound ($limit)"
        }
        if {![Holds $value $relation $limit]} {
            Fail $path [Line $key] "key $key is $value, must be [dict get $words $relation] $shown"
        }
    }
}

proc mcmlspec::CheckRail {path} {
    variable state
    set values [dict get $state values]
    set y [dict get $values vbn_y]
    set width [dict get $values vbn_width]
    set height [dict get $values cell_height]
    set bottom [expr {$y - $width / 2.0}]
    set top [expr {$y + $width / 2.0}]
    if {![Holds $bottom > 0]} {
        Fail $path [Line vbn_y] "key vbn_y is $y: with vbn_width $width the rail's lower edge [format %.12g $bottom] must lie above 0"
    }
    if {![Holds $top < $height]} {
        Fail $path [Line vbn_y] "key vbn_y is $y: with vbn_width $width the rail's upper edge [format %.12g $top] must lie below cell_height ($height)"
    }
}

proc mcmlspec::CheckCorners {path} {
    variable state
    variable needed
    set values [dict get $state values]
    set corners [dict get $state corners]
    foreach name $needed {
        if {![dict exists $corners $name]} {
            Fail $path {} "missing corner $name"
        }
    }
    set low [dict get $values vcc_min]
    set high [dict get $values vcc_max]
    dict for {name corner} $corners {
        set vcc [dict get $corner vcc]
        set line [dict get $state cornerlines $name]
        if {![Holds $vcc >= $low]} {
            Fail $path $line "corner $name: field vcc is $vcc, must be at least vcc_min ($low)"
        }
        if {![Holds $vcc <= $high]} {
            Fail $path $line "corner $name: field vcc is $vcc, must be at most vcc_max ($high)"
        }
    }
}
