# OpenROAD flow figures: route violations, worst slack and power

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    flowreports::read_text [file join $::cases $name]
}

# route violations

test route-1.1 {the last iteration counts, not the first} -body {
    flowreports::route_violations [case route.log] [case route.json]
} -result 0

test route-1.2 {violations left after the last iteration} -body {
    flowreports::route_violations [case route_left.log] [case route_left.json]
} -result 3

test route-1.3 {a log and metrics that disagree fail} -body {
    flowreports::route_violations [case route.log] [case route_left.json]
} -returnCodes error -result {flow: the route log counts 0 violations and its metrics 3}

test route-1.4 {a route that never completes fails} -body {
    flowreports::route_violations [case route_unfinished.log] [case route.json]
} -returnCodes error -result {flow: the route log never completes detail routing}

test route-1.5 {a count that is not a number fails} -body {
    flowreports::route_violations [case route_garbled.log] [case route.json]
} -returnCodes error -result {flow: the route log gives no violation count}

test route-1.6 {metrics without the final count fail} -body {
    flowreports::route_violations [case route.log] [case route_no_count.json]
} -returnCodes error -result {flow: the route metrics hold 0 violation counts, not one}

test route-1.7 {a missing log fails} -body {
    flowreports::read_text [file join $cases no_such.log]
} -returnCodes error -match glob -result {flow: no report at *no_such.log}

# worst slack

test slack-1.1 {hold is the worst} -body {
    flowreports::worst_slack [case corner_fast.rpt]
} -result 0.1067

test slack-1.2 {setup is the worst, read in either order} -body {
    flowreports::worst_slack [case corner_setup_worst.rpt]
} -result 0.8123

test slack-1.3 {a negative slack keeps its sign} -body {
    flowreports::worst_slack [case corner_negative.rpt]
} -result -0.0420

test slack-1.4 {a missing hold section fails} -body {
    flowreports::worst_slack [case corner_no_hold.rpt]
} -returnCodes error -result {flow: the report gives 0 worst min slacks, not one}

test slack-1.5 {a slack reported twice fails} -body {
    flowreports::worst_slack [case corner_twice.rpt]
} -returnCodes error -result {flow: the report gives 2 worst min slacks, not one}

test slack-1.6 {an unconstrained design fails} -body {
    flowreports::worst_slack [case corner_unconstrained.rpt]
} -returnCodes error -result {flow: worst max slack reads "INF", not a number}

test slack-1.7 {a garbled slack fails} -body {
    flowreports::worst_slack [case corner_garbled.rpt]
} -returnCodes error -result {flow: worst min slack reads "0.1O67", not a number}

# power

test power-1.1 {the total in mW} -body {
    format %.7f [flowreports::power_mw [case corner_fast.rpt]]
} -result 0.1966679

test power-1.2 {a truncated total fails} -body {
    flowreports::power_mw [case corner_garbled.rpt]
} -returnCodes error -result {flow: the report gives 0 power totals, not one}

test power-1.3 {a total that is not the sum of its parts fails} -body {
    flowreports::power_mw [case corner_power_parts.rpt]
} -returnCodes error -result {flow: the power total 1.966679e-01 is not the sum of its parts}

test power-1.4 {a table in other units fails} -body {
    flowreports::power_mw [case corner_power_unit.rpt]
} -returnCodes error -result {flow: the report has no power table in watts}

# script

test script-1.1 {no run folder fails before the flow starts} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec [info nameofexecutable] [file join $root flow flow.tcl] 2>@1} output]
    array set ::env $saved
    list $code $output
} -match glob -result {1 {flow: give a run folder, or run under signoff*}}

cleanupTests
