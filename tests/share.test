package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl share.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] share_test_[pid]]
set runs 0

test share-1 {the first caller runs the script and leaves its value} -body {
    set runs 0
    set first [share::once [file join $scratch a] k1 3 10 {incr runs; list band 5 g 0.35}]
    list $first $runs
} -result {{own {band 5 g 0.35}} 1}

test share-2 {a later caller with the same key takes the value without running} -body {
    set runs 0
    set second [share::once [file join $scratch a] k1 3 10 {incr runs; list band 6}]
    list $second $runs
} -result {{shared {band 5 g 0.35}} 0}

test share-3 {another key runs again} -body {
    set runs 0
    list [share::once [file join $scratch a] k2 3 10 {incr runs; list 7}] $runs
} -result {{own 7} 1}

test share-4 {a failed first caller fails, and a later one runs its own} -body {
    set folder [file join $scratch b]
    set caught [catch {share::once $folder k1 3 10 {error "fit failed"}} message]
    set runs 0
    list $caught $message [share::once $folder k1 3 10 {incr runs; list 1 2}] $runs
} -result {1 {fit failed} {own {1 2}} 1}

test share-5 {a lock with no value after every poll runs its own} -body {
    set folder [file join $scratch c]
    file mkdir $folder
    close [open [file join $folder k1.lock] w]
    set runs 0
    list [share::once $folder k1 2 5 {incr runs; list 3}] $runs
} -result {{own 3} 1}

test share-6 {a value that is not a list fails} -body {
    set folder [file join $scratch d]
    file mkdir $folder
    close [open [file join $folder k1.lock] w]
    set channel [open [file join $folder k1.result] w]
    puts -nonewline $channel "\{unbalanced"
    close $channel
    share::once $folder k1 2 5 {list 3}
} -returnCodes error -match glob -result {*is not a Tcl list}

test share-7 {keys leave comment lines out and follow every other input} -body {
    set folder [file join $scratch e]
    file mkdir $folder
    foreach {name text} {one "* The cells of bench loop\nm1 a b c d nfet\n" \
            two "* The cells of bench step\nm1 a b c d nfet\n" \
            three "* The cells of bench step\nm1 a b c d pfet\n"} {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set a [share::key [list file [file join $folder one]] {value 31}]
    set b [share::key [list file [file join $folder two]] {value 31}]
    set c [share::key [list file [file join $folder three]] {value 31}]
    set d [share::key [list file [file join $folder two]] {value 28}]
    list [expr {$a eq $b}] [expr {$a eq $c}] [expr {$b eq $d}] [string length $a]
} -result {1 0 0 32}

test share-8 {a missing input file fails} -body {
    share::key [list file [file join $scratch none.spice]]
} -returnCodes error -match glob -result {*no such file*}

file delete -force $scratch
cleanupTests
