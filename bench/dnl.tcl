# Dynamic DAC linearity through the test mux, at the top-node voltage of the running ring
source [file join [file dirname [file normalize [info script]]] .. tcl circuit.tcl]
source [file join $circuit::here linearity.tcl]

set static 32
set trim 16

# V_TOP at codes 0 and 63 from the running ring. Only voltages are read here, so the run
# takes a 10 ps step instead of the ring's converged 3 ps, and short settles, because a few
# millivolts of V_TOP move the cascoded units' currents far less than their mismatch.
set ends [circuit::ring_run dnl_ring $static $trim [circuit::plan {0 63} 0 3e-9 1.5e-9 average] 10e-12]
set low [dict get [lindex $ends 0] v_top]
set high [dict get [lindex $ends 1] v_top]

# Every code on the test pin held at the V_TOP interpolated for it
set currents [circuit::test_pin dnl_dac $trim 0 63 1 $low $high]
set result [linearity::endpoint $currents]

puts [format "v_top_code0_v = %.4f" $low]
puts [format "v_top_code63_v = %.4f" $high]
puts [format "full_scale_ua = %.3f" [expr {([lindex $currents end] - [lindex $currents 0]) * 1e6}]]
puts [format "inl_lsb = %.4f" [dict get $result inl]]
puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
