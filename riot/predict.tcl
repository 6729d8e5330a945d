# Riot's predictions against ngspice on the schematic at tt

namespace eval riot::predict {
    variable limit_pct 20.0
    variable blocks {negres decision}
}

# Runs and rows of negres. A run is {name deck}; a row is {run figure label unit predicted}.
# The supply row is the negres branch alone; later blocks add their own branches.
proc riot::predict::negres {sizes netlist} {
    set spec [dict get $sizes spec]
    set model [dict get $sizes model]
    set template [riot::write::bench $spec]
    set runs {}
    set rows {}
    foreach vdiff [dict get $spec rin bench] {
        set name negres_vdiff_$vdiff
        set deck [string map [list ../spice/negres.spice $netlist ".param vdd=3.3 vdiff=2.0" ".param vdd=3.3 vdiff=$vdiff"] $template]
        lappend runs [list $name $deck]
        lappend rows [list $name rin_kohm "negres |Rin| at vdiff $vdiff V" kOhm \
            [expr {[riot::negres::rin $model $vdiff] / 1e3}]]
    }
    # vdiff 2.0 V puts LA's peak at 1.8 V
    lappend rows [list negres_vdiff_2.0 idd_ua "negres supply at a 1.8 V LA peak" uA \
        [expr {[riot::negres::supply $sizes 2.0] * 1e6}]]
    return [list $runs $rows]
}

# The decision cell's threshold and supply current, from the netlist beside negres's.
proc riot::predict::decision {sizes netlist} {
    set spec [dict get $sizes spec]
    set cell [dict get $sizes decision]
    set path [file join [file dirname $netlist] decision.spice]
    if {![file readable $path]} {
        riot::fail "cannot read the netlist $path"
    }
    set runs [list [list decision [riot::decision::predict_deck $spec $path]]]
    set rows [list [list decision thr_v "decision threshold (LA peak)" V [dict get $cell threshold]] \
        [list decision idd_ua "decision supply, one decision" uA [expr {[dict get $cell supply] * 1e6}]]]
    return [list $runs $rows]
}

# A figure printed by ngspice as "name = number"; anything else is a failure, and so is an
# output in which a transient stopped, since the control block goes on after a stop and a
# search would read the stopped step as a low one.
proc riot::predict::figure {output name where} {
    if {[regexp -line {^.*Timestep too small.*$|^.*simulation\(s\) aborted.*$} $output line]} {
        riot::fail "ngspice stopped in $where: [string trim $line]"
    }
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
        riot::fail "no $name in the ngspice output of $where"
    }
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        riot::fail "garbled $name in the ngspice output of $where: '$value'"
    }
    return $value
}

# Error of each row in % of the ngspice figure, and the rows outside the limit.
proc riot::predict::judge {rows limit} {
    set judged {}
    set misses {}
    foreach row $rows {
        lassign $row label unit predicted measured
        if {$measured <= 0} {
            riot::fail "ngspice gave $label as [riot::eng $measured] $unit, which cannot be judged"
        }
        set error [expr {100.0 * ($predicted / $measured - 1.0)}]
        lappend judged [list $label $unit $predicted $measured $error]
        if {abs($error) > $limit} {
            lappend misses $label
        }
    }
    return [list $judged $misses]
}

proc riot::predict::table {judged limit} {
    set lines [list [format "%-36s %10s %10s %9s" row riot ngspice error]]
    foreach row $judged {
        lassign $row label unit predicted measured error
        lappend lines [format "%-36s %10.2f %10.2f %+8.1f %%  %s" $label $predicted $measured $error \
            [expr {abs($error) > $limit ? "MISS" : "ok"}]]
    }
    return [join $lines \n]
}

proc riot::predict::run {sizes netlist out jobs} {
    variable blocks
    variable limit_pct
    set kitdir [riot::kit_dir [dict get $sizes spec kit]]
    if {![file readable $netlist]} {
        riot::fail "cannot read the netlist $netlist"
    }
    set netlist [file normalize $netlist]
    set runs {}
    set rows {}
    foreach block $blocks {
        lassign [$block $sizes $netlist] block_runs block_rows
        lappend runs {*}$block_runs
        lappend rows {*}$block_rows
    }

    file delete -force $out
    set folders {}
    foreach run $runs {
        lassign $run name deck
        set folder [file join $out $name]
        riot::prepare_run $kitdir $folder $deck
        lappend folders $folder
    }
    set failures [riot::run_all [dict get $sizes spec kit] $folders $jobs]
    if {[llength $failures] > 0} {
        riot::fail "ngspice failed in [join $failures {, }] (see run.out there)"
    }

    set measured {}
    foreach row $rows {
        lassign $row name figure label unit predicted
        set path [file join $out $name run.out]
        set value [figure [riot::read_file $path] $figure $path]
        lappend measured [list $label $unit $predicted $value]
    }
    lassign [judge $measured $limit_pct] judged misses
    set report "riot predict: Riot against ngspice on [file tail $netlist] at tt, 27 C, 3.3 V, limit $limit_pct %\n"
    append report [table $judged $limit_pct]\n
    riot::write_files [dict create [file join $out report.txt] $report]
    puts -nonewline $report
    if {[llength $misses] > 0} {
        riot::fail "prediction off by more than $limit_pct %: [join $misses {; }]"
    }
}
