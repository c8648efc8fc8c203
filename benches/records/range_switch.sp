range_switch: channel 0's range switch, off leakage into INT, drop at full scale, reset recharge
.param range=0
.param voff=0
.param fs={range > 0.5 ? 33n : 3n}
.param tclk=39.0625n trel=0.5u
.param tend={trel + 512*tclk}
.param trst={tend + 128*tclk}
.option num_threads=1
* The leakage is the difference of two runs, some tens of uV at INT, so the tolerance is tight.
.option reltol=1e-5
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/mx_channel.spice
.include $ROOT/spice/mx_group.spice

vdd  vdd 0 {vdd}
vddg vddg 0 {vdd + voff}
vpos vpos_s 0 0.9
rpos vpos_s vpos 100

xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref
xgrp vdd 0 vpos vgmax nb_tail e0 e1 e2 e3 e0 e1 e2 e3 col0 col1 col2 col3 sel selb rstb rng rngb
+    comp compb ehold mx_group

* electrodes at full scale
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 {fs}
ie1 e1 0 {fs}
ie2 e2 0 {fs}
ie3 e3 0 {fs}

* column sinks and loads
xcs0 col0 nb_col nb_casc 0 mx_colsrc
xcs1 col1 nb_col nb_casc 0 mx_colsrc
xcs2 col2 nb_col nb_casc 0 mx_colsrc
xcs3 col3 nb_col nb_casc 0 mx_colsrc
ccl0 col0 0 2p
ccl1 col1 0 2p
ccl2 col2 0 2p
ccl3 col3 0 2p

* one integration from trel to tend, then the reset again
vrstb p_rstb 0 pwl(0 0 {trel} 0 {trel+1n} {vdd} {tend} {vdd} {tend+1n} 0)
vsel  p_sel  0 0
vrng  p_rng  0 {range*vdd}
vehd  p_ehd  0 0
xb_rstb p_rstb 0 0 vdd vdd rstb  sky130_fd_sc_hd__buf_2
xb_sel  p_sel  0 0 vdd vdd sel   sky130_fd_sc_hd__buf_2
xb_selb p_sel  0 0 vdd vdd selb  sky130_fd_sc_hd__inv_2
xb_rng  p_rng  0 0 vdd vdd rng   sky130_fd_sc_hd__buf_2
* the range switch's gate driver has a supply of its own, voff above VDD to turn the switch harder off
xb_rngb p_rng  0 0 vddg vddg rngb sky130_fd_sc_hd__inv_2
xb_cmp  p_rng  0 0 vdd vdd comp  sky130_fd_sc_hd__buf_2
xb_cmpb p_rng  0 0 vdd vdd compb sky130_fd_sc_hd__inv_2
xb_ehd  p_ehd  0 0 vdd vdd ehold sky130_fd_sc_hd__buf_2

.csparam tc={trel + 50n}
.csparam ta={tend - 10n}
.csparam tb={tend - 5u - 10n}
.csparam tr={trst - 10n}
.csparam thigh={tend + 20n}
.csparam tlow={trst + 20n}
.csparam t1={tend}
.csparam fsh=3n
.save v(xgrp.xch0.int) v(xgrp.xch0.xint.prng) v(vdd)

.control
* high range at full scale, the switch's gate at VDD
alterparam range=0
alterparam voff=0
reset
tran 5n $&thigh 0 50n
meas tran ia find v(xgrp.xch0.int) at=$&tc
meas tran ea find v(xgrp.xch0.int) at=$&ta
meas tran ma find v(xgrp.xch0.int) at=$&tb
let cint = fsh*(ta - tc)/(ia - ea)
set s_cint = "$&cint"
set s_ea = "$&ea"
set s_ma = "$&ma"

* the same with the gate 0.3 V above VDD, where the switch's channel leaks some 30 times less
* Whatever else reaches INT is common to both runs and cancels.
alterparam voff=0.3
reset
tran 5n $&thigh 0 50n
meas tran eb find v(xgrp.xch0.int) at=$&ta
meas tran mb find v(xgrp.xch0.int) at=$&tb
let dend = $s_ea - eb
let dmid = $s_ma - mb
if ($s_cint gt 50f) and ($s_cint lt 150f)
  let leak = 1e12*$s_cint*dend/(ta - tc)
  let leakend = 1e12*$s_cint*(dend - dmid)/(ta - tb)
  let cff = 1e15*$s_cint
  echo "int_high_ff = $&cff"
  echo "rng_leak_pa = $&leak"
  echo "rng_leak_end_pa = $&leakend"
else
  echo "error: INT0 did not integrate in the high range ($s_cint F); rng_leak_pa not measured"
end

* low range at full scale: drop across the switch at the end, then the reset's recharge
alterparam range=1
alterparam voff=0
reset
tran 5n $&tlow 0 50n
meas tran pe find v(xgrp.xch0.xint.prng) at=$&ta
meas tran ve find v(vdd) at=$&ta
meas tran ie find v(xgrp.xch0.int) at=$&ta
meas tran vfin find v(xgrp.xch0.int) at=$&tr
let drop = 1000*(ve - pe)
echo "int_low_end_v = $&ie"
echo "rng_drop_mv = $&drop"
* time constant of INT's last approach to its reset level: from 10 mV to 10/e mV below it
let l1 = vfin - 10m
let l2 = vfin - 10m/exp(1)
if (ie lt l1)
  meas tran x1 when v(xgrp.xch0.int)=$&l1 rise=1 from=$&t1
  meas tran x2 when v(xgrp.xch0.int)=$&l2 rise=1 from=$&t1
  let tau = 1e9*(x2 - x1)
  echo "rng_reset_ns = $&tau"
else
  echo "error: INT0 did not fall in the low range; rng_reset_ns not measured"
end
.endc
.end
