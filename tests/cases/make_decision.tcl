# Writes the decision figures' test inputs into tests/cases/decision:
#   tclsh tests/cases/make_decision.tcl
set here [file join [file dirname [file normalize [info script]]] decision]
file mkdir $here

# A bench's CSV file ends with an end row once its run has ended by its own control; close ""
# leaves it out.
proc write {name lines {close end}} {
    global here
    if {$close ne "" && [string match *.csv $name]} {
        lappend lines $close
    }
    set channel [open [file join $here $name] w]
    puts $channel "# made by tests/cases/make_decision.tcl"
    puts $channel [join $lines \n]
    close $channel
}

# A ripple file with the quiet threshold at 1.8065 V over one period and 1.8085 V over four, and
# every shift 0 but the one given.
proc ripple_lines {shifts {sense 0,1} {coarse 16}} {
    set quiet 1.8065
    set lines [list vtgt,1.8 sense,$sense [format "none,0,%.4f,1.784,1.816,1" $quiet]]
    set k 0
    foreach {name count} [list coarse $coarse hold 17 decide 17] {
        for {set i 0} {$i < $count} {incr i} {
            set shift [expr {[dict exists $shifts $k] ? [dict get $shifts $k] : 0.0}]
            lappend lines [format "%s,%.4e,%.5f,%.4f,%.4f,1" $name [expr {$i * 6.25e-8}] \
                [expr {$quiet + $shift}] [expr {$quiet - 0.04}] [expr {$quiet + 0.04}]]
            incr k
        }
    }
    lappend lines [format "dwell,256u,%.4f,%.4f,%.4f,1" [expr {$quiet - 0.0015}] [expr {$quiet - 0.008}] [expr {$quiet + 0.008}]]
    lappend lines [format "four,0,%.4f,1.784,1.816,1" [expr {$quiet + 0.002}]]
    return $lines
}

write ripple_quiet.csv [ripple_lines {}]
# the largest |shift| negative and first, a smaller positive one later, and the reverse
write ripple_negative_first.csv [ripple_lines {3 -0.0152 40 0.0071}]
write ripple_positive_last.csv [ripple_lines {3 -0.0071 40 0.0152}]
# just under and just past the row's 20 mV
write ripple_under.csv [ripple_lines {20 0.01999}]
write ripple_past.csv [ripple_lines {20 0.02001}]
write ripple_wrong_sense.csv [ripple_lines {} 1,0]
write ripple_short.csv [ripple_lines {} 0,1 15]
set lines [ripple_lines {}]
lset lines 10 [string map {1.8065 1.8x65} [lindex $lines 10]]
write ripple_garbled.csv $lines
# a search that never bracketed its threshold, a bracket flag that is neither 0 nor 1, a value
# outside its window, and no threshold over four periods
set lines [ripple_lines {}]
lset lines 12 "coarse,1.2500e-07,1.7670,1.7665,1.8465,0"
write ripple_pinned.csv $lines
set lines [ripple_lines {}]
lset lines 12 "coarse,1.2500e-07,1.8065,1.7665,1.8465,2"
write ripple_bad_flag.csv $lines
set lines [ripple_lines {}]
lset lines 12 "coarse,1.2500e-07,1.8500,1.7665,1.8465,1"
write ripple_outside.csv $lines
write ripple_no_four.csv [lrange [ripple_lines {}] 0 end-1]
# thresholds found past the first window's end, below it and above it: the last window is the
# extension's
set lines [ripple_lines {}]
lset lines 12 "coarse,1.2500e-07,1.8015,1.7885,1.8045,1"
lset lines 13 "coarse,1.8750e-07,1.8125,1.8085,1.8245,1"
write ripple_extended.csv $lines

# a run whose transient stopped, and a run that did not finish
write ripple_stopped.csv [concat [lrange [ripple_lines {}] 0 20] stopped,5.2146e-06] ""
write ripple_unfinished.csv [ripple_lines {}] ""

write offset_met.csv {vtgt,1.8 reference,1.3 threshold,1.8265,1.784,1.848,1 memory,1.2945,1.292,1.308,1}
write offset_stopped.csv {vtgt,1.8 reference,1.3 threshold,1.8265,1.784,1.848,1 stopped,3.2604e-05} ""
write offset_end_first.csv {vtgt,1.8 reference,1.3 end threshold,1.8265,1.784,1.848,1 memory,1.2945,1.292,1.308,1} ""
write offset_no_memory.csv {vtgt,1.8 reference,1.3 threshold,1.8265,1.784,1.848,1}
write offset_pinned.csv {vtgt,1.8 reference,1.3 threshold,1.8265,1.784,1.848,1 memory,1.2925,1.292,1.308,0}

proc staircase {name peaks loads} {
    set lines {}
    foreach peak $peaks load $loads k {0 1 2 3 4 5 6 7} {
        lappend lines "$name,$k,$peak,$load"
    }
    return $lines
}
set header {staircase,frame,peak,load}
write peakmem_met.csv [concat $header \
    [staircase first {1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0} {1 0 0 0 0 0 0 0}] \
    [staircase last {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7} {1 1 1 1 1 1 1 1}] \
    [staircase quiet {0.8 0.8 0.8 0.8 0.8 0.8 0.8 0.81} {0 0 0 0 0 0 0 1}]]
# the largest first but a later, smaller peak loaded; the largest last but not loaded
write peakmem_two_errors.csv [concat $header \
    [staircase first {1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.69} {1 0 0 0 0 0 0 1}] \
    [staircase last {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7} {1 1 1 1 1 1 1 0}]]
write peakmem_tie.csv [concat $header [staircase tie {1.5 1.2 1.1 1.0 1.3 1.2 1.1 1.5} {1 0 0 0 0 0 0 0}]]
write peakmem_garbled.csv [concat $header [staircase bad {1.5 1.2 1.1 1.0 1.3 1.2 1.1 1.4} {1 0 0 2 0 0 0 0}]]
write peakmem_no_header.csv [staircase first {1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0} {1 0 0 0 0 0 0 0}]
write peakmem_end_garbled.csv [concat $header \
    [staircase first {1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0} {1 0 0 0 0 0 0 0}]] end,1

# three samples of the offset bench for benches/mc_long.tcl: offsets of 10, 20 and 30 mV
# (threshold) and -5, 0 and 5 mV (memory), seeds 3, 1 and 2; and a set whose deck has no seed
proc sample {set index seed threshold memory} {
    global here
    set folder [file join $here $set tt_sample_$index]
    file mkdir $folder
    set channel [open [file join $folder offsets.csv] w]
    puts $channel "# made by tests/cases/make_decision.tcl"
    puts $channel [format "vtgt,1.8\nreference,1.3\nthreshold,%.4f,1.736,1.864,1\nmemory,%.4f,1.292,1.308,1\nend" \
        [expr {1.8 + $threshold / 1e3}] [expr {1.3 + $memory / 1e3}]]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel "* made by tests/cases/make_decision.tcl"
    if {$seed ne ""} {
        puts $channel ".option seed=$seed"
    }
    puts $channel ".end"
    close $channel
}
sample mc 1 3 10 -5
sample mc 2 1 20 0
sample mc 3 2 30 5
sample mc_noseed 1 3 10 -5
sample mc_noseed 2 "" 20 0

# outputs of Riot's latch weight runs: a point found inside its window, one found after the
# search went past the window's end, one left past the extended window at either end (never
# bracketed), a bracket flag that is neither 0 nor 1, and a missing, a garbled and a NaN point
proc weight_run {name point bracketed {elapsed 8.494} {stop ""}} {
    set lines [list "Circuit: * decision latch weight, 13.50 mV on MMP2" "" {*}$stop]
    if {$point ne ""} {
        lappend lines "point = $point"
    }
    lappend lines "bracketed = $bracketed" "Total analysis time (seconds) = 7.9"
    if {$elapsed ne ""} {
        lappend lines "Total elapsed time (seconds) = $elapsed "
    }
    write $name $lines
}
weight_run weight_met.out 1.3045 1
weight_run weight_extended.out 1.2945 1
weight_run weight_past_low.out 1.2905 0
weight_run weight_past_high.out 1.3315 0
weight_run weight_bad_flag.out 1.3045 2
weight_run weight_no_point.out "" 1
weight_run weight_garbled.out 1.30x5 1
weight_run weight_nan.out nan 1
weight_run weight_no_time.out 1.3045 1 ""
# a transient that stopped before the search went on: its point still reads as bracketed
weight_run weight_stopped.out 1.3045 1 8.494 {{doAnalyses: TRAN:  Timestep too small; time = 1.72e-05, timestep = 1e-19: trouble with node "mtr2"} {tran simulation(s) aborted}}
