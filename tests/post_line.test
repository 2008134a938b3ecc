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
    {band_n31_slow = 4} {band_n31_lowest = 4} {band_n31_highest = 4} {reach_up_n31_pct = 12.6}\
    {reach_down_n31_pct = 10.4} {vlock_n31_v = 0.8811} {i_lock_n31_ua = 341.2}}

test post_line-1.2 {N = 28 takes band 3, and band 4 a count lower} -body {
    set lines [line_post::report [case_text line_run.log] $vvp 28]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lrange $lines 5 end]
} -result {{band_n28 = 3} {band_n28_count_high = 3} {band_n28_count_low = 4} {{band_n28_lowest = 3}\
    {band_n28_highest = 4} {reach_up_n28_pct = 12.6} {reach_down_n28_pct = 9.7} {vlock_n28_v = 0.9312}\
    {i_lock_n28_ua = 310.5}}}

# Bands 3 and 4 are both taken at N = 28. Band 4 has the smaller reach up and band 3 the smaller
# reach down, so a pick of the first or the last band fails on one side, and swapping the bands'
# figures must not move the result.
proc reach_lines {text} {
    lsearch -all -inline [line_post::report $text $::vvp 28] reach_*
}

test post_line-1.4 {smallest reach over the bands taken, in both orders} -body {
    set text [case_text line_run.log]
    set swapped [string map {reach_up_b3 reach_up_b4 reach_up_b4 reach_up_b3 reach_down_b3 reach_down_b4\
        reach_down_b4 reach_down_b3} $text]
    list [reach_lines $text] [reach_lines $swapped]
} -result {{{reach_up_n28_pct = 12.6} {reach_down_n28_pct = 9.7}} {{reach_up_n28_pct = 12.6}\
    {reach_down_n28_pct = 9.7}}}

test post_line-1.5 {a band outside the bands taken does not count} -body {
    reach_lines [string map {{reach_up_b7_pct = 11.5} {reach_up_b7_pct = 1.0}} [case_text line_run.log]]
} -result {{reach_up_n28_pct = 12.6} {reach_down_n28_pct = 9.7}}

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

test post_line-2.4 {reach of a band taken missing} -body {
    message {line_post::report [string map {reach_down_b3_pct other} [case_text line_run.log]] $vvp 28}
} -result {no reach_down_b3_pct in the line bench's log}

test post_line-2.5 {reach of a band taken not a number} -body {
    message {line_post::report [string map {{reach_up_b4_pct = 12.6} {reach_up_b4_pct = 1x2}}\
        [case_text line_run.log]] $vvp 31}
} -result {reach_up_b4_pct is "1x2", not a number}

test post_line-2.3 {empty log} -body {
    message {line_post::report [case_text empty.txt] $vvp 28}
} -result {no f_b0_preset_mhz in the line bench's log}

file delete -force $work
cleanupTests
