v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode, near weak inversion
CS held at ~0.2 V by NB_CASC} 410 -260 0 0 0.2 0.2 {}
T {sink, 8 units of NB_COL (16 uA)} 410 -140 0 0 0.2 0.2 {}
N 320 -300 320 -250 {}
N 320 -300 620 -300 {}
N 60 -220 280 -220 {}
N 320 -190 320 -130 {}
N 60 -100 280 -100 {}
N 60 0 320 0 {}
N 320 -70 320 0 {}
N 320 -220 420 -220 {}
N 320 -100 420 -100 {}
C {iopin.sym} 620 -300 0 0 {name=p1 lab=COL}
C {iopin.sym} 60 -100 0 1 {name=p2 lab=NB_COL}
C {iopin.sym} 60 -220 0 1 {name=p3 lab=NB_CASC}
C {iopin.sym} 60 0 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MC W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MS W=32 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -160 0 1 {name=l1 sig_type=std_logic lab=CS}
C {lab_pin.sym} 420 -220 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
