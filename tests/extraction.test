# Own extraction tests: bare-device terms, removed gate terms, merged fingers and the total check

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extraction.tcl]
set cases [file join $root tests cases extraction]

proc netlist {name} {
    global cases
    extraction::read_netlist [file join $cases $name.spice]
}

# 2u PMOS fingers and 1.5u NMOS fingers, 11.92 and 9 aF a side
proc bare_figures {} {
    extraction::figures [list [extraction::bare_terms [netlist bare_pmos]] \
            [extraction::bare_terms [netlist bare_nmos]]]
}

# Capacitance of each pair in aF, and each device as model, gate, its two other nets, fingers
# and pre_layout
proc summary {elements} {
    set pairs [lmap {nets value} [extraction::pairs [dict create elements $elements]] {
        list $nets [format %.2f [expr {$value * 1e18}]]
    }]
    set devices [lmap element $elements {
        if {[dict get $element kind] ne "mos"} continue
        list [dict get $element model] [dict get $element gate] \
                [extraction::pair [dict get $element drain] [dict get $element source]] \
                [extraction::fingers $element] [dict get $element parameters pre_layout]
    }]
    list [lsort -index 0 $pairs] [lsort $devices]
}

# bare devices

test bare-1.1 {the terms of a two-finger bare device} -body {
    set terms [extraction::bare_terms [netlist bare_pmos]]
    list [dict get $terms model] [dict get $terms w] [dict get $terms l] [dict get $terms fingers] \
            [dict get $terms gs] [dict get $terms gd] [dict get $terms sd] [dict get $terms others]
} -result {sg13_lv_pmos 2.0000 0.1300 2.0 2.384e-17 2.384e-17 4.092e-16 {D-b 1.335e-17 G-b 4.542e-17 G-untied_substrate 4.4666e-16 S-b 1.936e-17}}

test bare-1.2 {figures are given for one finger} -body {
    bare_figures
} -result {{sg13_lv_pmos 2.0000 0.1300} {gs 1.192e-17 gd 1.192e-17} {sg13_lv_nmos 1.5000 0.1300} {gs 9e-18 gd 9e-18}}

test bare-1.3 {two bare devices of one finger size that disagree fail} -body {
    set other [dict replace [extraction::bare_terms [netlist bare_pmos]] gs 3e-17]
    extraction::figures [list [extraction::bare_terms [netlist bare_pmos]] $other]
} -returnCodes error -match glob -result {extraction: two bare devices of sg13_lv_pmos 2.0000 0.1300 disagree on gs *}

# known answer

test own-1.1 {gate terms come out of the right pairs, pre_layout is set and fingers merge} -body {
    set own [extraction::own [netlist inverter] [bare_figures]]
    summary [dict get $own elements]
} -result {{{{A VDD} 26.16} {{A VSS} 32.00} {{A Y} 58.16} {{VDD Y} 200.00} {{VSS Y} 300.00}} {{sg13_lv_nmos A {VSS Y} 2 1} {sg13_lv_pmos A {VDD Y} 2 1}}}

test own-1.2 {the written netlist} -body {
    set source [netlist inverter]
    set own [extraction::own $source [bare_figures]]
    extraction::text {{* inverter, own}} $source [dict get $own elements]
} -result {* inverter, own
.subckt inverter A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=1.06p pd=7.06u as=0.76p ps=4.76u w=4u l=0.13u pre_layout=1 ng=2
X2 Y A VSS VSS sg13_lv_nmos ad=0.795p pd=5.56u as=0.795p ps=5.56u w=3u l=0.13u pre_layout=1 ng=2
X4 Y VSS cap_cmim w=7u l=7u
Cw0 A Y 5.816e-17
Cw1 A VDD 2.616e-17
Cw2 A VSS 3.2e-17
Cw3 VDD Y 2e-16
Cw4 VSS Y 3e-16
Rsubstrate VSS 0 1m
.ends inverter
}

test own-1.3 {the totals} -body {
    set own [extraction::own [netlist inverter] [bare_figures]]
    lmap name {magic removed own} {format %.2f [expr {[dict get $own $name] * 1e18}]}
} -result {700.00 83.68 616.32}

test own-1.4 {the same netlist with its devices and capacitors in another order} -body {
    set figures [bare_figures]
    string equal [summary [dict get [extraction::own [netlist inverter] $figures] elements]] \
            [summary [dict get [extraction::own [netlist inverter_reordered] $figures] elements]]
} -result 1

test own-1.5 {the kept netlist merges fingers and sets pre_layout, every capacitor kept} -body {
    set source [netlist inverter]
    summary [extraction::kept $source]
} -result {{{{A VDD} 50.00} {{A VSS} 50.00} {{A Y} 100.00} {{VDD Y} 200.00} {{VSS Y} 300.00}} {{sg13_lv_nmos A {VSS Y} 2 1} {sg13_lv_pmos A {VDD Y} 2 1}}}

test merge-1.1 {a line with m stands for m fingers, and a lone finger stays as it is} -body {
    set devices [lmap element [dict get [netlist inverter] elements] {
        if {[dict get $element kind] ne "mos"} continue
        set element
    }]
    set three [lindex $devices 0]
    dict set three parameters m 3
    set lone [lindex $devices 2]
    lmap device [extraction::merge [list $three $lone]] {extraction::device_line $device}
} -result {{X0 Y A VDD VDD sg13_lv_pmos ad=2.04p pd=14.04u as=1.14p ps=7.14u w=6u l=0.13u pre_layout=0 ng=3} {X2 Y A VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0}}

test merge-1.2 {a fractional m fails} -body {
    set device [lindex [dict get [netlist inverter] elements] 0]
    extraction::merge [list [dict set device parameters m 1.5]]
} -returnCodes error -result {extraction: X0 has m=1.5}

test own-1.6 {per net: Magic, removed, own} -body {
    set source [netlist inverter]
    set own [extraction::own $source [bare_figures]]
    lmap net {a VSS NONE} {
        lmap value [extraction::net_figures $source $own $net] {
            if {[string is double -strict $value]} {format %.2f [expr {$value * 1e18}]} else {set value}
        }
    }
} -result {{A 200.00 83.68 116.32} {VSS 350.00 18.00 332.00} {}}

# failures

test fail-1.1 {a pair with less capacitance than must come out fails} -body {
    extraction::own [netlist too_little] [bare_figures]
} -returnCodes error -result {extraction: A and VSS hold 0.015 fF, less than the 0.018 fF that must come out}

test fail-1.2 {a device size with no bare figure fails} -body {
    extraction::own [netlist no_figure] [bare_figures]
} -returnCodes error -result {extraction: X2 (sg13_lv_nmos, 3.0000, 0.1300) has no bare-device figure}

test fail-1.3 {a garbled line fails} -body {
    netlist garbled
} -returnCodes error -match glob -result {extraction: *garbled.spice:4: cannot read the capacitor: Cw0 A Y}

test fail-1.4 {a missing file fails} -body {
    netlist no_such
} -returnCodes error -match glob -result {extraction: no file at *no_such.spice}

test fail-1.5 {a netlist that lost a capacitor fails the total check} -body {
    set own [extraction::own [netlist inverter] [bare_figures]]
    extraction::check [dict get $own magic] [dict get $own removed] \
            [extraction::total [netlist lost_capacitor]]
} -returnCodes error -result {extraction: the own netlist holds 0.41632 fF of capacitance, where Magic's 0.7 fF less the removed 0.08368 fF is 0.61632 fF}

test fail-1.6 {the whole own netlist passes the total check} -body {
    set own [extraction::own [netlist inverter] [bare_figures]]
    extraction::check [dict get $own magic] [dict get $own removed] [dict get $own own]
} -result {}

test fail-1.7 {an own netlist under half of Magic's fails} -body {
    extraction::check 1e-15 0.6e-15 0.4e-15
} -returnCodes error -result {extraction: the own netlist holds 0.4 fF, less than half of Magic's 1 fF}

cleanupTests
