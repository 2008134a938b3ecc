namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fref 25e6
    variable vdd 1.8

    # parameters of arete_tick_model, with their defaults near tt
    variable defaults {
        f0_b0 560e6 f0_b1 600e6 f0_b2 640e6 f0_b3 680e6 f0_b4 720e6 f0_b5 760e6 f0_b6 800e6 f0_b7 840e6
        kt 0.15e-9 kt_b0 -1 kt_b1 -1 kt_b2 -1 kt_b3 -1 kt_b4 -1 kt_b5 -1 kt_b6 -1 kt_b7 -1 kt2 0 vmid 0.8
        icp 40e-6 mdn 1 itrickle 0.4e-6 cloop 0.744e-12 vcm 0.8 vctrl0 0.8 rpreset 1e3 ileak 0
        vmin 0.2 vmax 1.6 vmin_trickle 0.2 vmax_trickle 1.6
        trst 100e-12 spe 0 tok 120e-12 nto 2.5 trealign 80e-9 treg 3e-6 line_out 0
    }
}

proc model::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# compiled once per folder, again when the source is newer
proc model::compile {folder} {
    variable root
    set source [file join $root model arete_tick_model.va]
    set target [file join $folder arete_tick_model.osdi]
    if {![file exists $target] || [file mtime $target] < [file mtime $source]} {
        file mkdir $folder
        if {[catch {exec openvaf $source -o $target 2>@1} message]} {
            error "model::compile: openvaf failed: $message"
        }
    }
    return $target
}

# model parameters of a dict, checked, with the defaults for what it lacks
proc model::parameters {params} {
    variable defaults
    set merged $defaults
    dict for {name value} $params {
        if {[dict exists $defaults $name]} {
            if {![finite $value]} {
                error "model::parameters: $name is not a number: \"$value\""
            }
            dict set merged $name $value
        }
    }
    return $merged
}

proc model::instance_parameters {params} {
    set text ""
    dict for {name value} [parameters $params] {
        append text " $name=$value"
    }
    return $text
}

# line period at vctrl in one band
proc model::period {params band vctrl} {
    set p [parameters $params]
    set kt [dict get $p kt_b$band]
    if {$kt < 0} {
        set kt [dict get $p kt]
    }
    set dv [expr {$vctrl - [dict get $p vmid]}]
    return [expr {1.0 / [dict get $p f0_b$band] - $kt * $dv + [dict get $p kt2] * $dv * $dv}]
}

# vctrl at which the line period is the target, by Newton on the period curve
proc model::vctrl_for_period {params band target} {
    set p [parameters $params]
    set kt [dict get $p kt_b$band]
    if {$kt < 0} {
        set kt [dict get $p kt]
    }
    if {$kt <= 0} {
        error "model::vctrl_for_period: K_T of band $band is not positive"
    }
    set v [dict get $p vmid]
    for {set k 0} {$k < 20} {incr k} {
        set dv [expr {$v - [dict get $p vmid]}]
        set slope [expr {-$kt + 2.0 * [dict get $p kt2] * $dv}]
        if {$slope >= 0} {
            error "model::vctrl_for_period: period does not fall with vctrl at $v V in band $band"
        }
        set v [expr {$v - ([period $params $band $v] - $target) / $slope}]
    }
    return $v
}

# vctrl of lock, where N line periods last one reference period plus the static error
proc model::lock_vctrl {params band n {offset 0.0}} {
    variable fref
    set spe [dict get [parameters $params] spe]
    return [vctrl_for_period $params $band [expr {(1.0 / $fref + $spe + $offset) / $n}]]
}

# g of the first-order loop at the lock point of a band
proc model::loop_gain {params band n} {
    set p [parameters $params]
    set v [lock_vctrl $params $band $n]
    set kt [dict get $p kt_b$band]
    if {$kt < 0} {
        set kt [dict get $p kt]
    }
    set local [expr {$kt - 2.0 * [dict get $p kt2] * ($v - [dict get $p vmid])}]
    return [expr {$n * $local * [dict get $p icp] / [dict get $p cloop]}]
}

# band whose lock point lies nearest vmid
proc model::pick_band {params n} {
    set p [parameters $params]
    set best {}
    for {set band 0} {$band < 8} {incr band} {
        if {[catch {lock_vctrl $params $band $n} v]} {
            continue
        }
        set distance [expr {abs($v - [dict get $p vmid])}]
        if {$best eq {} || $distance < [lindex $best 1]} {
            set best [list $band $distance]
        }
    }
    if {$best eq {}} {
        error "model::pick_band: no band locks at N = $n"
    }
    return [lindex $best 0]
}

# reference edges at 20 ns + k/fref with 100 ps edges, shifted by {window shift} pairs
proc model::reference_pwl {t_stop shifts} {
    variable fref
    variable vdd
    set points "0 0"
    set shift 0.0
    set edge 100e-12
    set half [expr {0.5 / $fref}]
    for {set k 0} {20e-9 + $k / $fref < $t_stop} {incr k} {
        foreach item $shifts {
            if {[lindex $item 0] == $k} {
                set shift [lindex $item 1]
            }
        }
        set rise [expr {20e-9 + $k / $fref + $shift - 0.5 * $edge}]
        set fall [expr {$rise + $half}]
        append points [format " %.6e 0 %.6e %s %.6e %s %.6e 0" \
            $rise [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}]]
    }
    return $points
}

# Runs the model with a realign released by the reference edge at 20 ns, so that window k
# follows reference edge k. Returns the error held after each window, in seconds.
proc model::run_windows {params folder name n band vctrl_start windows shifts} {
    variable fref
    variable vdd
    set osdi [compile $folder]
    set t_stop [expr {20e-9 + ($windows + 1.5) / $fref}]
    set c [expr {$n - 28}]
    set levels [list [expr {(($band >> 2) & 1) * $vdd}] [expr {(($band >> 1) & 1) * $vdd}] \
        [expr {($band & 1) * $vdd}] [expr {(($c >> 1) & 1) * $vdd}] [expr {($c & 1) * $vdd}]]
    set deck "Arete-Tick phase model, $name\n"
    append deck ".include [file join $model::root model arete_tick_model.spice]\n"
    append deck "vvdd vdd 0 $vdd\n"
    foreach node {band2 band1 band0 c1 c0} level $levels {
        append deck "v$node $node 0 $level\n"
    }
    append deck "vref ref_src 0 pwl([reference_pwl $t_stop $shifts])\nrref ref_src ref 50\n"
    append deck "vrealign realign 0 pwl(0 0 8n 0 8.1n $vdd 30n $vdd 30.1n 0)\n"
    append deck "xmodel ref clk_out clk_div phase_ok vdd band2 band1 band0 c1 c0 vdd realign vdd 0 0 0 0 0 vdd 0\n"
    append deck "+ arete_tick_model[instance_parameters [dict merge $params [dict create treg 5e-9 vctrl0 $vctrl_start]]]\n"
    append deck ".control\nset num_threads=1\nset numdgt=12\npre_osdi $osdi\n"
    append deck [format "tran 1n %.6e 0 10n\n" $t_stop]
    for {set k 1} {$k <= $windows} {incr k} {
        set at [expr {40e-9 + $k / $fref}]
        append deck [format "meas tran held%d find v(xmodel.err) at=%.6e\n" $k $at]
        append deck "echo \"window $k = \$&held$k\"\n"
    }
    append deck "quit\n.endc\n.end\n"
    file mkdir $folder
    set path [file join $folder $name.sp]
    write_file $path $deck
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "model::run_windows: ngspice failed on $name, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [window_errors $text $windows]
}

# error per window from the log, converted from ns to seconds
proc model::window_errors {text count} {
    set errors [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*[Ee]rror} $line]} {
            error "model::window_errors: ngspice reported \"[string trim $line]\""
        }
        if {[regexp {^window (\d+) = (\S+)\s*$} $line -> k value]} {
            if {![finite $value]} {
                error "model::window_errors: window $k is not a number: \"$value\""
            }
            dict set errors $k [expr {$value * 1e-9}]
        }
    }
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $errors $k]} {
            error "model::window_errors: no error for window $k"
        }
        lappend result [dict get $errors $k]
    }
    return $result
}

# settling from a start error, injected at the first window
proc model::settle {params folder args} {
    set options [dict merge {-n 31 -band {} -start 100e-12 -windows 16} $args]
    set n [dict get $options -n]
    set band [dict get $options -band]
    if {$band eq {}} {
        set band [pick_band $params $n]
    }
    set v [lock_vctrl $params $band $n [dict get $options -start]]
    return [run_windows $params $folder settle $n $band $v [dict get $options -windows] {}]
}

# Reference phase step returned hold windows later; the sequence starts with the window before
# the step. The step is taken in lock, or with -start from a line whose first window shows the
# static error plus start, the step following at the next window.
proc model::step {params folder args} {
    set options [dict merge {-n 31 -band {} -size 100e-12 -lead 4 -hold 8 -after 8 -start {}} $args]
    set n [dict get $options -n]
    set band [dict get $options -band]
    if {$band eq {}} {
        set band [pick_band $params $n]
    }
    set lead [dict get $options -lead]
    set start [dict get $options -start]
    set offset 0.0
    if {$start ne {}} {
        if {![finite $start]} {
            error "model::step: start error \"$start\" is not a number"
        }
        set lead 2
        set offset $start
    }
    set hold [dict get $options -hold]
    set windows [expr {$lead + $hold + [dict get $options -after]}]
    set shifts [list [list $lead [dict get $options -size]] [list [expr {$lead + $hold}] 0.0]]
    set v [lock_vctrl $params $band $n $offset]
    set errors [run_windows $params $folder step $n $band $v $windows $shifts]
    return [lrange $errors [expr {$lead - 2}] end]
}

# least-squares g from a settling sequence about the static error, using errors above a floor
proc model::g_fit {errors spe {floor 2e-12}} {
    set sxy 0.0
    set sxx 0.0
    foreach value $errors {
        if {![finite $value]} {
            error "model::g_fit: error \"$value\" is not a number"
        }
    }
    foreach previous [lrange $errors 0 end-1] next [lrange $errors 1 end] {
        set x [expr {$previous - $spe}]
        set y [expr {$next - $spe}]
        if {abs($x) < $floor} {
            continue
        }
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    if {$sxx == 0} {
        error "model::g_fit: no error above [expr {$floor * 1e12}] ps"
    }
    return [expr {1.0 - $sxy / $sxx}]
}
