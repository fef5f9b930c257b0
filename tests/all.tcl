package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here -types f *.test]]

# recorder for each file's interpreter
set recorder {
    namespace eval ::mcmlrun {
        variable records {}
    }
    rename ::tcltest::test ::tcltest::OriginalTest
    proc ::tcltest::test {name description args} {
        upvar #0 ::tcltest::numTests count

        # constraints, in either form of test
        set constraints {}
        if {[string match -* [lindex $args 0]]} {
            foreach {option value} $args {
                if {$option eq "-constraints"} {
                    set constraints $value
                }
            }
        } elseif {[llength $args] == 3} {
            set constraints [lindex $args 0]
        }
        set miss [regexp {\mmiss\M} $constraints]

        # run and compare the tallies
        set before [list $count(Passed) $count(Failed) $count(Skipped)]
        set code [catch {uplevel 1 [list ::tcltest::OriginalTest $name $description {*}$args]} result options]
        set after [list $count(Passed) $count(Failed) $count(Skipped)]
        set status {}
        foreach word {passed failed skipped} old $before new $after {
            if {$new > $old} {
                set status $word
            }
        }
        if {$status ne ""} {
            lappend ::mcmlrun::records [list $name $status $miss]
        }
        return -options $options $result
    }
    proc ::mcmlrun::exit {args} {
        error "a test file called exit"
    }
    rename ::exit {}
    interp alias {} ::exit {} ::mcmlrun::exit
}

set passed 0
set failed 0
set missed 0
set missing 0

if {![llength $files]} {
    puts "all.tcl: no test files in $here"
    incr failed
}

foreach file $files {
    set child [interp create]
    $child eval [list set ::argv0 $file]
    $child eval [list set ::argv {}]
    $child eval {package require tcltest 2.5}
    $child eval $recorder
    $child eval {tcltest::testConstraint miss 1}
    if {[llength $argv]} {
        $child eval [list tcltest::configure {*}$argv]
    }

    # a broken file fails
    if {[catch {$child eval [list source $file]} message]} {
        puts "[file tail $file]: could not run to the end: $message"
        incr failed
    }

    foreach record [$child eval {set ::mcmlrun::records}] {
        lassign $record name status miss
        if {$status eq "skipped"} {
            continue
        }
        if {$miss} {
            incr missed
            if {$status eq "failed"} {
                incr missing
            }
        } elseif {$status eq "passed"} {
            incr passed
        } else {
            incr failed
        }
    }
    interp delete $child
}

puts "listed misses: $missed run, $missing failing"
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
