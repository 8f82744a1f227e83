* ----------------------------------------------------------------------------
* steer_bank.spice
* Buffers and gate drivers for the 21 switches
* ----------------------------------------------------------------------------

.subckt steer_bank VDD VSS VCAS S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S6_0 S6_1 S6_2 S6_3 S6_4 S6_5
+ S6_6 ST_0 ST_1 ST_2 ST_3 ST_4 ST_5 ST_6 G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G6_0 G6_1 G6_2 G6_3
+ G6_4 G6_5 G6_6 GT_0 GT_1 GT_2 GT_3 GT_4 GT_5 GT_6

* ----------------------------------------------------------------------------
* VBE1 side
* ----------------------------------------------------------------------------

XBUF1_0  BUF1_0 S1_0 VDD VSS        sg13g2_buf_1
XBUF1_1  BUF1_1 S1_1 VDD VSS        sg13g2_buf_1
XBUF1_2  BUF1_2 S1_2 VDD VSS        sg13g2_buf_1
XBUF1_3  BUF1_3 S1_3 VDD VSS        sg13g2_buf_1
XBUF1_4  BUF1_4 S1_4 VDD VSS        sg13g2_buf_1
XBUF1_5  BUF1_5 S1_5 VDD VSS        sg13g2_buf_1
XBUF1_6  BUF1_6 S1_6 VDD VSS        sg13g2_buf_1

XDRV1_0  VDD VSS VCAS BUF1_0 G1_0 steer_driver
XDRV1_1  VDD VSS VCAS BUF1_1 G1_1 steer_driver
XDRV1_2  VDD VSS VCAS BUF1_2 G1_2 steer_driver
XDRV1_3  VDD VSS VCAS BUF1_3 G1_3 steer_driver
XDRV1_4  VDD VSS VCAS BUF1_4 G1_4 steer_driver
XDRV1_5  VDD VSS VCAS BUF1_5 G1_5 steer_driver
XDRV1_6  VDD VSS VCAS BUF1_6 G1_6 steer_driver

* ----------------------------------------------------------------------------
* VBE2 side
* ----------------------------------------------------------------------------

XBUF6_0  BUF6_0 S6_0 VDD VSS        sg13g2_buf_1
XBUF6_1  BUF6_1 S6_1 VDD VSS        sg13g2_buf_1
XBUF6_2  BUF6_2 S6_2 VDD VSS        sg13g2_buf_1
XBUF6_3  BUF6_3 S6_3 VDD VSS        sg13g2_buf_1
XBUF6_4  BUF6_4 S6_4 VDD VSS        sg13g2_buf_1
XBUF6_5  BUF6_5 S6_5 VDD VSS        sg13g2_buf_1
XBUF6_6  BUF6_6 S6_6 VDD VSS        sg13g2_buf_1

XDRV6_0  VDD VSS VCAS BUF6_0 G6_0 steer_driver
XDRV6_1  VDD VSS VCAS BUF6_1 G6_1 steer_driver
XDRV6_2  VDD VSS VCAS BUF6_2 G6_2 steer_driver
XDRV6_3  VDD VSS VCAS BUF6_3 G6_3 steer_driver
XDRV6_4  VDD VSS VCAS BUF6_4 G6_4 steer_driver
XDRV6_5  VDD VSS VCAS BUF6_5 G6_5 steer_driver
XDRV6_6  VDD VSS VCAS BUF6_6 G6_6 steer_driver

* ----------------------------------------------------------------------------
* test bus
* ----------------------------------------------------------------------------

XBUFT_0  BUFT_0 ST_0 VDD VSS        sg13g2_buf_1
XBUFT_1  BUFT_1 ST_1 VDD VSS        sg13g2_buf_1
XBUFT_2  BUFT_2 ST_2 VDD VSS        sg13g2_buf_1
XBUFT_3  BUFT_3 ST_3 VDD VSS        sg13g2_buf_1
XBUFT_4  BUFT_4 ST_4 VDD VSS        sg13g2_buf_1
XBUFT_5  BUFT_5 ST_5 VDD VSS        sg13g2_buf_1
XBUFT_6  BUFT_6 ST_6 VDD VSS        sg13g2_buf_1

XDRVT_0  VDD VSS VCAS BUFT_0 GT_0 steer_driver
XDRVT_1  VDD VSS VCAS BUFT_1 GT_1 steer_driver
XDRVT_2  VDD VSS VCAS BUFT_2 GT_2 steer_driver
XDRVT_3  VDD VSS VCAS BUFT_3 GT_3 steer_driver
XDRVT_4  VDD VSS VCAS BUFT_4 GT_4 steer_driver
XDRVT_5  VDD VSS VCAS BUFT_5 GT_5 steer_driver
XDRVT_6  VDD VSS VCAS BUFT_6 GT_6 steer_driver

.ends steer_bank
