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

# Settle figures of each corner, start and step in ns, as the settle bench logs them
proc settle_figures {values} {
    set result [dict create]
    foreach {corner start step} $values {
        dict set result $corner [dict create path $corner start_settle_ns $start step_settle_ns $step]
    }
    return $result
}

test settles-1.1 {the longest of each process, with its corner and the corners measured} -body {
    set longest [time_step::longest_settles [settle_figures {
        tt 5.0 6.75 ss_cold 17.25 13.5 ss_hot 14.75 12.25 ff_cold 4.5 6.0 ff_hot 5.25 7.25}]]
    list [dict get $longest ss] [dict get $longest tt]
} -result {{corners {ss_cold ss_hot} start {17.25 ss_cold} step {13.5 ss_cold}} {corners tt start {5.0 tt} step {6.75 tt}}}

test settles-1.2 {the longest is found at either corner, start and step apart} -body {
    set longest [time_step::longest_settles [settle_figures {ss_cold 14.75 13.5 ss_hot 17.25 12.25}]]
    list [dict get $longest ss start] [dict get $longest ss step]
} -result {{17.25 ss_hot} {13.5 ss_cold}}

test settles-1.3 {settles within those of tcl/circuit.tcl pass} -body {
    time_step::check_settles [time_step::longest_settles [settle_figures {tt 5.0 6.75 ss_cold 17.25 13.5 ff_hot 5.25 7.25}]]
} -result {}

test settles-1.4 {a step settle longer than its process is given fails} -body {
    time_step::check_settles [time_step::longest_settles [settle_figures {tt 5.0 6.75 ff_cold 4.5 10.0}]]
} -returnCodes error -result {time_step: the step settle of ff runs is 8.0 ns, ff_cold needs 10.0 ns}

test settles-1.5 {a start settle longer than its process is given fails} -body {
    time_step::check_settles [time_step::longest_settles [settle_figures {tt 9.5 6.75}]]
} -returnCodes error -result {time_step: the start settle of tt runs is 9.25 ns, tt needs 9.5 ns}

test settles-1.6 {the table gives each process its corners and a row for the others} -body {
    time_step::settle_table [time_step::longest_settles [settle_figures {
        tt 5.0 6.75 ss_cold 17.25 13.5 ss_hot 14.75 12.25 ff_cold 4.5 6.0 ff_hot 5.25 7.25}]]
} -result {| Process | Measured at | Start settle (ns) | Longest start (ns) | Step settle (ns) | Longest step (ns) |
|---|---|---|---|---|---|
| tt | tt | 9.25 | 5.00 (tt) | 8.00 | 6.75 (tt) |
| ss | ss_cold, ss_hot | 32.50 | 17.25 (ss_cold) | 25.00 | 13.50 (ss_cold) |
| ff | ff_cold, ff_hot | 8.25 | 5.25 (ff_hot) | 8.00 | 7.25 (ff_hot) |
| any other | none | 32.50 | | 25.00 | |
}

test settles-1.7 {a missing figure fails} -body {
    time_step::longest_settles [dict create tt [dict create path tt.log start_settle_ns 5.0]]
} -returnCodes error -result {time_step: tt.log has no step_settle_ns}

cleanupTests
