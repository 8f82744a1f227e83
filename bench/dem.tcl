#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# dem.tcl
# Rotation, make-before-break and DVBE over two judged cycles
# ----------------------------------------------------------------------------

# The switch currents are read from devices found in the netlist by their
# gate and drain nets, because extraction renumbers the MOS devices of
# unit_array. The deck is otherwise the whole circuit of the plain benches.

set root [pwd]
source [file join $root bench measure switches.tcl]
source [file join $root bench measure dem.tcl]

proc fail {message} {
    puts stderr "dem bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Switches of unit_array
# ----------------------------------------------------------------------------

if {[catch {switches::find [switches::read_file $env(SIGNOFF_NETLIST)]} found]} {
    fail $found
}
set names {}
set saves {}
set lets {}
for {set unit 0} {$unit < 7} {incr unit} {
    foreach side {1 6 t} {
        set name i${side}_$unit
        if {[catch {switches::probe [dict get $found $name] xdut.xcore.xarr} probe]} {
            fail $probe
        }
        lappend names $name
        lappend saves ".save $probe"
        lappend lets "let $name = $probe"
    }
}

# ----------------------------------------------------------------------------
# Netlists above the leaves and stimulus
# ----------------------------------------------------------------------------

# Copied into the run folder with the project root filled in, for the
# cosimulation library, as signoff does for plain decks.
foreach path {netlist/sopra_ratio.spice netlist/steer_bank.spice bench/stimulus.spice} {
    set handle [open [file join $root $path] r]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder [file tail $path]] w]
    puts -nonewline $handle [string map [list {$ROOT} $root] $text]
    close $handle
}

set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi '$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
}
close $handle

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set rate {}
if {[info exists env(SIGNOFF_KSEL)]} {
    set rate ".param ksel = $env(SIGNOFF_KSEL)"
}

set deck "dem bench: whole circuit with the sequencer, rotation, floats and overlap
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include sopra_ratio.spice
.include stimulus.spice
$rate

* Enabled from the operating point on
VEN     en_source 0 {vdd}
REN     en_source en 1k

* Test pins idle, ATEST open
VTEST   test_source 0 0
RTEST   test_source test_en 1k
RSEL2   test_source test_sel2 1k
RSEL1   test_source test_sel1 1k
RSEL0   test_source test_sel0 1k

* Modulator sampling load, 1.00 pF each
XCVBE1  vbe1 0 cap_cmim w=25.8u l=25.8u
XCVBE2  vbe2 0 cap_cmim w=25.8u l=25.8u

XDUT vdd 0 en sclk demclk ksel test_en test_sel2 test_sel1 test_sel0 atest vbe1 vbe2 sopra_ratio

.csparam tjudge = {tjudge}
.csparam tsample = {tsample}
.csparam tstop = {tstop}
.csparam ksel = {ksel}

* Switch currents of every unit
.save v(vbe1) v(vbe2)
[join $saves \n]

.control
tran 1n \$&tstop 0 20n
[join $lets \n]
let vbe1 = v(vbe1)
let vbe2 = v(vbe2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dem.dat [join $names] vbe1 vbe2
let k = ksel + 1
echo \"\$&k \$&tsample \$&tjudge\" > dem.window
.endc
.end
"
set handle [open [file join $folder dem.sp] w]
puts -nonewline $handle $deck
close $handle

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

cd $folder
file delete -force dem.dat dem.window
set status [catch {exec ngspice -b dem.sp >& dem.log} message]
set handle [open dem.log r]
set log [read $handle]
close $handle
if {$status} {
    fail "ngspice failed ($message), see [file join $folder dem.log]"
}

# ngspice carries on after these lines, so each one voids the run
set patterns {
    {(?in)^\s*error.*$}
    {(?in)^.*aborted.*$}
    {(?in)^.*timestep too small.*$}
    {(?in)^.*no such vector.*$}
    {(?n)^Warning from checkvalid.*$}
    {(?n)^Warning: (upper|lower) limit.*$}
    {(?n)^Warning : IC on non-existent node.*$}
}
foreach pattern $patterns {
    if {[regexp $pattern $log line]} {
        fail "ngspice reported '[string trim $line]', see [file join $folder dem.log]"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {![file readable dem.window]} {
    fail "the run wrote no dem.window"
}
set handle [open dem.window r]
set window [string trim [read $handle]]
close $handle
if {[llength $window] != 3} {
    fail "dem.window holds '$window', not k, period and start"
}
lassign $window k period start
if {[catch {dem::figures [dem::read_data dem.dat] $k $period $start 2} result]} {
    fail $result
}
dict for {name value} $result {
    puts [format "%-16s = %.6g" $name $value]
}
