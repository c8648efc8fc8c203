* mourix startup: mx_ref with its real bias loads, supply ramped from zero
*
* Row reference_startup (startup.settle_us <= 10 us). Every node starts at 0 V (uic); VDD
* ramps 0 -> vdd in 10 us, and VPOS's own 0.9 V source ramps with it (through 100 Ohm). The
* run goes on to 40 us. settle_us is the time after the ramp's end until every bias output
* (NB_TAIL NB_COL NB_CASC NB_CDS VCL VGMAX) stays within 1% of its value at the end of the
* run. A reference that never starts sits at zero, which is "settled" too: so each final
* value is first held to a plausible window, and a run that misses one prints a failing
* settle_us = 1000 with a line saying so. settled_at_us is the same time counted from the
* ramp's start (a reference that is settled when the ramp ends prints settle_us = 0).
*
* Loads, as in the whole chip:
*   NB_TAIL  the shared op-amp tail M3, 5 units (W=20 L=2 nf=5)
*   NB_COL   four column sinks (mx_colsrc, 8 units with cascode; NB_CASC on the cascodes)
*   NB_CDS   four CDS OTA tails, 5 units each
*   VGMAX    four G clamps: lvt W=1 L=0.5 gates, source at VPOS (as in mx_integ)
*   VCL      CLAMP on: four CDS input nodes, each its clamp switch (nfet W=1 L=0.15, gate
*            from a kit buffer) and 1.2 pF (MIM, returned to VSS: the input node's far side,
*            the column, is a low-impedance node): a stand-in for the start-up transient; the vcl bench
*            carries the real CDS stages.
* Run it as sign-off does: signoff sim signoff/mourix.toml startup --corner tt (it supplies the
* cells' netlists, the corner's models and the kit's ngspice start-up settings).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.include $ROOT/build/xschem/mx_colsrc.spice
.param vdd=1.8

* supplies: 0 -> vdd in 10 us; mx_ref has its own branch so that its current is seen
vsup vdd 0 pwl(0 0 10u {vdd})
vref_i vdd vddr 0
vpos0 vpos0 0 pwl(0 0 10u 0.9)
rpos vpos0 vpos 100

xref vddr 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref

* NB_TAIL: shared op-amp tail (5 units)
xmt3 vdd nb_tail 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
* NB_COL, NB_CASC: four column sinks
xcs0 vdd nb_col nb_casc 0 mx_colsrc
xcs1 vdd nb_col nb_casc 0 mx_colsrc
xcs2 vdd nb_col nb_casc 0 mx_colsrc
xcs3 vdd nb_col nb_casc 0 mx_colsrc
* NB_CDS: four CDS OTA tails (5 units each)
xtc0 vdd nb_cds 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
xtc1 vdd nb_cds 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
xtc2 vdd nb_cds 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
xtc3 vdd nb_cds 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
* VGMAX: four G clamps (gate on VGMAX, source VPOS)
xgc0 vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc1 vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc2 vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc3 vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCL: CLAMP high through a kit buffer; four clamp switches, each to its 1.2 pF input node
xbclamp vdd 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xsw0 vcl clamp x0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 vcl clamp x1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 vcl clamp x2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 vcl clamp x3 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.2 pF each: W = L = 24 um MIM (2 fF/um2 x 576 + 0.38 fF/um x 96)
xcx0 x0 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcx1 x1 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcx2 x2 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcx3 x3 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

.save v(vdd) v(vpos) v(nb_tail) v(nb_col) v(nb_casc) v(nb_cds) v(vcl) v(vgmax) i(vref_i)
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
let ok = 1
* plausible windows: a bias unit is an NMOS gate (0.4..0.9 V); the cascode gate above it;
* VCL about 0.8 V; VGMAX above VPOS by an lvt Vgs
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
.endc
.end
