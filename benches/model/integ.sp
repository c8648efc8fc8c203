model integ: one integration of the group
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fs={range > 0.5 ? 33n : 3n}
.param tclk=39.0625n trel=0.5u
.param tend={trel + 512*tclk}
.param tread={tend + 17*tclk}
.option num_threads=1 reltol=1e-4 klu
.tran 2n {tread + 1n} 0 50n

vdd  vdd 0 {vdd}
vpos vpos_s 0 0.9
rpos vpos_s vpos 100

xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref
xgrp vdd 0 vpos vgmax nb_tail e0 e1 e2 e3 e0 e1 e2 e3 col0 col1 col2 col3 sel selb rstb rng rngb
+    comp compb ehold mx_group
xcol0 vdd 0 col0 clamp clampb vcl nb_col nb_casc nb_cds out0 mx_column
xcol1 vdd 0 col1 clamp clampb vcl nb_col nb_casc nb_cds out1 mx_column
xcol2 vdd 0 col2 clamp clampb vcl nb_col nb_casc nb_cds out2 mx_column
xcol3 vdd 0 col3 clamp clampb vcl nb_col nb_casc nb_cds out3 mx_column
clo0 out0 0 1p
clo1 out1 0 1p
clo2 out2 0 1p
clo3 out3 0 1p
vclp p_clp 0 {vdd}
xb_clp  p_clp 0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_2
xb_clpb p_clp 0 0 vdd vdd clampb sky130_fd_sc_hd__inv_2
ccol0 col0 0 2p
ccol1 col1 0 2p
ccol2 col2 0 2p
ccol3 col3 0 2p

* electrodes, channel 2 stepped from a quarter to a half of full scale as the reset ends
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 {fs}
ie1 e1 0 0
ie2 e2 0 pwl(0 {0.25*fs} {trel} {0.25*fs} {trel+1n} {0.5*fs})
ie3 e3 0 {2*fs}

* one integration of 512 clocks from trel
vrstb p_rstb 0 pwl(0 0 {trel} 0 {trel+1n} {vdd} {tend+tclk} {vdd} {tend+tclk+1n} 0)
vrng  p_rng  0 {range*vdd}
vsel  p_sel  0 0
vehd  p_ehd  0 0
xbsel  p_sel  0 0 vdd vdd sel    sky130_fd_sc_hd__buf_2
xbselb p_sel  0 0 vdd vdd selb   sky130_fd_sc_hd__inv_2
xbrst  p_rstb 0 0 vdd vdd rstb   sky130_fd_sc_hd__buf_2
xbrng  p_rng  0 0 vdd vdd rng    sky130_fd_sc_hd__buf_2
xbrngb p_rng  0 0 vdd vdd rngb   sky130_fd_sc_hd__inv_2
xbcmp  p_rng  0 0 vdd vdd comp   sky130_fd_sc_hd__buf_2
xbcmpb p_rng  0 0 vdd vdd compb  sky130_fd_sc_hd__inv_2
xbehd  p_ehd  0 0 vdd vdd ehold  sky130_fd_sc_hd__buf_2

.save v(xgrp.xch0_int) v(xgrp.xch1_int) v(xgrp.xch2_int) v(xgrp.xch3_int)
+     v(xgrp.xch0_g) v(xgrp.xch1_g) v(xgrp.xch2_g) v(xgrp.xch3_g) v(rstb)

.control
set wr_vecnames
set wr_singlescale
run
wrdata integ.txt v(rstb) v(xgrp.xch0_int) v(xgrp.xch1_int) v(xgrp.xch2_int) v(xgrp.xch3_int)
+      v(xgrp.xch0_g) v(xgrp.xch1_g) v(xgrp.xch2_g) v(xgrp.xch3_g)
.endc
.end
