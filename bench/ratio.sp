ratio bench: DEM-averaged emitter-current ratio and sampled DVBE in both phases
* ----------------------------------------------------------------------------
* ratio.sp
* Emitter-current ratio and DVBE of a straight and a chopped cycle
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include stimulus.spice

* Cycle 0 settles the start and cycle 1 is judged straight. CHOP rises halfway
* through cycle 1, so cycle 2 carries the phase change and cycle 3, which
* follows a chopped cycle, is judged chopped. A mismatch sample stops after
* cycle 2 and takes its chopped DVBE from that cycle's end-of-period
* samples, which have settled by then.
.param cycles     = {4-mismatch_sample}
.param chop_first = 0
.param tchop      = {tjudge+0.5*tsample}

* A tight run for the null check of the DVBE samples, outside CI
.param tight = 0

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

XDUT vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest vbe1 vbe2 dem_ok phase sopra_ratio

.csparam tjudge = {tjudge}
.csparam tsample = {tsample}
.csparam tdem = {tdem}
.csparam tstop = {tstop}
.csparam ksel = {ksel}
.csparam vdd = {vdd}
.csparam tight = {tight}
.csparam mismatch_sample = {mismatch_sample}

.save v(vbe1) v(vbe2) v(dem_ok) v(phase)
.save <<npn xdut.xcore.xnpn VBE1 ie>>
.save <<npn xdut.xcore.xnpn VBE2 ie>>

* Switch currents of every unit, found by gate net, for the phase-change edge
.save <<switch xdut.xcore.xarr G1_0 ids>>
.save <<switch xdut.xcore.xarr G6_0 ids>>
.save <<switch xdut.xcore.xarr GT_0 ids>>
.save <<switch xdut.xcore.xarr G1_1 ids>>
.save <<switch xdut.xcore.xarr G6_1 ids>>
.save <<switch xdut.xcore.xarr GT_1 ids>>
.save <<switch xdut.xcore.xarr G1_2 ids>>
.save <<switch xdut.xcore.xarr G6_2 ids>>
.save <<switch xdut.xcore.xarr GT_2 ids>>
.save <<switch xdut.xcore.xarr G1_3 ids>>
.save <<switch xdut.xcore.xarr G6_3 ids>>
.save <<switch xdut.xcore.xarr GT_3 ids>>
.save <<switch xdut.xcore.xarr G1_4 ids>>
.save <<switch xdut.xcore.xarr G6_4 ids>>
.save <<switch xdut.xcore.xarr GT_4 ids>>
.save <<switch xdut.xcore.xarr G1_5 ids>>
.save <<switch xdut.xcore.xarr G6_5 ids>>
.save <<switch xdut.xcore.xarr GT_5 ids>>
.save <<switch xdut.xcore.xarr G1_6 ids>>
.save <<switch xdut.xcore.xarr G6_6 ids>>
.save <<switch xdut.xcore.xarr GT_6 ids>>

.control
if tight > 0
  option reltol=1e-6
  tran 1n $&tstop 0 5n
else
  tran 1n $&tstop 0 20n
end
rusage time tranpoints
let ie1 = -<<npn xdut.xcore.xnpn VBE1 ie>>
let ie2 = -<<npn xdut.xcore.xnpn VBE2 ie>>
let t1 = tjudge
let t2 = tjudge + tsample
let t3 = tjudge + 2*tsample
let t4 = tjudge + 3*tsample

* Emitter charges of the straight cycle
meas tran q1_straight integ ie1 from=$&t1 to=$&t2
meas tran q2_straight integ ie2 from=$&t1 to=$&t2
let ratio_err_pct = 100*(q2_straight/q1_straight/6 - 1)
let unit_current_ua = 1e6*(q1_straight+q2_straight)/(7*tsample)
let window_start_us = 1e6*t1
print ratio_err_pct unit_current_ua window_start_us
let chopped_start = t2

if mismatch_sample = 0
  * Emitter charges of the phase-change and the chopped cycle
  meas tran q1_change integ ie1 from=$&t2 to=$&t3
  meas tran q2_change integ ie2 from=$&t2 to=$&t3
  meas tran q1_chopped integ ie1 from=$&t3 to=$&t4
  meas tran q2_chopped integ ie2 from=$&t3 to=$&t4

  * DEM_OK and PHASE one and a half DEM periods after the sample edges that
  * close the straight and the phase-change cycle
  let tpin_straight = t2 + 1.5*tdem
  let tpin_change = t3 + 1.5*tdem
  meas tran ok_straight find v(dem_ok) at=$&tpin_straight
  meas tran phase_straight find v(phase) at=$&tpin_straight
  meas tran ok_change find v(dem_ok) at=$&tpin_change
  meas tran phase_change find v(phase) at=$&tpin_change

  * Each phase as the six-unit side's charge over the single side's
  let ratio_chopped_err_pct = 100*(q1_chopped/q2_chopped/6 - 1)
  let ratio_change_err_pct = 100*(q1_change/q2_change/6 - 1)
  let half = vdd/2
  let pin_errors = (ok_straight lt half) + (phase_straight gt half) + (ok_change lt half) + (phase_change lt half)
  print ratio_chopped_err_pct ratio_change_err_pct pin_errors
  let chopped_start = t3
end

* VBE samples for bench/ratio.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12
let vbe1 = v(vbe1)
let vbe2 = v(vbe2)
* A nominal run adds the switch currents for the phase-change edge
if mismatch_sample = 0
  let i1_0 = <<switch xdut.xcore.xarr G1_0 ids>>
  let i6_0 = <<switch xdut.xcore.xarr G6_0 ids>>
  let it_0 = <<switch xdut.xcore.xarr GT_0 ids>>
  let i1_1 = <<switch xdut.xcore.xarr G1_1 ids>>
  let i6_1 = <<switch xdut.xcore.xarr G6_1 ids>>
  let it_1 = <<switch xdut.xcore.xarr GT_1 ids>>
  let i1_2 = <<switch xdut.xcore.xarr G1_2 ids>>
  let i6_2 = <<switch xdut.xcore.xarr G6_2 ids>>
  let it_2 = <<switch xdut.xcore.xarr GT_2 ids>>
  let i1_3 = <<switch xdut.xcore.xarr G1_3 ids>>
  let i6_3 = <<switch xdut.xcore.xarr G6_3 ids>>
  let it_3 = <<switch xdut.xcore.xarr GT_3 ids>>
  let i1_4 = <<switch xdut.xcore.xarr G1_4 ids>>
  let i6_4 = <<switch xdut.xcore.xarr G6_4 ids>>
  let it_4 = <<switch xdut.xcore.xarr GT_4 ids>>
  let i1_5 = <<switch xdut.xcore.xarr G1_5 ids>>
  let i6_5 = <<switch xdut.xcore.xarr G6_5 ids>>
  let it_5 = <<switch xdut.xcore.xarr GT_5 ids>>
  let i1_6 = <<switch xdut.xcore.xarr G1_6 ids>>
  let i6_6 = <<switch xdut.xcore.xarr G6_6 ids>>
  let it_6 = <<switch xdut.xcore.xarr GT_6 ids>>
  wrdata ratio.dat i1_0 i6_0 it_0 i1_1 i6_1 it_1 i1_2 i6_2 it_2 i1_3 i6_3 it_3 i1_4 i6_4 it_4 i1_5 i6_5 it_5 i1_6 i6_6 it_6 vbe1 vbe2
else
  wrdata ratio.dat vbe1 vbe2
end
let k = ksel + 1
echo "$&k $&tsample $&t1 $&chopped_start" > ratio.window
.endc
