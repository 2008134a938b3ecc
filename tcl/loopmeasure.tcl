package require Tcl 8.6
package provide loopmeasure 1.0

if {![namespace exists ::measure]} {
    source [file join [file dirname [info script]] measure.tcl]
}

namespace eval loopmeasure {
    namespace export period_pattern model_error lock_point window_charges \
        wrong_sign_corrections extra_timeouts phase_ok_margins counter_timing \
        shortest_phase_between by_position reading_span
}

proc loopmeasure::number {caller name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} ok] || !$ok} {
        error "$caller: $name \"$value\" is not a finite number"
    }
}

proc loopmeasure::numbers {caller name values} {
    foreach value $values {
        number $caller $name $value
    }
}

proc loopmeasure::ascending {caller name values} {
    numbers $caller $name $values
    set previous -Inf
    foreach value $values {
        if {$value <= $previous} {
            error "$caller: $name is not strictly ascending at $value"
        }
        set previous $value
    }
}

# least-squares line y = a + b x
proc loopmeasure::line_fit {caller xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "$caller: a line needs two or more equal-length lists, got $count and [llength $ys]"
    }
    set mx 0.0
    set my 0.0
    foreach x $xs y $ys {
        set mx [expr {$mx + $x / double($count)}]
        set my [expr {$my + $y / double($count)}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    if {$sxx == 0} {
        error "$caller: every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Output period by position within the reference period, against the pattern that the
# static error alone would leave: every period equal except the one that ends at the
# output edge of the replaced edge, shorter by the error (own edge late is positive).
# The replaced edges are the line's own edges nearest each reference edge, and the
# output edge of each is the first that follows it. Returns the largest remaining
# deviation in seconds.
proc loopmeasure::period_pattern {outEdges refEdges replacedEdges count staticError} {
    set caller period_pattern
    if {![string is integer -strict $count] || $count < 2} {
        error "$caller: count must be an integer of 2 or more, got \"$count\""
    }
    number $caller "static error" $staticError
    ascending $caller "output edge list" $outEdges
    ascending $caller "reference edge list" $refEdges
    ascending $caller "replaced edge list" $replacedEdges
    if {[llength $refEdges] < $count + 1} {
        error "$caller: $count periods need [expr {$count + 1}] reference edges, only [llength $refEdges] given"
    }

    # the output edges of each reference period
    set starts [lrange $refEdges end-$count end]
    set first [lsearch -sorted -real -bisect $outEdges [lindex $starts 0]]
    incr first
    set last [lsearch -sorted -real -bisect $outEdges [lindex $starts end]]
    incr last
    if {$last >= [llength $outEdges]} {
        error "$caller: no output edge after the last reference edge"
    }
    set edges [lrange $outEdges $first $last]
    set per [expr {([llength $edges] - 1) / double($count)}]
    if {$per != int($per) || $per < 2} {
        error "$caller: [expr {[llength $edges] - 1}] output periods do not divide into $count reference periods"
    }
    set per [expr {int($per)}]
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        set inside 0
        foreach edge $edges {
            if {$edge >= $start && $edge < $stop} {
                incr inside
            }
        }
        if {$inside != $per} {
            error "$caller: $inside output edges in the reference period from $start s, $per expected"
        }
    }

    # position of the period that ends at the replaced edge, the same in every period
    set short {}
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        set near {}
        foreach edge $replacedEdges {
            if {$near eq {} || abs($edge - $start) < abs($near - $start)} {
                set near $edge
            }
        }
        if {$near eq {} || abs($near - $start) > 0.5 * ($stop - $start) / $per} {
            error "$caller: no replaced edge within half an output period of the reference edge at $start s"
        }
        set after [lsearch -sorted -real -bisect $edges $near]
        incr after
        set position [expr {($after - 1) % $per}]
        if {$short eq {}} {
            set short $position
        } elseif {$position != $short} {
            error "$caller: the replaced edge ends position $position at $start s and $short before"
        }
    }

    # mean period by position
    set means {}
    for {set k 0} {$k < $per} {incr k} {
        set sum 0.0
        for {set i 0} {$i < $count} {incr i} {
            set index [expr {$i * $per + $k}]
            set sum [expr {$sum + [lindex $edges [expr {$index + 1}]] - [lindex $edges $index]}]
        }
        lappend means [expr {$sum / $count}]
    }
    set mean [expr {([lindex $edges end] - [lindex $edges 0]) / ($count * $per)}]
    set free [expr {$mean + $staticError / $per}]

    set worst 0.0
    set k 0
    foreach value $means {
        set expected [expr {$k == $short ? $free - $staticError : $free}]
        set worst [expr {max($worst, abs($value - $expected))}]
        incr k
    }
    return $worst
}

# Largest difference between the model's and the transistors' error sequences, as a
# percentage of the transistors' largest error, over the windows not skipped.
proc loopmeasure::model_error {transistor model skip} {
    set caller model_error
    numbers $caller "transistor error" $transistor
    numbers $caller "model error" $model
    if {[llength $transistor] != [llength $model]} {
        error "$caller: [llength $transistor] transistor windows against [llength $model] model windows"
    }
    set largest 0.0
    set difference 0.0
    set compared 0
    set index 0
    foreach t $transistor m $model {
        if {$index ni $skip} {
            set largest [expr {max($largest, abs($t))}]
            set difference [expr {max($difference, abs($m - $t))}]
            incr compared
        }
        incr index
    }
    if {$compared == 0} {
        error "$caller: every window is skipped"
    }
    if {$largest == 0} {
        error "$caller: the transistors' error is zero in every compared window"
    }
    return [expr {100.0 * $difference / $largest}]
}

# Lock point from windows taken with the control voltage forced: the static error is
# where the pump's charge per window crosses zero, and the lock voltage is where the
# window error equals it. A loop of the wrong sign is an error.
proc loopmeasure::lock_point {levels errors charges} {
    set caller lock_point
    numbers $caller level $levels
    numbers $caller "window error" $errors
    numbers $caller charge $charges
    if {[llength $levels] != [llength $errors] || [llength $levels] != [llength $charges]} {
        error "$caller: [llength $levels] levels, [llength $errors] errors and [llength $charges] charges"
    }
    lassign [line_fit $caller $levels $errors] e0 de_dv
    lassign [line_fit $caller $errors $charges] q0 dq_de
    if {$de_dv >= 0} {
        error "$caller: the window error does not fall as the control voltage rises ($de_dv s/V)"
    }
    if {$dq_de <= 0} {
        error "$caller: the pump charge does not rise with the window error ($dq_de C/s)"
    }
    set static [expr {-$q0 / $dq_de}]
    set vlock [expr {($static - $e0) / $de_dv}]
    return [dict create vlock $vlock static_error $static de_dv $de_dv dq_de $dq_de]
}

# charge of a current over [edge - before, edge + after] for every edge, by trapezoids
proc loopmeasure::window_charges {times currents edges before after} {
    set caller window_charges
    ascending $caller "time list" $times
    numbers $caller current $currents
    numbers $caller edge $edges
    if {[llength $times] != [llength $currents] || [llength $times] < 2} {
        error "$caller: [llength $times] times against [llength $currents] currents"
    }
    set result {}
    foreach edge $edges {
        set from [expr {$edge - $before}]
        set to [expr {$edge + $after}]
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error "$caller: the window around $edge s leaves the record"
        }
        set charge 0.0
        set t0 [lindex $times 0]
        set i0 [lindex $currents 0]
        foreach t1 [lrange $times 1 end] i1 [lrange $currents 1 end] {
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            if {$b > $a} {
                set slope [expr {($i1 - $i0) / ($t1 - $t0)}]
                set ia [expr {$i0 + $slope * ($a - $t0)}]
                set ib [expr {$i0 + $slope * ($b - $t0)}]
                set charge [expr {$charge + 0.5 * ($ia + $ib) * ($b - $a)}]
            }
            set t0 $t1
            set i0 $i1
        }
        lappend result $charge
    }
    return $result
}

# Windows whose error lies more than the threshold from the static error and whose
# control-voltage step has the wrong sign. A late own edge (positive) must raise vctrl.
proc loopmeasure::wrong_sign_corrections {errors steps staticError threshold} {
    set caller wrong_sign_corrections
    numbers $caller error $errors
    numbers $caller step $steps
    number $caller "static error" $staticError
    number $caller threshold $threshold
    if {[llength $errors] != [llength $steps] || [llength $errors] == 0} {
        error "$caller: [llength $errors] errors against [llength $steps] steps"
    }
    set checked 0
    set wrong 0
    foreach e $errors step $steps {
        set offset [expr {$e - $staticError}]
        if {abs($offset) > $threshold} {
            incr checked
            if {$offset * $step <= 0} {
                incr wrong
            }
        }
    }
    return [list $wrong $checked]
}

# the edges of one list from start up to, not including, stop
proc loopmeasure::between {edges start stop} {
    set result {}
    foreach edge $edges {
        if {$edge >= $start && $edge < $stop} {
            lappend result $edge
        }
    }
    return $result
}

# the window's own fall, the first after its rise and before the next cycle
proc loopmeasure::window_fall {caller selFalls start stop} {
    set falls [between $selFalls $start $stop]
    if {[llength $falls] == 0} {
        error "$caller: sel does not fall between [format %.4e $start] and [format %.4e $stop] s"
    }
    return [lindex $falls 0]
}

proc loopmeasure::cycle_edges {caller selRises period} {
    ascending $caller "sel rise list" $selRises
    number $caller period $period
    if {$period <= 0} {
        error "$caller: period must be positive, got $period"
    }
    if {[llength $selRises] < 2} {
        error "$caller: a cycle needs two sel rises, [llength $selRises] given"
    }
}

# A cycle runs from one sel rise to the next. The mid-cycle clear is the first timeout
# rise more than 2.5 line periods after the window closes; every other rise in the cycle
# is extra. Returns the extra rises and the cycles without a clear.
proc loopmeasure::extra_timeouts {selRises selFalls timeoutRises period} {
    set caller extra_timeouts
    cycle_edges $caller $selRises $period
    ascending $caller "sel fall list" $selFalls
    ascending $caller "timeout rise list" $timeoutRises
    set extra 0
    set missing 0
    foreach start [lrange $selRises 0 end-1] stop [lrange $selRises 1 end] {
        set close [window_fall $caller $selFalls $start $stop]
        set rises [between $timeoutRises $start $stop]
        set clears [between $rises [expr {$close + 2.5 * $period}] $stop]
        if {[llength $clears] == 0} {
            incr missing
            incr extra [llength $rises]
        } else {
            incr extra [expr {[llength $rises] - 1}]
        }
    }
    return [list $extra $missing]
}

# Timing of phase_ok about the clk_div rise that samples it, per cycle from one sel rise
# to the next. The event ends at the last fall of up or dn between the sel rise and
# 2.5 line periods after the window closes. Setup runs from there to the clk_div rise,
# hold from that rise to the first fall of phase_ok after the event, both in line
# periods and negative when the order is wrong. Returns the worst setup, the worst
# hold, the cycles whose phase_ok is low at the rise, and the figures of every cycle.
proc loopmeasure::phase_ok_margins {selRises selFalls eventFalls clockRises okFalls okAtClock level period} {
    set caller phase_ok_margins
    cycle_edges $caller $selRises $period
    ascending $caller "sel fall list" $selFalls
    ascending $caller "up and dn fall list" $eventFalls
    ascending $caller "clk_div rise list" $clockRises
    ascending $caller "phase_ok fall list" $okFalls
    numbers $caller "phase_ok level" $okAtClock
    number $caller level $level
    set cycles [expr {[llength $selRises] - 1}]
    if {[llength $okAtClock] != $cycles} {
        error "$caller: [llength $okAtClock] phase_ok levels for $cycles cycles"
    }

    set setups {}
    set holds {}
    set clocks {}
    set low 0
    foreach start [lrange $selRises 0 end-1] stop [lrange $selRises 1 end] ok $okAtClock {
        set close [window_fall $caller $selFalls $start $stop]
        set events [between $eventFalls $start [expr {$close + 2.5 * $period}]]
        if {[llength $events] == 0} {
            error "$caller: no detector event in the cycle from [format %.4e $start] s"
        }
        set event [lindex $events end]
        set rises [between $clockRises $start $stop]
        if {[llength $rises] != 1} {
            error "$caller: [llength $rises] clk_div rises in the cycle from [format %.4e $start] s, 1 expected"
        }
        set clock [lindex $rises 0]
        set clears [between $okFalls [expr {$event + 1e-15}] $stop]
        if {[llength $clears] == 0} {
            error "$caller: phase_ok does not fall after the event at [format %.4e $event] s in its cycle"
        }
        lappend setups [expr {($clock - $event) / $period}]
        lappend holds [expr {([lindex $clears 0] - $clock) / $period}]
        lappend clocks $clock
        if {$ok <= $level} {
            incr low
        }
    }
    return [dict create setup [tcl::mathfunc::min {*}$setups] hold [tcl::mathfunc::min {*}$holds] \
        low $low setups $setups holds $holds clocks $clocks]
}

# Counter and detector timing of the cycles whose sel rises lie in [start, stop], from
# a wrdata table. Columns names the vectors of sel, timeout, up, dn, clk_div and phase_ok,
# all crossing the level. Fails unless exactly count cycles are found.
proc loopmeasure::counter_timing {table columns level period start stop count} {
    set caller counter_timing
    foreach name {sel timeout up dn clk_div phase_ok} {
        if {![dict exists $columns $name]} {
            error "$caller: no column given for $name"
        }
    }
    number $caller level $level
    number $caller start $start
    number $caller stop $stop
    if {![string is integer -strict $count] || $count < 1} {
        error "$caller: count must be a positive integer, got \"$count\""
    }
    set time [measure::column $table time]
    foreach name {sel timeout up dn clk_div phase_ok} {
        set wave($name) [measure::column $table [dict get $columns $name]]
        if {[llength $wave($name)] != [llength $time]} {
            error "$caller: [dict get $columns $name] has [llength $wave($name)] points against [llength $time] times"
        }
    }
    set edges {}
    foreach {name edge} {sel rise sel fall timeout rise up fall dn fall clk_div rise phase_ok fall} {
        dict set edges $name$edge [measure::crossings $time $wave($name) $level $edge]
    }
    set sel_rises [between [dict get $edges selrise] $start [expr {$stop + 1e-15}]]
    if {[llength $sel_rises] != $count + 1} {
        error "$caller: [llength $sel_rises] sel rises between $start and $stop s, [expr {$count + 1}] expected"
    }

    # the sampling edge of each cycle, for phase_ok's level there
    set clocks {}
    foreach first [lrange $sel_rises 0 end-1] next [lrange $sel_rises 1 end] {
        set rises [between [dict get $edges clk_divrise] $first $next]
        if {[llength $rises] != 1} {
            error "$caller: [llength $rises] clk_div rises in the cycle from [format %.4e $first] s, 1 expected"
        }
        lappend clocks [lindex $rises 0]
    }
    set ok_at_clock [measure::values_at $time $wave(phase_ok) $clocks]

    lassign [extra_timeouts $sel_rises [dict get $edges selfall] [dict get $edges timeoutrise] $period] extra missing
    set event_falls [lsort -real [concat [dict get $edges upfall] [dict get $edges dnfall]]]
    set margins [phase_ok_margins $sel_rises [dict get $edges selfall] $event_falls \
        [dict get $edges clk_divrise] [dict get $edges phase_okfall] $ok_at_clock $level $period]
    return [dict merge $margins [dict create extra $extra missing $missing]]
}

# shortest high or low phase of the edges from start up to stop
proc loopmeasure::shortest_phase_between {rises falls start stop} {
    set caller shortest_phase_between
    number $caller start $start
    number $caller stop $stop
    if {$stop <= $start} {
        error "$caller: window $start to $stop s is not an interval"
    }
    ascending $caller "rise list" $rises
    ascending $caller "fall list" $falls
    return [measure::shortest_phase [between $rises $start $stop] [between $falls $start $stop]]
}

# time from the latest fall before each rise from start up to stop to that rise, as {smallest
# mean largest}; the reference enable's rise after the fb fall that opens the window
proc loopmeasure::rise_after_fall {rises falls start stop} {
    set caller rise_after_fall
    number $caller start $start
    number $caller stop $stop
    if {$stop <= $start} {
        error "$caller: window $start to $stop s is not an interval"
    }
    ascending $caller "rise list" $rises
    ascending $caller "fall list" $falls
    set delays {}
    foreach rise [between $rises $start $stop] {
        set before {}
        foreach fall $falls {
            if {$fall >= $rise} {
                break
            }
            set before $fall
        }
        if {$before eq {}} {
            error "$caller: no fall before the rise at $rise s"
        }
        lappend delays [expr {$rise - $before}]
    }
    if {[llength $delays] == 0} {
        error "$caller: no rise from $start to $stop s"
    }
    set sum 0.0
    foreach delay $delays {
        set sum [expr {$sum + $delay}]
    }
    return [list [tcl::mathfunc::min {*}$delays] [expr {$sum / [llength $delays]}] \
        [tcl::mathfunc::max {*}$delays]]
}

# running integral of a sampled waveform, by trapezoids, at every sample
proc loopmeasure::running_integral {times values} {
    set sums [list 0.0]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend sums $sum
    }
    return $sums
}

# the running integral at t, between the samples either side
proc loopmeasure::integral_at {times values sums t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0 || $i >= [llength $times] - 1} {
        error "integral_at: $t s lies outside the record"
    }
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    set slope [expr {([lindex $values [expr {$i + 1}]] - $v0) / ([lindex $times [expr {$i + 1}]] - $t0)}]
    set dt [expr {$t - $t0}]
    return [expr {[lindex $sums $i] + $v0 * $dt + 0.5 * $slope * $dt * $dt}]
}

# Line periods and a waveform's mean over each, by position after the replaced edge: position 1
# is the period that starts at the line's own rise nearest each reference edge, position per the
# one that ends at the next. Averaged over the first count reference periods of refEdges.
# Returns the mean period and mean level at each position and the spread of the levels.
proc loopmeasure::by_position {lineRises refEdges count per times values} {
    set caller by_position
    if {![string is integer -strict $count] || $count < 1} {
        error "$caller: count must be a positive integer, got \"$count\""
    }
    if {![string is integer -strict $per] || $per < 2} {
        error "$caller: periods per reference period must be an integer of 2 or more, got \"$per\""
    }
    ascending $caller "line rise list" $lineRises
    ascending $caller "reference edge list" $refEdges
    ascending $caller "time list" $times
    numbers $caller value $values
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "$caller: [llength $times] times against [llength $values] values"
    }
    if {[llength $refEdges] < $count + 1} {
        error "$caller: $count reference periods need [expr {$count + 1}] edges, [llength $refEdges] given"
    }

    # the replaced edge of each reference period
    set line_period [expr {([lindex $refEdges $count] - [lindex $refEdges 0]) / double($count * $per)}]
    set starts {}
    foreach edge [lrange $refEdges 0 $count] {
        set index [lsearch -sorted -real -bisect $lineRises $edge]
        set best -1
        foreach candidate [list $index [expr {$index + 1}]] {
            if {$candidate >= 0 && $candidate < [llength $lineRises] && ($best < 0
                    || abs([lindex $lineRises $candidate] - $edge) < abs([lindex $lineRises $best] - $edge))} {
                set best $candidate
            }
        }
        if {$best < 0 || abs([lindex $lineRises $best] - $edge) > 0.5 * $line_period} {
            error "$caller: no line rise within half a line period of the reference edge at $edge s"
        }
        lappend starts $best
    }
    foreach first [lrange $starts 0 end-1] second [lrange $starts 1 end] {
        if {$second - $first != $per} {
            error "$caller: [expr {$second - $first}] line periods between the replaced edges at\
                [lindex $lineRises $first] and [lindex $lineRises $second] s, $per expected"
        }
    }
    if {[lindex $times 0] > [lindex $lineRises [lindex $starts 0]]
            || [lindex $times end] < [lindex $lineRises [lindex $starts end]]} {
        error "$caller: the waveform does not cover the reference periods"
    }

    set sums [running_integral $times $values]
    set periods {}
    set levels {}
    for {set k 1} {$k <= $per} {incr k} {
        set period 0.0
        set level 0.0
        foreach start [lrange $starts 0 end-1] {
            set from [lindex $lineRises [expr {$start + $k - 1}]]
            set to [lindex $lineRises [expr {$start + $k}]]
            set period [expr {$period + ($to - $from) / $count}]
            set mean [expr {([integral_at $times $values $sums $to] - [integral_at $times $values $sums $from]) / ($to - $from)}]
            set level [expr {$level + $mean / $count}]
        }
        lappend periods $period
        lappend levels $level
    }
    set spread [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    return [dict create periods $periods levels $levels spread $spread]
}

# Span in seconds that holds the rises a reading of periods line periods needs: one to start on
# and periods more, with one target period to spare for a deck slower than its target. At
# least floor.
proc loopmeasure::reading_span {periods target floor} {
    set caller reading_span
    if {![string is integer -strict $periods] || $periods < 1} {
        error "$caller: periods must be a positive integer, got \"$periods\""
    }
    number $caller target $target
    number $caller floor $floor
    if {$target <= 0} {
        error "$caller: the target period must be positive, got $target"
    }
    return [expr {max($floor, ($periods + 2) * $target)}]
}
