package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]

# each expected value is a pair {value tolerance}
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

proc edge_train {fOut count offset modulation} {
    set pi [expr {acos(-1.0)}]
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k / $fOut}]
        set shift 0.0
        foreach {amplitude frequency phase} $modulation {
            set shift [expr {$shift + $amplitude * sin(2.0 * $pi * $frequency * $t + $phase)}]
        }
        lappend edges [expr {$offset + $t + $shift}]
    }
    return $edges
}

set fOut 775e6
set fRef 25e6

# read_table
test read_table-1 {single time column} -body {
    set table [measure::read_table [file join $cases wrdata_singlescale.txt]]
    list [dict keys $table] [llength [dict get $table time]] \
        [lindex [dict get $table v(ref)] 4] [lindex [dict get $table v(fb)] 4]
} -result {{time v(ref) v(fb)} 13 1.80000000e+00 0.00000000e+00}

test read_table-2 {paired time columns give the same table} -body {
    expr {[measure::read_table [file join $cases wrdata_paired.txt]] eq
          [measure::read_table [file join $cases wrdata_singlescale.txt]]}
} -result 1

test read_table-3 {missing file} -body {
    message {measure::read_table [file join $cases absent.txt]}
} -match glob -result {read_table: no such file *absent.txt"}

test read_table-4 {empty file} -body {
    message {measure::read_table [file join $cases empty.txt]}
} -match glob -result {read_table: *empty.txt" is empty}

test read_table-5 {header without rows} -body {
    message {measure::read_table [file join $cases header_only.txt]}
} -match glob -result {*has a header but no data rows}

test read_table-6 {no header line} -body {
    message {measure::read_table [file join $cases no_header.txt]}
} -match glob -result {*line 1: no header line*}

test read_table-7 {line with a field missing} -body {
    message {measure::read_table [file join $cases garbled_line.txt]}
} -match glob -result {*garbled_line.txt" line 5: 2 fields, the header has 3}

test read_table-8 {non-numeric field} -body {
    message {measure::read_table [file join $cases non_numeric.txt]}
} -match glob -result {*line 4: "9.0000000oe-01" in column "v(fb)" is not a number}

# crossings
test crossings-1 {triangle from file, rising} -body {
    set table [measure::read_table [file join $cases wrdata_singlescale.txt]]
    measure::crossings [dict get $table time] [dict get $table v(ref)] 1.0 rise
} -match within -result {{0.55556e-9 1e-14} {2.55556e-9 1e-14}}

test crossings-2 {triangle from file, falling} -body {
    set table [measure::read_table [file join $cases wrdata_singlescale.txt]]
    measure::crossings [dict get $table time] [dict get $table v(ref)] 1.0 fall
} -match within -result {{1.44444e-9 1e-14}}

set pi [expr {acos(-1.0)}]
set times {}
set sine {}
for {set i 0} {$i <= 300} {incr i} {
    lappend times [expr {$i * 1e-8}]
    lappend sine [expr {sin(2.0 * $pi * 1e6 * $i * 1e-8)}]
}

test crossings-3 {sine at 1 MHz, rising at 1/12 of the period} -body {
    measure::crossings $times $sine 0.5 rise
} -match within -result {{0.08333e-6 1e-10} {1.08333e-6 1e-10} {2.08333e-6 1e-10}}

test crossings-4 {sine at 1 MHz, falling at 5/12 of the period} -body {
    measure::crossings $times $sine 0.5 fall
} -match within -result {{0.41667e-6 1e-10} {1.41667e-6 1e-10} {2.41667e-6 1e-10}}

test crossings-5 {unequal list lengths} -body {
    message {measure::crossings {0 1 2} {0 1} 0.5 rise}
} -result {crossings: 3 times against 2 values}

test crossings-6 {bad edge name} -body {
    message {measure::crossings {0 1} {0 1} 0.5 up}
} -result {crossings: edge must be rise or fall, got "up"}

# phase_errors
set references {100e-9 140e-9 180e-9}

proc feedback {references offsets} {
    set edges {}
    foreach ref $references {
        foreach offset $offsets {
            lappend edges [expr {$ref + $offset}]
        }
    }
    return [lsort -real $edges]
}

test phase_errors-1 {feedback late is positive} -body {
    measure::phase_errors $references \
        [feedback $references {-1.26e-9 30e-12 1.32e-9}] 200e-12
} -match within -result {{30e-12 1e-15} {30e-12 1e-15} {30e-12 1e-15}}

test phase_errors-2 {feedback early is negative} -body {
    measure::phase_errors $references \
        [feedback $references {-1.31e-9 -20e-12 1.27e-9}] 200e-12
} -match within -result {{-20e-12 1e-15} {-20e-12 1e-15} {-20e-12 1e-15}}

test phase_errors-3 {nearer edge early} -body {
    measure::phase_errors $references [feedback $references {-30e-12 50e-12}] 200e-12
} -match within -result {{-30e-12 1e-15} {-30e-12 1e-15} {-30e-12 1e-15}}

test phase_errors-4 {nearer edge late} -body {
    measure::phase_errors $references [feedback $references {-50e-12 30e-12}] 200e-12
} -match within -result {{30e-12 1e-15} {30e-12 1e-15} {30e-12 1e-15}}

test phase_errors-5 {errors keep the order of the reference edges} -body {
    measure::phase_errors $references {100.03e-9 139.99e-9 180.005e-9} 200e-12
} -match within -result {{30e-12 1e-15} {-10e-12 1e-15} {5e-12 1e-15}}

test phase_errors-6 {no feedback edge in the window} -body {
    message {measure::phase_errors $references [feedback $references {150e-12}] 100e-12}
} -result {phase_errors: no feedback edge within 100e-12 s of the reference edge at 100e-9 s}

# drift and static_error
test drift-1 {maximum first, minimum last} -body {
    measure::drift {100 9 1 4 -3} 4
} -result 12

test drift-2 {minimum first, maximum last} -body {
    measure::drift {100 -3 4 1 9} 4
} -result 12

test drift-3 {too few errors} -body {
    message {measure::drift {1 2 3} 4}
} -result {drift: need the last 4 values, only 3 given}

test static_error-1 {negative mean, largest last} -body {
    measure::static_error {100 -10 -20 -30 -60} 4
} -match within -result {{30 1e-12}}

test static_error-2 {negative mean, largest first} -body {
    measure::static_error {100 -60 -30 -20 -10} 4
} -match within -result {{30 1e-12}}

test static_error-3 {positive mean} -body {
    measure::static_error {-100 10 20 30 60} 4
} -match within -result {{30 1e-12}}

test static_error-4 {too few errors} -body {
    message {measure::static_error {} 1}
} -result {static_error: need the last 1 values, only 0 given}

# edges_per_period
set refEdges {}
set outEdges {}
for {set j 0} {$j <= 5} {incr j} {
    set ref [expr {$j / $fRef}]
    lappend refEdges $ref
    for {set i 0} {$i < 31} {incr i} {
        lappend outEdges [expr {$ref + $i / $fOut}]
    }
}

test edges_per_period-1 {31 edges a period, edges on the reference edge} -body {
    measure::edges_per_period $outEdges $refEdges 4
} -result {31 31 31 31}

test edges_per_period-2 {one period with 30} -body {
    measure::edges_per_period [lreplace $outEdges 110 110] $refEdges 4
} -result {31 31 30 31}

test edges_per_period-3 {too few reference edges} -body {
    message {measure::edges_per_period $outEdges $refEdges 6}
} -result {edges_per_period: 6 periods need 7 reference edges, only 6 given}

# spur_dbc
set expected [expr {20.0 * log10($pi * $fOut * 2e-12)}]

test spur_dbc-1 {2 ps at 25 MHz} -body {
    measure::spur_dbc [edge_train $fOut 315 123.4e-9 [list 2e-12 $fRef 0.7]] $fRef
} -match within -result [list [list $expected 0.3]]

test spur_dbc-2 {4 ps is 6 dB higher} -body {
    set small [measure::spur_dbc [edge_train $fOut 315 123.4e-9 [list 2e-12 $fRef 0.7]] $fRef]
    set large [measure::spur_dbc [edge_train $fOut 315 123.4e-9 [list 4e-12 $fRef 0.7]] $fRef]
    expr {$large - $small}
} -match within -result {{6.02 0.05}}

test spur_dbc-3 {pure edge train} -body {
    expr {[measure::spur_dbc [edge_train $fOut 315 123.4e-9 {}] $fRef] < -100}
} -result 1

test spur_dbc-4 {two reference periods, sine phase} -body {
    measure::spur_dbc [edge_train $fOut 62 0 [list 2e-12 $fRef 0.0]] $fRef
} -match within -result [list [list $expected 0.3]]

test spur_dbc-5 {largest sideband at 3 times the reference} -body {
    measure::spur_dbc [edge_train $fOut 310 0 \
        [list 1e-12 $fRef 0.3 3e-12 [expr {3 * $fRef}] 1.1]] $fRef
} -match within -result [list [list [expr {20.0 * log10($pi * $fOut * 3e-12)}] 0.3]]

test spur_dbc-6 {10 ps sawtooth of a replaced edge} -body {
    set edges {}
    for {set k 0} {$k < 310} {incr k} {
        lappend edges [expr {$k / $fOut + ($k % 31) * 10e-12 / 31}]
    }
    measure::spur_dbc $edges $fRef
} -match within -result [list [list [expr {20.0 * log10(10e-12 * $fOut)}] 0.3]]

test spur_dbc-7 {record shorter than two reference periods} -body {
    message {measure::spur_dbc [edge_train $fOut 46 0 {}] $fRef}
} -result {spur_dbc: record too short, 46 output edges cover less than 2 reference periods of 31 edges}

# read_table on a dc sweep
test read_table-9 {dc sweep with its own scale} -body {
    set table [measure::read_table [file join $cases wrdata_sweep.txt] v-sweep]
    list [dict keys $table] [lindex [dict get $table v-sweep] 5] \
        [lindex [dict get $table pump_up] 5]
} -result {{v-sweep pump_net pump_up dn_only} 8.250000000000e-01 2.050000000000e-05}

test read_table-10 {dc sweep read as a transient} -body {
    message {measure::read_table [file join $cases wrdata_sweep.txt]}
} -match glob -result {*line 1: first column is "v-sweep", expected "time"}

# column
test column-1 {vector present} -body {
    set table [measure::read_table [file join $cases wrdata_singlescale.txt]]
    lindex [measure::column $table v(fb)] 1
} -result 1.35000000e+00

test column-2 {vector absent} -body {
    set table [measure::read_table [file join $cases wrdata_singlescale.txt]]
    message {measure::column $table v(up)}
} -result {column: no vector "v(up)" in the table, only time v(ref) v(fb)}

# values_at
set ramp_times {0 1 2 4}
set ramp_values {0 2 4 0}

test values_at-1 {interpolated, at a point and between} -body {
    measure::values_at $ramp_times $ramp_values {0 0.25 2 3 4}
} -match within -result {{0 1e-12} {0.5 1e-12} {4 1e-12} {2 1e-12} {0 1e-12}}

test values_at-2 {before the record} -body {
    message {measure::values_at $ramp_times $ramp_values {-0.5}}
} -result {values_at: -0.5 s lies outside the record, 0 to 4 s}

test values_at-3 {after the record} -body {
    message {measure::values_at $ramp_times $ramp_values {4.5}}
} -result {values_at: 4.5 s lies outside the record, 0 to 4 s}

test values_at-4 {non-numeric sample} -body {
    message {measure::values_at $ramp_times {0 2 x 0} {1}}
} -result {values_at: waveform holds a non-number "x"}

test values_at-5 {times out of order} -body {
    message {measure::values_at {0 2 1 4} $ramp_values {1}}
} -result {values_at: time list is not in ascending order at 1}

# average
test average-1 {ramp, ends between samples} -body {
    measure::average {0 1 2 3 4} {0 2 4 6 8} 0.5 3.5
} -match within -result {{4 1e-12}}

test average-2 {step up inside the window} -body {
    measure::average {0 1 2 3 4} {0 0 10 10 10} 1 3
} -match within -result {{7.5 1e-12}}

test average-3 {step down inside the window} -body {
    measure::average {0 1 2 3 4} {10 10 0 0 0} 0.5 2.5
} -match within -result {{5 1e-12}}

test average-4 {window past the record} -body {
    message {measure::average {0 1 2} {1 1 1} 1 3}
} -result {average: window 1 to 3 s lies outside the record, 0 to 2 s}

test average-5 {reversed window} -body {
    message {measure::average {0 1 2} {1 1 1} 2 1}
} -result {average: window "2" to "1" is not an interval}

# frequency
test frequency-1 {four edges 1.29 ns apart} -body {
    measure::frequency {1e-9 2.29e-9 3.58e-9 4.87e-9}
} -match within -result {{775.19e6 0.01e6}}

test frequency-2 {one edge} -body {
    message {measure::frequency {1e-9}}
} -result {frequency: 1 edges, at least 2 needed}

test frequency-3 {edges out of order} -body {
    message {measure::frequency {1e-9 3e-9 2e-9}}
} -result {frequency: edge list is not in ascending order at 2e-9}

# shortest_phase
test shortest_phase-1 {short high phase first} -body {
    measure::shortest_phase {0 2.0 4.0} {0.4 3.1}
} -match within -result {{0.4 1e-12}}

test shortest_phase-2 {short low phase last} -body {
    measure::shortest_phase {0 2.0 3.95} {1.0 3.1}
} -match within -result {{0.85 1e-12}}

test shortest_phase-3 {from a waveform, 300 ps high and 900 ps low} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 240} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        lappend values [expr {fmod($t + 0.5e-12, 1.2e-9) < 0.3e-9 ? 1.8 : 0.0}]
    }
    measure::shortest_phase [measure::crossings $times $values 0.9 rise] \
        [measure::crossings $times $values 0.9 fall]
} -match within -result {{300e-12 1e-15}}

test shortest_phase-4 {two rises in a row} -body {
    message {measure::shortest_phase {0 1 2} {2.5}}
} -result {shortest_phase: two rises in a row, at 0 and 1 s}

test shortest_phase-5 {one edge} -body {
    message {measure::shortest_phase {1e-9} {}}
} -result {shortest_phase: 1 edges, at least 2 needed}

test shortest_phase-6 {non-numeric edge} -body {
    message {measure::shortest_phase {1e-9 x} {2e-9}}
} -result {shortest_phase: rising edge list holds a non-number "x"}

# longest_gap
test longest_gap-1 {between edges} -body {
    measure::longest_gap {2 3 7 8} 0 10
} -match within -result {{4 1e-12}}

test longest_gap-2 {from the start of the window} -body {
    measure::longest_gap {5 6 7} 0 7.5
} -match within -result {{5 1e-12}}

test longest_gap-3 {to the end of the window} -body {
    measure::longest_gap {1 2} 0 9
} -match within -result {{7 1e-12}}

test longest_gap-4 {edges outside the window are not gaps} -body {
    measure::longest_gap {-20 1 2 3 30} 0.5 3.5
} -match within -result {{1 1e-12}}

test longest_gap-5 {no edges} -body {
    measure::longest_gap {} 11e-9 660e-9
} -match within -result {{649e-9 1e-18}}

test longest_gap-6 {reversed window} -body {
    message {measure::longest_gap {1 2} 5 1}
} -result {longest_gap: window "5" to "1" is not an interval}

test longest_gap-7 {edges out of order} -body {
    message {measure::longest_gap {1 3 2} 0 5}
} -result {longest_gap: edge list is not in ascending order at 2}

# asserted_after
set logic_times {}
set logic_up {}
set logic_dn {}
for {set i 0} {$i <= 100} {incr i} {
    lappend logic_times [expr {$i * 0.1}]
    lappend logic_up [expr {$i >= 30 && $i <= 36 ? 1.8 : 0.0}]
    lappend logic_dn [expr {$i >= 70 && $i <= 76 ? 1.8 : 0.0}]
}
set timeouts {0.5 1.3 2.2 2.7 6.3 8.0}

test asserted_after-1 {one event with up, one with dn} -body {
    measure::asserted_after $timeouts 1.0 $logic_times 0.9 [list $logic_up $logic_dn]
} -result 2

test asserted_after-2 {twice the delay} -body {
    measure::asserted_after $timeouts 2.0 $logic_times 0.9 [list $logic_up $logic_dn]
} -result 1

test asserted_after-3 {half the delay} -body {
    measure::asserted_after $timeouts 0.5 $logic_times 0.9 [list $logic_up $logic_dn]
} -result 1

test asserted_after-4 {up alone} -body {
    measure::asserted_after $timeouts 1.0 $logic_times 0.9 [list $logic_up]
} -result 1

test asserted_after-5 {both high counts once} -body {
    measure::asserted_after {3.0} 0.2 $logic_times 0.9 [list $logic_up $logic_up]
} -result 1

test asserted_after-6 {event too late for the record} -body {
    message {measure::asserted_after {9.5} 1.0 $logic_times 0.9 [list $logic_up]}
} -result {values_at: 10.5 s lies outside the record, 0.0 to 10.0 s}

test asserted_after-7 {negative delay} -body {
    message {measure::asserted_after {1.0} -1.0 $logic_times 0.9 [list $logic_up]}
} -result {asserted_after: delay must be a number of 0 or more, got "-1.0"}

test asserted_after-8 {no signals} -body {
    message {measure::asserted_after {1.0} 1.0 $logic_times 0.9 {}}
} -result {asserted_after: no signals}

test asserted_after-9 {signal shorter than its times} -body {
    message {measure::asserted_after {1.0} 1.0 $logic_times 0.9 [list {0 0}]}
} -result {values_at: 101 times against 2 values}

# largest_magnitude
test largest_magnitude-1 {negative largest, last} -body {
    measure::largest_magnitude {1e-8 -2e-8 3e-8 -5e-8}
} -result 5e-8

test largest_magnitude-2 {positive largest, first} -body {
    measure::largest_magnitude {5e-8 -3e-8 2e-8 -1e-8}
} -result 5e-8

test largest_magnitude-3 {no values} -body {
    message {measure::largest_magnitude {}}
} -result {largest_magnitude: no values}

test largest_magnitude-4 {non-numeric value} -body {
    message {measure::largest_magnitude {1 nan 2}}
} -result {largest_magnitude: "nan" is not a number}

# monotonic
test monotonic-1 {rising} -body {
    measure::monotonic {-3e-4 -1e-4 2e-4 2.5e-4}
} -result 1

test monotonic-2 {one step back} -body {
    measure::monotonic {-3e-4 -1e-4 -1.5e-4 2e-4}
} -result 0

test monotonic-3 {two equal values} -body {
    measure::monotonic {-3e-4 -1e-4 -1e-4 2e-4}
} -result 0

test monotonic-4 {falling} -body {
    measure::monotonic {2e-4 1e-4 0 -1e-4}
} -result 0

test monotonic-5 {one value} -body {
    message {measure::monotonic {1e-4}}
} -result {monotonic: 1 values, at least 2 needed}

test monotonic-6 {non-numeric value} -body {
    message {measure::monotonic {1e-4 {} 2e-4}}
} -result {monotonic: "" is not a number}

# zero_crossing
test zero_crossing-1 {interpolated between events} -body {
    measure::zero_crossing {-100 -95 -90 -85} {-3e-4 -1e-4 3e-4 5e-4}
} -match within -result {{-93.75 1e-9}}

test zero_crossing-2 {on a sample} -body {
    measure::zero_crossing {-10 -5 0 5} {-2e-4 0 2e-4 4e-4}
} -match within -result {{-5 1e-9}}

test zero_crossing-3 {positive offset} -body {
    measure::zero_crossing {10 15 20} {-1e-4 -0.5e-4 1.5e-4}
} -match within -result {{16.25 1e-9}}

test zero_crossing-4 {falling through zero only} -body {
    message {measure::zero_crossing {-10 -5 0} {2e-4 1e-4 -1e-4}}
} -result {zero_crossing: the values cross zero upwards 0 times}

test zero_crossing-5 {twice} -body {
    message {measure::zero_crossing {0 1 2 3 4} {-1 1 -1 1 2}}
} -result {zero_crossing: the values cross zero upwards 2 times}

test zero_crossing-6 {unequal lengths} -body {
    message {measure::zero_crossing {0 1 2} {-1 1}}
} -result {zero_crossing: 3 positions against 2 values}

test zero_crossing-7 {non-numeric value} -body {
    message {measure::zero_crossing {0 1} {-1 x}}
} -result {zero_crossing: "x" is not a number}

# pulse and overlap
set pulse_rises {1.0e-9 6.02e-9 11.0e-9}
set pulse_falls {1.3e-9 6.4e-9 11.2e-9}

test pulse-1 {rise after the instant} -body {
    measure::pulse $pulse_rises $pulse_falls 5.9e-9 1e-9
} -match within -result {{6.02e-9 1e-18} {6.4e-9 1e-18}}

test pulse-2 {rise before the instant} -body {
    measure::pulse $pulse_rises $pulse_falls 6.1e-9 1e-9
} -match within -result {{6.02e-9 1e-18} {6.4e-9 1e-18}}

test pulse-3 {no rise in the window} -body {
    message {measure::pulse $pulse_rises $pulse_falls 3.5e-9 1e-9}
} -result {phase_errors: no feedback edge within 1e-9 s of the reference edge at 3.5e-9 s}

test pulse-4 {no fall after the rise} -body {
    message {measure::pulse $pulse_rises {1.3e-9 6.4e-9} 11.1e-9 1e-9}
} -result {pulse: no fall after the rise at 1.1e-8 s}

test overlap-1 {dn inside up} -body {
    measure::overlap {{1.0e-9 1.3e-9} {1.1e-9 1.25e-9}}
} -match within -result {{0.15e-9 1e-18}}

test overlap-2 {up rises last, dn falls first} -body {
    measure::overlap {{1.1e-9 1.4e-9} {1.0e-9 1.3e-9}}
} -match within -result {{0.2e-9 1e-18}}

test overlap-3 {dn rises last, up falls first} -body {
    measure::overlap {{1.0e-9 1.3e-9} {1.1e-9 1.4e-9}}
} -match within -result {{0.2e-9 1e-18}}

test overlap-4 {gap between the pulses is negative} -body {
    measure::overlap {{1.0e-9 1.1e-9} {1.2e-9 1.3e-9}}
} -match within -result {{-0.1e-9 1e-18}}

test overlap-5 {fall before rise} -body {
    message {measure::overlap {{1.3e-9 1.0e-9} {1.1e-9 1.2e-9}}}
} -result {overlap: pulse "1.3e-9 1.0e-9" does not fall after it rises}

test overlap-6 {pulse without its fall} -body {
    message {measure::overlap {{1.0e-9} {1.1e-9 1.2e-9}}}
} -result {overlap: pulse "1.0e-9" is not a rise and a fall}

# post scripts
set tcl_dir [file join $here .. tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    measure_test_[pid]]

# runs a post script on a run folder holding the given case files
proc post {script files {arguments {}}} {
    global cases scratch tcl_dir
    set folder [file join $scratch [incr ::post_count]]
    file mkdir $folder
    if {$script eq "post_refloss.tcl"} {
        lappend files refloss_presets.txt refloss_presets.txt
    }
    foreach {name source} $files {
        file copy [file join $cases $source] [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] \
        [file join $tcl_dir $script] {*}$arguments 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } else {
        set code 0
    }
    return [list $code $output]
}
set post_count 0

set all_cases {lock fast slow fast28}
set refloss_files {wave.txt refloss_wave.txt wave_fast.txt refloss_wave.txt
    wave_slow.txt refloss_wave.txt wave_fast28.txt refloss_wave.txt}

test post_refloss-1 {synthetic fb, timeout and pump, four equal cases} -body {
    lassign [post post_refloss.tcl $refloss_files $all_cases] code output
    list $code [lrange [split $output \n] 4 6]
} -result {0 {{refloss_min_phase_ps = 600.000} {refloss_max_gap_ns = 9.1000} {refloss_updn_after_timeout = 4}}}

test post_refloss-2 {no wave file} -body {
    post post_refloss.tcl {} $all_cases
} -match glob -result {1 {post_refloss: read_table: no such file *wave.txt"}}

test post_refloss-3 {empty wave file} -body {
    post post_refloss.tcl {wave.txt empty.txt} $all_cases
} -match glob -result {1 {post_refloss: read_table: *wave.txt" is empty}}

test post_refloss-4 {unparsable wave file} -body {
    post post_refloss.tcl {wave.txt non_numeric.txt} $all_cases
} -match glob -result {1 {post_refloss: read_table: *line 4: "9.0000000oe-01" in column "v(fb)" is not a number}}

test post_refloss-5 {wave file without the timeout} -body {
    post post_refloss.tcl {wave.txt wrdata_singlescale.txt} $all_cases
} -result {1 {post_refloss: column: no vector "v(timeout)" in the table, only time v(ref) v(fb)}}

test post_refloss-6 {worst case last} -body {
    lassign [post post_refloss.tcl {wave.txt refloss_wave.txt wave_fast.txt refloss_wave.txt
        wave_slow.txt refloss_wave.txt wave_fast28.txt refloss_wave_short.txt} $all_cases] code output
    list $code [lrange [split $output \n] 0 end-4]
} -result {0 {{case lock: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case fast: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case slow: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case fast28: shortest fb phase 500.0 ps, longest gap 11.000 ns, 0 timeouts, 0 with the pump on} {refloss_min_phase_ps = 500.000} {refloss_max_gap_ns = 11.0000} {refloss_updn_after_timeout = 3}}}

test post_refloss-7 {worst case first} -body {
    lassign [post post_refloss.tcl {wave.txt refloss_wave_short.txt wave_fast.txt refloss_wave.txt
        wave_slow.txt refloss_wave.txt wave_fast28.txt refloss_wave.txt} $all_cases] code output
    list $code [lrange [split $output \n] 4 6]
} -result {0 {{refloss_min_phase_ps = 500.000} {refloss_max_gap_ns = 11.0000} {refloss_updn_after_timeout = 3}}}

test post_refloss-8 {a case file missing} -body {
    post post_refloss.tcl {wave.txt refloss_wave.txt wave_fast.txt refloss_wave.txt
        wave_slow.txt refloss_wave.txt} $all_cases
} -match glob -result {1 {post_refloss: read_table: no such file *wave_fast28.txt"}}

test post_refloss-9 {the lock and slow cases alone, worst in the slow case} -body {
    lassign [post post_refloss.tcl {wave.txt refloss_wave.txt wave_slow.txt refloss_wave_short.txt} {lock slow}] code output
    list $code [lrange [split $output \n] 0 end-2]
} -result {0 {{case lock: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case slow: shortest fb phase 500.0 ps, longest gap 11.000 ns, 0 timeouts, 0 with the pump on} {refloss_min_phase_ps = 500.000} {refloss_max_gap_ns = 11.0000} {refloss_updn_after_timeout = 1}}}

test post_refloss-10 {the fast cases alone, worst in the first} -body {
    lassign [post post_refloss.tcl {wave_fast.txt refloss_wave_short.txt wave_fast28.txt refloss_wave.txt} {fast fast28}] code output
    list $code [lrange [split $output \n] 2 4]
} -result {0 {{refloss_min_phase_ps = 500.000} {refloss_max_gap_ns = 11.0000} {refloss_updn_after_timeout = 1}}}

test post_refloss-11 {no case named} -body {
    post post_refloss.tcl $refloss_files
} -result {1 {post_refloss: no case named}}

test post_refloss-12 {unknown case} -body {
    post post_refloss.tcl $refloss_files {lock fast29}
} -result {1 {post_refloss: unknown case "fast29", not one of lock fast slow fast28 slow03 slow03_28 edge edge28}}

test post_outswitch-1 {synthetic switchover, 500 ps first line phase} -body {
    lassign [post post_outswitch.tcl {wave.txt outswitch_wave.txt}] code output
    list $code [split $output \n]
} -result {0 {{line at 775.19 MHz in the switchover run} {min_phase_ps = 500.000} {i_out_ua = 250.000}}}

test post_outswitch-2 {line at 833 MHz} -body {
    lassign [post post_outswitch.tcl {wave.txt outswitch_fast_line.txt}] code output
    list $code [lsearch -all -inline [split $output \n] {* = *}]
} -result {0 {{min_phase_ps = 0} {i_out_ua = 250.000}}}

test post_outswitch-3 {no rise on ref before the switch} -body {
    lassign [post post_outswitch.tcl {wave.txt outswitch_no_ref.txt}] code output
    list $code [lrange [split $output \n] 1 end]
} -result {0 {{clk_out did not follow sel_line: 0 edges on ref, 30 on the line} {min_phase_ps = 0} {i_out_ua = 250.000}}}

test post_outswitch-4 {no wave file} -body {
    post post_outswitch.tcl {}
} -match glob -result {1 {post_outswitch: read_table: no such file *wave.txt"}}

test post_outswitch-5 {empty wave file} -body {
    post post_outswitch.tcl {wave.txt empty.txt}
} -match glob -result {1 {post_outswitch: read_table: *wave.txt" is empty}}

test post_outswitch-6 {unparsable wave file} -body {
    post post_outswitch.tcl {wave.txt garbled_line.txt}
} -match glob -result {1 {post_outswitch: read_table: *line 5: 2 fields, the header has 3}}

test post_pfdcp-1 {synthetic sweep, zero charge at 12 ps} -body {
    lassign [post post_pfdcp.tcl {pump.txt wrdata_sweep.txt pump_vcm.txt pfdcp_pump_vcm.txt
        wave.txt pfdcp_wave.txt}] code output
    list $code [lsearch -all -inline [split $output \n] {* = *}]
} -result {0 {{i_cp_ua = 20.5000} {updn_mismatch_pct = 0.24390} {monotonic = 1} {overlap_ps = 130.000} {spe_ps = 12.000}}}

test post_pfdcp-5 {sweep cut short after 15 events} -setup {
    set short [file join $scratch pfdcp_wave_short.txt]
    set in [open [file join $cases pfdcp_wave.txt]]
    set out [open $short w]
    while {[gets $in line] >= 0} {
        if {[string is double -strict [lindex $line 0]] && [lindex $line 0] > 90e-9} {
            break
        }
        puts $out $line
    }
    close $in
    close $out
} -body {
    post post_pfdcp.tcl [list pump.txt wrdata_sweep.txt pump_vcm.txt pfdcp_pump_vcm.txt \
        wave.txt $short]
} -match glob -result {1 {post_pfdcp: * reference edges settled in the record, 18 needed}}

test post_pfdcp-2 {no pump file} -body {
    post post_pfdcp.tcl {pump_vcm.txt pfdcp_pump_vcm.txt wave.txt pfdcp_wave.txt}
} -match glob -result {1 {post_pfdcp: read_table: no such file *pump.txt"}}

test post_pfdcp-3 {no wave file} -body {
    post post_pfdcp.tcl {pump.txt wrdata_sweep.txt pump_vcm.txt pfdcp_pump_vcm.txt}
} -match glob -result {1 {post_pfdcp: read_table: no such file *wave.txt"}}

test post_pfdcp-4 {empty wave file} -body {
    post post_pfdcp.tcl {pump.txt wrdata_sweep.txt pump_vcm.txt pfdcp_pump_vcm.txt
        wave.txt empty.txt}
} -match glob -result {1 {post_pfdcp: read_table: *wave.txt" is empty}}

test post_pfdcp-5 {unparsable wave file} -body {
    post post_pfdcp.tcl {pump.txt wrdata_sweep.txt pump_vcm.txt pfdcp_pump_vcm.txt
        wave.txt no_header.txt}
} -match glob -result {1 {post_pfdcp: read_table: *line 1: no header line*}}

test post_pfdcp-6 {transient file in place of the sweep} -body {
    post post_pfdcp.tcl {pump.txt wrdata_singlescale.txt pump_vcm.txt pfdcp_pump_vcm.txt}
} -match glob -result {1 {post_pfdcp: read_table: *first column is "time", expected "v-sweep"}}

test post_pfdcp-7 {no file of the currents at vcm} -body {
    post post_pfdcp.tcl {pump.txt wrdata_sweep.txt wave.txt pfdcp_wave.txt}
} -match glob -result {1 {post_pfdcp: read_table: no such file *pump_vcm.txt"}}

test post_pfdcp-8 {currents at vcm taken at another voltage} -body {
    post post_pfdcp.tcl {pump.txt wrdata_sweep.txt pump_vcm.txt pfdcp_pump_vcm_off.txt
        wave.txt pfdcp_wave.txt}
} -match glob -result {1 {post_pfdcp: pump_vcm.txt holds 9.000000000000e-01 V, one point at 0.825 V expected}}

test post_pfdcp-9 {currents at vcm as a sweep of many points} -body {
    post post_pfdcp.tcl {pump.txt wrdata_sweep.txt pump_vcm.txt wrdata_sweep.txt
        wave.txt pfdcp_wave.txt}
} -match glob -result {1 {post_pfdcp: pump_vcm.txt holds 4.5*1.2* V, one point at 0.825 V expected}}

test post_pfdcp-10 {current at vcm not a number} -body {
    post post_pfdcp.tcl {pump.txt wrdata_sweep.txt pump_vcm.txt pfdcp_pump_vcm_garbled.txt
        wave.txt pfdcp_wave.txt}
} -match glob -result {1 {post_pfdcp: read_table: *"-nan" in column "dn_only" is not a number}}

file delete -force $scratch

cleanupTests
