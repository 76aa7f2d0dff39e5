# Whole-circuit runs for the command benches: decks, ngspice, and the figures of one run

package require Tcl 8.6

namespace eval circuit {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable runs 0
    variable seconds [dict create]
    variable analysis_seconds [dict create]

    # Time step of every deck that holds the ring (doc/time_step.md)
    variable method trap
    variable max_step 3e-12
    variable options "reltol=1e-4"

    # DC decks: the first Newton attempt of every point of these sweeps fails and gmin
    # stepping finds it, so they skip the attempt, which gives the same currents for a
    # quarter less time
    variable dc_options "reltol=1e-4 noopiter"

    # Calibration and nine-code steps: settling after the start, after a full-scale code
    # step and after a 7-code staircase step, then two windows back to back that must agree
    # within the tolerance. Each step ends 0.2 ns after its last window, because bit skew can
    # bring the next change forward. Each settle is 2 ns over the longest measured at its
    # process's corners (doc/time_step.md, doc/stair_settle.md), and they must be measured
    # again whenever the bias or the top node changes. The servo is slowest in ss silicon,
    # where the drawn ring takes f_H with about 0.08 V of headroom and the loop's crossover
    # falls to 60 to 80 MHz.
    # A process measured at none of these corners, or a run with no process given, takes
    # the longest of each settle.
    variable settles {
        tt {9.25e-9 8e-9 6.5e-9}
        ss {32.5e-9 25e-9 19.5e-9}
        ff {8.25e-9 8e-9 6.5e-9}
    }
    variable length 3.8e-9
    variable tolerance 1e6
    variable guard 0.2e-9

    # Test-mode steps: the pin current's settle after the TEST_EN edge and after a code
    # step, its window, and the tolerance of its two windows as a fraction of the
    # in-circuit current at the same code. The pin carries the ring's ripple (0.27 to
    # 0.34 uA peak to peak, 3% of code 7), so each window averages whole ring periods.
    # Two such 1 ns windows agreed within 0.1% from 2.30 ns after the TEST_EN edge and
    # from 2.15 ns after a code step at ss_cold (1.85 and 1.95 ns at tt), and every 1 ns
    # average lay within 0.1% of the final current from 2.70 ns on. The settles are about
    # 2 ns over the pair figures, from one scratch run a corner at codes 63 and then 7 to
    # 63 in test mode, each held 8 ns or more.
    variable test_settle 4.5e-9
    variable test_step_settle 4.25e-9
    variable test_length 1e-9
    variable current_tolerance 1e-3
}
source [file join $circuit::here meter.tcl]

# Settles of PROCESS: its own where it was measured, else the longest of each
proc circuit::settles_of {process} {
    variable settles
    if {[dict exists $settles $process]} {
        return [dict get $settles $process]
    }
    set longest {0 0 0}
    foreach values [dict values $settles] {
        set longest [lmap old $longest new $values {expr {max($old, $new)}}]
    }
    return $longest
}

namespace eval circuit {
    variable process [expr {[info exists ::env(SIGNOFF_PROCESS)] ? $::env(SIGNOFF_PROCESS) : ""}]
    lassign [settles_of $process] settle step_settle stair_settle
}

proc circuit::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "circuit: SIGNOFF_$name is not set, so this bench must run under signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc circuit::bits {value count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

proc circuit::read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc circuit::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The top level with a 0 V ammeter on the static DAC output and one on the dynamic DAC output
proc circuit::sensed_top {} {
    variable root
    set text [read_file [file join $root spice odisweep.spice]]
    set edits {
        { TOP static_dac}  { TOP_STATIC static_dac}
        { DYN dynamic_dac} { DYN_DAC dynamic_dac}
    }
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "circuit: spice/odisweep.spice has no \"[string trim $from]\" to sense"
        }
        set text [string map [list $from $to] $text]
    }
    set sensors "VSENSE_STATIC TOP_STATIC TOP 0\nVSENSE_DYNAMIC DYN DYN_DAC 0\n.ends odisweep"
    return [string map [list ".ends odisweep" $sensors] $text]
}

# Deck around BODY with the corner's models, the cells under test and the parents
proc circuit::deck {name title body {method {}} {options {}}} {
    variable root
    if {$method eq ""} {
        set method $circuit::method
    }
    if {$options eq ""} {
        set options $circuit::options
    }
    set folder [setting DIR]
    write_file [file join $folder odisweep_sensed.spice] [sensed_top]
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text "* $title\n"
    append text ".include \"[setting HEADER]\"\n"
    append text ".include \"[setting NETLIST]\"\n"
    append text ".include \"[file join $root spice dynamic_dac.spice]\"\n"
    append text ".include \"[file join $folder odisweep_sensed.spice]\"\n"
    append text ".include \"$stdcells\"\n"
    append text ".option method=$method $options\n"
    append text $body
    append text "\n.end\n"
    set path [file join $folder $name.sp]
    write_file $path $text
    return $path
}

# Runs a deck in the bench folder, which is also where d_cosim finds its model. Its
# standard output goes to NAME.log and its messages to NAME.err, because ngspice writes
# its notes unbuffered and they would split a printed value. Any ngspice error in either
# fails the bench. Returns the standard output.
proc circuit::run {name} {
    variable runs
    variable seconds
    set folder [setting DIR]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    set here [pwd]
    cd $folder
    set start [clock microseconds]
    set failed [catch {exec ngspice -b $name.sp > $log 2> $messages} message]
    dict set seconds $name [expr {([clock microseconds] - $start) / 1e6}]
    cd $here
    if {$failed} {
        error "circuit: ngspice failed on $name ($message); see $log and $messages"
    }
    incr runs
    set text [read_file $log]
    foreach path [list $log $messages] {
        foreach line [split [read_file $path] \n] {
            if {[regexp -nocase {^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|unable to open} $line]} {
                error "circuit: $name: [string trim $line]; see $path"
            }
        }
    }
    return $text
}

# PWL text of a logic level stepping at the given times, 50 ps edges, in units of vdd
proc circuit::pwl {levels} {
    set points "0 [lindex $levels 1]"
    set level [lindex $levels 1]
    foreach {time next} [lrange $levels 2 end] {
        if {$next != $level} {
            append points " [format %.6g $time] $level [format %.6g [expr {$time + 50e-12}]] $next"
            set level $next
        }
    }
    return [regsub -all {(\S+) ([01])(?= |$)} $points {\1 {\2*vdd}}]
}

# A source value, or a PWL that rises to it with the supply's 10 ns ramp
proc circuit::Rising {value ramp} {
    expr {$ramp ? "PWL(0 0 10n $value)" : $value}
}

# Bench sources: supply, reference current, static and trim codes, and the test pin.
# SCHEDULE lists time, code and test enable, each held from its time on.
proc circuit::sources {static trim schedule {testVolts 0.6} {ramp 0}} {
    # With the ramp every source rises with the supply, because nothing on the same rail
    # can drive a current before VDD is up.
    set text "* supply\n"
    append text "Vdd vdd 0 [Rising {{vdd}} $ramp]\n"

    append text "\n* 20 uA reference with its source impedance\n"
    append text "Iref vdd iref [Rising 20u $ramp]\nRiref iref 0 1meg\nCiref iref 0 1p\n"

    append text "\n* static and trim codes through 1 kohm\n"
    foreach {prefix value count} [list static $static 6 trim $trim 5] {
        set index 0
        foreach bit [bits $value $count] {
            append text "V${prefix}$index ${prefix}${index}_drive 0 [expr {$bit ? [Rising {{vdd}} $ramp] : 0}]\n"
            append text "R${prefix}$index ${prefix}${index}_drive ${prefix}$index 1k\n"
            incr index
        }
    }

    append text "\n* test pin held through 50 ohm, with its ammeter\n"
    append text "Vtest test_drive 0 [Rising $testVolts $ramp]\n"
    append text "Rtest test_drive test_sense 50\nVitest test_sense test 0\n"

    append text "\n* code staircase and test enable, 50 ps edges through 1 kohm\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        set levels [concat {*}[lmap {time code enable} $schedule {list $time [expr {($code >> $bit) & 1}]}]]
        append text "Vcode$bit code${bit}_drive 0 PWL([pwl $levels])\n"
        append text "Rcode$bit code${bit}_drive code$bit 1k\n"
    }
    set levels [concat {*}[lmap {time code enable} $schedule {list $time $enable}]]
    append text "Vtesten test_en_drive 0 PWL([pwl $levels])\n"
    append text "Rtesten test_en_drive test_en 1k\n"

    append text "\n* circuit and its 50 fF load\n"
    append text "Xdut vdd 0 iref trim0 trim1 trim2 trim3 trim4 static0 static1 static2 static3 static4 static5\n"
    append text "+ code0 code1 code2 code3 code4 code5 test_en test out odisweep\n"
    append text "Cout out 0 50f\n"
    return $text
}

# Probes written beside OUT for the meter
proc circuit::probes {} {
    set names {v(out)}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend names v(xdut.codeb$bit)
    }
    lappend names v(xdut.top) v(xdut.dyn) i(v.xdut.vsense_static) i(v.xdut.vsense_dynamic) i(vitest) i(vdd)
    return $names
}

proc circuit::code_bits {} {
    lmap bit {0 1 2 3 4 5} {string cat "v(xdut.codeb" $bit ")"}
}

# Transient line at the common time step, or at MAXSTEP for a run whose figures are
# currents and voltages only
proc circuit::transient {stop {maxStep {}}} {
    variable max_step
    if {$maxStep eq ""} {
        set maxStep $max_step
    }
    return "tran 1p [format %.6g $stop] 0 [format %.6g $maxStep]"
}

# Ring-run plans: a list of steps, each {code test_enable settle length kind}. After SETTLE
# a frequency step counts OUT in two windows of LENGTH and a current step averages the
# test pin's current in two windows, each pair proving the step settled. An average step
# takes its averages over one window.
proc circuit::plan {codes {testEnable 0} {settle {}} {length {}} {kind frequency}} {
    foreach setting {settle length} {
        if {[set $setting] eq ""} {
            set $setting [set circuit::$setting]
        }
    }
    if {$kind ni {frequency current average}} {
        error "circuit: step kind \"$kind\" is none of frequency, current and average"
    }
    lmap code $codes {list $code $testEnable $settle $length $kind}
}

# Test-mode staircase at CODES, each step proving its pin current settled
proc circuit::test_plan {codes} {
    variable test_settle
    variable test_step_settle
    variable test_length
    concat [plan [lindex $codes 0] 1 $test_settle $test_length current] \
            [plan [lrange $codes 1 end] 1 $test_step_settle $test_length current]
}

proc circuit::duration {step} {
    variable guard
    lassign $step code enable settle length kind
    return [expr {$settle + ($kind eq "average" ? 1 : 2) * $length + $guard}]
}

# One transient of the whole circuit at a static and trim code, stepping through PLAN.
# Returns a dict for each step with its window and averages. A frequency or current step
# takes its figures from its later window, after the earlier one has shown it settled.
# A run whose two windows disagree at any step runs once more with every settle doubled
# before it fails, because a corner or sample away from the measured ones can settle slower.
proc circuit::ring_run {name static trim plan {maxStep {}}} {
    if {$maxStep ne "" && [lsearch -index 4 $plan frequency] >= 0} {
        error "circuit: $name counts frequencies, which need the common time step"
    }
    try {
        return [Ring_run $name $static $trim $plan $maxStep]
    } trap {CIRCUIT UNSETTLED} {message} {
        set rerun ${name}_doubled
        puts "rerun: $message"
        puts "rerun: $name runs once more as $rerun with every settle doubled"
        set doubled [lmap step $plan {lset step 2 [expr {2 * [lindex $step 2]}]}]
        return [Ring_run $rerun $static $trim $doubled $maxStep]
    }
}

proc circuit::Ring_run {name static trim plan maxStep} {
    variable analysis_seconds
    set vdd [setting VDD]
    set schedule {}
    set time 0.0
    foreach step $plan {
        lassign $step code enable
        lappend schedule $time $code $enable
        set time [expr {$time + [duration $step]}]
    }
    set stop [expr {$time + 0.5e-9}]
    set data [file join [setting DIR] $name.dat]
    set saved [concat [probes] v(test_en)]

    set body [sources $static $trim $schedule]
    append body "\n* kick one ring node, the symmetric ring can sit at its trip point\n"
    append body ".ic v(xdut.xring.n1)=0.3\n"
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append body "save [join $saved { }]\n"
    append body "[transient $stop $maxStep]\nrusage trantime\n"
    append body "wrdata $data [join $saved { }]\n"
    append body ".endc\n"
    deck $name "$name: static $static, trim $trim, codes [lmap step $plan {lindex $step 0}]" $body

    # ngspice's own analysis time of the transient, an elapsed time and not the process's CPU
    set log [run $name]
    if {![regexp -line {^Transient analysis time = (\S+)} $log -> seconds]} {
        error "circuit: $name logged no transient analysis time"
    }
    dict set analysis_seconds $name $seconds

    return [measure_steps $name [meter::load $data] $plan [expr {$vdd / 2.0}]]
}

# Figures of each step of PLAN in the waves of one run, with THRESHOLD for OUT and the
# code bits. A disagreement of two windows fails with the error code CIRCUIT UNSETTLED.
proc circuit::measure_steps {name wave plan threshold} {
    variable tolerance
    variable current_tolerance
    set result {}
    set time 0.0
    foreach step $plan {
        lassign $step code enable settle length kind
        set span [expr {($kind eq "average" ? 1 : 2) * $length}]
        set duration [duration $step]
        if {$time == 0} {
            # The first step holds from the start, so its window is placed by the clock.
            set window [list 0 $code $settle [expr {$settle + $span}]]
        } else {
            set found [meter::windows $wave [code_bits] $threshold \
                    [expr {$time - $duration / 2}] [expr {$time + $duration / 2}] $settle $span]
            if {[llength $found] != 1} {
                error "circuit: $name shows [llength $found] code changes near [format %.1f [expr {$time * 1e9}]] ns, where code $code was set"
            }
            set window [lindex $found 0]
        }
        lassign $window change measured from to
        if {$measured != $code} {
            error "circuit: $name reads code $measured where $code was set"
        }
        set frequency {}
        set earlier {}
        set current {}
        set earlierCurrent {}
        try {
            switch -- $kind {
                frequency {
                    set found [meter::settled $wave v(out) $threshold $from $length $tolerance]
                    set frequency [dict get $found frequency]
                    set earlier [dict get $found first]
                    set from [expr {$to - $length}]
                }
                current {
                    set reference [In_circuit $result $code]
                    set found [meter::average_settled $wave i(vitest) v(out) $threshold $from \
                            $length [expr {$current_tolerance * abs($reference)}]]
                    set current [dict get $found average]
                    set earlierCurrent [dict get $found first]
                    set from [expr {$to - $length}]
                }
            }
        } trap {METER UNSETTLED} {message} {
            return -code error -errorcode {CIRCUIT UNSETTLED} "circuit: $name, code $code: $message"
        } on error {message} {
            error "circuit: $name, code $code: $message"
        }
        lappend result [dict create code $code test_enable $enable from $from to $to \
                frequency $frequency earlier_frequency $earlier \
                i_pin $current earlier_i_pin $earlierCurrent \
                v_top [meter::average $wave v(xdut.top) $from $to] \
                v_dyn [meter::average $wave v(xdut.dyn) $from $to] \
                i_static [meter::average $wave i(v.xdut.vsense_static) $from $to] \
                i_dynamic [meter::average $wave i(v.xdut.vsense_dynamic) $from $to] \
                i_test [meter::average $wave i(vitest) $from $to] \
                i_supply [meter::average $wave i(vdd) $from $to]]
        set time [expr {$time + $duration}]
    }
    return $result
}

# In-circuit current of the latest normal-mode step at CODE among RESULTS, which sets
# the tolerance of a test-mode step at that code
proc circuit::In_circuit {results code} {
    foreach step [lreverse $results] {
        if {[dict get $step code] == $code && ![dict get $step test_enable]} {
            return [dict get $step i_dynamic]
        }
    }
    error "the run has no normal-mode step at code $code before its test-mode step"
}

# Test-pin currents at the codes FIRST to LAST by STEP, with the test mux on and the pin
# held through its 50 ohm at a voltage that runs linearly from LOW at the first code to
# HIGH at the last. These are DC currents, so one DC sweep gives them. The deck holds the
# reference, the dynamic DAC and the mux alone, and IBIAS, which the static servo sinks in
# the circuit, goes to VDD through 1 kohm. Returns the current into the pin at each code.
#
# A select source sets the code and the pin voltage. Between two neighbouring codes each
# changing bit ramps over the second half of the interval, which a sweep of every code
# crosses in eighths, so most points start near the last one. Bits that jumped would need
# gmin stepping at every code, which takes twice as long for 64 codes and the same
# currents. A sweep with gaps between its codes jumps, because it has few points.
proc circuit::test_pin {name trim first last step {low 0.6} {high {}}} {
    variable dc_options
    if {$high eq ""} {
        set high $low
    }
    if {$step <= 0 || $last < $first || ($last - $first) % $step} {
        error "circuit: codes $first to $last by $step are not a sweep"
    }
    set vdd [setting VDD]
    set span [expr {max($last - $first, 1)}]
    set body "Vdd vdd 0 {vdd}\nIref vdd iref 20u\nRiref iref 0 1meg\nRibias vdd ibias 1k\n"
    set bit 0
    foreach level [bits $trim 5] {
        append body "Vtrim$bit trim$bit 0 [expr {$level ? "{vdd}" : 0}]\n"
        incr bit
    }
    append body "Vselect select 0 $first\nRselect select 0 1meg\n"
    set code "floor(V(select))"
    set blend "min(1, max(0, 2 * (V(select) - $code) - 1))"
    for {set bit 0} {$bit < 6} {incr bit} {
        set now [format "(floor((%s + 0.5) / %d) - 2 * floor((%s + 0.5) / %d))" \
                $code [expr {1 << $bit}] $code [expr {2 << $bit}]]
        set next [format "(floor((%s + 1.5) / %d) - 2 * floor((%s + 1.5) / %d))" \
                $code [expr {1 << $bit}] $code [expr {2 << $bit}]]
        append body "Bcode$bit code$bit 0 V = $vdd * ($now + ($next - $now) * $blend)\n"
    }
    append body [format "Bpin test_drive 0 V = %.6f + %.6f * (V(select) - %d) / %d\n" \
            $low [expr {$high - $low}] $first $span]
    append body "Vtesten test_en 0 {vdd}\nRtest test_drive test_sense 50\n"
    append body "Vitest test_sense test 0\nVtop top 0 0.9\n"
    append body "Xreference vdd 0 iref trim0 trim1 trim2 trim3 trim4 ibias vbn vcn reference_mirror\n"
    append body "Xdynamic vdd 0 vbn vcn code0 code1 code2 code3 code4 code5 dynamic dynamic_dac\n"
    append body "Xmux vdd 0 test_en dynamic top test test_mux\n"
    set data [file join [setting DIR] $name.dat]
    set increment [expr {$step == 1 ? 0.125 : $step}]
    append body "\n.control\ndc Vselect $first $last $increment\nwrdata $data i(vitest)\n.endc\n"
    deck $name "$name: trim $trim, test pin, codes $first to $last by $step" $body gear $dc_options
    run $name

    set found [dict create]
    foreach line [split [read_file $data] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![meter::is_number [lindex $line 0]]
                || ![meter::is_number [lindex $line 1]]} {
            error "circuit: $data has a line that is not two numbers: \"[string trim $line]\""
        }
        set select [lindex $line 0]
        if {abs($select - round($select)) < 1e-6} {
            dict set found [expr {round($select)}] [expr {double([lindex $line 1])}]
        }
    }
    set currents {}
    for {set code $first} {$code <= $last} {incr code $step} {
        if {![dict exists $found $code]} {
            error "circuit: $name has no point at code $code"
        }
        lappend currents [dict get $found $code]
    }
    return $currents
}
