# Ring extraction table: ring points, the comparison against the own extraction, wiring sums

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ring_extraction_table.tcl]
set cases [file join $root tests cases ring_extraction]

test point-1.1 {reach, 0.9 V frequency, current and V_TOP of one view} -body {
    ring_extraction::ring_point $cases own ss_cold
} -result {4.4 2.5 760 1.06}

test point-1.2 {a second point away from 0.9 V fails} -body {
    ring_extraction::ring_point $cases bad_point tt
} -returnCodes error -match glob -result {ring_extraction: *has its second point at 0.85 V, not 0.9 V}

test point-1.3 {a missing log fails} -body {
    ring_extraction::ring_point $cases own ff_hot
} -returnCodes error -match glob -result {ring_extraction: no log at *ff_hot*run.log}

test ring-1.1 {each view against the own extraction, faster and slower in both corners} -body {
    lmap line [split [ring_extraction::ring_table $cases] \n] {
        if {![string match "| *" $line] || [string match "| Netlist*" $line]} continue
        lindex [split $line |] end-1
    }
} -result {{ +20.0% } { +16.7% } { +0.0% } { -1.0% } { +13.6% } { +25.0% } { +0.0% } { -1.0% }}

test wiring-1.1 {every capacitor on a net counts, the own netlist's removal is the difference} -body {
    lrange [split [ring_extraction::wiring_table [file join $cases magic.spice] [file join $cases own.spice]] \n] 2 4
} -result {{| N1 | 3.00 | 0.50 | 2.50 |} {| N2 | 4.00 | 0.50 | 3.50 |} {| N3 | 4.00 | 0.00 | 4.00 |}}

test wiring-1.2 {a net missing from the netlists fails} -body {
    set ring_extraction::nets {N1 N9}
    ring_extraction::wiring_table [file join $cases magic.spice] [file join $cases own.spice]
} -cleanup {
    set ring_extraction::nets {N1 N2 N3 ISO1 AC ISO2 B1 OUTGATE OUT TOP}
} -returnCodes error -result {ring_extraction: net N9 is missing from the extracted netlists}

test array-1.1 {settling of both array netlists, in their order} -body {
    lrange [split [ring_extraction::array_table $cases] \n] 2 end
} -result {{| signoff's, pre_layout=0 | 20.50 | 15.25 |} {| pre_layout=1, every term kept | 20.75 | 15.50 |}}

test array-1.2 {a garbled figure fails} -setup {
    set log [file join [temporaryDirectory] garbled spec dac_block tt run.log]
    file mkdir [file dirname $log]
    extraction::write_file $log "settle_vbn_ns = 2O.5\nsettle_vcn_ns = 15\n"
} -body {
    ring_extraction::figure [ring_extraction::figures $log] settle_vbn_ns $log
} -cleanup {
    file delete -force [file join [temporaryDirectory] garbled]
} -returnCodes error -match glob -result {ring_extraction: *has no number for settle_vbn_ns}

cleanupTests
