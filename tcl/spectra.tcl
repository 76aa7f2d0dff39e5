# Carrier and sub-carrier code spectra of the DDS driving the real-number model
# Usage: tclsh tcl/spectra.tcl TABLES_RUN BUILD_FOLDER DOC_FOLDER ?INCREMENT?
# TABLES_RUN is a model_tables run folder (spec/model_tables/CORNER). Needs gnuplot.

set here [file dirname [file normalize [info script]]]
source [file join $here spectrum.tcl]
source [file join $here plot_data.tcl]

namespace eval spectra {
    variable root [file dirname $::here]
    variable image [file join $root build rtl triangle.vvp]
    variable clock 40e6

    # 1024 clock periods of 64 samples make a 2^16-point FFT, and 1024 clock periods hold
    # a whole number of sub-carrier periods for any increment that is a multiple of 64.
    variable cycles 1024
    variable samples 64

    # plotted range of the carrier, and the drop that defines its bandwidth
    variable carrier_range 500e6
    variable floor_db -90
    variable drop 10
}

# Codes that the model-first trim picked in a model_tables run
proc spectra::codes {run} {
    set log [file join $run command.log]
    set result [dict create corner [file tail $run]]
    foreach name {static_code trim_code f_high_ghz span_mhz} {
        dict set result $name [plotdata::log_value $log $name]
    }
    return $result
}

# Steps of the DDS driving the model, one a clock period
proc spectra::triangle {tables static trim increment path} {
    variable image
    variable cycles
    if {![file isfile $image]} {
        error "spectra: $image is missing, build it with make spectra"
    }
    file delete $path
    if {[catch {exec vvp -n $image +tables=$tables +out=$path +static=$static +trim=$trim \
            +increment=$increment +cycles=$cycles 2>@1} output] || [regexp -nocase {fatal|error} $output]} {
        error "spectra: vvp failed: $output"
    }
    return [spectrum::read_steps $path]
}

proc spectra::dbc {amplitude fundamental} {
    expr {$amplitude > 0 ? max(20 * log10($amplitude / $fundamental), -300.0) : -300.0}
}

proc spectra::main {run build doc increment} {
    variable clock
    variable cycles
    variable samples
    variable carrier_range
    variable floor_db
    variable drop

    set setting [codes $run]
    dict with setting {}
    set tables [file join $run model]
    set subcarrier [expr {$clock * $increment / 65536.0}]
    set periods [expr {$cycles * $subcarrier / $clock}]
    if {abs($periods - round($periods)) > 1e-9} {
        error "spectra: $cycles clock periods hold $periods sub-carrier periods, not a whole number"
    }
    file mkdir $build $doc

    set steps [triangle $tables $static_code $trim_code $increment \
            [file join $build steps_$increment.dat]]
    set period [dict get $steps period]
    if {abs($period * $clock - 1) > 1e-6} {
        error "spectra: the steps are [expr {$period * 1e9}] ns apart, not one clock period"
    }

    # Carrier: every bin, and the lines at multiples of the sub-carrier
    set carrier [spectrum::carrier [dict get $steps frequencies] $period $samples]
    set centre [dict get $carrier centre]
    set bins [dict get $carrier bins]
    plotdata::write_rows [file join $build carrier_$increment.dat] [lmap bin $bins {
        lassign $bin offset level
        format "%.6f %.7f %.3f" [expr {$offset / 1e6}] [expr {($centre + $offset) / 1e9}] $level
    }]
    set lines [spectrum::lines $bins $subcarrier]
    plotdata::write_rows [file join $build carrier_lines_$increment.dat] [lmap line $lines {
        lassign $line offset level
        format "%.4f %.7f %.3f" [expr {$offset / 1e6}] [expr {($centre + $offset) / 1e9}] $level
    }]
    set width [spectrum::width $lines $drop]
    set total 0.0
    foreach line $lines {
        set total [expr {$total + 10 ** ([lindex $line 1] / 10.0)}]
    }

    # A whole number of periods puts every line on its bin, so the lines must hold all the
    # power. Anything else means the record or the scaling is wrong.
    if {abs($total - 1) > 0.01} {
        error "spectra: the carrier lines hold [format %.4f $total] of the total power, not 1"
    }

    # Code: every bin in dB against the fundamental, and the lines with an ideal triangle's
    # odd harmonics at 1/n^2 beside them
    set code [spectrum::code [dict get $steps codes] $period]
    set codeBins [dict get $code bins]
    set fundamental [spectrum::at $codeBins $subcarrier]
    set third [spectrum::at $codeBins [expr {3 * $subcarrier}]]
    plotdata::write_rows [file join $build code_$increment.dat] [lmap bin $codeBins {
        lassign $bin frequency amplitude
        format "%.6f %.6e %.3f" [expr {$frequency / 1e6}] $amplitude [dbc $amplitude $fundamental]
    }]
    set codeLines {}
    set harmonic 1
    foreach line [lrange [spectrum::lines $codeBins $subcarrier] 1 end] {
        lassign $line frequency amplitude
        set ideal NaN
        if {$harmonic % 2} {
            set ideal [format %.3f [expr {-40 * log10($harmonic)}]]
        }
        lappend codeLines [format "%.4f %.6e %.3f %s" [expr {$frequency / 1e6}] $amplitude \
                [dbc $amplitude $fundamental] $ideal]
        incr harmonic
    }
    plotdata::write_rows [file join $build code_lines_$increment.dat] $codeLines

    # Figures
    puts [format "spectra: M = %d, f_SC = %.4f MHz, %d sub-carrier periods, model at %s" \
            $increment [expr {$subcarrier / 1e6}] [expr {round($periods)}] $corner]
    puts [format "spectra: model-first codes static %d (f_H %.5f GHz), trim %d (span %.3f MHz)" \
            $static_code $f_high_ghz $trim_code $span_mhz]
    puts [format "carrier: phase exact at %d samples a clock (%.2f GHz), %d-point FFT, Hann window" \
            $samples [expr {[dict get $carrier rate] / 1e9}] [expr {$cycles * $samples}]]
    puts [format "carrier: mean %.5f GHz, lines sum to %.4f of the total power, strongest %.2f dB" \
            [expr {$centre / 1e9}] $total [dict get $width peak]]
    puts [format "carrier: -%d dB bandwidth %.2f MHz (lines from %.2f to %.2f MHz about the mean)" \
            $drop [expr {[dict get $width width] / 1e6}] [expr {[dict get $width low] / 1e6}] \
            [expr {[dict get $width high] / 1e6}]]
    puts [format "code: mean %.3f, fundamental %.4f MHz at %.3f LSB peak" \
            [dict get $code mean] [expr {$subcarrier / 1e6}] $fundamental]
    puts [format "code: third harmonic %.4f MHz at %.3f LSB, %.2f dBc (ideal triangle %.2f dBc)" \
            [expr {3 * $subcarrier / 1e6}] $third [dbc $third $fundamental] [expr {-40 * log10(3)}]]

    # Plots
    set carrierImage [file join $doc spectrum_carrier_$increment.png]
    set range [expr {$carrier_range / 1e6}]
    set level [expr {[dict get $width peak] - $drop}]
    plotdata::gnuplot "set terminal pngcairo noenhanced size 800,400 font ',10'
set output '$carrierImage'
set title 'FM carrier, M = $increment, from the real-number model at $corner (static $static_code, trim $trim_code)'
set xlabel 'offset from the mean frequency [format %.4f [expr {$centre / 1e9}]] GHz (MHz)'
set ylabel 'line power against the total (dB)'
set xrange \[-$range:$range\]
set yrange \[$floor_db:0\]
set grid
set label 'drawn by make spectra, tcl/spectra.tcl' at screen 0.01,0.025 left font ',8'
set key top right
set arrow from [expr {[dict get $width low] / 1e6}],$level to [expr {[dict get $width high] / 1e6}],$level heads size 4,30 lw 1.5 front
set label '-$drop dB bandwidth [format %.2f [expr {[dict get $width width] / 1e6}]] MHz' at 0,[expr {[dict get $width peak] + 6}] center front
plot '[file join $build carrier_lines_$increment.dat]' using 1:($floor_db):(0):(\$3 - $floor_db) with vectors nohead lw 1 \\
    title 'line every [format %.3f [expr {$subcarrier / 1e6}]] MHz, Hann window, [expr {round($periods)}] periods'" \
            $carrierImage $build

    set codeImage [file join $doc spectrum_code_$increment.png]
    plotdata::gnuplot "set terminal pngcairo noenhanced size 800,400 font ',10'
set output '$codeImage'
set title 'Sub-carrier code, M = $increment, rtl/subcarrier_dds.sv in the model run at $corner (static $static_code, trim $trim_code)'
set xlabel 'frequency (MHz)'
set ylabel 'amplitude against the fundamental (dB)'
set xrange \[0:[expr {$clock / 2e6}]\]
set yrange \[-80:5\]
set grid
set label 'drawn by make spectra, tcl/spectra.tcl' at screen 0.01,0.025 left font ',8'
set key top right
plot '[file join $build code_lines_$increment.dat]' using 1:(-80):(0):(\$3 > -80 ? \$3 + 80 : NaN) with vectors nohead lw 3 \\
    title 'code line, one sample a clock, Hann window', \\
    '' using 1:4 with points pt 6 ps 1.5 title 'ideal triangle, odd n at 1/n^2'" \
            $codeImage $build

    puts "plots: $carrierImage ([file size $carrierImage] bytes), $codeImage ([file size $codeImage] bytes)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv run build doc increment
    if {$doc eq ""} {
        puts stderr "usage: tclsh tcl/spectra.tcl TABLES_RUN BUILD_FOLDER DOC_FOLDER ?INCREMENT?"
        exit 2
    }
    if {$increment eq ""} {
        set increment 2048
    }
    if {![string is integer -strict $increment] || $increment < 1 || $increment > 65535} {
        puts stderr "spectra: increment $increment is not a 16-bit code"
        exit 2
    }
    spectra::main $run $build $doc $increment
}
