model_steer bench: charge of each transition between the buses for the model
* ----------------------------------------------------------------------------
* model_steer.sp
* One rotation of unit_array with steer_bank after a settling rotation
* ----------------------------------------------------------------------------

.include ../netlist/steer_bank.spice
.include stimulus.spice
.include model_skew.spice

* k = 2 unless the row sets ksel
.param ksel    = 1
.param chop    = 0
.param tbridge = 100p
.param tstop   = {14*tdem}

* Switch levels of the single unit and of the six
.param s1_one  = {(1-chop)*vdd}
.param s1_six  = {chop*vdd}
.param s6_one  = {chop*vdd}
.param s6_six  = {(1-chop)*vdd}

.csparam tdem  = {tdem}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

VENB    enb_source 0 0
RENB    enb_source enb 1k

XBIAS   vdd 0 enb start vbp vcas bias_ok                              ptat_bias
XSTART  vdd 0 enb vbp start                                           startup

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------

* The sequencer's pattern from position 0 on, moving one place at each
* multiple of tdem, with the edges of the logic's output bridges. With chop
* set the single unit feeds VBE2 through S6 and the other six feed VBE1.
VS1_0   s1_0 0 PULSE({s1_one} {s1_six} {1*tdem} {tbridge} {tbridge} {6*tdem-tbridge} {7*tdem})
VS1_1   s1_1 0 PULSE({s1_six} {s1_one} {1*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS1_2   s1_2 0 PULSE({s1_six} {s1_one} {2*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS1_3   s1_3 0 PULSE({s1_six} {s1_one} {3*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS1_4   s1_4 0 PULSE({s1_six} {s1_one} {4*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS1_5   s1_5 0 PULSE({s1_six} {s1_one} {5*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS1_6   s1_6 0 PULSE({s1_six} {s1_one} {6*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS6_0   s6_0 0 PULSE({s6_one} {s6_six} {1*tdem} {tbridge} {tbridge} {6*tdem-tbridge} {7*tdem})
VS6_1   s6_1 0 PULSE({s6_six} {s6_one} {1*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS6_2   s6_2 0 PULSE({s6_six} {s6_one} {2*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS6_3   s6_3 0 PULSE({s6_six} {s6_one} {3*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS6_4   s6_4 0 PULSE({s6_six} {s6_one} {4*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS6_5   s6_5 0 PULSE({s6_six} {s6_one} {5*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VS6_6   s6_6 0 PULSE({s6_six} {s6_one} {6*tdem} {tbridge} {tbridge} {tdem-tbridge} {7*tdem})
VST     st 0 0

XSTEER  vdd 0 vcas
+       s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
+       s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6
+       st st st st st st st
+       g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6
+       g6_0 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6
+       gt_0 gt_1 gt_2 gt_3 gt_4 gt_5 gt_6                            steer_bank

* ----------------------------------------------------------------------------
* Units, test path and NPN pair
* ----------------------------------------------------------------------------

XARR    vdd 0 vbp
+       g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6
+       g6_0 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6
+       gt_0 gt_1 gt_2 gt_3 gt_4 gt_5 gt_6
+       bus1 bus2 tbus                                                unit_array

* Bus currents
VBUS1   bus1 vbe1 0
VBUS2   bus2 vbe2 0

* Test path closed, ATEST open
XMUX    vdd 0 st tbus atest                                           test_mux

XNPN    vbe1 vbe2 0                                                   npn_pair

* Modulator sampling load, 1.00 pF each
XCVBE1  vbe1 0 cap_cmim w=25.8u l=25.8u
XCVBE2  vbe2 0 cap_cmim w=25.8u l=25.8u

.save i(vbus1) i(vbus2) v(vbe1) v(vbe2)
.save <<npn xnpn VBE1 ie>>
.save <<npn xnpn VBE2 ie>>

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

alter <<source xarr D0 delvto>> = $&skew_d0
alter <<source xarr D1 delvto>> = $&skew_d1
alter <<source xarr D2 delvto>> = $&skew_d2
alter <<source xarr D3 delvto>> = $&skew_d3
alter <<source xarr D4 delvto>> = $&skew_d4
alter <<source xarr D5 delvto>> = $&skew_d5
alter <<source xarr D6 delvto>> = $&skew_d6

* The second rotation is judged
let tstart = 6*tdem
tran 1n $&tstop $&tstart 20n
rusage time tranpoints
let bus1 = i(vbus1)
let bus2 = i(vbus2)
let vbe1 = v(vbe1)
let vbe2 = v(vbe2)
let emitter1 = -<<npn xnpn VBE1 ie>>
let emitter2 = -<<npn xnpn VBE2 ie>>
wrdata model_steer.dat bus1 bus2 emitter1 emitter2 vbe1 vbe2
.endc
