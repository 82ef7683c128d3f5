v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=DRV}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=BOOST}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU L=0.35 W=1170.0 nf=1300 mult=1 ad=169.6 pd=1547 as=169.9 ps=1549 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {0.9 um fingers are the strongest bin, 1170 um with ML passes 23 uA at 100 mV, 0.85 V ss 0 C} 90 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=ML L=0.35 W=2800 nf=70 mult=1 ad=406 pd=2820 as=417.6 ps=2901 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=MID}
T {40 um fingers and own well on MID, so few junctions face VOUT, sets most of the off current} 690 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPU L=0.35 W=300.6 nf=334 mult=1 ad=43.59 pd=397.5 as=43.85 ps=399.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=DRV}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=PG}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VIN}
T {300 um opens the pair in 0.2 us at 0.85 V ss 0 C} 1290 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MDP L=0.35 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=DRV}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=DRVB}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VIN}
T {DRVB is the source rail of every pull-down} 1890 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MDNA L=3 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=DRVB}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=DRV}
C {lab_pin.sym} 2420 30 0 1 {name=l19 lab=DRVB_LOW}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
T {sinks the pull-downs, a long pair leaks little when idle} 2490 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MDNB L=3 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l21 lab=DRVB_LOW}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=DRV}
C {lab_pin.sym} 3020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=VSS}
T {second of the pair} 3090 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MBP L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=BOOST}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=BOOSTB}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VIN}
T {BOOST inverter} 90 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MBN L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l29 lab=BOOSTB}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=BOOST}
C {lab_pin.sym} 620 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=VSS}
T {long, off with VIN across it when idle} 690 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MFP L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=FINISH}
C {lab_pin.sym} 1220 280 0 1 {name=l35 lab=FINISHB}
C {lab_pin.sym} 1220 250 0 1 {name=l36 lab=VIN}
T {FINISH inverter} 1290 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MFN L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l37 lab=FINISHB}
C {lab_pin.sym} 1780 250 0 0 {name=l38 lab=FINISH}
C {lab_pin.sym} 1820 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=l40 lab=VSS}
T {long, off with VIN across it when idle} 1890 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 250 0 0 {name=ME1P L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 2380 250 0 0 {name=l42 lab=BOOST}
C {lab_pin.sym} 2420 280 0 1 {name=l43 lab=ENB}
C {lab_pin.sym} 2420 250 0 1 {name=l44 lab=VIN}
T {reference runs only during BOOST} 2490 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=ME2P L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 2980 250 0 0 {name=l46 lab=DRV}
C {lab_pin.sym} 3020 280 0 1 {name=l47 lab=ENB}
C {lab_pin.sym} 3020 250 0 1 {name=l48 lab=VIN}
T {and while DRV is high} 3090 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=ME3P L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=FINISHB}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=ENB}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=VIN}
T {and until the edge is finished} 90 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=ME1N L=3 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=ENB}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=BOOST}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=STACK1}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=VSS}
T {enable NAND, long to leak little when idle} 690 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=ME2N L=3 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 lab=STACK1}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=DRV}
C {lab_pin.sym} 1220 530 0 1 {name=l59 lab=STACK2}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=VSS}
T {enable NAND} 1290 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=ME3N L=3 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l61 lab=STACK2}
C {lab_pin.sym} 1780 500 0 0 {name=l62 lab=FINISHB}
C {lab_pin.sym} 1820 530 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l64 lab=VSS}
T {enable NAND} 1890 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MEP L=0.35 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 2380 500 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 2420 530 0 1 {name=l67 lab=EN}
C {lab_pin.sym} 2420 500 0 1 {name=l68 lab=VIN}
T {one wide pull-up lifts EN and its kicks fast at 0.85 V ss 0 C} 2490 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=MEN L=0.6 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l69 lab=EN}
C {lab_pin.sym} 2980 500 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 3020 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 3020 500 0 1 {name=l72 lab=VSS}
T {enable inverter} 3090 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MP1[9:0] L=0.45 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=PB}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=VIN}
T {ten units of 0.8 um, narrow and short to leave headroom at 0.85 V ss 0 C} 90 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MP2[2:0] L=0.45 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 580 750 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 620 780 0 1 {name=l79 lab=REF}
C {lab_pin.sym} 620 750 0 1 {name=l80 lab=VIN}
T {three units, 0.3 of MP1, so MB at 7 units leaves UT ln 2.1 across MR1 and MR2} 690 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MP3[2:0] L=0.45 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} 1180 750 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 1220 780 0 1 {name=l83 lab=SLOPE}
C {lab_pin.sym} 1220 750 0 1 {name=l84 lab=VIN}
T {three units, small copy into the slope diode, the ramp gain sits in MNR} 1290 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MA L=1.8 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l85 lab=REF}
C {lab_pin.sym} 1780 750 0 0 {name=l86 lab=REF}
C {lab_pin.sym} 1820 780 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 750 0 1 {name=l88 lab=VSS}
T {weak-inversion unit} 1890 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=MB[6:0] L=1.8 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l89 lab=PB}
C {lab_pin.sym} 2380 750 0 0 {name=l90 lab=REF}
C {lab_pin.sym} 2420 780 0 1 {name=l91 lab=X}
C {lab_pin.sym} 2420 750 0 1 {name=l92 lab=VSS}
T {7 separate units of MA's size at 3.3 times the MA current} 2490 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=MR1 L=20 W=0.45 nf=1 mult=1 ad=0.1305 pd=1.48 as=0.1305 ps=1.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l93 lab=X}
C {lab_pin.sym} 2980 750 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 3020 780 0 1 {name=l95 lab=XR}
C {lab_pin.sym} 3020 750 0 1 {name=l96 lab=VSS}
T {triode resistor, gate on EN so it is off when idle} 3090 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MR2 L=20 W=0.45 nf=1 mult=1 ad=0.1305 pd=1.48 as=0.1305 ps=1.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=XR}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=VSS}
T {second half of the resistor, 33 nA in MP1 at 1.1 V, tt} 90 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MD L=1.8 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l101 lab=SLOPE}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=SLOPE}
C {lab_pin.sym} 620 1030 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l104 lab=VSS}
T {unit diode that CF discharges while VIN falls} 690 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MCP L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 1220 1030 0 1 {name=l107 lab=PB}
C {lab_pin.sym} 1220 1000 0 1 {name=l108 lab=VIN}
T {holds the mirror off} 1290 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MCX L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l109 lab=VIN}
C {lab_pin.sym} 1780 1000 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 1820 1030 0 1 {name=l111 lab=X}
C {lab_pin.sym} 1820 1000 0 1 {name=l112 lab=VIN}
T {parks X at VIN, so MB has no voltage across it when idle} 1890 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MCY L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l113 lab=VIN}
C {lab_pin.sym} 2380 1000 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 2420 1030 0 1 {name=l115 lab=XR}
C {lab_pin.sym} 2420 1000 0 1 {name=l116 lab=VIN}
T {parks the resistor midpoint at VIN} 2490 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MCR L=0.6 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l117 lab=REF}
C {lab_pin.sym} 2980 1000 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 3020 1030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3020 1000 0 1 {name=l120 lab=VSS}
T {clears REF while the reference is off} 3090 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MCS L=0.6 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l121 lab=SLOPE}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=ENB}
C {lab_pin.sym} 20 1280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l124 lab=VSS}
T {clears SLOPE while the reference is off} 90 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MNR[15:0] L=1.8 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l125 lab=PG}
C {lab_pin.sym} 580 1250 0 0 {name=l126 lab=SLOPE}
C {lab_pin.sym} 620 1280 0 1 {name=l127 lab=DRVB}
C {lab_pin.sym} 620 1250 0 1 {name=l128 lab=VSS}
T {16 separate units of MD pull PG against CM, 160 nA at 1.1 V, tt} 690 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MQ L=0.35 W=0.9 nf=1 mult=1 ad=0.261 pd=2.38 as=0.261 ps=2.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l129 lab=VIN}
C {lab_pin.sym} 1180 1250 0 0 {name=l130 lab=PG}
C {lab_pin.sym} 1220 1280 0 1 {name=l131 lab=ONSET}
C {lab_pin.sym} 1220 1250 0 1 {name=l132 lab=VIN}
T {one finger of MU, ONSET rises once the pair carries about 10 uA} 1290 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MNQ L=1.8 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l133 lab=ONSET}
C {lab_pin.sym} 1780 1250 0 0 {name=l134 lab=REF}
C {lab_pin.sym} 1820 1280 0 1 {name=l135 lab=ONSET_LOW}
C {lab_pin.sym} 1820 1250 0 1 {name=l136 lab=VSS}
T {onset threshold current} 1890 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1250 0 0 {name=MNQS L=0.6 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1220 0 1 {name=l137 lab=ONSET_LOW}
C {lab_pin.sym} 2380 1250 0 0 {name=l138 lab=PULL}
C {lab_pin.sym} 2420 1280 0 1 {name=l139 lab=DRVB}
C {lab_pin.sym} 2420 1250 0 1 {name=l140 lab=VSS}
T {stops the onset current once ONSET has risen} 2490 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1250 0 0 {name=MQC L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1220 0 1 {name=l141 lab=VIN}
C {lab_pin.sym} 2980 1250 0 0 {name=l142 lab=DRV}
C {lab_pin.sym} 3020 1280 0 1 {name=l143 lab=ONSET}
C {lab_pin.sym} 3020 1250 0 1 {name=l144 lab=VIN}
T {parks ONSET high while DRV is low} 3090 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPP L=0.35 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=VIN}
C {lab_pin.sym} -20 1500 0 0 {name=l146 lab=ONSET}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=PULL}
C {lab_pin.sym} 20 1500 0 1 {name=l148 lab=VIN}
T {ONSET inverter} 90 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MPN L=0.6 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l149 lab=PULL}
C {lab_pin.sym} 580 1500 0 0 {name=l150 lab=ONSET}
C {lab_pin.sym} 620 1530 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l152 lab=VSS}
T {ONSET inverter, PULL is low when idle} 690 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNP L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l153 lab=PG}
C {lab_pin.sym} 1180 1500 0 0 {name=l154 lab=PULL}
C {lab_pin.sym} 1220 1530 0 1 {name=l155 lab=DRVB}
C {lab_pin.sym} 1220 1500 0 1 {name=l156 lab=VSS}
T {a few uA, brings PG to the pair threshold in 1 to 3 us} 1290 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MF L=0.35 W=1.8 nf=2 mult=1 ad=0.261 pd=2.38 as=0.522 ps=4.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l157 lab=VOUT}
C {lab_pin.sym} 1780 1500 0 0 {name=l158 lab=PG}
C {lab_pin.sym} 1820 1530 0 1 {name=l159 lab=FINISH}
C {lab_pin.sym} 1820 1500 0 1 {name=l160 lab=VIN}
T {replica sourced at VOUT, conducts once VOUT nears VIN} 1890 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MNS L=1.8 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l161 lab=FINISH}
C {lab_pin.sym} 2380 1500 0 0 {name=l162 lab=REF}
C {lab_pin.sym} 2420 1530 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2420 1500 0 1 {name=l164 lab=VSS}
T {finish threshold current} 2490 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=MFC L=0.6 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l165 lab=FINISH}
C {lab_pin.sym} 2980 1500 0 0 {name=l166 lab=DRVB}
C {lab_pin.sym} 3020 1530 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3020 1500 0 1 {name=l168 lab=VSS}
T {clears FINISH while DRV is low} 3090 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MNF L=0.6 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l169 lab=PG}
C {lab_pin.sym} -20 1750 0 0 {name=l170 lab=FINISH}
C {lab_pin.sym} 20 1780 0 1 {name=l171 lab=DRVB}
C {lab_pin.sym} 20 1750 0 1 {name=l172 lab=VSS}
T {takes PG to VSS in about 1 us once the pair is on} 90 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MNH L=1.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l173 lab=PG}
C {lab_pin.sym} 580 1750 0 0 {name=l174 lab=BOOSTB}
C {lab_pin.sym} 620 1780 0 1 {name=l175 lab=DRVB}
C {lab_pin.sym} 620 1750 0 1 {name=l176 lab=VSS}
T {static hold of PG after BOOST, weak so a late BOOST costs little} 690 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CM model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l177 lab=PG}
C {lab_pin.sym} 0 2030 0 1 {name=l178 lab=VOUT}
T {1.5 pF Miller capacitance, VOUT rises at the ramp current over CM} 90 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 0 0 {name=CF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 1 {name=l179 lab=VIN}
C {lab_pin.sym} 600 2030 0 1 {name=l180 lab=SLOPE}
T {takes ramp current away while VIN falls, a third off the hand-over slope} 690 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 0 0 {name=CKR model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 1 {name=l181 lab=REF}
C {lab_pin.sym} 1200 2030 0 1 {name=l182 lab=EN}
T {starts the reference, lifts REF near its bias} 1290 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2000 0 0 {name=CKS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 1 {name=l183 lab=SLOPE}
C {lab_pin.sym} 1800 2030 0 1 {name=l184 lab=EN}
T {charges CF to the diode voltage at start} 1890 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2000 0 0 {name=CKO model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 1 {name=l185 lab=ONSET}
C {lab_pin.sym} 2400 2030 0 1 {name=l186 lab=DRVB}
T {pulls ONSET low as DRV rises, starts the pre-pull} 2490 1975 0 0 0.2 0.2 {}
