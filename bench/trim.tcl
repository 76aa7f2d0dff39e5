# Trim bench: static code and trim code chosen on the model and confirmed on transistors
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

set calibration [trim::calibrate]
trim::report $calibration
