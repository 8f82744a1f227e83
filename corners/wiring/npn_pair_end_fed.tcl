# ----------------------------------------------------------------------------
# npn_pair_end_fed.tcl
# npn_pair as drawn before its feed and sense split
# ----------------------------------------------------------------------------

# Each VBE bus is read where it is fed, at its left end, and the emitter
# return reaches from piece to piece through the devices' p+ rings. The
# wiring study builds it into its own folder.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/layout/common.tcl
file mkdir $root/build/wiring/end_fed
cd $root/build/wiring/end_fed

set top   npn_pair
set order {QDUMMY0 Q1A Q2A Q2B Q1B Q1C Q2C Q2D Q1D Q1E Q2E Q2F Q1F
           Q1G Q2G Q2H Q1H Q1I Q2I Q2J Q1J QDUMMY1}
set pitch 6.56

# Net of each device's collector and base
foreach device $order {
    switch -glob -- $device {
        Q1?     { set net($device) VBE1 }
        Q2?     { set net($device) VBE2 }
        default { set net($device) VSS }
    }
}

# The kit's own cell, kept as it is in the library
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load $top
select top cell
edit

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set first [expr {-$pitch * ([llength $order] - 1) / 2.0}]
set i 0
foreach device $order {
    set x($device) [expr {$first + $i * $pitch}]
    place npn13G2 $device $x($device) 0
    incr i
}
load $top
select top cell
edit

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Collector and base joined on the right of each device. The substrate
# ring takes contacts on both sides, and one Metal1 chain along the row
# joins every emitter, ring and dummy to VSS.
set bus_vbe1 {4.30 4.90}
set bus_vbe2 {-4.46 -3.86}
set left  [expr {$x([lindex $order 0]) - 3.1}]
set right [expr {$x([lindex $order end]) + 3.1}]

foreach device $order {
    set x0 $x($device)
    rect metal1 [expr {$x0 + 0.90}] 1.01   [expr {$x0 + 1.90}] 1.25
    rect metal1 [expr {$x0 + 0.90}] -1.26  [expr {$x0 + 1.90}] -1.02
    rect metal1 [expr {$x0 + 1.20}] -1.26  [expr {$x0 + 1.90}] 1.25
    foreach side {-1 1} {
        set xa [expr {$x0 + $side * 2.7}]
        set xb [expr {$x0 + $side * 3.1}]
        rect psubdiffcont [expr {min($xa, $xb)}] -1.0 [expr {max($xa, $xb)}] 1.0
    }
    rect metal1 [expr {$x0 - $pitch / 2}] -0.2 [expr {$x0 + 0.30}] 0.2
    rect metal1 [expr {$x0 + 2.70}] -0.2 [expr {$x0 + $pitch / 2}] 0.2
    if {$net($device) eq "VSS"} {
        rect metal1 [expr {$x0 + 1.20}] -0.2 [expr {$x0 + 3.10}] 0.2
        continue
    }
    rect via1 [expr {$x0 + 1.30}] -0.30 [expr {$x0 + 1.80}] 0.30
    if {$net($device) eq "VBE1"} {
        lassign $bus_vbe1 y1 y2
        rect metal2 [expr {$x0 + 1.30}] -0.30 [expr {$x0 + 1.80}] $y2
    } else {
        lassign $bus_vbe2 y1 y2
        rect metal2 [expr {$x0 + 1.30}] $y1 [expr {$x0 + 1.80}] 0.30
    }
    rect via2 [expr {$x0 + 1.30}] [expr {$y1 + 0.05}] [expr {$x0 + 1.80}] [expr {$y2 - 0.05}]
}

# ----------------------------------------------------------------------------
# Buses and ports
# ----------------------------------------------------------------------------

pin VBE1 metal3 $left [lindex $bus_vbe1 0] $right [lindex $bus_vbe1 1]
pin VBE2 metal3 $left [lindex $bus_vbe2 0] $right [lindex $bus_vbe2 1]
pin VSS  metal1 $left -0.2 [expr {$left + 0.4}] 0.2

set out [open $top.points w]
set xp [expr {$left + 0.3}]
foreach side {1 2} bus [list $bus_vbe1 $bus_vbe2] {
    set y [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    puts $out [format "point %-6s %-7s %9.3f %7.3f" FEED$side Metal3 $xp $y]
    puts $out [format "point %-6s %-7s %9.3f %7.3f" TAP$side Metal3 $xp $y]
}
puts $out [format "point %-6s %-7s %9.3f %7.3f" VSS Metal1 [expr {$left + 0.2}] 0]
close $out

write_centres $top.centres $order
finish
quit -noprompt
