#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl
# Real-number model against the transistors, per position
# ----------------------------------------------------------------------------

# Usage: tclsh bench/model.tcl, from the project's root, as a command bench

set run_deck_library 1
source [file join [pwd] bench run_deck.tcl]
source [file join $root bench measure model.tcl]
source [file join $root bench model_blocks.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set units $model::units

# Judged at k = 2, where the load term is largest, unless the row sets ksel
set k 2
if {[info exists env(SIGNOFF_KSEL)]} {
    if {$env(SIGNOFF_KSEL) ni {0 1 0.0 1.0}} {
        fail "ksel must be 0 or 1, not $env(SIGNOFF_KSEL)"
    }
    set k [expr {round($env(SIGNOFF_KSEL)) + 1}]
}

# ----------------------------------------------------------------------------
# Unit currents, output resistance, VBE nodes and transition charges
# ----------------------------------------------------------------------------

set parameters [block_parameters $k]
set dem_period [expr {30.517578125e-6 / (7 * $k)}]

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

set parameter_file [file join $folder model_parameters.txt]
model::write_parameters $parameter_file $parameters
set sources [lmap file {model/model_tb.sv model/sopra_ratio_model.sv rtl/dem_sequencer.sv} {file join $root $file}]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o [file join $folder model_tb.vvp] {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n [file join $folder model_tb.vvp] +model_parameters=$parameter_file +ksel=[expr {$k - 1}] 2>@1} output]} {
    fail "the model failed: $output"
}
run_deck::write_text [file join $folder model_tb.log] $output
if {[catch {model::read_windows $output [expr {7 * $k}]} windows]} {
    fail $windows
}

# ----------------------------------------------------------------------------
# Whole core
# ----------------------------------------------------------------------------

set started [clock seconds]
set core_log [simulate model_core]
if {[catch {
    set core [model::read_table [fresh [file join $folder model_core.dat] $started] time \
        {time emitter1 emitter2 vbe1 vbe2} 1]
    set handle [open [fresh [file join $folder model_core.window] $started]]
    set window [string trim [read $handle]]
    close $handle
    if {[llength $window] != 3 || [lindex $window 0] ne "window"} {
        error "model_core.window holds '$window'"
    }
    # echo prints six digits, so the window is taken from the stimulus's
    # timing, after one settling rotation, and only checked against the deck's
    lassign $window -> printed_start printed_step
    set step $dem_period
    set judged [expr {0.5 * $step + 3 * $step + 7 * $step}]
    if {abs($printed_step / $step - 1) > 1e-5 || abs($printed_start / $judged - 1) > 1e-5} {
        error "the core ran a DEM period of $printed_step s from $printed_start s, not $step s from $judged s"
    }
    set times [dict get $core time]
    set core_charges1 [model::window_charges $times [dict get $core emitter1] $judged $step [expr {7 * $k}]]
    set core_charges2 [model::window_charges $times [dict get $core emitter2] $judged $step [expr {7 * $k}]]
    set core_ratios [model::ratios $core_charges1 $core_charges2]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set model_charges1 {}
set model_charges2 {}
set load_term 0.0
set transition_term 0.0
foreach entry $windows {
    dict with entry {
        lappend model_charges1 $charge1
        lappend model_charges2 $charge2
        set load_term [expr {max($load_term, abs($load1 / $charge1), abs($load2 / $charge2))}]
    }
}
set model_ratios [model::ratios $model_charges1 $model_charges2]
lassign [model::worst_deviation $model_ratios $core_ratios] deviation where

# The same load share on the transistors, with the node capacitance of the
# operating point
set core_load 0.0
for {set n 0} {$n < 7 * $k} {incr n} {
    set from [expr {$judged + $n * $step}]
    foreach side {1 2} charges [list $core_charges1 $core_charges2] {
        set move [expr {[model::value_at $times [dict get $core vbe$side] [expr {$from + $step}]]
            - [model::value_at $times [dict get $core vbe$side] $from]}]
        set share [expr {[dict get $parameters node_capacitance_vbe$side] * $move / [lindex $charges $n]}]
        set core_load [expr {max($core_load, abs($share))}]
    }
}

# Largest share of a position's bus charge that its transition moves
for {set position 0} {$position < $units} {incr position} {
    set entry [lindex $windows $position]
    set transition_term [expr {max($transition_term,
        abs([dict get $parameters transition_charge_vbe1\[$position\]] / [dict get $entry bus1]),
        abs([dict get $parameters transition_charge_vbe2\[$position\]] / [dict get $entry bus2]))}]
}

# Largest share of the steering run's bus charge over the later half of a
# period that lies beyond the model's unit currents. The whole-period
# transition charges take up such a residue, so that the straight phase's
# ratios no longer test the unit currents, and this figure does instead.
if {[catch {
    set steer [model::read_table [file join $folder model_steer.dat] time {time bus1 bus2 vbe1 vbe2} 1]
    set settled_term [model::settled_residue $parameters $steer [expr {7 * $dem_period - 1e-9}] $dem_period]
} message]} {
    fail $message
}

# Largest S1 against S6 current of a unit, and the cycle's mean ratios
set switch_term 0.0
for {set unit 0} {$unit < $units} {incr unit} {
    set switch_term [expr {max($switch_term,
        abs([dict get $parameters unit_current_vbe1\[$unit\]] / [dict get $parameters unit_current_vbe2\[$unit\]] - 1))}]
}
if {[catch {
    set cycle_model [model::cycle_deviation $model_charges1 $model_charges2]
    set cycle_core  [model::cycle_deviation $core_charges1 $core_charges2]
} message]} {
    fail $message
}
set spread [expr {100.0 * ([tcl::mathfunc::max {*}$core_ratios] / [tcl::mathfunc::min {*}$core_ratios] - 1)}]

set figures [list \
    ratio_dev_pct            $deviation \
    worst_window             $where \
    load_term_pct            [expr {100.0 * $load_term}] \
    load_term_core_pct       [expr {100.0 * $core_load}] \
    transition_term_pct      [expr {100.0 * $transition_term}] \
    settled_term_pct         [expr {100.0 * $settled_term}] \
    switch_term_pct          [expr {100.0 * $switch_term}] \
    position_spread_pct      $spread \
    cycle_ratio_model_err_pct $cycle_model \
    cycle_ratio_core_err_pct $cycle_core \
    node_capacitance1_pf     [expr {1e12 * [dict get $parameters node_capacitance_vbe1]}] \
    node_capacitance2_pf     [expr {1e12 * [dict get $parameters node_capacitance_vbe2]}] \
    ideality                 [dict get $parameters ideality_vbe1] \
    window_start_us          [expr {1e6 * $judged}] \
    core_cpu_s               [seconds $core_log]]
for {set unit 0} {$unit < $units} {incr unit} {
    lappend figures unit_current${unit}_na [expr {1e9 * [dict get $parameters unit_current_vbe1\[$unit\]]}]
}
for {set n 0} {$n < 7 * $k} {incr n} {
    lappend figures model_ratio_$n [lindex $model_ratios $n] core_ratio_$n [lindex $core_ratios $n]
}
foreach {name value} $figures {
    puts [format "%-26s = %.7g" $name $value]
}
