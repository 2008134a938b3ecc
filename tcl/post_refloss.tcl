source [file join [file dirname [info script]] measure.tcl]

proc fail {message} {
    puts stderr "post_refloss: $message"
    exit 1
}

# the first reference edge releases the realign at 10 ns
set start 11e-9
set fb_level 0.8
set logic_level 0.9
set pump_delay 1e-9

proc edges_after {start times values level edge} {
    lmap t [measure::crossings $times $values $level $edge] {
        if {$t <= $start} continue
        set t
    }
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}

if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) wave.txt]]
    set time [measure::column $table time]
    set fb [measure::column $table v(fb)]
    set timeout [measure::column $table v(timeout)]
    set pump [list [measure::column $table v(up)] [measure::column $table v(dn)]]

    # fb phases and gaps
    set rises [edges_after $start $time $fb $fb_level rise]
    set falls [edges_after $start $time $fb $fb_level fall]
    set min_phase [measure::shortest_phase $rises $falls]
    set max_gap [measure::longest_gap $rises $start [lindex $time end]]

    # pump state after each timeout
    set timeouts [edges_after $start $time $timeout $logic_level rise]
    set pumping [measure::asserted_after $timeouts $pump_delay $time \
        $logic_level $pump]
} message]} {
    fail $message
}

puts "timeouts at $timeouts s"
puts [format "refloss_min_phase_ps = %.3f" [expr {$min_phase * 1e12}]]
puts [format "refloss_max_gap_ns = %.4f" [expr {$max_gap * 1e9}]]
puts "refloss_updn_after_timeout = $pumping"
