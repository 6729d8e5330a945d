# Sizing of negres from the specification and the tables

namespace eval riot::size {}

proc riot::size::read_spec {path} {
    return [riot::read_dict $path spec specification {kit frequency vdc tables rin pair tail vtoi detector bias resistor decision}]
}

# A parameter of one section of the kit's corner library, such as rsh_rppd in res_typ.
proc riot::size::kit_parameter {kitdir file section name} {
    set text [riot::read_file [file join $kitdir libs.tech ngspice models $file]]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.LIB\\s+$section\\s*$" [string trim $line]]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ENDL} [string trim $line]]} {
            break
        } elseif {$inside && [regexp "\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> value]} {
            return [riot::number $value "$name in $file"]
        }
    }
    riot::fail "no $name in section $section of $file"
}

# Temperature coefficients of the rppd model, from the kit's resistor models.
proc riot::size::rppd_tempco {kitdir} {
    set text [riot::read_file [file join $kitdir libs.tech ngspice models resistors_mod.lib]]
    if {![regexp {\.model\s+res_rppd\s+r3_cmc((?:\s*\n\+[^\n]*)+)} $text -> body]} {
        riot::fail "no model res_rppd in resistors_mod.lib"
    }
    set coefficients {}
    foreach name {tc1 tc2} {
        if {![regexp "\\+\\s*$name\\s*=\\s*(\\S+)" $body -> value]} {
            riot::fail "no $name in the model res_rppd"
        }
        lappend coefficients [riot::number $value "$name of res_rppd"]
    }
    return $coefficients
}

# rppd's resistance at a corner and temperature over its typical value at 27 C.
proc riot::size::rppd_factor {kitdir res temp} {
    set typical [kit_parameter $kitdir cornerRES.lib res_typ rsh_rppd]
    set corner [kit_parameter $kitdir cornerRES.lib res_$res rsh_rppd]
    lassign [rppd_tempco $kitdir] tc1 tc2
    set rise [expr {$temp - 27.0}]
    return [expr {$corner / $typical * (1.0 + $tc1 * $rise + $tc2 * $rise * $rise)}]
}

proc riot::size::check_range {what value low high} {
    if {$value < $low || $value > $high} {
        riot::fail "impossible target: $what = [riot::eng $value] is outside [riot::eng $low] .. [riot::eng $high]"
    }
}

proc riot::size::negres {spec tabledir} {
    set kitdir [riot::kit_dir [dict get $spec kit]]
    set corner [dict get $spec tables corner]
    set temp [dict get $spec tables temp]
    set nmos [riot::lookup::load [riot::lookup::table_path $tabledir sg13_hv_nmos $corner $temp]]
    set pmos [riot::lookup::load [riot::lookup::table_path $tabledir sg13_hv_pmos $corner $temp]]
    set rsh [kit_parameter $kitdir cornerRES.lib res_typ rsh_rppd]
    set carea [kit_parameter $kitdir cornerCAP.lib cap_typ cap_carea]

    set rin [dict get $spec rin]
    set centre [dict get $rin centre]
    check_range "rin centre" $centre [dict get $rin floor] 10e6
    if {$centre < [dict get $rin min] || $centre > [dict get $rin max]} {
        riot::fail "impossible target: rin centre [riot::eng $centre] is outside its window"
    }
    set amplitudes [riot::negres::sweep {*}[dict get $rin sweep]]
    set amplitudes [lsort -real -unique [concat $amplitudes [dict get $rin bench]]]

    # bias: VSG(Ib, 2 units) - VSG(Ib, 2 ratio units) = Ib Rb, pMOS in its own well
    set bias [dict get $spec bias]
    set ib [dict get $bias current]
    check_range "bias current" $ib 20e-9 5e-6
    set unit [dict get $bias unit_width]
    set blength [dict get $bias length]
    set ratio [dict get $bias ratio]
    set vsg_pb [dict get [riot::lookup::by_density $pmos $blength 0.5 [expr {$ib / (2 * $unit)}]] vgs]
    set vsg_many [dict get [riot::lookup::by_density $pmos $blength 0.5 [expr {$ib / (2 * $unit * $ratio)}]] vgs]
    set rb_target [expr {($vsg_pb - $vsg_many) / $ib}]
    set resistor [dict get $spec resistor]
    set rwidth [dict get $resistor width]
    set segment [dict get $resistor segment]
    set rsegment [expr {$rsh * $segment / ($rwidth + 0.006) + [dict get $resistor head_ohm]}]
    set rb_segments [expr {max(1, round($rb_target / $rsegment))}]
    set rb [expr {$rb_segments * $rsegment}]

    # nMOS mirror gate at Ib; the pMOS one is the bias diode's own VSG above
    set vgs_nb [dict get [riot::lookup::by_density $nmos $blength 0.5 [expr {$ib / (2 * $unit)}]] vgs]
    set detector [dict get $spec detector]
    # series devices in weak inversion act as one of their summed length
    lassign [dict get $detector pullup] pullup_w pullup_l pullup_n
    lassign [dict get $detector bleed] bleed_w bleed_l bleed_n
    set idis [expr {[dict get [riot::lookup::by_vgs $pmos $pullup_l 0.5 $vsg_pb] id_w] * $pullup_w / $pullup_n}]
    set ibleed [expr {[dict get [riot::lookup::by_vgs $pmos $bleed_l 1.3 $vsg_pb] id_w] * $bleed_w / $bleed_n}]

    # pair: enough units, in fours for the common-centroid rows, that gm/ID at I0/2 is near its ceiling
    set pair [dict get $spec pair]
    set plength [dict get $pair length]
    set punit [dict get $pair unit_width]
    set ceiling [lindex [riot::lookup::falling_branch [lindex [riot::lookup::curves $pmos $plength 0.9] 0]] 0 2]
    set i0_guess [expr {4 * 0.035 / $centre}]
    set units 4
    while {1} {
        set point [riot::lookup::by_density $pmos $plength 0.9 [expr {$i0_guess / 2 / ($units * $punit)}]]
        if {[dict get $point gm_id] >= [dict get $pair gm_id_share] * $ceiling} {
            break
        }
        incr units 4
        if {$units > 64} {
            riot::fail "impossible target: the pair cannot reach gm/ID [format %.1f [expr {[dict get $pair gm_id_share] * $ceiling}]]"
        }
    }

    # detector and V-to-I slopes from the tables
    lassign [dict get $detector unit] dunit_w dunit_l
    set follower [riot::lookup::by_density $pmos $dunit_l 0.9 [expr {$idis / 2 / $dunit_w}]]
    set caps [divider $detector [expr {[dict get $follower cgg_w] * $dunit_w}] $kitdir]
    set model [dict create \
        attenuation [dict get $caps attenuation] \
        nut_detector [expr {1.0 / [dict get $follower gm_id]}] \
        nut_vtoi 0.035 nut_pair [expr {1.0 / [dict get $point gm_id]}] \
        gds_id_pair [dict get $point gds_id] \
        gain [dict get $spec tail gain] weight 1.0 q0 0.1 rv 500e3]

    # two passes, so that the V-to-I and pair slopes sit at the fitted currents
    set vtoi [dict get $spec vtoi]
    set vunits [dict get $vtoi units]
    set vunit [dict get $vtoi unit_width]
    set vlength [dict get $vtoi length]
    for {set pass 0} {$pass < 2} {incr pass} {
        set model [riot::negres::fit $model $amplitudes $centre]
        set ik0 [expr {[dict get $model q0] / [dict get $model rv]}]
        set at_rest [riot::lookup::by_density $pmos $vlength 0.9 [expr {$ik0 / ($vunits * $vunit)}]]
        dict set model nut_vtoi [expr {1.0 / [dict get $at_rest gm_id]}]
        set i0 [riot::negres::tail $model 0.0]
        set point [riot::lookup::by_density $pmos $plength 0.9 [expr {$i0 / 2 / ($units * $punit)}]]
        dict set model nut_pair [expr {1.0 / [dict get $point gm_id]}]
        dict set model gds_id_pair [dict get $point gds_id]
    }

    # round Rv to whole segments and refit Q0 for it
    set rv_segments [expr {max(1, round([dict get $model rv] / $rsegment))}]
    dict set model rv [expr {$rv_segments * $rsegment}]
    set best {}
    foreach q0 [riot::negres::sweep 0.02 0.4 80] {
        dict set model q0 $q0
        lassign [riot::negres::extremes $model $amplitudes] least most
        set score [expr {abs(log(sqrt([lindex $least 0] * [lindex $most 0]) / $centre))}]
        if {$best eq "" || $score < [lindex $best 1]} {
            set best [list $q0 $score]
        }
    }
    dict set model q0 [lindex $best 0]
    set ik0 [expr {[dict get $model q0] / [dict get $model rv]}]

    # stack current: Q0 is the sum of the stack's VSG over the detector's, device by device
    set vsg_vtoi [dict get [riot::lookup::by_density $pmos $vlength 0.9 [expr {$ik0 / ($vunits * $vunit)}]] vgs]
    set vsg_follower [dict get $follower vgs]
    set vsg_clamp [dict get [riot::lookup::by_density $pmos $dunit_l 0.9 [expr {$ibleed / $dunit_w}]] vgs]
    set detector_sum [expr {$vsg_vtoi + $vsg_follower + $vsg_clamp}]
    set low [expr {log(1e-10)}]
    set high [expr {log(5e-6)}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set vsg [dict get [riot::lookup::by_density $pmos $dunit_l 0.5 [expr {exp($middle) / $dunit_w}]] vgs]
        if {3 * $vsg - $detector_sum > [dict get $model q0]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set ist [expr {exp(0.5 * ($low + $high))}]
    set stack_length [dict get $bias stack_length]
    set density [dict get [riot::lookup::by_vgs $nmos $stack_length 0.9 $vgs_nb] id_w]
    set stack_width [expr {max(0.3, round($ist / $density / 0.01) * 0.01)}]

    set sizes [dict create \
        ib $ib rb $rb rb_segments $rb_segments rv [dict get $model rv] rv_segments $rv_segments \
        rsegment $rsegment segment $segment rwidth $rwidth \
        pair_units $units ik0 $ik0 q0 [dict get $model q0] ist $ist stack_width $stack_width \
        idis $idis ibleed $ibleed model $model amplitudes $amplitudes \
        caps [dict remove $caps attenuation share] divider [dict filter $caps key attenuation share] \
        capacitors [capacitors] \
        spec $spec]
    dict set sizes devices [devices $spec $sizes]
    set sizes [calibrate $sizes $kitdir [dict get $bias stack_length]]
    set sizes [flatten $sizes $kitdir 0.005]
    set sizes [centre $sizes $kitdir $centre $rsegment]

    # spread of |Rin| under mismatch at each amplitude of the bench
    set pelgrom [riot::mismatch::pelgrom $kitdir]
    set tables [dict create nmos $nmos pmos $pmos]
    set spread {}
    foreach vdiff [dict get $rin bench] {
        dict set spread $vdiff [riot::mismatch::spread $sizes $tables $pelgrom $vdiff]
    }
    dict set sizes spread $spread
    return $sizes
}

# The capacitors: name, top plate, bottom plate and their size's key in caps. The coupling and
# divider capacitors put XA (XB) between LA (LB) and VSS; CH holds P.
proc riot::size::capacitors {} {
    return {C1A XA LA coupling C1B XB LB coupling C2A XA VSS divider C2B XB VSS divider CH P VSS hold}
}

# Capacitance of a cap_cmim of w x l um from the kit's typical model: area and perimeter.
proc riot::size::cmim_value {kitdir width length} {
    set carea [kit_parameter $kitdir cornerCAP.lib cap_typ cap_carea]
    set text [riot::read_file [file join $kitdir libs.tech ngspice models capacitors_mod.lib]]
    if {![regexp {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $text -> body] || ![regexp -nocase {CJSW\s*=\s*(\S+)} $body -> cjsw]} {
        riot::fail "no CJSW of the model cmim_core in capacitors_mod.lib"
    }
    set cjsw [riot::number $cjsw "CJSW of cmim_core"]
    return [expr {$carea * $width * $length + $cjsw * 2.0 * ($width + $length)}]
}

# Length in um, on a 0.1 um grid, of a cap_cmim of the given width and capacitance.
proc riot::size::cmim_length {kitdir width value} {
    set per_um [expr {[cmim_value $kitdir $width 2.0] - [cmim_value $kitdir $width 1.0]}]
    set fixed [expr {[cmim_value $kitdir $width 1.0] - $per_um}]
    set length [expr {round(($value - $fixed) / $per_um * 10.0) / 10.0}]
    if {$length < 1.2 || $length * $width > 5625.0} {
        riot::fail "impossible target: a cap_cmim of [riot::eng $value]F and width $width um would be $length um long"
    }
    return $length
}

# The detector's divider: XA (XB) sits between the coupling capacitor from LA (LB) and a
# divider capacitor to VSS. Their sum is made large enough that the wiring (stray_ff) is only
# the given share of the node, and their ratio sets the attenuation, so that both are set by
# drawn capacitors of one kind and not by the layout's stray.
proc riot::size::divider {detector devices kitdir} {
    set divider [dict get $detector divider]
    set share [riot::number [dict get $divider share] "divider share"]
    set attenuation [riot::number [dict get $divider attenuation] "divider attenuation"]
    set width [riot::number [dict get $divider width] "divider width"]
    check_range "divider share" $share 0.001 0.2
    check_range "divider attenuation" $attenuation 0.2 0.99
    set wiring [expr {[dict get $detector stray_ff] * 1e-15}]
    set node [expr {$wiring / $share}]
    set coupling [expr {$attenuation * $node}]
    set lower [expr {$node - $coupling - $wiring - $devices}]
    if {$lower <= 0} {
        riot::fail "impossible target: attenuation $attenuation at a wiring share of $share leaves no divider capacitor"
    }
    set coupling_l [cmim_length $kitdir $width $coupling]
    set lower_l [cmim_length $kitdir $width $lower]
    set coupling [cmim_value $kitdir $width $coupling_l]
    set lower [cmim_value $kitdir $width $lower_l]
    set node [expr {$coupling + $lower + $devices + $wiring}]
    return [dict create coupling [list $width $coupling_l] divider [list $width $lower_l] \
        hold [dict get $detector hold] attenuation [expr {$coupling / $node}] share [expr {$wiring / $node}]]
}

# Q0 as the written netlist sets it at rest: VDD - V(Q) at tt with LA and LB at VDC.
proc riot::size::rest_q0 {sizes kitdir folder} {
    set spec [dict get $sizes spec]
    set vdc [dict get $spec vdc]
    set deck "* Q0 of negres at rest
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include negres.spice
VDD vdd 0 3.3
VLA la 0 $vdc
VLB lb 0 $vdc
Xdut la lb vdd vdd vdd vdd 0 negres
.control
op
let q0 = v(vdd) - v(xdut.q)
print q0
.endc
.end
"
    riot::prepare_run $kitdir $folder $deck
    riot::write_files [dict create [file join $folder negres.spice] [riot::write::netlist $sizes]]
    if {[llength [riot::run_all [dict get $spec kit] [list $folder] 1]] > 0} {
        riot::fail "ngspice failed in $folder (see run.out there)"
    }
    return [riot::predict::figure [riot::read_file [file join $folder run.out]] q0 $folder]
}

# The tables read the stack and the detector at VSB 0, while MR3 and the clamps sit on a well at
# VDD, so the stack current from the tables leaves Q0 some mV off. Riot runs the netlist at rest
# and corrects the stack current, n UT ln of the ratio a device, until Q0 is the law's.
proc riot::size::calibrate {sizes kitdir stack_length} {
    set target [dict get $sizes q0]
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] riot-q0-[pid]]
    set nut [dict get $sizes model nut_detector]
    try {
        for {set pass 0} {$pass < 4} {incr pass} {
            set q0 [rest_q0 $sizes $kitdir $folder]
            dict set sizes q0_rest $q0
            if {abs($q0 - $target) < 0.002} {
                break
            }
            set width [expr {[dict get $sizes stack_width] * exp(($target - $q0) / (3 * $nut))}]
            set width [expr {max(0.3, round($width / 0.01) * 0.01)}]
            if {$width == [dict get $sizes stack_width]} {
                break
            }
            dict set sizes ist [expr {[dict get $sizes ist] * $width / [dict get $sizes stack_width]}]
            dict set sizes stack_width $width
            dict set sizes devices [devices [dict get $sizes spec] $sizes]
        }
    } finally {
        file delete -force $folder
    }
    return $sizes
}

# |Rin| of the written netlist at tt and 3.3 V at each amplitude of the bench, on the decks of
# the prediction check.
proc riot::size::bench_rin {sizes kitdir folder} {
    file mkdir $folder
    set netlist [file join $folder negres.spice]
    riot::write_files [dict create $netlist [riot::write::netlist $sizes]]
    lassign [riot::predict::negres $sizes [file normalize $netlist]] runs
    set folders {}
    foreach run $runs {
        lassign $run name deck
        riot::prepare_run $kitdir [file join $folder $name] $deck
        lappend folders [file join $folder $name]
    }
    set failures [riot::run_all [dict get $sizes spec kit] $folders [riot::cores]]
    if {[llength $failures] > 0} {
        riot::fail "ngspice failed in [join $failures {, }] (see run.out there)"
    }
    return [lmap run $folders {riot::predict::figure [riot::read_file [file join $run run.out]] rin_kohm $run}]
}

# The netlist with Q0 set to q0: its |Rin| at tt at the bench's amplitudes, and their ratio.
proc riot::size::flatness {sizes kitdir q0 folder} {
    dict set sizes q0 $q0
    dict set sizes model q0 $q0
    dict set sizes ik0 [expr {$q0 / [dict get $sizes rv]}]
    set sizes [calibrate $sizes $kitdir {}]
    set values [bench_rin $sizes $kitdir $folder]
    dict set sizes rin_rest $values
    return [list [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}] $sizes]
}

# The law's Q0 is the flattest for the law, and the netlist's flattest lies some mV away, since
# the law leaves out the droop of the held nodes and the mirrors' Early effect. Rv sets the
# level and hardly the shape, so Riot walks Q0 in steps on the netlist at a fixed Rv, fits a
# parabola through the best step and its neighbours, and keeps Q0 at its vertex, within two
# steps of the law's.
proc riot::size::flatten {sizes kitdir step} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] riot-flat-[pid]]
    set law [dict get $sizes q0]
    try {
        lassign [walk [list apply {{sizes kitdir law step folder offset} {
            lindex [riot::size::flatness $sizes $kitdir [expr {$law + $offset * $step}] $folder] 0
        }} $sizes $kitdir $law $step $folder] 2] vertex scores
    } finally {
        file delete -force $folder
    }
    set q0 [expr {$law + $vertex * $step}]
    dict set sizes q0_law $law
    dict set sizes flatness [lsort -real -index 0 [lmap {offset score} $scores {list [expr {$law + $offset * $step}] $score}]]
    dict set sizes q0 $q0
    dict set sizes model q0 $q0
    dict set sizes ik0 [expr {$q0 / [dict get $sizes rv]}]
    return [calibrate $sizes $kitdir {}]
}

# The walk behind flatten: score is a command that takes a whole step from the start and returns
# a score, the smaller the better. From steps 0 and 1 the walk goes downhill one step at a time,
# at most limit steps either way, scores the best step's neighbours, and returns the vertex of
# the parabola through the three (clamped to the limit) with every score it took.
proc riot::size::walk {score limit} {
    set scores {}
    set take {{score scores offset} {
        if {![dict exists $scores $offset]} {
            set value [{*}$score $offset]
            if {![string is double -strict $value]} {
                riot::fail "flatness search: score '$value' at step $offset is no number"
            }
            dict set scores $offset $value
        }
        return $scores
    }}
    foreach offset {0 1} {
        set scores [apply $take $score $scores $offset]
    }
    set direction [expr {[dict get $scores 1] < [dict get $scores 0] ? 1 : -1}]
    set best [expr {$direction > 0 ? 1 : 0}]
    while {abs($best + $direction) <= $limit} {
        set next [expr {$best + $direction}]
        set scores [apply $take $score $scores $next]
        if {[dict get $scores $next] >= [dict get $scores $best]} {
            break
        }
        set best $next
    }
    foreach side {-1 1} {
        if {abs($best + $side) <= $limit} {
            set scores [apply $take $score $scores [expr {$best + $side}]]
        }
    }
    set vertex $best
    if {[dict exists $scores [expr {$best - 1}]] && [dict exists $scores [expr {$best + 1}]]} {
        set low [dict get $scores [expr {$best - 1}]]
        set middle [dict get $scores $best]
        set high [dict get $scores [expr {$best + 1}]]
        set curve [expr {$low - 2 * $middle + $high}]
        if {$curve > 0} {
            set vertex [expr {$best + 0.5 * ($low - $high) / $curve}]
        }
    }
    return [list [expr {max(-double($limit), min(double($limit), $vertex))}] $scores]
}

# The law keeps its shape and Rv sets its level, so Riot moves Rv by whole segments until the
# netlist's |Rin| at tt is centred on the target, then sets Q0 again for the new rest current.
proc riot::size::centre {sizes kitdir centre rsegment} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] riot-centre-[pid]]
    try {
        for {set pass 0} {$pass < 3} {incr pass} {
            set values [bench_rin $sizes $kitdir $folder]
            set middle [expr {sqrt([tcl::mathfunc::min {*}$values] * [tcl::mathfunc::max {*}$values]) * 1e3}]
            dict set sizes rin_rest $values
            set segments [expr {max(1, round([dict get $sizes rv_segments] * $centre / $middle))}]
            if {$segments == [dict get $sizes rv_segments]} {
                break
            }
            set rv [expr {$segments * $rsegment}]
            dict set sizes rv_segments $segments
            dict set sizes rv $rv
            dict set sizes model rv $rv
            dict set sizes ik0 [expr {[dict get $sizes q0] / $rv}]
            set sizes [calibrate $sizes $kitdir {}]
        }
    } finally {
        file delete -force $folder
    }
    return $sizes
}

# A chain of equal devices from the supply down to a node, with a common gate.
proc riot::size::series {name model node gate supply width length count} {
    set rows {}
    set source $supply
    for {set i 1} {$i <= $count} {incr i} {
        set drain [expr {$i == $count ? $node : "${name}_N$i"}]
        lappend rows [list ${name}$i $model [list $drain $gate $source $supply] $width $length 1]
        set source $drain
    }
    return $rows
}

# The cell, one row an instance group: name model {d g s b} width length count.
proc riot::size::devices {spec sizes} {
    set pair [dict get $spec pair]
    set tail [dict get $spec tail]
    set vtoi [dict get $spec vtoi]
    set detector [dict get $spec detector]
    set bias [dict get $spec bias]
    set p sg13_hv_pmos
    set n sg13_hv_nmos
    set pl [dict get $pair length]
    set pw [dict get $pair unit_width]
    set half [dict get $sizes pair_units]
    set tw [dict get $tail unit_width]
    set tl [dict get $tail length]
    # the diode has one unit a weight and each weight has gain units, so the tail is gain times Ik
    set per_weight [dict get $tail gain]
    lassign [dict get $tail switch] sw sl
    lassign [dict get $tail inverter] iw il
    lassign [dict get $detector unit] dw dl
    lassign [dict get $detector bleed] blw bll bln
    lassign [dict get $detector pullup] puw pul pun
    set bw [dict get $bias unit_width]
    set bl [dict get $bias length]
    set startup [dict get $bias startup]

    set rows {}
    lappend rows [list M1 $p {LA LB T T} $pw $pl $half]
    lappend rows [list M2 $p {LB LA T T} $pw $pl $half]
    for {set k 0} {$k < [dict get $tail weights]} {incr k} {
        lappend rows [list MW$k $p [list TW$k PK VDD VDD] $tw $tl $per_weight]
        lappend rows [list MS$k $p [list T ITN$k TW$k VDD] $sw $sl 1]
        lappend rows [list MIN$k $n [list ITN$k IT$k VSS VSS] $iw $il 1]
        lappend rows [list MIP$k $p [list ITN$k IT$k VDD VDD] $iw $il 1]
    }
    lappend rows [list MPD $p {PK PK VDD VDD} $tw $tl [dict get $tail weights]]
    lappend rows [list MN2 $n {PK NK VSS VSS} $tw $tl [dict get $tail weights]]
    lappend rows [list MN1 $n {NK NK VSS VSS} $tw $tl [dict get $tail weights]]
    lappend rows [list MV $p {NK P Q Q} [dict get $vtoi unit_width] [dict get $vtoi length] [dict get $vtoi units]]
    lappend rows [list MCA $p {VSS NR XA VDD} $dw $dl 1]
    lappend rows [list MCB $p {VSS NR XB VDD} $dw $dl 1]
    lappend rows [list MFA $p {VSS XA P P} $dw $dl 1]
    lappend rows [list MFB $p {VSS XB P P} $dw $dl 1]
    foreach {name node count} [list MBLA XA $bln MBLB XB $bln MPU P $pun] {
        lappend rows {*}[series $name $p $node PB VDD $blw $bll $count]
    }
    lappend rows [list MR1 $p {S1 S1 VDD VDD} $dw $dl 1]
    lappend rows [list MR2 $p {S2 S2 S1 S1} $dw $dl 1]
    lappend rows [list MR3 $p {NR NR S2 VDD} $dw $dl 1]
    lappend rows [list MRS $n {NR NB VSS VSS} [dict get $sizes stack_width] [dict get $bias stack_length] 1]
    lappend rows [list MB1 $n {NB NB VSS VSS} $bw $bl 2]
    lappend rows [list MB2 $n {PB NB VSS VSS} $bw $bl 2]
    lappend rows [list MB3 $p {PB PB VDD VDD} $bw $bl 2]
    lappend rows [list MB4 $p {NB PB RB RB} $bw $bl [expr {2 * [dict get $bias ratio]}]]
    # start-up: MSU1 is a capacitor from VDD to SU, so the VDD ramp lifts SU and MSU3 pushes
    # current from PB into NB until the bias runs and MSU2, on NB, pulls SU down for good
    lappend rows [list MSU1 $p {VDD SU VDD VDD} {*}[dict get $startup kick] 1]
    lappend rows [list MSU2 $n {SU NB VSS VSS} {*}[dict get $startup sense] 1]
    lappend rows [list MSU3 $n {PB SU NB VSS} {*}[dict get $startup inject] 1]
    return $rows
}
