# Unit array script: placement map checks, run in KLayout

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases placement]
set scratch [file join [temporaryDirectory] layout_runs]
file delete -force $scratch
file mkdir $scratch

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# Exit status, whether a GDS was written and the output lines, for the committed map or MAP in
# tests/cases/placement
proc draw {name {map {}}} {
    global root cases scratch
    set gds [file join $scratch $name.gds]
    file delete $gds
    set command [list klayout -zz -r [file join $root layout dynamic_dac_array.py] -rd output=$gds]
    if {$map ne ""} {
        lappend command -rd placement=[file join $cases $map]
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
    set output [string map [list $scratch/ "" $cases/ ""] $output]
    list $code [file exists $gds] [lmap line [split [string trim $output] \n] {string trim $line}]
}

# good maps

test placement-1.1 {the committed map is drawn} -body {
    draw committed
} -match glob -result {0 1 {{dynamic_dac_array: committed.gds, * by * um}}}

test placement-1.2 {a map read from a file is drawn} -body {
    draw mirrored mirrored.txt
} -match glob -result {0 1 {{dynamic_dac_array: mirrored.gds, * by * um}}}

# slips that keep every count

test placement-2.1 {two letters of one row swapped fail on the centroid} -body {
    draw swapped_row swapped_row.txt
} -result {1 0 {{dynamic_dac_array: placement map of swapped_row.txt is wrong, nothing drawn} {T5 centroid is 0.65 um in x and 0.00 um in y off the array centre, where it must lie on it} {T7 centroid is -0.65 um in x and 0.00 um in y off the array centre, where it must lie on it}}}

test placement-2.2 {B0 away from the centre fails} -body {
    draw b0_corner b0_corner.txt
} -result {1 0 {{dynamic_dac_array: placement map of b0_corner.txt is wrong, nothing drawn} {B0 centroid is -18.20 um in x and 18.20 um in y off the array centre, where it must lie half a pitch off in x and y} {T1 centroid is 1.95 um in x and -1.95 um in y off the array centre, where it must lie on it}}}

# counts

test placement-3.1 {a changed count fails on the count} -body {
    draw count count.txt
} -result {1 0 {{dynamic_dac_array: placement map of count.txt is wrong, nothing drawn} {T1 has 7 units, where it needs 8} {T2 has 9 units, where it needs 8}}}

# garbled maps

test placement-4.1 {a short row fails} -body {
    draw short_row short_row.txt
} -result {1 0 {{dynamic_dac_array: placement map of short_row.txt is wrong, nothing drawn} {row 2 (cFDBBDF) has 7 units, where a row has 8}}}

test placement-4.2 {an unknown letter fails} -body {
    draw unknown_letter unknown_letter.txt
} -result {1 0 {{dynamic_dac_array: placement map of unknown_letter.txt is wrong, nothing drawn} {row 6 (BDCAHCDB) holds unknown letters 'H'}}}

test placement-4.3 {a missing row fails} -body {
    draw seven_rows seven_rows.txt
} -result {1 0 {{dynamic_dac_array: placement map of seven_rows.txt is wrong, nothing drawn} {7 rows, where the array has 8}}}

test placement-4.4 {a missing map fails} -body {
    draw missing missing.txt
} -result {1 0 {{dynamic_dac_array: cannot read the placement map: [Errno 2] No such file or directory: 'missing.txt'}}}

file delete -force $scratch
cleanupTests
