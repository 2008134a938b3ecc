package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl post_line.tcl]
set cases [file join $here cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] post_line_test[pid]]
set vvp [search_band::compile $work]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

# Counts at N = 31 are 56.0, 62.5 and 73.5 in bands 3 to 5: band 4 is kept and band 5 lies above
# the window. At N = 28 they are 62.0 and 69.2 in bands 3 and 4, whose sum of 131.2 keeps band 3,
# and one count lower the sum falls below 130, so band 4 is taken.
test post_line-1.1 {band, spread, lock level and current at N = 31} -body {
    line_post::report [case_text line_run.log] $vvp 31
} -result {{band_n31 = 4} {band_n31_count_high = 4} {band_n31_count_low = 4} {band_n31_fast = 4}\
    {band_n31_slow = 4} {band_n31_lowest = 4} {band_n31_highest = 4} {vlock_n31_v = 0.8811}\
    {i_lock_n31_ua = 341.2}}

test post_line-1.2 {N = 28 takes band 3, and band 4 a count lower} -body {
    set lines [line_post::report [case_text line_run.log] $vvp 28]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lrange $lines 5 end]
} -result {{band_n28 = 3} {band_n28_count_high = 3} {band_n28_count_low = 4} {{band_n28_lowest = 3}\
    {band_n28_highest = 4} {vlock_n28_v = 0.9312} {i_lock_n28_ua = 310.5}}}

test post_line-1.3 {frequencies in band order} -body {
    line_post::preset_frequencies [case_text line_run.log]
} -result {363.2812 435.9375 557.0312 678.1250 756.8359 890.0391 1041.4062 1210.9375}

# missing and garbled input
test post_line-2.1 {frequency not a number} -body {
    message {line_post::report [case_text line_run_garbled.log] $vvp 31}
} -result {f_b5_preset_mhz is "nan", not a number}

test post_line-2.2 {frequency missing} -body {
    message {line_post::preset_frequencies [string map {f_b7_preset_mhz other} [case_text line_run.log]]}
} -result {no f_b7_preset_mhz in the line bench's log}

test post_line-2.3 {empty log} -body {
    message {line_post::report [case_text empty.txt] $vvp 28}
} -result {no f_b0_preset_mhz in the line bench's log}

file delete -force $work
cleanupTests
