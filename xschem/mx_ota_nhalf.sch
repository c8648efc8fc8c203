v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mx_ota_nhalf: the shared non-inverting half of the Mourix op-amp (one a row group).
M1 PMOS diode at VMIR, M2 NMOS with gate VPOS, M3 tail of 5 bias units (10 uA).
The tail splits 2 uA to M2 and 2 uA to each of the four inverting halves (mx_ota_ihalf).} 40 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -520 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 60 -490 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -460 0 0 {name=p3 lab=VPOS}
C {devices/ipin.sym} 60 -430 0 0 {name=p4 lab=NB_TAIL}
C {devices/iopin.sym} 60 -400 0 0 {name=p5 lab=VMIR}
C {devices/iopin.sym} 60 -370 0 0 {name=p6 lab=VCOM}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -480 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l2 sig_type=std_logic lab=VMIR}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l4 sig_type=std_logic lab=VMIR}
T {M1: 40 um2 (W/L 2.5), ~0.8 uA/sq at 2 uA:
VMIR = VDD - 1.18 V (tt), 0.47 V at slow_cold
leaves M2 0.26 V; PMOS pair sigma ~1.5 mV
weighted by gm1/gm2 ~ 0.6 at the input} 360 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 -350 0 1 {name=l5 sig_type=std_logic lab=VMIR}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l6 sig_type=std_logic lab=VPOS}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l8 sig_type=std_logic lab=VCOM}
T {M2: 40 um2 (W/L 2.5) for offset (NMOS pair sigma
~1.3 mV); L=4 for gain: the channel's G sits 0.6-0.8 V
above VMIR, so M4/M5 Vds differ from M1/M2 and the
systematic offset is (G - VMIR)/A, about -3 mV} 360 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -190 0 0 {name=M3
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
C {devices/lab_pin.sym} 320 -220 0 1 {name=l9 sig_type=std_logic lab=VCOM}
C {devices/lab_pin.sym} 280 -190 0 0 {name=l10 sig_type=std_logic lab=NB_TAIL}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M3: tail, 5 bias units (unit W=4 L=2 from mx_ref)
as one device nf=5: 10 uA at tt; VCOM 0.24 V (tt),
0.21 V at slow_cold, Vdsat ~0.1 V} 360 -210 0 0 0.2 0.2 {}
