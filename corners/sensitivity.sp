sensitivity bench: mismatch share of each device group in the DEM-averaged ratio
* ----------------------------------------------------------------------------
* sensitivity.sp
* Ratio sensitivity to device mismatch, by group
* ----------------------------------------------------------------------------

* Seven copies of the analog core are each held at one position of the single
* unit, and the DEM-averaged ratio is taken from their DC emitter currents,
* so the transitions are left out. Every device is offset by one sigma of
* the kit's mismatch model either way, alike in all seven copies, and a
* group's share is the quadrature sum of its devices' ratio shifts. Devices
* are addressed by schematic name, so the bench runs with --schematic.

* The gate lines are tied to VCAS or VDD, the levels at which the drivers
* hold them between edges, to keep each operating point short.

VDD     vdd 0 {vdd}

* Enabled, test mux open, ATEST open
VLOW    low_source 0 0
RENB    low_source enb 1k
RMUXEN  low_source muxen 1k

* ----------------------------------------------------------------------------
* Core held at one position
* ----------------------------------------------------------------------------

.subckt position VDD VSS ENB MUXEN VCAS VBE1 VBE2
+       G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G6_0 G6_1 G6_2 G6_3 G6_4 G6_5 G6_6
XBIAS   VDD VSS ENB START VBP VCAS BIAS_OK                            ptat_bias
XSTART  VDD VSS ENB VBP START                                         startup
XARR    VDD VSS VBP
+       G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6
+       G6_0 G6_1 G6_2 G6_3 G6_4 G6_5 G6_6
+       VDD VDD VDD VDD VDD VDD VDD
+       VBE1 VBE2 TBUS                                                unit_array
XNPN    VBE1 VBE2 VSS                                                 npn_pair
XMUX    VDD VSS MUXEN TBUS ATEST                                      test_mux
XCVBE1  VBE1 VSS cap_cmim w=25.8u l=25.8u
XCVBE2  VBE2 VSS cap_cmim w=25.8u l=25.8u
.ends position

XPOS0   vdd 0 enb muxen vcas0 vbe1_0 vbe2_0
+       vcas0 vdd vdd vdd vdd vdd vdd
+       vdd vcas0 vcas0 vcas0 vcas0 vcas0 vcas0 position

XPOS1   vdd 0 enb muxen vcas1 vbe1_1 vbe2_1
+       vdd vcas1 vdd vdd vdd vdd vdd
+       vcas1 vdd vcas1 vcas1 vcas1 vcas1 vcas1 position

XPOS2   vdd 0 enb muxen vcas2 vbe1_2 vbe2_2
+       vdd vdd vcas2 vdd vdd vdd vdd
+       vcas2 vcas2 vdd vcas2 vcas2 vcas2 vcas2 position

XPOS3   vdd 0 enb muxen vcas3 vbe1_3 vbe2_3
+       vdd vdd vdd vcas3 vdd vdd vdd
+       vcas3 vcas3 vcas3 vdd vcas3 vcas3 vcas3 position

XPOS4   vdd 0 enb muxen vcas4 vbe1_4 vbe2_4
+       vdd vdd vdd vdd vcas4 vdd vdd
+       vcas4 vcas4 vcas4 vcas4 vdd vcas4 vcas4 position

XPOS5   vdd 0 enb muxen vcas5 vbe1_5 vbe2_5
+       vdd vdd vdd vdd vdd vcas5 vdd
+       vcas5 vcas5 vcas5 vcas5 vcas5 vdd vcas5 position

XPOS6   vdd 0 enb muxen vcas6 vbe1_6 vbe2_6
+       vdd vdd vdd vdd vdd vdd vcas6
+       vcas6 vcas6 vcas6 vcas6 vcas6 vcas6 vdd position

.control
option reltol=1e-6 abstol=1e-14 vntol=1e-8
setplot const

* ----------------------------------------------------------------------------
* Device lists
* ----------------------------------------------------------------------------

* The pair is ten npn13G2 a side, XQ1A to XQ1J on VBE1 and XQ2A to XQ2J on
* VBE2. Its two dummies carry no current and are left out.
set pair_members = ( a b c d e f g h i j )

* Groups: 0 S1 switch, 1 S6 switch, 2 unit source, 3 npn pair, 4 bias.
* The kit's delvto sigma is its coefficient (sg13g2_lv_pmos_delvto_mm,
* sg13g2_lv_nmos_delvto_mm) over the root of the gate area in um2, and an
* npn13G2 carries a 10% sigma on its area.
compose mos_group values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 2 2 2 2 2 2 2 4 4 4 4 4 4 4 4 4 4 4
compose mos_coefficient values 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3
+                              2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3
+                              2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 3.9e-3 3.9e-3
+                              3.9e-3 2.2e-3 3.9e-3 2.2e-3 3.9e-3
compose npn_group values 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 4 4 4 4 4 4 4
set mos_devices = ( xarr.xms1_0.nsg13_lv_pmos xarr.xms1_1.nsg13_lv_pmos xarr.xms1_2.nsg13_lv_pmos
+                   xarr.xms1_3.nsg13_lv_pmos xarr.xms1_4.nsg13_lv_pmos xarr.xms1_5.nsg13_lv_pmos
+                   xarr.xms1_6.nsg13_lv_pmos xarr.xms6_0.nsg13_lv_pmos xarr.xms6_1.nsg13_lv_pmos
+                   xarr.xms6_2.nsg13_lv_pmos xarr.xms6_3.nsg13_lv_pmos xarr.xms6_4.nsg13_lv_pmos
+                   xarr.xms6_5.nsg13_lv_pmos xarr.xms6_6.nsg13_lv_pmos xarr.xmunit0.nsg13_lv_pmos
+                   xarr.xmunit1.nsg13_lv_pmos xarr.xmunit2.nsg13_lv_pmos
+                   xarr.xmunit3.nsg13_lv_pmos xarr.xmunit4.nsg13_lv_pmos
+                   xarr.xmunit5.nsg13_lv_pmos xarr.xmunit6.nsg13_lv_pmos xbias.xmpa.nsg13_lv_pmos
+                   xbias.xmpb.nsg13_lv_pmos xbias.xmp1.nsg13_lv_pmos xbias.xmp2.nsg13_lv_pmos
+                   xbias.xmn1.nsg13_lv_nmos xbias.xmn2.nsg13_lv_nmos xbias.xmt.nsg13_lv_nmos
+                   xbias.xmpn.nsg13_lv_pmos xbias.xmnd.nsg13_lv_nmos xbias.xmsr.nsg13_lv_pmos
+                   xbias.xmnc.nsg13_lv_nmos )
set npn_devices = ( xnpn.xq1a.qnpn13g2 xnpn.xq1b.qnpn13g2 xnpn.xq1c.qnpn13g2 xnpn.xq1d.qnpn13g2
+                   xnpn.xq1e.qnpn13g2 xnpn.xq1f.qnpn13g2 xnpn.xq1g.qnpn13g2 xnpn.xq1h.qnpn13g2
+                   xnpn.xq1i.qnpn13g2 xnpn.xq1j.qnpn13g2
+                   xnpn.xq2a.qnpn13g2 xnpn.xq2b.qnpn13g2 xnpn.xq2c.qnpn13g2 xnpn.xq2d.qnpn13g2
+                   xnpn.xq2e.qnpn13g2 xnpn.xq2f.qnpn13g2 xnpn.xq2g.qnpn13g2 xnpn.xq2h.qnpn13g2
+                   xnpn.xq2i.qnpn13g2 xnpn.xq2j.qnpn13g2
+                   xbias.xqa.qnpn13g2 xbias.xqb1.qnpn13g2 xbias.xqb2.qnpn13g2 xbias.xqb3.qnpn13g2
+                   xbias.xqb4.qnpn13g2 xbias.xqb5.qnpn13g2 xbias.xqb6.qnpn13g2 )
let npn_sigma = 0.1

* ----------------------------------------------------------------------------
* Nominal ratio and each unit's S6 against S1 current
* ----------------------------------------------------------------------------

op
setplot const
let q1 = 0
let q2 = 0
foreach p 0 1 2 3 4 5 6
  foreach member $pair_members
    set q1_path = "@q.xpos{$p}.xnpn.xq1{$member}.qnpn13g2[ie]"
    set q2_path = "@q.xpos{$p}.xnpn.xq2{$member}.qnpn13g2[ie]"
    let q1 = q1 - $q1_path
    let q2 = q2 - $q2_path
  end
end
let nominal_err_pct = 100*(q2/q1/6 - 1)
let unit_asymmetry_ppm = vector(7)*0
foreach p 0 1 2 3 4 5 6
  let next = ($p + 1) % 7
  set single = "@n.xpos{$p}.xarr.xms1_{$p}.nsg13_lv_pmos[ids]"
  set shared = "@n.xpos{$&next}.xarr.xms6_{$p}.nsg13_lv_pmos[ids]"
  let unit_asymmetry_ppm[$p] = 1e6*($shared/$single - 1)
end
let asymmetry_mean_pct = 1e-4*mean(unit_asymmetry_ppm)
destroy all
print nominal_err_pct asymmetry_mean_pct
print unit_asymmetry_ppm

let group_variance = vector(5)*0
let group_sensitivity = vector(5)*0
let errors = vector(2)*0

* ----------------------------------------------------------------------------
* MOS threshold offsets of one sigma
* ----------------------------------------------------------------------------

let index = 0
foreach device $mos_devices
  set width = "@n.xpos0.{$device}[w]"
  set length = "@n.xpos0.{$device}[l]"
  set copies = "@n.xpos0.{$device}[mult]"
  let sigma = mos_coefficient[index]/sqrt(1e12*$width*$length*$copies)
  let side = 0
  foreach sign 1 -1
    let shift = $sign*sigma
    foreach p 0 1 2 3 4 5 6
      set shift_path = "@n.xpos{$p}.{$device}[delvto]"
      alter $shift_path = $&shift
    end
    op
    setplot const
    let q1 = 0
    let q2 = 0
    foreach p 0 1 2 3 4 5 6
      foreach member $pair_members
        set q1_path = "@q.xpos{$p}.xnpn.xq1{$member}.qnpn13g2[ie]"
        set q2_path = "@q.xpos{$p}.xnpn.xq2{$member}.qnpn13g2[ie]"
        let q1 = q1 - $q1_path
        let q2 = q2 - $q2_path
      end
    end
    let errors[side] = 100*(q2/q1/6 - 1)
    destroy all
    let side = side + 1
  end
  foreach p 0 1 2 3 4 5 6
    set shift_path = "@n.xpos{$p}.{$device}[delvto]"
    alter $shift_path = 0
  end
  let share = (errors[0] - errors[1])/2
  let group = mos_group[index]
  let group_variance[group] = group_variance[group] + share^2
  let group_sensitivity[group] = share/(1e3*sigma)
  let sigma_mv = 1e3*sigma
  echo "$device sigma_mv $&sigma_mv share_pct $&share"
  let index = index + 1
end

* ----------------------------------------------------------------------------
* npn13G2 area offsets of one sigma
* ----------------------------------------------------------------------------

let index = 0
foreach device $npn_devices
  let side = 0
  foreach sign 1 -1
    let area = 1 + $sign*npn_sigma
    foreach p 0 1 2 3 4 5 6
      set area_path = "@q.xpos{$p}.{$device}[area]"
      alter $area_path = $&area
    end
    op
    setplot const
    let q1 = 0
    let q2 = 0
    foreach p 0 1 2 3 4 5 6
      foreach member $pair_members
        set q1_path = "@q.xpos{$p}.xnpn.xq1{$member}.qnpn13g2[ie]"
        set q2_path = "@q.xpos{$p}.xnpn.xq2{$member}.qnpn13g2[ie]"
        let q1 = q1 - $q1_path
        let q2 = q2 - $q2_path
      end
    end
    let errors[side] = 100*(q2/q1/6 - 1)
    destroy all
    let side = side + 1
  end
  foreach p 0 1 2 3 4 5 6
    set area_path = "@q.xpos{$p}.{$device}[area]"
    alter $area_path = 1
  end
  let share = (errors[0] - errors[1])/2
  let group = npn_group[index]
  let group_variance[group] = group_variance[group] + share^2
  echo "$device area_sigma $&npn_sigma share_pct $&share"
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* Sensitivity in percent of ratio per mV, of the last device of a group
let sens_s1_pct_per_mv = group_sensitivity[0]
let sens_s6_pct_per_mv = group_sensitivity[1]
let sens_unit_pct_per_mv = group_sensitivity[2]
let share_s1_pct = sqrt(group_variance[0])
let share_s6_pct = sqrt(group_variance[1])
let share_unit_pct = sqrt(group_variance[2])
let share_npn_pct = sqrt(group_variance[3])
let share_bias_pct = sqrt(group_variance[4])
let sigma_total_pct = sqrt(5*mean(group_variance))
print sens_s1_pct_per_mv sens_s6_pct_per_mv sens_unit_pct_per_mv
print share_s1_pct share_s6_pct share_unit_pct share_npn_pct share_bias_pct sigma_total_pct
.endc
