v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=SUM}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p3 lab=CALA}
C {iopin.sym} -200 90 0 0 {name=p4 lab=CALB}
C {ipin.sym} -200 120 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 150 0 0 {name=p6 lab=VCN}
C {ipin.sym} -200 180 0 0 {name=p7 lab=G_OUT}
C {ipin.sym} -200 210 0 0 {name=p8 lab=G_DUMP}
C {ipin.sym} -200 240 0 0 {name=p9 lab=G_CALA}
C {ipin.sym} -200 270 0 0 {name=p10 lab=G_CALB}
C {ipin.sym} -200 300 0 0 {name=p11 lab=T0}
C {ipin.sym} -200 330 0 0 {name=p12 lab=T1}
C {ipin.sym} -200 360 0 0 {name=p13 lab=T2}
C {ipin.sym} -200 390 0 0 {name=p14 lab=T3}
C {iopin.sym} -200 420 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=112 L=1 nf=56 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {W=112u L=1u nf=56  14 LSB, same finger as every source} 235 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=224 L=0.5 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=X}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=VCN}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {W=224u L=0.5u nf=28  cascode, 16 um per LSB keeps its knee low} 535 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=SUM}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=G_OUT}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {W=40u L=0.15u nf=8  steering, sized for 16 LSB} 835 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M4 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 1080 0 0 0 {name=l15 lab=G_DUMP}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VSS}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 1135 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=CALA}
C {lab_pin.sym} 1420 30 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 1380 0 0 0 {name=l19 lab=G_CALA}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VSS}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 1435 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M6 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=CALB}
C {lab_pin.sym} 1720 30 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 1680 0 0 0 {name=l23 lab=G_CALB}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=VSS}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 1735 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M10 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=XT0}
C {lab_pin.sym} 2020 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=VSS}
T {W=2u L=1u nf=1  trim 0.25 LSB} 2035 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l29 lab=YT0}
C {lab_pin.sym} 2320 30 0 1 {name=l30 lab=XT0}
C {lab_pin.sym} 2280 0 0 0 {name=l31 lab=VCN}
C {lab_pin.sym} 2320 0 0 1 {name=l32 lab=VSS}
T {W=4u L=0.5u nf=1  cascode, 16 um per LSB keeps its knee low} 2335 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 220 330 0 1 {name=l34 lab=YT0}
C {lab_pin.sym} 180 300 0 0 {name=l35 lab=T0}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=VSS}
T {W=1u L=0.15u nf=1  trim into the MSB, triode at VDD gate} 235 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 520 330 0 1 {name=l38 lab=YT0}
C {lab_pin.sym} 480 300 0 0 {name=l39 lab=TB0}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=VSS}
T {W=1u L=0.15u nf=1  trim dump, triode at VDD gate} 535 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 330 0 1 {name=l41 lab=TB0}
C {lab_pin.sym} 820 270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=T0}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 835 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MN14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l45 lab=TB0}
C {lab_pin.sym} 1120 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l47 lab=T0}
C {lab_pin.sym} 1120 300 0 1 {name=l48 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 1135 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M20 W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 270 0 1 {name=l49 lab=XT1}
C {lab_pin.sym} 1420 330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 1420 300 0 1 {name=l52 lab=VSS}
T {W=4u L=1u nf=2  trim 0.5 LSB} 1435 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M21 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 270 0 1 {name=l53 lab=YT1}
C {lab_pin.sym} 1720 330 0 1 {name=l54 lab=XT1}
C {lab_pin.sym} 1680 300 0 0 {name=l55 lab=VCN}
C {lab_pin.sym} 1720 300 0 1 {name=l56 lab=VSS}
T {W=8u L=0.5u nf=1  cascode, 16 um per LSB keeps its knee low} 1735 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l57 lab=Y}
C {lab_pin.sym} 2020 330 0 1 {name=l58 lab=YT1}
C {lab_pin.sym} 1980 300 0 0 {name=l59 lab=T1}
C {lab_pin.sym} 2020 300 0 1 {name=l60 lab=VSS}
T {W=1u L=0.15u nf=1  trim into the MSB, triode at VDD gate} 2035 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 270 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2320 330 0 1 {name=l62 lab=YT1}
C {lab_pin.sym} 2280 300 0 0 {name=l63 lab=TB1}
C {lab_pin.sym} 2320 300 0 1 {name=l64 lab=VSS}
T {W=1u L=0.15u nf=1  trim dump, triode at VDD gate} 2335 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 630 0 1 {name=l65 lab=TB1}
C {lab_pin.sym} 220 570 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l67 lab=T1}
C {lab_pin.sym} 220 600 0 1 {name=l68 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 235 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MN24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=TB1}
C {lab_pin.sym} 520 630 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l71 lab=T1}
C {lab_pin.sym} 520 600 0 1 {name=l72 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 535 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M30 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=XT2}
C {lab_pin.sym} 820 630 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VSS}
T {W=8u L=1u nf=4  trim 1 LSB} 835 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M31 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 570 0 1 {name=l77 lab=YT2}
C {lab_pin.sym} 1120 630 0 1 {name=l78 lab=XT2}
C {lab_pin.sym} 1080 600 0 0 {name=l79 lab=VCN}
C {lab_pin.sym} 1120 600 0 1 {name=l80 lab=VSS}
T {W=16u L=0.5u nf=2  cascode, 16 um per LSB keeps its knee low} 1135 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 570 0 1 {name=l81 lab=Y}
C {lab_pin.sym} 1420 630 0 1 {name=l82 lab=YT2}
C {lab_pin.sym} 1380 600 0 0 {name=l83 lab=T2}
C {lab_pin.sym} 1420 600 0 1 {name=l84 lab=VSS}
T {W=1u L=0.15u nf=1  trim into the MSB, triode at VDD gate} 1435 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1720 630 0 1 {name=l86 lab=YT2}
C {lab_pin.sym} 1680 600 0 0 {name=l87 lab=TB2}
C {lab_pin.sym} 1720 600 0 1 {name=l88 lab=VSS}
T {W=1u L=0.15u nf=1  trim dump, triode at VDD gate} 1735 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 630 0 1 {name=l89 lab=TB2}
C {lab_pin.sym} 2020 570 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l91 lab=T2}
C {lab_pin.sym} 2020 600 0 1 {name=l92 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 2035 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MN34 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 570 0 1 {name=l93 lab=TB2}
C {lab_pin.sym} 2320 630 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2280 600 0 0 {name=l95 lab=T2}
C {lab_pin.sym} 2320 600 0 1 {name=l96 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 2335 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M40 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 870 0 1 {name=l97 lab=XT3}
C {lab_pin.sym} 220 930 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 180 900 0 0 {name=l99 lab=VBN}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=VSS}
T {W=16u L=1u nf=8  trim 2 LSB} 235 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M41 W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 870 0 1 {name=l101 lab=YT3}
C {lab_pin.sym} 520 930 0 1 {name=l102 lab=XT3}
C {lab_pin.sym} 480 900 0 0 {name=l103 lab=VCN}
C {lab_pin.sym} 520 900 0 1 {name=l104 lab=VSS}
T {W=32u L=0.5u nf=4  cascode, 16 um per LSB keeps its knee low} 535 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 870 0 1 {name=l105 lab=Y}
C {lab_pin.sym} 820 930 0 1 {name=l106 lab=YT3}
C {lab_pin.sym} 780 900 0 0 {name=l107 lab=T3}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=VSS}
T {W=2u L=0.15u nf=1  trim into the MSB, triode at VDD gate} 835 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 870 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1120 930 0 1 {name=l110 lab=YT3}
C {lab_pin.sym} 1080 900 0 0 {name=l111 lab=TB3}
C {lab_pin.sym} 1120 900 0 1 {name=l112 lab=VSS}
T {W=2u L=0.15u nf=1  trim dump, triode at VDD gate} 1135 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MP44 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 930 0 1 {name=l113 lab=TB3}
C {lab_pin.sym} 1420 870 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l115 lab=T3}
C {lab_pin.sym} 1420 900 0 1 {name=l116 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 1435 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=MN44 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 870 0 1 {name=l117 lab=TB3}
C {lab_pin.sym} 1720 930 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1680 900 0 0 {name=l119 lab=T3}
C {lab_pin.sym} 1720 900 0 1 {name=l120 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 1735 940 0 0 0.2 0.2 {}
