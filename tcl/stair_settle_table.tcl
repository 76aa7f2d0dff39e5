# Writes doc/stair_settle.md from the nine-code staircases of one signoff run
# Usage: tclsh tcl/stair_settle_table.tcl SPEC_FOLDER RUN_NAME > doc/stair_settle.md
# SPEC_FOLDER holds nine_codes/<corner>/nine_codes.dat and command.log.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] circuit.tcl]

namespace eval stair_settle {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable supplies {tt 1.2 ss_cold 1.14 ss_hot 1.14 ff_cold 1.26 ff_hot 1.26}
    variable stair {14 21 28 35 42 49 56 63}
}

proc stair_settle::figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" [circuit::read_file $log] -> value]} {
        error "stair_settle: $log has no $name"
    }
    return $value
}

# The in-circuit code changes of a staircase, from code 14 up, each with the time at which
# the next change comes. The test-mode staircase follows the last of them, from the code
# change that comes with the rise of TEST_EN, and none of its steps is taken.
proc stair_settle::normal_steps {wave threshold} {
    variable stair
    set testStart [lindex [meter::rising $wave v(test_en) $threshold] 0]
    if {$testStart eq ""} {
        error "stair_settle: TEST_EN never rises, so the run has no test-mode staircase to end the last step"
    }
    set normal {}
    set end {}
    foreach change [meter::windows $wave [circuit::code_bits] $threshold 0 1 0 0.1e-9] {
        lassign $change time code
        if {$time < $testStart - $meter::skew} {
            lappend normal [list $time $code]
        } else {
            set end $time
            break
        }
    }
    if {$end eq ""} {
        error "stair_settle: no code change comes with the rise of TEST_EN"
    }
    set codes [lmap change $normal {lindex $change 1}]
    if {$codes ne $stair} {
        error "stair_settle: the normal-mode staircase reads codes $codes, not $stair"
    }
    set ends [concat [lrange [lmap change $normal {lindex $change 0}] 1 end] $end]
    lmap change $normal next $ends {list {*}$change $next}
}

# Worst settle and error over the normal-mode steps of one staircase, and the time held
proc stair_settle::staircase {wave threshold} {
    set worst 0.0
    set worstError 0.0
    set held {}
    foreach step [normal_steps $wave $threshold] {
        lassign $step begin code next
        set end [expr {$next - $circuit::guard}]
        set found [meter::settle_time $wave v(out) $threshold $begin $end $circuit::length $circuit::tolerance]
        set worst [expr {max($worst, [dict get $found settle])}]
        set worstError [expr {max($worstError, abs([dict get $found error]))}]
        set held [expr {$end - $begin - 2 * $circuit::length}]
    }
    return [dict create settle $worst error $worstError held $held]
}

# Longest settle of each process from {corner settle} pairs, with the corners that
# measured it and the one that gave the longest
proc stair_settle::by_process {settles} {
    set result [dict create]
    foreach {corner settle} $settles {
        set process [lindex [split $corner _] 0]
        if {![dict exists $result $process]} {
            dict set result $process [dict create settle $settle corner $corner corners {}]
        } elseif {$settle > [dict get $result $process settle]} {
            dict set result $process settle $settle
            dict set result $process corner $corner
        }
        dict set result $process corners [concat [dict get $result $process corners] $corner]
    }
    return $result
}

# Parts of a sentence joined as a list, "a, b, and c" or "a and b"
proc stair_settle::Listing {parts} {
    if {[llength $parts] > 1} {
        lset parts end "and [lindex $parts end]"
    }
    return [join $parts [expr {[llength $parts] > 2 ? ", " : " "}]]
}

# The staircase settle that tcl/circuit.tcl gives each process must cover its longest
proc stair_settle::check {longest} {
    dict for {process found} $longest {
        set given [lindex [circuit::settles_of $process] 2]
        if {$given < [dict get $found settle]} {
            error [format "stair_settle: %s runs take a staircase settle of %.2f ns, %s needs %.2f ns" \
                    $process [expr {$given * 1e9}] [dict get $found corner] [expr {[dict get $found settle] * 1e9}]]
        }
    }
}

# The staircase settle that tcl/circuit.tcl gives each process, and its margin over the
# longest measured there
proc stair_settle::margin_line {longest} {
    set parts {}
    dict for {process found} $longest {
        set given [lindex [circuit::settles_of $process] 2]
        lappend parts [format "%.2f ns for %s (%.2f ns over)" [expr {$given * 1e9}] $process \
                [expr {($given - [dict get $found settle]) * 1e9}]]
    }
    return "tcl/circuit.tcl gives circuit::stair_settle [Listing $parts]."
}

proc stair_settle::process_line {longest} {
    set parts {}
    dict for {process found} $longest {
        set corners [dict get $found corners]
        set text [format "%.2f ns for %s" [expr {[dict get $found settle] * 1e9}] $process]
        if {[llength $corners] == 1} {
            append text " (measured at $corners)"
        } else {
            append text " (measured at [join $corners { and }], longest at [dict get $found corner])"
        }
        lappend parts $text
    }
    return "The longest settle by process is [Listing $parts]."
}

# The staircase that gave the bench its figures, and how it ran: the one that ran again with
# doubled settles where there is one
proc stair_settle::kept_run {folder corner} {
    set first [file join $folder nine_codes $corner nine_codes.dat]
    set log [file join $folder nine_codes $corner command.log]
    if {![file isfile $first] || ![file isfile $log]} {
        error "stair_settle: $corner has no nine_codes.dat or command.log under $folder"
    }
    set doubled [file join $folder nine_codes $corner nine_codes_doubled.dat]
    if {[file isfile $doubled]} {
        return [list $doubled "again, settles doubled"]
    }
    return [list $first first]
}

proc stair_settle::document {folder run} {
    variable corners
    variable supplies
    set rows {}
    set settles {}
    foreach corner $corners {
        lassign [kept_run $folder $corner] data kept
        set log [file join $folder nine_codes $corner command.log]
        set threshold [expr {[dict get $supplies $corner] / 2.0}]
        set found [staircase [meter::load $data] $threshold]
        lappend settles $corner [dict get $found settle]
        lappend rows [format "| %s | %s | %s | %s | %.2f | %.2f | %.2f |" $corner $kept \
                [figure $log static_code] [figure $log trim_code] [expr {[dict get $found held] * 1e9}] \
                [expr {[dict get $found settle] * 1e9}] [expr {[dict get $found error] / 1e6}]]
    }
    set longest [by_process $settles]
    check $longest
    set unmeasured [lindex [circuit::settles_of {}] 2]

    set out "# Settling of the nine-code steps

Generated by tcl/stair_settle_table.tcl from the nine-code staircases of $run. Do not
edit by hand.

The nine-code staircase steps the dynamic code by 7 at a time, a ninth of the full-scale
step that the calibration's step settle is measured on (doc/time_step.md), so the top
node and the servo move less and the frequency settles sooner. Each row takes the eight
in-circuit steps from code 14 to 63 of one staircase run, which held every code for the
time given before its two windows, and leaves out the test-mode steps that follow them in
the same run. A staircase whose windows disagreed ran again with every settle doubled, and
its row is read from that run. The settle is the earliest offset after the code change from which every pair of [format %.1f [expr {$circuit::length * 1e9}]] ns windows up to the next change agrees within
[format %.0f [expr {$circuit::tolerance / 1e6}]] MHz (meter::settle_time on a 0.25 ns grid), the worst of the eight steps, and the
error is the later window there against the last window before the next change.

| Corner | Run | Static code | Trim code | Held (ns) | Settle (ns) | Error (MHz) |
|---|---|---|---|---|---|---|
[join $rows \n]

[process_line $longest] [margin_line $longest] A settle can read no
longer than its held time, so a step that had not settled inside the run would read its
held time. A process measured at none of these corners
takes the longest staircase settle of tcl/circuit.tcl, [format %.2f [expr {$unmeasured * 1e9}]] ns, and every staircase step
still proves its own settling with two windows.
"
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/stair_settle_table.tcl SPEC_FOLDER RUN_NAME"
        exit 2
    }
    puts -nonewline [stair_settle::document {*}$argv]
}
