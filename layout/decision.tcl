# Magic layout of decision from build/riot/sizes.tcl, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/decision.tcl
# The blocks are packed into rows of row_width_min, and the four holds stand above the rows;
# layout/cells.tcl draws them.

set sizes_file [expr {[info exists env(RIOT_SIZES)] ? $env(RIOT_SIZES) : "build/riot/sizes.tcl"}]
set out [expr {[info exists env(RIOT_LAYOUT)] ? $env(RIOT_LAYOUT) : "build/layout/decision"}]
set here [file dirname [file normalize [info script]]]
source $sizes_file
file mkdir $out
cd $out

set cell decision
set cell_sizes [dict get $sizes decision]
set pins {LA VTGT TRACK RESET DECIDE CLEAR TRIP LOAD VDD VSS}
set probes {}
# the holds: a switching net beside one kicks it by its share of 1 to 1.9 pF
set quiet {HS HR HA HB}
set resistor_chains {}
set row_width_min [dict get $sizes spec decision row_width]

# Each latch's StrongARM core and its two output inverters are one block in mirror order, so
# that X and Y, and OP and ON, are wired alike: with every device a block of its own, the
# extracted latches decided with offsets of 30 to 60 mV. Every other device is a block of
# its own.
proc cell_blocks {} {
    global groups
    set blocks {}
    set taken {}
    foreach prefix {MT MM} {
        foreach block [list [list BPN BPP C1 Z1 N1 C3 Z3 P1 I1 T I2 P2 Z4 C4 N2 Z2 C2 BNP BNN]] {
            set names [lmap part $block {string cat $prefix $part}]
            foreach name $names {
                if {![dict exists $groups $name]} {
                    fail "no device group $name in the sizes"
                }
                dict set taken $name 1
            }
            lappend blocks $names
        }
    }
    foreach name [dict keys $groups] {
        if {![dict exists $taken $name]} {
            lappend blocks [list $name]
        }
    }
    return $blocks
}

proc row_group {name} {
    return [group_of $name]
}

source [file join $here cells.tcl]
