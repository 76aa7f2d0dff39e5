# Runs every test file in its own tclsh and prints the totals

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total filePassed skipped fileFailed]} {
        incr passed $filePassed
        incr failed $fileFailed
    } else {
        # A file that dies before its summary counts as one failure
        puts "[file tail $file]: no summary line"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
