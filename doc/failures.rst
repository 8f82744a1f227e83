Design failures
===============

Each failure met while the design was built is kept here with its cause and fix. Sections 1 to 5 were seen in
simulations, section 6 in the kit's DRC, LVS and extraction of the drawn core.

1 Steering driver
-----------------

1.1 A plain inverter driver gave no overlap
   A PMOS 0.15u/4u pull-up with an NMOS 1u/0.13u pull-down gave 0 ns of overlap, and a unit's total switch current
   fell to 6.5% at tt. The long PMOS's channel charge kicked the new gate up to 1.5 V and delayed the make, while
   the NMOS's turn-off charge pulled the old gate 170 mV below VCAS, which discharged the unit drain by 110 mV. A
   stacked, current-limited pull-up made it worse. The driver was rebuilt with a delayed release: a weak inverter
   loaded by a MOS capacitor holds the old gate at VCAS until the new switch conducts.

1.2 Overlap spread over the corners
   With the release path on VDD and VSS the overlap was 3.9 ns at slow_cold but 1.9 ns at fast_hot, because the
   pull-down is weakest where VDD - VCAS is smallest. The low level of the release stage was moved to VCAS, so that
   its delay tracks VDD - VCAS as the pull-down does. The spread became 2.9 ns to 3.7 ns.

1.3 Current dip while a switch turns on
   A unit's total switch current fell to 33% to 40% of its value while a gate fell, because the falling gate draws
   charge out of the unit drain faster than 0.4 uA can replace it. A 14 fF MIM capacitor was added on each unit
   drain and the pull-down was slowed (MPULLDOWN 0.7u/0.13u, MPULLUP 0.15u/1u). A 4 pF VCAS capacitor in place of
   1 pF barely helped, so the VCAS step was not the main cause.

2 PTAT bias and start-up
------------------------

2.1 Core dead with BIAS_OK high after a supply ramp
   At slow_cold on the 10 us ramp the start-up flag charged while VBP was still low, then the core collapsed at low
   VDD, and nothing discharged the flag. The core stayed off with BIAS_OK high. A re-arm sink on START, conducting
   only while VBP is near VDD, was added so that a dead core is always kicked again.

2.2 Re-arm sink drew too much current
   A single NMOS gated by VBP drew 0.1 uA at tt and 0.22 uA at fast_hot. Two diode-connected NMOS in series under it
   brought this to 6.8 nA and 41 nA.

2.3 START floated to half of VDD during the ramp
   Capacitive coupling lifted the start-up flag, so BIAS_OK rose with the core dead and the kick came late. A
   0.1 pF MIM capacitor on START and a flag inverter with a high threshold fixed it.

2.4 VCAS replica current 8% to 22% high
   The replica was fed by a 1 um wide PMOS, whose narrow-width effect gave a unit VSD of 248 mV at tt and a switch
   VSD of only 140 mV at slow_cold. It is now fed by a full unit device into matched NMOS fingers, with the replica
   resistor retuned.

3 Sequencer and cosimulation
----------------------------

3.1 Every unit floated at the operating point
   d_cosim holds its outputs at zero through the operating point, and Verilator starts registers at zero, so with
   EN high from t = 0 all S lines were low and VBE1 = VBE2 = 0.387 V. The cosimulation top now starts its
   registers in the reset state, and S6 crosses the bridge inverted, so the operating point shows the reset state.

3.2 False sample edge after reset
   With the SCLK samples reset low, releasing reset while SCLK was high looked like a sample edge and broke the
   first whole cycle. Both samples now reset high.

3.3 Verilator pragma in a comment
   A comment beginning with the word Verilator was read as a pragma, and vlnggen then exited 0 with no library. The
   build now deletes the old library first and checks that a new one exists.

3.4 Kit flip-flops stop ngspice
   The transistor-level gate netlist of the sequencer stopped with 'timestep too small' at DEMCLK edges, and so did
   a single sg13g2_dfrbpq_1 with a clock. Gear and trapezoidal integration, gmin, rshunt, trtol and maxord did not
   help. A capacitance on every node (cshunt of 1 fF) carried the single flip-flop through, but the whole sequencer
   still stopped after 16 us to 33 us. The supply bench therefore runs the sequencer in cosimulation and takes its
   current from the mapped gate netlist, simulated in Icarus over the same two cycles and turned into power by
   OpenSTA with the typical Liberty.

3.5 Unit 0 skipped after test mode
   When test mode ended on the DEMCLK edge that rises with SCLK, position 0 of that sample cycle still carried the
   test routing and the restart went straight on to position 1, so unit 0 never served and VBE1 was unfed for one
   position. The sequencer now restarts only on a sample edge that closes a period routed by the pointer at
   position 0, and passes over any other edge.

3.6 Out-of-phase sample edge
   After the restart rule above, a sample edge that arrives with the pointer elsewhere (SCLK stopped and started
   again out of phase) no longer restarts at once. The pointer waits one sample cycle at position 0, so no partial
   rotation is counted as a cycle. The logic test expects this wait.

3.7 DEM_OK glitched at the sample edge
   The first stopped-DEMCLK check fed the XOR of the two SCLK-side samples of the DEMCLK toggle straight into
   DEM_OK. Both samples change on every SCLK rising edge, so DEM_OK could glitch exactly when a reader samples it.
   The result is now registered, which adds one sample cycle to the detection of a stopped DEMCLK. This was found
   by reading the logic, not in a run.

3.8 DEM_OK held low after reset
   The first comparison of the toggle after reset used reset values, and the number of toggle flips before the
   SCLK domain leaves reset is not fixed, so DEM_OK could stay low after the first whole cycle. The check now
   counts DEMCLK as running until two real samples exist.

3.9 Flow read path delays as recovery
   The first report reader of the flow script took one-word path-group names only, so the set_max_delay bounds on
   the asynchronous inputs, which sit in the group "path delay", were counted as recovery checks. The reader now
   takes the whole name and counts that group under setup and hold.

3.10 Thin hold slack after the flow's repair
   With HOLD_SLACK_MARGIN at 0.05 ns the flow's repair over both corners at once left 0.06 ns of hold slack at the
   fast corner when timed one corner at a time. A margin of 0.15 ns gives 0.15 ns, at the cost of 50 instead of 33
   hold buffers.

3.11 Empty router reports
   A clean route leaves the router's antenna log and DRC report empty, which a reader could not tell from a
   missing step. Antenna violations are now read from the router's metrics, and its DRC count must agree with its
   report.

3.12 CHOP missed the first cycle after the start
   The first dem run with a chopped settling cycle was straight throughout. The cosimulated sequencer leaves its reset two
   DEMCLK edges after the start and CHOP needs two more through its synchroniser, which is held in reset with the
   rest, but the stimulus brought the first sample edge at the fourth edge. The dem bench now brings it at the
   seventh, and the datasheet states that a first cycle that begins within four edges of the release is straight.

3.13 Clock root over its fanout limit
   With the six flip-flops of the chopping mode the sequencer has 68, and the flow's clock tree gave its root
   buffer 16 leaf buffers against the constraint's fanout of 8, at both corners. A larger sink cluster did not
   change the tree. Buffers at the tree's branching points split the root, at 31 clock buffers instead of 17.

3.14 First vouched cycle after a wake-up read 1.1% high
   After reset and after test mode the sequencer restarted the rotation at the first sample edge whose closing
   period was routed at position 0. The period that the sequencer sees a sample edge close is the first period of
   the new cycle, so a wake-up two to three DEM periods before a sample edge made the first routed period the first
   period of the first whole cycle. VBE1 had carried no unit while EN was low and recharged by about 0.15 pC out of
   that cycle's single-side charge, and the cycle that DEM_OK vouched for first read +11,837 ppm at k = 1 and
   +10,714 ppm at k = 2 against the steady cycle at slow_cold (runs WU-1 and WU-2, and run WK-1 over the EN phase).
   The cycle after it read within 0.015 ppm, so the bias had settled. A waiting pointer now restarts only when the
   period before the closing one was also routed at position 0, so that VBE1 has one whole DEM period to recharge
   before the first whole cycle. A release or test exit in the last four periods of a cycle now waits one sample
   cycle more, and the Icarus tests and logic_tb judge that wait.

4 Benches
---------

4.1 Start-up time read 76 us at slow_cold
   On the raw emitter-current sum each DEM edge dips the current by about 5% for a few ns, so the 95% window was
   entered late. The start-up bench now averages the current over one DEM period.

4.2 ATEST windows caught the code change
   With each code held for six DEM periods, the code-7 window still held the change from code 6, about five DEM
   periods after TEST_SEL moved, and read 140 nA. Each code was then held for eight periods and read over the
   last two. To shorten the run, TEST_SEL now moves five DEMCLK edges ahead of each routing, and each code is routed
   for two DEM periods and read in the second.

4.3 Screen yield read a missing figure
   The first yield run looked for the code-7 reading under a name that the atest bench does not print, so the
   screen step failed after the 30 simulations had finished. The yield script now reads atest_code7_na, and the
   finished runs were judged again.

4.4 Benches lost their probes on the drawn core
   With the layout keys set, the extracted unit_array has renumbered MOS devices and the extracted npn_pair has
   renamed npn13G2, because the netlist keeps a name only for a device that is alone on its nets and each sensing
   transistor is two devices in parallel. Every bench that probed a device by its schematic name failed. The benches
   now find the devices in the simulated netlist by their nets (switches by gate and drain, npn13G2 by collector).

4.5 Screen yield found no sample logs
   Once the atest bench became a command bench, signoff kept its output in command.log and no longer in run.log, so
   the yield script found no samples. It now reads command.log, and its tests write their samples there.

4.6 Comparison read as a redirection
   The first ratio run with the pin check stopped with no pin_errors vector, because ngspice's control language
   took '<' in a let line as a redirection. The comparisons are written lt and gt.

4.7 Null check took nan for a number
   The first comparison script of the DVBE null check tested its figures with Tcl's string is double, which
   accepts nan, and its own test with a garbled figure caught it. It now uses the numeric pattern of the other
   readers.

4.8 CHOP left undriven in the start-up bench
   The start-up curve of run DP-10 swung at 45.8 us, the second sample edge. The start-up bench drives the test pins
   but has no source on CHOP, which the other benches take from the shared stimulus. The pin floated to 0.55 V at
   slow_cold, its input buffer read it high, and the core entered the chopped phase at that edge (run DIAG-SU, the
   start-up deck of DP-10 rerun by hand with CHOP, its buffer and the S lines saved). The startup row is
   not moved, because the change comes after the 95% point and both phases carry the same bias current. The bench
   now ties CHOP low through 1 kOhm, as it does the test pins.

4.9 DEM measurement divided by a step that printed as one time
   Run N-2 stopped the dem bench at tt, k = 2, with a domain error, and with it the function rows there and the
   planted fault driver_strengths_swapped. dem.dat prints times to ten digits, and two steps after a breakpoint at
   131.88 us were closer than that, so the trapezoid took 0/0 for a slope. With the two SCLK sources and the earlier run end the
   time grid differed by 1e-15 s from the first DEMCLK edge on, which put such a pair inside a judged window. The integral now
   skips a step of no printed width, and a test feeds it a repeated time.

4.10 KLU found other operating points
   With the KLU solver (run N-1) the operating point stopped at fast_hot, 0 C, in the dem and ratio runs, with
   singular matrices at xbias.ny1, and the model's DC run at fast_hot met NaN. Mismatch samples 5 and 7 started from
   another bias point, their unit currents 130 ppm and 82 ppm above those of the default solver, which moved their
   ratios by 73 ppm and 56 ppm and their DVBE by 1.8 uV and 1.4 uV. The benches keep the default solver.

4.11 Sampler instants read from a six-digit window
   The sampler deck first echoed its window with six significant digits, so the sampling instants fell 5 ps to
   29 ps after the corner of the switch's gate, where its feedthrough had already moved VBE1 by up to 100 uV, and
   VBE1 read 17 uV to 74 uV low. The deck prints its window to 15 digits, and the measurement fails when no time
   point lies within 1 ps of an instant.

4.12 Idle ground switch leaked into VBE1
   The first DVBE sampler also carried the VBE sampler's switch to ground, held open, which held VBE1 6.3 uV low at
   tt (run SP-0). One switch now serves phase A, and its far side is chosen by a 1 Ohm or a 1e15 Ohm resistor.

4.13 Power-down windows disagreed
   With two sample periods of settling after EN fell, the drivers' share drifted by 3.5% at slow_cold and the unit
   array's by 44% at fast_hot with the clocks running, because VCAS and the unit drains drift for hundreds of
   microseconds. The bench now settles for ten sample periods at a 100 ns maximum step, starts running clocks one
   sample period before its windows, and requires two windows to agree.

4.14 OpenSTA read stopped clocks as running
   With no DEMCLK transition in the activity file, OpenSTA took the defined clock's activity and gave 1.29 uA for
   the sequencer with its clocks stopped. The stopped figure is now the report's leakage column.

4.15 Wake-up probe named the wrong level
   The wake-up deck first probed v(xdut.xcore.rst_n), but RST_N is a net of sopra_ratio, whose name is
   v(xdut.rst_n). The run was voided by the failed probe.

4.16 Sampler's plate stopped the operating point
   With both switches open at the start, the sampler capacitor's top plate had only the leakage of two 0.3 um
   gates to the rest of the circuit, and the operating point failed at tt in five DVBE runs of the first sampler
   study (gmin and source stepping both failed, the last trouble reported at the bias's npn13G2). The 4 um gates of
   run SP-1 had leaked enough to hide it. A 1 TOhm resistor from the plate to ground gives it a DC path and draws
   about 0.6 pA from the sampled node, some 0.05 uV at fast_hot.

4.17 Sampler row missed at fast_hot through the switch's own leakage
   With 4 um transmission gates the DVBE sampler read +9.99 uV at fast_hot against the row's 1 uV (run SP-1). An
   on gate puts 0.11 nA into VBE1 there, mostly the NMOS gate current, and VBE1's VT/I of about 88 kOhm turns each
   11 pA into 1 uV. The gate is drawn 0.3 um wide per pF, which reads 0.45 uV at fast_hot and still settles 1 pF
   at slow_cold (run SP-3).

5 Corners and mismatch
----------------------

5.1 Ratio spread from the driver's hold inverter
   The minimum-size MHOLDN of each steering driver switches on the slow ramp that the delay stage makes on INB, so
   its 28 mV threshold sigma moved the release of the old switch by nanoseconds and gave one side of a unit extra
   charge. It set 0.0108% of the ratio's 0.0306% sigma at slow_cold. MHOLDP and MHOLDN were made four times wider
   and four times longer (1.2u/0.52u and 0.6u/0.52u), which brought the sigma to 0.0232%.

5.2 Larger switches floated
   Switches of 4u/1u or 3u/0.75u halve the switch share of the ratio's spread, but the falling gate of the new
   switch pulled the unit drain down through its larger gate capacitance, and every transition counted as a float.
   The switches were kept at 2u/0.5u.

5.3 Floats at 0 C with high rhigh
   At ff or ss, 0 C and rhigh at wcs the unit current is least (0.273 uA), and all 56 transitions counted as
   floats on the schematic. Each falling gate empties its charge into VCAS through its pull-down, so VCAS rose by
   18 mV for more than 20 ns while the unit drain fell by 22 mV, and the old switch's current fell to 37% before
   the new one conducted. Note that at this current the VCAS step is half the cause, unlike at tt (1.3). The VCAS
   capacitor was raised to 4 pF and the drain capacitors to 4.5 um square, and the lowest switch current on the
   extracted core is now 65% of the unit current there.

5.4 Chopped DVBE spread with two npn13G2 a side
   With the pair of two npn13G2 a side the mean of the straight and chopped DVBE had a sigma/mean of 1.10e-4 over
   the 30 mismatch samples at slow_cold, k = 2 (run CM-2), against the row's 2e-5. It followed the unit current
   closely (correlation 0.92, 108 uV per uA), whose spread of 8.8% comes from the bias, through the series
   resistance of the pair, and the rest was the random area of each device. A DC study of both phases (make
   pair-sizing, run PS-8) gave 7.2e-5 for two devices a side, 3.3e-5 for four, 2.1e-5 for six, 1.6e-5 for eight
   and 1.2e-5 for ten. Each side is now ten npn13G2, which reads 1.48e-5 in the transient (run S10).

5.5 Transient fallback in the sizing study
   At reltol 1e-8 and vntol 1e-9, 44 of the 2940 tight operating points of the first sizing runs fell back to
   ngspice's transient operating point and came out up to 0.37 uV off in the chopped mean, which the study's own
   null check caught at 0.26 uV to 0.61 uV. The fallback is now turned off, each phase's positions are one DC sweep
   that starts every point from the one before, and the tight run uses reltol 1e-7 and vntol 1e-7.

5.6 Operating points failing from scratch
   With the fallback off, about one point in 1000 to 2000 that was solved from scratch failed at the tight
   tolerances, and the seven-unit point with VBE1 idle failed even at reltol 1e-4 in 2 of 150 samples. The sweep
   now reaches that point through the positions, with a 1e14 Ohm shunt at it.

6 Drawn core
------------

6.1 Substrate rings too close in npn_pair
   At a 7.0 um pitch the npn13G2 substrate rings, with the implant of the added contacts, came closer than
   0.31 um (pSD.b). The cells are now placed at their 6.56 um width, so that the rings merge.

6.2 VSS line shorted the NPN terminals
   One Metal1 VSS line along the row crossed each device's collector-base strap and shorted VBE1, VBE2 and VSS in
   LVS. It was split into pieces that join only the emitters and the substrate ring contacts.

6.3 Small Metal1 on unused gate contacts
   The unused gate contact of each rotated switch had under 0.09 um2 of Metal1 (M1.d). It was widened to
   0.21 um by 0.7 um.

6.4 Notch at the MIM top plate
   The TopMetal1 strap to each MIM top plate sat off the plate's centre and left a notch under 1.64 um (TM1.a). The
   strap is now centred.

6.5 Untied substrate in unit_array
   The first extraction of unit_array left the substrate untied. A ptap at the left end, tied to the VSS shields,
   fixed it. Its first form failed Cnt.c and Cnt.g2 because the contact had no diffusion around it, so the tie is
   now drawn inside psubdiff.

6.6 Drawn units 5% above the bias
   Each unit is drawn as two 2 um fingers, which carry about 5% more current than the single 4 um device of the
   schematic at the same gate voltage (narrow-width effect), so the extracted units ran 5.4% above the bias copy.
   The unit sources and every unit copy in ptat_bias are now two fingers of 2 um (ng = 2) in the schematics too,
   which brings the unit back to 0.402 uA at tt.

6.7 Emitter return through the p+ rings
   The fix of 6.2 left the return in pieces, each reaching the next only through a device's silicided p+ ring and
   two contact rows. DRC and LVS passed, because every substrate tie is one net, and the extraction holds no
   resistance. With the drawn resistance added (run WS-1 in the corner studies), the return alone left 1.8 uV in
   the chopped mean DVBE and moved VBE1 by 99 uV. The collectors now leave each device upwards and the bases
   downwards on Metal2, so a continuous Metal1 and Metal2 return runs through every emitter and ring contact, with
   a VSS pin at each end. layout/emitter_return.py checks in ``make check`` that every emitter reaches a VSS pin
   through metal alone.

6.8 VBE buses read where they were fed
   Each VBE bus was about 240 squares of Metal3 fed from one end, and each device reached it through one 9 Ohm
   Via2, so the drop of the six-unit side's feed reached the reading. With the pieced return this added 20.7 uV to
   the chopped mean and 51.5 uV per uA of unit current (run WS-1). The unit current now enters a feed bus to the
   collectors, and the bases sit on a separate sense bus that meets it at one join and carries only base current.
   The modulator reads the sense bus, and the wiring adds 0.030 uV at slow_cold and 0.035 uV at fast_hot.

6.9 VDD rail drop spread the units
   The unit array's VDD rail was Metal1 alone, 1.5 um wide and 158 um long, fed at its left end. The drawn
   resistance (run UP-1 in the corner studies) put the units' sources 2.9 uV apart, which moved their currents by
   37 ppm at tt and 42 ppm at slow_cold before DEM. The drop bends with the load along the rail, so the common
   centroid cancels only its straight part, and a pin at both ends or at the centre changed nothing. The rail is
   now strapped on Metal2 to Metal5 with planes over the unit row, and the units sit within 3.5 ppm (run UP-12).

7 Model and its benches
-----------------------

7.1 Slow operating points in the model's DC run
   Every operating point of the model's DC run needed gmin stepping, and with TBUS left on the leakage of the off
   test switches the run took 42 s instead of 26 s. TBUS is now held at 0.70 V in that run, and the seven
   positions are swept in one DC sweep.

7.2 Window start read to six digits
   ngspice's echo prints six digits, which made the judged window of the whole-core run imprecise. The window is
   now computed from the stimulus timing, and the echoed value is only checked against it.

7.3 Redirect taken for a probe marker
   An echo with '>>' into a file in a deck was read as the start of a probe marker, and the runner stopped with an
   unclosed marker. The decks write their tables with wrdata.

7.4 String case in Icarus
   Icarus 13 stops at run time on a case statement over strings. The model's parameter loader compares names in
   an if chain.

7.5 Model that replayed the transistors
   With the transition charge taken over the whole DEM period, the model only replayed the steering run's bus
   charges, and its unit currents cancelled out, so a wrong unit current would still have agreed. The transition
   charge is now taken over the first 50 ns of each position (design review, U3).

7.6 Planted faults too weak for the model
   With a 100 ns transition window, an MDELAYCAP of 10 um by 10 um gave -0.048% and an MPULLUP of l = 10 um gave
   +0.044%, both inside the 0.05% limit. With the 50 ns window the MPULLUP fault gives 0.073% to 0.094% at the
   three corners and is kept as the planted fault.

7.7 Model check in logic_tb failed while the nodes charged
   The first check of the model's bus currents in logic_tb allowed 1 pA, but the model's nodes start at 0 V and
   the output-resistance term of seven units is about 12 pA until they charge. The tolerance is now 100 pA, far
   below the 4 nA that the bench sets between units.

7.8 Chopped DVBE off with a slope for each node
   The model's diode law held an ideality for each node, fitted at that node's own straight current. In the
   chopped phase each node carries the other current, and the chopped DVBE of a matched pair read -216 uV to
   +537 uV off the straight one. Both nodes now share one slope, the secant through the one-unit and the six-unit
   working points, which leaves 0.22 uV.

7.9 Output resistance held over a phase change
   The model held each bus's output-resistance term at the voltage where a routing began, so after a phase change
   the 47 mV swing of both nodes kept the wrong current for a whole period, about 1.1 uV of DVBE. The term is now
   taken at the voltage that each step ends on.

7.10 Model's DC run stalled with the larger pair
   With ten npn13G2 a side the model's DC run at tt stopped at its last point, position 7 with both buses 30 mV
   lower, where every unit is on TBUS and the pair carries no current, and the node admittance after it found no
   operating point either. More gmin and source steps, or the sweep run backwards, failed the same way. A current
   of one unit now feeds each side at position 7 alone, where only the test currents are read, and the run takes
   28 s instead of 140 s.

7.11 Model window fixed to a whole settling cycle
   The model bench checks that the core ran its judged cycle from the start that the stimulus gives, and held
   that start as the time to the first sample edge plus one sample cycle. With the settling cycle shortened to one
   rotation the check stopped the bench at every corner. The start is now the time to the first sample edge plus
   seven DEM periods, which is one rotation at either k.

7.12 Faster clock edges moved the model's positions
   Clock sources with 50 ps edges in place of 2 ns cut the points of a mismatch sample by 4% and its CPU by up to
   10%, and left the cycle's ratio within 0.14 ppm. The DEMCLK buffer then switches earlier, so every DEM
   transition moves against the fixed position windows, and the model bench's per-position ratios moved by up to
   8 ppm (worst position from 7 to 12, ratio_dev_pct from 0.0043% to -0.0040% at tt). The clock sources keep
   their 2 ns edges.

7.13 Planted fault caught through a term the model left out
   steer_pullup_long failed model_agreement only through the charge that the 50 ns transition window left out of
   the model, while the same steering run held the whole period's charge (section 7.5 chose that window). The model
   now takes each transition's charge over the whole period and follows the fault within 0.020% (run MW-3), and
   the fault is declared against the overlap row that it breaks. The row model_settled_residue takes over the
   check of the unit currents that the window gave.

7.14 S1 drawn shorter, too weak a slip
   The S1 switches of unit_array drawn 0.3 um and 0.13 um long in place of 0.5 um moved a unit's current through
   S1 by 406 ppm and 572 ppm against 37 ppm as drawn (switch_match on the schematic at tt, run SW-1), too little to
   move the model's averaged ratio past 0.1%. The planted slip draws them 0.5 um wide instead of 2 um (6,038 ppm).
