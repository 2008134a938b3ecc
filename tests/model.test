package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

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

# period T(v) = 1.3 ns - 0.5 ns/V (v - 0.825) + 0.2 ns/V^2 (v - 0.825)^2 at the fit's levels
proc frequencies {t1 kt kt2} {
    lmap v {0.6 0.825 1.05} {
        set dv [expr {$v - 0.825}]
        expr {1.0 / ($t1 - $kt * $dv + $kt2 * $dv * $dv)}
    }
}

# period curve
test period-curve-known {the quadratic through three levels returns period, K_T and curvature} -body {
    fit::period_curve {0.6 0.825 1.05} [frequencies 1.3e-9 0.5e-9 0.2e-9]
} -match within -result {{1.3e-9 1e-16} {0.5e-9 1e-15} {0.2e-9 1e-15}}

test period-curve-double-gain {a K_T twice as large is returned twice as large} -body {
    lindex [fit::period_curve {0.6 0.825 1.05} [frequencies 1.3e-9 1.0e-9 0.0]] 1
} -match within -result {{1.0e-9 1e-15}}

test period-curve-wrong-sign {a period that rises with vctrl fails} -body {
    message {fit::period_curve {0.6 0.825 1.05} [frequencies 1.3e-9 -0.5e-9 0.0]}
} -match glob -result {*does not fall*}

test period-curve-garbled {a garbled frequency fails} -body {
    message {fit::period_curve {0.6 0.825 1.05} {7e8 abc 8e8}}
} -match glob -result {*not a number*}

test period-curve-missing {two frequencies fail} -body {
    message {fit::period_curve {0.6 0.825 1.05} {7e8 8e8}}
} -match glob -result {*three levels*}

# lock point on a curve
test lock-on-curve {the lock point of a linear curve is found with its K_T} -body {
    fit::lock_on_curve {1.3e-9 0.5e-9 0.0} 0.825 1.25e-9
} -match within -result {{0.925 1e-9} {0.5e-9 1e-15}}

# loop band and g over the bands
proc curves_for {periods} {
    lmap t1 $periods {list $t1 0.5e-9 0.0}
}

test gains-band {the band whose N = 31 lock point is nearest vmid is the loop's} -body {
    set result [fit::gains [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}] 40e-6 2e-12]
    list [dict get $result band] [dict get $result vctrl_lock]
} -match within -result {{1 0} {0.8443548 1e-6}}

test gains-band-reversed {the same bands in the other order give the mirrored band} -body {
    set result [fit::gains [curves_for {1.10e-9 1.25e-9 1.30e-9 1.40e-9}] 40e-6 2e-12]
    dict get $result band
} -result 2

test gains-extremes {g_min and g_max cover N = 28 and 31 over the locking bands} -body {
    set result [fit::gains [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}] 40e-6 2e-12]
    list [dict get $result g] [dict get $result g_min] [dict get $result g_max] [dict get $result bands_locking]
} -match within -result {{0.31 1e-9} {0.28 1e-9} {0.31 1e-9} {6 0}}

test gains-extremes-order {the extremes do not depend on the band order} -body {
    set result [fit::gains [curves_for {1.10e-9 1.25e-9 1.30e-9 1.40e-9}] 40e-6 2e-12]
    list [dict get $result g_min] [dict get $result g_max]
} -match within -result {{0.28 1e-9} {0.31 1e-9}}

test gains-band-n28 {with the loop at N = 28 its own lock point picks the band} -body {
    set fit::nloop 28
    set result [fit::gains [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}] 40e-6 2e-12]
    set fit::nloop 31
    list [dict get $result band] [dict get $result vctrl_lock] [dict get $result g]
} -match within -result {{0 0} {0.7678571 1e-6} {0.28 1e-9}}

test gains-none-n28 {no band locking at the loop's own N fails and names it} -body {
    set fit::nloop 28
    set status [catch {fit::gains [curves_for {1.0e-9 1.05e-9}] 40e-6 2e-12} text]
    set fit::nloop 31
    list $status $text
} -match glob -result {1 {*no band locks at N = 28*}}

test gains-none {no band that locks inside the control range fails} -body {
    message {fit::gains [curves_for {2.0e-9 2.1e-9}] 40e-6 2e-12}
} -match glob -result {*no band locks*}

test gains-band-given {the band that the search takes sets the loop's lock point} -body {
    set result [fit::gains [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}] 40e-6 2e-12 2]
    list [dict get $result band] [dict get $result vctrl_lock] [dict get $result g_min]
} -match within -result {{2 0} {0.7443548 1e-6} {0.28 1e-9}}

test gains-band-given-out {a given band that does not lock inside the range fails} -body {
    message {fit::gains [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}] 40e-6 2e-12 3}
} -match glob -result {*band 3 does not lock at N = 31*}

# band frequencies at the preset level
test frequencies-at {period curves read at a control level, in MHz} -body {
    fit::frequencies_at {{1.3e-9 0.5e-9 0.0} {1.3e-9 0.5e-9 1e-10}} 0.625
} -match within -result {{714.2857 1e-3} {712.2507 1e-3}}

test frequencies-at-above {above vmid the period falls} -body {
    fit::frequencies_at {{1.3e-9 0.5e-9 0.0}} 0.925
} -match within -result {{800.0 1e-6}}

# charge against detector offset
test charge-line-known {zero crossing and slope of the charge line} -body {
    fit::charge_line {-40e-12 0.0 40e-12} [lmap d {-40e-12 0.0 40e-12} {expr {40e-6 * ($d - 7e-12)}}]
} -match within -result {{7e-12 1e-16} {40e-6 1e-12}}

test charge-line-negative-offset {an offset of the other sign is returned with its sign} -body {
    lindex [fit::charge_line {-40e-12 0.0 40e-12} [lmap d {-40e-12 0.0 40e-12} {expr {20e-6 * ($d + 12e-12)}}]] 0
} -match within -result {{-12e-12 1e-16}}

test charge-line-swapped {a charge that falls with the offset fails} -body {
    message {fit::charge_line {-40e-12 0.0 40e-12} {1e-15 0.0 -1e-15}}
} -match glob -result {*does not rise*}

test charge-line-garbled {a garbled charge fails} -body {
    message {fit::charge_line {-40e-12 0.0 40e-12} {1e-15 x -1e-15}}
} -match glob -result {*not a number*}

# figures of a block run
test figures-read {name = value lines are read and other lines skipped} -body {
    set values [fit::figures [read_case fit_events.log] events]
    list [dict get $values charge_0] [dict get $values charge_1] [dict get $values overlap] [dict exists $values charge0]
} -match within -result {{-9.399695e-16 1e-24} {4.991206e-16 1e-24} {2.991080e-10 1e-18} {0 0}}

test figures-error {a log with an ngspice error fails} -body {
    message {fit::figures [read_case fit_failed.log] events}
} -match glob -result {*ngspice reported*}

test figures-need {a figure that was not printed fails} -body {
    message {fit::need [fit::figures [read_case fit_events.log] events] treg events}
} -match glob -result {*printed no treg*}

# model runs
test window-errors {window errors are read in ns and returned in seconds, in order} -body {
    model::window_errors [read_case model_windows.log] 3
} -match within -result {{10e-12 1e-18} {-90e-12 1e-18} {35e-12 1e-18}}

test window-errors-missing {a window that is not printed fails} -body {
    message {model::window_errors [read_case model_windows.log] 4}
} -match glob -result {*no error for window 4*}

test window-errors-garbled {a window that is not a number fails} -body {
    message {model::window_errors [read_case model_windows_garbled.log] 3}
} -match glob -result {*not a number*}

test window-errors-empty {an empty log fails} -body {
    message {model::window_errors [read_case empty.txt] 1}
} -match glob -result {*no error for window 1*}

test g-fit-known {g of a geometric settling about the static error} -body {
    set errors {}
    for {set k 0} {$k < 12} {incr k} {
        lappend errors [expr {5e-12 + 100e-12 * 0.75 ** $k}]
    }
    model::g_fit $errors 5e-12
} -match within -result {{0.25 1e-9}}

test g-fit-negative {a settling from a negative error gives the same g} -body {
    set errors {}
    for {set k 0} {$k < 12} {incr k} {
        lappend errors [expr {-100e-12 * 0.5 ** $k}]
    }
    model::g_fit $errors 0.0
} -match within -result {{0.5 1e-9}}

test g-fit-flat {a sequence inside the floor fails} -body {
    message {model::g_fit {1e-13 1e-13 1e-13} 0.0}
} -match glob -result {*no error above*}

test lock-vctrl {the lock point puts N line periods at the reference period plus the static error} -body {
    set params {f0_b3 800e6 kt 0.5e-9 kt2 0 vmid 0.8 spe 31e-12}
    expr {31 * [model::period $params 3 [model::lock_vctrl $params 3 31]]}
} -match within -result {{40.031e-9 1e-18}}

test loop-gain {g at the lock point is N K_T I_cp / C_loop} -body {
    model::loop_gain {f0_b3 800e6 kt 0.5e-9 kt2 0 icp 40e-6 cloop 2e-12} 3 31
} -match within -result {{0.31 1e-9}}

test parameters-garbled {a parameter that is not a number fails} -body {
    message {model::parameters {icp forty}}
} -match glob -result {*icp is not a number*}

test step-start-garbled {a step started from a garbled error fails before any run} -body {
    message {model::step {} [file join [temporaryDirectory] step] -start abc}
} -match glob -result {*start error "abc" is not a number}

# pump current taken at each lock point
test current-at-levels {the current between two measured levels is read on the line through them} -body {
    list [fit::current_at {{0.6 30e-6} {1.0 50e-6}} 0.7] [fit::current_at {{0.6 30e-6} {1.0 50e-6}} 1.0] \
        [fit::current_at 40e-6 0.3]
} -match within -result {{35e-6 1e-12} {50e-6 1e-12} {40e-6 1e-12}}

test current-at-outside {a level outside the measured currents fails} -body {
    message {fit::current_at {{0.6 30e-6} {1.0 50e-6}} 1.05}
} -match glob -result {*outside the pump currents*}

test current-at-garbled {a garbled current fails} -body {
    message {fit::current_at {{0.6 30e-6} {1.0 fifty}} 0.8}
} -match glob -result {*not a level and a current*}

test current-at-falling {levels that do not rise fail} -body {
    message {fit::current_at {{1.0 50e-6} {0.6 30e-6}} 0.8}
} -match glob -result {*do not rise*}

test current-at-empty {no current fails} -body {
    message {fit::current_at {} 0.8}
} -match glob -result {*no pump current*}

# lock points 0.7678571 and 0.8443548 V (N = 28 and 31 in band 1 of curves_for 1.30 and 1.25 ns)
test lock-points {every band that locks is listed with its N, band, level and K_T} -body {
    lmap point [fit::lock_points [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}]] {lrange $point 0 1}
} -result {{28 0} {28 1} {28 2} {31 0} {31 1} {31 2}}

# lock points of these curves: N = 28 at 0.768, 0.568 and 0.468 V, N = 31 at 1.044, 0.844 and 0.744 V
test gains-current-per-lock {I_cp rising with the level gives each lock point its own g} -body {
    set result [fit::gains [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}] {{0.4 20e-6} {1.2 100e-6}} 2e-12]
    list [dict get $result g] [dict get $result icp_lock] [dict get $result g_min] [dict get $result g_max]
} -match within -result {{0.499375 1e-6} {64.435e-6 1e-9} {0.18750 1e-6} {0.654375 1e-6}}

test gains-current-falling {I_cp falling with the level moves g_min and g_max to the other ends} -body {
    set result [fit::gains [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}] {{0.4 100e-6} {1.2 20e-6}} 2e-12]
    list [dict get $result g] [dict get $result g_min] [dict get $result g_max]
} -match within -result {{0.430625 1e-6} {0.275625 1e-6} {0.6525 1e-6}}

test gains-current-outside {a lock point beyond the measured currents fails} -body {
    message {fit::gains [curves_for {1.40e-9 1.30e-9 1.25e-9 1.10e-9}] {{0.8 40e-6} {0.9 40e-6}} 2e-12}
} -match glob -result {*outside the pump currents*}

cleanupTests
