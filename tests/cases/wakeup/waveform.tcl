# ----------------------------------------------------------------------------
# waveform.tcl
# Synthetic wake-up runs with known figures
# ----------------------------------------------------------------------------

# k = 1 with a DEM period of 1 us and a sample period of 7 us. Sample edges
# fall at 10.5, 17.5, 24.5 and 31.5 us, DEMCLK rises on every half us. EN
# falls at 19.8 us and rises at 20.8 us.
namespace eval wakeup_case {
    variable timing "0 1.0 0.5e-6 1e-6 7e-6 10.5e-6 19.8e-6 20.8e-6 33.05e-6"
}

# Writes DATA and TIMING into FOLDER. Options: scale2 and scale1 multiply
# ie2 and ie1 over the cycle from 24.5 us to 31.5 us, release is the time
# at which the sequencer's reset rises, ok_fall and ok_rise bound DEM_OK's
# low span, and columns lists the columns written.
proc wakeup_case::write {folder args} {
    variable timing
    array set option {
        scale2 1.0 scale1 1.0 release 21.0e-6 ok_fall 19.85e-6 ok_rise 32.5e-6
        columns {ie1 ie2 dem_ok rst_n} stop 33.05e-6
    }
    array set option $args
    set rows {}
    for {set step 0} {$step * 5e-9 <= $option(stop) + 1e-12} {incr step} {
        set time [expr {$step * 5e-9}]
        set twice [expr {abs($time - 24.5e-6) < 1e-12 || abs($time - 31.5e-6) < 1e-12}]
        foreach side [expr {$twice ? {0 1} : {1}}] {
            set probe [expr {$time + ($side ? 1e-12 : -1e-12)}]
            set inside [expr {$probe > 24.5e-6 && $probe < 31.5e-6}]
            set ie1 [expr {0.4e-6 * ($inside ? $option(scale1) : 1.0)}]
            set ie2 [expr {2.4e-6 * ($inside ? $option(scale2) : 1.0)}]
            set dem_ok [expr {($time >= $option(ok_fall) && $time < $option(ok_rise)) ? 0.0 : 1.0}]
            set rst_n [expr {($time >= 19.805e-6 && $time < $option(release)) ? 0.0 : 1.0}]
            set row [list $time]
            foreach name $option(columns) {
                lappend row [set $name]
            }
            lappend rows [join $row]
        }
    }
    set handle [open [file join $folder wakeup.dat] w]
    puts $handle "time [join $option(columns)]"
    puts $handle [join $rows \n]
    close $handle
    set handle [open [file join $folder wakeup.timing] w]
    puts $handle $timing
    close $handle
}
