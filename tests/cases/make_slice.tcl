# Cuts the unit tests' table slice from full tables: VDS 0.5, 0.9 and 1.3 V of both devices at
# tt, 27 C, and of the nMOS at ss, 85 C, where Riot reads the holds' leakage.
#   tclsh tests/cases/make_slice.tcl build/tables tests/cases/tables
lassign $argv source target
foreach name {sg13_hv_nmos_tt_27.csv sg13_hv_pmos_tt_27.csv sg13_hv_nmos_ss_85.csv} {
    set in [open [file join $source $name] r]
    set out [open [file join $target $name] w]
    puts $out "# slice of $name (VDS 0.5, 0.9, 1.3 V) made by tests/cases/make_slice.tcl"
    while {[gets $in line] >= 0} {
        if {[string match #* $line]} {
            continue
        }
        set fields [split $line ,]
        if {[lindex $fields 0] eq "l_um" || [lindex $fields 1] in {0.500 0.900 1.300}} {
            puts $out $line
        }
    }
    close $in
    close $out
}
