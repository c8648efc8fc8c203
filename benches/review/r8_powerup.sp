r8_powerup: whole chip powered up from zero, electrodes after the first integration

.include $ROOT/benches/pvt/$CORNER.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.include $ROOT/build/xschem/mx_ota_nhalf.spice
.include $ROOT/build/xschem/mx_ota_ihalf.spice
.include $ROOT/build/xschem/mx_integ.spice
.include $ROOT/build/xschem/mx_pixel.spice
.include $ROOT/build/xschem/mx_pixel_x30.spice
.include $ROOT/build/xschem/mx_colsrc.spice
.include $ROOT/build/xschem/mx_cds.spice
.include $ROOT/spice/mx_channel.spice
.include $ROOT/spice/mx_group.spice
.include $ROOT/spice/mx_colload.spice
.include $ROOT/spice/mx_column.spice
.include $ROOT/build/review/mx_top.spice
.option num_threads=1

.param fs=3n tclk=39.0625n
* RSTN rises once the reference has settled, and HOLD falls after it
.param tramp=10u trstn=20u thold=22u
.param tstop={trstn + 26.2u}
.csparam tstopc={tstop}
.csparam trstnc={trstn}
.csparam tholdc={thold - 0.1u}
.csparam vddc={vdd}
.csparam tclkc={tclk}

* supplies ramped from zero
vdd  vdd 0 pwl(0 0 {tramp} {vdd})
vpos vpos_s 0 pwl(0 0 {tramp} 0.9)
rpos vpos_s vpos 100

* electrodes at 0, 1%, 100% and 50% of full scale from t = 0
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 0
ie1 e1 0 {0.01*fs}
ie2 e2 0 {fs}
ie3 e3 0 {0.5*fs}

* digital inputs, clock from the ramp's end, HOLD high until thold
vclk clk_s 0 pulse(0 {vdd} {tramp+19.53125n} 1n 1n 18.53125n 39.0625n)
rclk clk_s clk 1k
vhld hld_s 0 pwl(0 0 {tramp} {vdd} {thold} {vdd} {thold+1n} 0)
rhld hld_s hold 1k
vrst rst_s 0 pwl(0 0 {trstn} 0 {trstn+1n} {vdd})
rrst rst_s rstn 1k
vrng rng_s 0 0
rrng rng_s range 1k

xtop vdd 0 vpos e0 e1 e2 e3 clk rstn range hold out0 out1 out2 out3 valid frame mx_top

* output loads
cl0 out0 0 1p
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p
clv valid 0 50f
clf frame 0 50f

.save v(vdd) v(vpos) v(e0) v(e1) v(e2) v(e3) v(out0) v(out1) v(out2) v(out3) v(frame) v(valid)
+ v(xtop.clamp) v(xtop.ehold) v(xtop.rstb) v(xtop.vgmax)
+ v(xtop.xgrp.xch0.g) v(xtop.xgrp.xch1.g) v(xtop.xgrp.xch2.g) v(xtop.xgrp.xch3.g)

.control
tran 10n $&tstopc 0 20n uic
let vhalf = 0.5 * vddc
* first integration after RSTN, from row 0's reset release to the CLAMP fall after the second
* FRAME rise
let tint0 = -1
let tf2 = -1
let tend = -1
meas tran tint0 when v(xtop.rstb)=vhalf rise=1 td=$&trstnc
meas tran tf2 when v(frame)=vhalf rise=2 td=$&trstnc
if tf2 > trstnc
  meas tran tend when v(xtop.clamp)=vhalf fall=1 td=$&tf2
end
if tend > tf2 & tint0 > trstnc & tf2 > trstnc
  let tint_us = 1e6 * (tend - tint0)
  echo "note: first integration from $&tint0 s to $&tend s"
  echo "tint_us = $&tint_us"
  let tread = tend + 9 * tclkc
  let ovec = vector(4)
  let k = 0
  while k < 4
    set kk = "$&k"
    let dv = -1
    let dhi = -1
    let dlo = 1
    let gv = -1
    let ov = -1
    let ed = v(e{$kk}) - v(vpos)
    meas tran dv find ed at=$&tend
    meas tran dhi max ed from=$&tint0 to=$&tend
    meas tran dlo min ed from=$&tint0 to=$&tend
    meas tran gv find v(xtop.xgrp.xch{$kk}.g) at=$&tend
    meas tran ov find v(out{$kk}) at=$&tread
    let emv = 1000 * dv
    let emax = 1000 * abs(dhi)
    if abs(dlo) > abs(dhi)
      let emax = 1000 * abs(dlo)
    end
    let eabs = abs(emv)
    echo "e{$kk}_end_mv = $&emv"
    echo "e{$kk}_max_mv = $&emax"
    echo "g{$kk}_end = $&gv"
    let ovec[k] = ov
    if eabs < 10
      echo "check: ch{$kk}_abs_e_minus_vpos_mv_after_first_integration $&eabs 10 met"
    else
      echo "check: ch{$kk}_abs_e_minus_vpos_mv_after_first_integration $&eabs 10 missed"
    end
    let k = k + 1
  end
  * first read against nominal (channel 0 is the zero level)
  let rd1 = 100 * (ovec[1] - ovec[0]) / (0.01 * 0.6)
  let rd2 = 100 * (ovec[2] - ovec[0]) / 0.6
  let rd3 = 100 * (ovec[3] - ovec[0]) / (0.5 * 0.6)
  echo "rd1_pct = $&rd1"
  echo "rd2_pct = $&rd2"
  echo "rd3_pct = $&rd3"
  * VALID at the first read
  * VALID is blanked for 320 frames after the hold, so this read must not be marked valid.
  let vmax = -1
  let twin = tend + 12 * tclkc
  meas tran vmax max v(valid) from=$&tend to=$&twin
  if vmax > -0.5
    if vmax > vhalf
      echo "valid_f1 = 1"
      let er2 = rd2 - 100
      let er3 = rd3 - 100
      if abs(er2) < 2
        echo "check: fs_read_err_pct_at_first_valid $&er2 2 met"
      else
        echo "check: fs_read_err_pct_at_first_valid $&er2 2 missed"
      end
      if abs(er3) < 2
        echo "check: half_fs_read_err_pct_at_first_valid $&er3 2 met"
      else
        echo "check: half_fs_read_err_pct_at_first_valid $&er3 2 missed"
      end
    else
      echo "valid_f1 = 0"
      echo "note: VALID is low at the first read after RSTN (blanked)"
    end
    if vmax > vhalf
      echo "check: first_read_after_hold_blanked 1 0 missed"
    else
      echo "check: first_read_after_hold_blanked 0 0 met"
    end
  else
    echo "error: VALID not measured at the first read"
  end
else
  echo "error: no first integration found after RSTN (reset release or FRAME edges missing)"
  echo "check: ch0_abs_e_minus_vpos_mv_after_first_integration nan 10 missed"
end
* G when the hold opened
let k = 0
while k < 4
  set kk = "$&k"
  let gh = -1
  meas tran gh find v(xtop.xgrp.xch{$kk}.g) at=$&tholdc
  if gh > -0.5
    echo "g{$kk}_hold = $&gh"
  else
    echo "error: G of channel {$kk} before the hold's release not measured"
  end
  let k = k + 1
end
.endc
.end
