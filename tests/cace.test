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

test template-no-figure {a bench that does not measure the row's figure fails} -body {
    riot::cace::template "* a bench\n.tran 80n 32u 0\n.meas tran other max v(a)\n.end\n" {name rin result rin_kohm unit kOhm}
} -returnCodes error -result {the bench of row rin measures no rin_kohm}

test rows-left-out {rows under mismatch and rows whose bench probes inside the cell stay out of CACE} -body {
    set spec_limits [riot::toml::read [file join $root signoff tuner.limits.toml]]
    set spec_config [riot::toml::read [file join $root signoff tuner.toml]]
    lassign [riot::cace::rows $spec_limits $spec_config negres] rows left
    list [lmap row $rows {dict get $row name}] [dict keys $left]
} -result {{rin still} {rin_sigma powerup}}

test rows-no-deck {a row whose bench deck is missing fails} -body {
    riot::cace::rows {spec {{name still figure still.ring_ratio max 1 cell negres}}} \
        {bench {{name still deck benches/missing.sp}} spec {}} negres
} -returnCodes error -result {row still: no bench deck benches/missing.sp}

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
} -returnCodes error -result {datasheet parameter rin: maximum 330 disagrees with the specification's 320}

test check-limit-missing {a limit that the datasheet drops fails} -body {
    set dir [sheet_copy]
    set path [file join $dir cace negres.yaml]
    write_file $path [string map {"        minimum:\n          value: 200\n" ""} [riot::read_file $path]]
    riot::cace::check $path $limits $config
} -returnCodes error -result {datasheet parameter rin: its minimum is missing, unlike the specification}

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
    set run [file join $dir build cace runs RUN_2026-12-22_00-00-00]
    set row "| %s | ngspice | %s | x | x | x | x | x | x | %s |\n"
    write_file [file join $run summary.md] "\n# CACE Summary for negres\n\n| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |\n| :--- | :--- | :--- | ---: | ---: | ---: | ---: | ---: | ---: | :---: |\n[format $row rin rin $rin][format $row still still $still]"
    write_file [file join $run parameters rin simulation_summary.csv] "run,corner,vdd,vdiff,rin\nrun_0,tt,3.3,2.0,2.31e+05\nrun_1,ss_hot,3.3,2.0,2.90e+05\nrun_2,tt,3.0,0.02,2.50e+05\n"
    write_file [file join $run parameters still simulation_summary.csv] "run,corner,still\nrun_0,tt,0.25\nrun_1,ss_hot,0.24\n"
    return [file join $dir build cace runs]
}

test datasheet-pass {a passing run gives each row by corner and no miss} -body {
    set dir [sheet_copy]
    lassign [riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config [fake_run $dir "Pass ✅" "Pass ✅"] "" {}] text misses
    list [regexp {\| rin \| tt \| 231 \| 240.5 \| 250 \| at least 200, at most 320 \| kOhm \| pass \|} $text] $misses
} -result {1 {}}

test datasheet-fail-pending {a failing row is a miss unless the pending list holds it} -body {
    set dir [sheet_copy]
    set runs [fake_run $dir "Pass ✅" "Fail ❌"]
    set one [lindex [riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config $runs "tuner:spec:boost  not built\n" {}] 1]
    set two [lindex [riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config $runs "tuner:spec:*  not built\n" {}] 1]
    list $one $two
} -result {still {}}

test datasheet-status {an unknown status in CACE's summary fails} -body {
    set dir [sheet_copy]
    riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config [fake_run $dir "Error" "Pass ✅"] "" {}
} -returnCodes error -match glob -result {unknown status 'Error'*}

test datasheet-no-run {no CACE run fails} -body {
    set dir [sheet_copy]
    riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config [file join $dir build cace runs] "" {}
} -returnCodes error -match glob -result {no CACE run in *}

test datasheet-garbled-value {a garbled figure in CACE's simulation summary fails} -body {
    set dir [sheet_copy]
    set runs [fake_run $dir "Pass ✅" "Pass ✅"]
    set csv [file join [lindex [glob -directory $runs RUN_*] 0] parameters still simulation_summary.csv]
    write_file $csv "run,corner,still\nrun_0,tt,oops\n"
    riot::cace::datasheet [file join $dir cace negres.yaml] $limits $config $runs "" {}
} -returnCodes error -match glob -result {garbled still in *}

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
