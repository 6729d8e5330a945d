# Shared set-up of the test files: Riot's sources and a scratch folder.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util toml tables lookup negres mismatch size schematic write report predict cace} {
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
