# Own extraction: Magic's netlist with the kit's device load kept and its in-device gate terms removed

package require Tcl 8.6

# The thick-oxide models are listed so that such a device fails for want of a bare figure
# instead of passing through with pre_layout=0.
namespace eval extraction {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable scale {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc extraction::read_file {path} {
    if {![file isfile $path]} {
        error "extraction: no file at $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc extraction::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A SPICE number such as 1.2e-16, 0.38p or 2u, or an error
proc extraction::number {text {where {}}} {
    variable scale
    set value [string tolower $text]
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $value -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $scale $suffix]}]
    }
    error "extraction: ${where}cannot read the number \"$text\""
}

# Lengths in um, rounded to 0.1 nm, so that 2u and 2e-06 give one key
proc extraction::microns {text {where {}}} {
    return [format %.4f [expr {[number $text $where] * 1e6}]]
}

# Netlist as a dict: path, comments (before .subckt), name, ports, elements. An element is a
# dict with kind mos, cap or other. Every line must be read, or the netlist is refused.
proc extraction::read_netlist {path} {
    variable mos_models
    set lines {}
    set numbers {}
    set number 0
    foreach raw [split [read_file $path] \n] {
        incr number
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "extraction: $path:$number continues no line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        lappend numbers $number
    }

    set netlist [dict create path $path comments {} name {} ports {} elements {}]
    set state before
    foreach line $lines number $numbers {
        set where "$path:$number: "
        if {$line eq "" || [string index $line 0] eq "*"} {
            if {$state eq "before" && $line ne ""} {
                dict lappend netlist comments $line
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$state ne "before" || [llength $words] < 2} {
                error "extraction: ${where}unexpected .subckt"
            }
            dict set netlist name [lindex $words 1]
            dict set netlist ports [lrange $words 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                error "extraction: ${where}.ends without .subckt"
            }
            set state after
            continue
        }
        if {$state ne "inside"} {
            error "extraction: ${where}line outside the subcircuit: $line"
        }
        switch -glob -- $first {
            x* {
                set modelIndex [llength $words]
                while {[incr modelIndex -1] > 0 && [string first = [lindex $words $modelIndex]] >= 0} {}
                set model [string tolower [lindex $words $modelIndex]]
                if {$modelIndex < 2} {
                    error "extraction: ${where}cannot read the instance: $line"
                }
                if {$model ni $mos_models} {
                    dict lappend netlist elements [dict create kind other text $line]
                    continue
                }
                if {$modelIndex != 5} {
                    error "extraction: ${where}a MOS device needs four nets: $line"
                }
                set parameters [dict create]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        error "extraction: ${where}cannot read the parameter \"$word\""
                    }
                    dict set parameters [string tolower $key] $value
                }
                foreach key {w l} {
                    if {![dict exists $parameters $key]} {
                        error "extraction: ${where}[lindex $words 0] has no $key"
                    }
                    number [dict get $parameters $key] $where
                }
                foreach key {ad as pd ps m} {
                    if {[dict exists $parameters $key]} {
                        number [dict get $parameters $key] $where
                    }
                }
                lassign [lrange $words 1 4] drain gate source bulk
                dict lappend netlist elements [dict create kind mos name [lindex $words 0] \
                        drain $drain gate $gate source $source bulk $bulk \
                        model $model parameters $parameters]
            }
            c* {
                if {[llength $words] != 4} {
                    error "extraction: ${where}cannot read the capacitor: $line"
                }
                lassign $words name a b value
                dict lappend netlist elements [dict create kind cap name $name a $a b $b \
                        value [number $value $where]]
            }
            r* {
                if {[llength $words] < 4} {
                    error "extraction: ${where}cannot read the resistor: $line"
                }
                dict lappend netlist elements [dict create kind other text $line]
            }
            default {
                error "extraction: ${where}cannot read the line: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "extraction: $path holds no complete subcircuit"
    }
    return $netlist
}

proc extraction::pair {a b} {
    return [lsort [list $a $b]]
}

proc extraction::add_to {sums key} {
    if {[dict exists $sums $key]} {
        return [dict get $sums $key]
    }
    return 0.0
}

proc extraction::multiplier {device} {
    set parameters [dict get $device parameters]
    if {[dict exists $parameters m]} {
        return [number [dict get $parameters m]]
    }
    return 1.0
}

proc extraction::size_key {device} {
    set parameters [dict get $device parameters]
    return [list [dict get $device model] [microns [dict get $parameters w]] \
            [microns [dict get $parameters l]]]
}

proc extraction::total {netlist} {
    set sum 0.0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "cap"} {
            set sum [expr {$sum + [dict get $element value]}]
        }
    }
    return $sum
}

# Capacitance of each net pair, summed over its capacitors
proc extraction::pairs {netlist} {
    set result [dict create]
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "cap"} {
            set nets [pair [dict get $element a] [dict get $element b]]
            dict set result $nets [expr {[add_to $result $nets] + [dict get $element value]}]
        }
    }
    return $result
}

# Terms of one bare device from its extracted netlist, whose ports are D, G and S: model, w
# and l of a finger, fingers, gs, gd and sd in F, and every other pair under others
proc extraction::bare_terms {netlist} {
    set devices [lmap element [dict get $netlist elements] {
        if {[dict get $element kind] ne "mos"} continue
        set element
    }]
    if {![llength $devices]} {
        error "extraction: [dict get $netlist path] holds no MOS device"
    }
    set key [size_key [lindex $devices 0]]
    set fingers 0.0
    foreach device $devices {
        if {[size_key $device] ne $key} {
            error "extraction: [dict get $netlist path] holds two sizes, $key and [size_key $device]"
        }
        set fingers [expr {$fingers + [multiplier $device]}]
    }
    lassign $key model width length
    set terms [dict create model $model w $width l $length fingers $fingers \
            gs 0.0 gd 0.0 sd 0.0 others {}]
    set names [dict create [pair G S] gs [pair D G] gd [pair D S] sd]
    dict for {nets value} [pairs $netlist] {
        if {[dict exists $names $nets]} {
            dict set terms [dict get $names $nets] $value
        } else {
            dict set terms others [join $nets -] $value
        }
    }
    return $terms
}

# Gate-to-source and gate-to-drain terms of one finger, keyed by model, w and l. Bare devices
# of one finger size must agree within 1%.
proc extraction::figures {termsList} {
    set figures [dict create]
    foreach terms $termsList {
        set key [list [dict get $terms model] [dict get $terms w] [dict get $terms l]]
        set fingers [dict get $terms fingers]
        set figure [dict create gs [expr {[dict get $terms gs] / $fingers}] \
                gd [expr {[dict get $terms gd] / $fingers}]]
        if {[dict exists $figures $key]} {
            foreach term {gs gd} {
                set old [dict get $figures $key $term]
                set new [dict get $figure $term]
                if {abs($new - $old) > 0.01 * max(abs($old), abs($new))} {
                    error "extraction: two bare devices of $key disagree on $term ($old against $new F a finger)"
                }
            }
            continue
        }
        dict set figures $key $figure
    }
    return $figures
}

# What must come out of each net pair: the bare figures of every device on its gate and
# source, and on its gate and drain
proc extraction::removals {netlist figures} {
    set result [dict create]
    foreach device [dict get $netlist elements] {
        if {[dict get $device kind] ne "mos"} continue
        set key [size_key $device]
        if {![dict exists $figures $key]} {
            error "extraction: [dict get $device name] ([join $key {, }]) has no bare-device figure"
        }
        set count [multiplier $device]
        foreach {term net} [list gs [dict get $device source] gd [dict get $device drain]] {
            set gate [dict get $device gate]
            if {$gate eq $net} continue
            set nets [pair $gate $net]
            dict set result $nets [expr {[add_to $result $nets] + $count * [dict get $figures $key $term]}]
        }
    }
    return $result
}

# Fingers with one model, size, gate and bulk and the same two other nets become one device
# with ng fingers, their total width and their summed junction areas and perimeters, the
# fingers turned alike. This is the form the kit's subcircuits expect from an extractor: they
# divide the fringe allowance cfrw by ng, so the same fingers written with m would carry it
# once a finger and simulate about 15% slow on the ring.
proc extraction::merge {devices} {
    set order {}
    set groups [dict create]
    foreach device $devices {
        set parameters [dict get $device parameters]
        set rest [dict remove $parameters ad as pd ps m ng]
        set ends [pair [dict get $device drain] [dict get $device source]]
        set key [list [dict get $device model] [dict get $device gate] [dict get $device bulk] \
                $ends [lsort -stride 2 $rest]]
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $device
    }

    set merged {}
    foreach key $order {
        set members [dict get $groups $key]
        set first [lindex $members 0]
        if {[llength $members] == 1 && [fingers $first] == 1} {
            lappend merged $first
            continue
        }
        set count 0
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        set known [dict create ad 1 as 1 pd 1 ps 1]
        foreach device $members {
            set m [multiplier $device]
            set count [expr {$count + [fingers $device]}]
            set turned [expr {[dict get $device drain] ne [dict get $first drain]}]
            set parameters [dict get $device parameters]
            foreach name {ad as pd ps} {
                set from $name
                if {$turned} {
                    set from [string map {d s s d} $name]
                }
                if {[dict exists $parameters $from]} {
                    dict set sums $name [expr {[dict get $sums $name] + $m * [number [dict get $parameters $from]]}]
                } else {
                    dict set known $name 0
                }
            }
        }
        set parameters [dict remove [dict get $first parameters] m ng]
        foreach name {ad as pd ps} {
            if {[dict get $known $name]} {
                set unit [expr {$name in {ad as} ? 1e-12 : 1e-6}]
                set suffix [expr {$name in {ad as} ? "p" : "u"}]
                dict set parameters $name [format %.6g$suffix [expr {[dict get $sums $name] / $unit}]]
            } else {
                set parameters [dict remove $parameters $name]
            }
        }
        set finger [expr {[microns [dict get $parameters w]] / [fingers $first] * [multiplier $first]}]
        dict set parameters w [format %.6gu [expr {$finger * $count}]]
        dict set parameters ng $count
        dict set first parameters $parameters
        lappend merged $first
    }
    return $merged
}

# Fingers that one netlist line stands for, m times ng
proc extraction::fingers {device} {
    set parameters [dict get $device parameters]
    set ng 1
    if {[dict exists $parameters ng]} {
        set ng [dict get $parameters ng]
        if {![string is integer -strict $ng] || $ng < 1} {
            error "extraction: [dict get $device name] has ng=$ng"
        }
    }
    set m [multiplier $device]
    if {$m != round($m) || $m < 1} {
        error "extraction: [dict get $device name] has m=$m"
    }
    return [expr {int(round($m)) * $ng}]
}

proc extraction::device_line {device} {
    set words [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] [dict get $device model]]
    dict for {key value} [dict get $device parameters] {
        lappend words $key=$value
    }
    return [join $words " "]
}

proc extraction::with_pre_layout {device} {
    dict set device parameters pre_layout 1
    return $device
}

# Netlist text from its header lines, name, ports and elements
proc extraction::text {header netlist elements} {
    set lines $header
    lappend lines ".subckt [dict get $netlist name] [join [dict get $netlist ports] { }]"
    foreach element $elements {
        switch [dict get $element kind] {
            mos {lappend lines [device_line $element]}
            cap {
                dict with element {
                    lappend lines [format "%s %s %s %.6g" $name $a $b $value]
                }
            }
            other {lappend lines [dict get $element text]}
        }
    }
    lappend lines ".ends [dict get $netlist name]"
    return "[join $lines \n]\n"
}

# Own extraction: a dict with elements (pre_layout=1, fingers merged, gate terms taken out
# and each touched pair in one capacitor), removals, and magic and own totals
proc extraction::own {netlist figures} {
    set removals [removals $netlist $figures]
    set present [pairs $netlist]
    set tolerance 1e-22

    set remaining [dict create]
    dict for {nets removed} $removals {
        if {![dict exists $present $nets]} {
            error "extraction: no capacitor between [join $nets { and }], where [format %.4g [expr {$removed * 1e15}]] fF must come out"
        }
        set left [expr {[dict get $present $nets] - $removed}]
        if {$left < -$tolerance} {
            error "extraction: [join $nets { and }] hold [format %.4g [expr {[dict get $present $nets] * 1e15}]] fF, less than the [format %.4g [expr {$removed * 1e15}]] fF that must come out"
        }
        dict set remaining $nets $left
    }

    set devices {}
    set others {}
    set written [dict create]
    foreach element [dict get $netlist elements] {
        switch [dict get $element kind] {
            mos {lappend devices [with_pre_layout $element]}
            cap {
                set nets [pair [dict get $element a] [dict get $element b]]
                if {![dict exists $remaining $nets]} {
                    lappend others $element
                } elseif {![dict exists $written $nets]} {
                    dict set written $nets 1
                    if {[dict get $remaining $nets] > $tolerance} {
                        dict set element value [dict get $remaining $nets]
                        lappend others $element
                    }
                }
            }
            other {lappend others $element}
        }
    }
    set elements [concat [merge $devices] $others]

    set magic [total $netlist]
    set removed 0.0
    dict for {nets value} $removals {
        set removed [expr {$removed + $value}]
    }
    return [dict create elements $elements removals $removals magic $magic removed $removed \
            own [total [dict create elements $elements]]]
}

# Magic's netlist with pre_layout=1 on every MOS, fingers merged and every term kept
proc extraction::kept {netlist} {
    set devices {}
    set others {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "mos"} {
            lappend devices [with_pre_layout $element]
        } else {
            lappend others $element
        }
    }
    return [concat [merge $devices] $others]
}

# The capacitance total of the own netlist must be Magic's less the removed terms, to the
# rounding of the written values, and at least half of Magic's
proc extraction::check {magic removed own} {
    set wanted [expr {$magic - $removed}]
    if {abs($own - $wanted) > 1e-5 * $magic + 1e-21} {
        error [format "extraction: the own netlist holds %.6g fF of capacitance, where Magic's %.6g fF less the removed %.6g fF is %.6g fF" \
                [expr {$own * 1e15}] [expr {$magic * 1e15}] [expr {$removed * 1e15}] [expr {$wanted * 1e15}]]
    }
    if {$own < 0.5 * $magic} {
        error [format "extraction: the own netlist holds %.6g fF, less than half of Magic's %.6g fF" \
                [expr {$own * 1e15}] [expr {$magic * 1e15}]]
    }
}

# Magic's total, the removed terms and the own total on one net, in F; the net is found
# whatever its case, and an empty list means Magic's netlist does not hold it
proc extraction::net_figures {netlist own net} {
    set found {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "cap"} continue
        foreach end {a b} {
            if {[string equal -nocase [dict get $element $end] $net]} {
                set found [dict get $element $end]
            }
        }
    }
    if {$found eq ""} {
        return {}
    }
    set sums {}
    foreach pairs [list [pairs $netlist] [dict get $own removals] \
            [pairs [dict create elements [dict get $own elements]]]] {
        set sum 0.0
        dict for {nets value} $pairs {
            if {$found in $nets} {
                set sum [expr {$sum + $value}]
            }
        }
        lappend sums $sum
    }
    return [list $found {*}$sums]
}
