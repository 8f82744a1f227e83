# ----------------------------------------------------------------------------
# switches.test
# Switch finder on schematic and extracted unit_array
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure switches.tcl]
set extracted [switches::read_file [file join $here cases unit_array_extracted.spice]]

# xschem comments out the top cell's .subckt line, as signoff restores it
proc schematic_netlist {} {
    global here
    set text [switches::read_file [file join $here .. build xschem unit_array.spice]]
    regsub -all -line {^\*\*(\.subckt|\.ends)} $text {\1} text
    regsub -all -line {^\*\+} $text {+} text
    return $text
}

proc devices_of {found keys} {
    set names {}
    foreach key $keys {
        lappend names [dict get $found $key device]
    }
    return $names
}

# ----------------------------------------------------------------------------
# Netlists that must be read
# ----------------------------------------------------------------------------

test switches-1.1 {schematic netlist gives every switch by its name} -body {
    set found [switches::find [schematic_netlist]]
    list [dict size $found] [devices_of $found {i1_0 i6_3 it_6}]
} -result {21 {XMS1_0 XMS6_3 XMST_6}}

test switches-1.2 {schematic probe names the PSP device inside the kit's subcircuit} -body {
    switches::probe [dict get [switches::find [schematic_netlist]] i6_2] xdut.xcore.xarr
} -result {@n.xdut.xcore.xarr.xms6_2.nsg13_lv_pmos[ids]}

test switches-1.3 {extracted netlist with renumbered devices} -body {
    set found [switches::find $extracted]
    list [dict size $found] [devices_of $found {i6_5 it_3 it_4}]
} -result {21 {X9 X0 X2}}

test switches-1.4 {devices with source and drain swapped are found} -body {
    devices_of [switches::find $extracted] {i1_0 i6_3 it_5}
} -result {X36 X20 X34}

test switches-1.5 {a device of the same name in another cell is not counted} -body {
    set other ".subckt other VBE1 G1_0 D0 VDD\nXMS1_0 VBE1 G1_0 D0 VDD sg13_lv_pmos w=2u l=0.5u\n.ends\n"
    set found [switches::find "$other$extracted"]
    list [dict size $found] [dict get $found i1_0 device]
} -result {21 X36}

# ----------------------------------------------------------------------------
# Netlists that must fail
# ----------------------------------------------------------------------------

test switches-2.1 {a missing switch fails} -body {
    regsub -line {^X9 VBE2 G6_5 D5 VDD sg13_lv_pmos.*$} $extracted {} text
    regsub -line {^\+ as=0.68p ps=4.68u w=2u l=0.5u\n(X10 )} $text {\1} text
    switches::find $text
} -returnCodes error -result {no switch found for unit 5 to VBE2}

test switches-2.2 {a duplicated switch fails} -body {
    regsub {\.ends} $extracted "X99 D5 G6_5 VBE2 VDD sg13_lv_pmos w=2u l=0.5u\n.ends" text
    switches::find $text
} -returnCodes error -result {unit 5 has two switches to VBE2: X9 and X99}

test switches-2.3 {a switch on the wrong bus fails} -body {
    regsub {X9 VBE2 G6_5} $extracted {X9 VBE1 G6_5} text
    switches::find $text
} -returnCodes error -match glob -result {device X9 with gate G6_5 connects VBE1 and D5*}

test switches-2.4 {a switch on another unit's drain fails} -body {
    regsub {X9 VBE2 G6_5 D5} $extracted {X9 VBE2 G6_5 D4} text
    switches::find $text
} -returnCodes error -match glob -result {device X9 with gate G6_5 connects VBE2 and D4*}

test switches-2.5 {a netlist without unit_array fails} -body {
    switches::find ".subckt npn_pair VBE1 VBE2 VSS\n.ends\n"
} -returnCodes error -result {no subcircuit unit_array in the netlist}

test switches-2.6 {a missing netlist file fails} -body {
    switches::read_file [file join $here cases none.spice]
} -returnCodes error -match glob -result {no netlist *}

test switches-2.7 {an element that is no kit MOS instance has no probe} -body {
    switches::probe {device M3 model sg13_lv_pmos} xdut.xcore.xarr
} -returnCodes error -match glob -result {*not an instance*}

cleanupTests
