r7_step: the row group with four columns, channels 0 and 1 stepped at frame 1's reset release, 11 frames
.param range=0
.param fs={range > 0.5 ? 33n : 3n}
.param tclk=39.0625n
.param tchange={776*tclk}
.option num_threads=1
* The kick of each reset release on INT wanders from frame to frame with the tolerance, by 0.9 mV
* at the default reltol and 9 uV at 1e-4, against tens of uV of late settling recorded here.
.option reltol=1e-5
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/mx_channel.spice
.include $ROOT/spice/mx_group.spice
.include $ROOT/spice/mx_colload.spice
.include $ROOT/spice/mx_column.spice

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
xld0 vdd 0 col0 selx selxb mx_colload
xld1 vdd 0 col1 selx selxb mx_colload
xld2 vdd 0 col2 selx selxb mx_colload
xld3 vdd 0 col3 selx selxb mx_colload
cl0 out0 0 1p
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p

* electrodes: channels 0 and 1 step when frame 1 starts integrating, 2 and 3 are references
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 pwl(0 0 {tchange} 0 {tchange+1n} {0.25*fs})
ie1 e1 0 pwl(0 {0.25*fs} {tchange} {0.25*fs} {tchange+1n} {0.5*fs})
ie2 e2 0 {0.25*fs}
ie3 e3 0 {0.5*fs}

* slot timing: RSTB, SEL and SELX repeat every frame, CLAMP every slot
* Each PWL repeats from its first edge (r=), so the op sees frame 0's levels at t = 0 with the
* reset held, row 0 selected and CLAMP high.
vrstb p_rstb 0 pwl(0 0 {136*tclk} 0 {136*tclk+1n} {vdd} {649*tclk} {vdd} {649*tclk+1n} 0 {776*tclk} 0)
+                r={136*tclk}
vsel  p_sel  0 pwl(0 {vdd} {19*tclk} {vdd} {19*tclk+1n} 0 {640*tclk} 0 {640*tclk+1n} {vdd} {659*tclk} {vdd})
+                r={19*tclk}
vselx p_selx 0 pwl(0 0 {20*tclk} 0 {20*tclk+1n} {vdd} {639*tclk} {vdd} {639*tclk+1n} 0 {660*tclk} 0)
+                r={20*tclk}
vclmp p_clmp 0 pwl(0 {vdd} {8*tclk} {vdd} {8*tclk+1n} 0 {20*tclk} 0 {20*tclk+1n} {vdd} {28*tclk} {vdd})
+                r={8*tclk}
vrng  p_rng  0 {range*vdd}
vehd  p_ehd  0 0
xbsel  p_sel  0 0 vdd vdd sel    sky130_fd_sc_hd__buf_2
xbselb p_sel  0 0 vdd vdd selb   sky130_fd_sc_hd__inv_2
xbrst  p_rstb 0 0 vdd vdd rstb   sky130_fd_sc_hd__buf_2
xbrng  p_rng  0 0 vdd vdd rng    sky130_fd_sc_hd__buf_2
xbrngb p_rng  0 0 vdd vdd rngb   sky130_fd_sc_hd__inv_2
xbcmp  p_rng  0 0 vdd vdd comp   sky130_fd_sc_hd__buf_2
xbcmpb p_rng  0 0 vdd vdd compb  sky130_fd_sc_hd__inv_2
xbehd  p_ehd  0 0 vdd vdd ehold  sky130_fd_sc_hd__buf_2
xbclp  p_clmp 0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_4
xbclpb p_clmp 0 0 vdd vdd clampb sky130_fd_sc_hd__inv_4
xbslx  p_selx 0 0 vdd vdd selx   sky130_fd_sc_hd__buf_2
xbslxb p_selx 0 0 vdd vdd selxb  sky130_fd_sc_hd__inv_2

.save v(out0) v(out1) v(out2) v(out3) v(e0) v(e1) v(rstb)

.control
let tclk = 39.0625n
let frames = 11
let tstop = 640*frames*tclk
tran 10n $&tstop 0 20n
set wr_vecnames
set wr_singlescale
wrdata r7_step.txt v(out0) v(out1) v(out2) v(out3) v(e0) v(e1) v(rstb)

* reads at clock 17 of row 0's slot
let n = 1
while n < frames
  let tread = (640*n + 17)*tclk
  let k = 0
  while k < 4
    let reading = 1e30
    meas tran reading find v(out{$&k}) at=$&tread > /dev/null
    if reading < 1e29
      echo "out{$&k}_f{$&n} = $&reading"
    end
    let k = k + 1
  end
  let n = n + 1
end
.endc
.end
