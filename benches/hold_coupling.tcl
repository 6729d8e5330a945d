#!/usr/bin/env tclsh
# Wiring capacitance into the hold nets from an extracted netlist's C lines, which leave out the devices' own capacitance.

proc fail {message} {
    puts stderr "hold_coupling: $message"
    exit 1
}

# A SPICE value such as 1.2f or 3.4e-16, in farads
proc farads {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        fail "value '$text' is not a number ($where)"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# Arguments
set usage "usage: hold_coupling.tcl EXTRACTED.spice ?--holds HA,HB,HS,HR?"
set holds {HA HB HS HR}
if {[llength $argv] == 3 && [lindex $argv 1] eq "--holds"} {
    set holds [split [lindex $argv 2] ,]
} elseif {[llength $argv] != 1} {
    fail $usage
}
set path [lindex $argv 0]
set keys [lmap hold $holds {string tolower $hold}]
if {[llength $keys] < 2 || "" in $keys || [llength [lsort -unique $keys]] != [llength $keys]} {
    fail "--holds needs two or more distinct nets, the first two being the pair to compare: '[join $holds ,]'"
}
if {![file isfile $path] || ![file readable $path]} {
    fail "no netlist $path"
}

# C lines touching a hold
set channel [open $path r]
set text [read $channel]
close $channel
set names [dict create]
set coupling [dict create]
set touched [dict create]
set number 0
foreach line [split $text \n] {
    incr number
    if {![regexp -nocase {^c} $line]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4} {
        fail "cannot parse line $number of $path: $line"
    }
    lassign $fields name first second value
    set farads [farads $value "line $number of $path"]
    foreach {net other} [list $first $second $second $first] {
        set hold [string tolower $other]
        if {$hold ni $keys} {
            continue
        }
        set net_key [string tolower $net]
        if {![dict exists $names $net_key]} {
            dict set names $net_key $net
        }
        dict set touched $hold 1
        set sum [expr {[dict exists $coupling $net_key $hold] ? [dict get $coupling $net_key $hold] : 0.0}]
        dict set coupling $net_key $hold [expr {$sum + $farads}]
    }
}
foreach hold $holds key $keys {
    if {![dict exists $touched $key]} {
        fail "hold $hold does not occur in any C line of $path"
    }
}

# Rows in fF, the largest |difference| of the pair first
set rows {}
foreach net_key [dict keys $coupling] {
    set values [lmap key $keys {
        expr {[dict exists $coupling $net_key $key] ? [dict get $coupling $net_key $key] * 1e15 : 0.0}
    }]
    set difference [expr {[lindex $values 0] - [lindex $values 1]}]
    lappend rows [list [dict get $names $net_key] $values $difference [expr {abs($difference)}]]
}
set rows [lsort -real -decreasing -index 3 [lsort -dictionary -index 0 $rows]]

# Table
lassign $holds first second
set header "| net | [join [lmap hold $holds {string cat $hold " (fF)"}] { | }] | $first - $second (fF) |"
puts $header
puts "|[string repeat { --- |} [expr {[llength $holds] + 2}]]"
set totals [lrepeat [llength $holds] 0.0]
foreach row $rows {
    lassign $row name values difference
    puts "| $name | [join [lmap value $values {format %.2f $value}] { | }] | [format %+.2f $difference] |"
    set totals [lmap total $totals value $values {expr {$total + $value}}]
}
set difference [expr {[lindex $totals 0] - [lindex $totals 1]}]
puts "| total | [join [lmap total $totals {format %.2f $total}] { | }] | [format %+.2f $difference] |"
