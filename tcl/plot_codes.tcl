# Frequency against dynamic code at the five corners: the model at each corner's trimmed
# codes as lines, the nine-code transistor staircase as points
# Usage: tclsh tcl/plot_codes.tcl RUN_FOLDER PNG (RUN_FOLDER holds spec/nine_codes/CORNER/)

source [file join [file dirname [file normalize [info script]]] plot_data.tcl]

namespace eval plotcodes {
    variable codes {7 14 21 28 35 42 49 56 63}
}

# The nine transistor points of a nine_codes log: a list of {code f_hz model_hz}, in the
# order of the codes
proc plotcodes::read_log {path} {
    variable codes
    set number {([0-9]+\.?[0-9]*)}
    set pattern "^code +(\[0-9\]+): f $number GHz, model $number GHz, in circuit $number uA at $number V,\
test pin $number uA, error $number %\$"
    set points {}
    set count 0
    foreach line [split [plotdata::read_file $path] \n] {
        incr count
        if {![regexp {^code\M} $line]} {
            continue
        }
        if {![regexp $pattern [string trimright $line] -> code frequency model]} {
            error "plot: $path line $count is not a code line: \"[string trim $line]\""
        }
        lappend points [list [scan $code %d] [expr {$frequency * 1e9}] [expr {$model * 1e9}]]
    }
    set found [lmap point $points {lindex $point 0}]
    if {$found ne $codes} {
        error "plot: $path gives codes {$found}, not {$codes}"
    }
    return $points
}

# One corner: the model rows, the transistor points and the trimmed codes. The model's
# figures in the log must agree with the model file, so that both come from one run.
proc plotcodes::corner {folder} {
    set model [plotdata::read_codes [file join $folder model_codes.dat] 63]
    set log [file join $folder command.log]
    set points [read_log $log]
    foreach point $points {
        lassign $point code frequency modelled
        set table [lindex $model $code 1]
        if {abs($table - $modelled) > 10e3} {
            error "plot: $log gives the model at code $code as $modelled Hz, model_codes.dat $table Hz"
        }
    }
    dict create model $model points $points \
            static [plotdata::log_value $log static_code] trim [plotdata::log_value $log trim_code]
}

proc plotcodes::main {run image {label {}}} {
    if {$label eq ""} {
        set label $run
    }
    set folder [file join $run spec nine_codes]
    set work [file join [plotdata::scratch] plot_codes.[pid]]
    file mkdir $work
    try {
        set plots {}
        set colour 1
        foreach name $plotdata::corners {
            set corner [corner [file join $folder $name]]
            set modelData [file join $work model_$name.dat]
            set pointData [file join $work points_$name.dat]
            plotdata::write_rows $modelData [lmap row [dict get $corner model] {
                list [lindex $row 0] [format %.6f [expr {[lindex $row 1] / 1e9}]]
            }]
            plotdata::write_rows $pointData [lmap point [dict get $corner points] {
                list [lindex $point 0] [format %.6f [expr {[lindex $point 1] / 1e9}]]
            }]
            set codes "static [dict get $corner static], trim [dict get $corner trim]"
            lappend plots "'$modelData' using 1:2 with lines lc $colour lw 1.5 title '$name model ($codes)'" \
                    "'$pointData' using 1:2 with points lc $colour pt 7 ps 0.9 title '$name transistors'"
            incr colour
        }
        plotdata::gnuplot "set terminal pngcairo noenhanced size 720,450 font ',10'
set output '$image'
set title 'f against dynamic code after the trim, $label'
set xlabel 'dynamic code'
set ylabel 'frequency (GHz)'
set xrange \[0:63\]
set grid
set label 'drawn by make datasheet-plots, tcl/plot_codes.tcl' at screen 0.01,0.025 left font ',8'
set key top right font ',9'
plot [join $plots {, }]" $image $work
    } finally {
        file delete -force $work
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv run image label
    if {$image eq ""} {
        puts stderr "usage: tclsh tcl/plot_codes.tcl RUN_FOLDER PNG ?RUN_NAME?"
        exit 2
    }
    plotcodes::main $run $image $label
}
