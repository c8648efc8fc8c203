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
* The digital pins enter the sequencer's logic directly. Its input cells, like its other
* cells, belong to the logic, whose supply is not part of the analog supply row; drawn as
* kit buffers here, the clock's switched at every edge, took 57 % of the frame bench's CPU
* time and added 0.26 uA of supply that the row does not define.
aadc [CLK RSTN RANGE HOLD] [d_clk d_rstn d_range d_hold] mx_a2d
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
* live load row, selected while any of rows 1..31 is
* The OR of the other rows' selects is taken in the logic, ahead of the load row's kit drivers,
* because the array has no such gate and its 104 transistors cost a fifth of the frame bench.
aselx [d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12
+      d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18 d_sel19 d_sel20 d_sel21 d_sel22 d_sel23
+      d_sel24 d_sel25 d_sel26 d_sel27 d_sel28 d_sel29 d_sel30 d_sel31] d_selx mx_or
.model mx_or d_or(rise_delay=0.5n fall_delay=0.5n)
adacx [d_selx] [selx_a] mx_d2a
xdslx  selx_a VSS VSS VDD VDD SELX  sky130_fd_sc_hd__buf_2
xdslxb selx_a VSS VSS VDD VDD SELXB sky130_fd_sc_hd__inv_2
* digital outputs
xdval  a_valid VSS VSS VDD VDD VALID  sky130_fd_sc_hd__buf_2
xdfrm  a_frame VSS VSS VDD VDD FRAME  sky130_fd_sc_hd__buf_2
.ends mx_top
