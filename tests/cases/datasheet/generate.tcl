# Generates the datasheet plot cases in this folder (tclsh generate.tcl): a run folder with
# nine_codes and trim runs at five corners, with made-up but plausible figures, and single
# files that break one rule each

set folder [file dirname [file normalize [info script]]]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# corner: f_H at static 0, step per static code (Hz), chosen static and trim codes
set corners {
    tt      {3.40e9 28.0e6 30 18}
    ss_cold {3.06e9 25.0e6 47 25}
    ss_hot  {3.24e9 25.5e6 39 23}
    ff_cold {3.60e9 28.5e6 23 13}
    ff_hot  {3.82e9 28.0e6 15 11}
}
set offset 0
foreach {corner figures} $corners {
    lassign $figures base step static trim
    set high [expr {$base + $step * $static}]
    set run [file join $folder run spec]

    # static curve, a slight bow as a servoed DAC gives
    set text ""
    for {set code 0} {$code < 64} {incr code} {
        append text [format "%d %.6e\n" $code [expr {$base + $step * $code * (1 - 0.0015 * ($code - 32))}]]
    }
    write_text [file join $run trim $corner model_static.dat] $text
    set chosen [expr {$base + $step * $static * (1 - 0.0015 * ($static - 32))}]
    write_text [file join $run trim $corner command.log] [format \
            "fh_error_mhz = 3.100\nspan_mhz = 498.500\nstatic_code = %d\ntrim_code = %d\nf_high_ghz = %.5f\nmodel_static_code = %d\n" \
            $static $trim [expr {$chosen / 1e9}] $static]

    # model at the trimmed codes, and transistor points a few MHz off it
    set text ""
    set model {}
    for {set code 0} {$code < 64} {incr code} {
        set frequency [expr {$chosen - 500e6 * ($code / 63.0) ** 1.03}]
        lappend model $frequency
        append text [format "%d %.6e\n" $code $frequency]
    }
    write_text [file join $run nine_codes $corner model_codes.dat] $text
    set log [format "fh_error_mhz = 2.000\nstatic_code = %d\ntrim_code = %d\n" $static $trim]
    foreach code {7 14 21 28 35 42 49 56 63} {
        set modelled [lindex $model $code]
        set circuit [expr {$modelled + (($code + $offset) % 5 - 2) * 1.5e6}]
        set current [expr {$code * 0.95}]
        append log [format "code %2d: f %.5f GHz, model %.5f GHz, in circuit %.3f uA at %.4f V, test pin %.3f uA, error %.3f %%\n" \
                $code [expr {$circuit / 1e9}] [expr {$modelled / 1e9}] $current 0.9 [expr {$current * 0.999}] 0.1]
    }
    append log "line_dev_mhz = 4.100\ntest_error_pct = 0.1000\n"
    write_text [file join $run nine_codes $corner command.log] $log
    incr offset
}

# one rule broken in each
write_text [file join $folder garbled_codes.log] \
        "static_code = 30\ntrim_code = 18\ncode  7: f 4.18O12 GHz, model 4.18100 GHz, in circuit 48.123 uA at 0.9000 V, test pin 48.100 uA, error 0.050 %\n"
write_text [file join $folder eight_codes.log] [string cat "static_code = 30\ntrim_code = 18\n" \
        [join [lmap code {7 14 21 28 35 42 49 56} {format "code %2d: f 4.10000 GHz, model 4.10000 GHz, in circuit 1.000 uA at 0.9000 V, test pin 1.000 uA, error 0.000 %%" $code}] \n] \n]
write_text [file join $folder missing_code.dat] [join [lmap code {0 1 2 4 5} {format "%d 4.2e9" $code}] \n]\n
write_text [file join $folder falling_static.dat] "0 3.4e9\n1 3.43e9\n3 3.49e9\n2 3.46e9\n"
write_text [file join $folder no_answer_static.dat] "0 3.4e9\n1 -1\n2 3.46e9\n"
write_text [file join $folder garbled_static.log] "static_code = thirty\n"
write_text [file join $folder twice_static.log] "static_code = 30\nstatic_code = 31\n"
