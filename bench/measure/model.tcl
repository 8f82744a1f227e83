# ----------------------------------------------------------------------------
# model.tcl
# Model parameters and per-position charges from block runs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] dem.tcl]
source [file join [file dirname [file normalize [info script]]] probes.tcl]

namespace eval model {
    variable units 7
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

# Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict
# from each wanted name to its list of values. The first column is the
# scale, under the name given as scale.
proc model::read_table {path scale wanted {ordered 0}} {
    variable number
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "data file $path holds no values"
    }

    set names [lreplace [string tolower [lindex $lines 0]] 0 0 $scale]
    set width [llength $names]
    set columns {}
    foreach name $wanted {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "data file $path has no column $name"
        }
        lappend columns $index
        set values($name) {}
    }

    set row 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "line $row of $path has [llength $line] values, not $width"
        }
        foreach name $wanted index $columns {
            set value [lindex $line $index]
            if {![regexp $number $value]} {
                error "line $row of $path: $name is not a number: $value"
            }
            lappend values($name) $value
        }
        if {$ordered} {
            set value [lindex $line 0]
            if {![regexp $number $value] || $value < $previous} {
                error "line $row of $path: $scale runs backwards or is no number"
            }
            set previous $value
        }
    }
    return [array get values]
}

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

# Integrals of a column over count windows of length step from start on
proc model::window_charges {times values start step count} {
    if {[lindex $times 0] > $start || [lindex $times end] < $start + $count * $step} {
        error "the data cover [lindex $times 0] s to [lindex $times end] s, not [expr {$count}] windows from $start s"
    }
    set charges {}
    for {set n 0} {$n < $count} {incr n} {
        set from [expr {$start + $n * $step}]
        lappend charges [dem::integral $times $values $from [expr {$from + $step}]]
    }
    return $charges
}

# Value of a column at a time, linear between samples
proc model::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $time s lies outside the data"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Charge ratio of each window, VBE2 over VBE1
proc model::ratios {charges1 charges2} {
    if {[llength $charges1] != [llength $charges2] || [llength $charges1] == 0} {
        error "the two sides hold [llength $charges1] and [llength $charges2] windows"
    }
    set ratios {}
    foreach q1 $charges1 q2 $charges2 {
        if {$q1 <= 0 || $q2 <= 0} {
            error "a window holds no charge on one side ($q1 C, $q2 C)"
        }
        lappend ratios [expr {double($q2) / $q1}]
    }
    return $ratios
}

# Deviation from 6 of a cycle's charge ratio, VBE2 over VBE1, in %. Only
# whole rotations hold every unit once on VBE1.
proc model::cycle_deviation {charges1 charges2} {
    variable units
    set count [llength $charges1]
    if {$count != [llength $charges2] || $count == 0 || $count % $units != 0} {
        error "a cycle of $count and [llength $charges2] windows is not whole rotations"
    }
    set sum1 0.0
    set sum2 0.0
    foreach q1 $charges1 q2 $charges2 {
        if {$q1 <= 0 || $q2 <= 0} {
            error "a window holds no charge on one side ($q1 C, $q2 C)"
        }
        set sum1 [expr {$sum1 + $q1}]
        set sum2 [expr {$sum2 + $q2}]
    }
    return [expr {100.0 * ($sum2 / $sum1 / 6.0 - 1.0)}]
}

# Worst signed deviation of one list of ratios against another, in %, and
# the window where it falls
proc model::worst_deviation {ratios references} {
    if {[llength $ratios] != [llength $references] || [llength $ratios] == 0} {
        error "[llength $ratios] ratios can't be held against [llength $references]"
    }
    set worst 0.0
    set where -1
    set index 0
    foreach ratio $ratios reference $references {
        set deviation [expr {100.0 * ($ratio / $reference - 1.0)}]
        if {$where < 0 || abs($deviation) > abs($worst)} {
            set worst $deviation
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

# One value of the operating-point table, for unit_parameters
proc model::point {name position shifted} {
    upvar 1 column column at at
    return [lindex $column($name) $at($position,$shifted)]
}

# Unit, bus and node parameters from the operating points of model_units.sp.
# Rows are keyed by position (0 to 6 on the buses, 7 on TBUS) and shift.
proc model::unit_parameters {table nodes temperature} {
    variable units
    array set column $table

    set rows [llength $column(position)]
    for {set row 0} {$row < $rows} {incr row} {
        set position [expr {round([lindex $column(position) $row])}]
        set shifted [expr {abs([lindex $column(shift) $row]) > 1e-6}]
        if {[info exists at($position,$shifted)]} {
            error "position $position is given twice"
        }
        set at($position,$shifted) $row
    }
    for {set position 0} {$position <= $units} {incr position} {
        foreach shifted {0 1} {
            if {![info exists at($position,$shifted)]} {
                error "no operating point at position $position[expr {$shifted ? { with the buses shifted} : {}}]"
            }
        }
    }

    # Output resistance through each switch, from the shifted buses
    for {set unit 0} {$unit < $units} {incr unit} {
        set change [expr {[point s1_$unit $unit 1] - [point s1_$unit $unit 0]}]
        set move [expr {[point v1 $unit 1] - [point v1 $unit 0]}]
        if {$change == 0 || -$move / $change <= 0} {
            error "unit $unit has no positive output resistance through S1"
        }
        set resistance1($unit) [expr {-$move / $change}]
        set sum 0.0
        for {set position 0} {$position < $units} {incr position} {
            if {$position == $unit} {
                continue
            }
            set change [expr {[point s6_$unit $position 1] - [point s6_$unit $position 0]}]
            set move [expr {[point v2 $position 1] - [point v2 $position 0]}]
            if {$change == 0 || -$move / $change <= 0} {
                error "unit $unit has no positive output resistance through S6 at position $position"
            }
            set sum [expr {$sum - $move / $change}]
        }
        set resistance2($unit) [expr {$sum / ($units - 1)}]
    }

    # Currents at the mean voltage of each bus
    set reference1 0.0
    set reference2 0.0
    for {set position 0} {$position < $units} {incr position} {
        set reference1 [expr {$reference1 + [point v1 $position 0] / $units}]
        set reference2 [expr {$reference2 + [point v2 $position 0] / $units}]
    }
    set leakage1 0.0
    set leakage2 0.0
    for {set unit 0} {$unit < $units} {incr unit} {
        set current1($unit) [expr {[point s1_$unit $unit 0] + ([point v1 $unit 0] - $reference1) / $resistance1($unit)}]
        set leakage1 [expr {$leakage1 + ([point bus1 $unit 0] - [point s1_$unit $unit 0]) / $units}]
        set sum 0.0
        for {set position 0} {$position < $units} {incr position} {
            if {$position == $unit} {
                continue
            }
            set sum [expr {$sum + [point s6_$unit $position 0] + ([point v2 $position 0] - $reference2) / $resistance2($unit)}]
        }
        set current2($unit) [expr {$sum / ($units - 1)}]
        set current_test($unit) [point st_$unit $units 0]
        foreach name {current1 current2 current_test} {
            if {[set ${name}($unit)] <= 0} {
                error "unit $unit carries no current ($name)"
            }
        }
    }
    for {set position 0} {$position < $units} {incr position} {
        set carried 0.0
        for {set unit 0} {$unit < $units} {incr unit} {
            if {$unit != $position} {
                set carried [expr {$carried + [point s6_$unit $position 0]}]
            }
        }
        set leakage2 [expr {$leakage2 + ([point bus2 $position 0] - $carried) / $units}]
    }

    # NPN pair: one slope for both sides, the secant between the single
    # unit's working point and the six units', so that each side's law holds
    # at both currents and in both phases. The sides are drawn alike.
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    set result [dict create temperature $temperature \
        reference_voltage_vbe1 $reference1 reference_voltage_vbe2 $reference2 \
        leakage_vbe1 $leakage1 leakage_vbe2 $leakage2]
    set slope 0.0
    for {set position 0} {$position < $units} {incr position} {
        set bus1 [point bus1 $position 0]
        set bus2 [point bus2 $position 0]
        if {$bus1 <= 0 || $bus2 <= $bus1} {
            error "position $position carries $bus1 A on VBE1 and $bus2 A on VBE2"
        }
        set slope [expr {$slope + ([point v2 $position 0] - [point v1 $position 0]) / log($bus2 / $bus1) / $units}]
    }
    if {$slope <= 0} {
        error "the NPN pair gives no slope between its working points"
    }
    foreach side {1 2} {
        set saturation 0.0
        for {set position 0} {$position < $units} {incr position} {
            set saturation [expr {$saturation + [point bus$side $position 0] * exp(-[point v$side $position 0] / $slope) / $units}]
        }
        set capacitance [lindex [dict get $nodes node$side] 0]
        if {$capacitance <= 0} {
            error "node $side has no capacitance"
        }
        dict set result ideality_vbe$side [expr {$slope / $thermal}]
        dict set result saturation_current_vbe$side $saturation
        dict set result node_capacitance_vbe$side $capacitance
    }
    for {set unit 0} {$unit < $units} {incr unit} {
        dict set result unit_current_vbe1\[$unit\] $current1($unit)
        dict set result unit_current_vbe2\[$unit\] $current2($unit)
        dict set result unit_current_test\[$unit\] $current_test($unit)
        dict set result output_resistance_vbe1\[$unit\] $resistance1($unit)
        dict set result output_resistance_vbe2\[$unit\] $resistance2($unit)
    }
    return $result
}

# Bus current of a position as the model holds it, at a voltage of each bus.
# The single unit feeds VBE1 through S1, or VBE2 through S6 when chopped.
proc model::bus_currents {parameters position voltage1 voltage2 {chopped 0}} {
    variable units
    set current1 [dict get $parameters leakage_vbe1]
    set current2 [dict get $parameters leakage_vbe2]
    for {set unit 0} {$unit < $units} {incr unit} {
        set side [expr {($unit == $position) == !$chopped ? 1 : 2}]
        set voltage [set voltage$side]
        set current$side [expr {[set current$side] + [dict get $parameters unit_current_vbe$side\[$unit\]]
            - ($voltage - [dict get $parameters reference_voltage_vbe$side])
            / [dict get $parameters output_resistance_vbe$side\[$unit\]]}]
    }
    return [list $current1 $current2]
}

# Transition charges from the bus currents of one rotation, window n of
# length step holding position n: the bus charge over the first length of
# each window less the model's unit currents at the mean bus voltages there.
# The names are those of the chopped phase when chopped is set.
proc model::transition_charges {parameters data start step length {chopped 0}} {
    variable units
    if {$length <= 0 || $length > $step} {
        error "a transition window of $length s does not fit a position of $step s"
    }
    array set column $data
    set times $column(time)
    if {[lindex $times 0] > $start || [lindex $times end] < $start + ($units - 1) * $step + $length} {
        error "the data cover [lindex $times 0] s to [lindex $times end] s, not $units windows from $start s"
    }
    set result {}
    for {set position 0} {$position < $units} {incr position} {
        set from [expr {$start + $position * $step}]
        set to [expr {$from + $length}]
        set voltage1 [expr {[dem::integral $times $column(vbe1) $from $to] / $length}]
        set voltage2 [expr {[dem::integral $times $column(vbe2) $from $to] / $length}]
        lassign [bus_currents $parameters $position $voltage1 $voltage2 $chopped] current1 current2
        set prefix [expr {$chopped ? "chopped_transition_charge" : "transition_charge"}]
        dict set result ${prefix}_vbe1\[$position\] \
            [expr {[dem::integral $times $column(bus1) $from $to] - $current1 * $length}]
        dict set result ${prefix}_vbe2\[$position\] \
            [expr {[dem::integral $times $column(bus2) $from $to] - $current2 * $length}]
    }
    return $result
}

# Largest share of a bus's charge over the later half of each position that
# lies beyond the model's unit currents, over one rotation of windows of
# length step from start on. Each transition has settled there, so the share
# is the error of the unit currents.
proc model::settled_residue {parameters data start step} {
    variable units
    set half [expr {$step / 2.0}]
    set later [expr {$start + $half}]
    set residue [transition_charges $parameters $data $later $step $half]
    set times [dict get $data time]
    set worst 0.0
    for {set position 0} {$position < $units} {incr position} {
        set from [expr {$later + $position * $step}]
        foreach side {1 2} {
            set charge [dem::integral $times [dict get $data bus$side] $from [expr {$from + $half}]]
            if {$charge <= 0} {
                error "bus $side takes no charge in the later half of position $position"
            }
            set worst [expr {max($worst, abs([dict get $residue transition_charge_vbe$side\[$position\]] / $charge))}]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Sensing pair mismatch
# ----------------------------------------------------------------------------

# npn13G2 instances on each side of npn_pair in a netlist. Each instance
# takes its own area draw, so the count sets the sides' mismatch.
proc model::pair_devices {netlist} {
    set count1 [llength [probes::find_npn $netlist VBE1]]
    set count2 [llength [probes::find_npn $netlist VBE2]]
    if {$count1 != $count2} {
        error "npn_pair has $count1 npn13G2 on VBE1 and $count2 on VBE2"
    }
    return $count1
}

# Sigma of the area of one npn13G2 in the kit's HBT mismatch library, from
# its line qarea='agauss(1, SIGMA, (mm_ok != 1 ? 0 : 1))'
proc model::area_sigma {library} {
    variable number
    if {![regexp -nocase -indices {\n\.subckt\s+npn13G2\s} \n$library found]} {
        error "the HBT mismatch library has no subcircuit npn13G2"
    }
    set body [string range \n$library [lindex $found 1] end]
    set end [string first "\n.ends" [string tolower $body]]
    if {$end < 0} {
        error "subcircuit npn13G2 of the HBT mismatch library has no .ends"
    }
    set body [string range $body 0 $end]
    set pattern {\n\s*\.param\s+qarea\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\s*\)'}
    if {![regexp $pattern $body -> sigma]} {
        error "npn13G2 of the HBT mismatch library has no area draw agauss(1, SIGMA, (mm_ok != 1 ? 0 : 1))"
    }
    if {![regexp $number $sigma] || $sigma <= 0 || $sigma >= 1} {
        error "npn13G2 of the HBT mismatch library draws its area with a sigma of $sigma"
    }
    return $sigma
}

# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------

proc model::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle [format "%-28s %.12e" $name $value]
    }
    close $handle
}

# Windows that model_tb prints, 'window N UNIT RATIO Q1 Q2 BUS1 BUS2 LOAD1
# LOAD2', as a list of dicts. Their units must run 0 to 6, count times over.
proc model::read_windows {text count} {
    variable number
    variable units
    set windows {}
    foreach line [split $text \n] {
        if {![string match "window *" $line]} {
            continue
        }
        if {[llength $line] != 10} {
            error "model window line has [llength $line] fields: $line"
        }
        lassign $line -> index unit ratio q1 q2 bus1 bus2 load1 load2
        foreach value [list $ratio $q1 $q2 $bus1 $bus2 $load1 $load2] {
            if {![regexp $number $value]} {
                error "model window line holds no number: $line"
            }
        }
        if {$index != [llength $windows] || $unit != $index % $units} {
            error "model window $index holds unit $unit, not [expr {[llength $windows] % $units}]"
        }
        lappend windows [dict create ratio $ratio charge1 $q1 charge2 $q2 bus1 $bus1 bus2 $bus2 load1 $load1 load2 $load2]
    }
    if {[llength $windows] != $count} {
        error "the model printed [llength $windows] windows, not $count"
    }
    return $windows
}
