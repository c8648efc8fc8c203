startup: reference start-up from a supply ramp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.include $ROOT/build/xschem/mx_colsrc.spice
.include $ROOT/build/xschem/mx_cds.spice
.include $ROOT/spice/mx_column.spice
.param vdd=1.8

* supplies ramped in 10 us, mx_ref on its own branch to measure its current
vsup vdd 0 pwl(0 0 10u {vdd})
vref_i vdd vddr 0
vpos0 vpos0 0 pwl(0 0 10u 0.9)
rpos vpos0 vpos 100

xref vddr 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref

* NB_TAIL: op-amp tail (5 units)
xmt3 vdd nb_tail 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
* VGMAX: four G clamps
xgc0 vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc1 vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc2 vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc3 vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NB_COL, NB_CASC, NB_CDS and VCL: the four columns, CDS clamped
* COL sits at VDD, as no pixel drives it here.
xbclp  vdd 0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_2
xbclpb vdd 0 0 vdd vdd clampb sky130_fd_sc_hd__inv_2
xcol0 vdd 0 vdd clamp clampb vcl nb_col nb_casc nb_cds out0 mx_column
xcol1 vdd 0 vdd clamp clampb vcl nb_col nb_casc nb_cds out1 mx_column
xcol2 vdd 0 vdd clamp clampb vcl nb_col nb_casc nb_cds out2 mx_column
xcol3 vdd 0 vdd clamp clampb vcl nb_col nb_casc nb_cds out3 mx_column
clo0 out0 0 1p
clo1 out1 0 1p
clo2 out2 0 1p
clo3 out3 0 1p

* 1 TOhm keeps SU defined even where the start-up devices are missing
rsu xref.su 0 1e12

.save v(vdd) v(vpos) v(nb_tail) v(nb_col) v(nb_casc) v(nb_cds) v(vcl) v(vgmax) v(xref.su) i(vref_i)
.tran 5n 40u 0 20n uic

.control
set num_threads=1
run
let tr = 10u
let tend = 40u
* final values: the mean of the last microsecond
meas tran nb_tail_v avg v(nb_tail) from=39u to=40u
meas tran nb_col_v avg v(nb_col) from=39u to=40u
meas tran nb_casc_v avg v(nb_casc) from=39u to=40u
meas tran nb_cds_v avg v(nb_cds) from=39u to=40u
meas tran vcl_v avg v(vcl) from=39u to=40u
meas tran vgmax_v avg v(vgmax) from=39u to=40u
meas tran iref_avg avg i(vref_i) from=35u to=40u
let su_avg = -1
meas tran su_avg avg v(xref.su) from=39u to=40u
let ok = 1
* A reference that never starts sits at zero, which also looks settled, so every final value
* must first lie in a plausible window.
if (nb_tail_v < 0.4) | (nb_tail_v > 0.9)
  let ok = 0
end
if (nb_col_v < 0.4) | (nb_col_v > 0.9)
  let ok = 0
end
if (nb_cds_v < 0.4) | (nb_cds_v > 0.9)
  let ok = 0
end
if (nb_casc_v < 0.6) | (nb_casc_v > 1.2)
  let ok = 0
end
if (vcl_v < 0.65) | (vcl_v > 0.95)
  let ok = 0
end
if (vgmax_v < 1.2) | (vgmax_v > 1.8)
  let ok = 0
end
* last time each output is outside its 1% band (0 if never)
let late = 0
let e1 = abs(v(nb_tail) - nb_tail_v) gt 0.01*abs(nb_tail_v)
let late = max(late, vecmax(time*e1))
let e2 = abs(v(nb_col) - nb_col_v) gt 0.01*abs(nb_col_v)
let late = max(late, vecmax(time*e2))
let e3 = abs(v(nb_casc) - nb_casc_v) gt 0.01*abs(nb_casc_v)
let late = max(late, vecmax(time*e3))
let e4 = abs(v(nb_cds) - nb_cds_v) gt 0.01*abs(nb_cds_v)
let late = max(late, vecmax(time*e4))
let e5 = abs(v(vcl) - vcl_v) gt 0.01*abs(vcl_v)
let late = max(late, vecmax(time*e5))
let e6 = abs(v(vgmax) - vgmax_v) gt 0.01*abs(vgmax_v)
let late = max(late, vecmax(time*e6))
let settle = max(late - tr, 0)*1e6
let settled_at = late*1e6
let iref = iref_avg*1e6
* start-up released: SU well below MS3's threshold
let su_v = su_avg
let su_off = (su_v ge 0) and (su_v lt 0.2)
if ok = 1
  echo "settle_us = $&settle"
else
  echo "startup check failed: a bias output ended outside its window (the reference did not start)"
  echo "settle_us = 1000"
end
echo "settled_at_us = $&settled_at"
echo "nb_tail_v = $&nb_tail_v"
echo "nb_col_v = $&nb_col_v"
echo "nb_casc_v = $&nb_casc_v"
echo "nb_cds_v = $&nb_cds_v"
echo "vcl_v = $&vcl_v"
echo "vgmax_v = $&vgmax_v"
echo "iref_ua = $&iref"
if su_v ge 0
  echo "su_v = $&su_v"
else
  echo "error: SU not measured; su_off reads 0"
end
echo "su_off = $&su_off"
.endc
.end
