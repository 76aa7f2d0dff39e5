# Trim routine: static code for f_H with the dynamic DAC off, then the trim code for the span

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] circuit.tcl]
source [file join $circuit::here search.tcl]

namespace eval trim {
    variable f_high 4.25e9
    variable span 500e6
    variable nominal 16

    # Start codes of the two secant searches, picked near the codes that the first circuit
    # found at the five corners. Its trims took 6 to 8 ring runs with these and with the
    # search's default quarter points alike. Set them again once the servoed static DAC
    # lands, from its codes at f_H over the corners, so that both start codes sit on the
    # nearly linear part of its transfer around the answer.
    variable static_start {24 40}
    variable trim_start {12 22}
    variable static_runs
    variable trim_runs
    array set static_runs {}
    array set trim_runs {}
}

proc trim::static_frequency {code} {
    variable nominal
    variable static_runs
    set steps [circuit::ring_run static_$code $code $nominal [circuit::plan {0}]]
    set static_runs($code) [lindex $steps 0]
    return [dict get $static_runs($code) frequency]
}

# Code 0 carries no dynamic current, so f(0) comes from the static search and each
# trim run needs code 63 alone.
proc trim::span_of {static code} {
    variable static_runs
    variable trim_runs
    set steps [circuit::ring_run trim_$code $static $code [circuit::plan {63}]]
    set trim_runs($code) [lindex $steps 0]
    return [expr {[dict get $static_runs($static) frequency] - [dict get $trim_runs($code) frequency]}]
}

# Both searches, four ring runs each at most
proc trim::calibrate {} {
    variable f_high
    variable span
    variable static_runs
    variable trim_runs
    variable static_start
    variable trim_start

    set high [search::secant trim::static_frequency $f_high 0 63 $static_start 4]
    set static [dict get $high code]
    set spread [search::secant [list trim::span_of $static] $span 0 31 $trim_start 4]
    set trim [dict get $spread code]

    set top $static_runs($static)
    return [dict create static $static trim $trim \
            f_high [dict get $high value] span [dict get $spread value] \
            static_clamped [dict get $high clamped] trim_clamped [dict get $spread clamped] \
            i_top [expr {[dict get $top i_static] - [dict get $top i_dynamic]}] \
            v_top [dict get $top v_top] \
            runs [expr {[dict get $high runs] + [dict get $spread runs]}] \
            static_pairs [dict get $high pairs] trim_pairs [dict get $spread pairs]]
}

proc trim::report {calibration} {
    dict with calibration {
        puts [format "fh_error_mhz = %.3f" [expr {abs($f_high - $trim::f_high) / 1e6}]]
        puts [format "span_mhz = %.3f" [expr {$span / 1e6}]]
        puts [format "span_error_mhz = %.3f" [expr {abs($span - $trim::span) / 1e6}]]
        puts "static_code = $static"
        puts "trim_code = $trim"
        puts [format "f_high_ghz = %.5f" [expr {$f_high / 1e9}]]
        puts [format "i_top_ua = %.2f" [expr {$i_top * 1e6}]]
        puts [format "v_top_v = %.4f" $v_top]
        puts "ring_runs = $runs"
    }
}
