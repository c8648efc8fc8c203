v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up} 160 -1750 0 0 0.3 0.3 {}
T {L = 15 is the longest the
kit model accepts at ss} 300 -1680 0 0 0.2 0.2 {}
T {pulls PB down while the
core sits at zero} 500 -1590 0 0 0.2 0.2 {}
T {beta multiplier, K = 4} 740 -1750 0 0 0.3 0.3 {}
T {its offset against MN2
sets the bias spread} 650 -1300 0 0 0.2 0.2 {}
T {2.0 uA at tt} 1120 -1160 0 0 0.2 0.2 {}
T {bias units, 2 uA each} 1320 -1750 0 0 0.3 0.3 {}
T {own diode for the op-amp tail} 1240 -1300 0 0 0.2 0.2 {}
T {cascoded, so its Vds
matches the column sink} 1800 -1160 0 0 0.2 0.2 {}
T {replica of the sink cascode
at 1/8 of its current} 2040 -1300 0 0 0.2 0.2 {}
T {NK = 0.2 V, the sink Vds} 2180 -1160 0 0 0.2 0.2 {}
T {CDS OTA tails} 2380 -1300 0 0 0.2 0.2 {}
T {against tail
kicks} 1560 -1420 0 0 0.2 0.2 {}
T {the four sink
gates add 1.4 pF} 1940 -1420 0 0 0.2 0.2 {}
T {against clamp
edge kicks} 2700 -1420 0 0 0.2 0.2 {}
T {VGMAX, M9 replica on VPOS} 200 -950 0 0 0.3 0.3 {}
T {a tenth of the unit
mirror, ~200 nA} 340 -880 0 0 0.2 0.2 {}
T {VCL, CDS input replica and buffer} 600 -950 0 0 0.3 0.3 {}
T {2.5 units, 5 uA} 680 -880 0 0 0.2 0.2 {}
T {as mx_cds M1} 490 -500 0 0 0.2 0.2 {}
T {TR = 0.20 V at tt,
the CDS tail's Vds} 680 -360 0 0 0.2 0.2 {}
T {tail, 9 units (17 uA)} 1360 -360 0 0 0.2 0.2 {}
T {net tie, opened by the vcl
bench for the loop probe} 1680 -540 0 0 0.2 0.2 {}
T {output pole} 1840 -590 0 0 0.2 0.2 {}
T {RS, RT and RK in equal segments, as drawn} 2160 -1000 0 0 0.3 0.3 {}
N 60 -1700 2520 -1700 {}
N 60 -1080 2680 -1080 {}
N 260 -1700 260 -1630 {}
N 260 -1570 260 -1390 {}
N 260 -1330 260 -1080 {}
N 200 -1600 220 -1600 {}
N 200 -1600 200 -1360 {}
N 200 -1360 220 -1360 {}
N 260 -1480 440 -1480 {}
N 480 -1540 480 -1510 {}
N 480 -1450 480 -1080 {}
N 260 -1600 300 -1600 {}
N 260 -1360 300 -1360 {}
N 480 -1480 520 -1480 {}
N 800 -1700 800 -1630 {}
N 1080 -1700 1080 -1630 {}
N 800 -1570 800 -1390 {}
N 1080 -1570 1080 -1390 {}
N 840 -1600 1040 -1600 {}
N 940 -1600 940 -1540 {}
N 940 -1540 1080 -1540 {}
N 840 -1360 1040 -1360 {}
N 900 -1420 900 -1360 {}
N 800 -1420 900 -1420 {}
N 800 -1330 800 -1080 {}
N 1080 -1330 1080 -1230 {}
N 760 -1600 800 -1600 {}
N 1080 -1600 1120 -1600 {}
N 760 -1360 800 -1360 {}
N 1080 -1360 1120 -1360 {}
N 1380 -1700 1380 -1630 {}
N 1320 -1600 1340 -1600 {}
N 1380 -1600 1420 -1600 {}
N 1380 -1570 1380 -1390 {}
N 1380 -1330 1380 -1080 {}
N 1320 -1360 1340 -1360 {}
N 1320 -1420 1320 -1360 {}
N 1320 -1420 1380 -1420 {}
N 1380 -1360 1420 -1360 {}
N 1380 -1500 1540 -1500 {}
N 1540 -1440 1540 -1080 {}
N 1760 -1700 1760 -1630 {}
N 1700 -1600 1720 -1600 {}
N 1760 -1600 1800 -1600 {}
N 1760 -1570 1760 -1390 {}
N 1760 -1330 1760 -1230 {}
N 1760 -1170 1760 -1080 {}
N 1700 -1360 1720 -1360 {}
N 1700 -1200 1720 -1200 {}
N 1760 -1360 1800 -1360 {}
N 1760 -1200 1800 -1200 {}
N 1760 -1500 1920 -1500 {}
N 1920 -1440 1920 -1080 {}
N 2140 -1700 2140 -1630 {}
N 2080 -1600 2100 -1600 {}
N 2140 -1600 2180 -1600 {}
N 2140 -1570 2140 -1390 {}
N 2140 -1330 2140 -1230 {}
N 2080 -1360 2100 -1360 {}
N 2080 -1420 2080 -1360 {}
N 2080 -1420 2140 -1420 {}
N 2140 -1360 2180 -1360 {}
N 2140 -1500 2300 -1500 {}
N 2300 -1440 2300 -1080 {}
N 2520 -1700 2520 -1630 {}
N 2460 -1600 2480 -1600 {}
N 2520 -1600 2560 -1600 {}
N 2520 -1570 2520 -1390 {}
N 2520 -1330 2520 -1080 {}
N 2460 -1360 2480 -1360 {}
N 2460 -1420 2460 -1360 {}
N 2460 -1420 2520 -1420 {}
N 2520 -1360 2560 -1360 {}
N 2520 -1500 2680 -1500 {}
N 2680 -1440 2680 -1080 {}
N 2840 -1560 2900 -1560 {}
N 2840 -1500 2900 -1500 {}
N 2840 -1440 2900 -1440 {}
N 2840 -1380 2900 -1380 {}
N 180 -900 1500 -900 {}
N 180 -280 1820 -280 {}
N 300 -900 300 -830 {}
N 240 -800 260 -800 {}
N 300 -800 340 -800 {}
N 300 -770 300 -590 {}
N 240 -560 260 -560 {}
N 240 -620 240 -560 {}
N 240 -620 300 -620 {}
N 300 -560 340 -560 {}
N 300 -530 300 -400 {}
N 60 -400 300 -400 {}
N 300 -680 410 -680 {}
N 1940 -840 2000 -840 {}
N 640 -900 640 -830 {}
N 580 -800 600 -800 {}
N 640 -800 680 -800 {}
N 640 -770 640 -590 {}
N 580 -560 600 -560 {}
N 580 -620 580 -560 {}
N 580 -620 640 -620 {}
N 640 -560 680 -560 {}
N 640 -680 750 -680 {}
N 640 -530 640 -430 {}
N 900 -900 900 -830 {}
N 840 -800 860 -800 {}
N 900 -800 940 -800 {}
N 900 -770 900 -430 {}
N 940 -400 1280 -400 {}
N 940 -400 960 -400 {}
N 960 -460 960 -400 {}
N 900 -460 960 -460 {}
N 900 -370 900 -280 {}
N 1320 -370 1320 -280 {}
N 860 -400 900 -400 {}
N 1320 -400 1360 -400 {}
N 1140 -900 1140 -830 {}
N 1500 -900 1500 -830 {}
N 1180 -800 1460 -800 {}
N 1260 -800 1260 -740 {}
N 1140 -740 1260 -740 {}
N 1140 -770 1140 -590 {}
N 1500 -770 1500 -590 {}
N 1140 -530 1140 -480 {}
N 1140 -480 1500 -480 {}
N 1500 -530 1500 -480 {}
N 1320 -480 1320 -430 {}
N 1080 -560 1100 -560 {}
N 1100 -800 1140 -800 {}
N 1500 -800 1540 -800 {}
N 1140 -560 1180 -560 {}
N 1460 -560 1500 -560 {}
N 1500 -680 2000 -680 {}
N 1660 -680 1660 -650 {}
N 1660 -590 1660 -560 {}
N 1540 -560 1660 -560 {}
N 1820 -620 1820 -280 {}
C {iopin.sym} 60 -1700 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 -1080 0 1 {name=p2 lab=VSS}
C {iopin.sym} 60 -400 0 1 {name=p3 lab=VPOS}
C {iopin.sym} 2900 -1560 0 0 {name=p4 lab=NB_TAIL}
C {iopin.sym} 2900 -1500 0 0 {name=p5 lab=NB_COL}
C {iopin.sym} 2900 -1440 0 0 {name=p6 lab=NB_CASC}
C {iopin.sym} 2900 -1380 0 0 {name=p7 lab=NB_CDS}
C {iopin.sym} 2000 -680 0 0 {name=p8 lab=VCL}
C {iopin.sym} 2000 -840 0 0 {name=p9 lab=VGMAX}
C {sky130_fd_pr/nfet_01v8.sym} 820 -1360 0 1 {name=MN1 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -1360 0 0 {name=MN2 W=32 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -1600 0 1 {name=MP1 W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -1600 0 0 {name=MP2 W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -1600 0 0 {name=MS1 W=0.42 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -1360 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -1480 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -1600 0 0 {name=MPT W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -1360 0 0 {name=MNT W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -1470 0 0 {name=CT W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -1600 0 0 {name=MPC W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -1200 0 0 {name=MNC W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -1360 0 0 {name=MNCC W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -1470 0 0 {name=CC W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1600 0 0 {name=MPD W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -1360 0 0 {name=MND W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 -1470 0 0 {name=CD W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -1600 0 0 {name=MPK W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -1360 0 0 {name=MNK W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -1470 0 0 {name=CK W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -800 0 0 {name=MPR W=40 L=4 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -560 0 0 {name=MNR W=24 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -800 0 0 {name=MPG W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -560 0 0 {name=MNG W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -800 0 0 {name=MPB W=16 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -400 0 1 {name=MNB W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MBT W=36 L=2 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -560 0 0 {name=MB1 W=24 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -560 0 1 {name=MB2 W=24 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -800 0 1 {name=MBP1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -800 0 0 {name=MBP2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_m1.sym} 1660 -620 2 1 {name=RFB W=1 L=1 mult=1 model=res_generic_m1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -650 0 0 {name=CL W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -1480 0 0 {name=l1 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 380 -1480 0 0 {name=l2 sig_type=std_logic lab=SU}
C {lab_pin.sym} 480 -1540 0 1 {name=l3 sig_type=std_logic lab=PB}
C {lab_pin.sym} 300 -1600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -1360 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -1480 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 -1600 0 0 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 980 -1360 0 0 {name=l8 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1080 -1260 0 1 {name=l9 sig_type=std_logic lab=NR}
C {lab_pin.sym} 760 -1600 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -1600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -1360 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -1360 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -1600 0 0 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 -1600 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -1360 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1490 -1500 0 0 {name=l18 sig_type=std_logic lab=NB_TAIL}
C {lab_pin.sym} 1700 -1600 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1800 -1600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -1260 0 1 {name=l21 sig_type=std_logic lab=NCX}
C {lab_pin.sym} 1700 -1360 0 0 {name=l22 sig_type=std_logic lab=NB_CASC}
C {lab_pin.sym} 1700 -1200 0 0 {name=l23 sig_type=std_logic lab=NB_COL}
C {lab_pin.sym} 1800 -1360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -1200 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 -1500 0 0 {name=l26 sig_type=std_logic lab=NB_COL}
C {lab_pin.sym} 2080 -1600 0 0 {name=l27 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2180 -1600 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 -1260 0 1 {name=l29 sig_type=std_logic lab=NK}
C {lab_pin.sym} 2180 -1360 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2250 -1500 0 0 {name=l32 sig_type=std_logic lab=NB_CASC}
C {lab_pin.sym} 2460 -1600 0 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2560 -1600 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 -1360 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 -1500 0 0 {name=l36 sig_type=std_logic lab=NB_CDS}
C {lab_pin.sym} 2840 -1560 0 0 {name=l37 sig_type=std_logic lab=NB_TAIL}
C {lab_pin.sym} 2840 -1500 0 0 {name=l38 sig_type=std_logic lab=NB_COL}
C {lab_pin.sym} 2840 -1440 0 0 {name=l39 sig_type=std_logic lab=NB_CASC}
C {lab_pin.sym} 2840 -1380 0 0 {name=l40 sig_type=std_logic lab=NB_CDS}
C {lab_pin.sym} 180 -900 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -280 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -800 0 0 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 340 -800 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -560 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 -680 0 0 {name=l46 sig_type=std_logic lab=VGMAX}
C {lab_pin.sym} 1940 -840 0 0 {name=l47 sig_type=std_logic lab=VGMAX}
C {lab_pin.sym} 580 -800 0 0 {name=l48 sig_type=std_logic lab=PB}
C {lab_pin.sym} 680 -800 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -560 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 -680 0 0 {name=l51 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 640 -460 0 1 {name=l52 sig_type=std_logic lab=TR}
C {lab_pin.sym} 840 -800 0 0 {name=l54 sig_type=std_logic lab=PB}
C {lab_pin.sym} 940 -800 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -680 0 1 {name=l56 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 860 -400 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -400 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -680 0 1 {name=l59 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1320 -460 0 1 {name=l60 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1080 -560 0 0 {name=l61 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 1100 -800 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -800 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -560 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -560 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -560 0 0 {name=l66 sig_type=std_logic lab=VFB}
C {sky130_fd_pr/res_high_po.sym} 2200 -900 0 0 {name=RS1 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2200 -930 0 1 {name=l67 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2200 -870 0 1 {name=l68 sig_type=std_logic lab=RS_1}
C {lab_pin.sym} 2180 -900 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 -900 0 0 {name=RS2 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2280 -930 0 1 {name=l70 sig_type=std_logic lab=RS_1}
C {lab_pin.sym} 2280 -870 0 1 {name=l71 sig_type=std_logic lab=RS_2}
C {lab_pin.sym} 2260 -900 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2360 -900 0 0 {name=RS3 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 -930 0 1 {name=l73 sig_type=std_logic lab=RS_2}
C {lab_pin.sym} 2360 -870 0 1 {name=l74 sig_type=std_logic lab=RS_3}
C {lab_pin.sym} 2340 -900 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 -900 0 0 {name=RS4 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2440 -930 0 1 {name=l76 sig_type=std_logic lab=RS_3}
C {lab_pin.sym} 2440 -870 0 1 {name=l77 sig_type=std_logic lab=RS_4}
C {lab_pin.sym} 2420 -900 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2520 -900 0 0 {name=RS5 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2520 -930 0 1 {name=l79 sig_type=std_logic lab=RS_4}
C {lab_pin.sym} 2520 -870 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 -900 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -760 0 0 {name=RT1 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2200 -790 0 1 {name=l82 sig_type=std_logic lab=TR}
C {lab_pin.sym} 2200 -730 0 1 {name=l83 sig_type=std_logic lab=RT_1}
C {lab_pin.sym} 2180 -760 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 -760 0 0 {name=RT2 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2280 -790 0 1 {name=l85 sig_type=std_logic lab=RT_1}
C {lab_pin.sym} 2280 -730 0 1 {name=l86 sig_type=std_logic lab=RT_2}
C {lab_pin.sym} 2260 -760 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2360 -760 0 0 {name=RT3 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 -790 0 1 {name=l88 sig_type=std_logic lab=RT_2}
C {lab_pin.sym} 2360 -730 0 1 {name=l89 sig_type=std_logic lab=RT_3}
C {lab_pin.sym} 2340 -760 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 -760 0 0 {name=RT4 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2440 -790 0 1 {name=l91 sig_type=std_logic lab=RT_3}
C {lab_pin.sym} 2440 -730 0 1 {name=l92 sig_type=std_logic lab=RT_4}
C {lab_pin.sym} 2420 -760 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2520 -760 0 0 {name=RT5 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2520 -790 0 1 {name=l94 sig_type=std_logic lab=RT_4}
C {lab_pin.sym} 2520 -730 0 1 {name=l95 sig_type=std_logic lab=RT_5}
C {lab_pin.sym} 2500 -760 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 -760 0 0 {name=RT6 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2600 -790 0 1 {name=l97 sig_type=std_logic lab=RT_5}
C {lab_pin.sym} 2600 -730 0 1 {name=l98 sig_type=std_logic lab=RT_6}
C {lab_pin.sym} 2580 -760 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2680 -760 0 0 {name=RT7 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2680 -790 0 1 {name=l100 sig_type=std_logic lab=RT_6}
C {lab_pin.sym} 2680 -730 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 -760 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -620 0 0 {name=RK1 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2200 -650 0 1 {name=l112 sig_type=std_logic lab=NK}
C {lab_pin.sym} 2200 -590 0 1 {name=l113 sig_type=std_logic lab=RK_1}
C {lab_pin.sym} 2180 -620 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 -620 0 0 {name=RK2 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2280 -650 0 1 {name=l115 sig_type=std_logic lab=RK_1}
C {lab_pin.sym} 2280 -590 0 1 {name=l116 sig_type=std_logic lab=RK_2}
C {lab_pin.sym} 2260 -620 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2360 -620 0 0 {name=RK3 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 -650 0 1 {name=l118 sig_type=std_logic lab=RK_2}
C {lab_pin.sym} 2360 -590 0 1 {name=l119 sig_type=std_logic lab=RK_3}
C {lab_pin.sym} 2340 -620 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 -620 0 0 {name=RK4 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2440 -650 0 1 {name=l121 sig_type=std_logic lab=RK_3}
C {lab_pin.sym} 2440 -590 0 1 {name=l122 sig_type=std_logic lab=RK_4}
C {lab_pin.sym} 2420 -620 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2520 -620 0 0 {name=RK5 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2520 -650 0 1 {name=l124 sig_type=std_logic lab=RK_4}
C {lab_pin.sym} 2520 -590 0 1 {name=l125 sig_type=std_logic lab=RK_5}
C {lab_pin.sym} 2500 -620 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 -620 0 0 {name=RK6 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2600 -650 0 1 {name=l127 sig_type=std_logic lab=RK_5}
C {lab_pin.sym} 2600 -590 0 1 {name=l128 sig_type=std_logic lab=RK_6}
C {lab_pin.sym} 2580 -620 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2680 -620 0 0 {name=RK7 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2680 -650 0 1 {name=l130 sig_type=std_logic lab=RK_6}
C {lab_pin.sym} 2680 -590 0 1 {name=l131 sig_type=std_logic lab=RK_7}
C {lab_pin.sym} 2660 -620 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2760 -620 0 0 {name=RK8 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2760 -650 0 1 {name=l133 sig_type=std_logic lab=RK_7}
C {lab_pin.sym} 2760 -590 0 1 {name=l134 sig_type=std_logic lab=RK_8}
C {lab_pin.sym} 2740 -620 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2840 -620 0 0 {name=RK9 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2840 -650 0 1 {name=l136 sig_type=std_logic lab=RK_8}
C {lab_pin.sym} 2840 -590 0 1 {name=l137 sig_type=std_logic lab=RK_9}
C {lab_pin.sym} 2820 -620 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -480 0 0 {name=RK10 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2200 -510 0 1 {name=l139 sig_type=std_logic lab=RK_9}
C {lab_pin.sym} 2200 -450 0 1 {name=l140 sig_type=std_logic lab=RK_10}
C {lab_pin.sym} 2180 -480 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 -480 0 0 {name=RK11 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2280 -510 0 1 {name=l142 sig_type=std_logic lab=RK_10}
C {lab_pin.sym} 2280 -450 0 1 {name=l143 sig_type=std_logic lab=RK_11}
C {lab_pin.sym} 2260 -480 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2360 -480 0 0 {name=RK12 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 -510 0 1 {name=l145 sig_type=std_logic lab=RK_11}
C {lab_pin.sym} 2360 -450 0 1 {name=l146 sig_type=std_logic lab=RK_12}
C {lab_pin.sym} 2340 -480 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 -480 0 0 {name=RK13 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2440 -510 0 1 {name=l148 sig_type=std_logic lab=RK_12}
C {lab_pin.sym} 2440 -450 0 1 {name=l149 sig_type=std_logic lab=RK_13}
C {lab_pin.sym} 2420 -480 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2520 -480 0 0 {name=RK14 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2520 -510 0 1 {name=l151 sig_type=std_logic lab=RK_13}
C {lab_pin.sym} 2520 -450 0 1 {name=l152 sig_type=std_logic lab=RK_14}
C {lab_pin.sym} 2500 -480 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 -480 0 0 {name=RK15 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2600 -510 0 1 {name=l154 sig_type=std_logic lab=RK_14}
C {lab_pin.sym} 2600 -450 0 1 {name=l155 sig_type=std_logic lab=RK_15}
C {lab_pin.sym} 2580 -480 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2680 -480 0 0 {name=RK16 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2680 -510 0 1 {name=l157 sig_type=std_logic lab=RK_15}
C {lab_pin.sym} 2680 -450 0 1 {name=l158 sig_type=std_logic lab=RK_16}
C {lab_pin.sym} 2660 -480 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2760 -480 0 0 {name=RK17 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2760 -510 0 1 {name=l160 sig_type=std_logic lab=RK_16}
C {lab_pin.sym} 2760 -450 0 1 {name=l161 sig_type=std_logic lab=RK_17}
C {lab_pin.sym} 2740 -480 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2840 -480 0 0 {name=RK18 W=0.35 L=4.63 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2840 -510 0 1 {name=l163 sig_type=std_logic lab=RK_17}
C {lab_pin.sym} 2840 -450 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -480 0 0 {name=l165 sig_type=std_logic lab=VSS}
