# ----------------------------------------------------------------------------
# rtl.mk
# Sequencer cosimulation library, logic test and synthesis
# ----------------------------------------------------------------------------

SEQUENCER_SOURCES := rtl/dem_cosim.v rtl/dem_sequencer.sv
COSIM_LIBRARY     := build/cosim/dem_cosim.so
LOGIC_BENCH       := tests/logic/dem_sequencer_tb.sv

.PHONY: cosim check-logic check-synthesis gates logic-reset logic-tb

# ----------------------------------------------------------------------------
# Cosimulation library
# ----------------------------------------------------------------------------

# vlnggen names the library after its first .v argument and works in the
# current folder, so it runs inside build/cosim with the wrapper first. Its
# script ends without an error status when Verilator fails, so the library
# is removed first and tested for afterwards.
cosim: $(COSIM_LIBRARY)

$(COSIM_LIBRARY): $(SEQUENCER_SOURCES)
	@mkdir -p build/cosim
	rm -rf $@ build/cosim/dem_cosim_obj_dir
	cd build/cosim && ngspice vlnggen $(SEQUENCER_SOURCES:%=../../%) >vlnggen.log 2>&1
	@test -s $@ || { cat build/cosim/vlnggen.log; exit 1; }

# ----------------------------------------------------------------------------
# Logic test and synthesis
# ----------------------------------------------------------------------------

check-logic: build/logic/dem_sequencer_tb.vvp check-synthesis
	vvp -n build/logic/dem_sequencer_tb.vvp >build/logic/dem_sequencer_tb.log; \
		status=$$?; cat build/logic/dem_sequencer_tb.log; test $$status -eq 0
	@grep -q '^[0-9]* passed, 0 failed$$' build/logic/dem_sequencer_tb.log

build/logic/dem_sequencer_tb.vvp: rtl/dem_sequencer.sv $(LOGIC_BENCH)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(LOGIC_BENCH) rtl/dem_sequencer.sv

check-synthesis:
	@mkdir -p build/logic
	yosys -p "read_slang rtl/dem_sequencer.sv; synth -top dem_sequencer; stat" >build/logic/synthesis.log 2>&1 \
		|| { tail -20 build/logic/synthesis.log; exit 1; }
	@awk '/Printing statistics/ { count = 0 } /\$$_(S)?DFF/ { count += $$1 } END { print "dem_sequencer flip-flops: " count; exit (count == 0) }' build/logic/synthesis.log

# ----------------------------------------------------------------------------
# Gate netlist for the supply figure
# ----------------------------------------------------------------------------

TYPICAL_LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

gates: build/logic/dem_sequencer_gates.v

build/logic/dem_sequencer_gates.v: rtl/dem_sequencer.sv
	@mkdir -p build/logic
	yosys -p "read_slang rtl/dem_sequencer.sv; synth -top dem_sequencer -flatten; \
		dfflibmap -liberty $(TYPICAL_LIBERTY); abc -liberty $(TYPICAL_LIBERTY); \
		hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; splitnets -ports; opt_clean; \
		stat -liberty $(TYPICAL_LIBERTY); write_verilog -noattr -noexpr $@" >build/logic/gates.log 2>&1 \
		|| { tail -20 build/logic/gates.log; exit 1; }

# ----------------------------------------------------------------------------
# Reset test in Icarus, printed as figures
# ----------------------------------------------------------------------------

logic-reset: build/logic/logic_reset_tb.vvp
	@vvp -n build/logic/logic_reset_tb.vvp | grep ' = '

build/logic/logic_reset_tb.vvp: rtl/dem_sequencer.sv svbench/logic_reset_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o $@ svbench/logic_reset_tb.sv rtl/dem_sequencer.sv

# ----------------------------------------------------------------------------
# Self-checking bench, printed as figures
# ----------------------------------------------------------------------------

# The bench prints its figures at its end. A run that stops before them, or
# ends with an error status, is given one failure more.
logic-tb: build/logic/logic_tb.vvp
	@vvp -n build/logic/logic_tb.vvp >build/logic/logic_tb.log 2>&1; status=$$?; \
		grep -v ' = ' build/logic/logic_tb.log | grep -v 'finish called' >&2; \
		grep ' = ' build/logic/logic_tb.log | grep -v '^failures = '; \
		failures=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' build/logic/logic_tb.log); \
		if [ $$status -ne 0 ] || [ -z "$$failures" ]; then echo "failures = $$(( $${failures:-0} + 1 ))"; exit 1; fi; \
		echo "failures = $$failures"

build/logic/logic_tb.vvp: rtl/dem_sequencer.sv svbench/logic_tb.sv model/sopra_ratio_model.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o $@ svbench/logic_tb.sv model/sopra_ratio_model.sv rtl/dem_sequencer.sv
