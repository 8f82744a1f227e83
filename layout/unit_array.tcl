# ----------------------------------------------------------------------------
# unit_array.tcl
# Drawn unit array: common-centroid unit row and switch row
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/common.tcl
file mkdir $root/build/layout
cd $root/build/layout

set top unit_array

# ----------------------------------------------------------------------------
# Sizes and finger order
# ----------------------------------------------------------------------------

# Each unit source is two fingers of half the unit's width.
set unit_w   4.0
set unit_l   8.0
set switch_w 2.0
set switch_l 0.5
set hold_w   4.5
set hold_l   4.5
set order    {D 0 1 2 3 4 5 6 6 5 4 3 2 1 0 D}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------

# Gate contacts stay on Metal1, so that the drain and source wires own Metal2.
set finger [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w [expr {$unit_w / 2.0}] l $unit_l nf 1 m 1 viagate 0]
set switch [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w $switch_w l $switch_l nf 1 m 1 viagate 0]
set hold   [magic::gencell_makecell sg13g2::cap_cmim w $hold_w l $hold_l]

load $top
select top cell
edit

# Offsets of the generated PMOS from its own drawing
set hx    [expr {$unit_l / 2.0}]
set hy    [expr {$unit_w / 4.0}]
set pitch [expr {$unit_l + 1.9}]
set count [llength $order]
set sx    [expr {$switch_l / 2.0 + 0.19}]
set sgate [expr {$switch_w / 2.0 + 0.22}]
set sbar  [expr {$switch_w / 2.0 - 0.03}]
set spitch [expr {$switch_w + 1.2}]

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

set vdd_y1    [expr {$hy + 1.2}]
set vdd_y2    [expr {$hy + 2.7}]
set track0    [expr {-($hy + 1.4)}]
set track_gap 0.8
set stack_y   [expr {$track0 - 6 * $track_gap - 1.2}]
set switch_h  [expr {$switch_l / 2.0 + 0.65}]
set switch_y  [expr {$stack_y - 2.7 - $switch_h}]
set bus_y0    [expr {$switch_y - $switch_h - 1.3}]
set bus_gap   1.2
set buses     {VSS VBE1 VSS VBE2 TBUS}
set bottom    [expr {$bus_y0 - 4 * $bus_gap - 1.5}]

proc track_y {unit} {
    expr {$::track0 - $unit * $::track_gap}
}
proc bus_y {index} {
    expr {$::bus_y0 - $index * $::bus_gap}
}

# ----------------------------------------------------------------------------
# Unit row
# ----------------------------------------------------------------------------

set seen {}
set fingers {}
for {set i 0} {$i < $count} {incr i} {
    set unit [lindex $order $i]
    set x($i) [expr {($i - ($count - 1) / 2.0) * $pitch}]
    if {$unit eq "D"} {
        set name MDUMMY[llength [lsearch -all $seen D]]
    } else {
        set name MUNIT${unit}_[llength [lsearch -all $seen $unit]]
    }
    lappend seen $unit
    lappend fingers $name
    place $finger $name $x($i) 0
}
set left  [expr {$x(0) - $hx - 1.15}]
set right [expr {$x([expr {$count - 1}]) + $hx + 1.15}]

# One NWell over both rows, tied along the top
rect nwell $left [expr {$switch_y - $switch_h - 0.9}] $right [expr {$hy + 2.2}]
rect ntap  [expr {$left + 0.5}] [expr {$hy + 1.25}] [expr {$right - 0.5}] [expr {$hy + 1.85}]
rect ntapc [expr {$left + 0.6}] [expr {$hy + 1.35}] [expr {$right - 0.6}] [expr {$hy + 1.75}]
rect metal1 $left $vdd_y1 $right $vdd_y2

# Sources up to VDD, drains down to their own track
for {set i 0} {$i < $count} {incr i} {
    set unit [lindex $order $i]
    set xs [expr {$x($i) + $hx + 0.19}]
    set xd [expr {$x($i) - $hx - 0.19}]
    set up [list $xs]
    if {$unit eq "D"} {
        lappend up $xd
        rect metal1 [expr {$x($i) - 0.5}] [expr {$hy + 0.115}] [expr {$x($i) + 0.5}] $vdd_y1
    } else {
        set y [track_y $unit]
        rect metal2 [expr {$xd - 0.15}] [expr {$y - 0.2}] [expr {$xd + 0.15}] 0
        rect via2   [expr {$xd - 0.15}] [expr {$y - 0.2}] [expr {$xd + 0.15}] [expr {$y + 0.2}]
        lappend reach($unit) $xd
    }
    foreach xc $up {
        rect metal2 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] [expr {$vdd_y2 - 0.1}]
        rect via1   [expr {$xc - 0.15}] [expr {$vdd_y2 - 0.6}] [expr {$xc + 0.15}] [expr {$vdd_y2 - 0.1}]
    }
}

# Gate line of the units along the top gate contacts
rect metal1 [expr {$x(1) - $hx + 0.06}] [expr {$hy + 0.115}] \
    [expr {$x([expr {$count - 2}]) + $hx - 0.06}] [expr {$hy + 0.325}]

# ----------------------------------------------------------------------------
# Switch groups and drain capacitors
# ----------------------------------------------------------------------------

# Group k sits under the source contact of finger 2k+1, which keeps its
# source wire clear of every finger's drain wire.
set switches {}
set holds {}
for {set k 0} {$k < 7} {incr k} {
    set xg [expr {$x([expr {2 * $k + 1}]) + $hx + 0.19}]
    set y  [track_y $k]
    set i  0
    foreach kind {S1 S6 ST} bus {1 3 4} gate {G1 G6 GT} {
        set xw [expr {$xg + ($i - 1) * $spitch}]
        place $switch M${kind}_$k $xw $switch_y 270
        lappend switches M${kind}_$k
        set yb [bus_y $bus]
        rect metal2 [expr {$xw - 0.2}] [expr {$yb - 0.3}] [expr {$xw + 0.2}] [expr {$switch_y - $sx + 0.1}]
        rect via2   [expr {$xw - 0.2}] [expr {$yb - 0.3}] [expr {$xw + 0.2}] [expr {$yb + 0.3}]
        rect metal1 [expr {$xw - $sgate - 0.105}] [expr {$switch_y - 0.35}] \
            [expr {$xw - $sgate + 0.105}] [expr {$switch_y + 0.35}]
        set xl [expr {$xw + $sgate - 0.095}]
        rect metal1 $xl $bottom [expr {$xl + 0.22}] [expr {$switch_y + 0.215}]
        pin ${gate}_$k metal1 $xl $bottom [expr {$xl + 0.22}] [expr {$bottom + 0.5}]
        incr i
    }
    rect metal2 [expr {$xg - $spitch - $sbar}] [expr {$switch_y + $sx - 0.1}] \
        [expr {$xg + $spitch + $sbar}] [expr {$switch_y + $sx + 0.1}]
    rect metal2 [expr {$xg - 0.2}] [expr {$switch_y + $sx - 0.1}] [expr {$xg + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$xg - 0.2}] [expr {$y - 0.2}] [expr {$xg + 0.2}] [expr {$y + 0.2}]
    lappend reach($k) $xg

    # Top plate down to the track through TopMetal1, Metal5 and Metal4
    place $hold CHOLD$k $xg 0
    lappend holds CHOLD$k
    set xc $xg
    rect metal6 [expr {$xc - 0.9}] 0 [expr {$xc + 0.9}] [expr {$stack_y - 1.0}]
    rect via5   [expr {$xc - 0.31}] [expr {$stack_y - 0.31}] [expr {$xc + 0.31}] [expr {$stack_y + 0.31}]
    rect metal5 [expr {$xc - 0.31}] [expr {$stack_y - 0.31}] [expr {$xc + 1.0}] [expr {$stack_y + 0.31}]
    rect via4   [expr {$xc + 0.5}] [expr {$stack_y - 0.2}] [expr {$xc + 0.9}] [expr {$stack_y + 0.2}]
    rect metal4 [expr {$xc + 0.45}] [expr {$stack_y - 0.25}] [expr {$xc + 0.95}] [expr {$y + 0.25}]
    rect via3   [expr {$xc + 0.5}] [expr {$y - 0.2}] [expr {$xc + 0.9}] [expr {$y + 0.2}]
    lappend reach($k) [expr {$xc + 0.9}]
}

# Drain tracks, each as long as its own unit needs
for {set k 0} {$k < 7} {incr k} {
    set y [track_y $k]
    set x1 [expr {[tcl::mathfunc::min {*}$reach($k)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($k)] + 0.3}]
    pin D$k metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# VDD rail, strapped from Metal1 to Metal5
# ----------------------------------------------------------------------------

# The rail's drop along the row bends with the fingers' load, and the
# common centroid cancels only its straight part, wherever the pin sits.
# Metal3 and Metal4 therefore also cover the unit row, and Metal5, which
# joins the bottom plates, runs the whole row (corners/unit_paths.sp).
# The planes stop at the row's lower edge, 1.2 um above the first drain
# track, so that each drain gains under 1 fF. Via4 keeps clear of the MIM
# plates.
set hb      [expr {$hold_l / 2.0 + 0.6}]
set plane_y [expr {-$hy}]
set cut_x1  [expr {$left + 0.3}]
set cut_x2  [expr {$right - 0.3}]
set cut_y2  [expr {$vdd_y2 - 0.2}]
rect metal2 $left $vdd_y1 $right $vdd_y2
rect metal3 $left $plane_y $right $vdd_y2
rect metal4 $left $plane_y $right $vdd_y2
rect metal5 $left [expr {-$hb}] $right $vdd_y2
foreach cut {via1 via2 via3} {
    rect $cut $cut_x1 [expr {$vdd_y1 + 0.2}] $cut_x2 $cut_y2
}
rect via4 $cut_x1 [expr {$hb + 0.05}] $cut_x2 $cut_y2

# ----------------------------------------------------------------------------
# Buses, VBE1 between two VSS shields
# ----------------------------------------------------------------------------

set i 0
foreach bus $buses {
    set y [bus_y $i]
    pin $bus metal3 [expr {$left - 2.2}] [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    incr i
}

# Shields joined at the left end, with the substrate tie beside the NWell
set xj [expr {$left - 2.0}]
set yt [expr {$bus_y0 + 0.8}]
rect psubdiff [expr {$xj - 0.3}] [expr {$yt - 0.2}] [expr {$xj + 0.7}] [expr {$yt + 0.7}]
rect psubdiffcont [expr {$xj - 0.1}] $yt [expr {$xj + 0.5}] [expr {$yt + 0.5}]
rect metal1 [expr {$xj - 0.1}] $yt [expr {$xj + 0.5}] [expr {$yt + 1.2}]
rect via1   $xj [expr {$yt + 0.7}] [expr {$xj + 0.4}] [expr {$yt + 1.1}]
rect metal2 $xj [expr {[bus_y 2] - 0.3}] [expr {$xj + 0.4}] [expr {$yt + 1.1}]
rect via2   $xj [expr {[bus_y 0] - 0.3}] [expr {$xj + 0.4}] [expr {[bus_y 0] + 0.3}]
rect via2   $xj [expr {[bus_y 2] - 0.3}] [expr {$xj + 0.4}] [expr {[bus_y 2] + 0.3}]

pin VDD metal1 $left $vdd_y1 [expr {$left + 0.5}] $vdd_y2
pin VBP metal1 [expr {$x(1) - $hx + 0.06}] [expr {$hy + 0.115}] \
    [expr {$x(1) - $hx + 0.56}] [expr {$hy + 0.325}]

write_centres $top.centres [concat $fingers $switches $holds]
finish
quit -noprompt
