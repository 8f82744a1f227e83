# ----------------------------------------------------------------------------
# modulator.test
# Known-answer tests of the modulator bench in Icarus
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set folder [makeDirectory modulator_cases]
set program [file join $folder modulator_tb.vvp]

# The model's own typical parameters stand in for the block runs.
exec iverilog -g2012 -Wno-timescale -o $program [file join $root svbench modulator_tb.sv] \
    [file join $root model sopra_ratio_model.sv] [file join $root rtl dem_sequencer.sv]

proc convert {args} {
    global program
    set figures {}
    foreach line [split [exec vvp -n $program {*}$args 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set matched [convert +conversions=60 +mismatch=0 +pair_devices=8]
set mismatched [convert +conversions=60 +mismatch=0.01 +area_error1=0 +area_error2=0]
set doubled [convert +conversions=60 +mismatch=0.02]

# Pair areas 2% apart either way, and both 2% large
set wider [convert +conversions=60 +mismatch=0.01 +area_error1=0.02 +area_error2=-0.02]
set narrower [convert +conversions=60 +mismatch=0.01 +area_error1=-0.02 +area_error2=0.02]
set larger [convert +conversions=60 +mismatch=0.01 +area_error1=0.02 +area_error2=0.02]

# DVBE and VBE that a pair area ratio moves at the mean conversion
# temperature, 42.5 C, with the model's typical ideality of 1.02
proc diode_shift {ratio} {
    return [expr {1e6 * 1.02 * 1.380649e-23 * (42.5 + 273.15) / 1.602176634e-19 * log($ratio)}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# ----------------------------------------------------------------------------
# Matched units
# ----------------------------------------------------------------------------

test modulator-1.1 {with matched units every scheme reads the matched noise} -body {
    lmap scheme {k1 k2 off conventional} {dict get $matched noise_delta_${scheme}_db}
} -result {0.0000 0.0000 0.0000 0.0000}

test modulator-1.2 {quantization noise of 192 cycles lies between 5 mK and 20 mK} -body {
    set noise [dict get $matched noise_matched_mk]
    expr {$noise > 5 && $noise < 20}
} -result 1

test modulator-1.3 {slope of temperature against the ideal ratio is near 600 K} -body {
    set slope [dict get $matched slope_k]
    expr {$slope > 500 && $slope < 700}
} -result 1

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# The dissertation's section 3.4 reports 15.6 dB for the conventional scheme
# at 1% mismatch, and twice the mismatch adds about 6 dB.
test modulator-2.1 {1% mismatch: conventional DEM 10 dB to 20 dB above matched} -body {
    set rise [dict get $mismatched noise_delta_conventional_db]
    expr {$rise > 10 && $rise < 20}
} -result 1

test modulator-2.2 {2% mismatch raises the conventional scheme by about 6 dB more} -body {
    set step [expr {[dict get $doubled noise_delta_conventional_db]
        - [dict get $mismatched noise_delta_conventional_db]}]
    expr {$step > 4.5 && $step < 7.5}
} -result 1

test modulator-2.3 {whole rotations stay within 1 dB of matched} -body {
    expr {abs([dict get $mismatched noise_delta_db]) < 1}
} -result 1

test modulator-2.4 {DEM off leaves an offset of the sign and size of unit 0's error} -body {
    # Unit 0 draws +1.15% from the fixed seed, so VBE1 rises, DVBE falls and
    # the reading falls by about 0.6% of 300 K
    set offset [dict get $mismatched offset_off_mk]
    expr {$offset < -1000 && $offset > -2500}
} -result 1

# ----------------------------------------------------------------------------
# Chopping
# ----------------------------------------------------------------------------

test modulator-4.1 {straight: DVBE moves by n VT ln(Is1/Is2)} -body {
    list [near [dict get $wider chop_off_dvbe_shift_uv] [diode_shift [expr {1.02 / 0.98}]] 2e-3] \
        [near [dict get $narrower chop_off_dvbe_shift_uv] [diode_shift [expr {0.98 / 1.02}]] 2e-3]
} -result {1 1}

test modulator-4.2 {chopped: the mean DVBE of both halves keeps none of it} -body {
    set limit [expr {1e-3 * abs([dict get $wider chop_off_dvbe_shift_uv])}]
    list [expr {abs([dict get $wider chop_on_dvbe_shift_uv]) < $limit}] \
        [expr {abs([dict get $narrower chop_on_dvbe_shift_uv]) < $limit}]
} -result {1 1}

test modulator-4.3 {straight: the reading moves by kelvins with the sign of ln(Is1/Is2)} -body {
    set base [dict get $mismatched offset_k1_mk]
    list [expr {[dict get $wider chop_off_offset_mk] - $base > 2000}] \
        [expr {[dict get $narrower chop_off_offset_mk] - $base < -2000}]
} -result {1 1}

# The mean of the two readings keeps a term in the square of ln(Is1/Is2),
# about -39 mK here, so the bound is 2% of the straight offset
test modulator-4.4 {chopped: the reading keeps under 2% of the straight offset} -body {
    set base [dict get $mismatched offset_k1_mk]
    lmap run [list $wider $narrower] {
        expr {abs([dict get $run chop_on_offset_mk] - $base) < 0.02 * abs([dict get $run chop_off_offset_mk] - $base)}
    }
} -result {1 1}

test modulator-4.5 {with the pair matched the straight halves read as DEM at k = 1} -body {
    list [expr {[dict get $mismatched chop_off_offset_mk] == [dict get $mismatched offset_k1_mk]}] \
        [expr {[dict get $mismatched chop_off_noise_mk] == [dict get $mismatched noise_k1_mk]}] \
        [dict get $mismatched chop_off_dvbe_shift_uv]
} -result {1 1 0.0000}

test modulator-4.6 {a common area error moves VBE in both halves, and chopping keeps it} -body {
    list [near [dict get $larger chop_off_vbe_shift_uv] [expr {-[diode_shift 1.02]}] 2e-3] \
        [near [dict get $larger chop_on_vbe_shift_uv] [expr {-[diode_shift 1.02]}] 2e-3] \
        [expr {abs([dict get $larger chop_on_offset_mk] - [dict get $larger chop_off_offset_mk]) < 1}]
} -result {1 1 1}

test modulator-4.7 {four times the devices halve each side's area draw} -body {
    list [format %.3f [expr {[dict get $doubled pair_area_error1_pct] / [dict get $matched pair_area_error1_pct]}]] \
        [format %.3f [expr {[dict get $doubled pair_area_error2_pct] / [dict get $matched pair_area_error2_pct]}]]
} -result {2.000 2.000}

test modulator-4.8 {the first chopped cycle's samples have settled} -body {
    expr {[dict get $wider chop_first_cycle_uv] < 0.1}
} -result 1

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

test modulator-3.1 {too few conversions stop the run} -body {
    convert +conversions=5
} -returnCodes error -match glob -result {*conversions must be*}

test modulator-3.2 {a missing parameter file stops the run} -body {
    convert +conversions=60 +model_parameters=[file join $folder none.txt]
} -returnCodes error -match glob -result {*no model parameter file*}

test modulator-3.3 {one pair area error alone stops the run} -body {
    convert +conversions=10 +area_error2=0.01
} -returnCodes error -match glob -result {*area_error1 and area_error2 must be given together*}

test modulator-3.4 {a pair without devices stops the run} -body {
    convert +conversions=10 +pair_devices=0
} -returnCodes error -match glob -result {*pair_devices must be at least 1*}

# A parameter file of the model's typical values, with the chopped
# transition charges for the units listed
proc parameter_file {name chopped_units} {
    global folder
    set path [file join $folder $name]
    set handle [open $path w]
    foreach {parameter value} {
        reference_voltage_vbe1 0.623 reference_voltage_vbe2 0.670 leakage_vbe1 0 leakage_vbe2 0
        saturation_current_vbe1 2.5e-17 saturation_current_vbe2 2.5e-17 ideality_vbe1 1.02
        ideality_vbe2 1.02 node_capacitance_vbe1 1.05e-12 node_capacitance_vbe2 1.05e-12 temperature 27
    } {
        puts $handle "$parameter $value"
    }
    for {set unit 0} {$unit < 7} {incr unit} {
        foreach {parameter value} {
            unit_current_vbe1 0.4e-6 unit_current_vbe2 0.4e-6 unit_current_test 0.4e-6
            output_resistance_vbe1 4e11 output_resistance_vbe2 4e11
            transition_charge_vbe1 0 transition_charge_vbe2 0
        } {
            puts $handle "$parameter\[$unit\] $value"
        }
        if {$unit in $chopped_units} {
            puts $handle "chopped_transition_charge_vbe1\[$unit\] 0"
            puts $handle "chopped_transition_charge_vbe2\[$unit\] 0"
        }
    }
    close $handle
    return $path
}

test modulator-3.5 {a parameter file without chopped charges stops the first chopped run} -body {
    convert +conversions=10 +model_parameters=[parameter_file straight.txt {}]
} -returnCodes error -match glob -result {*chopped transition at * without chopped transition charges*}

test modulator-3.6 {a parameter file with part of the chopped charges stops the run} -body {
    convert +conversions=10 +model_parameters=[parameter_file partial.txt {0 1 2 3 4 5}]
} -returnCodes error -match glob -result {*gives part of the chopped transition charges*}

test modulator-3.7 {a parameter file with every chopped charge runs} -body {
    dict get [convert +conversions=10 +model_parameters=[parameter_file whole.txt {0 1 2 3 4 5 6}]] conversions
} -result 10

cleanupTests
