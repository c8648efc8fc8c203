r12_cds_window: CDS input window, X from VCL to VCL + 0.5 V

.include $ROOT/benches/pvt/$CORNER.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.include $ROOT/build/xschem/mx_colsrc.spice
.include $ROOT/build/xschem/mx_pixel.spice
.include $ROOT/build/xschem/mx_pixel_x30.spice
.include $ROOT/build/xschem/mx_cds.spice
.include $ROOT/spice/mx_column.spice
.include $ROOT/spice/mx_colload.spice
.option num_threads=1

vsup vdd 0 {vdd}
vpos0 vpos0 0 0.9
rpos vpos0 vpos 100
xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref
* group bias loads (op-amp tail, G clamp replica)
xmt3 vdd nb_tail 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
xgc vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire vcl 0 50f

* CLAMP released at 300 ns, load row off
vclp clp_s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rclp clp_s clp_i 1k
xbclp   clp_i  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_4
xbclpb  clp_i  0 0 vdd vdd clampb sky130_fd_sc_hd__inv_4
vselx selx_s 0 0
rselx selx_s selx_i 1k
xbselx  selx_i 0 0 vdd vdd selx   sky130_fd_sc_hd__buf_2
xbselxb selx_i 0 0 vdd vdd selxb  sky130_fd_sc_hd__inv_2

* COL ramped through 1 kOhm in place of the pixel, so that X can go past the pixel's window
* X rises at about 15 mV/us, so the amplifier lags it by a constant 0.2 mV that the line fit
* removes.
vcol cols 0 pwl(0 0.35 1u 0.35 41u 1.05)
rcol cols col 1k
xcol vdd 0 col clamp clampb vcl nb_col nb_casc nb_cds out mx_column
xld  vdd 0 col selx selxb mx_colload
cl out 0 1p

.control
set num_threads=1
set numdgt=10
set noaskquit
save out vcl xcol.xcds.x xcol.xcds.n xcol.xcds.t xcol.xcds.d1
+ @m.xcol.xcds.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcol.xcds.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcol.xcds.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcol.xcds.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcol.xcds.xm5.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 41.5u 0 10n
let vv = @vsup[dc]
let vclv = -99
meas tran vclv avg v(vcl) from=800n to=1u
let ttop = -1
if vclv gt 0
  let top = vclv + 0.5
  meas tran ttop when v(xcol.xcds.x)=$&top rise=1 td=1u
end
if (vclv gt 0) and (ttop gt 1u)
  let xv = v(xcol.xcds.x)
  * window from the ramp's start to X at VCL + 0.5 V
  let w = (time ge 1u) and (time le ttop)
  let big = 10*(1 - w)
  let m1 = v(xcol.xcds.d1) - v(xcol.xcds.t) - @m.xcol.xcds.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = v(out) - v(xcol.xcds.t) - @m.xcol.xcds.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m3 = vv - v(xcol.xcds.d1) - abs(@m.xcol.xcds.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m4 = vv - v(out) - abs(@m.xcol.xcds.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m5 = v(xcol.xcds.t) - @m.xcol.xcds.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let tmin = vecmin(v(xcol.xcds.t) + big)
  let a1 = 1000*vecmin(m1 + big)
  let a2 = 1000*vecmin(m2 + big)
  let a3 = 1000*vecmin(m3 + big)
  let a4 = 1000*vecmin(m4 + big)
  let a5 = 1000*vecmin(m5 + big)
  let amin = a1
  if a2 lt amin
    let amin = a2
  end
  if a3 lt amin
    let amin = a3
  end
  if a4 lt amin
    let amin = a4
  end
  if a5 lt amin
    let amin = a5
  end
  * least-squares lines against X over the window
  * The straight part of N - X is the loop gain's gain error, which G_cds already counts, so
  * only the rest is the follower error.
  let sw = mean(w)
  let mx = mean(xv*w)/sw
  let vxx = mean((xv - mx)*(xv - mx)*w)
  let trk = v(xcol.xcds.n) - xv
  let et = mean(trk*w)/sw
  let st = mean((xv - mx)*(trk - et)*w)/vxx
  let ferr = 1000*vecmax(abs((trk - et - st*(xv - mx))*w))
  let nxmax = vecmax(trk - big)
  let nxmin = vecmin(trk + big)
  let nxspan = 1000*(nxmax - nxmin)
  let slope = 1000*st
  let mo = mean(v(out)*w)/sw
  let so = mean((xv - mx)*(v(out) - mo)*w)/vxx
  let odev = 1000*vecmax(abs((v(out) - mo - so*(xv - mx))*w))
  let omax = vecmax(v(out)*w)
  let xlo = 1000*(vecmin(xv + big) - vclv)
  echo "vcl_v = $&vclv"
  echo "x_start_rel_mv = $&xlo"
  echo "tail_vds_min_v = $&tmin"
  echo "vds_vdsat_min_mv_M1 = $&a1"
  echo "vds_vdsat_min_mv_M2 = $&a2"
  echo "vds_vdsat_min_mv_M3 = $&a3"
  echo "vds_vdsat_min_mv_M4 = $&a4"
  echo "vds_vdsat_min_mv_M5 = $&a5"
  echo "vds_vdsat_min_mv = $&amin"
  echo "follower_err_mv = $&ferr"
  echo "nx_span_mv = $&nxspan"
  echo "nx_slope_mv_per_v = $&slope"
  echo "out_line_dev_mv = $&odev"
  echo "gain_out_x = $&so"
  echo "out_max_v = $&omax"
  if tmin ge 0.15
    echo "check: R12 tail Vds over the window $&tmin V, limit >= 0.15 V: PASS"
  else
    echo "check: R12 tail Vds over the window $&tmin V, limit >= 0.15 V: FAIL"
  end
  if amin ge 50
    echo "check: R12 least Vds - Vdsat of the OTA's devices $&amin mV, limit >= 50 mV: PASS"
  else
    echo "check: R12 least Vds - Vdsat of the OTA's devices $&amin mV, limit >= 50 mV: FAIL"
  end
  if ferr le 1
    echo "check: R12 follower error (N - X off its line) $&ferr mV, limit <= 1 mV: PASS"
  else
    echo "check: R12 follower error (N - X off its line) $&ferr mV, limit <= 1 mV: FAIL"
  end
else
  echo "error: VCL not measured, or X never reached VCL + 0.5 V"
end
.endc
.end
