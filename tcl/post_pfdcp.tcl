source [file join [file dirname [info script]] measure.tcl]

proc fail {message} {
    puts stderr "post_pfdcp: $message"
    exit 1
}

# pump currents are quoted at the detector's common-mode level
set vcm 0.825

# the sweep starts at the second reference rise and takes every rise after it whose settled
# control voltage lies in the record, 17 or more
set first_rise 1
set min_events 17
set sample_before 0.3e-9
set sample_after 4.7e-9
set edge_window 1e-9

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}

if {[catch {
    # each switch alone at vcm
    set alone [measure::read_table [file join $env(SIGNOFF_DIR) pump_vcm.txt] v-sweep]
    if {[llength [measure::column $alone v-sweep]] != 1
            || abs([lindex [measure::column $alone v-sweep] 0] - $vcm) > 1e-9} {
        error "pump_vcm.txt holds [measure::column $alone v-sweep] V, one point at $vcm V expected"
    }
    set up_only [lindex [measure::column $alone pump_up] 0]
    set dn_only [lindex [measure::column $alone dn_only] 0]
    set i_cp [expr {($up_only + $dn_only) / 2.0}]
    if {$i_cp <= 0} {
        error "pump current at $vcm V is $i_cp A"
    }

    # net current over the control range
    set pump [measure::read_table [file join $env(SIGNOFF_DIR) pump.txt] v-sweep]
    set mismatch [expr {100.0 * [measure::largest_magnitude \
        [measure::column $pump pump_net]] / $i_cp}]

    # offset and vctrl step of every event
    set table [measure::read_table [file join $env(SIGNOFF_DIR) wave.txt]]
    set time [measure::column $table time]
    set half_line [expr {[lindex [measure::column $table v(vreg)] 0] / 2.0}]
    set half_ref [expr {[lindex [measure::column $table v(vdd)] 0] / 2.0}]
    set ref_rises [measure::crossings $time \
        [measure::column $table v(xline.ref_vreg)] $half_line rise]
    set fb_rises [measure::crossings $time [measure::column $table v(fb)] \
        $half_line rise]
    set last_rise [expr {[llength $ref_rises] - 1}]
    while {$last_rise >= 0 && [lindex $ref_rises $last_rise] + $sample_after > [lindex $time end]} {
        incr last_rise -1
    }
    if {$last_rise < $first_rise + $min_events - 1} {
        error "[expr {$last_rise + 1}] reference edges settled in the record, [expr {$first_rise + $min_events}] needed"
    }
    set ref_edges [lrange $ref_rises $first_rise $last_rise]
    set offsets [measure::phase_errors $ref_edges $fb_rises $edge_window]
    set instants [lmap t $ref_edges {expr {$t - $sample_before}}]
    lappend instants [expr {[lindex $ref_edges end] + $sample_after}]
    set vctrl [measure::values_at $time [measure::column $table v(vctrl)] $instants]
    set steps [lmap before [lrange $vctrl 0 end-1] after [lrange $vctrl 1 end] {
        expr {$after - $before}
    }]
    set offsets_ps [lmap offset $offsets {expr {$offset * 1e12}}]
    set monotonic [measure::monotonic $steps]

    # up and dn at the event nearest zero offset
    set magnitudes [lmap offset $offsets {expr {abs($offset)}}]
    set nearest [lindex [lsort -real -indices $magnitudes] 0]
    set edge [lindex $ref_edges $nearest]
    set up [measure::column $table v(up)]
    set dn [measure::column $table v(dn)]
    set up_pulse [measure::pulse [measure::crossings $time $up $half_ref rise] \
        [measure::crossings $time $up $half_ref fall] $edge $edge_window]
    set dn_pulse [measure::pulse [measure::crossings $time $dn $half_ref rise] \
        [measure::crossings $time $dn $half_ref fall] $edge $edge_window]
    set overlap [measure::overlap [list $up_pulse $dn_pulse]]
} message]} {
    fail $message
}

puts [format "i_cp_ua = %.4f" [expr {$i_cp * 1e6}]]
puts [format "updn_mismatch_pct = %.5f" $mismatch]
set index 0
foreach offset $offsets_ps step $steps {
    puts [format "event %d offset %.3f ps, vctrl step %.3f uV" $index $offset \
        [expr {$step * 1e6}]]
    incr index
}
puts "monotonic = $monotonic"
puts [format "overlap_ps = %.3f" [expr {$overlap * 1e12}]]

# The sweep must carry the charge through zero once, else there is no
# static phase error to quote and the run fails.
if {[catch {measure::zero_crossing $offsets_ps $steps} zero_ps]} {
    fail "the charge does not cross zero once in the sweep: $zero_ps"
}
puts [format "zero charge at %.3f ps, positive when fb is late" $zero_ps]
puts [format "spe_ps = %.3f" [expr {abs($zero_ps)}]]
