r9_range: whole chip through a change from the high to the low range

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

.param fs=3n rstart=0 trng=45u
* nVt of M9 at 30 pA, tt (hold_release: 0.301 mV = nVt ln 1.01)
.param nvt=30.2m
* rstart = 1 keeps RANGE high from the start
.param tstop={rstart > 0.5 ? 51.2u : 101.2u}
.csparam tstopc={tstop}
.csparam trngc={trng}
.csparam vddc={vdd}
.csparam rstartc={rstart}
.csparam nvtc={nvt}

* supplies
vdd  vdd 0 {vdd}
vpos vpos_s 0 0.9
rpos vpos_s vpos 100

* electrodes at 1% and 50% of the high range's full scale, in both ranges
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 {0.01*fs}
ie1 e1 0 {0.5*fs}
ie2 e2 0 {0.01*fs}
ie3 e3 0 {0.5*fs}

* digital inputs, RANGE rising at trng
* Row 0 takes the low range inside its reset in frame 2, so frame 3 reads the first whole
* low-range integration.
vclk clk_s 0 pulse(0 {vdd} 19.53125n 1n 1n 18.53125n 39.0625n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_s rstn 1k
vrng rng_s 0 pwl(0 {rstart*vdd} {trng} {rstart*vdd} {trng+1n} {vdd})
rrng rng_s range 1k
vhld hld_s 0 pwl(0 0 1 0)
rhld hld_s hold 1k

xtop vdd 0 vpos e0 e1 e2 e3 clk rstn range hold out0 out1 out2 out3 valid frame mx_top

* output loads
cl0 out0 0 1p
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p
clv valid 0 50f
clf frame 0 50f

.save v(vpos) v(e0) v(e1) v(e2) v(e3) v(out0) v(out1) v(out2) v(out3) v(valid) v(frame)
+ v(xtop.rng) v(xtop.rstb)
+ v(xtop.xgrp.xch0.g) v(xtop.xgrp.xch1.g) v(xtop.xgrp.xch2.g) v(xtop.xgrp.xch3.g)

.control
tran 10n $&tstopc 0 20n
let vhalf = 0.5 * vddc
let fr = vector(4)
let fr[0] = 0.01
let fr[1] = 0.5
let fr[2] = 0.01
let fr[3] = 0.5
* reads 17 clocks after the (f+1)th FRAME rise
let nfr = 4
if rstartc > 0.5
  let nfr = 2
end
let rd = vector(16)
let ok = 1
let f = 1
while f <= nfr
  set ff = "$&f"
  let tfr = -1
  let tva = -1
  let nfrise = f + 1
  meas tran tfr when v(frame)=vhalf rise=$&nfrise
  if tfr > 0
    let tva = tfr + 17*39.0625n
  end
  if tva > tfr & tfr > 0
    let k = 0
    while k < 4
      set kk = "$&k"
      let ov = -1
      meas tran ov find v(out{$kk}) at=$&tva
      if ov > 0
        let rd[4*(f-1)+k] = ov
        echo "out{$kk}_f{$ff} = $&ov"
      else
        let ok = 0
      end
      let k = k + 1
    end
  else
    let ok = 0
    echo "error: no FRAME rise for frame {$ff}"
  end
  let f = f + 1
end
if rstartc < 0.5
  let trng1 = -1
  meas tran trng1 when v(xtop.rng)=vhalf rise=1
  if trng1 > 0
    echo "note: row 0 took the low range at $&trng1 s"
  end
  * first low-range frame against frame 4, which is steady for the 50% channels only
  if ok > 0.5
    let k = 0
    while k < 4
      set kk = "$&k"
      let slo = fr[k] * 3n * 20u / 1.1p
      let shi = fr[k] * 0.6
      let er3 = 100 * (rd[8+k] - rd[12+k]) / slo
      let er3fs = 100 * (rd[8+k] - rd[12+k]) / 0.6
      let er2 = 100 * (rd[4+k] - rd[k]) / shi
      echo "low{$kk}_first_err_pct = $&er3"
      echo "low{$kk}_first_err_fs_pct = $&er3fs"
      echo "high{$kk}_f2_err_pct = $&er2"
      if abs(er3) < 2
        echo "check: ch{$kk}_first_low_frame_err_pct_of_own_signal $&er3 2 met"
      else
        echo "check: ch{$kk}_first_low_frame_err_pct_of_own_signal $&er3 2 missed"
      end
      let k = k + 1
    end
  else
    echo "check: ch0_first_low_frame_err_pct_of_own_signal nan 2 missed"
  end
  * lag of the 1% channels at the range change
  * Their lag (tau = Cc nVt / I, about 0.7 ms) outlasts this run, so G at the third reset release
  * is compared with G at the second. M9 then passes I exp(dG / nVt) through the first low-range
  * frame.
  let tr2 = -1
  let tr3 = -1
  meas tran tr2 when v(xtop.rstb)=vhalf rise=2
  meas tran tr3 when v(xtop.rstb)=vhalf rise=3
  if tr3 > tr2 & tr2 > 0
    let tb2 = tr2 - 10n
    let tb3 = tr3 - 10n
    foreach kk 0 2
      let ga = -1
      let gb = -1
      meas tran ga find v(xtop.xgrp.xch{$kk}.g) at=$&tb2
      meas tran gb find v(xtop.xgrp.xch{$kk}.g) at=$&tb3
      if ga > 0 & gb > 0
        let dg = 1000 * (gb - ga)
        let ipct = 100 * (exp((gb - ga) / nvtc) - 1)
        echo "dg{$kk}_range_mv = $&dg"
        echo "lag{$kk}_first_low_pct = $&ipct"
        if abs(ipct) < 2
          echo "check: ch{$kk}_m9_current_err_pct_first_low_frame $&ipct 2 met"
        else
          echo "check: ch{$kk}_m9_current_err_pct_first_low_frame $&ipct 2 missed"
        end
      else
        echo "error: G of channel {$kk} at the reset releases not measured"
      end
    end
  else
    echo "error: reset releases not found; the lag at the range change not measured"
  end
end
* |E - VPOS| after the RANGE edge and before it
let k = 0
while k < 4
  set kk = "$&k"
  let ed = v(e{$kk}) - v(vpos)
  let ehi = -1
  let elo = 1
  let phi = -1
  let plo = 1
  meas tran ehi max ed from=$&trngc to=$&tstopc
  meas tran elo min ed from=$&trngc to=$&tstopc
  meas tran phi max ed from=1u to=$&trngc
  meas tran plo min ed from=1u to=$&trngc
  if ehi > -0.5 & elo < 0.5 & phi > -0.5 & plo < 0.5 & tstopc > trngc + 1u
    let em = 1000 * abs(ehi)
    if abs(elo) > abs(ehi)
      let em = 1000 * abs(elo)
    end
    let pm = 1000 * abs(phi)
    if abs(plo) > abs(phi)
      let pm = 1000 * abs(plo)
    end
    echo "e{$kk}_max_mv = $&em"
    echo "e{$kk}_pre_mv = $&pm"
    if em < 5
      echo "check: ch{$kk}_abs_e_minus_vpos_mv_after_range_change $&em 5 met"
    else
      echo "check: ch{$kk}_abs_e_minus_vpos_mv_after_range_change $&em 5 missed"
    end
  else
    echo "error: E of channel {$kk} not measured"
    echo "check: ch{$kk}_abs_e_minus_vpos_mv_after_range_change nan 5 missed"
  end
  let k = k + 1
end
.endc
.end
