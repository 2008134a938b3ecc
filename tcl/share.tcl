package require md5

namespace eval share {}

# A key for one computation: the md5 of its inputs, each a file's text or a value. Comment lines
# of a netlist ("* The cells of bench loop") are left out, so the benches of one run agree.
proc share::key {args} {
    set text ""
    foreach item $args {
        lassign $item kind value
        switch -- $kind {
            file {
                set channel [open $value]
                set body [read $channel]
                close $channel
                foreach line [split $body \n] {
                    if {![string match {\**} [string trimleft $line]]} {
                        append text $line \n
                    }
                }
            }
            value {
                append text $value \n
            }
            default {
                error "share::key: input kind must be file or value, not '$kind'"
            }
        }
        append text \x00
    }
    return [string tolower [md5::md5 -hex $text]]
}

proc share::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs script once among the benches of one run that ask with the same key in the same folder.
# The first to ask takes the key's lock, runs script in its caller's scope and leaves the value,
# a Tcl list, as key.result; the others wait for that value, looking for it at most polls times
# interval_ms apart, and run script themselves if the first failed or has not finished by then.
# Returns {own value} or {shared value}.
proc share::once {folder key polls interval_ms script} {
    file mkdir $folder
    set base [file join $folder $key]
    if {![catch {open $base.lock {WRONLY CREAT EXCL}} channel]} {
        puts $channel [pid]
        close $channel
        if {[catch {uplevel 1 $script} value options]} {
            write $base.failed $value
            return -options $options $value
        }
        if {![string is list $value]} {
            write $base.failed "not a list: $value"
            error "share::once: the value is not a Tcl list"
        }
        write $base.part $value
        file rename -force $base.part $base.result
        return [list own $value]
    }
    for {set poll 0} {$poll < $polls} {incr poll} {
        if {[file exists $base.result]} {
            set channel [open $base.result]
            set value [read $channel]
            close $channel
            if {![string is list $value] || [llength $value] == 0} {
                error "share::once: $base.result is not a Tcl list"
            }
            return [list shared $value]
        }
        if {[file exists $base.failed]} {
            break
        }
        after $interval_ms
    }
    return [list own [uplevel 1 $script]]
}
