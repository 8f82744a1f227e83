# ----------------------------------------------------------------------------
# currents.tcl
# Synthetic power-down runs with known currents
# ----------------------------------------------------------------------------

# EN falls at 1 us, and the windows run from 3 us to 4 us and 4 us to 5 us.
namespace eval powerdown_case {
    variable timing "0 1e-6 2e-6 1e-6 5e-6"
    variable currents {
        bias 1e-9 startup 2e-10 array 3e-10 drivers 4e-9 mux 1e-11 cells 5e-9 steer_cells 6e-9
    }
}

# Writes powerdown.dat and powerdown.timing into FOLDER. Options: reference
# scales the netlisted core's current against the blocks' sum, decay adds a
# current to drivers that falls from the drop with a 2 us time constant,
# and timing replaces the timing line.
proc powerdown_case::write {folder args} {
    variable timing
    variable currents
    array set option [list reference 1.0 decay 0.0 timing $timing]
    array set option $args
    set sum 0.0
    dict for {name value} $currents {
        set sum [expr {$sum + $value}]
    }
    set rows {}
    for {set step 0} {$step <= 500} {incr step} {
        set time [expr {$step * 10e-9}]
        set extra [expr {$time < 1e-6 ? 0.0 : $option(decay) * exp(-($time - 1e-6) / 2e-6)}]
        set row [list $time [expr {$option(reference) * $sum + $extra}]]
        dict for {name value} $currents {
            lappend row [expr {$name eq "drivers" ? $value + $extra : $value}]
        }
        lappend rows [join $row]
    }
    set handle [open [file join $folder powerdown.dat] w]
    puts $handle "time reference [join [dict keys $currents]]"
    puts $handle [join $rows \n]
    close $handle
    set handle [open [file join $folder powerdown.timing] w]
    puts $handle $option(timing)
    close $handle
}
