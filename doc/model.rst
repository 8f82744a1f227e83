Real-number model
=================

The real-number model ``sopra_ratio_model`` (model/sopra_ratio_model.sv) stands for the core in logic and system
benches, where a transistor run would be too long. It runs the sequencer RTL itself, so its positions, chopping
phase and test routing are those of the logic. Each unit carries its own current through each switch, with the
output resistance seen through that switch, and each transition moves its own charge into the buses. Both VBE nodes
are held as a diode-connected pair with its node capacitance, so the charge that a node takes when its voltage moves
between positions is counted as the transistors count it. The model runs in Icarus (``iverilog -g2012``).

1 Operation
-----------

The sequencer's reset is EN alone, so BIAS_OK is taken as immediate and the units carry their current as soon as EN
is high. Between two changes of routing, each bus current is I(V) = I0 - V/R summed over the units on that bus, and
the node equation C dV/dt = I - Is exp(V/(n Vt)) is solved exactly for each step, because it is linear in exp(-V/(n
Vt)). The output resistance term is taken again at the voltage that the step reaches, because a node settles early
in a long step. A step ends at every rising DEMCLK edge and at every change of routing. At the transition into
position p, the charges ``transition_charge_vbe1[p]`` and ``transition_charge_vbe2[p]`` enter the nodes at once and
leave through the NPN pairs over the following steps. The 600 conversions of the modulator bench, with four model
runs each, took 23 s in Icarus with the parameters of run MC-2.

A position's ratio is the charge into the pair of the six units over the charge into the pair of the single unit in
one DEM period, from one rising DEMCLK edge to the next, so the charge of a transition is counted to the position
that it starts.

2 Chopping
----------

CHOP reaches the sequencer unchanged, and the sequencer sets the phase of whole sample cycles. In the chopped phase
the single unit feeds VBE2 through S6 and the other six feed VBE1 through S1. The model takes the phase from the
routing itself: the single unit is the one alone on S1 (straight) or alone on S6 (chopped), and reset and test
routing have none. The bus currents follow the switches that are on, so in the chopped phase the six units on VBE1
carry ``unit_current_vbe1`` with the output resistance through S1, taken at the six units' voltage. Each node keeps
its own saturation current and capacitance whichever role it has, so a mismatch of the pair changes sign in ΔVBE
with the phase.

A transition within the chopped phase moves ``chopped_transition_charge_vbe1[p]`` and
``chopped_transition_charge_vbe2[p]``. These come from the steering run repeated in the chopped phase
(model_steer.sp with ``chop = 1``), which only the modulator bench runs. The model bench judges the straight phase
alone and leaves them out of its parameter file, so that the chopped steering run adds no CPU time to it, and a
chopped transition then stops the model with an error. The edge that changes the phase moves no transition charge,
because no steering run holds it. The swing of both nodes by ΔVBE at that edge is left to the node equation. The
modulator bench finds the end of period samples of the first chopped cycle equal to those of the next one within
0.0001 µV (run MC-2).

Two inputs of the chopped phase are taken from the straight block runs, because the operating points exist only
in the straight phase. The unit currents and output resistances through each switch are extrapolated linearly to
the other bus voltage, 47 mV away. The leakage of each bus is kept from the straight phase, although its off
switches change. It is 1.75 pA on VBE1 and -0.50 pA on VBE2 at tt (run MC-1), below 5e-6 of a unit current.

3 Ports
-------

The ports follow the top cell, with real outputs in place of the analog pins, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - EN, SCLK, DEMCLK, KSEL, TEST_EN, TEST_SEL[2:0]
     - input
     - as on the top cell, with EN also the sequencer's reset
   * - CHOP
     - input
     - high selects the chopped phase from the next whole sample cycle, through the sequencer's synchroniser
   * - DEM_OK
     - output
     - the sequencer's own DEM_OK
   * - PHASE
     - output
     - the sequencer's own PHASE, the phase of the cycle that DEM_OK judges
   * - I_VBE1, I_VBE2
     - real, A
     - unit current delivered into each VBE node
   * - I_ATEST
     - real, A
     - current delivered through ATEST into the tester's 0.70 V
   * - VBE1, VBE2
     - real, V
     - node voltages

The model also offers, for other benches, the charges of the last whole DEM period, set at each rising DEMCLK edge
before the event ``period_done``: ``period_charge_vbe1`` and ``period_charge_vbe2`` (into the NPN pairs),
``period_bus_charge_vbe1`` and ``period_bus_charge_vbe2`` (from the units), ``period_load_vbe1`` and
``period_load_vbe2`` (taken by the nodes), ``period_unit`` (the single unit of that period) and ``period_chopped``
(its phase).

4 Parameters
------------

Every parameter is a plain ``real`` of the module, with a typical value until a bench sets it by hierarchical
assignment or loads a file of ``name value`` lines with ``+model_parameters=FILE``. A file must give every
parameter, except that the chopped transition charges may be left out as a whole. An unknown name, a garbled line
or part of the chopped charges ends the simulation. A parameter set during a run acts from the next change of
routing. The parameters and the block runs that give them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 8 58

   * - Parameter
     - Unit
     - Source
   * - unit_current_vbe1[0..6], unit_current_vbe2[0..6]
     - A
     - switch current at each position, brought to the reference voltage of its bus
   * - output_resistance_vbe1[0..6], output_resistance_vbe2[0..6]
     - Ω
     - change of the switch current with both buses 30 mV lower
   * - reference_voltage_vbe1, reference_voltage_vbe2
     - V
     - mean bus voltage over the seven positions
   * - leakage_vbe1, leakage_vbe2
     - A
     - bus current less the on switches' currents, mean over the positions
   * - unit_current_test[0..6]
     - A
     - test switch current into TBUS at 0.70 V
   * - transition_charge_vbe1[0..6], transition_charge_vbe2[0..6]
     - C
     - bus charge beyond the unit currents over each whole DEM period of the steering run
   * - chopped_transition_charge_vbe1[0..6], chopped_transition_charge_vbe2[0..6]
     - C
     - the same from the steering run in the chopped phase, modulator bench only
   * - ideality_vbe1, ideality_vbe2
     - 
     - one slope for both sides, the mean over the positions of ΔVBE over ln of the bus current ratio
   * - saturation_current_vbe1, saturation_current_vbe2
     - A
     - bus current over exp(V/(n Vt)) at the operating points
   * - node_capacitance_vbe1, node_capacitance_vbe2
     - F
     - imaginary part of each node's admittance at 10 MHz, with the 1 pF sampling load
   * - temperature
     - °C
     - the corner's

The slope is the secant between the working points of one unit and of six units, because in the chopped phase each
side works at the other side's current. The two sides of npn_pair are drawn alike, so one law through both points
holds on both sides in both phases, and the saturation currents of the two sides come out equal. Before chopping,
each side's slope came from a check pair at its own current, 1.0235 on VBE1 and 1.0246 on VBE2 at tt. Those laws
hold only in the straight phase. With them and the pair matched, the modulator testbench read the chopped ΔVBE
-216 µV to +537 µV away from the straight one from 2 °C to 83 °C (run MC-D). With the secant of 1.0239 on the
parameters of run MC-2 it reads 0.22 µV away at every temperature.

5 Model bench
-------------

The command bench ``model`` (bench/model.tcl) runs at each corner, with unit_array and npn_pair from their layout
and the other leaves from their schematics:

- model_units.sp: operating points of unit_array with steer_bank and the PTAT bias into the NPN pair at each
  position, again with both buses 30 mV lower, with all units on TBUS, and an AC run of the nodes;
- model_steer.sp: the same blocks with the sampling loads, driven from position 0 through two rotations, of which
  the second gives the transition charges;
- the model in Icarus with those parameters, over the same judged cycle as the core;
- model_core.sp: the whole core with the sequencer in d_cosim, judged over one sample cycle after a settling rotation
  that every transient bench discards.

Units 1, 4 and 5 are skewed by threshold offsets of +0.7 mV, -0.7 mV and +0.35 mV on both fingers in every run
(bench/model_skew.spice), so that the positions differ by about 2%. The bench judges k = 2, where the load term is
largest, in the straight phase with CHOP held low. Its figures are listed below. The chopped phase is not compared
with the transistors in this bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ratio_dev_pct
     - worst signed deviation of the model's ratio from the transistors' over the 14 DEM periods of the cycle, in %
   * - cycle_ratio_model_err_pct
     - the model's DEM-averaged ratio over the same cycle, the six units' charge over the single unit's, as its
       deviation from 6 in %
   * - cycle_ratio_core_err_pct
     - the same on the transistors
   * - load_term_pct, load_term_core_pct
     - largest share of a period's charge that a node takes, in the model and on the transistors
   * - transition_term_pct
     - largest share of a period's bus charge that a transition charge makes
   * - settled_term_pct
     - largest share of a bus's charge over the later half of a position of the steering run that lies beyond the
       model's unit currents, which is the error of those currents once the transition has settled
   * - switch_term_pct
     - largest difference of a unit's current through S1 and through S6

A transition's charge is what its bus takes beyond the unit currents over the whole DEM period of the steering run,
from 1 ns before its edge to 1 ns before the next one. A slow release of the old switch or a slow recovery of VCAS
is therefore counted wherever it ends. With the planted fault steer_pullup_long, whose old switch lets go 22 ns to
25 ns after the new one conducts, the model follows the transistors within 0.020% (run MW-3), and the fault is
caught by overlap_max, the row that its slow release breaks. An earlier model took the charge over the first 50 ns
only, and that fault then failed model_agreement through the charge that the model left out.

Over whole periods the straight phase's bus charges come from the steering run whatever the unit currents are,
because a unit current that is off leaves its error in the transition charge. The unit currents are therefore held
on their own. Over the later half of each period of the steering run, where the transition has settled, the bus
charge must match the model's unit currents at the mean bus voltages of that half, and the row
model_settled_residue holds settled_term_pct to 0.05%, the bound of model_agreement.

The rows model_ratio_typical (within 0.1% at tt) and model_ratio_corners (within 0.4% at every corner) hold the
model's own averaged ratio to the ratio's bounds. A circuit slip that the block runs see moves it together with the
transistors' ratio while model_agreement still holds, which is what the planted fault s1_switch_narrow shows. It
draws the S1 switches of unit_array 0.5 µm wide instead of 2 µm, in the schematic and the layout alike, so DRC and
LVS stay clean. Through its narrow S1 a unit delivers less current, and DEM can't average out an offset that every
unit shares. The fault rebuilds the layout (``make netlists layout``), and the copy's run extracts it afresh. The
row at tt alone costs one model run when the fault reruns it. S1 drawn shorter than S6 moves a unit's current
through S1 against S6 far less, too little to pass the row's 0.1% with margin (switch_match at tt on the schematic,
run SW-1: 406 ppm with S1 0.3 µm long and 572 ppm at 0.13 µm, against 6,038 ppm at 0.5 µm wide and 37 ppm as
drawn), so the narrow switch is planted instead.

6 Results
---------

The runs named in this document are listed below. Each ran one ngspice thread beside other benches on a shared
machine.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What was run
   * - MB-1
     - the model bench at every corner, before chopping, with the other benches idle
   * - MC-0
     - the model bench at tt before the changes of sections 1, 2 and 4, with CHOP held low
   * - MC-1
     - the model bench at tt with the 50 ns transition window
   * - MC-2
     - the modulator bench at tt with the 50 ns transition window
   * - MC-D
     - the modulator bench's block runs at tt with each side's own slope, outside signoff on the header and netlist
       of run MC-0, then the modulator testbench on their parameters
   * - MW-1
     - the model bench at tt, slow_cold and fast_hot with whole-period transition charges, one corner at a time
   * - MW-2
     - the modulator bench at tt with whole-period transition charges
   * - MW-3
     - steer_pullup_long.patch applied to a copy: the dem bench at tt, k = 2, and at fast_hot and 0 °C, k = 2, and
       the model bench at tt
   * - MW-4
     - s1_switch_narrow.patch through signoff's own fault check, on a copy of the configuration that lists it alone,
       and the model bench at tt on a patched copy
   * - SW-1
     - the switch_match bench of signoff/core.toml at tt on the schematic, with S1 at 0.3 µm and 0.13 µm long, at
       2 µm long and at 0.5 µm wide

The table below gives the figures of run MW-1 at k = 2 from ``signoff sim signoff/sopra_ratio.toml model --corner
CORNER``, with the CPU time of its three ngspice decks and of the whole command, which adds the extraction and
Icarus. Run MC-1 read 0.0053% for ratio_dev_pct at tt with the 50 ns window, and run G-3 of the whole CI read
-0.0068% at fast_hot, its worst corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ratio_dev_pct (limit ±0.05)
     - 0.0026
     - 0.0042
     - -0.0058
   * - ratio_dev_pct in run G-3, 50 ns window
     - 0.0042
     - 0.0063
     - -0.0068
   * - cycle_ratio_model_err_pct (limit ±0.1 at tt, ±0.4)
     - -0.0036
     - -0.0084
     - -0.0202
   * - cycle_ratio_core_err_pct
     - -0.0048
     - -0.0114
     - -0.0161
   * - load_term_pct
     - 0.045
     - 0.039
     - 0.038
   * - transition_term_pct
     - 0.044
     - 0.067
     - 0.027
   * - settled_term_pct (limit 0.05)
     - 0.0073
     - 0.0232
     - 0.0049
   * - position spread on the transistors, %
     - 2.01
     - 2.01
     - 1.75
   * - CPU time of the three decks, s
     - 178
     - 173
     - 185
   * - CPU time of the command, s
     - 182
     - 177
     - 189

Run MW-3, with steer_pullup_long planted, read an overlap of 24.4 ns for overlap_max at tt, k = 2, and 8.3 ns at
fast_hot and 0 °C, against the row's 5 ns, with 4 and 56 floats in function_errors. The model bench at tt read
0.020% for ratio_dev_pct, with the model's averaged ratio at +0.0092% and the transistors' at -0.0095%. Run MW-4, with s1_switch_narrow planted, read +1.104% for the
model's averaged ratio at tt against the row's 0.1%, and +1.114% on the transistors, while ratio_dev_pct stayed at
-0.015%. Its switch term rose to 0.59% and its transition term to 0.56%. In the
fault check the copy's build ran xschem and Magic on unit_array again, and its extracted netlist held the seven S1
switches at 0.5 µm.

Run MW-2, the modulator bench at tt, printed the same figures as run G-3 did with the 50 ns window to the last
digit: 9.79 mK of noise with matched units, 9.58 mK with 1% mismatch (-0.18 dB), 19.48 mK with DEM off and 59.69 mK
with the conventional DEM, and chopping moved the offset from -261.6 mK to -47.0 mK, although its transition charges
changed (transition_charge_vbe1[0] from -0.260 fC to -0.384 fC). Its three ngspice decks took 89 s of CPU time and
the command 111 s.

Run MC-0, the same bench before the change, read 0.00531%. Recomputed from its block runs and core, the secant alone
left ratio_dev_pct unchanged to the printed digit. Run MB-1 gave 0.0054% at tt with the units unskewed (``make
model-unskewed``) and 0.0025% at tt with k = 1 (``--at ksel=0``). These were not rerun on the present model.

7 Chopping in the modulator bench
---------------------------------

The modulator bench (bench/modulator.tcl) converts each temperature once more with the pair mismatched, as two half
conversions of 192 cycles at k = 1 with the units' 1% mismatch. CHOP moves at the falling SCLK edge in the third
sample cycle after the first sample edge. The bench judges the third cycle as the straight half and the first
chopped cycle that follows a chopped one as the chopped half, each only once DEM_OK and PHASE have vouched for it,
so the sequencer's own latency sets where the phase changes. In the chopped half the modulator reads ΔVBE as VBE1
less VBE2 and VBE as VBE2, and the two readings are averaged. Without chopping both halves are straight.

Each npn13G2 of the kit's statistical model draws its area from agauss(1, σ), with σ read from the kit's HBT
mismatch library (0.1). The bench counts the N devices on each side of npn_pair in the netlist that it simulates,
draws each side's saturation current once from a fixed seed with a sigma of σ/√N, and passes N and σ to the
testbench (+pair_devices, +area_sigma). The figures printed for the chopping and their values from run MC-2
(``signoff sim signoff/sopra_ratio.toml modulator --corner tt``, 126 s of CPU time with the chopped steering run)
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Meaning
     - MC-2
   * - pair_devices
     - npn13G2 on each side of npn_pair
     - 2
   * - pair_area_error1_pct, pair_area_error2_pct
     - drawn area error of each side
     - -2.566, -1.971
   * - pair_log_ratio
     - ln(Is1/Is2) of the draw
     - -0.0061
   * - chop_off_dvbe_shift_uv, chop_on_dvbe_shift_uv
     - ΔVBE moved by the pair mismatch, straight and mean of both halves
     - -169.74, 0.11
   * - chop_off_vbe_shift_uv, chop_on_vbe_shift_uv
     - VBE moved by the pair mismatch, the same way
     - 724.0, 639.1
   * - chop_off_offset_mk, chop_on_offset_mk
     - conversion offset against matched units and pair
     - -660.1, -136.6
   * - chop_off_noise_mk, chop_on_noise_mk
     - rms of the conversion error about its offset
     - 21.7, 23.8
   * - chop_first_cycle_uv
     - largest change of an end of period ΔVBE sample from the first chopped cycle to the next
     - 0.0000

The straight ΔVBE moves by n Vt ln(Is1/Is2), and the mean of the two halves keeps none of it. The chopped offset
that remains comes from the units' mismatch at k = 1 (offset_k1_mk, 26.2 mK) and from the mean area error of both
sides, which moves VBE alike in both halves (-2.27% here, so VBE is 0.64 mV higher). Chopping cannot remove the VBE
term, and the one-point trim of the converter does. The noise figure is the rms about the mean over 0 °C to 85 °C,
so it also holds the part of the error that changes with temperature, and that part dominates both chopping figures
in this draw. With the pair matched (``+area_error1=0 +area_error2=0`` on the parameters of run MC-2) the testbench
reads 9.66 mK with chopping against 10.08 mK without.

The mean of two readings is not the reading of the mean ΔVBE, because the modulator's ratio αΔVBE/(VBE + αΔVBE) is
curved in ΔVBE. The chopped offset therefore keeps a term in the square of ln(Is1/Is2), -39 mK at ln(Is1/Is2) = 0.04
with the model's typical parameters (tests/modulator.test). At the kit's sigma of 0.1 for ln(Is1/Is2) with two
devices a side this is about -0.24 K, scaled as the square by hand. The draw of run MC-2 is small (-0.061 sigma) and
leaves 1 mK of it.
