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
    set sizes [riot::size::negres [riot::size::read_spec [file join $root specs tuner.tcl]] $slice]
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

foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
