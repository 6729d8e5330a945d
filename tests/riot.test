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

# Devices of a netlist after merging parallel devices (m) and series rppd segments, as LVS
# does, so that the schematic's groups and the netlist's single devices compare.
proc merged_devices {text ports} {
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^[Xx]} $line]} {
            continue
        }
        set tokens [lrange $line 1 end]
        set at [lsearch -regexp $tokens {^(sg13_hv_[np]mos|rppd|cap_cmim)$}]
        if {$at < 0} {
            error "unparsed device line: $line"
        }
        set params {}
        foreach token [lrange $tokens $at+1 end] {
            if {![regexp {^(\w+)=(\S+)$} $token -> key value]} {
                error "unparsed parameter '$token' in: $line"
            }
            dict set params $key $value
        }
        lappend devices [list [lindex $tokens $at] [lrange $tokens 0 $at-1] $params]
    }

    # series rppd: a node that only two equal segments touch, and no port, goes
    set merged 1
    while {$merged} {
        set merged 0
        set touches {}
        foreach device $devices {
            foreach net [lindex $device 1] {
                dict incr touches $net
            }
        }
        for {set i 0} {$i < [llength $devices] && !$merged} {incr i} {
            lassign [lindex $devices $i] model nets params
            if {$model ne "rppd"} {
                continue
            }
            for {set j 0} {$j < [llength $devices] && !$merged} {incr j} {
                lassign [lindex $devices $j] other others oparams
                if {$j == $i || $other ne "rppd" || [lindex $nets 1] ne [lindex $others 0]} {
                    continue
                }
                set node [lindex $nets 1]
                if {$node in $ports || [dict get $touches $node] != 2 || [lindex $nets 2] ne [lindex $others 2]
                        || [dict get $params w] ne [dict get $oparams w]} {
                    continue
                }
                set length [expr {[string trimright [dict get $params l] u] + [string trimright [dict get $oparams l] u]}]
                dict set params l [format %gu $length]
                set joined [list rppd [list [lindex $nets 0] [lindex $others 1] [lindex $nets 2]] $params]
                set devices [lreplace $devices [expr {max($i, $j)}] [expr {max($i, $j)}]]
                set devices [lreplace $devices [expr {min($i, $j)}] [expr {min($i, $j)}] $joined]
                set merged 1
            }
        }
    }

    set counts {}
    foreach device $devices {
        lassign $device model nets params
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        set params [dict remove $params m]
        if {$model in {sg13_hv_pmos sg13_hv_nmos}} {
            lassign $nets d g s b
            set nets [list [lsort [list $d $s]] $g $b]
        }
        dict incr counts [list $model $nets [lsort -stride 2 -index 0 $params]] $m
    }
    return [lsort [lmap {key count} $counts {list $key $count}]]
}

proc xschem_netlist {schematic dir} {
    file mkdir [file join $dir home .xschem]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    exec env HOME=[file join $dir home] PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $rc \
        --tcl {set undo_type memory} -o $dir $schematic 2>@1
    return [riot::read_file [file join $dir [file rootname [file tail $schematic]].spice]]
}

test schematic-netlist {xschem netlists the schematic to the devices of the SPICE netlist, once merged} -body {
    set ports $riot::negres::pins
    set drawn [merged_devices [xschem_netlist [file join $root xschem negres.sch] [scratch]] $ports]
    set written [merged_devices [riot::read_file [file join $root spice negres.spice]] $ports]
    list [expr {[llength $drawn] > 30}] [expr {$drawn eq $written}]
} -result {1 1}

test decision-schematic-netlist {xschem netlists decision's schematic to the devices of its SPICE netlist, once merged} -body {
    set ports $riot::decision::pins
    set drawn [merged_devices [xschem_netlist [file join $root xschem decision.sch] [scratch]] $ports]
    set written [merged_devices [riot::read_file [file join $root spice decision.spice]] $ports]
    list [expr {[llength $drawn] > 30}] [expr {$drawn eq $written}]
} -result {1 1}

test merged-devices {parallel devices and series segments merge, in either order; a port stops the merge} -body {
    set one "XA d g s b sg13_hv_pmos w=1u l=1u ng=1 m=1\nXB s g d b sg13_hv_pmos w=1u l=1u ng=1 m=2\n"
    set two "XR2 n1 y VSS rppd w=0.5u l=40u m=1 b=0\nXR1 x n1 VSS rppd w=0.5u l=40u m=1 b=0\n"
    list [merged_devices $one {}] [merged_devices $two {}] [llength [merged_devices $two {n1}]]
} -result {{{{sg13_hv_pmos {{d s} g b} {l 1u ng 1 w 1u}} 3}} {{{rppd {x y VSS} {b 0 l 80u w 0.5u}} 1}} 2}

test merged-garbled {a device line with no known model fails} -body {
    merged_devices "XQ a b c nokit_model w=1u\n" {}
} -returnCodes error -match glob -result {unparsed device line*}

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
    set groups [riot::write::grouped [riot::write::parts $sizes] $riot::negres::groups]
    return [riot::schematic::place $groups $riot::negres::pins]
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

test place-wires {every wire of negres ends on a pin, a wire or a label of its own net} -body {
    set faults {}
    foreach group [negres_placed] {
        lappend faults {*}[wire_faults $group]
    }
    set faults
} -result {}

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
