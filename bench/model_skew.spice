* ----------------------------------------------------------------------------
* model_skew.spice
* Unit threshold offsets of the model bench
* ----------------------------------------------------------------------------

* Threshold offsets on both fingers of three units, so that the positions
* differ by about 1%. skew = 0 removes them.
.param skew    = 1
.param skew_d0 = 0
.param skew_d1 = {skew*0.7m}
.param skew_d2 = 0
.param skew_d3 = 0
.param skew_d4 = {-skew*0.7m}
.param skew_d5 = {skew*0.35m}
.param skew_d6 = 0

.csparam skew_d0 = {skew_d0}
.csparam skew_d1 = {skew_d1}
.csparam skew_d2 = {skew_d2}
.csparam skew_d3 = {skew_d3}
.csparam skew_d4 = {skew_d4}
.csparam skew_d5 = {skew_d5}
.csparam skew_d6 = {skew_d6}
