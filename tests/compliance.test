package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl compliance.tcl]

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

proc near {expected actual} {
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch near near

# levels 0 to 1.8 V in 20 mV steps
set volts {}
for {set i 0} {$i <= 90} {incr i} {
    lappend volts [expr {0.02 * $i}]
}

# a source of 40 uA that falls linearly to zero over the last 0.2 V before its end
proc source_current {volts full low high} {
    lmap v $volts {
        set x 1.0
        if {$v > $high - 0.2} {
            set x [expr {max(($high - $v) / 0.2, 0.0)}]
        }
        if {$v < $low + 0.2} {
            set x [expr {max(($v - $low) / 0.2, 0.0)}]
        }
        expr {$full * $x}
    }
}

# a reference that rises with vctrl, which the ratio to the other polarity removes
proc reference {volts} {
    lmap v $volts {expr {1.0 + 0.5 * $v}}
}

proc scaled {values factors} {
    lmap x $values f $factors {expr {$x * $f}}
}

set ref [reference $volts]
set up [scaled [source_current $volts 40e-6 -1 1.5] $ref]
set dn [scaled [source_current $volts 40e-6 0.3 9] $ref]
set trickle_up [scaled [source_current $volts 0.5e-6 -1 1.3] $ref]
set trickle_dn [scaled [source_current $volts 0.3e-6 0.2 9] $ref]
# the 90 % point lies 0.18 V inside the end of each ramp
test edge-known {a current falling to zero at 1.5 V reaches 90 % at 1.32 V} -body {
    compliance::edge $volts [source_current $volts 1.0 -1 1.5] 0.825 high 0.9 2
} -match near -result {{1.32 1e-9}}

test edge-low {the low side is scanned downward} -body {
    compliance::edge $volts [source_current $volts 1.0 0.3 9] 0.825 low 0.9 2
} -match near -result {{0.48 1e-9}}

test ends-known {each end of the main pump and of the trickle, with the reference following vctrl} -body {
    set ends [compliance::ends $volts $up $dn $trickle_up $trickle_dn 0.825]
    lmap key {pump_low pump_high trickle_low trickle_high} {dict get $ends $key}
} -match near -result {{0.48 1e-9} {1.32 1e-9} {0.38 1e-9} {1.12 1e-9}}

test ends-swapped {up and down swapped fail, since neither then stops at its end} -body {
    message {compliance::ends $volts $dn $up $trickle_up $trickle_dn 0.825}
} -match glob -result {*no ratio can be taken*}

test ends-trickle-swapped {trickle up and down swapped fail} -body {
    message {compliance::ends $volts $up $dn $trickle_dn $trickle_up 0.825}
} -match glob -result {*stays within*}

test match-range {the main currents agree within 1 % until either has fallen by 1 %} -body {
    set ends [compliance::ends $volts $up $dn $trickle_up $trickle_dn 0.825]
    list [dict get $ends match_low] [dict get $ends match_high]
} -match near -result {{0.4981 1e-3} {1.3019 1e-3}}

test ends-half-current {a trickle of half the current has the same ends} -body {
    set ends [compliance::ends $volts $up $dn [scaled $trickle_up [lrepeat 91 0.5]] $trickle_dn 0.825]
    dict get $ends trickle_high
} -match near -result {{1.12 1e-9}}

test ends-no-stop {a source that never stops within the sweep fails} -body {
    message {compliance::ends $volts [scaled [source_current $volts 40e-6 -1 9] $ref] $dn $trickle_up $trickle_dn 0.825}
} -match glob -result {*stays within*}

test ends-garbled {a garbled current fails} -body {
    message {compliance::ends $volts [lreplace $up 40 40 abc] $dn $trickle_up $trickle_dn 0.825}
} -match glob -result {*abc*}

test ends-missing {a short column fails} -body {
    message {compliance::ends $volts [lrange $up 0 end-1] $dn $trickle_up $trickle_dn 0.825}
} -match glob -result {*90 values of up*}

test ends-sign {a main current of the wrong sign fails} -body {
    message {compliance::ends $volts [lmap x $up {expr {-$x}}] $dn $trickle_up $trickle_dn 0.825}
} -match glob -result {*ratio*}

test edge-outside {a value already outside at the start fails} -body {
    message {compliance::edge $volts [lrepeat 91 0.5] 0.825 high 0.9 2}
} -match glob -result {*outside*}


# both switches on: up minus down, 2 % of the mean per volt away from 0.8 V, so 1 % at 0.3 and 1.3 V
proc difference {volts slope} {
    lmap v $volts {expr {40e-6 * $slope * ($v - 0.8)}}
}
set flat_up [lrepeat 91 40e-6]
set flat_dn [lrepeat 91 40e-6]

test overlap-known {the difference with both switches on reaches 1 % of the mean at 0.3 and 1.3 V} -body {
    set range [compliance::overlap_match $volts $flat_up $flat_dn [difference $volts 0.02] 0.825]
    list [dict get $range match_low] [dict get $range match_high]
} -match near -result {{0.3 1e-9} {1.3 1e-9}}

test overlap-double {a difference twice as steep halves the distance from 0.8 V} -body {
    set range [compliance::overlap_match $volts $flat_up $flat_dn [difference $volts 0.04] 0.825]
    list [dict get $range match_low] [dict get $range match_high]
} -match near -result {{0.55 1e-9} {1.05 1e-9}}

test overlap-sign {a difference of the other sign gives the same range} -body {
    set range [compliance::overlap_match $volts $flat_up $flat_dn [difference $volts -0.02] 0.825]
    list [dict get $range match_low] [dict get $range match_high]
} -match near -result {{0.3 1e-9} {1.3 1e-9}}

test overlap-uneven {an offset toward the high side ends the high range first} -body {
    set both [lmap v $volts {expr {40e-6 * (0.004 + 0.02 * ($v - 0.8))}}]
    set range [compliance::overlap_match $volts $flat_up $flat_dn $both 0.825]
    list [dict get $range match_low] [dict get $range match_high]
} -match near -result {{0.1 1e-9} {1.1 1e-9}}

test overlap-missing {a short difference column fails} -body {
    message {compliance::overlap_match $volts $flat_up $flat_dn [lrange [difference $volts 0.02] 0 end-1] 0.825}
} -match glob -result {*90 values of both*}

test overlap-garbled {a garbled difference fails} -body {
    message {compliance::overlap_match $volts $flat_up $flat_dn [lreplace [difference $volts 0.02] 3 3 x] 0.825}
} -match glob -result {*both holds "x"*}

test overlap-no-end {a difference that never leaves 1 % fails} -body {
    message {compliance::overlap_match $volts $flat_up $flat_dn [lrepeat 91 0.0] 0.825}
} -match glob -result {*stays within*}

cleanupTests
