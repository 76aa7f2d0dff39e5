# Frequency meter tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl meter.tcl]
set cases [file join $root tests cases]

# Expected result is "value relative_tolerance"
proc within {expected actual} {
    lassign $expected value tolerance
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch within within

proc code_frequency {code} {
    return [expr {4.25e9 - $code * 500e6 / 7}]
}

set tone [meter::load [file join $cases tone.dat]]
set stair [meter::load [file join $cases stair.dat]]
set bits {v(c0) v(c1) v(c2)}

# Loading

test load-1.1 {vector names and row count} -body {
    list [dict keys $tone] [llength [dict get $tone v(fast)]]
} -result {{time v(fast) v(slow) v(duty) v(flat)} 2000}

test load-1.2 {missing file fails} -body {
    meter::load [file join $cases missing.dat]
} -returnCodes error -match glob -result {*does not exist*}

test load-1.3 {empty file fails} -body {
    meter::load [file join $cases empty.dat]
} -returnCodes error -match glob -result {*is empty*}

test load-1.4 {header without rows fails} -body {
    meter::load [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*holds 0 data rows*}

test load-1.5 {single row fails} -body {
    meter::load [file join $cases one_row.dat]
} -returnCodes error -match glob -result {*holds 1 data rows*}

test load-1.6 {numbers without a header fail} -body {
    meter::load [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*no header line*}

test load-1.7 {garbled number fails} -body {
    meter::load [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*line 3 has a non-numeric field "1.1O0000e+00"}

test load-1.8 {nan fails} -body {
    meter::load [file join $cases not_a_number.dat]
} -returnCodes error -match glob -result {*non-numeric field "nan"}

test load-1.9 {ragged line fails} -body {
    meter::load [file join $cases ragged.dat]
} -returnCodes error -match glob -result {*line 3 has 2 fields where the header names 3}

test load-1.10 {time going back fails} -body {
    meter::load [file join $cases backwards.dat]
} -returnCodes error -match glob -result {*line 4 goes back in time}

test load-1.11 {unknown vector fails} -body {
    meter::rising $tone v(nothing) 0.6
} -returnCodes error -match glob -result {*no vector "v(nothing)"*}

# Edges and frequency

test frequency-2.1 {4.25 GHz sine} -body {
    meter::frequency $tone v(fast) 0.6 1e-9 9e-9
} -match within -result {4.25e9 1e-3}

test frequency-2.2 {3.75 GHz sine} -body {
    meter::frequency $tone v(slow) 0.6 1e-9 9e-9
} -match within -result {3.75e9 1e-3}

test frequency-2.3 {3.75 GHz sine off mid-level} -body {
    meter::frequency $tone v(slow) 0.3 1e-9 9e-9
} -match within -result {3.75e9 1e-3}

test frequency-2.4 {rising crossings of a 30% duty clock} -body {
    set expected {47e-12 297e-12 547e-12 797e-12}
    lmap time [lrange [meter::rising $tone v(duty) 0.6] 0 3] reference $expected {
        expr {abs($time - $reference) < 0.1e-12}
    }
} -result {1 1 1 1}

test frequency-2.5 {one rising edge a period} -body {
    llength [meter::rising $tone v(duty) 0.6]
} -result 40

# The window holds 8 rising and 7 falling crossings
test frequency-2.6 {window phase on a 30% duty clock} -body {
    meter::frequency $tone v(duty) 0.6 [expr {547e-12 - 5e-12}] [expr {2297e-12 + 5e-12}] 8
} -match within -result {4e9 1e-6}

test frequency-2.7 {stuck ring fails} -body {
    meter::frequency $tone v(flat) 0.6 1e-9 9e-9
} -returnCodes error -match glob -result {*0 rising edges*}

test frequency-2.8 {window with too few edges fails} -body {
    meter::frequency $tone v(fast) 0.6 1e-9 2e-9
} -returnCodes error -match glob -result {*4 rising edges*at least 8 needed}

# Code staircase

test steps-3.1 {codes of the staircase} -body {
    lmap step [meter::steps $stair v(out) 0.6 $bits 0.6 0 200e-9 10e-9 14.5e-9] {
        lindex $step 1
    }
} -result {2 5 7 4 1 0}

test steps-3.2 {frequency of every code} -body {
    lmap step [meter::steps $stair v(out) 0.6 $bits 0.6 0 200e-9 10e-9 14.5e-9] {
        lassign $step time code frequency
        expr {abs($frequency / [code_frequency $code] - 1) < 1e-6}
    }
} -result {1 1 1 1 1 1}

test steps-3.3 {change times at the first skewed bit} -body {
    lmap step [meter::steps $stair v(out) 0.6 $bits 0.6 0 200e-9 10e-9 14.5e-9] \
            expected {5.065 30.025 55.065 80.025 105.025 130.025} {
        expr {abs([lindex $step 0] * 1e9 - $expected) < 1e-3}
    }
} -result {1 1 1 1 1 1}

test steps-3.4 {changes picked by time} -body {
    lmap step [meter::steps $stair v(out) 0.6 $bits 0.6 50e-9 110e-9 10e-9 14.5e-9] {
        lindex $step 1
    }
} -result {7 4 1}

test steps-3.5 {code change inside a window fails} -body {
    set data [meter::load [file join $cases stair_inside.dat]]
    meter::steps $data v(out) 0.6 $bits 0.6 0 200e-9 10e-9 14.5e-9
} -returnCodes error -match glob -result {*code changes at 50.0* ns, inside the window*change at 30.0* ns}

test steps-3.6 {code without a full window fails} -body {
    set data [meter::load [file join $cases stair_short.dat]]
    meter::steps $data v(out) 0.6 $bits 0.6 0 200e-9 10e-9 14.5e-9
} -returnCodes error -match glob -result {*code set at 55.0* ns has no full window*}

test steps-3.7 {short window with too few edges fails} -body {
    meter::steps $stair v(out) 0.6 $bits 0.6 0 200e-9 10e-9 1e-9
} -returnCodes error -match glob -result {*rising edges*(code 2 set at 5.065 ns)}

# With steps exactly 25 ns apart the default window ends where the next change begins
test steps-3.8 {default window reaches the next step} -body {
    meter::steps $stair v(out) 0.6 $bits 0.6 0 200e-9
} -returnCodes error -match glob -result {*inside the window*}

test steps-3.9 {figures of the staircase} -body {
    set figures [meter::sweep_figures \
            [meter::steps $stair v(out) 0.6 $bits 0.6 0 200e-9 10e-9 14.5e-9]]
    lmap key {f_top f_bottom slope_step_min} expected {4.25e9 3.75e9 71.4285714e6} {
        expr {abs([dict get $figures $key] / $expected - 1) < 1e-6}
    }
} -result {1 1 1}

# Triangle figures

proc triangle {{changes {}}} {
    set steps {}
    set index 0
    foreach code {0 16 32 48 63 47 31 15 0} \
            megahertz {4250 4120 3990 3865 3750 3880 4000 4128 4250} {
        if {[dict exists $changes $code]} {
            set megahertz [dict get $changes $code]
        }
        lappend steps [list [expr {$index * 25e-9}] $code [expr {$megahertz * 1e6}]]
        incr index
    }
    return $steps
}

proc figures {steps} {
    set figures [meter::sweep_figures $steps]
    list [format %.3f [expr {[dict get $figures f_top] / 1e6}]]  [format %.3f [expr {[dict get $figures f_bottom] / 1e6}]]  [format %.3f [expr {[dict get $figures slope_step_min] / 1e6}]]  [expr {round([dict get $figures slope_step_time] / 25e-9)}]
}

test sweep-4.1 {monotonic triangle} -body {
    figures [triangle]
} -result {4250.000 3750.000 115.000 4}

test sweep-4.2 {reversed step on the first slope} -body {
    figures [triangle {32 4125}]
} -result {4250.000 3750.000 -5.000 2}

test sweep-4.3 {reversed step on the second slope} -body {
    figures [triangle {15 3993}]
} -result {4250.000 3750.000 -7.000 7}

test sweep-4.4 {worse step on the first slope} -body {
    figures [triangle {32 4129 15 3996}]
} -result {4250.000 3750.000 -9.000 2}

test sweep-4.5 {worse step on the second slope} -body {
    figures [triangle {32 4124 15 3991}]
} -result {4250.000 3750.000 -9.000 7}

test sweep-4.6 {too few steps fail} -body {
    meter::sweep_figures [lrange [triangle] 0 1]
} -returnCodes error -match glob -result {*2 steps, a sweep needs at least 3}

test sweep-4.7 {codes that are no triangle fail} -body {
    meter::sweep_figures [linsert [triangle] 3 {1e-9 20 4.1e9}]
} -returnCodes error -match glob -result {*breaks the triangle on the first slope}

test return-4.1 {spare step above the reference} -body {
    format %.3f [expr {[meter::return_error [triangle {0 4252.5}] 4.25e9] / 1e6}]
} -result 2.500

test return-4.2 {spare step below the reference reads the same distance} -body {
    format %.3f [expr {[meter::return_error [triangle {0 4247.5}] 4.25e9] / 1e6}]
} -result 2.500

test return-4.3 {a run that ends before the spare step fails} -body {
    meter::return_error [lrange [triangle] 0 end-1] 4.25e9
} -returnCodes error -match glob -result {*last step holds code 15, not the spare step's code 0}

test return-4.4 {no steps fail} -body {
    meter::return_error {} 4.25e9
} -returnCodes error -match glob -result {*no steps*}


# Windows, averages and start-up, on data built here

proc ramp_data {} {
    # uneven steps, v = t / 10 ns, and a current stepping from 1 mA to 3 mA at 4 ns
    set times {}
    set ramp {}
    set current {}
    set t 0.0
    set step 0.07e-9
    while {$t <= 10e-9} {
        lappend times $t
        lappend ramp [expr {$t / 10e-9}]
        lappend current [expr {$t < 4e-9 ? 1e-3 : 3e-3}]
        set t [expr {$t + $step}]
        set step [expr {$step == 0.07e-9 ? 0.13e-9 : 0.07e-9}]
    }
    return [dict create time $times v(ramp) $ramp i(step) $current]
}

# A ring that speeds up from 3 GHz to 4.25 GHz over the first 6 ns, then holds
proc startup_data {} {
    set times {}
    set values {}
    set phase 0.0
    set dt 2e-12
    for {set index 0} {$index <= 15000} {incr index} {
        set t [expr {$index * $dt}]
        set frequency [expr {$t < 6e-9 ? 3e9 + 1.25e9 * $t / 6e-9 : 4.25e9}]
        lappend times $t
        lappend values [expr {0.6 + 0.6 * sin($phase)}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $dt}]
    }
    return [dict create time $times v(out) $values]
}

set ramp [ramp_data]
set startup [startup_data]

test average-1.1 {ramp average over a window} -body {
    meter::average $ramp v(ramp) 2e-9 6e-9
} -match within -result {0.4 1e-9}

test average-1.2 {a factor of 2 or a swapped window is caught} -body {
    lmap window {{5e-9 9e-9} {0.5e-9 3.5e-9}} {
        format %.6f [meter::average $ramp i(step) {*}$window]
    }
} -result {0.003000 0.001000}

test average-1.3 {window across the step weights each part by its time} -body {
    meter::average $ramp i(step) 3e-9 7e-9
} -match within -result {2.5e-3 0.02}

test average-1.4 {window outside the data fails} -body {
    meter::average $ramp v(ramp) 8e-9 12e-9
} -returnCodes error -match glob -result {*outside the data*}

test average-1.5 {empty window fails} -body {
    meter::average $ramp v(ramp) 6e-9 6e-9
} -returnCodes error -match glob -result {*empty window*}

test settling-1.1 {start-up within 1 percent} -body {
    set time [meter::settling $startup v(out) 0.6 0 30e-9 4.25e9 0.01]
    expr {$time > 5.0e-9 && $time < 6.2e-9}
} -result 1

test settling-1.2 {a target twice too high is never reached} -body {
    meter::settling $startup v(out) 0.6 0 30e-9 8.5e9 0.01
} -returnCodes error -match glob -result {*not within 1.0%*}

test settling-1.3 {too few edges fail} -body {
    meter::settling $startup v(out) 0.6 0 1e-9 4.25e9 0.01
} -returnCodes error -match glob -result {*more than 8 needed*}

# A ring at FIRST until CHANGE, then at SECOND, sampled every 2 ps to 10 ns
proc drift_data {first second change} {
    set times {}
    set values {}
    set phase 0.0
    set dt 2e-12
    for {set index 0} {$index <= 5000} {incr index} {
        set t [expr {$index * $dt}]
        lappend times $t
        lappend values [expr {0.6 + 0.6 * sin($phase)}]
        set frequency [expr {$t < $change ? $first : $second}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $dt}]
    }
    return [dict create time $times v(out) $values]
}

# Windows 2 to 5.8 ns and 5.8 to 9.6 ns, with the change at the boundary
proc settled {first second {length 3.8e-9} {from 2e-9}} {
    set data [drift_data $first $second [expr {$from + $length}]]
    meter::settled $data v(out) 0.6 $from $length 1e6
}

test settled-1.1 {a settled tone passes} -body {
    dict get [settled 4.25e9 4.25e9] frequency
} -match within -result {4.25e9 2e-6}

test settled-1.2 {a drift of 0.6 MHz passes with the later window as the figure} -body {
    set result [settled 4.25e9 4.2506e9]
    list [format %.3f [expr {[dict get $result frequency] / 1e6}]] \
            [format %.3f [expr {[dict get $result first] / 1e6}]] \
            [format %.2f [expr {[dict get $result drift] / 1e6}]]
} -result {4250.600 4250.000 0.60}

test settled-1.3 {a rise of 1.4 MHz fails} -body {
    settled 4.25e9 4.2514e9
} -returnCodes error -match glob -result {*not settled, 4.2500 GHz from 2.000 to 5.800 ns and 4.2514 GHz from 5.800 to 9.600 ns differ by 1.40 MHz, more than 1.00 MHz}

test settled-1.4 {a fall of 1.4 MHz fails} -body {
    settled 4.2514e9 4.25e9
} -returnCodes error -match glob -result {*not settled*differ by -1.40 MHz*}

test settled-1.5 {a fall of 0.6 MHz passes} -body {
    dict get [settled 4.2506e9 4.25e9] frequency
} -match within -result {4.25e9 2e-6}

test settled-1.6 {windows too short for 8 edges fail} -body {
    settled 4.25e9 4.25e9 1e-9
} -returnCodes error -match glob -result {*4 rising edges between 2.000 and 3.000 ns, at least 8 needed}

test settled-1.7 {a second window past the end of the data fails} -body {
    settled 4.25e9 4.25e9 3.8e-9 4e-9
} -returnCodes error -match glob -result {*windows 4.000 to 11.600 ns lie outside the data*}

test settled-1.8 {a window of no length fails} -body {
    settled 4.25e9 4.25e9 0
} -returnCodes error -match glob -result {*is not positive}

test settled-1.9 {a stuck ring fails} -body {
    meter::settled $tone v(flat) 0.6 1e-9 3.8e-9 1e6
} -returnCodes error -match glob -result {*0 rising edges*}

# A ring approaching 4.25 GHz as f0 - A exp(-t / tau), sampled every 2 ps to 30 ns.
# Two windows of L starting at s differ by A tau / L exp(-s / tau) (1 - exp(-L / tau))^2.
proc approach_data {amplitude tau} {
    set times {}
    set values {}
    set phase 0.0
    set dt 2e-12
    for {set index 0} {$index <= 15000} {incr index} {
        set t [expr {$index * $dt}]
        lappend times $t
        lappend values [expr {0.6 + 0.6 * sin($phase)}]
        set frequency [expr {4.25e9 - $amplitude * exp(-$t / $tau)}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $dt}]
    }
    return [dict create time $times v(out) $values]
}

proc expected_settle {amplitude tau length tolerance} {
    set scale [expr {abs($amplitude) * $tau / $length * pow(1 - exp(-$length / $tau), 2)}]
    return [expr {$tau * log($scale / $tolerance)}]
}

set rising [approach_data 100e6 2.5e-9]
set falling [approach_data -100e6 2.5e-9]

test settle_time-1.1 {a rising approach settles where the pair drift falls to 1 MHz} -body {
    set result [meter::settle_time $rising v(out) 0.6 0 30e-9 3.8e-9 1e6]
    set expected [expected_settle 100e6 2.5e-9 3.8e-9 1e6]
    list [expr {abs([dict get $result settle] - $expected) <= 0.3e-9}] \
            [expr {[dict get $result error] < 0 && [dict get $result error] > -1e6}]
} -result {1 1}

test settle_time-1.2 {a falling approach settles at the same time, from above} -body {
    set result [meter::settle_time $falling v(out) 0.6 0 30e-9 3.8e-9 1e6]
    set expected [expected_settle 100e6 2.5e-9 3.8e-9 1e6]
    list [expr {abs([dict get $result settle] - $expected) <= 0.3e-9}] \
            [expr {[dict get $result error] > 0 && [dict get $result error] < 1e6}]
} -result {1 1}

test settle_time-1.3 {twice the tolerance settles one tau ln 2 earlier} -body {
    set result [meter::settle_time $rising v(out) 0.6 0 30e-9 3.8e-9 2e6]
    expr {abs([dict get $result settle] - [expected_settle 100e6 2.5e-9 3.8e-9 2e6]) <= 0.3e-9}
} -result 1

test settle_time-1.4 {the final frequency is the last window's} -body {
    dict get [meter::settle_time $rising v(out) 0.6 0 30e-9 3.8e-9 1e6] final
} -match within -result {4.25e9 1e-5}

test settle_time-1.5 {a run that keeps drifting fails} -body {
    meter::settle_time [approach_data 100e6 50e-9] v(out) 0.6 0 30e-9 3.8e-9 1e6
} -returnCodes error -match glob -result {*does not settle within 1.0 MHz*}

test settle_time-1.6 {a range past the data fails} -body {
    meter::settle_time $rising v(out) 0.6 0 40e-9 3.8e-9 1e6
} -returnCodes error -match glob -result {*lies outside the data}

test settle_time-1.7 {a stuck ring fails} -body {
    meter::settle_time $tone v(flat) 0.6 0 9.5e-9 3.8e-9 1e6
} -returnCodes error -match glob -result {*0 rising edges*}

# A 4 GHz ring with a current of 5 uA under a 0.5 uA ripple at its rate, the same at twice
# the size, and 5 uA drifting up or down by 0.2% a nanosecond, sampled every 2 ps to 10 ns
proc ripple_data {} {
    set pi [expr {acos(-1)}]
    set columns {time v(out) v(flat) i(ripple) i(double) i(rise) i(fall)}
    set data [dict create]
    for {set index 0} {$index <= 5000} {incr index} {
        set t [expr {$index * 2e-12}]
        set wave [expr {sin(2 * $pi * 4e9 * $t)}]
        set ripple [expr {5e-6 + 0.5e-6 * $wave}]
        set values [list $t [expr {0.6 + 0.6 * $wave}] 0.0 $ripple [expr {2 * $ripple}] \
                [expr {$ripple * (1 + 2e-3 * $t / 1e-9)}] [expr {$ripple * (1 - 2e-3 * $t / 1e-9)}]]
        foreach name $columns value $values {
            dict lappend data $name $value
        }
    }
    return $data
}
set ripple [ripple_data]

# Windows 1.0 to 2.125 ns and 2.125 to 3.25 ns each hold four and a half ring periods, and
# their whole periods centre on 1.5 and 2.75 ns
test cycle_average-1.1 {whole periods leave the ripple out, where a plain average keeps it} -body {
    list [format %.4f [expr {[meter::cycle_average $ripple i(ripple) v(out) 0.6 1.0e-9 2.125e-9] * 1e6}]] \
            [format %.4f [expr {[meter::average $ripple i(ripple) 1.0e-9 2.125e-9] * 1e6}]]
} -result {5.0000 5.0354}

test cycle_average-1.2 {twice the current reads twice the average} -body {
    format %.4f [expr {[meter::cycle_average $ripple i(double) v(out) 0.6 1.0e-9 2.125e-9] * 1e6}]
} -result 10.0000

test cycle_average-1.3 {a window without two edges fails} -body {
    meter::cycle_average $ripple i(ripple) v(out) 0.6 1.01e-9 1.2e-9
} -returnCodes error -result {meter: 0 rising edges of v(out) between 1.010 and 1.200 ns, at least 2 needed}

test cycle_average-1.4 {a stuck ring fails} -body {
    meter::cycle_average $ripple i(ripple) v(flat) 0.6 1e-9 5e-9
} -returnCodes error -match glob -result {*0 rising edges of v(flat)*}

test average_settled-1.1 {a settled current passes within 0.1% over windows of partial periods} -body {
    set result [meter::average_settled $ripple i(ripple) v(out) 0.6 1.0e-9 1.125e-9 5e-9]
    list [format %.4f [expr {[dict get $result average] * 1e6}]] [format %.4f [expr {[dict get $result drift] * 1e6}]]
} -result {5.0000 0.0000}

test average_settled-1.2 {a rise of 0.2% a nanosecond passes a loose tolerance with the later window as the figure} -body {
    set result [meter::average_settled $ripple i(rise) v(out) 0.6 1.0e-9 1.125e-9 20e-9]
    list [format %.4f [expr {[dict get $result first] * 1e6}]] [format %.4f [expr {[dict get $result average] * 1e6}]]
} -result {5.0150 5.0275}

test average_settled-1.3 {a rise of 0.2% a nanosecond fails a tolerance of 0.1%} -body {
    list [catch {meter::average_settled $ripple i(rise) v(out) 0.6 1.0e-9 1.125e-9 5e-9} message options] \
            [dict get $options -errorcode] $message
} -result {1 {METER UNSETTLED} {meter: i(rise) not settled, 5.01496e-06 from 1.000 to 2.125 ns and 5.02746e-06 from 2.125 to 3.250 ns differ by 1.25e-08, more than 5e-09}}

test average_settled-1.4 {a fall of 0.2% a nanosecond fails as well} -body {
    list [catch {meter::average_settled $ripple i(fall) v(out) 0.6 1.0e-9 1.125e-9 5e-9} message options] \
            [dict get $options -errorcode]
} -result {1 {METER UNSETTLED}}

test average_settled-1.5 {windows past the end of the data fail} -body {
    meter::average_settled $ripple i(ripple) v(out) 0.6 8e-9 1.125e-9 5e-9
} -returnCodes error -match glob -result {*windows 8.000 to 10.250 ns lie outside the data*}

test average_settled-1.6 {a window of no length fails} -body {
    meter::average_settled $ripple i(ripple) v(out) 0.6 1e-9 0 5e-9
} -returnCodes error -match glob -result {*is not positive}

test average_settled-1.7 {a tolerance that is no positive number fails} -body {
    lmap tolerance {0 -5e-9 nan 5nA {}} {
        catch {meter::average_settled $ripple i(ripple) v(out) 0.6 1e-9 1.125e-9 $tolerance}
    }
} -result {1 1 1 1 1}

test average_settled-1.8 {an unknown vector fails} -body {
    meter::average_settled $ripple i(nothing) v(out) 0.6 1e-9 1.125e-9 5e-9
} -returnCodes error -match glob -result {*no vector "i(nothing)"*}

test windows-1.1 {windows of the staircase, with codes and bounds} -body {
    set result [meter::windows $stair $bits 0.6 0 1 10e-9 14.5e-9]
    lmap window $result {lindex $window 1}
} -result {2 5 7 4 1 0}

cleanupTests
