noise: input-referred current noise

.param range=0 frac=0
.param fs={range > 0.5 ? 33n : 3n}
.param rstlev=0
* KLU is left out, because it breaks .noise
.csparam frac_run={frac}
.csparam fs_run={fs}
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/mx_channel.spice
.include $ROOT/spice/mx_group.spice
.include $ROOT/spice/mx_column.spice

vdd  vdd 0 {vdd}
vpos vpos_s 0 dc 0.9 ac 1
rpos vpos_s vpos 100

xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref
xgrp vdd 0 vpos vgmax nb_tail e0 e1 e2 e3 e0 e1 e2 e3 col0 col1 col2 col3 sel selb rstb rng rngb
+    comp compb ehold mx_group

* electrodes: 10 pF each, the input current leaving the node (zero here)
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 {frac*fs}
ie1 e1 0 {frac*fs}
ie2 e2 0 {frac*fs}
ie3 e3 0 {frac*fs}

* columns with the CDS clamped, and 2 pF on each
xcol0 vdd 0 col0 clamp clampb vcl nb_col nb_casc nb_cds out0 mx_column
xcol1 vdd 0 col1 clamp clampb vcl nb_col nb_casc nb_cds out1 mx_column
xcol2 vdd 0 col2 clamp clampb vcl nb_col nb_casc nb_cds out2 mx_column
xcol3 vdd 0 col3 clamp clampb vcl nb_col nb_casc nb_cds out3 mx_column
clo0 out0 0 1p
clo1 out1 0 1p
clo2 out2 0 1p
clo3 out3 0 1p
vclp p_clp 0 {vdd}
xb_clp  p_clp 0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_2
xb_clpb p_clp 0 0 vdd vdd clampb sky130_fd_sc_hd__inv_2
ccl0 col0 0 2p
ccl1 col1 0 2p
ccl2 col2 0 2p
ccl3 col3 0 2p

* control lines through kit buffers: RSTB by rstlev (1 integrating, 0 reset), row selected
vrstb p_rstb 0 pwl(0 {rstlev*vdd} 1u {rstlev*vdd})
vsel  p_sel  0 pwl(0 {vdd} 1u {vdd})
vselb p_selb 0 pwl(0 0 1u 0)
vrng  p_rng  0 pwl(0 {range*vdd} 1u {range*vdd})
vrngb p_rngb 0 pwl(0 {(1-range)*vdd} 1u {(1-range)*vdd})
vehd  p_ehd  0 pwl(0 0 1u 0)
xb_rstb p_rstb 0 0 vdd vdd rstb  sky130_fd_sc_hd__buf_2
xb_sel  p_sel  0 0 vdd vdd sel   sky130_fd_sc_hd__buf_2
xb_selb p_selb 0 0 vdd vdd selb  sky130_fd_sc_hd__buf_2
xb_rng  p_rng  0 0 vdd vdd rng   sky130_fd_sc_hd__buf_2
xb_rngb p_rngb 0 0 vdd vdd rngb  sky130_fd_sc_hd__buf_2
xb_cmp  p_rng  0 0 vdd vdd comp  sky130_fd_sc_hd__buf_2
xb_cmpb p_rngb 0 0 vdd vdd compb sky130_fd_sc_hd__buf_2
xb_ehd  p_ehd  0 0 vdd vdd ehold sky130_fd_sc_hd__buf_2

.control
let tw = 20u
let fx = 2meg
op
let g0 = v(xgrp.xch0.g)
let e_off = v(e0) - v(vpos)
if frac_run = 0
  echo "noise: reset held at zero input: INT0 $&v(xgrp.xch0.int) V, COL0 $&v(col0) V, E0 - VPOS $&e_off V, G0 $&g0 V"
else
  echo "noise: reset held at frac $&frac_run of full scale: INT0 $&v(xgrp.xch0.int) V, COL0 $&v(col0) V, E0 - VPOS $&e_off V, G0 $&g0 V"
end
set eoff_s = "$&e_off"
* the follower's gain: VDD moves INT one for one through the closed reset switch
tf v(col0) vdd
let gsf = transfer_function
set gsf_s = "$&gsf"
* the reset switch's noise on INT alone (kT/C)
noise v(xgrp.xch0.int) vpos dec 100 1 10g
* noise leaves its totals plot current; the spectrum is the one before it
setplot previous
let f = frequency
let sr = onoise_spectrum^2
let nr = length(f)
let dfr = f[1,nr-1] - f[0,nr-2]
let vb = mean(0.5*(sr[0,nr-2] + sr[1,nr-1])*dfr)*(nr-1)
set vb_s = "$&vb"
* the column, weighted by the CDS difference over the window
noise v(col0) vpos dec 200 1 10g
setplot previous
let f = frequency
let sc = onoise_spectrum^2
let w = 4*sin(pi*f*tw)^2
let nf = length(f)
let k = 0
while k < nf
  if f[k] > fx
    let w[k] = 2
  end
  let k = k + 1
end
let y = sc*w
let dfr = f[1,nf-1] - f[0,nf-2]
let va = mean(0.5*(y[0,nf-2] + y[1,nf-1])*dfr)*(nf-1)
let gsf = $gsf_s
let vb = $vb_s
let eoff = $eoff_s
let vint = sqrt(va)/gsf
let ina = 1e12*vint/200meg
let inb = 1e12*sqrt(2*vb)/200meg
let inp = sqrt(ina^2 + inb^2)
echo "noise: follower gain $&gsf; (a) CDS-weighted column noise at INT $&vint V rms, $&ina pA; (b) kT/C twice, $&inb pA"
if frac_run = 0
  if gsf > 0.5 & gsf < 1.05 & vb > 0 & abs(eoff) < 0.05
    echo "inoise_pa = $&inp"
  else
    echo "error: follower gain ($&gsf) or operating point implausible; inoise_pa not measured"
  end
else
  set plausible_s = "0"
  if gsf > 0.5 & gsf < 1.05 & vb > 0 & abs(eoff) < 0.05
    set plausible_s = "1"
  end
  set ina_s = "$&ina"
  set inb_s = "$&inb"

* op-amp noise at E, M9 conducting
* With M9 carrying frac of full scale, INT integrates the input current plus Ce dVE/dt, so the
* charge noise over the window is Ce times E's noise under the same CDS weight.
* The zero-input run leaves this out because M9 is off there, so the loop is open and no E noise reaches INT.
* Where M9's gm is small against omega Cc (above a few kHz at 10% of full scale), G drives E
* through Cc and that current never reaches INT, so this term reads high. The deck also weights
* it by M9's share of the electrode's current, gm9 (vG - vE) / (omega Ce vE), with gm9 from two
* operating points and vG / vE from an .ac run (E's own current law sets that ratio wherever
* the noise starts).
  let i_run = frac_run*fs_run
  let i_up = 1.05*i_run
  set i_run_s = "$&i_run"
  set i_up_s = "$&i_up"
  op
  let g_a = v(xgrp.xch0.g)
  set g_a_s = "$&g_a"
  alter @ie0[dc] = $i_up_s
  op
  let g_b = v(xgrp.xch0.g)
  let g_a = $g_a_s
  let i_run = $i_run_s
  let gm9 = 0.05*i_run/(g_b - g_a)
  set gm9_s = "$&gm9"
  alter @ie0[dc] = $i_run_s
  op
  tf v(e0) vpos
  let gain_e = transfer_function
  set gain_e_s = "$&gain_e"
  noise v(e0) vpos dec 200 1 10g
  setplot previous
  let f = frequency
  let se = onoise_spectrum^2
  let w = 4*sin(pi*f*tw)^2
  let nf = length(f)
  let k = 0
  while k < nf
    if f[k] > fx
      let w[k] = 2
    end
    let k = k + 1
  end
  let y = se*w
  let dfr = f[1,nf-1] - f[0,nf-2]
  let ve2 = mean(0.5*(y[0,nf-2] + y[1,nf-1])*dfr)*(nf-1)
  set noise_plot = "$curplot"
  ac dec 200 1 10g
  set ac_plot = "$curplot"
  let h = mag(v(xgrp.xch0.g) - v(e0))/mag(v(e0))
  setplot $noise_plot
  let h = {$ac_plot}.h
  let gm9 = $gm9_s
  let ce = 10p
  let ym2 = 0
  if length(h) = nf
    let share2 = (gm9*h/(2*pi*f*ce))^2
    let ym = y*share2
    let ym2 = mean(0.5*(ym[0,nf-2] + ym[1,nf-1])*dfr)*(nf-1)
  end
  let gain_e = $gain_e_s
  let ina = $ina_s
  let inb = $inb_s
  let plausible = $plausible_s
  let ce = 10p
  if ve2 > 0 & ym2 > 0
    let ve = sqrt(ve2)
    let ine = 1e12*ce*ve/tw
    let inm = 1e12*ce*sqrt(ym2)/tw
    let inp = sqrt(ina^2 + inb^2 + inm^2)
    echo "noise: frac $&frac_run, E's DC gain from VPOS $&gain_e, gm9 $&gm9 S; CDS-weighted E noise $&ve V rms, $&ine pA all through M9, $&inm pA by M9's share"
  end
  if ve2 > 0 & ym2 > 0 & plausible > 0.5 & gain_e > 0.9 & gain_e < 1.1 & gm9 > 0
    echo "inoise_e_pa = $&ine"
    echo "inoise_m9_pa = $&inm"
    echo "inoise_pa = $&inp"
  else
    echo "error: E noise ($&ve2 V2), M9's share ($&ym2), E's DC gain ($&gain_e) or operating point implausible; inoise_e_pa, inoise_m9_pa and inoise_pa not measured"
  end
end
.endc
.end
