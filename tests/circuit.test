# Ring-run plan tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl circuit.tcl]

test plan-1.1 {defaults come from the calibration settings} -body {
    lindex [circuit::plan {7 14}] 1
} -result [list 14 0 $circuit::settle $circuit::length frequency]

test plan-1.2 {a counted step holds two windows after its settle} -body {
    format %.2f [expr {[circuit::duration [lindex [circuit::plan 7 0 10e-9 3e-9] 0]] * 1e9}]
} -result 16.20

test plan-1.3 {an average step holds one window} -body {
    format %.2f [expr {[circuit::duration [lindex [circuit::plan 7 1 2.5e-9 1.3e-9 average] 0]] * 1e9}]
} -result 4.00

test plan-1.4 {a current step holds two windows after its settle} -body {
    format %.2f [expr {[circuit::duration [lindex [circuit::plan 7 1 2.5e-9 1.3e-9 current] 0]] * 1e9}]
} -result 5.30

test plan-1.5 {an unknown step kind fails} -body {
    circuit::plan 7 0 {} {} 1
} -returnCodes error -result {circuit: step kind "1" is none of frequency, current and average}

test test_plan-1.1 {the test staircase settles after the TEST_EN edge, then after each code step} -body {
    lmap step [circuit::test_plan {7 14 21}] {
        lassign $step code enable settle length kind
        list $code $enable [expr {$settle == ($code == 7 ? $circuit::test_settle : $circuit::test_step_settle)}] \
                [expr {$length == $circuit::test_length}] $kind
    }
} -result {{7 1 1 1 current} {14 1 1 1 current} {21 1 1 1 current}}

test transient-1.2 {a run of currents and voltages may take its own step} -body {
    circuit::transient 24.3e-9 10e-12
} -result "tran 1p 2.43e-08 0 1e-11"

test ring_run-1.1 {a counted step refuses a step of its own} -body {
    circuit::ring_run coarse 32 16 [circuit::plan {0 63}] 10e-12
} -returnCodes error -result {circuit: coarse counts frequencies, which need the common time step}

test transient-1.1 {the transient caps the step at the common maximum} -body {
    circuit::transient 24.3e-9
} -result "tran 1p 2.43e-08 0 [format %.6g $circuit::max_step]"

# Settles of a fresh interpreter under a process, in ns
proc settles {process} {
    set script "source [list [file join $::root tcl circuit.tcl]]
        puts \[lmap value \[list \$circuit::settle \$circuit::step_settle \$circuit::stair_settle\] \{
            format %.2f \[expr \{\$value * 1e9\}\]\}\]"
    set saved [array get ::env SIGNOFF_PROCESS]
    try {
        unset -nocomplain ::env(SIGNOFF_PROCESS)
        if {$process ne ""} {
            set ::env(SIGNOFF_PROCESS) $process
        }
        return [exec [info nameofexecutable] << $script]
    } finally {
        unset -nocomplain ::env(SIGNOFF_PROCESS)
        array set ::env $saved
    }
}

test settle-1.1 {ss runs take the longer settles} -body {
    settles ss
} -result {32.50 25.00 19.50}

test settle-1.2 {tt and ff runs take the shorter settles} -body {
    list [settles tt] [settles ff]
} -result {{9.25 8.00 6.50} {8.25 8.00 6.50}}

test settle-1.3 {a run with no process given takes the longer settles} -body {
    settles ""
} -result {32.50 25.00 19.50}

test settle-1.4 {every settle is shorter for tt than for ss, start, full step and stair in turn} -body {
    lmap short [settles tt] long [settles ss] {expr {$short < $long}}
} -result {1 1 1}

test settle-1.5 {a process measured at no corner takes the longest settles} -body {
    list [settles sf] [settles mc]
} -result {{32.50 25.00 19.50} {32.50 25.00 19.50}}

# Settles of PROCESS from a table of its own
proc settles_from {table process} {
    set saved $circuit::settles
    try {
        set circuit::settles $table
        return [lmap value [circuit::settles_of $process] {format %.1f [expr {$value * 1e9}]}]
    } finally {
        set circuit::settles $saved
    }
}

test settle-1.6 {the longest set takes each settle's longest, from whichever process} -body {
    list [settles_from {a {1e-9 5e-9 2e-9} b {3e-9 1e-9 4e-9}} c] \
            [settles_from {b {3e-9 1e-9 4e-9} a {1e-9 5e-9 2e-9}} c]
} -result {{3.0 5.0 4.0} {3.0 5.0 4.0}}

test settle-1.7 {a measured process keeps its own settles} -body {
    list [settles_from {a {1e-9 5e-9 2e-9} b {3e-9 1e-9 4e-9}} a] \
            [settles_from {a {1e-9 5e-9 2e-9} b {3e-9 1e-9 4e-9}} b]
} -result {{1.0 5.0 2.0} {3.0 1.0 4.0}}

# Whole-circuit waves of a staircase built here, with ngspice's vector names. PLAN is run
# with 50 ps code edges 0.1 ns after each scheduled time, OUT at 4 GHz and an in-circuit
# current of 1 uA a code. In test mode the pin carries SCALE times it, drifting by DRIFT
# of itself a nanosecond after the code change, with a 0.3 uA ripple at the ring's rate.
proc staircase_wave {plan scale drift} {
    set vdd 1.2
    set schedule {}
    set time 0.0
    foreach step $plan {
        lassign $step code enable
        lappend schedule [expr {$time + 0.1e-9}] $code $enable
        set time [expr {$time + [circuit::duration $step]}]
    }
    set stop [expr {$time + 0.5e-9}]
    set names [concat time [circuit::probes] v(test_en)]
    set columns [dict create]
    set pi [expr {acos(-1)}]
    for {set index 0} {$index * 2e-12 <= $stop} {incr index} {
        set t [expr {$index * 2e-12}]
        # code and enable held from their time, with a 50 ps ramp
        set code 0
        set enable 0
        set since 0.0
        set previous 0
        set ramp 1.0
        foreach {start next nextEnable} $schedule {
            if {$t >= $start || $start < 0.2e-9} {
                set previous $code
                set code $next
                set enable $nextEnable
                set since [expr {$t - $start}]
                set ramp [expr {min(1.0, max(0.0, $since / 50e-12))}]
            }
        }
        set ripple [expr {0.3e-6 * sin(2 * $pi * 4e9 * $t)}]
        set circuitCurrent [expr {$code * 1e-6}]
        set pin [expr {$enable ? $scale * $circuitCurrent * (1 + $drift * $since / 1e-9) + $ripple : 1e-12}]
        set row [list $t [expr {0.6 + 0.6 * sin(2 * $pi * 4e9 * $t)}]]
        for {set bit 0} {$bit < 6} {incr bit} {
            set old [expr {($previous >> $bit) & 1}]
            set new [expr {($code >> $bit) & 1}]
            lappend row [expr {$vdd * ($old + ($new - $old) * $ramp)}]
        }
        lappend row 0.9 0.6 5e-4 $circuitCurrent $pin -1e-3 [expr {$vdd * $enable}]
        foreach name $names value $row {
            dict lappend columns $name $value
        }
    }
    return $columns
}

set normal {{7 0 1e-9 1e-9 average} {14 0 1e-9 1e-9 average}}
set test {{7 1 1e-9 1e-9 current} {14 1 1e-9 1e-9 current}}

proc pin_currents {scale drift} {
    set steps [circuit::measure_steps stand_in [staircase_wave [concat $::normal $::test] $scale $drift] \
            [concat $::normal $::test] 0.6]
    lmap step $steps {
        if {[dict get $step test_enable]} {
            format %.4f [expr {[dict get $step i_pin] * 1e6}]
        } else {
            format %.4f [expr {[dict get $step i_dynamic] * 1e6}]
        }
    }
}

test measure-1.1 {pin currents over whole ring periods, after the in-circuit ones} -body {
    pin_currents 1.01 0
} -result {7.0000 14.0000 7.0700 14.1400}

test measure-1.2 {a pin that carries nothing settles and reads nothing} -body {
    pin_currents 0 0
} -result {7.0000 14.0000 0.0000 0.0000}

test measure-1.3 {a drift of 0.05% a nanosecond passes} -body {
    llength [pin_currents 1 5e-4]
} -result 4

test measure-1.4 {a rise of 0.2% a nanosecond fails as unsettled} -body {
    list [catch {pin_currents 1 2e-3} message options] [dict get $options -errorcode] $message
} -match glob -result {1 {CIRCUIT UNSETTLED} {circuit: stand_in, code 7: meter: i(vitest) not settled*}}

test measure-1.5 {a fall of 0.2% a nanosecond fails as unsettled} -body {
    list [catch {pin_currents 1 -2e-3} message options] [dict get $options -errorcode]
} -result {1 {CIRCUIT UNSETTLED}}

test measure-1.6 {the tolerance follows the in-circuit current, not the pin's} -body {
    pin_currents 0.1 5e-3
} -match glob -result {7.0000 14.0000 0.7* 1.4*}

test measure-1.7 {a test-mode step without its in-circuit step fails} -body {
    set plan [list [lindex $normal 0] {14 1 1e-9 1e-9 current}]
    circuit::measure_steps stand_in [staircase_wave $plan 1 0] $plan 0.6
} -returnCodes error -result {circuit: stand_in, code 14: the run has no normal-mode step at code 14 before its test-mode step}

test measure-1.8 {waves without the test pin fail} -body {
    set wave [dict remove [staircase_wave [concat $normal $test] 1 0] i(vitest)]
    circuit::measure_steps stand_in $wave [concat $normal $test] 0.6
} -returnCodes error -match glob -result {*no vector "i(vitest)"*}

# Ring runs on a stand-in that fails as unsettled the first FAILURES times, or with
# another error when FAILURES is "other", and keeps every run's name and plan
rename circuit::Ring_run circuit::Ring_run_real
proc stand_in_runs {failures} {
    set ::failures $failures
    set ::runs {}
    proc ::circuit::Ring_run {name static trim plan maxStep} {
        lappend ::runs [list $name [lmap step $plan {lindex $step 2}]]
        if {$::failures eq "other"} {
            error "circuit: $name reads code 9 where 7 was set"
        }
        if {[llength $::runs] <= $::failures} {
            return -code error -errorcode {CIRCUIT UNSETTLED} "circuit: $name, code 7: meter: v(out) not settled"
        }
        return [list done $name]
    }
}

test rerun-1.1 {an unsettled run runs once more with every settle doubled, and says so} -body {
    stand_in_runs 1
    list [circuit::ring_run staircase 30 18 {{7 0 7e-9 3.8e-9 frequency} {14 1 3e-9 1e-9 current}}] $::runs
} -result {{done staircase_doubled} {{staircase {7e-9 3e-9}} {staircase_doubled {1.4e-8 6e-9}}}} \
        -output "rerun: circuit: staircase, code 7: meter: v(out) not settled\nrerun: staircase runs once more as staircase_doubled with every settle doubled\n"

test rerun-1.2 {a run unsettled twice fails after its one rerun} -body {
    stand_in_runs 2
    list [catch {circuit::ring_run staircase 30 18 {{7 0 7e-9 3.8e-9 frequency}}} message] $message [llength $::runs]
} -result {1 {circuit: staircase_doubled, code 7: meter: v(out) not settled} 2} -match glob -output *

test rerun-1.3 {a settled run runs once} -body {
    stand_in_runs 0
    list [circuit::ring_run staircase 30 18 {{7 0 7e-9 3.8e-9 frequency}}] [llength $::runs]
} -result {{done staircase} 1} -output {}

test rerun-1.4 {another error is not run again} -body {
    stand_in_runs other
    list [catch {circuit::ring_run staircase 30 18 {{7 0 7e-9 3.8e-9 frequency}}} message] $message [llength $::runs]
} -result {1 {circuit: staircase reads code 9 where 7 was set} 1} -output {}
rename circuit::Ring_run {}
rename circuit::Ring_run_real circuit::Ring_run

# Source lines of a bench, by name
proc source_line {text name} {
    foreach line [split $text \n] {
        if {[string match "$name *" $line]} {
            return $line
        }
    }
    error "no $name"
}

test sources-1.1 {a ramped run brings the reference and the test pin up with the supply} -body {
    set text [circuit::sources 30 16 {0 0 0} 0.6 1]
    lmap name {Vdd Iref Vtest} {source_line $text $name}
} -result {{Vdd vdd 0 PWL(0 0 10n {vdd})} {Iref vdd iref PWL(0 0 10n 20u)} {Vtest test_drive 0 PWL(0 0 10n 0.6)}}

test sources-1.3 {a ramped run raises a high code bit with the supply and keeps a low one at zero} -body {
    set text [circuit::sources 1 2 {0 0 0} 0.6 1]
    lmap name {Vstatic0 Vstatic1 Vtrim0 Vtrim1} {source_line $text $name}
} -result {{Vstatic0 static0_drive 0 PWL(0 0 10n {vdd})} {Vstatic1 static1_drive 0 0} {Vtrim0 trim0_drive 0 0} {Vtrim1 trim1_drive 0 PWL(0 0 10n {vdd})}}

test sources-1.2 {a run on a steady supply keeps steady sources} -body {
    set text [circuit::sources 30 16 {0 0 0} 0.75]
    lmap name {Vdd Iref Vtest} {source_line $text $name}
} -result {{Vdd vdd 0 {vdd}} {Iref vdd iref 20u} {Vtest test_drive 0 0.75}}

cleanupTests
