#!/usr/bin/env tclsh
# usage: tclsh benches/loop.tcl loop|step
# runs from the project root under signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

set mode [lindex $argv 0]
if {$mode ni {loop step}} {
    fail "mode must be loop or step, not '$mode'"
}

set header [env_value SIGNOFF_HEADER]
set netlist [env_value SIGNOFF_NETLIST]
set workdir [env_value SIGNOFF_DIR]
set vdd [env_value SIGNOFF_VDD]
set corner [env_value SIGNOFF_CORNER]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# loop constants
set n_div 31
set c_code {1 1}
set f_ref 25e6
set t_ref [expr {1.0 / $f_ref}]
set f_target [expr {$n_div * $f_ref}]
set vreg_nominal 1.6
set threshold [expr {$vreg_nominal / 2.0}]
set ref_edge 100e-12
set t_first_edge 10e-9
set start_offset_ps 20.0
set settle_cycles 14
set record_cycles 10
set step_ps 100.0
set step_cycles 16
set step_lead_cycles 4

# At 20 ps steps the pump's charge per event follows the step placement, and the locked
# error at ff moved by 7 ps from cycle to cycle where 10 ps steps give under 1 ps.
set max_step 10p

set cpu_seconds 0.0

proc children_cpu {} {
    set stat [split [string trim [exec cat /proc/[pid]/stat]]]
    set fields [lrange $stat [expr {[lsearch -glob $stat *)] + 1}] end]
    # cutime and cstime, in clock ticks
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run_spice {name deck} {
    set deck_path [file join $::workdir $name.sp]
    set log_path [file join $::workdir $name.log]
    write_file $deck_path $deck
    set before [children_cpu]
    set status [catch {exec ngspice -b $deck_path > $log_path 2>@1} message]
    set ::cpu_seconds [expr {$::cpu_seconds + [children_cpu] - $before}]
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed on $name ($message), see $log_path"
    }
    foreach pattern {{Error} {error:} {Timestep too small} {simulation interrupted} {doAnalyses}} {
        if {[string first $pattern $log] >= 0} {
            fail "ngspice reported '$pattern' on $name, see $log_path"
        }
    }
    return $log
}

proc log_values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc need {values name source} {
    if {![dict exists $values $name]} {
        fail "$source printed no $name"
    }
    return [dict get $values $name]
}

# ngspice settings as signoff gives its own decks
write_file [file join $workdir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
cd $workdir

# the header's reltol of 1e-4 costs about 10 % more iterations in the whole deck and moves
# its frequency by under 0.01 %, so the loop decks run at 1e-3 with the KLU solver
proc deck_head {title} {
    return "$title\n.include $::header\n.include $::netlist\n.include [file join $::root cells arete_tick.spice]\n.options klu reltol=1e-3\n"
}

# reference source, with optional edge shifts: a list of {cycle shift_seconds}
proc reference_source {t_stop shifts} {
    set points "0 0"
    set half [expr {$::t_ref / 2.0}]
    set shift 0.0
    set cycle 0
    for {set t $::t_first_edge} {$t < $t_stop} {set t [expr {$t + $::t_ref}]} {
        foreach item $shifts {
            if {[lindex $item 0] == $cycle} {
                set shift [lindex $item 1]
            }
        }
        set rise [expr {$t + $shift}]
        set fall [expr {$rise + $half}]
        append points [format " %.6e 0 %.6e %s %.6e %s %.6e 0" \
            $rise [expr {$rise + $::ref_edge}] $::vdd $fall $::vdd [expr {$fall + $::ref_edge}]]
        incr cycle
    }
    return "vref_in ref_src 0 pwl($points)\nrref_in ref_src ref_in 50\n"
}

# logic inputs through a source impedance; realign is released by the first reference edge
proc control_sources {band inj_en cp_en sel_line_at} {
    set text ""
    set bits [list [expr {($band >> 2) & 1}] [expr {($band >> 1) & 1}] [expr {$band & 1}]]
    set levels [dict create ldo_en 1 band2 [lindex $bits 0] band1 [lindex $bits 1] band0 [lindex $bits 2] \
        c1 [lindex $::c_code 0] c0 [lindex $::c_code 1] cp_en $cp_en preset 0 fll_up 0 fll_dn 0]
    dict for {name level} $levels {
        append text "v_$name ${name}_src 0 [expr {$level * $::vdd}]\nr_$name ${name}_src $name 1k\n"
    }
    # realign rises after the operating point, whose limit timer is otherwise already spent
    set release [expr {$::t_first_edge + 2e-9}]
    append text "v_realign realign_src 0 pwl(0 0 0.5n 0 0.6n $::vdd [format %.4e $release] $::vdd [format %.4e [expr {$release + 100e-12}]] 0)\n"
    append text "r_realign realign_src realign 1k\n"
    if {$inj_en eq "pulse"} {
        set off [expr {$::t_first_edge + 20e-9}]
        append text "v_inj_en inj_en_src 0 pwl(0 $::vdd [format %.4e $off] $::vdd [format %.4e [expr {$off + 100e-12}]] 0)\n"
    } else {
        append text "v_inj_en inj_en_src 0 [expr {$inj_en * $::vdd}]\n"
    }
    append text "r_inj_en inj_en_src inj_en 1k\n"
    append text "v_sel_line sel_line_src 0 pwl(0 0 [format %.4e $sel_line_at] 0 [format %.4e [expr {$sel_line_at + 100e-12}]] $::vdd)\n"
    append text "r_sel_line sel_line_src sel_line 1k\n"
    return $text
}

# the operating point is found with the line held still, so every divider clock sits at a rail,
# with the counter's timer chain at its idle levels, since its xhigh_po resistors otherwise
# admit a solution at megavolts, and with 100 gohm from every node to ground (vref moves by about 30 uV)
proc top_instance {} {
    return "vsupply vdd 0 {vdd}\nxtop ref_in clk_out clk_div phase_ok ldo_en band2 band1 band0 c1 c0 inj_en realign cp_en preset fll_up fll_dn sel_line vdd 0 arete_tick\n.ic v(xtop.xline.mux)=0 v(xtop.xprescaler.ya)={vdd} v(xtop.xprescaler.yb)=0\n.ic v(xtop.xcounter.r1)={vdd} v(xtop.xcounter.r2)=0 v(xtop.xcounter.r3)={vdd} v(xtop.xcounter.r4)=0 v(xtop.xcounter.rc)=0\n.options rshunt=1e11\n"
}

# band choice on the line alone, two control voltages a band
set vctrl_low 0.6
set vctrl_high 1.05
set vctrl_centre 0.825
set deck [deck_head "line bands"]
append deck "vline vreg 0 {vreg}\nvctrl vctrl 0 $vctrl_low\nvref ref 0 0\nvsel sel 0 0\n"
append deck "vband2 band2 0 0\nvband1 band1 0 0\nvband0 band0 0 0\n"
append deck "xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line\n"
append deck ".ic v(xline.mux)=0\n.tran 5p 40n 0 $max_step\n.control\nsave v(fb)\n"
for {set band 0} {$band < 8} {incr band} {
    foreach {bit index} {band2 2 band1 1 band0 0} {
        append deck "alter v$bit dc = [expr {(($band >> $index) & 1) * $vdd}]\n"
    }
    foreach {name level} [list low $vctrl_low high $vctrl_high] {
        append deck "alter vctrl dc = $level\nrun\n"
        append deck "meas tran period trig v(fb) val=$threshold rise=4 targ v(fb) val=$threshold rise=12\n"
        append deck "let f_${name}_$band = 8/period\necho \"f_${name}_$band = \$&f_${name}_$band\"\n"
    }
}
append deck "quit\n.endc\n.end\n"
set values [log_values [run_spice bands $deck]]
set best_band -1
set best_distance 1e99
for {set band 0} {$band < 8} {incr band} {
    set f_low [need $values f_low_$band "band search"]
    set f_high [need $values f_high_$band "band search"]
    set estimate [expr {$vctrl_low + ($f_target - $f_low) * ($vctrl_high - $vctrl_low) / ($f_high - $f_low)}]
    set distance [expr {abs($estimate - $vctrl_centre)}]
    if {$distance < $best_distance} {
        set best_distance $distance
        set best_band $band
        set vctrl_estimate $estimate
    }
}
puts "band = $best_band"

# control voltage for N x f_ref in the whole deck, injection off after a realign start
proc fit_round {round levels} {
    set first_hold 80e-9
    set hold 36e-9
    set periods 16
    set count [llength $levels]
    set t_stop [expr {$first_hold + ($count - 1) * $hold}]
    set points [format "0 %.4f" [lindex $levels 0]]
    for {set k 1} {$k < $count} {incr k} {
        set t [expr {$first_hold + ($k - 1) * $hold}]
        append points [format " %.4e %.4f %.4e %.4f" $t [lindex $levels [expr {$k - 1}]] [expr {$t + 1e-9}] [lindex $levels $k]]
    }
    set deck [deck_head "control voltage fit"]
    append deck [top_instance]
    append deck [reference_source $t_stop {}]
    append deck [control_sources $::best_band pulse 0 $t_stop]
    append deck "vforce force 0 pwl($points)\nrforce force xtop.vctrl 100\n"
    append deck [format ".tran 5p %.4e 0 %s\n" $t_stop $::max_step]
    append deck ".control\nsave v(xtop.fb)\nrun\n"
    for {set k 0} {$k < $count} {incr k} {
        set to [expr {$first_hold + $k * $hold - 1e-9}]
        set from [expr {$to - 22e-9}]
        append deck [format "meas tran period%d trig v(xtop.fb) val=%s rise=1 td=%.4e targ v(xtop.fb) val=%s rise=%d td=%.4e\n" \
            $k $::threshold $from $::threshold [expr {$periods + 1}] $from]
        append deck "let f_fit$k = $periods/period$k\necho \"f_fit$k = \$&f_fit$k\"\n"
    }
    append deck "quit\n.endc\n.end\n"
    set values [log_values [run_spice fit$round $deck]]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [need $values f_fit$k "control voltage fit"]
    }
    return $result
}

# The whole deck runs 4 to 7 % slower than the line alone at every corner, so the first round
# spans one level below the line's estimate and three above. A second round runs only when the
# target lies outside them.
set fit_step 0.06
set centre $vctrl_estimate
set offsets {-1 0 1 2 3}
for {set round 1} {$round <= 2} {incr round} {
    set fit_levels {}
    foreach offset $offsets {
        lappend fit_levels [expr {$centre + $offset * $fit_step}]
    }
    set fit_f [fit_round $round $fit_levels]
    puts "fit_round_$round: levels $fit_levels, frequencies $fit_f"
    for {set k 1} {$k < [llength $fit_f]} {incr k} {
        if {[lindex $fit_f $k] <= [lindex $fit_f [expr {$k - 1}]]} {
            fail "line frequency does not rise with the control voltage in band $best_band (f = $fit_f)"
        }
    }
    set below -1
    for {set k 0} {$k < [llength $fit_f] - 1} {incr k} {
        if {[lindex $fit_f $k] <= $f_target && $f_target <= [lindex $fit_f [expr {$k + 1}]]} {
            set below $k
        }
    }
    if {$below >= 0} {
        break
    }
    set low_end [expr {$f_target < [lindex $fit_f 0]}]
    set k0 [expr {$low_end ? 0 : [llength $fit_f] - 2}]
    set slope [expr {([lindex $fit_f [expr {$k0 + 1}]] - [lindex $fit_f $k0]) / $fit_step}]
    set centre [expr {[lindex $fit_levels $k0] + ($f_target - [lindex $fit_f $k0]) / $slope}]
    set offsets {-2 -1 0 1 2}
    if {$round == 2 || $centre < 0.3 || $centre > 1.35} {
        fail "band $best_band does not reach [expr {$f_target / 1e6}] MHz (levels $fit_levels, f = $fit_f)"
    }
}

# quadratic through the three levels nearest the target, then Newton on it
set k0 [expr {min(max($below, 0), [llength $fit_f] - 3)}]
lassign [lrange $fit_levels $k0 [expr {$k0 + 2}]] v0 v1 v2
lassign [lrange $fit_f $k0 [expr {$k0 + 2}]] f0 f1 f2
set d01 [expr {($f1 - $f0) / ($v1 - $v0)}]
set d12 [expr {($f2 - $f1) / ($v2 - $v1)}]
set curve [expr {($d12 - $d01) / ($v2 - $v0)}]
set vctrl_lock [expr {[lindex $fit_levels $below] + 0.5 * $fit_step}]
for {set k 0} {$k < 8} {incr k} {
    set value [expr {$f1 + $d01 * ($vctrl_lock - $v1) + $curve * ($vctrl_lock - $v1) * ($vctrl_lock - $v0)}]
    set slope [expr {$d01 + $curve * (2 * $vctrl_lock - $v1 - $v0)}]
    set vctrl_lock [expr {$vctrl_lock - ($value - $f_target) / $slope}]
}
set slope [expr {$d01 + $curve * (2 * $vctrl_lock - $v1 - $v0)}]
set kt [expr {$slope / ($f_target * $f_target)}]
puts [format "vctrl_lock_v = %.4f" $vctrl_lock]
puts [format "kt_ps_per_v = %.2f" [expr {$kt * 1e12}]]

# closed loop: realign start, injection on, pump on
if {$mode eq "loop"} {
    set vctrl_start [expr {$vctrl_lock - $start_offset_ps * 1e-12 / ($n_div * $kt)}]
    set total_cycles [expr {$settle_cycles + $record_cycles}]
    set shifts {}
} else {
    set vctrl_start $vctrl_lock
    set total_cycles [expr {$step_lead_cycles + 2 * $step_cycles}]
    set shifts [list [list $step_lead_cycles [expr {$step_ps * 1e-12}]] \
        [list [expr {$step_lead_cycles + $step_cycles}] 0.0]]
}
set t_stop [expr {$t_first_edge + ($total_cycles + 0.5) * $t_ref}]
set t_record [expr {$t_first_edge + ($total_cycles - $record_cycles) * $t_ref}]
set t_record_end [expr {$t_first_edge + $total_cycles * $t_ref}]
set waves "v(xtop.ref) v(xtop.xline.ref_vreg) v(xtop.fb) v(xtop.sel) v(clk_out) v(xtop.vctrl) v(xtop.timeout)"
set saved "$waves i(vsupply)"
set deck [deck_head "closed loop, N = $n_div"]
append deck [top_instance]
append deck [reference_source $t_stop $shifts]
append deck [control_sources $best_band 1 1 [expr {$t_first_edge + 4 * $t_ref}]]
append deck [format ".ic v(xtop.vctrl)=%.5f\n" $vctrl_start]
append deck [format ".tran 5p %.5e 0 %s\n" $t_stop $max_step]
append deck ".control\nsave $saved\nrun\n"
append deck [format "meas tran isupply avg i(vsupply) from=%.5e to=%.5e\n" $t_record $t_record_end]
append deck "let power_w = -isupply*$vdd\necho \"power_w = \$&power_w\"\n"
append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
append deck "wrdata [file join $workdir wave.txt] $waves\n"
append deck "quit\n.endc\n.end\n"
set values [log_values [run_spice $mode $deck]]
set power_w [need $values power_w $mode]

set table [measure::read_table [file join $workdir wave.txt]]
set time [dict get $table time]
# the reference edge is taken where it reaches the mux, after the line's own input buffer
set ref_edges [measure::crossings $time [dict get $table v(xtop.xline.ref_vreg)] $threshold rise]
set fb_edges [measure::crossings $time [dict get $table v(xtop.fb)] $threshold rise]
set out_edges [measure::crossings $time [dict get $table v(clk_out)] [expr {$vdd / 2.0}] rise]

# the first reference edge starts the line; windows follow from the second on
set window_edges [lrange $ref_edges 1 end]
set errors [measure::phase_errors $window_edges $fb_edges 600e-12]
set errors_ps {}
foreach value $errors {
    lappend errors_ps [format %.2f [expr {$value * 1e12}]]
}
puts "phase_errors_ps: $errors_ps"
if {[llength $errors] < $total_cycles - 1} {
    fail "only [llength $errors] injection windows found, [expr {$total_cycles - 1}] expected"
}
puts [format "start_error_ps = %.2f" [expr {[lindex $errors 0] * 1e12}]]

if {$mode eq "loop"} {
    set record_errors [lrange $errors end-[expr {$record_cycles - 1}] end]
    set record_refs [lrange $window_edges end-$record_cycles end]
    puts [format "lock_drift_ps = %.3f" [expr {[measure::drift $errors $record_cycles] * 1e12}]]
    puts [format "spe_ps = %.3f" [expr {[measure::static_error $errors $record_cycles] * 1e12}]]
    set counts [measure::edges_per_period $out_edges $record_refs $record_cycles]
    set worst [lindex $counts 0]
    foreach count $counts {
        if {abs($count - $n_div) > abs($worst - $n_div)} {
            set worst $count
        }
    }
    puts "edges_per_ref = $worst"
    set first [lindex $record_refs 0]
    set last [lindex $record_refs end]
    set record_out {}
    foreach edge $out_edges {
        if {$edge >= $first && $edge < $last} {
            lappend record_out $edge
        }
    }
    puts [format "spur_dbc = %.2f" [measure::spur_dbc $record_out $f_ref]]
    puts [format "power_mw = %.3f" [expr {$power_w * 1e3}]]
} else {
    set first [expr {$step_lead_cycles - 1}]
    set sequence {}
    foreach value [lrange $errors $first end] {
        lappend sequence [format %.2f [expr {$value * 1e12}]]
    }
    puts "step_sequence_ps: $sequence"
    puts [format "step_peak_ps = %.2f" [expr {[lindex $errors $first] * 1e12}]]
}
puts [format "cpu_s = %.1f" $cpu_seconds]
