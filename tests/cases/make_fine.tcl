# Sweeps sg13_hv_pmos at tt, 27 C, L 1 um and VDS 0.9 V in 1 mV steps of VGS, for the test of
# Riot's lookup between the 20 mV steps of its tables. Run from the project's root:
#   PDK_ROOT=/opt/pdk tclsh tests/cases/make_fine.tcl tests/cases/fine
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {util tables} {
    source [file join $root riot $part.tcl]
}
set target [lindex $argv 0]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] riot-fine-[pid]]

set riot::tables::lengths {1}
set riot::tables::vgs_step 0.001
set riot::tables::vds_list {0.9 1.3}
set files [riot::tables::build ihp-sg13g2 $work sg13_hv_pmos tt 27 1]

set name sg13_hv_pmos_tt_27.csv
set in [open [file join $work $name] r]
set out [open [file join $target $name] w]
puts $out "# sg13_hv_pmos mos_tt 27 C, W 1 um, L 1 um, VDS 0.9 V, VGS 0.3 to 1.2 V in 1 mV steps; made by tests/cases/make_fine.tcl"
while {[gets $in line] >= 0} {
    if {[string match #* $line]} {
        continue
    }
    set fields [split $line ,]
    if {[lindex $fields 0] eq "l_um" || ([lindex $fields 1] eq "0.900" && [lindex $fields 2] >= 0.3 && [lindex $fields 2] <= 1.2)} {
        puts $out $line
    }
}
close $in
close $out
file delete -force $work
