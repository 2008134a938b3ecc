namespace eval compliance {}

# Level at which a swept value first leaves lower to upper, scanning from start toward the high
# or low end of the sweep, interpolated between the two points either side. The value at start
# must lie inside, and a value that never leaves within the sweep is an error.
proc compliance::edge {volts values start side lower upper} {
    if {[llength $volts] < 3 || [llength $volts] != [llength $values]} {
        error "compliance::edge: [llength $volts] levels and [llength $values] values"
    }
    foreach v $volts x $values {
        if {![string is double -strict $v] || ![string is double -strict $x] || $x != $x} {
            error "compliance::edge: \"$v\" or \"$x\" is not a number"
        }
    }
    foreach previous [lrange $volts 0 end-1] next [lrange $volts 1 end] {
        if {$next <= $previous} {
            error "compliance::edge: the levels do not rise"
        }
    }
    if {$side ni {high low}} {
        error "compliance::edge: side must be high or low, not \"$side\""
    }
    if {$start < [lindex $volts 0] || $start > [lindex $volts end]} {
        error "compliance::edge: $start V lies outside the sweep"
    }
    set inside [at $volts $values $start]
    if {$inside < $lower || $inside > $upper} {
        error "compliance::edge: the value at $start V is $inside, outside $lower to $upper"
    }

    # points from start outward
    set order [lsort -real -indices $volts]
    if {$side eq "low"} {
        set order [lreverse $order]
    }
    set last_v $start
    set last_x $inside
    foreach index $order {
        set v [lindex $volts $index]
        if {($side eq "high" && $v <= $start) || ($side eq "low" && $v >= $start)} {
            continue
        }
        set x [lindex $values $index]
        foreach bound [list $lower $upper] {
            if {($x - $bound) * ($last_x - $bound) < 0 || ($x == $bound && $last_x != $bound)} {
                return [expr {$last_v + ($v - $last_v) * ($bound - $last_x) / ($x - $last_x)}]
            }
        }
        set last_v $v
        set last_x $x
    }
    error "compliance::edge: the value stays within $lower to $upper to the $side end of the sweep"
}

# value at level v, linear between the points either side
proc compliance::at {volts values v} {
    set below 0
    for {set i 1} {$i < [llength $volts] - 1 && [lindex $volts $i] < $v} {incr i} {
        set below $i
    }
    set v0 [lindex $volts $below]
    set v1 [lindex $volts [expr {$below + 1}]]
    set x0 [lindex $values $below]
    set x1 [lindex $values [expr {$below + 1}]]
    return [expr {$x0 + ($x1 - $x0) * ($v - $v0) / ($v1 - $v0)}]
}

# Compliance ends of the pump from four currents swept over the control node, each positive as
# it flows: main up and down, trickle up and down. A source stops where its current, taken
# against the main current of the other sign at the same level, falls to fraction of that
# ratio at mid. The other main current stands in for the reference, which follows vctrl, and has
# its full headroom at that end. The match range is where the main currents differ by less than match of their mean.
proc compliance::ends {volts up dn trickle_up trickle_dn mid {fraction 0.9} {match 0.01}} {
    foreach name {up dn trickle_up trickle_dn} {
        if {[llength [set $name]] != [llength $volts]} {
            error "compliance::ends: [llength [set $name]] values of $name for [llength $volts] levels"
        }
        foreach x [set $name] {
            if {![string is double -strict $x] || $x != $x} {
                error "compliance::ends: $name holds \"$x\""
            }
        }
    }
    set result [dict create]
    foreach {key numerator denominator side} [list \
            pump_high $up $dn high pump_low $dn $up low \
            trickle_high $trickle_up $dn high trickle_low $trickle_dn $up low] {
        set half [half $volts $mid $side]
        set ratio [ratios $key [lmap i $half {lindex $numerator $i}] [lmap i $half {lindex $denominator $i}]]
        set levels [lmap i $half {lindex $volts $i}]
        set nominal [at $levels $ratio $mid]
        if {$nominal <= 0} {
            error "compliance::ends: $key has a ratio of $nominal at $mid V"
        }
        set relative [lmap r $ratio {expr {$r / $nominal}}]
        dict set result $key [edge $levels $relative $mid $side $fraction 1e300]
    }
    foreach side {low high} {
        set half [half $volts $mid $side]
        set balance [lmap i $half {
            set a [lindex $up $i]
            set b [lindex $dn $i]
            expr {2.0 * ($a - $b) / ($a + $b)}
        }]
        dict set result match_$side [edge [lmap i $half {lindex $volts $i}] $balance $mid $side \
            [expr {-$match}] $match]
    }
    return $result
}

# indices of the levels from 0.1 V short of mid to the end of the given side
proc compliance::half {volts mid side} {
    set indices {}
    set i 0
    foreach v $volts {
        if {($side eq "high" && $v >= $mid - 0.1) || ($side eq "low" && $v <= $mid + 0.1)} {
            lappend indices $i
        }
        incr i
    }
    return $indices
}

proc compliance::ratios {key numerator denominator} {
    lmap a $numerator b $denominator {
        if {$b <= 0} {
            error "compliance::ends: the main current that $key is taken against is $b A, so no ratio can be taken"
        }
        expr {$a / $b}
    }
}

# Match range from the current with both main switches on, which is up minus down, as in the
# detector's reset overlap. There the idle switch of each side sits at the dummy level, near
# vctrl, so its leakage does not enter as it does with one side on and the other side's source
# node pulled to a rail. The range is where the difference stays within match of the mean of
# the single-sided currents.
proc compliance::overlap_match {volts up dn both mid {match 0.01}} {
    foreach name {up dn both} {
        if {[llength [set $name]] != [llength $volts]} {
            error "compliance::overlap_match: [llength [set $name]] values of $name for [llength $volts] levels"
        }
        foreach x [set $name] {
            if {![string is double -strict $x] || $x != $x} {
                error "compliance::overlap_match: $name holds \"$x\""
            }
        }
    }
    set result [dict create]
    foreach side {low high} {
        set half [half $volts $mid $side]
        set balance [lmap i $half {
            set mean [expr {0.5 * ([lindex $up $i] + [lindex $dn $i])}]
            if {$mean <= 0} {
                error "compliance::overlap_match: the mean main current at [lindex $volts $i] V is $mean A"
            }
            expr {[lindex $both $i] / $mean}
        }]
        dict set result match_$side [edge [lmap i $half {lindex $volts $i}] $balance $mid $side \
            [expr {-$match}] $match]
    }
    return $result
}
