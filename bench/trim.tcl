# Trim bench: static code and trim code chosen on the model and confirmed on transistors
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

set calibration [trim::calibrate]
trim::report $calibration

# model f_H at every static code where it has an answer, for the datasheet's plot
set lines {}
foreach static [model::Range 64] frequency [dict get $calibration highs] {
    if {$frequency ne ""} {
        lappend lines [format "%d %.6e" $static $frequency]
    }
}
circuit::write_file [file join [circuit::setting DIR] model_static.dat] "[join $lines \n]\n"
