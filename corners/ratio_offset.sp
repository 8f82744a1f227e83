ratio offset bench: DEM-averaged ratio with chosen threshold offsets
* ----------------------------------------------------------------------------
* ratio_offset.sp
* Ratio with threshold offsets on chosen devices
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include ../bench/stimulus.spice

* Threshold offsets in V: every S1 switch, every S6 switch, the unit
* sources in the pattern +1 -1 +1 -1 +1 -1 0, and the devices of the
* driver of S1 of unit 0
.param s1_offset       = 0
.param s6_offset       = 0
.param unit_offset     = 0
.param pullup_offset   = 0
.param delay_offset    = 0
.param delayn_offset   = 0
.param hold_offset     = 0
.param holdp_offset    = 0
.param pulldown_offset = 0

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
.csparam s1_offset = {s1_offset}
.csparam s6_offset = {s6_offset}
.csparam unit_offset = {unit_offset}
.csparam pullup_offset = {pullup_offset}
.csparam delay_offset = {delay_offset}
.csparam delayn_offset = {delayn_offset}
.csparam hold_offset = {hold_offset}
.csparam holdp_offset = {holdp_offset}
.csparam pulldown_offset = {pulldown_offset}

* Emitter currents of the ten npn13G2 of each side, by schematic name
.save @q.xdut.xcore.xnpn.xq1a.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq1b.qnpn13g2[ie]
+     @q.xdut.xcore.xnpn.xq1c.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq1d.qnpn13g2[ie]
+     @q.xdut.xcore.xnpn.xq1e.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq1f.qnpn13g2[ie]
+     @q.xdut.xcore.xnpn.xq1g.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq1h.qnpn13g2[ie]
+     @q.xdut.xcore.xnpn.xq1i.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq1j.qnpn13g2[ie]
.save @q.xdut.xcore.xnpn.xq2a.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq2b.qnpn13g2[ie]
+     @q.xdut.xcore.xnpn.xq2c.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq2d.qnpn13g2[ie]
+     @q.xdut.xcore.xnpn.xq2e.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq2f.qnpn13g2[ie]
+     @q.xdut.xcore.xnpn.xq2g.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq2h.qnpn13g2[ie]
+     @q.xdut.xcore.xnpn.xq2i.qnpn13g2[ie] @q.xdut.xcore.xnpn.xq2j.qnpn13g2[ie]

.control
* Offsets
alter @n.xdut.xcore.xarr.xms1_0.nsg13_lv_pmos[delvto] = $&s1_offset
alter @n.xdut.xcore.xarr.xms1_1.nsg13_lv_pmos[delvto] = $&s1_offset
alter @n.xdut.xcore.xarr.xms1_2.nsg13_lv_pmos[delvto] = $&s1_offset
alter @n.xdut.xcore.xarr.xms1_3.nsg13_lv_pmos[delvto] = $&s1_offset
alter @n.xdut.xcore.xarr.xms1_4.nsg13_lv_pmos[delvto] = $&s1_offset
alter @n.xdut.xcore.xarr.xms1_5.nsg13_lv_pmos[delvto] = $&s1_offset
alter @n.xdut.xcore.xarr.xms1_6.nsg13_lv_pmos[delvto] = $&s1_offset
alter @n.xdut.xcore.xarr.xms6_0.nsg13_lv_pmos[delvto] = $&s6_offset
alter @n.xdut.xcore.xarr.xms6_1.nsg13_lv_pmos[delvto] = $&s6_offset
alter @n.xdut.xcore.xarr.xms6_2.nsg13_lv_pmos[delvto] = $&s6_offset
alter @n.xdut.xcore.xarr.xms6_3.nsg13_lv_pmos[delvto] = $&s6_offset
alter @n.xdut.xcore.xarr.xms6_4.nsg13_lv_pmos[delvto] = $&s6_offset
alter @n.xdut.xcore.xarr.xms6_5.nsg13_lv_pmos[delvto] = $&s6_offset
alter @n.xdut.xcore.xarr.xms6_6.nsg13_lv_pmos[delvto] = $&s6_offset
let unit_negative = -unit_offset
alter @n.xdut.xcore.xarr.xmunit0.nsg13_lv_pmos[delvto] = $&unit_offset
alter @n.xdut.xcore.xarr.xmunit1.nsg13_lv_pmos[delvto] = $&unit_negative
alter @n.xdut.xcore.xarr.xmunit2.nsg13_lv_pmos[delvto] = $&unit_offset
alter @n.xdut.xcore.xarr.xmunit3.nsg13_lv_pmos[delvto] = $&unit_negative
alter @n.xdut.xcore.xarr.xmunit4.nsg13_lv_pmos[delvto] = $&unit_offset
alter @n.xdut.xcore.xarr.xmunit5.nsg13_lv_pmos[delvto] = $&unit_negative
alter @n.xdut.xcore.xsteer.xdrv1_0.xmpullup.nsg13_lv_pmos[delvto] = $&pullup_offset
alter @n.xdut.xcore.xsteer.xdrv1_0.xmdelayp.nsg13_lv_pmos[delvto] = $&delay_offset
alter @n.xdut.xcore.xsteer.xdrv1_0.xmdelayn.nsg13_lv_nmos[delvto] = $&delayn_offset
alter @n.xdut.xcore.xsteer.xdrv1_0.xmholdn.nsg13_lv_nmos[delvto] = $&hold_offset
alter @n.xdut.xcore.xsteer.xdrv1_0.xmholdp.nsg13_lv_pmos[delvto] = $&holdp_offset
alter @n.xdut.xcore.xsteer.xdrv1_0.xmpulldown.nsg13_lv_nmos[delvto] = $&pulldown_offset

tran 1n $&tstop 0 20n
rusage time tranpoints

* Emitter currents of each side
let ie1 = -(@q.xdut.xcore.xnpn.xq1a.qnpn13g2[ie])
let ie2 = -(@q.xdut.xcore.xnpn.xq2a.qnpn13g2[ie])
foreach member b c d e f g h i j
  set ie1_path = "@q.xdut.xcore.xnpn.xq1{$member}.qnpn13g2[ie]"
  set ie2_path = "@q.xdut.xcore.xnpn.xq2{$member}.qnpn13g2[ie]"
  let ie1 = ie1 - $ie1_path
  let ie2 = ie2 - $ie2_path
end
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
