# sopra-ratio

sopra-ratio is the precision 1:6 bias current DAC and npn13G2 sensing core of a BJT temperature-to-digital
converter on IHP SG13G2. Seven PMOS unit sources of 0.4 uA (at 27 C, PTAT) are steered so that one unit feeds the
diode-connected npn13G2 pair on VBE1 and the other six feed the pair on VBE2. Dynamic element matching (DEM) moves the
single unit one place per DEM clock period, and the DEM clock runs at exactly 7k times the 32.768 kHz sample clock,
so every sample cycle holds exactly k whole rotations (k = 1 or 2, set by KSEL). Averaged over a sample cycle the
emitter-current ratio is 6 whatever the unit mismatch.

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
  KSEL   ──►│ SystemVerilog │ MUXEN   │ 21 drivers   │   │ 2 + 2 npn13G2    │ └──────────┘
  TEST_* ──►└───────────────┘────────►└──────────────┘   └──────────────────┘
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
| TEST_EN | input | high freezes the pointer and routes the selected unit to ATEST |
| TEST_SEL2..0 | input | unit code 0 to 6; code 7 selects no unit |
| ATEST | analog | test output, forced to 0.70 V by the tester |
| VBE1, VBE2 | analog | the sensing pair fed by one and by six units |

## 3 Results

The figures come from run S1, a whole `signoff run signoff/sopra_ratio.toml` on a fresh clone on 2026-12-20, and
all of them are from the schematic netlists (no block is drawn yet). Runs S2 and S3, the same on two later commits
of that day, gave every figure again to the printed digit. The worst figure over the corners and both
settings of KSEL is given, with where it occurred.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| ratio_typical | within 0.1% | -0.0038% | tt, k = 2 | schematic, S1 |
| ratio_corners | within 0.4% | -0.0182% | fast_hot, k = 1 | schematic, S1 |
| ratio_mismatch | sigma at most 0.05% | 0.0306% (30 samples) | slow_cold, k = 2 | schematic, S1 |
| function_typical | 0 errors | 0 | tt, k = 1 and 2 | schematic, S1 |
| function_corners | 0 errors | 0 | every corner, k = 1 and 2 | schematic, S1 |
| atest_match | within 1% | -0.026% | slow_cold | schematic, S1 |
| test_leakage | within 0.02% | 0.000025% | fast_hot | schematic, S1 |
| startup | at most 50 us | 12.6 us | slow_cold | schematic, S1 |
| bias_stability | at least 45 deg | 85.1 deg | slow_cold | schematic, S1 |
| supply_current | at most 8 uA | 5.99 uA | tt, k = 2 | schematic and gate activity, S1 |
| logic_reset | 0 unknown | 0 | Icarus | RTL, S1 |
| model_agreement | within 0.05% | not measured | | model not built |
| modulator_noise (stretch) | at most 1 dB | not measured | | model not built |
| logic_bench, flow rows | | not measured | | not built |

The project's own rows are listed below, from the same run.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| overlap_min | at least 1 ns | 2.36 ns | fast_hot, k = 1 |
| overlap_max | at most 5 ns | 3.48 ns | slow_cold, k = 2 |
| cycle_agreement | within 20 ppm | -0.37 ppm | fast_hot, k = 2 |
| leakage_null | within 20 ppm | 0 ppm | fast_hot |
| atest_code7 | within 1 nA | 0.12 nA | fast_hot |

The supply figure is the core's mean VDD current from the transistor-level transient (4.85 uA at k = 2), with the
sequencer in cosimulation, plus the sequencer's own current (1.14 uA at k = 2, 0.59 uA at k = 1). That part comes
from another simulation: the Yosys-mapped sg13g2_stdcell netlist runs in Icarus over the same two cycles, and
OpenSTA's report_power turns its activity into power with the typical Liberty. The transistor-level gate netlist
could not be used, because the kit's flip-flops stop ngspice at clock edges (see doc/failures.rst).

The headroom at slow_cold, from the operating point of the loop bench with all seven units on VBE2 (run S1), is
compared below with the budget of the plan.

| Item | Figure | Budget |
|---|---|---|
| unit source VSD | 206 mV | at least 150 mV |
| cascode switch VSD | 153 mV | at least 120 mV |
| NMOS tail VDS | 400 mV | fits under VBE1 |
| VBE2 (seven units) | 721 mV | about 734 mV |

One ratio run at tt takes 80 s of CPU time and 10,902 time points at k = 1, and 118 s and 15,517 time points at k = 2
(run S1, one ngspice thread). The whole of run S1, with 30 mismatch samples and the planted fault, took 19.5 minutes
on 8 cores.

The ratio rows bind on the extracted core, which is not drawn yet, so both are judged on the schematic only and the
core layout stands in `signoff/pending`. The ratio's spread over mismatch (0.031% sigma against 0.05%) has not been
broken down by a run yet. The likely cause is the unit sources at slow_cold, which sit only 50 mV above saturation,
so that mismatch between a unit's three switches moves its drain, and its current, from one position to the next
in a way that DEM does not cancel.

The rows still open, with their reasons and best figures, are listed in `signoff/pending`, which CI prints.

## 4 Set-up and use

Everything is built from source. On a fresh machine of this kind, these two commands do all set-up:

| Command | What it does |
|---|---|
| `make ratio` | builds the netlists, the cosimulation library and the gate netlist, then runs the ratio bench at typical |
| `make check` | builds everything and runs the project's own tests (logic bench in Icarus, synthesis, measurement scripts) |

CI runs `.ci/run`, which installs the system packages it needs, builds everything, runs `signoff run` whole on each
configuration in `signoff/`, prints `signoff/pending` and then runs `make check`.

The project needs the machine's `signoff` command, which judges every bench against the locked limits in
`signoff/sopra_ratio.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. It also needs ngspice 45 with d_cosim, xschem, Verilator, Icarus
Verilog, Yosys with read_slang, tclsh with tcltest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 5 Files

The source tree is organised as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: ptat_bias, startup, unit_array, steer_driver, npn_pair, test_mux |
| netlist/ | hand-written SPICE above the leaves: steer_bank, sopra_ratio (sopra_core and dem_logic) |
| rtl/ | DEM sequencer, its cosimulation top and build rules |
| bench/ | ngspice benches, their shared stimulus, the logic benches and the measurement scripts |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | own tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design review and design failures |
