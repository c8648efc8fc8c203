v {xschem version=3.4.5 file_version=1.2
* Mourix pixel: in-pixel source follower and row select onto the column.
}
G {}
K {}
V {}
S {}
E {}
T {mx_pixel: the in-pixel source follower (gate INT, drain VDD) and the row select onto COL.
The column sink (mx_colsrc, 16 uA tt, >= 13 uA slow_cold) is the follower's load.
COL window: ~0.39 V (slow_cold, INT 1.1 V, 13.7 uA) to ~1.03 V (tt, INT at VDD) and 1.14 V (fast_hot); the select is an lvt
transmission gate so that it passes the whole window with <= 10 mV drop at 16 uA (R3).} 40 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -390 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=INT}
C {devices/ipin.sym} 40 -330 0 0 {name=p4 lab=SEL}
C {devices/ipin.sym} 40 -300 0 0 {name=p5 lab=SELB}
C {devices/iopin.sym} 40 -270 0 0 {name=p6 lab=COL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MSF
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=INT}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=VSS}
T {MSF follower, lvt W/L 4/0.5: Vgs ~0.8 V at 16 uA with Vsb ~1 V, so COL stays
>= 0.39 V at full scale (INT 1.1 V, slow_cold) above the sink's 0.35 V; L 0.5 for
output conductance. G_sf = dCOL/dINT = 0.87 (0.86 slow_cold). Its gate is 3.0-3.2 fF
of INT's 100 fF while selected and 4.2-4.4 fF while idle (tt)} 380 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=MSN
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
C {devices/lab_pin.sym} 320 -180 0 1 {name=l5 lab=COL}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l6 lab=SEL}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l8 lab=VSS}
T {MSN select, lvt W/L 16/0.35, two fingers with the shared drain on COL (half the
junction that 31 rows hang on the column): carries the low end of the window} 380 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -30 0 0 {name=MSP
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
C {devices/lab_pin.sym} 320 -60 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l10 lab=SELB}
C {devices/lab_pin.sym} 320 0 0 1 {name=l11 lab=COL}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l12 lab=VDD}
T {MSP select, lvt W/L 16/0.35, two fingers, drain on COL: carries the top of the
window, where MSN's Vgs falls to ~0.8 V with body effect. Together: drop <= 8.4 mV
at 16 uA over the whole window at slow_cold, 6.0 tt, 4.9 fast_hot} 380 -70 0 0 0.2 0.2 {}
T {estimated wire loads (schematic runs only, left out of the LVS netlist), from the drawn group's extraction} 300 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=Cw_s m=1 value=11f}
C {devices/lab_pin.sym} 300 170 0 1 {name=lw0a sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 300 230 0 1 {name=lw0b sig_type=std_logic lab=VSS}
