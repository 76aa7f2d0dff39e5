# Nine-code bench: linearity of the trimmed sweep and the test pin against the in-circuit current
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]
source [file join $circuit::here linearity.tcl]

# The staircase runs at the codes that the model picks, without the trim's confirming
# runs, which judge the trim rows in the trim bench. Linearity, the test pin and the
# model's agreement do not depend on which of two neighbouring codes the trim keeps.
set tables [model::tables]
set choice [trim::model_choice $tables]
set static [dict get $choice static]
set trim [dict get $choice trim]
puts "static_code = $static"
puts "trim_code = $trim"

# In circuit from code 7, then the same codes in test mode. The first step waits the start
# settle and the others the staircase settle, and each proves it as the calibration runs
# do. The test-mode steps follow as a second staircase with TEST_EN high, which leaves TOP
# near its code-0 level, so they need neither the full-scale settle nor a count. Each
# proves its pin current settled in two windows.
set codes {7 14 21 28 35 42 49 56 63}
set plan [concat [circuit::plan 7 0] [circuit::plan [lrange $codes 1 end] 0 $circuit::stair_settle] \
        [circuit::test_plan $codes]]
set steps [circuit::ring_run nine_codes $static $trim $plan]
set inCircuit [lrange $steps 0 8]
set onPin [lrange $steps 9 end]

# DC currents of the DAC and mux alone, a cross-check of the pin
set onPinDc [circuit::test_pin nine_codes_pin $trim 7 63 7]

# The same nine codes on the model, timed against the staircase's ngspice run
set start [clock microseconds]
set modelled [model::frequencies $tables \
        [lmap code $codes {list $static $code $trim}]]
set modelSeconds [expr {([clock microseconds] - $start) / 1e6}]
set circuitSeconds 0.0
set circuitAnalysis 0.0
foreach name {nine_codes nine_codes_doubled} {
    if {[dict exists $circuit::seconds $name]} {
        set circuitSeconds [expr {$circuitSeconds + [dict get $circuit::seconds $name]}]
        set circuitAnalysis [expr {$circuitAnalysis + [dict get $circuit::analysis_seconds $name]}]
    }
}

# model curve over every code, for the datasheet's plot
set curve [model::frequencies $tables \
        [lmap code [model::Range 64] {list $static $code $trim}]]
set lines {}
foreach code [model::Range 64] frequency $curve {
    if {$frequency ne ""} {
        lappend lines [format "%d %.6e" $code $frequency]
    }
}
circuit::write_file [file join [circuit::setting DIR] model_codes.dat] "[join $lines \n]\n"

set inCircuitCurrents [lmap step $inCircuit {dict get $step i_dynamic}]
set pinCurrents [lmap step $onPin {dict get $step i_pin}]
set pinErrors [linearity::relative_errors $pinCurrents $inCircuitCurrents]
set dcErrors [linearity::relative_errors $onPinDc $inCircuitCurrents]

set frequencies {}
set modelError 0.0
set lowest {}
foreach circuitStep $inCircuit pinStep $onPin code $codes model $modelled \
        pinError [dict get $pinErrors errors] dcCurrent $onPinDc dcError [dict get $dcErrors errors] {
    set frequency [dict get $circuitStep frequency]
    if {$model eq ""} {
        error "nine_codes: the model has no answer at code $code"
    }
    set modelError [expr {max($modelError, abs($model - $frequency))}]
    set volts [dict get $circuitStep v_dyn]
    if {$lowest eq "" || $volts < $lowest} {
        set lowest $volts
    }
    lappend frequencies $frequency
    puts [format "code %2d: f %.5f GHz, model %.5f GHz, in circuit %.4f uA at %.4f V, test pin %.4f uA, error %.4f %%" \
            $code [expr {$frequency / 1e9}] [expr {$model / 1e9}] \
            [expr {[dict get $circuitStep i_dynamic] * 1e6}] $volts \
            [expr {[dict get $pinStep i_pin] * 1e6}] [expr {$pinError * 100}]]
    puts [format "cross-check %2d: test pin in its earlier window %.4f uA, DC deck %.4f uA, error %.4f %%" \
            $code [expr {[dict get $pinStep earlier_i_pin] * 1e6}] [expr {$dcCurrent * 1e6}] [expr {$dcError * 100}]]
}
set fit [linearity::line_deviation $codes $frequencies]

puts [format "line_dev_mhz = %.3f" [expr {[dict get $fit deviation] / 1e6}]]
puts [format "test_error_pct = %.4f" [expr {[dict get $pinErrors worst] * 100}]]
puts [format "test_error_dc_pct = %.4f" [expr {[dict get $dcErrors worst] * 100}]]
puts [format "v_out_min_v = %.4f" $lowest]
puts [format "model_error_mhz = %.3f" [expr {$modelError / 1e6}]]
puts [format "staircase_wall_s = %.1f" $circuitSeconds]
puts [format "staircase_analysis_s = %.1f" $circuitAnalysis]
puts [format "model_wall_s = %.3f" $modelSeconds]
puts [format "model_speed_ratio = %.0f" [expr {$circuitSeconds / $modelSeconds}]]
