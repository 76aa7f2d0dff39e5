# Figures of the block benches at the crossed corners

package require Tcl 8.6
package provide crossed 1.0

source [file join [file dirname [file normalize [info script]]] meter.tcl]

namespace eval crossed {}

# Every "name = value" line of a run log, the last value of a name kept
proc crossed::figures {log} {
    if {![file isfile $log]} {
        error "crossed: no log at $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    if {![dict size $result]} {
        error "crossed: $log holds no figures"
    }
    return $result
}

proc crossed::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "crossed: figure $name is missing"
    }
    set value [dict get $figures $name]
    if {![meter::is_number $value]} {
        error "crossed: figure $name reads \"$value\", not a number"
    }
    return $value
}
