# gm/ID tables from ngspice DC sweeps

package require csv

namespace eval riot::tables {
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 85}
    variable lengths {0.5 1 2 4 10}
    variable width 1.0
    variable vgs_step 0.02
    variable vgs_stop 2.0
    variable vds_list {0.1 0.5 0.9 1.3 1.7 2.1}
    variable columns {l_um vds vgs id_w gm_id gds_id cgg_w}
}

proc riot::tables::name {device corner temp} {
    return "${device}_${corner}_${temp}"
}

proc riot::tables::deck {device corner temp} {
    variable lengths
    variable width
    variable vgs_step
    variable vgs_stop
    variable vds_list
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set probe "@n.xm.n${device}"
    set vectors "v(g) v(d) $probe\[ids\] $probe\[gm\] $probe\[gds\] $probe\[cgg\]"
    set vds_first [lindex $vds_list 0]
    set vds_last [lindex $vds_list end]
    set vds_step [expr {[lindex $vds_list 1] - $vds_first}]

    set lines [list "* riot tables: $device mos_$corner $temp C" \
        ".lib cornerMOShv.lib mos_$corner" \
        ".param lval=1u" \
        ".options temp=$temp" \
        "Vg g 0 0" "Vd d 0 0" \
        "XM d g 0 0 $device w=${width}u l={lval} ng=1" \
        ".control" "set wr_singlescale" "set wr_vecnames"]
    set index 0
    foreach length $lengths {
        lappend lines " alterparam lval=${length}u" " reset" " save $vectors" \
            [format " dc vg 0 %g %g vd %g %g %g" [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}] \
                 [expr {$sign * $vds_first}] [expr {$sign * $vds_last}] [expr {$sign * $vds_step}]] \
            " wrdata sweep$index.dat $vectors"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# One run folder a deck, one ngspice thread a run, at most $jobs runs at a time.
proc riot::tables::run_all {runs jobs} {
    variable pending $runs
    variable running 0
    variable failures {}
    variable done 0
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set folder [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set command [list sh -c {cd "$1" && exec ngspice -b deck.sp > run.out 2>&1} riot $folder]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list riot::tables::finished $channel $folder]
            incr running
        }
        vwait riot::tables::done
    }
    return $failures
}

proc riot::tables::finished {channel folder} {
    variable running
    variable failures
    variable done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $folder
    }
    incr running -1
    incr done
}

# Reads the wrdata files of one run into rows of the table.
proc riot::tables::collect {folder} {
    variable lengths
    variable width
    variable vgs_step
    variable vgs_stop
    variable vds_list
    set expected [expr {(round($vgs_stop / $vgs_step) + 1) * [llength $vds_list]}]
    set rows {}
    set index 0
    foreach length $lengths {
        set path [file join $folder sweep$index.dat]
        set count 0
        foreach line [lrange [split [riot::read_file $path] \n] 1 end] {
            if {[string trim $line] eq ""} {
                continue
            }
            if {[llength $line] != 7} {
                riot::fail "unparsed line in $path: $line"
            }
            lassign $line sweep vg vd ids gm gds cgg
            foreach value [list $vg $vd $ids $gm $gds $cgg] {
                riot::number $value "a value in $path"
            }
            set id [expr {abs($ids)}]
            if {$id <= 0} {
                riot::fail "zero drain current in $path at vgs $vg"
            }
            lappend rows [list $length [format %.3f [expr {abs($vd)}]] [format %.3f [expr {abs($vg)}]] \
                [format %.6e [expr {$id / $width}]] [format %.6e [expr {$gm / $id}]] \
                [format %.6e [expr {$gds / $id}]] [format %.6e [expr {$cgg / $width}]]]
            incr count
        }
        if {$count != $expected} {
            riot::fail "$path has $count points, expected $expected"
        }
        incr index
    }
    return $rows
}

proc riot::tables::build {kit out devices corners temps jobs} {
    set kitdir [riot::kit_dir $kit]
    set spiceinit [file join $kitdir libs.tech ngspice .spiceinit]
    set work [file join $out runs]
    file delete -force $work
    set folders {}
    foreach device $devices {
        foreach corner $corners {
            foreach temp $temps {
                set folder [file join $work [name $device $corner $temp]]
                file mkdir $folder
                file copy -force $spiceinit [file join $folder .spiceinit]
                set channel [open [file join $folder .spiceinit] a]
                puts $channel "set num_threads=1"
                close $channel
                riot::write_files [dict create [file join $folder deck.sp] [deck $device $corner $temp]]
                lappend folders $folder
            }
        }
    }
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1
    set failures [run_all $folders $jobs]
    if {[llength $failures] > 0} {
        riot::fail "ngspice failed in [join $failures {, }] (see run.out there)"
    }

    variable columns
    set files {}
    foreach device $devices {
        foreach corner $corners {
            foreach temp $temps {
                set rows [collect [file join $work [name $device $corner $temp]]]
                set text "# riot tables: $device mos_$corner $temp C, W 1 um, VSB 0; generated by riot/riot tables\n"
                append text [csv::join $columns]\n
                foreach row $rows {
                    append text [csv::join $row]\n
                }
                dict set files [file join $out [name $device $corner $temp].csv] $text
            }
        }
    }
    riot::write_files $files
    return [dict keys $files]
}
