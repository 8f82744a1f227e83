# ----------------------------------------------------------------------------
# probes.test
# Probe markers and deck runner on both netlists
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench measure probes.tcl]

# xschem comments out the top cell's .subckt line, as signoff restores it
proc schematic {cell} {
    global root
    set text [switches::read_file [file join $root build xschem $cell.spice]]
    regsub -all -line {^\*\*(\.subckt|\.ends)} $text {\1} text
    regsub -all -line {^\*\+} $text {+} text
    return $text
}

proc case {name} {
    global here
    return [switches::read_file [file join $here cases $name]]
}

set schematic "[schematic npn_pair][schematic unit_array]"
set extracted "[case npn_pair_extracted.spice][case unit_array_extracted.spice]"

# ----------------------------------------------------------------------------
# Finders
# ----------------------------------------------------------------------------

test probes-1.1 {schematic npn13G2 on each bus by name} -body {
    list [probes::find_npn $schematic VBE1] [probes::find_npn $schematic vbe2]
} -result [list [lmap letter {A B C D E F G H I J} {list XQ1$letter npn13G2}] \
                [lmap letter {A B C D E F G H I J} {list XQ2$letter npn13G2}]]

# Ten devices a side, as extraction numbers them along the row
set extracted_vbe1 {X0 X3 X6 X8 X10 X12 X14 X16 X18 X20}
set extracted_vbe2 {X2 X5 X7 X9 X11 X13 X15 X17 X19 X21}

proc emitters {path devices} {
    return [lmap device $devices {string cat @q. $path . [string tolower $device] .qnpn13g2\[ie\]}]
}

test probes-1.2 {extracted npn13G2 renamed, continuation line joined} -body {
    list [probes::find_npn $extracted VBE1] [probes::find_npn $extracted VBE2]
} -result [list [lmap device $extracted_vbe1 {list $device npn13g2}] [lmap device $extracted_vbe2 {list $device npn13g2}]]

test probes-1.3 {extracted switch by its gate net} -body {
    list [probes::find_switch $extracted G6_5] [probes::find_switch $extracted gt_3]
} -result {{{X9 sg13_lv_pmos}} {{X0 sg13_lv_pmos}}}

test probes-1.4 {unit source by its drain net, parallel devices kept} -body {
    list [probes::find_source $schematic D0] [probes::find_source $extracted D0]
} -result {{{XMUNIT0 sg13_lv_pmos}} {{X15 sg13_lv_pmos} {X17 sg13_lv_pmos}}}

# ----------------------------------------------------------------------------
# Marker expansion
# ----------------------------------------------------------------------------

test probes-2.1 {schematic emitter sum keeps the schematic names} -body {
    probes::expand {let ie1 = -<<npn xdut.xcore.xnpn VBE1 ie>>} $schematic
} -result "let ie1 = -([join [lmap letter {a b c d e f g h i j} {string cat @q.xdut.xcore.xnpn.xq1 $letter .qnpn13g2\[ie\]}] { + }])"

test probes-2.2 {extracted emitters listed on a .save line} -body {
    probes::expand {.save <<npn xcore_open.xnpn VBE2 ie>> v(vbe2)} $extracted
} -result ".save [join [emitters xcore_open.xnpn $extracted_vbe2]] v(vbe2)"

test probes-2.3 {two markers on one line, other lines untouched} -body {
    probes::expand "* title\nlet d = <<npn x.y VBE2 ie>> - <<npn x.y VBE1 ie>>\n.end" $extracted
} -result "* title\nlet d = ([join [emitters x.y $extracted_vbe2] { + }]) - ([join [emitters x.y $extracted_vbe1] { + }])\n.end"

test probes-2.4 {switch marker reads the PSP device inside the kit's subcircuit} -body {
    list [probes::expand {let i6_5 = <<switch xdut.xcore.xarr G6_5 ids>>} $extracted] \
        [probes::expand {let i6_5 = <<switch xdut.xcore.xarr G6_5 ids>>} $schematic]
} -result {{let i6_5 = (@n.xdut.xcore.xarr.x9.nsg13_lv_pmos[ids])} {let i6_5 = (@n.xdut.xcore.xarr.xms6_5.nsg13_lv_pmos[ids])}}

test probes-2.5 {source marker sums the parallel devices of one unit} -body {
    probes::expand {let vth = <<source xarrc D0 vth>>} $extracted
} -result {let vth = (@n.xarrc.x15.nsg13_lv_pmos[vth] + @n.xarrc.x17.nsg13_lv_pmos[vth])}

test probes-2.6 {an alter line is repeated for each finger of a unit} -body {
    probes::expand "  alter <<source xarr D0 delvto>> = \$&skew_d0" $extracted
} -result "  alter @n.xarr.x15.nsg13_lv_pmos\[delvto\] = \$&skew_d0\n  alter @n.xarr.x17.nsg13_lv_pmos\[delvto\] = \$&skew_d0"

test probes-2.7 {an alter line of the schematic stays one line} -body {
    probes::expand {alter <<source xarr D3 delvto>> = 7e-4} $schematic
} -result {alter @n.xarr.xmunit3.nsg13_lv_pmos[delvto] = 7e-4}

test probes-2.8 {an alter line with two markers fails} -body {
    probes::expand {alter <<source xarr D0 delvto>> = <<source xarr D1 delvto>>} $extracted
} -returnCodes error -match glob -result {alter line * holds more than one marker}

# ----------------------------------------------------------------------------
# Markers and netlists that must fail
# ----------------------------------------------------------------------------

test probes-3.1 {a net with no npn13G2 fails} -body {
    probes::expand {.save <<npn xdut.xcore.xnpn TBUS ie>>} $extracted
} -returnCodes error -result {no npn13G2 of npn_pair has its collector and base on TBUS}

test probes-3.2 {a gate net with no switch fails} -body {
    probes::expand {let x = <<switch xdut.xcore.xarr VBP ids>>} $extracted
} -returnCodes error -result {VBP is no switch gate net of unit_array}

test probes-3.3 {a drain net with no unit source fails} -body {
    probes::find_source $extracted D7
} -returnCodes error -result {no unit source of unit_array has its drain on D7}

test probes-3.4 {a marker of unknown kind or short of words fails} -body {
    list [catch {probes::expand {<<pnp x VBE1 ie>>} $extracted} one] $one \
        [catch {probes::expand {<<npn x VBE1>>} $extracted} two] $two
} -result {1 {marker <<pnp x VBE1 ie>> has unknown kind pnp} 1 {marker <<npn x VBE1>> is not <<KIND PATH NET PARAMETER>>}}

test probes-3.5 {an unclosed marker fails} -body {
    probes::expand {let x = <<npn x VBE1 ie} $extracted
} -returnCodes error -match glob -result {unclosed marker*}

test probes-3.6 {a missing netlist fails} -body {
    switches::read_file [file join $here cases none.spice]
} -returnCodes error -match glob -result {no netlist *}

test probes-3.7 {a garbled netlist cut short fails} -body {
    probes::find_npn [case npn_pair_garbled.spice] VBE1
} -returnCodes error -result {subcircuit npn_pair has no .ends}

test probes-3.8 {an npn13G2 line short of terminals fails} -body {
    regsub {X2 VBE2 VBE2 VSS VSS} $extracted {X2 VBE2 VBE2 VSS} text
    probes::find_npn $text VBE2
} -returnCodes error -result {device X2 has 3 terminals, not 4}

test probes-3.9 {a netlist without npn_pair fails} -body {
    probes::find_npn [case unit_array_extracted.spice] VBE1
} -returnCodes error -result {no subcircuit npn_pair in the netlist}

# ----------------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------------

set folder [makeDirectory run_deck]
set header [makeFile ".param vdd=1.2\n" header.spice $folder]
set netlist [file join $here cases npn_pair_extracted.spice]

# Exit status, stdout and stderr of one run
proc run_deck {deck netlist} {
    global root folder header env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set status [catch {exec tclsh [file join $root bench run_deck.tcl] $deck 2> [file join $folder stderr]} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    if {$status} {
        set output {}
    }
    set handle [open [file join $folder stderr]]
    set errors [string trim [read $handle]]
    close $handle
    return [list $status $output $errors]
}

test probes-4.1 {a known divider runs and prints its figures} -body {
    cd $root
    lassign [run_deck [file join $here cases divider.sp] $netlist] status output errors
    list $status $output [file exists [file join $folder divider_load.spice]]
} -result [list 0 "out_v = 6.0000000000e-01\nratio_pct = 5.0000000000e+01" 1]

test probes-4.2 {a deck with a marker on a net without a device fails before ngspice} -body {
    cd $root
    file delete [file join $folder missing_npn.sp]
    lassign [run_deck [file join $here cases missing_npn.sp] $netlist] status output errors
    list $status $errors [file exists [file join $folder missing_npn.sp]]
} -result {1 {missing_npn: no npn13G2 of npn_pair has its collector and base on TBUS} 0}

test probes-4.3 {a missing netlist fails} -body {
    cd $root
    lassign [run_deck [file join $here cases divider.sp] [file join $here cases none.spice]] status output errors
    list $status $errors
} -match glob -result {1 {divider: no netlist *none.spice}}

test probes-4.4 {an ngspice error voids the run} -body {
    cd $root
    set deck [makeFile "broken deck\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n" broken.sp $folder]
    lassign [run_deck $deck $netlist] status output errors
    list $status $output $errors
} -match glob -result {1 {} {broken: ngspice reported *}}

cleanupTests
