#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Every file runs in its own tclsh. A file that stops before its summary
# line counts as one failure, so that a broken file is never read as clean.
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$status && $fail == 0} {
            puts "[file tail $file]: exited with an error"
            incr failed
        }
    } else {
        puts "[file tail $file]: no summary line"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
