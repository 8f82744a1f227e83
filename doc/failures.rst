Design failures
===============

Each failure met while the design was built is kept here with its cause and fix. All of them were seen in
schematic simulations.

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

4 Benches
---------

4.1 Start-up time read 76 us at slow_cold
   On the raw emitter-current sum each DEM edge dips the current by about 5% for a few ns, so the 95% window was
   entered late. The start-up bench now averages the current over one DEM period.

4.2 ATEST windows caught the code change
   With each code held for six DEM periods, the code-7 window still held the change from code 6, about five DEM
   periods after TEST_SEL moved, and read 140 nA. Each code is now held for eight periods and read over the last
   two.
