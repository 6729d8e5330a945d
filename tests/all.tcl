# Runs every tests/*.test file and closes with "N passed, N failed".
package require tcltest
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# sizing runs ngspice for a minute or two, so the test files share one sizing of the slice
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set slice_sizes [file join $temporary riot-slice-sizes-[pid].tcl]
exec tclsh [file join $here slice_sizes.tcl] $slice_sizes 2>@1
set env(RIOT_SLICE_SIZES) $slice_sizes
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
file delete $slice_sizes
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
