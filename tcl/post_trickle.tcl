source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] compliance.tcl]

proc fail {message} {
    puts stderr "post_trickle: $message"
    exit 1
}

# the ratios are taken against their value at the pump's common-mode level
set mid 0.825

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}

if {[catch {
    set currents {}
    foreach name {pump_up pump_dn trickle_up trickle_dn} {
        set table [measure::read_table [file join $env(SIGNOFF_DIR) $name.txt] v-sweep]
        set volts [measure::column $table v-sweep]
        if {[info exists sweep] && $volts ne $sweep} {
            error "$name.txt is not swept over the levels of pump_up.txt"
        }
        set sweep $volts
        lappend currents [measure::column $table $name]
    }
    set ends [compliance::ends $sweep {*}$currents $mid]

    set table [measure::read_table [file join $env(SIGNOFF_DIR) pump_both.txt] v-sweep]
    if {[measure::column $table v-sweep] ne $sweep} {
        error "pump_both.txt is not swept over the levels of pump_up.txt"
    }
    set overlap [compliance::overlap_match $sweep [lindex $currents 0] [lindex $currents 1] \
        [measure::column $table pump_both] $mid]
} message]} {
    fail $message
}

foreach {name key} {pump_vctrl_low_v pump_low pump_vctrl_high_v pump_high
        trickle_vctrl_low_v trickle_low trickle_vctrl_high_v trickle_high
        updn_match_low_v match_low updn_match_high_v match_high} {
    puts [format "%s = %.4f" $name [dict get $ends $key]]
}
foreach {name key} {updn_overlap_match_low_v match_low updn_overlap_match_high_v match_high} {
    puts [format "%s = %.4f" $name [dict get $overlap $key]]
}
