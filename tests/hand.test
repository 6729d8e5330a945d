# Riot's figures against ngspice: one table point against a direct operating point, and the
# describing-function |Rin| against the negres bench at tt.
source [file join [file dirname [info script]] common.tcl]

proc ngspice_in {dir deck} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $dir deck.sp] w]
    puts $channel $deck
    close $channel
    set ::env(PDK) ihp-sg13g2
    return [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} hand $dir]
}

proc value {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> number] || ![string is double -strict $number]} {
        error "no $name in ngspice's output"
    }
    return $number
}

test table-point {gm/ID from a fresh table equals a direct operating point at VSG 0.7 V, VSD 0.9 V, L 1 um} -body {
    set dir [scratch]
    lassign [riot_run tables --device sg13_hv_pmos --corner tt --temp 27 --out $dir --jobs 1] code output
    if {$code} {
        error $output
    }
    set table [riot::lookup::load [file join $dir sg13_hv_pmos_tt_27.csv]]
    set point [riot::lookup::by_vgs $table 1 0.9 0.7]
    set output [ngspice_in [scratch] "* operating point
.lib cornerMOShv.lib mos_tt
.options temp=27
Vg g 0 -0.7
Vd d 0 -0.9
XM d g 0 0 sg13_hv_pmos w=1u l=1u ng=1
.control
op
let gmid = @n.xm.nsg13_hv_pmos\[gm\] / abs(@n.xm.nsg13_hv_pmos\[ids\])
print gmid
.endc
.end"]
    set direct [value $output gmid]
    expr {abs([dict get $point gm_id] / $direct - 1) < 0.01 ? "agree" : "table [dict get $point gm_id], direct $direct"}
} -result agree

proc bench_rin {vdiff} {
    global root
    set deck [riot::read_file [file join $root benches negres.sp]]
    set deck [string map [list ../spice/negres.spice [file join $root spice negres.spice] vdiff=2.0 vdiff=$vdiff] $deck]
    return [value [ngspice_in [scratch] $deck] rin_kohm]
}

# Riot's law from the committed slice, as in the committed views
proc predicted_rin {vdiff} {
    global root slice
    set sizes [slice_sizes]
    return [expr {[riot::negres::rin [dict get $sizes model] $vdiff] / 1e3}]
}

test rin-large {Riot's |Rin| at vdiff 2.0 V is within 20 % of the bench at tt} -body {
    set bench [bench_rin 2.0]
    set riot [predicted_rin 2.0]
    expr {abs($riot / $bench - 1) < 0.2 ? "agree" : "riot $riot, bench $bench"}
} -result agree

test rin-small {Riot's |Rin| at vdiff 0.02 V is within 20 % of the bench at tt} -body {
    set bench [bench_rin 0.02]
    set riot [predicted_rin 0.02]
    expr {abs($riot / $bench - 1) < 0.2 ? "agree" : "riot $riot, bench $bench"}
} -result agree

# The bench's measurement on ideal loads: a negative conductance with a capacitor beside it,
# whose quadrature current must not count, and a plain resistor, which must print negative.
proc bench_on {load vdiff} {
    global root
    set deck [riot::read_file [file join $root benches negres.sp]]
    set deck [string map [list ".include ../spice/negres.spice" "" vdiff=2.0 vdiff=$vdiff] $deck]
    set deck [string map [list "Xdut la lb vdd vdd vdd vdd vss negres" $load] $deck]
    return [value [ngspice_in [scratch] $deck] rin_kohm]
}

test measure-negative {an ideal -205 kOhm with 10 pF beside it reads 205 kOhm at 2.0 and 0.02 V} -body {
    set load "Gneg lb la la lb 4.878e-6\nCq la lb 10p"
    list [expr {abs([bench_on $load 2.0] / 205.0 - 1) < 0.005}] [expr {abs([bench_on $load 0.02] / 205.0 - 1) < 0.005}]
} -result {1 1}

test measure-sign {a plain 250 kOhm resistor reads -250 kOhm, so a positive resistance fails the row} -body {
    expr {abs([bench_on "Rpos la lb 250k" 0.5] / -250.0 - 1) < 0.005}
} -result 1

test measure-limits {loads just outside 200 and 320 kOhm read just outside} -body {
    set low [bench_on "Gneg lb la la lb [expr {1.0 / 199e3}]" 0.5]
    set high [bench_on "Gneg lb la la lb [expr {1.0 / 321e3}]" 0.5]
    list [expr {$low < 200 && $low > 198}] [expr {$high > 320 && $high < 322}]
} -result {1 1}

# Riot's bias currents against an operating point of the netlist at tt. The bound of 40 %
# catches a factor of 2; the hold pull-up of two series devices read 1.33 times Riot's.
test bias-currents {Ib, the stack current and the hold pull-up are within 40 % of Riot's} -body {
    global root slice
    set sizes [slice_sizes]
    set output [ngspice_in [scratch] "* bias operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include [file join $root spice negres.spice]
VDD vdd 0 3.3
VLA la 0 0.8
VLB lb 0 0.8
Xdut la lb vdd vdd vdd vdd 0 negres
.control
op
let ib = 2 * @n.xdut.xmb1_1.nsg13_hv_nmos\[ids\]
let ist = @n.xdut.xmrs.nsg13_hv_nmos\[ids\]
let idis = abs(@n.xdut.xmpu2.nsg13_hv_pmos\[ids\])
print ib ist idis
.endc
.end"]
    set misses {}
    foreach name {ib ist idis} {
        set ratio [expr {[value $output $name] / [dict get $sizes $name]}]
        if {abs($ratio - 1) > 0.4} {
            lappend misses "$name ratio [format %.2f $ratio]"
        }
    }
    set misses
} -result {}

# Riot's own simulation of its netlist: Q0 at rest set to the law's, and the centre of |Rin|
# at tt set to the target within one Rv segment.
test calibrated-q0 {the written netlist's Q0 at rest is the law's within 2 mV} -body {
    set sizes [slice_sizes]
    set q0 [riot::size::rest_q0 $sizes [riot::kit_dir ihp-sg13g2] [file join [scratch] q0]]
    expr {abs($q0 - [dict get $sizes q0]) < 0.002 ? "agree" : "netlist $q0, law [dict get $sizes q0]"}
} -result agree

test centred {the written netlist's |Rin| at tt is centred on the target within one Rv segment} -body {
    global root
    set sizes [slice_sizes]
    set values [riot::size::bench_rin $sizes [riot::kit_dir ihp-sg13g2] [file join [scratch] centre]]
    set middle [expr {sqrt([tcl::mathfunc::min {*}$values] * [tcl::mathfunc::max {*}$values])}]
    set centre [expr {[dict get [riot::size::read_spec [file join $root specs tuner.tcl]] rin centre] / 1e3}]
    set step [expr {1.0 / [dict get $sizes rv_segments]}]
    expr {abs($middle / $centre - 1) <= $step ? "agree" : "centre $middle kOhm"}
} -result agree

test rest-q0-fails {a netlist that ngspice cannot run stops the sizing and names the run} -body {
    set sizes [slice_sizes]
    dict set sizes devices [list {MX sg13_hv_pmos {LA LB T} 1 1 1}]
    riot::size::rest_q0 $sizes [riot::kit_dir ihp-sg13g2] [file join [scratch] broken]
} -returnCodes error -match glob -result {*broken*}

foreach dir $scratches {
    file delete -force $dir
}
# The divider's attenuation as Riot computes it from the kit's capacitor parameters, against an
# AC run of the committed netlist's own C1A and C2A (LA driven, XA read) on the kit's model.
test divider-attenuation {Riot's attenuation of the drawn divider is within 1 % of an AC run of its capacitors} -body {
    global root
    set sizes [slice_sizes]
    set lines [split [riot::read_file [file join $root spice negres.spice]] \n]
    set caps {}
    foreach line $lines {
        if {[regexp {^XC([12])A (\S+) (\S+) cap_cmim (w=\S+ l=\S+)} $line -> which top bottom size]} {
            dict set caps $which $size
        }
    }
    if {[dict size $caps] != 2} {
        error "no C1A and C2A in spice/negres.spice"
    }
    set output [ngspice_in [scratch] "* divider of the detector
.lib cornerCAP.lib cap_typ
VLA la 0 dc 0 ac 1
XC1A xa la cap_cmim [dict get $caps 1]
XC2A xa 0 cap_cmim [dict get $caps 2]
.control
ac lin 1 125k 125k
let gain = abs(v(xa))
print gain
.endc
.end"]
    set simulated [value $output gain]
    set kitdir [riot::kit_dir ihp-sg13g2]
    lassign [dict get $sizes caps coupling] cw cl
    lassign [dict get $sizes caps divider] dw dl
    set coupling [riot::size::cmim_value $kitdir $cw $cl]
    set lower [riot::size::cmim_value $kitdir $dw $dl]
    set riot [expr {$coupling / ($coupling + $lower)}]
    expr {abs($riot / $simulated - 1) < 0.01 ? "agree" : "riot $riot, ngspice $simulated"}
} -result agree

cleanupTests
file delete -force [::tcltest::temporaryDirectory]
