#!/usr/bin/env tclsh
# usage: tclsh benches/loop.tcl model|loop|step
# runs from the project root under signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl loopmeasure.tcl]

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

# a run setting from LOOP_NAME, else from the corner's parameter loop_name (SIGNOFF_LOOP_NAME)
proc loop_setting {name default} {
    foreach variable [list LOOP_$name SIGNOFF_LOOP_$name] {
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            return $::env($variable)
        }
    }
    return $default
}

set mode [lindex $argv 0]
if {$mode ni {model loop step}} {
    fail "mode must be model, loop or step, not '$mode'"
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

# loop constants, N = 24 + C from LOOP_N (31 unless set), C = 4 to 7 as its two-bit code
set n_div 31
if {[info exists ::env(LOOP_N)] && $::env(LOOP_N) ne ""} {
    set n_div $::env(LOOP_N)
}
if {![string is integer -strict $n_div] || $n_div < 28 || $n_div > 31} {
    fail "LOOP_N must be an integer from 28 to 31, not '$n_div'"
}
set c_code [list [expr {(($n_div - 28) >> 1) & 1}] [expr {($n_div - 28) & 1}]]

# Simulator tolerance of the whole deck. Against 1e-4 the recorded figures at tt moved by at
# most 0.4 ps at 1e-3, and at ss and ff by up to 1.6 ps, while 1e-4 costs a fifth more CPU. At ss
# the deck at 1e-3 stopped with a time step too small where the second realign releases the
# line, so the slow corners keep 1e-4. LOOP_RELTOL or the corner's loop_reltol sets it for a
# comparison.
set reltol [loop_setting RELTOL [expr {[string match ss* $corner] ? 1e-4 : 1e-3}]]
if {![string is double -strict $reltol] || $reltol <= 0 || $reltol > 1e-2} {
    fail "LOOP_RELTOL must be a number above 0 and at most 1e-2, not '$reltol'"
}
set f_ref 25e6
set t_ref [expr {1.0 / $f_ref}]
set f_target [expr {$n_div * $f_ref}]
set vreg_nominal 1.6
set threshold [expr {$vreg_nominal / 2.0}]
set ref_edge 100e-12
set t_first_edge 10e-9
# the output switch moves to the line before the line starts, as it stands in lock
set sel_line_at 2e-9
# The line starts from rest at the first reference edge and runs slow while the regulator and the
# plate level settle, at ss by up to 270 ps in its first reference period. A window moves a slow
# ring's edge by at most about 0.1 period, so the forced windows follow a second realign, timed as
# the sequencer times it: it rises after clk_div in the cycle before edge restart_edge, is released
# by that edge and falls 16.5 line periods after it. Released at the third edge in place of the
# second, the forced windows at tt and ss read within 2 ps of the same. The realign's own stop leaves
# the line slow by up to 100 ps in its second period at ss, so five windows are forced: after three
# the correction missed lock by about 30 ps at ss.
set restart_edge 2
set forced_windows 5
set preroll_cycles 4
set record_cycles 10
# The step comes at the second closed window and the model starts from the transistors' error
# in the first, so 8 cycles from the step and 8 from its return fit in 22 windows.
set step_ps 100.0
set step_window 7
set step_return 8

# At 20 ps steps the pump's charge per event follows the step placement, and the locked
# error at ff moved by 7 ps from cycle to cycle where 10 ps steps give under 1 ps. LOOP_MAX_STEP
# or the corner's loop_max_step sets a finer step.
set max_step [loop_setting MAX_STEP 10e-12]
if {![string is double -strict $max_step] || $max_step <= 0 || $max_step > 20e-12} {
    fail "LOOP_MAX_STEP must be a time in seconds above 0 and at most 20e-12, not '$max_step'"
}

set cpu_seconds 0.0
set transistor_seconds 0.0
set measure_failed 0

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

# A run with stops prints each as "condition met", then "pause requested" or the last
# solver message and "simulation interrupted". Those lines are expected exactly there.
proc run_spice {name deck simulated {stops 0}} {
    set deck_path [file join $::workdir $name.sp]
    set log_path [file join $::workdir $name.log]
    write_file $deck_path $deck
    set before [children_cpu]
    set status [catch {exec ngspice -b $deck_path > $log_path 2>@1} message]
    set used [expr {[children_cpu] - $before}]
    set ::cpu_seconds [expr {$::cpu_seconds + $used}]
    set ::transistor_seconds [expr {$::transistor_seconds + $simulated}]
    puts [format "run %s: %.1f s of CPU" $name $used]
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed on $name ($message), see $log_path"
    }
    set met 0
    set after_stop 0
    foreach line [split $log \n] {
        if {[string match "*condition met: stop*" $line]} {
            incr met
            set after_stop 3
            continue
        }
        if {$after_stop > 0} {
            incr after_stop -1
            if {[regexp {^(doAnalyses: |tran simulation interrupted|simulation interrupted)} $line]} {
                continue
            }
        }
        foreach pattern {{Error} {error:} {Timestep too small} {simulation interrupted} {doAnalyses}} {
            if {[string first $pattern $line] >= 0} {
                fail "ngspice reported '$line' on $name, see $log_path"
            }
        }
    }
    if {$met != $stops} {
        fail "$name stopped $met times, $stops expected, see $log_path"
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

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

# ngspice settings as signoff gives its own decks
write_file [file join $workdir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
cd $workdir

proc deck_head {title} {
    return "$title\n.include $::header\n.include $::netlist\n.include [file join $::root cells arete_tick.spice]\n.options klu reltol=$::reltol\n"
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

# logic inputs through a source impedance; realign is released by the first reference edge, and a
# second realign, rising at restart_at and falling at restart_end, when they are given
proc control_sources {band inj_en cp_en sel_line_at {restart_at {}} {restart_end {}}} {
    set text ""
    set bits [list [expr {($band >> 2) & 1}] [expr {($band >> 1) & 1}] [expr {$band & 1}]]
    set levels [dict create ldo_en 1 band2 [lindex $bits 0] band1 [lindex $bits 1] band0 [lindex $bits 2] \
        c1 [lindex $::c_code 0] c0 [lindex $::c_code 1] cp_en $cp_en preset 0 fll_up 0 fll_dn 0 ref_lost 0]
    dict for {name level} $levels {
        append text "v_$name ${name}_src 0 [expr {$level * $::vdd}]\nr_$name ${name}_src $name 1k\n"
    }
    # realign rises after the operating point, whose limit timer is otherwise already spent
    set release [expr {$::t_first_edge + 2e-9}]
    set points "0 0 0.5n 0 0.6n $::vdd [format %.4e $release] $::vdd [format %.4e [expr {$release + 100e-12}]] 0"
    if {$restart_at ne {}} {
        foreach t [list $restart_at $restart_end] from {0 1} {
            append points [format " %.4e %s %.4e %s" $t [expr {$from * $::vdd}] [expr {$t + 100e-12}] [expr {(1 - $from) * $::vdd}]]
        }
    }
    append text "v_realign realign_src 0 pwl($points)\n"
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
# with the counter's timer chains at their idle levels, since their xhigh_po resistors otherwise
# admit a solution at megavolts, with the realign release latch at its idle state, and with 100 gohm
# from every node to ground (vref moves by about 30 uV)
proc top_instance {} {
    return "vsupply vdd 0 {vdd}\nxtop ref_in clk_out clk_div phase_ok ldo_en band2 band1 band0 c1 c0 inj_en realign cp_en preset fll_up fll_dn sel_line ref_lost vdd 0 arete_tick\n.ic v(xtop.xline.mux)=0 v(xtop.xprescaler.ya)={vdd} v(xtop.xprescaler.yb)=0\n.ic v(xtop.xcounter.r1)={vdd} v(xtop.xcounter.r2)=0 v(xtop.xcounter.r3)={vdd} v(xtop.xcounter.r4)=0 v(xtop.xcounter.rc)=0\n.ic v(xtop.xcounter.y1)={vdd} v(xtop.xcounter.y2)=0 v(xtop.xcounter.y3)={vdd} v(xtop.xcounter.y4)=0 v(xtop.xcounter.y5)={vdd} v(xtop.xcounter.seld)=0\n.ic v(xtop.xcounter.seenb)={vdd} v(xtop.xcounter.seen)=0\n.options rshunt=1e11\n"
}

# Free-running periods of the whole deck at two forced control voltages, injection off after a
# realign start. The line's own start moves its period by up to 2 ps for about 80 ns while the
# regulator and the plate level settle, so the first level is read from 95 ns. The second level
# is aimed at the target period with the fitted K_T and read 23 ns after its step; the two give
# the deck's own tuning line near lock. Each reading spans one target period more than its 13
# rises need, so a deck a little slower than its target still shows them all.
proc free_run {name band v1 t_target kt} {
    set periods 12
    set span [loopmeasure::reading_span $periods $t_target 17e-9]
    set first_stop [expr {95e-9 + $span}]
    set second_read [expr {$first_stop + 23e-9}]
    set t_stop [expr {$second_read + $span}]
    set deck [deck_head "free run of the whole deck"]
    append deck [top_instance]
    append deck [reference_source $t_stop {}]
    append deck [control_sources $band pulse 0 $::sel_line_at]
    append deck [format "vforce force 0 %.5f\nrforce force xtop.vctrl 100\n" $v1]
    append deck ".control\nsave v(xtop.fb) v(xtop.vctrl)\n"
    append deck [format "stop when time > %.4e\ntran 5p %.4e 0 %s\n" $first_stop $t_stop $::max_step]
    append deck [format "meas tran pa trig v(xtop.fb) val=%s rise=1 td=95n targ v(xtop.fb) val=%s rise=%d td=95n\n" \
        $::threshold $::threshold [expr {$periods + 1}]]
    append deck "let pa = pa/$periods\n"
    append deck [format "let v2 = %.6f + (pa - %.6e) / %.6e\n" $v1 $t_target $kt]
    append deck [format "if abs(v2 - %.6f) < 3e-3\n  let v2 = %.6f - 5e-3\nend\n" $v1 $v1]
    append deck "alter vforce dc = \$&v2\ndelete all\nresume\n"
    append deck [format "meas tran pb trig v(xtop.fb) val=%s rise=1 td=%.4e targ v(xtop.fb) val=%s rise=%d td=%.4e\n" \
        $::threshold $second_read $::threshold [expr {$periods + 1}] $second_read]
    append deck "let pb = pb/$periods\n"
    append deck "echo \"free_pa = \$&pa\"\necho \"free_pb = \$&pb\"\necho \"free_v2 = \$&v2\"\n"
    append deck "quit\n.endc\n.end\n"
    set values [log_values [run_spice $name $deck $t_stop 1]]
    return [list [need $values free_pa "free run"] [need $values free_v2 "free run"] [need $values free_pb "free run"]]
}

# The closed run starts by a realign with injection and pump on and the control voltage forced
# through 100 ohm at the free-run estimate of lock. The force holds through the first windows,
# whose errors come from the line's start from rest. After the last forced window the deck moves
# the force by that window's error from the predicted static error over N K_T of the free run,
# holds it 3 ns while vctrl settles, and lets go in a step of its own, so the loop starts closed.
proc closed_run {name band vstart total shifts predicted kt t_line} {
    set t_base [expr {$::t_first_edge + $::restart_edge * $::t_ref}]
    set t_stop [expr {$t_base + ($total + 0.5) * $::t_ref}]
    set t_record [expr {$t_base + ($total - $::record_cycles) * $::t_ref}]
    set t_record_end [expr {$t_base + $total * $::t_ref}]
    set t_correct [expr {$t_base + $::forced_windows * $::t_ref + 4e-9}]
    # clk_div rose 16.1 line periods after the reference edge at tt, 16.5 at ss and 16.8 at ss_cold
    set restart_at [expr {$t_base - $::t_ref + 16.8 * $t_line + 0.4e-9}]
    set restart_end [expr {$t_base + 16.5 * $t_line}]
    set t_release [expr {$t_correct + 3e-9}]
    set waves "v(xtop.ref) v(xtop.xline.ref_vreg) v(xtop.fb) v(xtop.sel) v(clk_out) v(xtop.vctrl) v(xtop.timeout) v(xtop.xpump.dummy) v(xtop.xpump.pbias_slow) i(vforce) v(xtop.up) v(xtop.dn) v(phase_ok) v(clk_div) v(xtop.vreg) v(xtop.xline.refen)"
    set deck [deck_head "closed loop, N = $::n_div"]
    append deck [top_instance]
    append deck [reference_source $t_stop $shifts]
    append deck [control_sources $band 1 1 $::sel_line_at $restart_at $restart_end]
    append deck [format "vforce force 0 %.5f\nrforce force xtop.vctrl 100\n" $vstart]
    # the pump's dummy node has a second operating point near ground; in lock it follows vctrl
    append deck [format ".ic v(xtop.xpump.dummy)=%.5f\n" $vstart]
    append deck ".control\nsave $waves i(vsupply)\n"
    append deck [format "stop when time > %.4e\ntran 5p %.5e 0 %s\n" $t_correct $t_stop $::max_step]
    # the last forced window is reference rise forced_windows + 1 after the realign's release
    append deck [format "meas tran rlast when v(xtop.xline.ref_vreg)=%s rise=%d\n" $::threshold [expr {$::restart_edge + $::forced_windows + 1}]]
    append deck "let flast_from = rlast - 0.6e-9\n"
    append deck "meas tran flast when v(xtop.fb)=$::threshold rise=1 td=\$&flast_from\n"
    append deck "let elast = flast - rlast\n"
    append deck [format "let vrelease = %.6f - (%.5e - elast) / (%d * %.5e)\n" $vstart $predicted $::n_div $kt]
    append deck "echo \"forced_error = \$&elast\"\necho \"vctrl_release = \$&vrelease\"\n"
    append deck "alter vforce dc = \$&vrelease\ndelete all\n"
    append deck [format "stop when time > %.4e\nresume\n" $t_release]
    append deck "alter rforce = 1e12\ndelete all\nresume\n"
    append deck [format "meas tran isupply avg i(vsupply) from=%.5e to=%.5e\n" $t_record $t_record_end]
    append deck [format "meas tran vlock avg v(xtop.vctrl) from=%.5e to=%.5e\n" $t_record $t_record_end]
    append deck "let power_w = -isupply*$::vdd\necho \"power_w = \$&power_w\"\necho \"vctrl_record = \$&vlock\"\n"
    append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "wrdata [file join $::workdir wave.txt] $waves\n"
    append deck "quit\n.endc\n.end\n"
    set values [log_values [run_spice $name $deck $t_stop 2]]
    puts [format "forced_error_ps = %.2f" [expr {[need $values forced_error $name] * 1e12}]]
    set vrelease [need $values vctrl_release $name]
    puts [format "vctrl_release_v = %.5f" $vrelease]
    # a correction this large means the free run's line does not describe the closed deck
    if {abs($vrelease - $vstart) > 0.02} {
        fail "$name: the correction moved V_ctrl from $vstart to $vrelease V, more than 20 mV"
    }

    set table [measure::read_table [file join $::workdir wave.txt]]
    set time [dict get $table time]
    # the reference edge is taken where it reaches the mux, after the line's own input buffer
    set refs [measure::crossings $time [dict get $table v(xtop.xline.ref_vreg)] $::threshold rise]
    set fbs [measure::crossings $time [dict get $table v(xtop.fb)] $::threshold rise]
    set outs [measure::crossings $time [dict get $table v(clk_out)] [expr {$::vdd / 2.0}] rise]
    # the realign's releasing edge restarts the line; windows follow from the next on
    set windows [lrange $refs [expr {$::restart_edge + 1}] end]
    # the second realign must rise after clk_div, within the cycle, as the sequencer raises it
    set divs [measure::crossings $time [dict get $table v(clk_div)] [expr {$::vdd / 2.0}] rise]
    set div_before [lindex [loopmeasure::between $divs [expr {$restart_at - $::t_ref}] $restart_at] end]
    if {$div_before eq "" || $restart_at - $div_before > 2e-9} {
        fail "$name: clk_div did not rise within 2 ns before the realign at [ps $restart_at] ps"
    }
    puts [format "realign_after_clk_div_ps = %.1f" [expr {($restart_at - $div_before) * 1e12}]]
    set errors [measure::phase_errors $windows $fbs 700e-12]
    if {[llength $errors] < $total} {
        fail "$name: only [llength $errors] injection windows found, $total expected"
    }

    set before {}
    set after {}
    foreach r $windows {
        lappend before [expr {$r - 1e-9}]
        lappend after [expr {$r + 2.5e-9}]
    }
    set vctrl [dict get $table v(xtop.vctrl)]
    set steps {}
    foreach a [measure::values_at $time $vctrl $before] b [measure::values_at $time $vctrl $after] {
        lappend steps [expr {$b - $a}]
    }
    return [dict create errors $errors steps $steps windows $windows fbs $fbs outs $outs \
        power_w [need $values power_w $name] vctrl_record [need $values vctrl_record $name] table $table]
}

# The fit at the corner, and the free run below, are the same computation in the model, loop and
# step benches of one sign-off run: the first bench to reach one runs it in its own folder and
# the others take its value from the run's shared folder, waiting up to 40 minutes while it runs.
source [file join $root tcl share.tcl]
set share_folder [file normalize [file join $workdir .. .. .. shared]]
set share_inputs [list [list file $header] [list file $netlist] \
    [list file [file join $root cells arete_tick.spice]] [list value $corner $n_div]]

# behavioural model fitted at the corner
source [file join $root model fit.tcl]
set fit::nloop $n_div
lassign [share::once $share_folder [share::key {*}$share_inputs {value fit}] 1200 2000 {
    list [fit::corner $workdir] $workdir
}] how value
lassign $value params fit_folder
if {$how eq "shared"} {
    file copy [file join $fit_folder fit] [file join $workdir fit]
    puts "fit: taken from the [file tail [file dirname $fit_folder]] bench at this corner, which ran it"
}
set band [dict get $params band]
set vline_estimate [dict get $params vctrl_lock]
set kt_line [dict get $params kt_lock]
if {$how eq "shared"} {
    puts "fit_cpu_s = 0.0"
} else {
    puts "fit_cpu_s = [format %.1f [dict get $params cpu_s]]"
}
puts "band = $band"
puts [format "model_vctrl_lock_v = %.5f" $vline_estimate]
puts [format "model_kt_ps_per_v = %.2f" [expr {$kt_line * 1e12}]]
foreach name {g g_min g_max} {
    puts [format "%s = %.4f" $name [dict get $params $name]]
}
puts [format "fit_timeout_ns = %.3f" [expr {[dict get $params timeout_s] * 1e9}]]
puts [format "model_timeout_periods = %.3f" [dict get $params nto]]
foreach {figure name} {pump_vctrl_low_v vmin pump_vctrl_high_v vmax trickle_vctrl_low_v vmin_trickle
        trickle_vctrl_high_v vmax_trickle} {
    puts [format "fit_%s = %.4f" $figure [dict get $params $name]]
}

if {$mode eq "model"} {
    set settle [model::settle $params [file join $workdir model] -n $n_div -band $band -start 100e-12 -windows 16]
    puts "model_settle_ps: [lmap e $settle {ps $e}]"
    puts [format "model_g_settle = %.4f" [model::g_fit $settle [dict get $params spe]]]

    source [file join $root noise budget.tcl]
    set noise [noise::budget $workdir $params]
    dict for {name value} $noise {
        puts "$name = $value"
    }
    puts "jitter: an estimate from .noise and the line's impulse sensitivity, not a transient noise run"

    # Cold starts from the fitted line 4 % slow and fast at N = 28 and 31, and relocks at N = 31
    # after the reference stops low for 4 us while the line drifts 4 % slow or fast. Each relock
    # case starts 4 % off, so its first lock is the N = 31 cold start. The relocks at N = 28 stay
    # out to hold the bench within 5 minutes of CPU.
    source [file join $root benches closed_model.tcl]
    set cases [file join $workdir cases]
    lassign [closed::control_range $params] range_low range_high
    puts [format "model_vctrl_low_v = %.4f" $range_low]
    puts [format "model_vctrl_high_v = %.4f" $range_high]
    set case_levels {}
    set cold_cases {}
    if {[catch {closed::cold_starts $params $cases -n 28} cold]} {
        puts "cold starts: $cold"
    } else {
        set cold_cases [dict get $cold cases]
        lappend case_levels {*}[dict get $cold levels]
    }
    if {[catch {closed::relocks $params $cases -n 31 -level low -cold 1} back]} {
        puts "relocks: $back"
    } else {
        lappend case_levels {*}[dict get $back levels]
        puts "relock_cases: [dict get $back relock cases]"
        puts [format "relock_us = %.3f" [dict get $back relock worst_us]]
        if {$cold_cases ne {}} {
            lappend cold_cases {*}[dict get $back cold cases]
            set worst [expr {max([dict get $cold worst_us], [dict get $back cold worst_us])}]
            puts "cold_start_cases: $cold_cases"
            puts [format "cold_start_us = %.3f" $worst]
        }
    }

    # V_ctrl where FINE hands over and at each lock
    set all {}
    foreach item $case_levels {
        lassign $item name handover lock
        puts "vctrl $name: hand-over [join $handover {, }] V, lock [join $lock {, }] V"
        lappend all {*}$handover {*}$lock
    }
    if {[llength $all]} {
        puts [format "case_vctrl_low_v = %.4f" [tcl::mathfunc::min {*}$all]]
        puts [format "case_vctrl_high_v = %.4f" [tcl::mathfunc::max {*}$all]]
    }
    puts [format "cpu_s = %.1f" [children_cpu]]
    exit 0
}

# the loop settled on the model before the transistors start in lock
if {$mode eq "loop"} {
    set settle [model::settle $params [file join $workdir model] -n $n_div -band $band -start 100e-12 -windows 16]
    puts "model_settle_ps: [lmap e $settle {ps $e}]"
}

# Lock on transistors is where the own edge trails the reference by the static error that the
# fitted detector and pump give, so the target free-running period is (T_ref + spe) / N.
set predicted [dict get $params spe]
set t_target [expr {($t_ref + $predicted) / $n_div}]
set free_key [share::key {*}$share_inputs [list value free $band $vline_estimate $t_target $kt_line $reltol $max_step]]
lassign [share::once $share_folder $free_key 1200 2000 {
    concat [free_run free $band $vline_estimate $t_target $kt_line] [list $workdir]
}] how value
lassign $value period_a v2 period_b free_folder
if {$how eq "shared"} {
    puts "free run: taken from the [file tail [file dirname $free_folder]] bench at this corner, which ran it"
}
if {abs($period_b - $period_a) < 0.05e-12} {
    fail "free run: the period moved [ps [expr {$period_b - $period_a}]] ps between $vline_estimate and $v2 V"
}
set deck_kt [expr {($period_a - $period_b) / ($v2 - $vline_estimate)}]
set vstart [expr {$vline_estimate + ($period_a - $t_target) / $deck_kt}]
puts [format "free_run: %.2f ps at %.5f V, %.2f ps at %.5f V" [expr {$period_a * 1e12}] $vline_estimate [expr {$period_b * 1e12}] $v2]
puts [format "kt_ps_per_v = %.2f" [expr {$deck_kt * 1e12}]]
puts [format "vctrl_start_v = %.5f" $vstart]
if {$vstart < 0.3 || $vstart > 1.35} {
    fail "band $band reaches [expr {$f_target / 1e6}] MHz only at $vstart V"
}

if {$mode eq "loop"} {
    set total [expr {$forced_windows + $preroll_cycles + $record_cycles}]
    set shifts {}
} else {
    if {$step_window < $forced_windows + 2} {
        fail "the step at window $step_window leaves no closed window before it"
    }
    set total [expr {$step_window - 1 + 2 * $step_return}]
    set shifts [list [list [expr {$restart_edge + $step_window}] [expr {$step_ps * 1e-12}]] \
        [list [expr {$restart_edge + $step_window + $step_return}] 0.0]]
}
set run [closed_run $mode $band $vstart $total $shifts $predicted $deck_kt $t_target]
set errors [dict get $run errors]
set vlock [dict get $run vctrl_record]
puts "phase_errors_ps: [lmap e $errors {ps $e}]"
puts "predicted_spe_ps = [ps $predicted]"
puts [format "vctrl_lock_v = %.5f" $vlock]

# line against deck at the transistors' lock point: the line's fitted period and the deck's
# free-running period, each at the mean control voltage of the recorded cycles
set f_line [expr {1.0 / [model::period $params $band $vlock]}]
set f_deck [expr {1.0 / ($period_a - ($vlock - $vline_estimate) * $deck_kt)}]
puts [format "line_f_mhz = %.3f" [expr {$f_line / 1e6}]]
puts [format "deck_f_mhz = %.3f" [expr {$f_deck / 1e6}]]
puts [format "line_deck_pct = %.3f" [expr {100.0 * ($f_line - $f_deck) / $f_deck}]]
puts "start_error_ps = [ps [expr {[lindex $errors $forced_windows] - $predicted}]]"

if {$mode eq "loop"} {
    set record_errors [lrange $errors end-[expr {$record_cycles - 1}] end]
    set record_refs [lrange [dict get $run windows] end-$record_cycles end]
    set mean 0.0
    foreach e $record_errors {
        set mean [expr {$mean + $e / $record_cycles}]
    }
    puts [format "lock_drift_ps = %.3f" [expr {[measure::drift $errors $record_cycles] * 1e12}]]
    puts [format "spe_ps = %.3f" [expr {abs($mean) * 1e12}]]
    puts [format "spe_signed_ps = %.3f" [expr {$mean * 1e12}]]

    set counts [measure::edges_per_period [dict get $run outs] $record_refs $record_cycles]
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
    foreach edge [dict get $run outs] {
        if {$edge >= $first && $edge < $last} {
            lappend record_out $edge
        }
    }
    puts [format "spur_dbc = %.2f" [measure::spur_dbc $record_out $f_ref]]
    set pattern [loopmeasure::period_pattern [dict get $run outs] $record_refs [dict get $run fbs] $record_cycles $mean]
    puts "period_pattern_ps = [ps $pattern]"
    set closed [lrange $errors $forced_windows end]
    lassign [loopmeasure::wrong_sign_corrections $closed [lrange [dict get $run steps] $forced_windows end] $mean 2e-12] wrong checked
    puts "wrong_sign_corrections = $wrong"
    puts "checked_corrections = $checked"
    puts [format "power_mw = %.3f" [expr {[dict get $run power_w] * 1e3}]]

    # counter and detector timing of the recorded cycles, in mean line periods of the record
    set table [dict get $run table]
    set record_fbs [loopmeasure::between [dict get $run fbs] $first $last]
    set line_period [expr {([lindex $record_fbs end] - [lindex $record_fbs 0]) / ([llength $record_fbs] - 1)}]
    set columns {sel v(xtop.sel) timeout v(xtop.timeout) up v(xtop.up) dn v(xtop.dn) clk_div v(clk_div) phase_ok v(phase_ok)}
    if {[catch {loopmeasure::counter_timing $table $columns [expr {$vdd / 2.0}] $line_period \
            [expr {$first - 2.0 * $line_period}] $last $record_cycles} timing]} {
        puts stderr "loop: counter timing: $timing"
        set measure_failed 1
    } else {
        puts "extra_timeouts = [dict get $timing extra]"
        puts "timeout_clears_missing = [dict get $timing missing]"
        puts [format "phase_ok_setup_periods = %.3f" [dict get $timing setup]]
        puts [format "phase_ok_hold_periods = %.3f" [dict get $timing hold]]
        puts "phase_ok_low_samples = [dict get $timing low]"
        puts "phase_ok_setups: [lmap value [dict get $timing setups] {format %.3f $value}]"
        puts "phase_ok_holds: [lmap value [dict get $timing holds] {format %.3f $value}]"
    }
    set time [dict get $table time]

    # line period and VREG by position after the injected edge
    if {[catch {loopmeasure::by_position [dict get $run fbs] $record_refs $record_cycles $n_div \
            $time [dict get $table v(xtop.vreg)]} positions]} {
        puts stderr "loop: VREG by position: $positions"
        set measure_failed 1
    } else {
        set periods [dict get $positions periods]
        set levels [dict get $positions levels]
        set period_mean [mean $periods]
        set level_mean [mean $levels]
        puts [format "line_period_ps = %.3f" [expr {$period_mean * 1e12}]]
        puts "period_by_position_ps: [lmap value $periods {format %+.2f [expr {($value - $period_mean) * 1e12}]}]"
        puts [format "vreg_mean_v = %.5f" $level_mean]
        puts "vreg_by_position_mv: [lmap value $levels {format %+.3f [expr {($value - $level_mean) * 1e3}]}]"
        puts [format "vreg_excursion_mv = %.3f" [expr {[dict get $positions spread] * 1e3}]]
    }

    set fb_wave [dict get $table v(xtop.fb)]
    if {[catch {loopmeasure::shortest_phase_between [measure::crossings $time $fb_wave $threshold rise] \
            [measure::crossings $time $fb_wave $threshold fall] $first $last} shortest]} {
        puts stderr "loop: fb phase: $shortest"
        set measure_failed 1
    } else {
        puts "min_fb_phase_ps = [ps $shortest]"
    }

    # the line's reference enable, timed from the fb fall that opens each recorded window
    if {[catch {loopmeasure::rise_after_fall \
            [measure::crossings $time [dict get $table v(xtop.xline.refen)] $threshold rise] \
            [measure::crossings $time $fb_wave $threshold fall] $first $last} enable]} {
        puts stderr "loop: reference enable: $enable"
        set measure_failed 1
    } else {
        lassign $enable low mean high
        puts "refen_after_fb_fall_ps: [ps $low] smallest, [ps $mean] mean, [ps $high] largest"
    }
} else {
    set base [lindex $errors [expr {$step_window - 2}]]
    set response {}
    foreach e [lrange $errors [expr {$step_window - 1}] [expr {$step_window + 2 * $step_return - 2}]] {
        lappend response [expr {$e - $base}]
    }
    puts "step_response_ps: [lmap e $response {ps $e}]"
    puts "step_peak_ps = [ps [lindex $response 0]]"

    # the same step on the model, started from the transistors' error before it
    set model_start [expr {[lindex $errors [expr {$step_window - 2}]] - $predicted}]
    puts "model_start_error_ps = [ps $model_start]"
    set modelled [model::step $params [file join $workdir model] -n $n_div -band $band \
        -size [expr {$step_ps * 1e-12}] -start $model_start -hold $step_return -after $step_return]
    puts "model_start_window_ps = [ps [lindex $modelled 0]]"
    set model_base [lindex $modelled 0]
    set model_response [lmap e [lrange $modelled 1 [expr {2 * $step_return}]] {expr {$e - $model_base}}]
    puts "model_step_response_ps: [lmap e $model_response {ps $e}]"
    # the step's own window and the return's own window are left out
    set error_pct [loopmeasure::model_error $response $model_response [list 0 $step_return]]
    puts [format "model_error_pct = %.2f" $error_pct]
    lassign [loopmeasure::wrong_sign_corrections [lrange $errors [expr {$step_window - 1}] end] \
        [lrange [dict get $run steps] [expr {$step_window - 1}] end] $base 10e-12] wrong checked
    puts "wrong_sign_corrections = $wrong"
    puts "checked_corrections = $checked"
}
puts [format "transistor_ns = %.1f" [expr {$transistor_seconds * 1e9}]]
puts [format "cpu_s_per_ns = %.3f" [expr {$cpu_seconds / ($transistor_seconds * 1e9)}]]
puts [format "cpu_s = %.1f" [children_cpu]]
if {$measure_failed} {
    exit 1
}
