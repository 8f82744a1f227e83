# ----------------------------------------------------------------------------
# Makefile
# Netlists, cosimulation library and checks of sopra-ratio
# ----------------------------------------------------------------------------

SHELL    := bash
LEAVES   := ptat_bias startup unit_array steer_driver npn_pair test_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/sopra_ratio.toml

.PHONY: all netlists cosim gates ratio check clean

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
# Corner studies
# ----------------------------------------------------------------------------

CROSSED := slow_hot_low,slow_hot_high,fast_cold_high,fast_cold_low,slow_cold_crossed,fast_cold_crossed

.PHONY: sensitivity crossed

sensitivity: all
	signoff sim corners/sensitivity.toml sensitivity --corner slow_cold --schematic --samples 0 \
	    --out build/corners/sensitivity
	signoff sim corners/sensitivity.toml ratio_offset --corner slow_cold --schematic --samples 0 \
	    --at ksel=1 --at s1_offset=0,0.005 -j 2 --out build/corners/ratio_offset
	signoff sim corners/sensitivity.toml ratio_offset --corner slow_cold --schematic --samples 0 \
	    --at ksel=1 --at hold_offset=0.021 --out build/corners/ratio_offset_hold

crossed: all
	@mkdir -p build/corners
	set -o pipefail; { \
	    signoff sim corners/crossed.toml loop --corner $(CROSSED) --out build/corners/crossed_loop; \
	    loop=$$?; \
	    signoff sim corners/crossed.toml startup ratio dem atest --corner $(CROSSED) --samples 0 \
	        --at ksel=1 -j 3 --out build/corners/crossed; \
	    test $$? -eq 0 -a $$loop -eq 0; \
	} 2>&1 | tee build/corners/crossed.log
