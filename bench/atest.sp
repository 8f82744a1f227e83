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

* Test mode follows the first judged rotation. A code reaches the switches
* on the fifth DEMCLK edge after TEST_SEL moves, so each code is set that
* long before its two routed periods start, while the one before it is read.
.param ttest  = {tjudge+7.3*tdem}
.param tcode0 = {tjudge+10*tdem}
.param tstep  = {2*tdem}
.param tsel   = {tcode0-4.7*tdem}
.param tend   = {tcode0+8*tstep}

* Tester force on ATEST
VATEST  atest_force 0 0.7
RATEST  atest_force atest 1k

* Test enable after the judged rotation, then codes 0 to 7
VTEST   test_en_source 0 PWL(0 0 {ttest} 0 {ttest+tedge} {vdd})
RTEST   test_en_source test_en 1k
VSEL0   sel0_source 0 PULSE(0 {vdd} {tsel+tstep} {tedge} {tedge} {tstep-tedge} {2*tstep})
RSEL0   sel0_source test_sel0 1k
VSEL1   sel1_source 0 PULSE(0 {vdd} {tsel+2*tstep} {tedge} {tedge} {2*tstep-tedge} {4*tstep})
RSEL1   sel1_source test_sel1 1k
VSEL2   sel2_source 0 PULSE(0 {vdd} {tsel+4*tstep} {tedge} {tedge} {4*tstep-tedge} {8*tstep})
RSEL2   sel2_source test_sel2 1k

* Modulator sampling load, 1.00 pF each
XCVBE1  vbe1 0 cap_cmim w=25.8u l=25.8u
XCVBE2  vbe2 0 cap_cmim w=25.8u l=25.8u

XDUT vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest vbe1 vbe2 dem_ok phase sopra_ratio

.csparam tjudge = {tjudge}
.csparam tdem = {tdem}
.csparam tcode0 = {tcode0}
.csparam tstep = {tstep}
.csparam tend = {tend}

* Current into VBE1, which one unit alone feeds in its position, and the
* tester current
.save i(vatest)
.save <<npn xdut.xcore.xnpn VBE1 ie>>

.control
tran 1n $&tend 0 20n
rusage time tranpoints
let ie1 = -<<npn xdut.xcore.xnpn VBE1 ie>>
let iatest = i(vatest)

* Unit 0: late in its position, and in the second routed period of code 0
let from = tjudge + (0+0.5)*tdem
let to = tjudge + (0+0.95)*tdem
meas tran unit_0 avg ie1 from=$&from to=$&to
let from = tcode0 + 0*tstep + 1.3*tdem
let to = tcode0 + 0*tstep + 1.95*tdem
meas tran atest_0 avg iatest from=$&from to=$&to
let atest_err_0_pct = 100*(atest_0/unit_0 - 1)
let atest_0_na = 1e9*atest_0

* Unit 1: late in its position, and in the second routed period of code 1
let from = tjudge + (1+0.5)*tdem
let to = tjudge + (1+0.95)*tdem
meas tran unit_1 avg ie1 from=$&from to=$&to
let from = tcode0 + 1*tstep + 1.3*tdem
let to = tcode0 + 1*tstep + 1.95*tdem
meas tran atest_1 avg iatest from=$&from to=$&to
let atest_err_1_pct = 100*(atest_1/unit_1 - 1)
let atest_1_na = 1e9*atest_1

* Unit 2: late in its position, and in the second routed period of code 2
let from = tjudge + (2+0.5)*tdem
let to = tjudge + (2+0.95)*tdem
meas tran unit_2 avg ie1 from=$&from to=$&to
let from = tcode0 + 2*tstep + 1.3*tdem
let to = tcode0 + 2*tstep + 1.95*tdem
meas tran atest_2 avg iatest from=$&from to=$&to
let atest_err_2_pct = 100*(atest_2/unit_2 - 1)
let atest_2_na = 1e9*atest_2

* Unit 3: late in its position, and in the second routed period of code 3
let from = tjudge + (3+0.5)*tdem
let to = tjudge + (3+0.95)*tdem
meas tran unit_3 avg ie1 from=$&from to=$&to
let from = tcode0 + 3*tstep + 1.3*tdem
let to = tcode0 + 3*tstep + 1.95*tdem
meas tran atest_3 avg iatest from=$&from to=$&to
let atest_err_3_pct = 100*(atest_3/unit_3 - 1)
let atest_3_na = 1e9*atest_3

* Unit 4: late in its position, and in the second routed period of code 4
let from = tjudge + (4+0.5)*tdem
let to = tjudge + (4+0.95)*tdem
meas tran unit_4 avg ie1 from=$&from to=$&to
let from = tcode0 + 4*tstep + 1.3*tdem
let to = tcode0 + 4*tstep + 1.95*tdem
meas tran atest_4 avg iatest from=$&from to=$&to
let atest_err_4_pct = 100*(atest_4/unit_4 - 1)
let atest_4_na = 1e9*atest_4

* Unit 5: late in its position, and in the second routed period of code 5
let from = tjudge + (5+0.5)*tdem
let to = tjudge + (5+0.95)*tdem
meas tran unit_5 avg ie1 from=$&from to=$&to
let from = tcode0 + 5*tstep + 1.3*tdem
let to = tcode0 + 5*tstep + 1.95*tdem
meas tran atest_5 avg iatest from=$&from to=$&to
let atest_err_5_pct = 100*(atest_5/unit_5 - 1)
let atest_5_na = 1e9*atest_5

* Unit 6: late in its position, and in the second routed period of code 6
let from = tjudge + (6+0.5)*tdem
let to = tjudge + (6+0.95)*tdem
meas tran unit_6 avg ie1 from=$&from to=$&to
let from = tcode0 + 6*tstep + 1.3*tdem
let to = tcode0 + 6*tstep + 1.95*tdem
meas tran atest_6 avg iatest from=$&from to=$&to
let atest_err_6_pct = 100*(atest_6/unit_6 - 1)
let atest_6_na = 1e9*atest_6

* Code 7 reads the test path's leakage alone
let from = tcode0 + 7*tstep + 1.3*tdem
let to = tcode0 + 7*tstep + 1.95*tdem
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
print atest_0_na atest_1_na atest_2_na atest_3_na atest_4_na atest_5_na atest_6_na
.endc
