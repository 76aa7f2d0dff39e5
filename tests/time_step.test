# Time-step choice tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl time_step_table.tcl]

# One corner's figures: each setting {method step variant} with its frequency in MHz and
# CPU time. The references at a quarter step cost nothing here.
proc corner {settings} {
    set figures [dict create path test]
    foreach {setting megahertz cpu} $settings {
        set label [time_step::label {*}$setting]
        dict set figures f_mhz_$label $megahertz
        dict set figures cpu_s_per_ns_$label $cpu
    }
    return $figures
}

# trap 3 ps is 1.5 MHz low and costs 1.1, trap 4 ps is ERROR4 low and costs 0.9
proc ring {{error4 {2.5 2.5 2.5}}} {
    set ring [dict create]
    foreach name {tt ss_cold ff_hot} error $error4 {
        dict set ring $name [corner [list \
                {gear 4 base} 4226.0 1.0 {gear 1 base} 4236.0 3.0 {gear 0.25 base} 4236.5 9.0 \
                {trap 3 base} 4235.0 1.1 {trap 0.75 base} 4236.5 4.0 \
                {trap 4 base} [expr {4236.5 - $error}] 0.9 {trap 1 base} 4236.5 3.5 \
                {trap 3 klu} 4235.0 0.5]]
    }
    return $ring
}

set rows {{gear 4 base} {gear 1 base} {trap 3 base} {trap 3 klu} {trap 4 base}}

test quarter-1.1 {error against the quarter step, with its sign} -body {
    set figures [dict get [ring] tt]
    list [format %.2f [expr {[time_step::quarter_error $figures trap 3 base] / 1e6}]] \
            [format %.2f [expr {[time_step::quarter_error $figures gear 1 base] / 1e6}]]
} -result {-1.50 -0.50}

test quarter-1.3 {the quarter of 4 ps is the 1 ps run} -body {
    format %.2f [expr {[time_step::quarter_error [dict get [ring] tt] gear 4 base] / 1e6}]
} -result -10.00

test quarter-1.2 {no quarter-step run gives no error} -body {
    time_step::quarter_error [dict get [ring] tt] gear 0.25 base
} -result {}

test choose-1.1 {the cheapest setting within 2 MHz at every corner} -body {
    time_step::choose [ring] $rows
} -result {trap 3 base}

test choose-1.2 {a cheaper setting 1.2 MHz off at every corner wins} -body {
    time_step::choose [ring {1.2 -1.2 1.2}] $rows
} -result {trap 4 base}

test choose-1.3 {2.5 MHz off at tt alone rules a setting out} -body {
    time_step::choose [ring {2.5 1.0 1.0}] $rows
} -result {trap 3 base}

test choose-1.4 {2.5 MHz off at ff_hot alone rules a setting out} -body {
    time_step::choose [ring {1.0 1.0 -2.5}] $rows
} -result {trap 3 base}

test choose-1.5 {solver variants are not chosen on the ring} -body {
    lsearch -exact [time_step::choose [ring] $rows] klu
} -result -1

test choose-1.6 {no setting within the limit fails} -body {
    time_step::choose [ring] {{gear 4 base} {trap 4 base}}
} -returnCodes error -match glob -result {*no setting lies within 2.0 MHz*}

test choose-1.7 {a missing figure fails} -body {
    set ring [ring]
    dict set ring ss_cold [dict remove [dict get $ring ss_cold] cpu_s_per_ns_trap_3p_base]
    time_step::choose $ring $rows
} -returnCodes error -match glob -result {*has no cpu_s_per_ns_trap_3p_base}

test figures-1.1 {a missing log fails} -body {
    time_step::figures [file join $root tests cases missing.log]
} -returnCodes error -match glob -result {*no log at*}

cleanupTests
