v {xschem version=3.4.5 file_version=1.2
* Mourix CDS stage: clamp capacitor, auto-zeroed capacitive non-inverting amplifier.
}
G {}
K {}
V {}
S {}
E {}
T {mx_cds: C_C samples the column's signal level on X while CLAMP holds X at VCL and shorts OUT to N
(auto-zero: C_B stores VCL + offset). With CLAMP off, OUT = VCL + G_cds x (rise of X),
G_cds = alpha x (1 + C_B/C_A), alpha = C_C/(C_C + C_X): C_B/C_A set so that INT -> OUT is 1.00 at tt.
Switches: minimum transmission gates, CLAMP and CLAMPB from kit buffers; X and N are released together.
Five-transistor OTA: lvt NMOS pair, lvt PMOS mirror, tail 5 units of NB_CDS (10 uA) (R12).
C_B returns to VSS (R1). Output load 1 pF (next stage, in the bench).} 40 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -720 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -690 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -660 0 0 {name=p3 lab=COL}
C {devices/ipin.sym} 40 -630 0 0 {name=p4 lab=CLAMP}
C {devices/ipin.sym} 40 -600 0 0 {name=p5 lab=CLAMPB}
C {devices/ipin.sym} 40 -570 0 0 {name=p6 lab=VCL}
C {devices/ipin.sym} 40 -540 0 0 {name=p7 lab=NB_CDS}
C {devices/opin.sym} 40 -510 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l_CC_c0 lab=X}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l_CC_c1 lab=COL}
T {C_C 11x11 um MIM, 0.25 pF: alpha = 0.88 against C_X ~33 fF (M1 gate, clamp junctions); clamp charge 0.25 pF x 0.53 V = 0.13 pC a column at full scale, <= 1.5 uA peak, which the VCL buffer returns (R1). X on the top plate} 380 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -560 0 0 {name=MCN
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
C {devices/lab_pin.sym} 320 -590 0 1 {name=l_MCN_D lab=X}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l_MCN_G lab=CLAMP}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l_MCN_S lab=VCL}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l_MCN_B lab=VSS}
T {MCN clamp X -> VCL, lvt W/L 1/0.35 with MCP: <= 8.3 kOhm at VCL 0.75..0.85 V, slow_cold (tau 2.4 ns with C_C + C_X); a kit 0.42/0.15 pair is 430 kOhm there. Off in the amplifying phase with |Vgs| >= 0.55 V, since X, VCL >= 0.75 V} 380 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 0 {name=MCP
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
C {devices/lab_pin.sym} 320 -410 0 1 {name=l_MCP_D lab=X}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l_MCP_G lab=CLAMPB}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l_MCP_S lab=VCL}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l_MCP_B lab=VDD}
T {MCP complement of MCN, lvt 1/0.35: carries the top of the clamp range; its charge and feedthrough offset most of MCN's at release} 380 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -700 0 0 {name=M1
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
C {devices/lab_pin.sym} 920 -730 0 1 {name=l_M1_D lab=D1}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l_M1_G lab=X}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l_M1_S lab=T}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l_M1_B lab=VSS}
T {M1 non-inverting input (X), lvt W/L 24/1, 5 uA, weak inversion: gm 0.11 mS; Vgs ~0.53 V at slow_cold, so the tail keeps >= 0.21 V at X = VCL = 0.75 V; L = 1 for gm/gds ~85. The reference's VCL replica matches it: lvt NMOS W/L 24/1 at 5 uA} 980 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -580 0 0 {name=M2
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
C {devices/lab_pin.sym} 920 -610 0 1 {name=l_M2_D lab=OUT}
C {devices/lab_pin.sym} 880 -580 0 0 {name=l_M2_G lab=NG}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l_M2_S lab=T}
C {devices/lab_pin.sym} 920 -580 0 1 {name=l_M2_B lab=VSS}
T {M2 inverting input (N, through the net tie RLP), the same as M1} 980 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -460 0 0 {name=M3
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l_M3_D lab=D1}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l_M3_G lab=D1}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l_M3_S lab=VDD}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l_M3_B lab=VDD}
T {M3 mirror diode, lvt W/L 16/2: Vsg ~0.74 V at slow_cold, so D1 sits ~0.96 V and M1 keeps Vds - Vdsat >= 0.17 V at X = VCL + 0.5 V (VCL 0.85 V); L = 2 for output resistance: open-loop gain ~65; its mirror pole (~34 MHz) is ~4x the 9 MHz crossing} 980 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -340 0 0 {name=M4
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
C {devices/lab_pin.sym} 920 -310 0 1 {name=l_M4_D lab=OUT}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l_M4_G lab=D1}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l_M4_S lab=VDD}
C {devices/lab_pin.sym} 920 -340 0 1 {name=l_M4_B lab=VDD}
T {M4 mirror output, as M3: Vsd - Vdsat >= 75 mV at OUT = VCL + 0.64 V with VCL 0.85 V at slow_cold (0.12 V with the reference's VCL)} 980 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=M5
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
C {devices/lab_pin.sym} 920 -250 0 1 {name=l_M5_D lab=T}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l_M5_G lab=NB_CDS}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l_M5_S lab=VSS}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l_M5_B lab=VSS}
T {M5 tail, 5 units of NB_CDS (unit W/L 4/2, nf = 5): 10 uA at tt; Vdsat ~0.09 V, Vds >= 0.21 V over the swing at slow_cold} 980 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CA model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l_CA_c0 lab=N}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l_CA_c1 lab=OUT}
T {C_A 11x11 um, 0.25 pF, OUT to N: feedback factor ~0.8 with C_B and M2's gate; kT/C of the auto-zero ~0.15 mV at OUT} 380 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -180 0 0 {name=CB model=cap_mim_m3_1 W=5.15 L=5.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l_CB_c0 lab=N}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l_CB_c1 lab=VSS}
T {C_B 5.15x5.15 um, 56 fF, to VSS (R1): OUT/X = (1 + (C_B + C_N)/C_A) x 0.98 (loop error) = 1.29 with C_N ~23 fF of M2's gate; G_cds = alpha x 1.29 = 0.88 x 1.29 = 1.14, so that INT -> OUT is 1.00 at tt with G_sf = 0.876 (0.6 V full-scale step)} 380 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=MAN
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
C {devices/lab_pin.sym} 320 -90 0 1 {name=l_MAN_D lab=N}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l_MAN_G lab=CLAMP}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_MAN_S lab=OUT}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l_MAN_B lab=VSS}
T {MAN auto-zero N -> OUT while CLAMP is high, lvt 1/0.35 with MAP (as MCN/MCP): its pole with C_A + C_B stays above 50 MHz in the unity-gain clamp phase; the charge left on N is a fixed offset of a few mV at OUT} 380 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 60 0 0 {name=MAP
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
C {devices/lab_pin.sym} 320 90 0 1 {name=l_MAP_D lab=N}
C {devices/lab_pin.sym} 280 60 0 0 {name=l_MAP_G lab=CLAMPB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_MAP_S lab=OUT}
C {devices/lab_pin.sym} 320 60 0 1 {name=l_MAP_B lab=VDD}
T {MAP complement of MAN, lvt 1/0.35} 380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 900 -80 0 0 {name=RLP W=1 L=1 mult=1 model=res_generic_m1}
C {devices/lab_pin.sym} 900 -110 0 1 {name=l_rlp_p lab=N}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l_rlp_m lab=NG}
T {RLP: metal-1 net tie (W = L = 1 um, 0.13 Ohm) between the feedback node N and M2's gate NG, as
mx_ref's RFB: the cds bench opens it (alter to 1e12 Ohm) and closes the loop through Tian's probe,
a 0 V source from N (driver side: C_A from OUT, C_B, the auto-zero switch) to NG and a current
into N. At the gate every feedback path, C_A and M2's own gate-drain capacitance too, passes
through it. A plain wire in layout} 980 -120 0 0 0.2 0.2 {}
