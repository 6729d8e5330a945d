# Sub-block schematics drawn as a designer draws them, one rule a kind of sub-block: pMOS above
# nMOS, series devices stacked drain to source, cross-coupled pairs crossed, signals left to
# right, VDD along the top and VSS along the bottom. A sheet is a dict of instances, wires,
# labels and ports; each rule takes the sub-block's device rows {name model nets w l count}
# with the sub-block's own net names and returns the sheet.

namespace eval riot::draw {
    # the kit's symbols: pin offsets of an unmirrored instance, in the order of the netlist's nets
    variable pins {
        sg13_hv_nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sg13_hv_pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        cap_cmim {c0 {0 -30} c1 {0 30}}
        rppd {P {0 -30} M {0 30}}
    }
}

proc riot::draw::new {} {
    return [dict create instances {} wires {} labels {} ports {} at {}]
}

# A device row by its name in the rows given.
proc riot::draw::row {rows name} {
    set row [lsearch -inline -index 0 $rows $name]
    if {$row eq ""} {
        riot::fail "internal: no device $name in the sub-block"
    }
    return $row
}

# Places device $name of $rows with its origin (the gate's line) at x, y, mirrored when flip
# is 1 (gate on the right). Each pin's point is kept under at as NAME.PIN.
proc riot::draw::device {sheetVar rows name x y {flip 0}} {
    upvar 1 $sheetVar sheet
    variable pins
    lassign [row $rows $name] name model nets width length count
    set attributes [format "l=%gu w=%gu ng=1 m=%d model=%s spiceprefix=X" $length $width $count $model]
    if {$model eq "cap_cmim"} {
        set attributes [format "model=cap_cmim w=%gu l=%gu m=1 spiceprefix=X" $width $length]
    }
    dict lappend sheet instances [list sg13g2_pr/$model.sym $x $y [list 0 $flip] $name $attributes]
    set sign [expr {$flip ? -1 : 1}]
    foreach {pin offset} [dict get $pins $model] net $nets {
        lassign $offset dx dy
        dict set sheet at $name.$pin [list [expr {$x + $sign * $dx}] [expr {$y + $dy}] $net]
    }
    if {$model in {sg13_hv_nmos sg13_hv_pmos}} {
        dict lappend sheet bodies [list $name $flip]
    }
}

# No wire or pin of another net meets the vertical line at x from y1 to y2.
proc riot::draw::clear {sheet net x y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach wire [dict get $sheet wires] {
        lassign $wire ax ay bx by other
        if {$other eq $net} {
            continue
        }
        if {[expr {min($ax, $bx)}] <= $x && $x <= [expr {max($ax, $bx)}] && [expr {min($ay, $by)}] <= $high
                && $low <= [expr {max($ay, $by)}]} {
            return 0
        }
    }
    dict for {key point} [dict get $sheet at] {
        lassign $point px py other
        if {$other ne $net && $px == $x && $py >= $low && $py <= $high} {
            return 0
        }
    }
    return 1
}

# Each body: tied to its source by a short loop when they share a net, else by a line beside
# the device to the rail of its net (VDD up, VSS down), else by a label.
proc riot::draw::bodies {sheetVar} {
    upvar 1 $sheetVar sheet
    set top [dict get $sheet top]
    set bottom [dict get $sheet bottom]
    if {![dict exists $sheet bodies]} {
        return
    }
    foreach item [dict get $sheet bodies] {
        lassign $item name flip
        set sign [expr {$flip ? -1 : 1}]
        lassign [pin $sheet $name B] bx by net
        lassign [pin $sheet $name S] sx sy snet
        set ex [expr {$bx + $sign * 6}]
        if {$net eq $snet} {
            wire sheet $net $bx $by $ex $by $ex $sy $sx $sy
        } elseif {$net in {VDD VSS} && [clear $sheet $net $ex $by [expr {$net eq "VDD" ? $top : $bottom}]]} {
            set y [expr {$net eq "VDD" ? $top : $bottom}]
            wire sheet $net $bx $by $ex $by $ex $y
            tap sheet $net $ex
        } else {
            # a label on a short stub, above a pMOS and below an nMOS, clear of the device's text
            set pmos [expr {[lindex [lsearch -inline -index 4 [dict get $sheet instances] $name] 0] eq "sg13g2_pr/sg13_hv_pmos.sym"}]
            set ey [expr {$by + ($pmos ? -12 : 12)}]
            wire sheet $net $bx $by $ex $by $ex $ey
            dict lappend sheet labels [list $ex $ey $net [expr {$pmos ? "top" : "bottom"}]]
        }
    }
    dict unset sheet bodies
}

# The point of a device's pin, and its net.
proc riot::draw::pin {sheet name pin} {
    if {![dict exists $sheet at $name.$pin]} {
        riot::fail "internal: no pin $name.$pin on the sheet"
    }
    return [dict get $sheet at $name.$pin]
}

# A wire through the points given (x y ...), each piece horizontal or vertical, of net.
proc riot::draw::wire {sheetVar net args} {
    upvar 1 $sheetVar sheet
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i $i+3] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            riot::fail "internal: a slanted wire of $net"
        }
        if {$x1 != $x2 || $y1 != $y2} {
            dict lappend sheet wires [list $x1 $y1 $x2 $y2 $net]
        }
    }
}

# Joins pin a to pin b of the same net: vertical first when $vertical, else horizontal first.
proc riot::draw::join {sheetVar a b {vertical 1}} {
    upvar 1 $sheetVar sheet
    lassign [pin $sheet {*}[split $a .]] x1 y1 net
    lassign [pin $sheet {*}[split $b .]] x2 y2 other
    if {$net ne $other} {
        riot::fail "internal: $a is on $net, $b on $other"
    }
    if {$vertical} {
        wire sheet $net $x1 $y1 $x1 $y2 $x2 $y2
    } else {
        wire sheet $net $x1 $y1 $x2 $y1 $x2 $y2
    }
}

# A label of the pin's net at the end of a stub of length 20 leaving the pin to the side given.
proc riot::draw::tag {sheetVar pinname side} {
    upvar 1 $sheetVar sheet
    lassign [pin $sheet {*}[split $pinname .]] x y net
    lassign [dict get {left {-20 0} right {20 0} top {0 -20} bottom {0 20}} $side] dx dy
    wire sheet $net $x $y [expr {$x + $dx}] [expr {$y + $dy}]
    dict lappend sheet labels [list [expr {$x + $dx}] [expr {$y + $dy}] $net $side]
}

# A pin's net run to a rail, VDD along the top and VSS along the bottom, drawn by rails.
proc riot::draw::rail {sheetVar pinname} {
    upvar 1 $sheetVar sheet
    lassign [pin $sheet {*}[split $pinname .]] x y net
    if {$net ni {VDD VSS}} {
        riot::fail "internal: $pinname is on $net, no rail"
    }
    dict lappend sheet pending [list $x $y $net]
}

# A point where a net meets its rail.
proc riot::draw::tap {sheetVar net x} {
    upvar 1 $sheetVar sheet
    set xs [expr {[dict exists $sheet taps $net] ? [dict get $sheet taps $net] : {}}]
    lappend xs $x
    dict set sheet taps $net $xs
}

# The rails 40 above and below everything drawn, the pins run to them, the bodies, and each
# rail as wires between its taps, labelled at its left end.
proc riot::draw::rails {sheetVar} {
    upvar 1 $sheetVar sheet
    set ys {}
    dict for {key point} [dict get $sheet at] {
        lappend ys [lindex $point 1]
    }
    foreach wire [dict get $sheet wires] {
        lappend ys [lindex $wire 1] [lindex $wire 3]
    }
    set top [expr {[tcl::mathfunc::min {*}$ys] - 40}]
    set bottom [expr {[tcl::mathfunc::max {*}$ys] + 40}]
    dict set sheet top $top
    dict set sheet bottom $bottom
    if {[dict exists $sheet pending]} {
        foreach item [dict get $sheet pending] {
            lassign $item x y net
            wire sheet $net $x $y $x [expr {$net eq "VDD" ? $top : $bottom}]
            tap sheet $net $x
        }
        dict unset sheet pending
    }
    bodies sheet
    foreach {net y} [list VDD $top VSS $bottom] {
        if {![dict exists $sheet taps $net]} {
            continue
        }
        set xs [lsort -real -unique [dict get $sheet taps $net]]
        set start [expr {[lindex $xs 0] - 40}]
        set xs [linsert $xs 0 $start]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            wire sheet $net [lindex $xs $i-1] $y [lindex $xs $i] $y
        }
        dict lappend sheet labels [list $start $y $net left]
    }
}

# The sub-block's ports, in the order of its subcircuit line, as a column of iopins on the left.
proc riot::draw::ports {sheetVar ports} {
    upvar 1 $sheetVar sheet
    dict set sheet ports $ports
}

# A sub-block of a kind from its rows: the sheet, its port order and what each port carries.
proc riot::draw::block {kind rows} {
    switch -- $kind {
        hold { return [hold $rows] }
        strongarm { return [strongarm $rows] }
        srlatch { return [srlatch $rows] }
        weight { return [weight $rows] }
        detector { return [detector $rows] }
        pair { return [pair $rows] }
        default { riot::fail "internal: no drawing rule for a sub-block of kind $kind" }
    }
}

proc riot::draw::has {rows name} {
    return [expr {[lsearch -index 0 $rows $name] >= 0}]
}

# Follower hold: the pass switch MP from IN to the follower's gate G, which MQ (and MQ2) pull
# down; the follower MF from VDD drives H, which holds C; the reset stack MR1 over MR2 and the
# clear stack MK1 over MK2 discharge H. Left to right: pass, pull-downs, follower, capacitor,
# reset, clear.
proc riot::draw::hold {rows} {
    set sheet [new]
    set pulls [expr {[has $rows MQ2] ? {MQ MQ2} : {MQ}}]
    set stacks [expr {[has $rows MK1] ? {MR1 MR2 MK1 MK2} : {MR1 MR2}}]
    device sheet $rows MP 0 -60
    set x 160
    foreach device $pulls {
        device sheet $rows $device $x 60
        incr x 160
    }
    device sheet $rows MF $x -100
    set cx [expr {$x + 160}]
    device sheet $rows C $cx 60
    set x [expr {$cx + 160}]
    foreach {upper lower} $stacks {
        device sheet $rows $upper $x 20
        device sheet $rows $lower $x 100
        incr x 200
    }
    # IN comes in from the left above the pass switch, into its drain; its gate from the left
    lassign [pin $sheet MP D] dx dy inet
    wire sheet $inet $dx $dy $dx [expr {$dy - 20}] [expr {$dx - 80}] [expr {$dy - 20}]
    dict lappend sheet labels [list [expr {$dx - 80}] [expr {$dy - 20}] $inet left]
    tag sheet MP.G left
    # G: the pass switch's source, the pull-downs' drains and the follower's gate, on a line
    lassign [pin $sheet MP S] gx gy gnet
    lassign [pin $sheet MF G] fx fy
    set line 0
    wire sheet $gnet $gx $gy $gx $line
    set xs [list $gx]
    foreach device $pulls {
        lassign [pin $sheet $device D] dx dy
        wire sheet $gnet $dx $dy $dx $line
        lappend xs $dx
        tag sheet $device.G left
        rail sheet $device.S
    }
    lappend xs [expr {$fx - 20}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        wire sheet $gnet [lindex $xs $i-1] $line [lindex $xs $i] $line
    }
    wire sheet $gnet [expr {$fx - 20}] $line [expr {$fx - 20}] $fy $fx $fy
    rail sheet MF.D
    # H: the follower's source, the capacitor's top plate and the stacks' drains, on a line
    lassign [pin $sheet MF S] hx hy hnet
    set hline -30
    set xs [list $hx [lindex [pin $sheet C c0] 0]]
    foreach {upper lower} $stacks {
        lappend xs [lindex [pin $sheet $upper D] 0]
    }
    foreach point [concat MF.S C.c0 [lmap {upper lower} $stacks {string cat $upper .D}]] {
        lassign [pin $sheet {*}[split $point .]] px py
        wire sheet $hnet $px $py $px $hline
    }
    set end [expr {[lindex $xs end] + 80}]
    lappend xs $end
    for {set i 1} {$i < [llength $xs]} {incr i} {
        wire sheet $hnet [lindex $xs $i-1] $hline [lindex $xs $i] $hline
    }
    dict lappend sheet labels [list $end $hline $hnet right]
    rail sheet C.c1
    foreach {upper lower} $stacks {
        join sheet $upper.S $lower.D
        tag sheet $upper.G left
        tag sheet $lower.G left
        rail sheet $lower.S
    }
    rails sheet
    return $sheet
}

# StrongARM latch with its output inverters. The tail MT from VDD feeds the input pair, MI1
# (INP, from the left) and MI2 (INN, from the right), whose drains X and Y feed the
# cross-coupled pMOS MP1 and MP2 over the nMOS MN1 and MN2 into the outputs OP and ON; each
# side's gates are joined and crossed to the other side's output. The resets MZ3 and MZ1 (X,
# OP) with the capacitors MC3 and MC1 stand to the left, MZ4 and MZ2 (Y, ON) with MC4 and MC2
# to the right, and the inverters of OP and ON on the far right.
proc riot::draw::strongarm {rows} {
    set sheet [new]
    device sheet $rows MT 160 -140
    device sheet $rows MI1 80 -40
    device sheet $rows MI2 280 -40 1
    device sheet $rows MP1 120 60 1
    device sheet $rows MP2 240 60
    device sheet $rows MN1 120 140 1
    device sheet $rows MN2 240 140
    rail sheet MT.S
    tag sheet MT.G left
    tag sheet MI1.G left
    tag sheet MI2.G right
    # the tail's drain feeds both sources
    lassign [pin $sheet MT D] tx ty tnet
    lassign [pin $sheet MI1 S] ax ay
    lassign [pin $sheet MI2 S] bx by
    wire sheet $tnet $tx $ty $tx -90
    wire sheet $tnet $ax $ay $ax -90 $bx -90 $bx $by
    join sheet MI1.D MP1.S
    join sheet MI2.D MP2.S
    join sheet MP1.D MN1.D
    join sheet MP2.D MN2.D
    rail sheet MN1.S
    rail sheet MN2.S
    # each side's gates joined on a line, crossed to the other side's output
    foreach {upper lower column output level} {MP1 MN1 160 MP2.D 95 MP2 MN2 200 MP1.D 105} {
        lassign [pin $sheet $upper G] ux uy net
        lassign [pin $sheet $lower G] lx ly
        wire sheet $net $ux $uy $column $uy $column $ly $lx $ly
        lassign [pin $sheet {*}[split $output .]] ox oy onet
        if {$onet ne $net} {
            riot::fail "internal: the latch's gates of $upper are on $net, not $onet"
        }
        wire sheet $net $ox $level $column $level
    }
    # X and OP to the left, Y and ON to the right: resets below, capacitors above
    foreach {node reset cap x level flip} {MI1.D MZ3 MC3 -60 10 0 MP1.D MZ1 MC1 -220 100 0
            MI2.D MZ4 MC4 420 10 1 MP2.D MZ2 MC2 580 100 1} {
        lassign [pin $sheet {*}[split $node .]] nx ny net
        device sheet $rows $reset $x 200 $flip
        rail sheet $reset.S
        tag sheet $reset.G [expr {$flip ? "right" : "left"}]
        lassign [pin $sheet $reset D] rx ry
        set far $rx
        if {[has $rows $cap]} {
            device sheet $rows $cap $x -60 $flip
            lassign [pin $sheet $cap G] cx cy
            wire sheet $net $cx $cy $cx $level
            set far $cx
            # the capacitor's drain, source and body all on VDD
            lassign [pin $sheet $cap D] dx dy
            lassign [pin $sheet $cap S] sx sy
            wire sheet VDD $dx $dy $sx $sy
            rail sheet $cap.S
        }
        wire sheet $net $nx $level $far $level
        wire sheet $net $rx $level $rx $ry
        dict lappend sheet labels [list $far $level $net [expr {$flip ? "right" : "left"}]]
    }
    # the inverters on the right, each from its output's label
    foreach {p n x} {MBPP MBPN 780 MBNP MBNN 1000} {
        device sheet $rows $p $x 20
        device sheet $rows $n $x 120
        rail sheet $p.S
        rail sheet $n.S
        join sheet $p.D $n.D
        lassign [pin $sheet $p G] gx gy net
        lassign [pin $sheet $n G] hx hy
        wire sheet $net $gx $gy [expr {$gx - 20}] $gy [expr {$hx - 20}] $hy $hx $hy
        wire sheet $net [expr {$gx - 20}] 70 [expr {$gx - 40}] 70
        dict lappend sheet labels [list [expr {$gx - 40}] 70 $net left]
        lassign [pin $sheet $p D] ox oy onet
        wire sheet $onet $ox 70 [expr {$ox + 40}] 70
        dict lappend sheet labels [list [expr {$ox + 40}] 70 $onet right]
    }
    rails sheet
    return $sheet
}

# Set-reset latch of two NAND gates: Q = NAND(S, QB) on the left, QB = NAND(R, Q, CLRB) on the
# right, each with its pMOS in parallel above its nMOS in series and its inputs from the left.
# Q crosses right under the right gate's pMOS into its Q inputs; QB returns over the top into
# the left gate's QB inputs.
proc riot::draw::srlatch {rows} {
    set sheet [new]
    set three [has $rows MRP3]
    set gates [list [dict create ups {MSP1 MSP2} downs {MSN2 MSN1} x 0] \
        [dict create ups [expr {$three ? {MRP1 MRP2 MRP3} : {MRP1 MRP2}}] \
            downs [expr {$three ? {MRN3 MRN2 MRN1} : {MRN2 MRN1}}] x 560]]
    set ends {}
    foreach gate $gates {
        set x0 [dict get $gate x]
        set ups [dict get $gate ups]
        set downs [dict get $gate downs]
        set x $x0
        foreach up $ups {
            device sheet $rows $up $x -100
            rail sheet $up.S
            incr x 200
        }
        set sx [expr {$x - 200}]
        set y 20
        set previous ""
        foreach down $downs {
            device sheet $rows $down $sx $y
            if {$previous ne ""} {
                join sheet $previous.S $down.D
            }
            set previous $down
            incr y 80
        }
        rail sheet $previous.S
        # the output line joins the pMOS drains and the top nMOS drain
        lassign [pin $sheet [lindex $downs 0] D] ox oy net
        set line -40
        set xs {}
        foreach point [concat [lmap up $ups {string cat $up .D}] [lindex $downs 0].D] {
            lassign [pin $sheet {*}[split $point .]] px py
            wire sheet $net $px $py $px $line
            lappend xs $px
        }
        set xs [lsort -real -unique $xs]
        set end [expr {[lindex $xs end] + 80}]
        lappend xs $end
        for {set i 1} {$i < [llength $xs]} {incr i} {
            wire sheet $net [lindex $xs $i-1] $line [lindex $xs $i] $line
        }
        dict lappend sheet labels [list $end $line $net right]
        lappend ends [list $end $line $net]
    }
    # the inputs from outside
    foreach device [list MSP1 MSN1 MRP1 MRN1 {*}[expr {$three ? {MRP3 MRN3} : {}}]] {
        tag sheet $device.G left
    }
    # Q: from the left gate's output, under the right gate's pMOS, into MRP2 and MRN2
    lassign [lindex $ends 0] qx qy q
    lassign [pin $sheet MRP2 G] px py
    lassign [pin $sheet MRN2 G] nx ny
    set column [expr {$px - 20}]
    wire sheet $q [expr {$qx - 40}] $qy [expr {$qx - 40}] -60 $column -60
    wire sheet $q $column $py $column $ny
    wire sheet $q $column $py $px $py
    wire sheet $q $column $ny $nx $ny
    # QB: from the right gate's output, over the top, into MSP2 and MSN2
    lassign [lindex $ends 1] bx by qb
    lassign [pin $sheet MSP2 G] px py
    lassign [pin $sheet MSN2 G] nx ny
    set column [expr {$px - 20}]
    wire sheet $qb [expr {$bx - 40}] $by [expr {$bx - 40}] -160 $column -160 $column $ny
    wire sheet $qb $column $py $px $py
    wire sheet $qb $column $ny $nx $ny
    rails sheet
    return $sheet
}

# Tail weight: the inverter MIP over MIN turns IT into the switch's gate ITN; the source MW from
# VDD over the switch MS into T.
proc riot::draw::weight {rows} {
    set sheet [new]
    device sheet $rows MIP 0 -40
    device sheet $rows MIN 0 60
    device sheet $rows MW 200 -100
    device sheet $rows MS 200 -20
    rail sheet MIP.S
    rail sheet MIN.S
    join sheet MIP.D MIN.D
    lassign [pin $sheet MIP G] ax ay net
    lassign [pin $sheet MIN G] bx by
    wire sheet $net $ax $ay [expr {$ax - 20}] $ay [expr {$bx - 20}] $by $bx $by
    dict lappend sheet labels [list [expr {$ax - 40}] [expr {($ay + $by) / 2}] $net left]
    wire sheet $net [expr {$ax - 20}] [expr {($ay + $by) / 2}] [expr {$ax - 40}] [expr {($ay + $by) / 2}]
    lassign [pin $sheet MIP D] ox oy onet
    lassign [pin $sheet MS G] gx gy
    wire sheet $onet $ox $oy $ox [expr {$oy + 10}] [expr {$gx - 40}] [expr {$oy + 10}] [expr {$gx - 40}] $gy $gx $gy
    rail sheet MW.S
    tag sheet MW.G left
    join sheet MW.D MS.S
    # T leaves below the switch, to the right
    lassign [pin $sheet MS D] tx ty tnet
    wire sheet $tnet $tx $ty $tx [expr {$ty + 20}] [expr {$tx + 80}] [expr {$ty + 20}]
    dict lappend sheet labels [list [expr {$tx + 80}] [expr {$ty + 20}] $tnet right]
    rails sheet
    return $sheet
}

# Detector half: the tank terminal L couples into X through C1, C2 holds X to VSS, the bleed
# MBL1 over MBL2 pulls X up, the clamp MC (gate NR) and the follower MF (into P) on the right.
proc riot::draw::detector {rows} {
    set sheet [new]
    device sheet $rows C1 0 60
    device sheet $rows MBL1 120 -120
    device sheet $rows MBL2 120 -40
    device sheet $rows C2 200 80
    device sheet $rows MC 320 60 1
    device sheet $rows MF 420 60
    # the tank terminal comes in from the left under C1
    lassign [pin $sheet C1 c1] lx ly lnet
    wire sheet $lnet $lx $ly $lx [expr {$ly + 20}] [expr {$lx - 60}] [expr {$ly + 20}]
    dict lappend sheet labels [list [expr {$lx - 60}] [expr {$ly + 20}] $lnet left]
    rail sheet MBL1.S
    join sheet MBL1.D MBL2.S
    tag sheet MBL1.G left
    tag sheet MBL2.G left
    rail sheet C2.c1
    # X: C1's upper plate, the bleed's drain, C2, the clamp's source and the follower's gate
    set line 10
    set net [lindex [pin $sheet C1 c0] 2]
    set xs {}
    foreach point {C1.c0 MBL2.D C2.c0 MC.S} {
        lassign [pin $sheet {*}[split $point .]] px py
        wire sheet $net $px $py $px $line
        lappend xs $px
    }
    lassign [pin $sheet MF G] gx gy
    lappend xs [expr {$gx - 20}]
    wire sheet $net [expr {$gx - 20}] $line [expr {$gx - 20}] $gy $gx $gy
    set xs [lsort -real -unique $xs]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        wire sheet $net [lindex $xs $i-1] $line [lindex $xs $i] $line
    }
    tag sheet MC.G right
    rail sheet MC.D
    rail sheet MF.D
    tag sheet MF.S right
    rails sheet
    return $sheet
}

# The cross-coupled pair: M1 and M2 face each other, their sources on T above, each drain below
# crossed to the other's gate, A leaving to the left and B to the right.
proc riot::draw::pair {rows} {
    set sheet [new]
    device sheet $rows M1 0 0 1
    device sheet $rows M2 200 0
    lassign [pin $sheet M1 S] ax ay tnet
    lassign [pin $sheet M2 S] bx by
    wire sheet $tnet $ax $ay $ax -60 $bx -60 $bx $by
    wire sheet $tnet 100 -60 100 -80
    dict lappend sheet labels [list 100 -80 $tnet top]
    lassign [pin $sheet M1 D] x1 y1 a
    lassign [pin $sheet M2 D] x2 y2 b
    lassign [pin $sheet M1 G] g1x g1y
    lassign [pin $sheet M2 G] g2x g2y
    # B: M2's drain, under the pair to the left, up into M1's gate
    wire sheet $b $x2 $y2 $x2 50 90 50 90 $g1y $g1x $g1y
    # A: M1's drain, lower, to the right, up across B into M2's gate
    wire sheet $a $x1 $y1 $x1 60 110 60 110 $g2y $g2x $g2y
    wire sheet $a $x1 60 [expr {$x1 - 60}] 60
    dict lappend sheet labels [list [expr {$x1 - 60}] 60 $a left]
    wire sheet $b $x2 50 [expr {$x2 + 60}] 50
    dict lappend sheet labels [list [expr {$x2 + 60}] 50 $b right]
    rails sheet
    return $sheet
}

# xschem text of a sheet, with the ports as a column of iopins on the left.
proc riot::draw::text {sheet header} {
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set xs {}
    foreach item [dict get $sheet instances] {
        lappend xs [lindex $item 1]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 300}]
    append text "T {$header} $left -340 0 0 0.3 0.3 {}\n"
    set count 0
    foreach port [dict get $sheet ports] {
        append text "C {iopin.sym} $left [expr {-260 + $count * 30}] 0 0 {name=p$count lab=$port}\n"
        incr count
    }
    set label 0
    append text [riot::schematic::items [dict get $sheet instances] [dict get $sheet wires] [dict get $sheet labels] label]
    return $text
}
