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

# Magic's DRC count and the cell's size for the Makefile's log, then the .mag and the GDS.
proc finish_cell {} {
    global cell
    select top cell
    drc catchup
    puts "$cell: magic drc count [drc list count total]"
    # select bbox gives the cell's bounding box in microns
    lassign [select bbox] x1 y1 x2 y2
    puts [format "$cell: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]
    save $cell
    gds write $cell.gds
}
