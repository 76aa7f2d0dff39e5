# Model tables at the bench's corner and the codes that the model-first trim picks on them,
# for the spectra of make spectra
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

set choice [trim::model_choice [model::tables]]
puts "static_code = [dict get $choice static]"
puts "trim_code = [dict get $choice trim]"
puts [format "f_high_ghz = %.5f" [expr {[dict get $choice f_high] / 1e9}]]
puts [format "span_mhz = %.3f" [expr {[dict get $choice span] / 1e6}]]
