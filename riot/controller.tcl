# controller, step 1: the tuning sequence in sg13_hv logic, with CLKX and POR as pins.
#
# The dwell count DW0..DW4 and the code count C0..C3 are one ripple chain of toggle
# flip-flops; C3 ends the sweep, and C1 C0 then count the weight steps. RESET, TRACK and DECIDE
# are flip-flops clocked by the dwell's clock, each fed from a decode of the count that has
# settled for half a period (design review X4). Every register is a static master-slave
# flip-flop or latch with weak keepers and an asynchronous clear.

namespace eval riot::controller {
    variable pins {CLKX START POR TRIP LOAD FC FCODE0 FCODE1 FCODE2 FON NROFF SHORT
        CODE0 CODE1 CODE2 IT0 IT1 IT2 TRACK RESET DECIDE CLEAR DONE MISS VDD VSS}
    # the frame within the last eight counts of a dwell, count L of those eight:
    # L0 the code has stepped, RESET from mid-L0 to mid-L1, TRACK L2 to L5, DECIDE from mid-L6
    # to mid-L7
    variable frame_counts 8
}

# ---------------------------------------------------------------------------------------
# cells, each a list of device rows {name model {d g s b} width length 1}; a cell's devices
# are named M<instance><local name>, its inner nodes <instance><node>

proc riot::controller::mos {rows_var name model d g s w l} {
    upvar $rows_var rows
    set b [expr {$model eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    lappend rows [list $name $model [list $d $g $s $b] $w $l 1]
}

# A static gate from its pull-down and pull-up networks, each a list of series branches in
# parallel: {{a b} {c}} is (a and b) or c. Inner nodes are named <instance>N<k> and <instance>P<k>.
proc riot::controller::gate {inst out down up unit} {
    lassign $unit w l
    set rows {}
    foreach {kind network rail model} [list N $down VSS sg13_hv_nmos P $up VDD sg13_hv_pmos] {
        set k 0
        set j 0
        foreach branch $network {
            set node $out
            set i 0
            foreach input $branch {
                incr i
                incr j
                set next [expr {$i == [llength $branch] ? $rail : "${inst}${kind}[incr k]"}]
                mos rows M${inst}${kind}$j $model $node $input $next $w $l
                set node $next
            }
        }
    }
    return $rows
}

proc riot::controller::inv {inst in out unit} {
    return [gate $inst $out [list [list $in]] [list [list $in]] $unit]
}

proc riot::controller::nand {inst inputs out unit} {
    return [gate $inst $out [list $inputs] [lmap input $inputs {list $input}] $unit]
}

proc riot::controller::nor {inst inputs out unit} {
    return [gate $inst $out [lmap input $inputs {list $input}] [list $inputs] $unit]
}

# A transmission gate between a and b, on while n is high (p its complement).
proc riot::controller::tg {inst a b n p unit} {
    lassign $unit w l
    set rows {}
    mos rows M${inst}N sg13_hv_nmos $a $n $b $w $l
    mos rows M${inst}P sg13_hv_pmos $a $p $b $w $l
    return $rows
}

# out = s ? b : a, two transmission gates.
proc riot::controller::mux {inst a b s sb out unit} {
    return [concat [tg ${inst}A $out $a $sb $s $unit] [tg ${inst}B $out $b $s $sb $unit]]
}

# A latch stage: a transmission gate from d onto node x while g is high, a gate from x to xb
# and a weak inverter back from xb to x. The gate is an inverter, or with a clear a NAND with
# the clear's low-active net (xb forced high) or a NOR with its high-active net (xb forced
# low), so that a clear never fights the transmission gate's driver.
proc riot::controller::stage {inst tag d x xb g gb sizes {clear {}}} {
    set unit [dict get $sizes unit]
    lassign [dict get $sizes keeper] kw kl
    set rows [tg ${inst}T$tag $d $x $g $gb $unit]
    switch [lindex $clear 0] {
        "" {lappend rows {*}[inv ${inst}I$tag $x $xb $unit]}
        nand {lappend rows {*}[nand ${inst}I$tag [list $x [lindex $clear 1]] $xb $unit]}
        nor {lappend rows {*}[nor ${inst}I$tag [list $x [lindex $clear 1]] $xb $unit]}
    }
    mos rows M${inst}K${tag}N sg13_hv_nmos $x $xb VSS $kw $kl
    mos rows M${inst}K${tag}P sg13_hv_pmos $x $xb VDD $kw $kl
    return $rows
}

# A flip-flop taking d on the rising edge of ck (ckb its complement): master node M open while
# ck is low, slave node S open while it is high, q = not S. clear high (clearb low) sets q to
# set, 0 or 1.
proc riot::controller::dff {inst d ck ckb q clear clearb sizes {set 0}} {
    if {$set == 0} {
        set forces [list [list nand $clearb] [list nor $clear]]
    } else {
        set forces [list [list nor $clear] [list nand $clearb]]
    }
    set rows [stage $inst 1 $d ${inst}M ${inst}MB $ckb $ck $sizes [lindex $forces 0]]
    lappend rows {*}[stage $inst 2 ${inst}MB ${inst}S $q $ck $ckb $sizes [lindex $forces 1]]
    return $rows
}

# A toggle flip-flop: a dff whose d is its own qb, from a third inverter, so that both outputs
# are driven and clock the next stage of a ripple count.
proc riot::controller::tff {inst ck ckb q qb clear clearb sizes} {
    set rows [dff $inst $qb $ck $ckb $q $clear $clearb $sizes]
    lappend rows {*}[inv ${inst}I3 $q $qb [dict get $sizes unit]]
    return $rows
}

# A latch open while g is high; qb = not d. clearb low sets qb high.
proc riot::controller::latch {inst d g gb qb clearb sizes} {
    return [stage $inst 1 $d ${inst}M $qb $g $gb $sizes [list nand $clearb]]
}

# ---------------------------------------------------------------------------------------
# the cell

proc riot::controller::devices {sizes} {
    set u [dict get $sizes unit]
    set rows {}

    # clocks: CK0 and CKB0 always run, for START's edge; CKG and CKGB, the dwell's clock, stop
    # while EN is low
    lappend rows {*}[inv IPOR POR PORB $u]
    lappend rows {*}[inv ICK1 CLKX CKB0 $u] {*}[inv ICK2 CKB0 CK0 $u]
    lappend rows {*}[nand GCK {CK0 EN} CKGB $u] {*}[inv ICKG CKGB CKG $u]

    # START's rising edge: S1 takes START (while armed or once the power-on hold has passed),
    # SX takes S1 a count later; CLP is high for the count between. Both are preset by POR
    # to "START low", so a START held high through the power-on hold still counts as an edge.
    lappend rows {*}[gate GST STA {{START ARMED} {START C3Q}} {{START} {ARMED C3Q}} $u]
    lappend rows {*}[dff S1 STA CK0 CKB0 S1Q POR PORB $sizes 1]
    lappend rows {*}[dff SX S1Q CK0 CKB0 SXQ POR PORB $sizes 1]
    # CLP = (not S1Q) and SXQ: START requested now and not a count ago
    lappend rows {*}[inv ISX SXQ SXB $u]
    lappend rows {*}[nor GCL {S1Q SXB} CLP $u]
    lappend rows {*}[nor GCR {POR CLP} CLRB $u] {*}[inv ICLR CLRB CLEAR $u]
    # ARMED: set by the first START edge, cleared by POR only
    lappend rows {*}[nor GA1 {ARMED CLP} ARMEDB $u] {*}[nor GA2 {ARMEDB POR} ARMED $u]

    # dwell count DW0..DW4 on the dwell's clock; the code count C0..C3 on the dwell's end,
    # the carry of DW4 or, with SHORT, of DW2
    lappend rows {*}[tff DW0 CKG CKGB Q0 Q0B CLEAR CLRB $sizes]
    foreach k {1 2 3 4} {
        set j [expr {$k - 1}]
        lappend rows {*}[tff DW$k Q${j}B Q$j Q$k Q${k}B CLEAR CLRB $sizes]
    }
    lappend rows {*}[inv ISH SHORT SHORTB $u]
    lappend rows {*}[mux MXC Q4B Q2B SHORT SHORTB CC $u] {*}[mux MXD Q4 Q2 SHORT SHORTB CCB $u]
    lappend rows {*}[tff C0 CC CCB C0Q C0B CLEAR CLRB $sizes]
    foreach k {1 2 3} {
        set j [expr {$k - 1}]
        lappend rows {*}[tff C$k C${j}B C${j}Q C${k}Q C${k}B CLEAR CLRB $sizes]
    }

    # the frame: F = ARMED and (SHORT or the dwell's last eight counts), FB its complement
    lappend rows {*}[gate GF FB {{ARMED SHORT} {ARMED Q4 Q3}} {{ARMED} {SHORT Q4} {SHORT Q3}} $u]
    # RESET's input, L = 0, taken at the falling edge
    lappend rows {*}[nor GRS {FB Q2 Q1 Q0} RSD $u]
    # TRACK's input, L in 1..4: Q2 xor (Q1 or Q0)
    lappend rows {*}[nand GV {Q1B Q0B} V $u] {*}[nor GVB {Q1 Q0} VB $u]
    lappend rows {*}[mux MXT VB V Q2 Q2B XN $u]
    lappend rows {*}[nor GTR {FB XN} TRD $u]
    # DECIDE's input, L = 6, taken at the falling edge
    lappend rows {*}[nor GDE {FB Q2B Q1B Q0} DED $u]
    lappend rows {*}[dff RS RSD CKGB CKG RESET CLEAR CLRB $sizes]
    lappend rows {*}[dff TR TRD CKG CKGB TRACK CLEAR CLRB $sizes]
    lappend rows {*}[dff DE DED CKGB CKG DECIDE CLEAR CLRB $sizes]

    # DONE, taken as DECIDE falls: the comparator's TRIP at a decision of the weight steps, or
    # the decision of the highest weight (C1) whatever TRIP says. DONE stops the dwell's clock
    # while it is low, half a count after its last rising edge. MISS: done at the highest weight
    # without TRIP
    lappend rows {*}[inv IDE DECIDE DECB $u]
    lappend rows {*}[gate GDD DDB {{C3Q TRIP} {C3Q C1Q}} {{C3Q} {TRIP C1Q}} $u] {*}[inv IDD DDB DD $u]
    lappend rows {*}[dff DN DD DECB DECIDE DONE CLEAR CLRB $sizes]
    lappend rows {*}[inv IDN DONE DONEB $u]
    lappend rows {*}[nor GMS {DONEB C1B TRIP} MISS $u]
    # the dwell's clock runs while armed and not done, and through the power-on hold until the
    # sweep count's carry C3
    lappend rows {*}[nor GID {ARMED C3B} IDLE $u]
    lappend rows {*}[nor GEN {DONE IDLE} EN $u]

    # weights: IT0 while armed, IT1 from the second weight step, IT2 from the third; FON turns
    # all on, NROFF all off
    lappend rows {*}[nor GW0 {FON ARMED} Y0 $u] {*}[nor GI0 {NROFF Y0} IT0 $u]
    lappend rows {*}[gate GW1 Y1 {{FON} {C3Q C1Q} {C3Q C0Q}} {{FON C3Q} {FON C1Q C0Q}} $u]
    lappend rows {*}[nor GI1 {NROFF Y1} IT1 $u]
    lappend rows {*}[gate GW2 Y2 {{FON} {C3Q C1Q}} {{FON C3Q} {FON C1Q}} $u]
    lappend rows {*}[nor GI2 {NROFF Y2} IT2 $u]

    # the stored code; CODE is the sweep's count, after the sweep the stored code, and with FC
    # the forced code FCODE. The decision cell raises LOAD at weight steps too, when the
    # higher weight's peak beats the kept one, while C0 and C1 count weights, so the latches
    # open on LOAD only during the sweep.
    lappend rows {*}[inv ILD LOAD LOADB $u] {*}[nor GLE {LOADB C3Q} LE $u] {*}[inv ILE LE LEB $u]
    lappend rows {*}[inv IFC FC FCB $u]
    # the stored code also while idle, so that the bank holds still through the power-on hold
    lappend rows {*}[nand GSL {C3B ARMED} SEL $u] {*}[inv ISL SEL SELB $u]
    foreach k {0 1 2} {
        lappend rows {*}[latch M$k C${k}Q LE LEB M${k}B CLRB $sizes]
        lappend rows {*}[mux MXS$k C${k}B M${k}B SEL SELB NS$k $u]
        lappend rows {*}[inv IS$k NS$k XS$k $u]
        lappend rows {*}[mux MXF$k XS$k FCODE$k FC FCB CODE$k $u]
    }
    return $rows
}

# ---------------------------------------------------------------------------------------
# sizing

# Drain current of a device of width w at VGS = VDS = the table's top, from a table.
proc riot::controller::on_current {table width length} {
    set point [riot::lookup::by_vgs $table $length 2.1 2.0]
    return [expr {[dict get $point id_w] * $width}]
}

proc riot::controller::off_current {table width length} {
    set point [riot::lookup::by_vgs $table $length 2.1 0.0]
    return [expr {[dict get $point id_w] * $width}]
}

proc riot::controller::size {spec tabledir negres_sizes} {
    set c [dict get $spec controller]
    set frequency [dict get $spec frequency]
    set period [expr {1.0 / $frequency}]
    set corners $riot::tables::corners
    set temps $riot::tables::temps
    set tables {}
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        foreach corner $corners {
            foreach temp $temps {
                dict set tables $device $corner $temp [riot::lookup::load [riot::lookup::table_path $tabledir $device $corner $temp]]
            }
        }
    }

    # the unit device: the narrowest width of the list whose weaker polarity, at the slowest
    # corner and 3.0 V, swings the load by half the supply within edge_share of a period, and
    # whose write path (a transmission gate in series with a unit inverter, half a unit's
    # current) exceeds ratio times the keeper, a weak inverter, at every corner and temperature
    # of the tables
    lassign [dict get $c unit] ulength widths
    lassign [dict get $c keeper] kwidth klength
    set load [expr {[dict get $c load_ff] * 1e-15}]
    set vdd [dict get $c vdd_min]
    set limit [expr {[dict get $c edge_share] * $period}]
    set unit ""
    foreach width $widths {
        set slowest Inf
        set weakest Inf
        set ratio Inf
        set where ""
        foreach corner $corners {
            foreach temp $temps {
                foreach {writer keeper} {sg13_hv_nmos sg13_hv_pmos sg13_hv_pmos sg13_hv_nmos} {
                    set current [on_current [dict get $tables $writer $corner $temp] $width $ulength]
                    set keep [on_current [dict get $tables $keeper $corner $temp] $kwidth $klength]
                    set slowest [expr {min($slowest, $current)}]
                    set weakest [expr {min($weakest, $keep)}]
                    if {$current / 2.0 / $keep < $ratio} {
                        set ratio [expr {$current / 2.0 / $keep}]
                        set where "$corner $temp C, [string range $writer 8 end] writing"
                    }
                }
            }
        }
        set edge [expr {$load * $vdd / 2.0 / $slowest}]
        if {$edge <= $limit && $ratio >= [dict get $c ratio]} {
            set unit [list $width $ulength]
            break
        }
    }
    if {$unit eq ""} {
        riot::fail "impossible target: no unit width of $widths um drives [dict get $c load_ff] fF within [riot::eng $limit]s and writes over the keeper [dict get $c ratio] times"
    }
    lassign [dict get $c leak_corner] leak_process leak_temp
    # a master node: its transmission gate
    set leak 0.0
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        set leak [expr {$leak + [off_current [dict get $tables $device $leak_process $leak_temp] {*}$unit]}]
    }
    if {$weakest < [dict get $c leak_margin] * $leak} {
        riot::fail "impossible target: the keeper's [riot::eng $weakest]A is under [dict get $c leak_margin] times the node's leakage of [riot::eng $leak]A"
    }
    # without the keeper a stored node would droop by this over the longest hold
    set node_cap [expr {2e-15 * 4}]
    set droop [expr {$leak * [dict get $c hold] / $node_cap}]

    # dwell: the envelope's time constant at the sweep's weight, tau = 2 Req C with the tank's
    # loss less the lowest weight's negative conductance; D the smallest power of two whose
    # counts before TRACK hold settle_taus of it
    set weights [dict get $spec tail weights]
    set rp [dict get $c tank_rp]
    set ctank [expr {1.0 / (pow(2 * acos(-1) * $frequency, 2) * [dict get $c tank_l])}]
    set rin [dict get $spec rin centre]
    set req [expr {1.0 / (1.0 / $rp - 1.0 / ($rin * $weights))}]
    set tau [expr {2 * $req * $ctank / $period}]
    variable frame_counts
    set before [expr {$frame_counts - 6}]
    set dwell $frame_counts
    while {$dwell - $frame_counts + $before < [dict get $c settle_taus] * $tau} {
        set dwell [expr {2 * $dwell}]
    }
    set settle [expr {$dwell - $frame_counts + $before}]
    set residual [expr {exp(-$settle / $tau)}]
    set req_top [expr {1.0 / (1.0 / $rp - 1.0 / $rin)}]
    set tau_top [expr {2 * $req_top * $ctank / $period}]

    set sizes [dict create unit $unit keeper [list $kwidth $klength] \
        edge [expr {$load * $vdd / 2.0 / [on_current [dict get $tables sg13_hv_pmos ss 85] {*}$unit]}] \
        keeper_current $weakest leak $leak write_ratio $ratio write_corner $where \
        droop $droop dwell $dwell short $frame_counts weights $weights tau $tau tau_top $tau_top \
        settle $settle residual $residual]
    dict set sizes devices [devices $sizes]
    set count [llength [dict get $sizes devices]]
    dict set sizes count $count

    # the worst sequence: a count of START's edge, then 8 + W dwells, by CLKX and by the
    # time-out at four periods a count
    set dwells [expr {8 + $weights}]
    set cycles [expr {2 + $dwells * $dwell}]
    dict set sizes sequence [dict create dwells $dwells clkx $cycles timeout [expr {4 * $cycles}] \
        short [expr {2 + $dwells * $frame_counts}]]
    # one tuning run of the whole tuner on one thread at tt: every device of the tuner at the
    # cost a device and cycle, plus the frames
    set cost [dict get $c cost]
    set others [expr {[llength [dict get $negres_sizes devices]] + [dict get $cost others]}]
    set total [expr {$count + $others}]
    dict set sizes projection [dict create devices $total \
        seconds [expr {$total * [dict get $cost device_cycle] * $cycles + $dwells * [dict get $cost frame]}]]
    return $sizes
}
