* ----------------------------------------------------------------------------
* npn_pair_garbled.spice
* Extracted npn_pair cut short, for the probe finder
* ----------------------------------------------------------------------------

.subckt npn_pair VBE1 VBE2 VSS
X0 VBE1 VBE1 VSS VSS npn13g2 nx=1
X1 VSS VSS VSS VSS npn13g2 nx=1
X2 VBE2 VBE2 VS
