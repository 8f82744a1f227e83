model_core bench: per-position charges of the whole core for the model
* ----------------------------------------------------------------------------
* model_core.sp
* Whole core over one judged sample cycle
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include stimulus.spice
.include model_skew.spice

* k = 2 unless the row sets ksel
.param ksel  = 1
.param tstop = {tjudge+tsample+0.25*tdem}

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

.csparam tjudge  = {tjudge}
.csparam tsample = {tsample}
.csparam tdem    = {tdem}
.csparam tstop   = {tstop}

.save v(vbe1) v(vbe2)
.save <<npn xdut.xcore.xnpn VBE1 ie>>
.save <<npn xdut.xcore.xnpn VBE2 ie>>

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

alter <<source xdut.xcore.xarr D0 delvto>> = $&skew_d0
alter <<source xdut.xcore.xarr D1 delvto>> = $&skew_d1
alter <<source xdut.xcore.xarr D2 delvto>> = $&skew_d2
alter <<source xdut.xcore.xarr D3 delvto>> = $&skew_d3
alter <<source xdut.xcore.xarr D4 delvto>> = $&skew_d4
alter <<source xdut.xcore.xarr D5 delvto>> = $&skew_d5
alter <<source xdut.xcore.xarr D6 delvto>> = $&skew_d6

* Only the judged cycle and one position ahead of it are written
let tstart = tjudge - tdem
tran 1n $&tstop $&tstart 20n
rusage time tranpoints
let emitter1 = -<<npn xdut.xcore.xnpn VBE1 ie>>
let emitter2 = -<<npn xdut.xcore.xnpn VBE2 ie>>
let vbe1 = v(vbe1)
let vbe2 = v(vbe2)
wrdata model_core.dat emitter1 emitter2 vbe1 vbe2
echo "window $&tjudge $&tdem" > model_core.window
.endc
