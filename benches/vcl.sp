vcl: VCL buffer stability, CLAMP on and off

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/mx_ref.spice
.include $ROOT/build/xschem/mx_colsrc.spice
.include $ROOT/build/xschem/mx_pixel.spice
.include $ROOT/build/xschem/mx_pixel_x30.spice
.include $ROOT/build/xschem/mx_cds.spice
.include $ROOT/spice/mx_column.spice
.include $ROOT/spice/mx_colload.spice
.param vdd=1.8
.param clamp=1 inj=0
.option num_threads=1

vsup vdd 0 {vdd}
vpos0 vpos0 0 0.9
rpos vpos0 vpos 100
xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref

* group bias loads (op-amp tail, G clamp replica)
xmt3 vdd nb_tail 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=2.9 as=3.48 pd=23.16 ps=27.48
xgc vdd vgmax vpos 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* row 0 selected, load row off, CLAMP set by the state
vselin sin0 0 {vdd}
rselin sin0 sin 1k
xbsel  sin 0 0 vdd vdd sel  sky130_fd_sc_hd__buf_2
xbselb sin 0 0 vdd vdd selb sky130_fd_sc_hd__inv_2
vselxin sxin0 0 0
rselxin sxin0 sxin 1k
xbselx  sxin 0 0 vdd vdd selx  sky130_fd_sc_hd__buf_2
xbselxb sxin 0 0 vdd vdd selxb sky130_fd_sc_hd__inv_2
vclampin cin0 0 {clamp*vdd}
rclampin cin0 cin 1k
xbclamp  cin 0 0 vdd vdd clmp  sky130_fd_sc_hd__buf_4
xbclampb cin 0 0 vdd vdd clmpb sky130_fd_sc_hd__inv_4

* row 0's INT at the reset level
vint int_s 0 {vdd}
rint0 int_s int0 1k
rint1 int_s int1 1k
rint2 int_s int2 1k
rint3 int_s int3 1k

* VCL wire estimate and four columns
cwire vcl 0 50f
xpix0 vdd 0 int0 sel selb col0 mx_pixel
xpix1 vdd 0 int1 sel selb col1 mx_pixel
xpix2 vdd 0 int2 sel selb col2 mx_pixel
xpix3 vdd 0 int3 sel selb col3 mx_pixel
xcol0 vdd 0 col0 clmp clmpb vcl nb_col nb_casc nb_cds out0 mx_column
xcol1 vdd 0 col1 clmp clmpb vcl nb_col nb_casc nb_cds out1 mx_column
xcol2 vdd 0 col2 clmp clmpb vcl nb_col nb_casc nb_cds out2 mx_column
xcol3 vdd 0 col3 clmp clmpb vcl nb_col nb_casc nb_cds out3 mx_column
xld0 vdd 0 col0 selx selxb mx_colload
xld1 vdd 0 col1 selx selxb mx_colload
xld2 vdd 0 col2 selx selxb mx_colload
xld3 vdd 0 col3 selx selxb mx_colload
* next stage's 1 pF
cl0 out0 0 1p
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p

* Tian probe from VCL to the buffer input VFB
* It is the loop's only path once RFB, a metal-1 net tie from VCL to VFB, is opened for each .ac.
* RFB is the bench's only metal-1 resistor, so its model is opened, which also reaches the drawn
* reference's tie, where the extraction renames its devices.
vtian xref.vfb vcl dc 0 ac {1-inj}
itian 0 vcl dc 0 ac {inj}

.control
set num_threads=1
foreach state 1 0
  alterparam clamp=$state
  alterparam inj=0
  reset
  altermod sky130_fd_pr__res_generic_m1 rsh=1e12
  op
  let vclop = v(vcl)
  let clmpop = v(clmp)
  let colop = v(col0)
  let x0op = v(xcol0.xcds.x)
  set vclop = "$&vclop"
  set clmpop = "$&clmpop"
  set colop = "$&colop"
  set x0op = "$&x0op"
  ac dec 20 1 10g
  let vy1 = v(xref.vfb)
  set vplot = $curplot
  alterparam inj=1
  reset
  altermod sky130_fd_pr__res_generic_m1 rsh=1e12
  ac dec 20 1 10g
  let tl = 1/({$vplot}.vy1 - i(vtian)) - 1
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let dc0 = tdb[0]
  echo "state CLAMP=$state: VCL = $vclop V, CLAMP node = $clmpop V, COL0 = $colop V, X0 = $x0op V, loop gain at 1 Hz $&dc0 dB"
  if dc0 > 0
    let ugf = -1
    let phu = -999
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph at=ugf
    if (ugf gt 0) and (phu gt -900)
      let pm = 180 + phu
      let fu = ugf/1e6
      echo "pm_deg = $&pm"
      echo "ugf_mhz = $&fu"
    else
      echo "the loop gain has no unity crossing: no pm_deg"
      echo "pm_deg = 0"
    end
  else
    echo "the loop gain is below 0 dB at 1 Hz: the buffer does not amplify"
    echo "pm_deg = 0"
  end
end
.endc
.end
