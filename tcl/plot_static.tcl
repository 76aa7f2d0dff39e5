# Static tuning curve at the five corners: f_H against static code at dynamic code 0 from the
# model, with the static code that each trim run chose
# Usage: tclsh tcl/plot_static.tcl RUN_FOLDER PNG (RUN_FOLDER holds spec/trim/CORNER/)

source [file join [file dirname [file normalize [info script]]] plot_data.tcl]

namespace eval plotstatic {
    variable f_high 4.25e9
}

# Rows "static frequency_hz" with rising static codes from 0 to 63. A code may be left out
# where the model has no answer.
proc plotstatic::read_table {path} {
    set rows [plotdata::read_rows $path 2]
    set last -1
    foreach row $rows {
        lassign $row code frequency
        if {![string is integer -strict $code] || $code < 0 || $code > 63 || $code <= $last} {
            error "plot: $path has static code $code after $last"
        }
        if {$frequency <= 0} {
            error "plot: $path has frequency $frequency at static code $code"
        }
        set last $code
    }
    return $rows
}

# One corner: the curve, the chosen code and the model's f_H there
proc plotstatic::corner {folder} {
    set rows [read_table [file join $folder model_static.dat]]
    set chosen [plotdata::log_value [file join $folder command.log] static_code]
    set index [lsearch -exact -integer -index 0 $rows $chosen]
    if {$index < 0} {
        error "plot: $folder chose static code $chosen, which model_static.dat does not hold"
    }
    dict create rows $rows static $chosen frequency [lindex $rows $index 1]
}

proc plotstatic::main {run image {label {}}} {
    if {$label eq ""} {
        set label $run
    }
    variable f_high
    set folder [file join $run spec trim]
    set work [file join [plotdata::scratch] plot_static.[pid]]
    file mkdir $work
    try {
        set plots {}
        set colour 1
        foreach name $plotdata::corners {
            set corner [corner [file join $folder $name]]
            set curveData [file join $work curve_$name.dat]
            set chosenData [file join $work chosen_$name.dat]
            plotdata::write_rows $curveData [lmap row [dict get $corner rows] {
                list [lindex $row 0] [format %.6f [expr {[lindex $row 1] / 1e9}]]
            }]
            plotdata::write_rows $chosenData [list [list [dict get $corner static] \
                    [format %.6f [expr {[dict get $corner frequency] / 1e9}]]]]
            lappend plots "'$curveData' using 1:2 with lines lc $colour lw 1.5 title '$name'" \
                    "'$chosenData' using 1:2 with points lc $colour pt 7 ps 1.4 title '$name trim, static [dict get $corner static]'"
            incr colour
        }
        plotdata::gnuplot "set terminal pngcairo noenhanced size 720,450 font ',10'
set output '$image'
set title 'f_H against static code at code 0 (model), $label'
set xlabel 'static code'
set ylabel 'f_H (GHz)'
set xrange \[0:63\]
set grid
set label 'drawn by make datasheet-plots, tcl/plot_static.tcl' at screen 0.01,0.025 left font ',8'
set key top left font ',9'
plot [join $plots {, }], [expr {$f_high / 1e9}] with lines lc rgb 'black' dt 2 title 'f_H target [expr {$f_high / 1e9}] GHz'" \
                $image $work
    } finally {
        file delete -force $work
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv run image label
    if {$image eq ""} {
        puts stderr "usage: tclsh tcl/plot_static.tcl RUN_FOLDER PNG ?RUN_NAME?"
        exit 2
    }
    plotstatic::main $run $image $label
}
