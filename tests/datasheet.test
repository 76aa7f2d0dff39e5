# Datasheet plot tests: reading the nine-code and trim run folders, and both plots drawn

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
set run [file join $cases run]
source [file join $root tcl plot_codes.tcl]
source [file join $root tcl plot_static.tcl]

# A copy of the case run to break
proc broken_run {} {
    global run
    set copy [file join [temporaryDirectory] broken_run]
    file delete -force $copy
    file copy $run $copy
    return $copy
}

test log-1.1 {static_code read, model_static_code left alone} -body {
    plotdata::log_value [file join $run spec trim ss_cold command.log] static_code
} -result 47

test log-2.1 {value that is not a number fails} -body {
    plotdata::log_value [file join $cases garbled_static.log] static_code
} -returnCodes error -match glob -result {plot: * has "static_code = thirty", not a number}

test log-2.2 {value given twice fails} -body {
    plotdata::log_value [file join $cases twice_static.log] static_code
} -returnCodes error -match glob -result {plot: * gives static_code twice}

test log-2.3 {absent value fails} -body {
    plotdata::log_value [file join $cases garbled_static.log] trim_code
} -returnCodes error -match glob -result {plot: * has no line "trim_code = ..."}

test log-2.4 {missing log fails} -body {
    plotdata::log_value [file join $cases no_such.log] static_code
} -returnCodes error -match glob -result {plot: * is missing}

test codes-1.1 {nine transistor points with the model beside them} -body {
    set points [plotcodes::read_log [file join $run spec nine_codes tt command.log]]
    list [llength $points] [lindex $points 1]
} -result {9 {14 4139310000.0 4136310000.0}}

test codes-1.2 {model rows and trimmed codes of a corner} -body {
    set corner [plotcodes::corner [file join $run spec nine_codes ff_hot]]
    list [llength [dict get $corner model]] [lindex [dict get $corner model] 63 0] \
            [dict get $corner static] [dict get $corner trim]
} -result {64 63 15 11}

test codes-2.1 {garbled code line fails} -body {
    plotcodes::read_log [file join $cases garbled_codes.log]
} -returnCodes error -match glob -result {plot: * line 3 is not a code line: "code  7: f 4.18O12 GHz*}

test codes-2.2 {eight codes fail} -body {
    plotcodes::read_log [file join $cases eight_codes.log]
} -returnCodes error -match glob -result {plot: * gives codes {7 14 21 28 35 42 49 56}, not *}

test codes-2.3 {model file with a code left out fails} -body {
    plotdata::read_codes [file join $cases missing_code.dat] 63
} -returnCodes error -match glob -result {plot: * has code 4 where 3 is due}

test codes-2.4 {model file that disagrees with the log fails} -body {
    set copy [broken_run]
    set path [file join $copy spec nine_codes tt model_codes.dat]
    set rows [plotdata::read_rows $path 2]
    lset rows 21 1 [expr {[lindex $rows 21 1] + 1e6}]
    plotdata::write_rows $path $rows
    plotcodes::corner [file join $copy spec nine_codes tt]
} -returnCodes error -match glob -result {plot: * model at code 21 as *, model_codes.dat *}

test static-1.1 {curve and chosen code of a corner} -body {
    set corner [plotstatic::corner [file join $run spec trim ss_cold]]
    list [llength [dict get $corner rows]] [dict get $corner static] [format %.4e [dict get $corner frequency]]
} -result {64 47 4.2086e+09}

test static-2.1 {static codes out of order fail} -body {
    plotstatic::read_table [file join $cases falling_static.dat]
} -returnCodes error -match glob -result {plot: * has static code 2 after 3}

test static-2.2 {negative frequency fails} -body {
    plotstatic::read_table [file join $cases no_answer_static.dat]
} -returnCodes error -match glob -result {plot: * has frequency -1 at static code 1}

test static-2.3 {chosen code outside the curve fails} -body {
    set copy [broken_run]
    set path [file join $copy spec trim tt model_static.dat]
    plotdata::write_rows $path [lrange [plotdata::read_rows $path 2] 0 20]
    plotstatic::corner [file join $copy spec trim tt]
} -returnCodes error -match glob -result {plot: * chose static code 30, which model_static.dat does not hold}

test plots-1.1 {both plots drawn from the case run} -body {
    set codes [file join [temporaryDirectory] codes.png]
    set static [file join [temporaryDirectory] static.png]
    plotcodes::main $run $codes
    plotstatic::main $run $static
    list [expr {[file size $codes] > 10000}] [expr {[file size $static] > 10000}]
} -cleanup {
    file delete $codes $static
} -result {1 1}

test plots-2.1 {a missing corner fails} -body {
    set copy [broken_run]
    file delete -force [file join $copy spec nine_codes ff_hot]
    plotcodes::main $copy [file join [temporaryDirectory] codes.png]
} -returnCodes error -match glob -result {plot: */ff_hot/model_codes.dat is missing}

file delete -force [file join [temporaryDirectory] broken_run]
cleanupTests
