crosstalk: neighbours of an overloaded channel

.param range=0
.param fs={range > 0.5 ? 33n : 3n}
.param agg=0.5
.param tclk=39.0625n trel=0.5u
.param tf1={trel + 512*tclk}
.param tf2={tf1 + 640*tclk}
.param tstop={trel + 45u}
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

* electrodes, channel 0 stepped at trel
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 pwl(0 {0.5*fs} {trel} {0.5*fs} {trel+10n} {agg*fs})
ie1 e1 0 {0.5*fs}
ie2 e2 0 {0.5*fs}
ie3 e3 0 {0.5*fs}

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

* row 0 controls (frame edges 9 clocks before tf1 and tf2)
vrstb p_rstb 0 pwl(0 0 {trel} 0 {trel+1n} {vdd} {tf1+tclk} {vdd} {tf1+tclk+1n} 0
+                 {tf1+128*tclk} 0 {tf1+128*tclk+1n} {vdd} {tf2+tclk} {vdd} {tf2+tclk+1n} 0)
vsel  p_sel  0 pwl(0 0 {tf1-8*tclk} 0 {tf1-8*tclk+1n} {vdd} {tf1+11*tclk} {vdd} {tf1+11*tclk+1n} 0
+                 {tf2-8*tclk} 0 {tf2-8*tclk+1n} {vdd} {tf2+11*tclk} {vdd} {tf2+11*tclk+1n} 0)
vselb p_selb 0 pwl(0 {vdd} {tf1-8*tclk} {vdd} {tf1-8*tclk+1n} 0 {tf1+11*tclk} 0 {tf1+11*tclk+1n} {vdd}
+                 {tf2-8*tclk} {vdd} {tf2-8*tclk+1n} 0 {tf2+11*tclk} 0 {tf2+11*tclk+1n} {vdd})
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

.csparam t1={trel}
.csparam t2={tstop}
.save v(e0) v(e1) v(e2) v(e3) v(xgrp.xch0.int) v(xgrp.xch0.g) v(vgmax)
.control
* reference run, aggressor at 50%
alterparam agg=0.5
reset
tran 5n $&t2 0 50n
linearize v(e1) v(e2) v(e3)
* aggressor at twice full scale
alterparam agg=2.0
reset
tran 5n $&t2 0 50n
meas tran int0min min v(xgrp.xch0.int)
meas tran g0max max v(xgrp.xch0.g)
let gmargin = g0max - v(vgmax)[0]
echo "crosstalk: aggressor INT0 min $&int0min V, G0 max $&g0max V ($&gmargin V above VGMAX)"
linearize v(e1) v(e2) v(e3)
* tran2 and tran4 are the linearized records
let n = length(tran2.v(e1))
let m = length(tran4.v(e1))
let i1 = floor(t1/5n)
let i2 = floor(t2/5n) - 1
if n > i2 & m > i2 & tran3.int0min < 1.0
  let d1 = vecmax(abs(tran4.v(e1)[i1,i2] - tran2.v(e1)[i1,i2]))
  let d2 = vecmax(abs(tran4.v(e2)[i1,i2] - tran2.v(e2)[i1,i2]))
  let d3 = vecmax(abs(tran4.v(e3)[i1,i2] - tran2.v(e3)[i1,i2]))
  let xt = 1000*d1
  if d2 > d1
    let xt = 1000*d2
  end
  if 1000*d3 > xt
    let xt = 1000*d3
  end
  echo "crosstalk: neighbours E1 E2 E3 largest moves $&d1 $&d2 $&d3 V"
  echo "xtalk_mv = $&xt"
else
  echo "error: the aggressor did not overload or a record is short; xtalk_mv not measured"
end
.endc
.end
