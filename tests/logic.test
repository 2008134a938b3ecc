package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches closed_model.tcl]
set cases [file join $here cases]

proc states_table {} {
    global cases
    return [measure::read_table [file join $cases logic_states.txt]]
}

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# reduced state trail
test logic-1.1 {state sequence in order, bits read MSB first} -body {
    dict get [closed::reduce [states_table]] states
} -result {REGULATE SEARCH FINE ACQUIRE LOCKED HOLD FINE ACQUIRE LOCKED}

test logic-1.2 {lock time from reset release} -body {
    near [dict get [closed::reduce [states_table]] lock_us] 29.8 1e-6
} -result 1

test logic-1.3 {relock counts from the return, not from the first lock} -body {
    near [dict get [closed::reduce [states_table] 45e-6] relock_us] 5.0 1e-6
} -result 1

test logic-1.4 {no relock before the return} -body {
    dict get [closed::reduce [states_table] 60e-6] relock_us
} -result -1

test logic-1.5 {end flags, band and code} -body {
    set result [closed::reduce [states_table]]
    list [dict get $result state] [dict get $result locked] [dict get $result ref_lost] \
        [dict get $result band] [dict get $result code] [dict get $result sel_line]
} -result {LOCKED 1 0 6 3 1}

test logic-1.6 {realign rises} -body {
    dict get [closed::reduce [states_table]] realign_rises
} -result {2.04000000e-05 4.83000000e-05}

test logic-1.7 {entry times} -body {
    lrange [dict get [closed::reduce [states_table]] entries] 4 5
} -result {3.00000000e-05 4.00000000e-05}

# garbled and missing input
test logic-2.1 {unknown state code} -body {
    message {closed::reduce [measure::read_table [file join $cases logic_unknown_state.txt]]}
} -match glob -result {reduce: unknown state code 7 at *}

test logic-2.2 {missing vector} -body {
    set table [states_table]
    dict unset table locked
    message {closed::reduce $table}
} -match glob -result {column: no vector "locked"*}

test logic-2.3 {missing file} -body {
    message {measure::read_table [file join $cases no_such_file.txt]}
} -match glob -result {read_table: no such file*}

test logic-2.4 {non-numeric field} -body {
    message {measure::read_table [file join $cases non_numeric.txt]}
} -match glob -result {*is not a number*}

test logic-2.5 {single sample} -body {
    set table {}
    foreach name [dict keys [states_table]] {
        dict set table $name [lrange [dict get [states_table] $name] 0 0]
    }
    message {closed::reduce $table}
} -result {reduce: fewer than two samples}

# reference source
test logic-3.1 {first edges of a running reference} -body {
    lrange [closed::reference_points 100e-9 {}] 0 9
} -result {0 0 2.000000e-08 0.0 2.020000e-08 1.8 4.000000e-08 1.8 4.020000e-08 0.0}

test logic-3.2 {stuck high leaves one rising edge and no other} -body {
    set points [closed::reference_points 400e-9 {{100e-9 high}}]
    set last [lrange $points end-3 end]
    list [llength $points] $last
} -result {22 {1.000000e-07 0.0 1.002000e-07 1.8}}

test logic-3.3 {stuck low ends on the last fall} -body {
    lrange [closed::reference_points 400e-9 {{90e-9 low}}] end-3 end
} -result {8.000000e-08 1.8 8.020000e-08 0.0}

test logic-3.4 {phase shift moves every later edge} -body {
    set points [closed::reference_points 200e-9 {{100e-9 shift -10e-9}}]
    lsearch -all -inline -regexp $points {^9\.0+e-08$}
} -result {9.000000e-08}

test logic-3.5 {return after a stop} -body {
    set points [closed::reference_points 300e-9 {{100e-9 low} {200e-9 run}}]
    set first [lsearch $points 2.000000e-07]
    list [lsearch $points 1.000000e-07] [lrange $points $first [expr {$first + 3}]]
} -result {-1 {2.000000e-07 0.0 2.002000e-07 1.8}}

test logic-3.6 {unknown event} -body {
    message {closed::reference_points 100e-9 {{10e-9 sideways}}}
} -result {reference_points: unknown event "sideways"}

# register writes
test logic-4.1 {toggle and data of two writes} -body {
    set lines [split [closed::write_sources {{1e-6 0x81} {2e-6 0x01}}] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 8]
} -result {{vcfg_write cfg_write 0 pwl(0 0 1.000000e-06 0.0 1.000200e-06 1.8 2.000000e-06 1.8 2.000200e-06 0.0)} {vcfg_wdata7 cfg_wdata7 0 pwl(0 0 9.000000e-07 0 9.002000e-07 1.8 1.900000e-06 1.8 1.900200e-06 0.0)} {vcfg_wdata0 cfg_wdata0 0 pwl(0 0 9.000000e-07 0 9.002000e-07 1.8 1.900000e-06 1.8 1.900200e-06 1.8)}}

test logic-4.2 {C outside 4 to 7 is refused} -body {
    message {closed::deck {name x stop 1e-6 n 32} {} {} x.txt}
} -result {deck: N = 32 is outside 28 to 31}

# end of the run and trigger
test logic-5.1 {samples after the stop are dropped} -body {
    set table [closed::truncate [states_table] 45e-6]
    list [lindex [dict get $table time] end] [llength [dict get $table locked]]
} -result {4.50000000e-05 10}

test logic-5.2 {trigger time from the microseconds since it} -body {
    set table [dict create time {0 1e-6 2e-6 3e-6} since {0 0 0.5 1.5}]
    near [closed::trigger_time $table] 1.5e-6 1e-12
} -result 1

test logic-5.3 {no trigger} -body {
    closed::trigger_time [dict create time {0 1e-6} since {0 0}]
} -result {}

test logic-5.4 {stuck high after the trigger sets in a high window and holds the reference at vdd} -body {
    lassign [closed::triggered {trigger lock after {reference {{1e-6 high} {3e-6 run}}}}] text shifted
    list $shifted [regexp {vsafe1 safe1 0 pulse\(0 1 2\.100000e-08 } $text] \
        [regexp {bevent1 0 event1 i = \(\(v\(since\) > 1\.0 && v\(safe1\) > 0\.5\)} $text] \
        [regexp {vsafe2 safe2 0 pulse\(0 1 2\.100000e-08 } $text] \
        [regexp {\(min\(max\(\(v\(event1\) - \(0\.5\)\) / 0\.01, 0\), 1\) - min\(max\(\(v\(event2\) - \(0\.5\)\) / 0\.01, 0\), 1\)\) \* 1\.8 } $text] \
        [regexp {bsince 0 since i = \(v\(locked\) > 0\.9\)} $text]
} -result {0 1 1 1 1 1}

test logic-5.5 {a phase jump takes the shifted copy over while both copies are low} -body {
    lassign [closed::triggered {trigger acquire after {reference {{1e-6 shift -10e-9}}}}] text shifted
    list $shifted [regexp {vsafe1 safe1 0 pulse\(0 1 1\.000000e-09 10p 10p 7\.990000e-09 } $text] \
        [regexp {min\(max\(\(v\(event1\) - \(0\.5\)\) / 0\.01, 0\), 1\) \* v\(ref_shifted\)$} $text] \
        [regexp {v\(state2\) < 0\.9} $text]
} -result {-10e-9 1 1 1}

test logic-5.7 {stuck low from a stop that leaves no edge} -body {
    message {closed::triggered {trigger lock after {reference {{1e-6 high} {2e-6 low}}}}}
} -result {triggered: the reference goes low from high, which makes an edge}

test logic-5.8 {a second jump is refused} -body {
    message {closed::triggered {trigger lock after {reference {{1e-6 shift -5e-9} {2e-6 shift -5e-9}}}}}
} -result {triggered: one jump while the reference runs, not at 2e-6 s}

# windows in which the reference keeps its level
test logic-6.1 {high and low windows begin 1 ns after the edge} -body {
    list [closed::safe_window high 0.0] [closed::safe_window low 0.0]
} -result {{2.1e-8 9e-9} {1e-9 9e-9}}

test logic-6.2 {a copy 10 ns early moves the windows 10 ns earlier, wrapped into the period} -body {
    set high [closed::safe_window high -10e-9]
    set low [closed::safe_window low -10e-9]
    list [near [lindex $high 0] 11e-9 1e-15] [near [lindex $low 0] 31e-9 1e-15] [lindex $low 1]
} -result {1 1 9e-9}

test logic-6.3 {both copies low after a jump either way} -body {
    set early [closed::safe_window both 0.0 -10e-9]
    set late [closed::safe_window both 0.0 10e-9]
    list [near [lindex $early 0] 1e-9 1e-15] [near [lindex $early 1] 8e-9 1e-15] \
        [near [lindex $late 0] 11e-9 1e-15] [near [lindex $late 1] 8e-9 1e-15]
} -result {1 1 1 1}

test logic-6.4 {a jump of half a period leaves no window} -body {
    message {closed::safe_window both 0.0 20e-9}
} -result {safe_window: a jump of 2e-8 s leaves no time with both copies low}

test logic-6.5 {a jump that leaves under 3 ns fails} -body {
    message {closed::safe_window both 0.0 -18e-9}
} -match glob -result {safe_window: the both window is 2* s long}

test logic-6.6 {unknown level} -body {
    message {closed::safe_window middle 0.0}
} -result {safe_window: unknown level "middle"}

test logic-5.6 {unknown trigger} -body {
    message {closed::triggered {trigger sideways after {}}}
} -result {triggered: unknown trigger "sideways"}

# model bench cases
test logic-7.1 {a slow line scales every band, a fast one the other way} -body {
    set slow [closed::scaled_line {f0_b0 700e6 f0_b7 800e6 band 3} 0.96]
    set fast [closed::scaled_line {f0_b0 700e6 f0_b7 800e6} 1.04]
    list [near [dict get $slow f0_b0] 672e6 1] [near [dict get $slow f0_b7] 768e6 1] \
        [near [dict get $fast f0_b0] 728e6 1] [dict exists $slow band]
} -result {1 1 1 0}

test logic-7.2 {a garbled fitted frequency fails} -body {
    message {closed::scaled_line {f0_b0 abc} 0.96}
} -match glob -result {*f0_b0 is not a number*}

test logic-7.3 {worst of unequal values in either order} -body {
    list [dict get [closed::summary {a 20.5 10 b 27.25 12}] worst_us] \
        [dict get [closed::summary {b 27.25 12 a 20.5 10}] worst_us] \
        [dict get [closed::summary {a 20.5 10 b 27.25 12}] cpu_s] \
        [dict get [closed::summary {a 20.5 10 b 27.25 12}] cases]
} -result {27.25 27.25 22.0 {a 20.50 b 27.25}}

test logic-7.4 {no cases fail} -body {
    message {closed::summary {}}
} -result {summary: 0 fields, not name, value and cpu of each case}

test logic-7.5 {a garbled time fails} -body {
    message {closed::summary {a 20.5 10 b none 12}}
} -result {summary: case b has "none" and "12"}

# longest phase of a sampled clock
test logic-9.1 {longest output phase, a long low phase} -body {
    near [closed::longest_phase {0 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9} \
        {1.8 0 0 0 0 1.8 1.8 0}] 40e-9 1e-15
} -result 1

test logic-9.2 {longest output phase, a long high phase} -body {
    near [closed::longest_phase {0 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9} \
        {0 1.8 1.8 1.8 1.8 0 0 1.8}] 40e-9 1e-15
} -result 1

test logic-9.3 {longest output phase, stopped to the end} -body {
    near [closed::longest_phase {0 10e-9 20e-9 30e-9 40e-9} {0 1.8 0 0 0}] 20e-9 1e-15
} -result 1

test logic-9.4 {longest output phase, lists of unequal length} -body {
    message {closed::longest_phase {0 10e-9 20e-9} {0 1.8}}
} -result {longest_phase: 3 times and 2 values}

test logic-9.5 {longest output phase, a garbled sample} -body {
    message {closed::longest_phase {0 10e-9 20e-9} {0 x 1.8}}
} -result {longest_phase: sample "x" at 10e-9}

cleanupTests
