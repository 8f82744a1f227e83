# ----------------------------------------------------------------------------
# powerdown.tcl
# Power-down supply current by block, settled over two windows
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] dem.tcl]

namespace eval powerdown {
    variable groups {bias startup array drivers mux cells steer_cells}

    # Two windows agree within this share, or within the floor for a
    # current near zero
    variable settle_share 0.02
    variable settle_floor 5e-12

    # The split copy's sum against the netlisted core
    variable split_share 0.01
    variable split_floor 10e-12
}

# Times of the run as a dict, from the deck's timing file
proc powerdown::read_timing {path {names {clocks tdrop tsettle twindow tstop}}} {
    if {![file readable $path]} {
        error "no timing file $path"
    }
    set handle [open $path r]
    set words [string trim [read $handle]]
    close $handle
    if {[llength $words] != [llength $names]} {
        error "$path holds [llength $words] values, not [llength $names]"
    }
    set timing {}
    foreach name $names value $words {
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set timing $name $value
    }
    if {[dict get $timing twindow] <= 0} {
        error "$path: the window is not positive"
    }
    # ngspice echoes six digits, so the times carry a relative error of
    # about 1e-6.
    set end [expr {[dict get $timing tdrop] + [dict get $timing tsettle] + 2 * [dict get $timing twindow]}]
    if {$end > [dict get $timing tstop] * (1 + 1e-5)} {
        error "$path: the second window ends after the run"
    }
    return $timing
}

# Mean of a column over [from, to]
proc powerdown::mean {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] * (1 + 1e-5)} {
        error "the window $from s to $to s lies outside the data"
    }
    return [expr {[dem::integral $times $values $from $to] / ($to - $from)}]
}

# Whether two window means agree
proc powerdown::settled {first second} {
    variable settle_share
    variable settle_floor
    return [expr {abs($first - $second) <= max($settle_share * abs($second), $settle_floor)}]
}

# Means of each named column over the two windows after the drop, as a
# dict of {first second}. A column whose windows disagree fails the run.
proc powerdown::window_means {data timing names} {
    array set column $data
    dict with timing {}
    set t1 [expr {$tdrop + $tsettle}]
    set t2 [expr {$t1 + $twindow}]
    set t3 [expr {$t2 + $twindow}]
    set means {}
    set unsettled {}
    foreach name $names {
        set first [mean $column(time) $column($name) $t1 $t2]
        set second [mean $column(time) $column($name) $t2 $t3]
        dict set means $name [list $first $second]
        if {![settled $first $second]} {
            lappend unsettled [format "%s %.4g nA then %.4g nA" $name [expr {1e9 * $first}] [expr {1e9 * $second}]]
        }
    }
    if {[llength $unsettled] > 0} {
        error "the current has not settled: [join $unsettled {, }]"
    }
    return $means
}

# Figures in nA from the second window, with the split copy's sum checked
# against the netlisted core
proc powerdown::figures {data timing} {
    variable groups
    variable split_share
    variable split_floor
    set means [window_means $data $timing [list reference {*}$groups]]
    set sum 0.0
    foreach group $groups {
        set sum [expr {$sum + [lindex [dict get $means $group] 1]}]
    }
    lassign [dict get $means reference] first total
    if {abs($sum - $total) > max($split_share * abs($total), $split_floor)} {
        error [format "the blocks sum to %.4g nA and the core draws %.4g nA" [expr {1e9 * $sum}] [expr {1e9 * $total}]]
    }
    set figures [dict create total_na [expr {1e9 * $total}] total_first_na [expr {1e9 * $first}] \
        split_sum_na [expr {1e9 * $sum}]]
    foreach group $groups {
        dict set figures ${group}_na [expr {1e9 * [lindex [dict get $means $group] 1]}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Liberty at typical
# ----------------------------------------------------------------------------

# Internal, switching and leakage power of the Total line of OpenSTA's
# report_power, in watts
proc powerdown::power_columns {report} {
    set found {}
    foreach line [split $report \n] {
        if {[regexp {^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$} $line -> internal switching leakage total]} {
            lappend found [list $internal $switching $leakage $total]
        }
    }
    if {[llength $found] != 1} {
        error "the power report has [llength $found] total lines, not one"
    }
    set columns [lindex $found 0]
    foreach value $columns {
        if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
            error "the power report's total line holds '$value', not a power"
        }
    }
    lassign $columns internal switching leakage total
    if {$leakage <= 0 || abs($internal + $switching + $leakage - $total) > 0.02 * $total} {
        error "the power report's total line does not add up: $columns"
    }
    return [lrange $columns 0 2]
}
