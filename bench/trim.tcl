# Trim bench: static code and trim code found on transistors at one corner
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

set calibration [trim::calibrate]
trim::report $calibration
puts "static search: [dict get $calibration static_pairs]"
puts "trim search: [dict get $calibration trim_pairs]"
