# Shared set-up of the test files: Riot's sources and a scratch folder.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util toml tables lookup negres mismatch decision controller sequence size schematic drawing write report predict cace} {
    source [file join $root riot $part.tcl]
}
set slice [file join $root tests cases tables]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

set scratches {}
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
file mkdir [file join $temporary riot-tests-[pid]]
::tcltest::configure -tmpdir [file join $temporary riot-tests-[pid]]
proc scratch {} {
    global scratches
    set dir [file join [::tcltest::temporaryDirectory] riot-[pid]-[clock clicks]]
    file mkdir $dir
    lappend scratches $dir
    return $dir
}

# riot on the command line: {exit-code output}
proc riot_run {args} {
    global root
    set code [catch {exec tclsh [file join $root riot riot] {*}$args 2>@1} output]
    return [list $code $output]
}

# Riot's sizes of negres and decision from the committed slice, made once a test file: sizing
# runs ngspice to set Q0 and the centre, which takes some seconds.
proc slice_sizes {} {
    global root slice slice_sizes_made
    # tests/all.tcl sizes once for every test file
    if {![info exists slice_sizes_made] && [info exists ::env(RIOT_SLICE_SIZES)]} {
        set slice_sizes_made [riot::report::read_sizes $::env(RIOT_SLICE_SIZES)]
    }
    if {![info exists slice_sizes_made]} {
        set spec [riot::size::read_spec [file join $root specs tuner.tcl]]
        set slice_sizes_made [riot::size::negres $spec $slice]
        set kitdir [riot::kit_dir [dict get $spec kit]]
        dict set slice_sizes_made decision [riot::decision::size $spec $slice [riot::mismatch::pelgrom $kitdir] $kitdir]
    }
    return $slice_sizes_made
}

# The same sizes as a file, for Riot's command line.
proc slice_sizes_file {} {
    global slice_sizes_path
    if {![info exists slice_sizes_path] || ![file exists $slice_sizes_path]} {
        set slice_sizes_path [file join [scratch] sizes.tcl]
        riot::write_files [dict create $slice_sizes_path [riot::write::sizes_file [slice_sizes]]]
    }
    return $slice_sizes_path
}
