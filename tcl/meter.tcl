# Edge-counting frequency meter for ngspice wrdata files

package require Tcl 8.6
package provide meter 1.0

namespace eval meter {
    namespace export load column sample rising frequency settled settle_time windows steps average cycle_average average_settled settling sweep_figures return_error

    variable minimum_edges 8
    variable skew 2e-9
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# A finite number as ngspice writes it
proc meter::is_number {text} {
    variable number
    regexp $number $text
}

# Reading

proc meter::load {file} {
    variable number

    if {![file isfile $file]} {
        error "meter: data file $file does not exist"
    }
    set channel [open $file r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        error "meter: data file $file is empty"
    }

    set names {}
    set rows {}
    set lineNumber 0
    set lastTime {}
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }

        if {![llength $names]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[regexp $number [lindex $fields 0]]} {
                error "meter: $file has no header line of vector names"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "meter: $file repeats a vector name in its header"
            }
            set names $fields
            set format "[string repeat { %lg} [llength $names]]%n"
            continue
        }

        # One scan a line, because a field at a time is too slow for long runs
        set row [scan $line $format]
        set end [lindex $row end]
        if {$end eq "" || $end != [string length [string trimright $line]]
                || [regexp {[^-+.0-9eE \t\r]} $line]} {
            Diagnose $file $lineNumber $line [llength $names]
        }
        set row [lrange $row 0 end-1]
        set time [lindex $row 0]
        if {$lastTime ne "" && $time < $lastTime} {
            error "meter: $file line $lineNumber goes back in time"
        }
        set lastTime $time
        lappend rows $row
    }

    if {![llength $names]} {
        error "meter: $file has no header line of vector names"
    }
    if {[llength $rows] < 2} {
        error "meter: $file holds [llength $rows] data rows, at least 2 are needed"
    }

    set data [dict create]
    set index 0
    foreach name $names {
        dict set data $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $data
}

proc meter::Diagnose {file lineNumber line count} {
    variable number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $count} {
        error "meter: $file line $lineNumber has [llength $fields] fields\
                where the header names $count"
    }
    # name the first field that is no plain decimal number
    foreach field $fields {
        if {![regexp $number $field]} {
            error "meter: $file line $lineNumber has a non-numeric field \"$field\""
        }
    }
    error "meter: $file line $lineNumber cannot be read"
}

proc meter::column {data name} {
    if {![dict exists $data $name]} {
        error "meter: no vector \"$name\" in the data (has [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

proc meter::Scale {data} {
    return [dict get $data [lindex [dict keys $data] 0]]
}

proc meter::Nanoseconds {time} {
    return [format %.3f [expr {$time * 1e9}]]
}

# Value of a vector at a time, linear between samples
proc meter::sample {data name time} {
    set times [Scale $data]
    set values [column $data $name]
    set index [lsearch -bisect -real $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Edges

proc meter::Crossings {times values threshold direction} {
    set crossings {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $threshold && $v1 >= $threshold && $direction ne "fall")
                || ($v0 >= $threshold && $v1 < $threshold && $direction ne "rise")} {
            lappend crossings [expr {$t0 + ($threshold - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $crossings
}

proc meter::rising {data signal threshold} {
    return [Crossings [Scale $data] [column $data $signal] $threshold rise]
}

proc meter::Average {crossings from to minimumEdges} {
    set inside {}
    foreach time $crossings {
        if {$time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    set count [llength $inside]
    if {$count < max(2, $minimumEdges)} {
        error "meter: $count rising edges between [Nanoseconds $from] and\
                [Nanoseconds $to] ns, at least [expr {max(2, $minimumEdges)}] needed"
    }
    return [expr {($count - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

proc meter::frequency {data signal threshold from to {minimumEdges {}}} {
    variable minimum_edges
    if {$minimumEdges eq ""} {
        set minimumEdges $minimum_edges
    }
    if {$to <= $from} {
        error "meter: empty window [Nanoseconds $from] to [Nanoseconds $to] ns"
    }
    return [Average [rising $data $signal $threshold] $from $to $minimumEdges]
}

# Middle and end of two windows of LENGTH back to back from FROM, which must lie in the data
proc meter::Window_pair {data from length} {
    if {$length <= 0} {
        error "meter: window length [Nanoseconds $length] ns is not positive"
    }
    set middle [expr {$from + $length}]
    set to [expr {$from + 2 * $length}]
    set times [Scale $data]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "meter: windows [Nanoseconds $from] to [Nanoseconds $to] ns lie outside the data,\
                which run from [Nanoseconds [lindex $times 0]] to [Nanoseconds [lindex $times end]] ns"
    }
    return [list $middle $to]
}

# Two windows of LENGTH back to back from FROM. A run that is still settling reads
# different frequencies in them, so a difference over TOLERANCE fails. The figure is the
# later window's.
proc meter::settled {data signal threshold from length tolerance {minimumEdges {}}} {
    variable minimum_edges
    if {$minimumEdges eq ""} {
        set minimumEdges $minimum_edges
    }
    lassign [Window_pair $data $from $length] middle to

    set edges [rising $data $signal $threshold]
    set first [Average $edges $from $middle $minimumEdges]
    set second [Average $edges $middle $to $minimumEdges]
    set drift [expr {$second - $first}]
    if {abs($drift) > $tolerance} {
        return -code error -errorcode {METER UNSETTLED} [format "meter: %s not settled, %.4f GHz from %s to %s ns and %.4f GHz from %s to %s ns\
                differ by %.2f MHz, more than %.2f MHz" $signal \
                [expr {$first / 1e9}] [Nanoseconds $from] [Nanoseconds $middle] \
                [expr {$second / 1e9}] [Nanoseconds $middle] [Nanoseconds $to] \
                [expr {$drift / 1e6}] [expr {$tolerance / 1e6}]]
    }
    return [dict create frequency $second first $first drift $drift]
}

# Settle time of a long run: the earliest offset from BEGIN, on a grid of STEP, after
# which every pair of windows up to END agrees within TOLERANCE. Returns it with the
# later window's frequency there against the last window before END, and every pair.
proc meter::settle_time {data signal threshold begin end length tolerance {step 0.25e-9}} {
    if {$length <= 0 || $step <= 0} {
        error "meter: window length and grid step must be positive"
    }
    set times [Scale $data]
    if {$begin < [lindex $times 0] || $end > [lindex $times end]} {
        error "meter: [Nanoseconds $begin] to [Nanoseconds $end] ns lies outside the data"
    }
    variable minimum_edges
    set edges [rising $data $signal $threshold]
    set last [Average $edges [expr {$end - $length}] $end $minimum_edges]
    set settle {}
    set pairs {}
    set count [expr {int(floor(($end - $begin - 2 * $length) / $step + 1e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set offset [expr {$index * $step}]
        set from [expr {$begin + $offset}]
        set first [Average $edges $from [expr {$from + $length}] $minimum_edges]
        set second [Average $edges [expr {$from + $length}] [expr {$from + 2 * $length}] $minimum_edges]
        lappend pairs [list $offset $first $second]
        if {abs($second - $first) > $tolerance} {
            set settle {}
        } elseif {$settle eq ""} {
            set settle $offset
            set error [expr {$second - $last}]
        }
    }
    if {$settle eq ""} {
        error "meter: $signal does not settle within [expr {$tolerance / 1e6}] MHz between\
                [Nanoseconds $begin] and [Nanoseconds $end] ns"
    }
    return [dict create settle $settle error $error final $last pairs $pairs]
}

# Code staircase

proc meter::windows {data bits bitThreshold from to {delay 10e-9} {length 15e-9}} {
    variable skew

    set times [Scale $data]
    set end [lindex $times end]

    # bit crossings either way
    set events {}
    foreach bit $bits {
        lappend events {*}[Crossings $times [column $data $bit] $bitThreshold both]
    }
    set events [lsort -real $events]

    # Crossings within the skew of a change's first crossing belong to that change
    set changes {}
    foreach time $events {
        if {[llength $changes] && $time - [lindex $changes end] <= $skew} {
            continue
        }
        lappend changes $time
    }

    set result {}
    set index -1
    foreach change $changes {
        incr index
        if {$change < $from || $change > $to} {
            continue
        }
        set start [expr {$change + $delay}]
        set stop [expr {$start + $length}]

        set next [lindex $changes $index+1]
        if {$next ne "" && $next <= $stop} {
            error "meter: code changes at [Nanoseconds $next] ns, inside the window\
                    [Nanoseconds $start] to [Nanoseconds $stop] ns of the change at\
                    [Nanoseconds $change] ns"
        }
        if {$stop > $end} {
            error "meter: code set at [Nanoseconds $change] ns has no full window,\
                    data end at [Nanoseconds $end] ns before [Nanoseconds $stop] ns"
        }

        # code read mid-window
        set middle [expr {($start + $stop) / 2.0}]
        set code 0
        set weight 1
        foreach bit $bits {
            if {[sample $data $bit $middle] >= $bitThreshold} {
                incr code $weight
            }
            incr weight $weight
        }
        lappend result [list $change $code $start $stop]
    }
    return $result
}

proc meter::steps {data signal threshold bits bitThreshold from to {delay 10e-9} {length 15e-9}} {
    variable minimum_edges

    set edges [rising $data $signal $threshold]
    set result {}
    foreach window [windows $data $bits $bitThreshold $from $to $delay $length] {
        lassign $window change code start stop
        if {[catch {Average $edges $start $stop $minimum_edges} frequency]} {
            error "$frequency (code $code set at [Nanoseconds $change] ns)"
        }
        lappend result [list $change $code $frequency]
    }
    return $result
}

# Time average of a vector over a window, trapezoidal between samples
proc meter::average {data name from to} {
    set times [Scale $data]
    if {$to <= $from} {
        error "meter: empty window [Nanoseconds $from] to [Nanoseconds $to] ns"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "meter: window [Nanoseconds $from] to [Nanoseconds $to] ns lies outside the data"
    }
    set values [column $data $name]
    set area 0.0
    set t0 $from
    set v0 [sample $data $name $from]
    set first [expr {[lsearch -bisect -real $times $from] + 1}]
    for {set index $first} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $to} {
            break
        }
        set v1 [lindex $values $index]
        set area [expr {$area + ($v0 + $v1) * ($t1 - $t0) / 2.0}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [sample $data $name $to]
    set area [expr {$area + ($v0 + $v1) * ($to - $t0) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

# Time average of a vector over the whole periods of CLOCK inside a window, from its first
# rising edge there to its last, so that a ripple at the clock's rate averages out
proc meter::cycle_average {data name clock threshold from to} {
    set edges {}
    foreach time [rising $data $clock $threshold] {
        if {$time >= $from && $time <= $to} {
            lappend edges $time
        }
    }
    if {[llength $edges] < 2} {
        error "meter: [llength $edges] rising edges of $clock between [Nanoseconds $from] and\
                [Nanoseconds $to] ns, at least 2 needed"
    }
    return [average $data $name [lindex $edges 0] [lindex $edges end]]
}

# Cycle averages of a vector in two windows of LENGTH back to back from FROM, which must
# agree within TOLERANCE, in the vector's unit. The figure is the later window's.
proc meter::average_settled {data name clock threshold from length tolerance} {
    if {![is_number $tolerance] || $tolerance <= 0} {
        error "meter: tolerance \"$tolerance\" is not a positive number"
    }
    lassign [Window_pair $data $from $length] middle to
    set first [cycle_average $data $name $clock $threshold $from $middle]
    set second [cycle_average $data $name $clock $threshold $middle $to]
    set drift [expr {$second - $first}]
    if {abs($drift) > $tolerance} {
        return -code error -errorcode {METER UNSETTLED} [format "meter: %s not settled, %.6g from %s to %s ns\
                and %.6g from %s to %s ns differ by %.3g, more than %.3g" $name \
                $first [Nanoseconds $from] [Nanoseconds $middle] \
                $second [Nanoseconds $middle] [Nanoseconds $to] $drift $tolerance]
    }
    return [dict create average $second first $first drift $drift]
}

# Start-up: the first rising edge from which every average over COUNT periods,
# up to TO, stays within TOLERANCE of TARGET
proc meter::settling {data signal threshold from to target tolerance {count 8}} {
    set edges {}
    foreach time [rising $data $signal $threshold] {
        if {$time >= $from && $time <= $to} {
            lappend edges $time
        }
    }
    if {[llength $edges] <= $count} {
        error "meter: [llength $edges] rising edges between [Nanoseconds $from] and\
                [Nanoseconds $to] ns, more than $count needed"
    }
    set settled {}
    for {set index [expr {[llength $edges] - $count - 1}]} {$index >= 0} {incr index -1} {
        set first [lindex $edges $index]
        set frequency [expr {$count / ([lindex $edges $index+$count] - $first)}]
        if {abs($frequency - $target) > $tolerance * $target} {
            break
        }
        set settled $first
    }
    if {$settled eq ""} {
        error "meter: $signal is not within [expr {$tolerance * 100}]% of\
                [format %.4g [expr {$target / 1e9}]] GHz at [Nanoseconds $to] ns"
    }
    return $settled
}

# Triangle figures

# Distance of the last step's frequency from REFERENCE. The sweep ends on a spare step at
# CODE, so another last code means the run or the logic ended early.
proc meter::return_error {steps reference {code 0}} {
    if {![llength $steps]} {
        error "meter: no steps to compare with the reference"
    }
    lassign [lindex $steps end] change last frequency
    if {$last != $code} {
        error "meter: the last step holds code $last, not the spare step's code $code"
    }
    return [expr {abs($frequency - $reference)}]
}

proc meter::sweep_figures {steps} {
    if {[llength $steps] < 3} {
        error "meter: [llength $steps] steps, a sweep needs at least 3"
    }

    set codes [lmap step $steps {lindex $step 1}]
    set frequencies [lmap step $steps {lindex $step 2}]
    set peak [lsearch -exact $codes [tcl::mathfunc::max {*}$codes]]

    # Rising code must lower the frequency before the peak and raise it after
    set worst {}
    set worstTime {}
    for {set index 1} {$index < [llength $steps]} {incr index} {
        set codeStep [expr {[lindex $codes $index] - [lindex $codes $index-1]}]
        set frequencyStep [expr {[lindex $frequencies $index] - [lindex $frequencies $index-1]}]
        if {$index <= $peak} {
            set slope first
            set sign -1
        } else {
            set slope second
            set sign 1
        }
        if {$codeStep * $sign >= 0} {
            error "meter: code [lindex $codes $index-1] to [lindex $codes $index]\
                    breaks the triangle on the $slope slope"
        }
        set expected [expr {$sign * $frequencyStep}]
        if {$worst eq "" || $expected < $worst} {
            set worst $expected
            set worstTime [lindex $steps $index 0]
        }
    }

    return [dict create \
            f_top [tcl::mathfunc::max {*}$frequencies] \
            f_bottom [tcl::mathfunc::min {*}$frequencies] \
            slope_step_min $worst \
            slope_step_time $worstTime]
}
