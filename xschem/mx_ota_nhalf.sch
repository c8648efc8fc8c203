v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror diode
40 um2 for offset} 410 -360 0 0 0.2 0.2 {}
T {input, 40 um2 for offset
L = 4 for gain} 410 -240 0 0 0.2 0.2 {}
T {tail, 5 units (10 uA)} 410 -105 0 0 0.2 0.2 {}
N 60 -420 320 -420 {}
N 60 0 320 0 {}
N 320 -420 320 -350 {}
N 320 -50 320 0 {}
N 240 -320 280 -320 {}
N 240 -320 240 -260 {}
N 240 -260 320 -260 {}
N 320 -290 320 -230 {}
N 320 -260 620 -260 {}
N 60 -200 280 -200 {}
N 320 -170 320 -110 {}
N 320 -140 620 -140 {}
N 60 -80 280 -80 {}
N 320 -320 420 -320 {}
N 320 -200 420 -200 {}
N 320 -80 420 -80 {}
C {devices/ipin.sym} 60 -420 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 60 0 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -200 0 0 {name=p3 lab=VPOS}
C {devices/ipin.sym} 60 -80 0 0 {name=p4 lab=NB_TAIL}
C {devices/iopin.sym} 620 -260 0 0 {name=p5 lab=VMIR}
C {devices/iopin.sym} 620 -140 0 0 {name=p6 lab=VCOM}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=M1
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M2
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M3
W=20
L=2
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l3 sig_type=std_logic lab=VSS}
