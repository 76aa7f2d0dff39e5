# Trim routine: static code for f_H with the dynamic DAC off, then the trim code for the span,
# chosen on the model and confirmed on transistors

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] circuit.tcl]
source [file join $circuit::here model.tcl]

namespace eval trim {
    variable f_high 4.25e9
    variable span 500e6
    variable nominal 16

    # Two confirmed settings are compared by their errors over the rows' limits
    variable fh_limit 20e6
    variable span_limit 25e6
}

# Index of the value nearest TARGET once OFFSET is added, skipping values that are {}
proc trim::nearest {values target {offset 0.0}} {
    set best {}
    set distance Inf
    set index 0
    foreach value $values {
        if {$value ne ""} {
            set gap [expr {abs($value + $offset - $target)}]
            if {$gap < $distance} {
                set distance $gap
                set best $index
            }
        }
        incr index
    }
    if {$best eq ""} {
        error "trim: the model has no answer for any code"
    }
    return $best
}

proc trim::model_highs {tables} {
    variable nominal
    set settings {}
    for {set static 0} {$static < 64} {incr static} {
        lappend settings [list $static 0 $nominal]
    }
    return [model::frequencies $tables $settings]
}

# Model span at each trim code, {} where either end has no answer
proc trim::model_spans {tables static} {
    set settings {}
    for {set trim 0} {$trim < 32} {incr trim} {
        lappend settings [list $static 0 $trim] [list $static 63 $trim]
    }
    lmap {high low} [model::frequencies $tables $settings] {
        if {$high eq "" || $low eq ""} {
            string cat
        } else {
            expr {$high - $low}
        }
    }
}

# Confirming run: the whole circuit at code 0, which carries no dynamic current and so
# gives f_H, then at code 63, which gives the span
proc trim::confirm {static trim} {
    set plan [concat [circuit::plan 0] [circuit::plan 63 0 $circuit::step_settle]]
    lassign [circuit::ring_run trim_${static}_$trim $static $trim $plan] high low
    return [dict create static $static trim $trim \
            f_high [dict get $high frequency] \
            span [expr {[dict get $high frequency] - [dict get $low frequency]}] \
            i_top [expr {[dict get $high i_static] - [dict get $high i_dynamic]}] \
            v_top [dict get $high v_top]]
}

proc trim::score {confirmed} {
    variable f_high
    variable span
    variable fh_limit
    variable span_limit
    set highError [expr {abs([dict get $confirmed f_high] - $f_high) / $fh_limit}]
    set spanError [expr {abs([dict get $confirmed span] - $span) / $span_limit}]
    return [expr {max($highError, $spanError)}]
}

# Codes that the model alone picks: the static code nearest f_H with the dynamic DAC off,
# then the trim nearest the span at that static code
proc trim::model_choice {tables} {
    variable f_high
    variable span
    set highs [model_highs $tables]
    set static [nearest $highs $f_high]
    set spans [model_spans $tables $static]
    set trim [nearest $spans $span]
    return [dict create static $static trim $trim f_high [lindex $highs $static] \
            span [lindex $spans $trim] highs $highs spans $spans]
}

# Model-first trim. The model picks both codes, one run confirms them on transistors, and
# where the measured errors, taken as offsets on the model, point to other codes a second
# run confirms those. The better of the confirmed settings is kept.
proc trim::calibrate {} {
    variable f_high
    variable span
    set tables [model::tables]

    set choice [model_choice $tables]
    set highs [dict get $choice highs]
    set spans [dict get $choice spans]
    set static [dict get $choice static]
    set trim [dict get $choice trim]
    set model [dict create static $static trim $trim \
            f_high [dict get $choice f_high] span [dict get $choice span]]

    set first [confirm $static $trim]
    set chosen $first
    set runs 1
    set highOffset [expr {[dict get $first f_high] - [lindex $highs $static]}]
    set spanOffset [expr {[dict get $first span] - [lindex $spans $trim]}]
    set nextStatic [nearest $highs $f_high $highOffset]
    if {$nextStatic != $static} {
        set spans [model_spans $tables $nextStatic]
    }
    set nextTrim [nearest $spans $span $spanOffset]
    if {$nextStatic != $static || $nextTrim != $trim} {
        set second [confirm $nextStatic $nextTrim]
        incr runs
        if {[score $second] <= [score $first]} {
            set chosen $second
        }
    }
    dict set chosen runs $runs
    dict set chosen model $model
    dict set chosen tables $tables
    dict set chosen highs $highs
    dict set chosen high_offset $highOffset
    dict set chosen span_offset $spanOffset
    return $chosen
}

proc trim::report {calibration} {
    dict with calibration {
        puts [format "fh_error_mhz = %.3f" [expr {abs($f_high - $trim::f_high) / 1e6}]]
        puts [format "span_mhz = %.3f" [expr {$span / 1e6}]]
        puts [format "span_error_mhz = %.3f" [expr {abs($span - $trim::span) / 1e6}]]
        puts "static_code = $static"
        puts "trim_code = $trim"
        puts [format "f_high_ghz = %.5f" [expr {$f_high / 1e9}]]
        puts [format "i_top_ua = %.2f" [expr {$i_top * 1e6}]]
        puts [format "v_top_v = %.4f" $v_top]
        puts "ring_runs = $runs"
        puts "model_static_code = [dict get $model static]"
        puts "model_trim_code = [dict get $model trim]"
        puts [format "model_fh_offset_mhz = %.3f" [expr {$high_offset / 1e6}]]
        puts [format "model_span_offset_mhz = %.3f" [expr {$span_offset / 1e6}]]

        # Static range on the model, whose f_H offset is printed above. Where the top codes
        # push TOP past the model's ring table, the highest code it answers is printed.
        set low [lindex $highs 0]
        if {$low eq ""} {
            error "trim: the model has no answer at static 0"
        }
        puts [format "model_f_static0_ghz = %.5f" [expr {$low / 1e9}]]
        set top [lsearch -not -exact -all $highs {}]
        if {![llength $top]} {
            error "trim: the model has no answer at any static code"
        }
        set top [lindex $top end]
        puts "model_static_top_code = $top"
        puts [format "model_f_static_top_ghz = %.5f" [expr {[lindex $highs $top] / 1e9}]]
    }
}
