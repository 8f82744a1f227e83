#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# null_compare.tcl
# Figures of two whole sign-off runs, compared run by run
# ----------------------------------------------------------------------------

# Usage: tclsh corners/null_compare.tcl REFERENCE CHANGE ?REPORT?
#
# REFERENCE and CHANGE are the build/signoff folders of two whole CI runs.
# Every run folder of every configuration, fault runs included, is matched
# by its path, and every figure that the reference prints is held to the
# floor of its kind. A run or figure of the reference that the change lacks,
# a figure of no known kind, or an unreadable value fails the comparison.

namespace eval null_compare {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Kind, pattern and floor. The first pattern that matches a figure's
    # name gives its kind. Ratios are held to 1 ppm, and charges and currents
    # to 10 ppm as ATEST is. Floors are absolute in the figure's own unit,
    # except 'relative' (a share of the reference) and 'digit' (one unit in
    # the last printed digit). Kinds with the floor 'none' are not held:
    # window places, pin levels (held through pin_errors), CPU seconds and
    # the index of the worst model window.
    variable kinds {
        count     {^(function_errors|edge_errors|edge_rotation_errors|edge_floats|edge_dvbe_errors|rotation_errors|float_count|errors_cycle\d+|pin_errors|edge_switching|edge_phase|failures|unknown_outputs|route_violations|electrical_violations|dvbe_errors|transitions|checks|chopped_cycles|dem_ok_judged|model_periods|observed_periods|whole_cycles|reset_checks|reset_state_errors|cell_count|conversions|pair_devices)$} 0
        ratio     {^(ratio_err_pct|ratio_chopped_err_pct|ratio_change_err_pct|ratio_err_open_pct)$} 1e-4
        leakage   {^(ratio_shift_pct|shift_zero_pct|shift_high_pct|null_shift_pct)$} 1e-4
        ppm       {^(cycle_agreement_ppm|null_shift_ppm)$} 1
        centroid  {_offset(_max)?_um$} digit
        charge    {^(q[12]_\w+|unit_current_ua|unit_current\d_na)$} relative:1e-5
        position  {^(core_ratio_\d+|model_ratio_\d+)$} relative:1e-6
        dvbe      {^(dvbe_\w+_uv)$} 0.1
        dvbe_mv   {^(edge_dvbe_mv|dvbe_cycle\d+_mv|dvbe_mean_mv)$} 1e-4
        dvbe_pct  {^(edge_dvbe_worst_pct|dvbe_worst_pct)$} 2e-4
        overlap   {overlap\w*_ns$} 0.1
        dip       {dip\w*_pct$} 1
        atest     {^atest_err(_\d)?_pct$} 1e-3
        atest_na  {^atest_code7_na$} 0.004
        atest_a   {^atest_7$} 4e-12
        unit_a    {^(atest_\d_na|atest_\d|unit_\d|unit_0_ua)$} relative:1e-5
        supply    {^(idd_core_ua|idd_logic_ua|idd_ua)$} 0.01
        supply_a  {^idd_mean$} 1e-8
        startup   {^(t95\w*_us|bias_ok_us)$} 0.1
        startup_s {^bias_ok_s$} 1e-7
        bias      {^(final_current_ua|ibias_final|vre_final)$} relative:1e-5
        dc        {^(phase_margin_deg|dc_gain_db|phase_dc_deg|phase_unity_deg|unity_hz|unit_vsd_mv|switch_vsd_mv|tail_vds_mv|vbe2_mv|ideality|node_capacitance\d_pf)$} relative:1e-6
        model     {^(ratio_dev_pct|load_term_pct|load_term_core_pct|transition_term_pct|settled_term_pct|switch_term_pct|position_spread_pct|cycle_ratio_model_err_pct|cycle_ratio_core_err_pct)$} 1e-4
        mk        {_mk$} 0.1
        db        {_db$} 0.01
        shift_uv  {^(chop_\w+_uv)$} 0.01
        drawn     {^(pair_area_error\d_pct|pair_log_ratio|slope_k|unit_error_\d_pct)$} relative:1e-6
        switch    {^(switch_diff_\w+_ppm|unit_min_na|unit_max_na)$} digit
        flow      {^(setup_slack_ns|hold_slack_ns|recovery_slack_ns|removal_slack_ns|cell_area_um2)$} digit
        place     {^(window_start_us|edge_start_us|worst_window)$} none
        level     {^(ok_straight|phase_straight|ok_change|phase_change)$} none
        time      {^(core_cpu_s|flow_seconds)$} none
    }
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

# Every 'name = value' line of a run folder's logs, as printed
proc null_compare::read_figures {folder} {
    variable number
    set figures {}
    foreach name {command.log run.log post.log} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            continue
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> figure value]
                && [regexp $number $value]} {
                dict set figures [string tolower $figure] $value
            }
        }
    }
    return $figures
}

# Run folders below ROOT, as paths relative to it: every folder under a
# spec folder that holds a command.log or run.log
proc null_compare::runs {root} {
    set found {}
    set pending [list $root]
    while {[llength $pending] > 0} {
        set folder [lindex $pending 0]
        set pending [lrange $pending 1 end]
        foreach child [lsort [glob -nocomplain -directory $folder -type d *]] {
            lappend pending $child
        }
        if {[file tail [file dirname [file dirname $folder]]] eq "spec"
            && ([file exists [file join $folder command.log]] || [file exists [file join $folder run.log]])} {
            lappend found [string range $folder [string length $root]+1 end]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Floors
# ----------------------------------------------------------------------------

proc null_compare::kind {figure} {
    variable kinds
    foreach {kind pattern floor} $kinds {
        if {[regexp $pattern $figure]} {
            return [list $kind $floor]
        }
    }
    error "figure $figure is of no known kind"
}

# One unit in the last digit of a printed value
proc null_compare::last_digit {value} {
    regexp {^[-+]?([0-9]*)\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $value -> whole fraction exponent
    if {$exponent eq {}} {
        set exponent 0
    }
    return [expr {10.0 ** ($exponent - [string length $fraction])}]
}

# Floor of a figure against its reference value, or {} for none
proc null_compare::floor {floor reference} {
    switch -glob -- $floor {
        none       { return {} }
        digit      { return [last_digit $reference] }
        relative:* { return [expr {abs($reference) * [string range $floor 9 end]}] }
        default    { return $floor }
    }
}

# ----------------------------------------------------------------------------
# Spread over the mismatch samples
# ----------------------------------------------------------------------------

proc null_compare::sigma_over_mean {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two samples or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1)) / $mean}]
}

# sigma/mean of FIGURE over the sample runs of BENCH in one configuration
proc null_compare::spread {root runs figure} {
    set values {}
    foreach run $runs {
        if {![regexp {^sopra_ratio/spec/ratio/[^/]*_sample_\d+$} $run]} {
            continue
        }
        set figures [read_figures [file join $root $run]]
        if {![dict exists $figures $figure]} {
            error "$run prints no $figure"
        }
        lappend values [dict get $figures $figure]
    }
    return [sigma_over_mean $values]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Returns {lines misses compared}
proc null_compare::compare {reference change} {
    set lines {}
    set misses 0
    set compared 0
    set reference_runs [runs $reference]
    set change_runs [runs $change]
    if {[llength $reference_runs] == 0} {
        error "$reference holds no run folders"
    }

    foreach run $reference_runs {
        if {$run ni $change_runs} {
            lappend lines [format "%-60s missing in the change" $run]
            incr misses
            continue
        }
        set old [read_figures [file join $reference $run]]
        set new [read_figures [file join $change $run]]
        if {[dict size $old] == 0} {
            lappend lines [format "%-60s no figures in the reference" $run]
            incr misses
            continue
        }
        dict for {figure value} $old {
            lassign [kind $figure] kind floor
            if {![dict exists $new $figure]} {
                lappend lines [format "%-60s %-24s missing in the change" $run $figure]
                incr misses
                continue
            }
            set limit [null_compare::floor $floor $value]
            if {$limit eq {}} {
                continue
            }
            set difference [expr {[dict get $new $figure] - $value}]
            incr compared
            set status ok
            if {abs($difference) > $limit * (1 + 1e-9)} {
                set status MISS
                incr misses
            }
            lappend lines [format "%-60s %-24s %16s %16s %12.4g %10.3g %s" \
                $run $figure $value [dict get $new $figure] $difference $limit $status]
        }
        dict for {figure value} $new {
            if {![dict exists $old $figure]} {
                lappend lines [format "%-60s %-24s %16s new in the change" $run $figure $value]
            }
        }
    }
    foreach run $change_runs {
        if {$run ni $reference_runs} {
            lappend lines [format "%-60s new in the change" $run]
        }
    }

    # sigma/mean over the samples, the chopped DVBE's within 2% of itself
    foreach figure {dvbe_mean_uv dvbe_straight_uv} {
        set old [spread $reference $reference_runs $figure]
        set new [spread $change $change_runs $figure]
        set share [expr {$new / $old - 1}]
        incr compared
        set status ok
        if {$figure eq "dvbe_mean_uv" && abs($share) > 0.02} {
            set status MISS
            incr misses
        } elseif {$figure ne "dvbe_mean_uv"} {
            set status "printed, no floor"
        }
        lappend lines [format "%-60s %-24s %16.6g %16.6g %11.3f%% %9s %s" \
            sample_spread $figure $old $new [expr {100 * $share}] 2% $status]
    }
    return [list $lines $misses $compared]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh corners/null_compare.tcl REFERENCE CHANGE ?REPORT?"
        exit 2
    }
    lassign $argv reference change report
    if {[catch {null_compare::compare [file normalize $reference] [file normalize $change]} result]} {
        puts stderr "null_compare.tcl: error: $result"
        exit 1
    }
    lassign $result lines misses compared
    set text [join [concat [list [format "%-60s %-24s %16s %16s %12s %10s %s" \
        run figure reference change difference floor status]] $lines \
        [list "compared $compared figures, $misses over their floor or missing"]] \n]
    puts $text
    if {$report ne {}} {
        set handle [open $report w]
        puts $handle $text
        close $handle
    }
    exit [expr {$misses > 0}]
}
