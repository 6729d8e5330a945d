#!/usr/bin/env tclsh
# Figures of the decision benches from the CSV files their decks write:
#   tclsh benches/decision_figures.tcl ripple|offset|peakmem ?FILE? ?--cace DATA NAME FACTOR ...?
# Without FILE the deck's file is read in $SIGNOFF_DIR, or else in the working folder. Each
# figure is printed as "name = value". With --cace the figures NAME go, as printed and times
# FACTOR (to CACE's base unit), space-separated on one line to the file DATA that CACE reads.

proc fail {message} {
    puts stderr "decision_figures: $message"
    exit 1
}

# A figure printed as "name = value" and kept, as printed, for --cace.
set printed {}
proc figure {name pattern value} {
    global printed
    set text [format $pattern $value]
    puts "$name = $text"
    dict set printed $name $text
}

proc number {value what} {
    if {![string is double -strict $value]} {
        fail "$what is not a number: '$value'"
    }
    return $value
}

# Rows of a CSV file as lists, blank lines and # comments left out.
proc read_rows {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend rows [split [string trim $line] ,]
        }
    }
    return $rows
}

# The one value of a keyed row such as "vtgt,1.8".
proc single {rows key} {
    set found [lsearch -all -inline -index 0 $rows $key]
    if {[llength $found] != 1} {
        fail "[llength $found] rows '$key', expected one"
    }
    return [number [lindex $found 0 1] $key]
}

# A threshold row's value. Its search must have simulated both ends of its final bracket, one
# below the threshold and one above, and the value must lie inside its last window.
proc threshold {row} {
    if {[llength $row] != 6 && [llength $row] != 5} {
        fail "garbled row '[join $row ,]'"
    }
    lassign [lrange $row end-3 end] value low high bracketed
    set value [number $value "threshold of '[join $row ,]'"]
    set low [number $low "window of '[join $row ,]'"]
    set high [number $high "window of '[join $row ,]'"]
    if {$bracketed ni {0 1}} {
        fail "garbled row '[join $row ,]'"
    }
    if {!$bracketed} {
        fail "threshold of '[lindex $row 0]' was not bracketed in its window $low..$high V"
    }
    if {$value <= $low || $value >= $high} {
        fail "threshold $value V of '[lindex $row 0]' lies outside its window $low..$high V"
    }
    return $value
}

# The rows of a bench's run without its closing end row, which must be there once, after every
# other row: a run that ngspice left before it wrote it did not finish. A stopped row, written
# when a transient stopped before the instant its bench reads, fails.
proc run_rows {rows} {
    foreach row $rows {
        if {[lindex $row 0] eq "stopped"} {
            fail "a transient stopped at [lindex $row 1] s"
        }
    }
    set found [lsearch -all -index 0 $rows end]
    if {$found ne [list [expr {[llength $rows] - 1}]] || [llength [lindex $rows end]] != 1} {
        fail "[llength $found] rows 'end', expected one alone at the end: the run did not finish"
    }
    return [lrange $rows 0 end-1]
}

# Largest |shift| from the quiet threshold, with its case; both signs count.
proc largest_shift {quiet cases} {
    set worst ""
    foreach {name delay value} $cases {
        set shift [expr {$value - $quiet}]
        if {$worst eq "" || abs($shift) > abs([lindex $worst 0])} {
            set worst [list $shift $name $delay]
        }
    }
    if {$worst eq ""} {
        fail "no thresholds with ripple"
    }
    return $worst
}

proc ripple {path} {
    set rows [run_rows [read_rows $path]]
    set vtgt [single $rows vtgt]
    set sense [lsearch -all -inline -index 0 $rows sense]
    if {[llength $sense] != 1 || [lrange [lindex $sense 0] 1 end] ne {0 1}} {
        fail "TRIP does not rise between the ends of the first window: [join [lindex $sense 0] ,]"
    }
    set counts {none 1 coarse 16 hold 17 decide 17 dwell 1 four 1}
    dict for {name count} $counts {
        set found [lsearch -all -index 0 $rows $name]
        if {[llength $found] != $count} {
            fail "[llength $found] thresholds '$name', expected $count"
        }
    }
    foreach row $rows {
        if {[lindex $row 0] ni {vtgt sense none coarse hold decide dwell four}} {
            fail "unknown row '[join $row ,]'"
        }
    }
    set quiet [threshold [lsearch -inline -index 0 $rows none]]
    set cases {}
    foreach row $rows {
        if {[lindex $row 0] in {coarse hold decide}} {
            lappend cases [lindex $row 0] [lindex $row 1] [threshold $row]
        }
    }
    lassign [largest_shift $quiet $cases] shift name delay
    set dwell [threshold [lsearch -inline -index 0 $rows dwell]]
    set four [threshold [lsearch -inline -index 0 $rows four]]
    figure thr_v %.4f $four
    figure thr_error_mv %.2f [expr {abs($four - $vtgt) * 1e3}]
    figure thr_shift_mv %.2f [expr {abs($shift) * 1e3}]
    figure droop_shift_mv %.2f [expr {($dwell - $quiet) * 1e3}]
    figure frame_shift_mv %.2f [expr {($four - $quiet) * 1e3}]
    puts "worst ripple case: $name, rising edge at $delay s, shift [format %+.2f [expr {$shift * 1e3}]] mV"
}

# The two offsets of one run in mV: {threshold memory}.
proc offsets {path} {
    set rows [run_rows [read_rows $path]]
    set vtgt [single $rows vtgt]
    set reference [single $rows reference]
    foreach key {threshold memory} {
        set found [lsearch -all -inline -index 0 $rows $key]
        if {[llength $found] != 1} {
            fail "[llength $found] rows '$key', expected one"
        }
        set value($key) [threshold [lindex $found 0]]
    }
    return [list [expr {($value(threshold) - $vtgt) * 1e3}] [expr {($value(memory) - $reference) * 1e3}]]
}

proc offset {path} {
    lassign [offsets $path] threshold memory
    figure offset_mv %.2f $threshold
    figure mem_offset_mv %.2f $memory
}

# The code the memory keeps: the last frame whose LOAD rose, or 0 when none did, since CLEAR
# leaves code 0 stored.
proc kept_code {frames} {
    set code 0
    foreach {frame peak load} $frames {
        if {$load} {
            set code $frame
        }
    }
    return $code
}

# Index of the largest peak; two equal largest peaks make the staircase ambiguous.
proc largest {frames} {
    set best ""
    set tie 0
    foreach {frame peak load} $frames {
        if {$best eq "" || $peak > [lindex $best 1]} {
            set best [list $frame $peak]
            set tie 0
        } elseif {$peak == [lindex $best 1]} {
            set tie 1
        }
    }
    if {$tie} {
        fail "two frames hold the largest peak [lindex $best 1]"
    }
    return [lindex $best 0]
}

proc peakmem {path} {
    set rows [run_rows [read_rows $path]]
    if {[lindex $rows 0] ne {staircase frame peak load}} {
        fail "no header in $path"
    }
    set staircases {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != 4} {
            fail "garbled row '[join $row ,]'"
        }
        lassign $row name frame peak load
        if {![string is integer -strict $frame] || $load ni {0 1}} {
            fail "garbled row '[join $row ,]'"
        }
        dict lappend staircases $name $frame [number $peak "peak of '[join $row ,]'"] $load
    }
    if {[dict size $staircases] == 0} {
        fail "no staircases in $path"
    }
    set errors 0
    dict for {name frames} $staircases {
        set k 0
        foreach {frame peak load} $frames {
            if {$frame != $k} {
                fail "staircase $name has frame $frame where $k belongs"
            }
            incr k
        }
        set kept [kept_code $frames]
        set best [largest $frames]
        if {$kept != $best} {
            incr errors
            puts "staircase $name keeps code $kept, its largest peak is at $best"
        }
    }
    figure errors %d $errors
}

# The figures NAME FACTOR ... as CACE reads them: one line, space-separated, in its base unit.
proc cace_data {path pairs} {
    global printed
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        fail "--cace needs a file and pairs of figure and factor"
    }
    set values {}
    foreach {name factor} $pairs {
        if {![dict exists $printed $name]} {
            fail "no figure $name to write for CACE"
        }
        lappend values [format %.6g [expr {[dict get $printed $name] * [number $factor "factor of $name"]}]]
    }
    set channel [open $path w]
    puts $channel [join $values " "]
    close $channel
}

# run as a script, not when sourced by benches/mc_long.tcl
if {[info exists argv0] && [file tail $argv0] eq "decision_figures.tcl"} {
    set command [lindex $argv 0]
    set defaults {ripple thresholds.csv offset offsets.csv peakmem loads.csv}
    set cace [lsearch -exact $argv --cace]
    set args [expr {$cace < 0 ? $argv : [lrange $argv 0 [expr {$cace - 1}]]}]
    if {![dict exists $defaults $command] || [llength $args] > 2 || ($cace >= 0 && [llength $argv] < $cace + 4)} {
        fail "usage: decision_figures.tcl ripple|offset|peakmem ?FILE? ?--cace DATA NAME FACTOR ...?"
    }
    if {[llength $args] == 2} {
        set path [lindex $args 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) [dict get $defaults $command]]
    } else {
        set path [dict get $defaults $command]
    }
    $command $path
    if {$cace >= 0} {
        cace_data [lindex $argv [expr {$cace + 1}]] [lrange $argv [expr {$cace + 2}] end]
    }
}
