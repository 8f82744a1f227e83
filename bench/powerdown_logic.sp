powerdown_logic bench: mapped sequencer's supply current in reset, clocks stopped
* ----------------------------------------------------------------------------
* powerdown_logic.sp
* Sequencer's kit cells in reset with the clocks stopped
* ----------------------------------------------------------------------------

* The gate netlist comes from 'make power-down'. The clocks stay low
* throughout, so that no flip-flop meets a clock edge.
.include $ROOT/build/logic/dem_sequencer_gates.spice

.param ksel    = 1
.param tedge   = 2n
.param tdrop   = 1u
.param tsettle = 2u
.param twindow = 2u
.param tstop   = {tdrop+tsettle+2*twindow}

* Supply, reset falling with EN at tdrop
VDD     vdd 0 {vdd}
VSSEQ   vdd vdd_sequencer 0
VRST    rst_source 0 PWL(0 {vdd} {tdrop} {vdd} {tdrop+tedge} 0)
RRST    rst_source rst_n 1k

* Inputs static, KSEL as in the core
VKSEL   ksel_source 0 {ksel*vdd}
RKSEL   ksel_source ksel 1k
VLOW    low_source 0 0
RDEMCLK low_source demclk 1k
RSCLK   low_source sclk 1k
RCHOP   low_source chop 1k
RTEST   low_source test_en 1k
RSEL0   low_source test_sel0 1k
RSEL1   low_source test_sel1 1k
RSEL2   low_source test_sel2 1k

XSEQ demclk sclk rst_n ksel chop test_en test_sel0 test_sel1 test_sel2 vdd_sequencer 0 dem_sequencer_gates

.csparam tdrop   = {tdrop}
.csparam tsettle = {tsettle}
.csparam twindow = {twindow}
.csparam tstop   = {tstop}

.save i(vsseq)

.control
tran 1n $&tstop 0 20n
rusage time tranpoints

* Supply current for bench/powerdown_logic.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12
let sequencer = i(vsseq)
wrdata powerdown_logic.dat sequencer
echo "0 $&tdrop $&tsettle $&twindow $&tstop" > powerdown_logic.timing
.endc
