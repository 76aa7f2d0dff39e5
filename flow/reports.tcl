# Figures from the OpenROAD flow's logs and the per-corner timing reports

package require Tcl 8.6
package provide flowreports 1.0

namespace eval flowreports {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc flowreports::read_text {path} {
    if {![file isfile $path]} {
        error "flow: no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Detailed-route violations after the last iteration of the last detailed_route, checked
# against the count the flow wrote to its metrics
proc flowreports::route_violations {log metrics} {
    set complete [string last {Complete detail routing.} $log]
    if {$complete < 0} {
        error "flow: the route log never completes detail routing"
    }
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} \
            [string range $log 0 $complete]]
    if {![llength $counts]} {
        error "flow: the route log gives no violation count"
    }
    set count [lindex $counts end]

    set metric [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $metrics]
    if {[llength $metric] != 2} {
        error "flow: the route metrics hold [expr {[llength $metric] / 2}] violation counts, not one"
    }
    if {[lindex $metric 1] != $count} {
        error "flow: the route log counts $count violations and its metrics [lindex $metric 1]"
    }
    return $count
}

# Worst of setup and hold: OpenSTA's report_worst_slack -max and -min, each exactly once
proc flowreports::worst_slack {report} {
    variable number
    set worst {}
    foreach side {max min} {
        set found [regexp -all -line -inline "^worst slack $side (\\S+)\\s*\$" $report]
        if {[llength $found] != 2} {
            error "flow: the report gives [expr {[llength $found] / 2}] worst $side slacks, not one"
        }
        set value [lindex $found 1]
        if {![regexp "^$number\$" $value]} {
            error "flow: worst $side slack reads \"$value\", not a number"
        }
        lappend worst $value
    }
    return [tcl::mathfunc::min {*}$worst]
}

# Total of OpenSTA's report_power, which is in watts, in mW
proc flowreports::power_mw {report} {
    variable number
    if {![regexp -line {^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} $report]
            || ![regexp -line {^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$} $report]} {
        error "flow: the report has no power table in watts"
    }
    set totals [regexp -all -line -inline "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\\s*\$" $report]
    if {[llength $totals] != 5} {
        error "flow: the report gives [expr {[llength $totals] / 5}] power totals, not one"
    }
    lassign $totals -> internal switching leakage total
    set sum [expr {$internal + $switching + $leakage}]
    if {$total <= 0 || abs($sum - $total) > 0.01 * $total} {
        error "flow: the power total $total is not the sum of its parts"
    }
    return [expr {$total * 1e3}]
}
