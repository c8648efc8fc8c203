v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror, 0.8% wider than M1
to trim the mean offset} 410 -380 0 0 0.2 0.2 {}
T {cascode, holds D5 near VMIR
so M5 sees the Vds of M2} 410 -260 0 0 0.2 0.2 {}
T {input, as M2} 410 -125 0 0 0.2 0.2 {}
T {wire load estimate
left out of lvs} 620 -180 0 0 0.2 0.2 {}
N 60 -440 320 -440 {}
N 320 -440 320 -370 {}
N 60 -340 280 -340 {}
N 320 -310 320 -250 {}
N 320 -280 680 -280 {}
N 60 -220 280 -220 {}
N 320 -190 320 -130 {}
N 60 -100 280 -100 {}
N 320 -70 320 -40 {}
N 60 -40 320 -40 {}
N 320 -160 560 -160 {}
N 560 -100 560 0 {}
N 60 0 560 0 {}
N 320 -340 420 -340 {}
N 320 -220 420 -220 {}
N 320 -100 420 -100 {}
C {devices/ipin.sym} 60 -440 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 60 0 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -340 0 0 {name=p3 lab=VMIR}
C {devices/iopin.sym} 60 -40 0 1 {name=p4 lab=VCOM}
C {devices/ipin.sym} 60 -100 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 680 -280 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} 60 -220 0 0 {name=p7 lab=VCAS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=M4
W=10.08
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=M6
W=1
L=2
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
C {devices/capa.sym} 560 -130 0 0 {name=Cw_d5 m=1 value=26f}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l1 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
