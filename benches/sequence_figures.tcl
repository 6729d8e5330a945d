#!/usr/bin/env tclsh
# Errors and tank cycles of the sequence bench's run.

set columns {time v(clkx) v(start) v(por) v(clear) v(reset) v(track) v(decide) v(done) v(miss)
    v(code0) v(code1) v(code2) v(it0) v(it1) v(it2)}
set outputs {code0 code1 code2 it0 it1 it2 done miss}
set frame {reset track decide}
set decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc fail {message} {
    puts stderr "sequence_figures: $message"
    exit 1
}

# Numbers must be plain decimals, because Tcl also takes NaN, Inf and hex as doubles.
proc number {value what} {
    global decimal
    if {![regexp "^$decimal\$" $value]} {
        fail "$what is not a number: '$value'"
    }
    return $value
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# csv rows

proc read_rows {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            lappend rows [split [string trim $line] ,]
        }
    }
    return $rows
}

proc read_plan {path} {
    set rows [read_rows $path]
    foreach row $rows {
        if {[lindex $row 0] eq "stopped"} {
            fail "the transient stopped at [lindex $row 1] s"
        }
    }
    set found [lsearch -all -index 0 $rows end]
    if {$found ne [list [expr {[llength $rows] - 1}]] || [llength [lindex $rows end]] != 1} {
        fail "[llength $found] rows 'end' in $path, expected one alone at the end: the run did not finish"
    }

    set fields {vdd 2 expect 8 hold 4}
    set plan [dict create vdd {} expect {} hold {}]
    foreach row [lrange $rows 0 end-1] {
        set kind [lindex $row 0]
        if {![dict exists $fields $kind] || [llength $row] != [dict get $fields $kind]} {
            fail "garbled row '[join $row ,]'"
        }
        switch $kind {
            vdd {
                dict lappend plan vdd [number [lindex $row 1] "vdd of '[join $row ,]'"]
            }
            expect {
                lassign $row kind name start end code it done miss
                check_interval $row
                foreach value [list $code $it] {
                    if {![string is integer -strict $value] || $value < 0 || $value > 7} {
                        fail "garbled row '[join $row ,]'"
                    }
                }
                if {$done ni {0 1} || $miss ni {0 1}} {
                    fail "garbled row '[join $row ,]'"
                }
                dict lappend plan expect [lrange $row 1 end]
            }
            hold {
                check_interval $row
                dict lappend plan hold [lrange $row 1 end]
            }
        }
    }

    if {[llength [dict get $plan vdd]] != 1} {
        fail "[llength [dict get $plan vdd]] rows 'vdd' in $path, expected one"
    }
    if {[dict get $plan vdd] <= 0} {
        fail "vdd [dict get $plan vdd] V is not positive"
    }
    if {[llength [dict get $plan expect]] == 0} {
        fail "no pattern in $path"
    }
    return $plan
}

proc check_interval {row} {
    lassign $row kind name start end
    if {$name eq ""} {
        fail "garbled row '[join $row ,]'"
    }
    number $start "start of '[join $row ,]'"
    number $end "end of '[join $row ,]'"
    if {$start >= $end} {
        fail "'[join $row ,]' ends before it starts"
    }
}

# waveforms

# The columns by name as lists, each from a header spelled as wrdata writes it.
proc read_data {path} {
    global columns decimal
    set lines [split [read_text $path] \n]
    set header [string tolower [lindex $lines 0]]
    if {[catch {llength $header} width]} {
        fail "garbled header in $path"
    }
    set indices {}
    foreach name $columns {
        set found [lsearch -all -exact $header $name]
        if {[llength $found] != 1} {
            fail "[llength $found] columns '$name' in $path, expected one"
        }
        lappend indices [lindex $found 0]
    }

    set pattern "^\\s*(?:$decimal\\s+)*$decimal\\s*\$"
    set rows {}
    set k 1
    foreach line [lrange $lines 1 end] {
        incr k
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $pattern $line] || [llength $line] != $width} {
            fail "garbled line $k of $path"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "fewer than two rows in $path"
    }

    set data {}
    foreach name $columns index $indices {
        dict set data [string map {v( "" ) ""} $name] [lmap row $rows {lindex $row $index}]
    }
    set previous -Inf
    foreach time [dict get $data time] {
        if {$time < $previous} {
            fail "time runs back at $time s in $path"
        }
        set previous $time
    }
    return $data
}

# A signal's level at the first sample and its crossings of the threshold as a flat list of
# time and direction (1 rising), each time interpolated between the two samples around it.
proc crossings {times values threshold} {
    set edges {}
    set initial [expr {[lindex $values 0] > $threshold}]
    set level $initial
    foreach time $times value $values {
        set high [expr {$value > $threshold}]
        if {$high != $level} {
            lappend edges [expr {$last_time + ($threshold - $last_value) * ($time - $last_time) / ($value - $last_value)}] $high
            set level $high
        }
        set last_time $time
        set last_value $value
    }
    return [list $initial $edges]
}

proc sample {times values time} {
    set i [lsearch -sorted -real -bisect $times $time]
    if {$i < 0 || $i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    lassign [lrange $times $i [expr {$i + 1}]] t0 t1
    lassign [lrange $values $i [expr {$i + 1}]] v0 v1
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# The intervals of one level of a signal as {level start end whole}. The first and the last
# are cut by the data's ends and are not whole.
proc intervals {signal first last} {
    lassign $signal level edges
    set result {}
    set start $first
    set whole 0
    foreach {time rising} $edges {
        lappend result [list $level $start $time $whole]
        set level $rising
        set start $time
        set whole 1
    }
    lappend result [list $level $start $last 0]
    return $result
}

# The high pulses of one signal as {start end whole}, without its glitches: a short low gap
# joins the pulses around it and a short high pulse is left out.
proc pulses {intervals shortest} {
    set result {}
    set gap 0
    foreach interval $intervals {
        lassign $interval level start end whole
        if {!$level} {
            set gap [expr {$whole && $end - $start < $shortest}]
        } elseif {$gap && [llength $result]} {
            lset result end 1 $end
            lset result end 2 [expr {[lindex $result end 2] && $whole}]
        } else {
            lappend result [list $start $end $whole]
        }
    }
    return [lmap pulse $result {
        lassign $pulse start end whole
        if {$whole && $end - $start < $shortest} {
            continue
        }
        set pulse
    }]
}

# errors

set errors 0
proc fault {time what} {
    global errors
    incr errors
    puts [format "# %.4e s, %s: %s" $time [pattern_at $time] $what]
}

proc pattern_at {time} {
    global plan
    foreach pattern [dict get $plan expect] {
        lassign $pattern name start end
        if {$time >= $start && $time <= $end} {
            return "pattern $name"
        }
    }
    return "between patterns"
}

proc check_patterns {data signals threshold} {
    global plan outputs
    set times [dict get $data time]
    set first [lindex $times 0]
    set last [lindex $times end]
    foreach pattern [dict get $plan expect] {
        lassign $pattern name start end code it done miss
        if {$start < $first || $end > $last} {
            fail "pattern $name, $start to $end s, lies outside the data, $first to $last s"
        }
        if {$done} {
            set rose 0
            foreach {time rising} [lindex [dict get $signals done] 1] {
                if {$rising && $time > $start && $time <= $end} {
                    set rose 1
                }
            }
            if {!$rose} {
                fail "pattern $name never ended: DONE does not rise between $start and $end s"
            }
        }
        set level {}
        foreach output $outputs {
            dict set level $output [expr {[sample $times [dict get $data $output] $end] > $threshold}]
        }
        set found(code) [expr {[dict get $level code0] + 2 * [dict get $level code1] + 4 * [dict get $level code2]}]
        set found(it) [expr {[dict get $level it0] + 2 * [dict get $level it1] + 4 * [dict get $level it2]}]
        set found(done) [dict get $level done]
        set found(miss) [dict get $level miss]
        foreach {what wanted} [list code $code it $it done $done miss $miss] {
            if {$found($what) != $wanted} {
                fault $end "[string toupper $what] is $found($what), expected $wanted"
            }
        }
    }
}

proc check_holds {data signals} {
    global plan outputs
    set times [dict get $data time]
    foreach hold [dict get $plan hold] {
        lassign $hold name start end
        if {$start < [lindex $times 0] || $end > [lindex $times end]} {
            fail "hold $name, $start to $end s, lies outside the data"
        }
        foreach output $outputs {
            foreach {time rising} [lindex [dict get $signals $output] 1] {
                if {$time > $start && $time <= $end} {
                    fault $time "[string toupper $output] changes in hold $name"
                }
            }
        }
    }
}

proc check_glitches {signals first last period} {
    global frame
    foreach name $frame {
        foreach interval [intervals [dict get $signals $name] $first $last] {
            lassign $interval level start end whole
            if {$whole && $end - $start < 0.9 * $period} {
                fault $start [format "glitch on %s, %s for %.3g s" [string toupper $name] \
                    [expr {$level ? "high" : "low"}] [expr {$end - $start}]]
            }
        }
    }
}

# Falls sort ahead of rises at the same instant, so a hand-over at one time is no overlap.
proc check_overlaps {signals first} {
    global frame
    set events {}
    set high {}
    foreach name $frame {
        lassign [dict get $signals $name] initial edges
        if {$initial} {
            lappend high $name
        }
        foreach {time rising} $edges {
            lappend events [list $time $rising $name]
        }
    }
    set events [lsort -real -index 0 [lsort -integer -index 1 $events]]
    if {[llength $high] > 1} {
        fault $first "[join [lmap name $high {string toupper $name}] " and "] high together"
    }
    foreach event $events {
        lassign $event time rising name
        set before [llength $high]
        if {$rising} {
            lappend high $name
        } else {
            set high [lsearch -all -inline -not -exact $high $name]
        }
        if {$before < 2 && [llength $high] >= 2} {
            fault $time "[join [lmap name $high {string toupper $name}] " and "] high together"
        }
    }
}

# A restart may cut a frame short. The pulse after a CLEAR must be a RESET.
proc check_order {signals pulses first} {
    global frame
    set events {}
    lassign [dict get $signals clear] initial edges
    if {$initial} {
        lappend events [list $first 0 clear]
    }
    foreach {time rising} $edges {
        if {$rising} {
            lappend events [list $time 0 clear]
        }
    }
    foreach name $frame {
        foreach pulse [dict get $pulses $name] {
            lappend events [list [lindex $pulse 0] 1 $name]
        }
    }
    set events [lsort -real -index 0 [lsort -integer -index 1 $events]]
    set next {reset track track decide decide reset}
    set expected reset
    foreach event $events {
        lassign $event time rank name
        if {$name eq "clear"} {
            set expected reset
            continue
        }
        if {$name ne $expected} {
            fault $time "[string toupper $name] where [string toupper $expected] belongs"
        }
        set expected [dict get $next $name]
    }
}

proc check_track {pulses period} {
    foreach pulse [dict get $pulses track] {
        lassign $pulse start end whole
        set width [expr {($end - $start) / $period}]
        if {$whole && abs($width - 4) > 0.5} {
            fault $start [format "TRACK lasts %.2f periods, expected 4" $width]
        }
    }
}

# run

if {[llength $argv] > 1} {
    fail "usage: sequence_figures.tcl ?FOLDER?"
}
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder .
}
set plan [read_plan [file join $folder sequence.csv]]
set data [read_data [file join $folder sequence.dat]]

set threshold [expr {[dict get $plan vdd] / 2.0}]
set times [dict get $data time]
set first [lindex $times 0]
set last [lindex $times end]
set signals {}
foreach name [concat clkx clear $frame $outputs] {
    dict set signals $name [crossings $times [dict get $data $name] $threshold]
}

set rises {}
foreach {time rising} [lindex [dict get $signals clkx] 1] {
    if {$rising} {
        lappend rises $time
    }
}
if {[llength $rises] < 2} {
    fail "[llength $rises] CLKX rising edges, too few for a tank period"
}
set spacings {}
foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
    lappend spacings [expr {$later - $earlier}]
}
set spacings [lsort -real $spacings]
set middle [expr {[llength $spacings] / 2}]
if {[llength $spacings] % 2} {
    set period [lindex $spacings $middle]
} else {
    set period [expr {([lindex $spacings $middle-1] + [lindex $spacings $middle]) / 2.0}]
}

set pulses {}
foreach name $frame {
    dict set pulses $name [pulses [intervals [dict get $signals $name] $first $last] [expr {0.9 * $period}]]
}

check_patterns $data $signals $threshold
check_holds $data $signals
check_glitches $signals $first $last $period
check_overlaps $signals $first
check_order $signals $pulses $first
check_track $pulses $period

puts "errors = $errors"
puts "cycles = [llength $rises]"
