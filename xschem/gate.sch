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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU L=0.35 W=1000 nf=1000 mult=1 ad=145 pd=1290 as=145.3 ps=1293 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {2 x 1000 um in 1 um fingers, the low-threshold width bin carries 20 uA at 0.85 V ss 0 C} 90 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=ML L=0.35 W=1000 nf=1000 mult=1 ad=145 pd=1290 as=145.3 ps=1293 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VIN}
T {matches MU, both gates at VIN when off so the pair leaks as a stack} 690 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPU L=0.35 W=300 nf=300 mult=1 ad=43.5 pd=387 as=43.79 ps=389.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=DRV}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=PG}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VIN}
T {300 um pull-up opens PG in 0.02 to 0.32 us} 1290 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNH1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=DRV}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=HOLD}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {static hold of PG at VSS after BOOST, no bias current} 1890 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNH2 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=HOLD}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=BOOSTB}
C {lab_pin.sym} 2420 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
T {enables the hold only once BOOST has ended, so it never fights the ramp} 2490 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=BOOST}
C {lab_pin.sym} 3020 30 0 1 {name=l23 lab=BOOSTB}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=VIN}
T {BOOST inverter, long L keeps hold current low} 3090 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNB L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=BOOSTB}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=BOOST}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VSS}
T {BOOST inverter, long L keeps hold current low} 90 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MPS L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=BOOSTB}
C {lab_pin.sym} 620 280 0 1 {name=l31 lab=RAIL}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=VIN}
T {connects the reference to VIN only during BOOST} 690 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l33 lab=RAIL}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1220 280 0 1 {name=l35 lab=PB}
C {lab_pin.sym} 1220 250 0 1 {name=l36 lab=VIN}
T {lvt mirror diode for headroom at a 0.85 V supply} 1290 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 250 0 0 {name=MP2 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l37 lab=RAIL}
C {lab_pin.sym} 1780 250 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1820 280 0 1 {name=l39 lab=G}
C {lab_pin.sym} 1820 250 0 1 {name=l40 lab=VIN}
T {matches MP1} 1890 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l41 lab=G}
C {lab_pin.sym} 2380 250 0 0 {name=l42 lab=G}
C {lab_pin.sym} 2420 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l44 lab=VSS}
T {unit of the weak-inversion pair, diode of the ramp mirror} 2490 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=MN2_0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l45 lab=PB}
C {lab_pin.sym} 2980 250 0 0 {name=l46 lab=G}
C {lab_pin.sym} 3020 280 0 1 {name=l47 lab=X}
C {lab_pin.sym} 3020 250 0 1 {name=l48 lab=VSS}
T {one of 8 units, the area ratio sets UT ln K across the triode chain} 3090 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN2_1 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=PB}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=G}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=X}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=VSS}
T {one of 8 units, the area ratio sets UT ln K across the triode chain} 90 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN2_2 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=PB}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=G}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=X}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=VSS}
T {one of 8 units, the area ratio sets UT ln K across the triode chain} 690 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MN2_3 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 lab=PB}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=G}
C {lab_pin.sym} 1220 530 0 1 {name=l59 lab=X}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=VSS}
T {one of 8 units, the area ratio sets UT ln K across the triode chain} 1290 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MN2_4 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l61 lab=PB}
C {lab_pin.sym} 1780 500 0 0 {name=l62 lab=G}
C {lab_pin.sym} 1820 530 0 1 {name=l63 lab=X}
C {lab_pin.sym} 1820 500 0 1 {name=l64 lab=VSS}
T {one of 8 units, the area ratio sets UT ln K across the triode chain} 1890 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MN2_5 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l65 lab=PB}
C {lab_pin.sym} 2380 500 0 0 {name=l66 lab=G}
C {lab_pin.sym} 2420 530 0 1 {name=l67 lab=X}
C {lab_pin.sym} 2420 500 0 1 {name=l68 lab=VSS}
T {one of 8 units, the area ratio sets UT ln K across the triode chain} 2490 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=MN2_6 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l69 lab=PB}
C {lab_pin.sym} 2980 500 0 0 {name=l70 lab=G}
C {lab_pin.sym} 3020 530 0 1 {name=l71 lab=X}
C {lab_pin.sym} 3020 500 0 1 {name=l72 lab=VSS}
T {one of 8 units, the area ratio sets UT ln K across the triode chain} 3090 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MN2_7 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=PB}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=G}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=X}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=VSS}
T {one of 8 units, the area ratio sets UT ln K across the triode chain} 90 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MR0 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l77 lab=X}
C {lab_pin.sym} 580 750 0 0 {name=l78 lab=BOOST}
C {lab_pin.sym} 620 780 0 1 {name=l79 lab=R1}
C {lab_pin.sym} 620 750 0 1 {name=l80 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 690 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MR1 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l81 lab=R1}
C {lab_pin.sym} 1180 750 0 0 {name=l82 lab=BOOST}
C {lab_pin.sym} 1220 780 0 1 {name=l83 lab=R2}
C {lab_pin.sym} 1220 750 0 1 {name=l84 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 1290 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MR2 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l85 lab=R2}
C {lab_pin.sym} 1780 750 0 0 {name=l86 lab=BOOST}
C {lab_pin.sym} 1820 780 0 1 {name=l87 lab=R3}
C {lab_pin.sym} 1820 750 0 1 {name=l88 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 1890 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=MR3 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l89 lab=R3}
C {lab_pin.sym} 2380 750 0 0 {name=l90 lab=BOOST}
C {lab_pin.sym} 2420 780 0 1 {name=l91 lab=R4}
C {lab_pin.sym} 2420 750 0 1 {name=l92 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 2490 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=MR4 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l93 lab=R4}
C {lab_pin.sym} 2980 750 0 0 {name=l94 lab=BOOST}
C {lab_pin.sym} 3020 780 0 1 {name=l95 lab=R5}
C {lab_pin.sym} 3020 750 0 1 {name=l96 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 3090 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MR5 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=R5}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=BOOST}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=R6}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 90 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MR6 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l101 lab=R6}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=BOOST}
C {lab_pin.sym} 620 1030 0 1 {name=l103 lab=R7}
C {lab_pin.sym} 620 1000 0 1 {name=l104 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 690 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MR7 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l105 lab=R7}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=BOOST}
C {lab_pin.sym} 1220 1030 0 1 {name=l107 lab=R8}
C {lab_pin.sym} 1220 1000 0 1 {name=l108 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 1290 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MR8 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l109 lab=R8}
C {lab_pin.sym} 1780 1000 0 0 {name=l110 lab=BOOST}
C {lab_pin.sym} 1820 1030 0 1 {name=l111 lab=R9}
C {lab_pin.sym} 1820 1000 0 1 {name=l112 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 1890 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MR9 L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l113 lab=R9}
C {lab_pin.sym} 2380 1000 0 0 {name=l114 lab=BOOST}
C {lab_pin.sym} 2420 1030 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2420 1000 0 1 {name=l116 lab=VSS}
T {one of 10 triode segments with gate at BOOST, sets the reference current} 2490 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MNG L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l117 lab=G}
C {lab_pin.sym} 2980 1000 0 0 {name=l118 lab=BOOSTB}
C {lab_pin.sym} 3020 1030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3020 1000 0 1 {name=l120 lab=VSS}
T {holds G at VSS outside BOOST so every copy is off} 3090 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MNR_0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l121 lab=RAMP}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=G}
C {lab_pin.sym} 20 1280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l124 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 90 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MNR_1 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l125 lab=RAMP}
C {lab_pin.sym} 580 1250 0 0 {name=l126 lab=G}
C {lab_pin.sym} 620 1280 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 620 1250 0 1 {name=l128 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 690 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MNR_2 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l129 lab=RAMP}
C {lab_pin.sym} 1180 1250 0 0 {name=l130 lab=G}
C {lab_pin.sym} 1220 1280 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l132 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 1290 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MNR_3 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l133 lab=RAMP}
C {lab_pin.sym} 1780 1250 0 0 {name=l134 lab=G}
C {lab_pin.sym} 1820 1280 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1820 1250 0 1 {name=l136 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 1890 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1250 0 0 {name=MNR_4 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1220 0 1 {name=l137 lab=RAMP}
C {lab_pin.sym} 2380 1250 0 0 {name=l138 lab=G}
C {lab_pin.sym} 2420 1280 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2420 1250 0 1 {name=l140 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 2490 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1250 0 0 {name=MNR_5 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1220 0 1 {name=l141 lab=RAMP}
C {lab_pin.sym} 2980 1250 0 0 {name=l142 lab=G}
C {lab_pin.sym} 3020 1280 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3020 1250 0 1 {name=l144 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 3090 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNR_6 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=RAMP}
C {lab_pin.sym} -20 1500 0 0 {name=l146 lab=G}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l148 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 90 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNR_7 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l149 lab=RAMP}
C {lab_pin.sym} 580 1500 0 0 {name=l150 lab=G}
C {lab_pin.sym} 620 1530 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l152 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 690 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNR_8 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l153 lab=RAMP}
C {lab_pin.sym} 1180 1500 0 0 {name=l154 lab=G}
C {lab_pin.sym} 1220 1530 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l156 lab=VSS}
T {one of 9 copies of MN1 that sink the ramp current} 1290 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MNE L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l157 lab=PG}
C {lab_pin.sym} 1780 1500 0 0 {name=l158 lab=DRV}
C {lab_pin.sym} 1820 1530 0 1 {name=l159 lab=RAMP}
C {lab_pin.sym} 1820 1500 0 1 {name=l160 lab=VSS}
T {passes the ramp current from PG only while DRV is high} 1890 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MF L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l161 lab=VOUT}
C {lab_pin.sym} 2380 1500 0 0 {name=l162 lab=PG}
C {lab_pin.sym} 2420 1530 0 1 {name=l163 lab=FIN}
C {lab_pin.sym} 2420 1500 0 1 {name=l164 lab=VIN}
T {replica sourced at VOUT turns on near the end of the edge} 2490 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=MFC L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l165 lab=FIN}
C {lab_pin.sym} 2980 1500 0 0 {name=l166 lab=PG}
C {lab_pin.sym} 3020 1530 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3020 1500 0 1 {name=l168 lab=VSS}
T {long-L pull-down keeps FIN low until MF conducts} 3090 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MQ L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l169 lab=VIN}
C {lab_pin.sym} -20 1750 0 0 {name=l170 lab=PG}
C {lab_pin.sym} 20 1780 0 1 {name=l171 lab=Q}
C {lab_pin.sym} 20 1750 0 1 {name=l172 lab=VIN}
T {replica sourced at VIN senses when the pass pair starts to conduct} 90 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MQC L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l173 lab=Q}
C {lab_pin.sym} 580 1750 0 0 {name=l174 lab=PG}
C {lab_pin.sym} 620 1780 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 620 1750 0 1 {name=l176 lab=VSS}
T {long-L pull-down keeps Q low while PG is near VIN} 690 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MNQ L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l177 lab=Q}
C {lab_pin.sym} 1180 1750 0 0 {name=l178 lab=G}
C {lab_pin.sym} 1220 1780 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1220 1750 0 1 {name=l180 lab=VSS}
T {reference copy sets the trip current of MQ} 1290 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1750 0 0 {name=MPI L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 1 {name=l181 lab=RAIL}
C {lab_pin.sym} 1780 1750 0 0 {name=l182 lab=Q}
C {lab_pin.sym} 1820 1780 0 1 {name=l183 lab=P}
C {lab_pin.sym} 1820 1750 0 1 {name=l184 lab=VIN}
T {pre-pull inverter, supplied only during BOOST} 1890 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1750 0 0 {name=MNI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1720 0 1 {name=l185 lab=P}
C {lab_pin.sym} 2380 1750 0 0 {name=l186 lab=Q}
C {lab_pin.sym} 2420 1780 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2420 1750 0 1 {name=l188 lab=VSS}
T {pre-pull inverter} 2490 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1750 0 0 {name=MNP L=6 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1720 0 1 {name=l189 lab=RAMP}
C {lab_pin.sym} 2980 1750 0 0 {name=l190 lab=P}
C {lab_pin.sym} 3020 1780 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3020 1750 0 1 {name=l192 lab=VSS}
T {pre-pull sink brings PG quickly to the pass threshold} 3090 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNF L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l193 lab=RAMP}
C {lab_pin.sym} -20 2000 0 0 {name=l194 lab=FIN}
C {lab_pin.sym} 20 2030 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l196 lab=VSS}
T {fast finish sink, pulls PG down once VOUT has caught up with VIN} 90 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2250 0 0 {name=CK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2220 0 1 {name=l197 lab=PB}
C {lab_pin.sym} 0 2280 0 1 {name=l198 lab=BOOSTB}
T {kick on BOOSTB falling starts the reference} 90 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2250 0 0 {name=CM model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2220 0 1 {name=l199 lab=PG}
C {lab_pin.sym} 600 2280 0 1 {name=l200 lab=VOUT}
T {Miller capacitance sets the slope of VOUT and VIN} 690 2225 0 0 0.2 0.2 {}
