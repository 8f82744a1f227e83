ratio bench: DEM-averaged emitter-current ratio of the sensing pair
* ----------------------------------------------------------------------------
* ratio.sp
* Emitter-current ratio over two judged sample cycles
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include stimulus.spice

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

.save <<npn xdut.xcore.xnpn VBE1 ie>>
.save <<npn xdut.xcore.xnpn VBE2 ie>>

.control
tran 1n $&tstop 0 20n
rusage time tranpoints
let ie1 = -<<npn xdut.xcore.xnpn VBE1 ie>>
let ie2 = -<<npn xdut.xcore.xnpn VBE2 ie>>
let t1 = tjudge
let t2 = tjudge + tsample
let t3 = tjudge + 2*tsample

* Charges of each judged cycle
meas tran q1_first integ ie1 from=$&t1 to=$&t2
meas tran q2_first integ ie2 from=$&t1 to=$&t2
meas tran q1_second integ ie1 from=$&t2 to=$&t3
meas tran q2_second integ ie2 from=$&t2 to=$&t3

* Figures
let ratio_err_first_pct = 100*(q2_first/q1_first/6 - 1)
let ratio_err_second_pct = 100*(q2_second/q1_second/6 - 1)
let ratio_err_pct = 100*((q2_first+q2_second)/(q1_first+q1_second)/6 - 1)
let cycle_agreement_ppm = 1e4*(ratio_err_second_pct - ratio_err_first_pct)
let unit_current_ua = 1e6*(q1_first+q2_first)/(7*tsample)
let window_start_us = 1e6*t1
print ratio_err_pct ratio_err_first_pct ratio_err_second_pct cycle_agreement_ppm unit_current_ua window_start_us
.endc
