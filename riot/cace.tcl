# CACE datasheet of a cell from the specification and the cell's own benches, and the
# datasheet document written from CACE's results

package require csv
package require json

namespace eval riot::cace {
    # a figure's unit and its factor to the base unit that CACE reads
    variable units {kOhm 1e3 Ohm 1 uA 1e-6 mA 1e-3 mV 1e-3 V 1 {} 1}
    variable pin_text {
        LA {tank terminal A} LB {tank terminal B} IT0 {tail weight 0, high on} IT1 {tail weight 1, high on}
        IT2 {tail weight 2, high on} VDD {supply, 3.0 to 3.6 V} VSS {ground}
    }
}

proc riot::cace::scale {unit} {
    variable units
    if {![dict exists $units $unit]} {
        riot::fail "no base unit known for '$unit'"
    }
    return [dict get $units $unit]
}

# The typical corner and the two extremes of temperature, as CACE runs every row.
proc riot::cace::corners {limits} {
    set corners [dict get $limits corner]
    set typical [lsearch -inline -index 1 $corners tt]
    if {$typical eq ""} {
        riot::fail "the specification has no corner tt"
    }
    set byheat [lsort -real -index end [lmap corner $corners {list $corner [dict get $corner temp]}]]
    return [list $typical [lindex $byheat end 0] [lindex $byheat 0 0]]
}

proc riot::cace::corner_file {corner banner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    return "* corner [dict get $corner name]: $banner
.lib cornerMOShv.lib mos_[dict get $corner process]
.lib cornerRES.lib res_$res
.lib cornerCAP.lib cap_$cap
.temp [dict get $corner temp]
.param corner_vdd=[dict get $corner vdd]
"
}

# The rows that CACE runs for a cell: the specification's and the configuration's own, each
# with its bench. Rows under mismatch (CACE has no sigma/mean) and rows whose bench probes a net
# inside the cell (CACE's extraction names only the ports) are left out and returned apart,
# as a dict of row and reason.
proc riot::cace::rows {limits config cell} {
    set benches {}
    foreach bench [dict get $config bench] {
        dict set benches [dict get $bench name] [dict get $bench deck]
    }
    set rows {}
    set left {}
    foreach spec [concat [dict get $limits spec] [dict get $config spec]] {
        if {![dict exists $spec cell] || [dict get $spec cell] ne $cell} {
            continue
        }
        if {[dict exists $spec samples]} {
            dict set left [dict get $spec name] "under mismatch, since CACE computes no sigma/mean"
            continue
        }
        lassign [split [dict get $spec figure] .] bench figure
        if {![dict exists $benches $bench]} {
            riot::fail "row [dict get $spec name] names bench $bench, which the configuration does not list"
        }
        set deck [dict get $benches $bench]
        if {![file exists $deck]} {
            riot::fail "row [dict get $spec name]: no bench deck $deck"
        }
        if {[regexp -nocase {v\(x[a-z0-9_]*\.[a-z]} [riot::read_file $deck]]} {
            dict set left [dict get $spec name] "its bench probes a net inside the cell, which CACE's extraction does not name"
            continue
        }
        dict set spec bench $bench
        dict set spec result $figure
        dict set spec deck [dict get $benches $bench]
        lappend rows $spec
    }
    return [list $rows $left]
}

# A bench deck as a CACE template: the corner and the cell come in by include, the row's
# conditions replace its parameters, and the measures run in a control block that writes the
# figure in its base unit to the file that CACE reads.
proc riot::cace::template {deck row} {
    set conditions [expr {[dict exists $row at] ? [dict keys [dict get $row at]] : {}}]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set factor [scale $unit]
    set values {}
    set lines {}
    set measures {}
    set included 0
    foreach line [split $deck \n] {
        if {[regexp {^\.lib\s} $line]} {
            if {!$included} {
                lappend lines ".include CACE{templates}/corners/CACE{corner}.spice"
                set included 1
            }
        } elseif {[regexp {^\.include\s+\S*/spice/\S+\.spice$} $line]} {
            lappend lines ".include CACE{DUT_path}"
        } elseif {[regexp {^\.param\s+(.*)$} $line -> assignments]} {
            set parts {}
            foreach assignment $assignments {
                if {![regexp {^(\w+)=(\S+)$} $assignment -> name value]} {
                    riot::fail "unparsed parameter '$assignment' in the bench"
                }
                if {$name in $conditions} {
                    dict set values $name "CACE{$name}"
                } elseif {$name eq "vdd"} {
                    dict set values $name "{corner_vdd}"
                } else {
                    dict set values $name $value
                }
                lappend parts "$name=[dict get $values $name]"
            }
            lappend lines ".param [join $parts]"
        } elseif {[regexp {^\.tran\s+(.*)$} $line -> arguments]} {
            lappend measures "tran $arguments"
        } elseif {[regexp {^\.meas\s+tran\s+(\w+)\s+param='(.*)'$} $line -> name expression]} {
            foreach {parameter value} $values {
                regsub -all "\\m$parameter\\M" $expression [string map {& \\&} $value] expression
            }
            lappend measures "let $name = $expression"
        } elseif {[regexp {^\.meas\s+(.*)$} $line -> rest]} {
            lappend measures "meas $rest"
        } elseif {$line eq ".end"} {
            continue
        } else {
            lappend lines $line
        }
    }
    set figure [dict get $row result]
    if {[lsearch -regexp $measures "^(let|meas tran) $figure\\M"] < 0} {
        riot::fail "the bench of row [dict get $row name] measures no $figure"
    }
    lappend lines ".control" "set num_threads=1" {*}$measures \
        "let cace_out = $figure * $factor" \
        "echo \$&cace_out > CACE{simpath}/CACE{filename}_CACE{N}.data" ".endc" ".end"
    set text [join $lines \n]
    set text [string map [list "\{" "\\\{" "\}" "\\\}" "\"" "\\\""] $text]
    set header "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    return "${header}C {devices/code_shown.sym} 0 0 0 0 {name=deck only_toplevel=false value=\"$text\"}\n"
}

proc riot::cace::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# The datasheet YAML and its templates and corner files, as a dict of path and text. Benches
# written in the same run come in $decks (path and text); others are read from their files.
proc riot::cace::files {cell pins limits config decks banner} {
    variable pin_text
    set corner_list [corners $limits]
    lassign [rows $limits $config $cell] rows left
    set files {}
    set text "# $banner\n"
    append text "name: $cell\n"
    append text "description: [quote "$cell of the 125 kHz negative-resistance LC tuner"]\n"
    append text "PDK: [dict get $limits kit]\ncace_format: 5.2\n"
    append text "authorship:\n  designer: Riot\n"
    append text "paths:\n  root: ..\n  schematic: xschem\n  layout: build/cace/gds\n  netlist: build/cace/netlist\n"
    append text "  templates: cace/templates\n  runs: build/cace/runs\n  documentation: build/cace/docs\n"
    append text "pins:\n"
    foreach pin $pins {
        set type [expr {$pin in {VDD VSS} ? ($pin eq "VDD" ? "power" : "ground") : "signal"}]
        set description [expr {[dict exists $pin_text $pin] ? [dict get $pin_text $pin] : $pin}]
        append text "  $pin:\n    description: [quote $description]\n    type: $type\n    direction: inout\n"
    }

    # default conditions: the typical corner, its supply, and the first value of each condition
    set defaults [dict create vdd [dict get [lindex $corner_list 0] vdd]]
    foreach row $rows {
        if {[dict exists $row at]} {
            dict for {name values} [dict get $row at] {
                if {![dict exists $defaults $name]} {
                    dict set defaults $name [lindex $values 0]
                }
            }
        }
    }
    append text "default_conditions:\n"
    append text "  corner:\n    description: [quote "process, resistor and capacitor corner with its temperature and supply"]\n"
    append text "    display: corner\n    typical: [dict get [lindex $corner_list 0] name]\n"
    dict for {name value} $defaults {
        append text "  $name:\n    display: $name\n    typical: $value\n"
    }

    append text "parameters:\n"
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        append text "  $name:\n    display: $name\n"
        append text "    description: [quote [dict get $row about]]\n"
        if {$unit ne ""} {
            append text "    unit: $unit\n"
        }
        append text "    spec:\n      $name:\n"
        foreach {key limit} {min minimum max maximum} {
            if {[dict exists $row $key]} {
                append text "        $limit:\n          value: [dict get $row $key]\n"
            }
        }
        append text "    tool:\n      ngspice:\n        template: ${cell}_$name.sch\n        format: ascii\n"
        append text "        suffix: .data\n        variables: \[$name\]\n"
        append text "    conditions:\n      corner:\n        enumerate: \[[join [lmap c $corner_list {dict get $c name}] {, }]\]\n"
        if {[dict exists $row at]} {
            dict for {condition values} [dict get $row at] {
                append text "      $condition:\n        enumerate: \[[join $values {, }]\]\n"
            }
        }
        set path [dict get $row deck]
        set deck [expr {[dict exists $decks $path] ? [dict get $decks $path] : [riot::read_file $path]}]
        dict set files cace/templates/${cell}_$name.sch [template $deck $row]
    }
    dict set files cace/$cell.yaml $text
    foreach corner $corner_list {
        dict set files cace/templates/corners/[dict get $corner name].spice [corner_file $corner $banner]
    }
    return [list $files $left]
}

# A YAML file as a dict, read through Python's yaml module.
proc riot::cace::read_yaml {path} {
    if {![file readable $path]} {
        riot::fail "cannot read $path"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script {import json, sys, yaml; print(json.dumps(yaml.safe_load(open(sys.argv[1]))))}
    if {[catch {exec $python -c $script $path 2>@1} output]} {
        riot::fail "garbled datasheet $path: [lindex [split $output \n] end]"
    }
    return [json::json2dict $output]
}

proc riot::cace::spec_rows {limits config} {
    set rows {}
    foreach spec [concat [dict get $limits spec] [dict get $config spec]] {
        dict set rows [dict get $spec name] $spec
    }
    return $rows
}

# The datasheet against the specification: every template and corner file is there, every
# corner is the specification's, and every limit is the specification's own.
proc riot::cace::check {path limits config} {
    set sheet [read_yaml $path]
    foreach key {name paths pins parameters} {
        if {![dict exists $sheet $key]} {
            riot::fail "datasheet $path has no $key"
        }
    }
    set root [file join [file dirname $path] [dict get $sheet paths root]]
    set templates [file join $root [dict get $sheet paths templates]]
    set corners [lmap corner [dict get $limits corner] {dict get $corner name}]
    set rows [spec_rows $limits $config]
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $rows $name]} {
            riot::fail "datasheet parameter $name is no row of the specification"
        }
        set template [file join $templates [dict get $parameter tool ngspice template]]
        if {![file exists $template]} {
            riot::fail "datasheet parameter $name: missing template $template"
        }
        foreach corner [dict get $parameter conditions corner enumerate] {
            if {$corner ni $corners} {
                riot::fail "datasheet parameter $name: unknown corner '$corner' (the specification has [join $corners {, }])"
            }
            if {![file exists [file join $templates corners $corner.spice]]} {
                riot::fail "datasheet parameter $name: missing corner file corners/$corner.spice"
            }
        }
        set row [dict get $rows $name]
        foreach {key limit} {min minimum max maximum} {
            set given [dict exists $parameter spec $name $limit value]
            if {$given != [dict exists $row $key]} {
                riot::fail "datasheet parameter $name: its $limit is [expr {$given ? "given" : "missing"}], unlike the specification"
            }
            if {$given && [dict get $parameter spec $name $limit value] != [dict get $row $key]} {
                riot::fail "datasheet parameter $name: $limit [dict get $parameter spec $name $limit value] disagrees with the specification's [dict get $row $key]"
            }
        }
    }
    return $sheet
}

# Pending keys that stand for a row: its spec item in any configuration, or a project row.
proc riot::cace::pending_for {row pending} {
    foreach line [split $pending \n] {
        set key [lindex [split [string trim $line]] 0]
        if {$key eq "" || [string match #* $key]} {
            continue
        }
        foreach item [list tuner:spec:$row stretch:$row] {
            if {[string match $key $item]} {
                return $key
            }
        }
    }
    return ""
}

# The rows of CACE's summary: parameter and status.
proc riot::cace::summary {path} {
    set statuses {}
    foreach line [split [riot::read_file $path] \n] {
        if {![string match |* $line] || [string match {*Parameter*} $line] || [regexp {^\|\s*:?-} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 10} {
            riot::fail "unparsed line in $path: $line"
        }
        set status [lindex $cells end]
        if {[string match Pass* $status]} {
            dict set statuses [lindex $cells 0] pass
        } elseif {[string match Fail* $status]} {
            dict set statuses [lindex $cells 0] fail
        } else {
            riot::fail "unknown status '$status' in $path"
        }
    }
    if {[dict size $statuses] == 0} {
        riot::fail "no parameter in $path"
    }
    return $statuses
}

# The runs of CACE's simulation summary of one parameter, each a dict of its columns, with
# the parameter's own column checked for a number.
proc riot::cace::runs {path name} {
    set lines [lsearch -all -inline -not [split [string trim [riot::read_file $path]] \n] {}]
    set header [csv::split [lindex $lines 0]]
    if {$name ni $header || "corner" ni $header} {
        riot::fail "$path has no corner or $name column"
    }
    set runs {}
    foreach line [lrange $lines 1 end] {
        set cells [csv::split $line]
        if {[llength $cells] != [llength $header]} {
            riot::fail "unparsed line in $path: $line"
        }
        set run [dict create {*}[concat {*}[lmap key $header value $cells {list $key $value}]]]
        if {![string is double -strict [dict get $run $name]]} {
            riot::fail "garbled $name in $path: '[dict get $run $name]'"
        }
        lappend runs $run
    }
    if {[llength $runs] == 0} {
        riot::fail "no run in $path"
    }
    return $runs
}

# Values of one parameter by corner, in the row's unit.
proc riot::cace::values {path name factor} {
    set values {}
    foreach run [runs $path $name] {
        dict lappend values [dict get $run corner] [expr {[dict get $run $name] / $factor}]
    }
    return $values
}

proc riot::cace::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Two figures of one point agree within $limit %; a factor of 2 or of 1000 never does.
proc riot::cace::agree {first second limit} {
    if {$second == 0} {
        return 0
    }
    return [expr {abs($first / $second - 1.0) * 100 <= $limit}]
}

# doc/datasheet.md from the newest CACE run: each row by corner, its limits and CACE's verdict.
# A row that CACE fails must stand in the pending list.
proc riot::cace::datasheet {path limits config runs pending left} {
    set sheet [check $path $limits $config]
    set candidates [lsort [glob -nocomplain -type d -directory $runs RUN_*]]
    if {[llength $candidates] == 0} {
        riot::fail "no CACE run in $runs"
    }
    set run [lindex $candidates end]
    set statuses [summary [file join $run summary.md]]
    set rows [spec_rows $limits $config]
    set lines [list "# Datasheet of [dict get $sheet name]" ""]
    lappend lines "CACE 2.13 ran [file tail [dict get $sheet name]].yaml on the netlist it extracted from the layout (pex)\
in [file tail $run]. Each figure is the smallest, median and largest over the row's conditions at\
that corner. This file was written by riot/riot datasheet from that run." ""
    lappend lines "| row | corner | minimum | median | maximum | limits | unit | CACE |" "| --- | --- | --- | --- | --- | --- | --- | --- |"
    set misses {}
    set figures {}
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $statuses $name]} {
            riot::fail "CACE's summary in $run has no row $name"
        }
        set row [dict get $rows $name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set byCorner [values [file join $run parameters $name simulation_summary.csv] $name [scale $unit]]
        set parts {}
        if {[dict exists $row min]} {
            lappend parts "at least [dict get $row min]"
        }
        if {[dict exists $row max]} {
            lappend parts "at most [dict get $row max]"
        }
        set limit [join $parts {, }]
        set status [dict get $statuses $name]
        dict for {corner list} $byCorner {
            lappend lines [format "| %s | %s | %.4g | %.4g | %.4g | %s | %s | %s |" $name $corner \
                [tcl::mathfunc::min {*}$list] [median $list] [tcl::mathfunc::max {*}$list] $limit $unit $status]
        }
        dict set figures $name $byCorner
        if {$status eq "fail"} {
            set key [pending_for $name $pending]
            if {$key eq ""} {
                lappend misses $name
            } else {
                lappend lines "" "Row $name fails in CACE and stands in signoff/pending as $key."
            }
        }
    }
    dict for {name reason} $left {
        lappend lines "" "Not in the datasheet: row $name, $reason. `signoff run` judges it."
    }
    return [list [join $lines \n]\n $misses $run $figures]
}

# One figure of CACE's simulation summary at the conditions given, in the file's own unit.
proc riot::cace::point {path name conditions} {
    foreach run [runs $path $name] {
        set match 1
        dict for {key value} $conditions {
            if {![dict exists $run $key] || [dict get $run $key] != $value} {
                set match 0
                break
            }
        }
        if {$match} {
            return [dict get $run $name]
        }
    }
    riot::fail "$path has no run at $conditions"
}

# The negres bench at one point on the netlist that CACE extracted, beside CACE's own figure.
proc riot::cace::compare {run kit netlist deck out} {
    set cace [point [file join $run parameters rin simulation_summary.csv] rin {corner tt vdd 3.3 vdiff 2.0}]
    set deck [string map [list ".include ../spice/negres.spice" ".include [file normalize $netlist]" \
        ".param vdd=3.3 vdiff=2.0" ".param vdd=3.3 vdiff=2.0"] $deck]
    set folder [file join $out compare]
    file delete -force $folder
    riot::prepare_run [riot::kit_dir $kit] $folder $deck
    if {[llength [riot::run_all $kit [list $folder] 1]] > 0} {
        riot::fail "ngspice failed in $folder (see run.out there)"
    }
    set bench [riot::predict::figure [riot::read_file [file join $folder run.out]] rin_kohm $folder]
    return [list [expr {$cace / 1e3}] $bench]
}
