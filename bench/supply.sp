supply bench: VDD current with test mode off, logic added from its gate netlist
* ----------------------------------------------------------------------------
* supply.sp
* Mean supply current over two judged sample cycles
* ----------------------------------------------------------------------------

* The kit's flip-flops stop ngspice with 'timestep too small' at clock edges,
* so the sequencer runs here in cosimulation and draws no VDD current. Its
* own current comes from the post script: the mapped gate netlist simulated
* in Icarus over the same two cycles, and its Liberty power in OpenSTA.

.include ../netlist/sopra_ratio.spice
.include stimulus.spice

* Enabled from the operating point on
VEN     en_source 0 {vdd}
REN     en_source en 1k

* Test pins idle, ATEST open
VTEST   test_source 0 0
RTEST   test_source test_en 1k
RSEL2   test_source test_sel2 1k
RSEL1   test_source test_sel1 1k
RSEL0   test_source test_sel0 1k

* Modulator sampling load, 1.00 pF each
XCVBE1  vbe1 0 cap_cmim w=25.8u l=25.8u
XCVBE2  vbe2 0 cap_cmim w=25.8u l=25.8u

XDUT vdd 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest vbe1 vbe2 dem_ok phase sopra_ratio

.csparam tjudge = {tjudge}
.csparam tsample = {tsample}
.csparam tstop = {tstop}
.csparam ksel = {ksel}

.save i(vdd)

.control
tran 1n $&tstop 0 20n
rusage time tranpoints
let t1 = tjudge
let t3 = tjudge + 2*tsample
let idd = -i(vdd)
meas tran idd_mean avg idd from=$&t1 to=$&t3
let idd_core_ua = 1e6*idd_mean
print idd_core_ua
echo "$&idd_core_ua $&ksel" > supply.core
.endc
