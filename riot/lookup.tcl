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

# Interpolates the row of one curve where column $key reaches $target, searching the rows given.
proc riot::lookup::along {rows key target log what} {
    set previous {}
    foreach row $rows {
        set value [lindex $row $key]
        if {$log} {
            set value [expr {log($value)}]
        }
        if {$previous ne ""} {
            lassign $previous before old
            if {($old - $target) * ($value - $target) <= 0 && $old != $value} {
                set fraction [expr {($target - $old) / ($value - $old)}]
                set result {}
                foreach a $before b $row {
                    lappend result [expr {$a + $fraction * ($b - $a)}]
                }
                return $result
            }
        }
        set previous [list $row $value]
    }
    riot::fail "$what is past the table's edge"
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
    set first [along [falling_branch $lower] 2 $gm_id 0 $what]
    set second [along [falling_branch $upper] 2 $gm_id 0 $what]
    return [blend $first $second $weight]
}

# Density in A per um of width.
proc riot::lookup::by_density {table length vds id_w} {
    if {$id_w <= 0} {
        riot::fail "current density $id_w A/um is not positive"
    }
    lassign [curves $table $length $vds] lower upper weight
    set what "ID/W = $id_w A/um at L = $length um, VDS = $vds V"
    set first [along $lower 1 [expr {log($id_w)}] 1 $what]
    set second [along $upper 1 [expr {log($id_w)}] 1 $what]
    return [blend $first $second $weight]
}

proc riot::lookup::by_vgs {table length vds vgs} {
    lassign [curves $table $length $vds] lower upper weight
    set what "VGS = $vgs V at L = $length um, VDS = $vds V"
    set first [along $lower 0 $vgs 0 $what]
    set second [along $upper 0 $vgs 0 $what]
    return [blend $first $second $weight]
}
