Design review
=============

The plan was reviewed before design work by readers who had no part in it, given only the specification, the
locked limits and the plan. They worked concrete cases by hand, and no simulation was run for the review. A second
reading of the plan added the cases S1 to S3. A third reading, of the plan's sections on the drawn core, the model,
the production screen and the sequencer's checks, given the project as built, added T1 to T5. The cases U1 to U4
were found while the model, the k check and the flow were built, and are kept here with the others. A review of the
finished design added V1 to V4, and a reading of the work beyond the specification added X1 to X5. The cases of the
chopping mode (V3, V4, X1, X2, X3, X5) are covered here, and so are V1, V2 and X4, which the figures for the
modulator's designer cover. A review of the landed chopping mode added Y1 to Y7, which are all covered here. The wake-up
bench found Z1. The table below keeps each failing case with its
severity, the fix and the test or run that covers it. The last column says whether that test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 20 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - A two-cycle ratio or dem run starts with VBE1 charging its load from about 0.33 V and with a first cycle of
       positions {1, 0, 1, 2, 3, 4, 5}. The ratio reads 1.3% to 1.5% high on a sound circuit.
     - Every transient bench starts from the operating point with EN high and discards one whole rotation after
       the first restart, which ends on the last position as a whole cycle does, and judges the whole cycles
       after it. The dem bench settles for a whole chopped cycle, which its phase change needs.
     - The ratio and dem benches print the window start. The dem bench judges two straight cycles after a phase
       change and prints their agreement in ppm (cycle_agreement, limit 20 ppm). A mismatch sample settled for one
       rotation reads the ratio of one settled for a whole cycle to every printed digit (doc/corners.rst,
       section 4.3).
     - exists
   * - R2
     - high
     - A model of DC unit currents alone can't agree within 0.05% per position with transistors whose positions
       also carry overlap, charge injection and integration error.
     - The model takes the charge of each transition from a one-period transient of unit_array with steer_bank, and
       both sides count a transition's charge to the position that it starts.
     - The model bench prints the worst per-position deviation at each corner.
     - exists
   * - R3
     - medium
     - The leakage shift taken from two separate transients is mostly numerical noise of two time grids.
     - One deck holds four copies of the core driven by one sequencer: ATEST at 0 V, at VDD, open, and open again
       for a null figure.
     - The leakage bench prints ratio_shift_pct and the null shift (below 20 ppm).
     - exists
   * - R4
     - high
     - TEST_SEL = 7 loaded into the modulo-7 pointer becomes position 0, so ATEST carries a unit instead of the
       leakage. A TEST_SEL step whose bits are synchronised apart selects a third code for one DEM period.
     - The test code has its own register, taken only when two successive samples agree. Code 7 is a state of its
       own with S6 for all units, ST clear and MUXEN high. The pointer holds in test mode.
     - The atest bench prints the code-7 current. The logic test and logic_tb step TEST_SEL 3 to 4, 0 to 7 to 3
       and 6 to 7 at random phase and hold code 7 for 20 DEM periods.
     - exists
   * - R5
     - medium
     - RST_N released at a random phase against DEMCLK can split the first transition across flip-flops and leave
       a unit with no switch on for a DEM period.
     - RST_N asserts asynchronously and is released through two flip-flops on DEMCLK. S1, S6 and ST come from one
       registered state.
     - The logic test and logic_tb release reset at every phase of a sample cycle. The logic_flow bench reports
       recovery and removal slack on the synchronised reset.
     - exists
   * - S1
     - high
     - The ratio rows bind on the extracted core, but every bench simulates the schematic leaves. Unequal coupling
       of 1.3 fC a position from the gate lines into VBE1 would move the ratio by about 0.15% at k = 2 and pass on
       the schematic.
     - A configuration of kind analog for the drawn core with DRC and LVS, and ratio benches that simulate the
       extracted unit_array and npn_pair.
     - signoff/core.toml (DRC, LVS, centroids, S1 and S6 match of the extracted unit_array), and every bench of
       the main configuration on the extracted unit_array and npn_pair.
     - exists
   * - S2
     - high
     - One npn13G2 on each side can't be common-centroid. A 1% saturation-current gradient across one pitch gives
       0.26 mV in 46 mV, about 1.7 K.
     - Each sensing transistor is two npn13G2 in parallel, placed A-B-B-A between dummies.
     - npn_pair schematic and layout (row D Q1A Q2A Q2B Q1B D), and the npn_centroid row of signoff/core.toml.
     - exists
   * - S3
     - medium
     - After reset or test mode, the first sample cycle holds one position of the old routing and misses a unit, so
       that cycle has no whole rotation.
     - The routing is held at position 0 until the sample edge is detected, then steps to position 1.
     - The logic test checks the first whole SCLK cycle after reset and after test mode.
     - exists
   * - T1
     - high
     - Once unit_array is drawn its MOS devices are renumbered in the extracted netlist, so benches that probe the
       switch or unit currents by schematic name lose their measures and every row they feed fails.
     - Benches read only what survives extraction: devices found in the simulated netlist by their nets, npn13G2
       emitter currents and labelled nets.
     - Every bench runs as a command bench that finds its devices by net (finder tests in tests/). Every bench of
       the main configuration simulates the extracted core in CI.
     - exists
   * - T2
     - high
     - Test mode ends on the DEMCLK edge that rises with SCLK. That cycle's position 0 still carries the test
       routing, unit 0 never serves and VBE1 is unfed for a position (ratio 7.0 at k = 1 in that cycle).
     - A sample edge restarts the rotation only when the period it closes was routed by the pointer at
       position 0.
     - The Icarus logic test and logic_tb sweep the TEST_EN fall and the reset release over all 7k phases at k = 1
       and 2. logic_tb also stops each clock and runs DEMCLK at 7k + 1 and 7k - 1 periods a cycle.
     - exists
   * - T3
     - medium
     - A 3 mV threshold skew moves a unit by 4%, and the 1.1 pF load then takes 0.13% of a position's charge, which
       a model without VBE nodes misses.
     - Skew of about 0.7 mV, and a model that holds both VBE nodes.
     - The model bench prints the load term beside the per-position deviation.
     - exists
   * - T4
     - medium
     - A finger order that breaks the common centroid passes DRC, LVS and every simulated row, because the
       extraction holds no gradient. The screen run on nominal readings can't fail either.
     - The layout scripts write each device's centre as drawn, and signoff/core.toml judges the centroids. The
       screen's tests feed known spreads, and its yield run uses a fixed-seed mismatch run.
     - Centroid rows in signoff/core.toml, the finger-swap fault, tests/screen.test and make screen-yield.
     - exists
   * - T5
     - medium
     - Measured runs put CI at about 33 minutes with the extracted core, ending on the leakage run, which started
       last.
     - Longest benches listed first, atest shortened to the periods its reading needs, wall time recorded.
     - The bench order in signoff/sopra_ratio.toml and the wall time in the README.
     - exists
   * - U1
     - medium
     - The first stopped-DEMCLK check fed the XOR of two SCLK-side samples straight into DEM_OK, which could
       glitch at the SCLK edge where the modulator reads it.
     - The check's result is registered in the SCLK domain.
     - logic_tb stops DEMCLK at four phases of a cycle, high and low, at k = 1 and 2.
     - exists
   * - U2
     - medium
     - After reset the first toggle comparison used reset values, and the number of DEMCLK toggles before the
       SCLK domain leaves reset is not fixed, so DEM_OK could stay low after the first whole cycle.
     - The check counts DEMCLK as running until two real samples exist.
     - logic_tb checks DEM_OK one DEM period after the first whole cycle after every reset release.
     - exists
   * - U3
     - medium
     - A model whose transition charge is the steering run's whole-period bus charge replays the transistors and
       ignores its own unit currents, so a faulty unit current would still agree.
     - The transition charge is the steering run's whole-period charge beyond the DC unit currents (V1), and
       the later, settled half of each steering period must carry the DC unit currents alone.
     - model_settled_residue at every corner (0.0073%, 0.0232% and 0.0049% at tt, slow_cold and fast_hot, run
       MW-1, limit 0.05%), and the known-answer cases of tests/model.test.
     - exists
   * - U4
     - low
     - RST_N is bounded in the flow by a 20 ns maximum delay into its two release flip-flops. A flip-flop of the
       SCLK domain cleared by RST_N directly would be released unsynchronised, and the bound would hide it.
     - Every SCLK-domain flip-flop is cleared by the synchronised reset and released through its own two stages.
     - logic_flow reports recovery and removal on every clear pin that the synchronised reset drives.
     - exists
   * - V3
     - high
     - DVBE carries the pair's saturation-current mismatch, which DEM and every ratio row leave untouched. With the
       kit's 10% area sigma a device, DVBE has a sigma of about 2.6 mV, some 17 K at 300 K.
     - A chopping mode swaps the roles of the two sides at sample edges through the existing switches, so the mean
       of the two phases' DVBE loses the Is mismatch and the S1 against S6 switch offsets.
     - dvbe_chopped_spread, sigma/mean of the mean DVBE over the 30 mismatch samples of ratio_mismatch (limit
       2e-5), with the straight spread printed beside it (dvbe_straight_spread).
     - exists
   * - V4
     - medium
     - Chopped figures added as new runs would push CI past the CPU that a machine of two cores gives.
     - The chopped figures come from the ratio and dem runs with one added cycle each, and a mismatch sample ends
       after the phase-change cycle, so it adds none.
     - The CPU time of ``.ci/run`` on a clean clone, written in the README.
     - exists
   * - X1
     - high
     - A phase change swings both VBE nodes by DVBE, so the emitter ratio of that cycle reads about -0.5% and its
       first position's mean DVBE about 3% off on a sound circuit.
     - The locked ratio and function rows judge straight cycles that follow a straight cycle, the chopped ratio
       is judged on a chopped cycle that follows a chopped one, and the phase-change edge has rows of its own.
     - chopped_typical, chopped_corners, and chop_edge_function, chop_edge_dip and chop_edge_overlap_min/max from
       the dem bench's phase change at every corner and both k.
     - exists
   * - X2
     - high
     - Taking the worse of the two phases as the ratio would shrink the sigma of ratio_mismatch, because the switch
       term enters the phases with opposite signs.
     - ratio.ratio_err_pct stays the straight phase. The chopped phase prints its own figure.
     - ratio_mismatch on the straight figure, chopped_typical and chopped_corners on ratio_chopped_err_pct.
     - exists
   * - X3
     - high
     - The swap leaves the area-scaled series resistance and self-heating of the pair, about 5e-5 of DVBE at
       slow_cold with two devices a side, above the 2e-5 aim. The DVBE measurement had no null check at the 1 uV
       level.
     - The pair is resized before the row is written, and a null check compares the nominal run at a tight
       tolerance.
     - Each pair size with its spread in doc/corners.rst (ten npn13G2 a side chosen), ``make dvbe-null``.
     - exists
   * - V1
     - medium
     - The planted fault steer_pullup_long (the driver's pull-up drawn 10 um long) stretches the overlap to 22 to
       25 ns, but was declared against model_agreement, which it failed only because the model took each
       transition's charge over a fixed 50 ns window while the same block run held the whole period's charge.
     - The model takes each transition's charge over the whole DEM period, and steer_pullup_long is declared
       against an overlap row. Rows hold the model's own DEM-averaged ratio to the ratio's bounds, and a planted
       slip draws the S1 switches of unit_array 0.5 um wide instead of 2 um, which the block runs see. S1 drawn
       shorter moved a unit's current by at most 572 ppm (run SW-1), too little for the row.
     - steer_pullup_long fails chop_edge_overlap_max_cold_fast (9.5 ns, one dem run) and reads 24.4 ns on
       overlap_max at tt, k = 2, while model_agreement holds at 0.020% (run MW-3). s1_switch_narrow fails
       model_ratio_typical at +1.104% while model_agreement holds at -0.015% (run MW-4).
     - exists
   * - V2
     - medium
     - Every bench loads VBE1 and VBE2 with a fixed 1 pF, which draws no charge, so no figure shows how the nodes
       settle when a switched-capacitor modulator samples them. A capacitor discharged before it samples VBE1 takes
       about 0.6 pC and leaves VBE1 tens of uV low at the end of a period at k = 2.
     - A sampler bench of kit switches and a cap_cmim clocked at the DEM rate, on one core against an unloaded
       twin, for a DVBE sampler and a VBE sampler. The switch is a transmission gate 0.3 um wide per pF, because
       an on gate's leakage into VBE1 reads 10 uV at fast_hot at 4 um (run SP-1).
     - sampler_settling holds the DVBE sampler of 1 pF at k = 1 within 1 uV at every corner (0.45 uV at fast_hot
       and -0.06 uV at slow_cold, run SP-3). ``make sampler-study`` gives both samplers at both k and every corner
       and the largest capacitor of each (run SP-4, datasheet section 4.6).
     - exists
   * - X4
     - high
     - A power-down row of 20 nA at tt can't be met as the logic stands. The mapped sequencer leaks about 37 nA at
       typical by its Liberty, clocks running in reset toggle its flip-flops, and no Liberty of the kit matches the
       project's corners.
     - The current with EN low is first measured at every corner with the clocks stopped and running, by block,
       with the sequencer's mapped cells in ngspice with the clocks stopped and its Liberty at typical with them
       running. A design that gates the logic's supply and clock inputs with EN follows, with its own row.
     - ``make power-down`` (runs PD-1 and PD-2, datasheet section 4.7). No row is written, and gating the
       sequencer's supply is not built.
     - exists
   * - X5
     - medium
     - Every new figure run in CI at every corner would take CI to 210 to 290 CPU minutes.
     - New rows run only where they bind, and sweeps are make targets with recorded results.
     - The wall and CPU time of ``.ci/run`` in the README.
     - exists
   * - Y1
     - high
     - The clean-clone CI run took 268 CPU minutes and 43 minutes of wall time on 8 cores, past the landing's 120
       minutes on two cores, and a budget in CPU minutes moves by a factor of two with the host.
     - The cost is the CPU time of ``.ci/run`` over that of a fixed reference deck run on every core at its start
       and end. The settling cycle is one rotation and the runs stop at the last judged edge. A longer maximum
       step, faster clock edges and KLU moved figures or operating points and were dropped. The aim of 70% is not
       reached.
     - The cost quotient that ``.ci/run`` prints, of runs B-2 and F-1 in doc/corners.rst, section 4, and the
       pending row budget:ci_time.
     - exists
   * - Y2
     - high
     - A budget in time points is no sounder, because a point's cost differs between decks by a factor of four
       and grows with every drawn leaf, and several benches print no points.
     - The quotient of Y1 is the budget. Points per bench are printed for diagnosis only.
     - The cost table of ``make cost-table`` in the README, section 6.
     - exists
   * - Y3
     - medium
     - A null check of one corner and k misses the mismatch samples, the rows judged only at tt or fast_hot, and
       the dips, which move with the time grid.
     - Two whole CI runs compared figure by figure, every run of every configuration and fault, always against
       the reference, each kind of figure against its own floor.
     - ``make null-compare`` on runs B-1 and F-1, doc/corners.rst, section 4.4.
     - exists
   * - Y4
     - medium
     - Only the chopped to straight edge was judged, and neither edge at function_cold_fast's crossed corner,
       where the unit current is least.
     - The nominal ratio run saves the switch currents and gives the straight to chopped edge's figures, and
       both edges have rows at every corner and at ff, 1.32 V, 0 C with rhigh at wcs.
     - chop_entry_function, chop_entry_dip and chop_entry_overlap_min/max, and the eight rows ending in
       _cold_fast, in signoff/sopra_ratio.toml.
     - exists
   * - Y5
     - high
     - The extraction holds capacitance only. Each VBE bus of npn_pair was about 240 squares of Metal3 fed from
       one end and read there, so the six-unit side's feed drop survived chopping, estimated at 14 uV in the
       chopped mean and 35 uV per uA of unit current, which would double the chopped spread. CI could not see it.
     - The unit current enters a feed bus that reaches only the collectors, and the modulator reads a separate
       sense bus on the bases, which carries base current alone. A study adds the drawn resistance to the pair.
       The wiring now adds 0.030 uV to the chopped mean at slow_cold and 0.077 uV per uA (aims 1 uV and 2 uV per
       uA). The drawing before read 20.7 uV and 51.5 uV per uA.
     - ``make wiring-study`` (run WS-1), doc/corners.rst, section 5, and the drops in doc/datasheet.rst,
       section 8.1.
     - exists
   * - Y6
     - high
     - The emitter return of npn_pair was not continuous metal. Each piece reached the next only through a
       device's silicided p+ ring, which DRC, LVS and the extraction all pass.
     - A continuous Metal1 and Metal2 return, tied to the ring at every device, with a VSS pin at each end. On its
       own, the pieced return left 1.8 uV in the chopped mean and moved VBE1 by 99 uV.
     - layout-1.1 and layout-1.2 in tests/layout.test (the check in ``make check`` and the planted patch
       tests/faults/npn_emitter_chain.patch), the same wiring study, and doc/npn_pair.png.
     - exists
   * - Y7
     - medium
     - Two corner studies named the devices of the two-a-side pair, five datasheet curves came from runs before the
       chopping mode, and the pair's schematic gave no reason for ten devices a side.
     - Each study and curve rerun on the design as it is, and the reason written beside the devices.
     - ``make sensitivity``, ``make ratio-sweep`` and ``make datasheet-plots``, with their runs in
       doc/corners.rst and doc/datasheet.rst.
     - exists
   * - Z1
     - high
     - After reset and after test mode a sample edge restarted the rotation when the period that the sequencer saw
       it close was routed at position 0, but that period is the first of the new cycle. A wake-up two to three DEM
       periods before a sample edge therefore opened the first whole cycle with VBE1 still low from the power-down,
       and the cycle that DEM_OK vouched for first read +1.1% to +1.2% against the steady one at slow_cold.
     - A waiting pointer restarts only when the period before the closing one was also routed at position 0, so
       VBE1 has one whole DEM period to recharge. A release or test exit in the last four periods of a cycle waits
       one sample cycle more.
     - wakeup_ratio (7.56 ppm at slow_cold, k = 2, limit 10 ppm, run WU-3) and wakeup_dem_ok, ``make wakeup-sweep``
       over the EN phase (run WK-2), and the Icarus logic test and logic_tb across reset release and test exit.
     - exists

Departures from the plan
------------------------

The first circuit departs from the plan's figures in the points below. None of them moves a row out of its limit
in the runs so far, and each is a case for the next review.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Item
     - Plan
     - Circuit
   * - steer_driver
     - an inverter from VDD to VCAS, fast turn-on and slow turn-off
     - a delayed-release driver of seven transistors, whose release stage has its low level on VCAS (see
       doc/failures.rst, section 1)
   * - ptat_bias current
     - 1.5 uA at tt
     - 2.0 uA at tt, because the NMOS bias feed and the VCAS replica each take a full unit current
   * - VCAS step per DEM edge
     - 6 mV on 1 pF
     - 12 mV to 13 mV, about 12 fC per edge with the new driver; it recovers to 10% in 1.4 us to 1.6 us,
       inside the 2.18 us position at k = 2
   * - unit_array ports
     - no VSS
     - VSS added for the wire loads and the drain capacitors
   * - sequencer current
     - about 0.5 uA, with 0.15 uA for its clock buffers
     - 1.63 uA at k = 2 with the k check and CHOP, from the mapped netlist's activity (68 flip-flops)
   * - unit current at fast_hot
     - 0.437 uA
     - 0.449 uA in the model bench's DC run on the extracted core (0.445 uA to 0.452 uA with its skew)
