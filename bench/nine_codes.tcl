# Nine-code bench: linearity of the trimmed sweep and the test pin against the in-circuit current
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]
source [file join $circuit::here linearity.tcl]

set calibration [trim::calibrate]
trim::report $calibration
set static [dict get $calibration static]
set trim [dict get $calibration trim]

# In circuit from code 7, then the same codes on the test pin held at 0.6 V. The first
# step waits the start settle and the others the step settle, and each proves it as the
# calibration runs do. The test-pin steps give currents only, so they take one window
# after 2.5 ns, which the DAC alone needs. The trim confirms its codes in short runs of
# its own before this staircase, because a staircase that confirmed them would have to
# run again whenever the trim moves a code, and that doubles the longest run of CI.
set codes {7 14 21 28 35 42 49 56 63}
set plan [concat [circuit::plan 7 0] [circuit::plan [lrange $codes 1 end] 0 $circuit::step_settle] \
        [circuit::plan $codes 1 2.5e-9 1.3e-9 0]]
set steps [circuit::ring_run nine_codes $static $trim $plan]
set inCircuit [lrange $steps 0 8]
set onPin [lrange $steps 9 end]

set modelled [model::frequencies [dict get $calibration tables] \
        [lmap code $codes {list $static $code $trim}]]

set frequencies {}
set worstError 0.0
set modelError 0.0
set lowest {}
foreach circuitStep $inCircuit pinStep $onPin code $codes model $modelled {
    set frequency [dict get $circuitStep frequency]
    if {$model eq ""} {
        error "nine_codes: the model has no answer at code $code"
    }
    set modelError [expr {max($modelError, abs($model - $frequency))}]
    set current [dict get $circuitStep i_dynamic]
    set pinCurrent [dict get $pinStep i_test]
    set error [expr {abs($pinCurrent - $current) / $current * 100}]
    set worstError [expr {max($worstError, $error)}]
    set volts [dict get $circuitStep v_dyn]
    if {$lowest eq "" || $volts < $lowest} {
        set lowest $volts
    }
    lappend frequencies $frequency
    puts [format "code %2d: f %.5f GHz, model %.5f GHz, in circuit %.3f uA at %.4f V, test pin %.3f uA, error %.3f %%" \
            $code [expr {$frequency / 1e9}] [expr {$model / 1e9}] [expr {$current * 1e6}] $volts [expr {$pinCurrent * 1e6}] $error]
}
set fit [linearity::line_deviation $codes $frequencies]

puts [format "line_dev_mhz = %.3f" [expr {[dict get $fit deviation] / 1e6}]]
puts [format "test_error_pct = %.4f" $worstError]
puts [format "v_out_min_v = %.4f" $lowest]
puts [format "model_error_mhz = %.3f" [expr {$modelError / 1e6}]]
