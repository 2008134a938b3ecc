package require Tcl 8.6

namespace eval closed {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model_dir [file join $root model]
    if {[info exists ::env(ARETE_TICK_MODEL_DIR)]} {
        set model_dir [file normalize $::env(ARETE_TICK_MODEL_DIR)]
    }
    variable vdd 1.8
    variable ref_period 40e-9
    variable edge 200e-12
    variable sample 10e-9
    variable release 0.2e-6
    variable states {REGULATE SEARCH FINE ACQUIRE LOCKED HOLD FAILED}
    variable outputs {state2 state1 state0 locked ref_lost search_failed band2 band1 band0
        sel_line inj_en realign fll_up fll_dn c1 c0}
}

source [file join $closed::root tcl measure.tcl]

# compiled logic and model, once a work folder
proc closed::setup {work} {
    variable root
    variable model_dir
    file mkdir [file join $work build logic]
    set vvp [file join $work build logic control.vvp]
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    lappend sources [file join $root benches logic_cosim.sv]
    exec iverilog -g2012 -s logic_cosim -o $vvp {*}$sources 2>@1

    set model [file join $model_dir arete_tick_model.spice]
    if {![file exists $model]} {
        error "setup: no model at $model"
    }
    set osdi {}
    foreach source [glob -nocomplain -directory $model_dir arete_tick_model*.va] {
        set target [file join $work [file rootname [file tail $source]].osdi]
        exec openvaf $source -o $target 2>@1
        lappend osdi $target
    }
    return $osdi
}

# piecewise-linear reference: run, high, low, or a phase shift in seconds
proc closed::reference_points {stop events} {
    variable vdd
    variable ref_period
    variable edge

    set events [lsort -real -index 0 $events]
    set mode run
    set shift 0.0
    set level 0
    set points [list 0 0]
    set half [expr {$ref_period / 2.0}]
    set step 1
    set t $half
    set index 0
    while {$t < $stop} {
        while {$index < [llength $events] && [lindex $events $index 0] <= $t + 1e-15} {
            lassign [lindex $events $index] when kind value
            switch -- $kind {
                run - high - low {
                    set mode $kind
                }
                shift {
                    set shift [expr {$shift + $value}]
                }
                default {
                    error "reference_points: unknown event \"$kind\""
                }
            }
            incr index
        }
        set next [expr {$t + $shift}]
        switch -- $mode {
            run {
                set target [expr {1 - $level}]
            }
            high {
                set target 1
            }
            low {
                set target 0
            }
        }
        if {$target != $level && $next > [lindex $points end-1] + $edge} {
            lappend points [format %.6e $next] [expr {$level * $vdd}]
            lappend points [format %.6e [expr {$next + $edge}]] [expr {$target * $vdd}]
            set level $target
        }
        incr step
        set t [expr {$step * $half}]
    }
    return $points
}

# writes to CTRL as {time data}, each held until the next
proc closed::write_sources {writes} {
    variable vdd
    variable edge

    set toggle [list 0 0]
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set bits $bit [list 0 0]
    }
    set level 0
    foreach write [lsort -real -index 0 $writes] {
        lassign $write when data
        set setup [expr {$when - 100e-9}]
        for {set bit 0} {$bit < 8} {incr bit} {
            set value [expr {(($data >> $bit) & 1) * $vdd}]
            set list [dict get $bits $bit]
            dict set bits $bit [concat $list [list [format %.6e $setup] [lindex $list end] \
                [format %.6e [expr {$setup + $edge}]] $value]]
        }
        set next [expr {1 - $level}]
        lappend toggle [format %.6e $when] [expr {$level * $vdd}] \
            [format %.6e [expr {$when + $edge}]] [expr {$next * $vdd}]
        set level $next
    }
    set lines {}
    lappend lines "vcfg_write cfg_write 0 pwl([join $toggle { }])"
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend lines "vcfg_wdata$bit cfg_wdata$bit 0 pwl([join [dict get $bits $bit] { }])"
    }
    return [join $lines \n]
}

proc closed::pwl_lines {name node points} {
    set lines {}
    set text "v$name $node 0 pwl("
    set count 0
    foreach {t v} $points {
        if {$count > 0 && $count % 8 == 0} {
            lappend lines $text
            set text "+"
        }
        append text " $t $v"
        incr count
    }
    lappend lines "$text )"
    return [join $lines \n]
}

# smooth step of a B-source expression, 0 below at and 1 one width above it
proc closed::step {expression at width} {
    return "min(max(($expression - ($at)) / $width, 0), 1)"
}

# Events after a trigger (lock, or the entry to ACQUIRE) are made in the deck
# from the node since, which holds the microseconds since the trigger.
proc closed::triggered {case} {
    variable vdd
    set after [dict get $case after]
    set half [expr {0.5 * $vdd}]
    set lines {}
    switch -- [dict get $case trigger] {
        lock {
            set condition "v(locked) > $half"
        }
        acquire {
            set condition "v(state2) < $half && v(state1) > $half && v(state0) > $half"
        }
        default {
            error "triggered: unknown trigger \"[dict get $case trigger]\""
        }
    }
    lappend lines "* microseconds since the trigger"
    lappend lines "bsince 0 since i = ($condition) || v(since) > 1e-4 ? 1e-6 : 0"
    lappend lines "csince since 0 1p"
    lappend lines "rsince since 0 1e12"

    # reference, one level expression for each interval between events
    set events {}
    if {[dict exists $after reference]} {
        set events [lsort -real -index 0 [dict get $after reference]]
    }
    set shifted 0
    foreach event $events {
        if {[lindex $event 1] eq "shift"} {
            set shifted [lindex $event 2]
            set jump_at [expr {[lindex $event 0] * 1e6}]
        }
    }
    if {$shifted != 0} {
        # the shifted copy is taken over while both copies are low, so no runt is made
        lappend lines "bjump 0 jump i = (v(since) > $jump_at && v(ref_source) < $half\
            && v(ref_shifted) < $half) || v(jump) > 0.5 ? 1e-3 : 0"
        lappend lines "cjump jump 0 1p"
        lappend lines "rjump jump 0 1e12"
        set running "(v(ref_source) * (1 - [step v(jump) 0.5 0.01]) + v(ref_shifted) * [step v(jump) 0.5 0.01])"
    } else {
        set running "v(ref_source)"
    }
    set terms {}
    set from -1.0
    set mode run
    foreach event [concat $events [list [list 1e3 run]]] {
        set to [expr {[lindex $event 0] * 1e6}]
        switch -- $mode {
            run - shift {
                set level $running
            }
            high {
                set level $vdd
            }
            low {
                set level 0
            }
            default {
                error "triggered: unknown event \"$mode\""
            }
        }
        set window "([step v(since) $from 2e-4] - [step v(since) $to 2e-4])"
        lappend terms "$window * $level"
        set from $to
        set mode [lindex $event 1]
    }
    lappend lines "* reference after the trigger"
    lappend lines "bref ref_gated 0 v = [join $terms " + "]"

    if {[dict exists $after write]} {
        lassign [dict get $after write] at data
        lappend lines "* CTRL write after the trigger"
        lappend lines "bcfg_write cfg_write 0 v = $vdd * [step v(since) [expr {$at * 1e6}] 2e-4]"
    }
    if {[dict exists $after inject]} {
        lassign [dict get $after inject] from to current
        set from [expr {$from * 1e6}]
        set to [expr {$to * 1e6}]
        lappend lines "* current into the loop capacitor, standing in for a drift"
        lappend lines "binject 0 xmodel.vctrl i = $current * ([step v(since) $from 0.01]\
            - [step v(since) $to 0.01])"
    }
    return [list [join $lines \n] $shifted]
}

# case: name, stop, and optional n, writes, reference, until_locked, trigger and after
proc closed::deck {case params osdi table} {
    variable root
    variable model_dir
    variable vdd
    variable sample
    variable release
    variable outputs

    set name [dict get $case name]
    set stop [dict get $case stop]
    set writes {}
    if {[dict exists $case writes]} {
        set writes [dict get $case writes]
    }
    set late_data {}
    set trigger [dict exists $case trigger]
    set after {}
    if {$trigger} {
        set after [dict get $case after]
        if {[dict exists $after write]} {
            set late_data [lindex [dict get $after write] 1]
            if {[llength $writes]} {
                error "deck: case $name has writes both from the start and after the trigger"
            }
        }
    }
    if {[dict exists $case n]} {
        set n [dict get $case n]
        if {$n < 28 || $n > 31} {
            error "deck: N = $n is outside 28 to 31"
        }
        if {$n != 31} {
            if {$late_data ne {}} {
                error "deck: case $name sets N and writes after the trigger"
            }
            lappend writes [list [expr {$release + 0.3e-6}] [expr {$n - 28}]]
        }
    }
    set events {}
    if {[dict exists $case reference]} {
        set events [dict get $case reference]
    }

    set instance "xmodel ref_in clk_out clk_div phase_ok ldo_en band2 band1 band0 c1 c0 inj_en\
        realign cp_en preset fll_up fll_dn sel_line ref_lost vdd 0 arete_tick_model"
    dict for {key value} $params {
        append instance " $key=$value"
    }

    set lines {}
    lappend lines "Arete-Tick model closed by the control logic, case $name"
    lappend lines ".include [file join $model_dir arete_tick_model.spice]"
    lappend lines ".include [file join $root model control.spice]"
    lappend lines ""
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines "vrst_n rst_n 0 pwl(0 0 $release 0 [expr {$release + 1e-9}] $vdd)"
    lappend lines "vcfg_addr1 cfg_addr1 0 0"
    lappend lines "vcfg_addr0 cfg_addr0 0 0"
    if {$late_data ne {}} {
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend lines "vcfg_wdata$bit cfg_wdata$bit 0 [expr {(($late_data >> $bit) & 1) * $vdd}]"
        }
    } else {
        lappend lines [write_sources $writes]
    }
    lappend lines ""
    lappend lines "* reference through a 50 ohm source"
    lappend lines [pwl_lines ref_source ref_source [reference_points $stop $events]]
    set shifted 0
    if {$trigger} {
        lassign [triggered $case] text shifted
        if {$shifted != 0} {
            set shift_events [concat $events [list [list 0 shift $shifted]]]
            lappend lines [pwl_lines ref_shifted ref_shifted [reference_points $stop $shift_events]]
        }
        lappend lines $text
        lappend lines "rref ref_gated ref_in 50"
    } else {
        lappend lines "rref ref_source ref_in 50"
    }
    lappend lines ""
    lappend lines $instance
    lappend lines "xcontrol clk_div ref_in phase_ok rst_n cfg_write cfg_addr1 cfg_addr0\
        cfg_wdata7 cfg_wdata6 cfg_wdata5 cfg_wdata4 cfg_wdata3 cfg_wdata2 cfg_wdata1 cfg_wdata0\
        ldo_en band2 band1 band0 c1 c0 inj_en realign cp_en preset fll_up fll_dn sel_line ref_lost\
        locked search_failed state2 state1 state0 vdd 0 arete_tick_control"
    lappend lines "cclk_out clk_out 0 20f"

    # End of the run: lock, lock after a time since the trigger, or a time since
    # the trigger. A lock ends the run about 100 ns late, so that the samples
    # show it.
    set stops {}
    set saved [concat $outputs clk_div]
    set watch {}
    if {[dict exists $case until_locked] && [dict get $case until_locked]} {
        set watch "v(locked)"
    }
    if {$trigger} {
        lappend saved since
        if {[dict exists $after relock]} {
            set watch "v(locked) * [step v(since) [expr {[dict get $after relock] * 1e6}] 2e-4]"
        }
        if {[dict exists $after end]} {
            lappend stops "v(since) > [expr {[dict get $after end] * 1e6}]"
        }
    }
    if {$watch ne {}} {
        lappend lines "bwatch lock_watch 0 v = $watch"
        lappend lines "rlock_watch lock_watch lock_late 100k"
        lappend lines "clock_late lock_late 0 1p"
        lappend saved lock_late
        lappend stops "v(lock_late) > [expr {0.5 * $vdd}]"
    }
    lappend lines ""
    lappend lines ".control"
    foreach file $osdi {
        lappend lines "pre_osdi $file"
    }
    lappend lines "set num_threads=1"
    lappend lines "save [join $saved { }]"
    foreach condition $stops {
        lappend lines "stop when $condition"
    }
    lappend lines "tran $sample $stop"
    lappend lines "meas tran clk_div_last when v(clk_div)=[expr {0.5 * $vdd}] rise=last"
    lappend lines "let stopped_at = time\[length(time) - 1\]"
    lappend lines "print stopped_at"
    set written [expr {$trigger ? [concat $outputs since] : $outputs}]
    lappend lines "linearize [join $written { }]"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata $table [join $written { }]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# level of each sample, 0 or 1, from voltages
proc closed::logic_levels {values} {
    variable vdd
    set levels {}
    foreach value $values {
        lappend levels [expr {$value > 0.5 * $vdd ? 1 : 0}]
    }
    return $levels
}

# states and flags from the table of sampled outputs
proc closed::reduce {table {returned {}}} {
    variable release
    variable states

    set times [measure::column $table time]
    if {[llength $times] < 2} {
        error "reduce: fewer than two samples"
    }
    foreach name {state2 state1 state0 locked ref_lost search_failed band2 band1 band0} {
        set $name [logic_levels [measure::column $table $name]]
    }

    set sequence {}
    set entries {}
    set previous -1
    set first_lock {}
    set relock {}
    set was_locked 0
    foreach t $times s2 $state2 s1 $state1 s0 $state0 lock $locked {
        set code [expr {4 * $s2 + 2 * $s1 + $s0}]
        if {$code != $previous} {
            if {$code >= [llength $states]} {
                error "reduce: unknown state code $code at $t"
            }
            lappend sequence [lindex $states $code]
            lappend entries $t
            set previous $code
        }
        if {$lock && !$was_locked} {
            if {$first_lock eq {} && $t >= $release} {
                set first_lock $t
            }
            if {$returned ne {} && $relock eq {} && $t >= $returned} {
                set relock $t
            }
        }
        set was_locked $lock
    }

    set result [dict create states $sequence entries $entries]
    dict set result state [lindex $sequence end]
    dict set result locked [lindex $locked end]
    dict set result ref_lost [lindex $ref_lost end]
    dict set result search_failed [lindex $search_failed end]
    dict set result band [expr {4 * [lindex $band2 end] + 2 * [lindex $band1 end] + [lindex $band0 end]}]
    foreach name {c1 c0 sel_line realign} {
        set $name [logic_levels [measure::column $table $name]]
    }
    dict set result code [expr {2 * [lindex $c1 end] + [lindex $c0 end]}]
    dict set result sel_line [lindex $sel_line end]
    set rises {}
    set previous 0
    foreach t $times level $realign {
        if {$level && !$previous} {
            lappend rises $t
        }
        set previous $level
    }
    dict set result realign_rises $rises
    dict set result stop [lindex $times end]
    dict set result lock_us [expr {$first_lock eq {} ? -1 : ($first_lock - $release) * 1e6}]
    if {$returned ne {}} {
        dict set result relock_us [expr {$relock eq {} ? -1 : ($relock - $returned) * 1e6}]
    }
    return $result
}

# samples up to the end of the run
proc closed::truncate {table stop} {
    set times [measure::column $table time]
    set last [expr {[llength $times] - 1}]
    while {$last > 0 && [lindex $times $last] > $stop} {
        incr last -1
    }
    set kept {}
    dict for {name values} $table {
        dict set kept $name [lrange $values 0 $last]
    }
    return $kept
}

# time of the trigger, from the microseconds counted since it
proc closed::trigger_time {table} {
    set times [measure::column $table time]
    set since [measure::column $table since]
    if {[lindex $since end] < 1e-3} {
        return {}
    }
    return [expr {[lindex $times end] - [lindex $since end] * 1e-6}]
}

# runs one case; returns the reduced results and cpu_s
proc closed::run {case params work} {
    set osdi [setup $work]
    set name [dict get $case name]
    set deckfile [file join $work $name.sp]
    set table [file join $work $name.txt]
    set log [file join $work $name.log]
    set timing [file join $work $name.time]
    file delete -force $table
    set channel [open $deckfile w]
    puts -nonewline $channel [deck $case $params $osdi [file tail $table]]
    close $channel

    set here [pwd]
    cd $work
    set status [catch {exec /usr/bin/time -f "%U %S" -o $timing ngspice -b [file tail $deckfile] \
        > $log 2>@1} message]
    cd $here
    if {$status} {
        error "run: ngspice failed on case $name: $message (log in $log)"
    }
    set channel [open $timing r]
    set cpu [lrange [split [string trim [read $channel]] " \n"] end-1 end]
    close $channel
    if {[llength $cpu] != 2} {
        error "run: no cpu time for case $name"
    }

    # the samples after a stop are not simulated
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^stopped_at\s*=\s*(\S+)} $text -> stopped]} {
        error "run: case $name printed no end time (log in $log)"
    }
    set samples [truncate [measure::read_table $table] $stopped]

    set event {}
    set returned {}
    if {[dict exists $case trigger]} {
        set event [trigger_time $samples]
        if {$event ne {} && [dict exists $case after returned]} {
            set returned [expr {$event + [dict get $case after returned]}]
        }
    } elseif {[dict exists $case returned]} {
        set returned [dict get $case returned]
    }
    set result [reduce $samples $returned]
    dict set result event $event
    dict set result cpu_s [expr {[lindex $cpu 0] + [lindex $cpu 1]}]
    dict set result stopped_at $stopped

    # last clk_div edge, zero when the clock never ran
    if {[regexp -line {^clk_div_last\s*=\s*(\S+)} $text -> last] && [string is double -strict $last]} {
        dict set result clk_div_last $last
    } else {
        dict set result clk_div_last 0.0
    }
    return $result
}
