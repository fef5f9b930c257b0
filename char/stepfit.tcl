package require Tcl 8.6
package require math::optimize
package require math::linearalgebra

# model of the active-inductor load, section III, equation (4c) of the
# shunt-peaked MCML paper: H(s) = K (1 + s/z) wn^2 / (s^2 + 2 zeta wn s + wn^2)

namespace eval stepfit {
    variable minimumPoints 20
    variable iterations 3000
    variable rounds 4
    variable tolerance 1e-7
    variable rmsLimit 0.05
    variable settleLimit 0.02

    # the spread of zeta and wn is taken for a residual of at least the
    # resolution, which is near ngspice's default reltol, and is held to a
    # quarter of the specification's 20 % tolerance on both
    variable resolution 1e-3
    variable spreadLimit 0.05

    # search bounds, zeta absolute, wn and z relative to the start value
    variable zetaBounds {0.05 20.0}
    variable frequencyBounds {0.05 20.0}
    variable zeroBounds {0.02 100.0}
}

# wrdata input

proc stepfit::read {path {column 1}} {
    variable minimumPoints
    if {![string is integer -strict $column] || $column < 1} {
        error "$path: column \"$column\" is not a positive integer"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read: $channel"
    }
    set text [::read $channel]
    close $channel

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        foreach word $words {
            if {![Finite $word]} {
                error "$path line $number: \"$word\" is not a finite number"
            }
        }
        if {[llength $words] % 2 || [llength $words] < 2 * $column} {
            error "$path line $number: [llength $words] words, no time and value pair $column"
        }
        lassign [lrange $words [expr {2 * $column - 2}] end] time value
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $number: time $time does not increase from [lindex $times end]"
        }
        lappend times $time
        lappend values $value
    }

    set number [expr {max($number, 1)}]
    if {![llength $times]} {
        error "$path line $number: file ends with no data"
    }
    if {[llength $times] < $minimumPoints} {
        error "$path line $number: file ends after [llength $times] points, $minimumPoints are needed"
    }
    return [dict create times $times values $values]
}

proc stepfit::Finite {word} {
    expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}
}

# step response of H(s)

proc stepfit::response {params times} {
    foreach key {zeta wn gain zero start base} {
        if {![dict exists $params $key]} {
            error "response: no $key in the parameters"
        }
        set $key [dict get $params $key]
        if {$key ne "zero" && ![Finite [set $key]]} {
            error "response: $key \"[set $key]\" is not a finite number"
        }
    }
    if {$zeta <= 0 || $wn <= 0} {
        error "response: zeta $zeta and wn $wn must be positive"
    }
    if {$zero eq "none"} {
        set slope 0.0
    } elseif {[Finite $zero] && $zero > 0} {
        set slope [expr {$wn * $wn / $zero}]
    } else {
        error "response: zero \"$zero\" is neither none nor a positive number"
    }

    # even and odd parts of the decay, written so that neither overflows
    set sigma [expr {$zeta * $wn}]
    if {abs($zeta - 1.0) <= 1e-6} {
        set kind critical
    } elseif {$zeta < 1.0} {
        set kind under
        set omega [expr {$wn * sqrt(1.0 - $zeta * $zeta)}]
    } else {
        set kind over
        set omega [expr {$wn * sqrt($zeta * $zeta - 1.0)}]
    }
    set result {}
    foreach time $times {
        set tau [expr {$time - $start}]
        if {$tau <= 0} {
            lappend result $base
            continue
        }
        switch $kind {
            critical {
                set even [expr {exp(-$sigma * $tau)}]
                set odd [expr {$tau * $even}]
            }
            under {
                set decay [expr {exp(-$sigma * $tau)}]
                set even [expr {$decay * cos($omega * $tau)}]
                set odd [expr {$decay * sin($omega * $tau) / $omega}]
            }
            over {
                set slow [expr {exp(($omega - $sigma) * $tau)}]
                set fast [expr {exp(-($omega + $sigma) * $tau)}]
                set even [expr {($slow + $fast) / 2.0}]
                set odd [expr {($slow - $fast) / (2.0 * $omega)}]
            }
        }
        lappend result [expr {$base + $gain * (1.0 - $even - ($sigma - $slope) * $odd)}]
    }
    return $result
}

# input checks

proc stepfit::Check {who times values} {
    variable minimumPoints
    if {[llength $times] != [llength $values]} {
        error "$who: [llength $times] times but [llength $values] values"
    }
    set previous {}
    set index 0
    foreach time $times value $values {
        if {![Finite $time] || ![Finite $value]} {
            error "$who: point $index ($time, $value) is not a pair of finite numbers"
        }
        if {$previous ne "" && $time <= $previous} {
            error "$who: time $time at point $index does not increase from $previous"
        }
        set previous $time
        incr index
    }
    if {$index < $minimumPoints} {
        error "$who: $index points, $minimumPoints are needed"
    }
}

proc stepfit::Options {who arguments allowed} {
    set options {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $allowed $option]} {
            error "$who: unknown option \"$option\", expected one of [dict keys $allowed]"
        }
        set count [dict get $allowed $option]
        if {[llength $arguments] < $count} {
            error "$who: $option needs $count value(s)"
        }
        if {$count == 1} {
            dict set options $option [lindex $arguments 0]
        } else {
            dict set options $option [lrange $arguments 0 [expr {$count - 1}]]
        }
        set arguments [lrange $arguments $count end]
    }
    return $options
}

proc stepfit::Mean {list} {
    expr {[tcl::mathop::+ {*}$list] / double([llength $list])}
}

# levels of a step, the initial one before -start or at the first point
proc stepfit::Levels {times values start} {
    set count [llength $values]
    set tail [lrange $values [expr {$count - max(2, $count / 10)}] end]
    set before {}
    if {$start ne ""} {
        foreach time $times value $values {
            if {$time <= $start} {
                lappend before $value
            }
        }
    }
    if {![llength $before]} {
        set before [lindex $values 0]
    }
    return [list [Mean $before] [Mean $tail] $tail]
}

proc stepfit::overshoot {times values args} {
    set options [dict merge {-start {}} [Options overshoot $args {-start 1}]]
    Check overshoot $times $values
    set start [dict get $options -start]
    if {$start ne "" && ![Finite $start]} {
        error "overshoot: -start \"$start\" is not a number"
    }
    lassign [Levels $times $values $start] initial final tail
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "overshoot: no step, the final value equals the initial one"
    }

    # the averaged tail is left out, so that a step still creeping up reads 0
    set peak 0.0
    set last [expr {[llength $values] - [llength $tail] - 1}]
    foreach time [lrange $times 0 $last] value [lrange $values 0 $last] {
        if {$start eq "" || $time > $start} {
            set peak [expr {max($peak, ($value - $final) / $step)}]
        }
    }
    return $peak
}

proc stepfit::zeta_from_overshoot {os} {
    if {![Finite $os] || $os <= 0 || $os >= 1} {
        error "zeta_from_overshoot: overshoot \"$os\" is not between 0 and 1"
    }
    set logarithm [expr {log($os)}]
    expr {-$logarithm / sqrt(acos(-1) ** 2 + $logarithm ** 2)}
}

proc stepfit::error_pct {fitted predicted} {
    if {![Finite $fitted] || ![Finite $predicted]} {
        error "error_pct: \"$fitted\" and \"$predicted\" must both be numbers"
    }
    if {$fitted == 0} {
        error "error_pct: the fitted value is 0"
    }
    expr {100.0 * abs($predicted - $fitted) / abs($fitted)}
}

# the fit

proc stepfit::fit {times values args} {
    variable minimumPoints
    variable iterations
    variable rounds
    variable tolerance
    variable rmsLimit
    variable settleLimit
    variable zetaBounds
    variable frequencyBounds
    variable zeroBounds
    variable resolution
    variable spreadLimit

    set options [dict merge {-start {} -zero free} [Options fit $args {-start 1 -zero 1 -window 2}]]
    Check fit $times $values
    set start [dict get $options -start]
    set zero [dict get $options -zero]
    if {$start ne "" && ![Finite $start]} {
        error "fit: -start \"$start\" is not a number"
    }
    if {$zero ni {free none} && !([Finite $zero] && $zero > 0)} {
        error "fit: -zero \"$zero\" is not free, none or a positive number"
    }

    # window
    if {[dict exists $options -window]} {
        lassign [dict get $options -window] first last
        if {![Finite $first] || ![Finite $last] || $first >= $last} {
            error "fit: -window \"$first $last\" is not an increasing pair of times"
        }
        set keptTimes {}
        set keptValues {}
        foreach time $times value $values {
            if {$time >= $first && $time <= $last} {
                lappend keptTimes $time
                lappend keptValues $value
            }
        }
        set times $keptTimes
        set values $keptValues
    }
    if {[llength $times] < $minimumPoints} {
        error "fit: [llength $times] points in the window, $minimumPoints are needed"
    }

    # levels and settling
    lassign [Levels $times $values $start] initial final tail
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "fit: no step, the final value equals the initial one"
    }
    set wander 0.0
    foreach value $tail {
        set wander [expr {max($wander, abs($value - $final) / abs($step))}]
    }
    if {$wander > $settleLimit} {
        error [format "fit: the waveform does not settle, its last 10 %% strays %.1f %% of the step from its mean" [expr {100 * $wander}]]
    }

    # start values from the 10 % and 90 % crossings and the overshoot
    set low {}
    set high {}
    set peak 0.0
    set lastTime {}
    set lastLevel {}
    foreach time $times value $values {
        set level [expr {($value - $initial) / $step}]
        if {$start ne "" && $time <= $start} {
            set level 0.0
        }
        foreach {name mark} {low 0.1 high 0.9} {
            if {[set $name] eq "" && $level >= $mark && $lastTime ne ""} {
                set $name [expr {$lastTime + ($time - $lastTime) * ($mark - $lastLevel) / ($level - $lastLevel)}]
            }
        }
        set peak [expr {max($peak, $level - 1.0)}]
        set lastTime $time
        set lastLevel $level
    }
    if {$low eq "" || $high eq "" || $high <= $low} {
        error "fit: no 10 % to 90 % rise found in the window"
    }
    set rise [expr {$high - $low}]
    set zeta0 [expr {$peak > 0.002 ? [zeta_from_overshoot [expr {min($peak, 0.9)}]] : 1.2}]
    lassign $zetaBounds lower upper
    set zeta0 [expr {min(max($zeta0, 0.2, 1.05 * $lower), $upper / 1.05)}]
    set wn0 [expr {(1.0 - 0.4167 * $zeta0 + 2.917 * $zeta0 ** 2) / $rise}]

    # searched: log zeta, log wn, log z, onset in rise times before the 10 % point
    set names {zeta wn}
    set guess [list [expr {log($zeta0)}] 0.0]
    set scale {0.3 0.3}
    if {$zero eq "free"} {
        lappend names zero
        lappend guess 0.0
        lappend scale 0.5
    }
    if {$start eq ""} {
        lappend names start
        lappend guess 0.2
        lappend scale 0.1
    }
    set bounds [dict create \
        zeta [lmap bound $zetaBounds {expr {log($bound)}}] \
        wn [lmap bound $frequencyBounds {expr {log($bound)}}] \
        zero [lmap bound $zeroBounds {expr {log($bound)}}] \
        start [list -0.5 3.0]]
    set context [dict create times $times values $values zero $zero start $start \
        wn $wn0 low $low rise $rise step $step names $names bounds $bounds]

    # fresh simplex from the best point until it stops improving
    set best {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set result [math::optimize::nelderMead [list [namespace current]::Objective $context] \
            $guess -scale $scale -ftol $tolerance -maxiter $iterations]
        if {[dict get $result status] ne "ok"} {
            error "fit: the search did not converge within $iterations iterations"
        }
        set guess [dict get $result x]
        set value [dict get $result y]
        if {$best ne "" && 2.0 * ($best - $value) <= $tolerance * ($best + $value + $tolerance)} {
            break
        }
        set best $value
    }
    if {$round > $rounds} {
        error "fit: the search still improved after $rounds rounds"
    }

    # a result on a bound is undecided
    set model [Model $context $guess]
    foreach name $names number $guess {
        if {$name eq "start"} {
            continue
        }
        lassign [dict get $bounds $name] lower upper
        if {$number < $lower + 0.01 || $number > $upper - 0.01} {
            error "fit: $name [dict get $model $name] sits on a bound of the search"
        }
    }

    lassign [Residuals $context $model] gain base residuals
    set rms [expr {sqrt([Squares $residuals] / [llength $times]) / abs($gain)}]
    if {$rms > $rmsLimit} {
        error [format "fit: rms residual %.3f of the gain is above %.3f" $rms $rmsLimit]
    }

    # a flat valley of the residual leaves zeta or wn undecided
    foreach name $names spread [Spread $context $guess [expr {max($rms, $resolution)}]] {
        if {$name in {zeta wn} && !($spread <= $spreadLimit)} {
            error [format "fit: %s %.4g is undecided, its spread is %.1f %%" $name [dict get $model $name] [expr {100 * $spread}]]
        }
    }
    dict set model gain $gain
    dict set model base $base
    dict set model rms $rms
    return $model
}

# unit-gain model of a point of the search
proc stepfit::Model {context point} {
    set model [dict create zeta {} wn {} zero [dict get $context zero] start [dict get $context start] gain 1.0 base 0.0]
    set wn0 [dict get $context wn]
    foreach name [dict get $context names] number $point {
        switch $name {
            zeta {dict set model zeta [expr {exp($number)}]}
            wn {dict set model wn [expr {$wn0 * exp($number)}]}
            zero {dict set model zero [expr {$wn0 * exp($number)}]}
            start {dict set model start [expr {[dict get $context low] - $number * [dict get $context rise]}]}
        }
    }
    return $model
}

# gain and base by least squares, and the residuals they leave
proc stepfit::Residuals {context model} {
    set shape [response $model [dict get $context times]]
    set values [dict get $context values]
    set shapeMean [Mean $shape]
    set valueMean [Mean $values]
    set covariance 0.0
    set variance 0.0
    foreach g $shape y $values {
        set covariance [expr {$covariance + ($g - $shapeMean) * ($y - $valueMean)}]
        set variance [expr {$variance + ($g - $shapeMean) ** 2}]
    }
    if {$variance == 0} {
        return {}
    }
    set gain [expr {$covariance / $variance}]
    set base [expr {$valueMean - $gain * $shapeMean}]
    list $gain $base [lmap g $shape y $values {expr {$y - $base - $gain * $g}}]
}

proc stepfit::Squares {residuals} {
    set sum 0.0
    foreach residual $residuals {
        set sum [expr {$sum + $residual * $residual}]
    }
    return $sum
}

# one-sigma spread of the searched parameters for a residual of level times
# the gain, from the Jacobian of the residuals with gain and base refitted
proc stepfit::Spread {context point level} {
    set step 1e-4
    lassign [Residuals $context [Model $context $point]] gain base centre
    set columns {}
    for {set index 0} {$index < [llength $point]} {incr index} {
        set shifted [lreplace $point $index $index [expr {[lindex $point $index] + $step}]]
        set moved [lindex [Residuals $context [Model $context $shifted]] 2]
        lappend columns [lmap a $moved b $centre {expr {($a - $b) / ($step * $gain)}}]
    }
    set normal [math::linearalgebra::matmul $columns [math::linearalgebra::transpose $columns]]
    set spreads {}
    for {set index 0} {$index < [llength $point]} {incr index} {
        set unit [lreplace [lrepeat [llength $point] 0.0] $index $index 1.0]
        if {[catch {math::linearalgebra::solveGauss $normal $unit} solution]} {
            lappend spreads Inf
            continue
        }
        set variance [lindex $solution $index]
        lappend spreads [expr {$variance > 0 ? $level * sqrt($variance) : "Inf"}]
    }
    return $spreads
}

# mean square residual over the squared step, huge outside the bounds. The
# small floor keeps the relative convergence test of nelderMead from chasing
# the residual of a noiseless waveform down to rounding.
proc stepfit::Objective {context args} {
    set bounds [dict get $context bounds]
    foreach name [dict get $context names] number $args {
        lassign [dict get $bounds $name] lower upper
        if {$number < $lower || $number > $upper} {
            return 1e30
        }
    }
    set fit [Residuals $context [Model $context $args]]
    if {![llength $fit]} {
        return 1e30
    }
    set squares [Squares [lindex $fit 2]]
    expr {$squares / [llength [dict get $context values]] / [dict get $context step] ** 2 + 1e-12}
}
