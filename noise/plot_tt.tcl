#!/usr/bin/env tclsh
# usage: tclsh noise/plot_tt.tcl output.png

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
source [file join $root noise budget.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh noise/plot_tt.tcl output.png"
    exit 2
}
set target [lindex $argv 0]
set folder [file join $root build noise_tt]
file mkdir $folder

# typical corner as the sign-off header writes it, and every cell
set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set text "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
              models_bjt models_diodes models_resistors models_capacitors} {
    append text ".include $pdk/continuous/$name.spice\n"
}
foreach name {corners/tt corners/tt/specialized_cells rescap/res_typical__cap_typical
              rescap/res_typical__cap_typical__lin} {
    append text ".include $pdk/$name.spice\n"
}
append text ".option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.8\n.param vreg=1.6\n"
write_file [file join $folder header.spice] $text
set text ""
foreach cell {bias ldo delay_line prescaler counter pfd charge_pump loop_cap refbuf clock_switch output_buffer} {
    set channel [open [file join $root cells $cell.spice]]
    append text [read $channel] "\n"
    close $channel
}
write_file [file join $folder netlist.spice] $text

set files [list -header [file join $folder header.spice] -netlist [file join $folder netlist.spice]]
set params [fit::corner $folder {*}$files]
set figures [noise::budget $folder $params {*}$files]
foreach name [lsort [dict keys $figures]] {
    puts "$name = [dict get $figures $name]"
}
exec python3 [file join $root noise plot.py] [file join $folder noise phase_noise.csv] $target \
    "Arete-Tick phase noise by source, estimate, tt, N = 31, band [dict get $params band]"
