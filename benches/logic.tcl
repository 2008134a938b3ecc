package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches closed_model.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne {}} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

set failures 0
set cases 0
set cpu 0.0
set broken 0

proc fail {name text} {
    global failures
    incr failures
    puts "case $name: FAIL, $text"
}

# Icarus benches, each prints its own count
proc icarus {name pattern} {
    global root work cpu
    set vvp [file join $work $name.vvp]
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    lappend sources [file join $root benches $name.sv]
    exec iverilog -g2012 -s $name -o $vvp {*}$sources 2>@1
    set timing [file join $work $name.time]
    set output [exec /usr/bin/time -f "%U %S" -o $timing vvp -n $vvp 2>@1]
    set channel [open $timing r]
    set times [lrange [split [string trim [read $channel]] " \n"] end-1 end]
    close $channel
    set cpu [expr {$cpu + [lindex $times 0] + [lindex $times 1]}]
    set found {}
    foreach name $pattern {
        if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
            puts $output
            error "icarus: no line \"$name = N\" from the bench"
        }
        lappend found $value
    }
    return [list $found $output]
}

# line frequencies at vmid, band 0 slowest, linear in the band
proc bands {f4 step} {
    set params {}
    for {set band 0} {$band < 8} {incr band} {
        dict set params f0_b$band [format %.6e [expr {$f4 * (1.0 + $step * ($band - 4))}]]
    }
    return $params
}

# line frequencies with each band ratio times the one below, band 4 at f4
proc ratio_bands {f4 ratio} {
    set params {}
    for {set band 0} {$band < 8} {incr band} {
        dict set params f0_b$band [format %.6e [expr {$f4 * $ratio ** ($band - 4)}]]
    }
    return $params
}

proc line_for {n ratio} {
    return [expr {$n * 25e6 * $ratio}]
}

# reset test
lassign [icarus logic_reset {reset_unknowns}] found
set reset_unknowns [lindex $found 0]

# sequencer against an ideal loop in Icarus
lassign [icarus logic_sequencer {sequencer_cases sequencer_failures}] found output
lassign $found sequencer_cases sequencer_failures
foreach line [split $output \n] {
    if {[string match "case *FAIL*" $line]} {
        puts "sequencer $line"
    }
}
incr failures $sequencer_failures

# Model runs. The nominal line has 5 % bands around 744 MHz. The hold cases
# take a six times larger kt with a six times larger loop capacitor, so that the
# loop gain and the trickle step stay as at the defaults and a 40 % change
# stays inside the control range.
set nominal [bands 744e6 0.05]
set wide [dict merge [bands 744e6 0.05] {kt 0.9e-9 cloop 4.464e-12}]
set stop_cold 42e-6

# expected end of each case and its bound
set plan {}
foreach n {31 28} {
    foreach {label ratio step} {slow10 0.90 0.10 slow30 0.70 0.143 fast5 1.05 0.05} {
        lappend plan [dict create name cold_n${n}_$label n $n \
            params [bands [line_for $n $ratio] $step] stop $stop_cold until_locked 1 \
            expect {state LOCKED locked 1 ref_lost 0 search_failed 0 lock_us 40}]
    }
}

# final search counts of 62 and 66 at N = 31, neighbours outside the window
lappend plan [dict create name search_62 n 31 \
    params [bands [expr {[line_for 31 [expr {62.3 / 64}]] / 1.15}] 0.15] stop $stop_cold until_locked 1 \
    expect {state LOCKED locked 1 ref_lost 0 search_failed 0 lock_us 40}]
lappend plan [dict create name search_66 n 31 \
    params [bands [expr {[line_for 31 [expr {66.3 / 64}]] / 1.15}] 0.15] stop $stop_cold until_locked 1 \
    expect {state LOCKED locked 1 ref_lost 0 search_failed 0 lock_us 40}]

# Final search counts of 59 and 71 at N = 31, at g of 0.2 and 0.6. Bands 22 % apart keep both
# neighbours outside the window, and a six times larger kt reaches 65 from either count. The loop
# capacitor sets g, and the trickle of I_cp/100 moves the line g/100 of the period a cycle.
foreach g {0.171 0.2 0.6} {
    set cloop [format %.4e [expr {31 * 0.9e-9 * 40e-6 / $g}]]
    foreach count {59.1 70.9} {
        set label [expr {round($count)}]
        lappend plan [dict create name search_${label}_g$g n 31 \
            params [dict merge [ratio_bands [line_for 31 [expr {$count / 64}]] 1.22] \
                [dict create kt 0.9e-9 cloop $cloop]] \
            stop $stop_cold until_locked 1 \
            expect {state LOCKED locked 1 ref_lost 0 search_failed 0 lock_us 40
                trail {REGULATE SEARCH FINE ACQUIRE LOCKED}}]
    }
}

# No band within the window. Each of the three readings takes three gate halves, because a
# reading waits a whole half after a band change.
lappend plan [dict create name search_fails n 31 params [bands [line_for 31 0.75] 0.02] stop 22e-6 \
    expect {state FAILED locked 0 search_failed 1 sel_line 0 reach {FAILED 19e-6}}]

# Events after lock or after the entry to ACQUIRE are timed in the deck from
# that trigger. These cases start the regulator in 0.5 us to save run time.
set quick [dict merge $nominal {treg 0.5e-6}]
set wide_quick [dict merge $wide {treg 0.5e-6}]
lappend plan [dict create name stuck_high_locked n 31 params $quick trigger lock at 1e-6 \
    after {reference {{1e-6 high}} end 3e-6} stop 60e-6 \
    expect {state HOLD ref_lost 1 sel_line 1 locked 0 direct {LOCKED HOLD} reach {HOLD 1e-6} alive 1}]
lappend plan [dict create name stuck_low_locked n 31 params $quick trigger lock at 1e-6 \
    after {reference {{1e-6 low}} end 3e-6} stop 60e-6 \
    expect {state HOLD ref_lost 1 sel_line 1 locked 0 direct {LOCKED HOLD} reach {HOLD 1e-6} alive 1}]
lappend plan [dict create name stuck_high_acquire n 31 params $quick trigger acquire at 40e-9 \
    after {reference {{40e-9 high}} end 2e-6} stop 60e-6 \
    expect {state HOLD ref_lost 1 sel_line 1 locked 0 reach {HOLD 1e-6} no_realign 1 never LOCKED alive 1}]
lappend plan [dict create name stuck_low_acquire n 31 params $quick trigger acquire at 1e-6 \
    after {reference {{1e-6 low}} end 3e-6} stop 60e-6 \
    expect {state HOLD ref_lost 1 sel_line 1 locked 0 reach {HOLD 1e-6} never LOCKED alive 1}]

# reference back after a 4 us hold in which a current into the loop capacitor
# moved the line 10 % slow or 40 % fast
lappend plan [dict create name return_slow10 n 31 params $wide_quick trigger lock at 1e-6 \
    after {reference {{1e-6 low} {5e-6 run}} inject {1.5e-6 4.5e-6 -0.237e-6} returned 5e-6 relock 5.5e-6} \
    stop 90e-6 expect {state LOCKED locked 1 ref_lost 0 seen HOLD relock_us 40}]
lappend plan [dict create name return_fast40 n 31 params $wide_quick trigger lock at 1e-6 \
    after {reference {{1e-6 low} {5e-6 run}} inject {1.5e-6 4.5e-6 0.610e-6} returned 5e-6 relock 5.5e-6} \
    stop 90e-6 expect {state LOCKED locked 1 ref_lost 0 seen HOLD relock_us 40}]

# C written 4 us into a 50 us loss of the reference: the hold keeps the line on the output
# until the reference returns, and the search runs then
lappend plan [dict create name write_c_hold n 31 params $quick trigger lock at 1e-6 \
    after {reference {{1e-6 low} {51e-6 run}} write {5e-6 0x01} returned 51e-6 relock 51.5e-6} \
    gap 1 stop 140e-6 \
    expect {state LOCKED locked 1 code 1 seen SEARCH stays {HOLD 1e-6 50e-6} relock_us 40 gap_us 0.2}]

# a reference phase jump that puts its edge before the window
lappend plan [dict create name phase_jump n 31 params $quick trigger lock at 1e-6 \
    after {reference {{1e-6 shift -10e-9}} returned 1e-6 relock 2e-6 end 8e-6} stop 60e-6 \
    expect {state LOCKED locked 1 seen ACQUIRE relock_us 5}]

# a new C while locked, then the band override from the start
lappend plan [dict create name write_c n 31 params $quick trigger lock at 1e-6 \
    after {write {1e-6 0x00} returned 1e-6 relock 2e-6} stop 80e-6 \
    expect {state LOCKED locked 1 code 0 seen SEARCH relock_us 40}]
lappend plan [dict create name band_override n 31 params $nominal \
    writes {{0.6e-6 0x2f}} stop $stop_cold until_locked 1 \
    expect {state LOCKED locked 1 band 5 lock_us 40}]

proc check {name expect result event} {
    set missed {}
    set states [dict get $result states]
    set entries [dict get $result entries]
    dict for {key want} $expect {
        switch -- $key {
            trail {
                if {$states ne $want} {
                    lappend missed "states [join $states { }], expected [join $want { }]"
                }
            }
            state - locked - ref_lost - search_failed - sel_line - band - code {
                if {[dict get $result $key] ne $want} {
                    lappend missed "$key [dict get $result $key], expected $want"
                }
            }
            lock_us - relock_us {
                set value [dict get $result $key]
                if {$value < 0 || $value > $want} {
                    lappend missed "$key $value, bound $want"
                }
            }
            reach {
                lassign $want target bound
                set reached {}
                foreach state $states t $entries {
                    if {$state eq $target && $t >= $event} {
                        set reached $t
                        break
                    }
                }
                if {$reached eq {} || $reached - $event > $bound} {
                    lappend missed "$target not reached within $bound s"
                }
            }
            direct {
                lassign $want from to
                set next {}
                for {set i 1} {$i < [llength $states]} {incr i} {
                    if {[lindex $entries $i] >= $event && [lindex $states $i-1] eq $from} {
                        set next [lindex $states $i]
                        break
                    }
                }
                if {$next ne $to} {
                    lappend missed "left $from for \"$next\", expected $to"
                }
            }
            seen - never {
                set found 0
                foreach state $states t $entries {
                    if {$state eq $want && $t >= $event} {
                        set found 1
                    }
                }
                if {$found != ($key eq "seen")} {
                    lappend missed "$want [expr {$found ? {entered} : {not entered}}] after the event"
                }
            }
            no_realign {
                foreach t [dict get $result realign_rises] {
                    if {$t >= $event} {
                        lappend missed "realign raised at $t"
                    }
                }
            }
            stays {
                lassign $want target from to
                set held {}
                foreach state $states t $entries {
                    if {$t <= $event + $from} {
                        set held $state
                    } elseif {$t <= $event + $to} {
                        lappend missed "$state entered at $t, within the $target from\
                            [expr {$event + $from}] to [expr {$event + $to}]"
                    }
                }
                if {$held ne $target} {
                    lappend missed "in $held at [expr {$event + $from}], expected $target"
                }
            }
            gap_us {
                if {![dict exists $result gap_us] || [dict get $result gap_us] > $want} {
                    lappend missed "output phase of [dict get $result gap_us] us, bound $want"
                }
            }
            alive {
                if {[dict get $result stopped_at] - [dict get $result clk_div_last] > 200e-9} {
                    lappend missed "clk_div stopped at [dict get $result clk_div_last]"
                }
            }
            default {
                error "check: unknown expectation \"$key\""
            }
        }
    }
    return $missed
}

# cases named on the command line, or all
foreach case $plan {
    set name [dict get $case name]
    if {[llength $argv] && $name ni $argv} {
        continue
    }
    incr cases
    set status [catch {
        set result [closed::run $case [dict get $case params] $work]
        set cpu [expr {$cpu + [dict get $result cpu_s]}]
        set event 0.0
        if {[dict exists $case trigger]} {
            if {[dict get $result event] eq {}} {
                fail $name "its trigger ([dict get $case trigger]) never came, states\
                    [join [dict get $result states] { }]"
                continue
            }
            set event [expr {[dict get $result event] + [dict get $case at]}]
        }
        set missed [check $name [dict get $case expect] $result $event]
    } message]
    if {$status == 4} {
        continue
    }
    if {$status} {
        incr broken
        fail $name "did not run: $message"
        continue
    }

    set summary "[dict get $result state], states [join [dict get $result states] { }]"
    if {[dict get $result lock_us] >= 0} {
        append summary [format ", lock %.2f us" [dict get $result lock_us]]
    }
    if {[dict exists $result relock_us] && [dict get $result relock_us] >= 0} {
        append summary [format ", relock %.2f us" [dict get $result relock_us]]
    }
    if {[dict exists $result gap_us]} {
        append summary [format ", longest output phase %.3f us" [dict get $result gap_us]]
    }
    append summary [format ", band %d, cpu %.1f s" [dict get $result band] [dict get $result cpu_s]]
    if {[llength $missed]} {
        fail $name "[join $missed {; }] ($summary)"
    } else {
        puts "case $name: pass, $summary"
    }
    flush stdout
}

puts "sequencer_cases = $sequencer_cases"
puts "sequencer_failures = $sequencer_failures"
puts "reset_unknowns = $reset_unknowns"
puts "cases = $cases"
puts "failures = $failures"
puts [format "cpu_s = %.1f" $cpu]

# a case that could not run is a broken simulation, not a result
exit [expr {$broken > 0}]
