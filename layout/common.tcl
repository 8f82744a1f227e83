# ----------------------------------------------------------------------------
# common.tcl
# Painting and placing helpers for the layout scripts
# ----------------------------------------------------------------------------

# All coordinates are in um, as the kit's magicrc sets.

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a cell so that its own origin lands on (x, y).
proc place {cell instance x y {orient 0}} {
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    switch -- $orient {
        0       { set dx $llx; set dy $lly }
        90      { set dx $lly; set dy [expr {-$urx}] }
        270     { set dx [expr {-$ury}]; set dy $llx }
        default { error "orientation $orient not handled" }
    }
    load $::top
    select top cell
    edit
    box values [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    if {$orient == 0} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    identify $instance
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Each instance's centre as drawn, read back from the cell.
proc write_centres {file instances} {
    set out [open $file w]
    foreach instance $instances {
        select cell $instance
        lassign [select bbox] x1 y1 x2 y2
        puts $out [format "%-10s %10.4f %10.4f" $instance \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    close $out
    select clear
}

proc finish {} {
    select top cell
    gds write $::top.gds
    puts "$::top: [box width] x [box height] um"
}
