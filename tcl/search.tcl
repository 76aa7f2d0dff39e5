# Secant search over integer trim codes

package require Tcl 8.6
package provide search 1.0

namespace eval search {
    namespace export secant
}

proc search::secant {measure target lo hi {start {}} {budget 4}} {
    foreach {name value} [list LO $lo HI $hi BUDGET $budget] {
        if {![string is entier -strict $value]} {
            error "search: $name must be an integer, got \"$value\""
        }
    }
    if {$lo > $hi} {
        error "search: empty code range $lo to $hi"
    }
    if {![string is double -strict $target]} {
        error "search: target must be a number, got \"$target\""
    }
    if {$start eq ""} {
        set start [list [expr {$lo + round(($hi - $lo) / 4.0)}] \
                [expr {$lo + round(3 * ($hi - $lo) / 4.0)}]]
    }
    if {[llength $start] != 2} {
        error "search: START must hold two codes, got \"$start\""
    }
    foreach code $start {
        if {![string is entier -strict $code] || $code < $lo || $code > $hi} {
            error "search: start code \"$code\" is not an integer in $lo to $hi"
        }
    }

    set state [dict create measure $measure target $target lo $lo hi $hi \
            budget $budget values {} pairs {}]

    if {$lo == $hi} {
        Evaluate state $lo
        return [Result $state $lo 0]
    }
    if {[lindex $start 0] == [lindex $start 1]} {
        error "search: the two start codes are equal ([lindex $start 0])"
    }

    foreach code $start {
        Evaluate state $code
    }
    while 1 {
        set found [Confirmed $state]
        if {[llength $found]} {
            return [Result $state {*}$found]
        }
        Evaluate state [Next $state]
    }
}

proc search::Evaluate {stateName code} {
    upvar 1 $stateName state
    if {[dict exists $state values $code]} {
        return [dict get $state values $code]
    }
    set runs [dict size [dict get $state values]]
    if {$runs >= [dict get $state budget]} {
        error "search: target [dict get $state target] needs more than\
                [dict get $state budget] runs (tried [dict get $state pairs])"
    }
    if {[catch {{*}[dict get $state measure] $code} value]} {
        error "search: measure failed at code $code: $value"
    }
    if {![string is double -strict $value] || $value != $value} {
        error "search: measure gave \"$value\" at code $code"
    }
    dict set state values $code $value
    dict lappend state pairs [list $code $value]
    return $value
}

# Measure rises with the code for +1 and falls for -1
proc search::Direction {state} {
    set values [dict get $state values]
    set codes [lsort -integer [dict keys $values]]
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set difference [expr {[dict get $values $high] - [dict get $values $low]}]
    if {$difference == 0} {
        error "search: measure gives the same value at codes $low and $high,\
                so it has no slope to follow"
    }
    return [expr {$difference > 0 ? 1 : -1}]
}

# Returns {code clamped} once the nearest code is shown, else nothing
proc search::Confirmed {state} {
    set values [dict get $state values]
    set target [dict get $state target]
    set lo [dict get $state lo]
    set hi [dict get $state hi]
    set direction [Direction $state]

    # offset rises with the code whatever the slope
    set offset [dict create]
    dict for {code value} $values {
        dict set offset $code [expr {$direction * ($value - $target)}]
    }

    dict for {code distance} $offset {
        if {$distance == 0} {
            return [list $code 0]
        }
    }
    if {[dict exists $offset $lo] && [dict get $offset $lo] > 0} {
        return [list $lo 1]
    }
    if {[dict exists $offset $hi] && [dict get $offset $hi] < 0} {
        return [list $hi 1]
    }
    dict for {code distance} $offset {
        set above [expr {$code + 1}]
        if {$distance < 0 && [dict exists $offset $above] && [dict get $offset $above] > 0} {
            if {-$distance <= [dict get $offset $above]} {
                return [list $code 0]
            }
            return [list $above 0]
        }
    }
    return {}
}

proc search::Next {state} {
    set values [dict get $state values]
    set target [dict get $state target]
    set lo [dict get $state lo]
    set hi [dict get $state hi]

    # secant through the two values nearest the target
    set ranked [lsort -real -index 1 [lmap {code value} $values {
        list $code [expr {abs($value - $target)}]
    }]]
    set near [lindex $ranked 0 0]
    set other [lindex $ranked 1 0]
    set nearValue [dict get $values $near]
    set otherValue [dict get $values $other]
    if {$nearValue != $otherValue} {
        set next [expr {round($near + ($target - $nearValue) * ($near - $other)
                / double($nearValue - $otherValue))}]
        set next [expr {min($hi, max($lo, $next))}]
        if {![dict exists $values $next]} {
            return $next
        }
    }

    # Secant stalled on a known code, so step to the neighbour across the target
    set direction [Direction $state]
    if {$direction * ($nearValue - $target) < 0} {
        return [expr {min($hi, $near + 1)}]
    }
    return [expr {max($lo, $near - 1)}]
}

proc search::Result {state code clamped} {
    set values [dict get $state values]
    return [dict create code $code value [dict get $values $code] \
            runs [dict size $values] pairs [dict get $state pairs] clamped $clamped]
}
