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
.param tjudge  = {tlead+tsample}
.param tstop   = {tlead+cycles*tsample+0.5*tdem}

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

* Coherent clocks: SCLK rises with a DEMCLK rising edge
VSCLK   sclk_source 0 PULSE(0 {vdd} {tlead} {tedge} {tedge} {tsample/2-tedge} {tsample})
RSCLK   sclk_source sclk 1k
VDEMCLK demclk_source 0 PULSE(0 {vdd} {tclock} {tedge} {tedge} {tdem/2-tedge} {tdem})
RDEMCLK demclk_source demclk 1k
