# Writes doc/crossed_corners.md from the logs that make crossed-corners leaves
# Usage: tclsh tcl/crossed_table.tcl RUN_FOLDER > doc/crossed_corners.md

source [file join [file dirname [file normalize [info script]]] crossed.tcl]

set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder]} {
    error "crossed_table: no run folder \"$folder\""
}
set crossings {
    ff_hot_low   {ff 85 1.14 bcs}
    ff_cold_low  {ff -20 1.14 bcs}
    ss_hot_high  {ss 85 1.26 wcs}
    ss_cold_high {ss -20 1.26 wcs}
    tt_wcs       {tt 27 1.2 wcs}
    tt_bcs       {tt 27 1.2 bcs}
    ss_cold_bcs  {ss -20 1.14 bcs}
    ff_hot_wcs   {ff 85 1.26 wcs}
}
set sequence {0 16 32 48 63 47 31 15 0}

proc figures_of {bench corner {log run.log}} {
    crossed::figures [file join $::folder $bench spec $bench $corner $log]
}

proc cell {format value} {
    format $format $value
}

# One row: crossing, figures, whether the block works, limits and budgets missed
proc row {corner figures works limits budgets} {
    set cells [list $corner {*}$figures [expr {$works ? "yes" : "no"}]]
    foreach list [list $limits $budgets] {
        lappend cells [expr {[llength $list] ? [join $list {, }] : "none"}]
    }
    return "| [join $cells { | }] |"
}

proc table {title heading rows} {
    puts "## $title"
    puts ""
    set columns [concat Crossing $heading Works {{Limits missed}} {{Budgets missed}}]
    puts "| [join $columns { | }] |"
    puts "|[string repeat ---| [llength $columns]]"
    foreach line $rows {
        puts $line
    }
    puts ""
}

set pending {}

# ring alone
set rings [dict create]
set ringRows {}
foreach {corner setting} $crossings {
    set figures [figures_of ring $corner]
    set table {}
    foreach index {0 1 2 3 4} {
        lappend table [list [crossed::figure $figures v_top_$index] \
                [crossed::figure $figures i_top_ua_$index] [crossed::figure $figures f_ghz_$index]]
    }
    dict set rings $corner $table
    set works 1
    foreach lower [lrange $table 0 end-1] upper [lrange $table 1 end] {
        if {[lindex $upper 2] <= [lindex $lower 2]} {
            set works 0
        }
    }
    lassign [lindex $table 3] volts current frequency
    set limits {}
    if {$frequency < 4.25} {
        lappend limits "ring_reach, f at VDD - 0.08 V under 4.25 GHz"
    }
    lappend ringRows [row $corner [list [cell %.3f $volts] [cell %.3f $frequency] [cell %.1f $current] \
            [cell %.2f [crossed::figure $figures drift_mhz_3]]] $works $limits {}]
}

# static DAC with its servo, and the static range it gives the ring
set staticRows {}
foreach {corner setting} $crossings {
    set figures [figures_of static_bias $corner]
    set margin [crossed::figure $figures phase_margin_deg]
    set spread [crossed::figure $figures current_spread_pct]
    set constant [crossed::figure $figures loop_time_constant_ns]
    set settle [crossed::figure [figures_of static_step $corner] bias_settle_ns]
    set works [expr {[crossed::figure $figures startup_ok] == 1 && $margin > 0}]
    set limits {}
    if {$margin < 45} {
        lappend limits [format "phase margin %.1f deg under 45 deg" $margin]
        lappend pending [format "static_dac at %s: bias loop phase margin %.1f deg, under the 45 deg of bias_stability" $corner $margin]
    }
    set budgets {}
    if {$spread > 3} {
        lappend budgets "current spread over 3%"
    }
    if {$constant > 1.5} {
        lappend budgets "time constant over 1.5 ns"
    }
    if {$settle > 35} {
        lappend budgets "VBPS settling over 35 ns"
    }
    lappend staticRows [row $corner [list [cell %.1f $margin] [cell %.2f $spread] [cell %.2f $constant] \
            [cell %.1f $settle] [expr {[crossed::figure $figures startup_ok] == 1 ? "yes" : "no"}]] \
            $works $limits $budgets]
}

# whole circuit on the model, from its own block runs at the crossing
set modelRows {}
foreach {corner setting} $crossings {
    set figures [figures_of model_range $corner command.log]
    set values {}
    foreach name {f_static0_ghz f_static63_ghz static_code f_high_ghz trim_code span_mhz} {
        dict set values $name [crossed::figure $figures $name]
    }
    dict with values {}
    set limits {}
    set error [expr {abs($f_high_ghz - 4.25) * 1000}]
    if {$error > 20} {
        lappend limits [format "fh_reach, %.1f MHz" $error]
        lappend pending [format "model at %s: f_H error %.1f MHz at static %d, over the 20 MHz of fh_reach" \
                $corner $error $static_code]
    }
    if {$span_mhz < 475 || $span_mhz > 525} {
        lappend limits [format "span, %.1f MHz" $span_mhz]
        lappend pending [format "model at %s: span %.1f MHz at trim %d, outside the 475 to 525 MHz of span" \
                $corner $span_mhz $trim_code]
    }
    set budgets {}
    if {$f_static0_ghz > 4.18} {
        lappend budgets "f at static 0 over 4.18 GHz"
    }
    if {$f_static63_ghz < 4.32} {
        lappend budgets "f at static 63 under 4.32 GHz"
    }
    if {$static_code < 4 || $static_code > 59} {
        lappend budgets "static code outside 4 to 59"
    }
    lappend modelRows [row $corner [list [cell %.3f $f_static0_ghz] [cell %.3f $f_static63_ghz] \
            $static_code [cell %.4f $f_high_ghz] $trim_code [cell %.1f $span_mhz]] \
            [expr {![llength $limits]}] $limits $budgets]
}

# reference mirror with the dynamic DAC and test mux
set dacRows {}
foreach {corner setting} $crossings {
    set figures [figures_of dac_block $corner]
    set values {}
    foreach name {settle_vbp_ns settle_vbn_ns settle_vcn_ns full_scale_ua inl_lsb dnl_lsb out_low_v leak_pct_code7} {
        dict set values $name [crossed::figure $figures $name]
    }
    dict with values {}
    set works [expr {$full_scale_ua > 0 && $dnl_lsb < 1}]
    set limits {}
    foreach {name value} [list INL $inl_lsb DNL $dnl_lsb] {
        if {$value > 0.5} {
            lappend limits [format "%s %.3f LSB over 0.5 LSB" $name $value]
            lappend pending [format "dynamic_dac at %s: %s %.3f LSB without mismatch, over 0.5 LSB" $corner $name $value]
        }
    }
    set budgets {}
    if {max($settle_vbp_ns, $settle_vbn_ns, $settle_vcn_ns) > 35} {
        lappend budgets "bias settling over 35 ns"
    }
    if {$out_low_v > 0.35} {
        lappend budgets "compliance over 0.35 V"
    }
    if {$leak_pct_code7 > 0.2} {
        lappend budgets "mux leakage over 0.2%"
    }
    lappend dacRows [row $corner [list [cell %.1f $settle_vbn_ns] [cell %.1f $settle_vcn_ns] [cell %.1f $full_scale_ua] \
            [cell %.3f $inl_lsb] [cell %.3f $dnl_lsb] [cell %.3f $out_low_v] [cell %.3f $leak_pct_code7]] \
            $works $limits $budgets]
}

# sub-carrier logic through its bridges and buffers
set ddsRows {}
foreach {corner setting} $crossings {
    set figures [figures_of dds_block $corner]
    set codes [lmap index {0 1 2 3 4 5 6 7 8} {expr {round([crossed::figure $figures code_$index])}}]
    set works [expr {$codes eq $sequence && round([crossed::figure $figures code_reset]) == 0}]
    lappend ddsRows [row $corner [list [join $codes { }] [cell %.1f [crossed::figure $figures delay_rise_ps]] \
            [cell %.1f [crossed::figure $figures delay_fall_ps]]] $works {} {}]
}

puts "# Crossed corners"
puts ""
puts "Generated by tcl/crossed_table.tcl from the logs of `make crossed-corners`, which runs each"
puts "block's shortest bench once at the crossings of process, supply, temperature and passives"
puts "that the locked corners leave out (bench/crossed_corners.toml, outside CI). Every figure is"
puts "from the schematic, with the drawn unit array extracted. Do not edit by hand."
puts ""
puts "| Crossing | Transistors | Temperature (C) | VDD (V) | Passives |"
puts "|---|---|---|---|---|"
foreach {corner setting} $crossings {
    puts "| $corner | [join $setting { | }] |"
}
puts ""
puts "A limit is a row of the specification that the figure bears on. A budget is the"
puts "architecture's, and a budget missed here is written down but not a failure of the block."
puts ""

table "Ring (bench/ring.sp)" {{V_TOP (V)} {f at VDD - 0.08 V (GHz)} {I_TOP (uA)} {Drift (MHz)}} $ringRows
table "Static DAC and servo (bench/blocks/static_bias.sp)" \
        {{Phase margin, worst of both amplifiers (deg)} {Spread 0.08 to 0.50 V (%)} {Time constant (ns)} {VBPS settling (ns)} {Start-up from the dead state}} \
        $staticRows
puts "The model rows come from the real-number model built at the crossing (bench/model_range.tcl):"
puts "DC sweeps of both DACs and forced-ring runs, solved for the top node. They give the codes"
puts "that the model-first trim would confirm on transistors, not a whole-circuit run."
puts ""
table "Whole circuit on the model (bench/model_range.tcl)" \
        {{f, static 0 (GHz)} {f, static 63 (GHz)} {Static code} {f_H (GHz)} {Trim code} {Span (MHz)}} $modelRows
table "Reference mirror, dynamic DAC and test mux (bench/blocks/dac_block.sp)" \
        {{VBN settling (ns)} {VCN settling (ns)} {Full scale (uA)} {INL (LSB)} {DNL (LSB)} {Compliance (V)} {Leakage, code 7 (%)}} \
        $dacRows
table "Sub-carrier logic, bridges and buffers (bench/blocks/dds_block.sp)" \
        {{Codes} {Clock to bit, rise (ps)} {Clock to bit, fall (ps)}} $ddsRows

puts "## Limits missed"
puts ""
if {[llength $pending]} {
    puts "Each of these is listed in signoff/pending under the key crossed_corners."
    puts ""
    foreach line $pending {
        puts "- $line"
    }
} else {
    puts "No figure misses a limit at these crossings."
}
