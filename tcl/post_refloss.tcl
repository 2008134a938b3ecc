source [file join [file dirname [info script]] refloss.tcl]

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

# cases named on the command line
set files {
    lock wave.txt
    fast wave_fast.txt
    slow wave_slow.txt
    fast28 wave_fast28.txt
    slow03 wave_slow03.txt
    slow03_28 wave_slow03_28.txt
    edge wave_edge.txt
    edge28 wave_edge28.txt
}
if {[llength $argv] == 0} {
    fail "no case named"
}
set cases {}
foreach name $argv {
    if {![dict exists $files $name]} {
        fail "unknown case \"$name\", not one of [dict keys $files]"
    }
    lappend cases $name [dict get $files $name]
}

if {[catch {
    set presets [refloss::read_presets [file join $env(SIGNOFF_DIR) refloss_presets.txt]]
    set offsets {}
    set missed {}
    set min_phase {}
    set max_gap {}
    set pumping 0
    set lines {}
    foreach {name file} $cases {
        set table [measure::read_table [file join $env(SIGNOFF_DIR) $file]]
        set time [measure::column $table time]
        set fb [measure::column $table v(fb)]
        set timeout [measure::column $table v(timeout)]
        set pump [list [measure::column $table v(up)] [measure::column $table v(dn)]]

        # fb phases and gaps
        set rises [edges_after $start $time $fb $fb_level rise]
        set falls [edges_after $start $time $fb $fb_level fall]
        set phase [measure::shortest_phase $rises $falls]

        # achieved offset, from the line's own rises before the reference acts
        refloss::check_preset $presets $name
        set case [dict get $presets cases $name]
        set offset [refloss::offset_pct [refloss::first_cycle_frequency \
            [measure::crossings $time $fb $fb_level rise]] [dict get $case lock]]
        set stated [refloss::offset_pct [dict get $case target] [dict get $case lock]]
        lappend offsets [format "offset_%s_pct = %.4f" $name $offset]
        if {abs($offset - $stated) > $refloss::offset_tolerance} {
            lappend missed [format "case %s ran %.4f %% from lock against %.4f %%" \
                $name $offset $stated]
        }
        set gap [measure::longest_gap $rises $start [lindex $time end]]

        # pump state after each timeout
        # The decks run one pump delay past each case's length, so a timeout in that last stretch
        # lies beyond the case and is not judged.
        set stop [expr {[lindex $time end] - $pump_delay}]
        set timeouts [lmap t [edges_after $start $time $timeout $logic_level rise] {
            if {$t > $stop} continue
            set t
        }]
        set held [measure::asserted_after $timeouts $pump_delay $time \
            $logic_level $pump]

        lappend lines [format "case %s: shortest fb phase %.1f ps, longest gap %.3f ns, %d timeouts, %d with the pump on" \
            $name [expr {$phase * 1e12}] [expr {$gap * 1e9}] [llength $timeouts] $held]
        if {$min_phase eq {} || $phase < $min_phase} {
            set min_phase $phase
        }
        if {$max_gap eq {} || $gap > $max_gap} {
            set max_gap $gap
        }
        incr pumping $held
    }
} message]} {
    fail $message
}

puts [join $lines \n]
puts [format "refloss_min_phase_ps = %.3f" [expr {$min_phase * 1e12}]]
puts [format "refloss_max_gap_ns = %.4f" [expr {$max_gap * 1e9}]]
puts "refloss_updn_after_timeout = $pumping"
puts [join $offsets \n]
if {[llength $missed] > 0} {
    fail "[join $missed {, }], beyond $refloss::offset_tolerance points of its stated offset"
}
