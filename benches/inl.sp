inl: five-point linearity
.param range=0 frac=0
.param fs={range > 0.5 ? 33n : 3n}
.param tclk=39.0625n trel=0.5u
.param ts={trel + 512*tclk - 8*tclk}
.param ts2={ts + 640*tclk}
* reltol and the 50 ns cap from a convergence run (make inl-convergence), steps otherwise cut
* at the sources' corners
.param rtol=1e-4 tmax=50n
.option num_threads=1 klu
.option reltol={rtol}
.csparam tmaxc={tmax}
.csparam tsample={ts2+8*tclk}
.csparam tstrobe={ts2+17*tclk}
.csparam vddc={vdd}
.csparam lowrange={range}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.include $ROOT/build/xschem/mx_colsrc.spice
.include $ROOT/build/xschem/mx_cds.spice
.include $ROOT/build/xschem/mx_pixel.spice
.include $ROOT/build/xschem/mx_pixel_x30.spice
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

* electrodes
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 {frac*fs}
ie1 e1 0 {frac*fs}
ie2 e2 0 {frac*fs}
ie3 e3 0 {frac*fs}

* row 0 read at ts and ts2
* The second frame's read is used, so that the previous frame leaves its trace on G (the lag
* of its charge Cc dG) as in the whole chip.
vrstb p_rstb 0 pwl(0 0 {trel} 0 {trel+1n} {vdd} {ts+9*tclk} {vdd} {ts+9*tclk+1n} 0
+                 {ts+136*tclk} 0 {ts+136*tclk+1n} {vdd} {ts2+9*tclk} {vdd} {ts2+9*tclk+1n} 0)
vsel  p_sel  0 pwl(0 0 {ts} 0 {ts+1n} {vdd} {ts+19*tclk} {vdd} {ts+19*tclk+1n} 0
+                 {ts2} 0 {ts2+1n} {vdd} {ts2+19*tclk} {vdd} {ts2+19*tclk+1n} 0)
vselx p_selx 0 pwl(0 {vdd} {ts-tclk} {vdd} {ts-tclk+1n} 0 {ts+20*tclk} 0 {ts+20*tclk+1n} {vdd}
+                 {ts2-tclk} {vdd} {ts2-tclk+1n} 0)
vclmp p_clmp 0 pwl(0 {vdd} {ts+8*tclk} {vdd} {ts+8*tclk+1n} 0 {ts+20*tclk} 0 {ts+20*tclk+1n} {vdd}
+                 {ts2+8*tclk} {vdd} {ts2+8*tclk+1n} 0)
vrng  p_rng  0 {range*vdd}
vehd  p_ehd  0 0
vstb  strobe 0 pwl(0 0 {ts2+17*tclk} 0 {ts2+17*tclk+1n} {vdd})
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

.save v(out0) v(out1) v(out2) v(out3) v(strobe) v(xgrp.xch0.int) v(xgrp.xch0.xint.prng) v(vdd)

.control
set wr_vecnames
set wr_singlescale
* one record a point (inl_0 to inl_4)
set idx = 0
foreach f 0 0.25 0.5 0.75 1.0
  alterparam frac = $f
  reset
  tran 2n 46.3u 45.4u $&tmaxc
  set fn = inl_
  set fn = "$fn$idx"
  wrdata $fn v(out0) v(out1) v(out2) v(out3) v(strobe)
  let k = $idx + 1
  set idx = "$&k"
end
* full-scale INT recharged to VDD by the read
let vrst = -1
meas tran vrst find v(xgrp.xch0.int) at=tstrobe
if vrst gt 0
  let drst = 1000 * (vddc - vrst)
  echo "int_reset_mv = $&drst"
else
  echo "error: INT0 not found at the read; int_reset_mv not measured"
end
* range switch drop at CLAMP release, low range
if lowrange > 0.5
  let vint = -1
  let vplate = -1
  meas tran vint find v(xgrp.xch0.int) at=tsample
  * the switch sits between the plate and VDD, so its drop is read as INT plus VDD less the plate
  let vsw = v(xgrp.xch0.int) + v(vdd) - v(xgrp.xch0.xint.prng)
  meas tran vplate find vsw at=tsample
  if (vint gt 0) and (vplate gt 0)
    let drop = 1000 * (vplate - vint)
    echo "rng_drop_mv = $&drop"
  else
    echo "error: INT0 or the range plate not found at CLAMP release; rng_drop_mv not measured"
  end
end
.endc
.end
