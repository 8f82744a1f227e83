supply bench: VDD current with test mode off, sequencer as kit gates
* ----------------------------------------------------------------------------
* supply.sp
* Mean supply current over two judged sample cycles
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include $ROOT/build/logic/dem_sequencer_gates.spice
.include stimulus.spice

* The gate-level registers come out of the operating point in no known
* state, so EN drops for 1 us to reset them. The bias then starts again, and
* the window opens one cycle after the second sample edge.
.param toff   = 0.5u
.param ton    = 1.5u
.param tjudge = {tlead+2*tsample}
.param tstop  = {tlead+4*tsample+0.5*tdem}
VEN     en_source 0 PWL(0 {vdd} {toff} {vdd} {toff+tedge} 0 {ton} 0 {ton+tedge} {vdd})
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

* Core and sequencer on one supply
XCORE   vdd 0 en sclk demclk ksel test_en test_sel2 test_sel1 test_sel0 atest vbe1 vbe2
+       demclk_buf sclk_buf rst_n ksel_buf test_en_buf test_sel2_buf test_sel1_buf test_sel0_buf muxen_logic
+       s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6
+       sopra_core
XLOGIC  vdd 0 demclk_buf sclk_buf rst_n ksel_buf test_en_buf test_sel2_buf test_sel1_buf test_sel0_buf muxen_logic
+       s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6
+       dem_sequencer_gates

* The kit's flip-flops stop ngspice with 'timestep too small' at clock edges
* unless every node carries some capacitance. 1 fF a node was the least that
* ran; it adds a little switching current, so the figure errs high.
.options cshunt=1e-15

.csparam tjudge = {tjudge}
.csparam tsample = {tsample}
.csparam tstop = {tstop}

.save i(vdd) v(vbe1) v(vbe2)
.save @q.xcore.xnpn.xq1a.qnpn13g2[ie] @q.xcore.xnpn.xq1b.qnpn13g2[ie]

.control
tran 1n $&tstop 0 20n
let t1 = tjudge
let t2 = tjudge + 2*tsample
let idd = -i(vdd)
meas tran idd_mean avg idd from=$&t1 to=$&t2
let ie1 = -(@q.xcore.xnpn.xq1a.qnpn13g2[ie] + @q.xcore.xnpn.xq1b.qnpn13g2[ie])
meas tran ie1_mean avg ie1 from=$&t1 to=$&t2
let idd_ua = 1e6*idd_mean
let unit_current_ua = 1e6*ie1_mean
print idd_ua unit_current_ua
.endc
