source [file join [file dirname [info script]] measure.tcl]

proc fail {message} {
    puts stderr "post_outswitch: $message"
    exit 1
}

# sel_line last rises at 857 ns, one reference period on each side is checked
set ref_window {770e-9 856e-9}
set line_window {940e-9 980e-9}
set line_edges {30 32}
set line_start 4e-9
set tap_level 0.8
set line_target 775e6
set line_tolerance 8e6

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}

if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) wave.txt]]
    set time [measure::column $table time]
    set out [measure::column $table v(clk_out)]
    set half [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]

    # output phases
    set rises [measure::crossings $time $out $half rise]
    set falls [measure::crossings $time $out $half fall]
    set min_phase [measure::shortest_phase $rises $falls]

    # supply current on the line, one reference period
    set current [lmap value [measure::column $table i(vout)] {expr {-$value}}]
    set i_out [measure::average $time $current {*}$line_window]

    # clk_out on ref before the switch and on the line after it
    set on_ref [lindex [measure::edges_per_period $rises $ref_window 1] 0]
    set on_line [lindex [measure::edges_per_period $rises $line_window 1] 0]
    set tap_rises [lmap t [measure::crossings $time \
            [measure::column $table v(tap)] $tap_level rise] {
        if {$t <= $line_start} continue
        set t
    }]
    set line_hz [measure::frequency $tap_rises]
} message]} {
    fail $message
}

puts [format "line at %.2f MHz in the switchover run" [expr {$line_hz / 1e6}]]
set min_phase_ps [format %.3f [expr {$min_phase * 1e12}]]
if {$on_ref != 1 || $on_line < [lindex $line_edges 0] || $on_line > [lindex $line_edges 1]} {
    puts "clk_out did not follow sel_line: $on_ref edges on ref, $on_line on the line"
    set min_phase_ps 0
}
if {abs($line_hz - $line_target) > $line_tolerance} {
    puts "line not at 775 MHz, so the switchover was not shown at the output frequency"
    set min_phase_ps 0
}
puts "min_phase_ps = $min_phase_ps"
puts [format "i_out_ua = %.3f" [expr {$i_out * 1e6}]]
