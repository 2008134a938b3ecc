package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl loopmeasure.tcl]
source [file join $here .. model fit.tcl]

proc near {expected actual tolerance} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

# Output edges of a locked loop: per edges a reference period, the period that ends at
# the replaced edge shortened by the static error, and extra offsets by position.
proc locked_edges {periods per tRef staticError extra} {
    set free [expr {($tRef + $staticError) / $per}]
    set refs {}
    set outs {}
    set replaced {}
    for {set i 0} {$i <= $periods} {incr i} {
        set r [expr {$i * $tRef}]
        lappend refs $r
        lappend replaced [expr {$r + 0.1e-9}]
        set t [expr {$r + 0.3e-9}]
        for {set k 0} {$k < $per} {incr k} {
            lappend outs $t
            set step $free
            if {$k == $per - 1} {
                set step [expr {$free - $staticError}]
            }
            if {[dict exists $extra $k]} {
                set step [expr {$step + [dict get $extra $k]}]
            }
            set t [expr {$t + $step}]
        }
    }
    lappend outs [expr {$periods * $tRef + $tRef + 0.3e-9}]
    return [list $refs $outs $replaced]
}

test pattern-static-only {a static error alone leaves no pattern} -body {
    lassign [locked_edges 10 31 40e-9 10e-12 {}] refs outs replaced
    near 0 [loopmeasure::period_pattern $outs $refs $replaced 10 10e-12] 1e-15
} -result 1

test pattern-known {a 4 ps pattern beside 10 ps of static error reads 4 ps} -body {
    lassign [locked_edges 10 31 40e-9 10e-12 {0 4e-12 5 -4e-12}] refs outs replaced
    near 4e-12 [loopmeasure::period_pattern $outs $refs $replaced 10 10e-12] 0.05e-12
} -result 1

test pattern-sign {the static error with the wrong sign leaves nearly twice its size} -body {
    lassign [locked_edges 10 31 40e-9 10e-12 {}] refs outs replaced
    near 19.35e-12 [loopmeasure::period_pattern $outs $refs $replaced 10 -10e-12] 0.05e-12
} -result 1

test pattern-worst-either-order {the larger of two unequal deviations wins in both orders} -body {
    lassign [locked_edges 8 28 40e-9 5e-12 {2 3e-12 9 -6e-12 15 3e-12}] refs outs replaced
    set a [loopmeasure::period_pattern $outs $refs $replaced 8 5e-12]
    lassign [locked_edges 8 28 40e-9 5e-12 {2 -6e-12 9 3e-12 15 3e-12}] refs outs replaced
    set b [loopmeasure::period_pattern $outs $refs $replaced 8 5e-12]
    list [near 6e-12 $a 0.1e-12] [near 6e-12 $b 0.1e-12]
} -result {1 1}

test pattern-missing-edge {a missing output edge fails} -body {
    lassign [locked_edges 6 31 40e-9 0 {}] refs outs replaced
    message {loopmeasure::period_pattern [lreplace $outs 40 40] $refs $replaced 6 0}
} -match glob -result {period_pattern: *}

test pattern-garbled {a garbled edge fails} -body {
    lassign [locked_edges 6 31 40e-9 0 {}] refs outs replaced
    message {loopmeasure::period_pattern [lreplace $outs 3 3 1.2.3] $refs $replaced 6 0}
} -match glob -result {period_pattern: *not a finite number}

test pattern-no-replaced {a replaced edge far from the reference fails} -body {
    lassign [locked_edges 6 31 40e-9 0 {}] refs outs replaced
    set moved {}
    foreach edge $replaced {
        lappend moved [expr {$edge + 5e-9}]
    }
    message {loopmeasure::period_pattern $outs $refs $moved 6 0}
} -match glob -result {period_pattern: no replaced edge*}

test pattern-empty {no edges fails} -body {
    message {loopmeasure::period_pattern {} {} {} 10 0}
} -match glob -result {period_pattern: *}

test model-error-known {a 10 ps miss against a 100 ps peak is 10 %} -body {
    near 10 [loopmeasure::model_error {-150 100 15 11} {-90 90 16 10} {0}] 1e-9
} -result 1

test model-error-skip {the skipped window does not count} -body {
    near 0 [loopmeasure::model_error {-150 20 15} {0 20 15} {0}] 1e-9
} -result 1

test model-error-either-order {the worst window wins in both orders} -body {
    list [near 25 [loopmeasure::model_error {0 20 10} {0 25 12} {0}] 1e-9] \
        [near 25 [loopmeasure::model_error {0 10 20} {0 12 25} {0}] 1e-9]
} -result {1 1}

test model-error-length {unequal sequences fail} -body {
    message {loopmeasure::model_error {1 2 3} {1 2} {}}
} -result {model_error: 3 transistor windows against 2 model windows}

test model-error-garbled {a non-number fails} -body {
    message {loopmeasure::model_error {1 x 3} {1 2 3} {}}
} -match glob -result {model_error: transistor error "x" *}

test lock-point-known {charge zero at 12 ps, error 12 ps at 0.81 V} -body {
    # error falls 14 ps a mV, charge 40 uA x error plus an offset
    set levels {0.80 0.82}
    set errors {}
    set charges {}
    foreach v $levels {
        set e [expr {12e-12 - 14e-9 * ($v - 0.81)}]
        lappend errors $e
        lappend charges [expr {40e-6 * ($e - 12e-12)}]
    }
    set point [loopmeasure::lock_point $levels $errors $charges]
    list [near 0.81 [dict get $point vlock] 1e-9] [near 12e-12 [dict get $point static_error] 1e-16]
} -result {1 1}

test lock-point-wrong-sign {an error that rises with vctrl fails} -body {
    message {loopmeasure::lock_point {0.8 0.82} {-10e-12 20e-12} {-1e-16 2e-16}}
} -match glob -result {lock_point: the window error does not fall*}

test lock-point-pump-sign {a charge that falls with the error fails} -body {
    message {loopmeasure::lock_point {0.8 0.82} {20e-12 -10e-12} {-1e-16 2e-16}}
} -match glob -result {lock_point: the pump charge does not rise*}

test lock-point-short {one level fails} -body {
    message {loopmeasure::lock_point {0.8} {1e-12} {1e-16}}
} -match glob -result {lock_point: a line needs*}

test charges-known {a 40 uA pulse of 100 ps gives 4 fC, the next window none} -body {
    set times {0 1e-9 1.0001e-9 1.1e-9 1.1001e-9 5e-9 9e-9}
    set currents {0 0 40e-6 40e-6 0 0 0}
    set result [loopmeasure::window_charges $times $currents {1.5e-9 6e-9} 1e-9 2e-9]
    list [near 4e-15 [lindex $result 0] 0.01e-15] [near 0 [lindex $result 1] 1e-20]
} -result {1 1}

test charges-outside {a window beyond the record fails} -body {
    message {loopmeasure::window_charges {0 1e-9 2e-9} {0 0 0} {1.5e-9} 1e-9 2e-9}
} -match glob -result {window_charges: the window around *}

test charges-garbled {a garbled current fails} -body {
    message {loopmeasure::window_charges {0 1e-9 2e-9} {0 nan 0} {1e-9} 0.5e-9 0.5e-9}
} -match glob -result {window_charges: current *}

test sign-known {one wrong step among three checked} -body {
    loopmeasure::wrong_sign_corrections {30e-12 -25e-12 1e-12 40e-12} {1e-3 -1e-3 -1e-3 -2e-3} 0 10e-12
} -result {1 3}

test sign-static {the static error is the reference for the sign} -body {
    loopmeasure::wrong_sign_corrections {30e-12 5e-12} {-1e-3 -1e-3} 20e-12 4e-12
} -result {1 2}

test sign-length {unequal lists fail} -body {
    message {loopmeasure::wrong_sign_corrections {1 2} {1} 0 0}
} -match glob -result {wrong_sign_corrections: *}

# counter and detector timing, line period 1 ns, sel rising at 1, 11 and 21 ns
set columns {sel v(sel) timeout v(timeout) up v(up) dn v(dn) clk_div v(clk_div) phase_ok v(phase_ok)}
set cases [file join $here cases]

test timing-known {the known cycles give one extra pulse, setup 2.2 and hold 3.1 periods} -body {
    set table [measure::read_table [file join $cases loop_counter_timing.txt]]
    set result [loopmeasure::counter_timing $table $columns 0.9 1e-9 0.5e-9 21.5e-9 2]
    list [dict get $result extra] [dict get $result missing] [dict get $result low] \
        [near 2.2 [dict get $result setup] 1e-6] [near 3.1 [dict get $result hold] 1e-6] \
        [near 3.25 [lindex [dict get $result setups] 0] 1e-6] [near 4.1 [lindex [dict get $result holds] 1] 1e-6]
} -result {1 0 0 1 1 1 1}

test timing-count {a record with fewer cycles than asked fails} -body {
    set table [measure::read_table [file join $cases loop_counter_timing.txt]]
    message {loopmeasure::counter_timing $table $columns 0.9 1e-9 0.5e-9 21.5e-9 3}
} -match glob -result {counter_timing: 3 sel rises *}

test timing-missing {a record without phase_ok fails} -body {
    set table [measure::read_table [file join $cases loop_counter_timing_no_phase_ok.txt]]
    message {loopmeasure::counter_timing $table $columns 0.9 1e-9 0.5e-9 21.5e-9 2}
} -match glob -result {column: no vector "v(phase_ok)"*}

test extra-early-pulse {a pulse 0.7 periods after the close is extra, the mid-cycle one is not} -body {
    loopmeasure::extra_timeouts {0 10e-9 20e-9} {0.6e-9 10.6e-9} {1.3e-9 7e-9 17e-9} 1e-9
} -result {1 0}

test extra-boundary {a pulse 2.4 periods after the close is extra, at 2.6 it is the clear} -body {
    list [loopmeasure::extra_timeouts {0 10e-9} {0.6e-9} {3.0e-9} 1e-9] \
        [loopmeasure::extra_timeouts {0 10e-9} {0.6e-9} {3.2e-9} 1e-9]
} -result {{1 1} {0 0}}

test extra-two-late {two pulses late in one cycle count one extra} -body {
    loopmeasure::extra_timeouts {0 10e-9} {0.6e-9} {6e-9 8e-9} 1e-9
} -result {1 0}

test extra-no-window-close {a cycle whose sel never falls fails} -body {
    message {loopmeasure::extra_timeouts {0 10e-9} {12e-9} {6e-9} 1e-9}
} -match glob -result {extra_timeouts: sel does not fall*}

test extra-garbled {a garbled timeout edge fails} -body {
    message {loopmeasure::extra_timeouts {0 10e-9} {0.6e-9} {6e-9 x} 1e-9}
} -match glob -result {extra_timeouts: timeout rise list *}

# two cycles of 10 ns, events ending at 1.8 and 11.7 ns
proc margins {clocks clears levels} {
    loopmeasure::phase_ok_margins {0 10e-9 20e-9} {0.6e-9 10.6e-9} {1.7e-9 1.8e-9 11.7e-9} \
        $clocks $clears $levels 0.9 1e-9
}

test margins-worst-first {the smaller setup and hold are picked in the first cycle} -body {
    set result [margins {4e-9 15e-9} {7e-9 19.5e-9} {1.8 1.8}]
    list [near 2.2 [dict get $result setup] 1e-6] [near 3.0 [dict get $result hold] 1e-6] [dict get $result low]
} -result {1 1 0}

test margins-worst-last {the smaller setup and hold are picked in the second cycle} -body {
    set result [margins {5e-9 13.9e-9} {9.5e-9 16.9e-9} {1.8 1.8}]
    list [near 2.2 [dict get $result setup] 1e-6] [near 3.0 [dict get $result hold] 1e-6]
} -result {1 1}

test margins-period {a line period of half the length doubles the margins} -body {
    set result [loopmeasure::phase_ok_margins {0 10e-9} {0.6e-9} {1.8e-9} {4e-9} {8e-9} {1.8} 0.9 0.5e-9]
    list [near 4.4 [dict get $result setup] 1e-6] [near 8.0 [dict get $result hold] 1e-6]
} -result {1 1}

test margins-order {a clock before the event end and a clear before the clock read negative} -body {
    set result [loopmeasure::phase_ok_margins {0 10e-9} {0.6e-9} {1.8e-9} {1.3e-9} {1.9e-9 8e-9} {0.2} 0.9 1e-9]
    list [near -0.5 [dict get $result setup] 1e-6] [near 0.6 [dict get $result hold] 1e-6] [dict get $result low]
} -result {1 1 1}

test margins-two-clocks {two clk_div rises in one cycle fail} -body {
    message {margins {4e-9 5e-9 14e-9} {8e-9 18e-9} {1.8 1.8}}
} -match glob -result {phase_ok_margins: 2 clk_div rises *}

test margins-no-clear {a phase_ok that never falls fails} -body {
    message {margins {4e-9 14e-9} {8e-9} {1.8 1.8}}
} -match glob -result {phase_ok_margins: phase_ok does not fall*}

test margins-no-event {a cycle without a detector event fails} -body {
    message {loopmeasure::phase_ok_margins {0 10e-9} {0.6e-9} {5e-9} {6e-9} {8e-9} {1.8} 0.9 1e-9}
} -match glob -result {phase_ok_margins: no detector event*}

test margins-garbled {a garbled level fails} -body {
    message {margins {4e-9 14e-9} {8e-9 18e-9} {1.8 high}}
} -match glob -result {phase_ok_margins: phase_ok level *}

# fb phases
test fb-phase-known {the 450 ps low phase inside the window is the shortest} -body {
    near 450e-12 [loopmeasure::shortest_phase_between {0 1.3e-9 2.6e-9} {0.65e-9 2.15e-9 3.25e-9} 0 3e-9] 1e-18
} -result 1

test fb-phase-either-order {the short phase is found early or late in the window} -body {
    list [near 300e-12 [loopmeasure::shortest_phase_between {0 1e-9 2e-9} {0.3e-9 1.5e-9} 0 2.5e-9] 1e-18] \
        [near 300e-12 [loopmeasure::shortest_phase_between {0 1e-9 2e-9} {0.5e-9 1.3e-9} 0 2.5e-9] 1e-18]
} -result {1 1}

test fb-phase-outside {a short phase outside the window is left out} -body {
    near 500e-12 [loopmeasure::shortest_phase_between {0 0.2e-9 1.2e-9} {0.1e-9 0.7e-9 1.7e-9} 0.15e-9 2e-9] 1e-18
} -result 1

test fb-phase-garbled {a garbled edge fails} -body {
    message {loopmeasure::shortest_phase_between {0 abc} {0.5e-9} 0 2e-9}
} -match glob -result {shortest_phase_between: rise list *}

# enable after the fb fall
test rise-after-fall-known {each rise is timed from the latest fall before it} -body {
    lassign [loopmeasure::rise_after_fall {1.5e-9 41.6e-9} {0.9e-9 1.0e-9 41.0e-9} 0 50e-9] low mean high
    list [near 500e-12 $low 1e-18] [near 550e-12 $mean 1e-18] [near 600e-12 $high 1e-18]
} -result {1 1 1}

test rise-after-fall-order {the smallest and largest are found in either order} -body {
    lassign [loopmeasure::rise_after_fall {1.6e-9 41.5e-9} {1.0e-9 41.0e-9} 0 50e-9] low mean high
    list [near 500e-12 $low 1e-18] [near 600e-12 $high 1e-18]
} -result {1 1}

test rise-after-fall-window {rises outside the window are left out} -body {
    lassign [loopmeasure::rise_after_fall {1.9e-9 41.5e-9} {1.0e-9 41.0e-9} 10e-9 50e-9] low mean high
    list [near 500e-12 $low 1e-18] [near 500e-12 $high 1e-18]
} -result {1 1}

test rise-after-fall-none {a rise with no fall before it fails} -body {
    message {loopmeasure::rise_after_fall {0.5e-9} {1.0e-9} 0 2e-9}
} -match glob -result {rise_after_fall: no fall before*}

test rise-after-fall-empty {a window with no rise fails} -body {
    message {loopmeasure::rise_after_fall {0.5e-9} {0.1e-9} 1e-9 2e-9}
} -match glob -result {rise_after_fall: no rise*}

test rise-after-fall-garbled {a garbled edge fails} -body {
    message {loopmeasure::rise_after_fall {0 abc} {0.5e-9} 0 2e-9}
} -match glob -result {rise_after_fall: rise list *}

# divider timeout of the fit, line period 1.2903 ns
proc fit_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return [fit::figures $text timeout]
}

test fit-timeout-known {4.906 ns from the opening fb fall is 3.802 line periods} -body {
    near 3.80217 [fit::timeout_periods [fit_case fit_timeout.log] 1.2903e-9] 1e-4
} -result 1

test fit-timeout-period {half the line period doubles the periods} -body {
    near 7.60434 [fit::timeout_periods [fit_case fit_timeout.log] 0.64515e-9] 1e-4
} -result 1

test fit-timeout-high {a timeout already high when the window opens fails} -body {
    message {fit::timeout_periods [fit_case fit_timeout_high.log] 1.2903e-9}
} -match glob -result {*already high*}

test fit-timeout-missing {a run that printed no timeout fails} -body {
    message {fit::timeout_periods [dict remove [fit_case fit_timeout.log] timeout_open_s] 1.2903e-9}
} -match glob -result {fit: timeout printed no timeout_open_s}

test fit-timeout-garbled {a garbled timeout figure fails} -body {
    message {fit::figures "timeout_open_s = 4.9e-09x\n" timeout}
} -match glob -result {*timeout_open_s is not a number*}

# loop parameters from the environment
proc loop_with {name value} {
    set script [file join $::here .. benches loop.tcl]
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set ::env($key) $script
    }
    set ::env(SIGNOFF_DIR) [file dirname $script]
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_CORNER) tt
    set ::env($name) $value
    set status [catch {exec [info nameofexecutable] $script loop 2>@1} text]
    unset ::env($name)
    list $status $text
}

test loop-n-garbled {a LOOP_N that is not a number fails} -body {
    loop_with LOOP_N abc
} -match glob -result {1 {*LOOP_N must be an integer from 28 to 31*}}

test loop-n-out-of-range {a LOOP_N above 31 fails} -body {
    loop_with LOOP_N 32
} -match glob -result {1 {*LOOP_N must be an integer from 28 to 31*}}

test loop-reltol-garbled {a LOOP_RELTOL that is not a number fails} -body {
    loop_with LOOP_RELTOL 1e-4x
} -match glob -result {1 {*LOOP_RELTOL must be a number*}}


# Line rises of count reference periods of 5 ns, 5 line periods each, with offsets by position
# that add to zero, and a supply held at one level through each position.
proc position_record {count offsets levels} {
    set refs {}
    set rises {}
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend refs [expr {$i * 5e-9}]
    }
    set t 0.05e-9
    for {set i 0} {$i < $count} {incr i} {
        foreach offset $offsets level $levels {
            lappend rises $t
            lappend times $t [expr {$t + 1e-15}]
            lappend values [lindex $values end] $level
            set t [expr {$t + 1e-9 + $offset}]
        }
    }
    lappend rises $t
    lappend times $t [expr {$t + 1e-9}]
    lappend values [lindex $values end] [lindex $values end]
    set values [lreplace $values 0 0 [lindex $levels 0]]
    return [list $rises $refs $times $values]
}

set position_offsets {20e-12 0 -10e-12 -15e-12 5e-12}
set position_levels {1.6007 1.6 1.5995 1.5998 1.6001}

test position-periods {periods by position start at the replaced edge} -body {
    lassign [position_record 4 $position_offsets $position_levels] rises refs times values
    set result [loopmeasure::by_position $rises $refs 4 5 $times $values]
    set ok 1
    foreach period [dict get $result periods] offset $position_offsets {
        set ok [expr {$ok && [near [expr {1e-9 + $offset}] $period 1e-16]}]
    }
    set ok
} -result 1

test position-levels {the supply's mean by position and its spread of 1.2 mV} -body {
    lassign [position_record 4 $position_offsets $position_levels] rises refs times values
    set result [loopmeasure::by_position $rises $refs 4 5 $times $values]
    set ok [near 1.2e-3 [dict get $result spread] 1e-8]
    foreach level [dict get $result levels] expected $position_levels {
        set ok [expr {$ok && [near $expected $level 1e-8]}]
    }
    set ok
} -result 1

test position-spread-order {the spread is the same with the levels in the other order} -body {
    set reversed [lreverse $position_levels]
    lassign [position_record 4 $position_offsets $reversed] rises refs times values
    set result [loopmeasure::by_position $rises $refs 4 5 $times $values]
    list [near 1.2e-3 [dict get $result spread] 1e-8] [near 1.6001 [lindex [dict get $result levels] 0] 1e-8]
} -result {1 1}

test position-wrong-count {a reference period of 6 line periods fails} -body {
    lassign [position_record 4 $position_offsets $position_levels] rises refs times values
    message {loopmeasure::by_position $rises $refs 4 6 $times $values}
} -match glob -result {*5 line periods between*6 expected}

test position-missing-edges {too few reference edges fail} -body {
    lassign [position_record 4 $position_offsets $position_levels] rises refs times values
    message {loopmeasure::by_position $rises [lrange $refs 0 2] 4 5 $times $values}
} -match glob -result {*need 5 edges*}

test position-garbled {a garbled supply sample fails} -body {
    lassign [position_record 4 $position_offsets $position_levels] rises refs times values
    message {loopmeasure::by_position $rises $refs 4 5 $times [lreplace $values 3 3 x]}
} -match glob -result {*not a finite number*}

test position-short-record {a supply record that ends early fails} -body {
    lassign [position_record 4 $position_offsets $position_levels] rises refs times values
    message {loopmeasure::by_position $rises $refs 4 5 [lrange $times 0 20] [lrange $values 0 20]}
} -match glob -result {*does not cover*}

# free-run reading span, 12 periods read, at every N with its target period
test reading-span-margin {every N from 28 to 31 gets its 13 rises with a target period to spare} -body {
    set ok 1
    foreach n {28 29 30 31} {
        set target [expr {40e-9 / $n}]
        set span [loopmeasure::reading_span 12 $target 17e-9]
        set ok [expr {$ok && $span >= 14 * $target - 1e-18}]
    }
    set ok
} -result 1

test reading-span-known {at 700 MHz 12 periods read over 20.0 ns, and the floor holds at 1 GHz} -body {
    list [near 20e-9 [loopmeasure::reading_span 12 [expr {1 / 700e6}] 17e-9] 1e-15] \
        [near 17e-9 [loopmeasure::reading_span 12 1e-9 17e-9] 1e-15]
} -result {1 1}

test reading-span-garbled {a target period that is not positive fails} -body {
    list [message {loopmeasure::reading_span 12 0 17e-9}] [message {loopmeasure::reading_span 12 abc 17e-9}]
} -match glob -result {*must be positive* *not a finite number*}

cleanupTests
