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
exec iverilog -g2012 -Wno-timescale -o $program [file join $root bench modulator_tb.sv] \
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

set matched [convert +conversions=60 +mismatch=0]
set mismatched [convert +conversions=60 +mismatch=0.01]
set doubled [convert +conversions=60 +mismatch=0.02]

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
# Bad inputs
# ----------------------------------------------------------------------------

test modulator-3.1 {too few conversions stop the run} -body {
    convert +conversions=5
} -returnCodes error -match glob -result {*conversions must be*}

test modulator-3.2 {a missing parameter file stops the run} -body {
    convert +conversions=60 +model_parameters=[file join $folder none.txt]
} -returnCodes error -match glob -result {*no model parameter file*}

cleanupTests
