# CACE datasheet of a cell from the specification and the cell's own benches, and the
# datasheet document written from CACE's results

package require csv
package require json
package require sha256

namespace eval riot::cace {
    # a figure's unit and its factor to the base unit that CACE reads
    variable units {kOhm 1e3 Ohm 1 uA 1e-6 mA 1e-3 mV 1e-3 V 1 {} 1}
    variable pin_text {
        LA {tank terminal A} LB {tank terminal B} IT0 {tail weight 0, high on} IT1 {tail weight 1, high on}
        IT2 {tail weight 2, high on} VDD {supply, 3.0 to 3.6 V} VSS {ground}
        VTGT {target of the tank's peak, 1.8 V} TRACK {the samplers follow LA, high on}
        RESET {the holds are reset, high on} DECIDE {the comparators decide, high on}
        CLEAR {the peak memory is cleared, high on} TRIP {output: the held peak is above VTGT}
        LOAD {output: the held peak is above the stored one}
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

# A corner's include file; with mismatch, the kit's mismatch sections of the same corner, as
# signoff's sample runs read them.
proc riot::cace::corner_file {corner banner {mismatch 0}} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set title [expr {$mismatch ? "[dict get $corner name] with mismatch" : [dict get $corner name]}]
    return "* corner $title: $banner
.lib cornerMOShv.lib mos_[dict get $corner process]$suffix
.lib cornerRES.lib res_$res$suffix
.lib cornerCAP.lib cap_$cap$suffix
.temp [dict get $corner temp]
.param corner_vdd=[dict get $corner vdd]
"
}

proc riot::cace::unit_of {row} {
    return [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
}

# The parameters that CACE runs for a cell. Each is one bench that yields one or more rows of
# the specification and of the configuration: rows of one bench with the same conditions,
# samples and unit share a parameter, named after its first row. A row under mismatch becomes
# a Monte Carlo of its samples at tt. Rows under mismatch whose statistic is not mean +- 3
# sigma, and rows whose bench probes a net inside the cell (CACE's extraction names only the
# ports), are returned apart as a dict of row and reason.
proc riot::cace::parameters {limits config cell} {
    set benches {}
    foreach bench [dict get $config bench] {
        dict set benches [dict get $bench name] $bench
    }
    set parameters {}
    set keys {}
    set left {}
    foreach spec [concat [dict get $limits spec] [dict get $config spec]] {
        if {![dict exists $spec cell] || [dict get $spec cell] ne $cell} {
            continue
        }
        set name [dict get $spec name]
        set samples [expr {[dict exists $spec samples] ? [dict get $spec samples] : 0}]
        if {$samples > 0 && (![dict exists $spec statistic] || [dict get $spec statistic] ne "3sigma")} {
            set statistic [expr {[dict exists $spec statistic] ? [dict get $spec statistic] : "none"}]
            dict set left $name "under mismatch with the statistic $statistic, which riot datasheet does not take from CACE's samples (it takes mean +- 3 sigma)"
            continue
        }
        lassign [split [dict get $spec figure] .] bench figure
        if {![dict exists $benches $bench]} {
            riot::fail "row $name names bench $bench, which the configuration does not list"
        }
        set deck [dict get $benches $bench deck]
        if {![file exists $deck]} {
            riot::fail "row $name: no bench deck $deck"
        }
        if {[regexp -nocase {v\(x[a-z0-9_]*\.[a-z]} [riot::read_file $deck]]} {
            dict set left $name "its bench probes a net inside the cell, which CACE's extraction does not name"
            continue
        }
        dict set spec result $figure
        set at [expr {[dict exists $spec at] ? [dict get $spec at] : {}}]
        set key [list $bench $at $samples [unit_of $spec]]
        set index [lsearch -exact $keys $key]
        if {$index < 0} {
            lappend keys $key
            set post [expr {[dict exists $benches $bench post] ? [dict get $benches $bench post] : ""}]
            lappend parameters [dict create name $name bench $bench deck $deck post $post at $at \
                samples $samples unit [unit_of $spec] rows [list $spec]]
        } else {
            set parameter [lindex $parameters $index]
            dict lappend parameter rows $spec
            lset parameters $index $parameter
        }
    }
    return [list $parameters $left]
}

# The line of a control block that runs a bench's figures script in CACE's run folder and has it
# write the parameter's figures, in base units, to the file that CACE reads.
proc riot::cace::figures_line {parameter factor} {
    set post [dict get $parameter post]
    if {![regexp {^tclsh\s+(\S+)(.*)$} $post -> script rest]} {
        riot::fail "bench [dict get $parameter bench] writes its figures with no tclsh script ('$post')"
    }
    set pairs [concat {*}[lmap row [dict get $parameter rows] {list [dict get $row result] [format %g $factor]}]]
    return "shell tclsh CACE{root}/$script$rest --cace CACE{simpath}/CACE{filename}_CACE{N}.data $pairs"
}

# A bench deck as a CACE template: the corner (or, for a Monte Carlo, the mismatch sections and
# the seed of the iteration) and the cell come in by include, the row's conditions replace its
# parameters, and the figures go in their base unit to the file that CACE reads. A deck of
# .tran and .meas lines gets its measures in a control block; a deck with a control block of
# its own keeps it, and its figures script writes the file.
proc riot::cace::template {deck parameter} {
    set conditions [dict keys [dict get $parameter at]]
    set factor [scale [dict get $parameter unit]]
    set rows [dict get $parameter rows]
    set monte [expr {[dict get $parameter samples] > 0}]
    set values {}
    set lines {}
    set measures {}
    set included 0
    set control 0
    set controlled 0
    foreach line [split $deck \n] {
        if {$control} {
            if {$line eq ".endc"} {
                lappend lines [figures_line $parameter $factor] $line
                set control 0
            } else {
                lappend lines $line
            }
        } elseif {$line eq ".control"} {
            lappend lines $line "set num_threads=1"
            set control 1
            set controlled 1
        } elseif {[regexp {^\.lib\s} $line]} {
            if {!$included} {
                if {$monte} {
                    lappend lines ".include CACE{templates}/corners/tt_mismatch.spice" ".option seed=CACE{iterations}"
                } else {
                    lappend lines ".include CACE{templates}/corners/CACE{corner}.spice"
                }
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
            foreach {parameter_name value} $values {
                regsub -all "\\m$parameter_name\\M" $expression [string map {& \\&} $value] expression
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
    if {$control} {
        riot::fail "the bench of [dict get $parameter name] opens a control block that never closes"
    }
    if {$controlled} {
        if {[llength $measures] > 0} {
            riot::fail "the bench of [dict get $parameter name] has both a control block and .tran or .meas lines"
        }
        lappend lines ".end"
    } else {
        set outputs {}
        foreach row $rows {
            set figure [dict get $row result]
            if {[lsearch -regexp $measures "^(let|meas tran) $figure\\M"] < 0} {
                riot::fail "the bench of row [dict get $row name] measures no $figure"
            }
        }
        if {[llength $rows] == 1} {
            lappend measures "let cace_out = [dict get [lindex $rows 0] result] * $factor"
            set outputs {$&cace_out}
        } else {
            set k 0
            foreach row $rows {
                lappend measures "let cace_out$k = [dict get $row result] * $factor"
                lappend outputs "\$&cace_out$k"
                incr k
            }
        }
        lappend lines ".control" "set num_threads=1" {*}$measures \
            "echo [join $outputs] > CACE{simpath}/CACE{filename}_CACE{N}.data" ".endc" ".end"
    }
    # braces escaped once for the schematic's attribute; a quote twice, since xschem drops an
    # unescaped quote again when it netlists the value
    set text [join $lines \n]
    set text [string map [list "\{" "\\\{" "\}" "\\\}" "\"" "\\\\\\\""] $text]
    set header "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    return "${header}C {devices/code_shown.sym} 0 0 0 0 {name=deck only_toplevel=false value=\"$text\"}\n"
}

proc riot::cace::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# The datasheet YAML and its templates and corner files, as a dict of path and text. Benches
# written in the same run come in $decks (path and text); others are read from their files.
# Each cell's CACE runs go to a folder of their own under build/cace/runs.
proc riot::cace::files {cell pins limits config decks banner} {
    variable pin_text
    set corner_list [corners $limits]
    lassign [parameters $limits $config $cell] parameters left
    set files {}
    set text "# $banner\n"
    append text "name: $cell\n"
    append text "description: [quote "$cell of the 125 kHz negative-resistance LC tuner"]\n"
    append text "PDK: [dict get $limits kit]\ncace_format: 5.2\n"
    append text "authorship:\n  designer: Riot\n"
    append text "paths:\n  root: ..\n  schematic: xschem\n  layout: build/cace/gds\n  netlist: build/cace/netlist\n"
    append text "  templates: cace/templates\n  runs: build/cace/runs/$cell\n  documentation: build/cace/docs\n"
    append text "pins:\n"
    foreach pin $pins {
        set type [expr {$pin in {VDD VSS} ? ($pin eq "VDD" ? "power" : "ground") : "signal"}]
        set description [expr {[dict exists $pin_text $pin] ? [dict get $pin_text $pin] : $pin}]
        append text "  $pin:\n    description: [quote $description]\n    type: $type\n    direction: inout\n"
    }

    # default conditions: the typical corner, its supply, and the first value of each condition
    set defaults [dict create vdd [dict get [lindex $corner_list 0] vdd]]
    foreach parameter $parameters {
        dict for {name values} [dict get $parameter at] {
            if {![dict exists $defaults $name]} {
                dict set defaults $name [lindex $values 0]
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
    set monte 0
    foreach parameter $parameters {
        set name [dict get $parameter name]
        set unit [dict get $parameter unit]
        set rows [dict get $parameter rows]
        set samples [dict get $parameter samples]
        set about [join [lmap row $rows {
            expr {[llength $rows] > 1 ? "[dict get $row name]: [dict get $row about]" : [dict get $row about]}
        }] "; "]
        if {$samples > 0} {
            append about "; each of $samples samples at tt with the kit's mismatch sections and the seed of signoff's sample of its number"
            set monte 1
        }
        append text "  $name:\n    display: $name\n"
        append text "    description: [quote $about]\n"
        if {$unit ne ""} {
            append text "    unit: $unit\n"
        }
        append text "    spec:\n"
        foreach row $rows {
            append text "      [dict get $row name]:\n"
            foreach {key limit} {min minimum max maximum} {
                if {[dict exists $row $key]} {
                    append text "        $limit:\n          value: [dict get $row $key]\n"
                }
            }
        }
        append text "    tool:\n      ngspice:\n        template: ${cell}_$name.sch\n        format: ascii\n"
        append text "        suffix: .data\n        variables: \[[join [lmap row $rows {dict get $row name}] {, }]\]\n"
        if {$samples > 0} {
            append text "        collate: iterations\n"
        }
        append text "    conditions:\n"
        if {$samples > 0} {
            set numbers {}
            for {set k 1} {$k <= $samples} {incr k} {
                lappend numbers $k
            }
            append text "      iterations:\n        enumerate: \[[join $numbers {, }]\]\n"
        } else {
            append text "      corner:\n        enumerate: \[[join [lmap c $corner_list {dict get $c name}] {, }]\]\n"
        }
        dict for {condition values} [dict get $parameter at] {
            append text "      $condition:\n        enumerate: \[[join $values {, }]\]\n"
        }
        set path [dict get $parameter deck]
        set deck [expr {[dict exists $decks $path] ? [dict get $decks $path] : [riot::read_file $path]}]
        dict set files cace/templates/${cell}_$name.sch [template $deck $parameter]
    }
    dict set files cace/$cell.yaml $text
    foreach corner $corner_list {
        dict set files cace/templates/corners/[dict get $corner name].spice [corner_file $corner $banner]
    }
    if {$monte} {
        dict set files cace/templates/corners/tt_mismatch.spice [corner_file [lindex $corner_list 0] $banner 1]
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
# corner is the specification's, every limit is the specification's own, and a row under
# mismatch runs as a Monte Carlo of its samples collated over the iterations 1..samples.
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
        set template [file join $templates [dict get $parameter tool ngspice template]]
        if {![file exists $template]} {
            riot::fail "datasheet parameter $name: missing template $template"
        }
        if {![dict exists $parameter spec] || [dict size [dict get $parameter spec]] == 0} {
            riot::fail "datasheet parameter $name has no spec"
        }
        set enumerated {}
        if {[dict exists $parameter conditions corner enumerate]} {
            set enumerated [dict get $parameter conditions corner enumerate]
        }
        foreach corner $enumerated {
            if {$corner ni $corners} {
                riot::fail "datasheet parameter $name: unknown corner '$corner' (the specification has [join $corners {, }])"
            }
            if {![file exists [file join $templates corners $corner.spice]]} {
                riot::fail "datasheet parameter $name: missing corner file corners/$corner.spice"
            }
        }
        set iterations {}
        if {[dict exists $parameter conditions iterations enumerate]} {
            set iterations [dict get $parameter conditions iterations enumerate]
        }
        set collate [expr {[dict exists $parameter tool ngspice collate] ? [dict get $parameter tool ngspice collate] : ""}]
        if {[llength $enumerated] == 0 && [llength $iterations] == 0} {
            riot::fail "datasheet parameter $name runs at no corner"
        }
        dict for {result spec} [dict get $parameter spec] {
            if {![dict exists $rows $result]} {
                riot::fail "datasheet parameter $name: $result is no row of the specification"
            }
            set row [dict get $rows $result]
            foreach {key limit} {min minimum max maximum} {
                set given [dict exists $spec $limit value]
                if {$given != [dict exists $row $key]} {
                    riot::fail "datasheet parameter $name: the $limit of $result is [expr {$given ? "given" : "missing"}], unlike the specification"
                }
                if {$given && [dict get $spec $limit value] != [dict get $row $key]} {
                    riot::fail "datasheet parameter $name: $limit [dict get $spec $limit value] of $result disagrees with the specification's [dict get $row $key]"
                }
            }
            if {[dict exists $row samples]} {
                set wanted {}
                for {set k 1} {$k <= [dict get $row samples]} {incr k} {
                    lappend wanted $k
                }
                if {$iterations ne $wanted || $collate ne "iterations"} {
                    riot::fail "datasheet parameter $name: row $result needs iterations 1..[dict get $row samples] collated, not '$iterations' collated by '$collate'"
                }
                if {![file exists [file join $templates corners tt_mismatch.spice]]} {
                    riot::fail "datasheet parameter $name: missing corner file corners/tt_mismatch.spice"
                }
            } elseif {[llength $iterations] > 0} {
                riot::fail "datasheet parameter $name: row $result has no samples, but the parameter iterates"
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

# The rows of CACE's summary: the named result (a row of the specification) and its status,
# pass, fail or skip (a parameter left out of the run by -p).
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
            dict set statuses [lindex $cells 2] pass
        } elseif {[string match Fail* $status]} {
            dict set statuses [lindex $cells 2] fail
        } elseif {[string match Skip* $status]} {
            dict set statuses [lindex $cells 2] skip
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
# the named result's column checked for a number.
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

# Values of one named result by corner, in the row's unit.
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

# The samples of a Monte Carlo parameter from its folder in a CACE run: CACE keeps one folder
# of samples a condition set (here one, tt), and in it one folder a sample with the conditions
# it ran (conditions.yaml, its iteration) and the data file that the bench wrote, one value a
# row in the base unit. Returns a dict of iteration and values in the rows' unit. Every
# iteration 1..count must be there once, each with a number for every row.
proc riot::cace::samples {folder data rows factor count} {
    set sets [glob -nocomplain -type d -directory $folder run_*]
    if {[llength $sets] != 1} {
        riot::fail "$folder holds [llength $sets] folders of samples, expected one (one condition set)"
    }
    set dirs [lsort -dictionary [glob -nocomplain -type d -directory [lindex $sets 0] run_*]]
    if {[llength $dirs] == 0} {
        riot::fail "no sample in [lindex $sets 0]"
    }
    set samples {}
    foreach dir $dirs {
        set conditions [file join $dir conditions.yaml]
        if {![file readable $conditions]} {
            riot::fail "no conditions.yaml in $dir"
        }
        if {![regexp -line {^iterations: *(\d+) *$} [riot::read_file $conditions] -> iteration]} {
            riot::fail "no iteration in $conditions"
        }
        set iteration [scan $iteration %d]
        if {[dict exists $samples $iteration]} {
            riot::fail "iteration $iteration twice, again in $dir"
        }
        set file [file join $dir $data]
        if {![file readable $file]} {
            riot::fail "no data file $data in $dir"
        }
        set fields [regexp -all -inline {\S+} [riot::read_file $file]]
        if {[llength $fields] != [llength $rows]} {
            riot::fail "garbled data in $file: [llength $fields] values for the [llength $rows] rows [join $rows {, }]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                riot::fail "garbled value '$field' in $file"
            }
        }
        dict set samples $iteration [lmap field $fields {expr {$field / $factor}}]
    }
    set missing {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $samples $k]} {
            lappend missing $k
        }
    }
    if {[llength $missing] > 0} {
        riot::fail "missing iteration [join $missing {, }] in [lindex $sets 0]: [dict size $samples] samples, expected $count"
    }
    if {[dict size $samples] != $count} {
        riot::fail "[dict size $samples] samples in [lindex $sets 0], expected iterations 1..$count"
    }
    return $samples
}

# The limits of a row as text.
proc riot::cace::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts {, }]
}

# mean +- 3 sigma inside a row's limits
proc riot::cace::within {row mean sigma} {
    set low [expr {$mean - 3 * $sigma}]
    set high [expr {$mean + 3 * $sigma}]
    return [expr {!(([dict exists $row min] && $low < [dict get $row min]) || ([dict exists $row max] && $high > [dict get $row max]))}]
}

# The part of the datasheet document for one cell, from the newest CACE run in its runs folder:
# each row by corner with its limits and CACE's verdict, and each row under mismatch as mean,
# sigma and mean +- 3 sigma of its samples beside CACE's least and greatest. $only names the
# parameters the run was asked for (empty: all); the others must be skipped there. A row that
# fails must stand in the pending list; so must a row that neither the datasheet nor $left holds.
# Returns the text, the rows missed, the run and the statistics (row: mean sigma).
proc riot::cace::datasheet {path limits config pending left {only ""}} {
    set sheet [check $path $limits $config]
    set cell [dict get $sheet name]
    set runs [file join [file dirname $path] [dict get $sheet paths root] [dict get $sheet paths runs]]
    set candidates [lsort [glob -nocomplain -type d -directory $runs RUN_*]]
    if {[llength $candidates] == 0} {
        riot::fail "no CACE run in $runs"
    }
    set run [lindex $candidates end]
    set statuses [summary [file join $run summary.md]]
    set rows [spec_rows $limits $config]
    set held {}
    dict for {name parameter} [dict get $sheet parameters] {
        lappend held {*}[dict keys [dict get $parameter spec]]
    }
    foreach name $only {
        if {![dict exists $sheet parameters $name]} {
            riot::fail "no parameter $name in $path"
        }
    }
    dict for {name row} $rows {
        if {[dict exists $row cell] && [dict get $row cell] eq $cell && $name ni $held && ![dict exists $left $name]} {
            riot::fail "row $name of $cell is neither in $path nor left out with a reason"
        }
    }
    set lines [list "## $cell" ""]
    lappend lines "CACE 2.13 ran $cell.yaml in [file tail $run] on the netlist it extracted from the layout\
(pex), its MOS devices marked post-layout (pre_layout=0) by layout/cace_netlists.py[expr {$only eq "" ? "" : ",\
asked for [join $only {, }] only"}]."
    set table [list "| row | corner | minimum | median | maximum | limits | unit | CACE |" "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    set monte [list "| row | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma | least | greatest | limits | unit | verdict | CACE on least and greatest |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    set notes {}
    set misses {}
    set figures {}
    set statistics {}
    set skipped {}
    dict for {name parameter} [dict get $sheet parameters] {
        set asked [expr {$only eq "" || $name in $only}]
        set results [dict keys [dict get $parameter spec]]
        set unit [expr {[dict exists $parameter unit] ? [dict get $parameter unit] : ""}]
        set factor [scale $unit]
        foreach result $results {
            if {![dict exists $statuses $result]} {
                riot::fail "CACE's summary in $run has no row $result"
            }
            set status [dict get $statuses $result]
            if {$asked && $status eq "skip"} {
                riot::fail "CACE skipped row $result in $run, which it was asked to run"
            }
        }
        if {!$asked} {
            lappend skipped $name
            continue
        }
        set folder [file join $run parameters $name]
        if {[dict exists $parameter tool ngspice collate]} {
            set count [llength [dict get $parameter conditions iterations enumerate]]
            set data "[file rootname [dict get $parameter tool ngspice template]]_0.data"
            set samples [samples $folder $data $results $factor $count]
            set k 0
            foreach result $results {
                set row [dict get $rows $result]
                set values [lmap iteration [lsort -integer [dict keys $samples]] {lindex [dict get $samples $iteration] $k}]
                lassign [riot::statistics $values] mean sigma
                dict set statistics $result [list $mean $sigma]
                set met [within $row $mean $sigma]
                lappend monte [format "| %s | %d | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %s | %s | %s | %s |" $result \
                    [llength $values] $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] \
                    [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] [limit_text $row] $unit \
                    [expr {$met ? "met" : "missed"}] [dict get $statuses $result]]
                dict set figures $result [dict create tt $values]
                if {!$met} {
                    set key [pending_for $result $pending]
                    if {$key eq ""} {
                        lappend misses $result
                    } else {
                        lappend notes "Row $result misses mean +- 3 sigma and stands in signoff/pending as $key."
                    }
                }
                incr k
            }
            continue
        }
        foreach result $results {
            set row [dict get $rows $result]
            set status [dict get $statuses $result]
            set byCorner [values [file join $folder simulation_summary.csv] $result $factor]
            dict for {corner list} $byCorner {
                lappend table [format "| %s | %s | %.4g | %.4g | %.4g | %s | %s | %s |" $result $corner \
                    [tcl::mathfunc::min {*}$list] [median $list] [tcl::mathfunc::max {*}$list] [limit_text $row] $unit $status]
            }
            dict set figures $result $byCorner
            if {$status eq "fail"} {
                set key [pending_for $result $pending]
                if {$key eq ""} {
                    lappend misses $result
                } else {
                    lappend notes "Row $result fails in CACE and stands in signoff/pending as $key."
                }
            }
        }
    }
    if {[llength $table] > 2} {
        lappend lines "Each figure is the smallest, median and largest over the row's conditions at that corner." "" {*}$table
    }
    if {[llength $monte] > 2} {
        lappend lines "" "Rows under mismatch: one sample an iteration at tt, with the seed of signoff's sample of the same\
number. Riot takes mean, sigma (n - 1) and mean +- 3 sigma from CACE's per-sample data files and judges\
the row by them; CACE judges the least and the greatest sample against the same limits." "" {*}$monte
    }
    foreach note $notes {
        lappend lines "" $note
    }
    foreach name $skipped {
        lappend lines "" "Not run in this run: parameter $name (rows [join [dict keys [dict get $sheet parameters $name spec]] {, }])."
    }
    dict for {name reason} $left {
        lappend lines "" "Not in the datasheet: row $name, $reason. `signoff run` judges it."
    }
    return [list [join $lines \n]\n $misses $run $figures $statistics]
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

# signoff's last run was on this layout: its report names the file with the same SHA-256.
proc riot::cace::same_layout {report gds} {
    if {![file readable $report]} {
        riot::fail "no signoff report $report"
    }
    if {![file readable $gds]} {
        riot::fail "no layout $gds"
    }
    if {[catch {json::json2dict [riot::read_file $report]} parsed]} {
        riot::fail "garbled signoff report $report"
    }
    if {![dict exists $parsed inputs $gds]} {
        riot::fail "signoff's report $report names no input $gds"
    }
    if {[dict get $parsed inputs $gds] ne [sha2::sha256 -hex -filename $gds]} {
        riot::fail "signoff's last run ($report) was on another $gds than this one: run signoff run on it first"
    }
}

# Mean and sigma of a row under mismatch from signoff's table of values: its two figures there
# are mean - 3 sigma and mean + 3 sigma.
proc riot::cace::signoff_statistic {path row} {
    if {![file readable $path]} {
        riot::fail "no signoff values $path"
    }
    set figures {}
    set lines [split [string trim [riot::read_file $path]] \n]
    if {[lindex [csv::split [lindex $lines 0]] 0] ne "row"} {
        riot::fail "no header in $path"
    }
    foreach line [lrange $lines 1 end] {
        set cells [csv::split $line]
        if {[llength $cells] != 5} {
            riot::fail "unparsed line in $path: $line"
        }
        if {[lindex $cells 0] eq $row} {
            if {![string match "*3sigma of*" [lindex $cells 1]] || ![string is double -strict [lindex $cells 2]]} {
                riot::fail "garbled row $row in $path: $line"
            }
            lappend figures [lindex $cells 2]
        }
    }
    if {[llength $figures] != 2} {
        riot::fail "$path has [llength $figures] figures of row $row, expected mean - 3 sigma and mean + 3 sigma"
    }
    lassign [lsort -real $figures] low high
    return [list [expr {($low + $high) / 2.0}] [expr {($high - $low) / 6.0}]]
}

# CACE's mean and sigma against signoff's: each within 2 % of signoff's or one search step,
# whichever is larger. Returns the differences that do not agree, empty when both do.
proc riot::cace::same_statistic {cace signoff step} {
    set bad {}
    foreach what {mean sigma} mine $cace theirs $signoff {
        set allowed [expr {max(0.02 * abs($theirs), $step)}]
        if {abs($mine - $theirs) > $allowed} {
            lappend bad [format "%s %.3f against signoff's %.3f (at most %.3f apart)" $what $mine $theirs $allowed]
        }
    }
    return $bad
}
