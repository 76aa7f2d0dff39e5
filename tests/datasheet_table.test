# Datasheet results table tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl datasheet.tcl]
set cases [file join $root tests cases datasheet_table]

proc table {values} {
    set rows [datasheet::limits [file join $::cases limits.toml]]
    datasheet::results $rows [datasheet::values [file join $::cases $values]]
}

proc line {table name} {
    foreach line [split $table \n] {
        if {[string match "| $name |*" $line]} {
            set cells [split [string map {\\| \x01} $line] |]
            return [lmap cell [lrange $cells 1 end-1] {string trim [string map {\x01 \\|} $cell]}]
        }
    }
    error "no line for $name"
}

test limits-1.1 {rows come in file order with their bounds} -body {
    lmap row [datasheet::limits [file join $cases limits.toml]] {
        list [dict get $row name] [dict get $row min] [dict get $row max]
    }
} -result {{top {} 4.275} {top_tt {} 4.275} {bottom 3.70 {}}}

test results-1.1 {a max row takes its greatest value as the worst} -body {
    lrange [line [table values.csv] top] 4 7
} -result {4.239 4.246 4.257 ss_cold}

test results-1.2 {a min row takes its least value as the worst, in either order} -body {
    list [lrange [line [table values.csv] bottom] 4 7] [lrange [line [table values_reordered.csv] bottom] 4 7]
} -result {{3.735 3.747 3.761 ff_cold} {3.735 3.747 3.761 ff_cold}}

test results-1.4 {a value past its limit is missed} -body {
    set rows [datasheet::limits [file join $::cases limits.toml]]
    set values [dict create top {{tt 4.2459} {ss_cold 4.2868}} top_tt {{tt 4.2459}} bottom {{tt 3.7473}}]
    list [lindex [line [datasheet::results $rows $values] top] end] \
            [lindex [line [datasheet::results $rows $values] bottom] end]
} -result {missed met}

test results-1.3 {a row held at tt alone borrows its twin's words} -body {
    lindex [line [table values.csv] top_tt] 1
} -result {Highest step \| average, at tt alone}

test results-1.5 {the start-up row names the supply ramp of its bench} -body {
    set row [dict create name startup about "From the supply at 90%" stretch 0]
    datasheet::what $row [list $row]
} -result {From the supply at 90%, VDD ramped from 0 V in 10 ns, with IREF, the test pin and the static and trim bits rising with it}

test results-1.6 {a row with no value at any corner is not measured} -body {
    set rows [datasheet::limits [file join $::cases limits.toml]]
    set values [dict create top {{tt 4.2459}} bottom {{tt 3.7473}}]
    lrange [line [datasheet::results $rows $values] top_tt] 4 end
} -result {{} {} {} {} {} {not measured}}

test values-1.1 {a garbled value line fails} -body {
    datasheet::values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*not a value*}

test values-1.2 {a file without signoff's header fails} -body {
    datasheet::values [file join $cases no_header.csv]
} -returnCodes error -match glob -result {*header*}

test values-1.3 {a missing file fails} -body {
    datasheet::values [file join $cases none.csv]
} -returnCodes error -match glob -result {*is missing}

test number-1.1 {numbers keep four digits and no exponent} -body {
    lmap value {0.031 494.66 0.00012345 4.25755} {datasheet::number $value}
} -result {0.031 494.7 0.0001234 4.258}

cleanupTests
