# The sequence bench's figures.
source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases sequence]

# figures script on a case folder: {exit-code output}
proc figures {name} {
    global root cases
    set code [catch {exec tclsh [file join $root benches sequence_figures.tcl] [file join $cases $name] 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "none"
    }
    return $value
}

proc counts {name} {
    lassign [figures $name] code output
    list $code [figure $output errors] [figure $output cycles]
}

test clean {two patterns with their frames in order have no errors over 36 tank cycles} -body {
    counts clean
} -result {0 0 36}

test overlap {DECIDE high a quarter period into the next RESET is one error, with the columns in another order and case} -body {
    counts overlap
} -result {0 1 36}

test glitch-once {a 50 ns TRACK pulse is one error, a glitch, and is left out of the frame's order and TRACK's width} -body {
    lassign [figures glitch] code output
    list $code [figure $output errors] [regexp -line {^# 1\.3600e-04 s, pattern first: glitch on TRACK} $output]
} -result {0 1 1}

test dip-once {a 50 ns dip in a TRACK pulse is one error, a glitch, and the pulse around it counts as one} -body {
    counts dip
} -result {0 1 36}

test wrong-code {a wrong final code in the first pattern and in the last are one error each} -body {
    list [counts code_first] [counts code_last]
} -result {{0 1 36} {0 1 36}}

test hold-change {IT2 rising in a hold after DONE is one error} -body {
    lassign [figures hold] code output
    list $code [figure $output errors] [regexp -line {IT2 changes in hold second_idle$} $output]
} -result {0 1 1}

test track-short {a TRACK pulse of three periods is one error} -body {
    counts track_short
} -result {0 1 36}

test order {a frame without its RESET is one error, and the frame after it is in order} -body {
    counts order
} -result {0 1 36}

test restart {a CLEAR that cuts a frame after TRACK makes a RESET the next pulse} -body {
    counts restart
} -result {0 0 36}

test no-done {a pattern whose DONE never rises fails and names the pattern} -body {
    lassign [figures no_done] code output
    list $code [string match "*pattern second never ended*" $output] [figure $output errors]
} -result {1 1 none}

test bad-inputs {a garbled csv row, no end row, a stopped transient, no v(miss) column and no sequence.dat fail} -body {
    lmap name {garbled no_end stopped no_column no_dat} {lindex [figures $name] 0}
} -result {1 1 1 1 1}

# the clean case with its csv and dat text edited, in a scratch folder: exit code
proc edited {csv_map {dat_map {}}} {
    global root cases
    set folder [scratch]
    foreach {name map} [list sequence.csv $csv_map sequence.dat $dat_map] {
        riot::write_files [dict create [file join $folder $name] \
            [string map $map [riot::read_file [file join $cases clean $name]]]]
    }
    return [catch {exec tclsh [file join $root benches sequence_figures.tcl] $folder 2>@1}]
}

test bad-rows {an unknown row, a wrong field count, a second vdd, a code of 8, a pattern past the data, no pattern and a time running back fail} -body {
    list [edited {end\n skew,1\nend\n}] [edited {,1.420000e-04 ""}] [edited {vdd,3.3 vdd,3.3\nvdd,3.3}] \
        [edited {1.400000e-04,5 1.400000e-04,8}] [edited {2.800000e-04,2,2 2.950000e-04,2,2}] \
        [edited {expect,first,0,1.400000e-04,5,1,1,0\n "" expect,second,1.440000e-04,2.800000e-04,2,2,1,1\n ""}] \
        [edited {} {"\n 2.9400000000e-04" "\n 1.0000000000e-06"}]
} -result {1 1 1 1 1 1 1}

test signoff-dir {without a folder the files are read in $SIGNOFF_DIR, or else in the working folder} -body {
    set script [file join $root benches sequence_figures.tcl]
    set inside [exec env SIGNOFF_DIR=[file join $cases overlap] tclsh $script 2>@1]
    set here [exec sh -c {cd "$1" && env -u SIGNOFF_DIR tclsh "$2"} figures [file join $cases track_short] $script 2>@1]
    list [figure $inside errors] [string match "*TRACK lasts 3.00 periods*" $here]
} -result {1 1}

foreach dir $scratches {
    file delete -force $dir
}
# the decks' expected answers

test expected-code {the first of two equal peaks is kept, whichever end of the sweep holds the larger one} -body {
    list [riot::sequence::expected_code {1 2 9 3 4 5 9 1}] [riot::sequence::expected_code {9 1 1 1 1 1 1 2}] \
        [riot::sequence::expected_code {1 1 1 1 1 1 1 9}]
} -result {{2 {0 1 2}} {0 0} {7 {0 7}}}

test expected-weight {each weight step and none, and an unknown step fails} -body {
    set result [lmap trip {0 1 2 none} {riot::sequence::expected_weight $trip}]
    lappend result [catch {riot::sequence::expected_weight 3} message] $message
} -result {{1 0 9} {3 0 10} {7 0 11} {7 1 11} 1 {internal: no weight step 3}}

test deck-plan {a deck: DONE looked for three counts after START plus two counts and eight a dwell, START falling two counts later} -body {
    set line [riot::sequence::timeline {start_in_hold 0 tests 0 patterns {best4_trip0}} 8]
    list [dict get $line start] [lindex [dict get $line rows] 0]
} -result {{66 145} {expect best4_trip0 66 143 4 1 1 0}}

cleanupTests
file delete -force [::tcltest::temporaryDirectory]
