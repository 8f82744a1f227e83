atest bench: test-mode current against each unit's in-circuit current
* ----------------------------------------------------------------------------
* atest.sp
* ATEST current of codes 0 to 7 into a forced 0.70 V
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice
.include stimulus.spice

* Enabled from the operating point on
VEN     en_source 0 {vdd}
REN     en_source en 1k

* k = 2 keeps the run short; the unit currents are DC figures
.param ksel  = 1
.param ttest = {tjudge+tsample+0.3*tdem}
* A new code reaches the switches about five DEM periods after TEST_SEL moves
.param thold = {8*tdem}
.param tend  = {ttest+8*thold}

* Tester force on ATEST
VATEST  atest_force 0 0.7
RATEST  atest_force atest 1k

* Test enable after one judged cycle, then codes 0 to 7
VTEST   test_en_source 0 PWL(0 0 {ttest} 0 {ttest+tedge} {vdd})
RTEST   test_en_source test_en 1k
VSEL0   sel0_source 0 PULSE(0 {vdd} {ttest+thold} {tedge} {tedge} {thold-tedge} {2*thold})
RSEL0   sel0_source test_sel0 1k
VSEL1   sel1_source 0 PULSE(0 {vdd} {ttest+2*thold} {tedge} {tedge} {2*thold-tedge} {4*thold})
RSEL1   sel1_source test_sel1 1k
VSEL2   sel2_source 0 PULSE(0 {vdd} {ttest+4*thold} {tedge} {tedge} {4*thold-tedge} {8*thold})
RSEL2   sel2_source test_sel2 1k

* Modulator sampling load, 1.00 pF each
XCVBE1  vbe1 0 cap_cmim w=25.8u l=25.8u
XCVBE2  vbe2 0 cap_cmim w=25.8u l=25.8u

XDUT vdd 0 en sclk demclk ksel test_en test_sel2 test_sel1 test_sel0 atest vbe1 vbe2 sopra_ratio

.csparam tjudge = {tjudge}
.csparam tdem = {tdem}
.csparam ttest = {ttest}
.csparam thold = {thold}
.csparam tend = {tend}

* In-circuit currents into VBE1, and the tester current
.save i(vatest)
.save @n.xdut.xcore.xarr.xms1_0.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xarr.xms1_1.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xarr.xms1_2.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xarr.xms1_3.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xarr.xms1_4.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xarr.xms1_5.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xarr.xms1_6.nsg13_lv_pmos[ids]

.control
tran 1n $&tend 0 20n
let i1_0 = @n.xdut.xcore.xarr.xms1_0.nsg13_lv_pmos[ids]
let i1_1 = @n.xdut.xcore.xarr.xms1_1.nsg13_lv_pmos[ids]
let i1_2 = @n.xdut.xcore.xarr.xms1_2.nsg13_lv_pmos[ids]
let i1_3 = @n.xdut.xcore.xarr.xms1_3.nsg13_lv_pmos[ids]
let i1_4 = @n.xdut.xcore.xarr.xms1_4.nsg13_lv_pmos[ids]
let i1_5 = @n.xdut.xcore.xarr.xms1_5.nsg13_lv_pmos[ids]
let i1_6 = @n.xdut.xcore.xarr.xms1_6.nsg13_lv_pmos[ids]
let iatest = i(vatest)

* Unit by unit
let from = tjudge + (0+0.3)*tdem
let to = tjudge + (0+0.95)*tdem
meas tran unit_0 avg i1_0 from=$&from to=$&to
let from = ttest + (0+1)*thold - 2*tdem
let to = ttest + (0+1)*thold
meas tran atest_0 avg iatest from=$&from to=$&to
let atest_err_0_pct = 100*(atest_0/unit_0 - 1)
let from = tjudge + (1+0.3)*tdem
let to = tjudge + (1+0.95)*tdem
meas tran unit_1 avg i1_1 from=$&from to=$&to
let from = ttest + (1+1)*thold - 2*tdem
let to = ttest + (1+1)*thold
meas tran atest_1 avg iatest from=$&from to=$&to
let atest_err_1_pct = 100*(atest_1/unit_1 - 1)
let from = tjudge + (2+0.3)*tdem
let to = tjudge + (2+0.95)*tdem
meas tran unit_2 avg i1_2 from=$&from to=$&to
let from = ttest + (2+1)*thold - 2*tdem
let to = ttest + (2+1)*thold
meas tran atest_2 avg iatest from=$&from to=$&to
let atest_err_2_pct = 100*(atest_2/unit_2 - 1)
let from = tjudge + (3+0.3)*tdem
let to = tjudge + (3+0.95)*tdem
meas tran unit_3 avg i1_3 from=$&from to=$&to
let from = ttest + (3+1)*thold - 2*tdem
let to = ttest + (3+1)*thold
meas tran atest_3 avg iatest from=$&from to=$&to
let atest_err_3_pct = 100*(atest_3/unit_3 - 1)
let from = tjudge + (4+0.3)*tdem
let to = tjudge + (4+0.95)*tdem
meas tran unit_4 avg i1_4 from=$&from to=$&to
let from = ttest + (4+1)*thold - 2*tdem
let to = ttest + (4+1)*thold
meas tran atest_4 avg iatest from=$&from to=$&to
let atest_err_4_pct = 100*(atest_4/unit_4 - 1)
let from = tjudge + (5+0.3)*tdem
let to = tjudge + (5+0.95)*tdem
meas tran unit_5 avg i1_5 from=$&from to=$&to
let from = ttest + (5+1)*thold - 2*tdem
let to = ttest + (5+1)*thold
meas tran atest_5 avg iatest from=$&from to=$&to
let atest_err_5_pct = 100*(atest_5/unit_5 - 1)
let from = tjudge + (6+0.3)*tdem
let to = tjudge + (6+0.95)*tdem
meas tran unit_6 avg i1_6 from=$&from to=$&to
let from = ttest + (6+1)*thold - 2*tdem
let to = ttest + (6+1)*thold
meas tran atest_6 avg iatest from=$&from to=$&to
let atest_err_6_pct = 100*(atest_6/unit_6 - 1)

* Code 7 reads the test path's leakage alone
let from = ttest + 8*thold - 2*tdem
let to = ttest + 8*thold
meas tran atest_7 avg iatest from=$&from to=$&to
let atest_code7_na = 1e9*atest_7

* Worst signed error
let errors = vector(7)
let errors[0] = atest_err_0_pct
let errors[1] = atest_err_1_pct
let errors[2] = atest_err_2_pct
let errors[3] = atest_err_3_pct
let errors[4] = atest_err_4_pct
let errors[5] = atest_err_5_pct
let errors[6] = atest_err_6_pct
let high = vecmax(errors)
let low = vecmin(errors)
if abs(high) > abs(low)
  let atest_err_pct = high
else
  let atest_err_pct = low
end
let unit_0_ua = 1e6*unit_0
print atest_err_pct atest_err_0_pct atest_err_1_pct atest_err_2_pct atest_err_3_pct atest_err_4_pct atest_err_5_pct atest_err_6_pct atest_code7_na unit_0_ua
.endc
