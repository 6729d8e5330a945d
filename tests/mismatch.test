# Riot's prediction of the spread of |Rin| under mismatch.
source [file join [file dirname [info script]] common.tcl]

test pelgrom-kit {the Pelgrom coefficients come from the kit's mismatch parameters} -body {
    set pelgrom [riot::mismatch::pelgrom [riot::kit_dir ihp-sg13g2]]
    list [dict get $pelgrom nmos avt] [dict get $pelgrom pmos avt] [dict get $pelgrom pmos abeta]
} -result {0.007 0.0045 0.004}

test pelgrom-missing {a kit without the pMOS VT coefficient fails and names it} -body {
    set dir [scratch]
    set models [file join $dir ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    set channel [open [file join $models sg13g2_moshv_mismatch.lib] w]
    puts $channel ".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_nmos_factuo_mm = 0.005\n.param sg13g2_hv_pmos_factuo_mm = 0.004"
    close $channel
    riot::mismatch::pelgrom [file join $dir ihp-sg13g2]
} -returnCodes error -result {no sg13g2_hv_pmos_delvto_mm in sg13g2_moshv_mismatch.lib}

test sigmas-area {a group's sigma falls with the root of its area, a series chain counted whole} -body {
    set pelgrom {nmos {avt 0.007 abeta 0.005} pmos {avt 0.0045 abeta 0.004}}
    set sizes {devices {{MB1 sg13_hv_nmos {NB NB VSS VSS} 2 2 4} {MRS1 sg13_hv_nmos {a NB VSS VSS} 1 10 1} {MRS2 sg13_hv_nmos {NR NB a VSS} 1 10 1}}}
    list [format %.5f [lindex [riot::mismatch::sigmas $pelgrom $sizes MB1] 0]] [format %.5f [lindex [riot::mismatch::sigmas $pelgrom $sizes MRS] 0]]
} -result {0.00175 0.00157}

test sigmas-unknown {a group negres does not have fails} -body {
    riot::mismatch::sigmas {} {devices {}} MX
} -returnCodes error -result {internal: negres has no device MX}

test spread-falls {at 2.0 V the predicted spread is smaller than at 20 mV, where Q0 sets the rest current} -body {
    set sizes [slice_sizes]
    set spread [dict get $sizes spread]
    expr {[dict get $spread 2.0 total] < [dict get $spread 0.02 total] / 2}
} -result 1

# The prediction against the committed study (make mismatch-study, 60 seeds): a factor of 2
# either way fails, and so does a study that lacks an amplitude.
test spread-study {Riot's sigma/mean of |Rin| is within a factor of 2 of the committed study at every amplitude} -body {
    set sizes [slice_sizes]
    set misses {}
    set found {}
    foreach line [split [riot::read_file [file join $root doc negres_mismatch.csv]] \n] {
        if {![string match all,* $line]} {
            continue
        }
        lassign [split $line ,] group vdiff mean sigma ratio
        lappend found $vdiff
        set predicted [dict get $sizes spread $vdiff total]
        if {$predicted / $ratio >= 2.0 || $predicted / $ratio <= 0.5} {
            lappend misses "$vdiff V: predicted $predicted, study $ratio"
        }
    }
    if {$found ne {0.02 0.1 0.5 2.0}} {
        lappend misses "amplitudes in the study: $found"
    }
    set misses
} -result {}

foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
