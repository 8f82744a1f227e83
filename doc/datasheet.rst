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
     KSEL   ──►│ SystemVerilog │ MUXEN   │ 21 drivers   │   │ 10 + 10 npn13G2  │ └──────────┘
     CHOP   ──►│               │────────►└──────────────┘   └──┬────────────┬──┘
     TEST_* ──►└───────┬───────┘                               └─ VBE1 tap  └─ VBE2 tap ──► modulator
                       └──────────────────────────────────────────────────► DEM_OK, PHASE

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
     - ten npn13G2 in parallel on each side, in the row D A B B A A B B A ... A B B A D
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
   * - CHOP
     - input
     - high for the chopped phase, taken at the start of a sample cycle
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
     - collector and base nodes of the sensing pair, fed by one and by six units. The unit array connects to each
       node's feed point and the modulator samples each node at its tap alone (section 8)
   * - DEM_OK
     - output
     - high while the last sample cycle held exactly 7k DEM periods routed by the pointer
   * - PHASE
     - output
     - phase of the sample cycle that DEM_OK judges, high for chopped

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

4 Electrical characteristics
----------------------------

4.1 Binding rows
~~~~~~~~~~~~~~~~

The rows of the specification are listed below with the worst figure over the three corners and both settings of
KSEL, where each occurred, and its source. "Extracted core" means that unit_array and npn_pair are simulated from
their extracted layout (capacitance only) and the other leaves from their schematics with wire loads, with the
sequencer in cosimulation. The figures come from run G-7, a whole CI run on a fresh clone of commit b904e59
(README, section 6), and runs G-4 to G-6 printed the same. The specification's ratio rows judge the straight phase.

.. list-table::
   :header-rows: 1
   :widths: 26 18 16 18 22

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
   * - ratio_typical, averaged ratio against 6.000
     - within 0.1%
     - -0.0048%
     - tt, k = 2
     - extracted core
   * - ratio_corners
     - within 0.4%
     - -0.0160%
     - fast_hot, k = 2
     - extracted core
   * - ratio_mismatch, sigma of 30 samples
     - at most 0.05%
     - 0.0197%
     - slow_cold, k = 2
     - extracted core
   * - function_typical, rotation and make-before-break errors
     - 0
     - 0
     - tt, k = 1 and 2
     - extracted core
   * - function_corners
     - 0
     - 0
     - every corner, k = 1 and 2
     - extracted core
   * - atest_match, ATEST against the unit's in-circuit current
     - within 1%
     - 0.0045%
     - fast_hot
     - extracted core
   * - test_leakage, ratio shift from the test path
     - within 0.02%
     - 0.000036%
     - fast_hot
     - extracted core
   * - startup, 95% of the bias current after a 10 us ramp
     - at most 50 us
     - 15.1 us
     - slow_cold
     - extracted core
   * - bias_stability, phase margin of the PTAT loop
     - at least 45 deg
     - 85.3 deg
     - slow_cold
     - extracted core
   * - supply_current, test mode off
     - at most 8 uA
     - 6.53 uA
     - tt, k = 2
     - extracted core and gate activity
   * - model_agreement, per-position ratio
     - within 0.05%
     - -0.0058%
     - fast_hot
     - model and extracted core
   * - modulator_noise (stretch), against matched units
     - at most 1 dB
     - -0.18 dB
     - tt, k = 1 and 2
     - model
   * - logic_bench, failures
     - 0
     - 0 (668 checks)
     - Icarus
     - RTL and model
   * - logic_reset, unknown outputs
     - 0
     - 0
     - Icarus
     - RTL
   * - flow_violations
     - 0
     - 0
     - routed layout
     - OpenROAD flow
   * - flow_setup_slack, 5% derate
     - at least 0 ns
     - 19.63 ns
     - slow Liberty
     - routed layout
   * - flow_hold_slack, 5% derate
     - at least 0 ns
     - 0.15 ns
     - fast Liberty
     - routed layout

The project's own rows are listed below, from the same run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst figure
     - Where
   * - sampler_settling, DVBE sampler of 1 pF (section 4.6)
     - within 1 uV
     - 0.42 uV
     - fast_hot, k = 1
   * - wakeup_ratio, first vouched cycle after a wake-up (section 4.8)
     - within 10 ppm
     - 7.56 ppm
     - slow_cold, k = 2
   * - wakeup_dem_ok, DEM_OK around a wake-up
     - 0 errors
     - 0
     - slow_cold, k = 2
   * - model_ratio_typical, model's averaged ratio
     - within 0.1%
     - -0.0036%
     - tt, k = 2
   * - model_ratio_corners, model's averaged ratio
     - within 0.4%
     - -0.0202%
     - fast_hot, k = 2
   * - model_settled_residue (section 4.4)
     - at most 0.05%
     - 0.0232%
     - slow_cold
   * - overlap_min
     - at least 1 ns
     - 3.00 ns
     - fast_hot, k = 1
   * - overlap_max
     - at most 5 ns
     - 3.69 ns
     - slow_cold, k = 2
   * - switch_current_dip
     - at least 50%
     - 67.7%
     - tt, k = 1
   * - function_cold_fast
     - 0
     - 0
     - fast_hot at 0 C, k = 2
   * - cycle_agreement, two straight cycles after a phase change
     - within 20 ppm
     - 0.36 ppm
     - slow_cold, k = 2
   * - leakage_null, two identical open copies
     - within 20 ppm
     - 0 ppm
     - fast_hot
   * - atest_code7, ATEST current at code 7
     - within 1 nA
     - 0.11 nA
     - fast_hot
   * - chopped_typical, chopped cycle's ratio against 6.000
     - within 0.1%
     - -0.0033%
     - tt, k = 2
   * - chopped_corners
     - within 0.4%
     - -0.0148%
     - fast_hot, k = 2
   * - phase_pins, DEM_OK and PHASE levels
     - 0
     - 0
     - every corner, k = 1 and 2
   * - dvbe_chopped_spread, sigma/mean of the two phases' mean DVBE
     - at most 2e-5
     - 1.48e-5
     - slow_cold, k = 2
   * - dvbe_straight_spread (stretch), sigma/mean of the straight DVBE
     - at most 2e-5
     - 2.19e-2
     - slow_cold, k = 2
   * - chop_edge_function, chopped to straight cycle
     - 0
     - 0
     - every corner, k = 1 and 2
   * - chop_edge_dip, at the chopped to straight edge
     - at least 50%
     - 62.5%
     - tt, k = 1
   * - chop_edge_overlap_min
     - at least 1 ns
     - 3.01 ns
     - fast_hot, k = 2
   * - chop_edge_overlap_max
     - at most 5 ns
     - 3.71 ns
     - slow_cold, k = 2
   * - chop_entry_function, straight to chopped cycle
     - 0
     - 0
     - every corner, k = 1 and 2
   * - chop_entry_dip, at the straight to chopped edge
     - at least 50%
     - 62.3%
     - tt, k = 1
   * - chop_entry_overlap_min
     - at least 1 ns
     - 3.01 ns
     - fast_hot, k = 2
   * - chop_entry_overlap_max
     - at most 5 ns
     - 3.69 ns
     - slow_cold, k = 1
   * - chop_edge_function_cold_fast
     - 0
     - 0
     - ff, 1.32 V, 0 C, k = 2
   * - chop_edge_dip_cold_fast
     - at least 50%
     - 57.5%
     - ff, 1.32 V, 0 C, k = 2
   * - chop_edge_overlap_min_cold_fast
     - at least 1 ns
     - 2.15 ns
     - ff, 1.32 V, 0 C, k = 2
   * - chop_edge_overlap_max_cold_fast
     - at most 5 ns
     - 2.19 ns
     - ff, 1.32 V, 0 C, k = 2
   * - chop_entry_function_cold_fast
     - 0
     - 0
     - ff, 1.32 V, 0 C, k = 2
   * - chop_entry_dip_cold_fast
     - at least 50%
     - 57.7%
     - ff, 1.32 V, 0 C, k = 2
   * - chop_entry_overlap_min_cold_fast
     - at least 1 ns
     - 2.16 ns
     - ff, 1.32 V, 0 C, k = 2
   * - chop_entry_overlap_max_cold_fast
     - at most 5 ns
     - 2.19 ns
     - ff, 1.32 V, 0 C, k = 2

4.2 Ratio over supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The averaged ratio error at typical process, k = 2, is plotted below against temperature at three supplies, for the
straight cycle and for the chopped cycle that follows a chopped one (run TS-11, ``make ratio-sweep``, extracted core
with ten npn13G2 a side). Over 0 C to 85 C and 1.08 V to 1.32 V the straight error stays between -0.0119%
and +0.0044%, and the chopped one between -0.0111% and +0.0063%. Both fall by 0.004% to 0.007% from 55 C to 85 C,
and the chopped error sits 0.0009% to 0.0019% above the straight one at every point. Both errors are positive only
at 1.32 V and 0 C. At 1.2 V and 27 C the sweep reads -0.0048% straight and -0.0033% chopped, the figures of
ratio_typical and chopped_typical.

.. image:: ratio_temperature.png
   :width: 80%

The node voltages that the modulator samples come from the same runs. The first plot gives VBE1 and VBE2, the mean
of the end-of-period samples of each whole cycle, and the second their difference with the unit current. In the
straight phase VBE2 carries the six units, and in the chopped phase VBE1 does, so the dashed curves lie on the solid
ones of the other node. The three supplies lie within 0.10 mV of each other in VBE and within 2 uV in DVBE, so
their curves overlap.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Temperature
     - Single side
     - Six-unit side
     - DVBE straight
     - DVBE chopped
     - VT ln 6
     - Unit current
   * - 0 C
     - 621.96 mV
     - 664.93 mV
     - 42.967 mV
     - 42.967 mV
     - 42.175 mV
     - 0.342 uA
   * - 27 C
     - 580.27 mV
     - 627.70 mV
     - 47.429 mV
     - 47.429 mV
     - 46.344 mV
     - 0.402 uA
   * - 55 C
     - 536.69 mV
     - 588.79 mV
     - 52.097 mV
     - 52.097 mV
     - 50.667 mV
     - 0.472 uA
   * - 85 C
     - 489.66 mV
     - 546.80 mV
     - 57.143 mV
     - 57.143 mV
     - 55.299 mV
     - 0.556 uA

The table is taken at 1.2 V. The single side falls by 1.56 mV/K and DVBE rises by 167 uV/K, against 154 uV/K for
VT ln 6. DVBE sits 0.8 mV to 1.8 mV above VT ln 6, from the pair's emitter and base resistance at the 2 uA
difference of the two sides and from the ideality factor, and the excess grows with the PTAT unit current. A
one-point trim of the converter removes the part that is proportional to absolute temperature.

.. image:: vbe_temperature.png
   :width: 80%

.. image:: dvbe_temperature.png
   :width: 80%

4.3 Start-up and bias loop
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias current during a 10 us supply ramp with EN tied to VDD is plotted below at slow_cold, the slowest corner
(run DP-12, the start-up bench of ``make datasheet-plots``, extracted core with ten npn13G2 a side). It is the sum of
the emitter currents of the sensing pair, and reaches 95% of its final 3.19 uA, averaged over a DEM period, 15.1 us
after the ramp starts. The short dips after 20 us are the DEM edges.

.. image:: startup.png
   :width: 80%

The return ratio of the PTAT loop, broken at VBP, is plotted below at slow_cold (run DP-12, extracted core). Its DC
gain there is 52.8 dB, its unity-gain frequency 164 kHz and its phase margin 85.3 degrees.

.. image:: loop_gain.png
   :width: 80%

4.4 Real-number model
~~~~~~~~~~~~~~~~~~~~~

The model ``sopra_ratio_model`` (model/sopra_ratio_model.sv, described in doc/model.rst) runs the sequencer RTL and
takes its unit currents, output resistances, transition charges and VBE nodes from block runs at each corner. The
model bench compares its per-position ratios with the whole core's at k = 2, with three units skewed by 0.35 mV to
0.7 mV of threshold so that the positions differ by about 2%. Each transition's charge is the steering run's bus
charge beyond the unit currents over the whole DEM period, and the later half of each steering period, where the
switches have settled, must carry the unit currents alone. The model's DEM-averaged ratio is held to the ratio's own
bounds. Its figures at each corner are listed below (run MW-1, extracted core against the model).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ratio_dev_pct, worst position (limit 0.05%)
     - 0.0026%
     - 0.0042%
     - -0.0058%
   * - model's averaged ratio, against 6 (limits 0.1% at tt, 0.4%)
     - -0.0036%
     - -0.0084%
     - -0.0202%
   * - transistors' averaged ratio, against 6
     - -0.0048%
     - -0.0114%
     - -0.0161%
   * - transition charge, largest share of a position
     - 0.044%
     - 0.067%
     - 0.027%
   * - settled residue of the unit currents (limit 0.05%)
     - 0.0073%
     - 0.0232%
     - 0.0049%

With the units left unskewed the positions differ by 0.008% and the model agrees within 0.0054% at tt, where the
load term falls to below 0.0001% (run MU-1, ``make model-unskewed`` on commit c51ad5c). The skewed bench therefore
tests the unit currents and the load term that the unskewed one cannot see. The per-position ratios of the skewed
bench at tt, k = 2, are plotted below for the model and the extracted core (run DP-12, ``make datasheet-plots``),
with the difference in ppm on the right axis, whose range is the limit of 0.05%. The worst position differs by
0.0026%, as in MW-1, and the positions spread by 2.01%.

.. image:: model_positions.png
   :width: 80%

4.5 Modulator noise
~~~~~~~~~~~~~~~~~~~

The modulator bench drives an ideal incremental second-order charge-balancing modulator of 192 cycles (alpha = 14,
decimated by two cascaded integrators) from the model, with the block runs of typical and a fixed-seed 1% unit
mismatch. Each sample cycle integrates the cycle's mean DVBE and VBE1 at the ends of its DEM periods. 600
conversions are spread from 0 C to 85 C, with the unit currents PTAT and the pair's saturation current following
the textbook silicon law. The noise is the standard deviation of the conversion error about its mean, and the
offset its mean, both in mK through the slope of temperature against the ideal ratio. The figures are listed below
(run MD-1, model, with the block runs of the pair of ten npn13G2 a side).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Scheme
     - Noise (mK rms)
     - Against matched (dB)
     - Offset (mK)
   * - matched units
     - 9.8
     - 0
     - -2.9
   * - DEM, k = 1
     - 9.6
     - -0.18
     - 25.1
   * - DEM, k = 2
     - 9.6
     - -0.18
     - 25.1
   * - DEM off (unit 0 single throughout)
     - 19.5
     - 5.98
     - -1428.5
   * - conventional DEM, one position a sample cycle
     - 59.7
     - 15.71
     - 21.9

.. image:: modulator_noise.png
   :width: 70%

The plot comes from run DP-12, the same bench on the model with the block runs of the extracted core at tt and the
transition charges taken over the whole period, which gives every figure of MD-1 in the tables of this section
again (run MW-2 read the same).

With whole rotations in every sample cycle the noise stays at the level of matched units, and the offset of about
28 mK against matched units comes from the lower mean of the drawn unit currents, which moves VBE1, not from
the ratio. A conventional DEM that moves one position per sample cycle raises the noise by about 16 dB, and DEM off
leaves an offset of 1.43 K. Section 3.4 of "Architectural Solutions for Analog Imperfections in ΔΣ
Analog-to-Digital Based Systems" reports, for 1% mismatch, 150 mK rms with a conventional DEM against 25 mK rms with
whole rotations, a rise of 15.6 dB, and equal noise with DEM off and with the proposed scheme. The bench gives the
same picture. Its matched noise is quantization alone, because the model is noiseless.

The bench also converts with system-level chopping, as in section 3.3.1 of the same work: each conversion is two
half conversions at k = 1 with CHOP toggled through the model's pin, and the two results are averaged. The pair's
saturation currents are drawn from a fixed seed with the kit's 10% area sigma a device, ten devices a side. The
figures are listed below (run MD-1, model).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Conversion
     - DVBE shift (uV)
     - Offset (mK)
     - Noise (mK rms)
   * - straight only
     - -74.9
     - -261.6
     - 11.2
   * - chopped, mean of two halves
     - 0.11
     - -47.0
     - 11.2

What chopping leaves is the common area error of both sides, which moves VBE1 (284 uV here) and needs the
one-point trim, and the unit term of k = 1. Averaging two conversions also leaves a term in the square of
ln(Is1/Is2), which is small for ten devices a side.

4.6 Sampling load
~~~~~~~~~~~~~~~~~

The modulator samples VBE1 and VBE2 with switched capacitors, which draw charge at every sample. The sampler bench
runs two cores on one sequencer and one time grid. The taps of one carry a sampler alone, and its twin keeps the
usual 1 pF on each tap. Each node is read on both cores at the instant that the sampler's switch begins to open, and
the loaded reading less the twin's is the error. The sampler is a cap_cmim with its bottom plate on ground, switched
by transmission gates of the shortest length and 0.3 um wide per pF, on two phases at the DEM rate 18 ns apart.
VBE1 is taken 10 ns before the DEMCLK edge at which a unit moves, as the converter takes its figures. The DVBE
sampler holds VBE2 while DEMCLK is high and VBE1 while it is low, so it moves Cs x DVBE each period. The VBE sampler
empties its capacitor for 230 ns after the edge and then holds VBE1 for the rest of the period, so it takes
Cs x VBE1.

The errors at 1 pF, the mean over a whole cycle of the larger of VBE1, VBE2 and the sampled DVBE, are listed below
(run SP-4, ``make sampler-study``, extracted core). The CI row sampler_settling holds the DVBE sampler at k = 1
within 1 uV and read -0.05 uV, -0.05 uV and +0.42 uV at tt, slow_cold and fast_hot in run G-4.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Sampler of 1 pF
     - tt
     - slow_cold
     - fast_hot
   * - DVBE, k = 1
     - -0.05 uV
     - -0.05 uV
     - +0.42 uV
   * - DVBE, k = 2
     - -0.32 uV
     - -28.8 uV
     - +0.43 uV
   * - VBE, k = 1
     - -0.29 uV
     - -0.12 uV
     - -20.6 uV
   * - VBE, k = 2
     - -171 uV
     - -4240 uV
     - -20.8 uV

The largest capacitor of each sampler for an error of 1 uV is listed below, interpolated by the study script in
ln|error| against 1/Cs between the swept capacitors that bracket it (DVBE 1 pF to 8 pF at k = 1 and 1 pF to 4 pF at
k = 2, VBE 0.5 pF to 2 pF at k = 1 and 0.25 pF to 1 pF at k = 2).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Sampler
     - tt
     - slow_cold
     - fast_hot
   * - DVBE, k = 1
     - 2.7 pF
     - 2.0 pF
     - 1.8 pF
   * - DVBE, k = 2
     - 1.1 pF
     - below 1 pF
     - 1.1 pF
   * - VBE, k = 1
     - 1.2 pF
     - 1.2 pF
     - below 0.5 pF
   * - VBE, k = 2
     - 0.56 pF
     - 0.37 pF
     - below 0.25 pF

Two of the 39 runs of SP-4, the DVBE sampler at 4 pF at tt for both k, stopped at the operating point, so the
study script wrote no log, as it must with a missing run, and the tables above come from the same script run over
the 37 runs that gave figures. The tt entry of the DVBE sampler at k = 1 is therefore interpolated between 2 pF
(-0.03 uV) and 8 pF (+464 uV) and is less certain than the others.

Three things set these figures. A sampler that moves charge into a node leaves a residue that VBE1's own VT/I
(65 kOhm at tt) and the pair's capacitance settle within the period, which sets the upper end of every sweep. At
slow_cold the gate's NMOS is almost off near VBE1 at 1.08 V, and the 0.3 um gate's own on-resistance (about
140 kOhm) leaves the DVBE sampler 28.8 uV unsettled in the 1.09 us half-period of k = 2. At fast_hot a static
current at the tap is the floor: an on 4 um gate put 0.11 nA into VBE1 there (mostly its NMOS gate current, run
SW-1) and read 10 uV (run SP-1), and the VBE sampler's switch to ground, open but hanging on the tap while VBE1 is
sampled, holds VBE1 20 uV to 24 uV low at the smaller capacitors, about 0.25 nA through VBE1's VT/I. The modulator must keep the static
current at each tap below about 11 pA at 85 C for an error of 1 uV.

4.7 Power-down current
~~~~~~~~~~~~~~~~~~~~~~

With EN low the supply current is leakage, plus the activity of the input buffers and of the sequencer's clock pins
while DEMCLK and SCLK run. The table below gives it at each corner with both clocks stopped and running at k = 2, by
block (run PD-2, ``make power-down``, extracted core). Each figure is the mean over one sample period, ten sample
periods after EN falls in a transient that starts enabled, and the period before it agrees within 0.4%. The
sequencer's share comes from its mapped kit cells in ngspice, which hold it in reset with the clocks stopped. The
kit gives Liberty only at typical (1.2 V, 25 C), so a running clock adds the activity of the sequencer in reset
from the typical Liberty, 1.287 uA, to the corner's leakage in every column. The core's share of PD-2 is that of
PD-1, which ran before the sequencer gained the flip-flop of its restart rule (section 5.2).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Share (nA)
     - tt stopped
     - tt running
     - slow_cold stopped
     - slow_cold running
     - fast_hot stopped
     - fast_hot running
   * - ptat_bias
     - 11.44
     - 11.44
     - 1.38
     - 1.38
     - 104.1
     - 104.1
   * - startup, unit_array, test_mux
     - 0.01
     - 0.01
     - 0.00
     - 0.00
     - 1.68
     - 1.68
   * - steer drivers
     - 1.16
     - 1.16
     - 0.20
     - 0.20
     - 18.8
     - 18.8
   * - kit cells of sopra_core
     - 1.75
     - 8.74
     - 0.13
     - 3.77
     - 81.2
     - 102.0
   * - kit buffers of steer_bank
     - 1.92
     - 1.92
     - 0.11
     - 0.11
     - 119.0
     - 119.0
   * - sequencer
     - 38.5
     - 1325
     - 2.84
     - 1290
     - 1973
     - 3259
   * - total
     - 54.8
     - 1349
     - 4.65
     - 1295
     - 2297
     - 3605

The sequencer draws most of the current at every corner: 70%, 61% and 86% of the total with the clocks stopped, and
90% to 99% with them running, when the clock pins of its 69 flip-flops draw about 1.29 uA. Its 38.5 nA at tt in
ngspice agree with 38.8 nA of leakage in the typical Liberty. npn_pair has no VDD pin. Among the analog blocks the
largest share is the gate leakage of the start-up's re-arm sink in ptat_bias, whose gate sits at VDD with EN low
(10.8 nA at tt and 89 nA at fast_hot). The sequencer's supply and clock inputs are not gated by EN.

4.8 Wake-up
~~~~~~~~~~~

After EN rises the bias starts, BIAS_OK releases the sequencer's reset about 0.21 us later at slow_cold, and the
pointer routes its first period at position 0 on the third DEMCLK rising edge after that. It restarts the rotation
only at a sample edge that follows at least one whole DEM period at position 0, so VBE1, which carried no unit while
EN was low, has recharged before the first whole cycle. The wake-up bench holds EN low for 3 us in a steady run at
slow_cold, the corner where the start-up is slowest, and compares each whole cycle after it with the steady cycle
before the drop. Its figures are listed below (run WK-2, ``make wakeup-sweep`` over eight phases of EN across one
DEM period, extracted core). The advance is the time from EN's rise to the next sample edge in DEM periods.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Advance of EN's rise
     - First vouched cycle, k = 1
     - First vouched cycle, k = 2
   * - 2.56 to 2.94 DEM periods
     - -0.43 ppm, one cycle of waiting
     - -0.85 ppm to -0.86 ppm, one cycle of waiting
   * - 3.06 DEM periods
     - +0.71 ppm
     - -0.85 ppm, one cycle of waiting
   * - 3.19 to 3.44 DEM periods
     - +0.07 ppm to +0.45 ppm
     - +6.9 ppm to +7.7 ppm

DEM_OK read one and a half DEM periods after every sample edge and at once after EN falls matched the reset row of
the table in section 5.3 in all 16 runs. The first vouched cycle is worst where one DEM period at position 0 is all
that comes before it, and at k = 2 that period is 2.18 us long. The bias current of that cycle is then still 76 ppm
to 96 ppm above its steady value, which sets the 7.7 ppm. The CI row wakeup_ratio holds this case at k = 2 (advance of
3.25 DEM periods, 7.56 ppm in run WU-3, limit 10 ppm). Before the restart rule was changed, a wake-up two to three
DEM periods before a sample edge opened the first whole cycle with VBE1 still low, and that cycle read +1.1% to
+1.2% (runs WU-1, WU-2 and WK-1, Design failures, section 3.14).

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

VBE1 carries no current in test mode. After test mode the pointer waits at position 0, and it restarts the rotation
only at a sample edge that follows at least one whole DEM period routed at position 0. VBE1 thus recharges before
the first whole cycle, which is already whole. An exit in the last four DEM periods of a cycle waits one sample
cycle more.

5.3 Reset and DEM_OK
~~~~~~~~~~~~~~~~~~~~

With EN low, VBP is held at VDD, the amplifier and the VCAS replica are off and the sequencer is reset with all
seven units on VBE2. The sequencer's reset is the AND of EN and BIAS_OK, so a supply ramp with EN tied high also
starts the sequencer from reset. It asserts at once and is released through two flip-flops on DEMCLK.

After the release the pointer waits at position 0 as after test mode (section 5.2), so a release in the last four
DEM periods of a cycle waits one sample cycle more.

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
   * - change of CHOP
     - stays high, because every cycle on either side of the change is whole

5.4 Chopping
~~~~~~~~~~~~

CHOP swaps the roles of the two sides of the sensing pair for whole sample cycles. In the straight phase (PHASE
low) the single unit feeds VBE1 through its S1 switch and the other six feed VBE2 through S6. In the chopped phase
the single unit feeds VBE2 through S6 and the other six feed VBE1 through S1. The rotation is the same in both
phases, so no analog hardware is added. The modulator reads the six-unit side less the single side in each phase.

.. code-block:: text

   straight   DVBE_A = VBE2 - VBE1 = n VT ln(6 Is1 / Is2)
   chopped    DVBE_B = VBE1 - VBE2 = n VT ln(6 Is2 / Is1)

The mean of the two loses the pair's saturation-current mismatch, and to first order also the difference between
a unit's S1 and S6 switches, which enters the two phases with opposite signs. What remains is the drop of the
five-unit current difference across the mean series resistance of the two sides, and their self-heating, both
scaled by each device's random area and by the unit current, which is why each side is ten npn13G2 in parallel.

CHOP is synchronised by two DEMCLK flip-flops. The sequencer sees a sample edge only half a DEM period after the
edge that begins the cycle, so it takes a new phase at the DEMCLK edge that its period count predicts as the start
of a cycle, the 7k-th since the last one began. The rules that follow from this are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Phase
   * - CHOP changes more than two DEM periods before an SCLK rising edge
     - from the cycle that begins at that edge
   * - CHOP changes within the last two DEM periods before an SCLK rising edge
     - from the cycle after it
   * - CHOP changes with an SCLK edge, rising or falling
     - from the next cycle, one sample period later at most
   * - pointer waiting at position 0 after reset or test mode
     - follows CHOP at every DEM edge, so the cycle that the wait begins is wholly one phase
   * - first cycle after reset that begins within four DEMCLK edges of the release
     - straight, because CHOP is read as low until it has passed its synchroniser
   * - test mode
     - CHOP is ignored, and the routing is that of section 5.2
   * - reset
     - all seven units on VBE2, PHASE low

PHASE is registered on the same DEMCLK edge as DEM_OK, one DEM period after the sample edge, and gives the phase of
the cycle that DEM_OK judges. A modulator that reads both at each sample edge therefore knows the phase of every
cycle that it accepts, and DEM_OK stays high across a change of phase.

A change of phase swings both VBE nodes by DVBE, the node that carried six units falling and the other rising, and
about 1.1 pF x 47 mV moves through the pair in the first position of the new phase. The emitter-current ratio of
that cycle is therefore -0.59% (tt, k = 2, run S10), and the mean DVBE of its first position about 3%
off. The end-of-period samples of the phase-change cycle are still settling in its first rotation, and at
fast_hot they fail to read within 0.08 uV of the following cycle's. Five units change side at a phase change,
against two at an ordinary DEM edge, and the rows of that edge are given in section 6.

The DVBE figures are taken as the modulator samples the nodes, 10 ns before each DEMCLK rising edge, and averaged
over the 7k samples of a cycle. Their spread over the 30 fixed-seed mismatch samples of the ratio bench at
slow_cold, k = 2, is listed below (run S10, extracted core). The temperature error is the spread times the
corner's 273.15 K.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Sigma
     - Sigma/mean (limit)
     - At 273.15 K
   * - DVBE, straight phase alone
     - 941 uV
     - 2.19e-2
     - 6.0 K
   * - mean of the straight and the chopped DVBE
     - 0.64 uV
     - 1.48e-5 (2e-5)
     - 4.0 mK

The mean DVBE sits above VT ln 6 by the series-resistance drop and the pair's ideality, 1.09 mV at tt (run
S10), which a one-point trim removes. Most of what the mean keeps over mismatch follows the unit current, whose
spread is set by the bias (8.8% sigma at slow_cold), through the pair's series resistance. With the
pair's two npn13G2 a side the chopped spread was 1.10e-4 (run CM-2), and doc/corners.rst gives each size that was
tried. The null check of the measurement, the same nominal run at reltol 1e-6 with a 5 ns step against the
bench's 1e-4 and 20 ns, differs by 0.0006 uV (``make dvbe-null``, run NL-1).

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
     - 3.00 ns
     - fast_hot, k = 1, extracted core, S10
   * - make-before-break overlap, longest
     - at most 5 ns
     - 3.69 ns
     - slow_cold, k = 2, extracted core, S10
   * - lowest total switch current of a unit at a DEM edge
     - at least 50%
     - 67.7%
     - tt, k = 1, extracted core, S10
   * - overlap at the phase-change edge, shortest
     - at least 1 ns
     - 3.01 ns
     - fast_hot, k = 2, extracted core, S10
   * - overlap at the phase-change edge, longest
     - at most 5 ns
     - 3.69 ns
     - slow_cold, k = 1, extracted core, S10
   * - lowest total switch current at the phase-change edge
     - at least 50%
     - 62.2%
     - tt, k = 1, extracted core, S10
   * - routed sequencer, route violations
     - 0
     - 0
     - routed layout, S10
   * - worst setup slack, 5% derate
     - at least 0 ns
     - 19.63 ns
     - slow Liberty, routed layout, G-4
   * - worst hold slack, 5% derate
     - at least 0 ns
     - 0.15 ns
     - fast Liberty, routed layout, G-4
   * - recovery and removal on the synchronised reset
     - at least 0 ns
     - 999 ns and 0.20 ns
     - slow and fast Liberty, routed layout, G-4

At a phase change five units change side at once, against two at an ordinary DEM edge, and their falling gates
step VCAS further, so the lowest switch current there is about 5% of the unit current below the ordinary edges'.

The flow constrains DEMCLK at 2.0 us, 9% faster than at k = 2, and SCLK as a clock of 14 DEMCLK periods from the
same source. RST_N, TEST_EN, TEST_SEL and CHOP reach only their first synchroniser stages, so they are bounded by a
maximum delay of 20 ns with no hold check, and KSEL is static. The outputs must settle within 50 ns of the DEMCLK
rising edge. The setup figure is therefore the 20 ns bound on the asynchronous inputs, and the worst clocked setup
path has far more slack. Each corner is timed alone on the routed layout, with the parasitics that OpenRCX extracts
once at nominal, so the wire delays are not cornered.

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
two VSS shields. The NPN row holds ten npn13G2 a side in the pattern D A B B A A B B A ... A B B A D, so that both
sides share one centroid. The figures of the drawn cells, from ``signoff/core.toml`` (run CORE-3 in the corner
studies), are listed below.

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
     - 130 ppm at slow_cold, 29 ppm at fast_hot (extracted unit_array)
   * - unit_array size
     -
     - 161 um x 24.2 um
   * - npn_pair size
     -
     - 145.1 um x 11.4 um

8.1 Wiring of the pair
~~~~~~~~~~~~~~~~~~~~~~

Each side of npn_pair is one net drawn as two Metal3 wires. The unit current enters a feed bus above the row that
reaches only the collectors, and the bases hang on a sense bus below the row that meets the feed bus at one join, so
the sense bus carries base current alone. The modulator reads each node at its tap on the sense bus, and the feed
bus's drop reaches no base. The emitters and the substrate ring of every device share one continuous Metal1 and
Metal2 return with a VSS pin at each end. The level above must connect each net at the points listed below, in um
from the cell's centre, and must load a tap with nothing but the modulator's sampler. The script writes these
points to build/layout/npn_pair.points.

.. list-table::
   :header-rows: 1
   :widths: 16 14 30 40

   * - Point
     - Layer
     - Place (x, y)
     - Connects
   * - VBE1 feed
     - Metal3
     - (-63.62, 5.60)
     - unit array's VBE1 output
   * - VBE1 tap
     - Metal3
     - (-63.62, -5.16)
     - modulator's VBE1 sampler
   * - VBE2 feed
     - Metal3
     - (-57.06, 4.60)
     - unit array's VBE2 output
   * - VBE2 tap
     - Metal3
     - (-57.06, -4.16)
     - modulator's VBE2 sampler
   * - VSS
     - Metal2
     - (-71.88, 0) and (71.88, 0)
     - both to the core's VSS

The wiring's share of the pair's readings comes from the drawn resistance added to the pair in a DC bench (run WS-1
of the corner studies, section 5). It is listed below at 0.4 uA a unit, with its change per uA of unit current. The
drawing before the feed and sense split, read where it was fed, is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Share of the wiring
     - slow_cold
     - fast_hot
     - before the split (slow_cold)
   * - DVBE, straight phase
     - 0.062 uV
     - 0.067 uV
     - 23.2 uV
   * - DVBE, chopped phase
     - -0.002 uV
     - 0.003 uV
     - 18.2 uV
   * - chopped mean DVBE (aim 1 uV)
     - 0.030 uV
     - 0.035 uV
     - 20.7 uV
   * - chopped mean per uA (aim 2 uV/uA)
     - 0.077 uV/uA
     - 0.089 uV/uA
     - 51.5 uV/uA
   * - VBE1 at the tap against VSS, six units on side 1
     - 1.75 uV
     - 1.75 uV
     - 353 uV
   * - VBE2 feed to tap, six units on side 2
     - 20.2 uV
     - 20.2 uV
     - 0

8.2 Wiring of the unit array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unit array's VDD rail is strapped from Metal1 to Metal5, with Metal3 and Metal4 over the unit row and the drain
capacitors' Metal5 bottom plates along the whole row. The common centroid cancels only the straight part of a rail
drop, so the strap, not the pin's place, keeps the units together. The drops of the drawn wiring, from the drawn
layout with the schematic's unit current and gm/ID (run UP-12 of the corner studies, section 6), are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Drop
     - tt
     - slow_cold
     - fast_hot
   * - spread of the units' source voltages
     - 0.245 uV
     - 0.278 uV
     - 0.273 uV
   * - unit current spread from it, before DEM (aim 10 ppm)
     - 3.07 ppm
     - 3.48 ppm
     - 2.98 ppm
   * - drain track, finger to its on switch
     - 13.4 uV
     - 15.2 uV
     - 14.9 uV
   * - VBE1 bus, switch to pin, six units
     - 35.6 uV
     - 40.3 uV
     - 39.7 uV
   * - VBE2 bus, switch to pin, seven units
     - 38.2 uV
     - 43.3 uV
     - 42.6 uV
   * - TBUS, switch to pin, one unit
     - 13.4 uV
     - 15.2 uV
     - 15.0 uV

The bus drops lie between the cascode switches and npn_pair's feed, where they move a unit by at most 0.11 ppm
through the switch's output conductance and reach no tap. The level above must join the array's VBE1 and VBE2 pins to
the pair's feed points (section 8.1).

.. image:: unit_array.png
   :width: 100%

.. image:: npn_pair.png
   :width: 40%
