# Staircase settle table tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stair_settle_table.tcl]

# A nine-code staircase built here, sampled every 4 ps at 1.2 V: codes 7 to 63 held 12 ns
# each, then the test-mode staircase of the same codes held 6 ns each from the rise of
# TEST_EN. In normal mode OUT approaches 4.2 GHz less 7 MHz a code with a 1 ns time
# constant. In test mode it keeps drifting by 20 MHz a nanosecond, so a test step never
# settles. CODES replaces the normal codes and RISE says whether TEST_EN rises.
proc staircase {{codes {7 14 21 28 35 42 49 56 63}} {rise 1}} {
    set schedule {}
    set time 0.0
    foreach code $codes {
        lappend schedule $time $code 0
        set time [expr {$time + 12e-9}]
    }
    foreach code {7 14 21 28 35 42 49 56 63} {
        lappend schedule $time $code $rise
        set time [expr {$time + 6e-9}]
    }
    set stop $time
    set names [concat time [circuit::probes] v(test_en)]
    set data [dict create]
    set pi [expr {acos(-1)}]
    set phase 0.0
    set frequency [expr {4.2e9 - 7e6 * [lindex $codes 0]}]
    set dt 4e-12
    for {set index 0} {$index * $dt <= $stop} {incr index} {
        set t [expr {$index * $dt}]
        set code [lindex $codes 0]
        set previous $code
        set enable 0
        set since 0.0
        foreach {start next nextEnable} $schedule {
            if {$t >= $start} {
                set previous $code
                set code $next
                set enable $nextEnable
                set since [expr {$t - $start}]
            }
        }
        if {$enable} {
            set frequency [expr {$frequency + 20e6 * $dt / 1e-9}]
        } else {
            set target [expr {4.2e9 - 7e6 * $code}]
            set frequency [expr {$frequency + ($target - $frequency) * $dt / 1e-9}]
        }
        set phase [expr {$phase + 2 * $pi * $frequency * $dt}]
        set ramp [expr {$t < 1e-9 ? 1.0 : min(1.0, $since / 50e-12)}]
        set row [list $t [expr {0.6 + 0.6 * sin($phase)}]]
        for {set bit 0} {$bit < 6} {incr bit} {
            set old [expr {($previous >> $bit) & 1}]
            set new [expr {($code >> $bit) & 1}]
            lappend row [expr {1.2 * ($old + ($new - $old) * $ramp)}]
        }
        lappend row 0.9 0.9 5e-4 1e-5 0.0 -1e-3 [expr {1.2 * $enable}]
        foreach name $names value $row {
            dict lappend data $name $value
        }
    }
    return $data
}

set wave [staircase]

test normal-1.1 {the eight in-circuit steps, the last ending where TEST_EN rises} -body {
    lmap step [stair_settle::normal_steps $wave 0.6] {
        lassign $step begin code next
        list $code [format %.1f [expr {$begin * 1e9}]] [format %.1f [expr {$next * 1e9}]]
    }
} -result {{14 12.0 24.0} {21 24.0 36.0} {28 36.0 48.0} {35 48.0 60.0} {42 60.0 72.0} {49 72.0 84.0} {56 84.0 96.0} {63 96.0 108.0}}

test normal-1.2 {a staircase without a test-mode part fails} -body {
    stair_settle::normal_steps [staircase {7 14 21 28 35 42 49 56 63} 0] 0.6
} -returnCodes error -match glob -result {*TEST_EN never rises*}

test normal-1.3 {a staircase that skips a code fails} -body {
    stair_settle::normal_steps [staircase {7 14 21 28 42 49 56 63 7}] 0.6
} -returnCodes error -match glob -result {*reads codes 14 21 28 42 49 56 63 7, not 14 21 28 35 42 49 56 63}

test normal-1.4 {waves without TEST_EN fail} -body {
    stair_settle::normal_steps [dict remove $wave v(test_en)] 0.6
} -returnCodes error -match glob -result {*no vector "v(test_en)"*}

# 49 MHz steps with a 1 ns time constant settle within 1 MHz over 3.8 ns windows after
# tau ln(A tau / L (1 - exp(-L / tau))^2 / 1 MHz), 2.51 ns
test staircase-1.1 {the settle of the normal steps, with the drifting test steps left out} -body {
    set found [stair_settle::staircase $wave 0.6]
    list [expr {abs([dict get $found settle] - 2.51e-9) <= 0.3e-9}] \
            [format %.2f [expr {[dict get $found held] * 1e9}]] \
            [expr {[dict get $found error] < 1e6}]
} -result {1 4.20 1}

test by_process-1.1 {the longest of each process and where it was measured, in either order} -body {
    set early [stair_settle::by_process {tt 4.5e-9 ss_cold 9.25e-9 ss_hot 9.0e-9 ff_cold 3.5e-9 ff_hot 4.5e-9}]
    set late [stair_settle::by_process {tt 4.5e-9 ss_cold 9.0e-9 ss_hot 9.25e-9 ff_cold 3.5e-9 ff_hot 4.5e-9}]
    list [dict get $early ss corner] [dict get $early ss corners] [dict get $late ss corner] \
            [dict get $late ss settle] [dict get $early tt corners]
} -result {ss_cold {ss_cold ss_hot} ss_hot 9.25e-9 tt}

test process_line-1.1 {the line names the corners behind each figure} -body {
    stair_settle::process_line [stair_settle::by_process {tt 4.5e-9 ss_cold 9.25e-9 ss_hot 9.0e-9 ff_cold 3.5e-9 ff_hot 4.5e-9}]
} -result {The longest settle by process is 4.50 ns for tt (measured at tt), 9.25 ns for ss (measured at ss_cold and ss_hot, longest at ss_cold), and 4.50 ns for ff (measured at ff_cold and ff_hot, longest at ff_hot).}

test check-1.1 {settles within those of tcl/circuit.tcl pass} -body {
    stair_settle::check [stair_settle::by_process {tt 4.5e-9 ss_cold 9.25e-9 ff_hot 4.5e-9}]
} -result {}

test check-1.2 {a settle longer than its process is given fails} -body {
    stair_settle::check [stair_settle::by_process {tt 4.5e-9 ff_cold 7.0e-9 ff_hot 4.5e-9}]
} -returnCodes error -result {stair_settle: ff runs take a staircase settle of 6.50 ns, ff_cold needs 7.00 ns}

test document-1.1 {a run folder without a corner fails} -body {
    stair_settle::document [file join $root tests cases missing] test
} -returnCodes error -match glob -result {*tt has no nine_codes.dat or command.log*}

test kept-1.1 {the doubled staircase is read where the bench ran one, the first elsewhere} -setup {
    set folder [makeDirectory kept]
    foreach corner {tt ss_cold} {
        file mkdir [file join $folder nine_codes $corner]
        foreach name {nine_codes.dat command.log} {
            close [open [file join $folder nine_codes $corner $name] w]
        }
    }
    close [open [file join $folder nine_codes ss_cold nine_codes_doubled.dat] w]
} -body {
    list [file tail [lindex [stair_settle::kept_run $folder tt] 0]] [lindex [stair_settle::kept_run $folder tt] 1] \
            [file tail [lindex [stair_settle::kept_run $folder ss_cold] 0]] [lindex [stair_settle::kept_run $folder ss_cold] 1]
} -cleanup {
    removeDirectory kept
} -result {nine_codes.dat first nine_codes_doubled.dat {again, settles doubled}}

test kept-1.2 {a doubled staircase without the first run's log fails} -setup {
    set folder [makeDirectory lone]
    file mkdir [file join $folder nine_codes ss_hot]
    close [open [file join $folder nine_codes ss_hot nine_codes_doubled.dat] w]
} -body {
    stair_settle::kept_run $folder ss_hot
} -cleanup {
    removeDirectory lone
} -returnCodes error -match glob -result {*ss_hot has no nine_codes.dat or command.log*}

test margin-1.1 {each process's staircase settle with its margin over the longest, ss and tt in either order} -body {
    list [stair_settle::margin_line [stair_settle::by_process {tt 4.5e-9 ss_cold 9.5e-9 ss_hot 9.0e-9}]] \
            [stair_settle::margin_line [stair_settle::by_process {ss_hot 9.5e-9 ss_cold 9.0e-9 tt 4.5e-9}]]
} -result [list "tcl/circuit.tcl gives circuit::stair_settle 6.50 ns for tt (2.00 ns over) and 19.50 ns for ss (10.00 ns over)." \
        "tcl/circuit.tcl gives circuit::stair_settle 19.50 ns for ss (10.00 ns over) and 6.50 ns for tt (2.00 ns over)."]

cleanupTests
