# The controller's sequence benches: CLKX from a source, TRIP and LOAD answering each decision

namespace eval riot::sequence {
    # a pattern: name, the peak the decision cell sees at each code, the weight step that
    # trips (none: DONE with MISS), the counts START stays high after DONE, and the count after
    # START at which START falls and rises again (0: never)
    variable patterns {
        best0_trip0 {{8 7 6 5 4 3 2 1} 0 2 0}
        best1_trip1 {{7 8 7 6 5 4 3 2} 1 2 0}
        best2_trip2 {{6 7 8 7 6 5 4 3} 2 2 0}
        best3_miss {{5 6 7 8 7 6 5 4} none 2 0}
        best4_trip0 {{4 5 6 7 8 7 6 5} 0 2 0}
        best5_held {{3 4 5 6 7 8 7 6} 1 18 0}
        best6_trip2 {{2 3 4 5 6 7 8 7} 2 2 0}
        best7_miss {{1 2 3 4 5 6 7 8} none 2 0}
        tie_2_6 {{1 2 9 3 4 5 9 1} 1 2 0}
        restart {{4 5 6 7 8 9 3 2} 2 2 20}
    }
    # the decks, each a run of its own: START raised during the power-on hold, the test inputs
    # while idle, then its patterns back to back
    variable decks {
        sequence_1 {start_in_hold 1 tests 0 patterns {best3_miss best0_trip0 best5_held}}
        sequence_2 {start_in_hold 0 tests 1 patterns {best1_trip1 best6_trip2 tie_2_6}}
        sequence_3 {start_in_hold 0 tests 0 patterns {best2_trip2 restart best7_miss}}
        sequence_4 {start_in_hold 0 tests 0 patterns {best4_trip0}}
    }
    variable options "reltol=3e-4 chgtol=1e-16"
    # counts from the release of POR until C3 ends the power-on hold, with SHORT high as in
    # every deck
    variable hold_counts 64
}

# The code the sweep keeps: the first of the largest peaks, as the peak memory loads only on
# a peak that beats the kept one. And the codes at which LOAD rises during the sweep.
proc riot::sequence::expected_code {peaks} {
    set best 0
    set loads {0}
    for {set code 1} {$code < [llength $peaks]} {incr code} {
        if {[lindex $peaks $code] > [lindex $peaks $best]} {
            set best $code
            lappend loads $code
        }
    }
    return [list $best $loads]
}

# I_T switches on at the end, MISS, and the dwells run until DONE.
proc riot::sequence::expected_weight {trip} {
    switch -- $trip {
        0 { return {1 0 9} }
        1 { return {3 0 10} }
        2 { return {7 0 11} }
        none { return {7 1 11} }
        default { riot::fail "internal: no weight step $trip" }
    }
}

# The timeline of a deck in counts of CLKX: sources, windows and the rows of the plan.
proc riot::sequence::timeline {deck short} {
    variable patterns
    variable hold_counts
    set start_edges {}
    set windows {}
    set rows {}
    set tests {}

    # the power-on hold; START raised inside it must wait for the hold's end
    set count [expr {$hold_counts + 2}]
    if {[dict get $deck start_in_hold]} {
        lappend start_edges 8
        lappend rows [list hold por_hold 2 [expr {$hold_counts - 4}]]
        set begin $hold_counts
    } else {
        set begin $count
    }

    # the test inputs while idle: forced code, every I_T on, negative resistance off
    if {[dict get $deck tests]} {
        foreach {name inputs code it} {force_code {FC 1 FCODE0 1 FCODE2 1} 5 0
                                       force_on {FON 1} 0 7 nr_off {FON 1 NROFF 1} 0 0} {
            lappend tests [list $inputs $count [expr {$count + 3}]]
            lappend rows [list expect $name $count [expr {$count + 2.75}] $code $it 0 0]
            incr count 4
        }
        set begin $count
    }

    foreach name [dict get $deck patterns] {
        if {![dict exists $patterns $name]} {
            riot::fail "internal: no sequence pattern $name"
        }
        lassign [dict get $patterns $name] peaks trip after restart
        lassign [expected_code $peaks] code loads
        lassign [expected_weight $trip] it miss dwells
        set first $begin
        if {[llength $start_edges] % 2 == 0} {
            lappend start_edges $begin
        }
        if {$restart > 0} {
            lappend start_edges [expr {$begin + $restart}] [expr {$begin + $restart + 2}]
            set begin [expr {$begin + $restart + 2}]
        }
        # START's edge takes two counts to reach CLEAR
        set sweep_end [expr {$begin + 2 + 8 * $short}]
        set done [expr {$begin + 2 + $dwells * $short}]
        set end [expr {$done + 3}]
        lappend windows [dict create begin $begin dwells $dwells to [expr {$end + $after}] loads $loads trip $trip]
        lappend rows [list expect $name $first $end $code $it 1 $miss]
        lappend rows [list hold ${name}_after $end [expr {$end + $after - 0.25}]]
        # START falls and rises for the next pattern
        lappend start_edges [expr {$end + $after}]
        set begin [expr {$end + $after + 2}]
    }
    return [dict create start $start_edges windows $windows rows $rows tests $tests stop [expr {$begin + 1}]]
}

# A piecewise-linear source of 20 ns edges toggling at the given instants, low at first.
proc riot::sequence::toggles {name node times} {
    set points {0 0}
    set level 0
    foreach time $times {
        set next [expr {1 - $level}]
        lappend points [riot::eng $time] [expr {$level ? "{vdd}" : 0}] \
            [riot::eng [expr {$time + 20e-9}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "$name $node 0 pwl([join $points])\n"
}

proc riot::sequence::bench {spec banner short name deck} {
    set period [expr {1.0 / [dict get $spec frequency]}]
    set line [timeline $deck $short]
    
    set text "* controller sequence, patterns [join [dict get $deck patterns] {, }]: $banner
.lib cornerMOShv.lib mos_tt
.include ../spice/controller.spice
.option $riot::sequence::options
.param vdd=3.3

VDD vdd 0 {vdd}
VSS vss 0 0
* CLKX rises half a period after each count's START instant
VCLK clkx 0 pulse(0 {vdd} [riot::eng [expr {$period / 2}]] 20n 20n [riot::eng [expr {$period / 2 - 20e-9}]] [riot::eng $period])
VPOR por 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
VSH short 0 {vdd}
"
    append text [toggles VST start [lmap count [dict get $line start] {expr {$count * $period}}]]
    foreach input {FC FCODE0 FCODE1 FCODE2 FON NROFF} {
        set times {}
        foreach test [dict get $line tests] {
            lassign $test inputs from to
            if {[dict exists $inputs $input]} {
                lappend times [expr {$from * $period}] [expr {$to * $period}]
            }
        }
        append text [toggles V$input [string tolower $input] $times]
    }

    # LOAD and TRIP as the decision cell answers, placed by the plan rather than by DECIDE, since
    # behavioural sources reading the controller's outputs stopped ngspice. LOAD is high in the
    # middle of each dwell whose code beats the kept peak, and of every weight step; TRIP is
    # high from the pattern's weight step on, and through the sweep when it trips at once.
    set load {}
    set trip {}
    foreach window [dict get $line windows] {
        set first [expr {[dict get $window begin] + 2}]
        for {set dwell 0} {$dwell < [dict get $window dwells]} {incr dwell} {
            if {$dwell >= 8 || $dwell in [dict get $window loads]} {
                lappend load [expr {($first + $short * $dwell + 3) * $period}] [expr {($first + $short * $dwell + 6) * $period}]
            }
        }
        set step [dict get $window trip]
        if {$step ne "none"} {
            set from [expr {$step == 0 ? $first : $first + $short * (8 + $step) + 1}]
            lappend trip [expr {$from * $period}] [expr {[dict get $window to] * $period}]
        }
    }
    append text [toggles VLOAD load $load] [toggles VTRIP trip $trip] "
X1 clkx start por trip load fc fcode0 fcode1 fcode2 fon nroff short code0 code1 code2 it0 it1 it2 track reset decide clear done miss vdd vss controller
"
    set stop [expr {[dict get $line stop] * $period}]
    append text ".control\necho \"# the plan of [file rootname $name]\" > sequence.csv\n"
    foreach row [dict get $line rows] {
        set kind [lindex $row 0]
        set times [lmap count [lrange $row 2 3] {format %.6e [expr {$count * $period}]}]
        append text "echo \"[join [concat $kind [lindex $row 1] $times [lrange $row 4 end]] ,]\" >> sequence.csv\n"
    }
    append text "tran 80n [riot::eng $stop] 0 400n
let tend = time\[length(time) - 1\]
if tend lt [riot::eng $stop]
  echo \"stopped,\$&tend\" >> sequence.csv
  quit
end
let vdd_level = v(vdd)\[0\]
echo \"vdd,\$&vdd_level\" >> sequence.csv
set wr_singlescale
set wr_vecnames
wrdata sequence.dat v(clkx) v(start) v(por) v(clear) v(reset) v(track) v(decide) v(done) v(miss) v(code0) v(code1) v(code2) v(it0) v(it1) v(it2)
echo end >> sequence.csv
.endc
.end
"
    return $text
}

# Every deck, by its path under benches/.
proc riot::sequence::benches {spec banner controller} {
    variable decks
    set result {}
    dict for {name deck} $decks {
        dict set result benches/$name.sp [bench $spec $banner [dict get $controller short] $name $deck]
    }
    return $result
}
