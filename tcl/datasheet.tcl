# Writes doc/datasheet.md from doc/datasheet.in and the results of one CI run
# Usage: tclsh tcl/datasheet.tcl TEMPLATE SIGNOFF_FOLDER RUN_NAME > doc/datasheet.md
# SIGNOFF_FOLDER holds odisweep/ and dynamic_dac_array/ as signoff run leaves them.

package require Tcl 8.6

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}

    # where each bench's figures come from
    variable sources {
        trim       "transistors"
        nine_codes "transistors"
        sweep      "transistors"
        dnl        "transistors"
        static_bias "transistors"
        array      "extracted array"
        ring       "extracted ring"
        logic      "RTL and model"
        flow       "OpenROAD flow"
    }

    # bench conditions that a row's own words leave out (the ramp is circuit::sources')
    variable conditions {
        startup "VDD ramped from 0 V in 10 ns, with IREF, the test pin and the static and trim bits rising with it"
    }
}

proc datasheet::read_file {path} {
    if {![file isfile $path]} {
        error "datasheet: $path is missing"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Rows of a limits file: name, figure, min, max, unit, about, stretch, samples, in file order
proc datasheet::limits {path} {
    set rows {}
    set row {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [dict create min {} max {} limit {} unit {} about {} stretch 0 samples 0 corners {}]
        } elseif {[string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
        } elseif {[dict size $row] && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            switch -- $key {
                name - figure - unit - about {
                    if {![regexp {^"(.*)"$} $value -> text]} {
                        error "datasheet: $path has $key = $value, not a string"
                    }
                    dict set row $key $text
                }
                min - max - samples {
                    if {![string is double -strict $value]} {
                        error "datasheet: $path has $key = $value, not a number"
                    }
                    dict set row $key $value
                }
                stretch {
                    dict set row stretch [expr {$value eq "true"}]
                }
                corners {
                    dict set row corners [regexp -all -inline {[a-z_]+} $value]
                }
            }
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "datasheet: $path has a row without a name or a figure"
        }
    }
    return $rows
}

# Values of a run: a dict from row to a list of {where value}
proc datasheet::values {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header signoff writes"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet: $path has a line that is not a value: \"$line\""
        }
        lassign $fields row where value
        dict lappend values $row [list $where $value]
    }
    return $values
}

# Four significant digits, never in exponent form
proc datasheet::number {value} {
    set text [format %.4g $value]
    if {[string match -nocase *e* $text]} {
        set text [format %.6f $value]
    }
    return $text
}

proc datasheet::limit_text {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    } elseif {$min ne ""} {
        return "at least $min"
    }
    return "at most $max"
}

# What a row judges: its own words, or for a row held at tt alone its every-corner twin's
proc datasheet::what {row rows} {
    variable conditions
    set name [dict get $row name]
    set what [dict get $row about]
    if {$what eq "" && [regexp {^(.*)_tt$} $name -> base]} {
        foreach other $rows {
            if {[dict get $other name] eq $base} {
                set what "[dict get $other about], at tt alone"
            }
        }
    }
    if {$what eq "" && $name eq "power"} {
        set what "Supply power while the sweep modulates, at tt"
    }
    if {$what eq ""} {
        error "datasheet: the row $name says nothing about what it judges"
    }
    if {[dict exists $conditions $name]} {
        append what ", [dict get $conditions $name]"
    }
    if {[dict get $row stretch]} {
        append what " (stretch, gates nothing)"
    }
    return [string map {| \\|} $what]
}

# Results table: the least, the value at tt (the mean of the samples where a row takes
# samples) and the greatest over the corners, each row with its source
proc datasheet::results {rows values} {
    variable sources
    set out "| Row | What | Limit | Unit | Least | tt | Greatest | Where the worst is | Source | Status |\n"
    append out "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        set what [what $row $rows]
        if {![dict exists $values $name]} {
            append out "| $name | $what | [limit_text $row] | [dict get $row unit] | | | | | | not measured |\n"
            continue
        }
        set pairs [dict get $values $name]
        set numbers [lmap pair $pairs {lindex $pair 1}]
        set least [tcl::mathfunc::min {*}$numbers]
        set greatest [tcl::mathfunc::max {*}$numbers]
        set typical {}
        set count 0
        set sum 0.0
        foreach pair $pairs {
            lassign $pair where value
            if {$where eq "tt" || [string match "tt sample *" $where]} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        if {$count} {
            set typical [number [expr {$sum / $count}]]
        }
        # the worst is the value nearest its limit, the greatest under a max
        set max [dict get $row max]
        set min [dict get $row min]
        set worst {}
        set margin Inf
        foreach pair $pairs {
            lassign $pair where value
            set room Inf
            if {$max ne ""} {
                set room [expr {min($room, $max - $value)}]
            }
            if {$min ne ""} {
                set room [expr {min($room, $value - $min)}]
            }
            if {$room < $margin} {
                set margin $room
                set worst $where
            }
        }
        if {![dict exists $sources $bench]} {
            error "datasheet: no source is known for the bench $bench"
        }
        set source [dict get $sources $bench]
        if {$name eq "model_agreement"} {
            set source "model against transistors"
        }
        set status [expr {$margin >= 0 ? "met" : "missed"}]
        append out [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n" $name $what \
                [limit_text $row] [dict get $row unit] [number $least] $typical [number $greatest] \
                $worst $source $status]
    }
    return $out
}

# Figures that a bench printed at one corner, as a dict
proc datasheet::figures {path} {
    set figures [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc datasheet::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "datasheet: $path has no $name"
    }
    return [dict get $figures $name]
}

# Trim table at the five corners, and a sentence on its ranges
proc datasheet::trims {folder} {
    variable corners
    set out "| Corner | Static code | Trim code | f_H (GHz) | Span (MHz) | I_TOP at f_H (uA) | V_TOP at f_H (V) | Confirming runs |\n"
    append out "|---|---|---|---|---|---|---|---|\n"
    set statics {}
    set trims {}
    set currents {}
    foreach corner $corners {
        set path [file join $folder spec trim $corner command.log]
        set figures [figures $path]
        set line [list $corner]
        foreach name {static_code trim_code f_high_ghz span_mhz i_top_ua v_top_v ring_runs} {
            lappend line [figure $figures $name $path]
        }
        append out "| [join $line { | }] |\n"
        lappend statics [lindex $line 1]
        lappend trims [lindex $line 2]
        lappend currents [lindex $line 5]
    }
    set spread [expr {[tcl::mathfunc::max {*}$currents] / [tcl::mathfunc::min {*}$currents]}]
    append out [format "\nThe static code falls between %d and %d of 0 to 63, the trim between %d and %d of\n" \
            [tcl::mathfunc::min {*}$statics] [tcl::mathfunc::max {*}$statics] \
            [tcl::mathfunc::min {*}$trims] [tcl::mathfunc::max {*}$trims]]
    append out [format "0 to 31, and I_TOP at f_H spreads by %.2f over the corners.\n" $spread]
    return $out
}

proc datasheet::document {template folder run} {
    variable here
    set root [file dirname $here]
    # every locked limits file, and the values of each configuration that runs; a block
    # without a configuration yet shows its rows as not measured
    set rows {}
    set values [dict create]
    set paths [lsort [glob -directory [file join $root signoff] *.limits.toml]]
    set main [file join $root signoff odisweep.limits.toml]
    foreach path [concat [list $main] [lsearch -all -inline -exact -not $paths $main]] {
        set name [string map {.limits.toml {}} [file tail $path]]
        lappend rows {*}[limits $path]
        if {[file isfile [file join $root signoff $name.toml]]} {
            dict for {row pairs} [values [file join $folder $name spec values.csv]] {
                dict set values $row $pairs
            }
        }
    }
    set flowLog [file join $folder odisweep spec flow tt command.log]
    set flow [figures $flowLog]
    set sweepLog [file join $folder odisweep spec sweep tt command.log]
    set sweep [figures $sweepLog]

    set text [read_file $template]
    set text [string map [list \
            @RUN@ $run \
            @RESULTS@ [results $rows $values] \
            @TRIMS@ [trims [file join $folder odisweep]] \
            @POWER_MW@ [figure $sweep power_mw $sweepLog] \
            @TOP_RING_MW@ [figure $sweep top_ring_mw $sweepLog] \
            @TOP_DYNAMIC_MW@ [figure $sweep top_dynamic_mw $sweepLog] \
            @OTHER_MW@ [figure $sweep other_power_mw $sweepLog] \
            @POWER_ESTIMATE_MW@ [figure $sweep power_with_logic_estimate_mw $sweepLog] \
            @FLOW_POWER_MW@ [figure $flow power_mw $flowLog]] $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "datasheet: $template has $placeholder, which nothing fills"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/datasheet.tcl TEMPLATE SIGNOFF_FOLDER RUN_NAME"
        exit 2
    }
    puts -nonewline [datasheet::document {*}$argv]
}
