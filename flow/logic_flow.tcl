#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_flow.tcl
# Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

package require json

namespace eval logic_flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design dem_sequencer
    variable platform ihp-sg13g2

    # DEMCLK is 2.1798 us at k = 2. The flow times it at 2.0 us, so a DEMCLK
    # up to 9% fast still meets timing.
    variable period_ns 2000.0

    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable threads 2
}

# ----------------------------------------------------------------------------
# Flow configuration
# ----------------------------------------------------------------------------

proc logic_flow::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc logic_flow::library {corner} {
    variable corners
    return "\$(PLATFORM_DIR)/lib/[dict get $corners $corner]"
}

# Yosys' own Verilog reader takes the sequencer as it stands, but the
# project's synthesis check reads it with read_slang, so the flow uses the
# same front end.
proc logic_flow::write_config {folder} {
    variable root
    variable design
    variable platform
    variable threads
    set text [string map [list @DESIGN@ $design @PLATFORM@ $platform @FOLDER@ $folder \
        @SOURCE@ [file join $root rtl $design.sv] @THREADS@ $threads \
        @SLOW@ [library slow] @FAST@ [library fast]] {
export DESIGN_NAME        = @DESIGN@
export DESIGN_NICKNAME    = @DESIGN@
export PLATFORM           = @PLATFORM@
export VERILOG_FILES      = @SOURCE@
export SDC_FILE           = @FOLDER@/@DESIGN@.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export NUM_CORES          = @THREADS@

export CORNERS        = slow fast
export SLOW_LIB_FILES = @SLOW@
export FAST_LIB_FILES = @FAST@

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# With 68 flip-flops the clock tree's root would drive 16 leaf buffers
# against the fanout limit of 8, so buffers are also placed at its branching
# points. CTS_ARGS replaces the flow's own arguments, which it repeats.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 -branching_point_buffers_distance 1
export HOLD_SLACK_MARGIN = 0.15

export MAKE_TRACKS   = @FOLDER@/make_tracks.tcl
export FASTROUTE_TCL = @FOLDER@/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
}]
    write_file [file join $folder config.mk] [string trimleft $text]

    # Tracks on the cells' own grid
    set tracks {}
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
    }
    append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
    append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
    write_file [file join $folder make_tracks.tcl] $tracks

    write_file [file join $folder fastroute.tcl] [string trimleft {
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}]
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

proc logic_flow::write_sdc {folder} {
    variable design
    variable period_ns
    set text [string map [list @DESIGN@ $design @PERIOD@ $period_ns] {
# ----------------------------------------------------------------------------
# @DESIGN@.sdc
# Sequencer constraints for the OpenROAD flow
# ----------------------------------------------------------------------------

current_design @DESIGN@

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# DEMCLK at 2.0 us, 9% faster than at k = 2
set clk_period @PERIOD@
create_clock -name DEMCLK -period $clk_period [get_ports DEMCLK]

# SCLK rises with every 14th DEMCLK rising edge from the same source (7k
# periods at k = 2), so the two clocks are timed as one synchronous group.
# Paths between them, such as the DEMCLK toggle bit taken by the SCLK
# flip-flops, are timed on the nearest pair of edges. SCLK also reaches the
# falling-edge sampler as data, where it is timed against the DEMCLK falling
# edge half a period later.
create_clock -name SCLK -period [expr {14 * $clk_period}] \
    -waveform [list 0 [expr {7 * $clk_period}]] [get_ports SCLK]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Asynchronous and static inputs
# ----------------------------------------------------------------------------

# RST_N asserts at any time and reaches only the clear pins of the two-stage
# release synchroniser on DEMCLK. Its path is held under 20 ns and has no
# removal check, because the synchroniser takes the release at any phase.
set_max_delay 20 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# The synchronised reset leaves the second stage on DEMCLK, so recovery and
# removal at every clear pin that it drives are timed with no exception.

# TEST_EN, TEST_SEL and CHOP change at any phase and each enters the first
# stage of a two-stage synchroniser on DEMCLK. Their paths are held under
# 20 ns, with no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_ports {TEST_EN TEST_SEL[*] CHOP}]
set_false_path -hold -from [get_ports {TEST_EN TEST_SEL[*] CHOP}]

# KSEL is a static setting, so no path from it is timed
set_false_path -from [get_ports KSEL]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The routing outputs drive the steer drivers directly, with no register
# after them, and DEM_OK and PHASE leave the core through buffers. Each
# output must settle within 50 ns of the DEMCLK rising edge.
set_output_delay -clock DEMCLK -max [expr {$clk_period - 50}] [all_outputs]
set_output_delay -clock DEMCLK -min 0 [all_outputs]
}]
    write_file [file join $folder $design.sdc] [string trimleft $text]
}

# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

proc logic_flow::results {folder} {
    variable design
    variable platform
    return [file join $folder results $platform $design base]
}

proc logic_flow::run_flow {folder} {
    global env
    set log [file join $folder flow.log]
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $folder config.mk] \
        WORK_HOME=$folder FLOW_HOME=$env(FLOW_HOME) finish]
    if {[catch {exec env -u MAKEFLAGS -u MAKELEVEL {*}$command >$log 2>@1} message]} {
        error "flow failed, see $log"
    }
}

# ----------------------------------------------------------------------------
# Timing on the final layout, one corner at a time
# ----------------------------------------------------------------------------

proc logic_flow::run_timing {folder corner} {
    global env
    variable design
    variable platform
    variable corners
    set results [results $folder]
    set platform_dir [file join $env(FLOW_HOME) platforms $platform]
    set report [file join $folder timing_$corner.rpt]
    file delete -force $report [file join $folder electrical_$corner.rpt]

    set script [string map [list @RESULTS@ $results @LIBERTY@ \
        [file join $platform_dir lib [dict get $corners $corner]] \
        @SDC@ [file join $folder $design.sdc] @REPORT@ $report \
        @ELECTRICAL@ [file join $folder electrical_$corner.rpt]] {
read_db @RESULTS@/6_final.odb
read_liberty @LIBERTY@
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @RESULTS@/6_final.spef
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -format end -group_path_count 20 > @REPORT@
report_checks -path_delay min -format end -group_path_count 20 >> @REPORT@
check_setup -verbose >> @REPORT@
report_check_types -max_slew -max_capacitance -max_fanout -violators > @ELECTRICAL@
}]
    set path [file join $folder timing_$corner.tcl]
    write_file $path $script
    set log [file join $folder timing_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 $path >$log 2>@1}]} {
        error "timing at the $corner corner failed, see $log"
    }
    check_log [read_report $log]
    return [list [read_report $report] [read_report [file join $folder electrical_$corner.rpt]]]
}

# A constraint that names nothing is only a warning to OpenSTA, and the
# paths that it meant go untimed, so any warning fails the run.
proc logic_flow::check_log {text} {
    foreach line [split $text \n] {
        if {[regexp {^\[(WARNING|ERROR) } $line] || [regexp {^(Warning|Error): } $line]} {
            error "timing session: $line"
        }
    }
}

proc logic_flow::read_report {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Worst slack of each check in a report of report_checks -format end.
# Recovery and removal come from the group asynchronous. Setup and hold come
# from the clock groups and from the group path delay, which holds the bounds
# set by set_max_delay.
proc logic_flow::worst_slacks {text} {
    set worst {}
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^(max_delay/setup|min_delay/hold) group (.+)$} [string trim $line] -> type group]} {
            set asynchronous [expr {$group eq "asynchronous"}]
            if {$type eq "max_delay/setup"} {
                set section [expr {$asynchronous ? "recovery" : "setup"}]
            } else {
                set section [expr {$asynchronous ? "removal" : "hold"}]
            }
            continue
        }
        if {[regexp {\((MET|VIOLATED)\)\s*$} $line]} {
            if {$section eq {}} {
                error "slack outside a path group: $line"
            }
            if {![regexp {^\s*\S.*\s(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+\((MET|VIOLATED)\)\s*$} \
                      $line -> required actual slack state]} {
                error "unreadable slack line: $line"
            }
            if {($slack < 0) != ($state eq "VIOLATED")} {
                error "slack and verdict disagree: $line"
            }
            if {![dict exists $worst $section] || $slack < [dict get $worst $section]} {
                dict set worst $section $slack
            }
        }
    }
    return $worst
}

# Pins over Liberty's or the constraints' slew, capacitance or fanout limit,
# from report_check_types -violators
proc logic_flow::electrical_count {text} {
    return [regexp -all -line {\(VIOLATED\)\s*$} $text]
}

proc logic_flow::slack {worst check corner} {
    if {![dict exists $worst $check]} {
        error "no $check slack in the report of the $corner corner"
    }
    return [dict get $worst $check]
}

# ----------------------------------------------------------------------------
# Route violations and size
# ----------------------------------------------------------------------------

proc logic_flow::read_metrics {path} {
    if {![file exists $path]} {
        error "missing metrics file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![string match "\{*" [string trimleft $text]] || [catch {json::json2dict $text} metrics]} {
        error "unreadable metrics file $path"
    }
    return $metrics
}

proc logic_flow::metric {metrics name} {
    if {![dict exists $metrics $name]} {
        error "metric $name missing"
    }
    set value [dict get $metrics $name]
    if {![string is double -strict $value]} {
        error "metric $name is not a number: $value"
    }
    return $value
}

# Entries of the detailed router's own report, one 'violation type' each
proc logic_flow::drc_count {path} {
    if {![file exists $path]} {
        error "missing routing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -all -line {^\s*violation type:} $text]
}

# Violations after detailed routing, from its metrics: the router's DRC count,
# which must agree with its report, and the nets that break the antenna rule
# in its closing check_antennas.
proc logic_flow::route_violations {metrics report} {
    set drc [metric $metrics detailedroute__route__drc_errors]
    set listed [drc_count $report]
    if {$listed != $drc} {
        error "routing report lists $listed violations, its metrics $drc"
    }
    return [expr {int($drc) + int([metric $metrics detailedroute__antenna__violating__nets])}]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc logic_flow::main {argv} {
    global env
    variable root
    variable design
    variable platform

    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } elseif {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } else {
        set folder [file join $root build flow]
    }
    set folder [file normalize $folder]
    file mkdir $folder
    foreach name {results logs reports objects} {
        file delete -force [file join $folder $name]
    }

    write_config $folder
    write_sdc $folder
    set start [clock seconds]
    run_flow $folder
    set elapsed [expr {[clock seconds] - $start}]

    set reports [file join $folder reports $platform $design base]
    set logs [file join $folder logs $platform $design base]
    set violations [route_violations [read_metrics [file join $logs 5_2_route.json]] \
                        [file join $reports 5_route_drc.rpt]]
    set metrics [read_metrics [file join $logs 6_report.json]]

    lassign [run_timing $folder slow] slow electrical_slow
    lassign [run_timing $folder fast] fast electrical_fast
    set worst_slow [worst_slacks $slow]
    set worst_fast [worst_slacks $fast]

    puts "route_violations = $violations"
    puts "setup_slack_ns = [slack $worst_slow setup slow]"
    puts "hold_slack_ns = [slack $worst_fast hold fast]"
    puts "recovery_slack_ns = [slack $worst_slow recovery slow]"
    puts "removal_slack_ns = [slack $worst_fast removal fast]"
    puts "electrical_violations = [expr {[electrical_count $electrical_slow] + [electrical_count $electrical_fast]}]"
    puts "cell_count = [metric $metrics finish__design__instance__count__stdcell]"
    puts "cell_area_um2 = [metric $metrics finish__design__instance__area__stdcell]"
    puts "flow_seconds = $elapsed"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_flow::main $argv} message]} {
        puts stderr "logic_flow: $message"
        exit 1
    }
}
