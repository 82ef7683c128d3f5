v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=TAIL}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=ISNS}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {string's last device and mirror input} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MC1 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=ISNS}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {copy unit, a = 4} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MC2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=ISNS}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {copy unit, a = 4} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MC3 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=ISNS}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {copy unit, a = 4} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MC4 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=ISNS}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1460 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {copy unit, a = 4} 1480 45 0 0 0.2 0.2 {}
