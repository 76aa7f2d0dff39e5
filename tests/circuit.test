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

test transient-1.1 {the transient caps the step at the common maximum} -body {
    circuit::transient 24.3e-9
} -result "tran 1p 2.43e-08 0 [format %.6g $circuit::max_step]"

cleanupTests
