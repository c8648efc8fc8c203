v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp capacitor, X on the top plate} 130 -400 0 0 0.2 0.2 {}
T {clamp to VCL, lvt for low
resistance at 0.8 V} 360 -300 0 0 0.2 0.2 {}
T {input pair, L = 1 for gain} 960 -305 0 0 0.2 0.2 {}
T {mirror, L = 2 for gain} 950 -530 0 0 0.2 0.2 {}
T {tail, 5 units of NB_CDS} 1120 -80 0 0 0.2 0.2 {}
T {net tie on metal4, opened
for the cds loop probe} 1300 -380 0 0 0.2 0.2 {}
T {C_A, 9 units} 1530 -385 0 0 0.2 0.2 {}
T {C_B, 2 units to VSS, for an
INT to OUT gain near 1.00} 1400 -100 0 0 0.2 0.2 {}
T {auto-zero, OUT to N while clamped} 1700 -450 0 0 0.2 0.2 {}
N 60 -560 1160 -560 {}
N 60 0 1380 0 {}
N 60 -260 200 -260 {}
N 200 -340 200 -320 {}
N 200 -340 420 -340 {}
N 420 -340 680 -340 {}
N 420 -340 420 -250 {}
N 680 -340 680 -250 {}
N 420 -190 420 -120 {}
N 680 -190 680 -120 {}
N 60 -120 680 -120 {}
N 360 -220 380 -220 {}
N 620 -220 640 -220 {}
N 420 -220 460 -220 {}
N 680 -220 720 -220 {}
N 680 -340 840 -340 {}
N 880 -560 880 -500 {}
N 1160 -560 1160 -500 {}
N 920 -470 1120 -470 {}
N 960 -470 960 -410 {}
N 880 -410 960 -410 {}
N 880 -440 880 -370 {}
N 1160 -440 1160 -370 {}
N 880 -310 880 -270 {}
N 880 -270 1160 -270 {}
N 1160 -310 1160 -270 {}
N 1020 -270 1020 -160 {}
N 1020 -100 1020 0 {}
N 60 -60 920 -60 {}
N 920 -130 920 -60 {}
N 920 -130 980 -130 {}
N 880 -340 940 -340 {}
N 1100 -340 1160 -340 {}
N 820 -470 880 -470 {}
N 1160 -470 1220 -470 {}
N 1020 -130 1080 -130 {}
N 1200 -340 1280 -340 {}
N 1280 -340 1280 -300 {}
N 1280 -240 1280 -220 {}
N 1280 -220 2000 -220 {}
N 1380 -220 1380 -190 {}
N 1380 -130 1380 0 {}
N 1160 -410 2100 -410 {}
N 1500 -410 1500 -340 {}
N 1500 -280 1500 -220 {}
N 1760 -410 1760 -340 {}
N 1760 -280 1760 -220 {}
N 2000 -410 2000 -340 {}
N 2000 -280 2000 -220 {}
N 1700 -310 1720 -310 {}
N 1940 -310 1960 -310 {}
N 1760 -310 1800 -310 {}
N 2000 -310 2040 -310 {}
C {devices/iopin.sym} 60 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -260 0 0 {name=p3 lab=COL}
C {devices/ipin.sym} 60 -200 0 0 {name=p4 lab=CLAMP}
C {devices/ipin.sym} 60 -170 0 0 {name=p5 lab=CLAMPB}
C {devices/ipin.sym} 60 -120 0 0 {name=p6 lab=VCL}
C {devices/ipin.sym} 60 -60 0 0 {name=p7 lab=NB_CDS}
C {devices/opin.sym} 2100 -410 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -290 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -220 0 0 {name=MCN
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -220 2 1 {name=MCP
L=0.35
W=1
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -340 0 0 {name=M1
L=1
W=24
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -340 0 1 {name=M2
L=1
W=24
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -470 0 1 {name=M3
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -470 0 0 {name=M4
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -130 0 0 {name=M5
L=2
W=20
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -310 2 1 {name=CA model=cap_mim_m3_1 W=3 L=4.2 MF=9 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -160 0 0 {name=CB model=cap_mim_m3_1 W=3 L=4.2 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -310 2 1 {name=MAN
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -310 0 0 {name=MAP
L=0.35
W=1
nf=1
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
C {sky130_fd_pr/res_generic_m4.sym} 1280 -270 2 1 {name=RLP W=1 L=1 mult=1 model=res_generic_m4}
C {devices/lab_pin.sym} 540 -340 0 0 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l2 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l3 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -390 0 0 {name=l6 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 940 -340 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -340 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -130 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 -340 0 0 {name=l13 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1340 -220 0 0 {name=l14 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1700 -310 0 0 {name=l15 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1940 -310 0 0 {name=l16 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 1800 -310 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -310 0 1 {name=l18 sig_type=std_logic lab=VDD}
