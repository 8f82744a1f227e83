# sopra-ratio

sopra-ratio is the precision 1:6 bias current DAC and npn13G2 sensing core of a BJT temperature-to-digital
converter on IHP SG13G2. Seven PMOS unit sources of 0.4 uA (at 27 C, PTAT) are steered so that one unit feeds the
diode-connected npn13G2 pair on VBE1 and the other six feed the pair on VBE2. Dynamic element matching (DEM) moves the
single unit one place per DEM clock period, and the DEM clock runs at exactly 7k times the 32.768 kHz sample clock,
so every sample cycle holds exactly k whole rotations (k = 1 or 2, set by KSEL). Averaged over a sample cycle the
emitter-current ratio is 6 whatever the unit mismatch.

A CHOP input swaps the roles of the two sides for whole sample cycles: in the chopped phase the single unit feeds
VBE2 and the other six feed VBE1. The mean of the two phases' ΔVBE loses the saturation-current mismatch of the
sensing pair, which neither DEM nor the current ratio can see, and PHASE gives the phase of each cycle that DEM_OK
vouches for.

The steering switches are cascodes, not switches in triode. An on switch has its gate at VCAS and works saturated,
so the unit drain sits at the same voltage whichever side it feeds. During the make-before-break overlap a unit's
current is shared between two saturated switches, and VBE2 is never shorted to VBE1.

## 1 Block diagram

The blocks and the signals between them are shown below.

```
  EN ──────────►┌─────────┐ START
                │ startup │◄──────────────┐
                └─────────┘               │
                  ┌───────────┐  VBP      │    ┌───────────────────────────────┐
                  │ ptat_bias ├───────────┴───►│ unit_array   7 PMOS units     │
                  │ 2 npn13G2 │  VCAS          │ 3 cascode switches per unit   │
                  │ 1:6, rhigh├──────┐         └───┬────────────┬──────────┬───┘
                  └─────┬─────┘      │   G[20:0]   │ VBE1       │ VBE2     │ TBUS
                BIAS_OK │            ▼             │            │          │
  SCLK   ──►┌───────────▼───┐ S[20:0] ┌────────────┴─┐   ┌──────┴──────────┴┐ ┌┴─────────┐
  DEMCLK ──►│ dem_sequencer ├────────►│ steer_bank   │   │ npn_pair         │ │ test_mux ├──► ATEST
  KSEL   ──►│ SystemVerilog │ MUXEN   │ 21 drivers   │   │ 10 + 10 npn13G2  │ └──────────┘
  CHOP   ──►│               │────────►└──────────────┘   └──┬────────────┬──┘
  TEST_* ──►└───────┬───────┘                               └─ VBE1 tap  └─ VBE2 tap ──► modulator
                    └──────────────────────────────────────────────────► DEM_OK, PHASE
```

## 2 Ports

The top cell `sopra_ratio` (netlist/sopra_ratio.spice) has the ports listed below. Digital inputs are CMOS levels
on VDD.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| EN | input | high enables the core, low powers it down and resets the sequencer |
| SCLK | input | sample clock, 32.768 kHz |
| DEMCLK | input | DEM clock, 7k times SCLK, rising with SCLK |
| KSEL | input | low for k = 1, high for k = 2 |
| CHOP | input | high for the chopped phase, taken at the start of a sample cycle |
| TEST_EN | input | high freezes the pointer and routes the selected unit to ATEST |
| TEST_SEL2..0 | input | unit code 0 to 6; code 7 selects no unit |
| ATEST | analog | test output, forced to 0.70 V by the tester |
| VBE1, VBE2 | analog | the sensing pair, fed by one and by six units, swapped in the chopped phase. The unit array connects at each node's feed and the modulator samples its tap alone (datasheet, section 8.1) |
| DEM_OK | output | high while the last sample cycle held exactly 7k DEM periods routed by the pointer |
| PHASE | output | phase of the sample cycle that DEM_OK judges, high for chopped |

The sequencer counts the DEM periods between two sample edges against 7k, as set by KSEL. DEM_OK rises one DEM
period after the sample edge that ends the first whole cycle after reset or test mode, and is low after any sample
cycle that held test, reset or wait periods, a pointer recovery, or a count other than 7k. A stopped SCLK clears it
as soon as the count passes 7k, two DEM periods after the missing sample edge. A stopped DEMCLK is caught in the SCLK
domain. DEM_OK then falls at the second SCLK rising edge after the stop if DEMCLK stopped in the first DEM period of
a sample cycle, and at the third otherwise, while the routing holds with one unit on VBE1 and six on VBE2.

## 3 Results

The figures come from run G-7, `time bash .ci/run` on a fresh clone of main (commit b904e59) on 2026-12-22 with
CI=true and an empty HOME, whose `signoff run` of each configuration ended with SIGNOFF PASS (core: 6 passed;
sopra_ratio: 3 passed, with spec 49 of 49, lock 2 of 2 and faults 4 of 4). Runs G-4 to G-6 printed the same figure
for every row. In the main configuration the drawn cells unit_array and npn_pair are simulated from their
extracted layout (capacitance only) and the other leaves from their schematics, with wire loads, so the source
column reads "extracted core". The worst figure over the corners and both settings of KSEL is given, with where it
occurred. doc/datasheet.rst holds the same figures with the curves.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| ratio_typical | within 0.1% | -0.0048% | tt, k = 2 | extracted core |
| ratio_corners | within 0.4% | -0.0160% | fast_hot, k = 2 | extracted core |
| ratio_mismatch | sigma at most 0.05% | 0.0197% (30 samples) | slow_cold, k = 2 | extracted core |
| function_typical | 0 errors | 0 | tt, k = 1 and 2 | extracted core |
| function_corners | 0 errors | 0 | every corner, k = 1 and 2 | extracted core |
| atest_match | within 1% | 0.0045% | fast_hot | extracted core |
| test_leakage | within 0.02% | 0.000036% | fast_hot | extracted core |
| startup | at most 50 us | 15.1 us | slow_cold | extracted core |
| bias_stability | at least 45 deg | 85.3 deg | slow_cold | extracted core |
| supply_current | at most 8 uA | 6.53 uA | tt, k = 2 | extracted core and gate activity |
| model_agreement | within 0.05% | -0.0058% | fast_hot | model against extracted core |
| modulator_noise (stretch) | at most 1 dB | -0.18 dB | tt | model |
| logic_bench | 0 failures | 0 (668 checks) | Icarus | RTL and model |
| logic_reset | 0 unknown | 0 | Icarus | RTL |
| flow_violations | 0 | 0 | routed sequencer | OpenROAD flow |
| flow_setup_slack | at least 0 ns | 19.63 ns | slow Liberty, 5% derate | routed sequencer |
| flow_hold_slack | at least 0 ns | 0.15 ns | fast Liberty, 5% derate | routed sequencer |

The project's own rows of the main configuration are listed below, from the same run and source.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| sampler_settling | within 1 uV | 0.42 uV | fast_hot, k = 1 |
| wakeup_ratio | within 10 ppm | 7.56 ppm | slow_cold, k = 2 |
| wakeup_dem_ok | 0 errors | 0 | slow_cold, k = 2 |
| model_ratio_typical | within 0.1% | -0.0036% | tt, k = 2 (model) |
| model_ratio_corners | within 0.4% | -0.0202% | fast_hot, k = 2 (model) |
| model_settled_residue | at most 0.05% | 0.0232% | slow_cold (model against steering run) |
| overlap_min | at least 1 ns | 3.00 ns | fast_hot, k = 1 |
| overlap_max | at most 5 ns | 3.69 ns | slow_cold, k = 2 |
| switch_current_dip | at least 50% | 67.7% | tt, k = 1 |
| function_cold_fast | 0 errors | 0 | fast_hot at 0 C, k = 2 |
| cycle_agreement | within 20 ppm | 0.36 ppm | slow_cold, k = 2 |
| leakage_null | within 20 ppm | 0 ppm | fast_hot |
| atest_code7 | within 1 nA | 0.11 nA | fast_hot |
| chopped_typical | within 0.1% | -0.0033% | tt, k = 2 |
| chopped_corners | within 0.4% | -0.0148% | fast_hot, k = 2 |
| phase_pins | 0 errors | 0 | every corner, k = 1 and 2 |
| dvbe_chopped_spread | sigma/mean at most 2e-5 | 1.48e-5 (0.64 uV, 4.0 mK at 273 K) | slow_cold, k = 2 |
| dvbe_straight_spread (stretch) | sigma/mean at most 2e-5 | 2.19e-2 (941 uV, 6.0 K at 273 K) | slow_cold, k = 2 |
| chop_edge_function | 0 errors | 0 | every corner, k = 1 and 2 |
| chop_edge_dip | at least 50% | 62.5% | tt, k = 1 |
| chop_edge_overlap_min | at least 1 ns | 3.01 ns | fast_hot, k = 2 |
| chop_edge_overlap_max | at most 5 ns | 3.71 ns | slow_cold, k = 2 |
| chop_entry_function | 0 errors | 0 | every corner, k = 1 and 2 |
| chop_entry_dip | at least 50% | 62.3% | tt, k = 1 |
| chop_entry_overlap_min | at least 1 ns | 3.01 ns | fast_hot, k = 2 |
| chop_entry_overlap_max | at most 5 ns | 3.69 ns | slow_cold, k = 1 |
| chop_edge_function_cold_fast | 0 errors | 0 | fast_hot at 0 C, k = 2 |
| chop_edge_dip_cold_fast | at least 50% | 57.5% | fast_hot at 0 C, k = 2 |
| chop_edge_overlap_min_cold_fast | at least 1 ns | 2.15 ns | fast_hot at 0 C, k = 2 |
| chop_edge_overlap_max_cold_fast | at most 5 ns | 2.19 ns | fast_hot at 0 C, k = 2 |
| chop_entry_function_cold_fast | 0 errors | 0 | fast_hot at 0 C, k = 2 |
| chop_entry_dip_cold_fast | at least 50% | 57.7% | fast_hot at 0 C, k = 2 |
| chop_entry_overlap_min_cold_fast | at least 1 ns | 2.16 ns | fast_hot at 0 C, k = 2 |
| chop_entry_overlap_max_cold_fast | at most 5 ns | 2.19 ns | fast_hot at 0 C, k = 2 |

The straight spread row is a stretch row, printed beside the chopped one and gating nothing, because the straight
phase alone carries the saturation-current mismatch of the pair, which only chopping removes. The chop_edge rows
judge the chopped to straight edge of the dem run, and the chop_entry rows the straight to chopped edge of the
nominal ratio run, where five units move from VBE2 to VBE1. Both hold at every corner and at function_cold_fast's
crossed corner (ff, 1.32 V, 0 C, rhigh at wcs), where the unit current is least and the overlaps are shortest.

The planted faults are caught in run G-7, as in G-4 to G-6. driver_strengths_swapped (steer_driver with its
pull-up and pull-down strengths exchanged) gives 56 errors on function_cold_fast, the one-run function row.
steer_pullup_long (the driver's pull-up drawn 10 um long) stretches the overlap at the chopped to straight edge to
9.51 ns on chop_edge_overlap_max_cold_fast, the one-run row of the overlap that its slow release breaks (24.4 ns
on overlap_max at tt, k = 2, in run MW-3), while the model, which takes each transition's charge over the whole
period, follows it within 0.020%. s1_switch_narrow (the S1 switches of unit_array drawn 0.5 um wide instead of
2 um, in the schematic and the layout) moves the model's own averaged ratio to +1.104% on model_ratio_typical,
while model_agreement holds (-0.015% in run MW-4). dem_ok_late_clear (DEM_OK cleared one DEM period late on a
stopped SCLK) gives 8 failures on logic_bench, and unit_finger_swap in `signoff/core.toml` moves a unit's centroid
by 4.95 um.

The sampler bench loads VBE1 and VBE2 with a switched-capacitor sampler on one core against an unloaded twin on one
time grid, the wake-up bench drops EN for 3 us in a steady run at slow_cold, and `make power-down` gives the supply
current with EN low. Their figures are in doc/datasheet.rst, sections 4.6 to 4.8. After a wake-up the sequencer
restarts the rotation only after a whole DEM period at position 0, so that VBE1 has recharged before the first
whole cycle (doc/design_review.rst, Z1).

The chopping mode swaps the roles of the two sides for whole sample cycles (doc/datasheet.rst, section 5.4). The
ratio bench judges a straight cycle, a phase-change cycle and a chopped cycle that follows it, and reads VBE1 and
VBE2 10 ns before every DEMCLK rising edge, as the modulator samples them. A mismatch sample ends after the
phase-change cycle and takes its chopped DVBE from that cycle's end-of-period samples, which are still settling in
its first rotation and at fast_hot fail to read within 0.08 uV of the following cycle's. The sampled DVBE is
listed below for the nominal runs of S10 at k = 2.

| Corner | Straight | Chopped | Mean | Mean above VT ln 6 |
|---|---|---|---|---|
| tt | 47429.04 uV | 47429.13 uV | 47429.09 uV | 1085 uV |
| slow_cold | 42972.07 uV | 42972.13 uV | 42972.10 uV | 796 uV |
| fast_hot | 57135.91 uV | 57135.92 uV | 57135.92 uV | 1836 uV |

The mean sits above VT ln 6 mostly through the ideality of npn13G2 (about 1.02), which a one-point trim removes.
Over mismatch the straight DVBE has a sigma of 941 uV, from the pair's saturation currents, and the mean of both
phases 0.64 uV, which follows the unit current through the pair's series resistance (14.5 uV per uA over the
samples, against a unit-current sigma of 8.8% set by the bias). With two npn13G2 a side the chopped spread was
1.10e-4 (run CM-2), and doc/corners.rst, section 3, gives every size that was tried. The null check of the
measurement (``make dvbe-null``) compares the nominal run at slow_cold, k = 2, with the same run at reltol 1e-6 and
a 5 ns step, and its largest difference is 0.0006 uV (run NL-1).

The real-number model (model/sopra_ratio_model.sv, doc/model.rst) runs the sequencer RTL and takes its unit
currents, output resistances, transition charges and VBE nodes from block runs at each corner. Its pair swaps its
roles with the phase, with the chopped transition charges from a chopped steering run. With three units skewed by
0.35 mV to 0.7 mV of threshold, so that the positions differ by 2%, its per-position ratios agree with the whole
core's within 0.0026% at tt, 0.0042% at slow_cold and -0.0058% at fast_hot (run MW-1, k = 2), with each
transition's charge taken over the whole DEM period of the steering run. The
modulator bench (run MD-1) gives 9.8 mK rms of conversion noise with matched units, 9.6 mK with 1%
mismatch and whole rotations, 19.5 (offset -1.43 K) mK with DEM off and 59.7 mK with a conventional DEM that moves one
position per sample cycle. With the pair's saturation currents drawn from the kit's area sigma, system-level
chopping (two half conversions with CHOP toggled, averaged) moves the offset from -262 mK to -47 mK, with 11.2 mK of noise either way, for one draw of ten devices a side. What chopping leaves is the common area error of both sides, which moves VBE1, and the unit term of k = 1, both for the one-point trim.
The sequencer's bench logic_tb runs 668 checks on the RTL and the model together, 499 of its cycles chopped. The
routed sequencer has 361 cells (69 flip-flops), with 999 ns of recovery slack at the slow corner and 0.20 ns of
removal slack at the fast corner on the synchronised reset. The setup figure is the 20 ns bound that the
constraints put on the asynchronous inputs into their first synchroniser stages.

The overlap is counted while both switches of a unit carry more than 10% of its current. switch_current_dip is the
lowest sum of a unit's switch currents at a DEM edge as a share of its mean, which function_errors counts as a float
below 50%. function_cold_fast keeps the crossed corner ff, 1.32 V, 0 C with high rhigh in CI, where the unit
current is least and the first circuit floated at every transition (doc/corners.rst, section 2.3).

The supply figure is the core's mean VDD current from the transistor-level transient (4.87 uA at k = 2), with the
sequencer in cosimulation, plus the sequencer's own current (1.66 uA at k = 2 with the k check, CHOP and the
restart rule). That part comes
from another simulation: the Yosys-mapped sg13g2_stdcell netlist runs in Icarus over the same two cycles, and
OpenSTA's report_power turns its activity into power with the typical Liberty. The transistor-level gate netlist
could not be used, because the kit's flip-flops stop ngspice at clock edges (see doc/failures.rst).

The headroom at slow_cold, from the operating point of the loop bench with all seven units on VBE2 (run S10,
extracted core), is compared below with the budget of the plan.

| Item | Figure | Budget |
|---|---|---|
| unit source VSD | 207 mV | at least 150 mV |
| cascode switch VSD | 190 mV | at least 120 mV |
| NMOS tail VDS | 400 mV | fits under VBE1 |
| VBE2 (seven units) | 683 mV | about 734 mV |

The ratio's spread over mismatch comes mostly from the threshold difference between a unit's S1 and S6 switches
(about 0.020% of sigma), because an on switch moves the unit drain by its own offset. DEM cancels the mismatch of
the unit sources themselves. The hold inverter of the steering driver, whose offset moved the release of the old
switch, set a further 0.011% until it was enlarged. The spread was 0.0306% in the first circuit (run S1), 0.0232%
after that change on the schematic, and 0.0263% on the extracted core with the larger drain and VCAS capacitors
(run S4). Run S7 reads 0.0275%, after the top cell gained the DEM_OK buffer and the sequencer its k check. The units
and switches are unchanged, but the fixed-seed draws follow the netlist's devices, so the 30 samples differ, and
the change lies within the 13% standard error of a sigma from 30 samples. Runs S10 and S11 read 0.0196%, with the
ratio judged on one straight cycle and the draws moved again by the chopping mode's devices, again with the units
and switches unchanged. The specification's limit of 0.05% is met in every run. The design aim of 0.025% is met in
S10 and S11 but was missed in S7 with other draws of the same devices, so it is not taken as reached.
doc/corners.rst gives the sensitivity run and every attempt.

## 4 Drawn core

unit_array and npn_pair are drawn by the Magic scripts in layout/ from the kit's device generators, with npn13G2
read from the kit's cells. Each unit source is two fingers of 2 um by 8 um in the row D 0 1 2 3 4 5 6 6 5 4 3 2 1 0 D,
each unit's three switches sit together with S1 beside S6, and VBE1 runs between two VSS shields. The NPN row
holds ten npn13G2 a side in the pattern D A B B A A B B A ... A B B A D, 22 devices with the dummies. Each VBE node
of the pair is a feed bus to the collectors and a sense bus on the bases that meet at one join. The modulator samples
the taps on the sense buses, which carry only base current, and one continuous Metal1 and Metal2 emitter return runs
through every device with a VSS pin at each end (datasheet, section 8.1). `signoff/core.toml` judges both cells
alone, with the figures below from run CORE-3 (doc/corners.rst), on the drawings as they are.

| Item | Limit | Figure | Source |
|---|---|---|---|
| DRC (kit deck) | 0 errors | 0 in both cells | layout |
| LVS | match | both cells match | layout |
| unit_centroid, worst unit's centroid offset | at most 0.05 um | 0 um | layout |
| npn_centroid, Q1 against Q2 centroid | at most 0.05 um | 0 um | layout |
| switch_match, S1 against S6 into 0.70 V and 0.75 V | at most 200 ppm | 130 ppm at slow_cold (29 at fast_hot) | extracted unit_array |
| unit_array size | | 161 um x 24.2 um, 303 fF of wiring | layout |
| npn_pair size | | 145.1 um x 11.4 um, 83.8 fF of wiring | layout |
| drawn wiring's share of the chopped mean ΔVBE, 0.4 uA a unit | aim 1 uV | 0.030 uV at slow_cold, 0.035 uV at fast_hot (run WS-1) | layout with its drawn resistance |
| its change per uA of unit current | aim 2 uV/uA | 0.077 uV/uA at slow_cold, 0.089 uV/uA at fast_hot (run WS-1) | layout with its drawn resistance |
| unit current spread from unit_array's drawn VDD drops, before DEM | aim 10 ppm | 3.48 ppm at slow_cold, 3.07 at tt, 2.98 at fast_hot (run UP-12) | layout with its drawn resistance, schematic gm/ID |

The centroid rows read each device's centre as drawn, because the extraction holds no gradient and a simulated row
can't see a broken common centroid. The planted fault unit_finger_swap exchanges two fingers of units 0 and 1, keeps
DRC and LVS clean and fails unit_centroid. The extraction holds no resistance, so `make wiring-study` adds the
drawn resistance of the pair from layout/wiring.py's mesh of the GDS in a DC bench, and layout/emitter_return.py, run
by `make check`, checks that every npn13G2 emitter reaches a VSS pin through metal alone. Its planted patch
tests/faults/npn_emitter_chain.patch draws the return in pieces joined through the p+ rings, which DRC and LVS pass.
The pictures of the drawn cells are doc/unit_array.png and
doc/npn_pair.png, generated by `make layout-pictures`.

## 5 Corner studies and production screen

The crossed corners of process, supply and temperature, and of MOS against rhigh, MIM and npn13G2, are run outside
CI by `make crossed`, and the mismatch sensitivity by `make sensitivity`. doc/corners.rst records every figure with
its run. At 0 C with rhigh at its high corner the unit current falls to 0.273 uA, and the first circuit floated at
every transition there. The VCAS capacitor was raised to 4 pF and the unit drain capacitors to 4.5 um square, and
the case is kept in CI as function_cold_fast. On the final design, with the drawn cells extracted, every row is met
at all six crossed corners (runs CR-3 and CR-4), and the tightest margin is the longest overlap, 4.64 ns against
5 ns at ss, 1.08 V and 85 C.

The production screen is `tester/screen.tcl`. The test program passes in its commands to force ATEST, select a code
and measure, and the procedure steps codes 0 to 6, reads code 7 and returns pass or fail with the unit spread (the
largest departure of a unit from the mean of the seven) and the code-7 current. Any missing, repeated, out-of-order,
non-numeric or negative reading fails. Its limits are given once, in the procedure, and were set by `make
screen-yield`, which feeds it the readings of a 30-sample fixed-seed mismatch run of the atest bench at slow_cold.
The limits and the runs that set them are listed below. Run SY-2 is `make screen-yield STUDY_JOBS=4` on the final
design, whose log is build/screen/yield.log.

| Limit | Value | Set by |
|---|---|---|
| unit spread | at most 2.0% | make screen-yield on the schematic (largest spread 1.46%, mean plus 3 sigma 1.72%), kept after run SY-2 on the extracted core (1.21% and 1.44%, yield 100%) |
| code-7 current | within 1 nA | the bench's own bound on the test path's leakage |

## 6 Time

The cost of a CI run is its CPU time over that of a fixed reference deck, tests/cases/reference.sp, a 1 ms
transient of kit MOS devices and an npn13G2. `.ci/run` runs the deck once on every core before the build and again
after the tests, so that it meets the load that the benches meet, and prints the run's CPU time over the median of
those runs. The host moves the time that a point costs by a factor of two from day to day, and a single run of the
deck alone moved by 20% within one CI run, so only a quotient whose reference ran in the same run is compared.

Today's main before the settling and run-end changes (commit 4f841f9) and the final commit were run side by side on
one host as runs B-2 and F-1, each the whole of `.ci/run` on a fresh clone with CI=true and no HOME on 8 cores, both
starting together, with the same reference on every core before and after each. Their figures are listed below.
doc/corners.rst, section 4, gives every run and attempt.

| Run | Commit | Run CPU | Reference deck, median of 16 | Quotient | Wall time |
|---|---|---|---|---|---|
| B-2, today's main | 4f841f9 | 14,954 s (249.2 min) | 17.58 s | 851 | 66.8 min |
| F-1, after this step | 93ad81d | 13,675 s (227.9 min) | 18.82 s | 726 | 64.0 min |

F-1's quotient is 85% of B-2's, and its CPU time 91% of B-2's on the same host over the same hour. Run F-2, the
final commit's code (545b76d) alone on the host, read a quotient of 661 with 12,989 CPU s and 37.1 minutes of wall
time and ended with SIGNOFF PASS for both configurations, but it had no run of today's main beside it. Run F-3, `time bash .ci/run` on a fresh clone of the final commit (33ab2b9) with CI=true and an
empty HOME, was ended by a SIGTERM from outside the project during the planted-fault runs, after core had read
SIGNOFF PASS and sopra_ratio 43 of 43 rows passed, so it gave no cost figure and F-2 is the last whole run. Its
quotient of 661 is over the aim of 70% (596), which stays open in signoff/pending. Run G-1, `time bash .ci/run` on
a fresh clone of c693421 (the pair's feed and sense split and the unit array's strapped rail) with CI=true and an
empty HOME, alone on the host, ended with SIGNOFF PASS for both configurations after 35.8 minutes, with 12,853 CPU s
(214.2 min), a reference median of 17.42 s and a quotient of 738, 87% of B-2's and over the later aim of 75% (638).
Its benches printed 844,203 time points against F-1's 844,193 and took 1% less CPU time than F-2's, so the redraw
added no simulation work, and the quotient moved from F-2's 661 because the reference deck ran 11% faster against
the benches. Run G-2, the same on a fresh clone of the final commit e9daf06 (which differs from c693421 in documents
only), printed every row's figure and the time points as G-1 did, with 11,901 CPU s (198.3 min), a reference median
of 17.60 s, a quotient of 676 (79% of B-2's) and 33.4 minutes of wall time. The same benches thus read 676 and 738
an hour apart. Run G-3, the same on a fresh clone of e3ff854 (documents only after e9daf06), ended with SIGNOFF
PASS for both configurations and every row's figure as in G-2, with 11,030 CPU s (183.8 min, user plus system), a
reference median of 16.83 s and a quotient of 656 (77% of B-2's), in 30.4 minutes of wall time. It stays over the
75% aim (638), which is open in signoff/pending, and on two cores its CPU time would need about 92 minutes of wall
time, within the landing's 120 minutes. G-1's 214.2 CPU minutes would need about 107. F-1 also runs
the ratio bench once more, at function_cold_fast's crossed corner, for the straight to chopped edge. Both ran
together, so each took about twice the wall time that it takes alone. Run N-2, the same benches alone on 8 cores,
took 30.9 minutes and 192 CPU minutes, which two cores would need about 96 minutes of wall time to run, under the
landing's limit of 120 minutes with little to spare.

Run G-4, `time bash .ci/run` on a fresh clone of a113823 with CI=true and an empty HOME, alone on the host, adds the
sampler, wake-up and model rows and aims the planted faults at one-run rows. It ended with SIGNOFF PASS for both
configurations after 31.6 minutes of wall time, with 11,308 CPU s (188.5 min) between the two reference runs,
193 CPU minutes for the whole `.ci/run` under `time` (user 191.7 min, system 1.2 min), a reference median of
16.13 s and a quotient of 701 (82% of B-2's). The CPU time is within the 200 minutes that two cores finish in about
97 minutes, within the landing's 120. The wall time is 1.6 minutes over the 30-minute aim: the spec rows end when the
leakage run, started 17 minutes in behind the locked rows before it, ends after 25.4 minutes, and the planted faults
take another 3.9 minutes. Run G-5, the same on a fresh clone of the final code 1e6cf68 (the sampler study's script and documents after
a113823), printed every row's figure as G-4 did and ended with SIGNOFF PASS for both configurations after 31.3
minutes, with 11,878 CPU s between the reference runs, 202 CPU minutes under `time` (user 201.0 min, system
1.1 min), a reference median of 14.98 s and a quotient of 793 (93% of B-2's). The same benches thus took 193 and 202
CPU minutes an hour apart, on either side of the 200-minute aim. The quotient, the wall time and the CPU time all
stay open in signoff/pending.

Run G-6, the same on a fresh clone of the final commit 6b22a01 (a renamed bench parameter and documents after
1e6cf68), alone on the host, ended with SIGNOFF PASS for both configurations and every row's figure as in G-4 and
G-5, after 28.8 minutes of wall time. The whole `.ci/run` took 188.4 CPU minutes under `time` (user 187.4 min,
system 1.1 min), within the 200-minute aim, and 11,083 CPU s (184.7 min) between the two reference runs. Over the
reference deck's median of 13.29 s in the same run its cost is 834, 98% of B-2's 851, over the 75% aim (638). The
reference deck ran 18% faster against the benches than in G-4, so the quotient moved from 701 to 834 with no change
in the benches, and of the last three runs only G-6 met the wall-time and CPU aims. The quotient stays open in
signoff/pending.

Run G-7, the same on a fresh clone of b904e59 (documents only after 6b22a01), alone on the host, ended with SIGNOFF
PASS for both configurations and every row's figure and time point as in G-6, after 15.8 minutes of wall time. The
whole `.ci/run` took 100.3 CPU minutes under `time` (user 99.7 min, system 0.6 min), within the 200-minute aim, and
5,885 CPU s (98.1 min) between the two reference runs. Over the reference deck's median of 8.32 s in the same run
its cost is 708, 83% of B-2's 851, over the 75% aim (638). The host ran the benches and the reference deck about
twice as fast as in G-6, so the CPU time halved while the quotient moved from 834 to 708 with no change in the
benches. The quotient stays open in signoff/pending.

The quotient's aim was at most 70% of today's, and it stands open in signoff/pending. A ratio deck spends 88% of its
transient time evaluating devices, and its points sit where the circuit switches, so the numerics that the null check
allows can only trim the simulated time outside the judged cycles. The settling cycle before the first judged one is
one rotation instead of a whole sample cycle, which at k = 2 is half of it, and each run ends at the DEMCLK edge that
closes its last judged cycle. A longer maximum step, faster clock edges and the KLU solver each moved figures past the
null check's floors or stopped operating points, and were dropped.

The time of each bench in run G-7, from `make cost-table`, is listed below. CPU is the user and system time of every
ngspice run that bench/run_deck.tcl timed, points are the transient time points that ngspice printed, and the wall
time, the first to the last file of each run folder summed, is given for information. The supply bench is a plain
deck that signoff runs, and Icarus, OpenROAD and Tcl are not timed, so their wall time stands in.

| Bench | Runs | Time points | CPU | Wall |
|---|---|---|---|---|
| atest | 3 | 36,237 | 3.1 min | 3.1 min |
| dem | 7 | 131,464 | 11.8 min | 11.9 min |
| fault dem_ok_late_clear (logic_tb) | 1 | 0 | not timed | 0.0 min |
| fault driver_strengths_swapped (dem) | 1 | 22,055 | 2.1 min | 2.1 min |
| fault s1_switch_narrow (model) | 1 | 11,236 | 1.3 min | 1.4 min |
| fault steer_pullup_long (dem) | 1 | 23,218 | 2.2 min | 2.2 min |
| leakage | 1 | 10,940 | 4.7 min | 4.7 min |
| logic_flow | 1 | 0 | not timed | 1.2 min |
| logic_reset | 1 | 0 | not timed | 0.0 min |
| logic_tb | 1 | 0 | not timed | 0.1 min |
| loop | 3 | 0 | 0.1 min | 0.1 min |
| model | 3 | 32,796 | 3.6 min | 3.7 min |
| modulator | 1 | 5,354 | 0.6 min | 0.8 min |
| ratio | 37 | 506,790 | 54.3 min | 54.7 min |
| sampler | 3 | 27,468 | 5.4 min | 5.4 min |
| startup | 3 | 21,839 | 1.8 min | 1.8 min |
| supply | 2 | 24,376 | not timed | 2.1 min |
| wakeup | 1 | 18,268 | 1.7 min | 1.7 min |
| total | | 872,041 | 92.6 min | 97.0 min |

## 7 Set-up and use

Everything is built from source. On a fresh machine of this kind, these commands do all set-up and checks:

| Command | What it does |
|---|---|
| `make all` | builds the leaf netlists, the cosimulation library, the gate netlist and the drawn core (GDS and centres in build/layout) |
| `make ratio` | builds everything, then runs the ratio bench at typical |
| `make check` | builds everything and runs the project's own tests (logic test in Icarus, synthesis, measurement, finder, centroid, emitter return, screen, model, modulator and flow-report scripts) |
| `make crossed` | crossed-corner study, outside CI (build/corners/crossed.log) |
| `make sensitivity` | mismatch sensitivity at slow_cold, outside CI |
| `make screen-yield` | screen yield over a mismatch run of the atest bench, outside CI (build/screen/yield.log) |
| `make layout-pictures` | generates doc/unit_array.png and doc/npn_pair.png from the built GDS |
| `make model` | runs the real-number model alone in Icarus with its typical parameters |
| `make model-unskewed` | model bench at tt with the units left unskewed, outside CI |
| `make logic-tb` | the sequencer's self-checking bench with the model in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow |
| `make ratio-sweep` | ratio bench at tt over 0 C to 85 C at 1.08 V, 1.2 V and 1.32 V, outside CI (build/corners/sweep.log) |
| `make pair-sizing` | DC study of the pair's size for the chopping mode, outside CI (build/corners/pair_sizing.log) |
| `make dvbe-null` | null check of the sampled ΔVBE against a tight run, outside CI (build/corners/dvbe_null.log) |
| `make datasheet-plots` | generates the datasheet curves doc/*.png from the sweep and from runs it makes (needs gnuplot) |
| `make unit-paths` | the unit array's drawn drops and the unit current spread from them at tt, slow_cold and fast_hot, outside CI (build/corners/unit_paths.log) |
| `make wiring-study` | the pair's drawn wiring resistance against ideal wiring at slow_cold and fast_hot, for each layout tried, outside CI (build/wiring/wiring.log) |
| `make sampler-study` | both samplers of the sampling-load bench at both k and every corner over a capacitor sweep, and the largest capacitor of each for 1 uV, outside CI (build/corners/sampler_study.log) |
| `make power-down` | supply current with EN low at every corner, clocks stopped and running, by block, and the sequencer's share from its mapped cells and its Liberty, outside CI (build/corners/power_down.log) |
| `make wakeup-sweep` | the wake-up bench at slow_cold over eight EN phases of one DEM period at both k, outside CI (build/corners/wakeup_sweep.log) |
| `make step-study` | where the time points of a ratio and a dem run at slow_cold, k = 2, fall, outside CI (build/corners/step_study.log) |
| `make cost-table SIGNOFF_RUN=DIR` | runs, time points, CPU and wall time per bench of a whole CI run's build/signoff folder |
| `make null-compare REFERENCE=DIR CHANGE=DIR` | every figure of two whole CI runs against its floor (build/corners/null_compare.log) |

CI runs `.ci/run`, which installs the system packages it needs, runs the reference deck, builds everything, runs
`signoff run` whole on each configuration in `signoff/` (the drawn core in `signoff/core.toml`, then the whole
circuit in `signoff/sopra_ratio.toml`), prints `signoff/pending`, runs `make check`, runs the reference deck again
and prints the cost quotient.

The project needs the machine's `signoff` command, which judges every bench against the locked limits in
`signoff/sopra_ratio.limits.toml` and the drawn core against the kit's DRC and LVS. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. Both
configurations read SIGNOFF PASS in run G-7. The project also needs ngspice 45 with d_cosim, xschem, Magic, netgen,
KLayout, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`,
tclsh with tcltest, a Python with the klayout module and NumPy (`$PYTHON_EXE`, else python3) for the layout checks and the wiring mesh, and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet plots need gnuplot, outside CI.

## 8 Files

The source tree is organised as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: ptat_bias, startup, unit_array, steer_driver, npn_pair, test_mux |
| netlist/ | hand-written SPICE above the leaves: steer_bank, sopra_ratio (sopra_core and dem_logic) |
| layout/ | Magic scripts of the drawn core, the centroid and switch-match scripts, the wiring mesh, the emitter-return check, the picture script |
| rtl/ | DEM sequencer, its cosimulation top and build rules |
| model/ | real-number model of the core and its own Icarus top |
| flow/ | the OpenROAD flow script of the sequencer |
| bench/ | ngspice benches with their Tcl measurement, the deck runner that finds devices by net, the model and modulator benches and the power-down benches |
| svbench/ | SystemVerilog benches: logic_tb, logic_reset, the sequencer's activity for the supply and power-down figures, and the modulator |
| tester/ | production screen and its yield script |
| corners/ | configurations and benches of the corner studies, the screen yield, the pair sizing study, the DVBE null check, the wiring studies of the pair (with the pair as drawn before its feed and sense split) and of the unit array, the sampler study, the power-down table and the wake-up sweep, and the step study, cost table and whole-run null comparison, outside CI |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | own tests, their inputs and the fixed reference deck of the cost quotient in tests/cases, the sequencer's Icarus test in tests/logic, and the planted faults in tests/faults |
| doc/ | datasheet with its curves and plot script, model, design review, design failures, corner studies and the layout pictures |
