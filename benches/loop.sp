loop: phase margin of channel 0's regulation loop
.param range=0 frac=1.0
.param fs={range > 0.5 ? 33n : 3n}
.param isel=0
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/mx_channel.spice
.include $ROOT/spice/mx_group.spice
.include $ROOT/spice/mx_column.spice

vdd  vdd 0 {vdd}
vpos vpos_s 0 0.9
rpos vpos_s vpos 100

xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref
xgrp vdd 0 vpos vgmax nb_tail e0 e1 e2 e3 inn0 e1 e2 e3 col0 col1 col2 col3 sel selb rstb rng rngb
+    comp compb ehold mx_group

* Middlebrook probe between E0 and INN0
vprb inn0 e0 dc 0 ac {1-isel}
iprb 0 e0 dc 0 ac {isel}

* electrodes
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 {frac*fs}
ie1 e1 0 {frac*fs}
ie2 e2 0 {frac*fs}
ie3 e3 0 {frac*fs}

* columns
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

* reset held, row idle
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
* the .ac is void unless E0 is regulated
let e_off = v(e0) - v(vpos)
echo "loop: E0 - VPOS = $&e_off V"
if abs(e_off) > 0.05
  echo "error: operating point not regulated (E0 - VPOS = $&e_off V); the .ac is void"
end
ac dec 40 1 1g
alterparam isel=1
reset
ac dec 40 1 1g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.v(e0)/ac1.v(inn0)
let iy = -ac2.i(vprb)
let ti = (1 - iy)/iy
let tl = (tv*ti - 1)/(tv + ti + 2)
let mag = vdb(tl)
let ph = 180/pi*cph(tl)
let gdc = mag[0]
let fc1 = -1
let fc2 = -1
let ph1 = 1000
let ph2 = 1000
meas ac fc1 when mag=0 fall=1
meas ac fc2 when mag=0 fall=last
meas ac ph1 find ph when mag=0 fall=1
meas ac ph2 find ph when mag=0 fall=last

* the worse of the first and the last crossing
if fc1 > 0 & fc2 > 0 & ph1 < 999 & ph2 < 999 & gdc > 20 & abs(op1.e_off) < 0.05
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  let pm = pm1
  if pm2 < pm1
    let pm = pm2
  end
  echo "loop: dc gain $&gdc dB, crossing $&fc1 Hz ($&pm1 deg), last crossing $&fc2 Hz ($&pm2 deg)"
  echo "pm_deg = $&pm"
else
  echo "error: no 0 dB crossing found (dc loop gain $&gdc dB); pm_deg not measured"
end
.endc
.end
