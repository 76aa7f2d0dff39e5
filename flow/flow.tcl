# Stock OpenROAD flow on the sub-carrier DDS, then the routed block at each Liberty corner alone
#   tclsh flow/flow.tcl [FOLDER]    (default: $SIGNOFF_DIR)

set here [file dirname [file normalize [info script]]]
source [file join $here reports.tcl]

set orfs /opt/orfs/flow
set config [file join $here config.mk]
set sdc [file join $here subcarrier_dds.sdc]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {path count} {
    if {[catch {flowreports::read_text $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# The flow's own settings, as make resolves them from the configuration
proc settings {make names} {
    set text [exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1]
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
            error "make gives no $name"
        }
        dict set result $name [string trim $value]
    }
    return $result
}

if {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "give a run folder, or run under signoff"
}
set started [clock milliseconds]

# Yosys's abc hangs with a long TMPDIR
set env(TMPDIR) /tmp

# Every run starts from an empty flow tree, so that make never reuses an old result.
set home [file join $work orfs]
file delete -force $home
file mkdir $home
set make [list make -C $orfs DESIGN_CONFIG=$config WORK_HOME=$home NUM_CORES=2]

if {[catch {settings $make {SLOW_LIB_FILES FAST_LIB_FILES TYP_LIB_FILES RESULTS_DIR LOG_DIR}} found]} {
    fail $found
}
dict with found {}

# flow
set makeLog [file join $work make.log]
puts "flow: make finish in $home"
flush stdout
if {[catch {exec {*}$make finish >& $makeLog}]} {
    puts stderr [tail $makeLog 40]
    fail "the OpenROAD flow stopped, see $makeLog"
}
set flowSeconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Each corner in a session of its own, because one session with several corners mixes
# their clock latencies. The typical corner serves the power estimate alone.
set corners [dict create slow $SLOW_LIB_FILES fast $FAST_LIB_FILES typical $TYP_LIB_FILES]
dict for {corner liberty} $corners {
    if {[llength $liberty] != 1} {
        fail "the $corner corner has [llength $liberty] Liberty files, where the block uses one"
    }
    set env(DDS_LIBERTY) $liberty
    set env(DDS_NETLIST) [file join $RESULTS_DIR 6_final.v]
    set env(DDS_SPEF) [file join $RESULTS_DIR 6_final.spef]
    set env(DDS_SDC) $sdc
    set env(DDS_REPORT) [file join $work timing_$corner.rpt]
    set log [file join $work timing_$corner.log]
    if {[catch {exec sta -no_splash -exit [file join $here corner.tcl] >& $log}]} {
        puts stderr [tail $log 20]
        fail "OpenSTA stopped at the $corner corner, see $log"
    }
}

# figures
if {[catch {
    set violations [flowreports::route_violations \
            [flowreports::read_text [file join $LOG_DIR 5_2_route.log]] \
            [flowreports::read_text [file join $LOG_DIR 5_2_route.json]]]
    set slow [flowreports::worst_slack [flowreports::read_text [file join $work timing_slow.rpt]]]
    set fast [flowreports::worst_slack [flowreports::read_text [file join $work timing_fast.rpt]]]
    set power [flowreports::power_mw [flowreports::read_text [file join $work timing_typical.rpt]]]
} message]} {
    fail $message
}

puts "flow: [format %.0f $flowSeconds] s for the flow, [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s in all"
puts "flow: power from [file tail $TYP_LIB_FILES] at 40 MHz with OpenSTA's default activity"
puts "route_violations = $violations"
puts "slack_slow_ns = $slow"
puts "slack_fast_ns = $fast"
puts "power_mw = [format %.4f $power]"
