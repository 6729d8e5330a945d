# xschem schematics drawn by function: each group is a row of instances between two wiring
# channels, and the groups are packed onto the sheet in shelves.

namespace eval riot::schematic {
    variable track_step 20
    variable stub 20
    variable escape 15
    variable label_reach 30
    variable sheet_width 2600
    variable gap 100
    # each symbol's model, rotation, width in the row, and its pins: name, offset from the
    # origin and the side the pin leaves by; rppd lies across the row so that a chain reads
    # left to right
    variable symbols {
        sg13_hv_pmos {model sg13_hv_pmos rotation {0 0} width 140 pins {D 20 30 bottom G -20 0 left S 20 -30 top B 20 0 right}}
        sg13_hv_nmos {model sg13_hv_nmos rotation {0 0} width 140 pins {D 20 -30 top G -20 0 left S 20 30 bottom B 20 0 right}}
        rppd {model rppd rotation {3 0} width 100 pins {P -30 0 left M 30 0 right}}
        cap_cmim {model cap_cmim rotation {0 0} width 100 pins {c0 0 -30 top c1 0 30 bottom}}
    }
}

# A part is one instance: name, symbol, the nets in the symbol's pin order, and its attributes.
proc riot::schematic::part {name symbol nets attributes} {
    variable symbols
    if {![dict exists $symbols $symbol]} {
        riot::fail "internal: no schematic symbol $symbol"
    }
    if {[llength $nets] != [llength [dict get $symbols $symbol pins]] / 4} {
        riot::fail "internal: $name has [llength $nets] nets for the pins of $symbol"
    }
    return [dict create name $name symbol $symbol nets $nets attributes $attributes]
}

# Places one group's parts in a row at the origin. A net whose two pins face each other across
# neighbouring parts is one wire, labelled only if it is in $labelled (used by other groups, or
# a pin of the cell). Other nets with two or more pins in the group get a labelled horizontal
# track in the channel above or below the row, and every other pin a stub with a label.
# Returns the instances, wires {x1 y1 x2 y2 net}, labels {x y net side}, pins {x y net} and the
# bounding box {left top right bottom}.
proc riot::schematic::place_group {parts labelled} {
    variable symbols
    variable track_step
    variable stub
    variable escape
    variable label_reach
    if {[llength $parts] == 0} {
        riot::fail "internal: an empty schematic group"
    }

    # pins, and how many of each net the group holds on each side
    set pins {}
    set counts {}
    set origins {}
    set x 0
    set index 0
    set stubbed {}
    foreach part $parts {
        set symbol [dict get $symbols [dict get $part symbol]]
        lappend origins $x
        # a sub-block's symbol has pins close together on a side: each gets a stub and a label
        set alone [expr {[dict exists $symbol stubs] && [dict get $symbol stubs]}]
        foreach {pin dx dy side} [dict get $symbol pins] net [dict get $part nets] {
            lappend pins [list [expr {$x + $dx}] $dy $net $side $index]
            if {$alone} {
                dict set stubbed $index 1
                continue
            }
            dict incr counts $net
            if {$side in {top bottom}} {
                dict incr counts $net,$side
            }
        }
        set x [expr {$x + [dict get $symbol width]}]
        incr index
    }

    # a net whose only two pins face each other across neighbouring parts is one straight wire
    set joined {}
    set by_net {}
    foreach pin $pins {
        dict lappend by_net [lindex $pin 2] $pin
    }
    dict for {net members} $by_net {
        if {[llength $members] != 2 || [dict exists $stubbed [lindex $members 0 4]] || [dict exists $stubbed [lindex $members 1 4]]} {
            continue
        }
        lassign [lsort -integer -index 4 $members] first second
        if {[lindex $first 3] eq "right" && [lindex $second 3] eq "left" && [lindex $second 4] == [lindex $first 4] + 1
                && [lindex $first 1] == [lindex $second 1]} {
            dict set joined $net [list [lindex $first 0] [lindex $first 1] [lindex $second 0] [lindex $second 1]]
            dict unset counts $net
        }
    }

    # a track a net with two or more pins here, in the channel most of its pins face
    set tracks {}
    set depth [dict create top 0 bottom 0]
    dict for {key count} $counts {
        if {[string first , $key] >= 0 || $count < 2} {
            continue
        }
        set top [expr {[dict exists $counts $key,top] ? [dict get $counts $key,top] : 0}]
        set bottom [expr {[dict exists $counts $key,bottom] ? [dict get $counts $key,bottom] : 0}]
        set channel [expr {$top >= $bottom ? "top" : "bottom"}]
        set level [dict get $depth $channel]
        dict incr depth $channel
        set y [expr {60 + $level * $track_step}]
        dict set tracks $key [list $channel [expr {$channel eq "top" ? -$y : $y}]]
    }

    set wires {}
    set labels {}
    set ends {}
    dict for {net line} $joined {
        lappend wires [list {*}$line $net]
        if {$net in $labelled} {
            lassign $line x1 y1 x2 y2
            lappend labels [list [expr {($x1 + $x2) / 2}] $y1 $net top]
        }
    }
    foreach pin $pins {
        lassign $pin x y net side index
        if {[dict exists $joined $net]} {
            continue
        }
        if {[dict exists $tracks $net] && ![dict exists $stubbed $index]} {
            lassign [dict get $tracks $net] channel ty
            if {$side eq $channel} {
                lappend wires [list $x $y $x $ty $net]
                dict lappend ends $net $x
                continue
            }
            if {$side in {left right}} {
                set column [expr {$side eq "left" ? $x - $escape : $x + $escape}]
                lappend wires [list $x $y $column $y $net] [list $column $y $column $ty $net]
                dict lappend ends $net $column
                continue
            }
            # a pin facing away from its net's track is joined by name
        }
        switch -- $side {
            top { set end [list $x [expr {$y - $stub}]] }
            bottom { set end [list $x [expr {$y + $stub}]] }
            left { set end [list [expr {$x - $stub}] $y] }
            right { set end [list [expr {$x + $stub}] $y] }
        }
        lappend wires [list $x $y {*}$end $net]
        lappend labels [list {*}$end $net $side]
    }

    # each track in pieces between its joints, so that every joint is a wire's end
    dict for {net track} $tracks {
        lassign $track channel ty
        set xs [lsort -real -unique [dict get $ends $net]]
        set left [expr {[lindex $xs 0] - $label_reach}]
        set xs [linsert $xs 0 $left]
        lappend labels [list $left $ty $net left]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            lappend wires [list [lindex $xs $i-1] $ty [lindex $xs $i] $ty $net]
        }
    }

    set instances {}
    foreach part $parts x $origins {
        set symbol [dict get $symbols [dict get $part symbol]]
        set path [expr {[dict exists $symbol path] ? [dict get $symbol path] : "sg13g2_pr/[dict get $symbol model].sym"}]
        lappend instances [list $path $x 0 [dict get $symbol rotation] [dict get $part name] \
            [dict get $part attributes]]
    }
    # room for the tracks, and for a tall symbol's stubs and their labels
    set reach 0
    foreach pin $pins {
        set reach [expr {max($reach, abs([lindex $pin 1]))}]
    }
    set tall [expr {$reach > 30 ? $reach + $stub + 50 : 0}]
    set top [expr {-max(60 + max(1, [dict get $depth top]) * $track_step + 20, $tall)}]
    set bottom [expr {max(60 + max(1, [dict get $depth bottom]) * $track_step + 20, $tall)}]
    set right [expr {[lindex $origins end] + 100}]
    return [dict create instances $instances wires $wires labels $labels \
        pins [lmap pin $pins {lrange $pin 0 2}] box [list -120 $top $right $bottom]]
}

proc riot::schematic::shift {group dx dy} {
    set moved [dict create]
    dict set moved instances [lmap item [dict get $group instances] {
        lassign $item model x y rotation name attributes
        list $model [expr {$x + $dx}] [expr {$y + $dy}] $rotation $name $attributes
    }]
    dict set moved wires [lmap item [dict get $group wires] {
        lassign $item x1 y1 x2 y2 net
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] $net
    }]
    dict set moved labels [lmap item [dict get $group labels] {
        lassign $item x y net side
        list [expr {$x + $dx}] [expr {$y + $dy}] $net $side
    }]
    dict set moved pins [lmap item [dict get $group pins] {
        lassign $item x y net
        list [expr {$x + $dx}] [expr {$y + $dy}] $net
    }]
    lassign [dict get $group box] left top right bottom
    dict set moved box [list [expr {$left + $dx}] [expr {$top + $dy}] [expr {$right + $dx}] [expr {$bottom + $dy}]]
    dict set moved title [dict get $group title]
    return $moved
}

# Places the groups {title parts} on the sheet in shelves, left to right, in the order given.
proc riot::schematic::place {groups pins} {
    variable sheet_width
    variable gap

    # a net used by two groups, or a pin of the cell, is labelled where it is joined by a wire
    set users {}
    set labelled $pins
    foreach {title parts} $groups {
        foreach part $parts {
            foreach net [dict get $part nets] {
                dict set users $net $title 1
            }
        }
    }
    dict for {net titles} $users {
        if {[dict size $titles] > 1} {
            lappend labelled $net
        }
    }

    set placed {}
    set x 0
    set y 0
    set shelf 0
    foreach {title parts} $groups {
        set group [place_group $parts $labelled]
        dict set group title $title
        lassign [dict get $group box] left top right bottom
        set width [expr {$right - $left}]
        if {$x > 0 && $x + $width > $sheet_width} {
            set x 0
            set y [expr {$y + $shelf + $gap}]
            set shelf 0
        }
        lappend placed [shift $group [expr {$x - $left}] [expr {$y - $top}]]
        set x [expr {$x + $width + $gap}]
        set shelf [expr {max($shelf, $bottom - $top)}]
    }
    return $placed
}

# The boxes of two groups overlap.
proc riot::schematic::overlap {first second} {
    lassign $first l1 t1 r1 b1
    lassign $second l2 t2 r2 b2
    return [expr {$l1 < $r2 && $l2 < $r1 && $t1 < $b2 && $t2 < $b1}]
}

proc riot::schematic::label_orientation {side} {
    switch -- $side {
        left { return "0 0" }
        right { return "0 1" }
        top { return "1 0" }
        bottom { return "3 0" }
    }
}

# xschem lines of instances {symbol x y {rotation flip} name attributes}, wires {x1 y1 x2 y2
# net} and labels {x y net side}, the labels numbered on from the counter in labelVar.
proc riot::schematic::items {instances wires labels labelVar} {
    upvar 1 $labelVar label
    set text ""
    foreach item $instances {
        lassign $item symbol x y rotation name attributes
        append text "C {$symbol} $x $y $rotation {name=$name[expr {$attributes eq "" ? "" : " $attributes"}]}\n"
    }
    foreach item $wires {
        lassign $item x1 y1 x2 y2 net
        append text "N $x1 $y1 $x2 $y2 {lab=$net}\n"
    }
    foreach item $labels {
        lassign $item x y net side
        append text "C {lab_pin.sym} $x $y [label_orientation $side] {name=l$label sig_type=std_logic lab=$net}\n"
        incr label
    }
    return $text
}

# xschem text of the placed groups, with the cell's pins as iopins in a column on the left.
proc riot::schematic::text {placed pins header} {
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {$header} -400 -200 0 0 0.3 0.3 {}\n"
    set count 0
    foreach pin $pins {
        append text "C {iopin.sym} -300 [expr {$count * 40}] 0 0 {name=p$count lab=$pin}\n"
        incr count
    }
    set label 0
    foreach group $placed {
        lassign [dict get $group box] left top right bottom
        append text "T {[dict get $group title]} [expr {$left + 10}] [expr {$top - 10}] 0 0 0.4 0.4 {}\n"
        append text [items [dict get $group instances] [dict get $group wires] [dict get $group labels] label]
    }
    return $text
}
