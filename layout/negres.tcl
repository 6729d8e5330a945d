# Magic layout of negres from build/riot/sizes.tcl, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/negres.tcl
# The pair's rows come first, the other blocks are packed into rows of the resistor row's
# width, and the rppd row is last; layout/cells.tcl draws them.

set sizes_file [expr {[info exists env(RIOT_SIZES)] ? $env(RIOT_SIZES) : "build/riot/sizes.tcl"}]
set out [expr {[info exists env(RIOT_LAYOUT)] ? $env(RIOT_LAYOUT) : "build/layout/negres"}]
set here [file dirname [file normalize [info script]]]
source $sizes_file
file mkdir $out
cd $out

set cell negres
set cell_sizes $sizes
set pins {LA LB IT0 IT1 IT2 VDD VSS}
# NB is labelled so that the power-up bench can probe the bias under a layout fault
set probes {NB}
set resistor_chains [list Q VDD [dict get $sizes rv_segments] RB VDD [dict get $sizes rb_segments]]
set resistor_size [list [dict get $sizes rwidth] [dict get $sizes segment]]

proc cell_blocks {} {
    global sizes groups
    # The pair: rows of ABBA... and BAAB... in single fingers, a shorted dummy at each end.
    set pair_units [dict get $sizes pair_units]
    set pair_rows [dict get $sizes spec pair rows]
    if {(2 * $pair_units) % $pair_rows != 0 || $pair_rows % 2 != 0} {
        fail "$pair_units units a side do not fill $pair_rows rows in pairs"
    }
    set per_row [expr {2 * $pair_units / $pair_rows}]
    set pattern {A B B A}
    set blocks {}
    for {set r 0} {$r < $pair_rows} {incr r} {
        set block [list DUMMY]
        for {set i 0} {$i < $per_row} {incr i} {
            set letter [lindex $pattern [expr {$i % 4}]]
            if {$r % 2 == 1} {
                set letter [expr {$letter eq "A" ? "B" : "A"}]
            }
            lappend block PAIR_$letter
        }
        lappend block DUMMY
        lappend blocks $block
    }
    # the other groups one block each, in order of function: tail weights, mirror and V-to-I,
    # replica stack, detector, bias
    foreach name {MW0 MS0 MIN0 MIP0 MW1 MS1 MIN1 MIP1 MW2 MS2 MIN2 MIP2 MPD MN2 MN1 MV MR1 MR2 MR3 MRS
            MCA MFA MCB MFB MBLA1 MBLA2 MBLB1 MBLB2 MPU1 MPU2 MB1 MB2 MB3 MB4 MSU1 MSU2 MSU3} {
        if {![dict exists $groups $name]} {
            fail "no device group $name in the sizes"
        }
        lappend blocks [list $name]
    }
    if {[llength $blocks] - $pair_rows + 2 != [dict size $groups]} {
        fail "the placement names [expr {[llength $blocks] - $pair_rows + 2}] groups, the sizes [dict size $groups]"
    }
    return $blocks
}

proc row_group {name} {
    global sizes
    switch -- $name {
        DUMMY { return [list [list sg13_hv_pmos 1 [dict get $sizes spec pair length] 1] {T T T T}] }
        PAIR_A { lassign [group_of M1] group nets }
        PAIR_B { lassign [group_of M2] group nets }
        default { return [group_of $name] }
    }
    lset group 3 1
    return [list $group $nets]
}


source [file join $here cells.tcl]
