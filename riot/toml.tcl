# The part of TOML that signoff's configurations use: scalars, arrays, inline tables, tables
# and arrays of tables. Anything else is an error, never a silent skip.

namespace eval riot::toml {}

proc riot::toml::read {path} {
    set result [dict create]
    set table ""
    set number 0
    foreach line [split [riot::read_file $path] \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_]*)\]\]$} $line -> name]} {
            set table $name
            dict lappend result $name [dict create]
            continue
        }
        if {[regexp {^\[([A-Za-z_][A-Za-z0-9_.]*)\]$} $line -> name]} {
            set table "=$name"
            dict set result $name [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            riot::fail "$path line $number: unparsed line: $line"
        }
        lassign [value $text 0 "$path line $number"] value rest
        if {[string trim $rest] ne ""} {
            riot::fail "$path line $number: unparsed text after the value: $rest"
        }
        if {$table eq ""} {
            dict set result $key $value
        } elseif {[string index $table 0] eq "="} {
            set name [string range $table 1 end]
            if {[dict exists $result $name $key]} {
                riot::fail "$path line $number: $key given twice"
            }
            dict set result $name $key $value
        } else {
            set entries [dict get $result $table]
            set last [lindex $entries end]
            if {[dict exists $last $key]} {
                riot::fail "$path line $number: $key given twice"
            }
            dict set last $key $value
            dict set result $table [lreplace $entries end end $last]
        }
    }
    return $result
}

# A comment starts at a # outside a string.
proc riot::toml::strip_comment {line} {
    set inside 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set char [string index $line $i]
        if {$char eq "\""} {
            set inside [expr {!$inside}]
        } elseif {$char eq "#" && !$inside} {
            return [string range $line 0 $i-1]
        }
    }
    return $line
}

# One value from the front of $text: {value rest}.
proc riot::toml::value {text depth where} {
    set text [string trimleft $text]
    if {$depth > 8} {
        riot::fail "$where: values nested too deep"
    }
    if {[regexp {^"([^"\\]*)"(.*)$} $text -> string rest]} {
        return [list $string $rest]
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> number rest]} {
        return [list [string map {_ {}} $number] $rest]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        set rest [string range $text 1 end]
        while {1} {
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq "\]"} {
                return [list $items [string range $rest 1 end]]
            }
            lassign [value $rest [expr {$depth + 1}] $where] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string range $rest 1 end]
            } elseif {[string index $rest 0] ne "\]"} {
                riot::fail "$where: unparsed array near '$rest'"
            }
        }
    }
    if {[string index $text 0] eq "\{"} {
        set table [dict create]
        set rest [string range $text 1 end]
        while {1} {
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq "\}"} {
                return [list $table [string range $rest 1 end]]
            }
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $rest -> key rest]} {
                riot::fail "$where: unparsed inline table near '$rest'"
            }
            lassign [value $rest [expr {$depth + 1}] $where] item rest
            dict set table $key $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string range $rest 1 end]
            } elseif {[string index $rest 0] ne "\}"} {
                riot::fail "$where: unparsed inline table near '$rest'"
            }
        }
    }
    riot::fail "$where: unparsed value '$text'"
}
