r3_follower: pixel follower and select into the loaded column, INT swept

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

* row 0 selected, load row off, CLAMP on
vsel sel_s 0 {vdd}
rsel sel_s sel_i 1k
vselx selx_s 0 0
rselx selx_s selx_i 1k
vclp clp_s 0 {vdd}
rclp clp_s clp_i 1k
xbsel   sel_i  0 0 vdd vdd sel    sky130_fd_sc_hd__buf_2
xbselb  sel_i  0 0 vdd vdd selb   sky130_fd_sc_hd__inv_2
xbselx  selx_i 0 0 vdd vdd selx   sky130_fd_sc_hd__buf_2
xbselxb selx_i 0 0 vdd vdd selxb  sky130_fd_sc_hd__inv_2
xbclp   clp_i  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_4
xbclpb  clp_i  0 0 vdd vdd clampb sky130_fd_sc_hd__inv_4

* INT swept through 1 kOhm
vint ints 0 1.8
rint ints int 1k
xpix vdd 0 int sel selb col mx_pixel
xcol vdd 0 col clamp clampb vcl nb_col nb_casc nb_cds out mx_column
xld  vdd 0 col selx selxb mx_colload
cl out 0 1p

.control
set num_threads=1
set numdgt=10
set noaskquit
let vv = @vsup[dc]
save col int xpix.s @m.xcol.xsrc.xms.msky130_fd_pr__nfet_01v8[id]
dc vint 1.0 $&vv 0.001
let n = length(v(col))
let vi = v(int)
let vc = v(col)
* sweep reaching VDD and covering the full-scale window
if (n gt 601) and (abs(vi[n-1] - vv) lt 1m)
  let dtop = (vc[n-1] - vc[n-2])/(vi[n-1] - vi[n-2])
  let g = deriv(vc)
  * full-scale window
  let wfs = vi ge (vv - 0.6 - 0.5m)
  let gmin = vecmin(g + 10*(1 - wfs))
  let ctop = vc[n-1]
  let cfs = -99
  let vfs = vv - 0.6
  meas dc cfs find v(col) at=$&vfs
  let drop = v(xpix.s) - vc
  let dmax = 1000*vecmax(drop)
  let isv = @m.xcol.xsrc.xms.msky130_fd_pr__nfet_01v8[id]
  let isink = 1e6*abs(isv[n-1])
  if cfs gt -1
    let gsf = (ctop - cfs)/0.6
    echo "dcol_dint_at_vdd = $&dtop"
    echo "dcol_dint_min = $&gmin"
    echo "col_at_vdd_v = $&ctop"
    echo "col_at_fs_v = $&cfs"
    echo "gsf_fs = $&gsf"
    echo "sel_drop_max_mv = $&dmax"
    echo "isink_ua = $&isink"
    if dtop ge 0.8
      echo "check: R3 dCOL/dINT at INT = VDD $&dtop, limit >= 0.8: PASS"
    else
      echo "check: R3 dCOL/dINT at INT = VDD $&dtop, limit >= 0.8: FAIL"
    end
    if dmax le 10
      echo "check: R3 select's largest drop over the sweep $&dmax mV, plan's limit <= 10 mV: PASS"
    else
      echo "check: R3 select's largest drop over the sweep $&dmax mV, plan's limit <= 10 mV: FAIL"
    end
  else
    echo "error: COL at INT = VDD - 0.6 V not measured"
  end
else
  echo "error: the sweep did not reach VDD"
end
.endc
.end
