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

cleanupTests
