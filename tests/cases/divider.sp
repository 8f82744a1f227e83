divider deck: a known answer for the deck runner
* ----------------------------------------------------------------------------
* divider.sp
* Half of VDD through two equal resistors
* ----------------------------------------------------------------------------

.include divider_load.spice

VDD     vdd 0 {vdd}
R1      vdd out 10k
XLOAD   out 0 divider_load

.control
op
let out_v = v(out)
let ratio_pct = 100*v(out)/v(vdd)
print out_v ratio_pct
.endc

.end
