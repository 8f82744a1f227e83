reference deck: fixed transient of kit devices for the cost quotient
* ----------------------------------------------------------------------------
* reference.sp
* Fixed CPU yardstick of kit MOS and npn13G2
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ

.param vdd = 1.2

VDD     vdd 0 {vdd}
VCLK    clk 0 pulse(0 {vdd} 1u 2n 2n 2u 4.36u)

* Mirror into a diode-connected npn13G2
XPREF   pb pb vdd vdd sg13_lv_pmos w=2u l=8u ng=1
RREF    pb 0 1meg
XPOUT   drain pb vdd vdd sg13_lv_pmos w=2u l=8u ng=1
XCAS    e1 clkb drain vdd sg13_lv_pmos w=1u l=0.5u ng=1
XQ1     0 0 e1 0 npn13G2 Nx=1
CE1     e1 0 1p

* Clock inverter driving the cascode gate
XINVP   clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINVN   clkb clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.control
set num_threads=1
option method=gear reltol=1e-4
tran 2n 1m 0 10n
rusage time tranpoints
.endc

.end
