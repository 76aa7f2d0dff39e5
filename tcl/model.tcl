# Real-number model: its tables from block runs at the bench's corner, and its answers

package require Tcl 8.6
if {![namespace exists ::circuit]} {
    source [file join [file dirname [file normalize [info script]]] circuit.tcl]
}

namespace eval model {
    # DAC tables from DC sweeps of the top node
    variable dc_low 0.66
    variable dc_step 0.02
    variable dc_headroom 0.02

    # The trim scales the dynamic current alike at every top-node voltage (0.02% from 0.80
    # to 1.04 V at tt), so its sweeps take a coarser grid and are interpolated onto the fine one
    variable trim_step 0.08

    # Ring table from forced top-node voltages. The lowest point still gives about 1 GHz at
    # ss_cold, and the ring needs no more than 2 ns to settle with its top node forced.
    variable ring_low 0.74
    variable ring_high 1.10
    variable ring_step 0.02
    variable ring_settle 2e-9
    variable ring_window 10e-9

    variable image [file join $circuit::root build rtl model.vvp]
    variable folder {}
}

proc model::Range {count} {
    lsearch -all [lrepeat $count x] x
}

proc model::grid {low high step} {
    set points {}
    for {set index 0} {$low + $index * $step <= $high + $step / 1000} {incr index} {
        lappend points [format %.4f [expr {$low + $index * $step}]]
    }
    return $points
}

# Table file for the model: a size line, then one row a voltage
proc model::write_table {path volts columns} {
    set text "[llength $volts] [expr {[llength $columns] + 1}]\n"
    set row 0
    foreach volt $volts {
        set line [list $volt]
        foreach column $columns {
            lappend line [format %.9e [lindex $column $row]]
        }
        append text "[join $line { }]\n"
        incr row
    }
    circuit::write_file $path $text
}

# Two-column DC sweep file written by wrdata: sweep value and one current
proc model::read_sweep {path} {
    if {![file isfile $path]} {
        error "model: sweep file $path is missing"
    }
    set volts {}
    set currents {}
    foreach line [split [circuit::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![meter::is_number [lindex $line 0]] || ![meter::is_number [lindex $line 1]]} {
            error "model: $path has a line that is not two numbers: \"[string trim $line]\""
        }
        lappend volts [lindex $line 0]
        lappend currents [lindex $line 1]
    }
    if {[llength $volts] < 2} {
        error "model: $path holds [llength $volts] points"
    }
    return [list $volts $currents]
}

# The inner sweeps of a nested DC sweep file, COUNT of them over VOLTS each: a list of
# current lists
proc model::split_sweep {path count volts} {
    lassign [read_sweep $path] points currents
    set length [llength $volts]
    if {[llength $points] != $count * $length} {
        error "model: $path holds [llength $points] points, not $count sweeps of $length"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {$index * $length}]
        foreach point [lrange $points $first [expr {$first + $length - 1}]] volt $volts {
            if {abs($point - $volt) > 1e-6} {
                error "model: $path sweep [expr {$index + 1}] is at $point V where $volt V was expected"
            }
        }
        lappend result [lrange $currents $first [expr {$first + $length - 1}]]
    }
    return $result
}

# Bench sources for the DC decks: supply, reference current and every code held at 0
proc model::dc_sources {} {
    set text "Vdd vdd 0 {vdd}\nIref vdd iref 20u\nRiref iref 0 1meg\n"
    foreach {prefix count} {trim 5 static 6 code 6} {
        for {set bit 0} {$bit < $count} {incr bit} {
            append text "V$prefix$bit $prefix$bit 0 0\n"
        }
    }
    append text "Vtesten test_en 0 0\nVtest test 0 0.6\nVtop top_source 0 0.9\nVmeter top_source top 0\n"
    return $text
}

# Control lines that set the codes in SETTING and sweep the top node into NAME.dat
proc model::dc_sweep {name setting} {
    variable folder
    variable dc_low
    variable dc_step
    variable dc_headroom
    set vdd [circuit::setting VDD]
    set text ""
    dict for {prefix value} $setting {
        set bit 0
        foreach level [circuit::bits $value [expr {$prefix eq "trim" ? 5 : 6}]] {
            append text "alter V$prefix$bit dc = [expr {$level ? $vdd : 0}]\n"
            incr bit
        }
    }
    append text [format "dc Vtop %.4f %.4f %.4f\n" $dc_low [expr {$vdd - $dc_headroom}] $dc_step]
    append text "wrdata [file join $folder $name.dat] i(Vmeter)\n"
    return $text
}

# Values at VOLTS, linear between the points of a sweep and beyond its ends from the two
# nearest points
proc model::resample {points values volts} {
    if {[llength $points] < 2 || [llength $points] != [llength $values]} {
        error "model: a sweep of [llength $points] points and [llength $values] values cannot be resampled"
    }
    set last [expr {[llength $points] - 2}]
    lmap volt $volts {
        set index 0
        while {$index < $last && $volt > [lindex $points $index+1]} {
            incr index
        }
        set low [lindex $points $index]
        set high [lindex $points $index+1]
        if {$high <= $low} {
            error "model: sweep points do not rise at $low V"
        }
        set weight [expr {($volt - $low) / ($high - $low)}]
        expr {[lindex $values $index] * (1 - $weight) + [lindex $values $index+1] * $weight}
    }
}

# Columns of a code table from sweeps at code 0 and at each bit alone (BITS, lowest
# first): I(code) = I(0) + sum over the set bits of (I(bit) - I(0))
proc model::superpose {zero bits count sign} {
    set columns {}
    for {set code 0} {$code < $count} {incr code} {
        set column {}
        for {set row 0} {$row < [llength $zero]} {incr row} {
            set base [lindex $zero $row]
            set value $base
            for {set bit 0} {$bit < [llength $bits]} {incr bit} {
                if {($code >> $bit) & 1} {
                    set value [expr {$value + [lindex $bits $bit $row] - $base}]
                }
            }
            lappend column [expr {$sign * $value}]
        }
        lappend columns $column
    }
    return $columns
}

# DC tables. The static DAC's bits and the dynamic DAC's bits add their currents, so each
# takes sweeps at code 0 and at each bit alone. The trim goes through the reference diode,
# whose legs do not add exactly (0.3% at tt), so every trim is swept at code 63, on the
# coarser grid.
proc model::dc_tables {} {
    variable folder
    set nominal 16
    set reference "Xreference vdd 0 iref trim0 trim1 trim2 trim3 trim4 ibias vbn vcn reference_mirror\n"

    set body "[dc_sources]$reference"
    append body "Xstatic vdd 0 ibias static0 static1 static2 static3 static4 static5 top static_dac\n"
    append body ".control\n"
    foreach code {0 1 2 4 8 16 32} {
        append body [dc_sweep static_$code [dict create static $code]]
    }
    append body ".endc\n"
    circuit::deck model_static "model tables: static DAC current against the top node" $body \
            $circuit::method $circuit::dc_options
    circuit::run model_static

    # IBIAS sinks the static DAC's servo current in the circuit, here a resistor to VDD.
    # Every operating point of this deck needs gmin stepping, so the codes and the trims are
    # each swept in one nested DC sweep from a select source: SELECT 1 to 6 sets one code
    # bit alone, 0 none and 7 all, and TRIM_SELECT sets the trim in binary.
    variable dc_low
    variable dc_step
    variable dc_headroom
    variable trim_step
    set vdd [circuit::setting VDD]
    set body [dc_sources]
    for {set bit 0} {$bit < 6} {incr bit} {
        set body [string map [list "Vcode$bit code$bit 0 0\n" [format \
                "Bcode%d code%d 0 V = %s * max(min(1, max(0, V(select) - 6)), 1 - min(1, abs(V(select) - %d)))\n" \
                $bit $bit $vdd [expr {$bit + 1}]]] $body]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set body [string map [list "Vtrim$bit trim$bit 0 0\n" [format \
                "Btrim%d trim%d 0 V = %s * (floor((V(trim_select) + 0.5) / %d) - 2 * floor((V(trim_select) + 0.5) / %d))\n" \
                $bit $bit $vdd [expr {1 << $bit}] [expr {2 << $bit}]]] $body]
    }
    if {[regexp {V(code|trim)\d } $body]} {
        error "model: the DC sources were not all replaced by select sources"
    }
    append body "Vselect select 0 0\nRselect select 0 1meg\n"
    append body "Vtrim_select trim_select 0 $nominal\nRtrim_select trim_select 0 1meg\n"
    append body $reference
    append body "Ribias vdd ibias 1k\n"
    append body "Xdynamic vdd 0 vbn vcn code0 code1 code2 code3 code4 code5 dynamic dynamic_dac\n"
    append body "Xmux vdd 0 test_en dynamic top test test_mux\n"
    set high [expr {$vdd - $dc_headroom}]
    append body ".control\n"
    append body [format "dc Vtop %.4f %.4f %.4f Vselect 0 6 1\n" $dc_low $high $dc_step]
    append body "wrdata [file join $folder codes.dat] i(Vmeter)\n"
    append body "alter Vselect dc = 7\n"
    append body [format "dc Vtop %.4f %.4f %.4f Vtrim_select 0 31 1\n" $dc_low $high $trim_step]
    append body "wrdata [file join $folder trims.dat] i(Vmeter)\n"
    append body ".endc\n"
    circuit::deck model_dynamic "model tables: dynamic DAC current against the top node" $body \
            $circuit::method $circuit::dc_options
    circuit::run model_dynamic

    set sweeps {}
    set volts {}
    foreach code {0 1 2 4 8 16 32} {
        lassign [read_sweep [file join $folder static_$code.dat]] points currents
        if {$volts eq ""} {
            set volts $points
        } elseif {[llength $points] != [llength $volts]} {
            error "model: static_$code sweeps [llength $points] points, not [llength $volts]"
        }
        dict set sweeps static_$code $currents
    }
    foreach code {0 1 2 4 8 16 32} currents [split_sweep [file join $folder codes.dat] 7 $volts] {
        dict set sweeps code_$code $currents
    }
    set coarse [grid $dc_low $high $trim_step]
    foreach trim [Range 32] currents [split_sweep [file join $folder trims.dat] 32 $coarse] {
        dict set sweeps trim_$trim [resample $coarse $currents $volts]
    }
    set volts [lmap volt $volts {format %.4f $volt}]

    # The static DAC sources current into the meter's far side, so its reading is negative.
    foreach {kind file sign} {static static.tab -1 code dynamic_code.tab 1} {
        set bits [lmap bit {0 1 2 3 4 5} {dict get $sweeps ${kind}_[expr {1 << $bit}]}]
        write_table [file join $folder $file] $volts \
                [superpose [dict get $sweeps ${kind}_0] $bits 64 $sign]
    }
    write_table [file join $folder dynamic_trim.tab] $volts \
            [lmap trim [Range 32] {dict get $sweeps trim_$trim}]
}

# Ring table: frequency and current with the top node forced, each point proving its own
# settling with two windows as the calibration runs do
proc model::ring_table {} {
    variable folder
    variable ring_low
    variable ring_high
    variable ring_step
    variable ring_settle
    variable ring_window
    set vdd [circuit::setting VDD]
    set high [expr {min($ring_high, $vdd - 0.04)}]
    set volts [grid $ring_low $high $ring_step]
    set stop [expr {$ring_settle + 2 * $ring_window + 0.5e-9}]

    set body ".param vtop=0.9\nVdd vdd 0 {vdd}\nVtop top_source 0 {vtop}\nVmeter top_source top 0\n"
    append body "Xring vdd 0 top out ring_dco\nCload out 0 50f\n"
    append body ".ic v(xring.n1)=0\n"
    append body ".control\nset wr_singlescale\nset wr_vecnames\nsave v(xring.n1) i(vmeter)\n"
    set index 0
    foreach volt $volts {
        append body "alterparam vtop = $volt\nreset\n[circuit::transient $stop]\n"
        append body "wrdata [file join $folder ring_$index.dat] v(xring.n1) i(vmeter)\n"
        incr index
    }
    append body ".endc\n"
    circuit::deck model_ring "model tables: ring_dco with its top node forced" $body
    circuit::run model_ring

    set currents {}
    set frequencies {}
    set index 0
    foreach volt $volts {
        set data [file join $folder ring_$index.dat]
        set wave [meter::load $data]
        set found [meter::settled $wave v(xring.n1) [expr {$volt / 2.0}] $ring_settle \
                $ring_window $circuit::tolerance]
        lappend frequencies [dict get $found frequency]
        set to [expr {$ring_settle + 2 * $ring_window}]
        lappend currents [meter::average $wave i(vmeter) [expr {$to - $ring_window}] $to]
        file delete $data
        incr index
    }
    write_table [file join $folder ring.tab] $volts [list $currents $frequencies]
}

# Both tables in the bench folder, once a bench
proc model::tables {} {
    variable folder
    if {$folder ne ""} {
        return $folder
    }
    set folder [file join [circuit::setting DIR] model]
    file mkdir $folder
    dc_tables
    ring_table
    return $folder
}

# Answers for a list of {static code trim}: a list of {v_top frequency}, or {} for a
# setting where the model has no answer
proc model::ask {tables settings} {
    variable image
    if {![file isfile $image]} {
        error "model: $image is missing, build it with make rtl"
    }
    set queries [file join $tables queries.txt]
    set answers [file join $tables answers.txt]
    circuit::write_file $queries "[join $settings \n]\n"
    file delete $answers
    if {[catch {exec vvp -n $image +tables=$tables +queries=$queries +answers=$answers 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    if {[regexp -nocase {fatal|error} $output]} {
        error "model: vvp failed: $output"
    }
    if {![file isfile $answers]} {
        error "model: vvp wrote no answers: $output"
    }
    set lines [lsearch -all -inline -not [split [circuit::read_file $answers] \n] {}]
    if {[llength $lines] != [llength $settings]} {
        error "model: [llength $lines] answers for [llength $settings] queries"
    }
    set result {}
    foreach line $lines setting $settings {
        lassign $line static code trim volts frequency
        if {[list $static $code $trim] ne $setting} {
            error "model: answer \"$line\" does not match the query \"$setting\""
        }
        if {$frequency < 0} {
            lappend result {}
        } else {
            lappend result [list $volts $frequency]
        }
    }
    return $result
}

# Frequencies only, {} where the model has no answer
proc model::frequencies {tables settings} {
    lmap answer [ask $tables $settings] {
        if {$answer eq ""} {
            string cat
        } else {
            lindex $answer 1
        }
    }
}
