# Dynamic DAC linearity through the test mux, at the top-node voltage of the running ring
source [file join [file dirname [file normalize [info script]]] .. tcl circuit.tcl]
source [file join $circuit::here linearity.tcl]

set static 32
set trim 16

# V_TOP at codes 0 and 63 from the running ring
set ends [circuit::ring_run dnl_ring $static $trim [circuit::plan {0 63} 0 4e-9 1.8e-9 0]]
set low [dict get [lindex $ends 0] v_top]
set high [dict get [lindex $ends 1] v_top]

# The same circuit without the static DAC and ring, the top node held by the bench
proc dac_top {} {
    set text [circuit::sensed_top]
    foreach block {XSTATIC XRING} {
        if {![regsub -line "^$block .*\$" $text "" text]} {
            error "dnl: the top level has no $block to take out"
        }
    }
    if {![regsub {(\+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TEST_EN TEST OUT)\n} $text "\\1 TOP\n" text]} {
        error "dnl: the top level ports are not as expected"
    }
    return [string map {".subckt odisweep " ".subckt odisweep_dac " ".ends odisweep" ".ends odisweep_dac"} $text]
}
circuit::write_file [file join [circuit::setting DIR] odisweep_dac.spice] [dac_top]

# 64 codes, 3 ns each, top node and test pin at the interpolated V_TOP
# The DAC settles to 0.005 LSB within 1.5 ns of a code change.
set step 3e-9
set delay 1.5e-9
set length 1.3e-9
set schedule {}
set volts {}
for {set code 0} {$code < 64} {incr code} {
    set time [expr {$code * $step}]
    lappend schedule $time $code 1
    set level [expr {$low + ($high - $low) * $code / 63.0}]
    lappend volts [format %.6g $time] [format %.6f $level] [format %.6g [expr {$time + $step - 50e-12}]] [format %.6f $level]
}
set stop [expr {64 * $step + 0.5e-9}]
set data [file join [circuit::setting DIR] dnl_dac.dat]

set body [circuit::sources $static $trim $schedule]
set body [string map [list "Vtest test_drive 0 0.6" "Vtest test_drive 0 PWL($volts)" \
        "+ code0 code1 code2 code3 code4 code5 test_en test out odisweep" \
        "+ code0 code1 code2 code3 code4 code5 test_en test out top odisweep_dac" \
        "Cout out 0 50f" "Rout out 0 1meg\nVtop top 0 PWL($volts)"] $body]
append body ".include \"[file join [circuit::setting DIR] odisweep_dac.spice]\"\n"
set probes [concat [circuit::code_bits] i(vitest)]
append body "\n.control\nset wr_singlescale\nset wr_vecnames\nsave [join $probes { }]\n"
append body "tran 5p [format %.6g $stop] 0 100p\nwrdata $data [join $probes { }]\n.endc\n"

# This deck holds no ring and its figures are currents, so it keeps gear at a 100 ps step.
circuit::deck dnl_dac "dnl_dac: 64 codes on the test pin" $body gear
circuit::run dnl_dac

set wave [meter::load $data]
set threshold [expr {[circuit::setting VDD] / 2.0}]
set currents [list [meter::average $wave i(vitest) $delay [expr {$delay + $length}]]]
set windows [meter::windows $wave [circuit::code_bits] $threshold [expr {$step / 2}] $stop $delay $length]
set code 0
foreach window $windows {
    lassign $window change measured from to
    incr code
    if {$measured != $code} {
        error "dnl: code $measured read where $code was set"
    }
    lappend currents [meter::average $wave i(vitest) $from $to]
}
if {[llength $currents] != 64} {
    error "dnl: [llength $currents] codes measured of 64"
}
set result [linearity::endpoint $currents]

puts [format "v_top_code0_v = %.4f" $low]
puts [format "v_top_code63_v = %.4f" $high]
puts [format "full_scale_ua = %.3f" [expr {([lindex $currents end] - [lindex $currents 0]) * 1e6}]]
puts [format "inl_lsb = %.4f" [dict get $result inl]]
puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
