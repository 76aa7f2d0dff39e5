# Spectra of the swept carrier and of the sub-carrier code from the clock periods of a model run

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] meter.tcl]

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]

    # Levels below this read as the floor rather than minus infinity
    variable floor_db -300.0
}

proc spectrum::power_of_two {count} {
    expr {$count >= 2 && ($count & ($count - 1)) == 0}
}

# Steps file of model/triangle_bench.sv, a line "time_ns code frequency_hz v_top" for each
# clock period. Returns a dict with the period in seconds and the codes and frequencies.
proc spectrum::read_steps {path} {
    if {![file isfile $path]} {
        error "spectrum: steps file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set codes {}
    set frequencies {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != 4} {
            error "spectrum: $path line $number is not four fields: \"[string trim $line]\""
        }
        lassign $line time code frequency volts
        foreach value [list $time $code $frequency $volts] {
            if {![meter::is_number $value]} {
                error "spectrum: $path line $number has \"$value\" for a number"
            }
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "spectrum: $path line $number has code $code"
        }
        if {$frequency <= 0} {
            error "spectrum: $path line $number has no frequency (the model gave $frequency)"
        }
        lappend times [expr {$time * 1e-9}]
        lappend codes $code
        lappend frequencies [expr {double($frequency)}]
    }
    if {[llength $times] < 2} {
        error "spectrum: $path holds [llength $times] steps"
    }

    # The phase integration assumes one clock period a line
    set period [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$period <= 0} {
        error "spectrum: $path times do not rise"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($step - $period) > 1e-6 * $period} {
            error "spectrum: $path line spacing changes at step [expr {$index + 1}]"
        }
    }
    return [dict create period $period codes $codes frequencies $frequencies]
}

# Periodic Hann window, so that a line on a bin leaks into its two neighbours only
proc spectrum::hann {count} {
    variable pi
    set window {}
    for {set index 0} {$index < $count} {incr index} {
        lappend window [expr {0.5 - 0.5 * cos(2 * $pi * $index / $count)}]
    }
    return $window
}

# Radix-2 FFT, X(k) = sum of x(n) exp(-j 2 pi k n / N), on lists of real and imaginary parts
proc spectrum::fft {real imaginary} {
    variable pi
    set count [llength $real]
    if {![power_of_two $count]} {
        error "spectrum: an FFT needs a power of two points, not $count"
    }
    if {[llength $imaginary] != $count} {
        error "spectrum: [llength $imaginary] imaginary parts for $count real parts"
    }

    # bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    set reversed 0
    for {set index 0} {$index < $count} {incr index} {
        lset re $reversed [lindex $real $index]
        lset im $reversed [lindex $imaginary $index]
        set bit [expr {$count >> 1}]
        while {$reversed & $bit} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed | $bit}]
    }

    # twiddles for the full length, taken at a stride by the shorter stages
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend cosines [expr {cos(2 * $pi * $index / $count)}]
        lappend sines [expr {sin(2 * $pi * $index / $count)}]
    }

    # butterflies
    for {set half 1} {$half < $count} {set half $size} {
        set size [expr {2 * $half}]
        set stride [expr {$count / $size}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set c [lindex $cosines [expr {$offset * $stride}]]
            set s [lindex $sines [expr {$offset * $stride}]]
            for {set top $offset} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set xr [lindex $re $bottom]
                set xi [lindex $im $bottom]
                set tr [expr {$c * $xr + $s * $xi}]
                set ti [expr {$c * $xi - $s * $xr}]
                set ur [lindex $re $top]
                set ui [lindex $im $top]
                lset re $top [expr {$ur + $tr}]
                lset im $top [expr {$ui + $ti}]
                lset re $bottom [expr {$ur - $tr}]
                lset im $bottom [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Carrier phase against REFERENCE, sampled SAMPLES times a step from the start of the first
# step. The frequency holds over each step, so the phase is exactly linear in between and
# every sample is exact. Returns the phases in radians, folded into one turn.
proc spectrum::phases {frequencies period samples reference} {
    variable pi
    set turn [expr {2 * $pi}]
    set phases {}
    set phase 0.0
    foreach frequency $frequencies {
        set rate [expr {$turn * ($frequency - $reference) * $period}]
        for {set sample 0} {$sample < $samples} {incr sample} {
            lappend phases [expr {fmod($phase + $rate * $sample / $samples, $turn)}]
        }
        set phase [expr {fmod($phase + $rate, $turn)}]
    }
    return $phases
}

# Spectrum of the unit carrier exp(j phase) around the mean frequency, Hann-windowed, from
# -rate/2 up. Each bin is scaled so that a line centred on it reads its own power in dB
# relative to the total power, so a pure tone reads 0 dB.
proc spectrum::carrier {frequencies period samples} {
    variable floor_db
    set steps [llength $frequencies]
    set count [expr {$steps * $samples}]
    if {![power_of_two $count]} {
        error "spectrum: $steps steps of $samples samples are not a power of two"
    }
    set centre [expr {[tcl::mathop::+ {*}$frequencies] / $steps}]
    set rate [expr {$samples / $period}]

    set window [hann $count]
    set gain [tcl::mathop::+ {*}$window]
    set real {}
    set imaginary {}
    foreach phase [phases $frequencies $period $samples $centre] weight $window {
        lappend real [expr {$weight * cos($phase)}]
        lappend imaginary [expr {$weight * sin($phase)}]
    }
    lassign [fft $real $imaginary] re im

    # the carrier's amplitude is one, so its total power is one
    set bins {}
    set half [expr {$count / 2}]
    for {set bin [expr {-$half}]} {$bin < $half} {incr bin} {
        set index [expr {$bin < 0 ? $bin + $count : $bin}]
        set power [expr {([lindex $re $index] ** 2 + [lindex $im $index] ** 2) / $gain ** 2}]
        set level [expr {$power > 0 ? max(10 * log10($power), $floor_db) : $floor_db}]
        lappend bins [list [expr {$bin * $rate / $count}] $level]
    }
    return [dict create centre $centre rate $rate bins $bins]
}

# One-sided spectrum of the code as a signal, one sample a clock period, Hann-windowed with
# its mean taken out first. Each bin holds the peak amplitude in LSB that a line centred on
# it has, from 0 to half the clock rate.
proc spectrum::code {codes period} {
    set count [llength $codes]
    if {![power_of_two $count]} {
        error "spectrum: $count codes are not a power of two"
    }
    set mean [expr {double([tcl::mathop::+ {*}$codes]) / $count}]
    set window [hann $count]
    set gain [tcl::mathop::+ {*}$window]
    set real [lmap code $codes weight $window {expr {$weight * ($code - $mean)}}]
    lassign [fft $real [lrepeat $count 0.0]] re im

    set bins {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set amplitude [expr {2 * hypot([lindex $re $bin], [lindex $im $bin]) / $gain}]
        lappend bins [list [expr {$bin / ($count * $period)}] $amplitude]
    }
    return [dict create mean $mean bins $bins]
}

# The bin nearest each multiple of SPACING: a list of {frequency value}. A periodic record
# of whole periods puts its lines exactly on these bins.
proc spectrum::lines {bins spacing} {
    if {[llength $bins] < 2} {
        error "spectrum: [llength $bins] bins hold no lines"
    }
    set first [lindex $bins 0 0]
    set width [expr {[lindex $bins 1 0] - $first}]
    set last [lindex $bins end 0]
    if {$spacing < $width} {
        error "spectrum: lines $spacing Hz apart are closer than the bins ($width Hz)"
    }
    set result {}
    for {set line [expr {int(ceil($first / $spacing - 1e-9))}]} {$line * $spacing <= $last + $width / 2} {incr line} {
        set index [expr {int(round(($line * $spacing - $first) / $width))}]
        if {$index >= 0 && $index < [llength $bins]} {
            lappend result [lindex $bins $index]
        }
    }
    return $result
}

# Span from the lowest to the highest point within DROP dB of the strongest, with both ends
# and the strongest level
proc spectrum::width {points drop} {
    if {[llength $points] == 0} {
        error "spectrum: no points to take a width from"
    }
    set peak [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
    set low {}
    set high {}
    foreach point $points {
        lassign $point frequency level
        if {$level >= $peak - $drop} {
            if {$low eq "" || $frequency < $low} {
                set low $frequency
            }
            if {$high eq "" || $frequency > $high} {
                set high $frequency
            }
        }
    }
    return [dict create width [expr {$high - $low}] low $low high $high peak $peak]
}

# Value of the bin nearest FREQUENCY
proc spectrum::at {bins frequency} {
    set first [lindex $bins 0 0]
    set width [expr {[lindex $bins 1 0] - $first}]
    set index [expr {int(round(($frequency - $first) / $width))}]
    if {$index < 0 || $index >= [llength $bins]} {
        error "spectrum: $frequency Hz lies outside the bins"
    }
    return [lindex $bins $index 1]
}
