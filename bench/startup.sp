startup bench: bias current after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp
* Bias settling after a 10 us supply ramp
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param ksel    = 0
.param tsample = 30.517578125u
.param tdem    = {tsample/(7*(1+ksel))}
.param tclock  = {0.5*tdem}
.param tlead   = {tclock+3*tdem}
.param tedge   = 2n
.param tramp   = 10u
.param tstop   = 80u
.param tfinal  = 70u

* ----------------------------------------------------------------------------
* Supply ramp and inputs
* ----------------------------------------------------------------------------

VDD     vdd 0 PWL(0 0 {tramp} {vdd})
REN     vdd en 1k

VKSEL   ksel_source 0 {ksel*vdd}
RKSEL   ksel_source ksel 1k
VTEST   test_source 0 0
RTEST   test_source test_en 1k
RSEL2   test_source test_sel2 1k
RSEL1   test_source test_sel1 1k
RSEL0   test_source test_sel0 1k
RCHOP   test_source chop 1k

* Coherent clocks: SCLK rises with a DEMCLK rising edge
VSCLK   sclk_source 0 PULSE(0 {vdd} {tlead} {tedge} {tedge} {tsample/2-tedge} {tsample})
RSCLK   sclk_source sclk 1k
VDEMCLK demclk_source 0 PULSE(0 {vdd} {tclock} {tedge} {tedge} {tdem/2-tedge} {tdem})
RDEMCLK demclk_source demclk 1k

* Modulator sampling load, 1.00 pF each
XCVBE1  vbe1 0 cap_cmim w=25.8u l=25.8u
XCVBE2  vbe2 0 cap_cmim w=25.8u l=25.8u

XDUT vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest vbe1 vbe2 dem_ok phase sopra_ratio

.csparam tdem   = {tdem}
.csparam tfinal = {tfinal}
.csparam tstop  = {tstop}

.save v(vdd) v(xdut.xcore.bias_ok) v(xdut.xcore.xbias.ne)
.save <<npn xdut.xcore.xnpn VBE1 ie>>
.save <<npn xdut.xcore.xnpn VBE2 ie>>

.control
tran 1n $&tstop 0 20n
rusage time tranpoints
let half_vdd = 0.5*v(vdd)
meas tran bias_ok_s when v(xdut.xcore.bias_ok)=half_vdd rise=1 td=0.5u
let bias_ok_us = 1e6*bias_ok_s
print bias_ok_us
linearize

* Bias current: every emitter current of the sensing pair
let ie1 = -<<npn xdut.xcore.xnpn VBE1 ie>>
let ie2 = -<<npn xdut.xcore.xnpn VBE2 ie>>
let ibias = ie1 + ie2
meas tran ibias_final avg ibias from=$&tfinal to=$&tstop

* Each DEM edge moves units between the buses and dips the sum for a few
* nanoseconds, so the current is taken as its mean over one DEM period.
let charge = integ(ibias)
let points = length(charge)
let window = floor(tdem/(time[1] - time[0]) + 0.5)
let imean = (charge[window, points-1] - charge[0, points-1-window])/(time[window] - time[0])
let tmean = time[window, points-1]

* RE is linear, so its voltage follows the PTAT branch current.
let vre = v(xdut.xcore.xbias.ne)
meas tran vre_final avg vre from=$&tfinal to=$&tstop

* Last time outside the 5% band, from the start of the ramp
let outside = abs(imean - ibias_final) gt 0.05*abs(ibias_final)
let outside_core = abs(vre - vre_final) gt 0.05*abs(vre_final)
let t95_us = 1e6*vecmax(tmean*outside)
let t95_core_us = 1e6*vecmax(time*outside_core)
let final_current_ua = 1e6*ibias_final
print t95_us t95_core_us final_current_ua

* Waveform for the datasheet's plot, kept in the run folder
let ibias_ua = 1e6*ibias
let vdd_v = v(vdd)
wrdata startup_wave.txt ibias_ua vdd_v
.endc

.end
