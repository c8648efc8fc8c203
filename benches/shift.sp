shift: electrode shift of channel 0
.param range=0
.param fs={range > 0.5 ? 33n : 3n}
.param frac=0.01
.param tclk=39.0625n trel=0.5u
.param tend={trel + 512*tclk}
.option num_threads=1 reltol=1e-4 klu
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

* slot timing
vrstb p_rstb 0 pwl(0 0 {trel} 0 {trel+1n} {vdd} {tend+tclk} {vdd} {tend+tclk+1n} 0)
vsel  p_sel  0 pwl(0 0 {tend-8*tclk} 0 {tend-8*tclk+1n} {vdd})
vselb p_selb 0 pwl(0 {vdd} {tend-8*tclk} {vdd} {tend-8*tclk+1n} 0)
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

.csparam t1={trel + 1u}
.csparam t2={tend}
.csparam t0={trel}
.csparam fsc={fs}
.csparam lowrange={range}
.save v(e0) v(vpos) v(xgrp.xch0.int)
.control
* 1% of full scale
alterparam frac=0.01
reset
tran 5n 21u 0 50n
linearize v(e0) v(xgrp.xch0.int)
let int1 = v(xgrp.xch0.int)[floor(t2/5n)]
* full scale
alterparam frac=1.0
reset
tran 5n 21u 0 50n
linearize v(e0) v(xgrp.xch0.int)
let int2 = v(xgrp.xch0.int)[floor(t2/5n)]
* tran2 and tran4 are the linearized records
let n = length(tran2.v(e0))
let m = length(tran4.v(e0))
let i1 = floor(t1/5n)
let i2 = floor(t2/5n)
let dint = tran2.int1 - tran4.int2
echo "shift: INT0 at the end of integration: 1% $&tran2.int1 V, 100% $&tran4.int2 V"
if n > i2 & m > i2 & dint > 0.3
  let d = abs(tran4.v(e0) - tran2.v(e0))
  let dw = d[i1,i2]
  let sh = 1000*vecmax(dw)
  let e1m = 1000*(mean(tran2.v(e0)[i1,i2]) - 0.9)
  let e2m = 1000*(mean(tran4.v(e0)[i1,i2]) - 0.9)
  echo "shift: mean E0 - 0.9 V over the window: 1% $&e1m mV, 100% $&e2m mV"
  echo "shift_mv = $&sh"
  * INT0 capacitance from the difference of the two drops, in which offsets and feedthrough cancel
  let cint = 1e15*0.99*fsc*(t2 - t0)/dint
  if lowrange > 0.5
    echo "int_low_ff = $&cint"
  else
    echo "int_ff = $&cint"
  end
else
  echo "error: a run did not integrate (records $&n, $&m points; INT0 drop difference $&dint V); shift_mv not measured"
end
.endc
.end
