* ----------------------------------------------------------------------------
* sopra_ratio.spice
* Top cell of the bias DAC and sensing core
* ----------------------------------------------------------------------------

.include steer_bank.spice

* ----------------------------------------------------------------------------
* Top cell
* ----------------------------------------------------------------------------

.subckt sopra_ratio VDD VSS EN SCLK DEMCLK KSEL CHOP TEST_EN TEST_SEL2 TEST_SEL1 TEST_SEL0 ATEST VBE1 VBE2 DEM_OK PHASE
XCORE   VDD VSS EN SCLK DEMCLK KSEL CHOP TEST_EN TEST_SEL2 TEST_SEL1 TEST_SEL0 ATEST VBE1 VBE2 DEM_OK PHASE
+       DEMCLK_BUF SCLK_BUF RST_N KSEL_BUF CHOP_BUF TEST_EN_BUF TEST_SEL2_BUF TEST_SEL1_BUF TEST_SEL0_BUF MUXEN_LOGIC
+       DEM_OK_LOGIC PHASE_LOGIC
+       S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S6_0 S6_1 S6_2 S6_3 S6_4 S6_5 S6_6 ST_0 ST_1 ST_2 ST_3 ST_4 ST_5 ST_6 sopra_core
XLOGIC  VDD VSS DEMCLK_BUF SCLK_BUF RST_N KSEL_BUF CHOP_BUF TEST_EN_BUF TEST_SEL2_BUF TEST_SEL1_BUF TEST_SEL0_BUF MUXEN_LOGIC
+       DEM_OK_LOGIC PHASE_LOGIC
+       S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S6_0 S6_1 S6_2 S6_3 S6_4 S6_5 S6_6 ST_0 ST_1 ST_2 ST_3 ST_4 ST_5 ST_6 dem_logic
.ends sopra_ratio

* ----------------------------------------------------------------------------
* Analog core with its buffers, steered by the sequencer's outputs
* ----------------------------------------------------------------------------

.subckt sopra_core VDD VSS EN SCLK DEMCLK KSEL CHOP TEST_EN TEST_SEL2 TEST_SEL1 TEST_SEL0 ATEST VBE1 VBE2 DEM_OK PHASE
+       DEMCLK_BUF SCLK_BUF RST_N KSEL_BUF CHOP_BUF TEST_EN_BUF TEST_SEL2_BUF TEST_SEL1_BUF TEST_SEL0_BUF MUXEN_LOGIC
+       DEM_OK_LOGIC PHASE_LOGIC
+       S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S6_0 S6_1 S6_2 S6_3 S6_4 S6_5 S6_6 ST_0 ST_1 ST_2 ST_3 ST_4 ST_5 ST_6

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

XBUFEN      EN_BUF        EN        VDD VSS  sg13g2_buf_1
XBUFSCLK    SCLK_BUF      SCLK      VDD VSS  sg13g2_buf_1
XBUFDEMCLK  DEMCLK_BUF    DEMCLK    VDD VSS  sg13g2_buf_1
XBUFKSEL    KSEL_BUF      KSEL      VDD VSS  sg13g2_buf_1
XBUFCHOP    CHOP_BUF      CHOP      VDD VSS  sg13g2_buf_1
XBUFTEST    TEST_EN_BUF   TEST_EN   VDD VSS  sg13g2_buf_1
XBUFSEL2    TEST_SEL2_BUF TEST_SEL2 VDD VSS  sg13g2_buf_1
XBUFSEL1    TEST_SEL1_BUF TEST_SEL1 VDD VSS  sg13g2_buf_1
XBUFSEL0    TEST_SEL0_BUF TEST_SEL0 VDD VSS  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Enable and sequencer reset
* ----------------------------------------------------------------------------

XINVEN      ENB           EN_BUF            VDD VSS  sg13g2_inv_1
XANDRST     RST_N         EN_BUF  BIAS_OK   VDD VSS  sg13g2_and2_1

XBUFMUXEN   MUXEN         MUXEN_LOGIC       VDD VSS  sg13g2_buf_1
XBUFDEMOK   DEM_OK        DEM_OK_LOGIC      VDD VSS  sg13g2_buf_1
XBUFPHASE   PHASE         PHASE_LOGIC       VDD VSS  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------

XBIAS   VDD VSS ENB START VBP VCAS BIAS_OK                            ptat_bias
XSTART  VDD VSS ENB VBP START                                         startup

XSTEER  VDD VSS VCAS
+       S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6
+       S6_0 S6_1 S6_2 S6_3 S6_4 S6_5 S6_6
+       ST_0 ST_1 ST_2 ST_3 ST_4 ST_5 ST_6
+       G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6
+       G6_0 G6_1 G6_2 G6_3 G6_4 G6_5 G6_6
+       GT_0 GT_1 GT_2 GT_3 GT_4 GT_5 GT_6                            steer_bank

XARR    VDD VSS VBP
+       G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6
+       G6_0 G6_1 G6_2 G6_3 G6_4 G6_5 G6_6
+       GT_0 GT_1 GT_2 GT_3 GT_4 GT_5 GT_6
+       VBE1 VBE2 TBUS                                                unit_array

* Each VBE net of the drawn pair has a feed, where XARR's output connects,
* and a tap on the base sense bus, which only the modulator's sampler loads.
XNPN    VBE1 VBE2 VSS                                                 npn_pair
XMUX    VDD VSS MUXEN TBUS ATEST                                      test_mux

.ends sopra_core

* ----------------------------------------------------------------------------
* Sequencer in cosimulation
* ----------------------------------------------------------------------------

.subckt dem_logic VDD VSS DEMCLK_BUF SCLK_BUF RST_N KSEL_BUF CHOP_BUF TEST_EN_BUF TEST_SEL2_BUF TEST_SEL1_BUF TEST_SEL0_BUF
+       MUXEN_LOGIC DEM_OK_LOGIC PHASE_LOGIC
+       S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S6_0 S6_1 S6_2 S6_3 S6_4 S6_5 S6_6 ST_0 ST_1 ST_2 ST_3 ST_4 ST_5 ST_6

* The bridges are referred to VSS, so that the logic levels follow the
* core's own ground. The library is built by 'make cosim'.
ALOGICIN  [%vd(CHOP_BUF VSS) %vd(TEST_SEL2_BUF VSS) %vd(TEST_SEL1_BUF VSS) %vd(TEST_SEL0_BUF VSS) %vd(TEST_EN_BUF VSS)
+          %vd(KSEL_BUF VSS) %vd(RST_N VSS) %vd(SCLK_BUF VSS) %vd(DEMCLK_BUF VSS)]
+         [D_CHOP D_TEST_SEL2 D_TEST_SEL1 D_TEST_SEL0 D_TEST_EN D_KSEL D_RST_N D_SCLK D_DEMCLK]
+         sopra_logic_in

* Vector bits are listed most significant first: in_vec[8:0], out_vec[23:0].
* The library sends S6 inverted, so that the operating point, taken before
* the library first runs, already shows the reset state.
ASEQ      [D_CHOP D_TEST_SEL2 D_TEST_SEL1 D_TEST_SEL0 D_TEST_EN D_KSEL D_RST_N D_SCLK D_DEMCLK]
+         [D_PHASE D_DEM_OK D_MUXEN D_ST_6 D_ST_5 D_ST_4 D_ST_3 D_ST_2 D_ST_1 D_ST_0
+          ~D_S6_6 ~D_S6_5 ~D_S6_4 ~D_S6_3 ~D_S6_2 ~D_S6_1 ~D_S6_0
+          D_S1_6 D_S1_5 D_S1_4 D_S1_3 D_S1_2 D_S1_1 D_S1_0]
+         sopra_sequencer

ALOGICOUT [D_PHASE D_DEM_OK D_MUXEN D_ST_6 D_ST_5 D_ST_4 D_ST_3 D_ST_2 D_ST_1 D_ST_0
+          D_S6_6 D_S6_5 D_S6_4 D_S6_3 D_S6_2 D_S6_1 D_S6_0
+          D_S1_6 D_S1_5 D_S1_4 D_S1_3 D_S1_2 D_S1_1 D_S1_0]
+         [%vd(PHASE_LOGIC VSS) %vd(DEM_OK_LOGIC VSS) %vd(MUXEN_LOGIC VSS) %vd(ST_6 VSS) %vd(ST_5 VSS) %vd(ST_4 VSS) %vd(ST_3 VSS) %vd(ST_2 VSS)
+          %vd(ST_1 VSS) %vd(ST_0 VSS) %vd(S6_6 VSS) %vd(S6_5 VSS) %vd(S6_4 VSS) %vd(S6_3 VSS)
+          %vd(S6_2 VSS) %vd(S6_1 VSS) %vd(S6_0 VSS) %vd(S1_6 VSS) %vd(S1_5 VSS) %vd(S1_4 VSS)
+          %vd(S1_3 VSS) %vd(S1_2 VSS) %vd(S1_1 VSS) %vd(S1_0 VSS)]
+         sopra_logic_out

* Bridge and sequencer models
.model sopra_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sopra_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                                 input_load=1f t_rise=100p t_fall=100p
.model sopra_sequencer d_cosim    simulation="$ROOT/build/cosim/dem_cosim.so" delay=10p

.ends dem_logic
