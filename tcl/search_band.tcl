# Band taken by the sequencer's SEARCH, from the line's band frequencies at the preset level.
# The RTL runs in Icarus, so no copy of the search rule is kept here.

namespace eval search_band {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # one count in 64, and the line bench against the deck
    variable count_step [expr {1.0 / 64.0}]
    variable bench_error 0.01
}

proc search_band::compile {work} {
    variable root
    file mkdir $work
    set vvp [file join $work search_band.vvp]
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    lappend sources [file join $root tcl search_band.sv]
    if {[catch {exec iverilog -g2012 -s search_band -o $vvp {*}$sources 2>@1} message]} {
        error "search_band: iverilog failed: $message"
    }
    return $vvp
}

proc search_band::check {frequencies n} {
    if {[llength $frequencies] != 8} {
        error "search_band: [llength $frequencies] band frequencies, 8 needed"
    }
    foreach f $frequencies {
        if {![string is double -strict $f] || $f != $f || $f <= 0 || $f > 1e5} {
            error "search_band: band frequency \"$f\" is not a positive number of MHz"
        }
    }
    if {![string is integer -strict $n] || $n < 28 || $n > 31} {
        error "search_band: N = \"$n\" lies outside 28 to 31"
    }
}

# band and end state of one search, frequencies in MHz scaled by scale
proc search_band::run {vvp frequencies n {scale 1.0}} {
    check $frequencies $n
    set arguments [list +n=$n]
    set k 0
    foreach f $frequencies {
        lappend arguments [format "+f%d=%.6f" $k [expr {$f * $scale}]]
        incr k
    }
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} {
        error "search_band: vvp failed: $output"
    }
    if {[regexp -line {^error: (.*)$} $output -> message]} {
        error "search_band: $message"
    }
    if {![regexp -line {^band = ([0-7])$} $output -> band]
            || ![regexp -line {^state = (FINE|FAILED)$} $output -> state]} {
        error "search_band: no band from the search: $output"
    }
    return [dict create band $band state $state]
}

# The search at the measured frequencies, one count up and down, and 1 % up and down.
# Returns each run's band and state, and the bands taken.
proc search_band::spread {vvp frequencies n} {
    variable count_step
    variable bench_error
    set result [dict create]
    set bands {}
    foreach {name scale} [list nominal 1.0 count_high [expr {1.0 + $count_step}] \
            count_low [expr {1.0 - $count_step}] fast [expr {1.0 + $bench_error}] \
            slow [expr {1.0 - $bench_error}]] {
        set run [run $vvp $frequencies $n $scale]
        dict set result $name $run
        if {[dict get $run state] eq "FINE"} {
            lappend bands [dict get $run band]
        }
    }
    dict set result bands [lsort -integer -unique $bands]
    return $result
}

# command line: N and the eight frequencies in MHz, band 0 first
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 9} {
        puts stderr "usage: tclsh search_band.tcl N f0 f1 f2 f3 f4 f5 f6 f7 (MHz at the preset level)"
        exit 2
    }
    set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] search_band[pid]]
    if {[catch {
        set vvp [search_band::compile $work]
        set spread [search_band::spread $vvp [lrange $argv 1 end] [lindex $argv 0]]
    } message]} {
        file delete -force $work
        puts stderr $message
        exit 1
    }
    file delete -force $work
    foreach name {nominal count_high count_low fast slow} {
        set run [dict get $spread $name]
        puts "$name: band [dict get $run band], [dict get $run state]"
    }
    puts "band = [dict get $spread nominal band]"
    puts "bands = [join [dict get $spread bands] { }]"
}
