* ----------------------------------------------------------------------------
* stimulus.spice
* Supply, rate select and clocks of the top cell
* ----------------------------------------------------------------------------

* Timing
.param ksel    = 0
.param tsample = 30.517578125u
.param tdem    = {tsample/(7*(1+ksel))}
.param tclock  = {0.5*tdem}
.param tlead   = {tclock+3*tdem}
.param tedge   = 2n
.param cycles  = 3
.param mismatch_sample = 0
* The settling cycle is one rotation, which at k = 2 is half a sample cycle.
* It ends on the last position as a whole cycle does, so the first judged
* cycle starts from the same state. The run stops at the DEMCLK edge that
* closes the last judged cycle.
.param tsettle = {7*tdem}
.param tjudge  = {tlead+tsettle}
.param tstop   = {tjudge+(cycles-1)*tsample+tedge}

* Supply
VDD     vdd 0 {vdd}

* Rate select through 1 kOhm
VKSEL   ksel_source 0 {ksel*vdd}
RKSEL   ksel_source ksel 1k

* Chopping phase through 1 kOhm, at chop_first until tchop and at the other
* level after it. Benches move it with SCLK's falling edge.
.param chop_first = 0
.param tchop      = 1
VCHOP   chop_source 0 PWL(0 {chop_first*vdd} {tchop} {chop_first*vdd} {tchop+tedge} {(1-chop_first)*vdd})
RCHOP   chop_source chop 1k

* Coherent clocks: SCLK rises with a DEMCLK rising edge. Its first pulse
* opens the settling cycle, and the periodic clock takes over at tjudge.
VSCLKSET sclk_settle 0 PULSE(0 {vdd} {tlead} {tedge} {tedge} {tsettle/2-tedge} {2*tstop})
VSCLK    sclk_source sclk_settle PULSE(0 {vdd} {tjudge} {tedge} {tedge} {tsample/2-tedge} {tsample})
RSCLK    sclk_source sclk 1k
VDEMCLK demclk_source 0 PULSE(0 {vdd} {tclock} {tedge} {tedge} {tdem/2-tedge} {tdem})
RDEMCLK demclk_source demclk 1k
