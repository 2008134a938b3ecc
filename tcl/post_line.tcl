# Band rows of the line bench: the sequencer's SEARCH in Icarus takes the band from the
# frequencies that the deck printed at the preset level.

source [file join [file dirname [file normalize [info script]]] search_band.tcl]

namespace eval line_post {}

# value of "name = number" in the deck's log, an error when missing or not a number
proc line_post::figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
        error "no $name in the line bench's log"
    }
    if {![string is double -strict $value] || $value != $value} {
        error "$name is \"$value\", not a number"
    }
    return $value
}

proc line_post::preset_frequencies {text} {
    lmap band {0 1 2 3 4 5 6 7} {figure $text f_b${band}_preset_mhz}
}

# Figures of one N: the band of the search at the measured frequencies, the bands of the runs a
# count and 1 % either side (-1 where the search failed), the smallest reach up and down from the
# preset level over the bands taken, and the lock level and current of the band taken, where the
# sweep reaches the target in it.
proc line_post::report {text vvp n} {
    set spread [search_band::spread $vvp [preset_frequencies $text] $n]
    set lines {}
    foreach name {nominal count_high count_low fast slow} {
        set run [dict get $spread $name]
        set band [expr {[dict get $run state] eq "FINE" ? [dict get $run band] : -1}]
        if {$name eq "nominal"} {
            lappend lines "band_n$n = $band"
        } else {
            lappend lines "band_n${n}_$name = $band"
        }
    }
    set bands [dict get $spread bands]
    if {[llength $bands]} {
        lappend lines "band_n${n}_lowest = [lindex $bands 0]"
        lappend lines "band_n${n}_highest = [lindex $bands end]"
    }
    foreach side {up down} {
        if {[llength $bands]} {
            set reach [tcl::mathfunc::min {*}[lmap band $bands {
                figure $text reach_${side}_b${band}_pct
            }]]
            lappend lines "reach_${side}_n${n}_pct = $reach"
        }
    }
    set run [dict get $spread nominal]
    if {[dict get $run state] eq "FINE"} {
        set band [dict get $run band]
        if {[regexp -line "^\\s*vlock_n${n}_b${band}_v\\s*=" $text]} {
            lappend lines "vlock_n${n}_v = [figure $text vlock_n${n}_b${band}_v]"
            lappend lines "i_lock_n${n}_ua = [figure $text i_lock_n${n}_b${band}_ua]"
        } else {
            lappend lines "band $band does not reach N = $n between 0.45 and 1.2 V"
        }
    } else {
        lappend lines "the search fails at N = $n"
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "post_line: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set channel [open [file join $env(SIGNOFF_DIR) run.log]]
        set text [read $channel]
        close $channel
        set vvp [search_band::compile [file join $env(SIGNOFF_DIR) search_band]]
        set lines [concat [line_post::report $text $vvp 28] [line_post::report $text $vvp 31]]
    } message]} {
        puts stderr "post_line: $message"
        exit 1
    }
    puts [join $lines \n]
}
