# The scripts behind make crossings, run with a stand-in signoff, and the mismatch study's netlists.
source [file join [file dirname [info script]] common.tcl]

proc crossings_with {config script} {
    global root
    set dir [scratch]
    file mkdir [file join $dir signoff] [file join $dir bin]
    set channel [open [file join $dir signoff crossing_corners.toml] w]
    puts -nonewline $channel $config
    close $channel
    set channel [open [file join $dir bin signoff] w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes [file join $dir bin signoff] -permissions 0755
    set code [catch {exec sh -c {cd "$1" && PATH="$1/bin:$PATH" bash "$2"} crossings $dir \
        [file join $root benches crossings.sh] 2>@1} output]
    return [list $code $output]
}

set two_corners "\[\[corner\]\]\nname = \"ss_cold\"\nprocess = \"ss\"\n\n\[\[corner\]\]\nname = \"ff_hot\"\nprocess = \"ff\"\n"

test crossings-met {rows met at every crossing pass and are listed by corner} -body {
    lassign [crossings_with $two_corners {echo "row rin, met: 250 kOhm"}] code output
    list $code [regexp -all {(ss_cold|ff_hot): row rin, met} $output]
} -result {0 4}

test crossings-missed {a row missed at one crossing fails} -body {
    lassign [crossings_with $two_corners {case "$*" in *ff_hot*) echo "row rin, missed: 190 kOhm";; *) echo "row rin, met: 250 kOhm";; esac}] code output
    list $code [string match "*ff_hot: row rin, missed*" $output]
} -result {1 1}

test crossings-sim-fails {a signoff sim that fails fails the crossings} -body {
    lassign [crossings_with $two_corners {echo "SIGNOFF ERROR"; exit 2}] code output
    list $code [string match "*signoff sim failed for negres at ss_cold*" $output]
} -result {1 1}

test crossings-no-corner {a configuration without corners fails} -body {
    lassign [crossings_with "include = \[\"signoff/tuner.toml\"\]\n" {echo "row rin, met"}] code output
    list $code [string match "*no corner*" $output]
} -result {1 1}

# the mismatch study's netlists

set argv0 tests
source [file join $root benches mismatch_study.tcl]

test study-netlist {instances outside the group lose their mismatch; the group and other lines keep theirs} -body {
    netlist_for "* title\n.subckt negres LA LB\nXM1_1 a b c d sg13_hv_pmos w=1u\nXMV_1 e f g h sg13_hv_pmos w=1u\n.ends" {^XM[12]_}
} -result "* title\n.subckt negres LA LB\nXM1_1 a b c d sg13_hv_pmos w=1u\nXMV_1 e f g h sg13_hv_pmos w=1u mm_ok=0\n.ends"

test study-groups {every instance of negres falls in exactly one group of the study besides all} -body {
    set misses {}
    foreach line [split [riot::read_file [file join $root spice negres.spice]] \n] {
        if {![regexp {^X\S+} $line name]} {
            continue
        }
        set found [lmap {group pattern} [dict remove $groups all] {expr {[regexp $pattern $name] ? $group : [continue]}}]
        if {[llength $found] != 1} {
            lappend misses "$name: $found"
        }
    }
    set misses
} -result {}

foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
