* ----------------------------------------------------------------------------
* npn_pair_extracted.spice
* Extracted npn_pair imitated for the probe finder
* ----------------------------------------------------------------------------

* Devices renamed as extraction names parallel devices, wiring capacitance
* as Magic gives it

.subckt npn_pair VBE1 VBE2 VSS
X0 VBE1 VBE1 VSS VSS npn13g2 nx=1
X1 VSS VSS VSS VSS npn13g2 nx=1
X2 VBE2 VBE2 VSS VSS npn13g2 nx=1
X3 VBE1 VBE1
+ VSS VSS npn13g2 nx=1
X4 VSS VSS VSS VSS npn13g2 nx=1
X5 VBE2 VBE2 VSS VSS npn13g2 nx=1
Cw0 VBE1 VBE2 5.317e-17
Cw1 VBE1 VSS 5.5971e-15
Cw2 VBE2 VSS 5.46769e-15
.ends npn_pair
