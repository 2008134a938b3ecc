namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Runs the jitter estimate at the corner of the fitted parameters. The fit's folder holds the
# standard cells that the netlist lacks. Returns the printed figures as a dict.
proc noise::budget {folder params args} {
    variable root
    set options [dict merge [dict create -header {} -netlist {} -cells {}] $args]
    foreach {option variable} {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST} {
        if {[dict get $options $option] eq {}} {
            if {![info exists ::env($variable)]} {
                error "noise::budget: $variable is not set"
            }
            dict set options $option $::env($variable)
        }
    }
    set cells [dict get $options -cells]
    if {$cells eq {}} {
        set cells [file join $folder fit standard_cells.spice]
    }
    set arguments {}
    foreach name {band vctrl_lock g cloop trst kt_lock} {
        if {![dict exists $params $name]} {
            error "noise::budget: the parameter dict has no $name"
        }
        lappend arguments $name=[dict get $params $name]
    }
    set work [file join $folder noise]
    if {[catch {exec python3 [file join $root noise budget.py] --header [dict get $options -header] \
            --netlist [dict get $options -netlist] --cells $cells --work $work {*}$arguments 2>@1} output]} {
        error "noise::budget: the budget failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z_0-9]*) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "noise::budget: $name is not a number: \"$value\""
            }
            dict set figures $name $value
        }
    }
    if {![dict exists $figures jitter_ps]} {
        error "noise::budget: the budget printed no jitter_ps"
    }
    return $figures
}
