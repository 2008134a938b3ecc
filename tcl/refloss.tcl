package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval refloss {
    # a case may miss its stated offset by this much, in points of a percent
    variable offset_tolerance 0.05

    # The line's own rises in the first count cycle: 20 periods from 12 ns, which end by 43 ns at
    # 697.9 MHz, before the reference edge at 50 ns and before a window that opens 1.5 periods early
    # at 3.1 % fast. The free runs of the deck read the same span.
    variable first_cycle_start 12e-9
    variable first_cycle_periods 20
    variable first_cycle_stop 48.5e-9
}

# Level at the target from a band's three free runs: the secant through the
# runs that bracket the target (the two nearest if none do), then two Newton
# steps on the parabola through all three, which takes out the line's
# curvature.
proc refloss::secant {runs target} {
    if {![measure::finite $target] || $target <= 0} {
        error "secant: target \"$target\" is not a frequency"
    }
    foreach run $runs {
        if {[llength $run] != 2} {
            error "secant: free run \"$run\" is not a level and a frequency"
        }
        lassign $run level frequency
        if {![measure::finite $level] || ![measure::finite $frequency] || $frequency <= 0} {
            error "secant: free run \"$run\" is not a level and a frequency"
        }
    }
    if {[llength $runs] != 3} {
        error "secant: [llength $runs] free runs, 3 needed"
    }

    # bracketing pair
    set below {}
    set above {}
    foreach run $runs {
        lassign $run level frequency
        if {$frequency <= $target} {
            if {$below eq {} || $frequency > [lindex $below 1]} {
                set below $run
            }
        } elseif {$above eq {} || $frequency < [lindex $above 1]} {
            set above $run
        }
    }
    if {$below ne {} && $above ne {}} {
        set pair [list $below $above]
    } else {
        set scored [lmap run $runs {list [expr {abs([lindex $run 1] - $target)}] $run}]
        set pair [lmap entry [lrange [lsort -real -index 0 $scored] 0 1] {lindex $entry 1}]
    }
    lassign $pair run0 run1
    lassign $run0 level0 frequency0
    lassign $run1 level1 frequency1

    # the line speeds up with its control, so a falling or flat pair is no line's
    if {$level1 == $level0 || ($frequency1 - $frequency0) / double($level1 - $level0) <= 0} {
        error "secant: free runs at $level0 V ($frequency0 Hz) and $level1 V ($frequency1 Hz) give no rising slope"
    }
    set level [expr {$level0 + ($target - $frequency0) * ($level1 - $level0) / double($frequency1 - $frequency0)}]

    # parabola in Newton's form
    lassign $runs first second third
    lassign $first x1 f1
    lassign $second x2 f2
    lassign $third x3 f3
    if {$x1 == $x2 || $x2 == $x3 || $x1 == $x3} {
        error "secant: two free runs at one level"
    }
    set d12 [expr {($f2 - $f1) / double($x2 - $x1)}]
    set d23 [expr {($f3 - $f2) / double($x3 - $x2)}]
    set d123 [expr {($d23 - $d12) / double($x3 - $x1)}]
    for {set step 0} {$step < 2} {incr step} {
        set value [expr {$f1 + $d12 * ($level - $x1) + $d123 * ($level - $x1) * ($level - $x2)}]
        set slope [expr {$d12 + $d123 * (2.0 * $level - $x1 - $x2)}]
        if {$slope <= 0} {
            error "secant: the free runs' parabola falls at $level V"
        }
        set level [expr {$level - ($value - $target) / $slope}]
    }
    return $level
}

# The deck writes a comment line, then one line for each free run and each case:
#   run BAND LEVEL FREQUENCY
#   case NAME BAND LOCK_FREQUENCY TARGET PRESET
proc refloss::read_presets {file} {
    if {![file exists $file]} {
        error "read_presets: no such file \"$file\""
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set runs {}
    set cases {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq {} || [string index [string trim $line] 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            run {
                if {[llength $fields] != 4} {
                    error "read_presets: line $lineNumber of \"$file\" is not a free run: $line"
                }
                lassign $fields -> band level frequency
                foreach value [list $band $level $frequency] {
                    if {![measure::finite $value]} {
                        error "read_presets: line $lineNumber of \"$file\" holds a non-number \"$value\""
                    }
                }
                dict lappend runs [expr {int($band)}] [list $level $frequency]
            }
            case {
                if {[llength $fields] != 6} {
                    error "read_presets: line $lineNumber of \"$file\" is not a case: $line"
                }
                lassign $fields -> name band lock target preset
                foreach value [list $band $lock $target $preset] {
                    if {![measure::finite $value]} {
                        error "read_presets: line $lineNumber of \"$file\" holds a non-number \"$value\""
                    }
                }
                if {$lock <= 0 || $target <= 0} {
                    error "read_presets: line $lineNumber of \"$file\" has no frequency: $line"
                }
                dict set cases $name [dict create band [expr {int($band)}] \
                    lock $lock target $target preset $preset]
            }
            default {
                error "read_presets: line $lineNumber of \"$file\" is neither a run nor a case: $line"
            }
        }
    }
    if {[dict size $cases] == 0} {
        error "read_presets: no case in \"$file\""
    }
    return [dict create runs $runs cases $cases]
}

# The deck's presets must be the secant's from its own free runs. The deck
# writes six digits, so a preset more than 0.5 mV away means that the two part.
proc refloss::check_preset {presets name} {
    if {![dict exists $presets cases $name]} {
        error "check_preset: no preset for case \"$name\""
    }
    set case [dict get $presets cases $name]
    set band [dict get $case band]
    if {![dict exists $presets runs $band]} {
        error "check_preset: no free run in band $band of case \"$name\""
    }
    set level [secant [dict get $presets runs $band] [dict get $case target]]
    set preset [dict get $case preset]
    if {abs($level - $preset) > 5e-4} {
        error [format "check_preset: case \"%s\" was preset to %.5f V, the secant gives %.5f V" \
            $name $preset $level]
    }
    return $level
}

# line frequency from its own fb rises in the first count cycle
proc refloss::first_cycle_frequency {rises} {
    variable first_cycle_start
    variable first_cycle_periods
    variable first_cycle_stop
    set own [lmap t $rises {
        if {$t < $first_cycle_start} continue
        set t
    }]
    set own [lrange $own 0 $first_cycle_periods]
    if {[llength $own] <= $first_cycle_periods || [lindex $own end] > $first_cycle_stop} {
        error "first_cycle_frequency: fewer than [expr {$first_cycle_periods + 1}] fb rises from $first_cycle_start to $first_cycle_stop s"
    }
    return [measure::frequency $own]
}

# offset from the lock frequency, in percent
proc refloss::offset_pct {frequency lock} {
    if {![measure::finite $frequency] || ![measure::finite $lock] || $lock <= 0} {
        error "offset_pct: \"$frequency\" against \"$lock\" is not a pair of frequencies"
    }
    return [expr {($frequency / double($lock) - 1.0) * 100.0}]
}
