# The decision cell's sizing equations and the figures of its benches.
source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases decision]

# figures script on a case file: {exit-code output}
proc figures {kind name} {
    global root cases
    set code [catch {exec tclsh [file join $root benches decision_figures.tcl] $kind [file join $cases $name] 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "none"
    }
    return $value
}

test ripple-quiet {no shift prints the quiet threshold's error and a droop} -body {
    lassign [figures ripple ripple_quiet.csv] code output
    list $code [figure $output thr_error_mv] [figure $output thr_shift_mv] [figure $output droop_shift_mv]
} -result {0 6.50 0.00 -1.50}

test ripple-largest-either-order {the largest |shift| wins, negative and first or positive and last} -body {
    set result {}
    foreach name {ripple_negative_first.csv ripple_positive_last.csv} {
        lassign [figures ripple $name] code output
        lappend result $code [figure $output thr_shift_mv]
    }
    set result
} -result {0 15.20 0 15.20}

test ripple-limit {a shift just under and just past 20 mV print as such} -body {
    set result {}
    foreach name {ripple_under.csv ripple_past.csv} {
        lassign [figures ripple $name] code output
        lappend result [figure $output thr_shift_mv]
    }
    set result
} -result {19.99 20.01}

test ripple-bad-inputs {wrong sense, a missing delay, a garbled value, a pinned search and no file fail} -body {
    set result {}
    foreach name {ripple_wrong_sense.csv ripple_short.csv ripple_garbled.csv ripple_pinned.csv nofile.csv} {
        lappend result [lindex [figures ripple $name] 0]
    }
    set result
} -result {1 1 1 1 1}

test offset-figures {offsets against VTGT and the reference} -body {
    lassign [figures offset offset_met.csv] code output
    list $code [figure $output offset_mv] [figure $output mem_offset_mv]
} -result {0 26.50 -5.50}

test offset-bad-inputs {a missing memory row and a pinned search fail} -body {
    list [lindex [figures offset offset_no_memory.csv] 0] [lindex [figures offset offset_pinned.csv] 0]
} -result {1 1}

test peakmem-met {the largest first, last, and 10 mV above the rest are kept} -body {
    lassign [figures peakmem peakmem_met.csv] code output
    list $code [figure $output errors]
} -result {0 0}

test peakmem-errors {a later smaller peak loaded and the last largest not loaded count twice} -body {
    lassign [figures peakmem peakmem_two_errors.csv] code output
    list $code [figure $output errors]
} -result {0 2}

test peakmem-bad-inputs {a tie, a load of 2 and a missing header fail} -body {
    list [lindex [figures peakmem peakmem_tie.csv] 0] [lindex [figures peakmem peakmem_garbled.csv] 0] \
        [lindex [figures peakmem peakmem_no_header.csv] 0]
} -result {1 1 1}

# sizing equations

test window-ratio {a 1 V peak at n UT 35 mV conducts for 1/13.4 of a period, 1/6.7 of a half} -body {
    list [format %.2f [riot::decision::window_ratio 1.0 0.035 1.0]] [format %.2f [riot::decision::window_ratio 1.0 0.035 0.5]]
} -result {13.40 6.70}

test window-ratio-bad {no amplitude or no window is an internal error} -body {
    list [catch {riot::decision::window_ratio 0 0.035 0.5}] [catch {riot::decision::window_ratio 1.0 0.035 0}]
} -result {1 1}

test held-rise-small {at a small peak the held rise is Vp^2 / (4 n UT), over n} -body {
    set rise [riot::decision::held_rise 0.005 0.035 1.36]
    format %.2f [expr {$rise / (0.005 * 0.005 / (4 * 0.035) / 1.36)}]
} -result 1.00

test held-rise-large {at a large peak the held rise nears Vp / n, less n UT ln sqrt(2 pi Vp / n UT)} -body {
    set rise [riot::decision::held_rise 1.0 0.035 1.36]
    set expected [expr {(1.0 - 0.035 * log(sqrt(2 * acos(-1) * 1.0 / 0.035))) / 1.36}]
    expr {abs($rise - $expected) < 0.002}
} -result 1

set pelgrom {nmos {avt 0.007 abeta 0.005} pmos {avt 0.0045 abeta 0.004}}

test pair-area {the pair takes what the followers leave of the memory's share} -body {
    set area [riot::decision::pair_area $pelgrom 1.36 0.001 0.0033 0.5]
    set width [expr {0.007 * 0.007 / 0.001 / 0.001 / 4.0}]
    set sizes [dict create n 1.36 follower [list 4 $width 1 $width] pair [list $area 1 1]]
    set memory [dict get [riot::decision::offsets $pelgrom $sizes] memory]
    format %.3f [expr {$memory * $memory / (0.5 * 0.0033 * 0.0033)}]
} -result 1.000

test pair-area-impossible {followers that alone spread past the target fail} -body {
    catch {riot::decision::pair_area $pelgrom 1.36 0.003 0.0033 0.5} message
    string match "impossible target*" $message
} -result 1

test frame-instants {a frame of two crests tracks 1.5 periods and decides 0.5 us after the hold} -body {
    set spec {frequency 125e3 decision {hold_delay 0.5e-6}}
    lmap value [riot::decision::frame $spec 2] {format %.2f [expr {$value * 1e6}]}
} -result {0.00 0.50 0.60 12.60 13.10 13.30}

test search-no-redirect {the deck's bisection compares with gt, since > redirects in ngspice's control language} -body {
    set text [riot::decision::search peak 1.7 1.9 0.2 4 9.35u 9.3u trip]
    list [regexp {[^-]>} $text] [regexp -all {level gt supply / 2} $text]
} -result {0 3}

test field-floor-falls {a tighter memory gives a lower field floor} -body {
    set spec {decision {weak_field {drive 0.5e-6 peaks {16.3e-3 19.4e-3 7.6e-3 4.6e-3}}}}
    set loose [dict create n 1.36 nut 0.035 sigmas {memory 0.003} droop {keep 0.002}]
    set tight [dict create n 1.36 nut 0.035 sigmas {memory 0.001} droop {keep 0.0005}]
    expr {[riot::decision::field_floor $tight $spec] < [riot::decision::field_floor $loose $spec]}
} -result 1



# the long Monte Carlo's report

proc mc_long {set} {
    global root cases
    set out [file join [scratch] report.md]
    set code [catch {exec tclsh [file join $root benches mc_long.tcl] [file join $cases $set] $out "test cases" 2>@1} output]
    return [list $code $output]
}

test mc-long-report {mean, sigma and the three sigma window of each figure, and the seeds in order} -body {
    lassign [mc_long mc] code output
    list $code [regexp {\| offset_mv \| 20.00 \| 10.00 \| -10.00 \| 50.00 \| 10.00 \| 30.00 \|} $output] \
        [regexp {\| mem_offset_mv \| -?0.00 \| 5.00 \| -15.00 \| 15.00 \| -5.00 \| 5.00 \|} $output] \
        [regexp {Seeds: 1, 2, 3\.} $output]
} -result {0 1 1 1}

test mc-long-no-seed {a sample whose deck names no seed fails} -body {
    lindex [mc_long mc_noseed] 0
} -result 1

test mc-long-no-samples {a folder without samples fails} -body {
    lindex [mc_long nothing_here] 0
} -result 1
foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
