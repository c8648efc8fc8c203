r1_vcl_share: VCL and X at CLAMP release, four channels at full scale against one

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

.param tck=39.0625n t0={20*tck} tedge=1n
.param fsall=1
.param frac0=1 frac1={fsall} frac2={fsall} frac3={fsall}
.csparam tckc={tck}
.csparam t0c={t0}

* supplies
vsup vdd 0 {vdd}
vpos0 vpos0 0 0.9
rpos vpos0 vpos 100
xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref
* group bias loads (op-amp tail, G clamp replica)
xmt3 vdd nb_tail 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
xgc vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCL wire estimate
cwire vcl 0 50f

* controls through kit buffers
* The record starts in the previous row's slot, where the load row holds every column at its
* reset level. Row 0's slot starts at t0.
vsel sel_s 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
rsel sel_s sel_i 1k
vselx selx_s 0 pwl(0 {vdd} {t0-tck} {vdd} {t0-tck+tedge} 0)
rselx selx_s selx_i 1k
vclp clp_s 0 pwl(0 {vdd} {8*tck} {vdd} {8*tck+tedge} 0 {t0} 0 {t0+tedge} {vdd} {t0+8*tck} {vdd} {t0+8*tck+tedge} 0)
rclp clp_s clp_i 1k
xbsel   sel_i  0 0 vdd vdd sel    sky130_fd_sc_hd__buf_2
xbselb  sel_i  0 0 vdd vdd selb   sky130_fd_sc_hd__inv_2
xbselx  selx_i 0 0 vdd vdd selx   sky130_fd_sc_hd__buf_2
xbselxb selx_i 0 0 vdd vdd selxb  sky130_fd_sc_hd__inv_2
xbclp   clp_i  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_4
xbclpb  clp_i  0 0 vdd vdd clampb sky130_fd_sc_hd__inv_4

* row 0's INT, signal level until clock 9, then the reset level
vint0 ints0 0 pwl(0 {vdd-0.6*frac0} {t0+9*tck} {vdd-0.6*frac0} {t0+9*tck+2n} {vdd})
vint1 ints1 0 pwl(0 {vdd-0.6*frac1} {t0+9*tck} {vdd-0.6*frac1} {t0+9*tck+2n} {vdd})
vint2 ints2 0 pwl(0 {vdd-0.6*frac2} {t0+9*tck} {vdd-0.6*frac2} {t0+9*tck+2n} {vdd})
vint3 ints3 0 pwl(0 {vdd-0.6*frac3} {t0+9*tck} {vdd-0.6*frac3} {t0+9*tck+2n} {vdd})
rint0 ints0 int0 1k
rint1 ints1 int1 1k
rint2 ints2 int2 1k
rint3 ints3 int3 1k

* four columns
xpix0 vdd 0 int0 sel selb col0 mx_pixel
xpix1 vdd 0 int1 sel selb col1 mx_pixel
xpix2 vdd 0 int2 sel selb col2 mx_pixel
xpix3 vdd 0 int3 sel selb col3 mx_pixel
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

.control
set num_threads=1
set numdgt=10
set noaskquit
set nmeas = 0
* four channels at full scale (fs4), then channel 0 alone (fs1)
foreach fs 1 0
  if $fs = 1
    set run = fs4
  else
    set run = fs1
  end
  alterparam fsall=$fs
  reset
  save vcl clamp clampb out0 col0 col1 xcol0.xcds.x xcol1.xcds.x
  tran 0.1n 1523.4375n 0 0.2n
  let vv = @vsup[dc]
  let tstart = t0c - tckc
  * CLAMP release at clock 8, where its edge starts and the switches are still fully on
  let trel = t0c + 8*tckc
  let tkick = trel + 20n
  let tread = t0c + 17*tckc
  let thold = t0c + 9*tckc - 1n
  let tclr0 = trel - 2n
  let v90 = 0.9*vv
  let v10 = 0.1*vv
  let v50 = 0.5*vv
  * sentinels, because a failed meas keeps its old value
  let vset = -99
  let tn = -1
  let tp = -1
  let t50 = -1
  let vmax = -99
  let vmin = 99
  let kmax = -99
  let kmin = 99
  let out0r = -99
  let x0h = -99
  let vclr = -99
  let x0r = -99
  let vcle = -99
  meas tran vset avg v(vcl) from=$&tstart to=$&t0c
  meas tran tn when v(clamp)=$&v90 fall=1 td=$&tclr0
  meas tran tp when v(clampb)=$&v10 rise=1 td=$&tclr0
  meas tran t50 when v(clamp)=$&v50 fall=1 td=$&tclr0
  meas tran vmax max v(vcl) from=$&t0c to=$&trel
  meas tran vmin min v(vcl) from=$&t0c to=$&trel
  meas tran kmax max v(vcl) from=$&trel to=$&tkick
  meas tran kmin min v(vcl) from=$&trel to=$&tkick
  meas tran out0r find v(out0) at=$&tread
  meas tran x0h find v(xcol0.xcds.x) at=$&thold
  meas tran vclr find v(vcl) at=$&trel
  meas tran x0r find v(xcol0.xcds.x) at=$&trel
  if (vset gt 0) and (tn gt 0) and (tp gt 0) and (t50 gt 0) and (vmax gt 0) and (vmin lt 9) and (kmax gt 0) and (kmin lt 9) and (out0r gt -1) and (x0h gt -1) and (vclr gt -1) and (x0r gt -1)
    meas tran vcle find v(vcl) at=$&t50
    if vcle gt -1
      let tfirst = tn
      if tp lt tn
        let tfirst = tp
      end
      let vcl_rel = 1000*(vclr - vset)
      let x0_rel = 1000*(x0r - vset)
      * X0 held sits about 2 mV below VCL in every run, from the switches' charge injection
      let x0_hold = 1000*(x0h - vset)
      let vcl_edge = 1000*(vcle - vset)
      let sag = 1000*(vmin - vset)
      if abs(vmax - vset) gt abs(vmin - vset)
        let sag = 1000*(vmax - vset)
      end
      let kick = 1000*(kmin - vset)
      if abs(kmax - vset) gt abs(kmin - vset)
        let kick = 1000*(kmax - vset)
      end
      * OUT0 and VCL's settled value kept apart in mV so that the difference keeps microvolts
      let out0_mv = 1000*(out0r - vset)
      let vset_mv = 1000*(vset - 0.7)
      let tedge_ns = (tfirst - trel)*1e9
      echo "vcl_settled_v_$run = $&vset"
      echo "clamp_edge_ns_$run = $&tedge_ns"
      echo "vcl_rel_mv_$run = $&vcl_rel"
      echo "x0_rel_mv_$run = $&x0_rel"
      echo "x0_hold_mv_$run = $&x0_hold"
      echo "vcl_edge_mv_$run = $&vcl_edge"
      echo "vcl_kick_mv_$run = $&kick"
      echo "vcl_sag_mv_$run = $&sag"
      echo "out0_read_v_$run = $&out0r"
      if abs(vcl_rel) lt 1
        echo "check: R1 VCL at CLAMP release, $run: $&vcl_rel mV, limit 1 mV: PASS"
      else
        echo "check: R1 VCL at CLAMP release, $run: $&vcl_rel mV, limit 1 mV: FAIL"
      end
      if abs(x0_rel) lt 1
        echo "check: R1 X0 at CLAMP release, $run: $&x0_rel mV, limit 1 mV: PASS"
      else
        echo "check: R1 X0 at CLAMP release, $run: $&x0_rel mV, limit 1 mV: FAIL"
      end
      * kept as strings for the comparison
      set vcl_{$run} = "$&vcl_rel"
      set x0_{$run} = "$&x0_rel"
      set x0h_{$run} = "$&x0_hold"
      set out0_{$run} = "$&out0_mv"
      set vset_{$run} = "$&vset_mv"
      let nm = $nmeas + 1
      set nmeas = "$&nm"
    else
      echo "error: run $run: VCL at CLAMP's 50% crossing not measured"
    end
  else
    echo "error: run $run: a CLAMP edge, VCL's settled value or extremes, VCL or X0 at the release, OUT0 at the read or X0 held was not measured"
  end
end
if $nmeas = 2
  let dvcl = ($vcl_fs4) - ($vcl_fs1)
  let dx0 = ($x0_fs4) - ($x0_fs1)
  let dx0h = ($x0h_fs4) - ($x0h_fs1)
  let dout0 = ($out0_fs4) - ($out0_fs1) + ($vset_fs4) - ($vset_fs1)
  echo "dvcl_rel_mv = $&dvcl"
  echo "dx0_rel_mv = $&dx0"
  echo "dx0_hold_mv = $&dx0h"
  echo "dout0_mv = $&dout0"
  if abs(dx0h) lt 1
    echo "check: R1 X0 held after the release, four channels at FS against channel 0 alone: $&dx0h mV, limit 1 mV: PASS"
  else
    echo "check: R1 X0 held after the release, four channels at FS against channel 0 alone: $&dx0h mV, limit 1 mV: FAIL"
  end
  if abs(dout0) lt 1
    echo "check: R1 OUT0 at the read, four channels at FS against channel 0 alone: $&dout0 mV, limit 1 mV: PASS"
  else
    echo "check: R1 OUT0 at the read, four channels at FS against channel 0 alone: $&dout0 mV, limit 1 mV: FAIL"
  end
else
  echo "error: only $nmeas of the 2 runs measured: no comparison"
end
.endc
.end
