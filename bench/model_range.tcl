# Model bench for the crossed corners: the static range, and the codes and span that the
# model-first trim would start from, all from the model's own block runs at the crossing
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

set tables [model::tables]
set highs [trim::model_highs $tables]
foreach {name code} {f_static0_ghz 0 f_static63_ghz 63} {
    set frequency [lindex $highs $code]
    if {$frequency eq ""} {
        error "model_range: the model has no answer at static $code"
    }
    puts [format "%s = %.5f" $name [expr {$frequency / 1e9}]]
}

set static [trim::nearest $highs $trim::f_high]
set spans [trim::model_spans $tables $static]
set trim [trim::nearest $spans $trim::span]
puts "static_code = $static"
puts [format "f_high_ghz = %.5f" [expr {[lindex $highs $static] / 1e9}]]
puts "trim_code = $trim"
puts [format "span_mhz = %.3f" [expr {[lindex $spans $trim] / 1e6}]]
