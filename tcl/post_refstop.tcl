source [file join [file dirname [info script]] measure.tcl]

proc fail {message} {
    puts stderr "post_refstop: $message"
    exit 1
}

# the deck stops the reference high and asserts ref_lost 120 ns later
set min_loss 200e-9
set line_window 40e-9
set line_tolerance 8e6

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}

if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) wave.txt]]
    set time [measure::column $table time]
    set out [measure::column $table v(clk_out)]
    set ref [measure::column $table v(ref)]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]

    # reference stop
    set ref_rises [measure::crossings $time $ref $half rise]
    if {[llength $ref_rises] == 0} {
        error "no reference edge in the run"
    }
    set stop [lindex $ref_rises end]
    set finish [lindex $time end]
    if {$finish - $stop < $min_loss} {
        error [format "the run ends %.1f ns after the last reference edge, %.0f ns needed" \
                [expr {($finish - $stop) * 1e9}] [expr {$min_loss * 1e9}]]
    }

    # output edges while the reference is lost
    set edges [lsort -real [concat \
            [measure::crossings $time $out $half rise] \
            [measure::crossings $time $out $half fall]]]
    set gap [measure::longest_gap $edges $stop $finish]

    # output and line frequency at the end of the run
    set window_start [expr {$finish - $line_window}]
    set out_rises [lmap t [measure::crossings $time $out $half rise] {
        if {$t < $window_start} continue
        set t
    }]
    set tap_rises [lmap t [measure::crossings $time \
            [measure::column $table v(tap)] 0.8 rise] {
        if {$t < $window_start} continue
        set t
    }]
    set line_hz [measure::frequency $tap_rises]
    set out_hz [expr {[llength $out_rises] < 2 ? 0.0 : [measure::frequency $out_rises]}]
} message]} {
    fail $message
}

set gap_ns [format %.3f [expr {$gap * 1e9}]]
if {abs($out_hz - $line_hz) > $line_tolerance} {
    puts [format "clk_out at %.1f MHz against the line at %.1f MHz after the reference stopped" \
            [expr {$out_hz / 1e6}] [expr {$line_hz / 1e6}]]
    set gap_ns [format %.3f [expr {($finish - $stop) * 1e9}]]
}
puts "refstop_max_gap_ns = $gap_ns"
