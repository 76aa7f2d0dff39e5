# Writes doc/time_step.md from the logs that `make time-step` leaves
# Usage: tclsh tcl/time_step_table.tcl RUN_FOLDER > doc/time_step.md

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] circuit.tcl]

namespace eval time_step {
    variable limit 2e6
    variable option_text {base "reltol 1e-4" reltol3 "reltol 1e-3" klu "reltol 1e-4, KLU"}
}

# name = number lines of a log
proc time_step::figures {path} {
    if {![file isfile $path]} {
        error "time_step: no log at $path"
    }
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} [circuit::read_file $path]] {
        if {[string is double -strict $value]} {
            dict set result $name $value
        }
    }
    dict set result path $path
    return $result
}

proc time_step::label {method step variant} {
    return "${method}_[string map {. p} [format %g $step]]p_$variant"
}

proc time_step::value {figures name} {
    if {![dict exists $figures $name]} {
        error "time_step: [dict get $figures path] has no $name"
    }
    return [dict get $figures $name]
}

# Frequency error in Hz against the same method at a quarter of the step with
# reltol 1e-4, or nothing where that run is missing
proc time_step::quarter_error {figures method step variant} {
    set reference f_mhz_[label $method [expr {$step / 4.0}] base]
    if {![dict exists $figures $reference]} {
        return {}
    }
    return [expr {([value $figures f_mhz_[label $method $step $variant]] \
            - [value $figures $reference]) * 1e6}]
}

# Mean over the corners of KIND against gear at 4 ps
proc time_step::relative {ring kind row} {
    set sum 0.0
    dict for {corner figures} $ring {
        set sum [expr {$sum + [value $figures ${kind}_[label {*}$row]] \
                / [value $figures ${kind}_[label gear 4 base]]}]
    }
    return [expr {$sum / [dict size $ring]}]
}

# The cheapest of ROWS, by mean CPU time, at reltol 1e-4 without KLU, whose error lies
# within the limit at every corner of RING
proc time_step::choose {ring rows} {
    variable limit
    set chosen {}
    set cost {}
    foreach row $rows {
        lassign $row method step variant
        if {$variant ne "base"} {
            continue
        }
        set fits 1
        dict for {corner figures} $ring {
            set error [quarter_error $figures $method $step $variant]
            if {$error eq "" || abs($error) > $limit} {
                set fits 0
            }
        }
        if {!$fits} {
            continue
        }
        set rowCost [relative $ring cpu_s_per_ns $row]
        if {$chosen eq "" || $rowCost < $cost} {
            set chosen $row
            set cost $rowCost
        }
    }
    if {$chosen eq ""} {
        error "time_step: no setting lies within [expr {$limit / 1e6}] MHz of its quarter step at every corner"
    }
    return $chosen
}

# Longest start and step settle of each process over its corners, in ns, each with the
# corner that gave it, and the corners measured
proc time_step::longest_settles {settle} {
    set longest [dict create]
    dict for {corner figures} $settle {
        set process [lindex [split $corner _] 0]
        if {![dict exists $longest $process]} {
            dict set longest $process [dict create corners {}]
        }
        dict set longest $process corners [concat [dict get $longest $process corners] $corner]
        foreach {name figure} {start start_settle_ns step step_settle_ns} {
            set value [value $figures $figure]
            if {![dict exists $longest $process $name] || [lindex [dict get $longest $process $name] 0] < $value} {
                dict set longest $process $name [list $value $corner]
            }
        }
    }
    return $longest
}

# The settles that tcl/circuit.tcl gives each process must cover the longest measured
proc time_step::check_settles {longest} {
    dict for {process found} $longest {
        lassign [circuit::settles_of $process] startSettle stepSettle
        foreach name {start step} {
            set given [expr {[set ${name}Settle] * 1e9}]
            lassign [dict get $found $name] needed corner
            if {$given < $needed} {
                error "time_step: the $name settle of $process runs is $given ns, $corner needs $needed ns"
            }
        }
    }
}

proc time_step::settle_table {longest} {
    set out "| Process | Measured at | Start settle (ns) | Longest start (ns) | Step settle (ns) | Longest step (ns) |\n"
    append out "|---|---|---|---|---|---|\n"
    dict for {process found} $longest {
        lassign [circuit::settles_of $process] startSettle stepSettle
        lassign [dict get $found start] start startCorner
        lassign [dict get $found step] step stepCorner
        append out [format "| %s | %s | %.2f | %.2f (%s) | %.2f | %.2f (%s) |\n" $process \
                [join [dict get $found corners] {, }] [expr {$startSettle * 1e9}] $start $startCorner \
                [expr {$stepSettle * 1e9}] $step $stepCorner]
    }
    lassign [circuit::settles_of {}] startSettle stepSettle
    append out [format "| any other | none | %.2f | | %.2f | |\n" [expr {$startSettle * 1e9}] [expr {$stepSettle * 1e9}]]
    return $out
}

proc time_step::step_text {step} {
    return "[string trimright [string trimright [format %.3f $step] 0] .] ps"
}

proc time_step::document {folder} {
    variable limit
    variable option_text
    set ringCorners {tt ss_cold ff_hot}
    set allCorners {tt ss_cold ss_hot ff_cold ff_hot}

    # Ring runs
    set ring [dict create]
    foreach corner $ringCorners {
        dict set ring $corner [figures [file join $folder ring spec time_step $corner command.log]]
    }
    set rows {}
    foreach method {gear trap} {
        foreach step {0.5 0.75 1 2 3 4} {
            foreach variant {base reltol3 klu} {
                if {[dict exists [dict get $ring tt] f_mhz_[label $method $step $variant]]} {
                    lappend rows [list $method $step $variant]
                }
            }
        }
    }
    set chosen [choose $ring $rows]
    lassign $chosen method step

    # The decks must use the setting chosen here
    if {$circuit::method ne $method || abs($circuit::max_step * 1e12 - $step) > 1e-6} {
        error "time_step: tcl/circuit.tcl uses $circuit::method at\
                [step_text [expr {$circuit::max_step * 1e12}]], the table chooses $method at [step_text $step]"
    }

    # Whole circuit at tt
    set whole [figures [file join $folder whole spec whole_step tt command.log]]

    # Logic through d_cosim at every corner
    set dds {}
    foreach corner $allCorners {
        set path [file join $folder dds spec dds_block $corner run.log]
        if {![file isfile $path]} {
            error "time_step: no log at $path"
        }
        if {[regexp -nocase -line {^.*(timestep too small|error).*$} [circuit::read_file $path] line]} {
            error "time_step: dds_block at $corner: $line"
        }
        set figures [figures $path]
        set codes [lmap index {0 1 2 3 4 5 6 7 8} {expr {round([value $figures code_$index])}}]
        if {$codes ne {0 16 32 48 63 47 31 15 0}} {
            error "time_step: dds_block at $corner gave codes $codes"
        }
        lappend dds $corner [value $figures delay_rise_ps] [value $figures delay_fall_ps]
    }

    # Settling, which the calibration settles of each process must cover
    set settle [dict create]
    foreach corner $allCorners {
        dict set settle $corner [figures [file join $folder settle spec settle $corner command.log]]
    }
    set longest [longest_settles $settle]
    check_settles $longest
    set windowNs [expr {$circuit::length * 1e9}]

    set out "# Time step and settling\n\n"
    append out "Generated by tcl/time_step_table.tcl from the logs of `make time-step`, which runs the\n"
    append out "benches of bench/time_step.toml and the block bench dds_block through `signoff sim` on\n"
    append out "the schematic. The unit array is its schematic there, without the wire loads that the\n"
    append out "sign-off benches take from its extraction, and every sign-off run still proves its own\n"
    append out "settling with two windows. Do not edit by hand.\n\n"
    append out "Every deck that holds the ring runs $method at a maximum step of [step_text $step] with reltol\n"
    append out "1e-4: tcl/circuit.tcl for the decks that the command benches write, bench/ring.sp and\n"
    append out "bench/blocks/dds_block.sp. It is the cheapest setting whose ring frequency lies within\n"
    append out "[expr {$limit / 1e6}] MHz of a run of the same method at a quarter of the step at tt, ss_cold and ff_hot.\n"
    append out [format "On the forced ring it takes %.2f times the CPU time and %.2f times the Newton iterations\n" \
            [relative $ring cpu_s_per_ns $chosen] [relative $ring iterations_per_ns $chosen]]
    append out [format "of gear at 4 ps, and on the whole circuit at tt %.2f and %.2f times.\n\n" \
            [expr {[value $whole cpu_s_per_ns_[label {*}$chosen]] / [value $whole cpu_s_per_ns_[label gear 4 base]]}] \
            [expr {[value $whole iterations_per_ns_[label {*}$chosen]] / [value $whole iterations_per_ns_[label gear 4 base]]}]]

    append out "## Ring against method and step\n\n"
    append out "The ring is bench/ring.sp's: ring_dco with 50 fF on OUT and TOP forced near the V_TOP of\n"
    append out "f_H ([join [lmap corner $ringCorners {string cat $corner " " [value [dict get $ring $corner] v_top_v]}] {, }] V). Each run lasts 24 ns\n"
    append out "and counts rising edges of OUT from 8 ns to the end. The error is against the same method\n"
    append out "at a quarter of the step with reltol 1e-4, and a blank means that run was not made. CPU\n"
    append out "time is the ngspice process's own, read from /proc before and after the transient, per\n"
    append out "simulated nanosecond. Between runs that take the same steps it still moves by up to 40%\n"
    append out "with the load on the machine, so the Newton iterations are given too. The solver options\n"
    append out "leave the frequency alone, because the maximum step sets the step, so they are judged on\n"
    append out "the whole circuit below.\n\n"
    append out "| Method | Step | Options | Error tt (MHz) | Error ss_cold | Error ff_hot | CPU tt (s/ns) | CPU ss_cold | CPU ff_hot | CPU against gear 4 ps | Iterations against gear 4 ps |\n"
    append out "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row rowMethod rowStep variant
        set cells [list $rowMethod [step_text $rowStep] [dict get $option_text $variant]]
        dict for {corner figures} $ring {
            set error [quarter_error $figures {*}$row]
            if {$error eq ""} {
                lappend cells ""
            } else {
                lappend cells [format %+.2f [expr {$error / 1e6}]]
            }
        }
        dict for {corner figures} $ring {
            lappend cells [format %.3f [value $figures cpu_s_per_ns_[label {*}$row]]]
        }
        lappend cells [format %.2f [relative $ring cpu_s_per_ns $row]] \
                [format %.2f [relative $ring iterations_per_ns $row]]
        if {$row eq $chosen} {
            set cells [lmap cell $cells {if {$cell eq ""} {string cat} {string cat ** $cell **}}]
        }
        append out "| [join $cells { | }] |\n"
    }
    append out "\nThe references, at reltol 1e-4:\n\n"
    append out "| Corner | gear 0.125 ps (MHz) | trap 0.125 ps (MHz) |\n|---|---|---|\n"
    dict for {corner figures} $ring {
        append out [format "| %s | %.2f | %.2f |\n" $corner \
                [value $figures f_mhz_[label gear 0.125 base]] [value $figures f_mhz_[label trap 0.125 base]]]
    }

    append out "\n## Whole circuit at tt\n\n"
    append out "The trim's static run at static [expr {round([value $whole static_code])}], trim 16 and dynamic code 0, 30 ns from the\n"
    append out "operating point, counted from 20 to 30 ns. The error is against trap at 0.75 ps.\n\n"
    append out "| Method | Step | Options | f (MHz) | Error (MHz) | CPU (s/ns) | CPU against gear 4 ps | Iterations against gear 4 ps |\n"
    append out "|---|---|---|---|---|---|---|---|\n"
    set reference [value $whole f_mhz_[label trap 0.75 base]]
    foreach row {{gear 4 base} {gear 1 base} {trap 4 base} {trap 3 base} {trap 3 klu} {trap 3 reltol3} {trap 1 base} {trap 0.75 base}} {
        lassign $row rowMethod rowStep variant
        set frequency [value $whole f_mhz_[label {*}$row]]
        append out [format "| %s | %s | %s | %.2f | %+.2f | %.2f | %.2f | %.2f |\n" $rowMethod \
                [step_text $rowStep] [dict get $option_text $variant] $frequency \
                [expr {$frequency - $reference}] [value $whole cpu_s_per_ns_[label {*}$row]] \
                [expr {[value $whole cpu_s_per_ns_[label {*}$row]] / [value $whole cpu_s_per_ns_[label gear 4 base]]}] \
                [expr {[value $whole iterations_per_ns_[label {*}$row]] / [value $whole iterations_per_ns_[label gear 4 base]]}]]
    }

    append out "\n## Logic through d_cosim\n\n"
    append out "bench/blocks/dds_block.sp runs the DDS through d_cosim into the kit buffers at the same\n"
    append out "method and step, with reset released mid-period at 37.5 ns. It ran without a\n"
    append out "'timestep too small' at every corner and read the codes 0, 16, 32, 48, 63, 47, 31, 15\n"
    append out "and 0 in turn.\n\n"
    append out "| Corner | Clock to bit, rising (ps) | Clock to bit, falling (ps) |\n|---|---|---|\n"
    foreach {corner rise fall} $dds {
        append out [format "| %s | %.1f | %.1f |\n" $corner $rise $fall]
    }

    append out "\n## Settling of the calibration runs\n\n"
    append out "A calibration run starts from the operating point, and its frequency keeps rising for\n"
    append out "many nanoseconds after the ring has started. Each counted step therefore waits for\n"
    append out "the start settle after the start, or the step settle after a full-scale code change, and\n"
    append out "then counts two windows"
    append out [format " of %.1f ns back to back, which must agree within 1 MHz. The figure is\n" $windowNs]
    append out "the later window. A run whose windows disagree runs once more with every settle doubled,\n"
    append out "says so in its log, and fails if they disagree again.\n\n"
    append out "The settle below is the earliest start of the window pair after which every pair along\n"
    append out "one long run agrees within 1 MHz, and the error is that later window's against the last\n"
    append out "window of the segment. The run holds a static code near f_H, from the servoed static\n"
    append out "DAC's trim runs, at dynamic code 0 for 40 ns from the operating point (start), then steps the\n"
    append out "dynamic code to 63 and holds it for 25 ns (step).\n\n"
    append out "| Corner | Static code | Start settle (ns) | Start error (MHz) | f at 40 ns (GHz) | Step settle (ns) | Step error (MHz) | f at code 63 (GHz) |\n"
    append out "|---|---|---|---|---|---|---|---|\n"
    dict for {corner figures} $settle {
        append out [format "| %s | %d | %.2f | %+.2f | %.4f | %.2f | %+.2f | %.4f |\n" $corner \
                [expr {round([value $figures static_code])}] \
                [value $figures start_settle_ns] [value $figures start_error_mhz] \
                [value $figures start_final_ghz] [value $figures step_settle_ns] \
                [value $figures step_error_mhz] [value $figures step_final_ghz]]
    }
    append out "\nThe settles that tcl/circuit.tcl gives each process, against the longest measured at\n"
    append out "its corners:\n\n"
    append out [settle_table $longest]
    append out "\nThe servo is slowest in ss silicon, so ss runs take the longer pair. A process measured at\n"
    append out "none of these corners, or a run with no process given, takes the longest of each settle.\n"
    append out "Both settles follow the static DAC's bias and the top node, so they are measured again\n"
    append out "with `make time-step` whenever either changes, and set from this table.\n"
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/time_step_table.tcl RUN_FOLDER"
        exit 2
    }
    puts -nonewline [time_step::document [lindex $argv 0]]
}
