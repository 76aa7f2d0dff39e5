# Plots the whole-circuit sweep: OUT frequency over 8-period averages against time, with the code
# Usage: tclsh tcl/plot_sweep.tcl SWEEP_DAT PNG (needs gnuplot)

source [file join [file dirname [file normalize [info script]]] meter.tcl]
lassign $argv source image
if {$image eq ""} {
    error "usage: tclsh tcl/plot_sweep.tcl SWEEP_DAT PNG"
}

set wave [meter::load $source]
set times [meter::column $wave time]
set vdd [tcl::mathfunc::max {*}[meter::column $wave v(out)]]
set threshold [expr {$vdd / 2.0}]
set edges [meter::rising $wave v(out) $threshold]

set folder [file dirname $image]
set data [file join $folder sweep_plot.tmp]
set channel [open $data w]
set count 8
for {set index 0} {$index + $count < [llength $edges]} {incr index $count} {
    set first [lindex $edges $index]
    set last [lindex $edges [expr {$index + $count}]]
    set middle [expr {($first + $last) / 2}]
    set code 0
    set weight 1
    foreach bit {0 1 2 3 4 5} {
        if {[meter::sample $wave "v(xdut.codeb$bit)" $middle] >= $threshold} {
            incr code $weight
        }
        incr weight $weight
    }
    puts $channel [format "%.4f %.5f %d" [expr {$middle * 1e9}] [expr {$count / ($last - $first) / 1e9}] $code]
}
close $channel

set script [file join $folder sweep_plot.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 800,400 font ',10'
set output '$image'
set xlabel 'time (ns)'
set ylabel 'f(OUT), 8-period average (GHz)'
set y2label 'dynamic code'
set ytics nomirror
set y2tics
set y2range \[0:64\]
set yrange \[3.6:4.5\]
set grid
set key top center horizontal
plot '$data' using 1:2 with lines title 'f(OUT)', '$data' using 1:3 axes x1y2 with steps title 'code'"
close $channel
exec gnuplot $script
file delete $data $script
