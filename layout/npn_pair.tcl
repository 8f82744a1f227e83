# ----------------------------------------------------------------------------
# npn_pair.tcl
# Drawn npn13G2 sensing pair, ten devices a side, fed and sensed apart
# ----------------------------------------------------------------------------
#
# Each side is one net with two wires. The unit current enters a feed bus
# that reaches the collectors only. The bases hang on a sense bus that
# meets the feed bus at one join, so only base current, a few nA, flows in
# it, and the modulator's tap on it reads the bases and not the feed
# wire's drop. The emitters and the substrate ring of every device share
# one continuous Metal1 and Metal2 return with a VSS pin at each end.
#
# Besides the GDS and the centres, the script writes npn_pair.points: the
# named points where the level above connects each net (the datasheet's
# layout section gives them).

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/common.tcl
file mkdir $root/build/layout
cd $root/build/layout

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
# Buses
# ----------------------------------------------------------------------------

# Feed buses above the row and sense buses below it, Metal3. VBE2's six
# devices span less of the row than VBE1's, so its buses run inside and
# join each other on Metal3 between Q2J and Q1J; VBE1's join beyond the
# last dummy. The widths carry no weight: the feed's drop reaches no base
# and the sense bus carries base current alone.
set feed(VBE2)  {4.30 4.90}
set feed(VBE1)  {5.30 5.90}
set sense(VBE2) {-4.46 -3.86}
set sense(VBE1) {-5.46 -4.86}
set left  [expr {$x([lindex $order 0]) - 3.1}]
set right [expr {$x([lindex $order end]) + 3.1}]
set join(VBE2) [expr {($x(Q2J) + $x(Q1J)) / 2.0}]
set join(VBE1) [expr {$right + 0.6}]
set start(VBE2) [expr {$x(Q2A) - 1.6}]
set start(VBE1) [expr {$x(Q1A) - 1.6}]

foreach side {VBE1 VBE2} {
    lassign $feed($side) f1 f2
    lassign $sense($side) s1 s2
    rect metal3 $start($side) $f1 [expr {$join($side) + 0.3}] $f2
    rect metal3 $start($side) $s1 [expr {$join($side) + 0.3}] $s2
    rect metal3 [expr {$join($side) - 0.3}] $s1 [expr {$join($side) + 0.3}] $f2
}

# ----------------------------------------------------------------------------
# Emitter return
# ----------------------------------------------------------------------------

# One Metal1 strip and one Metal2 strip, 1.2 um wide, along the whole row
# through every emitter, with the substrate ring contacted on both sides of
# each device and Via1 between the strips at each device. No other wire
# crosses them: collectors leave upwards and bases downwards.
set chain_end [expr {$right + 0.2}]
rect metal1 [expr {$left - 0.2}] -0.6 $chain_end 0.6
rect metal2 [expr {$left - 0.2}] -0.6 $chain_end 0.6

foreach device $order {
    set x0 $x($device)
    foreach side {-1 1} {
        set xa [expr {$x0 + $side * 2.7}]
        set xb [expr {$x0 + $side * 3.1}]
        rect psubdiffcont [expr {min($xa, $xb)}] -1.0 [expr {max($xa, $xb)}] 1.0
        set xc [expr {$x0 + $side * 1.2}]
        set xd [expr {$x0 + $side * 2.35}]
        rect via1 [expr {min($xc, $xd)}] -0.45 [expr {max($xc, $xd)}] 0.45
    }
}

# ----------------------------------------------------------------------------
# Collectors and bases
# ----------------------------------------------------------------------------

# Each collector strip widens upwards into a Metal1 pad under a row of Via1,
# and a Metal2 strap takes it to the feed bus; each base strip does the same
# downwards to the sense bus. The Metal2 pads keep 0.21 um from the
# emitter's own Metal2, which ends at y = 0.77.
foreach device $order {
    set x0 $x($device)
    if {$net($device) eq "VSS"} {
        # Dummy: collector and base strips joined straight into the return
        rect metal1 [expr {$x0 + 0.90}] 1.01  [expr {$x0 + 1.90}] 1.25
        rect metal1 [expr {$x0 + 0.90}] -1.26 [expr {$x0 + 1.90}] -1.02
        rect metal1 [expr {$x0 + 1.20}] -1.26 [expr {$x0 + 1.90}] 1.25
        continue
    }
    set side $net($device)
    lassign $feed($side) f1 f2
    lassign $sense($side) s1 s2
    rect metal1 [expr {$x0 - 0.925}] 1.01 [expr {$x0 + 0.925}] 1.75
    rect via1   [expr {$x0 - 0.75}] 1.15 [expr {$x0 + 0.75}] 1.70
    rect metal2 [expr {$x0 - 0.5}] 1.15 [expr {$x0 + 0.5}] $f2
    rect via2   [expr {$x0 - 0.4}] [expr {$f1 + 0.05}] [expr {$x0 + 0.4}] [expr {$f2 - 0.05}]
    rect metal1 [expr {$x0 - 0.975}] -1.75 [expr {$x0 + 0.975}] -1.02
    rect via1   [expr {$x0 - 0.75}] -1.70 [expr {$x0 + 0.75}] -1.15
    rect metal2 [expr {$x0 - 0.5}] $s1 [expr {$x0 + 0.5}] -1.15
    rect via2   [expr {$x0 - 0.4}] [expr {$s1 + 0.05}] [expr {$x0 + 0.4}] [expr {$s2 - 0.05}]
}

# ----------------------------------------------------------------------------
# Ports and named points
# ----------------------------------------------------------------------------

# Each side's port is labelled twice: the feed at the left end of the feed
# bus, where the unit array's output connects, and the tap at the left end
# of the sense bus, which only the modulator's sampler may load. VSS is
# labelled at both ends of the return, which the level above ties together.
set points {}
foreach side {VBE1 VBE2} {
    lassign $feed($side) f1 f2
    lassign $sense($side) s1 s2
    set xp [expr {$start($side) + 0.3}]
    pin $side metal3 $start($side) $f1 [expr {$start($side) + 0.6}] $f2
    pin $side metal3 $start($side) $s1 [expr {$start($side) + 0.6}] $s2
    set n [string index $side end]
    lappend points [list FEED$n Metal3 $xp [expr {($f1 + $f2) / 2.0}]]
    lappend points [list TAP$n Metal3 $xp [expr {($s1 + $s2) / 2.0}]]
}
pin VSS metal2 [expr {$left - 0.2}] -0.6 [expr {$left + 0.4}] 0.6
pin VSS metal2 [expr {$chain_end - 0.6}] -0.6 $chain_end 0.6
lappend points [list VSS Metal2 [expr {$left + 0.1}] 0]
lappend points [list VSS Metal2 [expr {$chain_end - 0.3}] 0]

set out [open $top.points w]
foreach point $points {
    puts $out [format "point %-6s %-7s %9.3f %7.3f" {*}$point]
}
close $out

write_centres $top.centres $order
finish
quit -noprompt
