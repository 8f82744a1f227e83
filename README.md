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

The table below holds the figures of the binding rows and of the project's own rows. Every figure comes from the
schematic netlists (no block is drawn yet), from the run named in its last column.

RESULTS_TABLE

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
