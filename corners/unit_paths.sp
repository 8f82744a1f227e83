unit paths bench: drawn unit array's source, track and bus drops at the unit currents
* ----------------------------------------------------------------------------
* unit_paths.sp
* Drawn unit array's wiring drops and unit current spread
* ----------------------------------------------------------------------------

* The drawn wiring is the mesh that layout/wiring.py writes from the GDS,
* on the nodes of corners/unit_paths.py: every finger's source and drain
* strip, both strips of every switch, and the VDD and bus pins. Each finger
* is an ideal current source from its source strip to its drain strip, and
* an on switch takes its unit's current out of the drain track at its
* source and puts it into its bus at its drain. The VDD and bus pins sit at
* 0 V, and each drain track at 0 V at the source of its S6 switch, which
* carries no current, so the node voltages are the drops themselves.
*
* The schematic core beside it, at the straight phase with unit 0 on VBE1,
* gives each unit's current and gm/ID at the corner. The mesh is solved
* first at the nominal finger current, then at half of each unit's
* operating current. A source drop dV lowers the unit's VSG and so its
* current by gm/ID * dV; a drain track drop lowers its VSD behind the
* cascode switch, by gds/ID * dV.

.param ifinger = 0.2u
.csparam ifinger = {ifinger}

.include ../build/wiring/unit_array_wiring.spice

* ----------------------------------------------------------------------------
* Schematic core
* ----------------------------------------------------------------------------

VDD     vdd 0 {vdd}
VLOW    low_source 0 0
RENB    low_source enb 1k
VTBUS   tbus 0 0.7

XBIAS   vdd 0 enb start vbp vcas bias_ok                              ptat_bias
XSTART  vdd 0 enb vbp start                                           startup
XARR    vdd 0 vbp
+       vcas vdd vdd vdd vdd vdd vdd
+       vdd vcas vcas vcas vcas vcas vcas
+       vdd vdd vdd vdd vdd vdd vdd
+       vbe1 vbe2 tbus                                                unit_array
XNPN    vbe1 vbe2 0                                                   npn_pair

* ----------------------------------------------------------------------------
* Drawn wiring
* ----------------------------------------------------------------------------

XWIRE
+ munit0_0_s munit0_0_d munit0_1_s munit0_1_d munit1_0_s munit1_0_d munit1_1_s munit1_1_d
+ munit2_0_s munit2_0_d munit2_1_s munit2_1_d munit3_0_s munit3_0_d munit3_1_s munit3_1_d
+ munit4_0_s munit4_0_d munit4_1_s munit4_1_d munit5_0_s munit5_0_d munit5_1_s munit5_1_d
+ munit6_0_s munit6_0_d munit6_1_s munit6_1_d ms1_0_s ms1_0_d ms1_1_s ms1_1_d
+ ms1_2_s ms1_2_d ms1_3_s ms1_3_d ms1_4_s ms1_4_d ms1_5_s ms1_5_d
+ ms1_6_s ms1_6_d ms6_0_s ms6_0_d ms6_1_s ms6_1_d ms6_2_s ms6_2_d
+ ms6_3_s ms6_3_d ms6_4_s ms6_4_d ms6_5_s ms6_5_d ms6_6_s ms6_6_d
+ mst_0_s mst_0_d mst_1_s mst_1_d mst_2_s mst_2_d mst_3_s mst_3_d
+ mst_4_s mst_4_d mst_5_s mst_5_d mst_6_s mst_6_d
+ pin_vdd pin_vbe1 pin_vbe2 pin_tbus
+ unit_array_wiring

VPVDD   pin_vdd 0 0
VPVBE1  pin_vbe1 0 0
VPVBE2  pin_vbe2 0 0
VPTBUS  pin_tbus 0 0

* Fingers
IUNIT0_0  munit0_0_s munit0_0_d     {ifinger}
IUNIT0_1  munit0_1_s munit0_1_d     {ifinger}
IUNIT1_0  munit1_0_s munit1_0_d     {ifinger}
IUNIT1_1  munit1_1_s munit1_1_d     {ifinger}
IUNIT2_0  munit2_0_s munit2_0_d     {ifinger}
IUNIT2_1  munit2_1_s munit2_1_d     {ifinger}
IUNIT3_0  munit3_0_s munit3_0_d     {ifinger}
IUNIT3_1  munit3_1_s munit3_1_d     {ifinger}
IUNIT4_0  munit4_0_s munit4_0_d     {ifinger}
IUNIT4_1  munit4_1_s munit4_1_d     {ifinger}
IUNIT5_0  munit5_0_s munit5_0_d     {ifinger}
IUNIT5_1  munit5_1_s munit5_1_d     {ifinger}
IUNIT6_0  munit6_0_s munit6_0_d     {ifinger}
IUNIT6_1  munit6_1_s munit6_1_d     {ifinger}

* Drain track references
VT0     ms6_0_s 0 0
VT1     ms6_1_s 0 0
VT2     ms6_2_s 0 0
VT3     ms6_3_s 0 0
VT4     ms6_4_s 0 0
VT5     ms6_5_s 0 0
VT6     ms6_6_s 0 0

* Switches, out of the track and into the bus, set by the routing below
IT1_0   ms1_0_s 0 0
IT1_1   ms1_1_s 0 0
IT1_2   ms1_2_s 0 0
IT1_3   ms1_3_s 0 0
IT1_4   ms1_4_s 0 0
IT1_5   ms1_5_s 0 0
IT1_6   ms1_6_s 0 0
IT6_0   ms6_0_s 0 0
IT6_1   ms6_1_s 0 0
IT6_2   ms6_2_s 0 0
IT6_3   ms6_3_s 0 0
IT6_4   ms6_4_s 0 0
IT6_5   ms6_5_s 0 0
IT6_6   ms6_6_s 0 0
ITT_0   mst_0_s 0 0
ITT_1   mst_1_s 0 0
ITT_2   mst_2_s 0 0
ITT_3   mst_3_s 0 0
ITT_4   mst_4_s 0 0
ITT_5   mst_5_s 0 0
ITT_6   mst_6_s 0 0
IB1_0   0 ms1_0_d 0
IB1_1   0 ms1_1_d 0
IB1_2   0 ms1_2_d 0
IB1_3   0 ms1_3_d 0
IB1_4   0 ms1_4_d 0
IB1_5   0 ms1_5_d 0
IB1_6   0 ms1_6_d 0
IB6_0   0 ms6_0_d 0
IB6_1   0 ms6_1_d 0
IB6_2   0 ms6_2_d 0
IB6_3   0 ms6_3_d 0
IB6_4   0 ms6_4_d 0
IB6_5   0 ms6_5_d 0
IB6_6   0 ms6_6_d 0
IBT_0   0 mst_0_d 0
IBT_1   0 mst_1_d 0
IBT_2   0 mst_2_d 0
IBT_3   0 mst_3_d 0
IBT_4   0 mst_4_d 0
IBT_5   0 mst_5_d 0
IBT_6   0 mst_6_d 0

.control
set numdgt = 12
set num_threads = 1
setplot const
let current = vector(7)*0
let gm_id = vector(7)*0
let gds_id = vector(7)*0
let finger_uv = vector(14)*0
let unit_uv = vector(7)*0
let unit_op_uv = vector(7)*0
let unit_ppm = vector(7)*0
let bus_uv = vector(21)*0
let track_uv = vector(7)*0
let route = vector(7)*0

* ----------------------------------------------------------------------------
* Operating point and source drops at the nominal finger current
* ----------------------------------------------------------------------------

op
foreach k 0 1 2 3 4 5 6
  let current[$k] = abs(@n.xarr.xmunit{$k}.nsg13_lv_pmos[ids])
  let gm_id[$k] = @n.xarr.xmunit{$k}.nsg13_lv_pmos[gm]/current[$k]
  let gds_id[$k] = @n.xarr.xmunit{$k}.nsg13_lv_pmos[gds]/current[$k]
  foreach j 0 1
    let finger_uv[2*$k + $j] = -1e6*v(munit{$k}_{$j}_s)
  end
  let unit_uv[$k] = (finger_uv[2*$k] + finger_uv[2*$k + 1])/2
end
destroy all

* ----------------------------------------------------------------------------
* Source drops at the operating currents
* ----------------------------------------------------------------------------

foreach k 0 1 2 3 4 5 6
  let half = current[$k]/2
  alter iunit{$k}_0 dc = $&half
  alter iunit{$k}_1 dc = $&half
end
op
foreach k 0 1 2 3 4 5 6
  let unit_op_uv[$k] = -0.5e6*(v(munit{$k}_0_s) + v(munit{$k}_1_s))
  let unit_ppm[$k] = -gm_id[$k]*unit_op_uv[$k]
end
destroy all

* ----------------------------------------------------------------------------
* Bus and track drops over the routings
* ----------------------------------------------------------------------------

* Routing r: 0 to 6 straight, unit r on VBE1 and the rest on VBE2; 7 to 13
* chopped, unit r - 7 on VBE2 and the rest on VBE1; 14 to 20 test mode,
* unit r - 14 on TBUS and the rest on VBE2; 21 all seven on VBE2. Each
* switch keeps the largest drop of its bus at its place, and each track the
* largest from a finger's drain to the on switch; max(a, b) is written
* (a + b + |a - b|)/2.
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
  foreach k 0 1 2 3 4 5 6
    let side = 6
    if $r < 7
      if $r = $k
        let side = 1
      end
    else
      if $r < 14
        if $r - 7 <> $k
          let side = 1
        end
      else
        if $r - 14 = $k
          let side = 7
        end
      end
    end
    let feed_vbe1 = 0
    let feed_vbe2 = 0
    let feed_tbus = 0
    if side = 1
      let feed_vbe1 = current[$k]
    end
    if side = 6
      let feed_vbe2 = current[$k]
    end
    if side = 7
      let feed_tbus = current[$k]
    end
    alter it1_{$k} dc = $&feed_vbe1
    alter ib1_{$k} dc = $&feed_vbe1
    alter it6_{$k} dc = $&feed_vbe2
    alter ib6_{$k} dc = $&feed_vbe2
    alter itt_{$k} dc = $&feed_tbus
    alter ibt_{$k} dc = $&feed_tbus
    let route[$k] = side
  end
  op
  foreach k 0 1 2 3 4 5 6
    let drop = 1e6*v(ms1_{$k}_d)
    let bus_uv[$k] = (bus_uv[$k] + drop + abs(bus_uv[$k] - drop))/2
    let drop = 1e6*v(ms6_{$k}_d)
    let bus_uv[7 + $k] = (bus_uv[7 + $k] + drop + abs(bus_uv[7 + $k] - drop))/2
    let drop = 1e6*v(mst_{$k}_d)
    let bus_uv[14 + $k] = (bus_uv[14 + $k] + drop + abs(bus_uv[14 + $k] - drop))/2
    let switch_source = v(ms1_{$k}_s)*(route[$k] = 1) + v(ms6_{$k}_s)*(route[$k] = 6) + v(mst_{$k}_s)*(route[$k] = 7)
    let drop = 1e6*(v(munit{$k}_0_d) + v(munit{$k}_1_d) + abs(v(munit{$k}_0_d) - v(munit{$k}_1_d)))/2 - 1e6*switch_source
    let track_uv[$k] = (track_uv[$k] + drop + abs(track_uv[$k] - drop))/2
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let unit_current_ua = 1e6*mean(current)
let unit_gm_id = mean(gm_id)
let unit_gds_id = mean(gds_id)
let source_drop_max_uv = vecmax(finger_uv)
let finger_spread_uv = vecmax(finger_uv) - vecmin(finger_uv)
let source_spread_uv = vecmax(unit_uv) - vecmin(unit_uv)
let source_spread_op_uv = vecmax(unit_op_uv) - vecmin(unit_op_uv)
let unit_spread_ppm = vecmax(unit_ppm) - vecmin(unit_ppm)
let vbe1_drop_max_uv = vecmax(bus_uv[0,6])
let vbe2_drop_max_uv = vecmax(bus_uv[7,13])
let tbus_drop_max_uv = vecmax(bus_uv[14,20])
let track_drop_max_uv = vecmax(track_uv)
let track_spread_ppm = vecmax(gds_id*track_uv) - vecmin(gds_id*track_uv)
print unit_current_ua unit_gm_id unit_gds_id
print source_drop_max_uv finger_spread_uv source_spread_uv source_spread_op_uv unit_spread_ppm
print vbe1_drop_max_uv vbe2_drop_max_uv tbus_drop_max_uv track_drop_max_uv track_spread_ppm

* Each unit at the nominal finger current and its current at the operating
* point, each switch's bus drop and each drain track's drop
foreach k 0 1 2 3 4 5 6
  let mean_uv = unit_uv[$k]
  let first_uv = finger_uv[2*$k]
  let second_uv = finger_uv[2*$k + 1]
  let shift_ppm = unit_ppm[$k]
  echo "unit $k source_uv $&mean_uv fingers $&first_uv $&second_uv current_ppm $&shift_ppm"
end
foreach k 0 1 2 3 4 5 6
  let drop_vbe1 = bus_uv[$k]
  let drop_vbe2 = bus_uv[7 + $k]
  let drop_tbus = bus_uv[14 + $k]
  let drop_track = track_uv[$k]
  echo "unit $k bus_uv vbe1 $&drop_vbe1 vbe2 $&drop_vbe2 tbus $&drop_tbus track_uv $&drop_track"
end
.endc
