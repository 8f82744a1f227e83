#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# centroid.tcl
# Centroid offsets of the drawn rows, in um
# ----------------------------------------------------------------------------
#
# Usage: tclsh centroid.tcl CENTRES [NETLIST]
#
# CENTRES holds one line for each device, its instance name and the x and y
# of its centre as drawn. Unit fingers (MUNITk_f) and their dummies (MDUMMYn)
# make the unit row, Q1x, Q2x and QDUMMYn the NPN row. A row's centre is
# halfway between its outermost devices. Figures are printed as
# "name = value", and any fault in the input ends the script with an error.
# A NETLIST extracted from the same drawing must hold as many devices as
# CENTRES, so that the figures belong to the circuit that is simulated.

namespace eval centroid {}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

proc centroid::read_centres {path} {
    if {![file readable $path]} {
        error "no centres file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set centres {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq {}} {
            continue
        }
        if {[catch {llength $line} words] || $words != 3} {
            error "line $row of $path is not NAME X Y: $line"
        }
        lassign $line name x y
        if {![regexp $number $x] || ![regexp $number $y]} {
            error "line $row of $path has no number for a coordinate: $line"
        }
        if {[dict exists $centres $name]} {
            error "$name appears twice in $path"
        }
        dict set centres $name [list [expr {double($x)}] [expr {double($y)}]]
    }
    if {[dict size $centres] == 0} {
        error "no device in $path"
    }
    return $centres
}

# Device lines of a SPICE netlist, continuation lines aside
proc centroid::device_count {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [llength [regexp -all -inline -line -nocase {^\s*x\S*\s} $text]]
}

proc centroid::check_count {centres path} {
    set count [device_count $path]
    if {$count != [dict size $centres]} {
        error "$path holds $count devices and the centres [dict size $centres]"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc centroid::mean {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [llength $points]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

proc centroid::middle {points} {
    set xs {}
    set ys {}
    foreach point $points {
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    return [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
                 [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
}

proc centroid::distance {a b} {
    lassign $a xa ya
    lassign $b xb yb
    return [expr {hypot($xa - $xb, $ya - $yb)}]
}

# Groups of one row: {group {points}}, and all the row's points
proc centroid::row {centres device dummy label} {
    set groups {}
    set points {}
    dict for {name point} $centres {
        if {[regexp $device $name -> group]} {
            dict lappend groups $group $point
            lappend points $point
        } elseif {[regexp $dummy $name]} {
            lappend points $point
        }
    }
    dict for {group members} $groups {
        if {[llength $members] < 2} {
            error "$label$group has one device only, so it has no common centroid"
        }
    }
    return [list $groups $points]
}

proc centroid::figures {centres} {
    set result {}

    lassign [row $centres {^MUNIT([0-9]+)_[0-9]+$} {^MDUMMY[0-9]+$} {unit }] units points
    if {[dict size $units] > 0} {
        set centre [middle $points]
        set worst 0.0
        foreach unit [lsort -integer [dict keys $units]] {
            set offset [distance [mean [dict get $units $unit]] $centre]
            dict set result unit${unit}_offset_um $offset
            set worst [expr {max($worst, $offset)}]
        }
        dict set result unit_offset_max_um $worst
    }

    lassign [row $centres {^Q([12])[A-Z]$} {^QDUMMY[0-9]+$} Q] pair points
    if {[dict size $pair] > 0} {
        if {![dict exists $pair 1] || ![dict exists $pair 2]} {
            error "the NPN row lacks Q1 or Q2"
        }
        set centre [middle $points]
        set q1 [mean [dict get $pair 1]]
        set q2 [mean [dict get $pair 2]]
        dict set result q1_offset_um [distance $q1 $centre]
        dict set result q2_offset_um [distance $q2 $centre]
        dict set result q1_q2_offset_um [distance $q1 $q2]
    }

    if {[dict size $result] == 0} {
        error "no unit finger and no NPN device among the centres"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh centroid.tcl CENTRES \[NETLIST\]"
        exit 2
    }
    lassign $argv path netlist
    if {[catch {
        set centres [centroid::read_centres $path]
        if {$netlist ne {}} {
            centroid::check_count $centres $netlist
        }
        centroid::figures $centres
    } result]} {
        puts stderr "centroid.tcl: error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-18s = %.4f" $name $value]
    }
}
