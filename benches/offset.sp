offset: electrode offset of channel 0

.param range=0 frac=0.5
.param fs={range > 0.5 ? 33n : 3n}
.option num_threads=1
* by hand, .lib tt has no mismatch and the deck prints the systematic offset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/mx_channel.spice
.include $ROOT/spice/mx_group.spice
.include $ROOT/spice/mx_column.spice

vdd  vdd 0 {vdd}
vpos vpos_s 0 0.9
rpos vpos_s vpos 100

xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref
xgrp vdd 0 vpos vgmax nb_tail e0 e1 e2 e3 e0 e1 e2 e3 col0 col1 col2 col3 sel selb rstb rng rngb
+    comp compb ehold mx_group

* electrodes
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 {frac*fs}
ie1 e1 0 {frac*fs}
ie2 e2 0 {frac*fs}
ie3 e3 0 {frac*fs}

* columns with the CDS clamped, and their loads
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
ccl0 col0 0 2p
ccl1 col1 0 2p
ccl2 col2 0 2p
ccl3 col3 0 2p

* reset held, row not selected
vrstb p_rstb 0 pwl(0 0 1u 0)
vsel  p_sel  0 pwl(0 0 1u 0)
vselb p_selb 0 pwl(0 {vdd} 1u {vdd})
vrng  p_rng  0 pwl(0 {range*vdd} 1u {range*vdd})
vrngb p_rngb 0 pwl(0 {(1-range)*vdd} 1u {(1-range)*vdd})
vehd  p_ehd  0 pwl(0 0 1u 0)
xb_rstb p_rstb 0 0 vdd vdd rstb  sky130_fd_sc_hd__buf_2
xb_sel  p_sel  0 0 vdd vdd sel   sky130_fd_sc_hd__buf_2
xb_selb p_selb 0 0 vdd vdd selb  sky130_fd_sc_hd__buf_2
xb_rng  p_rng  0 0 vdd vdd rng   sky130_fd_sc_hd__buf_2
xb_rngb p_rngb 0 0 vdd vdd rngb  sky130_fd_sc_hd__buf_2
xb_cmp  p_rng  0 0 vdd vdd comp  sky130_fd_sc_hd__buf_2
xb_cmpb p_rngb 0 0 vdd vdd compb sky130_fd_sc_hd__buf_2
xb_ehd  p_ehd  0 0 vdd vdd ehold sky130_fd_sc_hd__buf_2

.control
op
let off0 = 1000*(v(e0) - v(vpos))
let off1 = 1000*(v(e1) - v(vpos))
let off2 = 1000*(v(e2) - v(vpos))
let off3 = 1000*(v(e3) - v(vpos))
let gg = v(xgrp.xch0.g)
echo "offset: E - VPOS of channels 0..3: $&off0 $&off1 $&off2 $&off3 mV; G0 = $&gg V; INT0 = $&v(xgrp.xch0.int) V"
* a regulated loop has G inside its range and E within tens of mV of VPOS
if abs(off0) < 50 & gg > 0.95 & gg < v(vdd) - 0.1
  echo "offset_mv = $&off0"
else
  echo "error: channel 0 not regulated at the operating point; offset_mv not measured"
end
.endc
.end
