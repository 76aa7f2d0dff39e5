# Time-step and settling study: tclsh bench/time_step.tcl ring|whole|cost|settle
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

# V_TOP at f_H with the drawn ring, from the trim bench
set volts {tt 0.963 ss_cold 1.056 ss_hot 1.052 ff_cold 0.881 ff_hot 0.849}

# Static codes at f_H with the drawn ring, from the trim bench
set codes {tt 28 ss_cold 47 ss_hot 42 ff_cold 17 ff_hot 12}

set options {base "reltol=1e-4" reltol3 "reltol=1e-3" klu "reltol=1e-4 klu"}

set mode [lindex $argv 0]
set corner [circuit::setting CORNER]
set vdd [circuit::setting VDD]
set folder [circuit::setting DIR]
set threshold [expr {$vdd / 2.0}]
foreach {name table} [list V_TOP $volts "static code" $codes] {
    if {![dict exists $table $corner]} {
        error "time_step: no $name for corner $corner"
    }
}

# CPU time of the ngspice process itself, read around the transient so that parsing and
# the load on the machine stay out of it
circuit::write_file [file join $folder cpu.sh] \
        "read -r stat < /proc/\$1/stat\nset -- \$stat\necho \"cpu_ticks = \$((\${14} + \${15}))\"\n"
set ticks [exec getconf CLK_TCK]

proc timed {stop step} {
    return "shell sh cpu.sh \$\$\ntran 1p [format %g $stop] 0 [set step]p\nshell sh cpu.sh \$\$\nrusage traniter\n"
}

proc cpu_seconds {label log} {
    set counts [regexp -all -inline -line {^cpu_ticks = (\d+)$} $log]
    if {[llength $counts] != 4} {
        error "time_step: $label logged [expr {[llength $counts] / 2}] CPU readings of 2"
    }
    return [expr {double([lindex $counts 3] - [lindex $counts 1]) / $::ticks}]
}

proc label {method step variant} {
    return "${method}_[string map {. p} $step]p_$variant"
}

# Newton iterations are a measure of the work that the load on the machine leaves alone
proc iterations {label log} {
    if {![regexp -line {^Transient iterations = (\d+)$} $log -> count]} {
        error "time_step: $label logged no transient iterations"
    }
    return $count
}

proc report {label frequency log stop} {
    set nanoseconds [expr {$stop * 1e9}]
    puts [format "f_mhz_%s = %.3f" $label [expr {$frequency / 1e6}]]
    puts [format "cpu_s_per_ns_%s = %.4f" $label [expr {[cpu_seconds $label $log] / $nanoseconds}]]
    puts [format "iterations_per_ns_%s = %.1f" $label [expr {[iterations $label $log] / $nanoseconds}]]
}

switch -- $mode {
    ring {
        # Forced ring with its output load. The window starts well after the output
        # chain's AC coupling has centred OUT.
        set vtop [dict get $volts $corner]
        set stop 24e-9
        set from 8e-9
        set settings {}
        foreach method {gear trap} {
            foreach step {0.125 0.25 0.5 0.75 1 2 3 4} {
                lappend settings [list $method $step base]
            }
            foreach step {1 2 3 4} {
                lappend settings [list $method $step reltol3] [list $method $step klu]
            }
        }
        puts "v_top_v = $vtop"
        foreach setting $settings {
            lassign $setting method step variant
            set label [label {*}$setting]
            set data [file join $folder $label.dat]
            set text "* ring_dco at V_TOP = $vtop V, $method, $step ps, $variant\n"
            append text ".include \"[circuit::setting HEADER]\"\n"
            append text ".include \"[circuit::setting NETLIST]\"\n"
            append text "Vdd vdd 0 {vdd}\nVtop top 0 $vtop\nXdut vdd 0 top out ring_dco\nCload out 0 50f\n"
            append text ".ic v(xdut.n1)=0\n"
            append text ".option method=$method [dict get $options $variant]\n"
            append text ".control\nset wr_singlescale\nset wr_vecnames\nsave v(out)\n"
            append text [timed $stop $step]
            append text "wrdata $data v(out)\n.endc\n.end\n"
            circuit::write_file [file join $folder $label.sp] $text
            set log [circuit::run $label]
            set wave [meter::load $data]
            report $label [meter::frequency $wave v(out) $threshold $from $stop] $log $stop
            file delete $data
        }
    }
    whole - cost {
        # The trim's static run, long enough that the window sits past the start transient.
        # The cost mode runs the common step alone, for the CPU that one simulated
        # nanosecond of the whole circuit takes.
        set static [dict get $codes $corner]
        set stop 30e-9
        set from 20e-9
        set settings {
            {gear 4 base} {gear 1 base} {trap 4 base} {trap 1 base} {trap 3 base}
            {trap 3 klu} {trap 3 reltol3} {trap 0.75 base}
        }
        if {$mode eq "cost"} {
            set settings {{trap 3 base}}
        }
        puts "static_code = $static"
        foreach setting $settings {
            lassign $setting method step variant
            set label [label {*}$setting]
            set data [file join $folder $label.dat]
            set body [circuit::sources $static $trim::nominal {0 0 0}]
            append body ".ic v(xdut.xring.n1)=0.3\n"
            append body ".control\nset wr_singlescale\nset wr_vecnames\nsave v(out)\n"
            append body [timed $stop $step]
            append body "wrdata $data v(out)\n.endc\n"
            circuit::deck $label "static $static at $method, $step ps, $variant" $body \
                    $method [dict get $options $variant]
            set log [circuit::run $label]
            set wave [meter::load $data]
            report $label [meter::frequency $wave v(out) $threshold $from $stop] $log $stop
            file delete $data
        }
    }
    settle {
        # Code 0 from the operating point as in a calibration run, then a full-scale step
        # to 63, at the common time step
        set static [dict get $codes $corner]
        set start 45e-9
        set stepped 45e-9
        set length $circuit::length
        set tolerance $circuit::tolerance
        set plan [list [list 0 0 [expr {$start - $length - $circuit::guard}] $length average] \
                [list 63 0 [expr {$stepped - $length - $circuit::guard}] $length average]]
        circuit::ring_run settle $static $trim::nominal $plan
        set wave [meter::load [file join $folder settle.dat]]
        set changes [meter::windows $wave [circuit::code_bits] $threshold 1e-9 [expr {$start + 2e-9}] 0 0]
        if {[llength $changes] != 1} {
            error "time_step: [llength $changes] code changes near [format %.1f [expr {$start * 1e9}]] ns, 1 expected"
        }
        set change [lindex $changes 0 0]

        puts "static_code = $static"
        puts [format "window_ns = %.2f" [expr {$length * 1e9}]]

        # The start scan begins 1 ns in, once OUT has edges to count.
        set segments [list start 0 1e-9 [expr {$change - 0.1e-9}] \
                step $change $change [expr {$change + $stepped}]]
        foreach {label origin begin end} $segments {
            set result [meter::settle_time $wave v(out) $threshold $begin $end $length $tolerance]
            set shift [expr {$begin - $origin}]
            foreach pair [dict get $result pairs] {
                lassign $pair offset first second
                puts [format "%s pair at %.2f ns: %.5f then %.5f GHz, drift %.3f MHz" $label \
                        [expr {($offset + $shift) * 1e9}] [expr {$first / 1e9}] [expr {$second / 1e9}] \
                        [expr {($second - $first) / 1e6}]]
            }
            puts [format "${label}_settle_ns = %.2f" [expr {([dict get $result settle] + $shift) * 1e9}]]
            puts [format "${label}_error_mhz = %.3f" [expr {[dict get $result error] / 1e6}]]
            puts [format "${label}_final_ghz = %.5f" [expr {[dict get $result final] / 1e9}]]
        }
    }
    default {
        error "time_step: mode must be ring, whole, cost or settle, got \"$mode\""
    }
}
