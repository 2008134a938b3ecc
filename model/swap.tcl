#!/usr/bin/env tclsh
# usage: tclsh model/swap.tcl ?-cycles count? ?none line pfd pump divider?

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build swaps]
set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set signoff_header [file join $root build signoff arete_tick.sim.loop spec loop tt header.spice]

set vdd 1.8
set vreg 1.6
set fref 25e6
set n 31
set cycles 20
set e_start 60e-12

# behavioural line fit, band 0 slowest
set f0_bands {680e6 696e6 712e6 728e6 744e6 760e6 776e6 792e6}

# swap settings
# With the line on transistors, kt comes from its own fit and cloop is set from it for g = 0.25.
# The real loop_cap is 0.59 pF with about 20 fF of pump drains, so kt is cut to 0.123 ns/V for g near 0.25.
set swaps {
    none    {cells {}                    band 6 kt 0.15e-9  icp 40e-6 cloop 0.744e-12}
    line    {cells {delay_line}          band 5 kt {}       icp 40e-6 cloop {}}
    pfd     {cells {pfd}                 band 6 kt 0.15e-9  icp 40e-6 cloop 0.744e-12}
    pump    {cells {charge_pump loop_cap} band 6 kt 0.123e-9 icp 40e-6 cloop 0.61e-12}
    divider {cells {prescaler counter}   band 6 kt 0.15e-9  icp 40e-6 cloop 0.744e-12}
}

proc has {settings cell} {
    return [expr {$cell in [dict get $settings cells]}]
}

# header as signoff writes it for tt, copied when a signoff run has left one
proc write_header {folder} {
    global signoff_header pdk vdd vreg
    set target [file join $folder header.spice]
    if {[file exists $signoff_header]} {
        file copy -force $signoff_header $target
        return $target
    }
    set text "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
                  models_bjt models_diodes models_resistors models_capacitors} {
        append text ".include $pdk/continuous/$name.spice\n"
    }
    foreach name {corners/tt corners/tt/specialized_cells rescap/res_typical__cap_typical
                  rescap/res_typical__cap_typical__lin} {
        append text ".include $pdk/$name.spice\n"
    }
    append text ".option seed=1 reltol=1e-4\n.temp 27\n.param vdd=$vdd\n.param vreg=$vreg\n"
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# kit standard cells that the included cells instantiate, taken from the library into the run folder
proc write_standard_cells {folder cells} {
    global root
    set used {}
    foreach cell $cells {
        set channel [open [file join $root cells $cell.spice]]
        set text [read $channel]
        close $channel
        foreach name [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $text] {
            if {$name ni $used} {lappend used $name}
        }
    }
    if {[llength $used] == 0} {return ""}
    set channel [open [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set library [read $channel]
    close $channel
    set text ""
    foreach name $used {
        set first [string first ".subckt $name " $library]
        set last [string first ".ends" $library $first]
        if {$first < 0 || $last < 0} {
            error "standard cell $name not found"
        }
        set last [string first "\n" $library $last]
        append text [string range $library $first $last]
    }
    set target [file join $folder standard_cells.spice]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

proc run_deck {folder name deck} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder $name.log]
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b $path >& $log} message]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {($failed && ![string match "*ngspice-* done*" $text]) || [string match "*simulation(s) aborted*" $text]} {
        error "$name: ngspice failed, see $log"
    }
    if {[string match "*Error: measure*" $text]} {
        error "$name: a measure failed, see $log"
    }
    set values [dict create wall_s $wall]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.#]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
        if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $line -> value]} {
            dict set values cpu_s $value
        }
    }
    return $values
}

# free-running period of the transistor line at two control voltages
# The off band capacitors leave floating bottom plates that pump up over microseconds, and the period
# falls by about 1 ps over the first 100 ns. Each period is taken where the loop will be, from 60 ns
# at 0.90 V and from 100 ns after a step to 0.96 V.
proc measure_line {folder band} {
    global vdd vreg
    set deck "swap line fit\n.include [file join $folder header.spice]\n.include [file join $::root cells delay_line.spice]\n"
    append deck "vvreg vreg 0 $vreg\nvctrl vctrl 0 pwl(0 0.9 80n 0.9 80.1n 0.96)\nvref ref 0 0\nvsel sel 0 0\n"
    foreach {bit index} {band2 2 band1 1 band0 0} {
        append deck "v$bit $bit 0 [expr {(($band >> $index) & 1) * $vdd}]\n"
    }
    append deck "xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line\n"
    append deck "ctap tap 0 5f\ncfb fb 0 2f\n.ic v(xline.mux)=0\n"
    append deck ".control\nset num_threads=1\ntran 5p 116n 0 10p\n"
    foreach {name from} {low 60n high 100n} {
        append deck "meas tran period trig v(fb) val=0.8 rise=1 td=$from targ v(fb) val=0.8 rise=11 td=$from\n"
        append deck "let t_$name = period / 10\necho \"t_$name = \$&t_$name\"\n"
    }
    append deck "quit\n.endc\n.end\n"
    set values [run_deck $folder line_fit $deck]
    set t_low [dict get $values t_low]
    set t_high [dict get $values t_high]
    set kt [expr {($t_low - $t_high) / 0.06}]
    set target [expr {1.0 / ($::n * $::fref)}]
    set vlock [expr {0.9 + ($t_low - $target) / $kt}]
    return [list $kt $vlock $t_low $t_high]
}

# The behavioural line has no operating point, so runs that hold it start with uic. The pump's
# 0.5 us pbias filter would then start from zero, so the nodes on its capacitors are set from an
# operating point of the pump and loop capacitor alone, preset to vcm and held. Setting every pump
# node this way stopped the first step at the gating nand, whose input disagrees at time zero.
proc pump_initial {folder vstart} {
    global root vdd
    set deck "swap pump operating point\n.include [file join $folder header.spice]\n"
    append deck ".include [file join $root cells charge_pump.spice]\n.include [file join $root cells loop_cap.spice]\n"
    append deck "vvdd vdd 0 $vdd\nvup up 0 0\nvdn dn 0 0\nvfll_up fll_up 0 0\nvfll_dn fll_dn 0 0\n"
    append deck "ven en 0 $vdd\nvhold timeout 0 $vdd\nvpreset preset 0 $vdd\nvvcm vcm 0 [format %.6f $vstart]\nibias vdd ibias 10u\n"
    append deck "xpump up dn fll_up fll_dn en timeout preset vcm ibias vctrl vdd 0 charge_pump\nxcap vctrl 0 loop_cap\n"
    append deck ".control\nop\nprint all\nquit\n.endc\n.end\n"
    set values [run_deck $folder pump_op $deck]

    # uic takes every node without an initial condition as 0 V, and the filter capacitor to vdd would
    # then start 1.8 V high
    set text ".ic v(vdd)=$vdd\n"
    dict for {node value} $values {
        if {$node in {xpump.pbias_slow xpump.vrep xpump.dummy vctrl}} {
            append text ".ic v($node)=$value\n"
        }
    }
    return $text
}

proc loop_deck {name settings folder vstart kt} {
    global root vdd vreg fref n cycles t_stop f0_bands
    set band [dict get $settings band]
    set icp [dict get $settings icp]
    set cloop [dict get $settings cloop]

    set deck "Arete-Tick swap $name at N = $n\n.include [file join $folder header.spice]\n"
    foreach index {0 1 2 3 4 5 6 7} {
        append deck ".param f0_b$index=[lindex $f0_bands $index]\n"
    }
    append deck ".param kt=$kt icp=$icp cloop=$cloop\n"
    foreach cell [dict get $settings cells] {
        append deck ".include [file join $root cells $cell.spice]\n"
    }
    set standard [write_standard_cells $folder [dict get $settings cells]]
    if {$standard ne ""} {append deck ".include $standard\n"}
    if {![has $settings delay_line]} {append deck ".include [file join $root model line.spice]\n"}
    if {![has $settings counter]} {append deck ".include [file join $root model divider.spice]\n"}
    if {![has $settings pfd]} {append deck ".include [file join $root model pfd.spice]\n"}
    if {![has $settings charge_pump]} {append deck ".include [file join $root model pump.spice]\n"}

    append deck "\n* supplies\nvvdd vdd 0 $vdd\nvvreg vreg 0 $vreg\n"

    # the source is inverted so that the kit inverter gives ref its own polarity
    append deck "\n* reference through a kit inverter, first rising edge near 10 ns\n"
    append deck "vref_src ref_src 0 pulse($vdd 0 [expr {10e-9 - 60e-12}] 80p 80p [expr {0.5 / $fref - 80e-12}] [expr {1.0 / $fref}])\n"
    append deck "rref ref_src ref_in 100\n"
    append deck "xmpref ref ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    append deck "xmnref ref ref_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append deck "cw_ref ref 0 10f\n"

    append deck "\n* logic inputs\n"
    foreach {bit index} {band2 2 band1 1 band0 0} {
        append deck "v$bit $bit 0 [expr {(($band >> $index) & 1) * $vdd}]\n"
    }
    set c [expr {$n - 28}]
    append deck "vc1 c1 0 [expr {($c >> 1) * $vdd}]\nvc0 c0 0 [expr {($c & 1) * $vdd}]\n"
    append deck "ven en 0 $vdd\nvfll_up fll_up 0 0\nvfll_dn fll_dn 0 0\n"
    append deck "vvcm vcm 0 [format %.6f $vstart]\nibias vdd ibias 10u\n"
    append deck "vpreset preset 0 pwl(0 $vdd 25n $vdd 25.1n 0)\n"
    append deck "vinj_en inj_en 0 pwl(0 0 35n 0 35.1n $vdd)\n"
    append deck "vrealign realign 0 pwl(0 0 35n 0 35.1n $vdd 80n $vdd 80.1n 0)\n"

    append deck "\n* loop\n"
    if {[has $settings delay_line]} {
        append deck "xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line\n"
    } else {
        append deck "xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line_bhv\n"
    }
    if {[has $settings counter]} {
        append deck "xprescaler tap mc hold prescaled vdd 0 prescaler\n"
        append deck "xcounter prescaled c1 c0 inj_en realign ref fb mc sel timeout clk_div hold vdd 0 counter\n"
        append deck "cclk_div clk_div 0 5f\n"
    } else {
        append deck "xcounter tap c1 c0 inj_en realign ref fb mc sel_count timeout clk_div vdd 0 counter_bhv\n"
        append deck [sel_delay]
        append deck "ctap tap 0 5f\ncmc mc 0 5f\ncclk_div clk_div 0 5f\n"
    }
    if {[has $settings pfd]} {
        append deck "xpfd ref_pd fb_pd timeout up dn phase_ok vdd 0 pfd\n"
    } else {
        append deck "xpfd ref_pd fb_pd timeout up dn phase_ok vdd 0 pfd_bhv\n"
    }
    if {[has $settings charge_pump]} {
        append deck "xpump up dn fll_up fll_dn en timeout preset vcm ibias vctrl vdd 0 charge_pump\n"
        append deck "xcap vctrl 0 loop_cap\n"
    } else {
        append deck "xpump up dn fll_up fll_dn en timeout preset vcm ibias vctrl vdd 0 charge_pump_bhv icp={icp}\n"
        append deck "xcap vctrl 0 loop_cap_bhv cloop={cloop}\n"
    }
    append deck "cphase_ok phase_ok 0 5f\n"
    if {[has $settings charge_pump]} {
        append deck [pump_initial $folder $vstart]
    }

    # The behavioural line needs reltol 1e-5 and a start without an operating point. With the line on
    # transistors the header's 1e-4 stands and the operating point is found with the mux held low.
    # Icarus cannot undo a rejected step, and a transistor fb edge followed by a rejected step longer
    # than the divider's 5 ps inertial delay is counted twice, so the step is then held to 4 ps.
    if {[has $settings delay_line]} {
        append deck ".ic v(xline.mux)=0\n"
        set start ""
        set step 4p
    } else {
        append deck ".options reltol=1e-5\n"
        set start " uic"
        set step 1n
    }

    # meas keeps its results to seven digits, which is 1 ps at 1 us, so the error is measured as
    # one trig and targ delay rather than as the difference of two edge times
    append deck "\n.control\n"
    if {![has $settings delay_line]} {append deck "pre_osdi [file join $root model line.osdi]\n"}
    append deck "set num_threads=1\ntran 10p [format %.4e $t_stop] 0 $step$start\n"
    append deck "let cycles = $cycles\nlet e = vector(cycles)\nlet k = 0\nwhile k < cycles\n"
    append deck "  let index = k + 1\n"
    append deck "  meas tran delay trig v(ref_pd) val=0.8 fall=\$&index td=60n targ v(fb_pd) val=0.8 fall=\$&index td=60n\n"
    append deck "  let e\[k\] = delay * 1e12\n  let k = k + 1\nend\n"
    append deck "let k = 0\nwhile k < cycles\n  let value = e\[k\]\n  set label = e\$&k\n"
    append deck "  echo {\$label}_ps = \$&value\n  let k = k + 1\nend\n"
    append deck "let vctrl_end = v(vctrl)\[length(v(vctrl)) - 1\]\necho \"vctrl_end = \$&vctrl_end\"\n"
    append deck "rusage time\nquit\n.endc\n.end\n"
    return $deck
}

# The behavioural counter clears sel 25 ps after fb and ref are both high, which leaves the later
# detector input a runt that kit flip-flops miss. Four kit inverters stand in for the transistor
# counter's sel path and give the window about 200 ps more.
proc sel_delay {} {
    set text ""
    set from sel_count
    foreach index {1 2 3 4} {
        set to [expr {$index == 4 ? "sel" : "sel_delay$index"}]
        append text "xmpsel$index $to $from vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26\n"
        append text "xmnsel$index $to $from 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42\n"
        append text "cw_sel$index $to 0 5f\n"
        set from $to
    }
    return $text
}

# least-squares g over the errors above 2 ps
proc fit_g {errors} {
    set sxy 0.0
    set sxx 0.0
    for {set k 0} {$k < [llength $errors] - 1} {incr k} {
        set e [lindex $errors $k]
        if {abs($e) > 2.0} {
            set sxy [expr {$sxy + $e * [lindex $errors $k+1]}]
            set sxx [expr {$sxx + $e * $e}]
        }
    }
    if {$sxx == 0.0} {return 0.0}
    return [expr {1.0 - $sxy / $sxx}]
}

set chosen $argv
if {[lindex $chosen 0] eq "-cycles"} {
    set cycles [lindex $chosen 1]
    set chosen [lrange $chosen 2 end]
}
set t_stop [expr {80e-9 + $cycles / $fref}]
if {[llength $chosen] == 0} {set chosen {line pfd pump divider}}

if {![file exists [file join $root model line.osdi]]} {
    exec openvaf [file join $root model line.va] -o [file join $root model line.osdi]
}
if {![file exists [file join $root model divider.vvp]]} {
    exec iverilog -o [file join $root model divider.vvp] [file join $root model divider.v]
}

# ngspice runs from the root because the divider model names its vvp file relative to it
cd $root
set status 0
foreach name $chosen {
    if {![dict exists $swaps $name]} {
        puts stderr "unknown swap $name"
        exit 2
    }
    set settings [dict get $swaps $name]
    set folder [file join $build $name]
    file mkdir $folder
    write_header $folder

    set band [dict get $settings band]
    if {[has $settings delay_line]} {
        lassign [measure_line $folder $band] kt vlock t_low t_high
        puts [format "%s: line at band %d, T = %.2f ps at 0.90 V, %.2f ps at 0.96 V, kt = %.1f ps/V, vlock = %.4f V" \
            $name $band [expr {$t_low * 1e12}] [expr {$t_high * 1e12}] [expr {$kt * 1e12}] $vlock]
    } else {
        set kt [dict get $settings kt]
        set f0 [lindex $f0_bands $band]
        set vlock [expr {0.8 + (1.0 / $f0 - 1.0 / ($n * $fref)) / $kt}]
    }
    if {[dict get $settings cloop] eq ""} {
        dict set settings cloop [expr {$n * $kt * [dict get $settings icp] / 0.25}]
    }
    set vstart [expr {$vlock - $e_start / ($n * $kt)}]
    set g_set [expr {$n * $kt * [dict get $settings icp] / [dict get $settings cloop]}]

    if {[catch {run_deck $folder loop [loop_deck $name $settings $folder $vstart $kt]} values]} {
        puts stderr $values
        set status 1
        continue
    }
    set errors {}
    for {set k 0} {$k < $cycles} {incr k} {
        if {![dict exists $values e${k}_ps]} break
        lappend errors [dict get $values e${k}_ps]
    }
    if {[llength $errors] < 3} {
        puts stderr "$name: fewer than three errors measured"
        set status 1
        continue
    }
    set g_fit [fit_g $errors]
    set final [lindex $errors end]
    set locked [expr {abs($final) < 5.0 && $g_fit > 0.05 && $g_fit < 1.5}]
    puts [format "%s: errors_ps = %s" $name [join [lmap e $errors {format %.1f $e}] " "]]
    puts [format "%s: locked = %d, e_first = %.1f ps, e_last = %.1f ps, g_fit = %.3f, g_set = %.3f, vctrl_end = %.4f V, cpu = %s s, wall = %.0f s" \
        $name $locked [lindex $errors 0] $final $g_fit $g_set [dict get $values vctrl_end] \
        [expr {[dict exists $values cpu_s] ? [dict get $values cpu_s] : "?"}] [dict get $values wall_s]]
    if {!$locked} {set status 1}
}
exit $status
