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

test ripple-quiet {no shift prints the four-period threshold's error, a droop and the frame's shift} -body {
    lassign [figures ripple ripple_quiet.csv] code output
    list $code [figure $output thr_error_mv] [figure $output thr_shift_mv] [figure $output droop_shift_mv] \
        [figure $output frame_shift_mv]
} -result {0 8.50 0.00 -1.50 2.00}

test ripple-extended {thresholds found past the first window, below and above it, count} -body {
    lassign [figures ripple ripple_extended.csv] code output
    list $code [figure $output thr_shift_mv]
} -result {0 6.00}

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

test ripple-bad-inputs {wrong sense, a missing delay, a garbled value, a search that never bracketed, a garbled flag, a value outside its window, no four-period threshold and no file fail} -body {
    set result {}
    foreach name {ripple_wrong_sense.csv ripple_short.csv ripple_garbled.csv ripple_pinned.csv ripple_bad_flag.csv \
            ripple_outside.csv ripple_no_four.csv nofile.csv} {
        lappend result [lindex [figures ripple $name] 0]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test offset-figures {offsets against VTGT and the reference} -body {
    lassign [figures offset offset_met.csv] code output
    list $code [figure $output offset_mv] [figure $output mem_offset_mv]
} -result {0 26.50 -5.50}

test offset-bad-inputs {a missing memory row and a search that never bracketed fail} -body {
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

test run-stopped {a run whose transient stopped, one without its closing end row, one with it before other rows and a garbled one fail} -body {
    set result {}
    foreach {kind name} {ripple ripple_stopped.csv ripple ripple_unfinished.csv offset offset_stopped.csv \
            offset offset_end_first.csv peakmem peakmem_end_garbled.csv} {
        lassign [figures $kind $name] code output
        lappend result $code
    }
    lappend result [regexp {stopped at 5.2146e-06 s} [lindex [figures ripple ripple_stopped.csv] 1]]
} -result {1 1 1 1 1 1}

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

# the latch's weights

test path-sigma {groups add in variance, count devices each, in either order} -body {
    set terms {{cross 0.5 0.002 2} {tail 1.0 0.001 1}}
    list [format %.4f [expr {1e3 * [riot::decision::path_sigma $terms]}]] \
        [format %.4f [expr {1e3 * [riot::decision::path_sigma [lreverse $terms]]}]] \
        [riot::decision::path_sigma {}]
} -result {1.7321 1.7321 0.0}

test offsets-latch {the latch's other devices add to both paths} -body {
    set sizes [dict create n 1.36 follower {4 6 1 12} pair {10 2 1}]
    set bare [riot::decision::offsets $pelgrom $sizes]
    set with [riot::decision::offsets $pelgrom $sizes {{cross 0.4 0.002 2}}]
    set latch [expr {0.4 * 0.002 * sqrt(2)}]
    list [format %.4f [expr {([dict get $with memory] ** 2 - [dict get $bare memory] ** 2) / $latch ** 2}]] \
        [format %.4f [expr {([dict get $with threshold] ** 2 - [dict get $bare threshold] ** 2) / $latch ** 2}]] \
        [format %.4f [expr {1e3 * [dict get $with latch]}]]
} -result {1.0000 1.0000 1.1314}

test pair-area-latch {the latch's other devices just under the budget leave a pair; just past, none} -body {
    set left [expr {0.5 * 0.0033 * 0.0033 - 2 * 0.001 * 0.001}]
    set under [riot::decision::pair_area $pelgrom 1.36 0.001 0.0033 0.5 [expr {sqrt($left * 0.999)}]]
    set code [catch {riot::decision::pair_area $pelgrom 1.36 0.001 0.0033 0.5 [expr {sqrt($left * 1.001)}]} message]
    list [expr {$under > 0}] $code [string match "impossible target*" $message]
} -result {1 1 1}

# a weight run's output: {point seconds}, or the error's first words
proc weight_point {name} {
    global cases
    set path [file join $cases $name]
    if {[catch {riot::decision::read_point [riot::read_file $path] $path} result]} {
        return [lrange [split $result] 0 1]
    }
    return $result
}

test weight-point {a point inside its window, and one found past the first window's end} -body {
    list [weight_point weight_met.out] [weight_point weight_extended.out]
} -result {{1.3045 8.494} {1.2945 8.494}}

test weight-point-bad {a point never bracketed at either end, a garbled flag, a missing, garbled or NaN point, no time, a stopped transient and no file fail} -body {
    lmap name {weight_past_low.out weight_past_high.out weight_bad_flag.out weight_no_point.out weight_garbled.out \
        weight_nan.out weight_no_time.out weight_stopped.out nofile.out} {weight_point $name}
} -result {{the decision} {the decision} {garbled bracketed} {no point} {garbled point} {garbled point} {no elapsed} {ngspice stopped} {cannot read}}

test shifted-netlist {the shifted device's gate takes a source from its own net} -body {
    set sizes [dict create devices {{MMP1 sg13_hv_pmos {MOP MON MMX VDD} 4 1 1} {MMP2 sg13_hv_pmos {MON MOP MMY VDD} 4 1 1}} \
        capacitors {} caps {}]
    set text [riot::decision::shifted_netlist $sizes MMP2 0.0135]
    list [regexp -line {^XMMP1 MOP MON MMX VDD } $text] [regexp -line {^XMMP2 MON SHIFT_MMP2 MMY VDD } $text] \
        [regexp -line {^VSHIFT_MMP2 SHIFT_MMP2 MOP 0.0135$} $text] [catch {riot::decision::shifted_netlist $sizes MMQ 0.01}]
} -result {1 1 1 1}

test weight-deck {a weight run searches the memory as the offset bench does, on the netlist beside it} -body {
    set spec [riot::size::read_spec [file join $root specs tuner.tcl]]
    set deck [riot::decision::weight_deck $spec "no shift" 1.299 1.307 3]
    set bench [riot::decision::offset_bench $spec test {threshold 1.8 sigmas {threshold 0.004 memory 0.002}}]
    list [regexp -line {^\.include decision\.spice$} $deck] [regexp -line {^echo "point = \$found"$} $deck] \
        [regexp -all {level gt supply / 2} $deck] \
        [string equal [lindex [regexp -inline -line {^VDECIDE .*$} $deck] 0] [lindex [regexp -inline -line {^VDECIDE .*$} $bench] 0]]
} -result {1 1 3 1}

test frame-instants {a frame of two periods tracks 16 us and decides 0.5 us after the hold} -body {
    set spec {frequency 125e3 decision {hold_delay 0.5e-6}}
    lmap value [riot::decision::frame $spec 2] {format %.2f [expr {$value * 1e6}]}
} -result {0.00 0.50 0.60 16.60 17.10 17.30}

test window-steps {+-3.5 sigma in steps of 1 mV: 3.97 mV takes 5 steps, 4.58 mV 6} -body {
    list [riot::decision::window_steps 3.97e-3 1e-3] [riot::decision::window_steps 4.58e-3 1e-3] \
        [catch {riot::decision::window_steps 0 1e-3}]
} -result {5 6 1}

# The deck's bisection in ngspice on a comparator of a DC input: found, bracketed and the last
# window, for a threshold inside the first window, inside its lowest millivolt that no step
# reached, past either end, and beyond the extension at either end.
proc search_run {threshold} {
    set folder [scratch]
    set deck "* search test
VDD vdd 0 3.3
VX x 0 1.8
BTRIP trip 0 V = v(x) > $threshold ? 3.3 : 0
RTRIP trip 0 1k
.control
[riot::decision::search "alter vx dc = \$mid\n" 1.784 1.816 0.032 5 "tran 1n 10n" 9n trip]echo \"found = \$found\"
echo \"bracketed = \$bracketed\"
echo \"window = \$edge_low \$edge_high\"
.endc
.end
"
    riot::write_files [dict create [file join $folder search.sp] $deck]
    set output [exec ngspice -b [file join $folder search.sp] 2>@1]
    regexp -line {^found = (\S+)} $output -> found
    regexp -line {^bracketed = (\S+)} $output -> bracketed
    regexp -line {^window = (\S+) (\S+)} $output -> low high
    return [list [format %.4f $found] $bracketed [format %.3f $low] [format %.3f $high]]
}

test search-inside {a threshold inside the first window is found to 1 mV} -body {
    search_run 1.8003
} -result {1.8005 1 1.784 1.816}

test search-lowest-millivolt {a threshold between the window's end and the last step is searched again and found} -body {
    list [search_run 1.7843] [search_run 1.8157]
} -result {{1.7845 1 1.657 1.785} {1.8155 1 1.815 1.943}}

test search-past-either-end {a threshold past either end is found in the extension} -body {
    list [search_run 1.7702] [search_run 1.8298]
} -result {{1.7705 1 1.657 1.785} {1.8295 1 1.815 1.943}}

test search-never-brackets {a threshold beyond the extension at either end is not bracketed} -body {
    list [lindex [search_run 1.6000] 1] [lindex [search_run 1.9600] 1]
} -result {0 0}

# The guard of a bench transient in ngspice: a run that ends before its read instant (here one
# that stops at 5 ns, standing in for a stopped transient) writes a stopped row and quits
# before the next line; one that reaches it goes on.
proc guarded_run {run} {
    set folder [scratch]
    set csv [file join $folder out.csv]
    set deck "* guard test
VX x 0 1
RX x 0 1k
.control
echo start > $csv
[riot::decision::guarded $run 9n $csv]
echo after >> $csv
.endc
.end
"
    riot::write_files [dict create [file join $folder guard.sp] $deck]
    exec ngspice -b [file join $folder guard.sp] 2>@1
    set channel [open $csv]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    return [regsub -all {stopped,\S+} $rows stopped]
}

test guarded-stop {a transient that ends before its read instant writes stopped and quits; one that reaches it goes on} -body {
    list [guarded_run "tran 1n 5n"] [guarded_run "tran 1n 10n"]
} -result {{start stopped} {start after}}

test search-no-redirect {the deck's bisection compares with gt, since > redirects in ngspice's control language} -body {
    set text [riot::decision::search "alter vx dc = \$mid\n" 1.7 1.9 0.2 4 "tran 80n 9.35u" 9.3u trip]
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
# the figures as CACE reads them

# figures script with --cace into a scratch file: {exit-code output data}
proc cace_figures {kind name args} {
    global root cases
    set data [file join [scratch] out.data]
    set code [catch {exec tclsh [file join $root benches decision_figures.tcl] $kind [file join $cases $name] \
        --cace $data {*}$args 2>@1} output]
    set text [expr {[file exists $data] ? [string trim [riot::read_file $data]] : "none"}]
    return [list $code $text]
}

test cace-data {the figures named go, as printed and times their factor, on one line in the order given} -body {
    list [cace_figures offset offset_met.csv offset_mv 0.001 mem_offset_mv 0.001] \
        [cace_figures offset offset_met.csv mem_offset_mv 1 offset_mv 1] [cace_figures peakmem peakmem_two_errors.csv errors 1]
} -result {{0 {0.0265 -0.0055}} {0 {-5.5 26.5}} {0 2}}

test cace-data-bad {no file for a figure the bench does not print, a factor that is no number, a missing factor} -body {
    list [lindex [cace_figures offset offset_met.csv thr_shift_mv 0.001] 1] [lindex [cace_figures offset offset_met.csv offset_mv x] 1] \
        [lindex [cace_figures offset offset_met.csv offset_mv 0.001 mem_offset_mv] 1]
} -result {none none none}

test cace-data-failed-run {a run whose figures fail writes no file for CACE} -body {
    lassign [cace_figures offset offset_stopped.csv offset_mv 0.001] code text
    list $code $text
} -result {1 none}

foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
