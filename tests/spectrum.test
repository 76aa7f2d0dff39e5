# Spectrum tests: FFT, carrier phase and levels, code harmonics, and the triangle bench

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases spectra]
source [file join $root tcl spectrum.tcl]
source [file join $root tcl spectra.tcl]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# J_n(x) from its power series
proc bessel {order x} {
    set sum 0.0
    set term [expr {($x / 2.0) ** $order}]
    for {set k 1} {$k <= $order} {incr k} {
        set term [expr {$term / $k}]
    }
    for {set k 0} {$k < 30} {incr k} {
        set sum [expr {$sum + $term}]
        set term [expr {-$term * ($x / 2.0) ** 2 / (($k + 1) * ($k + 1 + $order))}]
    }
    return $sum
}

# complex tone exp(j 2 pi bin n / count)
proc tone {count bin} {
    global pi
    set real {}
    set imaginary {}
    for {set n 0} {$n < $count} {incr n} {
        lappend real [expr {cos(2 * $pi * $bin * $n / $count)}]
        lappend imaginary [expr {sin(2 * $pi * $bin * $n / $count)}]
    }
    list $real $imaginary
}

test fft-1.1 {positive and negative tones land in their own bins} -body {
    lassign [spectrum::fft {*}[tone 64 5]] re im
    lassign [spectrum::fft {*}[tone 64 -5]] re2 im2
    list [near [lindex $re 5] 64 1e-9] [near [lindex $re 59] 0 1e-9] \
            [near [lindex $re2 59] 64 1e-9] [near [lindex $re2 5] 0 1e-9]
} -result {1 1 1 1}

test fft-1.2 {agrees with a direct DFT} -body {
    set count 16
    set real [lmap n [lsearch -all [lrepeat $count x] x] {expr {sin($n * $n + 0.3)}}]
    set imaginary [lmap n [lsearch -all [lrepeat $count x] x] {expr {cos(3 * $n) - 0.2}}]
    lassign [spectrum::fft $real $imaginary] re im
    set worst 0.0
    for {set k 0} {$k < $count} {incr k} {
        set sr 0.0
        set si 0.0
        for {set n 0} {$n < $count} {incr n} {
            set angle [expr {-2 * $pi * $k * $n / $count}]
            set xr [lindex $real $n]
            set xi [lindex $imaginary $n]
            set sr [expr {$sr + $xr * cos($angle) - $xi * sin($angle)}]
            set si [expr {$si + $xr * sin($angle) + $xi * cos($angle)}]
        }
        set worst [expr {max($worst, abs($sr - [lindex $re $k]), abs($si - [lindex $im $k]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test fft-2.1 {length that is not a power of two fails} -body {
    spectrum::fft {1 2 3} {0 0 0}
} -returnCodes error -match glob -result {spectrum: an FFT needs a power of two*}

test fft-2.2 {unequal parts fail} -body {
    spectrum::fft {1 2 3 4} {0 0}
} -returnCodes error -match glob -result {spectrum: 2 imaginary parts for 4*}

test hann-1.1 {periodic Hann sums to half its length} -body {
    set window [spectrum::hann 8]
    list [near [tcl::mathop::+ {*}$window] 4 1e-12] [lindex $window 0] [near [lindex $window 4] 1 1e-12]
} -result {1 0.0 1}

test phases-1.1 {phase rises above the reference and falls below it} -body {
    # 10 MHz for 25 ns is a quarter turn
    set phases [spectrum::phases {4.01e9 3.99e9} 25e-9 2 4e9]
    lmap phase $phases {format %.6f [expr {$phase / $pi}]}
} -result {0.000000 0.250000 0.500000 0.250000}

# Frequency-shift keying on a 100 ns period: 75 ns at HIGH and 25 ns at LOW offset. The two
# differ by 120 MHz, which is a whole number of turns in either segment, so each line holds
# its segment's share of time squared.
proc keyed {high low} {
    set frequencies {}
    for {set period 0} {$period < 16} {incr period} {
        lappend frequencies [expr {4e9 + $high}] [expr {4e9 + $high}] [expr {4e9 + $high}] [expr {4e9 + $low}]
    }
    spectrum::carrier $frequencies 25e-9 16
}

test carrier-1.1 {pure tone reads 0 dB at the centre, Hann neighbours at -6 dB} -body {
    set result [spectrum::carrier [lrepeat 64 4.1e9] 25e-9 16]
    set bins [dict get $result bins]
    set width [expr {[dict get $result rate] / 1024}]
    list [format %.4e [dict get $result centre]] [near [spectrum::at $bins 0] 0 1e-9] \
            [near [spectrum::at $bins $width] [expr {20 * log10(0.5)}] 1e-6] \
            [expr {[spectrum::at $bins [expr {-3 * $width}]] < -200}]
} -result {4.1000e+09 1 1 1}

test carrier-1.2 {keyed carrier: lines at the right offset and level, either way round} -body {
    set up [dict get [keyed 30e6 -90e6] bins]
    set down [dict get [keyed -30e6 90e6] bins]
    set strongest [lmap bins [list $up $down] {
        format %.0f [lindex [lsort -real -decreasing -index 1 $bins] 0 0]
    }]
    list [format %.3f [spectrum::at $up 30e6]] [format %.3f [spectrum::at $up -90e6]] \
            [format %.3f [spectrum::at $down -30e6]] [format %.3f [spectrum::at $down 90e6]] $strongest
} -result {-2.499 -12.041 -2.499 -12.041 {30000000 -30000000}}

test carrier-1.3 {lines of the keyed carrier hold the total power} -body {
    set total 0.0
    foreach line [spectrum::lines [dict get [keyed 30e6 -90e6] bins] 10e6] {
        set total [expr {$total + 10 ** ([lindex $line 1] / 10.0)}]
    }
    format %.6f $total
} -result 1.000000

test carrier-1.4 {sine FM at index 1 in 64 steps a period gives the Bessel lines} -body {
    set modulation 1.25e6
    set period [expr {1 / ($modulation * 64)}]
    set frequencies {}
    for {set step 0} {$step < 1024} {incr step} {
        lappend frequencies [expr {4e9 + $modulation * cos(2 * $pi * ($step + 0.5) / 64)}]
    }
    set bins [dict get [spectrum::carrier $frequencies $period 4] bins]
    set result {}
    foreach order {0 1 2} {
        set expected [expr {20 * log10(abs([bessel $order 1.0]))}]
        lappend result [near [spectrum::at $bins [expr {$order * $modulation}]] $expected 0.01] \
                [near [spectrum::at $bins [expr {-$order * $modulation}]] $expected 0.01]
    }
    set result
} -result {1 1 1 1 1 1}

test carrier-2.1 {record that is not a power of two fails} -body {
    spectrum::carrier [lrepeat 3 4e9] 25e-9 4
} -returnCodes error -match glob -result {spectrum: 3 steps of 4 samples*}

# Triangle from -A to A, 256 samples a period, four periods
proc triangle_codes {amplitude} {
    set codes {}
    for {set n 0} {$n < 1024} {incr n} {
        set position [expr {($n % 256) / 256.0}]
        set value [expr {$position < 0.5 ? -$amplitude + 4 * $amplitude * $position : 3 * $amplitude - 4 * $amplitude * $position}]
        lappend codes [expr {31.5 + $value}]
    }
    return $codes
}

# A sampled triangle's fundamental is 8A / (N sin(pi/N))^2 for N samples a period, which
# tends to 8A/pi^2.
test code-1.1 {triangle: fundamental as sampled, third at 1/9, no even harmonic} -body {
    set result [spectrum::code [triangle_codes 30] 25e-9]
    set bins [dict get $result bins]
    set fundamental [spectrum::at $bins [expr {1 / (256 * 25e-9)}]]
    set second [spectrum::at $bins [expr {2 / (256 * 25e-9)}]]
    set third [spectrum::at $bins [expr {3 / (256 * 25e-9)}]]
    list [format %.3f [dict get $result mean]] [near $fundamental [expr {8 * 30 / (256 * sin($pi / 256)) ** 2}] 1e-6] \
            [format %.2f [expr {20 * log10($third / $fundamental)}]] [expr {$second < 1e-9}]
} -result {31.500 1 -19.08 1}

test code-1.2 {the strongest bin is the fundamental's} -body {
    set bins [dict get [spectrum::code [triangle_codes 30] 25e-9] bins]
    set best [lindex [lsort -real -decreasing -index 1 $bins] 0 0]
    format %.1f $best
} -result 156250.0

test code-2.1 {code count that is not a power of two fails} -body {
    spectrum::code {1 2 3} 25e-9
} -returnCodes error -match glob -result {spectrum: 3 codes*}

test lines-1.1 {bins nearest each multiple of the spacing} -body {
    set bins [lmap index {-4 -3 -2 -1 0 1 2 3} {list [expr {$index * 0.5}] $index}]
    spectrum::lines $bins 1.0
} -result {{-2.0 -4} {-1.0 -2} {0.0 0} {1.0 2}}

test lines-2.1 {lines closer than the bins fail} -body {
    spectrum::lines {{0 1} {1 2} {2 3}} 0.5
} -returnCodes error -match glob -result {spectrum: lines 0.5 Hz apart are closer*}

test width-1.1 {width within the drop, strongest at either end} -body {
    set rising {{-3 -40} {-2 -25} {-1 -22} {0 -30} {1 -20} {2 -35}}
    set falling [lmap point $rising {list [expr {-[lindex $point 0]}] [lindex $point 1]}]
    list [dict get [spectrum::width $rising 10] width] [dict get [spectrum::width $rising 10] low] \
            [dict get [spectrum::width $falling 10] low] [dict get [spectrum::width $rising 3] width]
} -result {3 -2 -1 2}

test width-2.1 {no points fail} -body {
    spectrum::width {} 10
} -returnCodes error -match glob -result {spectrum: no points*}

test steps-1.1 {steps file read} -body {
    set steps [spectrum::read_steps [file join $cases steps.dat]]
    list [format %.3e [dict get $steps period]] [dict get $steps codes] [lindex [dict get $steps frequencies] 1]
} -result {2.500e-08 {0 4 8 12} 4213129247.0}

test steps-2.1 {missing steps file fails} -body {
    spectrum::read_steps [file join $cases no_such_steps.dat]
} -returnCodes error -match glob -result {spectrum: steps file * is missing}

test steps-2.2 {garbled number fails} -body {
    spectrum::read_steps [file join $cases steps_garbled.dat]
} -returnCodes error -match glob -result {spectrum: * line 2 has "4.2131x9247e+09" for a number}

test steps-2.3 {step without a model answer fails} -body {
    spectrum::read_steps [file join $cases steps_no_answer.dat]
} -returnCodes error -match glob -result {spectrum: * line 2 has no frequency*}

test steps-2.4 {uneven spacing fails} -body {
    spectrum::read_steps [file join $cases steps_uneven.dat]
} -returnCodes error -match glob -result {spectrum: * spacing changes at step 3}

test steps-2.5 {line of three fields fails} -body {
    spectrum::read_steps [file join $cases steps_short_line.dat]
} -returnCodes error -match glob -result {spectrum: * line 1 is not four fields*}

test codes-1.1 {model-first codes and corner from a model_tables run} -body {
    spectra::codes [file join $cases model_tables tt]
} -result {corner tt static_code 30 trim_code 18 f_high_ghz 4.24391 span_mhz 497.878}

test codes-2.1 {garbled code line fails} -body {
    spectra::codes [file join $cases garbled tt]
} -returnCodes error -match glob -result {plot: * has "trim_code = eighteen", not a number}

test codes-2.2 {missing log fails} -body {
    spectra::codes [file join $cases no_such_run tt]
} -returnCodes error -match glob -result {plot: * is missing}

# Triangle bench on linear tables: the top node settles at 0.7 V less 1 mV a code at
# static 20 and the nominal trim, and the ring runs at 10 GHz/V, so f = 7 GHz - 10 MHz a code.
proc linear_tables {folder {ringHigh 1.2}} {
    file delete -force $folder
    file mkdir $folder
    set count [expr {int(round((1.2 - 0.5) / 0.05)) + 1}]
    set volts [lmap index [lsearch -all [lrepeat $count x] x] {format %.4f [expr {0.5 + 0.05 * $index}]}]
    foreach {name columns value} {
        static.tab 64 {(100 + 5 * $column) * 1e-6}
        dynamic_code.tab 64 {$column * 1e-6}
        dynamic_trim.tab 32 {63e-6 * (26 + $column) / 42.0}
    } {
        set text "$count [expr {$columns + 1}]\n"
        foreach volt $volts {
            set row [list $volt]
            for {set column 0} {$column < $columns} {incr column} {
                lappend row [format %.9e [expr $value]]
            }
            append text "[join $row { }]\n"
        }
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set channel [open [file join $folder ring.tab] w]
    set ring {}
    foreach volt {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2} {
        if {$volt <= $ringHigh + 1e-9} {
            lappend ring $volt
        }
    }
    puts $channel "[llength $ring] 3"
    foreach volt $ring {
        puts $channel [format "%.4f %.9e %.9e" $volt [expr {1e-3 * ($volt - 0.5)}] [expr {1e10 * $volt}]]
    }
    close $channel
    return $folder
}

set bench [file join [temporaryDirectory] triangle.vvp]
set built [expr {![catch {exec iverilog -g2012 -Wall -s triangle_bench -o $bench \
        [file join $root model triangle_bench.sv] [file join $root model odisweep_model.sv] \
        [file join $root rtl subcarrier_dds.sv] 2>@1} message]}]
if {!$built} {
    puts "triangle bench: iverilog failed: $message"
}
set spectra::image $bench
set tables [linear_tables [file join [temporaryDirectory] linear_tables]]
set stepsPath [file join [temporaryDirectory] steps.dat]

test triangle-0.1 {triangle bench builds} -body {
    set built
} -result 1

test triangle-1.1 {M = 2048 climbs by 4 to 60, folds to 63, and repeats every 32 clocks} -body {
    set spectra::cycles 66
    set steps [spectra::triangle $tables 20 16 2048 $stepsPath]
    set codes [dict get $steps codes]
    list [lrange $codes 0 17] [lrange $codes 30 33] [expr {[lrange $codes 0 31] eq [lrange $codes 32 63]}] \
            [format %.3e [dict get $steps period]]
} -result {{0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63 59} {7 3 0 4} 1 2.500e-08}

test triangle-1.2 {frequency from the model at each code} -body {
    set spectra::cycles 66
    set steps [spectra::triangle $tables 20 16 2048 $stepsPath]
    lmap frequency [lrange [dict get $steps frequencies] 15 17] {format %.4e $frequency}
} -result {6.4000e+09 6.3700e+09 6.4100e+09}

test triangle-1.3 {M = 8192 gives the eight codes of the architecture} -body {
    set spectra::cycles 8
    dict get [spectra::triangle $tables 20 16 8192 $stepsPath] codes
} -result {0 16 32 48 63 47 31 15}

test triangle-2.1 {missing tables fail} -body {
    set spectra::cycles 8
    spectra::triangle [file join [temporaryDirectory] no_such_tables] 20 16 2048 $stepsPath
} -returnCodes error -match glob -result {spectra: vvp failed*cannot open*}

test triangle-2.2 {code with no model answer fails} -body {
    # static 63 at code 0 puts the top node at 0.915 V, above this ring table
    set spectra::cycles 8
    spectra::triangle [linear_tables [file join [temporaryDirectory] short_ring] 0.9] 63 16 2048 $stepsPath
} -returnCodes error -match glob -result {spectra: vvp failed*no answer*}

file delete -force $tables [file join [temporaryDirectory] short_ring] $bench $stepsPath
cleanupTests
