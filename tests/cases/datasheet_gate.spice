** two devices and a capacitor of the gate
.subckt gate VIN DRV BOOST VOUT VSS
XMU MID PG VIN VIN sky130_fd_pr__pfet_01v8 L=0.35 W=1000 nf=100 ad=169.6 as=169.9 pd=1547 ps=1549 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMBN BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=2
XCM PG VOUT sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=3 m=1
.ends
