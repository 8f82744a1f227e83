wiring bench: DVBE of the drawn pair with its wiring against ideal wiring
* ----------------------------------------------------------------------------
* wiring.sp
* The drawn pair's wiring resistance in each phase and in the chopped mean
* ----------------------------------------------------------------------------

* The drawn pair is the mesh that layout/wiring.py writes from the GDS,
* with the npn13G2 devices at their drawn terminals and the unit currents
* fed at the drawing's feed points. Its twin is the pair's schematic, whose
* wiring is ideal. Both take the same currents from ideal sources, so that
* the difference of their readings is the wiring's share alone. The
* modulator reads the taps against VSS.

* Unit current; the change per uA is taken over a step of a quarter of it
.param iu = 0.4u
.csparam iu = {iu}

.include ../build/wiring/npn_pair_drawn.spice

* ----------------------------------------------------------------------------
* Pairs
* ----------------------------------------------------------------------------

* Phase 0: one unit into side 1 and six into side 2; phase 1 swapped, as
* the chopping mode does. VSCALE steps the unit current.
VPH     ph 0 0
VSCALE  scale 0 1
BF1     0 feed1 I = v(scale)*iu*(1 + 5*v(ph))
BF2     0 feed2 I = v(scale)*iu*(6 - 5*v(ph))
BI1     0 vbe1_ideal I = v(scale)*iu*(1 + 5*v(ph))
BI2     0 vbe2_ideal I = v(scale)*iu*(6 - 5*v(ph))

XDRAWN  feed1 tap1 feed2 tap2 0                                       npn_pair_drawn
XIDEAL  vbe1_ideal vbe2_ideal 0                                       npn_pair

.save v(ph) v(tap1) v(tap2) v(feed1) v(feed2) v(vbe1_ideal) v(vbe2_ideal)

.control
set numdgt = 12
optran 1 1 1 0 10u 0
setplot const
let share = vector(8)*0
let vbe = vector(3)*0

* ----------------------------------------------------------------------------
* Both phases at the unit current and one step above, at two tolerances
* ----------------------------------------------------------------------------

* Points in the order of the sweep: (phase 0, 1) at scale 1, then at the
* stepped scale. The second pass, at ten times both tolerances, is the
* null check of the solution's own error.
foreach pass 0 1
  if $pass = 0
    option reltol=1e-9 vntol=1e-10 abstol=1e-15
  else
    option reltol=1e-8 vntol=1e-9 abstol=1e-15
  end
  dc vph 0 1 1 vscale 1 1.25 0.25
  let drawn = (v(tap2) - v(tap1))*(1 - 2*v(ph))
  let ideal = (v(vbe2_ideal) - v(vbe1_ideal))*(1 - 2*v(ph))
  let wire = drawn - ideal
  let share[4*$pass] = wire[0]
  let share[4*$pass + 1] = wire[1]
  let share[4*$pass + 2] = wire[2]
  let share[4*$pass + 3] = wire[3]
  if $pass = 0
    let vbe[0] = v(tap1)[1] - v(vbe1_ideal)[1]
    let vbe[1] = v(feed2)[0] - v(tap2)[0]
    let vbe[2] = ideal[0]
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let wire_straight_uv = 1e6*share[0]
let wire_swapped_uv = 1e6*share[1]
let wire_chopped_uv = 1e6*(share[0] + share[1])/2
let wire_chopped_abs_uv = abs(wire_chopped_uv)
let wire_straight_per_ua = (share[2] - share[0])/(0.25*iu)
let wire_swapped_per_ua = (share[3] - share[1])/(0.25*iu)
let wire_chopped_per_ua = (wire_straight_per_ua + wire_swapped_per_ua)/2
let wire_chopped_per_ua_abs = abs(wire_chopped_per_ua)
let wire_vbe1_six_uv = 1e6*vbe[0]
let feed_drop_six_uv = 1e6*vbe[1]
let dvbe_ideal_mv = 1e3*vbe[2]
let null_uv = 1e6*abs(share[0] + share[1] - share[4] - share[5])/2
print dvbe_ideal_mv
print wire_straight_uv wire_swapped_uv wire_chopped_uv wire_chopped_abs_uv
print wire_straight_per_ua wire_swapped_per_ua wire_chopped_per_ua wire_chopped_per_ua_abs
print wire_vbe1_six_uv feed_drop_six_uv null_uv
.endc
