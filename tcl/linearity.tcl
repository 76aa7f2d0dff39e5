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
