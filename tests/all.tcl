# runs every tests/test_*.tcl in its own interpreter and closes with the plain 'N passed, N failed' line
set passed 0
set failed 0
foreach file [lsort [glob -directory [file dirname [info script]] test_*.tcl]] {
    if {[catch {exec tclsh $file 2>@1} output]} {
        set output $::errorInfo
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
