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

# case: name, stop, and optional n, writes, reference, inject, until_locked, locked_after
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
    if {[dict exists $case n]} {
        set n [dict get $case n]
        if {$n < 28 || $n > 31} {
            error "deck: N = $n is outside 28 to 31"
        }
        lappend writes [list [expr {$release + 0.3e-6}] [expr {$n - 28}]]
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
    lappend lines [write_sources $writes]
    lappend lines ""
    lappend lines "* reference through a 50 ohm source"
    lappend lines [pwl_lines ref_source ref_source [reference_points $stop $events]]
    lappend lines "rref ref_source ref_in 50"
    lappend lines ""
    lappend lines $instance
    lappend lines "xcontrol clk_div ref_in phase_ok rst_n cfg_write cfg_addr1 cfg_addr0\
        cfg_wdata7 cfg_wdata6 cfg_wdata5 cfg_wdata4 cfg_wdata3 cfg_wdata2 cfg_wdata1 cfg_wdata0\
        ldo_en band2 band1 band0 c1 c0 inj_en realign cp_en preset fll_up fll_dn sel_line ref_lost\
        locked search_failed state2 state1 state0 vdd 0 arete_tick_control"
    lappend lines "cclk_out clk_out 0 20f"
    if {[dict exists $case inject]} {
        lassign [dict get $case inject] from to current
        lappend lines ""
        lappend lines "* current into the loop capacitor, standing in for a drift"
        lappend lines "iinject 0 xmodel.vctrl pwl(0 0 $from 0 [expr {$from + 10e-9}] $current\
            $to $current [expr {$to + 10e-9}] 0)"
    }
    set after {}
    if {[dict exists $case until_locked] && [dict get $case until_locked]} {
        set after 0
    }
    if {[dict exists $case locked_after]} {
        set after [dict get $case locked_after]
    }
    if {$after ne {}} {
        lappend lines "bwatch lock_watch 0 v = v(locked) * u(time - $after)"
        lappend lines "rlock_watch lock_watch 0 1meg"
    }
    lappend lines ""
    lappend lines ".control"
    foreach file $osdi {
        lappend lines "pre_osdi $file"
    }
    lappend lines "set num_threads=1"
    if {$after ne {}} {
        lappend lines "save [join $outputs { }] clk_div lock_watch"
        lappend lines "stop when v(lock_watch) > [expr {0.5 * $vdd}]"
    } else {
        lappend lines "save [join $outputs { }] clk_div"
    }
    lappend lines "tran $sample $stop"
    lappend lines "meas tran clk_div_last when v(clk_div)=[expr {0.5 * $vdd}] rise=last"
    lappend lines "let stopped_at = time\[length(time) - 1\]"
    lappend lines "print stopped_at"
    lappend lines "linearize [join $outputs { }]"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata $table [join $outputs { }]"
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

    set returned {}
    if {[dict exists $case returned]} {
        set returned [dict get $case returned]
    }
    set result [reduce [measure::read_table $table] $returned]
    dict set result cpu_s [expr {[lindex $cpu 0] + [lindex $cpu 1]}]

    # last clk_div edge, zero when the clock never ran
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^stopped_at\s*=\s*(\S+)} $text -> stopped]} {
        error "run: case $name printed no end time (log in $log)"
    }
    dict set result stopped_at $stopped
    if {[regexp -line {^clk_div_last\s*=\s*(\S+)} $text -> last] && [string is double -strict $last]} {
        dict set result clk_div_last $last
    } else {
        dict set result clk_div_last 0.0
    }
    return $result
}
