r6_overload: electrodes and outputs after a one-frame overload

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
.option num_threads=1

.param range=0
.param fs={range > 0.5 ? 33n : 3n}
.param agg=0.5
.param tclk=39.0625n trel=0.5u tfr={640*tclk}
* slot clock 0 of row 0's slot ending integration n: ts_n = trel + 504 clk + (n - 1) frames
.param ts1={trel + 504*tclk} ts2={ts1 + tfr} ts3={ts2 + tfr} ts4={ts3 + tfr}
.param tstop={ts4 + 21*tclk}
.csparam trelc={trel}
.csparam tfrc={tfr}
.csparam ts1c={ts1}
.csparam tclkc={tclk}
.csparam tstopc={tstop}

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

* electrodes, the aggressor at agg x FS for one frame from trel
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 pwl(0 {0.5*fs} {trel} {0.5*fs} {trel+10n} {agg*fs} {trel+tfr} {agg*fs}
+              {trel+tfr+10n} {0.5*fs})
ie1 e1 0 {0.5*fs}
ie2 e2 0 {0.5*fs}
ie3 e3 0 {0.5*fs}

* row 0's slots at ts1 to ts4
.param c9={9*tclk} c136={136*tclk} c19={19*tclk} c8={8*tclk} c20={20*tclk} c17={17*tclk}
vrstb p_rstb 0 pwl(0 0 {trel} 0 {trel+1n} {vdd}
+ {ts1+c9} {vdd} {ts1+c9+1n} 0 {ts1+c136} 0 {ts1+c136+1n} {vdd}
+ {ts2+c9} {vdd} {ts2+c9+1n} 0 {ts2+c136} 0 {ts2+c136+1n} {vdd}
+ {ts3+c9} {vdd} {ts3+c9+1n} 0 {ts3+c136} 0 {ts3+c136+1n} {vdd}
+ {ts4+c9} {vdd} {ts4+c9+1n} 0)
vsel  p_sel  0 pwl(0 0
+ {ts1} 0 {ts1+1n} {vdd} {ts1+c19} {vdd} {ts1+c19+1n} 0
+ {ts2} 0 {ts2+1n} {vdd} {ts2+c19} {vdd} {ts2+c19+1n} 0
+ {ts3} 0 {ts3+1n} {vdd} {ts3+c19} {vdd} {ts3+c19+1n} 0
+ {ts4} 0 {ts4+1n} {vdd} {ts4+c19} {vdd} {ts4+c19+1n} 0)
vclmp p_clmp 0 pwl(0 {vdd}
+ {ts1+c8} {vdd} {ts1+c8+1n} 0 {ts1+c20} 0 {ts1+c20+1n} {vdd}
+ {ts2+c8} {vdd} {ts2+c8+1n} 0 {ts2+c20} 0 {ts2+c20+1n} {vdd}
+ {ts3+c8} {vdd} {ts3+c8+1n} 0 {ts3+c20} 0 {ts3+c20+1n} {vdd}
+ {ts4+c8} {vdd} {ts4+c8+1n} 0)
vselx p_selx 0 pwl(0 {vdd}
+ {ts1-tclk} {vdd} {ts1-tclk+1n} 0 {ts1+c20} 0 {ts1+c20+1n} {vdd}
+ {ts2-tclk} {vdd} {ts2-tclk+1n} 0 {ts2+c20} 0 {ts2+c20+1n} {vdd}
+ {ts3-tclk} {vdd} {ts3-tclk+1n} 0 {ts3+c20} 0 {ts3+c20+1n} {vdd}
+ {ts4-tclk} {vdd} {ts4-tclk+1n} 0)
vrng  p_rng  0 pwl(0 {range*vdd} 1 {range*vdd})
vehd  p_ehd  0 pwl(0 0 1 0)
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

.save v(e0) v(e1) v(e2) v(e3) v(xgrp.vcom) v(xgrp.vmir) v(out0) v(out1) v(out2) v(out3)
+ v(xgrp.xch0.g) v(xgrp.xch0.int) v(vgmax)

.control
* both ranges, reference and overload runs on a 5 ns grid
foreach r 0 1
set rr = "$r"
alterparam range=$r
* reference run, aggressor at 50%
alterparam agg=0.5
reset
tran 5n $&tstopc 0 20n
linearize v(e0) v(e1) v(e2) v(e3) v(xgrp.vcom) v(xgrp.vmir) v(out0) v(out1) v(out2) v(out3)
set pr = "$curplot"
* aggressor at twice full scale for one frame
alterparam agg=2.0
reset
tran 5n $&tstopc 0 20n
let int0min = 2
let g0max = 0
meas tran int0min min v(xgrp.xch0.int) from=$&trelc to=$&ts1c
meas tran g0max max v(xgrp.xch0.g)
let gmargin = 1000 * (g0max - v(vgmax)[0])
echo "r{$rr}_int0_min = $&int0min"
echo "r{$rr}_g0_max = $&g0max"
echo "r{$rr}_g0_above_vgmax_mv = $&gmargin"
set ovls = "$&int0min"
linearize v(e0) v(e1) v(e2) v(e3) v(xgrp.vcom) v(xgrp.vmir) v(out0) v(out1) v(out2) v(out3)
set po = "$curplot"
let ovl = $ovls
let n = length({$pr}.v(e1))
let m = length({$po}.v(e1))
let nend = floor(tstopc/5n) - 1
if n > nend & m > nend & ovl < 1.0
  let firstok = 0
  let f = 1
  while f <= 4
    set ff = "$&f"
    let i1 = floor((trelc + (f - 1) * tfrc) / 5n)
    let i2 = floor((trelc + f * tfrc) / 5n)
    if i2 > nend
      let i2 = nend
    end
    let d1 = vecmax(abs({$po}.v(e1)[i1,i2] - {$pr}.v(e1)[i1,i2]))
    let d2 = vecmax(abs({$po}.v(e2)[i1,i2] - {$pr}.v(e2)[i1,i2]))
    let d3 = vecmax(abs({$po}.v(e3)[i1,i2] - {$pr}.v(e3)[i1,i2]))
    let xt = d1
    if d2 > xt
      let xt = d2
    end
    if d3 > xt
      let xt = d3
    end
    let xt = 1000 * xt
    let ea = 1000 * vecmax(abs({$po}.v(e0)[i1,i2] - {$pr}.v(e0)[i1,i2]))
    let dc = 1000 * vecmax(abs({$po}.v(xgrp.vcom)[i1,i2] - {$pr}.v(xgrp.vcom)[i1,i2]))
    let dm = 1000 * vecmax(abs({$po}.v(xgrp.vmir)[i1,i2] - {$pr}.v(xgrp.vmir)[i1,i2]))
    * read at slot clock 17 of the slot that ends frame f's integration
    let ir = floor((ts1c + (f - 1) * tfrc + 17 * tclkc) / 5n)
    let o0 = 1000 * ({$po}.v(out0)[ir] - {$pr}.v(out0)[ir])
    let o1 = abs({$po}.v(out1)[ir] - {$pr}.v(out1)[ir])
    let o2 = abs({$po}.v(out2)[ir] - {$pr}.v(out2)[ir])
    let o3 = abs({$po}.v(out3)[ir] - {$pr}.v(out3)[ir])
    let on = o1
    if o2 > on
      let on = o2
    end
    if o3 > on
      let on = o3
    end
    let on = 1000 * on
    let oref = {$pr}.v(out0)[ir]
    echo "r{$rr}_xt_f{$ff}_mv = $&xt"
    echo "r{$rr}_eagg_f{$ff}_mv = $&ea"
    echo "r{$rr}_vcom_f{$ff}_mv = $&dc"
    echo "r{$rr}_vmir_f{$ff}_mv = $&dm"
    echo "r{$rr}_out0_f{$ff}_mv = $&o0"
    echo "r{$rr}_outn_f{$ff}_mv = $&on"
    echo "r{$rr}_out0_ref_f{$ff} = $&oref"
    if f > 1
      if xt < 5
        echo "check: r{$rr}_frame{$ff}_neighbour_e_move_mv $&xt 5 met"
      else
        echo "check: r{$rr}_frame{$ff}_neighbour_e_move_mv $&xt 5 missed"
      end
      if abs(o0) < 1
        echo "check: r{$rr}_frame{$ff}_aggressor_read_err_mv $&o0 1 met"
        if firstok < 0.5
          let firstok = f
        end
      else
        echo "check: r{$rr}_frame{$ff}_aggressor_read_err_mv $&o0 1 missed"
        let firstok = 0
      end
    end
    let f = f + 1
  end
  if firstok > 0.5
    echo "note: range {$rr}: the aggressor reads within 1 mV of its steady value from frame $&firstok (frame 1 is the overload)"
  else
    echo "note: range {$rr}: the aggressor does not read within 1 mV of its steady value by frame 4"
  end
else
  echo "error: range {$rr}: the aggressor did not overload or a record is short; nothing measured"
  echo "check: r{$rr}_frame2_neighbour_e_move_mv nan 5 missed"
  echo "check: r{$rr}_frame2_aggressor_read_err_mv nan 1 missed"
end
end
.endc
.end
