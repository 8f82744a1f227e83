pair sizing bench: chopped and straight DVBE of the npn13G2 pair at DC
* ----------------------------------------------------------------------------
* pair_sizing.sp
* DVBE of both phases against the pair's size
* ----------------------------------------------------------------------------

* The core is held at each position of both phases in turn, and every
* operating point is one mismatch draw of the same devices. The gate lines
* sit at VCAS or VDD, the levels at which the drivers hold them between
* edges. The end-of-period sample sees the self-heating settled, as the
* operating point solves it.

* Devices a side: 0 takes the npn_pair leaf as it stands, and an even
* number up to 12 a study variant built of two-a-side groups
.param devices = 0

VDD     vdd 0 {vdd}

* Enabled, ATEST forced as on the tester
VLOW    low_source 0 0
RENB    low_source enb 1k
VTBUS   tbus 0 0.7

* ----------------------------------------------------------------------------
* Pair variants
* ----------------------------------------------------------------------------

* Each npn13G2 is its own instance, so that each draws its own area.
.subckt pair_group VBE1 VBE2 VSS
XQ1A    VBE1 VBE1 VSS VSS npn13G2 Nx=1
XQ1B    VBE1 VBE1 VSS VSS npn13G2 Nx=1
XQ2A    VBE2 VBE2 VSS VSS npn13G2 Nx=1
XQ2B    VBE2 VBE2 VSS VSS npn13G2 Nx=1
.ends pair_group

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

XBIAS   vdd 0 enb start vbp vcas bias_ok                              ptat_bias
XSTART  vdd 0 enb vbp start                                           startup
XARR    vdd 0 vbp
+       g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6
+       g6_0 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6
+       vdd vdd vdd vdd vdd vdd vdd
+       vbe1 vbe2 tbus                                                unit_array
XCVBE1  vbe1 0 cap_cmim w=25.8u l=25.8u
XCVBE2  vbe2 0 cap_cmim w=25.8u l=25.8u

.if (devices == 0)
XNPN    vbe1 vbe2 0                                                   npn_pair
.endif
.if (devices >= 2)
XGROUP1 vbe1 vbe2 0                                                   pair_group
.endif
.if (devices >= 4)
XGROUP2 vbe1 vbe2 0                                                   pair_group
.endif
.if (devices >= 6)
XGROUP3 vbe1 vbe2 0                                                   pair_group
.endif
.if (devices >= 8)
XGROUP4 vbe1 vbe2 0                                                   pair_group
.endif
.if (devices >= 10)
XGROUP5 vbe1 vbe2 0                                                   pair_group
.endif
.if (devices >= 12)
XGROUP6 vbe1 vbe2 0                                                   pair_group
.endif

* Routing by the level of VPOS: 0 to 6 the straight phase with unit p = VPOS
* alone on VBE1 through S1, 7 to 13 the chopped phase with unit p = VPOS - 7
* alone on VBE2 through S6, and 14 all seven units on VBE2. An on gate sits
* at VCAS and an off gate at VDD.
VPOS    pos 0 14
BG1_0   g1_0 0 V = v(vcas) + (abs(v(pos) - 0) < 0.5 || (v(pos) > 6.5 && v(pos) < 13.5 && abs(v(pos) - 7) > 0.5) ? 0 : 1)*(v(vdd) - v(vcas))
BG1_1   g1_1 0 V = v(vcas) + (abs(v(pos) - 1) < 0.5 || (v(pos) > 6.5 && v(pos) < 13.5 && abs(v(pos) - 8) > 0.5) ? 0 : 1)*(v(vdd) - v(vcas))
BG1_2   g1_2 0 V = v(vcas) + (abs(v(pos) - 2) < 0.5 || (v(pos) > 6.5 && v(pos) < 13.5 && abs(v(pos) - 9) > 0.5) ? 0 : 1)*(v(vdd) - v(vcas))
BG1_3   g1_3 0 V = v(vcas) + (abs(v(pos) - 3) < 0.5 || (v(pos) > 6.5 && v(pos) < 13.5 && abs(v(pos) - 10) > 0.5) ? 0 : 1)*(v(vdd) - v(vcas))
BG1_4   g1_4 0 V = v(vcas) + (abs(v(pos) - 4) < 0.5 || (v(pos) > 6.5 && v(pos) < 13.5 && abs(v(pos) - 11) > 0.5) ? 0 : 1)*(v(vdd) - v(vcas))
BG1_5   g1_5 0 V = v(vcas) + (abs(v(pos) - 5) < 0.5 || (v(pos) > 6.5 && v(pos) < 13.5 && abs(v(pos) - 12) > 0.5) ? 0 : 1)*(v(vdd) - v(vcas))
BG1_6   g1_6 0 V = v(vcas) + (abs(v(pos) - 6) < 0.5 || (v(pos) > 6.5 && v(pos) < 13.5 && abs(v(pos) - 13) > 0.5) ? 0 : 1)*(v(vdd) - v(vcas))
BG6_0   g6_0 0 V = v(vcas) + ((v(pos) < 6.5 && abs(v(pos) - 0) > 0.5) || abs(v(pos) - 7) < 0.5 || v(pos) > 13.5 ? 0 : 1)*(v(vdd) - v(vcas))
BG6_1   g6_1 0 V = v(vcas) + ((v(pos) < 6.5 && abs(v(pos) - 1) > 0.5) || abs(v(pos) - 8) < 0.5 || v(pos) > 13.5 ? 0 : 1)*(v(vdd) - v(vcas))
BG6_2   g6_2 0 V = v(vcas) + ((v(pos) < 6.5 && abs(v(pos) - 2) > 0.5) || abs(v(pos) - 9) < 0.5 || v(pos) > 13.5 ? 0 : 1)*(v(vdd) - v(vcas))
BG6_3   g6_3 0 V = v(vcas) + ((v(pos) < 6.5 && abs(v(pos) - 3) > 0.5) || abs(v(pos) - 10) < 0.5 || v(pos) > 13.5 ? 0 : 1)*(v(vdd) - v(vcas))
BG6_4   g6_4 0 V = v(vcas) + ((v(pos) < 6.5 && abs(v(pos) - 4) > 0.5) || abs(v(pos) - 11) < 0.5 || v(pos) > 13.5 ? 0 : 1)*(v(vdd) - v(vcas))
BG6_5   g6_5 0 V = v(vcas) + ((v(pos) < 6.5 && abs(v(pos) - 5) > 0.5) || abs(v(pos) - 12) < 0.5 || v(pos) > 13.5 ? 0 : 1)*(v(vdd) - v(vcas))
BG6_6   g6_6 0 V = v(vcas) + ((v(pos) < 6.5 && abs(v(pos) - 6) > 0.5) || abs(v(pos) - 13) < 0.5 || v(pos) > 13.5 ? 0 : 1)*(v(vdd) - v(vcas))

.csparam devices = {devices}

.save v(vdd) v(vbe1) v(vbe2) v(xarr.d0)
.save @n.xarr.xms6_0.nsg13_lv_pmos[ids] @n.xarr.xms6_1.nsg13_lv_pmos[ids]
.save @n.xarr.xms6_2.nsg13_lv_pmos[ids] @n.xarr.xms6_3.nsg13_lv_pmos[ids]
.save @n.xarr.xms6_4.nsg13_lv_pmos[ids] @n.xarr.xms6_5.nsg13_lv_pmos[ids]
.save @n.xarr.xms6_6.nsg13_lv_pmos[ids]

.control
set numdgt = 12

* A size that no variant builds voids the run
if (devices < 0) | (devices > 12) | (devices - 2*floor(devices/2) > 0)
  echo Error: no pair variant has $&devices devices a side
  quit
end

* The transient fallback of a failed operating point returns a state that
* has not settled to the precision needed here, so it is turned off and a
* failed operating point voids the run.
optran 1 1 1 0 10u 0

setplot const
let straight_mean = vector(2)*0
let chopped_mean = vector(2)*0
let seven = vector(4)*0

* ----------------------------------------------------------------------------
* Both phases at two tolerances
* ----------------------------------------------------------------------------

* One DC sweep over the fourteen positions, so that each operating point
* starts from the one before it. Operating points solved from scratch at
* these tolerances fail in some samples. The second pass, at ten times both
* tolerances, is the null check of the solution's own error.
option itl2=200
foreach pass 0 1
  if $pass = 0
    option reltol=1e-7 vntol=1e-7 abstol=1e-14
  else
    option reltol=1e-6 vntol=1e-6 abstol=1e-14
  end
  dc vpos 0 13 1
  let straight_mean[$pass] = mean(v(vbe2)[0,6] - v(vbe1)[0,6])
  let chopped_mean[$pass] = mean(v(vbe1)[7,13] - v(vbe2)[7,13])
  destroy all
end

* ----------------------------------------------------------------------------
* All seven units on VBE2
* ----------------------------------------------------------------------------

* With VBE1 idle its pair carries no current, and its self-heating stalls
* the operating point in some samples. This point is therefore reached
* through the positions, at the bench's own tolerance and with a 1e14 Ohm
* shunt on every node, which the DVBE passes above do without.
option reltol=1e-4 vntol=1e-6 abstol=1e-12 rshunt=1e14
dc vpos 0 14 1
foreach u 0 1 2 3 4 5 6
  let seven[0] = seven[0] + abs(@n.xarr.xms6_{$u}.nsg13_lv_pmos[ids][14])/7
end
let seven[1] = v(vdd)[14] - v(xarr.d0)[14]
let seven[2] = v(xarr.d0)[14] - v(vbe2)[14]
let seven[3] = v(vbe2)[14]
destroy all

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let unit_current_ua = 1e6*seven[0]
let unit_vsd_mv = 1e3*seven[1]
let switch_vsd_mv = 1e3*seven[2]
let vbe2_seven_mv = 1e3*seven[3]
let dvbe_straight_uv = 1e6*straight_mean[0]
let dvbe_chopped_uv = 1e6*chopped_mean[0]
let dvbe_mean_uv = (dvbe_straight_uv + dvbe_chopped_uv)/2
let null_uv = 1e6*abs(straight_mean[0] + chopped_mean[0] - straight_mean[1] - chopped_mean[1])/2
let devices_a_side = devices
print unit_current_ua unit_vsd_mv switch_vsd_mv vbe2_seven_mv
print devices_a_side
print dvbe_straight_uv dvbe_chopped_uv dvbe_mean_uv null_uv
.endc
