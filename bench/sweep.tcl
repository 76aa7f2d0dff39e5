# Whole-circuit sweep: the DDS through d_cosim steps the trimmed DCO through one triangle
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

# The sweep runs at the codes that the trim routine confirms on transistors, the same one
# or two runs as the trim bench, so its rows judge the trim the part would be given.
set calibration [trim::calibrate]
set static [dict get $calibration static]
set trim [dict get $calibration trim]
set fHigh [dict get $calibration f_high]
set model [dict get $calibration model]
puts "static_code = $static"
puts "trim_code = $trim"
puts [format "trim_f_high_ghz = %.5f" [expr {$fHigh / 1e9}]]
puts [format "trim_span_mhz = %.3f" [expr {[dict get $calibration span] / 1e6}]]
puts "trim_ring_runs = [dict get $calibration runs]"
puts "model_static_code = [dict get $model static]"
puts "model_trim_code = [dict get $model trim]"
set confirmSeconds 0.0
dict for {name seconds} $circuit::seconds {
    if {[string match trim_* $name]} {
        set confirmSeconds [expr {$confirmSeconds + $seconds}]
    }
}
puts [format "trim_wall_s = %.1f" $confirmSeconds]
set vdd [circuit::setting VDD]
set folder [circuit::setting DIR]

# ngspice lowers the case of sim_args, so the logic image is linked in under a short name.
set image [file join $circuit::root build rtl dds.vvp]
if {![file isfile $image]} {
    error "sweep: $image is missing, build it with make rtl"
}
file delete [file join $folder dds.vvp]
file link -symbolic [file join $folder dds.vvp] $image

# Schedule. Reset is released mid-period. The first clock edge after it loads the phase
# and the next registers the first code, 16. The triangle takes seven more steps and the
# spare step back to code 0 is the last one measured. The run stops once its window ends.
set clock 25e-9
# 10 ns or more after the slowest start-up, with the reference rising with the supply
set release 62.5e-9
set delay 10e-9
set length 14.8e-9
set first [expr {(floor($release / $clock) + 2) * $clock}]
set last [expr {$first + 7 * $clock}]
set stop [expr {$last + $clock + 0.5e-9}]

# supply ramp, static and trim codes, test pin, circuit and load
set body [circuit::sources $static $trim {0 0 0} 0.6 1]

# Replace the bench code sources by the logic
set body [regsub -all -line {^(V|R)code\d .*$} $body ""]
append body {
* 40 MHz clock through 50 ohm, rising edges on multiples of 25 ns
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
Rclk clk_src clk 50

* reset released mid-period, so it never races a clock edge
Vrst rst_src 0 pwl(0 0 @RELEASE_LOW 0 @RELEASE_HIGH {vdd})
Rrst rst_src rst_n 50

* sub-carrier DDS, M = 8192
Ain [clk rst_n] [clk_d rst_n_d] dds_in
.model dds_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Adds [rst_n_d clk_d] [code5_d code4_d code3_d code2_d code1_d code0_d] dds_cosim
.model dds_cosim d_cosim simulation="ivlng" sim_args=["./dds.vvp" "+increment=8192"] delay=10p
Aout [code5_d code4_d code3_d code2_d code1_d code0_d] [code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive] dds_out
.model dds_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Rcode0 code0_drive code0 1k
Rcode1 code1_drive code1 1k
Rcode2 code2_drive code2 1k
Rcode3 code3_drive code3 1k
Rcode4 code4_drive code4 1k
Rcode5 code5_drive code5 1k
}
set body [string map [list @RELEASE_LOW [format %.6g [expr {$release - 25e-12}]] \
        @RELEASE_HIGH [format %.6g [expr {$release + 25e-12}]]] $body]

set data [file join $folder sweep.dat]
set probes [circuit::probes]
append body "\n.control\nset wr_singlescale\nset wr_vecnames\nsave [join $probes { }]\n"
append body "[circuit::transient $stop]\nwrdata $data [join $probes { }]\n.endc\n"
circuit::deck sweep "sweep: static $static, trim $trim, M = 8192" $body
circuit::run sweep

set wave [meter::load $data]
set threshold [expr {$vdd / 2.0}]

# the triangle's code changes and the spare step
set steps [meter::steps $wave v(out) $threshold [circuit::code_bits] $threshold \
        [expr {$first - 5e-9}] [expr {$last + 5e-9}] $delay $length]
set codes [lmap step $steps {lindex $step 1}]
if {$codes ne {16 32 48 63 47 31 15 0}} {
    error "sweep: the logic gave codes $codes"
}
foreach step $steps {
    lassign $step change code frequency
    puts [format "step at %.2f ns: code %2d, %.5f GHz" [expr {$change * 1e9}] $code [expr {$frequency / 1e9}]]
}
set figures [meter::sweep_figures $steps]

# power over the triangle, from the first code change
set start [lindex $steps 0 0]
set end [expr {$start + 200e-9}]
set power [expr {-$vdd * [meter::average $wave i(vdd) $start $end]}]

# its split: the ring's core and the dynamic DAC, both fed from TOP, and the rest (the
# ring's output buffers, the dynamic DAC's dump, the references, the servo and the code
# buffers, all on VDD)
set staticCurrent [meter::average $wave i(v.xdut.vsense_static) $start $end]
set dynamicCurrent [meter::average $wave i(v.xdut.vsense_dynamic) $start $end]
set ringPower [expr {$vdd * ($staticCurrent - $dynamicCurrent)}]
set dynamicPower [expr {$vdd * $dynamicCurrent}]

# start-up from the supply at 90 %, before the first code change
set settled [meter::settling $wave v(out) $threshold 9e-9 [expr {$start - 0.5e-9}] $fHigh 0.01]

puts [format "f_top_ghz = %.5f" [expr {[dict get $figures f_top] / 1e9}]]
puts [format "f_bottom_ghz = %.5f" [expr {[dict get $figures f_bottom] / 1e9}]]
puts [format "slope_step_min_mhz = %.3f" [expr {[dict get $figures slope_step_min] / 1e6}]]
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
puts [format "top_ring_mw = %.4f" [expr {$ringPower * 1e3}]]
puts [format "top_dynamic_mw = %.4f" [expr {$dynamicPower * 1e3}]]
puts [format "other_power_mw = %.4f" [expr {($power - $ringPower - $dynamicPower) * 1e3}]]
puts [format "startup_ns = %.3f" [expr {($settled - 9e-9) * 1e9}]]

# The DDS runs in Icarus behind ideal bridges and draws nothing from VDD here. Its power is
# the OpenROAD flow's estimate (make flow: typical Liberty, 40 MHz, OpenSTA's default
# activity), printed beside the transistors' power and never part of the power row.
set logicEstimate 0.1576e-3
puts [format "logic_estimate_mw = %.4f" [expr {$logicEstimate * 1e3}]]
puts [format "power_with_logic_estimate_mw = %.4f" [expr {($power + $logicEstimate) * 1e3}]]

# The spare step returns to code 0 after the whole run, so it shows how far the trim's
# confirmed f_H was from the settled circuit.
puts [format "f_top_vs_trim_mhz = %.3f" [expr {[meter::return_error $steps $fHigh] / 1e6}]]
