source [file join [file dirname [info script]] run.tcl]
source [file join [file dirname [info script]] .. tcl compliance.tcl]
if {![namespace exists ::measure]} {
    source [file join [file dirname [info script]] .. tcl measure.tcl]
}
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl search_band.tcl]

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fref 25e6

    # control levels of the tuning fit, the middle one is vmid
    variable levels {0.6 0.825 1.05}
    variable vmid 0.825

    # control range over which a band counts as locking
    variable vctrl_low 0.45
    variable vctrl_high 1.2

    # N of the loop whose band the fit picks
    variable nloop 31

    # the level that the compliance ratios are taken against, as the trickle bench takes it
    variable compliance_mid 0.825

    # detector offsets of the charge fit, fb_pd against ref_pd
    variable offsets {-40e-12 0.0 40e-12}
    variable cpu 0.0
}

proc fit::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc fit::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fit::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc fit::children_cpu {} {
    set stat [split [string trim [read_text /proc/[pid]/stat]]]
    set fields [lrange $stat [expr {[lsearch -glob $stat *)] + 1}] end]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# name = value lines of a log; an error line or an unparsed figure fails
proc fit::figures {text source} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line] || [string match "*simulation(s) aborted*" $line]
                || [string match "*Timestep too small*" $line]} {
            error "fit: $source: ngspice reported \"[string trim $line]\""
        }
        if {[regexp {^([a-z][a-z_0-9]*) = (\S+)\s*$} $line -> name value]} {
            if {![finite $value]} {
                error "fit: $source: $name is not a number: \"$value\""
            }
            dict set values $name $value
        }
    }
    return $values
}

proc fit::need {values name source} {
    if {![dict exists $values $name]} {
        error "fit: $source printed no $name"
    }
    return [dict get $values $name]
}

proc fit::run {folder name deck} {
    variable cpu
    set path [file join $folder $name.sp]
    write_file $path $deck
    set log [file join $folder $name.log]
    set before [children_cpu]
    set status [catch {exec ngspice -b $path > $log 2>@1} message]
    set cpu [expr {$cpu + [children_cpu] - $before}]
    set text [read_text $log]
    if {$status} {
        error "fit: ngspice failed on $name ($message), see $log"
    }
    return [figures $text $name]
}

# Kit standard cells that the blocks instantiate and that neither the header nor the
# netlist defines, copied from the kit's library.
proc fit::standard_cells {folder header netlist} {
    set known [string tolower "[read_text $header]\n[read_text $netlist]"]
    set needed {}
    foreach name [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $known] {
        if {$name ni $needed && ![string match "*.subckt $name *" $known]} {
            lappend needed $name
        }
    }
    set target [file join $folder standard_cells.spice]
    set text ""
    if {[llength $needed] > 0} {
        set library [read_text [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
        foreach name $needed {
            set first [string first ".subckt $name " $library]
            set last [string first ".ends" $library $first]
            if {$first < 0 || $last < 0} {
                error "fit: standard cell $name is not in the kit's library"
            }
            append text [string range $library $first [expr {[string first "\n" $library $last] - 1}]] "\n"
        }
    }
    write_file $target $text
    return $target
}

proc fit::deck_head {title} {
    variable context
    set text "$title\n.include [dict get $context header]\n.include [dict get $context netlist]\n"
    append text ".include [dict get $context cells]\n"
    return $text
}

# inputs of the line's next stages: the line bench's own load file where the project has one,
# else stand-ins of the first inputs that the line drives
proc fit::line_loads {} {
    variable root
    set loads [file join $root benches line_loads.spice]
    if {[file exists $loads]} {
        return ".include $loads\nxloads fb tap ref_pd fb_pd vdd 0 delay_line_loads\n"
    }
    return {.subckt level_standin in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends level_standin
.subckt switch_input in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 out2 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 out2 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends switch_input
.subckt detector_input in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends detector_input
xlfb fb lfb vdd 0 level_standin
xlpre tap lpre vdd 0 level_standin
xlsw tap lsw vdd 0 switch_input
xlrpd ref_pd lrpd vdd 0 detector_input
xlfpd fb_pd lfpd vdd 0 detector_input
}
}

# line frequency in every band at the tuning levels
proc fit::tuning_deck {} {
    variable levels
    set deck [deck_head "line tuning per band"]
    append deck [line_loads]
    append deck "xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line\n"
    append deck "vvdd vdd 0 {vdd}\nvsup vsup 0 {vreg}\nrsup vsup vreg 0.5\ncdec vreg 0 2n\n"
    append deck "vref ref_src 0 0\nrref ref_src ref 1k\nvsel sel_src 0 0\nrsel sel_src sel 1k\n"
    append deck "vctl ctl_src 0 [lindex $levels 1]\nrctl ctl_src vctrl 1k\n"
    foreach bit {2 1 0} {
        append deck "vb$bit b${bit}_src 0 0\nrb$bit b${bit}_src band$bit 1k\n"
    }
    append deck ".csparam vdd_level={vdd} half_line={vreg / 2}\n"
    append deck ".ic v(xline.mux)=0\n.control\nset num_threads=1\n"
    for {set band 0} {$band < 8} {incr band} {
        foreach bit {2 1 0} {
            append deck "alter vb$bit dc = [expr {(($band >> $bit) & 1) ? {$&vdd_level} : 0}]\n"
        }
        # the slowest bands need up to 16 ns for three periods after the 2 ns start at the lowest level
        set stop [expr {$band < 2 ? "16n" : ($band < 4 ? "12n" : "9n")}]
        set i 0
        foreach level $levels {
            append deck "alter vctl dc = $level\ntran 5p $stop 0 10p\n"
            append deck "meas tran period trig v(fb) val=\$&half_line td=2n rise=1 targ v(fb) val=\$&half_line td=2n rise=3\n"
            append deck "let f_b${band}_$i = 2 / period\nprint f_b${band}_$i\ndestroy\n"
            incr i
        }
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# quadratic period through the tuning levels: period, slope K_T (positive) and curvature at vmid
proc fit::period_curve {levels frequencies} {
    if {[llength $levels] != 3 || [llength $frequencies] != 3} {
        error "fit::period_curve: three levels and three frequencies are needed"
    }
    foreach value [concat $levels $frequencies] {
        if {![finite $value]} {
            error "fit::period_curve: \"$value\" is not a number"
        }
    }
    lassign $levels v0 v1 v2
    lassign [lmap f $frequencies {
        if {$f <= 0} {
            error "fit::period_curve: frequency $f is not positive"
        }
        expr {1.0 / $f}
    }] t0 t1 t2
    if {!($v0 < $v1 && $v1 < $v2)} {
        error "fit::period_curve: levels must rise"
    }
    set d01 [expr {($t1 - $t0) / ($v1 - $v0)}]
    set d12 [expr {($t2 - $t1) / ($v2 - $v1)}]
    set curve [expr {($d12 - $d01) / ($v2 - $v0)}]
    set slope [expr {$d01 + $curve * ($v1 - $v0)}]
    if {$slope >= 0} {
        error "fit::period_curve: the period does not fall as vctrl rises"
    }
    return [list $t1 [expr {-$slope}] $curve]
}

# vctrl at which the quadratic period curve gives the target period, and K_T there
proc fit::lock_on_curve {curve vmid target} {
    lassign $curve t1 kt kt2
    set v $vmid
    for {set k 0} {$k < 30} {incr k} {
        set dv [expr {$v - $vmid}]
        set slope [expr {-$kt + 2.0 * $kt2 * $dv}]
        if {$slope >= 0} {
            return {}
        }
        set v [expr {$v - ($t1 - $kt * $dv + $kt2 * $dv * $dv - $target) / $slope}]
        if {abs($v - $vmid) > 2.0} {
            return {}
        }
    }
    set dv [expr {$v - $vmid}]
    return [list $v [expr {$kt - 2.0 * $kt2 * $dv}]]
}

# line frequency of every band in MHz at one control level, from the period curves
proc fit::frequencies_at {curves level} {
    variable vmid
    lmap curve $curves {
        lassign $curve t1 kt kt2
        set dv [expr {$level - $vmid}]
        expr {1e-6 / ($t1 - $kt * $dv + $kt2 * $dv * $dv)}
    }
}

# lock points {n band vctrl kt} of every band that locks inside the control range at N = 28, 31
# and the loop's own N
proc fit::lock_points {curves} {
    variable fref
    variable nloop
    variable vmid
    variable vctrl_low
    variable vctrl_high
    set points {}
    foreach n [lsort -integer -unique [list 28 31 $nloop]] {
        for {set b 0} {$b < [llength $curves]} {incr b} {
            set lock [lock_on_curve [lindex $curves $b] $vmid [expr {1.0 / ($n * $fref)}]]
            if {$lock eq {}} {
                continue
            }
            lassign $lock v kt
            if {$v < $vctrl_low || $v > $vctrl_high} {
                continue
            }
            lappend points [list $n $b $v $kt]
        }
    }
    return $points
}

# Pump current at a control level. icp is one current, or pairs {level current} at rising levels,
# read linearly between them. A level outside the measured ones fails, since the pump current
# follows the control level and no extrapolation is safe.
proc fit::current_at {icp v} {
    if {[llength $icp] == 1} {
        set current $icp
    } else {
        if {[llength $icp] < 2} {
            error "fit::current_at: no pump current is given"
        }
        set levels {}
        set currents {}
        foreach pair $icp {
            if {[llength $pair] != 2} {
                error "fit::current_at: \"$pair\" is not a level and a current"
            }
            lassign $pair level value
            if {![finite $level] || ![finite $value]} {
                error "fit::current_at: \"$pair\" is not a level and a current"
            }
            if {[llength $levels] > 0 && $level <= [lindex $levels end]} {
                error "fit::current_at: the levels of the pump current do not rise"
            }
            lappend levels $level
            lappend currents $value
        }
        set tolerance 1e-9
        if {$v < [lindex $levels 0] - $tolerance || $v > [lindex $levels end] + $tolerance} {
            error "fit::current_at: $v V lies outside the pump currents measured from [lindex $levels 0] to [lindex $levels end] V"
        }
        set current [lindex $currents 0]
        for {set i 1} {$i < [llength $levels]} {incr i} {
            set v0 [lindex $levels [expr {$i - 1}]]
            set v1 [lindex $levels $i]
            if {$v <= $v1 + $tolerance} {
                set x [expr {max(0.0, min(1.0, ($v - $v0) / ($v1 - $v0)))}]
                set current [expr {[lindex $currents [expr {$i - 1}]] * (1.0 - $x) + [lindex $currents $i] * $x}]
                break
            }
        }
    }
    if {![finite $current]} {
        error "fit::current_at: \"$current\" is not a number"
    }
    return $current
}

# g of every band that locks inside the control range at each N, with I_cp taken at each lock
# point, and the band the loop uses at its own N (the band given, else the lock point nearest vmid)
proc fit::gains {curves icp cloop {loop_band -1}} {
    variable nloop
    variable vmid
    variable vctrl_low
    variable vctrl_high
    if {![finite $cloop] || $cloop <= 0} {
        error "fit::gains: pump current and loop capacitance must be positive"
    }
    set all {}
    set band -1
    set best 1e99
    set result [dict create]
    foreach point [lock_points $curves] {
        lassign $point n b v kt
        set current [current_at $icp $v]
        if {$current <= 0} {
            error "fit::gains: pump current and loop capacitance must be positive"
        }
        set g [expr {$n * $kt * $current / $cloop}]
        lappend all $g
        if {$n == $nloop && ($loop_band >= 0 ? $b == $loop_band : abs($v - $vmid) < $best)} {
            set best [expr {abs($v - $vmid)}]
            set band $b
            dict set result g $g
            dict set result vctrl_lock $v
            dict set result kt_lock $kt
            dict set result icp_lock $current
        }
    }
    if {$band < 0 && $loop_band >= 0} {
        error "fit::gains: band $loop_band does not lock at N = $nloop between $vctrl_low and $vctrl_high V"
    }
    if {$band < 0} {
        error "fit::gains: no band locks at N = $nloop between $vctrl_low and $vctrl_high V"
    }
    dict set result band $band
    dict set result g_min [tcl::mathfunc::min {*}$all]
    dict set result g_max [tcl::mathfunc::max {*}$all]
    dict set result bands_locking [llength $all]
    return $result
}

# least-squares line of charge against offset: the zero crossing is the static offset,
# the slope the pump current
proc fit::charge_line {offsets charges} {
    if {[llength $offsets] < 2 || [llength $offsets] != [llength $charges]} {
        error "fit::charge_line: equal lists of two or more points are needed"
    }
    set n [llength $offsets]
    set sx 0.0
    set sy 0.0
    foreach x $offsets y $charges {
        if {![finite $x] || ![finite $y]} {
            error "fit::charge_line: \"$x\" or \"$y\" is not a number"
        }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $offsets y $charges {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "fit::charge_line: the offsets are all equal"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0} {
        error "fit::charge_line: the charge does not rise with the offset"
    }
    return [list [expr {$mx - $my / $slope}] $slope]
}

# pump currents, trickle, VCM and the capacitance at vctrl, all at operating points, and the
# main currents at each level of levels
proc fit::pump_deck {vlock {levels {}}} {
    set deck [deck_head "pump currents and loop capacitance"]
    append deck "vvdd vdd 0 {vdd}\nvline vreg 0 {vreg}\nven en_src 0 {vdd}\nren en_src en 1k\n"
    append deck "xbias en ibias_ldo ibias_cp vref vcm vdd 0 bias\n"
    append deck "xldo_load ibias_ldo ibias_ldo 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58\n"

    # pump at a forced vctrl, currents into the source
    append deck "vup up_dc 0 0\nvdn dn_dc 0 0\nvfu fu_dc 0 0\nvfd fd_dc 0 0\nvhold hold_dc 0 0\n"
    append deck "vforce vctrl_dc 0 $vlock\n"
    append deck "xpump_dc up_dc dn_dc fu_dc fd_dc en hold_dc 0 vcm ibias_cp vctrl_dc vdd 0 charge_pump\n"

    # loop node as at the top level, pump idle and the line's control input
    append deck "vac vctrl_src 0 dc $vlock ac 1\nrac vctrl_src vctrl_ac 1\n"
    append deck "xpump_ac 0 0 0 0 en 0 0 vcm ibias_copy vctrl_ac vdd 0 charge_pump\n"
    append deck "ibias_copy vdd ibias_copy 10u\nxcap vctrl_ac 0 loop_cap\ncw_vctrl vctrl_ac 0 5f\n"
    append deck "xgate vctrl_gate_d vctrl_ac vctrl_gate_s 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58\n"
    append deck "rgate_s vctrl_gate_s 0 2.33k\nrgate_d vreg vctrl_gate_d 6.7k\n"
    append deck ".nodeset v(xpump_dc.pbias_slow)=1.05 v(xpump_ac.pbias_slow)=1.05\n"

    append deck ".csparam vdd_level={vdd}\n.control\nset num_threads=1\nop\n"
    append deck "let vcm_level = v(vcm)\nprint vcm_level\n"
    append deck "alter vup dc = \$&vdd_level\nop\nlet i_up = vforce#branch\nprint i_up\n"
    append deck "alter vup dc = 0\nalter vdn dc = \$&vdd_level\nop\nlet i_dn = -vforce#branch\nprint i_dn\n"
    append deck "alter vdn dc = 0\nalter vhold dc = \$&vdd_level\nalter vfu dc = \$&vdd_level\nop\n"
    append deck "let i_trickle_up = vforce#branch\nprint i_trickle_up\n"
    append deck "alter vfu dc = 0\nalter vfd dc = \$&vdd_level\nop\n"
    append deck "let i_trickle_dn = -vforce#branch\nprint i_trickle_dn\n"
    append deck "alter vfd dc = 0\nalter vhold dc = 0\n"
    set k 0
    foreach level $levels {
        append deck "alter vforce dc = $level\nalter vup dc = \$&vdd_level\nop\nlet i_up_at_$k = vforce#branch\nprint i_up_at_$k\n"
        append deck "alter vup dc = 0\nalter vdn dc = \$&vdd_level\nop\nlet i_dn_at_$k = -vforce#branch\nprint i_dn_at_$k\n"
        append deck "alter vdn dc = 0\n"
        incr k
    }
    append deck "ac lin 1 1meg 1meg\nlet c_vctrl = -imag(i(vac)) / (2 * pi * 1e6)\nprint c_vctrl\n"
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# one detector event at each offset into the pump, vctrl held; fb_pd falls offset after ref_pd
proc fit::event_deck {vlock} {
    variable offsets
    set spacing 4e-9
    set start 2.5e-9
    set deck [deck_head "detector and pump events"]
    append deck "vvdd vdd 0 {vdd}\nven en_src 0 {vdd}\nren en_src en 1k\n"
    append deck "xbias en ibias_ldo ibias_cp vref vcm vdd 0 bias\n"
    append deck "xldo_load ibias_ldo ibias_ldo 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58\n"
    set points_ref "0 {vreg}"
    set points_fb "0 {vreg}"
    set k 0
    foreach offset $offsets {
        set t [expr {$start + $spacing * $k}]
        append points_ref [format " %.4e {vreg} %.4e 0 %.4e 0 %.4e {vreg}" $t [expr {$t + 60e-12}] [expr {$t + 1.5e-9}] [expr {$t + 1.56e-9}]]
        set tf [expr {$t + $offset}]
        append points_fb [format " %.4e {vreg} %.4e 0 %.4e 0 %.4e {vreg}" $tf [expr {$tf + 60e-12}] [expr {$tf + 1.5e-9}] [expr {$tf + 1.56e-9}]]
        incr k
    }
    append deck "vref_pd ref_pd_src 0 pwl($points_ref)\nrref_pd ref_pd_src ref_pd 300\ncref_pd ref_pd 0 3f\n"
    append deck "vfb_pd fb_pd_src 0 pwl($points_fb)\nrfb_pd fb_pd_src fb_pd 300\ncfb_pd fb_pd 0 3f\n"
    append deck "vclear clear_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)\nrclear clear_src clear 1k\n"
    append deck "xpfd ref_pd fb_pd clear up dn phase_ok vdd 0 pfd\n"
    append deck "vhold hold 0 0\nvheld vctrl 0 $vlock\n"
    append deck "xpump up dn 0 0 en hold 0 vcm ibias_cp vctrl vdd 0 charge_pump\n"
    append deck ".nodeset v(xpump.pbias_slow)=1.05\n"
    append deck ".csparam half_vdd={vdd / 2}\n.control\nset num_threads=1\n"
    append deck [format "tran 5p %.4e 0 5p\n" [expr {$start + $spacing * [llength $offsets]}]]
    set k 0
    foreach offset $offsets {
        set t [expr {$start + $spacing * $k}]
        append deck [format "meas tran charge%d integ i(vheld) from=%.4e to=%.4e\n" $k [expr {$t - 0.5e-9}] [expr {$t + 3.4e-9}]]
        append deck "let charge_$k = charge$k\nprint charge_$k\n"
        incr k
    }
    set t [expr {$start + $spacing * ([llength $offsets] / 2)}]
    append deck [format "meas tran up_rise when v(up)=\$&half_vdd rise=1 td=%.4e\n" [expr {$t - 0.5e-9}]]
    append deck [format "meas tran dn_rise when v(dn)=\$&half_vdd rise=1 td=%.4e\n" [expr {$t - 0.5e-9}]]
    append deck [format "meas tran up_fall when v(up)=\$&half_vdd fall=1 td=%.4e\n" [expr {$t - 0.5e-9}]]
    append deck "let overlap = up_fall - max(up_rise, dn_rise)\nprint overlap\n"
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# Missed-edge timeout of the divider at the loop's N, on the real line at the loop band's lock point.
# The reference releases a realign at 3 ns and then stays low, so the first window waits with
# the ring held by the mux until the timeout releases it, and the line then runs on through the
# wrap. A free-running stand-in clocks the window flop again one period after it opens and
# closes the window without a timeout. The model counts its timeout from the fb fall that
# opens the window.
proc fit::timeout_deck {band vctrl} {
    variable fref
    variable nloop
    set period [expr {1.0 / ($nloop * $fref)}]
    set deck [deck_head "divider timeout, reference stuck low"]
    append deck "vvdd vdd 0 {vdd}\nvsup vsup 0 {vreg}\nrsup vsup vreg 0.5\ncdec vreg 0 2n\n"
    append deck [format "vctl ctl_src 0 %.5f\nrctl ctl_src vctrl 1k\n" $vctrl]
    foreach bit {2 1 0} {
        append deck "vb$bit b${bit}_src 0 [expr {(($band >> $bit) & 1) ? {{vdd}} : 0}]\nrb$bit b${bit}_src band$bit 1k\n"
    }
    append deck "xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line\n"

    # logic levels through 1 kohm, C of the loop's N
    set code [expr {$nloop - 28}]
    append deck "vc1 c1_src 0 [expr {($code & 2) ? {{vdd}} : 0}]\nrc1 c1_src c1 1k\n"
    append deck "vc0 c0_src 0 [expr {($code & 1) ? {{vdd}} : 0}]\nrc0 c0_src c0 1k\n"
    append deck "vinj inj_src 0 pwl(0 0 0.5n 0 0.6n {vdd})\nrinj inj_src inj_en 1k\n"
    append deck "vrealign realign_src 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0)\nrrealign realign_src realign 1k\n"
    append deck "vref ref_src 0 pwl(0 0 3n 0 3.06n {vdd} 5n {vdd} 5.06n 0)\nrref ref_src ref 200\n"

    append deck "xpre tap mc hold count_clk vdd 0 prescaler\n"
    append deck "xcnt count_clk c1 c0 inj_en realign ref tap mc sel timeout clk_div hold vdd 0 counter\n"

    # the line's other loads as at the top level: switch input on fb, detector inputs, wires
    append deck "xpsw sw1 fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append deck "xnsw sw1 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
    foreach node {ref_pd fb_pd} {
        append deck "xp$node d_$node $node vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58\n"
        append deck "xn$node d_$node $node 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08\n"
        append deck "cw_$node $node 0 3f\n"
    }
    append deck "cw_sel sel 0 4f\ncw_fb fb 0 4f\ncw_tap tap 0 8f\ncw_timeout timeout 0 5f\ncw_ref ref 0 20f\n"

    # detector clear, pump hold and logic clock inputs
    append deck "xpt1 tl1 timeout vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94\n"
    append deck "xnt1 tl1 timeout 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n"
    append deck "xpt2 tl2 timeout vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1\n"
    append deck "xnt2 tl2 timeout 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86\n"
    append deck "xpq1 ql clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append deck "xnq1 ql clk_div 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88\n"

    # The ring and the prescaler start held at a rail, the realign timer at its idle levels, and
    # every node has 100 gohm to ground, since the xhigh_po resistors otherwise admit an operating
    # point at megavolts. Without them the ss operating point did not converge.
    append deck ".options rshunt=1e11\n"
    append deck ".ic v(xline.mux)=0 v(xpre.ya)={vdd} v(xpre.yb)=0\n"
    append deck ".ic v(xcnt.r1)={vdd} v(xcnt.r2)=0 v(xcnt.r3)={vdd} v(xcnt.r4)=0 v(xcnt.rc)=0\n"
    append deck ".csparam half_vdd={vdd / 2} half_line={vreg / 2}\n.control\nset num_threads=1\n"
    append deck [format "tran 20p %.4e 0 20p\n" [expr {5e-9 + 37 * $period}]]
    append deck "meas tran window when v(sel)=\$&half_vdd rise=2\n"
    append deck [format "let from = window - %.5e\n" $period]
    append deck "meas tran opened when v(tap)=\$&half_line fall=1 td=\$&from\n"
    append deck "meas tran level find v(timeout) at=\$&window\n"
    append deck "meas tran first when v(timeout)=\$&half_vdd rise=1 td=\$&window\n"
    append deck "let timeout_s = first - window\nlet timeout_open_s = first - opened\n"
    append deck "let timeout_start_low = level lt half_vdd\nlet open_to_sel = window - opened\n"
    append deck "print timeout_s\nprint timeout_open_s\nprint timeout_start_low\nprint open_to_sel\n"
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# the model's timeout in line periods from the fb fall that opens the window
proc fit::timeout_periods {values period} {
    if {![finite $period] || $period <= 0} {
        error "fit::timeout_periods: period must be positive, got \"$period\""
    }
    if {[need $values timeout_start_low timeout] != 1} {
        error "fit::timeout_periods: timeout is already high when the window opens"
    }
    set delay [need $values open_to_sel timeout]
    if {$delay <= 0 || $delay >= $period} {
        error "fit::timeout_periods: sel rises [expr {$delay * 1e12}] ps after the fb fall, not within one period"
    }
    set timeout [need $values timeout_open_s timeout]
    if {$timeout <= $delay} {
        error "fit::timeout_periods: timeout rises before sel"
    }
    return [expr {$timeout / $period}]
}

# regulator and bias enabled together, line current drawn by a resistor
proc fit::regulator_deck {} {
    set deck [deck_head "regulator start-up"]
    append deck "vvdd vdd 0 {vdd}\nven en_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})\nren en_src en 1k\n"
    append deck "xbias en ibias_ldo ibias_cp vref vcm vdd 0 bias\nxldo en vref ibias_ldo vreg vdd 0 ldo\n"
    append deck "xcp_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58\n"
    append deck "rline vreg 0 5.5k\ncline vreg 0 1p\n"
    append deck ".control\nset num_threads=1\ntran 1n 5u 0 5n\n"
    append deck "let final = v(vreg)\[length(v(vreg)) - 1\]\nlet level = 0.985 * final\n"
    append deck "meas tran up when v(vreg)=\$&level rise=1\nlet treg = up - 0.1u\n"
    append deck "let vreg_final = final\nprint treg\nprint vreg_final\nquit\n.endc\n.end\n"
    return $deck
}

# The pump's compliance sweep of the trickle bench, taken from that deck up to its pulse
# run, which the range does not need and which costs about a minute of CPU.
proc fit::compliance_deck {} {
    variable root
    set bench [read_text [file join $root benches trickle.sp]]
    set first [string first "\n" $bench]
    set cut [string first "\n* pulses\n" $bench]
    if {$first < 0 || $cut < 0 || [string first "\ndc vforce " $bench] > $cut
            || [string first "\ndc vforce " $bench] < 0} {
        error "fit: the trickle bench has no compliance sweep ahead of its pulse run"
    }
    set deck [deck_head "pump compliance over the control node"]
    append deck ".options reltol=1e-4\n"
    append deck [string range $bench [expr {$first + 1}] $cut]
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# Compliance ends of the main pump and the trickle at the corner, as the model's V_ctrl range:
# vmin and vmax for the main pump, vmin_trickle and vmax_trickle for the trickle. The sweep runs
# in a folder of its own with the settings that signoff gives the bench, because without
# ngbehavior=hsa the down current at tt comes out 1.3 % higher and the match range differs.
proc fit::compliance_range {folder} {
    variable compliance_mid
    set folder [file join $folder compliance]
    file mkdir $folder
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    foreach name {pump_up pump_dn trickle_up trickle_dn} {
        file delete [file join $folder $name.txt]
    }
    set here [pwd]
    cd $folder
    set status [catch {run $folder compliance [compliance_deck]} message options]
    cd $here
    if {$status} {
        return -options $options $message
    }
    return [range_from_tables $folder]
}

# the range from the sweep's tables of the main pump's and the trickle's up and down currents
proc fit::range_from_tables {folder} {
    variable compliance_mid
    set currents {}
    foreach name {pump_up pump_dn trickle_up trickle_dn} {
        set path [file join $folder $name.txt]
        if {![file readable $path]} {
            error "fit: the compliance sweep wrote no $name.txt"
        }
        set table [measure::read_table $path v-sweep]
        set volts [measure::column $table v-sweep]
        if {[info exists sweep] && $volts ne $sweep} {
            error "fit: $name.txt is not swept over the levels of pump_up.txt"
        }
        set sweep $volts
        lappend currents [measure::column $table $name]
    }
    set ends [compliance::ends $sweep {*}$currents $compliance_mid]
    set range [dict create vmin [dict get $ends pump_low] vmax [dict get $ends pump_high] \
        vmin_trickle [dict get $ends trickle_low] vmax_trickle [dict get $ends trickle_high]]
    dict for {name value} $range {
        if {![finite $value]} {
            error "fit: compliance end $name is not a number: \"$value\""
        }
    }
    if {[dict get $range vmin] >= [dict get $range vmax]
            || [dict get $range vmin_trickle] >= [dict get $range vmax_trickle]} {
        error "fit: the compliance ends do not enclose a range: $range"
    }
    return $range
}

# block runs at the corner, returning the model's parameters with g, g_min, g_max and band
proc fit::corner {folder args} {
    variable context
    variable levels
    variable vmid
    variable offsets
    variable cpu
    variable root
    variable fref
    variable nloop
    set options [dict merge [dict create -header {} -netlist {}] $args]
    set header [dict get $options -header]
    set netlist [dict get $options -netlist]
    if {$header eq {}} {
        if {![info exists ::env(SIGNOFF_HEADER)]} {
            error "fit::corner: SIGNOFF_HEADER is not set"
        }
        set header $::env(SIGNOFF_HEADER)
    }
    if {$netlist eq {}} {
        if {![info exists ::env(SIGNOFF_NETLIST)]} {
            error "fit::corner: SIGNOFF_NETLIST is not set"
        }
        set netlist $::env(SIGNOFF_NETLIST)
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "fit::corner: cannot read $path"
        }
    }
    set folder [file normalize [file join $folder fit]]
    file mkdir $folder
    set cpu 0.0
    set context [dict create header [file normalize $header] netlist [file normalize $netlist] \
        cells [standard_cells $folder $header $netlist]]
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    set here [pwd]
    cd $folder
    set status [catch {
        puts "fit: line tuning"
        set tuning [run $folder tuning [tuning_deck]]
        set curves {}
        for {set band 0} {$band < 8} {incr band} {
            set frequencies {}
            for {set i 0} {$i < 3} {incr i} {
                lappend frequencies [need $tuning f_b${band}_$i tuning]
            }
            lappend curves [period_curve $levels $frequencies]
        }

        # The loop runs in the band that the search takes at the preset level, which the pump
        # deck measures, so the pump runs again if that band's lock point differs.
        set vlock [dict get [gains $curves 1.0 1.0] vctrl_lock]
        set levels [lsort -real -unique [concat $vlock [lmap point [lock_points $curves] {lindex $point 2}]]]
        puts "fit: detector and pump"
        set pump [run $folder pump [pump_deck $vlock $levels]]
        set spread [search_band::spread [search_band::compile [file join $folder search_band]] \
            [frequencies_at $curves [need $pump vcm_level pump]] $nloop]
        if {[dict get $spread nominal state] ne "FINE"} {
            error "fit::corner: the search fails at N = $nloop at the preset level"
        }
        set loop_band [dict get $spread nominal band]
        puts "fit: search takes band $loop_band at N = $nloop, bands\
            [join [dict get $spread bands] { and }] a count and 1 % either side"
        puts "search_band = $loop_band"
        puts "search_band_lowest = [lindex [dict get $spread bands] 0]"
        puts "search_band_highest = [lindex [dict get $spread bands] end]"
        set searched [dict get [gains $curves 1.0 1.0 $loop_band] vctrl_lock]
        if {$searched != $vlock} {
            set vlock $searched
            set pump [run $folder pump [pump_deck $vlock $levels]]
        }
        set events [run $folder events [event_deck $vlock]]
        set icp [need $pump i_up pump]
        set idn [need $pump i_dn pump]
        set cloop [need $pump c_vctrl pump]
        set charges {}
        for {set k 0} {$k < [llength $offsets]} {incr k} {
            lappend charges [need $events charge_$k events]
        }
        lassign [charge_line $offsets $charges] spe slope
        set icp_levels {}
        for {set k 0} {$k < [llength $levels]} {incr k} {
            set up [need $pump i_up_at_$k pump]
            set down [need $pump i_dn_at_$k pump]
            lappend icp_levels [list [lindex $levels $k] [expr {0.5 * ($up + $down)}]]
        }
        if {[llength $icp_levels] == 1} {
            set icp_levels [lindex $icp_levels 0 1]
        }
        set gains [gains $curves $icp_levels $cloop $loop_band]

        puts "fit: pump compliance"
        set range [compliance_range $folder]

        puts "fit: regulator start-up"
        set regulator [run $folder regulator [regulator_deck]]

        puts "fit: divider timeout"
        set divider [run $folder timeout [timeout_deck [dict get $gains band] [dict get $gains vctrl_lock]]]
        set nto [timeout_periods $divider [expr {1.0 / ($nloop * $fref)}]]

        set result [dict create vmid $vmid icp $icp mdn [expr {$idn / $icp}] cloop $cloop \
            vcm [need $pump vcm_level pump] trst [need $events overlap events] spe $spe \
            itrickle [expr {0.5 * ([need $pump i_trickle_up pump] + [need $pump i_trickle_dn pump])}] \
            treg [need $regulator treg regulator] icp_event $slope \
            nto $nto timeout_s [need $divider timeout_s timeout]]
        set band [dict get $gains band]
        for {set b 0} {$b < 8} {incr b} {
            lassign [lindex $curves $b] period kt kt2
            dict set result f0_b$b [expr {1.0 / $period}]
            dict set result kt_b$b $kt
        }
        lassign [lindex $curves $band] period kt kt2
        dict set result kt $kt
        dict set result kt2 $kt2
        dict set result vctrl0 [dict get $gains vctrl_lock]
        set result [dict merge $result $gains $range]
        dict set result cpu_s $cpu
    } message options_caught]
    cd $here
    if {$status} {
        return -options $options_caught $message
    }
    return $result
}
