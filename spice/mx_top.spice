* mx_top: the whole circuit
.subckt mx_top VDD VSS VPOS E0 E1 E2 E3 CLK RSTN RANGE HOLD OUT0 OUT1 OUT2 OUT3 VALID FRAME

* analog blocks
* E0..E3 double as the op-amp inputs INN0..INN3.
xref  VDD VSS VPOS NB_TAIL NB_COL NB_CASC NB_CDS VCL VGMAX mx_ref
xgrp  VDD VSS VPOS VGMAX NB_TAIL E0 E1 E2 E3 E0 E1 E2 E3 COL0 COL1 COL2 COL3 SEL SELB RSTB RNG RNGB
+     COMP COMPB EHOLD mx_group
xcol0 VDD VSS COL0 CLAMP CLAMPB VCL NB_COL NB_CASC NB_CDS OUT0 mx_column
xcol1 VDD VSS COL1 CLAMP CLAMPB VCL NB_COL NB_CASC NB_CDS OUT1 mx_column
xcol2 VDD VSS COL2 CLAMP CLAMPB VCL NB_COL NB_CASC NB_CDS OUT2 mx_column
xcol3 VDD VSS COL3 CLAMP CLAMPB VCL NB_COL NB_CASC NB_CDS OUT3 mx_column
xld0  VDD VSS COL0 SELX SELXB mx_colload
xld1  VDD VSS COL1 SELX SELXB mx_colload
xld2  VDD VSS COL2 SELX SELXB mx_colload
xld3  VDD VSS COL3 SELX SELXB mx_colload

* sequencer in Icarus through d_cosim
xiclk CLK   VSS VSS VDD VDD clk_i   sky130_fd_sc_hd__buf_1
xirst RSTN  VSS VSS VDD VDD rstn_i  sky130_fd_sc_hd__buf_1
xirng RANGE VSS VSS VDD VDD range_i sky130_fd_sc_hd__buf_1
xihld HOLD  VSS VSS VDD VDD hold_i  sky130_fd_sc_hd__buf_1
aadc [clk_i rstn_i range_i hold_i] [d_clk d_rstn d_range d_hold] mx_a2d
* threshold at half the lowest corner's supply
.model mx_a2d adc_bridge in_low=0.85 in_high=0.85

aseq [d_clk d_rstn d_range d_hold]
+ [ d_rstb31 d_rstb30 d_rstb29 d_rstb28 d_rstb27 d_rstb26 d_rstb25 d_rstb24 d_rstb23 d_rstb22
+   d_rstb21 d_rstb20 d_rstb19 d_rstb18 d_rstb17 d_rstb16 d_rstb15 d_rstb14 d_rstb13 d_rstb12
+   d_rstb11 d_rstb10 d_rstb9 d_rstb8 d_rstb7 d_rstb6 d_rstb5 d_rstb4 d_rstb3 d_rstb2 d_rstb1 d_rstb0
+   d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22
+   d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13 d_sel12
+   d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+   d_rng31 d_rng30 d_rng29 d_rng28 d_rng27 d_rng26 d_rng25 d_rng24 d_rng23 d_rng22
+   d_rng21 d_rng20 d_rng19 d_rng18 d_rng17 d_rng16 d_rng15 d_rng14 d_rng13 d_rng12
+   d_rng11 d_rng10 d_rng9 d_rng8 d_rng7 d_rng6 d_rng5 d_rng4 d_rng3 d_rng2 d_rng1 d_rng0
+   d_comp31 d_comp30 d_comp29 d_comp28 d_comp27 d_comp26 d_comp25 d_comp24 d_comp23 d_comp22
+   d_comp21 d_comp20 d_comp19 d_comp18 d_comp17 d_comp16 d_comp15 d_comp14 d_comp13 d_comp12
+   d_comp11 d_comp10 d_comp9 d_comp8 d_comp7 d_comp6 d_comp5 d_comp4 d_comp3 d_comp2 d_comp1 d_comp0
+   d_clamp d_ehold d_valid d_frame ] mx_seq_vvp
.model mx_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/mx_seq.vvp"]

* logic to analog
* The selects of rows 1..31 drive only the live load row of each column.
adac [d_rstb0 d_sel0 d_rng0 d_comp0 d_clamp d_ehold d_valid d_frame]
+    [a_rstb0 a_sel0 a_rng0 a_comp0 a_clamp a_ehold a_valid a_frame] mx_d2a
adacx [d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12
+      d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18 d_sel19 d_sel20 d_sel21 d_sel22 d_sel23
+      d_sel24 d_sel25 d_sel26 d_sel27 d_sel28 d_sel29 d_sel30 d_sel31]
+     [a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10 a_sel11 a_sel12
+      a_sel13 a_sel14 a_sel15 a_sel16 a_sel17 a_sel18 a_sel19 a_sel20 a_sel21 a_sel22 a_sel23
+      a_sel24 a_sel25 a_sel26 a_sel27 a_sel28 a_sel29 a_sel30 a_sel31] mx_d2a
.model mx_d2a dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* row 0 drivers, kit cells on the analog supply
xdsel  a_sel0  VSS VSS VDD VDD SEL    sky130_fd_sc_hd__buf_2
xdselb a_sel0  VSS VSS VDD VDD SELB   sky130_fd_sc_hd__inv_2
xdrst  a_rstb0 VSS VSS VDD VDD RSTB   sky130_fd_sc_hd__buf_2
xdrng  a_rng0  VSS VSS VDD VDD RNG    sky130_fd_sc_hd__buf_2
xdrngb a_rng0  VSS VSS VDD VDD RNGB   sky130_fd_sc_hd__inv_2
xdcmp  a_comp0 VSS VSS VDD VDD COMP   sky130_fd_sc_hd__buf_2
xdcmpb a_comp0 VSS VSS VDD VDD COMPB  sky130_fd_sc_hd__inv_2
xdehd  a_ehold VSS VSS VDD VDD EHOLD  sky130_fd_sc_hd__buf_2
* CDS clamps
xdclp  a_clamp VSS VSS VDD VDD CLAMP  sky130_fd_sc_hd__buf_4
xdclpb a_clamp VSS VSS VDD VDD CLAMPB sky130_fd_sc_hd__inv_4
* live load row, OR of rows 1..31
xo1 a_sel1  a_sel2  a_sel3  a_sel4  VSS VSS VDD VDD selx1 sky130_fd_sc_hd__or4_1
xo2 a_sel5  a_sel6  a_sel7  a_sel8  VSS VSS VDD VDD selx2 sky130_fd_sc_hd__or4_1
xo3 a_sel9  a_sel10 a_sel11 a_sel12 VSS VSS VDD VDD selx3 sky130_fd_sc_hd__or4_1
xo4 a_sel13 a_sel14 a_sel15 a_sel16 VSS VSS VDD VDD selx4 sky130_fd_sc_hd__or4_1
xo5 a_sel17 a_sel18 a_sel19 a_sel20 VSS VSS VDD VDD selx5 sky130_fd_sc_hd__or4_1
xo6 a_sel21 a_sel22 a_sel23 a_sel24 VSS VSS VDD VDD selx6 sky130_fd_sc_hd__or4_1
xo7 a_sel25 a_sel26 a_sel27 a_sel28 VSS VSS VDD VDD selx7 sky130_fd_sc_hd__or4_1
xo8 a_sel29 a_sel30 a_sel31         VSS VSS VDD VDD selx8 sky130_fd_sc_hd__or3_1
xo9 selx1 selx2 selx3 selx4         VSS VSS VDD VDD selx9 sky130_fd_sc_hd__or4_1
xo10 selx5 selx6 selx7 selx8        VSS VSS VDD VDD selx10 sky130_fd_sc_hd__or4_1
xo11 selx9 selx10                   VSS VSS VDD VDD selx_a sky130_fd_sc_hd__or2_1
xdslx  selx_a VSS VSS VDD VDD SELX  sky130_fd_sc_hd__buf_2
xdslxb selx_a VSS VSS VDD VDD SELXB sky130_fd_sc_hd__inv_2
* digital outputs
xdval  a_valid VSS VSS VDD VDD VALID  sky130_fd_sc_hd__buf_2
xdfrm  a_frame VSS VSS VDD VDD FRAME  sky130_fd_sc_hd__buf_2
.ends mx_top
