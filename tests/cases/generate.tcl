# Generates the meter test cases in this folder (tclsh generate.tcl)

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

proc write_case {name header rows} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel [join $header "  "]
    foreach row $rows {
        set fields [list [format %.12e [lindex $row 0]]]
        foreach value [lrange $row 1 end] {
            lappend fields [format %.8e $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

proc write_text {name text} {
    global folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

# Piecewise-linear waveforms as flat {time value ...} lists
proc pwl_value {points time} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    if {$time <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Walks sorted times through a waveform in one pass
proc pwl_sample {points times} {
    set values {}
    set index 0
    set count [expr {[llength $points] / 2}]
    foreach time $times {
        while {$index < $count - 1 && [lindex $points [expr {2 * $index + 2}]] < $time} {
            incr index
        }
        lappend values [pwl_value [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] $time]
    }
    return $values
}

# Trapezoid clock whose period follows a frequency schedule
proc trapezoid {stop first duty ramp low high frequencyAt} {
    set points [list 0.0 $low]
    set time $first
    while {$time < $stop} {
        set period [expr {1.0 / [{*}$frequencyAt $time]}]
        set fall [expr {$time + $duty * $period}]
        lappend points $time $low [expr {$time + $ramp}] $high \
                $fall $high [expr {$fall + $ramp}] $low
        set time [expr {$time + $period}]
    }
    return $points
}

# Tones on an uneven time step, as ngspice writes them
set times {}
set time 0.0
set seed 12345
while {$time <= 10e-9} {
    lappend times $time
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    set time [expr {$time + 2e-12 + 6e-12 * $seed / 2147483648.0}]
}
set duty [trapezoid 10.5e-9 37e-12 0.3 20e-12 0.0 1.2 {apply {time {return 4e9}}}]
set dutyValues [pwl_sample $duty $times]
set rows {}
foreach time $times dutyValue $dutyValues {
    lappend rows [list $time \
            [expr {0.6 + 0.6 * sin(2 * $pi * 4.25e9 * $time)}] \
            [expr {0.6 + 0.6 * sin(2 * $pi * 3.75e9 * $time + 0.7)}] \
            $dutyValue 0.598]
}
write_case tone.dat {time v(fast) v(slow) v(duty) v(flat)} $rows

# Code staircases: three bits with skew, each code with its own frequency
proc code_frequency {code} {
    return [expr {4.25e9 - $code * 500e6 / 7}]
}

proc schedule_frequency {schedule time} {
    set code 0
    foreach {change value} $schedule {
        if {$time >= $change} {
            set code $value
        }
    }
    return [code_frequency $code]
}

proc staircase {name schedule stop} {
    set skews {0 40e-12 90e-12}
    set out [trapezoid $stop 0.3e-9 0.5 30e-12 0.0 1.2 [list schedule_frequency $schedule]]
    set grid [lmap {time value} $out {set time}]

    set bits {}
    foreach skew $skews bit {0 1 2} {
        set points [list 0.0 0.0]
        set level 0
        foreach {change code} $schedule {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                set edge [expr {$change + $skew}]
                lappend points $edge [expr {1.2 * $level}] \
                        [expr {$edge + 50e-12}] [expr {1.2 * $next}]
                lappend grid $edge [expr {$edge + 50e-12}]
                set level $next
            }
        }
        lappend points $stop [expr {1.2 * $level}]
        lappend bits $points
    }
    lappend grid $stop
    set grid [lsort -real -unique [lmap time $grid {if {$time > $stop} continue; set time}]]

    set columns [list [pwl_sample $out $grid]]
    foreach points $bits {
        lappend columns [pwl_sample $points $grid]
    }
    set rows [lmap time $grid out [lindex $columns 0] c0 [lindex $columns 1] \
            c1 [lindex $columns 2] c2 [lindex $columns 3] {
        list $time $out $c0 $c1 $c2
    }]
    write_case $name {time v(out) v(c0) v(c1) v(c2)} $rows
}

staircase stair.dat {5e-9 2 30e-9 5 55e-9 7 80e-9 4 105e-9 1 130e-9 0} 160e-9
staircase stair_inside.dat {5e-9 3 30e-9 6 50e-9 1} 80e-9
staircase stair_short.dat {5e-9 3 30e-9 6 55e-9 1} 75e-9

# Broken files
write_text empty.dat ""
write_text header_only.dat "time  v(out)\n"
write_text one_row.dat "time  v(out)\n 0.000000e+00  1.200000e+00\n"
write_text no_header.dat " 0.000000e+00  1.200000e+00\n 1.000000e-12  1.100000e+00\n"
write_text garbled.dat "time  v(out)\n 0.000000e+00  1.200000e+00\n 1.000000e-12  1.1O0000e+00\n 2.000000e-12  1.000000e+00\n"
write_text not_a_number.dat "time  v(out)\n 0.000000e+00  1.200000e+00\n 1.000000e-12  nan\n 2.000000e-12  1.000000e+00\n"
write_text ragged.dat "time  v(out)  v(c0)\n 0.000000e+00  1.2  0.0\n 1.000000e-12  1.1\n 2.000000e-12  1.0  0.0\n"
write_text backwards.dat "time  v(out)\n 0.000000e+00  1.2\n 2.000000e-12  1.1\n 1.000000e-12  1.0\n"
