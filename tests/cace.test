# Riot's CACE datasheet: the TOML reader, the emitted YAML and templates, the check against the
# specification, and the datasheet written from a CACE run.
source [file join [file dirname [info script]] common.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set limits [riot::toml::read [file join $root signoff tuner.limits.toml]]
set config [riot::toml::read [file join $root signoff tuner.toml]]

# TOML

test toml-read {scalars, arrays, inline tables, tables and arrays of tables} -body {
    set dir [scratch]
    write_file [file join $dir a.toml] "kind = \"analog\" # a comment\n\[library\]\ncells = \[\"a\", \"b\"\]\n\[\[spec\]\]\nname = \"x\"\nmax = 1e3\nat = {vdd = \[3.0, 3.6\], n = 2}\nstretch = true\n\[\[spec\]\]\nname = \"y\"\n"
    set data [riot::toml::read [file join $dir a.toml]]
    list [dict get $data kind] [dict get $data library cells] [llength [dict get $data spec]] \
        [dict get [lindex [dict get $data spec] 0] at] [dict get [lindex [dict get $data spec] 0] stretch]
} -result {analog {a b} 2 {vdd {3.0 3.6} n 2} 1}

test toml-garbled {a line that is no key, table or array of tables fails with its number} -body {
    set dir [scratch]
    write_file [file join $dir b.toml] "kind = \"analog\"\nthis is not toml\n"
    riot::toml::read [file join $dir b.toml]
} -returnCodes error -match glob -result {*line 2: unparsed line*}

test toml-twice {a key given twice in one table fails} -body {
    set dir [scratch]
    write_file [file join $dir c.toml] "\[\[corner\]\]\nname = \"tt\"\nname = \"ss\"\n"
    riot::toml::read [file join $dir c.toml]
} -returnCodes error -match glob -result {*name given twice}

test toml-open-array {an array that never closes fails} -body {
    set dir [scratch]
    write_file [file join $dir d.toml] "cells = \[\"a\", \"b\"\n"
    riot::toml::read [file join $dir d.toml]
} -returnCodes error -match glob -result {*unparsed*}

# the emitted datasheet

test yaml-reads-back {the committed datasheet reads back with every pin and row of negres} -body {
    set sheet [riot::cace::read_yaml [file join $root cace negres.yaml]]
    list [dict keys [dict get $sheet pins]] [dict keys [dict get $sheet parameters]] \
        [dict get $sheet parameters rin spec rin minimum value] [dict get $sheet parameters rin conditions corner enumerate]
} -result {{LA LB IT0 IT1 IT2 VDD VSS} {rin still} 200 {tt ss_hot ff_cold}}

test corners-typical-and-extremes {CACE runs tt and the hottest and coldest corners, whatever their order} -body {
    set shuffled [dict create corner [lreverse [dict get $limits corner]]]
    list [lmap c [riot::cace::corners $limits] {dict get $c name}] [lmap c [riot::cace::corners $shuffled] {dict get $c name}]
} -result {{tt ss_hot ff_cold} {tt ss_hot ff_cold}}

test template-conditions {the |Rin| template takes corner, cell and conditions from CACE and writes ohms} -body {
    set text [riot::read_file [file join $root cace templates negres_rin.sch]]
    list [string match {*.include CACE\\\{templates\\\}/corners/CACE\\\{corner\\\}.spice*} $text] \
        [string match {*.param vdd=CACE\\\{vdd\\\} vdiff=CACE\\\{vdiff\\\}*} $text] \
        [string match "*.lib *" $text] [string match {*let cace_out = rin_kohm \* 1e3*} $text]
} -result {1 1 0 1}

# a parameter of one row of a plain bench, as riot::cace::parameters makes it
proc plain {name result unit {post ""}} {
    return [dict create name $name bench b deck b.sp post $post at {} samples 0 unit $unit \
        rows [list [dict create name $name result $result]]]
}

test template-no-figure {a bench that does not measure the row's figure fails} -body {
    riot::cace::template "* a bench\n.tran 80n 32u 0\n.meas tran other max v(a)\n.end\n" [plain rin rin_kohm kOhm]
} -returnCodes error -result {the bench of row rin measures no rin_kohm}

test parameters-left-out {negres: rows under sigma/mean and rows whose bench probes inside the cell stay out of CACE} -body {
    lassign [riot::cace::parameters $limits $config negres] parameters left
    list [lmap parameter $parameters {dict get $parameter name}] [dict keys $left]
} -result {{rin still} {rin_sigma powerup}}

test parameters-grouped {decision: rows of one bench share a parameter, the rows under mismatch iterate over their samples} -body {
    lassign [riot::cace::parameters $limits $config decision] parameters left
    list [lmap parameter $parameters {list [dict get $parameter name] [lmap row [dict get $parameter rows] {dict get $row name}] \
        [dict get $parameter samples]}] [dict keys $left]
} -result {{{ripple {ripple threshold} 0} {offset {offset mem_offset} 30} {peakmem peakmem 0}} {}}

test parameters-no-deck {a row whose bench deck is missing fails} -body {
    riot::cace::parameters {spec {{name still figure still.ring_ratio max 1 cell negres}}} \
        {bench {{name still deck benches/missing.sp}} spec {}} negres
} -returnCodes error -result {row still: no bench deck benches/missing.sp}

# a literal piece of a template, as riot write escapes it
proc holds {text piece} {
    return [expr {[string first $piece $text] >= 0}]
}

test template-monte-carlo {the offset template reads the mismatch sections, takes the seed from the iteration and has the figures script write volts} -body {
    set text [riot::read_file [file join $root cace templates decision_offset.sch]]
    list [holds $text ".include CACE\\{templates\\}/corners/tt_mismatch.spice\n.option seed=CACE\\{iterations\\}\n"] \
        [string match "*.lib *" $text] \
        [holds $text "shell tclsh CACE\\{root\\}/benches/decision_figures.tcl offset --cace CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data offset_mv 0.001 mem_offset_mv 0.001\n.endc"] \
        [holds $text "echo \\\\\\\"vtgt,1.8\\\\\\\" > offsets.csv"]
} -result {1 0 1 1}

test template-corners {the ripple template takes its corner from CACE, not the mismatch sections} -body {
    set text [riot::read_file [file join $root cace templates decision_ripple.sch]]
    list [string match {*.include CACE\\\{templates\\\}/corners/CACE\\\{corner\\\}.spice*} $text] [string match *mismatch* $text] \
        [string match {*thr_shift_mv 0.001 thr_error_mv 0.001*} $text]
} -result {1 0 1}

test template-control-bad {a control block that never closes, one beside .tran lines, and a figures script that is no tclsh script fail} -body {
    set deck "* b\n.lib x.lib tt\n.control\ntran 1n 1u\n"
    set one [catch {riot::cace::template $deck [plain rin rin_kohm kOhm {tclsh f.tcl}]} a]
    set two [catch {riot::cace::template "* b\n.tran 1n 1u\n.control\necho\n.endc\n.end\n" [plain rin rin_kohm kOhm {tclsh f.tcl}]} b]
    set three [catch {riot::cace::template "* b\n.control\necho\n.endc\n.end\n" [plain rin rin_kohm kOhm {python3 f.py}]} c]
    list $one $a $two $b $three $c
} -result {1 {the bench of rin opens a control block that never closes} 1 {the bench of rin has both a control block and .tran or .meas lines} 1 {bench b writes its figures with no tclsh script ('python3 f.py')}}

test scale-unknown {a unit with no known base fails} -body {
    riot::cace::scale furlong
} -returnCodes error -result {no base unit known for 'furlong'}

# the check against the specification

proc sheet_copy {} {
    global root
    set dir [scratch]
    file copy [file join $root cace] [file join $dir cace]
    return $dir
}

test check-passes {the committed datasheet agrees with the specification} -body {
    dict get [riot::cace::check [file join $root cace negres.yaml] $limits $config] name
} -result negres

test check-missing-template {a datasheet whose template is missing fails and names it} -body {
    set dir [sheet_copy]
    file delete [file join $dir cace templates negres_still.sch]
    riot::cace::check [file join $dir cace negres.yaml] $limits $config
} -returnCodes error -match glob -result {datasheet parameter still: missing template *negres_still.sch}

test check-limit {a limit that disagrees with the specification fails} -body {
    set dir [sheet_copy]
    set path [file join $dir cace negres.yaml]
    write_file $path [string map {"value: 320" "value: 330"} [riot::read_file $path]]
    riot::cace::check $path $limits $config
} -returnCodes error -result {datasheet parameter rin: maximum 330 of rin disagrees with the specification's 320}

test check-limit-missing {a limit that the datasheet drops fails} -body {
    set dir [sheet_copy]
    set path [file join $dir cace negres.yaml]
    write_file $path [string map {"        minimum:\n          value: 200\n" ""} [riot::read_file $path]]
    riot::cace::check $path $limits $config
} -returnCodes error -result {datasheet parameter rin: the minimum of rin is missing, unlike the specification}

test check-second-row {a limit of a parameter's second row is checked too} -body {
    set dir [sheet_copy]
    set path [file join $dir cace decision.yaml]
    write_file $path [string map {"value: 50" "value: 60"} [riot::read_file $path]]
    riot::cace::check $path $limits $config
} -returnCodes error -result {datasheet parameter ripple: maximum 60 of threshold disagrees with the specification's 50}

test check-iterations {a row under mismatch needs iterations 1..30, collated} -body {
    set dir [sheet_copy]
    set path [file join $dir cace decision.yaml]
    set text [riot::read_file $path]
    write_file $path [string map {", 29, 30\]" ", 29\]"} $text]
    set one [catch {riot::cace::check $path $limits $config} a]
    write_file $path [string map {"        collate: iterations\n" ""} $text]
    set two [catch {riot::cace::check $path $limits $config} b]
    list $one [string match {*row offset needs iterations 1..30 collated*} $a] $two [string match {*collated by ''} $b]
} -result {1 1 1 1}

test check-corner {an unknown corner name fails} -body {
    set dir [sheet_copy]
    set path [file join $dir cace negres.yaml]
    write_file $path [string map {"enumerate: \[tt, ss_hot, ff_cold\]" "enumerate: \[tt, warm, ff_cold\]"} [riot::read_file $path]]
    riot::cace::check $path $limits $config
} -returnCodes error -match glob -result {datasheet parameter rin: unknown corner 'warm'*}

test check-garbled {a datasheet that is not YAML fails} -body {
    set dir [sheet_copy]
    set path [file join $dir cace negres.yaml]
    write_file $path "name: negres\n  pins: \[oops\n"
    riot::cace::check $path $limits $config
} -returnCodes error -match glob -result {garbled datasheet *}

# the datasheet from a run

proc fake_run {dir rin still} {
    set run [file join $dir build cace runs negres RUN_2026-12-22_00-00-00]
    set row "| %s | ngspice | %s | x | x | x | x | x | x | %s |\n"
    write_file [file join $run summary.md] "\n# CACE Summary for negres\n\n| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |\n| :--- | :--- | :--- | ---: | ---: | ---: | ---: | ---: | ---: | :---: |\n[format $row rin rin $rin][format $row still still $still]"
    write_file [file join $run parameters rin simulation_summary.csv] "run,corner,vdd,vdiff,rin\nrun_0,tt,3.3,2.0,2.31e+05\nrun_1,ss_hot,3.3,2.0,2.90e+05\nrun_2,tt,3.0,0.02,2.50e+05\n"
    write_file [file join $run parameters still simulation_summary.csv] "run,corner,still\nrun_0,tt,0.25\nrun_1,ss_hot,0.24\n"
    return [file join $dir build cace runs negres]
}

set negres_left [lindex [riot::cace::parameters $limits $config negres] 1]

test datasheet-pass {a passing run gives each row by corner and no miss} -body {
    set dir [sheet_copy]
    fake_run $dir "Pass ✅" "Pass ✅"
    lassign [riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config "" $negres_left] text misses
    list [regexp {\| rin \| tt \| 231 \| 240.5 \| 250 \| at least 200, at most 320 \| kOhm \| pass \|} $text] $misses
} -result {1 {}}

test datasheet-fail-pending {a failing row is a miss unless the pending list holds it} -body {
    set dir [sheet_copy]
    fake_run $dir "Pass ✅" "Fail ❌"
    set one [lindex [riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config "tuner:spec:boost  not built\n" $negres_left] 1]
    set two [lindex [riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config "tuner:spec:*  not built\n" $negres_left] 1]
    list $one $two
} -result {still {}}

test datasheet-status {an unknown status in CACE's summary fails} -body {
    set dir [sheet_copy]
    fake_run $dir "Error" "Pass ✅"
    riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config "" $negres_left
} -returnCodes error -match glob -result {unknown status 'Error'*}

test datasheet-no-run {no CACE run fails} -body {
    set dir [sheet_copy]
    riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config "" $negres_left
} -returnCodes error -match glob -result {no CACE run in *}

test datasheet-garbled-value {a garbled figure in CACE's simulation summary fails} -body {
    set dir [sheet_copy]
    set runs [fake_run $dir "Pass ✅" "Pass ✅"]
    set csv [file join [lindex [glob -directory $runs RUN_*] 0] parameters still simulation_summary.csv]
    write_file $csv "run,corner,still\nrun_0,tt,oops\n"
    riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config "" $negres_left
} -returnCodes error -match glob -result {garbled still in *}

test datasheet-row-not-held {a row of the cell that is neither in the datasheet nor left out with a reason fails} -body {
    set dir [sheet_copy]
    fake_run $dir "Pass ✅" "Pass ✅"
    riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config "" {rin_sigma x}
} -returnCodes error -match glob -result {row powerup of negres is neither in *negres.yaml nor left out with a reason}

# decision's run: the Monte Carlo of offset and mem_offset, one folder a sample with its
# iteration and the data file in volts; the other parameters skipped or run as given
proc mc_run {dir offsets memories {statuses {}}} {
    set run [file join $dir build cace runs decision RUN_2026-12-24_00-00-00]
    set row "| %s | ngspice | %s | x | x | x | x | x | x | %s |\n"
    set status [dict merge {ripple "Skip 🟧" threshold "Skip 🟧" offset "Pass ✅" mem_offset "Pass ✅" peakmem "Pass ✅"} $statuses]
    set text "\n# CACE Summary for decision\n\n| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |\n| :--- | :--- | :--- | ---: | ---: | ---: | ---: | ---: | ---: | :---: |\n"
    foreach {parameter result} {ripple ripple ripple threshold offset offset offset mem_offset peakmem peakmem} {
        append text [format $row $parameter $result [dict get $status $result]]
    }
    write_file [file join $run summary.md] $text
    write_file [file join $run parameters peakmem simulation_summary.csv] "run,corner,peakmem\nrun_0,tt,0.000\nrun_1,ss_hot,0.000\nrun_2,ff_cold,0.000\n"
    set k 0
    foreach offset $offsets memory $memories {
        set sample [file join $run parameters offset run_0 run_$k]
        incr k
        write_file [file join $sample conditions.yaml] "DUT_name: decision\niterations: $k\nN: 0\n"
        write_file [file join $sample decision_offset_0.data] "[expr {$offset * 1e-3}] [expr {$memory * 1e-3}] \n"
    }
    return [file join $run parameters offset run_0]
}

# 30 values of mean 0 and sample sigma 1: 15 at -s and 15 at +s, s = sqrt(29/30)
proc unit_spread {mean sigma} {
    set s [expr {sqrt(29.0 / 30)}]
    set values {}
    for {set k 0} {$k < 15} {incr k} {
        lappend values [expr {$mean - $sigma * $s}] [expr {$mean + $sigma * $s}]
    }
    return $values
}

proc mc_sheet {offsets memories {only {offset peakmem}} {pending ""}} {
    global limits config
    set dir [sheet_copy]
    mc_run $dir $offsets $memories
    return [riot::cace::datasheet [file join $dir cace decision.yaml] $limits $config $pending {} $only]
}

test mc-statistic {mean, sigma (n - 1) and mean +- 3 sigma of the samples, beside the least and greatest} -body {
    lassign [mc_sheet [unit_spread 4.0 3.0] [unit_spread -1.0 2.0]] text misses run figures statistics
    list [format "%.4f %.4f" {*}[dict get $statistics offset]] [format "%.4f %.4f" {*}[dict get $statistics mem_offset]] $misses \
        [regexp {\| offset \| 30 \| 4.000 \| 3.000 \| -5.000 \| 13.000 \| 1.050 \| 6.950 \| at least -30, at most 30 \| mV \| met \| pass \|} $text] \
        [string match "*Not run in this run: parameter ripple (rows ripple, threshold)*" $text]
} -result {{4.0000 3.0000} {-1.0000 2.0000} {} 1 1}

test mc-just-past {mean + 3 sigma just past 30 mV and mean - 3 sigma just past -10 mV are misses; just inside is met} -body {
    set past [lindex [mc_sheet [unit_spread 0.03 10.0] [unit_spread 0.0 1.0]] 1]
    set low [lindex [mc_sheet [unit_spread 0.0 1.0] [unit_spread -0.03 3.3334]] 1]
    set inside [lindex [mc_sheet [unit_spread -0.03 9.99] [unit_spread 0.0 3.33]] 1]
    set pending [lindex [mc_sheet [unit_spread 0.03 10.0] [unit_spread 0.0 1.0] {offset peakmem} "tuner:spec:offset  x\n"] 1]
    list $past $low $inside $pending
} -result {offset mem_offset {} {}}

test mc-greatest-first-and-last {the greatest |value| first or last gives the same statistic, least and greatest} -body {
    set values [unit_spread 2.0 1.0]
    set first [concat -60.0 [lrange $values 1 end]]
    set last [concat [lrange $values 1 end] -60.0]
    set a [lindex [mc_sheet $first [unit_spread 0 1]] 4]
    set b [lindex [mc_sheet $last [unit_spread 0 1]] 4]
    set ta [lindex [mc_sheet $first [unit_spread 0 1]] 0]
    set tb [lindex [mc_sheet $last [unit_spread 0 1]] 0]
    list [expr {[format %.9f [lindex [dict get $a offset] 1]] eq [format %.9f [lindex [dict get $b offset] 1]]}] \
        [regexp {\| -60.000 \| 2.983 \|} $ta] [regexp {\| -60.000 \| 2.983 \|} $tb] \
        [lindex [mc_sheet $first [unit_spread 0 1]] 1]
} -result {1 1 1 offset}

test mc-missing-iteration {a sample folder gone, 29 samples, fails and names the iteration} -body {
    set dir [sheet_copy]
    set folder [mc_run $dir [unit_spread 0 1] [unit_spread 0 1]]
    file delete -force [file join $folder run_6]
    riot::cace::datasheet [file join $dir cace decision.yaml] $limits $config "" {} {offset peakmem}
} -returnCodes error -match glob -result {missing iteration 7 in *: 29 samples, expected 30}

test mc-fewer {29 samples whatever their numbers fail} -body {
    mc_sheet [lrange [unit_spread 0 1] 0 28] [lrange [unit_spread 0 1] 0 28]
} -returnCodes error -match glob -result {missing iteration 30 in *}

test mc-twice {an iteration twice fails} -body {
    set dir [sheet_copy]
    set folder [mc_run $dir [unit_spread 0 1] [unit_spread 0 1]]
    write_file [file join $folder run_4 conditions.yaml] "iterations: 3\n"
    riot::cace::datasheet [file join $dir cace decision.yaml] $limits $config "" {} {offset peakmem}
} -returnCodes error -match glob -result {iteration 3 twice, again in *}

test mc-garbled {a garbled value, a value missing from a line and a line without its iteration fail} -body {
    set results {}
    foreach {file text} {decision_offset_0.data "0.001 nan?\n" decision_offset_0.data "0.001\n" conditions.yaml "N: 0\n"} {
        set dir [sheet_copy]
        set folder [mc_run $dir [unit_spread 0 1] [unit_spread 0 1]]
        write_file [file join $folder run_11 $file] $text
        catch {riot::cace::datasheet [file join $dir cace decision.yaml] $limits $config "" {} {offset peakmem}} message
        lappend results [lindex $message 0][lindex $message 1]
    }
    set results
} -result {garbledvalue garbleddata noiteration}

test mc-empty {an empty sample folder, and a parameter folder without samples, fail} -body {
    set dir [sheet_copy]
    set folder [mc_run $dir [unit_spread 0 1] [unit_spread 0 1]]
    foreach file [glob -directory [file join $folder run_0] *] {
        file delete $file
    }
    set one [catch {riot::cace::datasheet [file join $dir cace decision.yaml] $limits $config "" {} {offset peakmem}} a]
    set dir [sheet_copy]
    set folder [mc_run $dir {} {}]
    file mkdir $folder
    set two [catch {riot::cace::datasheet [file join $dir cace decision.yaml] $limits $config "" {} {offset peakmem}} b]
    list $one [string match {no conditions.yaml in *run_0} $a] $two [string match {no sample in *} $b]
} -result {1 1 1 1}

test mc-skipped {a parameter asked for but skipped by CACE fails; one not asked for is listed as not run} -body {
    set dir [sheet_copy]
    mc_run $dir [unit_spread 0 1] [unit_spread 0 1] {peakmem "Skip 🟧"}
    set one [catch {riot::cace::datasheet [file join $dir cace decision.yaml] $limits $config "" {} {offset peakmem}} a]
    set two [catch {riot::cace::datasheet [file join $dir cace decision.yaml] $limits $config "" {} {offset}} b]
    list $one $a $two [string match "*Not run in this run: parameter peakmem*" [lindex $b 0]]
} -returnCodes ok -match glob -result {1 {CACE skipped row peakmem in *, which it was asked to run} 0 1}

test mc-unknown-parameter {asking for a parameter the datasheet lacks fails} -body {
    mc_sheet [unit_spread 0 1] [unit_spread 0 1] {offset nothing}
} -returnCodes error -match glob -result {no parameter nothing in *}

test statistics-few {mean and sigma (n - 1) of two values, in either order; one value fails} -body {
    list [riot::statistics {1.0 3.0}] [riot::statistics {3.0 1.0}] [catch {riot::statistics {2.0}} message] $message
} -result {{2.0 1.4142135623730951} {2.0 1.4142135623730951} 1 {1 samples, too few for a spread}}

# the Monte Carlo against signoff's

test same-statistic {equal or one search step apart agree; a factor of 2 or a swapped sign in either figure does not} -body {
    set signoff {4.433 3.269}
    list [riot::cace::same_statistic {4.433 3.269} $signoff 1.0] [llength [riot::cace::same_statistic {5.4 2.3} $signoff 1.0]] \
        [llength [riot::cace::same_statistic {5.44 3.269} $signoff 1.0]] \
        [llength [riot::cace::same_statistic {8.866 3.269} $signoff 1.0]] [llength [riot::cace::same_statistic {4.433 6.538} $signoff 1.0]] \
        [llength [riot::cace::same_statistic {4.433 3.269} {8.866 3.269} 1.0]] [llength [riot::cace::same_statistic {4.433 3.269} {4.433 6.538} 1.0]] \
        [llength [riot::cace::same_statistic {-4.433 3.269} $signoff 1.0]] [llength [riot::cace::same_statistic {4.433 3.269} {-4.433 3.269} 1.0]] \
        [llength [riot::cace::same_statistic {2.2165 1.6345} $signoff 1.0]]
} -result {{} 0 1 1 1 1 1 1 1 2}

test same-statistic-percent {above 50 mV the 2 % rules, not the search step} -body {
    list [llength [riot::cace::same_statistic {101.9 3.0} {100.0 3.0} 1.0]] [llength [riot::cace::same_statistic {102.1 3.0} {100.0 3.0} 1.0]]
} -result {0 1}

test signoff-statistic {mean and sigma from signoff's two figures of the row, in either order; a missing or garbled row fails} -body {
    set dir [scratch]
    set path [file join $dir values.csv]
    write_file $path "row,where,value,unit,netlist\noffset,\"tt, 3sigma of 30 samples\",14.24,mV,layout\noffset,\"tt, 3sigma of 30 samples\",-5.36,mV,layout\nrin,tt,240.0,kOhm,layout\n"
    set one [format "%.3f %.3f" {*}[riot::cace::signoff_statistic $path offset]]
    set two [catch {riot::cace::signoff_statistic $path mem_offset} b]
    write_file $path "row,where,value,unit,netlist\noffset,\"tt, 3sigma of 30 samples\",14.24,mV,layout\noffset,\"tt, 3sigma of 30 samples\",oops,mV,layout\n"
    set three [catch {riot::cace::signoff_statistic $path offset} c]
    set four [catch {riot::cace::signoff_statistic [file join $dir none.csv] offset} d]
    list $one $two $b $three [string match {garbled row offset*} $c] $four
} -result {{4.440 3.267} 1 {*has 0 figures of row mem_offset, expected mean - 3 sigma and mean + 3 sigma} 1 1 1} -match glob

test same-layout {signoff's report must name the layout with its hash} -body {
    set dir [scratch]
    set gds [file join $dir cell.gds]
    write_file $gds "layout"
    set report [file join $dir report.json]
    write_file $report "{\"inputs\": {\"$gds\": \"[sha2::sha256 -hex -filename $gds]\"}}"
    set one [catch {riot::cace::same_layout $report $gds}]
    write_file $gds "another layout"
    set two [catch {riot::cace::same_layout $report $gds} b]
    write_file $report "{\"inputs\": {}}"
    set three [catch {riot::cace::same_layout $report $gds} c]
    write_file $report "\{\"inputs\": "
    set four [catch {riot::cace::same_layout $report $gds} d]
    list $one $two [string match {*was on another*} $b] $three [string match {*names no input*} $c] $four [string match {garbled*} $d]
} -result {0 1 1 1 1 1 1}

test pending-keys {a row is pending under its own key or a wildcard, not under another row's} -body {
    list [riot::cace::pending_for rin "tuner:spec:rin  x"] [riot::cace::pending_for rin_sigma "stretch:rin_sigma  x"] \
        [riot::cace::pending_for rin "tuner:spec:rin_sigma  x\ntuner:spec:boost y"] [riot::cace::pending_for still "tuner:spec:*  x"]
} -result {tuner:spec:rin stretch:rin_sigma {} tuner:spec:*}

test agree-factors {CACE and the bench agree within 2 %; a factor of 2 or 1000 either way does not} -body {
    list [riot::cace::agree 231.0 230.99 2.0] [riot::cace::agree 231.0 115.5 2.0] [riot::cace::agree 115.5 231.0 2.0] \
        [riot::cace::agree 231000.0 231.0 2.0] [riot::cace::agree 0.231 231.0 2.0] [riot::cace::agree 236.0 231.0 2.0]
} -result {1 0 0 0 0 0}

foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
