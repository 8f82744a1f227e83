model_units bench: unit currents, output resistance and VBE nodes for the model
* ----------------------------------------------------------------------------
* model_units.sp
* Operating points of unit_array into the NPN pair
* ----------------------------------------------------------------------------

.include ../netlist/steer_bank.spice
.include model_skew.spice

* Position 0 to 6 puts that unit on VBE1 and the others on VBE2, position 7
* puts all seven on TBUS at 0.70 V. Position and bus shift are swept as
* voltages, so that each point starts from the one before.

* ----------------------------------------------------------------------------
* Supply, bias and drivers
* ----------------------------------------------------------------------------

VDD     vdd 0 {vdd}
VENB    enb_source 0 0
RENB    enb_source enb 1k

XBIAS   vdd 0 enb start vbp vcas bias_ok                              ptat_bias
XSTART  vdd 0 enb vbp start                                           startup

VPOS    position 0 0
BS1_0   s1_0 0 V = {vdd}*(abs(v(position) - 0) < 0.5)
BS1_1   s1_1 0 V = {vdd}*(abs(v(position) - 1) < 0.5)
BS1_2   s1_2 0 V = {vdd}*(abs(v(position) - 2) < 0.5)
BS1_3   s1_3 0 V = {vdd}*(abs(v(position) - 3) < 0.5)
BS1_4   s1_4 0 V = {vdd}*(abs(v(position) - 4) < 0.5)
BS1_5   s1_5 0 V = {vdd}*(abs(v(position) - 5) < 0.5)
BS1_6   s1_6 0 V = {vdd}*(abs(v(position) - 6) < 0.5)
BS6_0   s6_0 0 V = {vdd}*(abs(v(position) - 0) > 0.5)*(v(position) < 6.5)
BS6_1   s6_1 0 V = {vdd}*(abs(v(position) - 1) > 0.5)*(v(position) < 6.5)
BS6_2   s6_2 0 V = {vdd}*(abs(v(position) - 2) > 0.5)*(v(position) < 6.5)
BS6_3   s6_3 0 V = {vdd}*(abs(v(position) - 3) > 0.5)*(v(position) < 6.5)
BS6_4   s6_4 0 V = {vdd}*(abs(v(position) - 4) > 0.5)*(v(position) < 6.5)
BS6_5   s6_5 0 V = {vdd}*(abs(v(position) - 5) > 0.5)*(v(position) < 6.5)
BS6_6   s6_6 0 V = {vdd}*(abs(v(position) - 6) > 0.5)*(v(position) < 6.5)
BST     st 0 V = {vdd}*(v(position) > 6.5)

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

* Each bus reaches its NPN through a source that moves it by the shift and
* reads its current
VSHIFT  shift 0 0
ESHIFT1 bus1 vbe1 shift 0 1
ESHIFT2 bus2 vbe2 shift 0 1

* TBUS held where the tester forces ATEST. With TEST_EN low it would float
* on the leakage of the off test switches, which stalls each operating point.
VTBUS   tbus 0 0.7

XNPN    vbe1 vbe2 0                                                   npn_pair

* At position 7 every unit is on TBUS, and the pair at zero current stalls
* the operating point on its self-heating nodes, so a unit's current feeds
* each side there. It is zero at positions 0 to 6.
BFEED1  0 vbe1 I = 0.4u*(v(position) > 6.5)
BFEED2  0 vbe2 I = 0.4u*(v(position) > 6.5)

* Modulator sampling load, 1.00 pF each
XCVBE1  vbe1 0 cap_cmim w=25.8u l=25.8u
XCVBE2  vbe2 0 cap_cmim w=25.8u l=25.8u

* Node admittance of both sides at once, whose coupling is below 0.1 fF
IAC1    0 vbe1 DC 0 AC 1
IAC2    0 vbe2 DC 0 AC 1

.save v(position) v(shift) v(bus1) v(bus2) i(eshift1) i(eshift2)
.save <<switch xarr G1_0 ids>> <<switch xarr G1_1 ids>> <<switch xarr G1_2 ids>> <<switch xarr G1_3 ids>>
.save <<switch xarr G1_4 ids>> <<switch xarr G1_5 ids>> <<switch xarr G1_6 ids>>
.save <<switch xarr G6_0 ids>> <<switch xarr G6_1 ids>> <<switch xarr G6_2 ids>> <<switch xarr G6_3 ids>>
.save <<switch xarr G6_4 ids>> <<switch xarr G6_5 ids>> <<switch xarr G6_6 ids>>
.save <<switch xarr GT_0 ids>> <<switch xarr GT_1 ids>> <<switch xarr GT_2 ids>> <<switch xarr GT_3 ids>>
.save <<switch xarr GT_4 ids>> <<switch xarr GT_5 ids>> <<switch xarr GT_6 ids>>
.save v(vbe1) v(vbe2)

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

* Every position, then again with both buses 30 mV lower
dc vpos 0 7 1 vshift 0 -0.03 -0.03
let shift = v(shift)
let v1 = v(bus1)
let v2 = v(bus2)
let bus1 = i(eshift1)
let bus2 = i(eshift2)
let s1_0 = <<switch xarr G1_0 ids>>
let s1_1 = <<switch xarr G1_1 ids>>
let s1_2 = <<switch xarr G1_2 ids>>
let s1_3 = <<switch xarr G1_3 ids>>
let s1_4 = <<switch xarr G1_4 ids>>
let s1_5 = <<switch xarr G1_5 ids>>
let s1_6 = <<switch xarr G1_6 ids>>
let s6_0 = <<switch xarr G6_0 ids>>
let s6_1 = <<switch xarr G6_1 ids>>
let s6_2 = <<switch xarr G6_2 ids>>
let s6_3 = <<switch xarr G6_3 ids>>
let s6_4 = <<switch xarr G6_4 ids>>
let s6_5 = <<switch xarr G6_5 ids>>
let s6_6 = <<switch xarr G6_6 ids>>
let st_0 = <<switch xarr GT_0 ids>>
let st_1 = <<switch xarr GT_1 ids>>
let st_2 = <<switch xarr GT_2 ids>>
let st_3 = <<switch xarr GT_3 ids>>
let st_4 = <<switch xarr GT_4 ids>>
let st_5 = <<switch xarr GT_5 ids>>
let st_6 = <<switch xarr GT_6 ids>>
wrdata model_units.dat shift v1 v2 bus1 bus2
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6

* Node capacitance at position 0
ac lin 1 10meg 10meg
let node1 = imag(1/v(vbe1))/(2*pi*10meg)
let node2 = imag(1/v(vbe2))/(2*pi*10meg)
wrdata model_nodes.dat node1 node2
.endc
