wakeup bench: ratio and DEM_OK of the cycles after EN drops and rises
* ----------------------------------------------------------------------------
* wakeup.sp
* Ratio and DEM_OK after a short power-down
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include stimulus.spice

* Cycle 0 settles the start and cycle 1 is the steady straight cycle. EN
* falls in cycle 2 for toff and rises wake_advance DEM periods before the
* sample edge that closes it, away from every DEMCLK and SCLK edge. The run
* ends one and a half DEM periods after the sample edge that closes the
* last cycle, where DEM_OK is read.
.param cycles     = 3
.param chop_first = 0
.param toff       = 3u
.param twake      = {tjudge+2*tsample-wake_advance*tdem}
.param tdrop      = {twake-toff}
.param tstop      = {tjudge+cycles*tsample+1.5*tdem+tedge}

* BIAS_OK returns about 0.2 us after EN at slow_cold, and the sequencer
* routes its first period at position 0 on the third DEMCLK edge after it.
* A wake-up three to four DEM periods before the sample edge leaves one
* period at position 0 before the first whole cycle, the least that the
* sequencer allows, so VBE1 and the bias have the least time to recover.
.param wake_advance = 3.25

* Enable, low from tdrop to twake
VEN     en_source 0 PWL(0 {vdd} {tdrop} {vdd} {tdrop+tedge} 0 {twake} 0 {twake+tedge} {vdd})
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

XDUT vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest vbe1 vbe2 dem_ok phase sopra_ratio

.csparam ksel    = {ksel}
.csparam vdd     = {vdd}
.csparam tclock  = {tclock}
.csparam tdem    = {tdem}
.csparam tsample = {tsample}
.csparam tjudge  = {tjudge}
.csparam tdrop   = {tdrop}
.csparam twake   = {twake}
.csparam tstop   = {tstop}

.save v(dem_ok) v(vbe1) v(vbe2) v(xdut.rst_n) v(xdut.xcore.vcas) v(xdut.xcore.vbp)
.save <<npn xdut.xcore.xnpn VBE1 ie>>
.save <<npn xdut.xcore.xnpn VBE2 ie>>

.control
tran 1n $&tstop 0 20n
rusage time tranpoints

* Waveforms for bench/wakeup.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12
let ie1 = -<<npn xdut.xcore.xnpn VBE1 ie>>
let ie2 = -<<npn xdut.xcore.xnpn VBE2 ie>>
let dem_ok = v(dem_ok)
let rst_n = v(xdut.rst_n)
let vbe1 = v(vbe1)
let vbe2 = v(vbe2)
let vcas = v(xdut.xcore.vcas)
let vbp = v(xdut.xcore.vbp)
wrdata wakeup.dat ie1 ie2 dem_ok rst_n vbe1 vbe2 vcas vbp
echo "$&ksel $&vdd $&tclock $&tdem $&tsample $&tjudge $&tdrop $&twake $&tstop" > wakeup.timing
.endc
