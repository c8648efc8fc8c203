hold_release: G settling after the electrode hold opens

.include $ROOT/benches/pvt/$CORNER.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.include $ROOT/build/xschem/mx_ota_nhalf.spice
.include $ROOT/build/xschem/mx_ota_ihalf.spice
.include $ROOT/build/xschem/mx_integ.spice
.include $ROOT/build/xschem/mx_pixel.spice
.include $ROOT/build/xschem/mx_colsrc.spice
.include $ROOT/spice/mx_channel.spice
.include $ROOT/spice/mx_group.spice
.option num_threads=1
* G must resolve its 1 % band (about 0.35 mV) after 8 ms; at the default reltol of 1e-3 the
* transient drifts 0.4 mV from the operating point at fast_hot and never enters the band.
.option reltol=1e-5

.param fs=3n hold=0 scale=1 trel=1u tend=8m cc=0.15p tblank=8m
.csparam trelc={trel}
.csparam tendc={tend}
.csparam ccc={cc}
.csparam fsc={fs}
.csparam tblankc={tblank}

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
ie0 e0 0 {scale*fs/3}
ie1 e1 0 {scale*2*fs/3}
ie2 e2 0 {scale*fs}
ie3 e3 0 {scale*0.01*fs}

* column sinks and loads, pixels deselected
xcs0 col0 nb_col nb_casc 0 mx_colsrc
xcs1 col1 nb_col nb_casc 0 mx_colsrc
xcs2 col2 nb_col nb_casc 0 mx_colsrc
xcs3 col3 nb_col nb_casc 0 mx_colsrc
ccl0 col0 0 2p
ccl1 col1 0 2p
ccl2 col2 0 2p
ccl3 col3 0 2p

* reset held, high range, EHOLD high until trel when hold = 1
vrstb p_rstb 0 pwl(0 0 1 0)
vsel  p_sel  0 pwl(0 0 1 0)
vrng  p_rng  0 pwl(0 0 1 0)
vehd  p_ehd  0 pwl(0 {hold*vdd} {trel} {hold*vdd} {trel+1n} 0)
xb_rstb p_rstb 0 0 vdd vdd rstb  sky130_fd_sc_hd__buf_2
xb_sel  p_sel  0 0 vdd vdd sel   sky130_fd_sc_hd__buf_2
xb_selb p_sel  0 0 vdd vdd selb  sky130_fd_sc_hd__inv_2
xb_rng  p_rng  0 0 vdd vdd rng   sky130_fd_sc_hd__buf_2
xb_rngb p_rng  0 0 vdd vdd rngb  sky130_fd_sc_hd__inv_2
xb_cmp  p_rng  0 0 vdd vdd comp  sky130_fd_sc_hd__buf_2
xb_cmpb p_rng  0 0 vdd vdd compb sky130_fd_sc_hd__inv_2
xb_ehd  p_ehd  0 0 vdd vdd ehold sky130_fd_sc_hd__buf_2

.save v(vpos) v(e0) v(e1) v(e2) v(e3) v(ehold)
+ v(xgrp.xch0.g) v(xgrp.xch1.g) v(xgrp.xch2.g) v(xgrp.xch3.g)

.control
* working levels without the hold
* They are kept as strings in mV above 1 V, so that six digits resolve 1 uV.
alterparam hold=0
alterparam scale=1
reset
op
let tmp = 1000 * (v(xgrp.xch0.g) - 1)
set gw0 = "$&tmp"
let tmp = 1000 * (v(xgrp.xch1.g) - 1)
set gw1 = "$&tmp"
let tmp = 1000 * (v(xgrp.xch2.g) - 1)
set gw2 = "$&tmp"
let tmp = 1000 * (v(xgrp.xch3.g) - 1)
set gw3 = "$&tmp"
* every input x 1.01
alterparam scale=1.01
reset
op
let tmp = 1000 * (v(xgrp.xch0.g) - 1)
set gx0 = "$&tmp"
let tmp = 1000 * (v(xgrp.xch1.g) - 1)
set gx1 = "$&tmp"
let tmp = 1000 * (v(xgrp.xch2.g) - 1)
set gx2 = "$&tmp"
let tmp = 1000 * (v(xgrp.xch3.g) - 1)
set gx3 = "$&tmp"
* hold released at trel
alterparam hold=1
alterparam scale=1
reset
tran 100n $&tendc 0 2u
let fr = vector(4)
let fr[0] = 1/3
let fr[1] = 2/3
let fr[2] = 1
let fr[3] = 0.01
let gwv = vector(4)
let gwv[0] = 1 + 0.001 * $gw0
let gwv[1] = 1 + 0.001 * $gw1
let gwv[2] = 1 + 0.001 * $gw2
let gwv[3] = 1 + 0.001 * $gw3
let gxv = vector(4)
let gxv[0] = 1 + 0.001 * $gx0
let gxv[1] = 1 + 0.001 * $gx1
let gxv[2] = 1 + 0.001 * $gx2
let gxv[3] = 1 + 0.001 * $gx3
let k = 0
while k < 4
  set kk = "$&k"
  let gw = gwv[k]
  let band = abs(gxv[k] - gw)
  let nvt = band / ln(1.01)
  let iin = fr[k] * fsc
  let tau = ccc * nvt / iin
  let gh = -1
  let gend = -1
  let tlo = -1
  let thi = -1
  let tb = trelc - 10n
  meas tran gh find v(xgrp.xch{$kk}.g) at=$&tb
  meas tran gend find v(xgrp.xch{$kk}.g) at=$&tendc
  let glo = gw - band
  let ghi = gw + band
  meas tran tlo when v(xgrp.xch{$kk}.g)=$&glo cross=last
  meas tran thi when v(xgrp.xch{$kk}.g)=$&ghi cross=last
  if gh > 0 & gend > 0
    let bmv = 1000 * band
    let tau_us = 1e6 * tau
    let x0 = (gh - gw) / nvt
    let tcalc = 1e6 * tau * ln(abs(1 - exp(-x0)) / ln(1.01))
    echo "g{$kk}_hold = $&gh"
    echo "g{$kk}_work = $&gw"
    echo "band{$kk}_mv = $&bmv"
    echo "tau{$kk}_us = $&tau_us"
    echo "tset{$kk}_calc_us = $&tcalc"
    if abs(gend - gw) < band
      let ts = tlo
      if thi > ts
        let ts = thi
      end
      if ts > trelc
        let tset = 1e6 * (ts - trelc)
      else
        let tset = 0
      end
      echo "tset{$kk}_us = $&tset"
    else
      let left = 1000 * (gend - gw)
      let xe = (gend - gw) / nvt
      let test = 1e6 * (tendc - trelc + tau * ln(abs(1 - exp(-xe)) / ln(1.01)))
      let tset = test
      echo "note: channel {$kk} is still outside its band at tend; the remaining time is estimated"
      echo "g{$kk}_left_mv = $&left"
      echo "tset{$kk}_est_us = $&test"
    end
    if k = 3
      let tbl = 1e6 * tblankc
      if tset < tbl
        echo "check: hold_release_1pct_fs_settle_us $&tset $&tbl met"
      else
        echo "check: hold_release_1pct_fs_settle_us $&tset $&tbl missed"
      end
    end
  else
    echo "error: G of channel {$kk} not measured"
    if k = 3
      echo "check: hold_release_1pct_fs_settle_us nan 8000 missed"
    end
  end
  let k = k + 1
end
.endc
.end
