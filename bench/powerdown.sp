powerdown bench: supply current with EN low, split by block
* ----------------------------------------------------------------------------
* powerdown.sp
* Supply current with EN low, by block
* ----------------------------------------------------------------------------

.include ../netlist/sopra_ratio.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* EN falls at tdrop. The current is read over two windows of twindow after
* tsettle, and the two must agree. VCAS and the unit drains drift for
* hundreds of microseconds after the drop at slow_cold and fast_hot, so the
* run settles ten sample periods with a long maximum step. Clocks that run
* start one sample period before the first window, because with EN low they
* move only the input buffers, and each window holds whole sample periods.
.param ksel    = 1
.param clocks  = 0
.param tsample = 30.517578125u
.param tdem    = {tsample/(7*(1+ksel))}
.param tclock  = {0.5*tdem}
.param tedge   = 2n
.param tdrop   = 10u
.param tsettle = {10*tsample}
.param twindow = {tsample}
.param tstep   = 100n
.param nstart  = {floor((tdrop+tsettle-tsample)/tdem)}
.param tstop   = {tdrop+tsettle+2*twindow}

* ----------------------------------------------------------------------------
* Supply, enable and inputs
* ----------------------------------------------------------------------------

VDD     vdd 0 {vdd}

VEN     en_source 0 PWL(0 {vdd} {tdrop} {vdd} {tdrop+tedge} 0)
REN     en_source en 1k

VKSEL   ksel_source 0 {ksel*vdd}
RKSEL   ksel_source ksel 1k

* CHOP and the test pins low, ATEST open
VLOW    low_source 0 0
RCHOP   low_source chop 1k
RTEST   low_source test_en 1k
RSEL2   low_source test_sel2 1k
RSEL1   low_source test_sel1 1k
RSEL0   low_source test_sel0 1k

* Clocks running from nstart DEM periods on (clocks = 1) or held low
* throughout (clocks = 0), SCLK rising with a DEMCLK rising edge
VSCLK   sclk_source 0 PULSE(0 {clocks*vdd} {tclock+(nstart+3)*tdem} {tedge} {tedge} {tsample/2-tedge} {tsample})
RSCLK   sclk_source sclk 1k
VDEMCLK demclk_source 0 PULSE(0 {clocks*vdd} {tclock+nstart*tdem} {tedge} {tedge} {tdem/2-tedge} {tdem})
RDEMCLK demclk_source demclk 1k

* ----------------------------------------------------------------------------
* Core with one supply source per block
* ----------------------------------------------------------------------------

* The same blocks, kit cells and nets as sopra_core, each group on its own
* supply pin. npn_pair has no VDD pin.
.subckt powerdown_core VDD_BIAS VDD_START VDD_ARRAY VDD_DRIVERS VDD_MUX VDD_CELLS VDD_STEER_CELLS VSS
+       EN SCLK DEMCLK KSEL CHOP TEST_EN TEST_SEL2 TEST_SEL1 TEST_SEL0 ATEST VBE1 VBE2 DEM_OK PHASE
+       DEMCLK_BUF SCLK_BUF RST_N KSEL_BUF CHOP_BUF TEST_EN_BUF TEST_SEL2_BUF TEST_SEL1_BUF TEST_SEL0_BUF MUXEN_LOGIC
+       DEM_OK_LOGIC PHASE_LOGIC
+       S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S6_0 S6_1 S6_2 S6_3 S6_4 S6_5 S6_6 ST_0 ST_1 ST_2 ST_3 ST_4 ST_5 ST_6

* Input buffers, enable, reset and output buffers
XBUFEN      EN_BUF        EN            VDD_CELLS VSS  sg13g2_buf_1
XBUFSCLK    SCLK_BUF      SCLK          VDD_CELLS VSS  sg13g2_buf_1
XBUFDEMCLK  DEMCLK_BUF    DEMCLK        VDD_CELLS VSS  sg13g2_buf_1
XBUFKSEL    KSEL_BUF      KSEL          VDD_CELLS VSS  sg13g2_buf_1
XBUFCHOP    CHOP_BUF      CHOP          VDD_CELLS VSS  sg13g2_buf_1
XBUFTEST    TEST_EN_BUF   TEST_EN       VDD_CELLS VSS  sg13g2_buf_1
XBUFSEL2    TEST_SEL2_BUF TEST_SEL2     VDD_CELLS VSS  sg13g2_buf_1
XBUFSEL1    TEST_SEL1_BUF TEST_SEL1     VDD_CELLS VSS  sg13g2_buf_1
XBUFSEL0    TEST_SEL0_BUF TEST_SEL0     VDD_CELLS VSS  sg13g2_buf_1
XINVEN      ENB           EN_BUF            VDD_CELLS VSS  sg13g2_inv_1
XANDRST     RST_N         EN_BUF  BIAS_OK   VDD_CELLS VSS  sg13g2_and2_1
XBUFMUXEN   MUXEN         MUXEN_LOGIC       VDD_CELLS VSS  sg13g2_buf_1
XBUFDEMOK   DEM_OK        DEM_OK_LOGIC      VDD_CELLS VSS  sg13g2_buf_1
XBUFPHASE   PHASE         PHASE_LOGIC       VDD_CELLS VSS  sg13g2_buf_1

* Analog blocks
XBIAS   VDD_BIAS VSS ENB START VBP VCAS BIAS_OK                       ptat_bias
XSTART  VDD_START VSS ENB VBP START                                   startup
XARR    VDD_ARRAY VSS VBP
+       G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6
+       G6_0 G6_1 G6_2 G6_3 G6_4 G6_5 G6_6
+       GT_0 GT_1 GT_2 GT_3 GT_4 GT_5 GT_6
+       VBE1 VBE2 TBUS                                                unit_array
XNPN    VBE1 VBE2 VSS                                                 npn_pair
XMUX    VDD_MUX VSS MUXEN TBUS ATEST                                  test_mux

* Steering buffers and drivers, as in steer_bank
XBUF1_0  BUF1_0 S1_0 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF1_1  BUF1_1 S1_1 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF1_2  BUF1_2 S1_2 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF1_3  BUF1_3 S1_3 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF1_4  BUF1_4 S1_4 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF1_5  BUF1_5 S1_5 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF1_6  BUF1_6 S1_6 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF6_0  BUF6_0 S6_0 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF6_1  BUF6_1 S6_1 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF6_2  BUF6_2 S6_2 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF6_3  BUF6_3 S6_3 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF6_4  BUF6_4 S6_4 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF6_5  BUF6_5 S6_5 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUF6_6  BUF6_6 S6_6 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUFT_0  BUFT_0 ST_0 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUFT_1  BUFT_1 ST_1 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUFT_2  BUFT_2 ST_2 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUFT_3  BUFT_3 ST_3 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUFT_4  BUFT_4 ST_4 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUFT_5  BUFT_5 ST_5 VDD_STEER_CELLS VSS  sg13g2_buf_1
XBUFT_6  BUFT_6 ST_6 VDD_STEER_CELLS VSS  sg13g2_buf_1

XDRV1_0  VDD_DRIVERS VSS VCAS BUF1_0 G1_0 steer_driver
XDRV1_1  VDD_DRIVERS VSS VCAS BUF1_1 G1_1 steer_driver
XDRV1_2  VDD_DRIVERS VSS VCAS BUF1_2 G1_2 steer_driver
XDRV1_3  VDD_DRIVERS VSS VCAS BUF1_3 G1_3 steer_driver
XDRV1_4  VDD_DRIVERS VSS VCAS BUF1_4 G1_4 steer_driver
XDRV1_5  VDD_DRIVERS VSS VCAS BUF1_5 G1_5 steer_driver
XDRV1_6  VDD_DRIVERS VSS VCAS BUF1_6 G1_6 steer_driver
XDRV6_0  VDD_DRIVERS VSS VCAS BUF6_0 G6_0 steer_driver
XDRV6_1  VDD_DRIVERS VSS VCAS BUF6_1 G6_1 steer_driver
XDRV6_2  VDD_DRIVERS VSS VCAS BUF6_2 G6_2 steer_driver
XDRV6_3  VDD_DRIVERS VSS VCAS BUF6_3 G6_3 steer_driver
XDRV6_4  VDD_DRIVERS VSS VCAS BUF6_4 G6_4 steer_driver
XDRV6_5  VDD_DRIVERS VSS VCAS BUF6_5 G6_5 steer_driver
XDRV6_6  VDD_DRIVERS VSS VCAS BUF6_6 G6_6 steer_driver
XDRVT_0  VDD_DRIVERS VSS VCAS BUFT_0 GT_0 steer_driver
XDRVT_1  VDD_DRIVERS VSS VCAS BUFT_1 GT_1 steer_driver
XDRVT_2  VDD_DRIVERS VSS VCAS BUFT_2 GT_2 steer_driver
XDRVT_3  VDD_DRIVERS VSS VCAS BUFT_3 GT_3 steer_driver
XDRVT_4  VDD_DRIVERS VSS VCAS BUFT_4 GT_4 steer_driver
XDRVT_5  VDD_DRIVERS VSS VCAS BUFT_5 GT_5 steer_driver
XDRVT_6  VDD_DRIVERS VSS VCAS BUFT_6 GT_6 steer_driver
.ends powerdown_core

* ----------------------------------------------------------------------------
* Split copy and the core as netlisted, on one sequencer
* ----------------------------------------------------------------------------

* The netlisted core on its own supply is the reference that the split
* copy's sum must meet, which shows that the copy is the same circuit.
VSREF       vdd vdd_ref          0
VSBIAS      vdd vdd_bias         0
VSSTART     vdd vdd_start        0
VSARRAY     vdd vdd_array        0
VSDRIVERS   vdd vdd_drivers      0
VSMUX       vdd vdd_mux          0
VSCELLS     vdd vdd_cells        0
VSSTEER     vdd vdd_steer_cells  0

XLOGIC  vdd_ref 0 demclk_buf sclk_buf rst_n ksel_buf chop_buf test_en_buf test_sel2_buf test_sel1_buf test_sel0_buf
+       muxen_logic dem_ok_logic phase_logic
+       s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 dem_logic

XREF    vdd_ref 0 en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest_ref vbe1_ref vbe2_ref
+       dem_ok_ref phase_ref
+       demclk_buf sclk_buf rst_n ksel_buf chop_buf test_en_buf test_sel2_buf test_sel1_buf test_sel0_buf
+       muxen_logic dem_ok_logic phase_logic
+       s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 sopra_core
XCVBE1_REF  vbe1_ref 0 cap_cmim w=25.8u l=25.8u
XCVBE2_REF  vbe2_ref 0 cap_cmim w=25.8u l=25.8u

XSPLIT  vdd_bias vdd_start vdd_array vdd_drivers vdd_mux vdd_cells vdd_steer_cells 0
+       en sclk demclk ksel chop test_en test_sel2 test_sel1 test_sel0 atest_split vbe1_split vbe2_split
+       dem_ok_split phase_split
+       demclk_buf_split sclk_buf_split rst_n_split ksel_buf_split chop_buf_split test_en_buf_split
+       test_sel2_buf_split test_sel1_buf_split test_sel0_buf_split
+       muxen_logic dem_ok_logic phase_logic
+       s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 st_0 st_1 st_2 st_3 st_4 st_5 st_6 powerdown_core
XCVBE1_SPLIT vbe1_split 0 cap_cmim w=25.8u l=25.8u
XCVBE2_SPLIT vbe2_split 0 cap_cmim w=25.8u l=25.8u

.csparam tdrop   = {tdrop}
.csparam tsettle = {tsettle}
.csparam twindow = {twindow}
.csparam tstep   = {tstep}
.csparam tstop   = {tstop}
.csparam clocks  = {clocks}

.save i(vsref) i(vsbias) i(vsstart) i(vsarray) i(vsdrivers) i(vsmux) i(vscells) i(vssteer)
.save v(xref.vcas)

.control
tran 1n $&tstop 0 $&tstep
rusage time tranpoints

* Supply currents for bench/powerdown.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12
let reference = i(vsref)
let bias = i(vsbias)
let startup = i(vsstart)
let array = i(vsarray)
let drivers = i(vsdrivers)
let mux = i(vsmux)
let cells = i(vscells)
let steer_cells = i(vssteer)
let vcas = v(xref.vcas)
wrdata powerdown.dat reference bias startup array drivers mux cells steer_cells vcas
echo "$&clocks $&tdrop $&tsettle $&twindow $&tstop" > powerdown.timing
.endc
