# Shared-diffusion rows of hv devices under a cell's MIM capacitors, a mirror about x = 0, and a
# grid router on metal2 to metal4, sourced by a cell's Magic script in layout/. Coordinates are
# Magic's internal units, 200 to the micron.

namespace eval rows {
    variable pitch 92
    # design rules in internal units
    variable contact 32
    variable to_gate 22
    variable end_region 68
    variable tap_space 90
    variable well_gap 248
    variable well_enclosure 124
    variable endcap 36
    variable pad_clear 44
    variable strip_space 184
}

source [file join [file dirname [info script]] common.tcl]

proc rows::snap_up {value} {
    variable pitch
    return [expr {int(ceil(double($value) / $pitch)) * $pitch}]
}

proc rows::snap_down {value} {
    variable pitch
    return [expr {int(floor(double($value) / $pitch)) * $pitch}]
}

# ---------------------------------------------------------------------------------------
# strips

# Column pitch of a gate of length L: the gate, two contact clearances and a contact, up to
# whole grid steps; even steps where asked, so that a gate's middle falls on the grid.
proc rows::column_pitch {length even} {
    variable pitch
    variable contact
    variable to_gate
    set steps [expr {int(ceil(double([u $length] + 2 * $to_gate + $contact) / $pitch))}]
    if {$even && $steps % 2} {
        incr steps
    }
    return [expr {$steps * $pitch}]
}

# The devices of a strip in order, each "NAME" or "NAME*k" for k fingers, as fingers with their
# left net, gate, right net, width, length, model and whether the drain is on the left. Each
# device turns so that it shares its left column with the previous one, the first so that it
# shares with the second; a list of drain-left flags, one a finger, fixes the turns instead.
proc rows::chain {entries {turns ""}} {
    global devices
    set fingers {}
    foreach entry $entries {
        set count 1
        regexp {^(.*)\*(\d+)$} $entry -> entry count
        if {![dict exists $devices $entry]} {
            fail "no device $entry in the sizes"
        }
        lassign [dict get $devices $entry] model nets width length
        lassign $nets drain gate source
        set finger_width [expr {$width / $count}]
        for {set k 0} {$k < $count} {incr k} {
            lappend fingers [list $entry $drain $gate $source $finger_width $length $model]
        }
    }
    set result {}
    set previous ""
    for {set i 0} {$i < [llength $fingers]} {incr i} {
        lassign [lindex $fingers $i] name drain gate source width length model
        if {$turns ne ""} {
            set drain_left [lindex $turns $i]
        } elseif {$previous eq ""} {
            set drain_left 1
            if {$i + 1 < [llength $fingers]} {
                lassign [lindex $fingers [expr {$i + 1}]] - next_drain - next_source
                if {$drain in [list $next_drain $next_source] && $source ni [list $next_drain $next_source]} {
                    set drain_left 0
                }
            }
        } elseif {$drain eq $previous} {
            set drain_left 1
        } elseif {$source eq $previous} {
            set drain_left 0
        } else {
            fail "$name shares no net with the column $previous before it"
        }
        set left [expr {$drain_left ? $drain : $source}]
        set right [expr {$drain_left ? $source : $drain}]
        if {$previous ne "" && $left ne $previous} {
            fail "$name shares no net with the column $previous before it"
        }
        lappend result [list $name $left $gate $right $width $length $model $drain_left]
        set previous $right
    }
    return $result
}

# A strip placed with its first column at x: columns {x net}, gates {name x1 x2 net width
# left-column right-column}, its model, width and extent, its entries and the fingers' turns.
proc rows::strip {entries x even {turns ""}} {
    variable end_region
    set fingers [chain $entries $turns]
    set model [lindex $fingers 0 6]
    set columns [list [list $x [lindex $fingers 0 1]]]
    set gates {}
    foreach finger $fingers {
        lassign $finger name left gate right width length finger_model
        if {$finger_model ne $model} {
            fail "$name: nMOS and pMOS in one strip"
        }
        set step [column_pitch $length $even]
        set half [expr {[u $length] / 2}]
        set middle [expr {$x + $step / 2}]
        lappend gates [list $name [expr {$middle - $half}] [expr {$middle + $half}] $gate [u $width] $x [expr {$x + $step}]]
        incr x $step
        lappend columns [list $x $right]
    }
    set widths [lsort -unique [lmap gate $gates {lindex $gate 4}]]
    if {[llength $widths] > 1} {
        fail "strip [join $entries] mixes widths"
    }
    set left [expr {[lindex $columns 0 0] - $end_region}]
    set right [expr {[lindex $columns end 0] + $end_region}]
    return [dict create model $model columns $columns gates $gates width [lindex $widths 0] \
        left $left right $right entries $entries turns [lmap finger $fingers {lindex $finger 7}]]
}

# A strip's mirror about x = 0: the partners of its devices in reverse order, laid out from
# the mirror of its last column. The cell script names each device's partner (mirror_device).
proc rows::mirror_strip {strip} {
    set entries [lreverse [lmap entry [dict get $strip entries] {
        set count ""
        regexp {^(.*)(\*\d+)$} $entry -> entry count
        string cat [mirror_device $entry] $count
    }]]
    set turns [lreverse [lmap turn [dict get $strip turns] {expr {!$turn}}]]
    set mirrored [strip $entries [expr {-[lindex [dict get $strip columns] end 0]}] 0 $turns]
    set image [lreverse [lmap column [dict get $strip columns] {expr {-[lindex $column 0]}}]]
    if {[lmap column [dict get $mirrored columns] {lindex $column 0}] ne $image} {
        fail "strip [join $entries] is no mirror of [join [dict get $strip entries]]"
    }
    return $mirrored
}

# ---------------------------------------------------------------------------------------
# bands: a row of strips of one kind, the gate pads on one side and the tap on the other.
# A band is {kind n|p pads up|down centre {strips} side {strips}}: the centre strips are laid
# out left to right about x = 0, the side strips leftwards from the centre and mirrored to the
# right.

proc rows::band_strips {band} {
    variable strip_space
    variable pitch
    # a band may ask for more room between its strips, in grid steps, for the routes
    set space [expr {$strip_space + ([dict exists $band spread] ? [dict get $band spread] : 0) * $pitch}]
    set placed {}
    set centre [dict get $band centre]
    set side [dict get $band side]
    if {[llength $centre] > 0} {
        # lay out once at 0 to find the width, then centre it on the grid
        set trial {}
        set x 0
        # a lone centre strip is its own mirror, so its columns stand symmetric about the axis
        set even [expr {[llength $centre] == 1}]
        foreach entries $centre {
            set s [strip $entries $x $even]
            lappend trial $s
            set x [expr {[lindex [dict get $s columns] end 0] + $space}]
        }
        set first [lindex [dict get [lindex $trial 0] columns] 0 0]
        set last [lindex [dict get [lindex $trial end] columns] end 0]
        set shift [expr {-[snap_down [expr {($first + $last) / 2}]]}]
        set x $shift
        foreach entries $centre {
            set s [strip $entries $x $even]
            dict set s centre 1
            lappend placed $s
            set x [expr {[lindex [dict get $s columns] end 0] + $space}]
        }
    }
    # the side strips leftwards from the axis or the centre block: the last ends nearest it
    if {[llength $centre] == 0} {
        set x [expr {-2 * $pitch}]
    } else {
        set x [expr {[lindex [dict get [lindex $placed 0] columns] 0 0] - $space}]
    }
    set left_side {}
    foreach entries [lreverse $side] {
        set s [strip $entries 0 0]
        set span [expr {[lindex [dict get $s columns] end 0] - [lindex [dict get $s columns] 0 0]}]
        set s [strip $entries [expr {$x - $span}] 0]
        lappend left_side $s
        set x [expr {[lindex [dict get $s columns] 0 0] - $space}]
    }
    foreach s $left_side {
        lappend placed $s [mirror_strip $s]
    }
    return $placed
}

# Heights and positions of the bands from the bottom: each band gets its diffusion edge on the
# pad side (top for pads up), its pad row and its tap row, all on the grid where the router
# needs them. Facing bands (up, then down) share a pad gap; back-to-back bands share a tap.
proc rows::stack {bands} {
    variable pitch
    variable tap_space
    variable well_gap
    variable pad_clear
    set result {}
    set previous ""
    set tap_y [expr {2 * $pitch}]
    foreach band $bands {
        set strips [band_strips $band]
        set height 0
        foreach s $strips {
            set height [expr {max($height, [dict get $s width])}]
        }
        dict set band strips $strips
        dict set band height $height
        set pads [dict get $band pads]
        # a band may stand some grid rows further from the one below, for the routes
        set lift [expr {([dict exists $band lift] ? [dict get $band lift] : 0) * $pitch}]
        if {$previous eq ""} {
            if {$pads ne "up"} {
                fail "the lowest band must have its pads up"
            }
            dict set band tap_y $tap_y
            set bottom [expr {$tap_y + 36 + $tap_space + $lift}]
            set top [expr {$bottom + $height}]
        } elseif {[dict get $previous pads] eq "up"} {
            if {$pads ne "down"} {
                fail "a band with its pads up must face one with its pads down"
            }
            # facing pad rows at least two grid steps apart, diffusions a well's gap apart
            set bottom [expr {[dict get $previous top] + $well_gap + $lift}]
            while {[snap_down [expr {$bottom - $pad_clear}]] < [dict get $previous pad_y] + 2 * $pitch} {
                incr bottom $pitch
            }
            set top [expr {$bottom + $height}]
        } else {
            if {$pads ne "up" || [dict get $band kind] ne [dict get $previous kind]} {
                fail "back-to-back bands share a tap and must be of one kind"
            }
            set bottom [expr {[dict get $previous tap_y] + 36 + $tap_space + $lift}]
            set top [expr {$bottom + $height}]
            dict set band tap_y [dict get $previous tap_y]
        }
        if {$pads eq "up"} {
            dict set band pad_y [snap_up [expr {$top + $pad_clear}]]
        } else {
            dict set band pad_y [snap_down [expr {$bottom - $pad_clear}]]
            dict set band tap_y [snap_up [expr {$top + $tap_space + 36}]]
        }
        dict set band bottom $bottom
        dict set band top $top
        lappend result $band
        set previous $band
    }
    if {[dict get $previous pads] ne "down"} {
        fail "the highest band must have its pads down"
    }
    return $result
}

# ---------------------------------------------------------------------------------------
# drawing of the bands: diffusion, gates, contacts, taps and wells; the pins they leave for the
# router as {net {candidate nodes}}, a node being {layer ix iy} with layer 0..2 for metal2..4.

proc rows::node_of {x y} {
    variable pitch
    return [list [expr {$x / $pitch}] [expr {$y / $pitch}]]
}

# Grid x of a gate's pin: the grid point nearest its middle, a tie going towards the axis so
# that mirrored gates take mirrored points.
proc rows::gate_pin_x {x1 x2} {
    variable pitch
    set middle [expr {($x1 + $x2) / 2.0}]
    set best ""
    for {set x [snap_down [expr {$x1 + 26}]]} {$x <= $x2 - 26} {incr x $pitch} {
        if {$x < $x1 + 26} {
            continue
        }
        set key [list [expr {abs($x - $middle)}] [expr {abs($x)}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0] - 1e-9 ||
                (abs([lindex $key 0] - [lindex $best 0]) < 1e-9 && [lindex $key 1] < [lindex $best 1])} {
            set best [list {*}$key $x]
        }
    }
    if {$best eq ""} {
        fail "a gate from $x1 to $x2 has no grid point for its pin"
    }
    return [lindex $best 2]
}

proc rows::draw_bands {bands left right} {
    variable pitch
    variable endcap
    variable well_enclosure
    variable tap_space
    set pins {}
    set taps {}
    foreach band $bands {
        set kind [dict get $band kind]
        set pads [dict get $band pads]
        set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
        set diff [expr {$kind eq "n" ? "hvndiff" : "hvpdiff"}]
        set dc [expr {$kind eq "n" ? "hvndc" : "hvpdc"}]
        set pad_y [dict get $band pad_y]
        set tap_y [dict get $band tap_y]
        dict set taps $tap_y $kind
        foreach s [dict get $band strips] {
            set width [dict get $s width]
            if {$pads eq "up"} {
                set d2 [dict get $band top]
                set d1 [expr {$d2 - $width}]
            } else {
                set d1 [dict get $band bottom]
                set d2 [expr {$d1 + $width}]
            }
            rect $diff [dict get $s left] $d1 [dict get $s right] $d2
            # pin rows of the columns: between the tap rail and the pad row, clear of both
            if {$pads eq "up"} {
                set low [expr {$tap_y + 95}]
                set high [expr {$pad_y - 95}]
            } else {
                set low [expr {$pad_y + 95}]
                set high [expr {$tap_y - 95}]
            }
            set rows_y {}
            for {set y [snap_up $low]} {$y <= $high} {incr y $pitch} {
                lappend rows_y $y
            }
            if {[llength $rows_y] == 0} {
                fail "a band has no grid row for its columns' pins"
            }
            # the candidates: the band's first, middle and last rows, the same for every strip so
            # that strips of other widths still mirror each other's pins
            set chosen [lsort -integer -unique [list [lindex $rows_y 0] \
                [lindex $rows_y [expr {[llength $rows_y] / 2}]] [lindex $rows_y end]]]
            foreach column [dict get $s columns] {
                lassign $column x net
                rect $dc [expr {$x - 16}] [expr {$d1 + 14}] [expr {$x + 16}] [expr {$d2 - 14}]
                rect metal1 [expr {$x - 16}] [expr {$d1 + 4}] [expr {$x + 16}] [expr {$d2 - 4}]
                if {$net eq $supply} {
                    rect metal1 [expr {$x - 16}] [expr {min($d1, $tap_y)}] [expr {$x + 16}] [expr {max($d2, $tap_y)}]
                    continue
                }
                set candidates [lmap y $chosen {list 0 {*}[node_of $x $y]}]
                lappend pins [list $net $candidates [list column $x $d1 $d2]]
            }
            foreach gate [dict get $s gates] {
                lassign $gate name x1 x2 net
                set middle [expr {($x1 + $x2) / 2}]
                if {$pads eq "up"} {
                    rect poly $x1 [expr {$d1 - $endcap}] $x2 [expr {$pad_y + 30}]
                } else {
                    rect poly $x1 [expr {$pad_y - 30}] $x2 [expr {$d2 + $endcap}]
                }
                rect pc [expr {$middle - 16}] [expr {$pad_y - 16}] [expr {$middle + 16}] [expr {$pad_y + 16}]
                set pin [gate_pin_x $x1 $x2]
                rect metal1 [expr {min($middle, $pin) - 32}] [expr {$pad_y - 30}] [expr {max($middle, $pin) + 32}] [expr {$pad_y + 30}]
                lappend pins [list $net [list [list 0 {*}[node_of $pin $pad_y]]] [list gate $pin $pad_y]]
            }
        }
        if {$kind eq "p"} {
            # the well reaches over the band's tap
            set low [expr {min([dict get $band bottom], $tap_y - 36) - $well_enclosure}]
            set high [expr {max([dict get $band top], $tap_y + 36) + $well_enclosure}]
            rect nwell $left $low $right $high
        }
    }
    # taps: a p+ rail for VSS under nMOS bands, an n+ rail in the well for VDD
    set rails {}
    dict for {tap_y kind} $taps {
        if {$kind eq "n"} {
            rect hvpsd [expr {$left + 40}] [expr {$tap_y - 36}] [expr {$right - 40}] [expr {$tap_y + 36}]
            rect hvpsc [expr {$left + 60}] [expr {$tap_y - 16}] [expr {$right - 60}] [expr {$tap_y + 16}]
            lappend rails [list VSS $tap_y]
        } else {
            set inner_left [expr {$left + $well_enclosure}]
            set inner_right [expr {$right - $well_enclosure}]
            rect nwell $left [expr {$tap_y - 36 - $well_enclosure}] $right [expr {$tap_y + 36 + $well_enclosure}]
            rect hvnsd $inner_left [expr {$tap_y - 36}] $inner_right [expr {$tap_y + 36}]
            rect hvnsc [expr {$inner_left + 20}] [expr {$tap_y - 16}] [expr {$inner_right - 20}] [expr {$tap_y + 16}]
            lappend rails [list VDD $tap_y]
        }
        rect metal1 [expr {$left + 40}] [expr {$tap_y - 30}] [expr {$right - 40}] [expr {$tap_y + 30}]
    }
    return [list $pins $rails]
}

# ---------------------------------------------------------------------------------------
# The grid router. Nodes sit every pitch on metal2 (horizontal), metal3 (vertical) and metal4
# (either way); ix runs from -reach to reach about the axis and iy from 0 up. A node taken by
# one net keeps the next nodes along its layer's directions from every other net, which leaves
# the end-of-line and minimum-area room that the drawing below relies on.

namespace eval rows {
    variable grid
    variable unrouted {}
    variable costs {3 2 2}
    variable via_cost 5
}

proc rows::grid_init {reach height} {
    variable grid
    variable reach_ $reach
    variable height_ $height
    variable width_ [expr {2 * $reach + 1}]
    set grid [dict create reach $reach height $height width $width_]
    variable occupied
    variable halo
    array unset occupied
    array unset halo
    array set occupied {}
    array set halo {}
}

proc rows::index {layer ix iy} {
    variable height_
    variable width_
    variable reach_
    return [expr {($layer * $height_ + $iy) * $width_ + $ix + $reach_}]
}

proc rows::inside {ix iy} {
    variable reach_
    variable height_
    return [expr {abs($ix) <= $reach_ && $iy >= 0 && $iy < $height_}]
}

# Is a node open to a net: free or its own, its guarded neighbours too, and no other net's halo.
proc rows::open {layer ix iy net} {
    variable occupied
    variable halo
    variable height_
    variable width_
    variable reach_
    if {abs($ix) > $reach_ || $iy < 0 || $iy >= $height_} {
        return 0
    }
    set i [expr {($layer * $height_ + $iy) * $width_ + $ix + $reach_}]
    if {[info exists occupied($i)] && $occupied($i) ne $net} {
        return 0
    }
    if {[info exists halo($i)] && $halo($i) ne $net} {
        return 0
    }
    foreach {dx dy} [guard $layer] {
        set jx [expr {$ix + $dx}]
        set jy [expr {$iy + $dy}]
        if {abs($jx) > $reach_ || $jy < 0 || $jy >= $height_} {
            continue
        }
        set j [expr {($layer * $height_ + $jy) * $width_ + $jx + $reach_}]
        if {[info exists occupied($j)] && $occupied($j) ne $net} {
            return 0
        }
    }
    return 1
}

proc rows::guard {layer} {
    switch -- $layer {
        0 { return {-1 0 1 0} }
        1 { return {0 -1 0 1} }
        default { return {-1 0 1 0 0 -1 0 1 -1 -1 1 1 -1 1 1 -1} }
    }
}

proc rows::take {node net} {
    variable occupied
    lassign $node layer ix iy
    set occupied([index $layer $ix $iy]) $net
}

proc rows::release {node net} {
    variable occupied
    lassign $node layer ix iy
    set i [index $layer $ix $iy]
    if {[info exists occupied($i)] && $occupied($i) eq $net} {
        unset occupied($i)
    }
}

# Nodes around a quiet net's route that no other net may take: the eight round each node on
# its layer. A pin held for another net keeps its node. Other nets may still cross the route on
# another layer.
proc rows::guard_halo {nodes net} {
    variable halo
    variable occupied
    foreach node $nodes {
        lassign $node layer ix iy
        foreach {dx dy} {-1 0 1 0 0 -1 0 1 -1 -1 1 1 -1 1 1 -1} {
            if {![inside [expr {$ix + $dx}] [expr {$iy + $dy}]]} {
                continue
            }
            set i [index $layer [expr {$ix + $dx}] [expr {$iy + $dy}]]
            if {![info exists occupied($i)]} {
                set halo($i) $net
            }
        }
    }
}

proc rows::mirror_node {node} {
    lassign $node layer ix iy
    return [list $layer [expr {-$ix}] $iy]
}

# Cheapest path from any source node to any target node, within a window of the grid, for a
# net; with a partner (a mirror net, or the net itself), the mirror of every node must be open
# to the partner as well, and a pair keeps off the axis. Returns the path's nodes, source first.
proc rows::search {sources targets net partner window} {
    variable costs
    variable via_cost
    lassign $window xlo xhi ylo yhi
    array set dist {}
    array set from {}
    array set goal {}
    foreach node $targets {
        set goal($node) 1
    }
    set buckets [dict create]
    foreach node $sources {
        set dist($node) 0
        set from($node) ""
        dict lappend buckets 0 $node
    }
    set cost 0
    set limit 100000
    while {[dict size $buckets] > 0} {
        set cost [tcl::mathfunc::min {*}[dict keys $buckets]]
        set queue [dict get $buckets $cost]
        dict unset buckets $cost
        foreach node $queue {
            if {$dist($node) != $cost} {
                continue
            }
            if {[info exists goal($node)]} {
                set path [list $node]
                while {$from($node) ne ""} {
                    set node $from($node)
                    lappend path $node
                }
                return [lreverse $path]
            }
            lassign $node layer ix iy
            set moves {}
            switch -- $layer {
                0 { lappend moves [list 0 [expr {$ix - 1}] $iy] [list 0 [expr {$ix + 1}] $iy] [list 1 $ix $iy] }
                1 { lappend moves [list 1 $ix [expr {$iy - 1}]] [list 1 $ix [expr {$iy + 1}]] [list 0 $ix $iy] [list 2 $ix $iy] }
                2 { lappend moves [list 2 [expr {$ix - 1}] $iy] [list 2 [expr {$ix + 1}] $iy] \
                        [list 2 $ix [expr {$iy - 1}]] [list 2 $ix [expr {$iy + 1}]] [list 1 $ix $iy] }
            }
            foreach next $moves {
                lassign $next nl nx ny
                if {$nx < $xlo || $nx > $xhi || $ny < $ylo || $ny > $yhi} {
                    continue
                }
                set step [expr {$nl == $layer ? [lindex $costs $nl] + ($nl == 2 && $ny != $iy ? 1 : 0) : $via_cost}]
                set total [expr {$cost + $step}]
                if {[info exists dist($next)] && $dist($next) <= $total} {
                    continue
                }
                if {![open $nl $nx $ny $net]} {
                    continue
                }
                if {$partner ne ""} {
                    if {$partner ne $net && $nx == 0} {
                        continue
                    }
                    if {![open $nl [expr {-$nx}] $ny $partner]} {
                        continue
                    }
                }
                set dist($next) $total
                set from($next) $node
                dict lappend buckets $total $next
            }
            if {[incr limit -1] <= 0} {
                return {}
            }
        }
    }
    return {}
}

proc rows::window {nodes margin} {
    variable grid
    set xs [lmap node $nodes {lindex $node 1}]
    set ys [lmap node $nodes {lindex $node 2}]
    set reach [dict get $grid reach]
    return [list [expr {max(-$reach, [tcl::mathfunc::min {*}$xs] - $margin)}] \
        [expr {min($reach, [tcl::mathfunc::max {*}$xs] + $margin)}] \
        [expr {max(0, [tcl::mathfunc::min {*}$ys] - $margin)}] \
        [expr {min([dict get $grid height] - 1, [tcl::mathfunc::max {*}$ys] + $margin)}]]
}

# A tree joining one candidate of every pin: the first pin's open candidates are the sources,
# or the nodes of a tree begun already, and each search runs from the whole tree to the
# candidates of the pins not yet joined.
# Returns {nodes edges} or "" when a pin cannot be reached.
proc rows::tree {net pins partner {start {}}} {
    set all [concat {*}$pins $start]
    foreach margin {6 16 1000} {
        set window [window $all $margin]
        set left $pins
        if {[llength $start] > 0} {
            set sources $start
            set nodes $start
            set first 0
        } else {
            set sources [lmap node [lindex $left 0] {expr {[open {*}$node $net] ? $node : [continue]}}]
            set left [lrange $left 1 end]
            set nodes {}
            set first 1
        }
        set edges {}
        set failed [expr {[llength $sources] == 0}]
        while {!$failed && [llength $left] > 0} {
            set targets [concat {*}$left]
            set path [search [expr {$first ? $sources : $nodes}] $targets $net $partner $window]
            if {[llength $path] == 0} {
                set failed 1
                break
            }
            set first 0
            for {set i 0} {$i < [llength $path]} {incr i} {
                set node [lindex $path $i]
                if {$node ni $nodes} {
                    lappend nodes $node
                }
                if {$i > 0} {
                    lappend edges [list [lindex $path [expr {$i - 1}]] $node]
                }
            }
            set left [lmap pin $left {
                set reached 0
                foreach node $pin {
                    if {$node in $nodes} {
                        set reached 1
                        break
                    }
                }
                expr {$reached ? [continue] : $pin}
            }]
        }
        if {!$failed} {
            if {[llength $nodes] == 0} {
                set nodes [list [lindex $sources 0]]
            }
            return [list $nodes $edges]
        }
    }
    return ""
}

# Routes one net and, where it has one, its mirror partner. Pins are {net candidates info}.
proc rows::route_net {net pins partner} {
    set candidates [lmap pin $pins {lindex $pin 1}]
    if {$partner eq ""} {
        set result [tree $net $candidates ""]
        if {$result eq ""} {
            return ""
        }
        return [list [list $net {*}$result]]
    }
    if {$partner ne $net} {
        set result [tree $net $candidates $partner]
        if {$result eq ""} {
            return ""
        }
        lassign $result nodes edges
        set mirror_nodes [lmap node $nodes {mirror_node $node}]
        set mirror_edges [lmap edge $edges {lmap node $edge {mirror_node $node}}]
        return [list [list $net $nodes $edges] [list $partner $mirror_nodes $mirror_edges]]
    }
    # a net of its own mirror: the left half and the axis, then mirrored
    set half {}
    set axis_pin 0
    foreach pin $candidates {
        set xs [lmap node $pin {lindex $node 1}]
        if {[tcl::mathfunc::max {*}$xs] < 0} {
            lappend half $pin
        } elseif {[tcl::mathfunc::min {*}$xs] <= 0} {
            # a pin across the axis is its own mirror: the left half reaches it on the axis
            set on_axis [lmap node $pin {expr {[lindex $node 1] == 0 ? $node : [continue]}}]
            if {[llength $on_axis] > 0} {
                lappend half $on_axis
                set axis_pin 1
            } else {
                lappend half [lmap node $pin {expr {[lindex $node 1] < 0 ? $node : [continue]}}]
            }
        }
    }
    if {!$axis_pin} {
        variable grid
        lassign [window [concat {*}$half] 6] xlo xhi ylo yhi
        set axis {}
        for {set iy $ylo} {$iy <= $yhi} {incr iy} {
            lappend axis [list 1 0 $iy] [list 2 0 $iy]
        }
        lappend half $axis
    }
    set result [tree $net $half $net]
    if {$result eq ""} {
        return ""
    }
    lassign $result nodes edges
    foreach node $nodes {
        if {[lindex $node 1] < 0} {
            lappend nodes [mirror_node $node]
        }
    }
    foreach edge $edges {
        if {[lindex $edge 0 1] < 0 || [lindex $edge 1 1] < 0} {
            lappend edges [lmap node $edge {mirror_node $node}]
        }
    }
    return [list [list $net $nodes $edges]]
}

# Pins of a net that lie wholly on one side of the axis: -1 left, 1 right.
proc rows::side_pins {pins side} {
    return [lmap pin $pins {
        set xs [lmap node [lindex $pin 1] {lindex $node 1}]
        expr {($side < 0 && [tcl::mathfunc::max {*}$xs] < 0) || ($side > 0 && [tcl::mathfunc::min {*}$xs] > 0) ? $pin : [continue]}
    }]
}

# Two nets that mirror each other across the axis, each with pins on both sides. The side where
# a net has most pins is its core; the cores are routed as mirrors and taken, then each net's
# pins on the far side join its core, the first net's first. Returns the two routes, or "" when
# the pins do not split that way or a route fails; nothing stays taken then.
proc rows::route_crossing {net partner pins partner_pins} {
    foreach list [list $pins $partner_pins] {
        if {[llength [side_pins $list -1]] + [llength [side_pins $list 1]] != [llength $list]} {
            return ""
        }
    }
    if {[llength [side_pins $pins -1]] < [llength [side_pins $pins 1]]} {
        lassign [list $partner $net $partner_pins $pins] net partner pins partner_pins
    }
    set core [side_pins $pins -1]
    set far [side_pins $pins 1]
    set partner_core [side_pins $partner_pins 1]
    set partner_far [side_pins $partner_pins -1]
    if {![mirrored $core $partner_core 0] || ![mirrored $partner_far $far 0] || [llength $core] == 0} {
        return ""
    }
    set cores [route_net $net $core $partner]
    if {$cores eq ""} {
        return ""
    }
    set taken {}
    foreach route $cores {
        lassign $route name nodes
        foreach node $nodes {
            take $node $name
            lappend taken [list $node $name]
        }
    }
    set result {}
    foreach route $cores name [list $net $partner] rest [list $far $partner_far] {
        lassign $route - nodes edges
        if {[llength $rest] > 0} {
            set joined [tree $name [lmap pin $rest {lindex $pin 1}] "" $nodes]
            if {$joined eq ""} {
                foreach entry $taken {
                    release {*}$entry
                }
                return ""
            }
            lassign $joined all more
            foreach node $all {
                if {$node ni $nodes} {
                    lappend nodes $node
                    take $node $name
                    lappend taken [list $node $name]
                }
            }
            lappend edges {*}$more
        }
        lappend result [list $name $nodes $edges]
    }
    return $result
}

# A net whose pins mirror onto each other but for a few: the mirrored ones are routed as their
# own mirror and taken, then the others join that tree. Returns {{net nodes edges}}, or "" with
# nothing taken when there are too few mirrored pins or a route fails.
proc rows::route_self_core {net pins} {
    set keys [lmap pin $pins {lsort [lindex $pin 1]}]
    set core {}
    set rest {}
    foreach pin $pins key $keys {
        set image [lsort [lmap node [lindex $pin 1] {mirror_node $node}]]
        if {$image in $keys} {
            lappend core $pin
        } else {
            lappend rest $pin
        }
    }
    if {[llength $core] < 2} {
        return ""
    }
    set routed [route_net $net $core $net]
    if {$routed eq ""} {
        return ""
    }
    lassign [lindex $routed 0] - nodes edges
    foreach node $nodes {
        take $node $net
    }
    if {[llength $rest] > 0} {
        set joined [tree $net [lmap pin $rest {lindex $pin 1}] "" $nodes]
        if {$joined eq ""} {
            foreach node $nodes {
                release $node $net
            }
            return ""
        }
        lassign $joined all more
        set nodes [lsort -unique [concat $nodes $all]]
        lappend edges {*}$more
    }
    return [list [list $net $nodes $edges]]
}

# Do two nets' pins mirror each other, the first's all left of the axis; or, for a net of
# its own mirror, does its set of pins mirror onto itself?
proc rows::mirrored {pins partner_pins self} {
    set mine [lsort [lmap pin $pins {lsort [lindex $pin 1]}]]
    if {$self} {
        set image [lsort [lmap pin $pins {lsort [lmap node [lindex $pin 1] {mirror_node $node}]}]]
        return [expr {$mine eq $image}]
    }
    foreach pin $pins {
        foreach node [lindex $pin 1] {
            if {[lindex $node 1] >= 0} {
                return 0
            }
        }
    }
    set image [lsort [lmap pin $pins {lsort [lmap node [lindex $pin 1] {mirror_node $node}]}]]
    set theirs [lsort [lmap pin $partner_pins {lsort [lindex $pin 1]}]]
    return [expr {$image eq $theirs}]
}

# Routes every net in the order given. Pins of nets not yet routed are held for them; a quiet
# net's route takes a halo. Returns the routes {net nodes edges}.
proc rows::route_all {order pins partners quiet lead} {
    variable unrouted
    variable occupied
    variable halo
    set start_occupied [array get occupied]
    for {set attempt 1} {$attempt <= 6} {incr attempt} {
        set unrouted {}
        set routes [route_pass $order $pins $partners $quiet]
        if {[llength $unrouted] == 0} {
            return $routes
        }
        puts "$::cell: pass $attempt left [join $unrouted {, }] unrouted; they go after the first $lead in the next"
        set first {}
        foreach net [concat [lrange $order 0 [expr {$lead - 1}]] $unrouted] {
            if {$net ni $first} {
                lappend first $net
            }
        }
        set order [concat $first [lmap net $order {expr {$net in $first ? [continue] : $net}}]]
        array unset occupied
        array unset halo
        array set occupied $start_occupied
    }
    return $routes
}

proc rows::route_pass {order pins partners quiet} {
    variable unrouted
    set by_net [dict create]
    foreach pin $pins {
        dict lappend by_net [lindex $pin 0] $pin
        if {[lindex $pin 3] eq "free"} {
            continue
        }
        foreach node [lindex $pin 1] {
            take $node [lindex $pin 0]
        }
    }
    set routes [dict create]
    foreach net $order {
        if {[dict exists $routes $net]} {
            continue
        }
        if {![dict exists $by_net $net]} {
            fail "net $net has no pins"
        }
        set result [route_one $net $by_net $partners]
        if {$result eq ""} {
            lappend unrouted $net
            puts "$::cell: no route for net $net"
            continue
        }
        foreach route $result {
            lassign $route name nodes edges
            foreach pin [dict get $by_net $name] {
                foreach node [lindex $pin 1] {
                    if {$node ni $nodes} {
                        release $node $name
                    }
                }
            }
            foreach node $nodes {
                take $node $name
            }
            if {$name in $quiet} {
                guard_halo $nodes $name
            }
            dict set routes $name [list $nodes $edges]
        }
    }
    return [lmap {name route} $routes {list $name {*}$route}]
}

# One net and, where it has one, its mirror partner, by the rules of route_pass.
proc rows::route_one {net by_net partners} {
    set partner [expr {[dict exists $partners $net] ? [dict get $partners $net] : ""}]
    if {$partner ne "" && $partner ne $net && ![dict exists $by_net $partner]} {
        set partner ""
    }
    # of a mirror pair, the net whose pins lie left of the axis is routed
    if {$partner ne "" && $partner ne $net && [mirrored [dict get $by_net $partner] [dict get $by_net $net] 0]} {
        set net $partner
        set partner [dict get $partners $net]
    }
    set result ""
    if {$partner ne "" && $partner ne $net && ![mirrored [dict get $by_net $net] [dict get $by_net $partner] 0]} {
        # a pair whose nets cross the axis, as a cross-coupled latch's do: each net's pins on
        # its own side as a mirrored core, then the crossings one net at a time
        set result [route_crossing $net $partner [dict get $by_net $net] [dict get $by_net $partner]]
        if {$result eq ""} {
            set partner ""
        }
    }
    if {$partner eq $net && ![mirrored [dict get $by_net $net] {} 1]} {
        # a net of its own mirror with pins that are not: its mirrored pins first, the rest
        # joined to them
        set result [route_self_core $net [dict get $by_net $net]]
        if {$result eq ""} {
            set partner ""
        }
    }
    if {$result eq ""} {
        set result [route_net $net [dict get $by_net $net] $partner]
    }
    return $result
}

# ---------------------------------------------------------------------------------------
# drawing of the routes

proc rows::xy {node} {
    variable pitch
    lassign $node layer ix iy
    return [list [expr {$ix * $pitch}] [expr {$iy * $pitch}]]
}

proc rows::layer_name {layer} {
    return [lindex {metal2 metal3 metal4} $layer]
}

# A via's landing on one layer: 0.29 um along the layer's direction, 0.2 um across.
proc rows::landing {layer x y vertical} {
    if {$vertical} {
        rect [layer_name $layer] [expr {$x - 20}] [expr {$y - 29}] [expr {$x + 20}] [expr {$y + 29}]
    } else {
        rect [layer_name $layer] [expr {$x - 29}] [expr {$y - 20}] [expr {$x + 29}] [expr {$y + 20}]
    }
}

# Routes and the pins they took: wires, vias, every node ending 0.145 um past its centre along
# its wires, each lone node a 0.24 by 0.61 um pad for the minimum area, and the via down to
# metal1 at every pin node.
proc rows::draw_routes {routes pins} {
    set pin_info [dict create]
    foreach pin $pins {
        lassign $pin net candidates info
        foreach node $candidates {
            dict set pin_info "$net $node" $info
        }
    }
    foreach route $routes {
        lassign $route net nodes edges
        set linked [dict create]
        foreach edge $edges {
            lassign $edge a b
            lassign [xy $a] ax ay
            lassign [xy $b] bx by
            if {[lindex $a 0] == [lindex $b 0]} {
                set layer [lindex $a 0]
                rect [layer_name $layer] [expr {min($ax, $bx) - 20}] [expr {min($ay, $by) - 20}] \
                    [expr {max($ax, $bx) + 20}] [expr {max($ay, $by) + 20}]
                foreach node [list $a $b] {
                    dict set linked $node [expr {$ay != $by ? "v" : "h"}] 1
                }
            } else {
                set low [expr {min([lindex $a 0], [lindex $b 0])}]
                rect [expr {$low == 0 ? "via2" : "via3"}] [expr {$ax - 20}] [expr {$ay - 20}] [expr {$ax + 20}] [expr {$ay + 20}]
            }
        }
        foreach node $nodes {
            lassign $node layer
            lassign [xy $node] x y
            if {![dict exists $linked $node]} {
                if {$layer == 1} {
                    rect metal3 [expr {$x - 24}] [expr {$y - 61}] [expr {$x + 24}] [expr {$y + 61}]
                } else {
                    rect [layer_name $layer] [expr {$x - 61}] [expr {$y - 24}] [expr {$x + 61}] [expr {$y + 24}]
                }
            } else {
                foreach direction [dict keys [dict get $linked $node]] {
                    landing $layer $x $y [expr {$direction eq "v"}]
                }
            }
            if {$layer == 2 && [dict exists $pin_info "$net $node"]} {
                # a via up to Metal5: an island's, or the VSS plate's
                rect via4 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
            }
            if {$layer == 0 && [dict exists $pin_info "$net $node"]} {
                set info [dict get $pin_info "$net $node"]
                rect via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
                landing 0 $x $y 0
                switch -- [lindex $info 0] {
                    column {
                        lassign $info - cx d1 d2
                        rect metal1 [expr {$x - 21}] [expr {$y - 29}] [expr {$x + 21}] [expr {$y + 29}]
                        rect metal1 [expr {$x - 16}] [expr {min($y, $d1 + 4)}] [expr {$x + 16}] [expr {max($y, $d2 - 4)}]
                    }
                    gate - rail {}
                    default { fail "unknown pin kind [lindex $info 0]" }
                }
            }
        }
    }
}
