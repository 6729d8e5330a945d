# Writes the sequence figures' test cases, a folder each, beside this file:
#   tclsh tests/cases/sequence/make_cases.tcl
set here [file dirname [file normalize [info script]]]
set period 8e-6
set edge 10e-9
set vdd 3.3
set columns {time clkx start por clear reset track decide done miss code0 code1 code2 it0 it1 it2}

# A run is a dict of signals, each its level at 0 and the instants it toggles, in tank periods.
# Every edge takes 10 ns and is sampled at its start, middle and end.
proc level_at {time initial toggles} {
    global period edge vdd
    set level $initial
    foreach toggle $toggles {
        set middle [expr {$toggle * $period}]
        if {$time >= $middle + $edge / 2} {
            set level [expr {!$level}]
        } elseif {$time > $middle - $edge / 2} {
            set share [expr {($time - $middle + $edge / 2) / $edge}]
            return [expr {$vdd * ($level + (1 - 2 * $level) * $share)}]
        } else {
            break
        }
    }
    return [expr {$vdd * $level}]
}

# frames from counts k: RESET from mid-L0 to mid-L1, TRACK from L2 to L5, DECIDE from mid-L6
# to mid-L7
proc frames {kind counts} {
    set offsets {reset {0.5 1.5} track {2 6} decide {6.5 7.5}}
    set toggles {}
    foreach k $counts {
        foreach offset [dict get $offsets $kind] {
            lappend toggles [expr {$k + $offset}]
        }
    }
    return $toggles
}

# Two patterns of two frames each. The first ends with code 5, weight 1 and DONE, CLEAR then
# starts the second, which ends with code 2, weight 2, DONE and MISS. The run ends at 36.75
# periods, after 36 CLKX rising edges.
set end 36.75
set clkx {}
for {set k 1} {$k <= 36} {incr k} {
    lappend clkx $k [expr {$k + 0.5}]
}
set clean [dict create \
    clkx [list 0 $clkx] \
    start {0 {0.5 17.75 18.5}} \
    por {1 {0.25}} \
    clear {1 {0.25 18 18.25}} \
    reset [list 0 [frames reset {1 9 19 27}]] \
    track [list 0 [frames track {1 9 19 27}]] \
    decide [list 0 [frames decide {1 9 19 27}]] \
    done {0 {16.6 18.1 34.6}} \
    miss {0 {34.6}} \
    code0 {0 {8.6 18.1}} \
    code1 {0 {26.6}} \
    code2 {0 {16.6 18.1}} \
    it0 {0 {8.6 18.1}} \
    it1 {0 {34.6}} \
    it2 {0 {}}]

proc seconds {periods} {
    global period
    return [format %.6e [expr {$periods * $period}]]
}

proc plan {{first {5 1 1 0}} {second {2 2 1 1}}} {
    global end
    return [list vdd,3.3 \
        expect,first,0,[seconds 17.5],[join $first ,] \
        hold,first_idle,[seconds 16.75],[seconds 17.75] \
        expect,second,[seconds 18],[seconds 35],[join $second ,] \
        hold,second_idle,[seconds 35],[seconds $end] \
        end]
}

# the waveforms as wrdata writes them, in the order and spelling of the header given
proc write_dat {folder run {header {}}} {
    global columns edge period end
    if {$header eq ""} {
        set header [lmap name $columns {expr {$name eq "time" ? "time" : "v($name)"}}]
    }
    set times [list 0 [expr {$end * $period}]]
    dict for {name signal} $run {
        foreach toggle [lindex $signal 1] {
            foreach offset {-0.5 0 0.5} {
                lappend times [expr {$toggle * $period + $offset * $edge}]
            }
        }
    }
    set lines [list " [join $header "  "]"]
    foreach time [lsort -real -unique $times] {
        set row {}
        foreach name $header {
            set name [string map {v( "" ) ""} [string tolower $name]]
            if {$name eq "time"} {
                lappend row [format %.10e $time]
            } else {
                lappend row [format %.6e [level_at $time {*}[dict get $run $name]]]
            }
        }
        lappend lines " [join $row "  "]"
    }
    set channel [open [file join $folder sequence.dat] w]
    puts $channel [join $lines \n]
    close $channel
}

proc write_case {name run lines {header {}}} {
    global here
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder sequence.csv] w]
    puts $channel "# made by tests/cases/sequence/make_cases.tcl, as was sequence.dat beside it"
    puts $channel [join $lines \n]
    close $channel
    if {$run ne ""} {
        write_dat $folder $run $header
    }
}

write_case clean $clean [plan]

# DECIDE of the first frame falls a quarter period after the next RESET rises, with the
# columns in another order and spelled in capitals
set run $clean
dict set run decide [list 0 [lreplace [frames decide {1 9 19 27}] 1 1 9.75]]
write_case overlap $run [plan] {V(RESET) TIME V(TRACK) V(DECIDE) V(CLKX) V(START) V(POR) V(CLEAR) V(DONE) V(MISS)
    V(IT2) V(IT1) V(IT0) V(CODE2) V(CODE1) V(CODE0)}

# a 50 ns TRACK pulse while the frame is idle, and a 50 ns dip in a TRACK pulse
set run $clean
dict set run track [list 0 [lsort -real [concat [frames track {1 9 19 27}] 17 17.00625]]]
write_case glitch $run [plan]
set run $clean
dict set run track [list 0 [lsort -real [concat [frames track {1 9 19 27}] 5 5.00625]]]
write_case dip $run [plan]

write_case code_first $clean [plan {4 1 1 0}]
write_case code_last $clean [plan {5 1 1 0} {3 2 1 1}]

# IT2 rises in the last hold
set run $clean
dict set run it2 {0 {36}}
write_case hold $run [plan]

set run $clean
dict set run track [list 0 [lreplace [frames track {1 9 19 27}] 3 3 14]]
write_case track_short $run [plan]

# the second frame without its RESET, and a restart that cuts the third frame after TRACK
set run $clean
dict set run reset [list 0 [frames reset {1 19 27}]]
write_case order $run [plan]
set run $clean
dict set run clear {1 {0.25 18 18.25 25.25 25.5}}
dict set run decide [list 0 [frames decide {1 9 27}]]
write_case restart $run [plan]

# DONE never rises in the second pattern
set run $clean
dict set run done {0 {16.6 18.1}}
write_case no_done $run [plan]

set lines [plan]
lset lines 1 [string map {e-04 x-04} [lindex $lines 1]]
write_case garbled $clean $lines
write_case no_end $clean [lrange [plan] 0 end-1]
write_case stopped $clean [linsert [lrange [plan] 0 end-1] end stopped,[seconds 20.3]]
write_case no_column $clean [plan] [lsearch -all -inline -not -exact \
    [lmap name $columns {expr {$name eq "time" ? "time" : "v($name)"}}] v(miss)]
write_case no_dat "" [plan]
