v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp of G at VGMAX} 140 -1050 0 0 0.3 0.3 {}
T {lvt mirror keeps SW above VPOS} 290 -1010 0 0 0.2 0.2 {}
T {copy of M9 on VPOS} 260 -770 0 0 0.2 0.2 {}
T {200 nA threshold} 500 -760 0 0 0.2 0.2 {}
T {x10 mirror of the excess onto G} 720 -860 0 0 0.2 0.2 {}
T {electrode device, size fixed} 1500 -610 0 0 0.2 0.2 {}
T {reset, small for a ~20 mV pedestal} 1560 -830 0 0 0.2 0.2 {}
T {ties CRNG's top plate to INT in the high range, small since its channel loads INT} 1900 -700 0 0 0.2 0.2 {}
T {range switch, source and well at VDD: full gate drive, no body effect} 1900 -1020 0 0 0.2 0.2 {}
T {low range totals 1.1 pF, bottom plate on INT} 2060 -720 0 0 0.2 0.2 {}
T {INT totals 100 fF with its wiring} 2200 -540 0 0 0.2 0.2 {}
T {high-range compensation} 1320 -455 0 0 0.2 0.2 {}
T {joins in the low range} 930 -535 0 0 0.2 0.2 {}
T {CC1 to VPOS in the high range} 160 -250 0 0 0.2 0.2 {}
T {low-range compensation switch, CC1 to E} 640 -410 0 0 0.2 0.2 {}
T {E to VPOS at power-up} 500 -120 0 0 0.2 0.2 {}
T {wire load estimates, left out of lvs; Cw_crng is the wiring over CRNG, in parallel with it} 1640 -340 0 0 0.2 0.2 {}
N 60 -1080 1860 -1080 {}
N 60 0 2180 0 {}
N 60 -560 1420 -560 {}
N 60 -240 1460 -240 {}
N 1460 -530 1460 -240 {}
N 1460 -640 1460 -590 {}
N 1460 -640 2320 -640 {}
N 1460 -560 1520 -560 {}
N 1620 -1080 1620 -790 {}
N 1620 -730 1620 -640 {}
N 1560 -760 1580 -760 {}
N 1860 -1080 1860 -990 {}
N 1860 -930 1860 -790 {}
N 1860 -730 1860 -640 {}
N 1800 -960 1820 -960 {}
N 1800 -760 1820 -760 {}
N 1860 -860 2020 -860 {}
N 2020 -860 2020 -830 {}
N 2020 -770 2020 -640 {}
N 2180 -640 2180 -610 {}
N 2180 -550 2180 0 {}
N 1620 -760 1680 -760 {}
N 1860 -960 1920 -960 {}
N 1860 -760 1920 -760 {}
N 200 -1080 200 -990 {}
N 440 -1080 440 -990 {}
N 240 -960 400 -960 {}
N 320 -960 320 -900 {}
N 200 -900 320 -900 {}
N 200 -930 200 -750 {}
N 440 -930 440 -750 {}
N 120 -720 160 -720 {}
N 120 -720 120 -560 {}
N 380 -720 400 -720 {}
N 720 -720 880 -720 {}
N 800 -780 800 -720 {}
N 680 -780 800 -780 {}
N 680 -800 680 -750 {}
N 440 -800 680 -800 {}
N 920 -790 920 -750 {}
N 920 -790 1040 -790 {}
N 1040 -790 1040 -560 {}
N 200 -690 200 -660 {}
N 200 -660 920 -660 {}
N 920 -690 920 -660 {}
N 440 -690 440 -660 {}
N 680 -690 680 -660 {}
N 160 -960 200 -960 {}
N 440 -960 480 -960 {}
N 200 -720 240 -720 {}
N 440 -720 480 -720 {}
N 640 -720 680 -720 {}
N 920 -720 960 -720 {}
N 1300 -560 1300 -530 {}
N 1300 -470 1300 -240 {}
N 1100 -560 1100 -530 {}
N 1100 -470 1100 -440 {}
N 200 -440 1100 -440 {}
N 200 -440 200 -390 {}
N 440 -440 440 -390 {}
N 680 -440 680 -390 {}
N 920 -440 920 -390 {}
N 200 -330 200 -290 {}
N 200 -290 440 -290 {}
N 440 -330 440 -290 {}
N 440 -290 500 -290 {}
N 680 -330 680 -240 {}
N 920 -330 920 -240 {}
N 140 -360 160 -360 {}
N 380 -360 400 -360 {}
N 620 -360 640 -360 {}
N 860 -360 880 -360 {}
N 200 -360 240 -360 {}
N 440 -360 480 -360 {}
N 680 -360 720 -360 {}
N 920 -360 960 -360 {}
N 440 -240 440 -190 {}
N 440 -130 440 -80 {}
N 60 -80 440 -80 {}
N 60 -160 400 -160 {}
N 440 -160 480 -160 {}
N 1700 -290 1700 -270 {}
N 1700 -210 1700 -190 {}
N 2100 -290 2100 -270 {}
N 2100 -210 2100 -190 {}
N 1900 -290 1900 -270 {}
N 1900 -210 1900 -190 {}
C {devices/ipin.sym} 60 -1080 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 60 0 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -80 0 0 {name=p3 lab=VPOS}
C {devices/ipin.sym} 60 -1000 0 0 {name=p4 lab=VGMAX}
C {devices/iopin.sym} 60 -240 0 1 {name=p5 lab=E}
C {devices/iopin.sym} 60 -560 0 1 {name=p6 lab=G}
C {devices/iopin.sym} 2320 -640 0 0 {name=p7 lab=INT}
C {devices/ipin.sym} 60 -960 0 0 {name=p8 lab=RSTB}
C {devices/ipin.sym} 60 -920 0 0 {name=p9 lab=RNG}
C {devices/ipin.sym} 60 -880 0 0 {name=p10 lab=RNGB}
C {devices/ipin.sym} 60 -840 0 0 {name=p11 lab=COMP}
C {devices/ipin.sym} 60 -800 0 0 {name=p12 lab=COMPB}
C {devices/ipin.sym} 60 -160 0 0 {name=p13 lab=EHOLD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -560 0 0 {name=M9
W=1
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -760 0 0 {name=MRST
W=1
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1840 -760 0 0 {name=MTIE
W=0.42
L=0.35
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
C {sky130_fd_pr/pfet_01v8.sym} 1840 -960 0 0 {name=MRNG
W=2
L=0.5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -580 0 0 {name=CINT model=cap_mim_m3_1 W=8.52 L=2.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -800 0 0 {name=CRNG model=cap_mim_m3_1 W=20.5 L=23.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -500 0 0 {name=CC0 model=cap_mim_m3_1 W=21.94 L=3.22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -500 0 0 {name=CC1 model=cap_mim_m3_1 W=21.94 L=10.93 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -360 0 0 {name=MCEN
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -360 2 1 {name=MCEP
W=1
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -360 0 0 {name=MCPN
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -360 2 1 {name=MCPP
W=1
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -160 0 0 {name=MHOLD
W=1
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -720 0 0 {name=MSNS
W=1
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -960 0 1 {name=MPD
W=2
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -960 0 0 {name=MPO
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -720 0 0 {name=MTHR
W=1
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -720 0 1 {name=MKD
W=0.5
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -720 0 0 {name=MCLP
W=5
L=1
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
C {devices/capa.sym} 1700 -240 0 0 {name=Cw_prng m=1 value=4.7f}
C {devices/capa.sym} 1900 -240 0 0 {name=Cw_xcc m=1 value=47f}
C {devices/capa.sym} 2100 -240 0 0 {name=Cw_crng m=1 value=44f}
C {devices/lab_pin.sym} 1520 -560 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 -760 0 0 {name=l2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1800 -960 0 0 {name=l3 sig_type=std_logic lab=RNGB}
C {devices/lab_pin.sym} 1800 -760 0 0 {name=l4 sig_type=std_logic lab=RNG}
C {devices/lab_pin.sym} 1980 -860 0 0 {name=l5 sig_type=std_logic lab=PRNG}
C {devices/lab_pin.sym} 1680 -760 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -960 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -760 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -800 0 0 {name=l10 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l11 sig_type=std_logic lab=VGMAX}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l12 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 200 -660 0 0 {name=l13 sig_type=std_logic lab=VPOS}
C {devices/lab_pin.sym} 160 -960 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -960 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -720 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -720 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -720 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -720 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l20 sig_type=std_logic lab=XCC}
C {devices/lab_pin.sym} 500 -290 0 1 {name=l21 sig_type=std_logic lab=VPOS}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l_mcpn_g sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l_mcpp_g sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l_mcen_g sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 860 -360 0 0 {name=l_mcep_g sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 240 -360 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -360 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -290 0 0 {name=l31 sig_type=std_logic lab=PRNG}
C {devices/lab_pin.sym} 1700 -190 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 -290 0 0 {name=l33 sig_type=std_logic lab=XCC}
C {devices/lab_pin.sym} 1900 -190 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 -290 0 0 {name=l35 sig_type=std_logic lab=PRNG}
C {devices/lab_pin.sym} 2100 -190 0 0 {name=l36 sig_type=std_logic lab=INT}
