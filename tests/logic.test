# Logic bench tests: figure lines, vvp runs, and both benches on small cases

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tcl logic.tcl]

set scratch [file join [temporaryDirectory] logic_runs]
file delete -force $scratch
file mkdir $scratch

set checkSources {rtl/subcarrier_dds.sv model/odisweep_model.sv bench/logic_check.sv}
set resetSources {rtl/subcarrier_dds.sv bench/logic_reset.sv}

# Image of TOP from SOURCES, with the DDS taken from FOLDER
proc build {name top sources {folder {}}} {
    global root scratch
    if {$folder eq ""} {
        set folder $root
    }
    set paths [lmap source $sources {
        file join [expr {$source eq "rtl/subcarrier_dds.sv" ? $folder : $root}] $source
    }]
    set image [file join $scratch $name.vvp]
    exec iverilog -g2012 -Wall -s $top -o $image {*}$paths
    return $image
}

# Copy of the DDS with PATCH applied, in a folder of its own
proc patched {patch} {
    global root scratch
    set folder [file join $scratch [file rootname $patch]]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy [file join $root rtl subcarrier_dds.sv] [file join $folder rtl]
    exec patch -s -p1 -d $folder -i [file join $root tests faults $patch]
    return $folder
}

# Linear model tables: static (100 + 5 s) uA, dynamic d uA at the nominal trim, ring
# 1 mA/V above 0.5 V and 10 GHz/V, so the frequency falls at every code step unless
# DYNAMIC40 moves the current of code 40
proc linear_tables {folder {dynamic40 40e-6}} {
    file delete -force $folder
    file mkdir $folder
    set volts [model::grid 0.5 1.2 0.05]
    set static [lmap code [model::Range 64] {lrepeat [llength $volts] [expr {(100 + 5 * $code) * 1e-6}]}]
    set dynamic [lmap code [model::Range 64] {
        lrepeat [llength $volts] [expr {$code == 40 ? $dynamic40 : $code * 1e-6}]
    }]
    set trims [lmap trim [model::Range 32] {lrepeat [llength $volts] [expr {63e-6 * (26 + $trim) / 42.0}]}]
    model::write_table [file join $folder static.tab] $volts $static
    model::write_table [file join $folder dynamic_code.tab] $volts $dynamic
    model::write_table [file join $folder dynamic_trim.tab] $volts $trims
    set ring [model::grid 0.5 1.2 0.1]
    model::write_table [file join $folder ring.tab] $ring \
            [list [lmap volt $ring {expr {1e-3 * ($volt - 0.5)}}] [lmap volt $ring {expr {1e10 * $volt}}]]
    return $folder
}

# Figure lines

test logic-1.1 {figure among other lines} -body {
    logic::figure "sequence: 12 checks, 0 failed\ncheck_failures = 3\n\$finish called at 100 (1ps)\n" check_failures
} -result 3

test logic-1.2 {zero, beside a longer name that starts alike} -body {
    logic::figure "check_failures_total = 9\ncheck_failures = 0\n" check_failures
} -result 0

test logic-1.3 {large count} -body {
    logic::figure "reset_unknowns = 67164" reset_unknowns
} -result 67164

test logic-2.1 {missing figure line fails} -body {
    logic::figure "sequence: 12 checks, 0 failed\n" check_failures
} -returnCodes error -match glob -result {logic: no line "check_failures = N"*}

test logic-2.2 {empty output fails} -body {
    logic::figure "" reset_unknowns
} -returnCodes error -match glob -result {logic: no line*}

foreach {case line} {
    1 {check_failures = many}
    2 {check_failures = -1}
    3 {check_failures = 1.5}
    4 {check_failures =}
    5 {check_failures: 2}
    6 {check_failures = 2 failed}
    7 {check_failures = 007}
    8 {check_failures=2}
} {
    test logic-2.3.$case "garbled figure line fails: $line" -body {
        logic::figure "sequence: 12 checks, 0 failed\n$line\n" check_failures
    } -returnCodes error -match glob -result {logic: garbled figure line*}
}

test logic-2.4 {figure printed twice fails} -body {
    logic::figure "check_failures = 0\ncheck_failures = 0\n" check_failures
} -returnCodes error -result {logic: check_failures printed 2 times}

test logic-2.5 {figure lines are left out of the notes} -body {
    logic::notes "model at static 30\ncheck_failures = 0\nreset: 141 samples\n"
} -result {{model at static 30} {reset: 141 samples}}

# vvp runs

test logic-3.1 {missing image fails} -body {
    logic::run [file join $scratch missing.vvp]
} -returnCodes error -match glob -result {logic: *missing.vvp is missing*}

test logic-3.2 {garbled figure line from vvp fails} -body {
    set image [build garbled logic_garbled {tests/cases/logic_garbled.sv}]
    logic::figure [logic::run $image] check_failures
} -returnCodes error -result {logic: garbled figure line "check_failures = x"}

test logic-3.3 {vvp stopped by a fatal message fails} -body {
    logic::run [build check logic_check $checkSources] +static=30 +trim=16
} -returnCodes error -match glob -result {logic: vvp failed on check.vvp:*+tables= is missing*}

test logic-3.4 {model tables that cannot be read fail} -body {
    logic::run [build check logic_check $checkSources] +tables=[file join $scratch no_tables] +static=30 +trim=16
} -returnCodes error -match glob -result {logic: vvp failed on check.vvp:*cannot open*static.tab*}

# Both benches on known cases

test logic-4.1 {design passes every check on linear tables} -body {
    set image [build check logic_check $checkSources]
    set output [logic::run $image +tables=[linear_tables [file join $scratch tables]] +static=40 +trim=16]
    list [logic::figure $output check_failures] \
            [regexp {sequence: 66752 checks, 0 failed} $output] \
            [regexp {formula: 70752 checks, 0 failed} $output] \
            [regexp {monotonic: [1-9][0-9]* checks, 0 failed} $output] \
            [regexp {coverage: 63 checks, 0 failed} $output]
} -result {0 1 1 1 1}

test logic-4.2 {dropped fold fails the sequence and the formula} -body {
    set image [build fold logic_check $checkSources [patched dds_fold_dropped.patch]]
    set output [logic::run $image +tables=[linear_tables [file join $scratch tables]] +static=40 +trim=16]
    list [expr {[logic::figure $output check_failures] > 0}] \
            [regexp {increment 8192, edge 5: code 0, 63 expected} $output] \
            [regexp {formula: [0-9]+ checks, [1-9][0-9]* failed} $output] \
            [regexp {monotonic: [0-9]+ checks, 0 failed} $output]
} -result {1 1 1 1}

test logic-4.3 {frequency that rises at one code step fails the monotonic check alone} -body {
    set image [build check logic_check $checkSources]
    set output [logic::run $image +tables=[linear_tables [file join $scratch tables] 38.5e-6] +static=40 +trim=16]
    list [expr {[logic::figure $output check_failures] > 0}] \
            [regexp {code 39 to 40: 7\.61[0-9]+ GHz to 7\.61[0-9]+ GHz} $output] \
            [regexp {sequence: [0-9]+ checks, 0 failed} $output] \
            [regexp {formula: [0-9]+ checks, 0 failed} $output] \
            [regexp {monotonic: [0-9]+ checks, [1-9][0-9]* failed} $output]
} -result {1 1 1 1 1}

test logic-5.1 {reset test passes on the design} -body {
    set output [logic::run [build reset logic_reset $resetSources]]
    list [logic::figure $output reset_unknowns] \
            [regexp {reset: 141 samples, 0 unknown bits, 0 wrong codes} $output]
} -result {0 1}

test logic-5.2 {synchronous reset fails the reset test} -body {
    set output [logic::run [build sync logic_reset $resetSources [patched dds_reset_synchronous.patch]]]
    list [expr {[logic::figure $output reset_unknowns] > 0}] \
            [regexp {reset check failed at 3\.1 ns: code xxxxxx has 6 unknown bits} $output]
} -result {1 1}

test logic-5.3 {reset test does not depend on the fold} -body {
    logic::figure [logic::run [build fold_reset logic_reset $resetSources [patched dds_fold_dropped.patch]]] \
            reset_unknowns
} -result 0

file delete -force $scratch
cleanupTests
