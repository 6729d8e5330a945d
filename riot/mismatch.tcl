# Spread of negres's |Rin| under mismatch, from the kit's Pelgrom coefficients

namespace eval riot::mismatch {}

# sigma of VT (V um) and of the current factor (um) over sqrt(W L), from the kit's mismatch
# parameters of the hv devices.
proc riot::mismatch::pelgrom {kitdir} {
    set path [file join $kitdir libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    set text [riot::read_file $path]
    set result {}
    foreach type {nmos pmos} {
        foreach {key name} {avt delvto_mm abeta factuo_mm} {
            if {![regexp "\\.param\\s+sg13g2_hv_${type}_$name\\s*=\\s*(\\S+)" $text -> value]} {
                riot::fail "no sg13g2_hv_${type}_$name in [file tail $path]"
            }
            dict set result $type $key [riot::number $value "sg13g2_hv_${type}_$name"]
        }
    }
    return $result
}

# The rows of a device group: the name itself, or its chain NAME1, NAME2 ... in series.
proc riot::mismatch::rows_of {sizes name} {
    set rows [lsearch -all -inline -regexp -index 0 [dict get $sizes devices] "^$name\\d*\$"]
    if {[llength $rows] == 0} {
        riot::fail "internal: negres has no device $name"
    }
    return $rows
}

proc riot::mismatch::device {sizes name} {
    return [lindex [rows_of $sizes $name] 0]
}

# sigma of VT and of the current factor of a device group, all its units (and a series chain's
# devices) together
proc riot::mismatch::sigmas {pelgrom sizes name} {
    set area 0.0
    foreach row [rows_of $sizes $name] {
        lassign $row name model nets width length count
        set area [expr {$area + $width * $length * $count}]
    }
    set type [expr {$model eq "sg13_hv_nmos" ? "nmos" : "pmos"}]
    return [list [expr {[dict get $pelgrom $type avt] / sqrt($area)}] [expr {[dict get $pelgrom $type abeta] / sqrt($area)}]]
}

# gm/ID of one unit of a device group carrying $current in all
proc riot::mismatch::gm_id {tables sizes name current} {
    set rows [rows_of $sizes $name]
    lassign [lindex $rows 0] name model nets width length count
    # a chain in series reads as one device of the summed length, so the density per width
    # at one device's length is the chain's times its number
    set current [expr {$current * [llength $rows]}]
    set table [dict get $tables [expr {$model eq "sg13_hv_nmos" ? "nmos" : "pmos"}]]
    return [dict get [riot::lookup::by_density $table $length 0.9 [expr {$current / ($width * $count)}]] gm_id]
}

# Error of a current mirror's ratio: the two groups' VT through the output's gm/ID at its
# current, and their current factors.
proc riot::mismatch::mirror {pelgrom tables sizes input output current} {
    lassign [sigmas $pelgrom $sizes $input] vt_in beta_in
    lassign [sigmas $pelgrom $sizes $output] vt_out beta_out
    set slope [gm_id $tables $sizes $output $current]
    return [expr {sqrt(pow($slope, 2) * ($vt_in ** 2 + $vt_out ** 2) + $beta_in ** 2 + $beta_out ** 2)}]
}

# Relative sigma of I_T, and so of |Rin|, at one differential peak, by device group. The rest
# current is (Q0 + drop) / Rv, so a VT error in the loop that sets Q0 (replica stack, clamps,
# followers, V-to-I) moves it by dQ0 / (Ik Rv + n UT); the mirrors copy Ik into the tail with
# their own ratio errors; and the bias moves Q0 through the stack current, which has one VSG more
# in the stack than the detector has.
proc riot::mismatch::spread {sizes tables pelgrom vdiff} {
    set model [dict get $sizes model]
    dict with model {
        set drop [riot::negres::detector_drop $vdiff $attenuation $nut_detector]
        set ik [riot::negres::vtoi $drop $q0 $rv $nut_vtoi]
        set span [expr {$ik * $rv + $nut_vtoi}]
    }
    set terms {}
    set replica 0.0
    foreach name {MR1 MR2 MR3} {
        set replica [expr {$replica + [lindex [sigmas $pelgrom $sizes $name] 0] ** 2}]
    }
    dict set terms replica [expr {sqrt($replica) / $span}]
    dict set terms clamps [expr {[lindex [sigmas $pelgrom $sizes MCA] 0] / sqrt(2) / $span}]
    dict set terms followers [expr {[lindex [sigmas $pelgrom $sizes MFA] 0] / sqrt(2) / $span}]
    dict set terms vtoi [expr {[lindex [sigmas $pelgrom $sizes MV] 0] / $span}]

    set nmirror [mirror $pelgrom $tables $sizes MN1 MN2 $ik]
    set pmirror 0.0
    foreach row [dict get $sizes devices] {
        if {[regexp {^MW\d+$} [lindex $row 0]]} {
            set term [mirror $pelgrom $tables $sizes MPD [lindex $row 0] $ik]
            set pmirror [expr {$pmirror + $term ** 2}]
        }
    }
    # the weights share MPD, so the tail's error is the mean of the weights' errors
    set weights [llength [lsearch -all -regexp [lmap row [dict get $sizes devices] {lindex $row 0}] {^MW\d+$}]]
    dict set terms mirrors [expr {sqrt($nmirror ** 2 + $pmirror / $weights)}]

    # the stack current against the bias, and the bias current itself
    set nut_stack [expr {1.0 / [gm_id $tables $sizes MR1 [dict get $sizes ist]]}]
    set stack [mirror $pelgrom $tables $sizes MB1 MRS [dict get $sizes ist]]
    lassign [sigmas $pelgrom $sizes MB3] vt3
    lassign [sigmas $pelgrom $sizes MB4] vt4
    lassign [sigmas $pelgrom $sizes MB1] vt1
    lassign [sigmas $pelgrom $sizes MB2] vt2
    set nut_bias [expr {1.0 / [gm_id $tables $sizes MB3 [dict get $sizes ib]]}]
    set ratio [dict get $sizes spec bias ratio]
    set ib [expr {sqrt($vt3 ** 2 + $vt4 ** 2 + $vt1 ** 2 + $vt2 ** 2) / ($nut_bias * log($ratio))}]
    dict set terms bias [expr {$nut_stack * sqrt(9 * $stack ** 2 + $ib ** 2) / $span}]

    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value ** 2}]
    }
    dict set terms total [expr {sqrt($total)}]
    return $terms
}
