Real-number model
=================

The real-number model ``sopra_ratio_model`` (model/sopra_ratio_model.sv) stands for the core in logic and system
benches, where a transistor run would be too long. It runs the sequencer RTL itself, so its positions and test
routing are those of the logic. Each unit carries its own current through each switch, with the output resistance
seen through that switch, and each transition moves its own charge into the buses. Both VBE nodes are held as a
diode-connected pair with its node capacitance, so the charge that a node takes when its voltage moves between
positions is counted as the transistors count it. The model runs in Icarus (``iverilog -g2012``).

1 Operation
-----------

The sequencer's reset is EN alone, so BIAS_OK is taken as immediate and the units carry their current as soon as EN
is high. Between two changes of routing, each bus current is I(V) = I0 - V/R summed over the units on that bus, and
the node equation C dV/dt = I - Is exp(V/(n Vt)) is solved exactly for each step, because it is linear in exp(-V/(n
Vt)). A step ends at every rising DEMCLK edge and at every change of routing. At the transition into position p,
the charges ``transition_charge_vbe1[p]`` and ``transition_charge_vbe2[p]`` enter the nodes at once and leave through
the NPN pairs over the following steps. A run of the whole model over 10 conversions of 192 sample cycles at k = 2
took 2.3 s in Icarus.

A position's ratio is the charge into the VBE2 pair over the charge into the VBE1 pair in one DEM period, from one
rising DEMCLK edge to the next, so the charge of a transition is counted to the position that it starts.

2 Ports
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
   * - DEM_OK
     - output
     - the sequencer's own DEM_OK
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
``period_load_vbe2`` (taken by the nodes) and ``period_unit`` (the single unit of that period).

3 Parameters
------------

Every parameter is a plain ``real`` of the module, with a typical value until a bench sets it by hierarchical
assignment or loads a file of ``name value`` lines with ``+model_parameters=FILE``. A file must give every
parameter, and an unknown name or a garbled line ends the simulation. A parameter set during a run acts from the
next change of routing. The parameters and the block runs of the model bench that give them are listed below.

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
     - bus charge beyond the unit currents over the first 50 ns of each position of the steering run
   * - saturation_current_vbe1, saturation_current_vbe2
     - A
     - bus current over exp(V/(n Vt)) at the operating points
   * - ideality_vbe1, ideality_vbe2
     - 
     - slope of a check pair between 0.98 and 1.02 of 0.4 µA (of 2.4 µA on the VBE2 side)
   * - node_capacitance_vbe1, node_capacitance_vbe2
     - F
     - imaginary part of each node's admittance at 10 MHz, with the 1 pF sampling load
   * - temperature
     - °C
     - the corner's

4 Model bench
-------------

The command bench ``model`` (bench/model.tcl) runs at each corner, with unit_array and npn_pair from their layout
and the other leaves from their schematics:

- model_units.sp: operating points of unit_array with steer_bank and the PTAT bias into the NPN pair at each
  position, again with both buses 30 mV lower, with all units on TBUS, and an AC run of the nodes;
- model_steer.sp: the same blocks with the sampling loads, driven from position 0 through two rotations, of which
  the second gives the transition charges;
- the model in Icarus with those parameters, over the same judged cycle as the core;
- model_core.sp: the whole core with the sequencer in d_cosim, judged over one sample cycle after the first settling cycle
  that every transient bench discards.

Units 1, 4 and 5 are skewed by threshold offsets of +0.7 mV, -0.7 mV and +0.35 mV on both fingers in every run
(bench/model_skew.spice), so that the positions differ by about 2%. The bench judges k = 2, where the load term is
largest, and prints ``ratio_dev_pct``, the worst signed deviation of the model's ratio from the transistors' over the
14 DEM periods of the cycle, in %. ``load_term_pct`` is the largest share of a period's charge that a node takes in
the model (``load_term_core_pct`` on the transistors), ``transition_term_pct`` the largest share that a transition
charge makes, and ``untracked_term_pct`` the largest share that the steering run puts after the 50 ns window and
the unit currents leave out.

The transition window is 50 ns, ten times the longest overlap that the function rows allow. After it, the steering
run's bus charges differ from the unit currents mainly by a slow recovery of VCAS, which is nearly common to all
units. Taking the whole period as the window instead changed ratio_dev_pct by 0.0013% to 0.0021% at the three
corners, in the bench's first runs. A transition that goes on beyond the window is missing from the model, which is
what the planted fault steer_pullup_long.patch shows.

5 Results
---------

The table below gives the figures of the model bench at each corner, from ``signoff sim signoff/sopra_ratio.toml
model --corner CORNER`` at k = 2 (run MB-1, with the other benches idle), with the CPU time of the whole command
including the extraction. Run S7, the whole CI run, gave the same ratio_dev_pct, load and transition terms to the
printed digit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ratio_dev_pct (limit ±0.05)
     - 0.0053
     - 0.0075
     - -0.0039
   * - load_term_pct
     - 0.042
     - 0.037
     - 0.036
   * - transition_term_pct
     - 0.029
     - 0.027
     - 0.025
   * - untracked_term_pct
     - 0.020
     - 0.043
     - 0.008
   * - position spread on the transistors, %
     - 2.02
     - 2.01
     - 1.75
   * - CPU time, s
     - 143
     - 133
     - 145

The same bench gives 0.0054% at tt with the units unskewed (``make model-unskewed``), and 0.0025% at tt with
k = 1 (``--at ksel=0``), both in run MB-1. With the planted fault steer_pullup_long.patch it gives 0.094% at tt,
0.087% at slow_cold and 0.073% at fast_hot (run S7).
