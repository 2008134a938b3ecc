package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_table crossings phase_errors drift static_error \
        edges_per_period spur_dbc column values_at average frequency \
        shortest_phase longest_gap asserted_after largest_magnitude monotonic \
        zero_crossing pulse overlap
}

proc measure::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {double($text)}} value]} {
        return 0
    }
    return [expr {abs($value) <= 1.7976931348623157e308}]
}

proc measure::check_count {caller values count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "$caller: count must be a positive integer, got \"$count\""
    }
    if {[llength $values] < $count} {
        error "$caller: need the last $count values, only [llength $values] given"
    }
}

proc measure::check_ascending {caller name values} {
    set previous -Inf
    foreach value $values {
        if {![finite $value]} {
            error "$caller: $name holds a non-number \"$value\""
        }
        if {$value < $previous} {
            error "$caller: $name is not in ascending order at $value"
        }
        set previous $value
    }
}

# Reads the output of ngspice wrdata with wr_vecnames set. With
# wr_singlescale the header is "time name ...". Without it every vector
# brings its own time column, which must match the first one and is dropped.
# A dc sweep has the scale "v-sweep" in place of "time".
proc measure::read_table {file {scale time}} {
    if {![file exists $file]} {
        error "read_table: no such file \"$file\""
    }
    if {[catch {open $file r} channel]} {
        error "read_table: cannot open \"$file\": $channel"
    }
    set text [read $channel]
    close $channel

    set lineNumber 0
    set header {}
    set table {}
    set rows 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {$header eq {}} {
            if {[finite [lindex $fields 0]]} {
                error "read_table: \"$file\" line $lineNumber: no header line\
                    of vector names (set wr_vecnames before wrdata)"
            }
            if {[lindex $fields 0] ne $scale} {
                error "read_table: \"$file\" line $lineNumber: first column is\
                    \"[lindex $fields 0]\", expected \"$scale\""
            }
            set header $fields
            set keep {}
            set column 0
            foreach name $header {
                if {$name eq $scale && $column > 0} {
                    lappend keep 0
                } elseif {[dict exists $table $name]} {
                    error "read_table: \"$file\" line $lineNumber: vector\
                        \"$name\" appears twice"
                } else {
                    dict set table $name {}
                    lappend keep 1
                }
                incr column
            }
            continue
        }

        # data row
        if {[llength $fields] != [llength $header]} {
            error "read_table: \"$file\" line $lineNumber: [llength $fields]\
                fields, the header has [llength $header]"
        }
        foreach name $header field $fields flag $keep {
            if {![finite $field]} {
                error "read_table: \"$file\" line $lineNumber: \"$field\" in\
                    column \"$name\" is not a number"
            }
            if {$flag} {
                dict lappend table $name $field
            } elseif {$field != [lindex $fields 0]} {
                error "read_table: \"$file\" line $lineNumber: time columns\
                    disagree ($field against [lindex $fields 0])"
            }
        }
        incr rows
    }

    if {$header eq {}} {
        error "read_table: \"$file\" is empty"
    }
    if {$rows == 0} {
        error "read_table: \"$file\" has a header but no data rows"
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "column: no vector \"$name\" in the table, only [dict keys $table]"
    }
    return [dict get $table $name]
}

proc measure::crossings {times values level edge} {
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times against [llength $values]\
            values"
    }
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, got \"$edge\""
    }

    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# A reference edge with no feedback edge within the window is an error,
# because a silently skipped edge would hide a cycle slip from the caller.
# Pass only the reference edges that the feedback record covers.
proc measure::phase_errors {refEdges fbEdges window} {
    if {![finite $window] || $window <= 0} {
        error "phase_errors: window must be a positive number, got \"$window\""
    }
    check_ascending phase_errors "feedback edge list" $fbEdges
    if {[llength $fbEdges] == 0} {
        error "phase_errors: no feedback edges"
    }

    set errors {}
    foreach ref $refEdges {
        if {![finite $ref]} {
            error "phase_errors: reference edge \"$ref\" is not a number"
        }

        # nearest neighbour by bisection
        set below [lsearch -sorted -real -bisect $fbEdges $ref]
        set best {}
        foreach index [list $below [expr {$below + 1}]] {
            if {$index < 0 || $index >= [llength $fbEdges]} {
                continue
            }
            set difference [expr {[lindex $fbEdges $index] - $ref}]
            if {$best eq {} || abs($difference) < abs($best)} {
                set best $difference
            }
        }

        if {abs($best) > $window} {
            error "phase_errors: no feedback edge within $window s of the\
                reference edge at $ref s"
        }
        lappend errors $best
    }
    return $errors
}

proc measure::drift {errors count} {
    check_count drift $errors $count
    set last [lrange $errors end-[expr {$count - 1}] end]
    return [expr {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last]}]
}

proc measure::static_error {errors count} {
    check_count static_error $errors $count
    set sum 0.0
    foreach value [lrange $errors end-[expr {$count - 1}] end] {
        set sum [expr {$sum + $value}]
    }
    return [expr {abs($sum / $count)}]
}

proc measure::edges_per_period {outEdges refEdges count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "edges_per_period: count must be a positive integer, got\
            \"$count\""
    }
    if {[llength $refEdges] < $count + 1} {
        error "edges_per_period: $count periods need [expr {$count + 1}]\
            reference edges, only [llength $refEdges] given"
    }
    check_ascending edges_per_period "output edge list" $outEdges
    check_ascending edges_per_period "reference edge list" $refEdges

    set starts [lrange $refEdges end-$count end]
    set result {}
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        set first [lsearch -sorted -real -bisect $outEdges $start]
        if {$first >= 0 && [lindex $outEdges $first] == $start} {
            incr first -1
        }
        set last [lsearch -sorted -real -bisect $outEdges $stop]
        if {$last >= 0 && [lindex $outEdges $last] == $stop} {
            incr last -1
        }
        lappend result [expr {$last - $first}]
    }
    return $result
}

proc measure::spur_dbc {outEdges fRef} {
    if {![finite $fRef] || $fRef <= 0} {
        error "spur_dbc: reference frequency must be positive, got \"$fRef\""
    }
    check_ascending spur_dbc "output edge list" $outEdges
    set total [llength $outEdges]
    if {$total < 3} {
        error "spur_dbc: record too short, $total output edges"
    }

    # ratio from the mean period
    set origin [lindex $outEdges 0]
    set meanPeriod [expr {([lindex $outEdges end] - $origin) / ($total - 1)}]
    set ratio [expr {round(1.0 / ($fRef * $meanPeriod))}]
    if {$ratio < 2} {
        error "spur_dbc: output at [expr {1.0 / $meanPeriod}] Hz is not a\
            multiple of the reference at $fRef Hz"
    }
    set periods [expr {$total / $ratio}]
    if {$periods < 2} {
        error "spur_dbc: record too short, $total output edges cover less\
            than 2 reference periods of $ratio edges"
    }
    set samples [expr {$periods * $ratio}]
    set record {}
    foreach t [lrange $outEdges end-[expr {$samples - 1}] end] {
        lappend record [expr {$t - $origin}]
    }

    # Fit the slope within each edge position of the reference period and
    # pool the positions. A plain straight-line fit would tilt on any pattern
    # that repeats every reference period and bias the first sideband.
    set numerator 0.0
    set denominator 0.0
    set middle [expr {($periods - 1) / 2.0}]
    for {set position 0} {$position < $ratio} {incr position} {
        set mean 0.0
        for {set i 0} {$i < $periods} {incr i} {
            set mean [expr {$mean + [lindex $record [expr {$position + $i * $ratio}]]}]
        }
        set mean [expr {$mean / $periods}]
        for {set i 0} {$i < $periods} {incr i} {
            set t [lindex $record [expr {$position + $i * $ratio}]]
            set numerator [expr {$numerator + ($i - $middle) * $ratio * ($t - $mean)}]
            set denominator [expr {$denominator + (($i - $middle) * $ratio) ** 2}]
        }
    }
    set period [expr {$numerator / $denominator}]

    # phase error once per output period
    set sum 0.0
    for {set k 0} {$k < $samples} {incr k} {
        set sum [expr {$sum + [lindex $record $k] - $k * $period}]
    }
    set start [expr {$sum / $samples}]
    set pi [expr {acos(-1.0)}]
    set phase {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend phase [expr {2.0 * $pi * ([lindex $record $k] - $start - $k * $period) / $period}]
    }

    # sidebands at m * fRef
    set worst {}
    for {set m 1} {2 * $m <= $ratio} {incr m} {
        set re 0.0
        set im 0.0
        set k 0
        foreach value $phase {
            set angle [expr {2.0 * $pi * $m * $k / $ratio}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr k
        }
        # the bin at half the output rate is real and takes no factor of 2
        set scale [expr {2 * $m == $ratio ? 1.0 : 2.0}]
        set amplitude [expr {$scale * hypot($re, $im) / $samples}]
        # floor at -400 dBc so that a perfect edge train still gives a number
        set dbc [expr {20.0 * log10(max($amplitude / 2.0, 1e-20))}]
        if {$worst eq {} || $dbc > $worst} {
            set worst $dbc
        }
    }
    return $worst
}

proc measure::check_waveform {caller times values} {
    if {[llength $times] != [llength $values]} {
        error "$caller: [llength $times] times against [llength $values]\
            values"
    }
    if {[llength $times] < 2} {
        error "$caller: waveform has [llength $times] points, at least 2\
            needed"
    }
    check_ascending $caller "time list" $times
    foreach value $values {
        if {![finite $value]} {
            error "$caller: waveform holds a non-number \"$value\""
        }
    }
}

# index of the last point at or before t, the caller has checked the range
proc measure::point_before {times t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index >= [llength $times] - 1} {
        set index [expr {[llength $times] - 2}]
    }
    return $index
}

proc measure::interpolate {times values index t} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc measure::values_at {times values instants} {
    check_waveform values_at $times $values
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    foreach t $instants {
        if {![finite $t]} {
            error "values_at: instant \"$t\" is not a number"
        }
        if {$t < $first || $t > $last} {
            error "values_at: $t s lies outside the record, $first to $last s"
        }
        lappend result [interpolate $times $values [point_before $times $t] $t]
    }
    return $result
}

# trapezoidal mean over the window, the ends interpolated
proc measure::average {times values start stop} {
    check_waveform average $times $values
    if {![finite $start] || ![finite $stop] || $stop <= $start} {
        error "average: window \"$start\" to \"$stop\" is not an interval"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "average: window $start to $stop s lies outside the record,\
            [lindex $times 0] to [lindex $times end] s"
    }

    set first [point_before $times $start]
    set t0 $start
    set v0 [interpolate $times $values $first $start]
    set area 0.0
    for {set index [expr {$first + 1}]} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $stop} {
            break
        }
        set v1 [lindex $values $index]
        set area [expr {$area + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [interpolate $times $values [point_before $times $stop] $stop]
    set area [expr {$area + ($v0 + $v1) / 2.0 * ($stop - $t0)}]
    return [expr {$area / ($stop - $start)}]
}

proc measure::frequency {edges} {
    check_ascending frequency "edge list" $edges
    if {[llength $edges] < 2} {
        error "frequency: [llength $edges] edges, at least 2 needed"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "frequency: the edges span no time"
    }
    return [expr {([llength $edges] - 1) / $span}]
}

# Rising and falling crossings of one level must alternate. Two of a kind
# in a row mean a list from another level or signal.
proc measure::shortest_phase {rises falls} {
    check_ascending shortest_phase "rising edge list" $rises
    check_ascending shortest_phase "falling edge list" $falls
    set edges {}
    foreach t $rises {
        lappend edges [list $t rise]
    }
    foreach t $falls {
        lappend edges [list $t fall]
    }
    if {[llength $edges] < 2} {
        error "shortest_phase: [llength $edges] edges, at least 2 needed"
    }
    set edges [lsort -real -index 0 $edges]

    set shortest {}
    lassign [lindex $edges 0] previous previousKind
    foreach edge [lrange $edges 1 end] {
        lassign $edge t kind
        if {$kind eq $previousKind} {
            error "shortest_phase: two ${kind}s in a row, at $previous and $t s"
        }
        set phase [expr {$t - $previous}]
        if {$shortest eq {} || $phase < $shortest} {
            set shortest $phase
        }
        set previous $t
        set previousKind $kind
    }
    return $shortest
}

# The ends of the window count as edges, so a signal that stops before the
# end, or never starts, gives the gap to the end of the window.
proc measure::longest_gap {edges start stop} {
    if {![finite $start] || ![finite $stop] || $stop <= $start} {
        error "longest_gap: window \"$start\" to \"$stop\" is not an interval"
    }
    check_ascending longest_gap "edge list" $edges
    set previous $start
    set longest 0.0
    foreach t [concat $edges [list $stop]] {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$t - $previous > $longest} {
            set longest [expr {$t - $previous}]
        }
        set previous $t
    }
    return $longest
}

# events after which any of the signals is above the level, delay later
proc measure::asserted_after {events delay times level signals} {
    if {![finite $delay] || $delay < 0} {
        error "asserted_after: delay must be a number of 0 or more, got\
            \"$delay\""
    }
    if {![finite $level]} {
        error "asserted_after: level \"$level\" is not a number"
    }
    if {[llength $signals] == 0} {
        error "asserted_after: no signals"
    }
    check_ascending asserted_after "event list" $events
    set instants [lmap t $events {expr {$t + $delay}}]
    set flags [lrepeat [llength $events] 0]
    foreach values $signals {
        set index 0
        foreach value [values_at $times $values $instants] {
            if {$value > $level} {
                lset flags $index 1
            }
            incr index
        }
    }
    return [tcl::mathop::+ 0 {*}$flags]
}

proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "largest_magnitude: no values"
    }
    set largest 0.0
    foreach value $values {
        if {![finite $value]} {
            error "largest_magnitude: \"$value\" is not a number"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# 1 when every value is larger than the one before
proc measure::monotonic {values} {
    if {[llength $values] < 2} {
        error "monotonic: [llength $values] values, at least 2 needed"
    }
    set result 1
    set previous {}
    foreach value $values {
        if {![finite $value]} {
            error "monotonic: \"$value\" is not a number"
        }
        if {$previous ne {} && $value <= $previous} {
            set result 0
        }
        set previous $value
    }
    return $result
}

# Only crossings from below zero to zero or above count, and there must be
# exactly one, because the position of any other would be a guess.
proc measure::zero_crossing {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "zero_crossing: [llength $xs] positions against [llength $ys]\
            values"
    }
    foreach value [concat $xs $ys] {
        if {![finite $value]} {
            error "zero_crossing: \"$value\" is not a number"
        }
    }
    set found {}
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y0 < 0 && $y1 >= 0} {
            lappend found [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    if {[llength $found] != 1} {
        error "zero_crossing: the values cross zero upwards [llength $found]\
            times"
    }
    return [lindex $found 0]
}

# the rise nearest the instant and the first fall after it
proc measure::pulse {rises falls instant window} {
    set offset [lindex [phase_errors [list $instant] $rises $window] 0]
    set rise [expr {$instant + $offset}]
    check_ascending pulse "falling edge list" $falls
    foreach fall $falls {
        if {$fall > $rise} {
            return [list $rise $fall]
        }
    }
    error "pulse: no fall after the rise at $rise s"
}

# time for which every pulse is high, negative for a gap between them
proc measure::overlap {pulses} {
    if {[llength $pulses] == 0} {
        error "overlap: no pulses"
    }
    set latestRise -Inf
    set earliestFall Inf
    foreach pulse $pulses {
        if {[llength $pulse] != 2} {
            error "overlap: pulse \"$pulse\" is not a rise and a fall"
        }
        lassign $pulse rise fall
        if {![finite $rise] || ![finite $fall] || $fall <= $rise} {
            error "overlap: pulse \"$pulse\" does not fall after it rises"
        }
        set latestRise [expr {max($latestRise, $rise)}]
        set earliestFall [expr {min($earliestFall, $fall)}]
    }
    return [expr {$earliestFall - $latestRise}]
}
