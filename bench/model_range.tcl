# Model bench for the crossed corners: the static range, and the codes and span that the
# model-first trim would start from, all from the model's own block runs at the crossing
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

set choice [trim::model_choice [model::tables]]
foreach {name code} {f_static0_ghz 0 f_static63_ghz 63} {
    set frequency [lindex [dict get $choice highs] $code]
    if {$frequency eq ""} {
        error "model_range: the model has no answer at static $code"
    }
    puts [format "%s = %.5f" $name [expr {$frequency / 1e9}]]
}
puts "static_code = [dict get $choice static]"
puts [format "f_high_ghz = %.5f" [expr {[dict get $choice f_high] / 1e9}]]
puts "trim_code = [dict get $choice trim]"
puts [format "span_mhz = %.3f" [expr {[dict get $choice span] / 1e6}]]
