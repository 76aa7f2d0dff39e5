# Logic bench: the DDS checked around the model at this corner's model-first codes, and
# its reset test
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]
source [file join $circuit::here logic.tcl]

set images [file join $circuit::root build rtl]
set checkImage [file join $images logic_check.vvp]
set resetImage [file join $images logic_reset.vvp]
logic::require $checkImage $resetImage

# Model-first codes, as the trim routine picks them before its confirming run
set tables [model::tables]
set highs [trim::model_highs $tables]
set static [trim::nearest $highs $trim::f_high]
set trim [trim::nearest [trim::model_spans $tables $static] $trim::span]
puts "static_code = $static"
puts "trim_code = $trim"

set checkOutput [logic::run $checkImage +tables=$tables +static=$static +trim=$trim]
set failures [logic::figure $checkOutput check_failures]
set resetOutput [logic::run $resetImage]
set unknowns [logic::figure $resetOutput reset_unknowns]

foreach line [concat [logic::notes $checkOutput] [logic::notes $resetOutput]] {
    puts $line
}
puts "check_failures = $failures"
puts "reset_unknowns = $unknowns"
