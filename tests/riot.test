# Unit tests of Riot's tables, lookup, design equations and emitters, on the committed slice.
source [file join [file dirname [info script]] common.tcl]

set pmos [riot::lookup::load [file join $slice sg13_hv_pmos_tt_27.csv]]

proc write_table {dir name text} {
    set channel [open [file join $dir $name] w]
    puts -nonewline $channel $text
    close $channel
}

# lookup

test lookup-inside {a gm/ID inside the curve gives its VGS and density} -body {
    set point [riot::lookup::by_gm_id $pmos 1 0.9 15.0]
    expr {[dict get $point vgs] > 0.3 && [dict get $point vgs] < 1.5 && [dict get $point id_w] > 0}
} -result 1

test lookup-past-gm-id {gm/ID just above the curve's peak fails} -body {
    set peak [lindex [riot::lookup::falling_branch [lindex [riot::lookup::curves $pmos 1 0.9] 0]] 0 2]
    riot::lookup::by_gm_id $pmos 1 0.9 [expr {$peak * 1.01}]
} -returnCodes error -match glob -result {*past the table's edge*}

test lookup-past-vds {VDS just past the slice's last VDS fails} -body {
    riot::lookup::by_gm_id $pmos 1 1.31 15.0
} -returnCodes error -match glob -result {VDS = 1.31 V is past the table's edge*}

test lookup-below-vds {VDS just under the slice's first VDS fails} -body {
    riot::lookup::by_gm_id $pmos 1 0.49 15.0
} -returnCodes error -match glob -result {VDS = 0.49 V is past the table's edge*}

test lookup-length {an L that is not in the table fails} -body {
    riot::lookup::by_gm_id $pmos 3 0.9 15.0
} -returnCodes error -match glob -result {L = 3.0 um is not in the table*}

test lookup-density-past {a density above the strongest point fails} -body {
    riot::lookup::by_density $pmos 1 0.9 1.0
} -returnCodes error -match glob -result {*past the table's edge*}

test lookup-vds-interpolates {a VDS between two curves lies between their VGS} -body {
    set low [dict get [riot::lookup::by_density $pmos 2 0.5 1e-7] vgs]
    set high [dict get [riot::lookup::by_density $pmos 2 0.9 1e-7] vgs]
    set middle [dict get [riot::lookup::by_density $pmos 2 0.7 1e-7] vgs]
    expr {$middle >= min($low, $high) && $middle <= max($low, $high)}
} -result 1

test lookup-fine {ID/W at gm/ID 15, L 1 um, VDS 0.9 V from 20 mV steps is within 0.1 % of a 1 mV sweep} -body {
    set fine [riot::lookup::load [file join $root tests cases fine sg13_hv_pmos_tt_27.csv]]
    set coarse [dict get [riot::lookup::by_gm_id $pmos 1 0.9 15.0] id_w]
    set reference [dict get [riot::lookup::by_gm_id $fine 1 0.9 15.0] id_w]
    set error [expr {100 * ($coarse / $reference - 1)}]
    expr {abs($error) < 0.1 ? "agree" : [format "%+.3f %%" $error]}
} -result agree

test pchip-monotone {the cubic through a monotone step stays between its neighbours} -body {
    set xs {0 1 2 3 4}
    set ys {0 0 1 1 1}
    set slopes [riot::lookup::pchip_slopes $xs $ys]
    set values {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend values [riot::lookup::hermite $xs $ys $slopes 1 [expr {1 + $i / 10.0}]]
    }
    list [expr {[tcl::mathfunc::min {*}$values] >= 0}] [expr {[tcl::mathfunc::max {*}$values] <= 1}] [lindex $values 0] [lindex $values end]
} -result {1 1 0.0 1.0}

# bad tables

test table-missing {a missing table fails and names it} -body {
    riot::lookup::load [file join [scratch] sg13_hv_pmos_tt_27.csv]
} -returnCodes error -match glob -result {missing table *sg13_hv_pmos_tt_27.csv*}

test table-empty {a table with only its comment line fails} -body {
    set dir [scratch]
    write_table $dir empty.csv "# nothing\n"
    riot::lookup::load [file join $dir empty.csv]
} -returnCodes error -match glob -result {empty table *}

test table-header {a table with a wrong header fails} -body {
    set dir [scratch]
    write_table $dir header.csv "l_um,vds,vgs,id,gm_id,gds_id,cgg_w\n1,0.5,0.5,1e-9,20,1,1e-15\n"
    riot::lookup::load [file join $dir header.csv]
} -returnCodes error -match glob -result {garbled table *header*}

test table-garbled {a table with a word in a number's place fails and gives the line} -body {
    set dir [scratch]
    write_table $dir word.csv "l_um,vds,vgs,id_w,gm_id,gds_id,cgg_w\n1,0.5,0.5,1e-9,20,1,1e-15\n1,0.5,0.52,oops,20,1,1e-15\n"
    riot::lookup::load [file join $dir word.csv]
} -returnCodes error -match glob -result {garbled table *line 3 has 'oops'}

test table-short-row {a row with a field missing fails} -body {
    set dir [scratch]
    write_table $dir short.csv "l_um,vds,vgs,id_w,gm_id,gds_id,cgg_w\n1,0.5,0.5,1e-9,20,1\n"
    riot::lookup::load [file join $dir short.csv]
} -returnCodes error -match glob -result {garbled table *line 2 has 6 fields}

test size-missing-table {riot size without tables fails and writes nothing} -body {
    set dir [scratch]
    set out [file join $dir sizes.tcl]
    lassign [riot_run size [file join $root specs tuner.tcl] --tables $dir --out $out] code output
    list $code [file exists $out] [string match "*missing table*" $output]
} -result {1 0 1}

test size-garbled-table {riot size on a garbled table fails and writes nothing} -body {
    set dir [scratch]
    file copy [file join $slice sg13_hv_nmos_tt_27.csv] $dir
    write_table $dir sg13_hv_pmos_tt_27.csv "l_um,vds,vgs,id_w,gm_id,gds_id,cgg_w\n1,0.5,x,1e-9,20,1,1e-15\n"
    set out [file join $dir sizes.tcl]
    lassign [riot_run size [file join $root specs tuner.tcl] --tables $dir --out $out] code output
    list $code [file exists $out] [string match "*garbled table*" $output]
} -result {1 0 1}

# kit

test kit-unknown {the made-up kit nokit fails before any run} -body {
    set dir [scratch]
    lassign [riot_run tables --kit nokit --out $dir] code output
    list $code [string match "*unknown kit 'nokit'*" $output] [glob -nocomplain -directory $dir *]
} -result {1 1 {}}

test tables-ngspice-fails {a corner the kit does not have stops riot tables, naming the run, with no table written} -body {
    set dir [scratch]
    lassign [riot_run tables --device sg13_hv_pmos --corner xx --temp 27 --out $dir --jobs 1] code output
    list $code [string match "*ngspice failed in*sg13_hv_pmos_xx_27*" $output] [glob -nocomplain -directory $dir *.csv]
} -result {1 1 {}}

test spec-unknown-kit {a specification naming nokit fails} -body {
    set dir [scratch]
    set text [string map {ihp-sg13g2 nokit} [riot::read_file [file join $root specs tuner.tcl]]]
    write_table $dir spec.tcl $text
    lassign [riot_run size [file join $dir spec.tcl] --tables $slice --out [file join $dir s.tcl]] code output
    list $code [string match "*unknown kit 'nokit'*" $output] [file exists [file join $dir s.tcl]]
} -result {1 1 0}

test spec-garbled {a specification that is not Tcl fails} -body {
    set dir [scratch]
    write_table $dir spec.tcl "set spec \{kit ihp-sg13g2\n"
    lindex [riot_run size [file join $dir spec.tcl] --tables $slice --out [file join $dir s.tcl]] 0
} -result 1

test spec-impossible {a centre |Rin| outside the window is an impossible target} -body {
    set dir [scratch]
    regsub {centre \S+} [riot::read_file [file join $root specs tuner.tcl]] {centre 330e3} text
    write_table $dir spec.tcl $text
    lassign [riot_run size [file join $dir spec.tcl] --tables $slice --out [file join $dir s.tcl]] code output
    list $code [string match "*impossible target*" $output] [file exists [file join $dir s.tcl]]
} -result {1 1 0}

# the detector's divider: coupling and divider capacitors from the wiring's share and the
# attenuation. At a share of 2 % of 50 fF the node is 2.5 pF; the divider capacitor must be at
# least 1.2 um long (about 47 fF at 25 um), which an attenuation of 0.955 leaves and 0.965 does not.
proc divider_of {share attenuation} {
    set kitdir [riot::kit_dir ihp-sg13g2]
    set detector [dict create divider [dict create share $share attenuation $attenuation width 25] \
        hold {20 20} stray_ff 50]
    return [riot::size::divider $detector 5e-15 $kitdir]
}

test divider-inside {an attenuation of 0.955 at a 2 % share leaves a divider capacitor} -body {
    set caps [divider_of 0.02 0.955]
    list [expr {abs([dict get $caps attenuation] - 0.955) < 0.005}] [expr {abs([dict get $caps share] - 0.02) < 0.001}] \
        [expr {[lindex [dict get $caps divider] 1] >= 1.2}]
} -result {1 1 1}

test divider-past {an attenuation of 0.965 at a 2 % share leaves too small a divider capacitor} -body {
    list [catch {divider_of 0.02 0.965} message] [string match "*impossible target*" $message]
} -result {1 1}

test divider-none {an attenuation that leaves no room below the coupling capacitor fails} -body {
    list [catch {divider_of 0.02 0.99} message] [string match "*leaves no divider capacitor*" $message]
} -result {1 1}

test divider-garbled {a share that is not a number fails} -body {
    list [catch {divider_of two 0.9} message] [string match "*divider share is not a number*" $message]
} -result {1 1}

test divider-missing {a detector without its divider fails} -body {
    catch {riot::size::divider [dict create hold {20 20} stray_ff 50] 5e-15 [riot::kit_dir ihp-sg13g2]}
} -result 1

# The flatness search, on made-up scores whose least lies between whole steps

proc parabola {centre offset} {
    expr {1.0 + 0.01 * ($offset - $centre) ** 2}
}

test walk-right {a least at +1.3 steps is found from the right of step 0} -body {
    format %.2f [lindex [riot::size::walk {parabola 1.3} 2] 0]
} -result 1.30

test walk-left {a least at -0.7 steps is found going left} -body {
    format %.2f [lindex [riot::size::walk {parabola -0.7} 2] 0]
} -result -0.70

test walk-clamped {a least five steps away stops at the limit, with the steps it took} -body {
    lassign [riot::size::walk {parabola 5} 2] vertex scores
    list $vertex [lsort -integer [dict keys $scores]]
} -result {2.0 {0 1 2}}

test walk-clamped-left {a least five steps to the left stops at the other limit} -body {
    lindex [riot::size::walk {parabola -5} 2] 0
} -result -2.0

test walk-garbled {a score that is no number fails} -body {
    riot::size::walk {apply {{offset} {return nan-ish}}} 2
} -returnCodes error -result {flatness search: score 'nan-ish' at step 0 is no number}


# worst, least and greatest

test extremes-order {least and most of unequal values, in both orders} -body {
    set pairs {{310 0.1} {240 2.0} {275 0.5}}
    list [riot::negres::least_and_most $pairs] [riot::negres::least_and_most [lreverse $pairs]]
} -result {{{240 2.0} {310 0.1}} {{240 2.0} {310 0.1}}}

test extremes-empty {no amplitudes is an error, not a pass} -body {
    riot::negres::least_and_most {}
} -returnCodes error -result {no amplitudes to judge}

test falling-branch-order {the gm/ID peak is found wherever it sits} -body {
    set rising {{0.1 1 10 0 0} {0.2 2 30 0 0} {0.3 3 20 0 0} {0.4 4 5 0 0}}
    set falling {{0.1 1 30 0 0} {0.2 2 20 0 0} {0.3 3 10 0 0}}
    list [lindex [riot::negres::least_and_most {{1 a}}] 0 1] \
        [lindex [riot::lookup::falling_branch $rising] 0 0] [lindex [riot::lookup::falling_branch $falling] 0 0]
} -result {a 0.2 0.1}

# design equations

test a1-small {the fundamental of tanh(x cos t) is x at small x} -body {
    expr {abs([riot::negres::a1 1e-4] / 1e-4 - 1) < 1e-3}
} -result 1

test a1-large {the fundamental of tanh(x cos t) is 4/pi at large x} -body {
    expr {abs([riot::negres::a1 200.0] / (4 / acos(-1)) - 1) < 0.01}
} -result 1

test bessel {ln I0(z) is z^2/4 at small z and z - ln(2 pi z)/2 at large z} -body {
    set small [expr {[riot::negres::ln_bessel0 0.01] / (0.01 * 0.01 / 4)}]
    set large [expr {[riot::negres::ln_bessel0 50.0] - (50 - 0.5 * log(2 * acos(-1) * 50))}]
    list [expr {abs($small - 1) < 0.01}] [expr {abs($large) < 0.01}]
} -result {1 1}

test detector-drop {at 2 V the held node drops by the peak-to-peak swing less n UT ln(2 pi a / n UT)} -body {
    set drop [riot::negres::detector_drop 2.0 1.0 0.04]
    expr {abs($drop - (2.0 - 0.04 * log(2 * acos(-1) * 1.0 / 0.04))) < 0.005}
} -result 1

test vtoi-rest {with no swing the V-to-I carries Q0/Rv} -body {
    set current [riot::negres::vtoi 0.0 0.1 500e3 0.04]
    expr {abs($current / 200e-9 - 1) < 1e-6}
} -result 1

test large-signal-rin {at 2 V |Rin| is near pi Vd / (2 I_T)} -body {
    set model {attenuation 1.0 nut_detector 0.04 nut_vtoi 0.04 nut_pair 0.04 gds_id_pair 0.0 gain 4 weight 1.0 q0 0.1 rv 500e3}
    set tail [riot::negres::tail $model 2.0]
    set expected [expr {acos(-1) * 2.0 / (2 * $tail)}]
    expr {abs([riot::negres::rin $model 2.0] / $expected - 1) < 0.02}
} -result 1

test small-signal-rin {at 1 mV |Rin| is 2/gm with gm = I_T / (2 n UT)} -body {
    set model {attenuation 1.0 nut_detector 0.04 nut_vtoi 0.04 nut_pair 0.04 gds_id_pair 0.0 gain 4 weight 1.0 q0 0.1 rv 500e3}
    set tail [riot::negres::tail $model 0.001]
    set expected [expr {2.0 / ($tail / (2 * 0.04))}]
    expr {abs([riot::negres::rin $model 0.001] / $expected - 1) < 0.01}
} -result 1

# the law at other corners

test rppd-factor {rppd at res_wcs and 85 C is 286/260 times its temperature rise} -body {
    set kitdir [riot::kit_dir ihp-sg13g2]
    set expected [expr {286.0 / 260.0 * (1 + 170e-6 * 58 + 0.4e-6 * 58 * 58)}]
    list [expr {abs([riot::size::rppd_factor $kitdir wcs 85] / $expected - 1) < 1e-6}] \
        [expr {abs([riot::size::rppd_factor $kitdir typ 27] - 1) < 1e-9}]
} -result {1 1}

test rppd-factor-section {a resistor corner the kit does not have fails} -body {
    riot::size::rppd_factor [riot::kit_dir ihp-sg13g2] xyz 27
} -returnCodes error -result {no rsh_rppd in section res_xyz of cornerRES.lib}

test rppd-tempco-garbled {a resistor model without tc1 fails} -body {
    set dir [scratch]
    set models [file join $dir ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    write_table $models resistors_mod.lib ".model res_rppd r3_cmc\n+rsh=rsh_rppd\n+tc2=0.4e-6\n"
    riot::size::rppd_tempco [file join $dir ihp-sg13g2]
} -returnCodes error -result {no tc1 in the model res_rppd}

test at-corner {at a corner Rv takes the resistor's factor and Q0 and n UT absolute temperature} -body {
    set model {q0 0.1 rv 500e3 nut_detector 0.04 nut_vtoi 0.04 nut_pair 0.04 gain 4}
    set hot [riot::negres::at_corner $model 1.1 85]
    list [format %.1f [dict get $hot rv]] [format %.4f [expr {[dict get $hot q0] / 0.1}]] \
        [format %.4f [expr {[dict get $hot nut_pair] / 0.04}]] [dict get $hot gain]
} -result {550000.0 1.1932 1.1932 4}

# prediction check

test predict-high {a prediction just over 20 % high is a miss, just under is not} -body {
    list [lindex [riot::predict::judge {{a kOhm 120.1 100.0}} 20.0] 1] [lindex [riot::predict::judge {{a kOhm 119.9 100.0}} 20.0] 1]
} -result {a {}}

test predict-low {a prediction just over 20 % low is a miss, just under is not} -body {
    list [lindex [riot::predict::judge {{a kOhm 79.9 100.0}} 20.0] 1] [lindex [riot::predict::judge {{a kOhm 80.1 100.0}} 20.0] 1]
} -result {a {}}

test predict-order {of two rows the one off is named, in either order} -body {
    set rows {{good kOhm 101.0 100.0} {bad uA 30.0 20.0}}
    list [lindex [riot::predict::judge $rows 20.0] 1] [lindex [riot::predict::judge [lreverse $rows] 20.0] 1]
} -result {bad bad}

test predict-negative {a measured figure that is not positive cannot be judged} -body {
    riot::predict::judge {{rin kOhm 245.0 -250.0}} 20.0
} -returnCodes error -match glob -result {ngspice gave rin as -250 kOhm*}

test predict-figure {a figure is read from ngspice's measure line} -body {
    riot::predict::figure "rin_kohm            =  2.519000e+02\nidd_ua = 2.2e+01\n" rin_kohm here
} -result 2.519000e+02

test predict-missing {a figure missing from the output fails} -body {
    riot::predict::figure "idd_ua = 2.2e+01\n" rin_kohm here
} -returnCodes error -result {no rin_kohm in the ngspice output of here}

test predict-garbled {a garbled or nan figure fails} -body {
    list [catch {riot::predict::figure "rin_kohm = 2.5.1e+02\n" rin_kohm here} one] $one \
        [catch {riot::predict::figure "rin_kohm = nan\n" rin_kohm here} two] $two
} -result {1 {garbled rin_kohm in the ngspice output of here: '2.5.1e+02'} 1 {garbled rin_kohm in the ngspice output of here: 'nan'}}

# riot predict with a stand-in ngspice that prints what it is given
proc predict_with {script} {
    global root slice
    set dir [scratch]
    file copy [slice_sizes_file] [file join $dir sizes.tcl]
    file mkdir [file join $dir bin]
    set channel [open [file join $dir bin ngspice] w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes [file join $dir bin ngspice] -permissions 0755
    set code [catch {exec env PATH=[file join $dir bin]:$::env(PATH) tclsh [file join $root riot riot] predict \
        [file join $dir sizes.tcl] --out [file join $dir predict] --jobs 1 2>@1} output]
    return [list $code $output]
}

test predict-run-garbled {riot predict on a garbled ngspice figure exits 1 and says so} -body {
    lassign [predict_with {echo "rin_kohm = 2.x5e+02"; echo "idd_ua = 21.0"; echo "thr_v = 1.8"}] code output
    list $code [string match "*garbled rin_kohm*" $output]
} -result {1 1}

test predict-run-missing {riot predict on an ngspice run without the figure exits 1} -body {
    lassign [predict_with {echo "idd_ua = 21.0"}] code output
    list $code [string match "*no rin_kohm*" $output]
} -result {1 1}

test predict-run-failed {riot predict on an ngspice that fails exits 1 and names the run} -body {
    lassign [predict_with {echo "error"; exit 1}] code output
    list $code [string match "*ngspice failed in*negres_vdiff_*" $output]
} -result {1 1}

test predict-run-miss {riot predict on figures far from Riot's exits 1 and names the rows} -body {
    lassign [predict_with {echo "rin_kohm = 500.0"; echo "idd_ua = 21.7"; echo "thr_v = 1.8"}] code output
    list $code [string match "*prediction off by more than 20.0 %: negres |Rin| at vdiff 0.02 V;*" $output] \
        [regexp -line {^negres supply.*MISS} $output] [regexp -line {^decision supply.*MISS} $output]
} -result {1 1 0 1}

# emitters: the committed views are what riot write makes from the slice

test views-current {the committed netlist, schematic, symbol, benches and datasheet are rebuilt unchanged} -body {
    set dir [scratch]
    lassign [riot_run size [file join $root specs tuner.tcl] --tables $slice --out [file join $dir sizes.tcl]] code output
    if {$code} {
        error $output
    }
    lassign [riot_run write [file join $dir sizes.tcl] --root $dir] code output
    if {$code} {
        error $output
    }
    set differ {}
    # every view that riot write made, found under its root
    set views {}
    set folders [list $dir]
    while {[llength $folders] > 0} {
        set folder [lindex $folders 0]
        set folders [lrange $folders 1 end]
        lappend folders {*}[glob -nocomplain -type d -directory $folder *]
        foreach file [glob -nocomplain -type f -directory $folder *] {
            set view [string range $file [string length $dir]+1 end]
            if {$view ne "sizes.tcl"} {
                lappend views $view
            }
        }
    }
    if {[llength $views] < 5} {
        error "riot write made only: $views"
    }
    foreach view $views {
        if {[riot::read_file [file join $dir $view]] ne [riot::read_file [file join $root $view]]} {
            lappend differ $view
        }
    }
    set differ
} -result {}

# xschem's netlist of a schematic, with the project's xschemrc (the kit's, and xschem/ searched
# for the sub-block symbols), its top level made a subcircuit of the schematic's name.
proc xschem_netlist {schematic dir} {
    global root
    file mkdir [file join $dir home .xschem]
    exec env HOME=[file join $dir home] PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
        --tcl {set undo_type memory} -o $dir $schematic 2>@1
    set text [riot::read_file [file join $dir [file rootname [file tail $schematic]].spice]]
    if {[string first "IS MISSING" $text] >= 0} {
        error "xschem found no symbol for some instance of $schematic"
    }
    return [regsub -all -line {^\*\*(\.subckt|\.ends)} $text {\1}]
}

# netgen's comparison of two netlists of a cell with the kit's set-up, which flattens the
# sub-blocks and merges parallel devices and series segments: "match", or what it found.
proc lvs_compare {first second cell dir} {
    set setup [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
    set one [file join $dir one.spice]
    set two [file join $dir two.spice]
    write_table $dir one.spice $first
    write_table $dir two.spice $second
    set report [file join $dir comp.out]
    file delete -force $report
    catch {exec netgen -batch lvs "$one $cell" "$two $cell" $setup $report 2>@1} output
    if {![file exists $report]} {
        return "netgen wrote no report: [lindex [split $output \n] end]"
    }
    set text [riot::read_file $report]
    if {[string first "Final result: Circuits match uniquely." $text] < 0} {
        return [lindex [regexp -all -inline -line {^Final result:.*$} $text] end]
    }
    if {[string first "Property errors were found" $text] >= 0} {
        return "property errors"
    }
    return match
}

foreach {cell} {negres decision} {
    test $cell-schematic-netlist "xschem netlists $cell's hierarchical schematic to its SPICE netlist, as netgen compares them" -body {
        set dir [scratch]
        set drawn [xschem_netlist [file join $root xschem $cell.sch] $dir]
        list [regexp -all -line {^\.subckt } $drawn] [lvs_compare $drawn [riot::read_file [file join $root spice $cell.spice]] $cell $dir]
    } -result [expr {$cell eq "negres" ? {4 match} : {6 match}}]
}

test lvs-compare-faults {a width changed, two nets shorted and a device gone each fail the comparison} -body {
    set dir [scratch]
    set netlist [riot::read_file [file join $root spice decision.spice]]
    set wide [regsub {w=13.37u} $netlist {w=12u}]
    set short [regsub {XMOTN TRIP QTB VSS} $netlist {XMOTN TRIP LOAD VSS}]
    set gone [regsub -line {^XMOTP .*$} $netlist {}]
    list [lvs_compare $netlist $netlist decision $dir] [lvs_compare $wide $netlist decision $dir] \
        [expr {[lvs_compare $short $netlist decision $dir] ne "match"}] [expr {[lvs_compare $gone $netlist decision $dir] ne "match"}]
} -result {match {property errors} 1 1}

test subblock-pin-order {each sub-block's symbol netlists its pins in the order of Riot's subcircuit line} -body {
    set faults {}
    foreach {cell blocks} [list negres [riot::write::negres_blocks [slice_sizes]] \
            decision [riot::write::decision_blocks [dict get [slice_sizes] decision]]] {
        set drawn [xschem_netlist [file join $root xschem $cell.sch] [scratch]]
        dict for {name block} [dict get $blocks cells] {
            if {![regexp -line "^\\.subckt $name (.*)$" $drawn -> pins]} {
                lappend faults "$name: no subcircuit"
            } elseif {[string trim $pins] ne [dict get $block ports]} {
                lappend faults "$name: $pins, not [dict get $block ports]"
            }
        }
    }
    set faults
} -result {}

test symbol-pins {the symbol's pins netlist in the subcircuit's order, each where its label is} -body {
    set dir [scratch]
    file mkdir [file join $dir xschem]
    file copy [file join $root xschem negres.sym] [file join $dir xschem negres.sym]
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "C {[file join $dir xschem negres.sym]} 0 0 0 0 {name=x1}\n"
    foreach {pin x y} {LA -80 -40 IT0 -80 -20 IT1 -80 0 IT2 -80 20 LB 80 -40 VDD 0 -80 VSS 0 80} {
        append text "C {lab_pin.sym} $x $y 0 0 {name=l$pin sig_type=std_logic lab=n$pin}\n"
    }
    write_table [file join $dir xschem] top.sch $text
    set netlist [xschem_netlist [file join $dir xschem top.sch] $dir]
    regexp -line {^x1 .*$} $netlist line
    set line
} -result {x1 nLA nLB nIT0 nIT1 nIT2 nVDD nVSS negres}

# placement

proc wire_faults {group} {
    set faults {}
    set wires [dict get $group wires]
    foreach wire $wires {
        lassign $wire x1 y1 x2 y2 net
        foreach {x y} [list $x1 $y1 $x2 $y2] {
            set found 0
            foreach pin [dict get $group pins] {
                lassign $pin px py pnet
                if {$px == $x && $py == $y} {
                    if {$pnet ne $net} {
                        lappend faults "$net ends on a pin of $pnet at $x $y"
                    }
                    set found 1
                }
            }
            foreach other $wires {
                if {$other eq $wire} {
                    continue
                }
                lassign $other ox1 oy1 ox2 oy2 onet
                if {$x >= min($ox1, $ox2) && $x <= max($ox1, $ox2) && $y >= min($oy1, $oy2) && $y <= max($oy1, $oy2)} {
                    if {$onet ne $net} {
                        lappend faults "$net ends on a wire of $onet at $x $y"
                    }
                    set found 1
                }
            }
            foreach label [dict get $group labels] {
                if {[lindex $label 0] == $x && [lindex $label 1] == $y} {
                    set found 1
                }
            }
            if {!$found} {
                lappend faults "$net has a loose end at $x $y"
            }
        }
    }
    return $faults
}

proc negres_placed {} {
    global root slice
    set sizes [slice_sizes]
    set parts [riot::write::block_parts [riot::write::negres_blocks $sizes] [riot::write::parts $sizes]]
    set groups [riot::write::grouped $parts $riot::negres::groups]
    return [riot::schematic::place $groups $riot::negres::pins]
}

proc decision_placed {} {
    set cell [dict get [slice_sizes] decision]
    set parts [riot::write::device_parts [dict get $cell devices] [dict get $cell capacitors] [dict get $cell caps]]
    set groups [riot::write::grouped [riot::write::block_parts [riot::write::decision_blocks $cell] $parts] $riot::decision::groups]
    return [riot::schematic::place $groups $riot::decision::pins]
}

test place-no-overlap {no two groups of negres overlap, in either order} -body {
    set placed [negres_placed]
    set overlaps {}
    foreach first $placed {
        foreach second $placed {
            if {$first ne $second && ([riot::schematic::overlap [dict get $first box] [dict get $second box]]
                    || [riot::schematic::overlap [dict get $second box] [dict get $first box]])} {
                lappend overlaps "[dict get $first title] / [dict get $second title]"
            }
        }
    }
    list [llength $placed] $overlaps
} -result {5 {}}

test overlap-cases {boxes that touch do not overlap; boxes that share area do, in either order} -body {
    list [riot::schematic::overlap {0 0 10 10} {10 0 20 10}] [riot::schematic::overlap {0 0 10 10} {9 9 20 20}] \
        [riot::schematic::overlap {9 9 20 20} {0 0 10 10}]
} -result {0 1 1}

test place-wires {every wire of negres's and decision's top sheets ends on a pin, a wire or a label of its own net} -body {
    set faults {}
    foreach group [concat [negres_placed] [decision_placed]] {
        lappend faults {*}[wire_faults $group]
    }
    list [llength [decision_placed]] $faults
} -result {6 {}}

test place-loose-end {a wire that ends in the open is found} -body {
    wire_faults {wires {{0 0 0 50 A}} pins {{0 0 A}} labels {}}
} -result {{A has a loose end at 0 50}}

test place-sizes {a group of one device and a group of 28 both place with their wires closed} -body {
    set one [list [riot::schematic::part M1 sg13_hv_pmos {D G S B} "l=1u w=1u ng=1 m=1"]]
    set many {}
    for {set i 0} {$i < 28} {incr i} {
        lappend many [riot::schematic::part M$i sg13_hv_nmos [list D$i G VSS VSS] "l=1u w=1u ng=1 m=1"]
    }
    set placed [riot::schematic::place [list one $one many $many] {VSS}]
    list [llength $placed] [wire_faults [lindex $placed 0]] [wire_faults [lindex $placed 1]] \
        [riot::schematic::overlap [dict get [lindex $placed 0] box] [dict get [lindex $placed 1] box]]
} -result {2 {} {} 0}

# sub-blocks

# A sub-block's sheet as wire_faults reads it, with each device's pins.
proc sheet_group {sheet} {
    return [dict create wires [dict get $sheet wires] pins [dict values [dict get $sheet at]] labels [dict get $sheet labels]]
}

# Pins that a wire of another net passes through.
proc pin_faults {sheet} {
    set faults {}
    dict for {key point} [dict get $sheet at] {
        lassign $point x y net
        foreach wire [dict get $sheet wires] {
            lassign $wire x1 y1 x2 y2 other
            if {$other ne $net && $x >= min($x1, $x2) && $x <= max($x1, $x2) && $y >= min($y1, $y2) && $y <= max($y1, $y2)} {
                lappend faults "$key ($net) lies on a wire of $other"
            }
        }
    }
    return $faults
}

# Pairs of instances whose bodies overlap, a body being the box of its pins.
proc instance_overlaps {sheet} {
    set boxes {}
    foreach item [dict get $sheet instances] {
        set name [lindex $item 4]
        set xs {}
        set ys {}
        dict for {key point} [dict get $sheet at] {
            if {[lindex [split $key .] 0] eq $name} {
                lappend xs [lindex $point 0]
                lappend ys [lindex $point 1]
            }
        }
        lappend boxes $name [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    set overlaps {}
    foreach {a boxa} $boxes {
        foreach {b boxb} $boxes {
            if {[string compare $a $b] < 0} {
                lassign $boxa l1 t1 r1 b1
                lassign $boxb l2 t2 r2 b2
                if {$l1 <= $r2 && $l2 <= $r1 && $t1 <= $b2 && $t2 <= $b1} {
                    lappend overlaps "$a/$b"
                }
            }
        }
    }
    return $overlaps
}

proc subblock_faults {kind rows} {
    set sheet [riot::draw::block $kind $rows]
    return [concat [instance_overlaps $sheet] [wire_faults [sheet_group $sheet]] [pin_faults $sheet]]
}

proc all_cells {} {
    set sizes [slice_sizes]
    return [dict merge [dict get [riot::write::negres_blocks $sizes] cells] \
        [dict get [riot::write::decision_blocks [dict get $sizes decision]] cells]]
}

test subblocks-drawn {every sub-block: no two instances overlap, every wire ends on its own net, no pin on another net's wire} -body {
    set faults {}
    dict for {name block} [all_cells] {
        foreach fault [subblock_faults [dict get $block kind] [dict get $block rows]] {
            lappend faults "$name: $fault"
        }
    }
    list [dict size [all_cells]] $faults
} -result {8 {}}

# rows of a cell without the devices named
proc without {rows names} {
    return [lsearch -all -inline -not -regexp $rows "^([join $names |])\\M"]
}

# the set-reset latch with a two-input NAND for QB: CLRB's devices gone, MRN2 drains into QB
proc nand2 {rows} {
    set result {}
    foreach row [without $rows {MRP3 MRN3}] {
        if {[lindex $row 0] eq "MRN2"} {
            lset row 2 0 QB
        }
        lappend result $row
    }
    return $result
}

test subblocks-fewest-and-most {each kind drawn with the fewest devices it takes and with the most} -body {
    set cells [all_cells]
    set strongarm [dict get $cells decision_strongarm rows]
    set srlatch [dict get $cells decision_srlatch rows]
    set weight [dict get $cells negres_weight rows]
    set cases [list \
        hold [dict get $cells decision_hold_s rows] hold [dict get $cells decision_hold_m rows] \
        strongarm [without $strongarm {MC1 MC2 MC3 MC4}] strongarm $strongarm \
        srlatch [nand2 $srlatch] srlatch $srlatch \
        weight [lmap row $weight {lset row 5 1}] weight [lmap row $weight {lset row 5 64}]]
    set result {}
    foreach {kind rows} $cases {
        lappend result [llength $rows] [subblock_faults $kind $rows]
    }
    set result
} -result {6 {} 9 {} 15 {} 19 {} 8 {} 10 {} 4 {} 4 {}}

test subblock-no-devices {a sub-block drawn with no devices, or without one its rule needs, fails plainly} -body {
    set one [catch {riot::draw::block hold {}} a]
    set two [catch {riot::draw::block weight [without [dict get [all_cells] negres_weight rows] MS]} b]
    set three [catch {riot::draw::block nokind {}} c]
    list $one $a $two $b $three $c
} -result {1 {internal: no device MP in the sub-block} 1 {internal: no device MS in the sub-block} 1 {internal: no drawing rule for a sub-block of kind nokind}}

test subblock-instances-differ {two instances of one sub-block cell with unequal devices fail} -body {
    set rows {{MA sg13_hv_nmos {A B C VSS} 1 1 1} {MB sg13_hv_nmos {A B C VSS} 2 1 1}}
    riot::write::blocks $rows {cell weight X1 {MA MS} {A IT B PK C T VSS VSS} cell weight X2 {MB MS} {A IT B PK C T VSS VSS}}
} -returnCodes error -result {internal: the instances of sub-block cell differ}

test place-empty {an empty group is an error} -body {
    riot::schematic::place_group {} {}
} -returnCodes error -result {internal: an empty schematic group}

test sizes-garbled {riot write on garbled sizes fails and writes nothing} -body {
    set dir [scratch]
    write_table $dir sizes.tcl "set sizes \{devices\n"
    lassign [riot_run write [file join $dir sizes.tcl] --root $dir] code output
    list $code [file exists [file join $dir spice negres.spice]]
} -result {1 0}

foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
