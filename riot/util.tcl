# Errors, files and the kit

namespace eval riot {
    variable kits {ihp-sg13g2}
}

# Every failure goes through here, so the command line can print it and exit 1.
proc riot::fail {message} {
    return -code error -errorcode RIOT $message
}

proc riot::kit_dir {kit} {
    variable kits
    if {$kit ni $kits} {
        fail "unknown kit '$kit' (Riot knows: [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set dir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $dir libs.tech ngspice models]]} {
        fail "kit '$kit' has no ngspice models under $dir"
    }
    return $dir
}

proc riot::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Files are written beside their target and renamed, so a failure leaves no half-written file.
proc riot::write_files {files} {
    set staged {}
    try {
        dict for {path text} $files {
            file mkdir [file dirname $path]
            set temporary $path.riot-tmp
            set channel [open $temporary w]
            puts -nonewline $channel $text
            close $channel
            lappend staged $temporary $path
        }
    } on error {message} {
        foreach {temporary path} $staged {
            file delete -force $temporary
        }
        fail "cannot write output: $message"
    }
    foreach {temporary path} $staged {
        file rename -force $temporary $path
    }
}

# A Tcl file that sets one variable, read in a safe interpreter; the dict must have the keys.
proc riot::read_dict {path variable what keys} {
    set text [read_file $path]
    set child [interp create -safe]
    try {
        $child eval $text
        set value [$child eval [list set $variable]]
    } on error {message} {
        fail "garbled $what $path: $message"
    } finally {
        interp delete $child
    }
    foreach key $keys {
        if {[catch {dict exists $value $key} present] || !$present} {
            fail "$what $path has no '$key'"
        }
    }
    return $value
}

# A run folder with the kit's .spiceinit, held to one ngspice thread, and its deck.
proc riot::prepare_run {kitdir folder deck} {
    file mkdir $folder
    set spiceinit [file join $kitdir libs.tech ngspice .spiceinit]
    file copy -force $spiceinit [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    write_files [dict create [file join $folder deck.sp] $deck]
}

# One run folder a deck, one ngspice thread a run, at most $jobs runs at a time.
proc riot::run_all {kit runs jobs} {
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1
    variable pending $runs
    variable running 0
    variable failures {}
    variable done 0
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set folder [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set command [list sh -c {cd "$1" && exec ngspice -b deck.sp > run.out 2>&1} riot $folder]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list riot::finished $channel $folder]
            incr running
        }
        vwait riot::done
    }
    return $failures
}

proc riot::finished {channel folder} {
    variable running
    variable failures
    variable done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $folder
    }
    incr running -1
    incr done
}

proc riot::number {value what} {
    if {![string is double -strict $value]} {
        fail "$what is not a number: '$value'"
    }
    return $value
}

# SPICE-style engineering value, e.g. 1.04e-4 -> 104u
proc riot::eng {value} {
    if {$value == 0} {
        return 0
    }
    foreach {scale suffix} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 {} 1e3 k 1e6 Meg} {
        set scaled [expr {$value / $scale}]
        if {abs($scaled) < 1000} {
            return [format %g $scaled]$suffix
        }
    }
    return [format %g $value]
}

# Mean and sample standard deviation (n - 1) of a list of two or more numbers.
proc riot::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count samples, too few for a spread"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}
