# Helpers of every layout script in layout/: internal units, painting and the failure exit.

# internal units, 200 to the micron
proc u {microns} {
    return [expr {int(round($microns * 200))}]
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

proc fail {message} {
    puts stderr "layout/$::cell.tcl: $message"
    quit -noprompt
    exit 1
}
