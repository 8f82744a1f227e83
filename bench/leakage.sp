leakage bench: ratio shift from test-path leakage with TEST_EN low
* ----------------------------------------------------------------------------
* leakage.sp
* Four cores on one sequencer, ATEST at 0 V, VDD, open, open
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include stimulus.spice

* Enabled from the operating point on
VEN     en_source 0 {vdd}
REN     en_source en 1k

* Test pins idle
VTEST   test_source 0 0
RTEST   test_source test_en 1k
RSEL2   test_source test_sel2 1k
RSEL1   test_source test_sel1 1k
RSEL0   test_source test_sel0 1k

* Tester force on the first two copies, the others open
VZERO   zero_source 0 0
RZERO   zero_source atest_zero 1k
VHIGH   high_source 0 {vdd}
RHIGH   high_source atest_high 1k

* One sequencer drives all four cores, so that they share one time grid
XLOGIC vdd 0 demclk_buf sclk_buf rst_n ksel_buf chop_buf test_en_buf test_sel2_buf test_sel1_buf test_sel0_buf muxen_logic
+ dem_ok_logic phase_logic
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 dem_logic

XCORE_ZERO vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest_zero vbe1_zero vbe2_zero dem_ok_zero phase_zero
+ demclk_buf sclk_buf rst_n ksel_buf chop_buf test_en_buf test_sel2_buf test_sel1_buf test_sel0_buf muxen_logic dem_ok_logic phase_logic
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 sopra_core
XCVBE1_ZERO vbe1_zero 0 cap_cmim w=25.8u l=25.8u
XCVBE2_ZERO vbe2_zero 0 cap_cmim w=25.8u l=25.8u
XCORE_HIGH vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest_high vbe1_high vbe2_high dem_ok_high phase_high
+ demclk_buf_high sclk_buf_high rst_n_high ksel_buf_high chop_buf_high test_en_buf_high test_sel2_buf_high test_sel1_buf_high test_sel0_buf_high muxen_logic
+ dem_ok_logic phase_logic
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 sopra_core
XCVBE1_HIGH vbe1_high 0 cap_cmim w=25.8u l=25.8u
XCVBE2_HIGH vbe2_high 0 cap_cmim w=25.8u l=25.8u
XCORE_OPEN vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest_open vbe1_open vbe2_open dem_ok_open phase_open
+ demclk_buf_open sclk_buf_open rst_n_open ksel_buf_open chop_buf_open test_en_buf_open test_sel2_buf_open test_sel1_buf_open test_sel0_buf_open muxen_logic
+ dem_ok_logic phase_logic
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 sopra_core
XCVBE1_OPEN vbe1_open 0 cap_cmim w=25.8u l=25.8u
XCVBE2_OPEN vbe2_open 0 cap_cmim w=25.8u l=25.8u
XCORE_NULL vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest_null vbe1_null vbe2_null dem_ok_null phase_null
+ demclk_buf_null sclk_buf_null rst_n_null ksel_buf_null chop_buf_null test_en_buf_null test_sel2_buf_null test_sel1_buf_null test_sel0_buf_null muxen_logic
+ dem_ok_logic phase_logic
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 sopra_core
XCVBE1_NULL vbe1_null 0 cap_cmim w=25.8u l=25.8u
XCVBE2_NULL vbe2_null 0 cap_cmim w=25.8u l=25.8u

.csparam tjudge = {tjudge}
.csparam tsample = {tsample}
.csparam tstop = {tstop}

.save <<npn xcore_zero.xnpn VBE1 ie>>
.save <<npn xcore_zero.xnpn VBE2 ie>>
.save <<npn xcore_high.xnpn VBE1 ie>>
.save <<npn xcore_high.xnpn VBE2 ie>>
.save <<npn xcore_open.xnpn VBE1 ie>>
.save <<npn xcore_open.xnpn VBE2 ie>>
.save <<npn xcore_null.xnpn VBE1 ie>>
.save <<npn xcore_null.xnpn VBE2 ie>>

.control
tran 1n $&tstop 0 20n
rusage time tranpoints
let t1 = tjudge
let t3 = tjudge + 2*tsample
let ie1_zero = -<<npn xcore_zero.xnpn VBE1 ie>>
let ie2_zero = -<<npn xcore_zero.xnpn VBE2 ie>>
meas tran q1_zero integ ie1_zero from=$&t1 to=$&t3
meas tran q2_zero integ ie2_zero from=$&t1 to=$&t3
let ratio_zero = q2_zero/q1_zero
let ie1_high = -<<npn xcore_high.xnpn VBE1 ie>>
let ie2_high = -<<npn xcore_high.xnpn VBE2 ie>>
meas tran q1_high integ ie1_high from=$&t1 to=$&t3
meas tran q2_high integ ie2_high from=$&t1 to=$&t3
let ratio_high = q2_high/q1_high
let ie1_open = -<<npn xcore_open.xnpn VBE1 ie>>
let ie2_open = -<<npn xcore_open.xnpn VBE2 ie>>
meas tran q1_open integ ie1_open from=$&t1 to=$&t3
meas tran q2_open integ ie2_open from=$&t1 to=$&t3
let ratio_open = q2_open/q1_open
let ie1_null = -<<npn xcore_null.xnpn VBE1 ie>>
let ie2_null = -<<npn xcore_null.xnpn VBE2 ie>>
meas tran q1_null integ ie1_null from=$&t1 to=$&t3
meas tran q2_null integ ie2_null from=$&t1 to=$&t3
let ratio_null = q2_null/q1_null

* Shifts against the open copy
let shift_zero_pct = 100*(ratio_zero/ratio_open - 1)
let shift_high_pct = 100*(ratio_high/ratio_open - 1)
if abs(shift_zero_pct) > abs(shift_high_pct)
  let ratio_shift_pct = shift_zero_pct
else
  let ratio_shift_pct = shift_high_pct
end
let null_shift_ppm = 1e6*(ratio_null/ratio_open - 1)
let null_shift_pct = 1e-4*null_shift_ppm
let ratio_err_open_pct = 100*(ratio_open/6 - 1)
print ratio_shift_pct shift_zero_pct shift_high_pct null_shift_ppm null_shift_pct ratio_err_open_pct
.endc
