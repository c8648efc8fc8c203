v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mx_integ: the integrator of one Mourix channel. M9 (lvt, fixed) conveys the electrode current
from INT to E under the op-amp's control of G. INT is reset to VDD (MRST), integrates on CINT
(high range, 100 fF total) or CINT + CRNG (low range, 1.1 pF total). Cc0 sets the loop's
crossing in the high range; Cc1 joins it in the low range (far plate on E), and hangs on VPOS in
the high range (R9). MHOLD ties E to VPOS at power-up (R8). MSNS..MCLP clamp G at VGMAX (R6).} 40 -1180 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -940 0 0 {name=p3 lab=VPOS}
C {devices/ipin.sym} 60 -910 0 0 {name=p4 lab=VGMAX}
C {devices/iopin.sym} 60 -880 0 0 {name=p5 lab=E}
C {devices/iopin.sym} 60 -850 0 0 {name=p6 lab=G}
C {devices/iopin.sym} 60 -820 0 0 {name=p7 lab=INT}
C {devices/ipin.sym} 60 -790 0 0 {name=p8 lab=RSTB}
C {devices/ipin.sym} 60 -760 0 0 {name=p9 lab=RNG}
C {devices/ipin.sym} 60 -730 0 0 {name=p10 lab=RNGB}
C {devices/ipin.sym} 60 -700 0 0 {name=p11 lab=COMP}
C {devices/ipin.sym} 60 -670 0 0 {name=p12 lab=COMPB}
C {devices/ipin.sym} 60 -640 0 0 {name=p13 lab=EHOLD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -900 0 0 {name=M9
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
C {devices/lab_pin.sym} 320 -930 0 1 {name=l1 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l4 sig_type=std_logic lab=E}
T {M9: fixed by the interface (lvt W=1 L=0.5);
weak inversion up to 33 nA, G - E 0.30 V (30 pA)
to 0.54 V (33 nA) at tt} 360 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MRST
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
C {devices/lab_pin.sym} 320 -730 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l6 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l8 sig_type=std_logic lab=INT}
T {MRST: W/L = 2 (R2); with MRNG it recharges
INT + CRNG with tau 17 ns at slow_cold (<= 30);
small so that its release pedestal on INT stays
~20 mV; off-leakage 0.1 pA at fast_hot} 360 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MRNG
W=6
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l9 sig_type=std_logic lab=PRNG}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 sig_type=std_logic lab=RNGB}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l12 sig_type=std_logic lab=INT}
T {MRNG: range switch, W/L 12 (R4): 0.55 mV drop at
33 nA full scale, slow_cold (<= 1 mV); off, with
PRNG tied to VDD, it leaks 0.4 pA into INT at
fast_hot (<= 1 pA)} 360 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MTIE
W=0.42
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=RNG}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l16 sig_type=std_logic lab=PRNG}
T {MTIE: holds CRNG at VDD in the high range, so
MRNG's off state has a defined side and CRNG
joins INT at VDD on a range change; minimum} 360 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -900 0 0 {name=CINT model=cap_mim_m3_1 W=12.03 L=3.08 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -930 0 1 {name=l17 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} 800 -870 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {CINT: 79.8 fF; with M9's drain, MRST, MRNG,
the follower's gate (mx_pixel) and the drawn
wiring (11.3 fF extracted) INT totals 100 fF
(tt, from the drop of INT over an integration)} 860 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -700 0 0 {name=CRNG model=cap_mim_m3_1 W=20.55 L=22.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -730 0 1 {name=l19 sig_type=std_logic lab=PRNG}
C {devices/lab_pin.sym} 800 -670 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {CRNG: 0.923 pF; with MRNG's and MTIE's
junctions and its drawn wiring (48 fF extracted)
the low range totals 1.1 pF at tt} 860 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=CC0 model=cap_mim_m3_1 W=21.94 L=3.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l21 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l22 sig_type=std_logic lab=E}
T {CC0: 0.15 pF G-E: the high range crosses at
~0.15 MHz with 72-75 deg at 3 nA (zero gm9/Cc0
below the crossing); 0.1 pF left ~61 deg; kept
small for R7 (Cc dG is drawn from E, not via M9)} 860 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CC1 model=cap_mim_m3_1 W=21.94 L=10.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l24 sig_type=std_logic lab=XCC}
T {CC1: 0.49 pF; low range Cc = 0.64 pF keeps the
gm9 doublet (0.9 uS at 33 nA) below the 0.6 MHz
crossing: 72-75 deg; in the high range it loads G
to VPOS, which lowers that range's crossing} 860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -900 0 0 {name=MCEN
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
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l25 sig_type=std_logic lab=XCC}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l26 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l28 sig_type=std_logic lab=E}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -750 0 0 {name=MCEP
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
C {devices/lab_pin.sym} 1320 -780 0 1 {name=l29 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1280 -750 0 0 {name=l30 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 1320 -750 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -720 0 1 {name=l32 sig_type=std_logic lab=XCC}
T {MCEN/MCEP: lvt transmission gate XCC-E (COMP):
both sides sit at 0.9 V, where a lone NMOS or PMOS
is barely on at 1.7 V; its resistance with CC1
makes a zero far above the crossing} 1360 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -600 0 0 {name=MCPN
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
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l33 sig_type=std_logic lab=XCC}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l34 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l36 sig_type=std_logic lab=VPOS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -450 0 0 {name=MCPP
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
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l37 sig_type=std_logic lab=VPOS}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l38 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l40 sig_type=std_logic lab=XCC}
T {MCPN/MCPP: the same gate XCC-VPOS (COMPB):
in the high range CC1's far plate rests on VPOS,
never floats (R9); E and VPOS are both 0.9 V,
so a range change moves no charge} 1360 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 0 {name=MHOLD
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
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l41 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l42 sig_type=std_logic lab=EHOLD}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l44 sig_type=std_logic lab=VPOS}
T {MHOLD: E to VPOS at power-up only (R8); lvt so
it is on at 1.7 V (tau ~0.5 us with 10 pF); off,
its Vds is the offset (mV): leakage negligible} 1360 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -900 0 0 {name=MSNS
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
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l45 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l46 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l48 sig_type=std_logic lab=VPOS}
T {MSNS: a copy of M9 with its source on VPOS:
senses the current that G would make M9 pass} 1860 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -750 0 0 {name=MPD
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
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -750 0 0 {name=l50 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -720 0 1 {name=l52 sig_type=std_logic lab=SW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=MPO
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
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l54 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l56 sig_type=std_logic lab=ST}
T {MPD/MPO: lvt PMOS mirror, so that SW stays above
VPOS + 0.1 V up to 1 uA at slow_cold (Vsg 0.68 V)} 1860 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -450 0 0 {name=MTHR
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
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l57 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l58 sig_type=std_logic lab=VGMAX}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l60 sig_type=std_logic lab=VPOS}
T {MTHR: a copy of mx_ref's replica on VGMAX (gate
only): the 200 nA threshold. Below it MTHR holds ST
at VPOS and the clamp is off (pA at fast_hot, G at
33 nA); above it the excess flows into MKD} 1860 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -300 0 0 {name=MKD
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l61 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l62 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l64 sig_type=std_logic lab=VPOS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -150 0 0 {name=MCLP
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
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l65 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l66 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l68 sig_type=std_logic lab=VPOS}
T {MKD/MCLP: x10 mirror of the excess onto G: the
clamp sinks the op-amp's 2 uA with G ~20 mV above
VGMAX (M9 ~0.4 uA); sources on VPOS: only overload
current flows there; off (pA) below the threshold} 1860 -330 0 0 0.2 0.2 {}
T {estimated wire loads (schematic runs only, left out of the LVS netlist), from the drawn group's extraction} 800 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -100 0 0 {name=Cw_prng m=1 value=48f}
C {devices/lab_pin.sym} 800 -130 0 1 {name=lw0a sig_type=std_logic lab=PRNG}
C {devices/lab_pin.sym} 800 -70 0 1 {name=lw0b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 -100 0 0 {name=Cw_xcc m=1 value=47f}
C {devices/lab_pin.sym} 960 -130 0 1 {name=lw1a sig_type=std_logic lab=XCC}
C {devices/lab_pin.sym} 960 -70 0 1 {name=lw1b sig_type=std_logic lab=VSS}
