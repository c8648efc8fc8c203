* mourix vcl: stability of mx_ref's VCL buffer, loop broken with Tian's probe, CLAMP on and off
*
* The buffer is a unity-gain follower inside mx_ref: its output drives VCL and its inverting
* input is the net VFB, tied to VCL by a metal-1 resistor RFB (0.13 Ohm, a net tie). The bench
* opens that tie (alter to 1e12 Ohm) and closes the loop again through Tian's probe from VCL
* (driver side, with every load) to xref.vfb (the input gate): a series voltage source and a
* shunt current source into VCL, one AC run each. T = 1/(v(vfb)|V + i(VCL->VFB)|I) - 1; pm_deg is
* 180 deg plus T's phase where |T| falls through 1. Loads intact: mx_ref's own decoupling, the
* 50 fF wire estimate of the VCL line, and the four CDS input nodes of the chip, each behind its
* clamp switch (nfet W=1 L=0.15, gate from a kit buffer) with 1.2 pF (MIM, returned to VSS: the
* node's far side, the column, is held at low impedance by the pixel follower). mx_cds replaces
* these once it is final (it was a draft when this was written).
* State 1: CLAMP high (the four inputs hang on VCL); state 2: CLAMP low (wire and junctions).
* Prints pm_deg once per state, and ugf_mhz beside it.
* Hand run (after make netlist): copy the deck into a run folder and run
* ROOT=<project> ngspice -b vcl.sp there; run in benches/ itself, the kit's .lib would pick up
* benches/corners/*.spice in place of its own relative corners/*.spice.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.param vdd=1.8
.param clamp=1 inj=0

vsup vdd 0 {vdd}
vpos0 vpos0 0 0.9
rpos vpos0 vpos 100
xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref

* unit bias loads (only their gates matter here)
xmt3 vdd nb_tail 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
xmcol vdd nb_col 0 0 sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.22 pd=38.32 ps=43.11
xmcds vdd nb_cds 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
xmcas vdd nb_casc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=3.625 pd=23.16 ps=28.95
xgc vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLAMP through a kit buffer, from a source with a real impedance
vclampin cin0 0 {clamp*vdd}
rclampin cin0 cin 1k
xbclamp cin 0 0 vdd vdd clmp sky130_fd_sc_hd__buf_2
* VCL line: wire estimate, then the four clamp switches and their input nodes
cwire vcl 0 50f
xsw0 vcl clmp x0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 vcl clmp x1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 vcl clmp x2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 vcl clmp x3 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx0 x0 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcx1 x1 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcx2 x2 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xcx3 x3 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

* Tian's probe: series source from VCL to the buffer's input net, shunt source into VCL
vtian xref.vfb vcl dc 0 ac {1-inj}
itian 0 vcl dc 0 ac {inj}

.control
set num_threads=1
foreach state 1 0
  alterparam clamp=$state
  alterparam inj=0
  reset
  alter r.xref.rfb r=1e12
  op
  let vclop = v(vcl)
  let clmpop = v(clmp)
  set vclop = "$&vclop"
  set clmpop = "$&clmpop"
  ac dec 20 1 10g
  let vy1 = v(xref.vfb)
  set vplot = $curplot
  alterparam inj=1
  reset
  alter r.xref.rfb r=1e12
  ac dec 20 1 10g
  let tl = 1/({$vplot}.vy1 - i(vtian)) - 1
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let dc0 = tdb[0]
  echo "state CLAMP=$state: VCL = $vclop V, CLAMP node = $clmpop V, loop gain at 1 Hz $&dc0 dB"
  if dc0 > 0
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    let fu = ugf/1e6
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&fu"
  else
    echo "the loop gain is below 0 dB at 1 Hz: the buffer does not amplify"
    echo "pm_deg = 0"
  end
end
.endc
.end
