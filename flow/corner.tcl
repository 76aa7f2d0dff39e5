# Routed DDS at one Liberty corner alone, an OpenSTA session

proc corner_report {} {
    foreach name {DDS_LIBERTY DDS_NETLIST DDS_SPEF DDS_SDC DDS_REPORT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "corner: $name is not set"
        }
    }
    set report $::env(DDS_REPORT)

    read_liberty $::env(DDS_LIBERTY)
    read_verilog $::env(DDS_NETLIST)
    link_design subcarrier_dds

    # The SDC's port delays count from the built tree, and its set_load is timed only
    # once the parasitics are read again after it, so the SPEF is read on both sides.
    read_spef $::env(DDS_SPEF)
    set ::clock_tree_built 1
    read_sdc $::env(DDS_SDC)
    read_spef $::env(DDS_SPEF)

    set channel [open $report w]
    puts $channel "liberty [file tail $::env(DDS_LIBERTY)]"
    close $channel

    report_parasitic_annotation -report_unannotated >> $report
    report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 4 >> $report
    report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout} -digits 4 >> $report
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
    report_power -digits 6 >> $report
    report_worst_slack -max -digits 4 >> $report
    report_worst_slack -min -digits 4 >> $report
}

if {[catch corner_report message]} {
    puts stderr $message
    exit 1
}
exit 0
