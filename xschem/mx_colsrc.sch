v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=COL}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=NB_COL}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=NB_CASC}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
T {mx_colsrc: column sink, 8 bias units (16 uA at tt, >= 13 uA at slow_cold), cascoded so that it keeps} -400 80 0 0 0.3 0.3 {}
T {its current down to COL = 0.35 V at every corner (at 0.35 V within 0.2% of its value at 1.0 V; at 0.25 V -0.9% fast_hot).} -400 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NB_CASC}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MC cascode 20/0.5: 0.8 uA/um, near weak inversion, Vdsat ~0.1 V; NB_CASC puts CS at ~0.2 V (mx_ref's RK); output resistance 33 MOhm at COL 0.7 V, 14 MOhm at 0.4 V (tt)} 130 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MS W=32 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l5 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1080 0 0 0 {name=l6 sig_type=std_logic lab=NB_COL}
C {lab_pin.sym} 1120 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MS main sink, 8 units of NB_COL (4/2 each) as one device, nf=8: 16.1 uA at tt, 13.7 slow_cold, 20.4 fast_hot; ~3% sigma against the unit (mismatch)} 1230 -40 0 0 0.18 0.18 {}
