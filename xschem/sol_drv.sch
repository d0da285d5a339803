v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSW}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 90 0 0 {name=p4 lab=D}
C {ipin.sym} -200 120 0 0 {name=p5 lab=SA}
C {ipin.sym} -200 150 0 0 {name=p6 lab=SB}
C {opin.sym} -200 180 0 0 {name=p7 lab=G_OUT}
C {opin.sym} -200 210 0 0 {name=p8 lab=G_DUMP}
C {opin.sym} -200 240 0 0 {name=p9 lab=G_CALA}
C {opin.sym} -200 270 0 0 {name=p10 lab=G_CALB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=NOR1}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=SA}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {W=2u L=0.15u nf=1  IDLE is high with no calibration select} 235 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=IDLE}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=NOR1}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=SB}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {W=2u L=0.15u nf=1  NOR pull-up, doubled for series stack} 535 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=IDLE}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=SA}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {W=0.5u L=0.15u nf=1  NOR pull-down} 835 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=IDLE}
C {lab_pin.sym} 1120 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l15 lab=SB}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VSS}
T {W=0.5u L=0.15u nf=1  NOR pull-down} 1135 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 30 0 1 {name=l17 lab=DB}
C {lab_pin.sym} 1420 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l19 lab=D}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 1435 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=DB}
C {lab_pin.sym} 1720 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1680 0 0 0 {name=l23 lab=D}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 1735 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 1 {name=l25 lab=DD}
C {lab_pin.sym} 2020 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l27 lab=DB}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 2035 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l29 lab=DD}
C {lab_pin.sym} 2320 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2280 0 0 0 {name=l31 lab=DB}
C {lab_pin.sym} 2320 0 0 1 {name=l32 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 2335 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP7a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 330 0 1 {name=l33 lab=OUTB}
C {lab_pin.sym} 220 270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l35 lab=DD}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=VDD}
T {W=1u L=0.15u nf=1  NAND pull-up} 235 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MP7b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 330 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 520 270 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l39 lab=IDLE}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=VDD}
T {W=1u L=0.15u nf=1  NAND pull-up} 535 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN7a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=OUTB}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=N7}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=DD}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {W=1u L=0.15u nf=1  NAND pull-down, doubled for series stack} 835 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MN7b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l45 lab=N7}
C {lab_pin.sym} 1120 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l47 lab=IDLE}
C {lab_pin.sym} 1120 300 0 1 {name=l48 lab=VSS}
T {W=1u L=0.15u nf=1  NAND pull-down, doubled for series stack} 1135 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MP8a W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 330 0 1 {name=l49 lab=DUMPB}
C {lab_pin.sym} 1420 270 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l51 lab=DB}
C {lab_pin.sym} 1420 300 0 1 {name=l52 lab=VDD}
T {W=1u L=0.15u nf=1  NAND pull-up} 1435 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MP8b W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 330 0 1 {name=l53 lab=DUMPB}
C {lab_pin.sym} 1720 270 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1680 300 0 0 {name=l55 lab=IDLE}
C {lab_pin.sym} 1720 300 0 1 {name=l56 lab=VDD}
T {W=1u L=0.15u nf=1  NAND pull-up} 1735 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN8a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l57 lab=DUMPB}
C {lab_pin.sym} 2020 330 0 1 {name=l58 lab=N8}
C {lab_pin.sym} 1980 300 0 0 {name=l59 lab=DB}
C {lab_pin.sym} 2020 300 0 1 {name=l60 lab=VSS}
T {W=1u L=0.15u nf=1  NAND pull-down, doubled for series stack} 2035 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MN8b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 270 0 1 {name=l61 lab=N8}
C {lab_pin.sym} 2320 330 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2280 300 0 0 {name=l63 lab=IDLE}
C {lab_pin.sym} 2320 300 0 1 {name=l64 lab=VSS}
T {W=1u L=0.15u nf=1  NAND pull-down, doubled for series stack} 2335 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 630 0 1 {name=l65 lab=CALAB}
C {lab_pin.sym} 220 570 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l67 lab=SA}
C {lab_pin.sym} 220 600 0 1 {name=l68 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 235 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MN9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=CALAB}
C {lab_pin.sym} 520 630 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l71 lab=SA}
C {lab_pin.sym} 520 600 0 1 {name=l72 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 535 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 630 0 1 {name=l73 lab=CALBB}
C {lab_pin.sym} 820 570 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l75 lab=SB}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 835 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MN10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 570 0 1 {name=l77 lab=CALBB}
C {lab_pin.sym} 1120 630 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1080 600 0 0 {name=l79 lab=SB}
C {lab_pin.sym} 1120 600 0 1 {name=l80 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 1135 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MP11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 630 0 1 {name=l81 lab=G_OUT}
C {lab_pin.sym} 1420 570 0 1 {name=l82 lab=VSW}
C {lab_pin.sym} 1380 600 0 0 {name=l83 lab=OUTB}
C {lab_pin.sym} 1420 600 0 1 {name=l84 lab=VSW}
T {W=2u L=0.15u nf=1  fast rise from VSW into 70 fF} 1435 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MN11 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 570 0 1 {name=l85 lab=G_OUT}
C {lab_pin.sym} 1720 630 0 1 {name=l86 lab=F11}
C {lab_pin.sym} 1680 600 0 0 {name=l87 lab=OUTB}
C {lab_pin.sym} 1720 600 0 1 {name=l88 lab=VSS}
T {W=0.42u L=0.6u nf=1  long and narrow for a slow fall} 1735 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN11a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 1 {name=l89 lab=F11}
C {lab_pin.sym} 2020 630 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l91 lab=G_DUMP}
C {lab_pin.sym} 2020 600 0 1 {name=l92 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 2035 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MN11b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 570 0 1 {name=l93 lab=F11}
C {lab_pin.sym} 2320 630 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2280 600 0 0 {name=l95 lab=G_CALA}
C {lab_pin.sym} 2320 600 0 1 {name=l96 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 2335 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MN11c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 870 0 1 {name=l97 lab=F11}
C {lab_pin.sym} 220 930 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 180 900 0 0 {name=l99 lab=G_CALB}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 235 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MP12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 930 0 1 {name=l101 lab=G_DUMP}
C {lab_pin.sym} 520 870 0 1 {name=l102 lab=VSW}
C {lab_pin.sym} 480 900 0 0 {name=l103 lab=DUMPB}
C {lab_pin.sym} 520 900 0 1 {name=l104 lab=VSW}
T {W=2u L=0.15u nf=1  fast rise from VSW into 70 fF} 535 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN12 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 870 0 1 {name=l105 lab=G_DUMP}
C {lab_pin.sym} 820 930 0 1 {name=l106 lab=F12}
C {lab_pin.sym} 780 900 0 0 {name=l107 lab=DUMPB}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=VSS}
T {W=0.42u L=0.6u nf=1  long and narrow for a slow fall} 835 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MN12a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 870 0 1 {name=l109 lab=F12}
C {lab_pin.sym} 1120 930 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1080 900 0 0 {name=l111 lab=G_OUT}
C {lab_pin.sym} 1120 900 0 1 {name=l112 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 1135 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MN12b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 870 0 1 {name=l113 lab=F12}
C {lab_pin.sym} 1420 930 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=l115 lab=G_CALA}
C {lab_pin.sym} 1420 900 0 1 {name=l116 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 1435 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=MN12c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 870 0 1 {name=l117 lab=F12}
C {lab_pin.sym} 1720 930 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1680 900 0 0 {name=l119 lab=G_CALB}
C {lab_pin.sym} 1720 900 0 1 {name=l120 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 1735 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MP13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 930 0 1 {name=l121 lab=G_CALA}
C {lab_pin.sym} 2020 870 0 1 {name=l122 lab=VSW}
C {lab_pin.sym} 1980 900 0 0 {name=l123 lab=CALAB}
C {lab_pin.sym} 2020 900 0 1 {name=l124 lab=VSW}
T {W=2u L=0.15u nf=1  fast rise from VSW into 70 fF} 2035 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=MN13 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 870 0 1 {name=l125 lab=G_CALA}
C {lab_pin.sym} 2320 930 0 1 {name=l126 lab=F13}
C {lab_pin.sym} 2280 900 0 0 {name=l127 lab=CALAB}
C {lab_pin.sym} 2320 900 0 1 {name=l128 lab=VSS}
T {W=0.42u L=0.6u nf=1  long and narrow for a slow fall} 2335 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MN13a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1170 0 1 {name=l129 lab=F13}
C {lab_pin.sym} 220 1230 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l131 lab=G_OUT}
C {lab_pin.sym} 220 1200 0 1 {name=l132 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 235 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MN13b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1170 0 1 {name=l133 lab=F13}
C {lab_pin.sym} 520 1230 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l135 lab=G_DUMP}
C {lab_pin.sym} 520 1200 0 1 {name=l136 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 535 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN13c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 1 {name=l137 lab=F13}
C {lab_pin.sym} 820 1230 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l139 lab=G_CALB}
C {lab_pin.sym} 820 1200 0 1 {name=l140 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 835 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MP14 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1230 0 1 {name=l141 lab=G_CALB}
C {lab_pin.sym} 1120 1170 0 1 {name=l142 lab=VSW}
C {lab_pin.sym} 1080 1200 0 0 {name=l143 lab=CALBB}
C {lab_pin.sym} 1120 1200 0 1 {name=l144 lab=VSW}
T {W=2u L=0.15u nf=1  fast rise from VSW into 70 fF} 1135 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MN14 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1170 0 1 {name=l145 lab=G_CALB}
C {lab_pin.sym} 1420 1230 0 1 {name=l146 lab=F14}
C {lab_pin.sym} 1380 1200 0 0 {name=l147 lab=CALBB}
C {lab_pin.sym} 1420 1200 0 1 {name=l148 lab=VSS}
T {W=0.42u L=0.6u nf=1  long and narrow for a slow fall} 1435 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=MN14a W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1170 0 1 {name=l149 lab=F14}
C {lab_pin.sym} 1720 1230 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1680 1200 0 0 {name=l151 lab=G_OUT}
C {lab_pin.sym} 1720 1200 0 1 {name=l152 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 1735 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN14b W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1170 0 1 {name=l153 lab=F14}
C {lab_pin.sym} 2020 1230 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=l155 lab=G_DUMP}
C {lab_pin.sym} 2020 1200 0 1 {name=l156 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 2035 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=MN14c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 1170 0 1 {name=l157 lab=F14}
C {lab_pin.sym} 2320 1230 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 2280 1200 0 0 {name=l159 lab=G_CALA}
C {lab_pin.sym} 2320 1200 0 1 {name=l160 lab=VSS}
T {W=0.42u L=0.15u nf=1  lets the gate fall only once another has risen} 2335 1240 0 0 0.2 0.2 {}
