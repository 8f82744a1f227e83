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
X6 VBE1 VBE1 VSS VSS npn13g2 nx=1
X7 VBE2 VBE2 VSS VSS npn13g2 nx=1
X8 VBE1 VBE1 VSS VSS npn13g2 nx=1
X9 VBE2 VBE2 VSS VSS npn13g2 nx=1
X10 VBE1 VBE1 VSS VSS npn13g2 nx=1
X11 VBE2 VBE2 VSS VSS npn13g2 nx=1
X12 VBE1 VBE1 VSS VSS npn13g2 nx=1
X13 VBE2 VBE2 VSS VSS npn13g2 nx=1
X14 VBE1 VBE1 VSS VSS npn13g2 nx=1
X15 VBE2 VBE2 VSS VSS npn13g2 nx=1
X16 VBE1 VBE1 VSS VSS npn13g2 nx=1
X17 VBE2 VBE2 VSS VSS npn13g2 nx=1
X18 VBE1 VBE1 VSS VSS npn13g2 nx=1
X19 VBE2 VBE2 VSS VSS npn13g2 nx=1
X20 VBE1 VBE1 VSS VSS npn13g2 nx=1
X21 VBE2 VBE2 VSS VSS npn13g2 nx=1
Cw0 VBE1 VBE2 2.6585e-16
Cw1 VBE1 VSS 2.38896e-14
Cw2 VBE2 VSS 2.35711e-14
.ends npn_pair
