v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source follower, small gate on INT
L = 0.5 for output conductance} 420 -360 0 0 0.2 0.2 {}
T {row select
two fingers, shared drain on COL} 700 -330 0 0 0.2 0.2 {}
T {wire load estimate
left out of lvs} 380 -30 0 0 0.2 0.2 {}
N 60 -440 320 -440 {}
N 320 -440 320 -350 {}
N 60 -320 280 -320 {}
N 320 -320 420 -320 {}
N 620 -280 620 -230 {}
N 620 -280 880 -280 {}
N 880 -280 880 -230 {}
N 620 -170 620 -120 {}
N 620 -120 880 -120 {}
N 880 -170 880 -120 {}
N 320 -290 320 -120 {}
N 320 -120 620 -120 {}
N 880 -280 1000 -280 {}
N 560 -200 580 -200 {}
N 820 -200 840 -200 {}
N 620 -200 660 -200 {}
N 880 -200 920 -200 {}
N 320 -120 320 -90 {}
N 60 0 320 0 {}
N 320 -30 320 0 {}
C {devices/iopin.sym} 60 -440 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -320 0 0 {name=p3 lab=INT}
C {devices/ipin.sym} 60 -240 0 0 {name=p4 lab=SEL}
C {devices/ipin.sym} 60 -200 0 0 {name=p5 lab=SELB}
C {devices/iopin.sym} 1000 -280 0 0 {name=p6 lab=COL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -320 0 0 {name=MSF
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MSN
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -200 2 1 {name=MSP
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/capa.sym} 320 -60 0 0 {name=Cw_s m=1 value=11f}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l3 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l4 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
