v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mx_ota_ihalf: the inverting half of the Mourix op-amp, one in each channel.
M4 mirrors the shared diode M1 (gate VMIR); M5's gate is the electrode E (INN).
2 uA from the shared tail. OUT drives M9's gate G. Sizes equal M1/M2 for matching.} 40 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -520 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 60 -490 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -460 0 0 {name=p3 lab=VMIR}
C {devices/iopin.sym} 60 -430 0 0 {name=p4 lab=VCOM}
C {devices/ipin.sym} 60 -400 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 60 -370 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} 60 -340 0 0 {name=p7 lab=VCAS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 -480 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l2 sig_type=std_logic lab=VMIR}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l4 sig_type=std_logic lab=OUT}
T {M4 0.8% wider than M1 (two fingers of 5.04): cancels the mean offset left
by the PMOS pair's unequal Vsd; Vsd >= 0.2 V with G at
1.49 V (33 nA, slow_cold)} 360 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M5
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
C {devices/lab_pin.sym} 320 -350 0 1 {name=l5 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l8 sig_type=std_logic lab=VCOM}
T {M5 = M2 (40 um2, W/L 2.5): gm 39 uS at 2 uA (tt);
its gate is on the 10 pF electrode, so its size
costs no bandwidth} 360 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M6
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
C {devices/lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l12 sig_type=std_logic lab=D5}
T {M6 cascode, gate at VGMAX: holds M5's drain near
VMIR (0.6 V), as M2's, so the two halves see equal
Vds and the mean offset falls from -2.7 to about 0 mV} 360 -220 0 0 0.2 0.2 {}
T {estimated wire loads (schematic runs only, left out of the LVS netlist), from the drawn group's extraction} 300 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -60 0 0 {name=Cw_d5 m=1 value=26f}
C {devices/lab_pin.sym} 300 -90 0 1 {name=lw0a sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 300 -30 0 1 {name=lw0b sig_type=std_logic lab=VSS}
