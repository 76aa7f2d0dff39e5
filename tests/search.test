# Secant trim search tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl search.tcl]

proc line {offset slope code} {
    expr {$offset + $slope * $code}
}

# Static DAC: about 90 base units plus the code
proc static_ring {code} {
    expr {9.22e7 * pow($code + 90, 0.8)}
}

# Dynamic span against trim, I = I_nom (26 + T) / 42
proc span {code} {
    expr {500e6 * pow((26.0 + $code) / 42, 0.8)}
}

proc falling_ring {code} {
    expr {1.1e8 * pow(120 - $code, 0.8)}
}

proc nearest {measure target lo hi} {
    set best $lo
    set distance Inf
    for {set code $lo} {$code <= $hi} {incr code} {
        set gap [expr {abs([{*}$measure $code] - $target)}]
        if {$gap < $distance} {
            set distance $gap
            set best $code
        }
    }
    return $best
}

# Runs a search over many targets, collecting misses and the most runs
proc sweep {measure lo hi targets} {
    set misses {}
    set most 0
    foreach target $targets {
        set result [search::secant $measure $target $lo $hi]
        set expected [nearest $measure $target $lo $hi]
        if {[dict get $result code] != $expected} {
            lappend misses [list $target [dict get $result code] $expected]
        }
        set most [expr {max($most, [dict get $result runs])}]
    }
    list $misses [expr {$most <= 4}]
}

proc logged {measure code} {
    lappend ::calls $code
    {*}$measure $code
}

test secant-1.1 {linear rising, code and runs} -body {
    set result [search::secant {line 10 3.7} 100 0 63]
    list [dict get $result code] [dict get $result runs] \
            [lmap pair [dict get $result pairs] {lindex $pair 0}] [dict get $result clamped]
} -result {24 4 {16 47 24 25} 0}

test secant-1.2 {linear rising, nearer to the upper neighbour} -body {
    set result [search::secant {line 10 3.7} 101 0 63]
    list [dict get $result code] [dict get $result runs]
} -result {25 4}

test secant-1.3 {linear falling} -body {
    set result [search::secant {line 4.5e9 -7.9e6} 4.25e9 0 63]
    list [dict get $result code] [dict get $result runs] [dict get $result clamped]
} -result {32 4 0}

test secant-1.4 {curved static ring over its range} -body {
    set targets {}
    for {set index 0} {$index < 40} {incr index} {
        lappend targets [expr {3.5e9 + $index * 37e6}]
    }
    sweep static_ring 0 63 $targets
} -result {{} 1}

test secant-1.5 {curved falling ring over its range} -body {
    set targets {}
    for {set index 0} {$index < 40} {incr index} {
        lappend targets [expr {4.0e9 + $index * 23e6}]
    }
    sweep falling_ring 0 63 $targets
} -result {{} 1}

test secant-1.6 {trim for a 500 MHz span} -body {
    set result [search::secant span 500e6 0 31]
    list [dict get $result code] [expr {[dict get $result runs] <= 4}]
} -result {16 1}

test secant-1.7 {target above the range is clamped} -body {
    set result [search::secant {line 10 3.7} 1000 0 63]
    list [dict get $result code] [dict get $result clamped] [dict get $result runs]
} -result {63 1 3}

test secant-1.8 {target below a falling range is clamped} -body {
    set result [search::secant {line 4.5e9 -7.9e6} 3e9 0 63]
    list [dict get $result code] [dict get $result clamped]
} -result {63 1}

test secant-1.9 {target beyond the low end is clamped} -body {
    set result [search::secant {line 10 3.7} -5 0 63]
    list [dict get $result code] [dict get $result clamped]
} -result {0 1}

test secant-1.10 {budget exceeded fails} -body {
    search::secant {line 10 3.7} 100 0 63 {} 3
} -returnCodes error -match glob -result {*needs more than 3 runs*}

test secant-1.11 {no code measured twice} -body {
    set ::calls {}
    set result [search::secant {logged static_ring} 4.25e9 0 63]
    list [expr {[llength $::calls] == [dict get $result runs]}] \
            [expr {[llength [lsort -unique $::calls]] == [llength $::calls]}]
} -result {1 1}

test secant-1.12 {start codes from a model} -body {
    set result [search::secant {line 10 3.7} 100 0 63 {23 25}]
    list [dict get $result code] [dict get $result runs]
} -result {24 3}

test secant-1.13 {flat measure fails} -body {
    search::secant {line 0.6 0} 1 0 63
} -returnCodes error -match glob -result {*same value at codes*}

test secant-1.14 {start code out of range fails} -body {
    search::secant {line 10 3.7} 100 0 63 {16 64}
} -returnCodes error -match glob -result {*start code "64"*}

test secant-1.15 {failing measure names the code} -body {
    search::secant {error "no edges"} 100 0 63
} -returnCodes error -result {search: measure failed at code 16: no edges}

cleanupTests
