v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=ISNS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=RST}
C {opin.sym} -600 -340 0 0 {name=p4 lab=OUT1}
C {opin.sym} -600 -320 0 0 {name=p5 lab=OUT2}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=ML L=0.5 W=80 nf=4 mult=1 ad=11.6 pd=81.16 as=17.4 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {leaker at VGS = 0, wide so VB settles within the ramp} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MR L=0.5 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VBR}
T {pMOS diode, VB tracks Vth_p minus Vth_n} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MCAS L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=CASG}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=ISNS}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode shields the mirror from OUT1, cuts ISNS while RST is high and joins it again after the delay} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MD1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {diode load, small so OUT1 settles fast} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MD2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=VIN}
T {diode load, small so OUT2 settles fast} 1480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MX1 L=0.85 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=VIN}
T {cross-coupled, about 1.15 of the diode, snaps} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MX2 L=0.85 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {cross-coupled, about 1.15 of the diode, snaps} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MQ1_1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l29 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 340 220 0 0 {name=l30 sig_type=std_logic lab=VB}
C {lab_pin.sym} 380 250 0 1 {name=l31 sig_type=std_logic lab=MQ1_A}
C {lab_pin.sym} 380 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Q1, one unit of four long devices} 400 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MQ1_2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l33 sig_type=std_logic lab=MQ1_A}
C {lab_pin.sym} 700 220 0 0 {name=l34 sig_type=std_logic lab=VB}
C {lab_pin.sym} 740 250 0 1 {name=l35 sig_type=std_logic lab=MQ1_B}
C {lab_pin.sym} 740 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {series part of the unit} 760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MQ1_3 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l37 sig_type=std_logic lab=MQ1_B}
C {lab_pin.sym} 1060 220 0 0 {name=l38 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1100 250 0 1 {name=l39 sig_type=std_logic lab=MQ1_C}
C {lab_pin.sym} 1100 220 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {series part of the unit} 1120 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=MQ1_4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l41 sig_type=std_logic lab=MQ1_C}
C {lab_pin.sym} 1420 220 0 0 {name=l42 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1460 250 0 1 {name=l43 sig_type=std_logic lab=QS}
C {lab_pin.sym} 1460 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {series part of the unit} 1480 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MQ21_1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l45 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1780 220 0 0 {name=l46 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1820 250 0 1 {name=l47 sig_type=std_logic lab=MQ21_A}
C {lab_pin.sym} 1820 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Q2 unit 1 of 4, I_T = 3 units} 1840 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MQ21_2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=MQ21_A}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=MQ21_B}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {series part of the unit} 40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MQ21_3 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l53 sig_type=std_logic lab=MQ21_B}
C {lab_pin.sym} 340 440 0 0 {name=l54 sig_type=std_logic lab=VB}
C {lab_pin.sym} 380 470 0 1 {name=l55 sig_type=std_logic lab=MQ21_C}
C {lab_pin.sym} 380 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {series part of the unit} 400 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MQ21_4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l57 sig_type=std_logic lab=MQ21_C}
C {lab_pin.sym} 700 440 0 0 {name=l58 sig_type=std_logic lab=VB}
C {lab_pin.sym} 740 470 0 1 {name=l59 sig_type=std_logic lab=QS}
C {lab_pin.sym} 740 440 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {series part of the unit} 760 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MQ22_1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l61 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1060 440 0 0 {name=l62 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1100 470 0 1 {name=l63 sig_type=std_logic lab=MQ22_A}
C {lab_pin.sym} 1100 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Q2 unit 2 of 4, I_T = 3 units} 1120 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=MQ22_2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l65 sig_type=std_logic lab=MQ22_A}
C {lab_pin.sym} 1420 440 0 0 {name=l66 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1460 470 0 1 {name=l67 sig_type=std_logic lab=MQ22_B}
C {lab_pin.sym} 1460 440 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {series part of the unit} 1480 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MQ22_3 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l69 sig_type=std_logic lab=MQ22_B}
C {lab_pin.sym} 1780 440 0 0 {name=l70 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1820 470 0 1 {name=l71 sig_type=std_logic lab=MQ22_C}
C {lab_pin.sym} 1820 440 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {series part of the unit} 1840 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MQ22_4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=MQ22_C}
C {lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 690 0 1 {name=l75 sig_type=std_logic lab=QS}
C {lab_pin.sym} 20 660 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {series part of the unit} 40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MQ23_1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l77 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 340 660 0 0 {name=l78 sig_type=std_logic lab=VB}
C {lab_pin.sym} 380 690 0 1 {name=l79 sig_type=std_logic lab=MQ23_A}
C {lab_pin.sym} 380 660 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Q2 unit 3 of 4, I_T = 3 units} 400 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MQ23_2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l81 sig_type=std_logic lab=MQ23_A}
C {lab_pin.sym} 700 660 0 0 {name=l82 sig_type=std_logic lab=VB}
C {lab_pin.sym} 740 690 0 1 {name=l83 sig_type=std_logic lab=MQ23_B}
C {lab_pin.sym} 740 660 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {series part of the unit} 760 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MQ23_3 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l85 sig_type=std_logic lab=MQ23_B}
C {lab_pin.sym} 1060 660 0 0 {name=l86 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1100 690 0 1 {name=l87 sig_type=std_logic lab=MQ23_C}
C {lab_pin.sym} 1100 660 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {series part of the unit} 1120 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=MQ23_4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l89 sig_type=std_logic lab=MQ23_C}
C {lab_pin.sym} 1420 660 0 0 {name=l90 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1460 690 0 1 {name=l91 sig_type=std_logic lab=QS}
C {lab_pin.sym} 1460 660 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {series part of the unit} 1480 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MQ24_1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l93 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1780 660 0 0 {name=l94 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1820 690 0 1 {name=l95 sig_type=std_logic lab=MQ24_A}
C {lab_pin.sym} 1820 660 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {Q2 unit 4 of 4, I_T = 3 units} 1840 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MQ24_2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 sig_type=std_logic lab=MQ24_A}
C {lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 910 0 1 {name=l99 sig_type=std_logic lab=MQ24_B}
C {lab_pin.sym} 20 880 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {series part of the unit} 40 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MQ24_3 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l101 sig_type=std_logic lab=MQ24_B}
C {lab_pin.sym} 340 880 0 0 {name=l102 sig_type=std_logic lab=VB}
C {lab_pin.sym} 380 910 0 1 {name=l103 sig_type=std_logic lab=MQ24_C}
C {lab_pin.sym} 380 880 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {series part of the unit} 400 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MQ24_4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l105 sig_type=std_logic lab=MQ24_C}
C {lab_pin.sym} 700 880 0 0 {name=l106 sig_type=std_logic lab=VB}
C {lab_pin.sym} 740 910 0 1 {name=l107 sig_type=std_logic lab=QS}
C {lab_pin.sym} 740 880 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {series part of the unit} 760 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MQS L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=n10001a sig_type=std_logic lab=QS}
C {lab_pin.sym} 1060 880 0 0 {name=n10001b sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1100 910 0 1 {name=n10001c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 880 0 1 {name=n10001d sig_type=std_logic lab=VSS}
T {common foot of Q1 and Q2, opens while RST is high so the latch draws nothing; picoamps leave microvolts across it} 1120 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=MIP L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=n10002a sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1420 880 0 0 {name=n10002b sig_type=std_logic lab=RST}
C {lab_pin.sym} 1460 910 0 1 {name=n10002c sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1460 880 0 1 {name=n10002d sig_type=std_logic lab=VIN}
T {RST inverter} 1480 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=n10003a sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1780 880 0 0 {name=n10003b sig_type=std_logic lab=RST}
C {lab_pin.sym} 1820 910 0 1 {name=n10003c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 880 0 1 {name=n10003d sig_type=std_logic lab=VSS}
T {RST inverter} 1840 925 0 0 0.2 0.2 {}
T {RESET AND CASCODE DELAY} -40 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MSH L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=n10004a sig_type=std_logic lab=VBR}
C {lab_pin.sym} -20 1100 0 0 {name=n10004b sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 1130 0 1 {name=n10004c sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 1100 0 1 {name=n10004d sig_type=std_logic lab=VSS}
T {VB hold; opens before MQS and closes after it, so the Q gates keep their charge through the reset} 40 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=MPRE L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=n10005a sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 340 1100 0 0 {name=n10005b sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 380 1130 0 1 {name=n10005c sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 1100 0 1 {name=n10005d sig_type=std_logic lab=VIN}
T {holds OUT1 at VIN during RST, so the comparator sees no fire and the latch restarts toward the reset side; long for a low leak} 400 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=MDP L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=n10006a sig_type=std_logic lab=DLY}
C {lab_pin.sym} 700 1100 0 0 {name=n10006b sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 740 1130 0 1 {name=n10006c sig_type=std_logic lab=VIN}
C {lab_pin.sym} 740 1100 0 1 {name=n10006d sig_type=std_logic lab=VIN}
T {charges DLY as RST rises; long for a low leak into DLY} 760 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=n10007a sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1060 1100 0 0 {name=n10007b sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1100 1130 0 1 {name=n10007c sig_type=std_logic lab=DLS}
C {lab_pin.sym} 1100 1100 0 1 {name=n10007d sig_type=std_logic lab=VSS}
T {discharges DLY once RST ends} 1120 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=MDS L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=n10008a sig_type=std_logic lab=DLS}
C {lab_pin.sym} 1420 1100 0 0 {name=n10008b sig_type=std_logic lab=VB}
C {lab_pin.sym} 1460 1130 0 1 {name=n10008c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1100 0 1 {name=n10008d sig_type=std_logic lab=VSS}
T {on VB, about sixteen Q units, so the delay follows the latch's own speed; short so VB carries little gate} 1480 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MCD L=7 W=7 nf=1 mult=1 ad=2.03 pd=14.58 as=2.03 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=n10009a sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1320 0 0 {name=n10009b sig_type=std_logic lab=DLY}
C {lab_pin.sym} 20 1350 0 1 {name=n10009c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=n10009d sig_type=std_logic lab=VSS}
T {delay capacitor, about 400 fF, holds ISNS off until Q1 and Q2 have decided alone (2 ms at tt, 8 ms at ss 0 C)} 40 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=MGP L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=n10010a sig_type=std_logic lab=CASG}
C {lab_pin.sym} 340 1320 0 0 {name=n10010b sig_type=std_logic lab=DLY}
C {lab_pin.sym} 380 1350 0 1 {name=n10010c sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 1320 0 1 {name=n10010d sig_type=std_logic lab=VIN}
T {raises CASG once DLY has fallen; long for a low leak} 400 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=MGN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=n10011a sig_type=std_logic lab=CASG}
C {lab_pin.sym} 700 1320 0 0 {name=n10011b sig_type=std_logic lab=RST}
C {lab_pin.sym} 740 1350 0 1 {name=n10011c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1320 0 1 {name=n10011d sig_type=std_logic lab=VSS}
T {cuts the cascode as RST rises; off before MGP turns on} 760 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=MGH L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 1 {name=n10012a sig_type=std_logic lab=CASG}
C {lab_pin.sym} 1060 1320 0 0 {name=n10012b sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1100 1350 0 1 {name=n10012c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1320 0 1 {name=n10012d sig_type=std_logic lab=VSS}
T {holds CASG low through the delay against wiring kicks; long, so the current is small while DLY crosses mid-rail} 1120 1365 0 0 0.2 0.2 {}
