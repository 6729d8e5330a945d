#!/usr/bin/env tclsh
# Report of the offset bench over many mismatch samples (make mc-long):
#   tclsh benches/mc_long.tcl RUNS_FOLDER REPORT.md NETLIST
# RUNS_FOLDER holds one tt_sample_N folder a sample with its offsets.csv and run.sp; NETLIST
# says in words which netlist the runs simulated.
source [file join [file dirname [file normalize [info script]]] decision_figures.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] riot util.tcl]

# Mean, sigma (Riot's, n - 1), least and largest; too few samples fail.
proc statistics {values} {
    if {[catch {riot::statistics $values} result]} {
        fail $result
    }
    return [concat $result [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# The seed of a sample, from the .option line that signoff writes into its deck.
proc seed_of {folder} {
    set path [file join $folder run.sp]
    if {![file readable $path]} {
        fail "no deck in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.option\s+seed=(\d+)} $text -> seed]} {
        fail "no seed in $path"
    }
    return $seed
}

proc report {folder out netlist} {
    set samples [glob -nocomplain -directory $folder -type d tt_sample_*]
    if {[llength $samples] == 0} {
        fail "no samples in $folder"
    }
    set samples [lsort -dictionary $samples]
    set seeds {}
    set thresholds {}
    set memories {}
    foreach sample $samples {
        lappend seeds [seed_of $sample]
        lassign [offsets [file join $sample offsets.csv]] threshold memory
        lappend thresholds $threshold
        lappend memories $memory
    }
    set lines [list "# Offsets of the decision cell over [llength $samples] mismatch samples" ""]
    lappend lines "Written by benches/mc_long.tcl from the runs in $folder (make mc-long) on $netlist, tt, 3.3 V, 27 C." ""
    lappend lines "| figure | mean (mV) | sigma (mV) | mean - 3 sigma | mean + 3 sigma | least | largest | limit |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach {name values limit} [list offset_mv $thresholds "+-30" mem_offset_mv $memories "+-10"] {
        lassign [statistics $values] mean sigma least largest
        lappend lines [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %s |" $name $mean $sigma \
            [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] $least $largest $limit]
    }
    lappend lines "" "Seeds: [join [lsort -integer $seeds] {, }]."
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[llength $argv] != 3} {
    fail "usage: mc_long.tcl RUNS_FOLDER REPORT.md NETLIST"
}
report {*}$argv
