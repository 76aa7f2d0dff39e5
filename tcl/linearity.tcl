# Linearity figures of a DAC transfer and of a frequency staircase

package require Tcl 8.6
package provide linearity 1.0

namespace eval linearity {}

# Endpoint INL and DNL in LSB of a transfer given code by code from code 0
proc linearity::endpoint {values} {
    set count [llength $values]
    if {$count < 3} {
        error "linearity: $count codes, at least 3 needed"
    }
    set first [expr {double([lindex $values 0])}]
    set lsb [expr {([lindex $values end] - $first) / ($count - 1.0)}]
    if {$lsb == 0} {
        error "linearity: the transfer is flat"
    }

    set inl 0.0
    set dnl 0.0
    set previous $first
    for {set code 1} {$code < $count} {incr code} {
        set value [lindex $values $code]
        set inl [expr {max($inl, abs(($value - $first) / $lsb - $code))}]
        set dnl [expr {max($dnl, abs(($value - $previous) / $lsb - 1))}]
        set previous $value
    }
    return [dict create inl $inl dnl $dnl lsb $lsb]
}

# Largest distance of points from their least-squares line
proc linearity::line_deviation {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "linearity: a line fit needs three or more points of x and y, got [llength $xs] and [llength $ys]"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "linearity: every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $my - $slope * ($x - $mx)))}]
    }
    return [dict create deviation $worst slope $slope]
}

# Relative error of each value against its reference, |value - reference| / |reference|,
# with the worst and its index
proc linearity::relative_errors {values references} {
    if {![llength $values] || [llength $values] != [llength $references]} {
        error "linearity: [llength $values] values against [llength $references] references"
    }
    set errors {}
    set worst {}
    set index 0
    foreach value $values reference $references {
        foreach number [list $value $reference] {
            if {![string is double -strict $number] || $number != $number || abs($number) == Inf} {
                error "linearity: \"$number\" is not a number"
            }
        }
        if {$reference == 0} {
            error "linearity: reference [expr {$index + 1}] is zero"
        }
        set error [expr {abs($value - $reference) / abs(double($reference))}]
        lappend errors $error
        if {$worst eq "" || $error > [lindex $errors $worst]} {
            set worst $index
        }
        incr index
    }
    return [dict create errors $errors worst [lindex $errors $worst] index $worst]
}
