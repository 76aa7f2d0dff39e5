# Writes doc/ring_extraction.md from the runs of `make ring-extraction`
# Usage: tclsh tcl/ring_extraction_table.tcl RUN_FOLDER MAGIC_NETLIST OWN_NETLIST > doc/ring_extraction.md

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] extraction.tcl]

namespace eval ring_extraction {
    variable corners {tt ss_cold}
    variable views {
        schematic "Schematic, no wiring"
        signoff "signoff's netlist, pre_layout=0"
        own "Own extraction"
        kept "pre_layout=1, Magic's gate terms kept"
    }
    variable nets {N1 N2 N3 ISO1 AC ISO2 B1 OUTGATE OUT TOP}
}

# Figures printed as "name = number" in a run log
proc ring_extraction::figures {log} {
    if {![file isfile $log]} {
        error "ring_extraction: no log at $log"
    }
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [extraction::read_file $log]] {
        dict set result $name $value
    }
    return $result
}

proc ring_extraction::figure {figures name log} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "ring_extraction: $log has no number for $name"
    }
    return [dict get $figures $name]
}

# Frequency at the reach point and at V_TOP = 0.9 V, and the current at the reach point, for
# one view at one corner
proc ring_extraction::ring_point {folder view corner} {
    set log [file join $folder $view spec ring $corner run.log]
    set figures [figures $log]
    if {abs([figure $figures v_top_1 $log] - 0.9) > 1e-6} {
        error "ring_extraction: $log has its second point at [dict get $figures v_top_1] V, not 0.9 V"
    }
    list [figure $figures f_reach_ghz $log] [figure $figures f_ghz_1 $log] \
            [figure $figures i_top_ua_3 $log] [figure $figures v_top_3 $log]
}

proc ring_extraction::ring_table {folder} {
    variable corners
    variable views
    set lines [list "| Netlist | Corner | V_TOP (V) | f at V_TOP (GHz) | f at 0.9 V (GHz) | I_TOP at V_TOP (uA) | f against the own extraction |" \
            "|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set own [lindex [ring_point $folder own $corner] 0]
        foreach {view title} $views {
            lassign [ring_point $folder $view $corner] reach middle current volts
            lappend lines [format "| %s | %s | %.2f | %.4f | %.4f | %.1f | %+.1f%% |" $title $corner \
                    $volts $reach $middle $current [expr {100.0 * ($reach / $own - 1)}]]
        }
    }
    return [join $lines \n]
}

# Wiring capacitance on each net, Magic's and the own extraction's, in fF
proc ring_extraction::wiring_table {magicPath ownPath} {
    variable nets
    set sums {}
    foreach path [list $magicPath $ownPath] {
        set pairs [extraction::pairs [extraction::read_netlist $path]]
        set totals [dict create]
        dict for {pair value} $pairs {
            foreach net $pair {
                set key [string toupper $net]
                dict set totals $key [expr {[extraction::add_to $totals $key] + $value}]
            }
        }
        lappend sums $totals
    }
    lassign $sums magic own
    set lines [list "| Net | Magic (fF) | In-device gate terms removed (fF) | Own extraction (fF) |" "|---|---|---|---|"]
    foreach net $nets {
        if {![dict exists $magic $net] || ![dict exists $own $net]} {
            error "ring_extraction: net $net is missing from the extracted netlists"
        }
        set total [dict get $magic $net]
        set kept [dict get $own $net]
        lappend lines [format "| %s | %.2f | %.2f | %.2f |" $net [expr {$total * 1e15}] \
                [expr {($total - $kept) * 1e15}] [expr {$kept * 1e15}]]
    }
    return [join $lines \n]
}

# VBN settling and full scale of the unit array, extracted by signoff and with pre_layout=1
proc ring_extraction::array_table {folder} {
    set lines [list "| Array netlist | VBN settling (ns) | VCN settling (ns) |" "|---|---|---|"]
    foreach {view title} {array_signoff "signoff's, pre_layout=0" array_kept "pre_layout=1, every term kept"} {
        set log [file join $folder $view spec dac_block tt run.log]
        set figures [figures $log]
        lappend lines [format "| %s | %.2f | %.2f |" $title [figure $figures settle_vbn_ns $log] \
                [figure $figures settle_vcn_ns $log]]
    }
    return [join $lines \n]
}

proc ring_extraction::document {folder magicPath ownPath} {
    set text {# Ring extraction

The ring is drawn by layout/ring_dco.py and simulated in every bench from the project's own
extraction, build/own/ring_dco.spice, which layout/own_extraction.tcl writes on every build
from the current GDS. It takes Magic's netlist (`signoff extract` of layout/magic.toml, a
configuration with no extracted key), sets pre_layout=1 on every MOS device, so the kit keeps
its allowance for contact and Metal1 coupling to the gate, and takes out the small gate-to-source
and gate-to-drain terms that Magic finds inside each device. Those terms are measured on bare
PCell devices of every size in the schematic (layout/bare_devices.py), because the kit's
allowance already holds them. Magic writes one device a finger; fingers on the same nets are
merged into one device with ng fingers, their total width and their summed junction areas,
which is the form the kit's subcircuits expect from an extractor.

Generated by tcl/ring_extraction_table.tcl from the runs of `make ring-extraction`
(bench/ring_extraction.toml, outside CI). Every frequency is from bench/ring.sp with TOP forced,
50 fF on OUT, trap at a 3 ps maximum step and a window that settled within 1 MHz. V_TOP is 0.08 V
under VDD, where ring_reach is judged. Do not edit by hand.

## Ring bench on each netlist

The schematic carries no wiring, signoff's netlist (pre_layout=0) is the fast bound and Magic's
netlist with pre_layout=1 and its gate terms kept is the slow bound. signoff's netlist loses the
kit's allowance at the gate but keeps Magic's one device a finger, and the kit's subcircuits count
their fringe term once a device, so part of the two errors cancels and it reads near the schematic
without wiring.

}
    append text [ring_table $folder] \n\n
    append text "## Wiring on the ring's nets\n\n"
    append text "Capacitance of every extracted capacitor on the net, to any other net, from\n"
    append text "$magicPath (Magic) and $ownPath (own extraction).\n\n"
    append text [wiring_table $magicPath $ownPath] \n\n
    append text "Magic puts the bodies of the two rhigh resistors on nodes of their own, which signoff\n"
    append text "ties off with 1e15 ohm. Their capacitance, about 1.5 fF in all and 1.2 fF of it to VSS, is\n"
    append text "missing from AC, ISO2, OUTGATE and OUT in both netlists.\n\n"
    append text "## The unit array keeps signoff's extraction\n\n"
    append text "The array's devices are 4 and 1 um long, so the kit's allowance at the gate edges is a\n"
    append text "small part of their gate load. bench/blocks/dac_block.sp at tt with the array from\n"
    append text "signoff's netlist and from Magic's netlist with pre_layout=1:\n\n"
    append text [array_table $folder] \n
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/ring_extraction_table.tcl RUN_FOLDER MAGIC_NETLIST OWN_NETLIST"
        exit 2
    }
    puts -nonewline [ring_extraction::document {*}$argv]
}
