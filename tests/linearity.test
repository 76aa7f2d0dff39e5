# Linearity figure tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl linearity.tcl]

proc codes {count} {
    set result {}
    for {set code 0} {$code < $count} {incr code} {
        lappend result $code
    }
    return $result
}

proc ideal {lsb} {
    lmap code [codes 64] {expr {$code * $lsb}}
}

proc rounded {result} {
    dict map {key value} $result {format %.4f $value}
}

test endpoint-1.1 {an ideal transfer has no error} -body {
    rounded [linearity::endpoint [ideal 1.2e-6]]
} -result {inl 0.0000 dnl 0.0000 lsb 0.0000}

test endpoint-1.2 {one code 0.3 LSB high gives INL 0.3 and DNL 0.3} -body {
    set values [ideal 1.0]
    lset values 20 20.3
    rounded [linearity::endpoint $values]
} -result {inl 0.3000 dnl 0.3000 lsb 1.0000}

test endpoint-1.3 {a missing code at the 7 to 8 carry is DNL 1} -body {
    set values [lmap code [codes 64] {expr {$code < 8 ? $code : $code + 1}}]
    dict get [rounded [linearity::endpoint $values]] dnl
} -result 0.9688

test endpoint-1.4 {a falling transfer reads the same as a rising one} -body {
    set values [lmap code [codes 64] {expr {-$code}}]
    lset values 10 -10.25
    rounded [linearity::endpoint $values]
} -result {inl 0.2500 dnl 0.2500 lsb -1.0000}

test endpoint-1.5 {the worst is found at the start or at the end} -body {
    set early [ideal 1.0]
    lset early 2 2.4
    lset early 60 60.2
    set late [ideal 1.0]
    lset late 2 2.2
    lset late 60 60.4
    list [dict get [rounded [linearity::endpoint $early]] inl] [dict get [rounded [linearity::endpoint $late]] inl]
} -result {0.4000 0.4000}

test endpoint-1.6 {a flat transfer fails} -body {
    linearity::endpoint {1 1 1 1}
} -returnCodes error -match glob -result {*flat*}

test endpoint-1.7 {too few codes fail} -body {
    linearity::endpoint {1 2}
} -returnCodes error -match glob -result {*at least 3*}

test line-1.1 {points on a line} -body {
    rounded [linearity::line_deviation {7 14 21 28} {4.2e9 4.1e9 4.0e9 3.9e9}]
} -result {deviation 0.0000 slope -14285714.2857}

test line-1.2 {one point 20 MHz off a falling line, at either end, leaves 12.44 MHz after the fit} -body {
    set codes {7 14 21 28 35 42 49 56 63}
    set line [lmap code $codes {expr {4.25e9 - $code * 500e6 / 63.0}}]
    set first $line
    lset first 0 [expr {[lindex $line 0] + 20e6}]
    set last $line
    lset last end [expr {[lindex $line end] - 20e6}]
    lmap values [list $first $last] {
        format %.2f [expr {[dict get [linearity::line_deviation $codes $values] deviation] / 1e6}]
    }
} -result {12.44 12.44}

test line-1.3 {mismatched lists fail} -body {
    linearity::line_deviation {1 2 3} {1 2}
} -returnCodes error -match glob -result {*three or more points*}

test line-1.4 {equal x fails} -body {
    linearity::line_deviation {5 5 5} {1 2 3}
} -returnCodes error -match glob -result {*every x is the same*}

proc percent {result} {
    list [lmap error [dict get $result errors] {format %.3f [expr {$error * 100}]}] \
            [format %.3f [expr {[dict get $result worst] * 100}]] [dict get $result index]
}

test relative-1.1 {errors over the reference, with the worst and where it is} -body {
    percent [linearity::relative_errors {8.4 16.9 25.28} {8.433 16.866 25.28}]
} -result {{0.391 0.202 0.000} 0.391 0}

test relative-1.2 {the worst is found first or last} -body {
    list [percent [linearity::relative_errors {1.02 2.02 3.03} {1 2 3}]] \
            [percent [linearity::relative_errors {1.01 2.02 3.06} {1 2 3}]]
} -result {{{2.000 1.000 1.000} 2.000 0} {{1.000 1.000 2.000} 2.000 2}}

test relative-1.3 {a pin at twice or at none of the current reads 100%} -body {
    list [percent [linearity::relative_errors {16e-6 1e-12} {8e-6 8e-6}]]
} -result {{{100.000 100.000} 100.000 0}}

test relative-1.4 {a negative reference divides by its magnitude} -body {
    percent [linearity::relative_errors {-1.01 1.01} {-1 1}]
} -result {{1.000 1.000} 1.000 0}

test relative-1.5 {lists of unequal length fail} -body {
    linearity::relative_errors {1 2 3} {1 2}
} -returnCodes error -result {linearity: 3 values against 2 references}

test relative-1.6 {no values fail} -body {
    linearity::relative_errors {} {}
} -returnCodes error -result {linearity: 0 values against 0 references}

test relative-1.7 {a value or reference that is no number fails} -body {
    lmap pair {{x 1} {1 {}} {nan 1} {1 Inf}} {
        catch {linearity::relative_errors [list [lindex $pair 0]] [list [lindex $pair 1]]}
    }
} -result {1 1 1 1}

test relative-1.8 {a zero reference fails} -body {
    linearity::relative_errors {1 2} {1 0}
} -returnCodes error -result {linearity: reference 2 is zero}

cleanupTests
