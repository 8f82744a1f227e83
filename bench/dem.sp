dem bench: whole circuit with the sequencer, rotation, floats and overlap
* ----------------------------------------------------------------------------
* dem.sp
* Rotation, make-before-break and DVBE, phase change and two straight cycles
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include stimulus.spice

* The settling cycle 0 is chopped. CHOP falls halfway through it, so cycle 1
* opens with the phase change, where five units change side at once, and
* cycles 2 and 3 are judged straight. The sequencer leaves its reset two DEM
* periods after the start and CHOP takes two more through its synchroniser,
* so the first sample edge comes six periods in, not three. Cycle 0 is a
* whole sample cycle, because the sequencer takes the new phase at the
* cycle start that its period count predicts.
.param cycles     = 4
.param chop_first = 1
.param tlead      = {tclock+6*tdem}
.param tsettle    = {tsample}
.param tchop      = {tlead+0.5*tsample}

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
.csparam tstop = {tstop}
.csparam ksel = {ksel}

* Switch currents of every unit, found by gate net
.save v(vbe1) v(vbe2)
.save <<npn xdut.xcore.xnpn VBE1 ie>>
.save <<npn xdut.xcore.xnpn VBE2 ie>>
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
tran 1n $&tstop 0 20n
rusage time tranpoints

* The two straight cycles must agree, or the phase change has not settled
let ie1 = -<<npn xdut.xcore.xnpn VBE1 ie>>
let ie2 = -<<npn xdut.xcore.xnpn VBE2 ie>>
let t2 = tjudge + tsample
let t3 = tjudge + 2*tsample
let t4 = tjudge + 3*tsample
meas tran q1_first integ ie1 from=$&t2 to=$&t3
meas tran q2_first integ ie2 from=$&t2 to=$&t3
meas tran q1_second integ ie1 from=$&t3 to=$&t4
meas tran q2_second integ ie2 from=$&t3 to=$&t4
let cycle_agreement_ppm = 1e6*((q2_second/q1_second)/(q2_first/q1_first) - 1)
print cycle_agreement_ppm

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
let vbe1 = v(vbe1)
let vbe2 = v(vbe2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dem.dat i1_0 i6_0 it_0 i1_1 i6_1 it_1 i1_2 i6_2 it_2 i1_3 i6_3 it_3 i1_4 i6_4 it_4 i1_5 i6_5 it_5 i1_6 i6_6 it_6 vbe1 vbe2
let k = ksel + 1
echo "$&k $&tsample $&t2 $&tjudge" > dem.window
.endc

.end
