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
# OpenVAF takes about 5 s of CPU a compile, so the files of a folder are kept for its later cases.
proc closed::setup {work} {
    variable root
    variable model_dir
    variable built
    set key [file normalize $work]
    if {[info exists built($key)]} {
        return $built($key)
    }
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
    set built($key) $osdi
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

# Window in each reference period, as {delay width} in s, in which the running copy (shifted by
# shift) rests at level, or both copies rest low across a jump to next. It opens 1 ns after the
# edge and lasts at most 9 ns, so a change started in it ends well before the next edge.
proc closed::safe_window {level shift {next 0.0}} {
    variable ref_period
    set half [expr {$ref_period / 2.0}]
    switch -- $level {
        high {
            set start [expr {$half + $shift}]
            set end [expr {$start + $half}]
        }
        low {
            set start $shift
            set end [expr {$start + $half}]
        }
        both {
            if {abs($next - $shift) >= $half} {
                error "safe_window: a jump of [expr {$next - $shift}] s leaves no time with both copies low"
            }
            set start [expr {max($shift, $next)}]
            set end [expr {min($shift, $next) + $half}]
        }
        default {
            error "safe_window: unknown level \"$level\""
        }
    }
    set width [expr {min(9e-9, $end - $start - 2e-9)}]
    if {$width < 1e-9} {
        error "safe_window: the $level window is [format %.3g [expr {$end - $start}]] s long"
    }
    set delay [expr {fmod($start + 1e-9, $ref_period)}]
    if {$delay < 0} {
        set delay [expr {$delay + $ref_period}]
    }
    return [list $delay $width]
}

# Events after a trigger (lock, or the entry to ACQUIRE) are made in the deck from the node
# since, which holds the microseconds since the trigger. Every reference event is a latch that
# sets only inside a window in which the reference keeps its level through the change, so the
# model sees no edge but the sources' own, which are breakpoints.
proc closed::triggered {case} {
    variable vdd
    variable ref_period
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

    # reference, one level for each interval between events
    set events {}
    if {[dict exists $after reference]} {
        set events [lsort -real -index 0 [dict get $after reference]]
    }
    set mode run
    set shift 0.0
    set shifted 0
    set levels [list "v(ref_source)"]
    set flags {}
    set index 0
    foreach event $events {
        lassign $event at kind value
        incr index
        switch -- $kind {
            high - low {
                if {$mode ne "run"} {
                    error "triggered: the reference goes $kind from $mode, which makes an edge"
                }
                set window [safe_window $kind $shift]
                lappend levels [expr {$kind eq "high" ? $vdd : 0}]
            }
            run {
                if {$mode eq "run"} {
                    error "triggered: the reference runs already at $at s"
                }
                set window [safe_window $mode $shift]
                lappend levels [expr {$shift == 0 ? "v(ref_source)" : "v(ref_shifted)"}]
            }
            shift {
                if {$mode ne "run" || $shifted != 0} {
                    error "triggered: one jump while the reference runs, not at $at s"
                }
                set window [safe_window both $shift [expr {$shift + $value}]]
                set shift [expr {$shift + $value}]
                set shifted $value
                lappend levels "v(ref_shifted)"
            }
            default {
                error "triggered: unknown event \"$kind\""
            }
        }
        if {$kind ne "shift"} {
            set mode $kind
        }
        lassign $window delay width
        set flag event$index
        lappend lines "* $kind at [expr {$at * 1e6}] us, once the window opens"
        lappend lines [format "vsafe$index safe$index 0 pulse(0 1 %.6e 10p 10p %.6e %.6e)" \
            $delay [expr {$width - 10e-12}] $ref_period]
        lappend lines "b$flag 0 $flag i = ((v(since) > [expr {$at * 1e6}] && v(safe$index) > 0.5)\
            || v($flag) > 0.4) && v($flag) < 1 ? 1e-3 : 0"
        lappend lines "c$flag $flag 0 1p"
        lappend lines "r$flag $flag 0 1e12"
        lappend flags $flag
    }
    set terms {}
    foreach level $levels from [concat {{}} $flags] to [concat $flags {{}}] {
        set window [expr {$from eq {} ? "1" : [step v($from) 0.5 0.01]}]
        if {$to ne {}} {
            set window "($window - [step v($to) 0.5 0.01])"
        }
        lappend terms "$window * $level"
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
    set gap [expr {[dict exists $case gap] && [dict get $case gap]}]

    # End of the run: lock, lock after a time since the trigger, or a time since
    # the trigger. A lock ends the run about 100 ns late, so that the samples
    # show it.
    set stops {}
    set saved [concat $outputs clk_div xmodel.vctrl]
    if {$gap} {
        lappend saved clk_out
    }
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
    set written [concat $outputs xmodel.vctrl]
    if {$trigger} {
        lappend written since
    }
    if {$gap} {
        lappend written clk_out
    }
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
    if {[dict exists $table xmodel.vctrl]} {
        dict set result handover_v [level_at_entries $table $sequence $entries FINE ACQUIRE]
        dict set result lock_v [level_at_entries $table $sequence $entries {} LOCKED]
    }
    dict set result lock_us [expr {$first_lock eq {} ? -1 : ($first_lock - $release) * 1e6}]
    if {$returned ne {}} {
        dict set result relock_us [expr {$relock eq {} ? -1 : ($relock - $returned) * 1e6}]
    }
    return $result
}

# V_ctrl at every entry to a state, from the given state or any, one sample before the entry
# so that the level is the one the old state left
proc closed::level_at_entries {table sequence entries from to} {
    set times [measure::column $table time]
    set levels [measure::column $table xmodel.vctrl]
    set at {}
    set previous {}
    foreach state $sequence t $entries {
        if {$state eq $to && ($from eq {} || $previous eq $from)} {
            set index [lsearch -exact -real $times $t]
            lappend at [lindex $times [expr {max($index - 1, 0)}]]
        }
        set previous $state
    }
    return [lmap value [measure::values_at $times $levels $at] {format %.4f $value}]
}

# The V_ctrl range over which the model was fitted: from the higher to the lower of the main
# pump's and the trickle's compliance ends. A fit without them fails.
proc closed::control_range {params} {
    foreach name {vmin vmax vmin_trickle vmax_trickle} {
        if {![dict exists $params $name] || ![string is double -strict [dict get $params $name]]} {
            error "control_range: the fit gives no $name, so the model's V_ctrl range is not known"
        }
    }
    set low [expr {max([dict get $params vmin], [dict get $params vmin_trickle])}]
    set high [expr {min([dict get $params vmax], [dict get $params vmax_trickle])}]
    if {$low >= $high} {
        error "control_range: $low to $high V is not a range"
    }
    return [list $low $high]
}

# fails a case whose V_ctrl at a hand-over or at lock lies outside the range, or was not read
proc closed::check_levels {name result range} {
    lassign $range low high
    foreach key {handover_v lock_v} {
        if {![dict exists $result $key] || [llength [dict get $result $key]] == 0} {
            error "check_levels: $name has no V_ctrl at [expr {$key eq {lock_v} ? {lock} : {FINE's hand-over}}]"
        }
        foreach level [dict get $result $key] {
            if {![string is double -strict $level] || $level < $low || $level > $high} {
                error "check_levels: $name has V_ctrl of $level V at [expr {$key eq {lock_v} ? {lock} : {FINE's hand-over}}],\
                    outside the fitted range of [format %.4f $low] to [format %.4f $high] V"
            }
        }
    }
    return [list $name [dict get $result handover_v] [dict get $result lock_v]]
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

    # The samples after a stop are not simulated. A sample that falls on the stop itself can
    # lie a rounding beyond the last simulated point, where linearize writes zeros, so it goes too.
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^stopped_at\s*=\s*(\S+)} $text -> stopped]} {
        error "run: case $name printed no end time (log in $log)"
    }
    set samples [truncate [measure::read_table $table] [expr {$stopped - 1e-12}]]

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

    if {[dict exists $case gap] && [dict get $case gap]} {
        set from [expr {$closed::release + 0.5e-6}]
        set times {}
        set levels {}
        foreach t [measure::column $samples time] v [measure::column $samples clk_out] {
            if {$t >= $from} {
                lappend times $t
                lappend levels $v
            }
        }
        dict set result gap_us [expr {[longest_phase $times $levels] * 1e6}]
    }

    # last clk_div edge, zero when the clock never ran
    if {[regexp -line {^clk_div_last\s*=\s*(\S+)} $text -> last] && [string is double -strict $last]} {
        dict set result clk_div_last $last
    } else {
        dict set result clk_div_last 0.0
    }
    return $result
}

# Longest time in s for which a sampled clock stays on one side of vdd / 2, from the first
# sample to the last. The samples are 10 ns apart, so a phase is known to one sample.
proc closed::longest_phase {times values} {
    variable vdd
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "longest_phase: [llength $times] times and [llength $values] values"
    }
    set longest 0.0
    set since [lindex $times 0]
    set level [expr {[lindex $values 0] > 0.5 * $vdd}]
    foreach t $times value $values {
        if {![string is double -strict $value]} {
            error "longest_phase: sample \"$value\" at $t"
        }
        set now [expr {$value > 0.5 * $vdd}]
        if {$now != $level} {
            set longest [expr {max($longest, $t - $since)}]
            set since $t
            set level $now
        }
    }
    return [expr {max($longest, [lindex $times end] - $since)}]
}

# model parameters of a fit with every band's frequency scaled by ratio
proc closed::scaled_line {params ratio} {
    if {![namespace exists ::model]} {
        source [file join $closed::root model run.tcl]
    }
    set merged [model::parameters $params]
    for {set band 0} {$band < 8} {incr band} {
        dict set merged f0_b$band [expr {[dict get $merged f0_b$band] * $ratio}]
    }
    return $merged
}

# cases as name and value pairs, the worst value and the summed cpu, from name value cpu triples
proc closed::summary {results} {
    if {[llength $results] == 0 || [llength $results] % 3} {
        error "summary: [llength $results] fields, not name, value and cpu of each case"
    }
    foreach {name value cpu_s} $results {
        if {![string is double -strict $value] || ![string is double -strict $cpu_s]} {
            error "summary: case $name has \"$value\" and \"$cpu_s\""
        }
    }
    set worst -1.0
    set cpu 0.0
    set cases {}
    foreach {name value cpu_s} $results {
        lappend cases $name [format %.2f $value]
        set worst [expr {max($worst, $value)}]
        set cpu [expr {$cpu + $cpu_s}]
    }
    return [dict create cases $cases worst_us $worst cpu_s $cpu]
}

# Cold starts of the model bench: the fitted line 4 % slow and 4 % fast at N = 28 and 31, each
# from reset to LOCKED. Returns the cases' lock times, the worst and the cpu, in us and s. A case
# that does not lock is an error.
proc closed::cold_starts {params work args} {
    set options [dict merge {-n {28 31} -offset 0.04 -stop 42e-6} $args]
    set range [control_range $params]
    set results {}
    set levels {}
    foreach n [dict get $options -n] {
        foreach {label sign} {slow -1 fast 1} {
            set name cold_n${n}_$label
            set ratio [expr {1.0 + $sign * [dict get $options -offset]}]
            set case [dict create name $name n $n stop [dict get $options -stop] until_locked 1]
            set result [run $case [scaled_line $params $ratio] $work]
            if {[dict get $result state] ne "LOCKED" || [dict get $result lock_us] < 0} {
                error "cold_starts: $name ended in [dict get $result state], states\
                    [join [dict get $result states] { }]"
            }
            lappend levels [check_levels $name $result $range]
            lappend results $name [dict get $result lock_us] [dict get $result cpu_s]
        }
    }
    return [dict merge [summary $results] [dict create levels $levels]]
}

# Relocks of the model bench: lock, then the reference stopped (-level low or high) for 4 us,
# during which a current into the loop capacitor moves the line 4 % slow or fast in the band that
# the fit predicts, then the reference back. With -cold 1 each case starts from the line already
# 4 % off in the same direction, so its first lock is a cold start too. Returns the times from the
# return to LOCKED, as cold_starts does, and with -cold 1 also the cold starts' summary.
proc closed::relocks {params work args} {
    set options [dict merge {-n {28 31} -offset 0.04 -stop 80e-6 -level low -cold 0} $args]
    set level [dict get $options -level]
    set offset [dict get $options -offset]
    set cold [dict get $options -cold]
    set range [control_range $params]
    if {![namespace exists ::model]} {
        source [file join $closed::root model run.tcl]
    }
    set results {}
    set starts {}
    set levels {}
    foreach n [dict get $options -n] {
        foreach {label sign} {slow 1 fast -1} {
            set merged [model::parameters $params]
            if {$cold} {
                set merged [scaled_line $params [expr {1.0 - $sign * $offset}]]
            }
            set band [model::pick_band $merged $n]
            set period [expr {1.0 / ($n * 25e6)}]
            set vlock [model::lock_vctrl $merged $band $n]
            set name relock_n${n}_${label}_$level
            set target [expr {$period * (1.0 + $sign * $offset)}]
            set swing [expr {[model::vctrl_for_period $merged $band $target] - $vlock}]
            set current [format %.4e [expr {[dict get $merged cloop] * $swing / 3e-6}]]
            set case [dict create name $name n $n stop [dict get $options -stop] trigger lock \
                after [dict create reference [list [list 1e-6 $level] {5e-6 run}] inject [list 1.5e-6 4.5e-6 $current] \
                returned 5e-6 relock 5.5e-6]]
            set result [run $case $merged $work]
            if {[dict get $result state] ne "LOCKED" || [dict get $result relock_us] < 0
                    || "HOLD" ni [dict get $result states]} {
                error "relocks: $name ended in [dict get $result state], states\
                    [join [dict get $result states] { }]"
            }
            lappend levels [check_levels $name $result $range]
            lappend results $name [dict get $result relock_us] [dict get $result cpu_s]
            lappend starts cold_n${n}_$label [dict get $result lock_us] 0.0
        }
    }
    if {$cold} {
        return [dict create relock [summary $results] cold [summary $starts] levels $levels]
    }
    return [dict merge [summary $results] [dict create levels $levels]]
}
