# usage: tclsh tcl/plot_lock.tcl WAVE PNG
source [file join [file dirname [info script]] measure.tcl]

lassign $argv wave_path png_path
if {$png_path eq ""} {
    puts stderr "usage: tclsh tcl/plot_lock.tcl WAVE PNG"
    exit 1
}
set table [measure::read_table $wave_path]
set time [dict get $table time]
set vctrl [dict get $table v(xtop.vctrl)]
set threshold 0.8
set ref_edges [measure::crossings $time [dict get $table v(xtop.xline.ref_vreg)] $threshold rise]
set fb_edges [measure::crossings $time [dict get $table v(xtop.fb)] $threshold rise]
set errors [measure::phase_errors [lrange $ref_edges 1 end] $fb_edges 600e-12]

# control voltage, thinned to about 2000 points
set data_dir [file dirname [file normalize $png_path]]
set vctrl_path [file join [pwd] build plot_vctrl.dat]
set error_path [file join [pwd] build plot_error.dat]
file mkdir build
set channel [open $vctrl_path w]
set stride [expr {max(1, [llength $time] / 2000)}]
for {set index 0} {$index < [llength $time]} {incr index $stride} {
    puts $channel "[expr {[lindex $time $index] * 1e6}] [lindex $vctrl $index]"
}
close $channel

# phase error at each window
set channel [open $error_path w]
foreach edge [lrange $ref_edges 1 end] error $errors {
    if {$error ne ""} {
        puts $channel "[expr {$edge * 1e6}] [expr {$error * 1e12}]"
    }
}
close $channel

set script [string map [list @PNG@ $png_path @V@ $vctrl_path @E@ $error_path] {
set terminal pngcairo size 800,560 font ",10"
set output "@PNG@"
set multiplot layout 2,1
set grid
set ylabel "V_{ctrl} (V)"
set format x ""
plot "@V@" using 1:2 with lines lw 1.5 title "control voltage"
set format x "%g"
set xlabel "time (us)"
set ylabel "phase error (ps)"
plot "@E@" using 1:2 with linespoints pt 7 ps 0.6 title "line's own edge minus reference edge, at the mux"
unset multiplot
}]
set channel [open "|gnuplot" w]
puts $channel $script
close $channel
