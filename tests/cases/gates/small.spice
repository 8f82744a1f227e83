* Generated from the mapped sequencer
.subckt dem_sequencer_gates CLK RST_N VDD VSS
X_1_ _0_ CLK VDD VSS sg13g2_inv_1
X_2_ Y _0_ pipe_1 VDD VSS sg13g2_nand2_1
X_3_ pipe_1 CLK _1_ RST_N VDD VSS sg13g2_dfrbpq_1
X_4_ _1_ VDD VSS sg13g2_tiehi
.ends dem_sequencer_gates
