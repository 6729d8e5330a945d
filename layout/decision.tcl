# Magic layout of decision from build/riot/sizes.tcl, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/decision.tcl
# Every device is a block of its own, packed into rows of row_width_min; the four holds stand
# above the rows. layout/cells.tcl draws them.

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
set resistor_chains {}
set row_width_min [dict get $sizes spec decision row_width]

proc cell_blocks {} {
    global groups
    return [lmap name [dict keys $groups] {list $name}]
}

proc row_group {name} {
    return [group_of $name]
}

source [file join $here cells.tcl]
