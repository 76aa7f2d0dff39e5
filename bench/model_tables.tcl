# Model tables at the bench's corner and the codes that the model-first trim picks on them,
# for the spectra of make spectra
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

set tables [model::tables]
set highs [trim::model_highs $tables]
set static [trim::nearest $highs $trim::f_high]
set spans [trim::model_spans $tables $static]
set trim [trim::nearest $spans $trim::span]

puts "static_code = $static"
puts "trim_code = $trim"
puts [format "f_high_ghz = %.5f" [expr {[lindex $highs $static] / 1e9}]]
puts [format "span_mhz = %.3f" [expr {[lindex $spans $trim] / 1e6}]]
