# Magic layout of a cell in rows, sourced by the cell's own script in layout/ once it has set
# cell, cell_sizes (devices, capacitors, caps), pins, probes, the procs cell_blocks (device
# groups, one list a block) and row_group, and the resistor row's resistor_chains and
# resistor_size. Devices come from the kit's Magic generators, one cell a
# device group. The blocks are packed first-fit into rows of one width, each row with a
# channel below it holding one metal2 track a net; metal3 stubs drop from the terminals to the
# tracks, and metal3 spines on the left join the tracks of one net across channels. The
# cap_cmim capacitors stand in columns above the rows, wired on metal4 to the spines.

source [file join [file dirname [info script]] common.tcl]

# Extent and labels of a cell, read from its .mag file.
proc cell_info {name} {
    set channel [open $name.mag r]
    set text [read $channel]
    close $channel
    set layer ""
    lassign {1000000000 1000000000 -1000000000 -1000000000} xmin ymin xmax ymax
    set labels {}
    set rects {}
    # a file without magscale is in lambda, two internal units
    set scale 2
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> a b]} {
        set scale [expr {2 * $a / $b}]
    }
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}] x1 y1 x2 y2
            set xmin [expr {min($xmin, $x1)}]
            set ymin [expr {min($ymin, $y1)}]
            set xmax [expr {max($xmax, $x2)}]
            set ymax [expr {max($ymax, $y2)}]
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> llayer x y label]} {
            lappend labels [list $label [expr {$x * $scale}] [expr {$y * $scale}] $llayer]
        }
    }
    return [dict create name $name bbox [list $xmin $ymin $xmax $ymax] labels $labels rects $rects]
}

proc generate {name device parameters} {
    if {![file exists $name.mag]} {
        load $name
        box 0 0 0 0
        sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $parameters]
        save $name
    }
    return [cell_info $name]
}

# A MOS group as one cell of nf fingers in its own guard ring, so its body is a terminal.
# Terminals: kind {x y}, with the extra metal each needs drawn by draw_terminals.
proc mos_cell {model width length fingers} {
    set tag [expr {$model eq "sg13_hv_pmos" ? "p" : "n"}]
    set name [string map {. p} "${::cell}_${tag}_w${width}_l${length}_f$fingers"]
    set info [generate $name $model [list w $width l $length nf $fingers m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
    set columns {}
    set gates {}
    set body_y ""
    foreach label [dict get $info labels] {
        lassign $label text x y
        if {[regexp {^[DS]\d*$} $text]} {
            lappend columns $x
        } elseif {$text eq "G"} {
            lappend gates [list $x $y]
        } elseif {$text eq "B"} {
            set body_y $y
        }
    }
    set columns [lsort -integer $columns]
    set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set first [lindex $columns 0]
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$first + $i * $pitch}]
    }
    set gate [lindex [lsort -integer -index 0 [lmap g $gates {list [expr {abs([lindex $g 0])}] {*}$g}]] 0]
    set contact [expr {$tag eq "p" ? "hvnsubdiffcont" : "hvpsubdiffcont"}]
    set sides [lmap r [dict get $info rects $contact] {
        expr {[lindex $r 2] - [lindex $r 0] < [lindex $r 3] - [lindex $r 1] ? $r : [continue]}
    }]
    set ring_left [lindex [lsort -integer -index 0 $sides] 0]
    set body_x [expr {([lindex $ring_left 0] + [lindex $ring_left 2]) / 2}]
    # the gate pad clears the drain and source pads only from L = 1 um on
    if {$length < 1.0} {
        fail "$name: L under 1 um leaves no room for the gate's via"
    }
    set bus [expr {$fingers > 1 ? [u 0.25] : 0}]
    if {$fingers > 1 && $width < 0.9} {
        fail "$name: fingers need W >= 0.9 um for the drain and source buses"
    }
    set last_source [lindex $columns [expr {$fingers % 2 == 1 ? $fingers : $fingers - 1}]]
    # vias on the gate row's label and on the middle of the guard ring's bottom side
    set gate_y [lindex $gate 2]
    set body_y [middle_y [dict get $info rects $contact] [lindex $gate 1] $body_y]
    set body_x [expr {$body_x + [u 0.1]}]
    dict set info columns $columns
    dict set info bus $bus
    dict set info terminals [list \
        D [list [lindex $columns 0] $bus] \
        G [list [lindex $gate 1] $gate_y] \
        S [list $last_source [expr {-$bus}]] \
        B [list $body_x $body_y]]
    set xs [lsort -integer [lmap {k p} [dict get $info terminals] {lindex $p 0}]]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] < [u 0.41]} {
            fail "$name: terminals closer than 0.41 um in x ($xs)"
        }
    }
    return $info
}

# Middle in y of the widest rectangle through a point.
proc middle_y {rects x y} {
    set best ""
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
            if {$best eq "" || $x2 - $x1 > [lindex $best 2] - [lindex $best 0]} {
                set best $r
            }
        }
    }
    if {$best eq ""} {
        return $y
    }
    return [expr {([lindex $best 1] + [lindex $best 3]) / 2}]
}

proc resistor_cell {width length} {
    set name [string map {. p} "${::cell}_rppd_w${width}_l$length"]
    set info [generate $name rppd [list w $width l $length nx 1 guard 0 bar 0]]
    foreach label [dict get $info labels] {
        lassign $label text x y
        dict set info terminals $text [list $x $y]
    }
    return $info
}

proc cap_cell {width length} {
    set name [string map {. p} "${::cell}_cmim_w${width}_l$length"]
    return [generate $name cap_cmim [list w $width l $length]]
}

# via stack from metal1 (or metal2) up to metal3 at a point, with legal pads
# Via stack up to metal3 at a point. The metal2 pad runs along the metal it sits on
# (vertical on a drain or source column, horizontal on a gate row or guard ring) and is
# long enough for the 0.144 um2 minimum area; on a bus no pad is needed.
proc via_up {x y from shape} {
    set h [u 0.1]
    set e [u 0.145]
    set long [u 0.26]
    if {$from eq "metal1"} {
        # contact rows and columns carry only 0.16 um of metal1
        set across [u 0.105]
        set along [u 0.15]
        if {$shape eq "vertical"} {
            rect metal1 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
        } else {
            rect metal1 [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
        }
        rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    switch -- $shape {
        vertical { rect metal2 [expr {$x - $e}] [expr {$y - $long}] [expr {$x + $e}] [expr {$y + $long}] }
        horizontal { rect metal2 [expr {$x - $long}] [expr {$y - $e}] [expr {$x + $long}] [expr {$y + $e}] }
    }
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal3 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
}

# via from metal5 down to a metal4 pad
proc via_metal4 {x y} {
    set h [u 0.1]
    rect via4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal4 [expr {$x - [u 0.26]}] [expr {$y - [u 0.15]}] [expr {$x + [u 0.26]}] [expr {$y + [u 0.15]}]
}

# ---------------------------------------------------------------------------------------
# the cell's devices, by group name

set groups {}
foreach row [dict get $cell_sizes devices] {
    lassign $row name model nets width length count
    dict set groups $name [list $model $nets $width $length $count]
}

# placed items: cell x y terminals {net x y from}
set items {}

proc place_mos {group nets x y} {
    global items
    lassign $group model width length fingers
    set info [mos_cell $model $width $length $fingers]
    lassign [dict get $info bbox] x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    set oy [expr {$y - $y1}]
    set terminals {}
    foreach kind {D G S B} net $nets {
        lassign [dict get $info terminals $kind] tx ty
        lappend terminals [list $net [expr {$ox + $tx}] [expr {$oy + $ty}] $kind]
    }
    lappend items [list $info $ox $oy $terminals]
    return [expr {$x2 - $x1}]
}

proc group_of {name} {
    global groups
    lassign [dict get $groups $name] model nets width length count
    return [list [list $model $width $length $count] $nets]
}


set blocks [cell_blocks]

# ---------------------------------------------------------------------------------------
# placement, rows top-down, each followed by its channel. The resistors take the bottom row
# and set the width; the device blocks fill rows of that width first-fit, in their order.

set gap [u 1.0]
set track_pitch [u 0.45]
set spine_pitch [u 0.45]
set resistor_pitch [u 0.8]
set resistor_gap [u 2.0]
set row_top 0
set channels {}
set links {}

proc block_width {block} {
    global gap
    set width 0
    foreach name $block {
        lassign [row_group $name] group nets
        lassign [dict get [mos_cell {*}$group] bbox] x1 y1 x2 y2
        incr width [expr {$x2 - $x1 + $gap}]
    }
    return $width
}

set segments 0
foreach {from to count} $resistor_chains {
    incr segments $count
}
set row_width [expr {$segments * $resistor_pitch + $resistor_gap}]
set rows {}
foreach block $blocks {
    set width [block_width $block]
    if {$width > $row_width} {
        set row_width $width
    }
}
# widest first, so that the narrow blocks fill the ends of the rows
set order {}
foreach block $blocks {
    lappend order [list [block_width $block] [llength $order] $block]
}
set blocks [lmap entry [lsort -integer -decreasing -index 0 [lsort -integer -index 1 $order]] {lindex $entry 2}]
set fill {}
foreach block $blocks {
    set width [block_width $block]
    set placed 0
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {[lindex $fill $i] + $width <= $row_width} {
            lset rows $i [concat [lindex $rows $i] $block]
            lset fill $i [expr {[lindex $fill $i] + $width}]
            set placed 1
            break
        }
    }
    if {!$placed} {
        lappend rows $block
        lappend fill $width
    }
}
if {$segments > 0} {
    lappend rows RESISTORS
}

foreach row $rows {
    set first [llength $items]
    set x 0
    if {$row eq "RESISTORS"} {
        set info [resistor_cell {*}$resistor_size]
        lassign [dict get $info bbox] x1 y1 x2 y2
        set oy [expr {$row_top - $y2}]
        set row_bottom [expr {$row_top - ($y2 - $y1)}]
        foreach {from to count} $resistor_chains {
            for {set i 1} {$i <= $count} {incr i} {
                set ox [expr {$x - $x1}]
                lassign [dict get $info terminals R1] tx ty
                set top [list [expr {$ox + $tx}] [expr {$oy + $ty}]]
                lassign [dict get $info terminals R2] tx ty
                set bottom [list [expr {$ox + $tx}] [expr {$oy + $ty}]]
                set terminals {}
                if {$i == 1} {
                    lappend terminals [list $from {*}$top metal2]
                }
                if {$i == $count} {
                    lappend terminals [list $to {*}[expr {$i % 2 == 1 ? $bottom : $top}] metal2]
                }
                # link i to i+1 at the bottom for odd i, at the top for even i
                if {$i > 1} {
                    lset links end [list {*}[lindex $links end] [expr {$i % 2 == 0 ? $bottom : $top}]]
                }
                if {$i < $count} {
                    lappend links [list [expr {$i % 2 == 1 ? $bottom : $top}] [expr {$i % 2 == 1 ? "bottom" : "top"}]]
                }
                lappend items [list $info $ox $oy $terminals]
                incr x $resistor_pitch
            }
            incr x $resistor_gap
        }
    } else {
        set height 0
        foreach name $row {
            lassign [row_group $name] group nets
            lassign [dict get [mos_cell {*}$group] bbox] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set row_bottom [expr {$row_top - $height}]
        foreach name $row {
            lassign [row_group $name] group nets
            incr x [expr {[place_mos $group $nets $x $row_bottom] + $gap}]
        }
    }

    # the channel: a track a net, in order of first use from the left
    set nets {}
    foreach item [lrange $items $first end] {
        foreach terminal [lindex $item 3] {
            lappend nets [lindex $terminal 0]
        }
    }
    set order {}
    foreach net $nets {
        if {$net ni $order} {
            lappend order $net
        }
    }
    set tracks {}
    set y [expr {$row_bottom - [u 0.8]}]
    foreach net $order {
        dict set tracks $net $y
        incr y [expr {-$track_pitch}]
    }
    lappend channels [list $first [llength $items] $tracks]
    set row_top [expr {$y + $track_pitch - [u 0.8]}]
    puts "$cell: row of [llength $row] blocks, [format %.2f [expr {$x / 200.0}]] um wide, [dict size $tracks] tracks"
}
set cell_bottom $row_top

# ---------------------------------------------------------------------------------------
# the capacitors above the device rows, in columns from the top left. Each has two tabs
# below its plate: the bottom plate's on metal5 and the top plate's on TopMetal1, each taken
# down to metal4, from where a metal4 wire runs left to its net's spine.

set caps {}
set cap_wires {}
# columns: x, top of the free part, width; a capacitor goes into the first column it fits
set columns {}
foreach {name top bottom key} [dict get $cell_sizes capacitors] {
    lassign [dict get $cell_sizes caps $key] cw cl
    set info [cap_cell $cw $cl]
    lassign [dict get $info bbox] x1 y1 x2 y2
    set need [expr {$y2 - $y1 + [u 5.5]}]
    set column -1
    for {set i 0} {$i < [llength $columns]} {incr i} {
        lassign [lindex $columns $i] cx ctop cwidth
        if {$ctop - $need >= $cell_bottom && $x2 - $x1 <= $cwidth} {
            set column $i
            break
        }
    }
    if {$column < 0} {
        set cx 0
        foreach entry $columns {
            lassign $entry ex etop ewidth
            set cx [expr {max($cx, $ex + $ewidth + [u 2.0])}]
        }
        # each column sits 1 um lower than the last, so that no two tabs share a height
        lappend columns [list $cx [expr {-[u 0.5] - [llength $columns] * [u 1.0]}] [expr {$x2 - $x1}]]
        set column [expr {[llength $columns] - 1}]
    }
    lassign [lindex $columns $column] cx ctop cwidth
    set ox [expr {$cx - $x1}]
    set oy [expr {$ctop - $y2}]
    set plate_bottom [expr {$oy + $y1}]
    set bx [expr {$ox - [u 5.0]}]
    set tx [expr {$ox + [u 5.0]}]
    set by [expr {$plate_bottom - [u 1.0]}]
    set ty [expr {$plate_bottom - [u 3.0]}]
    if {$ty - [u 1.0] < $cell_bottom} {
        fail "capacitor $name does not fit above the rows"
    }
    lappend caps [list $info $ox $oy $bx $by $tx $ty]
    lappend items [list $info $ox $oy {}]
    lappend cap_wires [list $bottom $bx $by] [list $top $tx $ty]
    lset columns $column [list $cx [expr {$ty - [u 2.5]}] $cwidth]
    if {$cx + $cwidth > $row_width} {
        fail "capacitor $name needs [expr {($cx + $cwidth) / 200.0}] um of width, the rows give [expr {$row_width / 200.0}]"
    }
}

# ---------------------------------------------------------------------------------------
# drawing

set top_text "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n"
set index 0
foreach item $items {
    lassign $item info ox oy
    set name [dict get $info name]
    lassign [dict get $info bbox] x1 y1 x2 y2
    append top_text "use $name I$index\ntimestamp 0\ntransform 1 0 $ox 0 1 $oy\nbox $x1 $y1 $x2 $y2\n"
    incr index
}
append top_text "<< end >>\n"
set channel [open $cell.mag w]
puts -nonewline $channel $top_text
close $channel
load $cell
select top cell

set h [u 0.1]
set v [u 0.1]
set e [u 0.145]

# drain and source buses of multi-finger devices
foreach item $items {
    lassign $item info ox oy
    if {![dict exists $info columns] || [dict get $info bus] == 0} {
        continue
    }
    set bus [dict get $info bus]
    set columns [dict get $info columns]
    foreach parity {0 1} y [list $bus [expr {-$bus}]] {
        set xs {}
        set i 0
        foreach column $columns {
            if {$i % 2 == $parity} {
                set cx [expr {$ox + $column}]
                set cy [expr {$oy + $y}]
                rect metal1 [expr {$cx - [u 0.105]}] [expr {$cy - [u 0.15]}] [expr {$cx + [u 0.105]}] [expr {$cy + [u 0.15]}]
                rect via1 [expr {$cx - $v}] [expr {$cy - $v}] [expr {$cx + $v}] [expr {$cy + $v}]
                lappend xs $cx
            }
            incr i
        }
        set cy [expr {$oy + $y}]
        set reach [expr {max([u 0.16], ([u 0.72] - ([lindex $xs end] - [lindex $xs 0])) / 2)}]
        rect metal2 [expr {[lindex $xs 0] - $reach}] [expr {$cy - $h}] [expr {[lindex $xs end] + $reach}] [expr {$cy + $h}]
    }
}

# resistor links on metal2
foreach link $links {
    lassign $link a side b
    lassign $a ax ay
    lassign $b bx by
    rect metal2 [expr {$ax - $e}] [expr {$ay - $h}] [expr {$bx + $e}] [expr {$ay + $h}]
}

# capacitor tabs, each taken down to a metal4 pad
foreach cap $caps {
    lassign $cap info ox oy bx by tx ty
    lassign [dict get $info bbox] x1 y1 x2 y2
    set plate_bottom [expr {$oy + $y1}]
    rect metal5 [expr {$bx - [u 0.5]}] [expr {$by - [u 0.5]}] [expr {$bx + [u 0.5]}] [expr {$plate_bottom + [u 0.5]}]
    via_metal4 $bx $by
    set contact [lindex [dict get $info rects mimcapcontact] 0]
    set cbottom [expr {$oy + [lindex $contact 1]}]
    rect metal6 [expr {$tx - [u 0.82]}] [expr {$ty - [u 0.82]}] [expr {$tx + [u 0.82]}] [expr {$cbottom + [u 1.0]}]
    rect via5 [expr {$tx - [u 0.31]}] [expr {$ty - [u 0.31]}] [expr {$tx + [u 0.31]}] [expr {$ty + [u 0.31]}]
    rect metal5 [expr {$tx - [u 0.41]}] [expr {$ty - [u 0.41]}] [expr {$tx + [u 0.41]}] [expr {$ty + [u 0.41]}]
    via_metal4 $tx $ty
}

# stubs and tracks
set spans {}
set uses {}
foreach channel_info $channels {
    lassign $channel_info first last tracks
    foreach item [lrange $items $first [expr {$last - 1}]] {
        foreach terminal [lindex $item 3] {
            lassign $terminal net x y from
            switch -- $from {
                metal2 { via_up $x $y metal2 vertical }
                D - S {
                    if {[dict get [lindex $item 0] bus] == 0} {
                        via_up $x $y metal1 vertical
                    } else {
                        via_up $x $y metal2 none
                    }
                }
                G - B { via_up $x $y metal1 horizontal }
            }
            set ty [dict get $tracks $net]
            rect metal3 [expr {$x - $h}] [expr {$ty - $e}] [expr {$x + $h}] [expr {$y + $e}]
            rect via2 [expr {$x - $v}] [expr {$ty - $v}] [expr {$x + $v}] [expr {$ty + $v}]
            dict lappend spans "$net $ty" $x
        }
    }
    foreach net [dict keys $tracks] {
        dict lappend uses $net [dict get $tracks $net]
    }
}

# spines for nets on more than one channel, the pins and the capacitors' nets, left of everything
set cap_nets [lsort -unique [lmap wire $cap_wires {lindex $wire 0}]]
foreach net $cap_nets {
    if {![dict exists $uses $net]} {
        fail "capacitor net $net is on no track"
    }
}
# Each spine runs from its net's lowest track or capacitor wire to its highest. Spines whose
# runs are at least 0.6 um apart share a column; a new column opens 0.45 um further left.
set runs {}
foreach net [lsort [dict keys $uses]] {
    if {[llength [dict get $uses $net]] > 1 || $net in $pins || $net in $cap_nets} {
        set ends [dict get $uses $net]
        foreach wire $cap_wires {
            if {[lindex $wire 0] eq $net} {
                lappend ends [lindex $wire 2]
            }
        }
        set ends [lsort -integer $ends]
        set low [expr {[lindex $ends 0] - $e}]
        set high [expr {max([lindex $ends end] + $e, [lindex $ends 0] + [u 0.8])}]
        lappend runs [list $net $low $high]
    }
}
set spines {}
set spine_runs {}
set column_low {}
foreach run [lsort -integer -decreasing -index 2 $runs] {
    lassign $run net low high
    set column -1
    for {set i 0} {$i < [llength $column_low]} {incr i} {
        if {[lindex $column_low $i] - [u 0.6] >= $high} {
            set column $i
            break
        }
    }
    if {$column < 0} {
        lappend column_low $low
        set column [expr {[llength $column_low] - 1}]
    } else {
        lset column_low $column $low
    }
    dict set spines $net [expr {-[u 1.5] - $column * $spine_pitch}]
    dict set spine_runs $net [list $low $high]
}
dict for {key xs} $spans {
    lassign $key net ty
    set xs [lsort -integer $xs]
    set xl [lindex $xs 0]
    if {[dict exists $spines $net]} {
        set xl [dict get $spines $net]
    }
    rect metal2 [expr {$xl - $e}] [expr {$ty - $h}] [expr {[lindex $xs end] + $e}] [expr {$ty + $h}]
}
# metal4 from each capacitor tab left to its spine, with a via down to it; no two nets' metal4
# may come closer than 0.21 um
set metal4 {}
foreach wire $cap_wires {
    lassign $wire net x y
    set sx [dict get $spines $net]
    lappend metal4 [list $net [expr {$sx - [u 0.15]}] [expr {$y - [u 0.15]}] [expr {$x + [u 0.26]}] [expr {$y + [u 0.15]}]]
    rect metal4 {*}[lrange [lindex $metal4 end] 1 end]
    rect via3 [expr {$sx - $v}] [expr {$y - $v}] [expr {$sx + $v}] [expr {$y + $v}]
}
foreach a $metal4 {
    foreach b $metal4 {
        lassign $a na ax1 ay1 ax2 ay2
        lassign $b nb bx1 by1 bx2 by2
        set space [u 0.21]
        if {$na ne $nb && $ax1 < $bx2 + $space && $bx1 < $ax2 + $space && $ay1 < $by2 + $space && $by1 < $ay2 + $space} {
            fail "metal4 of $na and $nb too close near y [expr {$ay1 / 200.0}] um"
        }
    }
}
dict for {net sx} $spines {
    lassign [dict get $spine_runs $net] low high
    rect metal3 [expr {$sx - $h}] $low [expr {$sx + $h}] $high
    foreach ty [dict get $uses $net] {
        rect via2 [expr {$sx - $v}] [expr {$ty - $v}] [expr {$sx + $v}] [expr {$ty + $v}]
    }
}

# a net's label on its spine, at its highest track
proc label_spine {net} {
    global spines uses h
    if {![dict exists $spines $net]} {
        fail "net $net is on no spine"
    }
    set sx [dict get $spines $net]
    set ty [lindex [lsort -integer [dict get $uses $net]] end]
    box [expr {$sx - $h}]i [expr {$ty - $h}]i [expr {$sx + $h}]i [expr {$ty + $h}]i
    label $net c metal3
}

# pins, labelled on their spines
set number 1
foreach pin $pins {
    label_spine $pin
    port make $number
    incr number
}

# probe nets labelled on their spines, not ports, so that a bench can reach them on the
# extracted cell under a layout fault too
foreach net $probes {
    label_spine $net
}

finish_cell
quit -noprompt
