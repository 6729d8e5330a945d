# decision: sampler and replica, threshold latch, and the two holds of the peak memory

namespace eval riot::decision {
    variable pins {LA VTGT TRACK RESET DECIDE CLEAR TRIP LOAD VDD VSS}
    # the last step of a bench's threshold and offset searches, in V
    variable resolution 1e-3
    # the sub-blocks of the schematic: cell, kind, instance, its devices {device local-name} and
    # its nets {net local-name}; instances of one cell must have equal local devices
    variable blocks {
        decision_hold_s hold XHS {MPS MP MQS MQ MFS MF MRS1 MR1 MRS2 MR2 CS C}
            {LA IN TRACK PASS GS G TRACKB DUMP HS H RESET RESET RXS RX VDD VDD VSS VSS}
        decision_hold_r hold XHR {MPR MP MQR MQ MFR MF MRR1 MR1 MRR2 MR2 CR C}
            {VTGT IN TRACK PASS GR G TRACKB DUMP HR H RESET RESET RXR RX VDD VDD VSS VSS}
        decision_hold_m hold XHA {MPA MP MQA1 MQ MQA2 MQ2 MFA MF MRA1 MR1 MRA2 MR2 MKA1 MK1 MKA2 MK2 CA C}
            {LA IN TA PASS GA G TRACKB DUMP SEL DUMP2 HA H RESET RESET SELB RESET2 CLEAR CLEAR RXA RX KXA KX VDD VDD VSS VSS}
        decision_hold_m hold XHB {MPB MP MQB1 MQ MQB2 MQ2 MFB MF MRB1 MR1 MRB2 MR2 MKB1 MK1 MKB2 MK2 CB C}
            {LA IN TB PASS GB G TRACKB DUMP SELB DUMP2 HB H RESET RESET SEL RESET2 CLEAR CLEAR RXB RX KXB KX VDD VDD VSS VSS}
        decision_strongarm strongarm XLT {MTT MT MTI1 MI1 MTI2 MI2 MTP1 MP1 MTP2 MP2 MTN1 MN1 MTN2 MN2 MTZ1 MZ1 MTZ2 MZ2
            MTZ3 MZ3 MTZ4 MZ4 MTC1 MC1 MTC2 MC2 MTC3 MC3 MTC4 MC4 MTBPN MBPN MTBPP MBPP MTBNN MBNN MTBNP MBNP}
            {HR INP HS INN DECB CLKB TOPB OUTP TONB OUTN MTCS CS MTX X MTY Y TOP OP TON ON VDD VDD VSS VSS}
        decision_strongarm strongarm XLM {MMT MT MMI1 MI1 MMI2 MI2 MMP1 MP1 MMP2 MP2 MMN1 MN1 MMN2 MN2 MMZ1 MZ1 MMZ2 MZ2
            MMZ3 MZ3 MMZ4 MZ4 MMC1 MC1 MMC2 MC2 MMC3 MC3 MMC4 MC4 MMBPN MBPN MMBPP MBPP MMBNN MBNN MMBNP MBNP}
            {HB INP HA INN DECB CLKB MOPB OUTP MONB OUTN MMCS CS MMX X MMY Y MOP OP MON ON VDD VDD VSS VSS}
        decision_srlatch srlatch XST {MTSP1 MSP1 MTSN1 MSN1 MTSP2 MSP2 MTSN2 MSN2 MTRP1 MRP1 MTRN1 MRN1 MTRP2 MRP2
            MTRN2 MRN2 MTRP3 MRP3 MTRN3 MRN3}
            {TOPB S TONB R CLEARB CLRB QT Q QTB QB MTS1 NS MTR1 NR1 MTR2 NR2 VDD VDD VSS VSS}
        decision_srlatch srlatch XSM {MMSP1 MSP1 MMSN1 MSN1 MMSP2 MSP2 MMSN2 MSN2 MMRP1 MRP1 MMRN1 MRN1 MMRP2 MRP2
            MMRN2 MRN2 MMRP3 MRP3 MMRN3 MRN3}
            {MOPB S MONB R CLEARB CLRB Q Q QB QB MMS1 NS MMR1 NR1 MMR2 NR2 VDD VDD VSS VSS}
    }
    # the top sheet's groups by function, each a list of patterns on the device and instance
    # names, drawn left to right
    variable groups {
        "holds" {{^XH[SRAB]$}}
        "pass gates of holds A and B" {{^MG[AB]}}
        "latches" {{^XL[TM]$} {^XS[TM]$}}
        "clocks" {{^MI[TDC][NP]$}}
        "select latch" {{^MLT} {^MLI}}
        "load and trip" {{^MLM} {^MO}}
    }
    # the four holds: follower, hold node, gate node, and what it follows
    variable holds {S {HS GS LA} R {HR GR VTGT} A {HA GA LA} B {HB GB LA}}
    # Latch groups whose weights riot size measures: the memory latch's devices that take the
    # gate shift, one of each matched pair and all on HA's side, and the devices of the group
    # that count at LA. The resets and the loads shift both their pairs in one run, so their
    # sum stands for the two pairs, which errs high while both weights have one sign.
    variable weighed {
        pair {MMI2 2}
        cross_p {MMP2 2}
        cross_n {MMN2 2}
        resets {{MMZ2 MMZ4} 2}
        loads {{MMC2 MMC4} 2}
        tail {MMT 1}
    }
}

# Subthreshold slope factor n of an nMOS of length L, from the table's largest gm/ID.
proc riot::decision::slope_factor {nmos length temp} {
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set ceiling [lindex [riot::lookup::falling_branch [lindex [riot::lookup::curves $nmos $length 0.9] 0]] 0 2]
    return [expr {1.0 / ($ut * $ceiling)}]
}

# Width ratio of the sampler's follower to the replica's. The sampler conducts only near LA's
# crest, for sqrt(2 pi n UT / Vp) of a period; the replica follows VTGT for the whole tracking
# window, the given fraction of a period a crest (1 for a window of whole periods). Both hold
# the same voltage at the window's end when the sampler is that much wider.
proc riot::decision::window_ratio {amplitude nut fraction} {
    if {$amplitude <= 0 || $nut <= 0 || $fraction <= 0} {
        riot::fail "internal: window ratio of amplitude $amplitude at n UT $nut over $fraction of a period"
    }
    return [expr {$fraction * sqrt(2 * acos(-1) * $amplitude / $nut)}]
}

# Held voltage above the no-signal level for a sine of peak amplitude on a follower in weak
# inversion: n UT ln I0(Vp / n UT), times the source's gain 1/n. The modified Bessel function
# comes from riot::negres::ln_bessel0.
proc riot::decision::held_rise {amplitude nut n} {
    return [expr {$nut * [riot::negres::ln_bessel0 [expr {$amplitude / $nut}]] / $n}]
}

# Offsets, sigma referred to LA, of the threshold path (sampler and replica followers and the
# threshold latch) and of the memory path (the two hold followers and the memory latch). A
# follower's VT error appears whole at LA; a pair's, at the hold nodes, is divided by the
# follower's gain 1/n. The latch's other devices come in as terms {group weight sigma count}
# from latch_terms; both latches are drawn by one proc, so the memory latch's terms serve the
# threshold latch as well.
proc riot::decision::offsets {pelgrom sizes {terms {}}} {
    set avtn [dict get $pelgrom nmos avt]
    set avtp [dict get $pelgrom pmos avt]
    set n [dict get $sizes n]
    lassign [dict get $sizes follower] length sampler replica keeper
    lassign [dict get $sizes pair] pw pl fingers
    set s [expr {$avtn / sqrt($sampler * $length)}]
    set r [expr {$avtn / sqrt($replica * $length)}]
    set k [expr {$avtn / sqrt($keeper * $length)}]
    set p [expr {sqrt(2) * $avtp / sqrt($pw * $pl * $fingers) * $n}]
    set latch [path_sigma $terms]
    set threshold [expr {sqrt($s * $s + $r * $r + $p * $p + $latch * $latch)}]
    set memory [expr {sqrt(2 * $k * $k + $p * $p + $latch * $latch)}]
    return [dict create threshold $threshold memory $memory sampler $s replica $r keeper $k pair $p latch $latch]
}

# sigma at LA of independent groups {name weight sigma count}: each of count devices moves LA by
# weight times its own VT error
proc riot::decision::path_sigma {terms} {
    set variance 0.0
    foreach term $terms {
        lassign $term name weight sigma count
        set variance [expr {$variance + $count * ($weight * $sigma) ** 2}]
    }
    return [expr {sqrt($variance)}]
}

# Smallest pair area W L whose share of the memory path's variance leaves the target, after
# the hold followers and the latch's other devices (latch, a sigma at LA).
proc riot::decision::pair_area {pelgrom n follower_sigma target share {latch 0.0}} {
    set left [expr {$share * $target * $target - 2 * $follower_sigma * $follower_sigma - $latch * $latch}]
    if {$left <= 0} {
        riot::fail "impossible target: the hold followers and the latch's other devices alone spread [format %.2f [expr {sqrt(2 * $follower_sigma ** 2 + $latch ** 2) * 1e3}]] mV against [format %.2f [expr {sqrt($share) * $target * 1e3}]] mV"
    }
    set avtp [dict get $pelgrom pmos avt]
    return [expr {2 * $avtp * $avtp * $n * $n / $left}]
}

# A pMOS-input StrongARM latch and its NAND set-reset latch. Outputs precharge low while
# DECIDE is low; when it rises, the output on the side of the lower input rises, so OP rises
# when INP is below INN. Each output drives one inverter, so that both see the same load
# whatever state the set-reset latch is in; loaded by the NOR latch directly, the memory latch
# sided with its last decision by about 4 mV. Q rises with OP and holds; CLEARB low sets Q low.
proc riot::decision::latch {prefix inp inn op on q qb sizes} {
    set p sg13_hv_pmos
    set n sg13_hv_nmos
    lassign [dict get $sizes pair] pw pl fingers
    lassign [dict get $sizes tail] tw tl
    lassign [dict get $sizes cross_p] cpw cpl
    lassign [dict get $sizes cross_n] cnw cnl
    lassign [dict get $sizes latch_reset] zw zl
    lassign [dict get $sizes logic] lw ll
    set rows {}
    lappend rows [list ${prefix}T $p [list ${prefix}CS DECB VDD VDD] $tw $tl 1]
    lappend rows [list ${prefix}I1 $p [list ${prefix}X $inp ${prefix}CS VDD] $pw $pl $fingers]
    lappend rows [list ${prefix}I2 $p [list ${prefix}Y $inn ${prefix}CS VDD] $pw $pl $fingers]
    lappend rows [list ${prefix}P1 $p [list $op $on ${prefix}X VDD] $cpw $cpl 1]
    lappend rows [list ${prefix}P2 $p [list $on $op ${prefix}Y VDD] $cpw $cpl 1]
    lappend rows [list ${prefix}N1 $n [list $op $on VSS VSS] $cnw $cnl 1]
    lappend rows [list ${prefix}N2 $n [list $on $op VSS VSS] $cnw $cnl 1]
    set k 1
    foreach node [list $op $on ${prefix}X ${prefix}Y] {
        lappend rows [list ${prefix}Z$k $n [list $node DECB VSS VSS] $zw $zl 1]
        incr k
    }
    # equal pMOS capacitors on the outputs and on X and Y, inverted from the reset level up,
    # so that the wiring's mismatch is a small share of each node
    lassign [dict get $sizes latch_load] cw cl
    set k 1
    foreach node [list $op $on ${prefix}X ${prefix}Y] {
        lappend rows [list ${prefix}C$k $p [list VDD $node VDD VDD] $cw $cl 1]
        incr k
    }
    foreach node [list $op $on] name {BP BN} {
        lappend rows [list ${prefix}${name}N $n [list ${node}B $node VSS VSS] $lw $ll 1]
        lappend rows [list ${prefix}${name}P $p [list ${node}B $node VDD VDD] $lw $ll 1]
    }
    # Q = NAND(OPB, QB), QB = NAND(ONB, Q, CLEARB)
    foreach {output inputs name} [list $q [list ${op}B $qb] S $qb [list ${on}B $q CLEARB] R] {
        set node VSS
        set k 1
        foreach input $inputs {
            lappend rows [list ${prefix}${name}P$k $p [list $output $input VDD VDD] $lw $ll 1]
            set drain [expr {$k == [llength $inputs] ? $output : "${prefix}${name}$k"}]
            lappend rows [list ${prefix}${name}N$k $n [list $drain $input $node VSS] $lw $ll 1]
            set node $drain
            incr k
        }
    }
    return $rows
}

# The cell, one row an instance: name model {d g s b} width length count.
proc riot::decision::devices {sizes} {
    set p sg13_hv_pmos
    set n sg13_hv_nmos
    lassign [dict get $sizes follower] fl sampler replica keeper
    lassign [dict get $sizes switch] sw sl
    lassign [dict get $sizes reset] rw rl
    lassign [dict get $sizes logic] lw ll
    set rows {}

    # sampler S and replica R: pass switch, gate pull-down, follower, reset in a stack of two
    foreach {name hold gate input width} [list S HS GS LA $sampler R HR GR VTGT $replica] {
        lappend rows [list MP$name $n [list $input TRACK $gate VSS] $sw $sl 1]
        lappend rows [list MQ$name $n [list $gate TRACKB VSS VSS] $sw $sl 1]
        lappend rows [list MF$name $n [list VDD $gate $hold VSS] $width $fl 1]
        lappend rows [list MR${name}1 $n [list $hold RESET RX$name VSS] $rw $rl 1]
        lappend rows [list MR${name}2 $n [list RX$name RESET VSS VSS] $rw $rl 1]
    }

    # peak holds A and B: A follows LA while SEL is low, B while it is high; RESET clears the
    # one about to follow, CLEAR both. T$name = NOR(TRACKB, other) opens the pass switch.
    foreach {name hold gate mine other} {A HA GA SELB SEL B HB GB SEL SELB} {
        lappend rows [list MG${name}P1 $p [list GX$name TRACKB VDD VDD] $lw $ll 1]
        lappend rows [list MG${name}P2 $p [list T$name $other GX$name VDD] $lw $ll 1]
        lappend rows [list MG${name}N1 $n [list T$name TRACKB VSS VSS] $lw $ll 1]
        lappend rows [list MG${name}N2 $n [list T$name $other VSS VSS] $lw $ll 1]
        lappend rows [list MP$name $n [list LA T$name $gate VSS] $sw $sl 1]
        lappend rows [list MQ${name}1 $n [list $gate TRACKB VSS VSS] $sw $sl 1]
        lappend rows [list MQ${name}2 $n [list $gate $other VSS VSS] $sw $sl 1]
        lappend rows [list MF$name $n [list VDD $gate $hold VSS] $keeper $fl 1]
        lappend rows [list MR${name}1 $n [list $hold RESET RX$name VSS] $rw $rl 1]
        lappend rows [list MR${name}2 $n [list RX$name $mine VSS VSS] $rw $rl 1]
        lappend rows [list MK${name}1 $n [list $hold CLEAR KX$name VSS] $rw $rl 1]
        lappend rows [list MK${name}2 $n [list KX$name CLEAR VSS VSS] $rw $rl 1]
    }

    # threshold latch: TRIP when the sampler holds more than the replica; memory latch: Q when
    # A holds more than B. CLEAR sets both low.
    lappend rows {*}[latch MT HR HS TOP TON QT QTB $sizes]
    lappend rows {*}[latch MM HB HA MOP MON Q QB $sizes]

    # clocks; DECB is slow, so that the latches' tails open over some ns and kick the holds
    # gently
    lassign [dict get $sizes decide_inverter] dw dl
    foreach {name input output width length} [list MIT TRACK TRACKB $lw $ll MID DECIDE DECB $dw $dl \
            MIC CLEAR CLEARB $lw $ll] {
        lappend rows [list ${name}N $n [list $output $input VSS VSS] $width $length 1]
        lappend rows [list ${name}P $p [list $output $input VDD VDD] $width $length 1]
    }

    # SEL follows Q while DECIDE is low and holds while it is high
    lappend rows [list MLT1N $n {LN DECB Q VSS} $lw $ll 1]
    lappend rows [list MLT1P $p {LN DECIDE Q VDD} $lw $ll 1]
    lappend rows [list MLI1N $n {SELB LN VSS VSS} $lw $ll 1]
    lappend rows [list MLI1P $p {SELB LN VDD VDD} $lw $ll 1]
    lappend rows [list MLI2N $n {SEL SELB VSS VSS} $lw $ll 1]
    lappend rows [list MLI2P $p {SEL SELB VDD VDD} $lw $ll 1]
    lappend rows [list MLT2N $n {LN DECIDE SEL VSS} $lw $ll 1]
    lappend rows [list MLT2P $p {LN DECB SEL VDD} $lw $ll 1]

    # LOAD: the new hold beat the kept one, SEL ? QB : Q, through LX = SEL ? Q : QB
    lappend rows [list MLMAN $n {LX SELB QB VSS} $lw $ll 1]
    lappend rows [list MLMAP $p {LX SEL QB VDD} $lw $ll 1]
    lappend rows [list MLMBN $n {LX SEL Q VSS} $lw $ll 1]
    lappend rows [list MLMBP $p {LX SELB Q VDD} $lw $ll 1]
    foreach {name input output} {MOL LX LOAD MOT QTB TRIP} {
        lappend rows [list ${name}N $n [list $output $input VSS VSS] $lw $ll 1]
        lappend rows [list ${name}P $p [list $output $input VDD VDD] $lw $ll 1]
    }
    return $rows
}

# The hold capacitors: name, top plate, bottom plate and their size's key in caps.
proc riot::decision::capacitors {} {
    return {CS HS VSS sample CR HR VSS sample CA HA VSS keep CB HB VSS keep}
}


# Leakage of the reset devices on a hold node at the leak corner, from that corner's table:
# each stack counts as its lower device alone, which overstates it.
proc riot::decision::leakage {table width length volts stacks} {
    set point [riot::lookup::by_vgs $table $length [expr {max(0.1, min(2.1, $volts))}] 0.0]
    return [expr {[dict get $point id_w] * $width * $stacks}]
}

proc riot::decision::size {spec tabledir pelgrom kitdir} {
    set decision [dict get $spec decision]
    set corner [dict get $spec tables corner]
    set temp [dict get $spec tables temp]
    set nmos [riot::lookup::load [riot::lookup::table_path $tabledir sg13_hv_nmos $corner $temp]]
    set pmos [riot::lookup::load [riot::lookup::table_path $tabledir sg13_hv_pmos $corner $temp]]
    lassign [dict get $decision leak_corner] leak_process leak_temp
    set leak_table [riot::lookup::load [riot::lookup::table_path $tabledir sg13_hv_nmos $leak_process $leak_temp]]
    set vtgt [dict get $decision vtgt]
    set vdc [dict get $spec vdc]
    set amplitude [expr {$vtgt - $vdc}]
    riot::size::check_range "decision amplitude at VTGT" $amplitude 0.1 2.0

    # followers: the sampler wider than the replica by the conduction window
    set follower [dict get $decision follower]
    set flength [dict get $follower length]
    set replica [dict get $follower replica_width]
    set n [slope_factor $nmos $flength $temp]
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set nut [expr {$n * $ut}]
    set ratio [window_ratio $amplitude $nut 1.0]
    set sampler [expr {round($ratio * $replica * 100) / 100.0}]
    set keeper [dict get $follower peak_width]

    set sizes [dict create n $n nut $nut ratio $ratio follower [list $flength $sampler $replica $keeper] \
        switch [dict get $decision switch] reset [dict get $decision reset] logic [dict get $decision logic] \
        decide_inverter [dict get $decision decide_inverter] \
        tail [dict get $decision latch tail] cross_p [dict get $decision latch cross_p] \
        cross_n [dict get $decision latch cross_n] latch_reset [dict get $decision latch reset] \
        latch_load [dict get $decision latch load]]

    # hold capacitors: kT/C and the droop of a dwell for the sampler and replica, the droop over
    # the kept time for the peak holds
    set droop [dict get $decision droop]
    set ktc [expr {1.380649e-23 * ($temp + 273.15) / pow([dict get $decision ktc], 2)}]
    set period [expr {1.0 / [dict get $spec frequency]}]
    set dwell [expr {[dict get $decision dwell] * $period}]
    set keep [dict get $decision keep]
    lassign [dict get $sizes reset] rw rl
    set held [expr {$vtgt - 0.75}]
    set leak_sample [leakage $leak_table $rw $rl $held 1]
    set leak_keep [leakage $leak_table $rw $rl $held 2]
    set width [dict get $decision cap_width]
    set caps {}
    set values {}
    foreach {key leak time limit} [list sample $leak_sample $dwell [dict get $droop sample] \
            keep $leak_keep $keep [dict get $droop keep]] {
        set value [expr {max($ktc, $leak * $time / $limit, [dict get $decision cap_min])}]
        set length [riot::size::cmim_length $kitdir $width $value]
        dict set caps $key [list $width $length]
        dict set values $key [riot::size::cmim_value $kitdir $width $length]
    }
    dict set sizes caps $caps
    dict set sizes capacitors [capacitors]
    dict set sizes leak [dict create sample $leak_sample keep $leak_keep corner [dict get $decision leak_corner]]
    dict set sizes hold_values $values

    # latch pair from the memory path's offset, the tighter of the two: first from the
    # followers alone, then from what the followers and the latch's other devices, at the
    # weights measured on the first netlist, leave of the budget, measured once more
    set offset [dict get $decision offset]
    set target [expr {[dict get $offset memory] / 3.0}]
    set sizes [size_pair $sizes $pelgrom $decision $target {}]
    set first [measure_weights $spec $sizes $pelgrom $kitdir {}]
    set sizes [size_pair $sizes $pelgrom $decision $target [latch_terms $pelgrom $sizes $first]]
    set final [measure_weights $spec $sizes $pelgrom $kitdir $first]
    dict set sizes weights [dict create first $first final $final]
    set terms [latch_terms $pelgrom $sizes $final]
    set sigmas [offsets $pelgrom $sizes $terms]
    set pair_sigma [device_sigma $pelgrom [device_row [dict get $sizes devices] MMI1]]
    dict set sizes memory_terms [concat [list [list "peak holds" 1.0 [dict get $sigmas keeper] 2] \
        [list pair [dict get $sizes n] $pair_sigma 2]] $terms]
    foreach path {threshold memory} {
        if {3 * [dict get $sigmas $path] > [dict get $offset $path]} {
            riot::fail "impossible target: the $path path spreads [format %.1f [expr {3e3 * [dict get $sigmas $path]}]] mV (3 sigma)"
        }
    }
    dict set sizes sigmas $sigmas

    dict set sizes droop [dict create \
        sample [expr {$leak_sample * $dwell / [dict get $values sample]}] \
        keep [expr {$leak_keep * $keep / [dict get $values keep]}]]

    # predicted threshold: the rounding of the width ratio, in the log of the window
    dict set sizes threshold [expr {$vtgt + $nut * log($ratio * $replica / $sampler)}]
    dict set sizes supply [supply $sizes $spec $pmos]
    dict set sizes floor [field_floor $sizes $spec]
    return $sizes
}

# The pair from the memory path's budget after the followers and the latch terms, in fingers
# of at most pair_finger um, and the cell's devices for it.
proc riot::decision::size_pair {sizes pelgrom decision target terms} {
    lassign [dict get $sizes follower] flength sampler replica keeper
    set sigma_follower [expr {[dict get $pelgrom nmos avt] / sqrt($keeper * $flength)}]
    set area [pair_area $pelgrom [dict get $sizes n] $sigma_follower $target \
        [dict get $decision offset pair_share] [path_sigma $terms]]
    set plength [dict get $decision pair_length]
    set pwidth [expr {max(1.0, $area / $plength)}]
    set fingers [expr {int(ceil($pwidth / [dict get $decision pair_finger]))}]
    set unit [expr {ceil($pwidth / $fingers * 2) / 2.0}]
    dict set sizes pair [list $unit $plength $fingers]
    dict set sizes devices [devices $sizes]
    return $sizes
}

proc riot::decision::device_row {devices name} {
    set row [lsearch -inline -index 0 $devices $name]
    if {$row eq ""} {
        riot::fail "internal: decision has no device $name"
    }
    return $row
}

# sigma of VT of one device row, all its units together
proc riot::decision::device_sigma {pelgrom row} {
    lassign $row name model nets width length count
    set type [expr {$model eq "sg13_hv_nmos" ? "nmos" : "pmos"}]
    return [expr {[dict get $pelgrom $type avt] / sqrt($width * $length * $count)}]
}

# Terms {group weight sigma count} of the latch's devices other than the pair, at the weights
# of a measurement; the pair stays with its weight n in offsets.
proc riot::decision::latch_terms {pelgrom sizes measured} {
    variable weighed
    set terms {}
    dict for {name group} $weighed {
        if {$name eq "pair"} {
            continue
        }
        lassign $group shifted count
        set row [device_row [dict get $sizes devices] [lindex $shifted 0]]
        lappend terms [list $name [dict get $measured groups $name weight] [device_sigma $pelgrom $row] $count]
    }
    return $terms
}

# The cell's netlist with a source of shift volts in series with the gate of each named device.
proc riot::decision::shifted_netlist {sizes names shift} {
    set devices [dict get $sizes devices]
    set sources ""
    foreach name $names {
        set index [lsearch -index 0 $devices $name]
        if {$index < 0} {
            riot::fail "internal: decision has no device $name"
        }
        set gate [lindex $devices $index 2 1]
        lset devices $index 2 1 SHIFT_$name
        append sources "VSHIFT_$name SHIFT_$name $gate [format %.6g $shift]\n"
    }
    dict set sizes devices $devices
    return [string map [list ".ends decision" "$sources.ends decision"] [riot::write::decision_netlist $sizes]]
}

# Deck of one weight run: the offset bench's memory search, B's peak bisected from low to high
# against the reference kept in A, on the netlist decision.spice in the run's folder.
proc riot::decision::weight_deck {spec label low high steps} {
    set text "* decision latch weight, $label\n[string map {../spice/decision.spice decision.spice} [header]]"
    append text [two_frames $spec] "\n.control\n"
    append text [memory_search $spec $low $high $steps]
    append text "echo \"point = \$found\"\necho \"bracketed = \$bracketed\"\nrusage\n.endc\n.end\n"
    return $text
}

# The decision point and ngspice's elapsed seconds from a weight run's output. A point whose
# final bracket was not simulated at both ends is out of the search's reach.
proc riot::decision::read_point {output where} {
    set point [riot::predict::figure $output point $where]
    set bracketed [riot::predict::figure $output bracketed $where]
    if {$bracketed ni {0 1}} {
        riot::fail "garbled bracketed in the ngspice output of $where: '$bracketed'"
    }
    if {!$bracketed} {
        riot::fail "the decision point of $where is past its search window"
    }
    if {![regexp -line {^Total elapsed time \(seconds\) = (\S+)} $output -> seconds]
            || ![string is double -strict $seconds]} {
        riot::fail "no elapsed time in the ngspice output of $where"
    }
    return [list $point $seconds]
}

# Weights of the latch's groups: the shift of the memory's decision point at LA per volt on the
# gate of one device of each matched pair, against a run without shift. Each group's gate
# takes a number of its own device's sigma, so that its move is its part of the memory's
# spread at that many sigma. The run without shift goes first, and every group's window is
# placed from its point. Without a prior, the groups search the spec's window in its steps (a
# resolution r), and the pair stays out, since its weight n is not measured for the sizing.
# With the weights of a first measurement, the run without shift searches the first one's
# point +-2 r and each group its expected point +-3 r, both in as many steps, and the pair is
# measured as a check. The groups' window is that wide because a group's point moved by over
# 2 r between the two pairs in our runs, and a search that falls past its window takes two
# steps more than the whole search again.
proc riot::decision::measure_weights {spec sizes pelgrom kitdir prior} {
    variable weighed
    set settings [dict get $spec decision weights]
    lassign [dict get $settings window] below above
    set steps [dict get $settings steps]
    set resolution [expr {($above - $below) / 2.0 ** $steps}]
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] riot-weights-[pid]]
    file delete -force $folder

    # the run without shift
    if {$prior eq ""} {
        set centre [dict get $spec decision memory_reference]
        set count [expr {$steps - 1}]
    } else {
        set centre [dict get $prior reference]
        set count $steps
    }
    set plan [list [list reference {} 0.0 [expr {$centre - 2 * $resolution}] [expr {$centre + 2 * $resolution}] $count]]
    lassign [weight_runs $spec $sizes $kitdir $folder $plan] points seconds
    set reference [dict get $points reference]

    # one run a group
    set plan {}
    dict for {name group} $weighed {
        if {$prior eq "" && $name eq "pair"} {
            continue
        }
        set shifted [lindex $group 0]
        set row [device_row [dict get $sizes devices] [lindex $shifted 0]]
        set shift [expr {[dict get $settings shift] * [device_sigma $pelgrom $row]}]
        if {$prior eq ""} {
            set low [expr {$reference + $below}]
            set high [expr {$reference + $above}]
        } else {
            set weight [expr {$name eq "pair" ? [dict get $sizes n] : [dict get $prior groups $name weight]}]
            set low [expr {$reference + $weight * $shift - 3 * $resolution}]
            set high [expr {$reference + $weight * $shift + 3 * $resolution}]
        }
        lappend plan [list $name $shifted $shift $low $high $steps]
    }
    lassign [weight_runs $spec $sizes $kitdir $folder $plan] found more
    set groups {}
    foreach run $plan {
        lassign $run name shifted shift
        set point [dict get $found $name]
        dict set groups $name [dict create weight [expr {($point - $reference) / $shift}] shift $shift point $point]
    }
    file delete -force $folder
    return [dict create reference $reference groups $groups runs [expr {[llength $plan] + 1}] \
        seconds [expr {$seconds + $more}] pair [dict get $sizes pair]]
}

# The runs of a plan {name shifted shift low high steps} in parallel, one folder a run: the
# decision point of each and ngspice's seconds in all.
proc riot::decision::weight_runs {spec sizes kitdir folder plan} {
    set folders {}
    foreach run $plan {
        lassign $run name shifted shift low high steps
        set label [expr {$shifted eq "" ? "no shift" : "[format %.2f [expr {$shift * 1e3}]] mV on [join $shifted {, }]"}]
        set run_folder [file join $folder $name]
        riot::prepare_run $kitdir $run_folder [weight_deck $spec $label [format %.6f $low] [format %.6f $high] $steps]
        riot::write_files [dict create [file join $run_folder decision.spice] [shifted_netlist $sizes $shifted $shift]]
        lappend folders $run_folder
    }
    set failures [riot::run_all [dict get $spec kit] $folders [riot::cores]]
    if {[llength $failures] > 0} {
        riot::fail "ngspice failed in [join $failures {, }] (see run.out there)"
    }
    set points {}
    set seconds 0.0
    foreach run $plan {
        lassign $run name shifted shift low high steps
        set path [file join $folder $name run.out]
        lassign [read_point [riot::read_file $path] $path] point elapsed
        dict set points $name $point
        set seconds [expr {$seconds + $elapsed}]
    }
    return [list $points $seconds]
}

# Average VDD current of the bench's single decision: the followers charge the sampler's, the
# replica's and the new peak hold from their reset level to about VTGT - 0.75 V; in each latch
# the tail lifts the pair's common source from about 0.94 V to VDD through the pair's gate
# capacitance, read from the pMOS table; and about 20 logic and latch nodes of some 10 fF each
# charge once to VDD.
proc riot::decision::supply {sizes spec pmos} {
    set decision [dict get $spec decision]
    set vdd 3.3
    set held [expr {[dict get $decision vtgt] - 0.75}]
    set holds [expr {2 * [dict get $sizes hold_values sample] + [dict get $sizes hold_values keep]}]
    lassign [dict get $sizes pair] pw pl fingers
    set gate [expr {[dict get [riot::lookup::by_vgs $pmos $pl 0.9 2.0] cgg_w] * $pw * $fingers}]
    set charge [expr {$holds * $held + 2 * 2 * $gate * ($vdd - 0.94) + 20 * 10e-15 * $vdd}]
    lassign [frame $spec 1] reset_on reset_off on hold decide read
    return [expr {$charge / $read}]
}

# The smallest drive at which the memory still picks the best code: held peaks of the design
# review's weak-field case (U1: lfactor 1.15, tt, 0.5 uA) scaled with the drive, the best and the
# runner-up through the detector's held rise, against three sigma of the memory path at the
# hold nodes plus the kept hold's droop.
proc riot::decision::field_floor {sizes spec} {
    set peaks [dict get $spec decision weak_field peaks]
    set drive [dict get $spec decision weak_field drive]
    set sorted [lsort -real -decreasing $peaks]
    lassign $sorted best second
    set n [dict get $sizes n]
    set nut [dict get $sizes nut]
    set sigmas [dict get $sizes sigmas]
    set need [expr {3 * [dict get $sigmas memory] / $n + [dict get $sizes droop keep]}]
    set scale 1.0
    while {$scale < 1000} {
        set gap [expr {[held_rise [expr {$best * $scale}] $nut $n] - [held_rise [expr {$second * $scale}] $nut $n]}]
        if {$gap >= $need} {
            return [expr {$drive * $scale}]
        }
        set scale [expr {$scale * 1.02}]
    }
    riot::fail "impossible target: no drive up to [riot::eng [expr {1000 * $drive}]]A separates the weak field's best code"
}

# Instants of a decision frame in s: reset on (at the operating point) and off, track on, hold
# (track off), decide, and the read of TRIP and LOAD. Tracking opens at a rising zero crossing
# of LA and closes at one, that many whole periods later, as the controller's frame does. The
# followers are off at both ends, and the replica, which follows VTGT throughout, tracks for as
# many whole periods as the sampler sees crests, so the threshold does not move with the
# number of periods.
proc riot::decision::frame {spec periods} {
    set period [expr {1.0 / [dict get $spec frequency]}]
    set on 0.6e-6
    set hold [expr {$on + $periods * $period}]
    set decide [expr {$hold + [dict get $spec decision hold_delay]}]
    return [list 0 0.5e-6 $on $hold $decide [expr {$decide + 0.2e-6}]]
}

# The decision benches' simulator options. With looser tolerances ngspice stopped on a timestep
# too small in some runs of every signoff run we made, always naming node MTR2, the extracted
# netlist's first internal node; this pair ran them all (doc/decision.md, Simulator settings).
set riot::decision::options "reltol=3e-4 chgtol=1e-16"

# The first lines of every decision bench after its title. The holds are left without a shunt,
# since 1 TOhm would drain a kept peak by 16 mV in 16 ms; RESET and CLEAR are high at the
# operating point, so that no node is left floating there.
proc riot::decision::header {} {
    variable options
    return ".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.include ../spice/decision.spice\n.option $options\n"
}

# A transient of a signoff bench, guarded: ngspice's control block goes on after a transient
# stops, and a search would read the stopped step as a low one. When the transient ends before
# the instant that is read, the run writes a stopped row with the time it reached to the
# bench's CSV file and quits, and benches/decision_figures.tcl fails on that row. A run that
# ends by its own control, at its last line or at a check of the sense, writes an end row last.
proc riot::decision::guarded {run read csv} {
    return "$run
let tend = time\[length(time) - 1\]
if tend lt $read
  echo \"stopped,\$&tend\" >> $csv
  quit
end"
}

# A guarded search step to the instant read (in s) and that instant as written in the deck:
# {text instant}. max is the transient's largest step, if it has one.
proc riot::decision::guarded_step {read csv {max ""}} {
    set at [riot::eng $read]
    set run [run_to $read]
    if {$max ne ""} {
        append run " 0 $max"
    }
    return [list [guarded $run $at $csv] $at]
}

# The end row of a run that ends by its own control.
proc riot::decision::end_row {csv} {
    return "echo end >> $csv\n"
}

# Control pulses of 10 ns edges at the given instants; one that rises at 0 is high at the
# operating point.
proc riot::decision::pulses {name node edges} {
    set points {}
    foreach {rise fall} $edges {
        if {$rise == 0} {
            lappend points 0 "{vdd}"
        } else {
            if {[llength $points] == 0} {
                lappend points 0 0
            }
            lappend points [riot::eng $rise] 0 [riot::eng [expr {$rise + 10e-9}]] "{vdd}"
        }
        lappend points [riot::eng $fall] "{vdd}" [riot::eng [expr {$fall + 10e-9}]] 0
    }
    return "$name $node 0 pwl([join $points])\n"
}

# Steps of a bisection to the resolution over a window of +-3.5 sigma: the window's half-width
# is the resolution times a power of two.
proc riot::decision::window_steps {sigma resolution} {
    if {$sigma <= 0 || $resolution <= 0} {
        riot::fail "internal: search window of sigma $sigma at resolution $resolution"
    }
    set steps 1
    while {$resolution * 2 ** ($steps - 1) < 3.5 * $sigma} {
        incr steps
    }
    return $steps
}

# A search window at 1 mV over +-3.5 sigma around the centre: {low high width steps}.
proc riot::decision::sigma_window {centre sigma} {
    variable resolution
    set steps [window_steps $sigma $resolution]
    set half [expr {$resolution * 2 ** ($steps - 1)}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}] [expr {2 * $half}] $steps]
}

# The transient of one search step, 50 ns past the instant its output is read.
proc riot::decision::run_to {read} {
    return "tran 80n [riot::eng [expr {$read + 0.05e-6}]]"
}

# Control lines that set the single-frame benches' LA to a sine of the peak held in a control
# variable. The source is altered in place, so that a step costs no new parse of the netlist.
proc riot::decision::la_peak {spec variable} {
    set vdc [dict get $spec vdc]
    lassign [frame $spec 1] reset_on reset_off on
    return "let amp = \$$variable - $vdc\nalter @vla\[sin\] = \[ $vdc \$&amp [format %g [dict get $spec frequency]] [format %g $on] \]\n"
}

# TRIP at two peaks, into trip_low and trip_high (0 or 1).
proc riot::decision::sense {spec low high run read} {
    set text ""
    foreach {name value} [list low $low high $high] {
        append text "set at = $value\n[la_peak $spec at]$run\nmeas tran level find v(trip) at=$read\n"
        append text "meas tran supply find v(vdd) at=$read\nlet trip = level gt supply / 2\nset trip_$name = \"\$&trip\"\n"
    }
    return $text
}

# A bisection in the deck's control block between two expressions. Before each step the lines
# of apply set the searched peak from the control variable mid; then one transient (run), its
# output read at one instant against half the supply. Control variables carry the bracket,
# because each transient opens a new plot and vectors of the last one are out of reach. When
# every step fell on one side, the search goes on from the last step over four times the
# window's width, two steps more keeping the resolution, so that the part of the window no step
# reached is searched again. It leaves the threshold in found, the last window's ends in
# edge_low and edge_high, the steps that saw the output high in above, and 1 in bracketed when
# both ends of the final bracket were simulated, one low and one high.
proc riot::decision::search {apply low high width steps run read output} {
    set reach [expr {4 * $width}]
    set more [expr {$steps + 2}]
    set loop "repeat \$count_of_steps
  let mid = (\$lo + \$hi) / 2
  set mid = \"\$&mid\"
[string trimright $apply]
  $run
  meas tran level find v($output) at=$read
  meas tran supply find v(vdd) at=$read
  if level gt supply / 2
    set hi = \$mid
    set hi_seen = 1
    let count = \$above + 1
    set above = \"\$&count\"
  else
    set lo = \$mid
    set lo_seen = 1
  end
end
"
    return "let bound = $low
set lo = \"\$&bound\"
set edge_low = \"\$&bound\"
let bound = $high
set hi = \"\$&bound\"
set edge_high = \"\$&bound\"
set above = 0
set lo_seen = 0
set hi_seen = 0
[string map [list \$count_of_steps $steps] $loop]* past the window's end
set pinned = 0
if \$above eq 0
  set pinned = 1
end
if \$above eq $steps
  set pinned = 2
end
if \$pinned eq 1
  set edge_low = \$lo
  let bound = \$lo + $reach
  set hi = \"\$&bound\"
  set edge_high = \"\$&bound\"
[string map [list \$count_of_steps $more] $loop]
end
if \$pinned eq 2
  set edge_high = \$hi
  let bound = \$hi - $reach
  set lo = \"\$&bound\"
  set edge_low = \"\$&bound\"
[string map [list \$count_of_steps $more] $loop]
end
let found = (\$lo + \$hi) / 2
set found = \"\$&found\"
set bracketed = 0
if \$lo_seen eq 1
  if \$hi_seen eq 1
    set bracketed = 1
  end
end
"
}

# The top of the single-frame benches: LA a sine from the frame's first rising zero crossing,
# VDD in series with a square of no amplitude whose first edge lies past the run (even a square
# of no amplitude costs ngspice some 20 steps an edge), and TRACK and DECIDE at instants that
# the parameters hold and decide move.
proc riot::decision::single_frame {spec periods} {
    set vtgt [dict get $spec decision vtgt]
    set vdc [dict get $spec vdc]
    lassign [frame $spec $periods] reset_on reset_off on hold decide read
    return ".param vdd=3.3 hold=[riot::eng $hold] decide=[riot::eng $decide]
VDD vdd rip {vdd}
VRIP rip 0 pulse(0 0 1 0.2n 0.2n 0.4998u 1u)
VSS vss 0 0
VTGT vtgt 0 $vtgt
VLA la 0 sin($vdc [format %g [expr {$vtgt - $vdc}]] [riot::eng [dict get $spec frequency]] [riot::eng $on])
[pulses VRESET reset [list $reset_on $reset_off]][pulses VCLEAR clear [list $reset_on $reset_off]]VTRACK track 0 pwl(0 0 [riot::eng $on] 0 [riot::eng [expr {$on + 10e-9}]] {vdd} {hold} {vdd} {hold + 10n} 0)
VDECIDE decide 0 pwl(0 0 {decide} 0 {decide + 10n} {vdd})
Xdut la vtgt track reset decide clear trip load vdd vss decision
"
}

# Ripple bench: one decision a run, LA a sine whose peak is searched. The threshold without
# ripple over one period of tracking comes first, from Riot's predicted threshold, with the
# sense of TRIP checked at the ends of a wider window. Then a 100 mV peak-to-peak square at
# 1 MHz goes on VDD, its rising edge at 16 delays over its period and in 0.25 ns steps from
# 2 ns before to 2 ns after the hold and the decision; each delay's search starts around the
# threshold of the delay before it in its scan, the first around the quiet threshold. Then the
# threshold without ripple with the hold kept a whole dwell before the decision, and last the
# threshold over four periods of tracking, the controller's frame. Each threshold goes to
# thresholds.csv for benches/decision_figures.tcl.
proc riot::decision::ripple_bench {spec banner sizes} {
    set decision [dict get $spec decision]
    set vtgt [dict get $decision vtgt]
    set period [expr {1.0 / [dict get $spec frequency]}]
    lassign [frame $spec 1] reset_on reset_off on hold decide read
    set dwell [expr {[dict get $decision dwell] * $period}]
    lassign [guarded_step [expr {$read + $dwell}] thresholds.csv 400n] long_run long_read
    lassign [guarded_step $read thresholds.csv] run read
    set apply [la_peak $spec mid]
    set window [sigma_window [format %.4f [dict get $sizes threshold]] [dict get $sizes sigmas threshold]]
    set steps [lindex $window 3]
    set text "* decision threshold under supply ripple: $banner
[header][single_frame $spec 1]
.control
echo \"vtgt,$vtgt\" > thresholds.csv

* the sense of TRIP 64 mV below and above the target
"
    append text [sense $spec [expr {$vtgt - 0.064}] [expr {$vtgt + 0.064}] $run $read]
    append text "echo \"sense,\$trip_low,\$trip_high\" >> thresholds.csv\n"
    append text "* a TRIP of the wrong sense ends the run, and benches/decision_figures.tcl fails on it\n"
    append text "if \$trip_low eq 1\n  [end_row thresholds.csv]  quit\nend\nif \$trip_high eq 0\n  [end_row thresholds.csv]  quit\nend\n\n"
    append text "* without ripple, 1 mV in $steps steps around Riot's threshold\n"
    append text [search $apply {*}$window $run $read trip]
    append text "set quiet = \$found\necho \"none,0,\$found,\$edge_low,\$edge_high,\$bracketed\" >> thresholds.csv\n"

    # the instants are the middles of the 10 ns edges
    set scans [dict create coarse {}]
    for {set k 0} {$k < 16} {incr k} {
        dict lappend scans coarse [expr {$k * 1e-6 / 16}]
    }
    foreach {name instant} [list hold [expr {$hold + 5e-9}] decide [expr {$decide + 5e-9}]] {
        for {set k -8} {$k <= 8} {incr k} {
            set at [expr {$instant + $k * 0.25e-9}]
            dict lappend scans $name [expr {$at - floor($at / 1e-6) * 1e-6}]
        }
    }
    dict for {name delays} $scans {
        append text "\n* ripple, $name scan: 1 mV in 2 steps around the threshold of the delay before\nset centre = \$quiet\n"
        foreach delay $delays {
            set delay [format %.4e $delay]
            append text "alter @vrip\[pulse\] = \[ -0.05 0.05 $delay 2e-10 2e-10 4.998e-07 1e-06 \]\n"
            append text [search $apply "\$centre - 0.002" "\$centre + 0.002" 0.004 2 $run $read trip]
            append text "echo \"$name,$delay,\$found,\$edge_low,\$edge_high,\$bracketed\" >> thresholds.csv\nset centre = \$found\n"
        }
    }

    append text "\n* without ripple, the hold kept a whole dwell before the decision\n"
    append text "alterparam decide = [riot::eng [expr {$decide + $dwell}]]\nreset\n"
    append text [search $apply "\$quiet - 0.008" "\$quiet + 0.008" 0.016 4 $long_run $long_read trip]
    append text "echo \"dwell,[riot::eng $dwell],\$found,\$edge_low,\$edge_high,\$bracketed\" >> thresholds.csv\n"

    lassign [frame $spec 4] reset_on reset_off on hold decide read
    append text "\n* without ripple, TRACK over four periods, 1 mV in $steps steps around Riot's threshold\n"
    append text "alterparam hold = [riot::eng $hold]\nalterparam decide = [riot::eng $decide]\nreset\n"
    lassign [guarded_step $read thresholds.csv] run read
    append text [search $apply {*}$window $run $read trip]
    append text "echo \"four,0,\$found,\$edge_low,\$edge_high,\$bracketed\" >> thresholds.csv\n"
    append text "[end_row thresholds.csv].endc\n.end\n"
    return $text
}

# LA for a run of frames: in each frame's tracking window a sine whose peak is the voltage of
# node PK<k>, set by source VP<k> from parameter p<k>, and VDC between. Frames start a whole
# number of periods apart, so that every window opens and closes at a rising zero crossing.
proc riot::decision::la_source {spec starts} {
    set vdc [dict get $spec vdc]
    set frequency [format %g [dict get $spec frequency]]
    lassign [frame $spec 1] reset_on reset_off on
    set terms {}
    set text ""
    set k 0
    foreach start $starts {
        append text "VP$k pk$k 0 {p$k}\n"
        lappend terms "(time >= {s$k + [format %g $on]} && time < {s$k + h$k} ? v(pk$k) - $vdc : 0)"
        incr k
    }
    return "${text}BLA la 0 V = $vdc + ([join $terms " + "]) * sin(2 * pi * $frequency * (time - [format %g $on]))\n"
}

# Parameters h<k> and d<k> of a run of frames: the hold and the decision of frame k after its
# start, for TRACK over one period.
proc riot::decision::frame_params {spec count} {
    lassign [frame $spec 1] reset_on reset_off on hold decide
    set params {}
    for {set k 0} {$k < $count} {incr k} {
        lappend params "h$k=[riot::eng $hold]" "d$k=[riot::eng $decide]"
    }
    return [join $params]
}

# The control pulses of frames that start at parameters s0, s1 ...: RESET and TRACK in each,
# DECIDE high from the decision until 1.5 us later, and CLEAR at the first frame only.
proc riot::decision::frame_sources {spec count} {
    lassign [frame $spec 1] reset_on reset_off on
    set text ""
    foreach {name node from to} [list VRESET reset [format %g $reset_on] [format %g $reset_off] \
            VTRACK track [format %g $on] "h\$k" VDECIDE decide "d\$k" "d\$k + 1.5e-06"] {
        set points {}
        for {set k 0} {$k < $count} {incr k} {
            set start [subst $from]
            set end [subst $to]
            if {$k == 0 && $start eq "0"} {
                lappend points 0 "{vdd}"
            } else {
                if {$k == 0} {
                    lappend points 0 0
                }
                lappend points "{s$k + $start}" 0 "{s$k + $start + 1e-08}" "{vdd}"
            }
            lappend points "{s$k + $end}" "{vdd}" "{s$k + $end + 1e-08}" 0
        }
        append text "$name $node 0 pwl([join $points])\n"
    }
    append text [pulses VCLEAR clear [list $reset_on $reset_off]]
    return $text
}

# Frames of the multi-frame benches start this many tank periods apart, counted in seconds: a
# frame with its decision lasts longer than its periods of tracking.
proc riot::decision::frame_spacing {spec periods} {
    lassign [frame $spec $periods] reset_on reset_off on hold decide
    set period [expr {1.0 / [dict get $spec frequency]}]
    return [expr {ceil(($decide + 1.5e-6 + 0.1e-6) / $period) * $period}]
}

# The top of the offset bench and the weight runs: two frames, A tracking p0 in the first and
# B tracking p1 in the second.
proc riot::decision::two_frames {spec} {
    set reference [dict get $spec decision memory_reference]
    set spacing [frame_spacing $spec 1]
    return ".param vdd=3.3 p0=$reference p1=$reference s0=0 s1=[riot::eng $spacing] [frame_params $spec 2]
VDD vdd 0 {vdd}
VSS vss 0 0
VTGT vtgt 0 [dict get $spec decision vtgt]
[la_source $spec [list 0 $spacing]][frame_sources $spec 2]Xdut la vtgt track reset decide clear trip load vdd vss decision
"
}

# The memory's decision point: A keeps the reference, B's peak is searched until LOAD rises.
proc riot::decision::memory_search {spec low high steps {csv ""}} {
    lassign [frame $spec 1] reset_on reset_off on hold decide read
    set read2 [expr {[frame_spacing $spec 1] + $read}]
    if {$csv ne ""} {
        lassign [guarded_step $read2 $csv] run read2
    } else {
        set run [run_to $read2]
        set read2 [riot::eng $read2]
    }
    return [search "alter vp1 dc = \$mid\n" $low $high [format %.6g [expr {$high - $low}]] $steps \
        $run $read2 load]
}

# Offset bench, one mismatch sample a run: the threshold without ripple over four periods of
# tracking (offset_mv, against VTGT) and the memory's decision point over one, with A holding a reference peak and B, the new hold
# after CLEAR, searched until LOAD rises (mem_offset_mv, against the reference). Each search
# starts around Riot's prediction over +-3.5 of Riot's sigma. Both go to offsets.csv for
# benches/decision_figures.tcl.
proc riot::decision::offset_bench {spec banner sizes} {
    set vtgt [dict get $spec decision vtgt]
    set reference [dict get $spec decision memory_reference]
    lassign [frame $spec 1] reset_on reset_off on hold decide read
    set text "* decision offsets of the threshold and of the peak memory: $banner
[header][two_frames $spec]
.control
echo \"vtgt,$vtgt\" > offsets.csv
echo \"reference,$reference\" >> offsets.csv
"
    set window [sigma_window [format %.4f [dict get $sizes threshold]] [dict get $sizes sigmas threshold]]
    lassign [frame $spec 4] reset_on reset_off on hold4 decide4 read4
    append text "\n* threshold: TRACK over four periods in the first frame, B's frame moved past it, its peak\n"
    append text "* searched to 1 mV in [lindex $window 3] steps around Riot's threshold\n"
    append text "alterparam h0 = [riot::eng $hold4]\nalterparam d0 = [riot::eng $decide4]\n"
    append text "alterparam s1 = [riot::eng [frame_spacing $spec 4]]\nreset\n"
    lassign [guarded_step $read4 offsets.csv] run read4
    append text [search "alter vp0 dc = \$mid\n" {*}$window $run $read4 trip]
    append text "echo \"threshold,\$found,\$edge_low,\$edge_high,\$bracketed\" >> offsets.csv\n"
    append text "alterparam h0 = [riot::eng $hold]\nalterparam d0 = [riot::eng $decide]\n"
    append text "alterparam s1 = [riot::eng [frame_spacing $spec 1]]\nreset\n"
    lassign [sigma_window $reference [dict get $sizes sigmas memory]] low high width steps
    append text "\n* memory: A keeps the reference, B's peak is searched to 1 mV in $steps steps\nalter vp0 dc = $reference\n"
    append text [memory_search $spec $low $high $steps offsets.csv]
    append text "echo \"memory,\$found,\$edge_low,\$edge_high,\$bracketed\" >> offsets.csv\n"
    append text "[end_row offsets.csv].endc\n.end\n"
    return $text
}

# Peak-memory bench: staircases of eight held peaks after CLEAR, LOAD read at each frame's
# decision into loads.csv for benches/decision_figures.tcl, which counts the staircases that
# leave another code than the largest peak's. The last staircase keeps its largest, first,
# peak while the others pass and decides the last one, 10 mV lower, 16 ms after it.
proc riot::decision::peakmem_bench {spec banner} {
    set decision [dict get $spec decision]
    set vtgt [dict get $decision vtgt]
    set period [expr {1.0 / [dict get $spec frequency]}]
    lassign [frame $spec 1] reset_on reset_off on hold decide read
    set spacing [frame_spacing $spec 1]
    set starts {}
    for {set k 0} {$k < 8} {incr k} {
        lappend starts [expr {$k * $spacing}]
    }
    set params {}
    for {set k 0} {$k < 8} {incr k} {
        lappend params "p$k=[dict get $spec vdc]" "s$k=[riot::eng [lindex $starts $k]]"
    }
    set keep [dict get $decision keep]
    # the last frame of the long staircase, a whole number of periods after the first
    set late [expr {ceil($keep / $period) * $period}]
    # The kept staircase runs 16 ms with steps of up to 10 us between its frames, and a source
    # of no use to the cell puts a breakpoint every 80 ns inside each frame: with steps of up
    # to 1 us there, the holds read up to 19 mV off. The other staircases move these points
    # a second out of their runs, since they cost ngspice as much again.
    set grid {}
    for {set k 0} {$k < 8} {incr k} {
        for {set step 0} {$step * 80e-9 < $read + 1.5e-6} {incr step} {
            lappend grid "{s$k + grid + [format %g [expr {$step * 80e-9}]]} 0"
        }
    }
    set lines {}
    for {set i 0} {$i < [llength $grid]} {incr i 8} {
        lappend lines "+ [join [lrange $grid $i [expr {$i + 7}]]]"
    }
    set text "* decision peak memory on staircases of held peaks: $banner
[header].param vdd=3.3 grid=1 [join $params] [frame_params $spec 8]
VDD vdd 0 {vdd}
VSS vss 0 0
VTGT vtgt 0 $vtgt
[la_source $spec $starts][frame_sources $spec 8]Xdut la vtgt track reset decide clear trip load vdd vss decision
VGRID ticks 0 pwl(
[join $lines \n]
+ )
RGRID ticks 0 1k

.control
echo \"staircase,frame,peak,load\" > loads.csv
"
    set index 0
    foreach {name peaks} [dict get $decision staircases] {
        if {[llength $peaks] != 8} {
            riot::fail "staircase $name has [llength $peaks] peaks, not 8"
        }
        append text "\n* $name\n"
        set last [expr {7 * $spacing}]
        set options ""
        if {$name eq "kept"} {
            set last $late
            append text "alterparam s7 = [riot::eng $late]\nalterparam grid = 0\nreset\n"
            set options " 0 10u"
        }
        for {set k 0} {$k < 8} {incr k} {
            append text "alter vp$k dc = [lindex $peaks $k]\n"
        }
        # times in full, since the 16 ms run's stop and its last read are 50 ns apart
        append text [guarded "tran 80n [format %.9g [expr {$last + $read + 0.05e-6}]]$options" \
            [format %.9g [expr {$last + $read}]] loads.csv] \n
        for {set k 0} {$k < 8} {incr k} {
            set at [format %.9g [expr {($k == 7 ? $last : $k * $spacing) + $read}]]
            append text "meas tran load$k find v(load) at=$at\nmeas tran supply$k find v(vdd) at=$at\n"
            append text "let bit = load$k gt supply$k / 2\necho \"$name,$k,[lindex $peaks $k],\$&bit\" >> loads.csv\n"
            if {$index == 0} {
                append text "set load$k = \"\$&bit\"\n"
            }
        }
        if {$index == 0} {
            # every frame of a rising staircase loads; a LOAD of the wrong sense ends the run
            if {[lsort -real $peaks] ne $peaks || $name ne "rising"} {
                riot::fail "the first staircase must be the rising one"
            }
            append text "* a LOAD of the wrong sense ends the run, and benches/decision_figures.tcl fails on it\n"
            append text "if \$load1 eq 0\n  [end_row loads.csv]  quit\nend\n"
        }
        if {$name eq "kept" && $index != [dict size [dict get $decision staircases]] - 1} {
            riot::fail "the kept staircase must be the last one"
        }
        incr index
    }
    append text "[end_row loads.csv].endc\n.end\n"
    return $text
}

# Deck of Riot's prediction check: the threshold without ripple, found as in the ripple bench
# after the sense of TRIP is checked (thr_v is left out when TRIP does not rise between the
# window's ends), and the average VDD current of one decision at a peak of VTGT.
proc riot::decision::predict_deck {spec netlist} {
    set vtgt [dict get $spec decision vtgt]
    lassign [frame $spec 1] reset_on reset_off on hold decide read
    set run [run_to $read]
    set read [riot::eng $read]
    set low [expr {$vtgt - 0.064}]
    set high [expr {$vtgt + 0.064}]
    set text "* decision prediction check\n[string map [list ../spice/decision.spice $netlist] [header]][single_frame $spec 1]\n.control\n"
    append text [sense $spec $low $high $run $read]
    append text [search [la_peak $spec mid] $low $high 0.128 7 $run $read trip]
    append text "if \$trip_low eq 0\n  if \$trip_high eq 1\n    if \$bracketed eq 1\n      echo \"thr_v = \$found\"\n    end\n  end\nend\n"
    append text "set at = $vtgt\n[la_peak $spec at]$run\nmeas tran idd avg i(VDD) from=0 to=$read\n"
    append text "let idd_ua = -1e6 * idd\necho \"idd_ua = \$&idd_ua\"\n.endc\n.end\n"
    return $text
}
