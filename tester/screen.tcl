# ----------------------------------------------------------------------------
# screen.tcl
# Production screen of the unit currents through ATEST
# ----------------------------------------------------------------------------

namespace eval screen {
    variable units       7
    variable force_volts 0.70

    # Limits
    # The spread limit comes from make screen-yield, the fixed-seed mismatch
    # run of the atest bench at slow_cold (30 samples). On the schematic its
    # largest spread was 1.46% and its mean plus 3 sigma 1.72%, so 2.0% leaves
    # about one sigma of guard band. On the extracted core the same run gave
    # 1.21% and 1.44% (mean 0.77%, sigma 0.22%), all 30 passing. The code-7
    # limit is the bench's own 1 nA bound on the test path's leakage.
    variable spread_limit_pct 2.0
    variable code7_limit_na   1.0
}

# ----------------------------------------------------------------------------
# Tester sequence
# ----------------------------------------------------------------------------

# FORCE, SELECT and MEASURE are command prefixes of the test program, called
# as {*}$force VOLTS, {*}$select CODE and {*}$measure, which returns the
# ATEST current in amperes. Returns the dict of screen::judge. A command
# that fails gives a fail, never a pass.
proc screen::run {force select measure} {
    variable force_volts
    set readings {}
    if {[catch {
        {*}$force $force_volts
        for {set code 0} {$code <= 7} {incr code} {
            {*}$select $code
            lappend readings [list $code [{*}$measure]]
        }
    } message]} {
        return [dict create result fail reason "tester command failed: $message" readings $readings]
    }
    return [judge $readings]
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

# READINGS is a list of {CODE AMPERES} pairs for codes 0 to 7 in order.
# Returns a dict: result (pass or fail), reason, currents_na (codes 0 to 6),
# mean_na, spread_pct (largest departure of a unit from the mean of the
# seven), worst_unit, departure_pct (signed), code7_na and the two limits.
proc screen::judge {readings} {
    variable units
    variable spread_limit_pct
    variable code7_limit_na
    set result [dict create result fail reason {} readings $readings \
        spread_limit_pct $spread_limit_pct code7_limit_na $code7_limit_na]

    # Readings
    if {[catch {llength $readings} count]} {
        dict set result reason "readings are not a list"
        return $result
    }
    if {$count != $units + 1} {
        dict set result reason "expected [expr {$units + 1}] readings, got $count"
        return $result
    }
    set currents {}
    set expected 0
    foreach reading $readings {
        if {[catch {llength $reading} size] || $size != 2} {
            dict set result reason "reading '$reading' is not a code and a current"
            return $result
        }
        lassign $reading code value
        if {![string is integer -strict $code] || $code != $expected} {
            dict set result reason "reading for code $code where code $expected was due"
            return $result
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            dict set result reason "code $code reads '$value', not a current"
            return $result
        }
        if {$code < $units && $value <= 0} {
            dict set result reason "code $code reads [format %.4g [expr {1e9 * $value}]] nA, not a unit current"
            return $result
        }
        lappend currents [expr {double($value)}]
        incr expected
    }

    # Spread and leakage
    set unit_currents [lrange $currents 0 end-1]
    set mean [expr {[tcl::mathop::+ {*}$unit_currents] / $units}]
    set spread 0.0
    set departure 0.0
    set worst 0
    for {set unit 0} {$unit < $units} {incr unit} {
        set offset [expr {100.0 * ([lindex $unit_currents $unit] / $mean - 1.0)}]
        if {abs($offset) > $spread} {
            set spread [expr {abs($offset)}]
            set departure $offset
            set worst $unit
        }
    }
    set code7_na [expr {1e9 * [lindex $currents end]}]
    set currents_na {}
    foreach value $unit_currents {
        lappend currents_na [expr {1e9 * $value}]
    }
    dict set result currents_na $currents_na
    dict set result mean_na [expr {1e9 * $mean}]
    dict set result spread_pct $spread
    dict set result worst_unit $worst
    dict set result departure_pct $departure
    dict set result code7_na $code7_na

    if {$spread > $spread_limit_pct} {
        dict set result reason [format "unit %d departs %.3f%% from the mean, limit %.3f%%" $worst $departure $spread_limit_pct]
    } elseif {abs($code7_na) > $code7_limit_na} {
        dict set result reason [format "code 7 reads %.3f nA, limit %.3f nA" $code7_na $code7_limit_na]
    } else {
        dict set result result pass
    }
    return $result
}
