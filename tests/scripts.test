# The scripts behind make crossings (run with a stand-in signoff), the mismatch study, CACE's copy of the layout, the holds' coupling table and the layout picture.
source [file join [file dirname [info script]] common.tcl]

proc crossings_with {config script} {
    global root
    set dir [scratch]
    file mkdir [file join $dir signoff] [file join $dir bin]
    set channel [open [file join $dir signoff crossing_corners.toml] w]
    puts -nonewline $channel $config
    close $channel
    set channel [open [file join $dir bin signoff] w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes [file join $dir bin signoff] -permissions 0755
    set code [catch {exec sh -c {cd "$1" && PATH="$1/bin:$PATH" bash "$2"} crossings $dir \
        [file join $root benches crossings.sh] 2>@1} output]
    return [list $code $output]
}

set two_corners "\[\[corner\]\]\nname = \"ss_cold\"\nprocess = \"ss\"\n\n\[\[corner\]\]\nname = \"ff_hot\"\nprocess = \"ff\"\n"

# two corners, each with the benches negres, still, powerup and peakmem
test crossings-met {rows met at every crossing pass and are listed by corner} -body {
    lassign [crossings_with $two_corners {echo "row rin, met: 250 kOhm"}] code output
    list $code [regexp -all {(ss_cold|ff_hot): row rin, met} $output]
} -result {0 8}

test crossings-missed {a row missed at one crossing fails} -body {
    lassign [crossings_with $two_corners {case "$*" in *ff_hot*) echo "row rin, missed: 190 kOhm";; *) echo "row rin, met: 250 kOhm";; esac}] code output
    list $code [string match "*ff_hot: row rin, missed*" $output]
} -result {1 1}

test crossings-sim-fails {a signoff sim that fails fails the crossings} -body {
    lassign [crossings_with $two_corners {echo "SIGNOFF ERROR"; exit 2}] code output
    list $code [string match "*signoff sim failed for negres at ss_cold*" $output]
} -result {1 1}

test crossings-no-corner {a configuration without corners fails} -body {
    lassign [crossings_with "include = \[\"signoff/tuner.toml\"\]\n" {echo "row rin, met"}] code output
    list $code [string match "*no corner*" $output]
} -result {1 1}

# the mismatch study's netlists

set argv0 tests
source [file join $root benches mismatch_study.tcl]

test study-netlist {instances outside the group lose their mismatch; the group and other lines keep theirs} -body {
    netlist_for "* title\n.subckt negres LA LB\nXM1_1 a b c d sg13_hv_pmos w=1u\nXMV_1 e f g h sg13_hv_pmos w=1u\n.ends" {^XM[12]_}
} -result "* title\n.subckt negres LA LB\nXM1_1 a b c d sg13_hv_pmos w=1u\nXMV_1 e f g h sg13_hv_pmos w=1u mm_ok=0\n.ends"

# ngspice's output of seed 23 with mismatch in MV alone, before the benches had rshunt
set stuck "Warning: singular matrix:  check node n.xdut.xrv_2.nr1#i2
Warning: Dynamic gmin stepping failed
Warning: True gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
rin_kohm            =  2.56186e+01"

test study-value {a converged sample gives its |Rin|} -body {
    sample_value "Note: Starting dynamic gmin stepping\nrin_kohm            =  2.31723e+02\n" run
} -result 2.31723e+02

test study-stuck {a sample whose operating point failed fails, though ngspice printed a value} -body {
    sample_value $stuck run
} -returnCodes error -result {no operating point in run/run.out (source stepping failed)}

test study-missing {a sample without rin_kohm fails} -body {
    sample_value "Total analysis time (seconds) = 2.65\n" run
} -returnCodes error -result {no rin_kohm in run/run.out}

test study-garbled {a garbled rin_kohm fails} -body {
    sample_value "rin_kohm            =  failed\n" run
} -returnCodes error -result {no rin_kohm in run/run.out}

test study-groups {every instance of negres falls in exactly one group of the study besides all} -body {
    set misses {}
    foreach line [split [riot::read_file [file join $root spice negres.spice]] \n] {
        if {![regexp {^X\S+} $line name]} {
            continue
        }
        set found [lmap {group pattern} [dict remove $groups all] {expr {[regexp $pattern $name] ? $group : [continue]}}]
        if {[llength $found] != 1} {
            lappend misses "$name: $found"
        }
    }
    set misses
} -result {}

# the copy of the layout that CACE reads keeps only the ports' texts

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
proc gds_with_texts {path texts} {
    set script "import klayout.db as db\nl = db.Layout()\nc = l.create_cell('top')\nm = l.layer(30, 25)\n"
    foreach text $texts {
        append script "c.shapes(m).insert(db.Text('$text', db.Trans(0, 0)))\n"
    }
    append script "l.write('$path')\n"
    exec $::python -c $script
}
proc gds_texts {path} {
    exec $::python -c "import klayout.db as db\nl = db.Layout()\nl.read('$path')\nt = l.top_cell()\nprint(' '.join(sorted(s.text.string for i in l.layer_indexes() for s in t.shapes(i).each() if s.is_text())))"
}

test gds-ports-keep {only the ports' texts stay} -body {
    set dir [scratch]
    gds_with_texts [file join $dir in.gds] {LA NB VDD}
    exec $python [file join $root layout gds_ports.py] [file join $dir in.gds] [file join $dir out.gds] LA VDD
    gds_texts [file join $dir out.gds]
} -result {LA VDD}

test gds-ports-missing {a port without its text fails and names it} -body {
    set dir [scratch]
    gds_with_texts [file join $dir in.gds] {LA NB}
    exec $python [file join $root layout gds_ports.py] [file join $dir in.gds] [file join $dir out.gds] LA VDD
} -returnCodes error -match glob -result {*no text for VDD in*}

test gds-ports-no-file {a missing layout fails} -body {
    set dir [scratch]
    exec $python [file join $root layout gds_ports.py] [file join $dir none.gds] [file join $dir out.gds] LA
} -returnCodes error -match glob -result {*Unable to open file*}

# the holds' coupling table from an extracted netlist

set coupling_cases [file join $root tests cases coupling]
proc coupling {name args} {
    global root coupling_cases
    exec tclsh [file join $root benches hold_coupling.tcl] [file join $coupling_cases $name] {*}$args
}

test coupling-b-ahead {B takes more than A: the difference is negative, and the largest |difference| leads} -body {
    coupling unequal.spice
} -result {| net | HA (fF) | HB (fF) | HS (fF) | HR (fF) | HA - HB (fF) |
| --- | --- | --- | --- | --- | --- |
| decb | 0.00 | 2.60 | 0.00 | 0.00 | -2.60 |
| mop | 2.50 | 0.50 | 0.00 | 0.00 | +2.00 |
| CLEAR | 0.00 | 0.00 | 0.30 | 0.00 | +0.00 |
| gs | 0.00 | 0.00 | 0.20 | 0.00 | +0.00 |
| VSS | 4.00 | 4.00 | 0.00 | 1.00 | +0.00 |
| total | 6.50 | 7.10 | 0.50 | 1.00 | -0.60 |}

test coupling-a-ahead {the same couplings with A and B swapped change only the signs} -body {
    coupling swapped.spice
} -result {| net | HA (fF) | HB (fF) | HS (fF) | HR (fF) | HA - HB (fF) |
| --- | --- | --- | --- | --- | --- |
| decb | 2.60 | 0.00 | 0.00 | 0.00 | +2.60 |
| mop | 0.50 | 2.50 | 0.00 | 0.00 | -2.00 |
| CLEAR | 0.00 | 0.00 | 0.30 | 0.00 | +0.00 |
| gs | 0.00 | 0.00 | 0.20 | 0.00 | +0.00 |
| VSS | 4.00 | 4.00 | 0.00 | 1.00 | +0.00 |
| total | 7.10 | 6.50 | 0.50 | 1.00 | +0.60 |}

test coupling-holds {the first two nets of --holds are the pair, in any case} -body {
    lrange [split [coupling unequal.spice --holds hb,HA] \n] 0 2
} -result {{| net | hb (fF) | HA (fF) | hb - HA (fF) |} {| --- | --- | --- | --- |} {| decb | 2.60 | 0.00 | +2.60 |}}

test coupling-suffixes {f, p, a and a plain exponent give the same 1.5 fF} -body {
    lindex [split [coupling suffixes.spice] \n] 2
} -result {| x | 1.50 | 1.50 | 1.50 | 1.50 | +0.00 |}

test coupling-no-file {a missing netlist fails} -body {
    coupling none.spice
} -returnCodes error -match glob -result {hold_coupling: no netlist */none.spice}

test coupling-garbled {a C line without its value fails} -body {
    coupling garbled.spice
} -returnCodes error -match glob -result {hold_coupling: cannot parse line 10 of */garbled.spice: C3 mop hb}

test coupling-not-number {a value with a decimal comma fails} -body {
    coupling not_number.spice
} -returnCodes error -match glob -result {hold_coupling: value '0,5f' is not a number (line 10 of */not_number.spice)}

test coupling-no-hb {a netlist without HB fails} -body {
    coupling no_hb.spice
} -returnCodes error -match glob -result {hold_coupling: hold HB does not occur in any C line of */no_hb.spice}

# the layout drawn as a PNG

proc gds_with_box {path} {
    exec $::python -c "import klayout.db as db\nl = db.Layout()\nc = l.create_cell('top')\nc.shapes(l.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))\nl.write('$path')"
}
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    binary scan $header a8x8II signature width height
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        error "no PNG signature in $path"
    }
    return [list $width $height]
}

test picture-png {a square cell gives a square PNG, 1200 pixels wide unless told} -body {
    set dir [scratch]
    gds_with_box [file join $dir box.gds]
    exec $python [file join $root layout picture.py] [file join $dir box.gds] [file join $dir wide.png]
    exec $python [file join $root layout picture.py] [file join $dir box.gds] [file join $dir small.png] 200
    list [png_size [file join $dir wide.png]] [png_size [file join $dir small.png]]
} -result {{1200 1200} {200 200}}

test picture-under-metal5 {the view under Metal5 is drawn too, and an unknown option fails} -body {
    set dir [scratch]
    exec $python -c "import klayout.db as db\nl = db.Layout()\nl.dbu = 0.001\nc = l.create_cell('top')\nc.shapes(l.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))\nc.shapes(l.layer(67, 0)).insert(db.Box(0, 0, 1000, 1000))\nl.write('[file join $dir box.gds]')"
    exec $python [file join $root layout picture.py] [file join $dir box.gds] [file join $dir under.png] 100 --under-metal5
    list [file size [file join $dir under.png]] [catch {exec $python [file join $root layout picture.py] [file join $dir box.gds] [file join $dir x.png] --metal9} message] $message
} -match glob -result {[1-9]* 1 {picture.py: width must be*}}

test picture-no-file {a missing layout fails} -body {
    set dir [scratch]
    exec $python [file join $root layout picture.py] [file join $dir none.gds] [file join $dir none.png]
} -returnCodes error -match glob -result {picture.py: no file */none.gds}

test picture-empty {an empty top cell fails} -body {
    set dir [scratch]
    exec $python -c "import klayout.db as db\nl = db.Layout()\nl.create_cell('top')\nl.write('[file join $dir empty.gds]')"
    exec $python [file join $root layout picture.py] [file join $dir empty.gds] [file join $dir empty.png]
} -returnCodes error -match glob -result {picture.py: top cell top of */empty.gds is empty}

foreach dir $scratches {
    file delete -force $dir
}
cleanupTests
file delete -force [::tcltest::temporaryDirectory]
