package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set tcl_dir [file join $here .. tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    refloss_test_[pid]]
set post_count 0

# runs post_refloss.tcl on a run folder holding the given case files
proc post {files arguments} {
    global cases scratch tcl_dir
    set folder [file join $scratch [incr ::post_count]]
    file mkdir $folder
    foreach {name source} $files {
        file copy [file join $cases $source] [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] \
        [file join $tcl_dir post_refloss.tcl] {*}$arguments 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } else {
        set code 0
    }
    return [list $code $output]
}

# lock and slow bench
test refloss-1 {worst in the 0.3 % slow case at n = 28} -body {
    lassign [post {wave.txt refloss_wave.txt wave_slow.txt refloss_wave.txt
        wave_slow03.txt refloss_wave.txt wave_slow03_28.txt refloss_wave_short.txt} \
        {lock slow slow03 slow03_28}] code output
    list $code [split $output \n]
} -result {0 {{case lock: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case slow: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case slow03: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case slow03_28: shortest fb phase 500.0 ps, longest gap 11.000 ns, 0 timeouts, 0 with the pump on} {refloss_min_phase_ps = 500.000} {refloss_max_gap_ns = 11.0000} {refloss_updn_after_timeout = 3}}}

test refloss-2 {worst in the 0.3 % slow case at n = 31, named first} -body {
    lassign [post {wave_slow03.txt refloss_wave_short.txt wave_slow03_28.txt refloss_wave.txt
        wave.txt refloss_wave.txt wave_slow.txt refloss_wave.txt} \
        {slow03 slow03_28 lock slow}] code output
    list $code [lrange [split $output \n] 4 end]
} -result {0 {{refloss_min_phase_ps = 500.000} {refloss_max_gap_ns = 11.0000} {refloss_updn_after_timeout = 3}}}

test refloss-3 {a 0.3 % slow case missing} -body {
    post {wave.txt refloss_wave.txt wave_slow.txt refloss_wave.txt
        wave_slow03.txt refloss_wave.txt} {lock slow slow03 slow03_28}
} -match glob -result {1 {post_refloss: read_table: no such file *wave_slow03_28.txt"}}

# fast bench
test refloss-4 {worst in the 3.1 % fast case at n = 31} -body {
    lassign [post {wave_fast.txt refloss_wave.txt wave_fast28.txt refloss_wave.txt
        wave_edge.txt refloss_wave_short.txt wave_edge28.txt refloss_wave.txt} \
        {fast fast28 edge edge28}] code output
    list $code [lrange [split $output \n] 2 end]
} -result {0 {{case edge: shortest fb phase 500.0 ps, longest gap 11.000 ns, 0 timeouts, 0 with the pump on} {case edge28: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {refloss_min_phase_ps = 500.000} {refloss_max_gap_ns = 11.0000} {refloss_updn_after_timeout = 3}}}

test refloss-5 {the 3.1 % fast case at n = 28 without its timeout} -body {
    post {wave_fast.txt refloss_wave.txt wave_fast28.txt refloss_wave.txt
        wave_edge.txt refloss_wave.txt wave_edge28.txt wrdata_singlescale.txt} \
        {fast fast28 edge edge28}
} -result {1 {post_refloss: column: no vector "v(timeout)" in the table, only time v(ref) v(fb)}}

test refloss-6 {unknown case} -body {
    post {wave.txt refloss_wave.txt} {lock slow3}
} -result {1 {post_refloss: unknown case "slow3", not one of lock fast slow fast28 slow03 slow03_28 edge edge28}}

test refloss-7 {a timeout in the last pump delay of the record is beyond the case} -body {
    lassign [post {wave.txt refloss_wave_late_timeout.txt wave_slow.txt refloss_wave.txt
        wave_slow03.txt refloss_wave.txt wave_slow03_28.txt refloss_wave.txt} \
        {lock slow slow03 slow03_28}] code output
    list $code [lindex [split $output \n] 0]
} -result {0 {case lock: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on}}

file delete -force $scratch

cleanupTests
