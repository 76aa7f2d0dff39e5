# Ring DCO script: equal ring wires, run in KLayout

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [temporaryDirectory] ring_layout_runs]
file delete -force $scratch
file mkdir $scratch

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# Exit status, whether a GDS was written and the output lines, with extra -rd settings
proc draw {name args} {
    global root scratch
    set gds [file join $scratch $name.gds]
    file delete $gds
    set command [list klayout -zz -r [file join $root layout ring_dco.py] -rd output=$gds]
    foreach setting $args {
        lappend command -rd $setting
    }
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            error "klayout did not run: $output"
        }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    } else {
        set code 0
    }
    set output [string map [list $scratch/ ""] $output]
    list $code [file exists $gds] [lmap line [split [string trim $output] \n] {string trim $line}]
}

test ring-1.1 {the committed ring is drawn with three equal wires} -body {
    draw committed
} -match regexp -result {^0 1 \{\{ring_dco: committed.gds, [0-9.]+ by [0-9.]+ um, ring wires N1 ([0-9.]+), N2 \1, N3 \1 um\}\}$}

test ring-1.2 {a stage pitch that makes the N3 to N1 return longer fails} -body {
    draw long_return pitch=3.5
} -result {1 0 {{ring_dco: ring wires N1 5.46, N2 5.04, N3 5.04 um differ by more than 3%, nothing drawn}}}

file delete -force $scratch
cleanupTests
