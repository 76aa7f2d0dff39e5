# Logic benches in Icarus: their runs and their figures

package require Tcl 8.6

namespace eval logic {}

proc logic::require {args} {
    foreach image $args {
        if {![file isfile $image]} {
            error "logic: $image is missing, build it with make rtl"
        }
    }
}

# Output of one vvp run. A run that exits non-zero or reports an error or a fatal
# message fails, because its figures cannot be trusted.
proc logic::run {image args} {
    require $image
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        error "logic: vvp failed on [file tail $image]: $output"
    }
    if {[regexp -nocase {fatal|error} $output]} {
        error "logic: vvp reported a failure on [file tail $image]: $output"
    }
    return $output
}

# Count printed as exactly one line "NAME = N"
proc logic::figure {output name} {
    set values {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![regexp "^$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
            error "logic: garbled figure line \"$line\""
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "logic: no line \"$name = N\" in the output"
    }
    if {[llength $values] > 1} {
        error "logic: $name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# Lines other than figures, which are printed once they are read
proc logic::notes {output} {
    lsearch -all -inline -not -regexp [split [string trimright $output \n] \n] {^\s*\w+\s*=}
}
