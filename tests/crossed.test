# Crossed-corner figures and operating-point tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crossed.tcl]
set cases [file join $root tests cases crossed]

# figures

test figures-1.1 {a meas line and an echo line both read, the last value of a name kept} -body {
    set figures [crossed::figures [file join $cases figures.log]]
    list [crossed::figure $figures phase_margin_deg] [crossed::figure $figures out_low_v]
} -result {49.9 3.388300e-01}

test figures-1.2 {a missing log fails} -body {
    crossed::figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {crossed: no log at *}

test figures-1.3 {a log with no figures fails} -body {
    crossed::figures [file join $cases empty.log]
} -returnCodes error -match glob -result {crossed: * holds no figures}

test figures-1.4 {a figure that is not a number fails} -body {
    crossed::figure [crossed::figures [file join $cases garbled.log]] startup_ok
} -returnCodes error -result {crossed: figure startup_ok reads "yes", not a number}

test figures-1.5 {a missing figure fails} -body {
    crossed::figure [crossed::figures [file join $cases figures.log]] loop_time_constant_ns
} -returnCodes error -result {crossed: figure loop_time_constant_ns is missing}

cleanupTests
