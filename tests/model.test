# Real-number model and model-first trim tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

set scratch [file join [temporaryDirectory] model_tables]

# Linear tables with a known solution: static (100 + 5 s) uA, dynamic d uA at the
# nominal trim scaled by (26 + T) / 42, ring 1 mA/V above 0.5 V and f = 10 GHz/V times V.
proc linear_tables {folder {ringHigh 1.2}} {
    file delete -force $folder
    file mkdir $folder
    set volts [model::grid 0.5 1.2 0.05]
    set static [lmap code [model::Range 64] {lrepeat [llength $volts] [expr {(100 + 5 * $code) * 1e-6}]}]
    set dynamic [lmap code [model::Range 64] {lrepeat [llength $volts] [expr {$code * 1e-6}]}]
    set trims [lmap trim [model::Range 32] {lrepeat [llength $volts] [expr {63e-6 * (26 + $trim) / 42.0}]}]
    model::write_table [file join $folder static.tab] $volts $static
    model::write_table [file join $folder dynamic_code.tab] $volts $dynamic
    model::write_table [file join $folder dynamic_trim.tab] $volts $trims
    set ring [model::grid 0.5 $ringHigh 0.1]
    model::write_table [file join $folder ring.tab] $ring \
            [list [lmap volt $ring {expr {1e-3 * ($volt - 0.5)}}] [lmap volt $ring {expr {1e10 * $volt}}]]
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test model-1.1 {static alone, dynamic DAC off} -body {
    lassign [lindex [model::ask [linear_tables $scratch] {{20 0 16}}] 0] volts frequency
    list [near $volts 0.7 1e-5] [near $frequency 7e9 1e5]
} -result {1 1}

test model-1.2 {dynamic full scale at the nominal trim} -body {
    lassign [lindex [model::ask [linear_tables $scratch] {{63 63 16}}] 0] volts frequency
    list [near $volts 0.852 1e-5] [near $frequency 8.52e9 1e5]
} -result {1 1}

test model-1.3 {trim scales the dynamic current, both directions} -body {
    set answers [model::ask [linear_tables $scratch] {{63 63 5} {63 21 31}}]
    list [near [lindex $answers 0 0] 0.8685 1e-5] [near [lindex $answers 1 0] 0.8865 1e-5]
} -result {1 1}

test model-1.4 {more dynamic current means a lower frequency} -body {
    set answers [model::frequencies [linear_tables $scratch] {{40 7 16} {40 56 16}}]
    expr {[lindex $answers 0] > [lindex $answers 1]}
} -result 1

test model-1.5 {answer beyond the ring table is empty, the others stay} -body {
    model::frequencies [linear_tables $scratch 0.9] {{63 0 16} {20 0 16}}
} -match regexp -result {^\{\} 7\.0+e\+0?9$}

test model-2.1 {missing table fails} -body {
    set folder [linear_tables $scratch]
    file delete [file join $folder ring.tab]
    model::ask $folder {{20 0 16}}
} -returnCodes error -match glob -result {model: vvp failed*cannot open*ring.tab*}

test model-2.2 {short table fails} -body {
    set folder [linear_tables $scratch]
    set path [file join $folder static.tab]
    set text [circuit::read_file $path]
    circuit::write_file $path [string range $text 0 end-400]
    model::ask $folder {{20 0 16}}
} -returnCodes error -match glob -result {model: vvp failed*short*}

test model-2.3 {voltages that do not rise fail} -body {
    set folder [linear_tables $scratch]
    model::write_table [file join $folder ring.tab] {0.5 0.7 0.6} {{0 1e-4 2e-4} {1e9 2e9 3e9}}
    model::ask $folder {{20 0 16}}
} -returnCodes error -match glob -result {model: vvp failed*do not rise*}

test model-2.4 {garbled query fails} -body {
    model::ask [linear_tables $scratch] {{20 x 16}}
} -returnCodes error -match glob -result {model: vvp failed*not three codes*}

test model-2.5 {code out of range fails} -body {
    model::ask [linear_tables $scratch] {{64 0 16}}
} -returnCodes error -match glob -result {model: vvp failed*out of range*}

test superpose-1.1 {bits add on code 0} -body {
    # code 0 at 1 and 2, bit 0 adds 10, bit 1 adds 100
    model::superpose {1 2} {{11 12} {101 102}} 4 1
} -result {{1 2} {11 12} {101 102} {111 112}}

test superpose-1.2 {sign turns a source reading into a current} -body {
    model::superpose {-1} {{-3}} 2 -1
} -result {1 3}

test sweep-1.1 {two columns read} -body {
    set path [file join [temporaryDirectory] sweep.dat]
    circuit::write_file $path " 6.6e-01 -3.1e-04\n 6.8e-01 -3.2e-04\n"
    model::read_sweep $path
} -result {{6.6e-01 6.8e-01} {-3.1e-04 -3.2e-04}}

test sweep-1.2 {garbled line fails} -body {
    set path [file join [temporaryDirectory] sweep.dat]
    circuit::write_file $path " 6.6e-01 -3.1e-04\n 6.8e-01 nan\n"
    model::read_sweep $path
} -returnCodes error -match glob -result {model: *not two numbers*}

test sweep-1.3 {missing file fails} -body {
    model::read_sweep [file join [temporaryDirectory] no_such_sweep.dat]
} -returnCodes error -match glob -result {model: sweep file * is missing}

test nearest-1.1 {nearest either way round} -body {
    list [trim::nearest {10 30} 12] [trim::nearest {30 10} 12]
} -result {0 1}

test nearest-1.2 {offset moves the choice} -body {
    list [trim::nearest {10 20 30 40} 25] [trim::nearest {10 20 30 40} 25 -11]
} -result {1 3}

test nearest-1.3 {codes without an answer are skipped} -body {
    trim::nearest {{} {} 40 50} 10
} -result 2

test nearest-1.4 {no answer at all fails} -body {
    trim::nearest {{} {}} 10
} -returnCodes error -match glob -result {trim: the model has no answer*}

test score-1.1 {larger of the two errors over their limits} -body {
    list [trim::score {f_high 4.26e9 span 505e6}] [trim::score {f_high 4.252e9 span 475e6}]
} -result {0.5 1.0}

# Confirming run on a stand-in for ngspice that answers each step of the plan it is given
# from FREQUENCIES, a dict from code to frequency, and keeps the plan
proc fake_run {frequencies} {
    set ::frequencies $frequencies
    proc ::circuit::ring_run {name static trim plan} {
        set ::plan $plan
        lmap step $plan {
            lassign $step code enable
            dict create code $code test_enable $enable frequency [dict get $::frequencies $code] \
                    i_static 6e-4 i_dynamic 1e-4 v_top 0.9
        }
    }
}

test confirm-1.1 {f_H from code 0, span from code 63} -body {
    fake_run {0 4.25e9 63 3.76e9}
    set result [trim::confirm 30 18]
    list [dict get $result f_high] [format %.0f [dict get $result span]] \
            [format %.1f [expr {[dict get $result i_top] * 1e6}]]
} -result {4.25e9 490000000 500.0}

test confirm-1.2 {code 0 from the start settle, then code 63 after the step settle, both counted} -body {
    fake_run {0 4.25e9 63 3.76e9}
    trim::confirm 30 18
    lmap step $::plan {
        lassign $step code enable settle length kind
        list $code $enable [expr {$settle == ($code ? $circuit::step_settle : $circuit::settle)}] $kind
    }
} -result {{0 0 1 frequency} {63 0 1 frequency}}

test confirm-1.3 {a lower frequency at code 0 gives a negative span, not a swapped one} -body {
    fake_run {0 3.76e9 63 4.25e9}
    format %.0f [dict get [trim::confirm 30 18] span]
} -result -490000000

# Lines that SCRIPT writes to standard output, run at the caller's level with puts caught
proc with_output {script} {
    set ::captured ""
    rename ::puts ::real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::real_puts {*}$args
        }
    }
    set code [catch {uplevel 1 $script} result options]
    rename ::puts ""
    rename ::real_puts ::puts
    if {$code} {
        return -options $options $result
    }
    return $::captured
}

# Model-first trim against a stand-in: the model puts f_H at 4.0 GHz + 10 MHz a static
# code and the span at 400 MHz + 10 MHz a trim code, and the transistors differ by OFFSETS.
proc stand_in {highOffset spanOffset} {
    set ::confirmed {}
    proc ::model::tables {} {return stand_in}
    proc ::trim::model_highs {tables} {
        lmap code [model::Range 64] {expr {4.0e9 + 10e6 * $code}}
    }
    proc ::trim::model_spans {tables static} {
        lmap code [model::Range 32] {expr {400e6 + 10e6 * $code}}
    }
    proc ::trim::confirm {static trim} [string map [list HIGH $highOffset SPAN $spanOffset] {
        lappend ::confirmed [list $static $trim]
        dict create static $static trim $trim f_high [expr {4.0e9 + 10e6 * $static + HIGH}] \
                span [expr {400e6 + 10e6 * $trim + SPAN}] i_top 5e-4 v_top 0.9
    }]
}

test calibrate-1.1 {model right, one run} -body {
    stand_in 0 0
    set result [trim::calibrate]
    list $::confirmed [dict get $result runs] [dict get $result static] [dict get $result trim]
} -result {{{25 10}} 1 25 10}

test calibrate-1.2 {model 31 MHz low and 22 MHz wide, a second run corrects both} -body {
    stand_in 31e6 -22e6
    set result [trim::calibrate]
    list $::confirmed [dict get $result runs] [dict get $result static] [dict get $result trim]
} -result {{{25 10} {22 12}} 2 22 12}

test calibrate-1.3 {offsets of the other sign} -body {
    stand_in -29e6 19e6
    set result [trim::calibrate]
    list $::confirmed [dict get $result static] [dict get $result trim]
} -result {{{25 10} {28 8}} 28 8}

test report-1.1 {static range from the model's ends, code 0 and code 63 not swapped} -body {
    stand_in 0 0
    set lines [split [string trim [with_output {trim::report [trim::calibrate]}]] \n]
    lsearch -all -inline -regexp $lines {^model_(f_static|static_top)}
} -result {{model_f_static0_ghz = 4.00000} {model_static_top_code = 63} {model_f_static_top_ghz = 4.63000}}

test report-1.2 {codes past the model's ring table give the highest code it answers} -body {
    stand_in 0 0
    set calibration [trim::calibrate]
    dict set calibration highs [lreplace [dict get $calibration highs] 62 63 {} {}]
    set lines [split [string trim [with_output {trim::report $calibration}]] \n]
    lsearch -all -inline -regexp $lines {^model_(f_static|static_top)}
} -result {{model_f_static0_ghz = 4.00000} {model_static_top_code = 61} {model_f_static_top_ghz = 4.61000}}

test report-1.3 {a model with no answer at static 0 fails} -body {
    stand_in 0 0
    set calibration [trim::calibrate]
    dict set calibration highs [lreplace [dict get $calibration highs] 0 0 {}]
    with_output {trim::report $calibration}
} -returnCodes error -result {trim: the model has no answer at static 0}

file delete -force $scratch [file join [temporaryDirectory] sweep.dat]
test resample-1.1 {values between sweep points lie on the line through them} -body {
    lmap value [model::resample {0.66 0.74 0.82} {1.0 3.0 4.0} {0.66 0.70 0.74 0.78 0.82}] {
        format %.3f $value
    }
} -result {1.000 2.000 3.000 3.500 4.000}

test resample-1.2 {values past either end follow the two nearest points} -body {
    lmap value [model::resample {0.66 0.74 0.82} {1.0 3.0 4.0} {0.60 0.86}] {format %.3f $value}
} -result {-0.500 4.500}

test resample-1.3 {a sweep that does not rise fails} -body {
    model::resample {0.74 0.66} {3.0 1.0} {0.70}
} -returnCodes error -result {model: sweep points do not rise at 0.74 V}

test resample-1.4 {a sweep with fewer values than points fails} -body {
    model::resample {0.66 0.74} {1.0} {0.70}
} -returnCodes error -match glob -result {*cannot be resampled}

# A nested sweep file in a scratch folder
proc nested {lines} {
    set path [file join [tcltest::temporaryDirectory] nested.dat]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test split_sweep-1.1 {inner sweeps come back in order} -body {
    model::split_sweep [nested {"0.66 1e-5" "0.74 2e-5" "0.66 3e-5" "0.74 4e-5"}] 2 {0.66 0.74}
} -result {{1e-5 2e-5} {3e-5 4e-5}}

test split_sweep-1.2 {a file short of a sweep fails} -body {
    model::split_sweep [nested {"0.66 1e-5" "0.74 2e-5" "0.66 3e-5"}] 2 {0.66 0.74}
} -returnCodes error -match glob -result {*holds 3 points, not 2 sweeps of 2}

test split_sweep-1.3 {an inner sweep at other voltages fails} -body {
    model::split_sweep [nested {"0.66 1e-5" "0.74 2e-5" "0.74 3e-5" "0.66 4e-5"}] 2 {0.66 0.74}
} -returnCodes error -match glob -result {*sweep 2 is at 0.74 V where 0.66 V was expected}

file delete [file join [temporaryDirectory] nested.dat]
cleanupTests
