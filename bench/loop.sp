loop bench: phase margin of the PTAT bias loop
* ----------------------------------------------------------------------------
* loop.sp
* Return ratio of the PTAT bias loop on VBP
* ----------------------------------------------------------------------------

* The amplifier output and the gates of the bias's own sources share one net
* inside ptat_bias, so the loop can't be cut in series. The return ratio is
* taken from Blackman's relation at VBP instead, T = Z0/Zc - 1, where Zc is
* the impedance on VBP of the working loop and Z0 the same with the
* amplifier's inputs held at AC ground. Both copies share one operating
* point, because the 1 F holding capacitors are open at DC.

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

VDD     vdd 0 {vdd}
VENB    enb_source 0 0
RENB    enb_source enb 1k
VTBUS   tbus 0 0.7

* ----------------------------------------------------------------------------
* Working loop
* ----------------------------------------------------------------------------

XBIASC  vdd 0 enb startc vbpc vcasc okc                               ptat_bias
XSTARTC vdd 0 enb vbpc startc                                         startup
XARRC   vdd 0 vbpc
+       vdd vdd vdd vdd vdd vdd vdd
+       vcasc vcasc vcasc vcasc vcasc vcasc vcasc
+       vdd vdd vdd vdd vdd vdd vdd
+       vbe1c vbe2c tbus                                              unit_array
XNPNC   vbe1c vbe2c 0                                                 npn_pair
XCV1C   vbe1c 0 cap_cmim w=25.8u l=25.8u
XCV2C   vbe2c 0 cap_cmim w=25.8u l=25.8u
IINC    0 vbpc dc 0 ac 1

* ----------------------------------------------------------------------------
* Loop held open at the amplifier inputs
* ----------------------------------------------------------------------------

XBIASO  vdd 0 enb starto vbpo vcaso oko                               ptat_bias
XSTARTO vdd 0 enb vbpo starto                                         startup
XARRO   vdd 0 vbpo
+       vdd vdd vdd vdd vdd vdd vdd
+       vcaso vcaso vcaso vcaso vcaso vcaso vcaso
+       vdd vdd vdd vdd vdd vdd vdd
+       vbe1o vbe2o tbus                                              unit_array
XNPNO   vbe1o vbe2o 0                                                 npn_pair
XCV1O   vbe1o 0 cap_cmim w=25.8u l=25.8u
XCV2O   vbe2o 0 cap_cmim w=25.8u l=25.8u
IINO    0 vbpo dc 0 ac 1
CHOLDA  xbiaso.na 0 1
CHOLDB  xbiaso.nb 0 1

.control
op

* Mean unit current, all seven units on VBE2
let unit_current_ua = -1e6*<<npn xnpno VBE2 ie>>/7

* Headroom, all seven units on VBE2
let unit_vsd_mv = 1000*(v(vdd) - v(xarrc.d0))
let switch_vsd_mv = 1000*(v(xarrc.d0) - v(vbe2c))
let tail_vds_mv = 1000*v(xbiasc.tail)
let vbe2_mv = 1000*v(vbe2c)
print unit_current_ua unit_vsd_mv switch_vsd_mv tail_vds_mv vbe2_mv

ac dec 40 1 1g
let loop_gain = v(vbpo)/v(vbpc) - 1
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)

* Figures
meas ac dc_gain_db find gain_db at=1
meas ac phase_dc_deg find phase_deg at=1
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_unity_deg find phase_deg at=unity_hz

* A return ratio that starts away from 0 degrees is not negative feedback.
let phase_margin_deg = 180 + phase_unity_deg
if abs(phase_dc_deg) > 30
  let phase_margin_deg = -180
end
print phase_margin_deg

* Loop gain for the datasheet's plot, kept in the run folder
wrdata loop_gain.txt gain_db phase_deg
.endc

.end
