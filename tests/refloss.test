package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set tcl_dir [file join $here .. tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    refloss_test_[pid]]
set post_count 0
source [file join $tcl_dir refloss.tcl]

# runs post_refloss.tcl on a run folder holding the given case files
proc post {files arguments {presets refloss_presets.txt}} {
    global cases scratch tcl_dir
    set folder [file join $scratch [incr ::post_count]]
    file mkdir $folder
    if {$presets ne {}} {
        lappend files refloss_presets.txt $presets
    }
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
} -result {0 {{case lock: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case slow: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case slow03: shortest fb phase 600.0 ps, longest gap 9.100 ns, 2 timeouts, 1 with the pump on} {case slow03_28: shortest fb phase 500.0 ps, longest gap 11.000 ns, 0 timeouts, 0 with the pump on} {refloss_min_phase_ps = 500.000} {refloss_max_gap_ns = 11.0000} {refloss_updn_after_timeout = 3} {offset_lock_pct = -0.3000} {offset_slow_pct = -0.3000} {offset_slow03_pct = -0.3000} {offset_slow03_28_pct = -0.3000}}}

test refloss-2 {worst in the 0.3 % slow case at n = 31, named first} -body {
    lassign [post {wave_slow03.txt refloss_wave_short.txt wave_slow03_28.txt refloss_wave.txt
        wave.txt refloss_wave.txt wave_slow.txt refloss_wave.txt} \
        {slow03 slow03_28 lock slow}] code output
    list $code [lrange [split $output \n] 4 6]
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
    list $code [lrange [split $output \n] 2 6]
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

# secant preset, runs on the parabola f = 700 MHz + 400 MHz/V u - 200 MHz/V2 u2, u = x - 0.8 V
set runs {{0.8 700e6} {0.9 738e6} {1.1 802e6}}

test refloss-8 {target between two runs, the secant alone would give 0.921875 V} -body {
    format %.6f [refloss::secant $runs 745e6]
} -result 0.919659

test refloss-9 {same target, runs in another order} -body {
    format %.6f [refloss::secant [lreverse $runs] 745e6]
} -result 0.919659

test refloss-10 {target below every run} -body {
    format %.6f [refloss::secant $runs 690e6]
} -result 0.775305

test refloss-11 {target above every run} -body {
    format %.6f [refloss::secant [concat [lrange $runs 1 end] [list [lindex $runs 0]]] 810e6]
} -result 1.129180

test refloss-12 {four free runs} -body {
    refloss::secant [concat $runs {{0.95 755.5e6}}] 745e6
} -returnCodes error -result {secant: 4 free runs, 3 needed}

test refloss-13 {a run off the parabola moves the preset} -body {
    format %.6f [refloss::secant {{0.8 700e6} {0.9 738e6} {1.1 803e6}} 745e6]
} -result 0.919549

test refloss-14 {a missing target} -body {
    refloss::secant $runs {}
} -returnCodes error -result {secant: target "" is not a frequency}

test refloss-15 {two free runs} -body {
    refloss::secant {{0.85 741.9e6} {0.95 770e6}} 775e6
} -returnCodes error -result {secant: 2 free runs, 3 needed}

test refloss-16 {free runs that fall with the control} -body {
    refloss::secant {{0.8 740e6} {0.9 700e6} {1.0 690e6}} 720e6
} -returnCodes error -result {secant: free runs at 0.9 V (700e6 Hz) and 0.8 V (740e6 Hz) give no rising slope}

test refloss-17 {garbled free run} -body {
    refloss::secant {{0.8 740e6} {0.9 7.7OOe8} {1.0 790e6}} 720e6
} -returnCodes error -result {secant: free run "0.9 7.7OOe8" is not a level and a frequency}

# offset judged from the first count cycle
test refloss-18 {first count cycle of a line 0.3 % slow} -body {
    set table [measure::read_table [file join $cases refloss_first_cycle_slow03.txt]]
    set rises [measure::crossings [measure::column $table time] [measure::column $table v(fb)] 0.8 rise]
    format %.4f [refloss::offset_pct [refloss::first_cycle_frequency $rises] 775e6]
} -result -0.3000

test refloss-19 {only the 20 periods from 12 ns are read, the line faster before and after} -body {
    set table [measure::read_table [file join $cases refloss_first_cycle_window.txt]]
    set rises [measure::crossings [measure::column $table time] [measure::column $table v(fb)] 0.8 rise]
    format %.4f [refloss::offset_pct [refloss::first_cycle_frequency $rises] 775e6]
} -result -0.3000

test refloss-20 {a line 0.3 % fast where 0.3 % slow was asked fails} -body {
    post {wave.txt refloss_first_cycle_sign.txt wave_slow.txt refloss_first_cycle_slow03.txt
        wave_slow03.txt refloss_first_cycle_slow03.txt wave_slow03_28.txt refloss_first_cycle_slow03.txt} \
        {lock slow slow03 slow03_28}
} -match glob -result {1 {*offset_lock_pct = 0.3000*post_refloss: case lock ran 0.3000 % from lock against -0.3000 %, beyond 0.05 points of its stated offset}}

test refloss-21 {0.04 points off the stated offset passes, 0.06 fails} -body {
    lassign [post {wave_slow.txt refloss_first_cycle_inside.txt wave_slow03.txt refloss_first_cycle_outside.txt} \
        {slow slow03}] code output
    list $code [lrange [split $output \n] 5 end]
} -result {1 {{offset_slow_pct = -0.3400} {offset_slow03_pct = -0.3600} {post_refloss: case slow03 ran -0.3600 % from lock against -0.3000 %, beyond 0.05 points of its stated offset}}}

test refloss-22 {a first count cycle without the line running} -body {
    post {wave.txt refloss_first_cycle_stopped.txt} {lock}
} -result {1 {post_refloss: first_cycle_frequency: fewer than 21 fb rises from 12e-9 to 48.5e-9 s}}

test refloss-23 {no presets from the deck} -body {
    post {wave.txt refloss_first_cycle_slow03.txt} {lock} {}
} -match glob -result {1 {post_refloss: read_presets: no such file *refloss_presets.txt"}}

test refloss-24 {garbled free run in the presets} -body {
    post {wave.txt refloss_first_cycle_slow03.txt} {lock} refloss_presets_garbled.txt
} -match glob -result {1 {post_refloss: read_presets: line 3 of * holds a non-number "7.7OOOOE+08"}}

test refloss-25 {a deck preset that is not the secant's} -body {
    post {wave_slow03.txt refloss_first_cycle_slow03.txt} {slow03} refloss_presets_wrong.txt
} -result {1 {post_refloss: check_preset: case "slow03" was preset to 0.96217 V, the secant gives 0.95892 V}}

test refloss-26 {a case without a preset} -body {
    post {wave_slow03_28.txt refloss_first_cycle_slow03.txt} {slow03_28} refloss_presets_no_case.txt
} -result {1 {post_refloss: check_preset: no preset for case "slow03_28"}}

file delete -force $scratch

cleanupTests
