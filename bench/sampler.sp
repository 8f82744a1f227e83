sampler bench: settling of VBE1 and VBE2 under a switched-capacitor sampling load
* ----------------------------------------------------------------------------
* sampler.sp
* Sampled VBE nodes of a loaded core against an unloaded twin
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include stimulus.spice

* The settling rotation and one judged whole cycle
.param cycles = 2

* ----------------------------------------------------------------------------
* Sampler settings
* ----------------------------------------------------------------------------

* vbe_sampler 0 moves the capacitor's top plate from VBE2 to VBE1 every DEM
* period (DVBE sampler). vbe_sampler 1 empties it to ground and then lets it
* take VBE1 (VBE sampler). sampler_on 0 holds both switches open, for the
* bench's own floor.
.param vbe_sampler = 0
.param sampler_on  = 1
.param cs_pf       = 1

* cap_cmim of 25.8 um square is 1.00 pF, scaled by area
.param cs_side = {25.8u*sqrt(cs_pf)}

* Phase A takes VBE2 (or ground) and phase B takes VBE1. Each phase closes
* tgap after a DEMCLK edge and its gate begins to fall tgap before the next
* one, so with the 2 ns edges the two phases are 18 ns apart, and VBE1 is
* taken 10 ns before the rising edge at which the sequencer moves a unit, as
* the converter takes its end-of-period figures. The DVBE sampler splits
* the period at DEMCLK's falling edge, where the core is quiet. The VBE
* sampler's discharge ends 250 ns into the period. The grounded switch
* (under 200 Ohm in run SW-1) empties 8 pF within a few ns, and VBE1 keeps
* nearly 90% of the period at k = 2.
.param tgap   = 10n
.param tsplit = {0.5*tdem + vbe_sampler*(250n - 0.5*tdem)}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* Enabled from the operating point on
VEN     en_source 0 {vdd}
REN     en_source en 1k

* Test pins idle, ATEST open
VTEST   test_source 0 0
RTEST   test_source test_en 1k
RSEL2   test_source test_sel2 1k
RSEL1   test_source test_sel1 1k
RSEL0   test_source test_sel0 1k

* Phase clocks, true and complement
VPHA    pha   0 PULSE(0      {vdd*sampler_on}     {tclock+tgap}        {tedge} {tedge} {tsplit-2*tgap-tedge}      {tdem})
VPHAB   phab  0 PULSE({vdd}  {vdd*(1-sampler_on)} {tclock+tgap}        {tedge} {tedge} {tsplit-2*tgap-tedge}      {tdem})
VPHB    phb   0 PULSE(0      {vdd*sampler_on}     {tclock+tsplit+tgap} {tedge} {tedge} {tdem-tsplit-2*tgap-tedge} {tdem})
VPHBB   phbb  0 PULSE({vdd}  {vdd*(1-sampler_on)} {tclock+tsplit+tgap} {tedge} {tedge} {tdem-tsplit-2*tgap-tedge} {tdem})

* ----------------------------------------------------------------------------
* Sampler
* ----------------------------------------------------------------------------

* Transmission gate of the shortest length, 0.3 um wide for each pF so that
* its RC stays the same over the capacitor sweep. An on gate leaks into
* VBE1 at fast_hot (0.11 nA at 4 um, mostly the NMOS gate current, run
* SW-1), and VBE1's VT/I of about 88 kOhm turns each 11 pA into 1 uV, so
* the gate is kept narrow. At 0.3 um its on-resistance near VBE peaks at
* about 140 kOhm at slow_cold, where the NMOS is all but off, which still
* settles 1 pF within a DEM half-period.
.param switch_w = {max(0.15u, 0.3u*cs_pf)}
.subckt sampler_switch A B ON ONB VDD VSS
XMN     A  ON   B  VSS  sg13_lv_nmos w={switch_w} l=0.13u ng=1 m=1
XMP     A  ONB  B  VDD  sg13_lv_pmos w={switch_w} l=0.13u ng=1 m=1
.ends sampler_switch

* Phase A's switch meets VBE2 in the DVBE sampler and ground in the VBE
* sampler. The side not in use is left open through 1e15 Ohm rather than
* through a second switch, whose off-state leakage would load a node that
* this sampler does not touch (6 uV on VBE1 at tt from an idle switch to
* ground in run SP-0).
RSIDE2  side_a  vbe2_load  {1 + vbe_sampler*1e15}
RSIDE0  side_a  0          {1 + (1 - vbe_sampler)*1e15}
XSA     side_a     top  pha  phab  vdd 0  sampler_switch
XSB     vbe1_load  top  phb  phbb  vdd 0  sampler_switch

* Bottom plate held at ground, as on a virtual ground
XCS     top 0 cap_cmim w={cs_side} l={cs_side}

* Both switches are open at the operating point, and with 0.3 um gates the
* floating plate stopped it at tt. 1 TOhm gives it a DC path and draws
* about 0.6 pA from the node that it samples, some 0.05 uV at fast_hot.
RTOP    top 0 1e12

* ----------------------------------------------------------------------------
* Cores
* ----------------------------------------------------------------------------

* One sequencer drives both cores, so that they share one time grid
XLOGIC vdd 0 demclk_buf sclk_buf rst_n ksel_buf chop_buf test_en_buf test_sel2_buf test_sel1_buf test_sel0_buf muxen_logic
+ dem_ok_logic phase_logic
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 dem_logic

* Loaded core, whose VBE taps carry the sampler alone
XCORE_LOAD vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest_load vbe1_load vbe2_load
+ dem_ok_load phase_load
+ demclk_buf sclk_buf rst_n ksel_buf chop_buf test_en_buf test_sel2_buf test_sel1_buf test_sel0_buf muxen_logic
+ dem_ok_logic phase_logic
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 sopra_core

* Unloaded twin with the usual fixed load, 1.00 pF each
XCORE_TWIN vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest_twin vbe1_twin vbe2_twin
+ dem_ok_twin phase_twin
+ demclk_buf_twin sclk_buf_twin rst_n_twin ksel_buf_twin chop_buf_twin test_en_buf_twin test_sel2_buf_twin
+ test_sel1_buf_twin test_sel0_buf_twin muxen_logic
+ dem_ok_logic phase_logic
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 sopra_core
XCVBE1_TWIN vbe1_twin 0 cap_cmim w=25.8u l=25.8u
XCVBE2_TWIN vbe2_twin 0 cap_cmim w=25.8u l=25.8u

.csparam tjudge      = {tjudge}
.csparam tdem        = {tdem}
.csparam tstop       = {tstop}
.csparam tsplit      = {tsplit}
.csparam tgap        = {tgap}
.csparam ksel        = {ksel}
.csparam vbe_sampler = {vbe_sampler}
.csparam switch_w    = {switch_w}

.save v(vbe1_load) v(vbe2_load) v(vbe1_twin) v(vbe2_twin)

.control
tran 1n $&tstop 0 20n
rusage time tranpoints

* Node samples and the judged window for bench/sampler.tcl, in full digits,
* because a node read 40 ps late already carries the switch's feedthrough
set wr_singlescale
set wr_vecnames
option numdgt=12
set numdgt=15
let vbe1_load = v(vbe1_load)
let vbe2_load = v(vbe2_load)
let vbe1_twin = v(vbe1_twin)
let vbe2_twin = v(vbe2_twin)
wrdata sampler.dat vbe1_load vbe2_load vbe1_twin vbe2_twin
let switch_um = 1e6*switch_w
print switch_um
let k = ksel + 1
let kind = vbe_sampler
print k tdem tjudge tsplit tgap kind > sampler.window
.endc
