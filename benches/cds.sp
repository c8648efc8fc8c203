cds: CDS settling and loop stability

.param vdd=1.8
.param t0=100n tclr=412.5n t1=450n t2=1450n tend=2450n tedge=2n
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.include $ROOT/build/xschem/mx_colsrc.spice
.include $ROOT/build/xschem/mx_pixel.spice
.include $ROOT/build/xschem/mx_pixel_x30.spice
.include $ROOT/build/xschem/mx_cds.spice
.include $ROOT/spice/mx_column.spice
.include $ROOT/spice/mx_colload.spice

* supplies
vdd  vdd 0 {vdd}
vpos vpos_s 0 0.9
rpos vpos_s vpos 100

* reference
xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref

* pixel under test, INT stepped through 1 kOhm
vint step 0 pwl(0 {vdd-0.6} {t1} {vdd-0.6} {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} {vdd-0.6})
rint step int 1k
xpix vdd 0 int sel selb col mx_pixel

* column, its other rows and the next stage's 1 pF
* visink also carries C_C's current, which is zero once OUT has settled.
visink col colk 0
xcol vdd 0 colk clamp clampb vcl nb_col nb_casc nb_cds out mx_column
xld  vdd 0 col selx selxb mx_colload
cload out 0 1p

* Tian probe at mx_cds's net tie RLP (N to NG), idle in the transient
vlp xcol.xcds.n xcol.xcds.ng dc 0 ac 0
ilp 0 xcol.xcds.n dc 0 ac 0

* controls through kit buffers
vsel  sel_s  0 pwl(0 0 {t0} 0 {t0+1n} {vdd})
rsel  sel_s  sel_i  1k
vselx selx_s 0 pwl(0 {vdd} {t0-39n} {vdd} {t0-38n} 0)
rselx selx_s selx_i 1k
vclp  clp_s  0 pwl(0 {vdd} {tclr} {vdd} {tclr+1n} 0)
rclp  clp_s  clp_i  1k
xbsel   sel_i  0 0 vdd vdd sel    sky130_fd_sc_hd__buf_2
xbselb  sel_i  0 0 vdd vdd selb   sky130_fd_sc_hd__inv_2
xbselx  selx_i 0 0 vdd vdd selx   sky130_fd_sc_hd__buf_2
xbselxb selx_i 0 0 vdd vdd selxb  sky130_fd_sc_hd__inv_2
xbclp   clp_i  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_2
xbclpb  clp_i  0 0 vdd vdd clampb sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set noaskquit

* settling
save out step int col clamp sel xcol.xcds.x vcl visink#branch
tran 0.1n 2450n 0 0.2n
set wr_vecnames
wrdata cds_step.txt v(out) v(step)
let vlo = v(step)[0]
let vmid = vlo + 0.3
let t1 = 450n
let t2 = 1450n
let tend = 2450n
let tx_up = -1
let tx_dn = -1
let vf_up = -99
let vf_dn = -99
meas tran tx_up when v(step)=$&vmid rise=1
meas tran tx_dn when v(step)=$&vmid fall=1
meas tran vf_up avg v(out) from=1400n to=1445n
meas tran vf_dn avg v(out) from=2400n to=2445n
let vcl_avg = -99
let isink_avg = -99
meas tran vcl_avg avg v(vcl) from=2400n to=2445n
meas tran isink_avg avg i(visink) from=2400n to=2445n
let isink = isink_avg*1e6
if (vcl_avg gt -1) and (isink_avg gt -1)
  echo "vcl_v = $&vcl_avg"
  echo "isink_ua = $&isink"
end
let ok = (tx_up gt 0) and (tx_dn gt 0) and (vf_up gt -1) and (vf_dn gt -1)
if ok
  * last sample outside the 1 mV band
  let bad_up = (abs(v(out) - vf_up) gt 1m) and (time ge tx_up) and (time lt t2)
  let bad_dn = (abs(v(out) - vf_dn) gt 1m) and (time ge tx_dn) and (time lt tend)
  let tl_up = vecmax(bad_up * time)
  let tl_dn = vecmax(bad_dn * time)
  let s_up = (tl_up - tx_up) * 1e9
  let s_dn = (tl_dn - tx_dn) * 1e9
  let swing = (vf_up - vf_dn) * 1e3
  echo "settle_up_ns = $&s_up"
  echo "settle_down_ns = $&s_dn"
  echo "step_out_mv = $&swing"
  * settled well before the next step, with the step seen at OUT
  let fine = (tl_up gt tx_up) and (tl_dn gt tx_dn) and (tl_up lt t2 - 100n) and (tl_dn lt tend - 100n) and (swing gt 300)
  if fine
    let settle = s_up
    if s_dn gt s_up
      let settle = s_dn
    end
    echo "settle_ns = $&settle"
  else
    echo "cds: OUT did not settle inside its window, or the step did not reach OUT: no settle_ns"
  end
else
  echo "cds: a step edge or a final value was not found: no settle_ns"
end

* stability in the amplifying phase, RLP opened
let vsel_on = @vdd[dc]
alter @vsel[dc] = $&vsel_on
alter @vselx[dc] = 0
alter @vclp[dc] = 0
alter @vint[dc] = $&vlo
* RLP is opened through its model, because the extraction renumbers the device. It is the
* only metal-4 resistor in this bench.
altermod sky130_fd_pr__res_generic_m4 rsh=1e12
save all
op
print v(out) v(xcol.xcds.x) v(xcol.xcds.n) v(xcol.xcds.t) v(col) v(vcl)
* X and N float in this phase, so their DC is set by leakage. The margin counts only with OUT
* between VCL - 0.1 V and VCL + 0.75 V.
let inrange = (v(out) gt v(vcl) - 0.1) and (v(out) lt v(vcl) + 0.75)
save xcol.xcds.n vlp#branch
alter @vlp[acmag] = 1
alter @ilp[acmag] = 0
ac dec 20 1k 10g
let vv = v(xcol.xcds.n)
let iv = vlp#branch
alter @vlp[acmag] = 0
alter @ilp[acmag] = 1
ac dec 20 1k 10g
let vi = v(xcol.xcds.n)
let ii = vlp#branch
let tl = -1/(1 - 1/(2*(ac1.iv*vi - ac1.vv*ii) + ac1.vv + ii))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=$&fc
if (fc gt 0) and (phc gt -900) and op1.inrange
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  echo "ugf_mhz = $&fc_mhz"
  echo "pm_deg = $&pm"
else
  echo "cds: the loop gain has no unity crossing, or the operating point is out of range: no pm_deg"
end
.endc
.end
