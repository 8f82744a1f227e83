#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# powerdown_liberty.tcl
# Sequencer in reset, its power from the typical Liberty
# ----------------------------------------------------------------------------

# The mapped sequencer is held in reset in Icarus for two sample periods at
# k = 2, with its clocks running and with them stopped, and OpenSTA turns
# each activity file into power with the typical Liberty (1.20 V, 25 C).
# OpenSTA reads an activity file only with a clock defined, and takes the
# clock's own activity where DEMCLK does not move, so the stopped figure is
# the report's leakage alone.

set root [pwd]
source [file join $root bench measure powerdown.tcl]

proc fail {message} {
    puts stderr "powerdown_liberty: $message"
    exit 1
}

foreach name {SIGNOFF_DIR PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set gates [file join $root build logic dem_sequencer_gates.v]
set liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set volts 1.2
set k 2

if {[catch {
    # Activity in reset
    set vvp [file join $folder powerdown_logic.vvp]
    exec iverilog -g2012 -gno-specify -o $vvp [file join $root svbench powerdown_logic_tb.sv] $gates \
        [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v] 2>@1
    foreach clocks {0 1} {
        set vcd [file join $folder powerdown_clocks$clocks.vcd]
        file delete $vcd
        exec vvp -n $vvp +k=$k +clocks=$clocks +vcd=$vcd >@stdout
        if {![file exists $vcd] || [file size $vcd] == 0} {
            error "Icarus wrote no activity file for clocks=$clocks"
        }

        # Power
        set script [file join $folder powerdown_clocks$clocks.tcl]
        set handle [open $script w]
        puts $handle "read_liberty $liberty"
        puts $handle "read_verilog $gates"
        puts $handle "link_design dem_sequencer"
        puts $handle "create_clock -name demclk -period [expr {30517.578125 / (7 * $k)}] \[get_ports DEMCLK\]"
        puts $handle "set_load 0.003 \[all_outputs\]"
        puts $handle "read_vcd -scope powerdown_logic_tb/dut $vcd"
        puts $handle "report_power"
        close $handle
        set report [exec sta -no_splash -exit $script 2>@1]
        set handle [open [file join $folder powerdown_clocks$clocks.rpt] w]
        puts $handle $report
        close $handle
        lassign [powerdown::power_columns $report] internal switching leakage
        if {$clocks} {
            dict set figures liberty_running_na [expr {1e9 * ($internal + $switching + $leakage) / $volts}]
            dict set figures liberty_running_leakage_na [expr {1e9 * $leakage / $volts}]
        } else {
            dict set figures liberty_stopped_na [expr {1e9 * $leakage / $volts}]
        }
    }
} message]} {
    fail $message
}
dict for {name value} $figures {
    puts [format "%-28s = %.6g" $name $value]
}
