sopra-ratio datasheet
=====================

1 Description
-------------

sopra-ratio is the bias current DAC and npn13G2 sensing core of a BJT temperature-to-digital converter on IHP
SG13G2. Seven PMOS unit sources of 0.4 uA at 27 C are steered so that one unit feeds the diode-connected npn13G2 pair
on VBE1 and the other six feed an identical pair on VBE2. The unit currents come from a PTAT bias of two npn13G2 at
1:6 with an rhigh resistor, so VBE2 - VBE1 is the PTAT voltage and VBE1 the CTAT voltage that the modulator reads.

Dynamic element matching (DEM) moves the single unit one place per DEMCLK period. DEMCLK runs at exactly 7k times
the 32.768 kHz sample clock, so every sample cycle holds exactly k whole rotations (k = 1 or 2, set by KSEL) and
each unit serves as the single unit k times. Averaged over a sample cycle the emitter-current ratio is 6 whatever
the unit mismatch, and the DEM tone falls at multiples of the sample rate, where an incremental modulator that
integrates over whole sample cycles does not fold it into its band (Zali Asl, "Architectural Solutions for Analog
Imperfections in ΔΣ Analog-to-Digital Based Systems", section 3.4).

The steering switches work as saturated cascodes with their gates at VCAS. The unit drain therefore sits at the
same voltage whichever pair it feeds, and during the make-before-break overlap a unit's current is shared between
two saturated switches, so VBE2 is never shorted to VBE1. A test mode freezes the pointer and routes any one unit
through a transmission gate to ATEST, so that a production tester can read the seven unit currents.

The blocks and the signals between them are shown below.

.. code-block:: text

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
     KSEL   ──►│ SystemVerilog │ MUXEN   │ 21 drivers   │   │ 2 + 2 npn13G2    │ └──────────┘
     TEST_* ──►└───────┬───────┘────────►└──────────────┘   └──────────────────┘
                       └────────────────────────────────────────────────────────────► DEM_OK

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Contents
     - View
   * - ptat_bias
     - npn13G2 QA and QB (six in parallel), rhigh RE, NMOS pair with PMOS mirror load driving VBP, VCAS replica
       with a 4 pF MIM capacitor
     - xschem schematic
   * - startup
     - pulls VBP low while the core carries no current
     - xschem schematic
   * - unit_array
     - seven sg13_lv_pmos sources of two 2 um x 8 um fingers, three saturated PMOS switches each (to VBE1, VBE2 and
       TBUS), a MIM capacitor on each unit drain
     - schematic, drawn and extracted
   * - steer_driver
     - delayed-release gate driver from VDD to VCAS, 21 instances in steer_bank
     - xschem schematic
   * - npn_pair
     - two npn13G2 in parallel on each side, row D Q1A Q2A Q2B Q1B D
     - schematic, drawn and extracted
   * - test_mux
     - transmission gate from TBUS to ATEST
     - xschem schematic
   * - dem_sequencer
     - pointer, sample-edge restart, k check, test freeze and reset state on sg13g2_stdcell
     - SystemVerilog

2 Pins
------

The top cell ``sopra_ratio`` has the pins listed below. Digital inputs are CMOS levels on VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - one supply for the analog blocks and the logic
   * - EN
     - input
     - high enables the core, low powers it down and resets the sequencer
   * - SCLK
     - input
     - sample clock, 32.768 kHz
   * - DEMCLK
     - input
     - DEM clock, 7k times SCLK, rising with SCLK
   * - KSEL
     - input
     - low for k = 1, high for k = 2
   * - TEST_EN
     - input
     - high freezes the pointer and routes the selected unit to ATEST
   * - TEST_SEL2..0
     - input
     - unit code 0 to 6, code 7 selects no unit
   * - ATEST
     - analog
     - test output, forced to 0.70 V by the tester
   * - VBE1, VBE2
     - analog
     - emitter nodes of the sensing pair fed by one and by six units
   * - DEM_OK
     - output
     - high while the last sample cycle held exactly 7k DEM periods routed by the pointer

3 Operating conditions
----------------------

The core is specified over the conditions below. Every figure of section 4 is taken at the three corners that
follow them, with the modulator's sampling load of 1 pF (a cap_cmim) on each of VBE1 and VBE2 and every input
driven through 1 kOhm with 2 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - supply VDD
     - 1.08 V to 1.32 V
     -
   * - temperature
     - 0 C to 85 C
     -
   * - SCLK
     - 32.768 kHz
     -
   * - DEMCLK
     - 229.376 kHz (k = 1), 458.752 kHz (k = 2)
     - edges from the same source as SCLK
   * - ATEST in test mode
     - 0.70 V
     - forced by the tester
   * - load on VBE1 and VBE2
     - 1 pF each
     - modulator sampling capacitor

The corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16 16

   * - Corner
     - MOS
     - VDD
     - Temperature
     - rhigh
     - MIM
     - npn13G2
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
     - typical
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - bcs (low)
     - wcs
     - wcs (slow)
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - wcs (high)
     - bcs
     - bcs (fast)

@@ELECTRICAL@@
5 Modes
-------

5.1 Rotation
~~~~~~~~~~~~

The pointer moves on each rising DEMCLK edge. SCLK rises with a DEMCLK rising edge and is sampled on the next
falling edge, so the restart at each sample edge falls on the same DEM period in every sample cycle. The two
settings of KSEL are listed below, with the charge that one unit delivers in one position at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 15 25 25 35

   * - KSEL
     - DEMCLK
     - Position time
     - Unit charge per position
   * - low (k = 1)
     - 229.376 kHz
     - 4.360 us
     - 1.74 pC
   * - high (k = 2)
     - 458.752 kHz
     - 2.180 us
     - 0.87 pC

KSEL has no part in the rotation itself, which the DEMCLK rate sets. The sequencer uses it only to count the DEM
periods between two sample edges against 7k.

5.2 Test mode
~~~~~~~~~~~~~

With TEST_EN high the pointer freezes and the routing follows the test code. TEST_EN and TEST_SEL are synchronised
into the DEMCLK domain, and a new code is taken only when two successive samples of TEST_SEL agree. The selected
unit moves from its side to TBUS through its own cascode switch, so its current is the in-circuit one, and MUXEN
closes the transmission gate to ATEST. The codes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 30 25 30

   * - TEST_SEL
     - Routing
     - MUXEN
     - ATEST reads
   * - 0 to 6
     - selected unit on TBUS, the other six on VBE2
     - high
     - the selected unit's current
   * - 7
     - all seven units on VBE2
     - high
     - the test path's leakage

VBE1 carries no current in test mode. Leaving test mode restarts the rotation at the first sample edge that closes
a period routed by the pointer at position 0, so the first sample cycle after test mode is already whole.

5.3 Reset and DEM_OK
~~~~~~~~~~~~~~~~~~~~

With EN low, VBP is held at VDD, the amplifier and the VCAS replica are off and the sequencer is reset with all
seven units on VBE2. The sequencer's reset is the AND of EN and BIAS_OK, so a supply ramp with EN tied high also
starts the sequencer from reset. It asserts at once and is released through two flip-flops on DEMCLK.

DEM_OK tells the modulator that the last sample cycle held exactly k whole rotations. Its behaviour in each case is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - DEM_OK
   * - reset
     - low at once, high one DEM period after the sample edge that ends the first whole cycle
   * - test mode
     - low from the cycle that holds the first test period, high again as after reset
   * - DEMCLK of 7k + 1 or 7k - 1 periods per sample cycle, or KSEL set for the other k
     - low from the DEM period after the next sample edge
   * - pointer recovery from an illegal state
     - low for the cycle that holds it
   * - SCLK stopped
     - low two DEM periods after the missing sample edge, while the pointer runs free
   * - DEMCLK stopped
     - low at the second or third SCLK rising edge after the stop, while the routing holds the 1:6 split

6 Timing
--------

A DEM transition turns the new switch on before the old one lets go. The overlap is counted while both switches of
a unit carry more than 10% of its current, and its limits and figures are listed below, with the timing of the
sequencer's routed layout.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Item
     - Limit
     - Figure
     - Corner, source, run
   * - make-before-break overlap, shortest
     - at least 1 ns
     - @@OVERLAP_MIN@@
   * - make-before-break overlap, longest
     - at most 5 ns
     - @@OVERLAP_MAX@@
   * - lowest total switch current of a unit at a DEM edge
     - at least 50%
     - @@DIP@@
   * - routed sequencer, route violations
     - 0
     - @@FLOW_VIOLATIONS@@
   * - worst setup slack, 5% derate
     - at least 0 ns
     - @@FLOW_SETUP@@
   * - worst hold slack, 5% derate
     - at least 0 ns
     - @@FLOW_HOLD@@
   * - recovery and removal on the synchronised reset
     - at least 0 ns
     - @@FLOW_RESET@@

The flow constrains DEMCLK at 2.0 us, 9% faster than at k = 2, and SCLK as a clock of 14 DEMCLK periods from the
same source. RST_N, TEST_EN and TEST_SEL reach only their first synchroniser stages, so they are bounded by a
maximum delay of 20 ns with no hold check, and KSEL is static. The outputs must settle within 50 ns of the DEMCLK
rising edge. The setup figure is therefore the 20 ns bound on the asynchronous inputs, and the worst clocked setup
path has far more slack.

7 Production screen
-------------------

The tester forces ATEST to 0.70 V, sets TEST_EN, steps TEST_SEL through codes 0 to 6 and reads each unit current,
then reads code 7 for the leakage. The procedure ``screen::run`` in tester/screen.tcl takes the tester's force,
select and measure commands and returns pass or fail with the unit spread, the largest departure of a unit from
the mean of the seven. A missing, repeated, out-of-order, non-numeric or negative reading fails. The limits are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Limit
     - Value
     - Set by
   * - unit spread
     - at most 2.0%
     - 30-sample fixed-seed mismatch run of the atest bench at slow_cold on the extracted core, largest spread
       1.21%, mean plus 3 sigma 1.44%, yield 100% (run SY-2)
   * - code-7 current
     - within 1 nA
     - the bound on the test path's leakage

8 Layout
--------

unit_array and npn_pair are drawn by Magic scripts from the kit's device generators, with npn13G2 read from the
kit's cells. Each unit source is two fingers in the row D 0 1 2 3 4 5 6 6 5 4 3 2 1 0 D, so that every unit has its
centroid at the centre of the row, each unit's three switches sit together with S1 beside S6, and VBE1 runs between
two VSS shields. The figures of the drawn cells, from ``signoff/core.toml`` (run @@CORE_RUN@@), are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Item
     - Limit
     - Figure
   * - DRC, kit deck
     - 0 errors
     - 0 in both cells
   * - LVS
     - match
     - both cells match
   * - unit centroid offset, worst unit
     - at most 0.05 um
     - 0 um
   * - Q1 against Q2 centroid
     - at most 0.05 um
     - 0 um
   * - S1 against S6 current into 0.70 V and 0.75 V
     - at most 200 ppm
     - @@SWITCH_MATCH@@
   * - unit_array size
     -
     - 161 um x 24.2 um
   * - npn_pair size
     -
     - 39.4 um x 9.4 um

.. image:: unit_array.png
   :width: 100%

.. image:: npn_pair.png
   :width: 40%
