switch match bench: unit current through S1 against S6, extracted unit array
* ----------------------------------------------------------------------------
* switch_match.sp
* Unit current through S1 and through S6 into 0.70 V and 0.75 V
* ----------------------------------------------------------------------------

* The placeholders are filled in by switch_match.tcl.
.include "@HEADER@"
.include "@NETLIST@"
.include "@BIAS@"

* ----------------------------------------------------------------------------
* Bias from the PTAT loop
* ----------------------------------------------------------------------------

VDD     vdd 0 {vdd}
VENB    enb_source 0 0
RENB    enb_source enb 1k
XBIAS   vdd 0 enb start vbp vcas ok                                   ptat_bias
XSTART  vdd 0 enb vbp start                                           startup

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* The swept source counts 28 cases, c = 14 order + 2 unit + side. Side 0
* sends the unit through S1 and every other unit through S6, side 1 the
* reverse. Order 0 holds VBE1 at 0.70 V and VBE2 at 0.75 V, order 1 the
* reverse. TBUS sits at 0.70 V with every ST off.
.func count(x) = floor(x + 0.5)
.func order(x) = floor(count(x) / 14 + 0.01)
.func unit(x)  = floor(count(x) / 2 - 7 * order(x) + 0.01)
.func side(x)  = count(x) - 2 * floor(count(x) / 2 + 0.01)

VCASE   case 0 0

BVBE1   vbe1_force 0 V = order(v(case)) < 0.5 ? 0.70 : 0.75
BVBE2   vbe2_force 0 V = order(v(case)) < 0.5 ? 0.75 : 0.70
VI1     vbe1 vbe1_force 0
VI2     vbe2 vbe2_force 0
VTBUS   tbus 0 0.70

BG1_0   g1_0 0 V = ((unit(v(case)) == 0) == (side(v(case)) < 0.5)) ? v(vcas) : v(vdd)
BG1_1   g1_1 0 V = ((unit(v(case)) == 1) == (side(v(case)) < 0.5)) ? v(vcas) : v(vdd)
BG1_2   g1_2 0 V = ((unit(v(case)) == 2) == (side(v(case)) < 0.5)) ? v(vcas) : v(vdd)
BG1_3   g1_3 0 V = ((unit(v(case)) == 3) == (side(v(case)) < 0.5)) ? v(vcas) : v(vdd)
BG1_4   g1_4 0 V = ((unit(v(case)) == 4) == (side(v(case)) < 0.5)) ? v(vcas) : v(vdd)
BG1_5   g1_5 0 V = ((unit(v(case)) == 5) == (side(v(case)) < 0.5)) ? v(vcas) : v(vdd)
BG1_6   g1_6 0 V = ((unit(v(case)) == 6) == (side(v(case)) < 0.5)) ? v(vcas) : v(vdd)
BG6_0   g6_0 0 V = ((unit(v(case)) == 0) == (side(v(case)) > 0.5)) ? v(vcas) : v(vdd)
BG6_1   g6_1 0 V = ((unit(v(case)) == 1) == (side(v(case)) > 0.5)) ? v(vcas) : v(vdd)
BG6_2   g6_2 0 V = ((unit(v(case)) == 2) == (side(v(case)) > 0.5)) ? v(vcas) : v(vdd)
BG6_3   g6_3 0 V = ((unit(v(case)) == 3) == (side(v(case)) > 0.5)) ? v(vcas) : v(vdd)
BG6_4   g6_4 0 V = ((unit(v(case)) == 4) == (side(v(case)) > 0.5)) ? v(vcas) : v(vdd)
BG6_5   g6_5 0 V = ((unit(v(case)) == 5) == (side(v(case)) > 0.5)) ? v(vcas) : v(vdd)
BG6_6   g6_6 0 V = ((unit(v(case)) == 6) == (side(v(case)) > 0.5)) ? v(vcas) : v(vdd)

XARR    vdd 0 vbp
+       g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6
+       g6_0 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6
+       vdd vdd vdd vdd vdd vdd vdd
+       vbe1 vbe2 tbus                                                unit_array

.control
dc vcase 0 27 1

* Current of the unit alone: through VBE1 at side 0, through VBE2 at side 1
let into1 = i(vi1)
let into2 = i(vi2)
let diff_ppm = vector(14)
let unit_na = vector(14)
let n = 0
while n < 14
  let through_s1 = into1[2*n]
  let through_s6 = into2[2*n + 1]
  let diff_ppm[n] = 1e6 * (through_s1 - through_s6) / (0.5 * (through_s1 + through_s6))
  let unit_na[n] = 0.5e9 * (through_s1 + through_s6)
  let n = n + 1
end

* Figures
let switch_diff_max_ppm = vecmax(abs(diff_ppm))
let switch_diff_order1_ppm = vecmax(abs(diff_ppm[0,6]))
let switch_diff_order2_ppm = vecmax(abs(diff_ppm[7,13]))
let unit_min_na = vecmin(unit_na)
let unit_max_na = vecmax(unit_na)
print diff_ppm
print switch_diff_max_ppm switch_diff_order1_ppm switch_diff_order2_ppm unit_min_na unit_max_na
.endc

.end
