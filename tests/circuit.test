# Ring-run plan tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl circuit.tcl]

test plan-1.1 {defaults come from the calibration settings} -body {
    lindex [circuit::plan {7 14}] 1
} -result [list 14 0 $circuit::settle $circuit::length 1]

test plan-1.2 {a counted step holds two windows after its settle} -body {
    format %.2f [expr {[circuit::duration [lindex [circuit::plan 7 0 10e-9 3e-9] 0]] * 1e9}]
} -result 16.20

test plan-1.3 {a step that is not counted holds one window} -body {
    format %.2f [expr {[circuit::duration [lindex [circuit::plan 7 1 2.5e-9 1.3e-9 0] 0]] * 1e9}]
} -result 4.00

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
} -result {19.25 15.50 11.25}

test settle-1.2 {tt and ff runs take the shorter settles} -body {
    list [settles tt] [settles ff]
} -result {{7.25 9.25 6.50} {7.25 9.25 6.50}}

test settle-1.3 {a run with no process given takes the longer settles} -body {
    settles ""
} -result {19.25 15.50 11.25}

test settle-1.4 {every settle is shorter for tt than for ss, start, full step and stair in turn} -body {
    lmap short [settles tt] long [settles ss] {expr {$short < $long}}
} -result {1 1 1}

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

test sources-1.2 {a run on a steady supply keeps steady sources} -body {
    set text [circuit::sources 30 16 {0 0 0} 0.75]
    lmap name {Vdd Iref Vtest} {source_line $text $name}
} -result {{Vdd vdd 0 {vdd}} {Iref vdd iref 20u} {Vtest test_drive 0 0.75}}

cleanupTests
