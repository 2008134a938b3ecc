package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl search_band.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] search_band_test[pid]]
set vvp [search_band::compile $work]

# band frequencies in MHz from counts over 64 reference cycles at N
proc from_counts {counts n} {
    lmap count $counts {expr {$count * $n * 25.0 / 64.0}}
}

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

# bands 1.16 apart around the counts named
set apart {38.7 44.9 52.1 60.2 69.8 81.0 94.0 109.0}

# Band 3 counts 61 and band 4 counts 70.8: 61 + 70.8 is 130 or more, so 61 lies nearer 65.
test search_band-1.1 {slow band nearer 65 is kept} -body {
    search_band::run $vvp [from_counts {40 46 53 61.0 70.8 82 95 110} 31] 31
} -result {band 3 state FINE}

# Band 3 counts 58 and band 4 67.3: 58 lies below the window, so band 4 is taken.
test search_band-1.2 {fast band taken when the slow one is below the window} -body {
    search_band::run $vvp [from_counts {38 44 51 58.0 67.3 78 90 104} 31] 31
} -result {band 4 state FINE}

# the same pair of bands, nearer 65 from above and from below
test search_band-1.3 {fast band nearer 65} -body {
    dict get [search_band::run $vvp [from_counts {40 46 53 60.5 66.5 80 93 108} 31] 31] band
} -result 4

test search_band-1.4 {slow band nearer 65} -body {
    dict get [search_band::run $vvp [from_counts {40 46 53 62.0 70.0 80 93 108} 31] 31] band
} -result 3

# Counts scale by 31 / 28 at N = 28: band 3 then reads 70 and band 2 62, which lies nearer 65.
test search_band-1.5 {N moves the band} -body {
    set frequencies [from_counts {40 46 56.0 63.2 73.0 85 98 113} 31]
    list [dict get [search_band::run $vvp $frequencies 31] band] \
        [dict get [search_band::run $vvp $frequencies 28] band]
} -result {3 2}

test search_band-1.6 {no band within the window fails} -body {
    search_band::run $vvp [from_counts {30 32 34 36 38 40 42 44} 31] 31
} -result {band 7 state FAILED}

# On the boundary of the sum rule both bands come out of the spread.
test search_band-2.1 {spread on the boundary takes both bands} -body {
    set spread [search_band::spread $vvp [from_counts $apart 31] 31]
    list [dict get $spread bands] [dict get $spread count_high band] [dict get $spread count_low band]
} -result {{3 4} 3 4}

test search_band-2.2 {spread away from the boundary takes one band} -body {
    dict get [search_band::spread $vvp [from_counts {40 46 53 63.0 75.0 87 100 115} 31] 31] bands
} -result 3

# missing and garbled input
test search_band-3.1 {seven frequencies} -body {
    message {search_band::run $vvp {500 580 673 780 905 1050 1218} 31}
} -result {search_band: 7 band frequencies, 8 needed}

test search_band-3.2 {frequency not a number} -body {
    message {search_band::run $vvp {500 580 x 780 905 1050 1218 1413} 31}
} -result {search_band: band frequency "x" is not a positive number of MHz}

test search_band-3.3 {negative frequency} -body {
    message {search_band::run $vvp {500 580 -673 780 905 1050 1218 1413} 31}
} -result {search_band: band frequency "-673" is not a positive number of MHz}

test search_band-3.4 {N outside 28 to 31} -body {
    message {search_band::run $vvp {500 580 673 780 905 1050 1218 1413} 32}
} -result {search_band: N = "32" lies outside 28 to 31}

test search_band-3.5 {no simulation} -body {
    message {search_band::run [file join $work missing.vvp] {500 580 673 780 905 1050 1218 1413} 31}
} -match glob -result {search_band: vvp failed: *}

file delete -force $work
cleanupTests
