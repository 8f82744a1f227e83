# ----------------------------------------------------------------------------
# Makefile
# Netlists, cosimulation library and checks of sopra-ratio
# ----------------------------------------------------------------------------

SHELL    := bash
LEAVES   := ptat_bias startup unit_array steer_driver npn_pair test_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/sopra_ratio.toml

.PHONY: all netlists cosim gates ratio check clean screen-yield

all: netlists cosim gates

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

# ----------------------------------------------------------------------------
# Figures and checks
# ----------------------------------------------------------------------------

ratio: all
	signoff sim $(CONFIG) ratio --corner tt --samples 0

check: all check-logic
	tclsh tests/run.tcl

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Production screen yield (outside CI)
# ----------------------------------------------------------------------------

# 30 fixed-seed mismatch samples of the atest bench at slow_cold, two at a
# time, each fed to the screen procedure.
SCREEN_SAMPLES := 30

screen-yield: all
	@mkdir -p build/screen
	signoff sim corners/screen.toml atest --corner slow_cold --samples $(SCREEN_SAMPLES) -j 2 --out build/screen/sim
	tclsh tester/screen_yield.tcl build/screen/sim $(SCREEN_SAMPLES) build/screen/yield.log
