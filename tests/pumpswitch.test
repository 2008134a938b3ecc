package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set tcl_dir [file join $here .. tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    pumpswitch_test_[pid]]
set post_count 0

# runs a post script on a run folder holding the given case files
proc post {script files} {
    global cases scratch tcl_dir
    set folder [file join $scratch [incr ::post_count]]
    file mkdir $folder
    foreach {name source} $files {
        file copy [file join $cases $source] [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] \
        [file join $tcl_dir $script] 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } else {
        set code 0
    }
    return [list $code $output]
}

# reference stopped high at 165 ns, output held high until 285 ns, then on the line
test post_refstop-1 {gap from the last output edge on the reference to its fall} -body {
    post post_refstop.tcl {wave.txt pumpswitch_refstop.txt}
} -result {0 {refstop_max_gap_ns = 119.700}}

test post_refstop-2 {output stays on the dead reference} -body {
    post post_refstop.tcl {wave.txt pumpswitch_refstop_stuck.txt}
} -result {0 {clk_out at 0.0 MHz against the line at 775.0 MHz after the reference stopped
refstop_max_gap_ns = 235.000}}

test post_refstop-3 {long gap first, short pause later} -body {
    post post_refstop.tcl {wave.txt pumpswitch_refstop_long_first.txt}
} -result {0 {refstop_max_gap_ns = 119.700}}

test post_refstop-4 {short gap first, long pause later} -body {
    post post_refstop.tcl {wave.txt pumpswitch_refstop_long_last.txt}
} -result {0 {refstop_max_gap_ns = 80.645}}

test post_refstop-5 {run too short after the stop} -body {
    post post_refstop.tcl {wave.txt pumpswitch_refstop_short.txt}
} -result {1 {post_refstop: the run ends 100.0 ns after the last reference edge, 200 ns needed}}

test post_refstop-6 {no reference column} -body {
    post post_refstop.tcl {wave.txt pumpswitch_refstop_no_ref.txt}
} -result {1 {post_refstop: column: no vector "v(ref)" in the table, only time v(vdd) v(clk_out) v(tap) i(vout)}}

test post_refstop-7 {no wave file} -body {
    post post_refstop.tcl {}
} -match glob -result {1 {post_refstop: read_table: no such file *wave.txt"}}

test post_refstop-8 {unparsable wave file} -body {
    post post_refstop.tcl {wave.txt garbled_line.txt}
} -match glob -result {1 {post_refstop: read_table: *line 5: 2 fields, the header has 3}}

test post_refstop-9 {no reference edge} -body {
    post post_refstop.tcl {wave.txt pumpswitch_refstop_no_edge.txt}
} -result {1 {post_refstop: no reference edge in the run}}

file delete -force $scratch
cleanupTests
