# negres: the cross-coupled pair with its envelope detector, V-to-I and constant-gm bias

namespace eval riot::negres {
    variable pi [expr {acos(-1)}]
    variable pins {LA LB IT0 IT1 IT2 VDD VSS}
    # schematic groups by function, each a list of patterns on the device names
    variable groups {
        "bias" {{^MB[0-9]+$} {^XRB} {^MSU}}
        "replica stack and envelope detector" {{^MR} {^XD[AB]$} {^MPU} {^CH$}}
        "V-to-I and mirror" {{^MV$} {^XRV} {^MN[0-9]$} {^MPD$}}
        "tail weights" {{^XW[0-9]$}}
        "pair" {{^XP$}}
    }
    # the sub-blocks of the schematic, as decision's
    variable blocks {
        negres_weight weight XW0 {MW0 MW MS0 MS MIN0 MIN MIP0 MIP} {IT0 IT PK PK T T TW0 TW ITN0 ITN VDD VDD VSS VSS}
        negres_weight weight XW1 {MW1 MW MS1 MS MIN1 MIN MIP1 MIP} {IT1 IT PK PK T T TW1 TW ITN1 ITN VDD VDD VSS VSS}
        negres_weight weight XW2 {MW2 MW MS2 MS MIN2 MIN MIP2 MIP} {IT2 IT PK PK T T TW2 TW ITN2 ITN VDD VDD VSS VSS}
        negres_detector detector XDA {MCA MC MFA MF MBLA1 MBL1 MBLA2 MBL2 C1A C1 C2A C2}
            {LA L NR NR P P PB PB XA X MBLA_N1 N1 VDD VDD VSS VSS}
        negres_detector detector XDB {MCB MC MFB MF MBLB1 MBL1 MBLB2 MBL2 C1B C1 C2B C2}
            {LB L NR NR P P PB PB XB X MBLB_N1 N1 VDD VDD VSS VSS}
        negres_pair pair XP {M1 M1 M2 M2} {LA A LB B T T}
    }
}

# Fundamental of tanh(x cos t) against cos t, over one period.
proc riot::negres::a1 {x} {
    variable pi
    set steps 256
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {2 * $pi * ($i + 0.5) / $steps}]
        set sum [expr {$sum + tanh($x * cos($t)) * cos($t)}]
    }
    return [expr {2.0 * $sum / $steps}]
}

# ln I0(z), modified Bessel function of order 0, without overflow.
proc riot::negres::ln_bessel0 {z} {
    variable pi
    set steps 256
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {$pi * ($i + 0.5) / $steps}]
        set sum [expr {$sum + exp($z * (cos($t) - 1.0))}]
    }
    return [expr {$z + log($sum / $steps)}]
}

# Drop of the held node P: the clamp sets the top of X, the follower holds its bottom,
# and each loses n UT ln I0(a / n UT) to the exponential law.
proc riot::negres::detector_drop {vdiff attenuation nut} {
    set amplitude [expr {$attenuation * $vdiff / 2.0}]
    return [expr {2.0 * $nut * [ln_bessel0 [expr {$amplitude / $nut}]]}]
}

# V-to-I current: Ik Rv = Q0 + drop - nUT ln(Ik / Ik0), solved on a log scale.
proc riot::negres::vtoi {drop q0 rv nut} {
    set ik0 [expr {$q0 / $rv}]
    set low [expr {log($ik0 * 1e-3)}]
    set high [expr {log(($q0 + $drop + 1.0) / $rv)}]
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set current [expr {exp($middle)}]
        set error [expr {$current * $rv - $q0 - $drop + $nut * log($current / $ik0)}]
        if {$error > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {exp(0.5 * ($low + $high))}]
}

# Tail current of the law at one differential peak.
proc riot::negres::tail {model vdiff} {
    dict with model {
        set drop [detector_drop $vdiff $attenuation $nut_detector]
        return [expr {$weight * $gain * [vtoi $drop $q0 $rv $nut_vtoi]}]
    }
}

# |Rin| from the in-phase fundamental of the pair's port current.
proc riot::negres::rin {model vdiff} {
    dict with model {}
    set current [tail $model $vdiff]
    set x [expr {$vdiff / 2.0 / $nut_pair}]
    set conductance [expr {[a1 $x] * $current / (2.0 * $vdiff) - $gds_id_pair * $current / 4.0}]
    if {$conductance <= 0} {
        return Inf
    }
    return [expr {1.0 / $conductance}]
}

# Supply current of the cell at one differential peak, by branch: the tail, the V-to-I with
# its mirror diode (each carries I_T / gain), and the bias with its detector currents.
proc riot::negres::branches {sizes vdiff} {
    set model [dict get $sizes model]
    set tail [tail $model $vdiff]
    set vtoi [expr {2 * $tail / [dict get $model gain]}]
    set bias [expr {2 * [dict get $sizes ib] + [dict get $sizes ist] + [dict get $sizes idis] + 2 * [dict get $sizes ibleed]}]
    return [dict create tail $tail vtoi $vtoi bias $bias]
}

proc riot::negres::supply {sizes vdiff} {
    return [tcl::mathop::+ {*}[dict values [branches $sizes $vdiff]]]
}

# The law at another temperature and rppd corner, sizes unchanged: Rv follows the resistor's
# sheet resistance and temperature coefficients, and Q0 and every n UT follow absolute
# temperature, since Q0 is a sum of VGS differences at fixed current ratios.
proc riot::negres::at_corner {model rv_factor temp} {
    set scale [expr {($temp + 273.15) / 300.15}]
    dict set model rv [expr {[dict get $model rv] * $rv_factor}]
    foreach key {q0 nut_detector nut_vtoi nut_pair} {
        dict set model $key [expr {[dict get $model $key] * $scale}]
    }
    return $model
}

proc riot::negres::sweep {first last points} {
    set values {}
    for {set i 0} {$i < $points} {incr i} {
        lappend values [expr {$first * pow($last / $first, double($i) / ($points - 1))}]
    }
    return $values
}

# Smallest and largest of a list of {value amplitude} pairs.
proc riot::negres::least_and_most {pairs} {
    if {[llength $pairs] == 0} {
        riot::fail "no amplitudes to judge"
    }
    set least [lindex $pairs 0]
    set most [lindex $pairs 0]
    foreach pair $pairs {
        if {[lindex $pair 0] < [lindex $least 0]} {
            set least $pair
        }
        if {[lindex $pair 0] > [lindex $most 0]} {
            set most $pair
        }
    }
    return [list $least $most]
}

# Smallest and largest |Rin| over the amplitudes, with the amplitude of each.
proc riot::negres::extremes {model amplitudes} {
    return [least_and_most [lmap vdiff $amplitudes {list [rin $model $vdiff] $vdiff}]]
}

proc riot::negres::worst_ratio {model amplitudes} {
    lassign [extremes $model $amplitudes] least most
    return [expr {[lindex $most 0] / [lindex $least 0]}]
}

# Chooses Q0 for the flattest |Rin| over the swing, then Rv for its centre.
# |Rin| scales with Rv at a fixed Q0, so the shape is fitted first.
proc riot::negres::fit {model amplitudes centre} {
    set best {}
    foreach q0 [sweep 0.02 0.4 40] {
        dict set model q0 $q0
        set ratio [worst_ratio $model $amplitudes]
        if {$best eq "" || $ratio < [lindex $best 1]} {
            set best [list $q0 $ratio]
        }
    }
    dict set model q0 [lindex $best 0]
    for {set i 0} {$i < 3} {incr i} {
        lassign [extremes $model $amplitudes] least most
        set middle [expr {sqrt([lindex $least 0] * [lindex $most 0])}]
        dict set model rv [expr {[dict get $model rv] * $centre / $middle}]
    }
    return $model
}
