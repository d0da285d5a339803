v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 -60 0 1 {name=p2 lab=VSW}
C {iopin.sym} 0 680 0 1 {name=p3 lab=VSS}
C {ipin.sym} 0 235 0 0 {name=p4 lab=D}
C {ipin.sym} 0 400 0 0 {name=p5 lab=SA}
C {ipin.sym} 0 440 0 0 {name=p6 lab=SB}
C {opin.sym} 12500 55 0 0 {name=p7 lab=G_OUT}
C {opin.sym} 12500 115 0 0 {name=p8 lab=G_DUMP}
C {opin.sym} 12500 175 0 0 {name=p9 lab=G_CALA}
C {opin.sym} 12500 235 0 0 {name=p10 lab=G_CALB}
C {sky130_fd_pr/pfet_01v8.sym} 2350 120 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2u L=0.15u nf=1  IDLE is high with no calibration select} 2490 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 240 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2u L=0.15u nf=1  NOR pull-up, doubled for series stack} 2535 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 400 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5u L=0.15u nf=1  NOR pull-down} 2490 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 400 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5u L=0.15u nf=1  NOR pull-down} 2990 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  logic inverter} 440 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 330 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5u L=0.15u nf=1  logic inverter} 440 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 140 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  logic inverter} 960 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 330 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5u L=0.15u nf=1  logic inverter} 960 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 140 0 0 {name=MP7a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  NAND pull-up} 1480 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 140 0 0 {name=MP7b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  NAND pull-up} 1980 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 330 0 0 {name=MN7a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  NAND pull-down, doubled for series stack} 1525 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 480 0 0 {name=MN7b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  NAND pull-down, doubled for series stack} 1480 472 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3450 140 0 0 {name=MP8a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  NAND pull-up} 3590 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3950 140 0 0 {name=MP8b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  NAND pull-up} 4090 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 330 0 0 {name=MN8a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  NAND pull-down, doubled for series stack} 3635 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 480 0 0 {name=MN8b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  NAND pull-down, doubled for series stack} 3590 472 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 140 0 0 {name=MP9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  logic inverter} 4640 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 330 0 0 {name=MN9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5u L=0.15u nf=1  logic inverter} 4640 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5020 140 0 0 {name=MP10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  logic inverter} 5160 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5020 330 0 0 {name=MN10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5u L=0.15u nf=1  logic inverter} 5160 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 140 0 0 {name=MP11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2u L=0.15u nf=1  fast rise from VSW into 70 fF} 5840 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 330 0 0 {name=MN11 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.6u nf=1  long and narrow for a slow fall} 5885 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 560 0 0 {name=MN11a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 5735 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6220 560 0 0 {name=MN11b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 6255 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6740 560 0 0 {name=MN11c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 6775 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 140 0 0 {name=MP12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2u L=0.15u nf=1  fast rise from VSW into 70 fF} 7540 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 330 0 0 {name=MN12 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.6u nf=1  long and narrow for a slow fall} 7585 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 560 0 0 {name=MN12a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 7435 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7920 560 0 0 {name=MN12b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 7955 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8440 560 0 0 {name=MN12c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 8475 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9100 140 0 0 {name=MP13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2u L=0.15u nf=1  fast rise from VSW into 70 fF} 9240 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 330 0 0 {name=MN13 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.6u nf=1  long and narrow for a slow fall} 9285 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 560 0 0 {name=MN13a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 9135 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9620 560 0 0 {name=MN13b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 9655 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10140 560 0 0 {name=MN13c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 10175 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10800 140 0 0 {name=MP14 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2u L=0.15u nf=1  fast rise from VSW into 70 fF} 10940 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10800 330 0 0 {name=MN14 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.6u nf=1  long and narrow for a slow fall} 10985 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10800 560 0 0 {name=MN14a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 10835 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11320 560 0 0 {name=MN14b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 11355 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11840 560 0 0 {name=MN14c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 11875 600 0 0 0.2 0.2 {}
N 320 110 320 0 {lab=VDD}
N 320 140 420 140 {lab=VDD}
N 420 140 420 0 {lab=VDD}
N 320 360 320 680 {lab=VSS}
N 320 330 420 330 {lab=VSS}
N 420 330 420 680 {lab=VSS}
N 320 170 320 235 {lab=DB}
N 320 235 320 300 {lab=DB}
N 280 140 260 140 {lab=D}
N 260 140 260 235 {lab=D}
N 260 235 260 330 {lab=D}
N 260 330 280 330 {lab=D}
N 0 235 260 235 {lab=D}
N 840 110 840 0 {lab=VDD}
N 840 140 940 140 {lab=VDD}
N 940 140 940 0 {lab=VDD}
N 840 360 840 680 {lab=VSS}
N 840 330 940 330 {lab=VSS}
N 940 330 940 680 {lab=VSS}
N 840 170 840 235 {lab=DD}
N 840 235 840 300 {lab=DD}
N 800 140 780 140 {lab=DB}
N 780 140 780 235 {lab=DB}
N 780 235 780 330 {lab=DB}
N 780 330 800 330 {lab=DB}
N 320 235 500 235 {lab=DB}
N 500 235 780 235 {lab=DB}
N 1360 110 1360 0 {lab=VDD}
N 1360 140 1460 140 {lab=VDD}
N 1460 140 1460 0 {lab=VDD}
N 1860 110 1860 0 {lab=VDD}
N 1860 140 1960 140 {lab=VDD}
N 1960 140 1960 0 {lab=VDD}
N 1360 170 1360 235 {lab=OUTB}
N 1360 235 1360 300 {lab=OUTB}
N 1860 170 1860 235 {lab=OUTB}
N 1860 235 1360 235 {lab=OUTB}
N 1360 360 1360 405 {lab=N7}
N 1360 405 1360 450 {lab=N7}
N 1360 330 1460 330 {lab=VSS}
N 1360 510 1360 680 {lab=VSS}
N 1360 480 1460 480 {lab=VSS}
N 1460 480 1460 680 {lab=VSS}
N 1320 140 1300 140 {lab=DD}
N 1300 140 1300 235 {lab=DD}
N 1300 235 1300 330 {lab=DD}
N 1300 330 1320 330 {lab=DD}
N 1820 140 1780 140 {lab=IDLE}
N 1320 480 1280 480 {lab=IDLE}
N 1860 235 2040 235 {lab=OUTB}
N 840 235 1020 235 {lab=DD}
N 1020 235 1300 235 {lab=DD}
N 2370 90 2370 0 {lab=VDD}
N 2370 120 2470 120 {lab=VDD}
N 2470 120 2470 0 {lab=VDD}
N 2370 150 2370 180 {lab=NOR1}
N 2370 180 2370 210 {lab=NOR1}
N 2370 240 2470 240 {lab=VDD}
N 2370 270 2370 320 {lab=IDLE}
N 2370 320 2370 370 {lab=IDLE}
N 2370 320 2620 320 {lab=IDLE}
N 2620 320 2870 320 {lab=IDLE}
N 2870 320 2870 370 {lab=IDLE}
N 2370 430 2370 680 {lab=VSS}
N 2370 400 2470 400 {lab=VSS}
N 2470 400 2470 680 {lab=VSS}
N 2870 430 2870 680 {lab=VSS}
N 2870 400 2970 400 {lab=VSS}
N 2970 400 2970 680 {lab=VSS}
N 2330 120 2290 120 {lab=SA}
N 2330 240 2290 240 {lab=SB}
N 2330 400 2290 400 {lab=SA}
N 2830 400 2790 400 {lab=SB}
N 3470 110 3470 0 {lab=VDD}
N 3470 140 3570 140 {lab=VDD}
N 3570 140 3570 0 {lab=VDD}
N 3970 110 3970 0 {lab=VDD}
N 3970 140 4070 140 {lab=VDD}
N 4070 140 4070 0 {lab=VDD}
N 3470 170 3470 235 {lab=DUMPB}
N 3470 235 3470 300 {lab=DUMPB}
N 3970 170 3970 235 {lab=DUMPB}
N 3970 235 3470 235 {lab=DUMPB}
N 3470 360 3470 405 {lab=N8}
N 3470 405 3470 450 {lab=N8}
N 3470 330 3570 330 {lab=VSS}
N 3470 510 3470 680 {lab=VSS}
N 3470 480 3570 480 {lab=VSS}
N 3570 480 3570 680 {lab=VSS}
N 3430 140 3410 140 {lab=DB}
N 3410 140 3410 235 {lab=DB}
N 3410 235 3410 330 {lab=DB}
N 3410 330 3430 330 {lab=DB}
N 3410 235 3370 235 {lab=DB}
N 3930 140 3890 140 {lab=IDLE}
N 3970 235 4150 235 {lab=DUMPB}
N 2870 320 3370 320 {lab=IDLE}
N 3370 320 3370 480 {lab=IDLE}
N 3370 480 3430 480 {lab=IDLE}
N 4520 110 4520 0 {lab=VDD}
N 4520 140 4620 140 {lab=VDD}
N 4620 140 4620 0 {lab=VDD}
N 4520 360 4520 680 {lab=VSS}
N 4520 330 4620 330 {lab=VSS}
N 4620 330 4620 680 {lab=VSS}
N 4520 170 4520 235 {lab=CALAB}
N 4520 235 4520 300 {lab=CALAB}
N 4480 140 4460 140 {lab=SA}
N 4460 140 4460 235 {lab=SA}
N 4460 235 4460 330 {lab=SA}
N 4460 330 4480 330 {lab=SA}
N 4460 235 4420 235 {lab=SA}
N 4520 235 4700 235 {lab=CALAB}
N 5040 110 5040 0 {lab=VDD}
N 5040 140 5140 140 {lab=VDD}
N 5140 140 5140 0 {lab=VDD}
N 5040 360 5040 680 {lab=VSS}
N 5040 330 5140 330 {lab=VSS}
N 5140 330 5140 680 {lab=VSS}
N 5040 170 5040 235 {lab=CALBB}
N 5040 235 5040 300 {lab=CALBB}
N 5000 140 4980 140 {lab=SB}
N 4980 140 4980 235 {lab=SB}
N 4980 235 4980 330 {lab=SB}
N 4980 330 5000 330 {lab=SB}
N 4980 235 4940 235 {lab=SB}
N 5040 235 5220 235 {lab=CALBB}
N 5720 110 5720 -60 {lab=VSW}
N 5720 140 5820 140 {lab=VSW}
N 5820 140 5820 -60 {lab=VSW}
N 5720 170 5720 235 {lab=G_OUT}
N 5720 235 5720 300 {lab=G_OUT}
N 5720 330 5820 330 {lab=VSS}
N 5680 140 5660 140 {lab=OUTB}
N 5660 140 5660 235 {lab=OUTB}
N 5660 235 5660 330 {lab=OUTB}
N 5660 330 5680 330 {lab=OUTB}
N 5660 235 5620 235 {lab=OUTB}
N 5680 560 5620 560 {lab=G_DUMP}
N 5720 560 5820 560 {lab=VSS}
N 5720 590 5720 680 {lab=VSS}
N 5720 530 5720 470 {lab=F11}
N 6200 560 6140 560 {lab=G_CALA}
N 6240 560 6340 560 {lab=VSS}
N 6240 590 6240 680 {lab=VSS}
N 6240 530 6240 470 {lab=F11}
N 6720 560 6660 560 {lab=G_CALB}
N 6760 560 6860 560 {lab=VSS}
N 6760 590 6760 680 {lab=VSS}
N 6760 530 6760 470 {lab=F11}
N 5720 360 5720 470 {lab=F11}
N 5720 470 5980 470 {lab=F11}
N 5980 470 6240 470 {lab=F11}
N 6240 470 6760 470 {lab=F11}
N 5720 235 5900 235 {lab=G_OUT}
N 7420 110 7420 -60 {lab=VSW}
N 7420 140 7520 140 {lab=VSW}
N 7520 140 7520 -60 {lab=VSW}
N 7420 170 7420 235 {lab=G_DUMP}
N 7420 235 7420 300 {lab=G_DUMP}
N 7420 330 7520 330 {lab=VSS}
N 7380 140 7360 140 {lab=DUMPB}
N 7360 140 7360 235 {lab=DUMPB}
N 7360 235 7360 330 {lab=DUMPB}
N 7360 330 7380 330 {lab=DUMPB}
N 7360 235 7320 235 {lab=DUMPB}
N 7380 560 7320 560 {lab=G_OUT}
N 7420 560 7520 560 {lab=VSS}
N 7420 590 7420 680 {lab=VSS}
N 7420 530 7420 470 {lab=F12}
N 7900 560 7840 560 {lab=G_CALA}
N 7940 560 8040 560 {lab=VSS}
N 7940 590 7940 680 {lab=VSS}
N 7940 530 7940 470 {lab=F12}
N 8420 560 8360 560 {lab=G_CALB}
N 8460 560 8560 560 {lab=VSS}
N 8460 590 8460 680 {lab=VSS}
N 8460 530 8460 470 {lab=F12}
N 7420 360 7420 470 {lab=F12}
N 7420 470 7680 470 {lab=F12}
N 7680 470 7940 470 {lab=F12}
N 7940 470 8460 470 {lab=F12}
N 7420 235 7600 235 {lab=G_DUMP}
N 9120 110 9120 -60 {lab=VSW}
N 9120 140 9220 140 {lab=VSW}
N 9220 140 9220 -60 {lab=VSW}
N 9120 170 9120 235 {lab=G_CALA}
N 9120 235 9120 300 {lab=G_CALA}
N 9120 330 9220 330 {lab=VSS}
N 9080 140 9060 140 {lab=CALAB}
N 9060 140 9060 235 {lab=CALAB}
N 9060 235 9060 330 {lab=CALAB}
N 9060 330 9080 330 {lab=CALAB}
N 9060 235 9020 235 {lab=CALAB}
N 9080 560 9020 560 {lab=G_OUT}
N 9120 560 9220 560 {lab=VSS}
N 9120 590 9120 680 {lab=VSS}
N 9120 530 9120 470 {lab=F13}
N 9600 560 9540 560 {lab=G_DUMP}
N 9640 560 9740 560 {lab=VSS}
N 9640 590 9640 680 {lab=VSS}
N 9640 530 9640 470 {lab=F13}
N 10120 560 10060 560 {lab=G_CALB}
N 10160 560 10260 560 {lab=VSS}
N 10160 590 10160 680 {lab=VSS}
N 10160 530 10160 470 {lab=F13}
N 9120 360 9120 470 {lab=F13}
N 9120 470 9380 470 {lab=F13}
N 9380 470 9640 470 {lab=F13}
N 9640 470 10160 470 {lab=F13}
N 9120 235 9300 235 {lab=G_CALA}
N 10820 110 10820 -60 {lab=VSW}
N 10820 140 10920 140 {lab=VSW}
N 10920 140 10920 -60 {lab=VSW}
N 10820 170 10820 235 {lab=G_CALB}
N 10820 235 10820 300 {lab=G_CALB}
N 10820 330 10920 330 {lab=VSS}
N 10780 140 10760 140 {lab=CALBB}
N 10760 140 10760 235 {lab=CALBB}
N 10760 235 10760 330 {lab=CALBB}
N 10760 330 10780 330 {lab=CALBB}
N 10760 235 10720 235 {lab=CALBB}
N 10780 560 10720 560 {lab=G_OUT}
N 10820 560 10920 560 {lab=VSS}
N 10820 590 10820 680 {lab=VSS}
N 10820 530 10820 470 {lab=F14}
N 11300 560 11240 560 {lab=G_DUMP}
N 11340 560 11440 560 {lab=VSS}
N 11340 590 11340 680 {lab=VSS}
N 11340 530 11340 470 {lab=F14}
N 11820 560 11760 560 {lab=G_CALA}
N 11860 560 11960 560 {lab=VSS}
N 11860 590 11860 680 {lab=VSS}
N 11860 530 11860 470 {lab=F14}
N 10820 360 10820 470 {lab=F14}
N 10820 470 11080 470 {lab=F14}
N 11080 470 11340 470 {lab=F14}
N 11340 470 11860 470 {lab=F14}
N 10820 235 12500 235 {lab=G_CALB}
N 0 -60 5720 -60 {lab=VSW}
N 5720 -60 5820 -60 {lab=VSW}
N 5820 -60 7420 -60 {lab=VSW}
N 7420 -60 7520 -60 {lab=VSW}
N 7520 -60 9120 -60 {lab=VSW}
N 9120 -60 9220 -60 {lab=VSW}
N 9220 -60 10820 -60 {lab=VSW}
N 10820 -60 10920 -60 {lab=VSW}
N 0 0 320 0 {lab=VDD}
N 320 0 420 0 {lab=VDD}
N 420 0 840 0 {lab=VDD}
N 840 0 940 0 {lab=VDD}
N 940 0 1360 0 {lab=VDD}
N 1360 0 1460 0 {lab=VDD}
N 1460 0 1860 0 {lab=VDD}
N 1860 0 1960 0 {lab=VDD}
N 1960 0 2370 0 {lab=VDD}
N 2370 0 2470 0 {lab=VDD}
N 2470 0 3470 0 {lab=VDD}
N 3470 0 3570 0 {lab=VDD}
N 3570 0 3970 0 {lab=VDD}
N 3970 0 4070 0 {lab=VDD}
N 4070 0 4520 0 {lab=VDD}
N 4520 0 4620 0 {lab=VDD}
N 4620 0 5040 0 {lab=VDD}
N 5040 0 5140 0 {lab=VDD}
N 0 680 320 680 {lab=VSS}
N 320 680 420 680 {lab=VSS}
N 420 680 840 680 {lab=VSS}
N 840 680 940 680 {lab=VSS}
N 940 680 1360 680 {lab=VSS}
N 1360 680 1460 680 {lab=VSS}
N 1460 680 2370 680 {lab=VSS}
N 2370 680 2470 680 {lab=VSS}
N 2470 680 2870 680 {lab=VSS}
N 2870 680 2970 680 {lab=VSS}
N 2970 680 3470 680 {lab=VSS}
N 3470 680 3570 680 {lab=VSS}
N 3570 680 4520 680 {lab=VSS}
N 4520 680 4620 680 {lab=VSS}
N 4620 680 5040 680 {lab=VSS}
N 5040 680 5140 680 {lab=VSS}
N 5140 680 5720 680 {lab=VSS}
N 5720 680 6240 680 {lab=VSS}
N 6240 680 6760 680 {lab=VSS}
N 6760 680 7420 680 {lab=VSS}
N 7420 680 7940 680 {lab=VSS}
N 7940 680 8460 680 {lab=VSS}
N 8460 680 9120 680 {lab=VSS}
N 9120 680 9640 680 {lab=VSS}
N 9640 680 10160 680 {lab=VSS}
N 10160 680 10820 680 {lab=VSS}
N 10820 680 11340 680 {lab=VSS}
N 11340 680 11860 680 {lab=VSS}
C {lab_wire.sym} 500 235 0 0 {name=l1 sig_type=std_logic lab=DB}
C {lab_wire.sym} 1020 235 0 0 {name=l2 sig_type=std_logic lab=DD}
C {lab_wire.sym} 1360 405 0 1 {name=l3 sig_type=std_logic lab=N7}
C {lab_pin.sym} 1460 330 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 140 0 0 {name=l5 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1280 480 0 0 {name=l6 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2040 235 0 1 {name=l7 sig_type=std_logic lab=OUTB}
C {lab_wire.sym} 2370 180 0 1 {name=l8 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 2470 240 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2620 320 0 0 {name=l10 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2290 120 0 0 {name=l11 sig_type=std_logic lab=SA}
C {lab_pin.sym} 2290 240 0 0 {name=l12 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2290 400 0 0 {name=l13 sig_type=std_logic lab=SA}
C {lab_pin.sym} 2790 400 0 0 {name=l14 sig_type=std_logic lab=SB}
C {lab_wire.sym} 3470 405 0 1 {name=l15 sig_type=std_logic lab=N8}
C {lab_pin.sym} 3570 330 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 235 0 0 {name=l17 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3890 140 0 0 {name=l18 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 4150 235 0 1 {name=l19 sig_type=std_logic lab=DUMPB}
C {lab_pin.sym} 4420 235 0 0 {name=l20 sig_type=std_logic lab=SA}
C {lab_pin.sym} 4700 235 0 1 {name=l21 sig_type=std_logic lab=CALAB}
C {lab_pin.sym} 4940 235 0 0 {name=l22 sig_type=std_logic lab=SB}
C {lab_pin.sym} 5220 235 0 1 {name=l23 sig_type=std_logic lab=CALBB}
C {lab_pin.sym} 5820 330 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 235 0 0 {name=l25 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 5620 560 0 0 {name=l26 sig_type=std_logic lab=G_DUMP}
C {lab_pin.sym} 5820 560 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6140 560 0 0 {name=l28 sig_type=std_logic lab=G_CALA}
C {lab_pin.sym} 6340 560 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6660 560 0 0 {name=l30 sig_type=std_logic lab=G_CALB}
C {lab_pin.sym} 6860 560 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5980 470 0 0 {name=l32 sig_type=std_logic lab=F11}
C {lab_pin.sym} 5900 235 0 1 {name=l33 sig_type=std_logic lab=G_OUT}
C {lab_pin.sym} 7520 330 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7320 235 0 0 {name=l35 sig_type=std_logic lab=DUMPB}
C {lab_pin.sym} 7320 560 0 0 {name=l36 sig_type=std_logic lab=G_OUT}
C {lab_pin.sym} 7520 560 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7840 560 0 0 {name=l38 sig_type=std_logic lab=G_CALA}
C {lab_pin.sym} 8040 560 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8360 560 0 0 {name=l40 sig_type=std_logic lab=G_CALB}
C {lab_pin.sym} 8560 560 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 7680 470 0 0 {name=l42 sig_type=std_logic lab=F12}
C {lab_pin.sym} 7600 235 0 1 {name=l43 sig_type=std_logic lab=G_DUMP}
C {lab_pin.sym} 9220 330 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9020 235 0 0 {name=l45 sig_type=std_logic lab=CALAB}
C {lab_pin.sym} 9020 560 0 0 {name=l46 sig_type=std_logic lab=G_OUT}
C {lab_pin.sym} 9220 560 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9540 560 0 0 {name=l48 sig_type=std_logic lab=G_DUMP}
C {lab_pin.sym} 9740 560 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10060 560 0 0 {name=l50 sig_type=std_logic lab=G_CALB}
C {lab_pin.sym} 10260 560 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 9380 470 0 0 {name=l52 sig_type=std_logic lab=F13}
C {lab_pin.sym} 9300 235 0 1 {name=l53 sig_type=std_logic lab=G_CALA}
C {lab_pin.sym} 10920 330 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10720 235 0 0 {name=l55 sig_type=std_logic lab=CALBB}
C {lab_pin.sym} 10720 560 0 0 {name=l56 sig_type=std_logic lab=G_OUT}
C {lab_pin.sym} 10920 560 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11240 560 0 0 {name=l58 sig_type=std_logic lab=G_DUMP}
C {lab_pin.sym} 11440 560 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11760 560 0 0 {name=l60 sig_type=std_logic lab=G_CALA}
C {lab_pin.sym} 11960 560 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 11080 470 0 0 {name=l62 sig_type=std_logic lab=F14}
