# Magic layout of decision from build/riot/sizes.tcl, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/decision.tcl
# The devices stand in shared-diffusion bands under the four cap_cmim holds, mirrored about
# x = 0: hold A, the sampler and the left halves of both latches on the left, hold B, the
# replica and the right halves on the right, the latches' tails and the logic on the axis.

set sizes_file [expr {[info exists env(RIOT_SIZES)] ? $env(RIOT_SIZES) : "build/riot/sizes.tcl"}]
set out [expr {[info exists env(RIOT_LAYOUT)] ? $env(RIOT_LAYOUT) : "build/layout/decision"}]
set here [file dirname [file normalize [info script]]]
source $sizes_file
file mkdir $out
cd $out

set cell decision
set cell_sizes [dict get $sizes decision]
set pins {LA VTGT TRACK RESET DECIDE CLEAR TRIP LOAD VDD VSS}
# the holds and the latches' inner nodes, routed first, each in a halo that keeps other nets
# from running beside it: a femtofarad more on X than on Y moves the memory latch's threshold
# by some 3 mV
set quiet {HA HB HS HR MMX MMY MOP MON MTX MTY TOP TON}
set holds {HA HB HS HR}
# the clocks of the latches and holds go after the holds, their mirrored pins as a mirrored tree
set clocks {DECB TRACKB}

source [file join $here rows.tcl]

# devices by instance name, NAME_k where Riot repeats a group, as in the netlist
set devices {}
foreach row [dict get $cell_sizes devices] {
    lassign $row name model nets width length count
    for {set k 1} {$k <= $count} {incr k} {
        dict set devices [expr {$count == 1 ? $name : "${name}_$k"}] [list $model $nets $width $length]
    }
}

# Partners across the axis: hold A and B, sampler and replica, and the two halves of each latch.
proc mirror_device {name} {
    set instance ""
    regexp {^(.*)(_\d+)$} $name -> name instance
    foreach {pattern swap} {
        {^M([GPQFRK])A(.*)$} {M\1B\2} {^M([GPQFRK])B(.*)$} {M\1A\2}
        {^M([PQFR])S(.*)$} {M\1R\2} {^M([PQFR])R(.*)$} {M\1S\2}
        {^M([MT])([IPNC])2$} {M\1\21} {^M([MT])([IPNC])1$} {M\1\22}
        {^M([MT])([ZC])4$} {M\1\23} {^M([MT])([ZC])3$} {M\1\24}
        {^M([MT])Z2$} {M\1Z1} {^M([MT])Z1$} {M\1Z2}
        {^M([MT])BN([NP])$} {M\1BP\2} {^M([MT])BP([NP])$} {M\1BN\2}
    } {
        if {[regsub $pattern $name $swap partner]} {
            return $partner$instance
        }
    }
    fail "device $name has no partner across the axis"
}

# ---------------------------------------------------------------------------------------
# bands from the bottom: the threshold latch, the followers of all four holds next to the gap
# between the capacitors where the holds come down, the memory latch with the peak holds'
# switches, and the logic. Side strips are listed left to right for the left half (hold A,
# sampler, the latches' left halves); the right half is their mirror.

# The pair of each latch, one finger an instance of Riot's, in a strip of shared diffusion
proc pair_entry {name} {
    global devices
    set instances [lsort -dictionary [lmap instance [dict keys $devices] {
        expr {[regexp "^${name}(_\\d+)?\$" $instance] ? $instance : [continue]}
    }]]
    if {[llength $instances] == 0} {
        fail "no instance of $name in the sizes"
    }
    return $instances
}

set bands [list \
    [dict create kind n pads up spread 1 side {{MTBNN} {MTZ4 MTZ2 MTN2}} centre {
        {MOTN} {MTSN2 MTSN1 MTRN1 MTRN2 MTRN3}}] \
    [dict create kind p pads down lift 4 centre {{MTT*2}} side [list {MTBNP} {MTC4 MTC2} [pair_entry MTI2] {MTP2}]] \
    [dict create kind p pads up lift 4 spread 1 side {} centre {{MOTP} {MTSP1 MTSP2} {MTRP1 MTRP2 MTRP3}}] \
    [dict create kind n pads down lift 4 centre {} side {{MRS2 MRS1} {MFS} {MRA2 MRA1 MKA1 MKA2} {MFA*2}}] \
    [dict create kind n pads up lift 4 centre {} side {{MPS MQS} {MPA MQA1 MQA2} {MGAN1 MGAN2} {MMBNN} {MMZ4 MMZ2 MMN2}}] \
    [dict create kind p pads down lift 4 centre {{MMT*2}} side [list {MMBNP} {MMC4 MMC2} [pair_entry MMI2] {MMP2}]] \
    [dict create kind p pads up lift 4 spread 1 side {{MGAP1 MGAP2}} centre {
        {MITP MICP} {MIDP} {MOLP} {MLI1P MLI2P MLT2P MLT1P} {MLMAP MLMBP} {MMSP1 MMSP2} {MMRP1 MMRP2 MMRP3}}] \
    [dict create kind n pads down lift 4 spread 1 side {} centre {
        {MITN MICN} {MIDN} {MOLN} {MLI1N MLI2N MLT2N MLT1N} {MLMAN MLMBN} {MMSN2 MMSN1 MMRN1 MMRN2 MMRN3}}] \
]

set bands [rows::stack $bands]
foreach band $bands {
    set strips [dict get $band strips]
    set low [tcl::mathfunc::min {*}[lmap s $strips {dict get $s left}]]
    puts [format "$cell: %s band, pads %s, diffusion %.2f..%.2f um, %d strips, from x %.2f um" \
        [dict get $band kind] [dict get $band pads] [expr {[dict get $band bottom] / 200.0}] \
        [expr {[dict get $band top] / 200.0}] [llength $strips] [expr {$low / 200.0}]]
}

# every device drawn once
set drawn {}
foreach band $bands {
    foreach s [dict get $band strips] {
        foreach gate [dict get $s gates] {
            dict set drawn [lindex $gate 0] 1
        }
    }
}
foreach name [dict keys $devices] {
    if {![dict exists $drawn $name]} {
        fail "device $name is in no band"
    }
}

# ---------------------------------------------------------------------------------------
# the capacitors: sampler and replica below, the peak holds above, each pair 0.6 um apart
# about the axis. The gap between the two rows holds the four islands where the top plates
# come down: a TopMetal1 tab from the plate, TopVia1 onto a Metal5 island cut out of the
# VSS plate, and Via4 onto the hold's metal4 node. A lower capacitor's island sits 1.28 to
# 2.26 um above its plate: the hole keeps 0.6 um of plate round the MIM, TopVia1 keeps 1.17 um
# from the MIM's contact and the tab 1.64 um from the upper plate's TopMetal1. An upper one's
# sits the same from above.

set pitch $rows::pitch
lassign [dict get $cell_sizes caps sample] sample_w sample_l
lassign [dict get $cell_sizes caps keep] keep_w keep_l
if {$sample_w != $keep_w} {
    fail "the capacitors' columns need one width, not $sample_w and $keep_w um"
}
set cap_w [u $sample_w]
set half_space [u 0.3]
set enclosure [u 0.6]
set lower_bottom $enclosure
set lower_top [expr {$lower_bottom + [u $sample_l]}]
set lower_island [rows::snap_up [expr {$lower_top + [u 1.28]}]]
set upper_island [rows::snap_up [expr {$lower_top + [u 2.26]}]]
set upper_bottom [expr {max($lower_island + [u 2.26], $upper_island + [u 1.28])}]
set upper_top [expr {$upper_bottom + [u $keep_l]}]
set cell_top [expr {$upper_top + $enclosure}]
set cell_right [expr {$half_space + $cap_w + $enclosure}]
set cell_left [expr {-$cell_right}]
if {[dict get [lindex $bands end] tap_y] + 36 > $cell_top} {
    fail "the bands need [expr {([dict get [lindex $bands end] tap_y] + 36) / 200.0}] um, the capacitors give [expr {$cell_top / 200.0}] um"
}
foreach band $bands {
    foreach s [dict get $band strips] {
        if {[dict get $s left] < $cell_left + [u 0.8] || [dict get $s right] > $cell_right - [u 0.8]} {
            fail "a strip of [join [dict get $s entries]] reaches past the cell's side"
        }
    }
}

# islands over the hold's follower source column, at least 3.28 um from the other row's
proc hold_column {name} {
    global bands devices
    lassign [dict get $devices $name] model nets
    set hold [lindex $nets 2]
    foreach band $bands {
        foreach s [dict get $band strips] {
            foreach column [dict get $s columns] {
                if {[lindex $column 1] eq $hold && [lindex [dict get $s gates] 0 0] eq $name} {
                    return [lindex $column 0]
                }
            }
        }
    }
    fail "no column of $hold at $name"
}
set island_s [rows::snap_down [hold_column MFS]]
set island_a [rows::snap_down [hold_column MFA]]
if {abs($island_a - $island_s) < [u 3.28]} {
    set island_a [expr {$island_s - [rows::snap_up [u 3.28]]}]
}
set islands [list HS $island_s $lower_island lower HR [expr {-$island_s}] $lower_island lower \
    HA $island_a $upper_island upper HB [expr {-$island_a}] $upper_island upper]
foreach {net x y row} $islands {
    if {abs($x) < [u 1.7] || abs($x) > $cap_w - [u 1.5]} {
        fail "the island of $net at x [expr {$x / 200.0}] um is off its capacitor"
    }
}

# ---------------------------------------------------------------------------------------
# drawing: devices, taps and wells first, then the pins they leave for the router

set top_text "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< end >>\n"
set channel [open $cell.mag w]
puts -nonewline $channel $top_text
close $channel
load $cell
lassign [rows::draw_bands $bands $cell_left $cell_right] device_pins rails

set reach [expr {($cell_right - [u 0.4]) / $pitch}]
set height [expr {($cell_top - [u 0.3]) / $pitch + 1}]
rows::grid_init $reach $height

# the holds start on metal4 under their islands
set route_pins $device_pins
foreach {net x y row} $islands {
    lappend route_pins [list $net [list [list 2 {*}[rows::node_of $x $y]]] [list island]]
}

# a supply's rails, each a pin at any grid point along it
proc rail_pins {supply} {
    global rails reach pitch
    set result {}
    foreach rail $rails {
        lassign $rail net y
        if {$net eq $supply} {
            set candidates {}
            for {set ix [expr {-$reach + 1}]} {$ix < $reach} {incr ix} {
                lappend candidates [list 0 $ix [expr {$y / $pitch}]]
            }
            lappend result [list $net $candidates [list rail] free]
        }
    }
    return $result
}

# VDD's rails; the ports: any point of metal3 on the bottom edge
lappend route_pins {*}[rail_pins VDD]
foreach net {LA VTGT TRACK RESET DECIDE CLEAR TRIP LOAD} {
    set candidates {}
    for {set ix [expr {-$reach + 1}]} {$ix < $reach} {incr ix} {
        lappend candidates [list 1 $ix 0]
    }
    lappend route_pins [list $net $candidates [list port] free]
}

# VSS: every p+ rail joined to the Metal5 plate, which Via4 may reach only outside the MIM:
# at least 0.9 um from it, in the gap between the rows of capacitors and clear of the islands
set plate {}
for {set iy [expr {($lower_top + 190) / $pitch + 1}]} {$iy * $pitch <= $upper_bottom - 190} {incr iy} {
    for {set ix [expr {-$reach + 2}]} {$ix < $reach - 1} {incr ix} {
        set near 0
        foreach {net x y row} $islands {
            lassign [rows::node_of $x $y] jx jy
            if {abs($ix - $jx) <= 3 && abs($iy - $jy) <= 3} {
                set near 1
            }
        }
        if {!$near} {
            lappend plate [list 2 $ix $iy]
        }
    }
}
lappend route_pins [list VSS $plate [list plate] free] {*}[rail_pins VSS]

# ---------------------------------------------------------------------------------------
# routing: the holds first, each in a halo, then VDD, then the rest by extent, a net and its
# mirror partner together

set partners {}
set clashes {}
foreach band $bands {
    foreach s [dict get $band strips] {
        if {[dict exists $s centre]} {
            continue
        }
        foreach gate [dict get $s gates] {
            set name [lindex $gate 0]
            if {[lindex $gate 1] > 0} {
                continue
            }
            set partner [mirror_device $name]
            foreach mine [lrange [lindex [dict get $devices $name] 1] 0 2] theirs [lrange [lindex [dict get $devices $partner] 1] 0 2] {
                foreach {a b} [list $mine $theirs $theirs $mine] {
                    if {[dict exists $partners $a] && [dict get $partners $a] ne $b} {
                        dict set clashes $a 1
                    }
                    dict set partners $a $b
                }
            }
        }
    }
}
foreach net [dict keys $clashes] {
    dict unset partners $net
}

proc extent {net} {
    global route_pins
    set xs {}
    set ys {}
    foreach pin $route_pins {
        if {[lindex $pin 0] eq $net && [lindex $pin 3] ne "free"} {
            foreach node [lindex $pin 1] {
                lappend xs [lindex $node 1]
                lappend ys [lindex $node 2]
            }
        }
    }
    if {[llength $xs] == 0} {
        return 0
    }
    return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
}
set nets [lsort -unique [lmap pin $route_pins {lindex $pin 0}]]
set rest [lmap net $nets {expr {$net in [concat $quiet $clocks VDD VSS] ? [continue] : [list $net [extent $net]]}}]
set order [concat $holds $clocks [lmap net $quiet {expr {$net in $holds ? [continue] : $net}}] VDD VSS [lmap entry [lsort -integer -increasing -index 1 $rest] {lindex $entry 0}]]

set routes [rows::route_all $order $route_pins $partners $quiet [llength [concat $quiet $clocks]]]
puts "$cell: [llength $routes] nets routed"
set channel [open routes.txt w]
foreach route $routes {
    puts $channel $route
}
close $channel

# the VSS plate on Metal5 under all four capacitors
rect metal5 $cell_left 0 $cell_right $cell_top
foreach {name x1 x2 y1 y2} [list \
        CS [expr {-$half_space - $cap_w}] [expr {-$half_space}] $lower_bottom $lower_top \
        CR $half_space [expr {$half_space + $cap_w}] $lower_bottom $lower_top \
        CA [expr {-$half_space - $cap_w}] [expr {-$half_space}] $upper_bottom $upper_top \
        CB $half_space [expr {$half_space + $cap_w}] $upper_bottom $upper_top] {
    rect mimcap $x1 $y1 $x2 $y2
    # the top plates' TopMetal1 stands 1.64 um apart across the axis, where the MIMs are 0.6 um
    # apart, so the contact is set 0.52 um in on that side
    set inner [expr {$x1 < 0 ? [list [expr {$x1 + 40}] [expr {$x2 - 104}]] : [list [expr {$x1 + 104}] [expr {$x2 - 40}]]}]
    rect mimcc [lindex $inner 0] [expr {$y1 + 40}] [lindex $inner 1] [expr {$y2 - 40}]
}
# the islands and their tabs
foreach {net x y row} $islands {
    box [expr {$x - 124}]i [expr {$y - 124}]i [expr {$x + 124}]i [expr {$y + 124}]i
    erase metal5
    rect metal5 [expr {$x - 82}] [expr {$y - 82}] [expr {$x + 82}] [expr {$y + 82}]
    rect via5 [expr {$x - 62}] [expr {$y - 62}] [expr {$x + 62}] [expr {$y + 62}]
    if {$row eq "lower"} {
        rect metal6 [expr {$x - 164}] [expr {$lower_top - 240}] [expr {$x + 164}] [expr {$y + 164}]
    } else {
        rect metal6 [expr {$x - 164}] [expr {$y - 164}] [expr {$x + 164}] [expr {$upper_bottom + 240}]
    }
}


# the routes last: erasing the plate's holes would take the vias down to Metal4 with it
rows::draw_routes $routes $route_pins

# ---------------------------------------------------------------------------------------
# pins: the signal ports where their routes reach the bottom edge on metal3, VDD and VSS on
# their lowest rails
set number 1
foreach net $pins {
    if {$net in {VDD VSS}} {
        set y [tcl::mathfunc::min {*}[lmap rail $rails {expr {[lindex $rail 0] eq $net ? [lindex $rail 1] : [continue]}}]]
        box [expr {$cell_left + 200}]i [expr {$y - 20}]i [expr {$cell_left + 240}]i [expr {$y + 20}]i
        label $net c metal1
    } else {
        set at ""
        foreach route $routes {
            if {[lindex $route 0] eq $net} {
                foreach node [lindex $route 1] {
                    if {[lindex $node 0] == 1 && [lindex $node 2] == 0} {
                        set at $node
                    }
                }
            }
        }
        if {$at eq ""} {
            fail "port $net does not reach the bottom edge"
        }
        lassign [rows::xy $at] x y
        box [expr {$x - 20}]i [expr {$y - 20}]i [expr {$x + 20}]i [expr {$y + 20}]i
        label $net c metal3
    }
    port make $number
    incr number
}

finish_cell
if {[llength $rows::unrouted] > 0} {
    fail "no route for [join $rows::unrouted {, }]"
}
quit -noprompt
