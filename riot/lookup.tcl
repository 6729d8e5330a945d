# Table lookup: by gm/ID or by current density, at a table length and any VDS on the grid

package require csv

namespace eval riot::lookup {
    variable loaded {}
}

proc riot::lookup::load {path} {
    variable loaded
    if {[dict exists $loaded $path]} {
        return [dict get $loaded $path]
    }
    if {![file exists $path]} {
        riot::fail "missing table $path (run 'riot tables' first)"
    }
    set lines [split [string trim [riot::read_file $path]] \n]
    set lines [lsearch -all -inline -not -regexp $lines {^#}]
    if {[llength $lines] < 2} {
        riot::fail "empty table $path"
    }
    if {[csv::split [lindex $lines 0]] ne $riot::tables::columns} {
        riot::fail "garbled table $path: header is not [join $riot::tables::columns ,]"
    }
    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [csv::split $line]
        if {[llength $row] != 7} {
            riot::fail "garbled table $path: line $number has [llength $row] fields"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                riot::fail "garbled table $path: line $number has '$value'"
            }
        }
        lassign $row length vds vgs id_w gm_id gds_id cgg_w
        dict lappend table [expr {double($length)}] [expr {double($vds)}] [list $vgs $id_w $gm_id $gds_id $cgg_w]
    }
    set sorted {}
    dict for {length curves} $table {
        set byvds {}
        foreach {vds row} $curves {
            dict lappend byvds $vds $row
        }
        dict for {vds rows} $byvds {
            dict set sorted $length $vds [lsort -real -index 0 $rows]
        }
    }
    dict set loaded $path $sorted
    return $sorted
}

proc riot::lookup::table_path {dir device corner temp} {
    return [file join $dir [riot::tables::name $device $corner $temp].csv]
}

proc riot::lookup::curves {table length vds} {
    set length [expr {double($length)}]
    if {![dict exists $table $length]} {
        riot::fail "L = $length um is not in the table (has [join [dict keys $table] {, }])"
    }
    set byvds [dict get $table $length]
    set grid [lsort -real [dict keys $byvds]]
    if {$vds < [lindex $grid 0] - 1e-9 || $vds > [lindex $grid end] + 1e-9} {
        riot::fail "VDS = $vds V is past the table's edge ([lindex $grid 0] .. [lindex $grid end] V)"
    }
    set lower [lindex $grid 0]
    set upper [lindex $grid end]
    foreach value $grid {
        if {$value <= $vds} {
            set lower $value
        }
    }
    foreach value [lreverse $grid] {
        if {$value >= $vds} {
            set upper $value
        }
    }
    set weight [expr {$upper == $lower ? 0.0 : ($vds - $lower) / ($upper - $lower)}]
    return [list [dict get $byvds $lower] [dict get $byvds $upper] $weight]
}

# Slopes of a monotone cubic through the points (Fritsch and Carlson, with scipy's end rule).
# Between two points it never overshoots them, so a monotone stretch stays monotone.
proc riot::lookup::pchip_slopes {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        return [lrepeat $count 0.0]
    }
    set steps {}
    set secants {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set h [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        lappend steps $h
        lappend secants [expr {([lindex $ys $i+1] - [lindex $ys $i]) / $h}]
    }
    if {$count == 2} {
        return [list [lindex $secants 0] [lindex $secants 0]]
    }
    set slopes [list [end_slope [lindex $steps 0] [lindex $steps 1] [lindex $secants 0] [lindex $secants 1]]]
    for {set i 1} {$i < $count - 1} {incr i} {
        set before [lindex $secants $i-1]
        set after [lindex $secants $i]
        if {$before * $after <= 0} {
            lappend slopes 0.0
            continue
        }
        set h0 [lindex $steps $i-1]
        set h1 [lindex $steps $i]
        set w1 [expr {2 * $h1 + $h0}]
        set w2 [expr {$h1 + 2 * $h0}]
        lappend slopes [expr {($w1 + $w2) / ($w1 / $before + $w2 / $after)}]
    }
    lappend slopes [end_slope [lindex $steps end] [lindex $steps end-1] [lindex $secants end] [lindex $secants end-1]]
    return $slopes
}

proc riot::lookup::end_slope {h0 h1 m0 m1} {
    set slope [expr {((2 * $h0 + $h1) * $m0 - $h0 * $m1) / ($h0 + $h1)}]
    if {$slope * $m0 <= 0} {
        return 0.0
    }
    if {$m0 * $m1 <= 0 && abs($slope) > abs(3 * $m0)} {
        return [expr {3 * $m0}]
    }
    return $slope
}

# Cubic Hermite value on the interval from point i to point i+1.
proc riot::lookup::hermite {xs ys slopes i x} {
    set x0 [lindex $xs $i]
    set h [expr {[lindex $xs $i+1] - $x0}]
    set t [expr {($x - $x0) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2 * $t3 - 3 * $t2 + 1) * [lindex $ys $i] + ($t3 - 2 * $t2 + $t) * $h * [lindex $slopes $i] \
        + (-2 * $t3 + 3 * $t2) * [lindex $ys $i+1] + ($t3 - $t2) * $h * [lindex $slopes $i+1]}]
}

# The row of one curve, ordered by VGS, where column $key reaches $target: every column is a
# monotone cubic in VGS, ID/W on a log scale. A linear step across 20 mV of VGS reads ID/W
# about 1 % high in weak inversion, where ID is exponential.
proc riot::lookup::along {rows key target what} {
    set xs [lmap row $rows {lindex $row 0}]
    set columns {}
    for {set c 0} {$c < 5} {incr c} {
        set ys [lmap row $rows {lindex $row $c}]
        if {$c == 1} {
            set ys [lmap y $ys {expr {log($y)}}]
        }
        lappend columns $ys
    }
    set keys [lindex $columns $key]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set old [lindex $keys $i]
        set new [lindex $keys $i+1]
        if {($old - $target) * ($new - $target) <= 0 && $old != $new} {
            break
        }
    }
    if {$i >= [llength $xs] - 1} {
        riot::fail "$what is past the table's edge"
    }
    set slopes [pchip_slopes $xs $keys]
    set low [lindex $xs $i]
    set high [lindex $xs $i+1]
    set rising [expr {$new > $old}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [hermite $xs $keys $slopes $i $middle]
        if {($value < $target) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vgs [expr {0.5 * ($low + $high)}]
    set result [list $vgs]
    for {set c 1} {$c < 5} {incr c} {
        set ys [lindex $columns $c]
        set value [hermite $xs $ys [pchip_slopes $xs $ys] $i $vgs]
        lappend result [expr {$c == 1 ? exp($value) : $value}]
    }
    return $result
}

# The branch of a curve on which gm/ID falls as VGS rises, from its peak on.
proc riot::lookup::falling_branch {rows} {
    set peak 0
    set best -1
    set index 0
    foreach row $rows {
        if {[lindex $row 2] > $best} {
            set best [lindex $row 2]
            set peak $index
        }
        incr index
    }
    return [lrange $rows $peak end]
}

proc riot::lookup::blend {first second weight} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a + $weight * ($b - $a)}]
    }
    return [dict create vgs [lindex $result 0] id_w [lindex $result 1] gm_id [lindex $result 2] \
        gds_id [lindex $result 3] cgg_w [lindex $result 4]]
}

proc riot::lookup::by_gm_id {table length vds gm_id} {
    lassign [curves $table $length $vds] lower upper weight
    set what "gm/ID = $gm_id /V at L = $length um, VDS = $vds V"
    set first [along [falling_branch $lower] 2 $gm_id $what]
    set second [along [falling_branch $upper] 2 $gm_id $what]
    return [blend $first $second $weight]
}

# Density in A per um of width.
proc riot::lookup::by_density {table length vds id_w} {
    if {$id_w <= 0} {
        riot::fail "current density $id_w A/um is not positive"
    }
    lassign [curves $table $length $vds] lower upper weight
    set what "ID/W = $id_w A/um at L = $length um, VDS = $vds V"
    set first [along $lower 1 [expr {log($id_w)}] $what]
    set second [along $upper 1 [expr {log($id_w)}] $what]
    return [blend $first $second $weight]
}

proc riot::lookup::by_vgs {table length vds vgs} {
    lassign [curves $table $length $vds] lower upper weight
    set what "VGS = $vgs V at L = $length um, VDS = $vds V"
    set first [along $lower 0 $vgs $what]
    set second [along $upper 0 $vgs $what]
    return [blend $first $second $weight]
}
