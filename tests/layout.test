# The decision layout script on sizes it cannot draw: each must end in an error naming the cause.
source [file join [file dirname [info script]] common.tcl]

# decision's sizes as Riot builds its devices, from the specification's sizes and a pair of
# 8.5 x 2 um in three fingers, without the simulations of riot size
proc decision_sizes {} {
    global root
    set spec [riot::size::read_spec [file join $root specs tuner.tcl]]
    set decision [dict get $spec decision]
    set follower [dict get $decision follower]
    set sizes [dict create follower [list [dict get $follower length] 6.68 [dict get $follower replica_width] \
        [dict get $follower peak_width]] pair {8.5 2 3} \
        switch [dict get $decision switch] reset [dict get $decision reset] logic [dict get $decision logic] \
        decide_inverter [dict get $decision decide_inverter] \
        tail [dict get $decision latch tail] cross_p [dict get $decision latch cross_p] \
        cross_n [dict get $decision latch cross_n] latch_reset [dict get $decision latch reset] \
        latch_load [dict get $decision latch load]]
    dict set sizes devices [riot::decision::devices $sizes]
    dict set sizes caps {sample {30 22.1} keep {30 42.1}}
    dict set sizes capacitors [riot::decision::capacitors]
    return [dict create decision $sizes]
}

# decision's layout script on those sizes after a change to its device rows: its output
proc decision_layout {change} {
    global root
    set dir [scratch]
    set sizes [decision_sizes]
    set cell [dict get $sizes decision]
    set devices [dict get $cell devices]
    eval $change
    dict set cell devices $devices
    dict set sizes decision $cell
    set channel [open [file join $dir sizes.tcl] w]
    puts $channel [list set sizes $sizes]
    close $channel
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    catch {exec sh -c {cd "$1" && RIOT_SIZES="$2" RIOT_LAYOUT="$3" magic -dnull -noconsole -rcfile "$4" layout/decision.tcl < /dev/null 2>&1} \
        layout $root [file join $dir sizes.tcl] [file join $dir out] $rc} output
    return $output
}

test layout-drawn {the sizes unchanged give a layout clean in Magic's rules} -body {
    set output [decision_layout {}]
    string match "*magic drc count 0*" $output
} -result 1

test layout-device-unplaced {a device that no band names fails} -body {
    set output [decision_layout {lappend devices {MXX sg13_hv_nmos {VSS VSS VSS VSS} 1 1 1}}]
    list [string match "*device MXX is in no band*" $output] [string match "*magic drc count*" $output]
} -result {1 0}

test layout-device-missing {a band's device missing from the sizes fails} -body {
    set output [decision_layout {set devices [lsearch -all -inline -not -index 0 $devices MTBNN]}]
    list [string match "*no device MTBNN in the sizes*" $output] [string match "*magic drc count*" $output]
} -result {1 0}

test layout-strip-broken {a strip whose neighbours share no column fails} -body {
    set output [decision_layout {
        set i [lsearch -index 0 $devices MTZ2]
        lset devices $i 2 {MTQQ DECB MTRR VSS}
    }]
    list [string match "*shares no net with the column*" $output] [string match "*magic drc count*" $output]
} -result {1 0}

foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
