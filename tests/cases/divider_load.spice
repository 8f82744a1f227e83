* ----------------------------------------------------------------------------
* divider_load.spice
* Lower resistor of the divider deck
* ----------------------------------------------------------------------------

.subckt divider_load top bottom
R2 top bottom 10k
.ends
