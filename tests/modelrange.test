package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]
source [file join $here .. benches closed_model.tcl]
set cases [file join $here cases]

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

proc near {expected actual} {
    foreach target $expected value $actual {
        if {![string is double -strict $value] || abs($value - $target) > 1e-9} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch near near

# a copy of the compliance tables with one of them changed
proc changed_tables {name text} {
    set folder [makeDirectory compliance_changed]
    foreach table {pump_up pump_dn trickle_up trickle_dn} {
        file copy -force [file join $::cases compliance_fit $table.txt] $folder
    }
    if {$text eq {}} {
        file delete [file join $folder $name.txt]
    } else {
        set channel [open [file join $folder $name.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# The main pump's up current falls to zero over the 0.2 V before 1.5 V and its down current
# over the 0.2 V after 0.1 V; the trickle's do the same before 1.6 V and after 0.05 V.
test range-known {the 90 % points of the four sources are the model's range} -body {
    set range [fit::range_from_tables [file join $cases compliance_fit]]
    lmap name {vmin vmax vmin_trickle vmax_trickle} {dict get $range $name}
} -match near -result {0.28 1.32 0.23 1.42}

test range-swapped {the main pump's tables swapped give no range} -body {
    set folder [makeDirectory compliance_swapped]
    foreach {from to} {pump_up pump_dn pump_dn pump_up trickle_up trickle_up trickle_dn trickle_dn} {
        set channel [open [file join $cases compliance_fit $from.txt]]
        set text [string map [list $from $to] [read $channel]]
        close $channel
        set channel [open [file join $folder $to.txt] w]
        puts -nonewline $channel $text
        close $channel
    }
    message {fit::range_from_tables $folder}
} -match glob -result {compliance::*}

test range-missing {a missing table fails} -body {
    message {fit::range_from_tables [changed_tables trickle_dn {}]}
} -match glob -result {*wrote no trickle_dn.txt}

test range-garbled {a garbled table fails} -body {
    message {fit::range_from_tables [changed_tables pump_dn " v-sweep pump_dn\n 0 4e-5\n 0.02 x\n"]}
} -match glob -result {*\"x\" in column \"pump_dn\" is not a number}

# the range the cases are held to, in both orders of the two sources
test control-range-pump {the main pump's ends inside the trickle's set the range} -body {
    closed::control_range {vmin 0.14 vmax 1.45 vmin_trickle 0.12 vmax_trickle 1.54}
} -match near -result {0.14 1.45}

test control-range-trickle {the trickle's ends inside the main pump's set the range} -body {
    closed::control_range {vmin 0.12 vmax 1.54 vmin_trickle 0.14 vmax_trickle 1.45}
} -match near -result {0.14 1.45}

test control-range-mixed {each end comes from the source that stops first there} -body {
    closed::control_range {vmin 0.17 vmax 1.56 vmin_trickle 0.11 vmax_trickle 1.31}
} -match near -result {0.17 1.31}

test control-range-missing {a fit without the trickle's ends fails} -body {
    message {closed::control_range {vmin 0.14 vmax 1.45}}
} -match glob -result {*no vmin_trickle*}

test control-range-garbled {a range end that is not a number fails} -body {
    message {closed::control_range {vmin 0.14 vmax high vmin_trickle 0.12 vmax_trickle 1.54}}
} -match glob -result {*no vmax*}

# V_ctrl at the entries of the logic bench's state trail, with V_ctrl at 10 kV/s
proc control_table {} {
    set table [measure::read_table [file join $::cases logic_states.txt]]
    dict set table xmodel.vctrl [lmap t [dict get $table time] {expr {$t * 1e4}}]
    return $table
}

test levels-known {hand-overs and locks read the level the old state left} -body {
    set result [closed::reduce [control_table]]
    concat [dict get $result handover_v] [dict get $result lock_v]
} -match near -result {0.12 0.45 0.205 0.484}

test levels-absent {a table without V_ctrl gives no levels} -body {
    dict exists [closed::reduce [measure::read_table [file join $cases logic_states.txt]]] handover_v
} -result 0

test check-inside {levels inside the range pass} -body {
    closed::check_levels cold {handover_v {0.12 0.45} lock_v {0.205 0.484}} {0.1 1.4}
} -result {cold {0.12 0.45} {0.205 0.484}}

test check-high {a lock beyond the high end fails} -body {
    message {closed::check_levels cold {handover_v {0.9} lock_v {1.3 1.46}} {0.14 1.45}}
} -match glob -result {*1.46 V at lock, outside*}

test check-low {a hand-over below the low end fails} -body {
    message {closed::check_levels cold {handover_v {0.13} lock_v {0.2}} {0.14 1.45}}
} -match glob -result {*0.13 V at FINE's hand-over, outside*}

test check-missing {a case with no hand-over fails} -body {
    message {closed::check_levels cold {handover_v {} lock_v {0.2}} {0.14 1.45}}
} -match glob -result {*no V_ctrl at FINE's hand-over}

cleanupTests
