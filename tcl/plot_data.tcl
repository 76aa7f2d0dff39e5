# Reading run folders for the plots, and running gnuplot

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] meter.tcl]

namespace eval plotdata {
    # the corners of the locked limits, in plotting order
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
}

proc plotdata::read_file {path} {
    if {![file isfile $path]} {
        error "plot: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Value of the line "NAME = VALUE" in a bench log. It must be there exactly once and be a
# number.
proc plotdata::log_value {path name} {
    set found {}
    foreach line [split [read_file $path] \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)\\s*$" $line -> value]} {
            if {$found ne ""} {
                error "plot: $path gives $name twice"
            }
            if {![meter::is_number $value]} {
                error "plot: $path has \"[string trim $line]\", not a number"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        error "plot: $path has no line \"$name = ...\""
    }
    return $found
}

# Rows of a file of COUNT numbers a line, blank lines skipped. Every other line fails.
proc plotdata::read_rows {path count} {
    set rows {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != $count} {
            error "plot: $path line $number is not $count numbers: \"[string trim $line]\""
        }
        foreach value $line {
            if {![meter::is_number $value]} {
                error "plot: $path line $number has \"$value\" for a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "plot: $path holds no rows"
    }
    return $rows
}

# Rows "code value" that hold every code from 0 to LAST once, in order
proc plotdata::read_codes {path last} {
    set rows [read_rows $path 2]
    set code 0
    foreach row $rows {
        if {[lindex $row 0] != $code || ![string is integer -strict [lindex $row 0]]} {
            error "plot: $path has code [lindex $row 0] where $code is due"
        }
        incr code
    }
    if {$code != $last + 1} {
        error "plot: $path ends at code [expr {$code - 1}], not $last"
    }
    return $rows
}

proc plotdata::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Folder for a plot's data and script while it is drawn
proc plotdata::scratch {} {
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        return $::env(TMPDIR)
    }
    return /tmp
}

# Runs a gnuplot script, kept in FOLDER, that writes IMAGE, which must then exist
proc plotdata::gnuplot {script image folder} {
    file delete $image
    file mkdir $folder
    set path [file join $folder [file rootname [file tail $image]].gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "plot: gnuplot failed on $path: $message"
    }
    if {![file isfile $image] || [file size $image] == 0} {
        error "plot: gnuplot wrote no $image"
    }
}
