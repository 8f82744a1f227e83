# ----------------------------------------------------------------------------
# Makefile
# Netlists, cosimulation library and checks of sopra-ratio
# ----------------------------------------------------------------------------

SHELL    := bash
LEAVES   := ptat_bias startup unit_array steer_driver npn_pair test_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/sopra_ratio.toml

.PHONY: all netlists cosim gates flow ratio check clean layout layout-pictures screen-yield

all: netlists cosim gates layout

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

include rtl/rtl.mk

# Stock OpenROAD flow on the sequencer, results and figures in build/flow
flow:
	tclsh flow/logic_flow.tcl build/flow

# ----------------------------------------------------------------------------
# Figures and checks
# ----------------------------------------------------------------------------

ratio: all
	signoff sim $(CONFIG) ratio --corner tt --samples 0

check: all check-logic
	tclsh tests/run.tcl

# The model's own Icarus build and its windows with typical parameters, and
# the model bench at typical with the units left unskewed (outside CI)
.PHONY: model model-unskewed

model: build/model/model_tb.vvp
	vvp -n build/model/model_tb.vvp

build/model/model_tb.vvp: model/model_tb.sv model/sopra_ratio_model.sv rtl/dem_sequencer.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

model-unskewed: all
	signoff sim $(CONFIG) model --corner tt --at skew=0 --out build/model/unskewed

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

DRAWN := unit_array npn_pair
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# GDS and each device's centre as drawn, in build/layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds build/layout/%.centres: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds build/layout/$*.centres
	$(MAGIC) $< >build/layout/$*.log 2>&1 </dev/null
	@test -s build/layout/$*.gds -a -s build/layout/$*.centres || { tail -20 build/layout/$*.log; exit 1; }

# Generates the committed pictures of the drawn cells, doc/CELL.png
layout-pictures: layout
	$(PYTHON_EXE) layout/picture.py $(DRAWN:%=build/layout/%.gds)

# ----------------------------------------------------------------------------
# Production screen yield (outside CI)
# ----------------------------------------------------------------------------

# 30 fixed-seed mismatch samples of the atest bench at slow_cold, each fed
# to the screen procedure.
SCREEN_SAMPLES := 30
STUDY_JOBS     ?= 3
comma          := ,
space          := $(subst ,, )

screen-yield: all
	@mkdir -p build/screen
	signoff sim corners/screen.toml atest --corner slow_cold --samples $(SCREEN_SAMPLES) -j $(STUDY_JOBS) --out build/screen/sim
	tclsh tester/screen_yield.tcl build/screen/sim $(SCREEN_SAMPLES) build/screen/yield.log

# ----------------------------------------------------------------------------
# Corner studies
# ----------------------------------------------------------------------------

CROSSED := slow_hot_low,slow_hot_high,fast_cold_high,fast_cold_low,slow_cold_crossed,fast_cold_crossed

.PHONY: sensitivity crossed

# DC shares by device group at slow_cold, then the transient ratio without
# offsets, with every S1 switch at +5 mV and with one MHOLDN at +21 mV
sensitivity: all
	@mkdir -p build/corners
	set -o pipefail; { \
	    signoff sim corners/sensitivity.toml sensitivity --corner slow_cold --schematic --samples 0 \
	        --out build/corners/sensitivity; \
	    shares=$$?; \
	    signoff sim corners/sensitivity.toml ratio_offset --corner slow_cold --schematic --samples 0 \
	        --at ksel=1 --at s1_offset=0,0.005 -j $(STUDY_JOBS) --out build/corners/ratio_offset; \
	    switches=$$?; \
	    signoff sim corners/sensitivity.toml ratio_offset --corner slow_cold --schematic --samples 0 \
	        --at ksel=1 --at hold_offset=0.021 --out build/corners/ratio_offset_hold; \
	    test $$? -eq 0 -a $$shares -eq 0 -a $$switches -eq 0; \
	} 2>&1 | tee build/corners/sensitivity.log

crossed: all
	@mkdir -p build/corners
	set -o pipefail; { \
	    signoff sim corners/crossed.toml loop --corner $(CROSSED) --out build/corners/crossed_loop; \
	    loop=$$?; \
	    signoff sim corners/crossed.toml startup ratio dem atest --corner $(CROSSED) --samples 0 \
	        --at ksel=1 -j $(STUDY_JOBS) --out build/corners/crossed; \
	    test $$? -eq 0 -a $$loop -eq 0; \
	} 2>&1 | tee build/corners/crossed.log

# Pair sizing for chopping: 30 fixed-seed mismatch samples of 2 to 10
# devices a side at slow_cold, then of the drawn npn_pair at slow_cold and tt
PAIR_SIZES := 2,4,6,8,10

.PHONY: pair-sizing

pair-sizing: netlists
	@mkdir -p build/corners
	set -o pipefail; { \
	    signoff sim corners/pair.toml pair_sizing --corner slow_cold --samples 30 --at devices=$(PAIR_SIZES) \
	        -j $(STUDY_JOBS) --out build/corners/pair_sizes; \
	    sizes=$$?; \
	    signoff sim corners/pair.toml pair_sizing --corner slow_cold,tt --samples 30 \
	        -j $(STUDY_JOBS) --out build/corners/pair_leaf; \
	    test $$? -eq 0 -a $$sizes -eq 0; \
	} 2>&1 | tee build/corners/pair_sizing.log

# Averaged ratio over temperature at both supply ends and 1.2 V, typical
# process, k = 2, for the datasheet's ratio plot
SWEEP := $(foreach v,1v08 1v2 1v32,$(foreach t,0 27 55 85,tt_$(v)_$(t)c))

.PHONY: ratio-sweep

ratio-sweep: all
	@mkdir -p build/corners
	set -o pipefail; signoff sim corners/sweep.toml ratio --corner $(subst $(space),$(comma),$(SWEEP)) \
	    --samples 0 --at ksel=1 -j $(STUDY_JOBS) --out build/corners/sweep 2>&1 | tee build/corners/sweep.log

# Drawn wiring of the pair against ideal wiring at slow_cold and fast_hot,
# for the drawing before the feed and sense split, for the redraw with its
# emitter return in pieces, and for the pair as drawn
.PHONY: wiring-study

wiring-study: netlists layout
	@mkdir -p build/wiring
	set -o pipefail; tclsh corners/wiring_study.tcl build/wiring 2>&1 | tee build/wiring/study.log

# Drawn unit array's wiring: source, track and bus drops and the unit
# current spread from them at tt, slow_cold and fast_hot
.PHONY: unit-paths

unit-paths: netlists layout
	@mkdir -p build/wiring build/corners
	set -o pipefail; { \
	    $(PYTHON_EXE) corners/unit_paths.py build/layout/unit_array.gds build/wiring && \
	    $(PYTHON_EXE) layout/wiring.py build/layout/unit_array.gds unit_array build/wiring/unit_array.nodes \
	        build/wiring/unit_array_wiring.spice && \
	    signoff sim corners/unit_paths.toml unit_paths --corner tt,slow_cold,fast_hot --samples 0 \
	        --out build/corners/unit_paths; \
	} 2>&1 | tee build/corners/unit_paths.log

# Null check of the sampled DVBE: the nominal ratio run at slow_cold, k = 2,
# at the bench's tolerance and at reltol 1e-6 with a 5 ns step
.PHONY: dvbe-null

dvbe-null: all
	@mkdir -p build/corners
	set -o pipefail; { \
	    signoff sim $(CONFIG) ratio --corner slow_cold --samples 0 --at ksel=1 --out build/corners/dvbe_null/bench && \
	    signoff sim $(CONFIG) ratio --corner slow_cold --samples 0 --at ksel=1 --at tight=1 --out build/corners/dvbe_null/tight && \
	    tclsh corners/dvbe_null.tcl build/corners/dvbe_null/bench build/corners/dvbe_null/tight; \
	} 2>&1 | tee build/corners/dvbe_null.log

# ----------------------------------------------------------------------------
# Datasheet plots (outside CI)
# ----------------------------------------------------------------------------

# Generates the committed datasheet curves doc/*.png: start-up and loop gain
# at slow_cold, model and modulator at tt, all run here, and the ratio from
# the recorded sweep of 'make ratio-sweep'.
.PHONY: datasheet-plots

datasheet-plots: all
	@test -s build/corners/sweep.log || { echo "run 'make ratio-sweep' first"; exit 1; }
	@mkdir -p build/plots
	cp build/corners/sweep.log build/plots/sweep.log
	signoff sim signoff/sopra_ratio.toml startup --corner slow_cold --out build/plots/startup
	signoff sim signoff/sopra_ratio.toml loop --corner slow_cold --out build/plots/loop
	signoff sim signoff/sopra_ratio.toml model --corner tt --out build/plots/model
	signoff sim signoff/sopra_ratio.toml modulator --corner tt --out build/plots/modulator
	tclsh doc/plot.tcl build/plots doc

# ----------------------------------------------------------------------------
# Sign-off cost (outside CI)
# ----------------------------------------------------------------------------

# Where the time points of a ratio and a dem run at slow_cold, k = 2, fall
.PHONY: step-study cost-table null-compare

step-study: all
	@mkdir -p build/corners
	set -o pipefail; { \
	    signoff sim $(CONFIG) ratio dem --corner slow_cold --samples 0 --at ksel=1 -j 2 --out build/corners/steps && \
	    for bench in ratio dem; do \
	        echo "---- $$bench"; \
	        tclsh corners/step_study.tcl build/corners/steps/spec/$$bench/slow_cold_ksel_1/$$bench.dat 2 || exit 1; \
	    done; \
	} 2>&1 | tee build/corners/step_study.log

# Runs, time points and analysis time per bench of a whole CI run
SIGNOFF_RUN ?= build/signoff

cost-table:
	tclsh corners/cost_table.tcl $(SIGNOFF_RUN)

# Every figure of two whole CI runs compared against its floor, given the
# build/signoff folders of the reference and of the change
null-compare:
	@test -n "$(REFERENCE)" -a -n "$(CHANGE)" || { echo "usage: make null-compare REFERENCE=DIR CHANGE=DIR"; exit 2; }
	@mkdir -p build/corners
	tclsh corners/null_compare.tcl $(REFERENCE) $(CHANGE) build/corners/null_compare.log

# ----------------------------------------------------------------------------
# Power-down and wake-up (outside CI)
# ----------------------------------------------------------------------------

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
POWER_JOBS    ?= 2

.PHONY: power-down wakeup-sweep

build/logic/dem_sequencer_gates.spice: build/logic/dem_sequencer_gates.v bench/measure/gates_spice.tcl
	tclsh bench/measure/gates_spice.tcl $< $(STDCELL_SPICE) $@

# Supply current with EN low at three corners, clocks stopped and running,
# by block, and the sequencer's share from its kit cells and its Liberty. The
# Liberty bench has no corner of its own and runs once, under tt's name.
power-down: all build/logic/dem_sequencer_gates.spice
	@mkdir -p build/corners
	rm -rf build/corners/power_down
	set -o pipefail; { \
	    signoff sim corners/powerdown.toml powerdown --corner tt,slow_cold,fast_hot --samples 0 \
	        --at clocks=0,1 -j $(POWER_JOBS) --out build/corners/power_down/core; \
	    core=$$?; \
	    signoff sim corners/powerdown.toml powerdown_logic --corner tt,slow_cold,fast_hot --samples 0 \
	        -j $(POWER_JOBS) --out build/corners/power_down/logic; \
	    logic=$$?; \
	    signoff sim corners/powerdown.toml powerdown_liberty --corner tt --out build/corners/power_down/liberty; \
	    liberty=$$?; \
	    test $$core -eq 0 -a $$logic -eq 0 -a $$liberty -eq 0 && \
	        tclsh corners/power_down.tcl build/corners/power_down; \
	} 2>&1 | tee build/corners/power_down.log

# Wake-up at slow_cold with EN rising at eight phases over one DEM period,
# across the advance at which the sequencer first finds a whole DEM period at
# position 0 before a sample edge. Where it does not, the first whole
# cycle comes one sample cycle later, so each run holds two cycles more
# than the bench.
# The table is written even when a run misses the wake-up rows.
WAKEUP_ADVANCES := 2.5625,2.6875,2.8125,2.9375,3.0625,3.1875,3.3125,3.4375
WAKEUP_KSEL     ?= 0,1

wakeup-sweep: all
	@mkdir -p build/corners
	rm -rf build/corners/wakeup_sweep
	set -o pipefail; { \
	    signoff sim $(CONFIG) wakeup --corner slow_cold --samples 0 --at ksel=$(WAKEUP_KSEL) \
	        --at wake_advance=$(WAKEUP_ADVANCES) --at cycles=5 -j $(POWER_JOBS) --out build/corners/wakeup_sweep; \
	    runs=$$?; \
	    tclsh corners/wakeup_sweep.tcl build/corners/wakeup_sweep && test $$runs -eq 0; \
	} 2>&1 | tee build/corners/wakeup_sweep.log

# Sampling load (outside CI)
# ----------------------------------------------------------------------------

# Both samplers at both k, tt, slow_cold and fast_hot, over capacitors that
# bracket 1 uV, and the largest capacitor of each for that error. The four
# sweeps run side by side, SAMPLER_JOBS runs each.
SAMPLER_DVBE_K1_CS := 1,2,4,8
SAMPLER_DVBE_K2_CS := 1,2,4
SAMPLER_VBE_K1_CS  := 0.5,1,2
SAMPLER_VBE_K2_CS  := 0.25,0.5,1
SAMPLER_JOBS       ?= 2
SAMPLER_SIM        := signoff sim corners/sampler.toml sampler --corner tt,slow_cold,fast_hot --samples 0 -j $(SAMPLER_JOBS)

.PHONY: sampler-study

sampler-study: all
	@mkdir -p build/corners/sampler
	$(SAMPLER_SIM) --at ksel=0 --at vbe_sampler=0 --at cs_pf=$(SAMPLER_DVBE_K1_CS) --out build/corners/sampler/dvbe_k1 & \
	$(SAMPLER_SIM) --at ksel=1 --at vbe_sampler=0 --at cs_pf=$(SAMPLER_DVBE_K2_CS) --out build/corners/sampler/dvbe_k2 & \
	$(SAMPLER_SIM) --at ksel=0 --at vbe_sampler=1 --at cs_pf=$(SAMPLER_VBE_K1_CS) --out build/corners/sampler/vbe_k1 & \
	$(SAMPLER_SIM) --at ksel=1 --at vbe_sampler=1 --at cs_pf=$(SAMPLER_VBE_K2_CS) --out build/corners/sampler/vbe_k2 & \
	wait; \
	tclsh corners/sampler_study.tcl build/corners/sampler_study.log build/corners/sampler/dvbe_k1 \
	    build/corners/sampler/dvbe_k2 build/corners/sampler/vbe_k1 build/corners/sampler/vbe_k2
