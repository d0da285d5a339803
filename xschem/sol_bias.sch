v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 90 0 0 {name=p4 lab=EN}
C {opin.sym} -200 120 0 0 {name=p5 lab=VBN}
C {opin.sym} -200 150 0 0 {name=p6 lab=VCN}
C {opin.sym} -200 180 0 0 {name=p7 lab=VSW}
C {iopin.sym} -200 210 0 0 {name=p8 lab=IREP}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=X1}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {W=8u L=1u nf=4  1 LSB at 0.2 V overdrive, unit finger} 235 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=Y1}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=X1}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=VCN}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {W=16u L=0.5u nf=2  unit cascode density, X1 equals the unit drains} 535 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M21 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=Y1}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=VSW}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {W=2.5u L=0.15u nf=1  switch at 1 LSB density, Y1 equals the unit Y} 835 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1100 0 0 0 {name=M3 W=80 L=0.9 nf=16 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 1120 30 0 1 {name=l14 lab=VBN}
C {lab_pin.sym} 1080 0 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VSS}
T {W=80u L=0.9u nf=16  native VBN follower at 2 LSB, 0.36 V of Vgs at ss -20 C holds IREF 0.54 V below VDD} 1135 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} 1420 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VSS}
T {W=16u L=1u nf=8  follower load, 2 LSB at unit density} 1435 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=IREF}
C {lab_pin.sym} 1720 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1680 0 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=VSS}
T {W=1u L=0.15u nf=1  takes IREF when off} 1735 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M4 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 2020 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=VSS}
T {W=8u L=1u nf=4  copy for the PMOS mirror} 2035 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2320 30 0 1 {name=l30 lab=PB}
C {lab_pin.sym} 2280 0 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 2320 0 0 1 {name=l32 lab=VDD}
T {W=4u L=1u nf=1  PMOS mirror diode} 2335 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M7 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 220 330 0 1 {name=l34 lab=VCN}
C {lab_pin.sym} 180 300 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=VDD}
T {W=8u L=1u nf=2  2 LSB into the cascode bias} 235 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M8 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 520 330 0 1 {name=l38 lab=VSW}
C {lab_pin.sym} 480 300 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=VDD}
T {W=8u L=1u nf=2  2 LSB into the switch replica} 535 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 W=3.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=VCN}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=VCN}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {W=3.6u L=1u nf=1  sets the source drains near 0.24 V} 835 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M10 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l45 lab=VSW}
C {lab_pin.sym} 1120 330 0 1 {name=l46 lab=YR}
C {lab_pin.sym} 1080 300 0 0 {name=l47 lab=VSW}
C {lab_pin.sym} 1120 300 0 1 {name=l48 lab=VSS}
T {W=5u L=0.15u nf=1  switch replica at 2 LSB, diode connected} 1135 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M11 W=1.6 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 270 0 1 {name=l49 lab=YR}
C {lab_pin.sym} 1420 330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l51 lab=VSW}
C {lab_pin.sym} 1420 300 0 1 {name=l52 lab=VSS}
T {W=1.6u L=1.1u nf=1  self-cascode bottom, sets the cascode drains} 1435 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M12 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 270 0 1 {name=l53 lab=X3}
C {lab_pin.sym} 1720 330 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1680 300 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} 1720 300 0 1 {name=l56 lab=VSS}
T {W=8u L=1u nf=4  IREP source} 1735 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M13 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l57 lab=IREP}
C {lab_pin.sym} 2020 330 0 1 {name=l58 lab=X3}
C {lab_pin.sym} 1980 300 0 0 {name=l59 lab=VCN}
C {lab_pin.sym} 2020 300 0 1 {name=l60 lab=VSS}
T {W=16u L=0.5u nf=2  IREP cascode, works down to 0.4 V} 2035 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 270 0 1 {name=l61 lab=VBN}
C {lab_pin.sym} 2320 330 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2280 300 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} 2320 300 0 1 {name=l64 lab=VSS}
T {W=1u L=0.15u nf=1  power-down clamp} 2335 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 570 0 1 {name=l65 lab=VCN}
C {lab_pin.sym} 220 630 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 220 600 0 1 {name=l68 lab=VSS}
T {W=1u L=0.15u nf=1  power-down clamp} 235 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=VSW}
C {lab_pin.sym} 520 630 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 520 600 0 1 {name=l72 lab=VSS}
T {W=1u L=0.15u nf=1  power-down clamp} 535 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 820 630 0 1 {name=l74 lab=PB}
C {lab_pin.sym} 780 600 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VDD}
T {W=1u L=0.15u nf=1  turns the PMOS mirror off} 835 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MP18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 570 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1120 630 0 1 {name=l78 lab=ENB}
C {lab_pin.sym} 1080 600 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 1120 600 0 1 {name=l80 lab=VDD}
T {W=1u L=0.15u nf=1  logic inverter} 1135 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MN18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 570 0 1 {name=l81 lab=ENB}
C {lab_pin.sym} 1420 630 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 1420 600 0 1 {name=l84 lab=VSS}
T {W=0.5u L=0.15u nf=1  logic inverter} 1435 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M22 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 570 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1720 630 0 1 {name=l116 lab=SWITCHED}
C {lab_pin.sym} 1680 600 0 0 {name=l117 lab=ENB}
C {lab_pin.sym} 1720 600 0 1 {name=l118 lab=VDD}
T {W=4u L=0.15u nf=1  opens the follower in power-down, where the native conducts at zero Vgs} 1735 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l85 lab=IREF}
C {lab_pin.sym} 200 930 0 0 {name=l86 lab=VSS}
T {W=30u L=30u  with the 1 pF pin, VBN loop crossover near 9 MHz} 235 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l87 lab=VCN}
C {lab_pin.sym} 500 930 0 0 {name=l88 lab=VSS}
T {W=30u L=30u  holds VCN against cascode gate kicks} 535 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l89 lab=VCN}
C {lab_pin.sym} 800 930 0 0 {name=l90 lab=VSS}
T {W=30u L=30u  holds VCN against cascode gate kicks} 835 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l91 lab=VCN}
C {lab_pin.sym} 1100 930 0 0 {name=l92 lab=VSS}
T {W=30u L=30u  holds VCN against cascode gate kicks} 1135 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l93 lab=VCN}
C {lab_pin.sym} 1400 930 0 0 {name=l94 lab=VSS}
T {W=30u L=30u  holds VCN against cascode gate kicks} 1435 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 900 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l95 lab=VSW}
C {lab_pin.sym} 1700 930 0 0 {name=l96 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 1735 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l97 lab=VSW}
C {lab_pin.sym} 2000 930 0 0 {name=l98 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 2035 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 900 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 870 0 0 {name=l99 lab=VSW}
C {lab_pin.sym} 2300 930 0 0 {name=l100 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 2335 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l101 lab=VSW}
C {lab_pin.sym} 200 1230 0 0 {name=l102 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 235 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l103 lab=VSW}
C {lab_pin.sym} 500 1230 0 0 {name=l104 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 535 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l105 lab=VSW}
C {lab_pin.sym} 800 1230 0 0 {name=l106 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 835 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1200 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l107 lab=VSW}
C {lab_pin.sym} 1100 1230 0 0 {name=l108 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 1135 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l109 lab=VSW}
C {lab_pin.sym} 1400 1230 0 0 {name=l110 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 1435 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1200 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l111 lab=VSW}
C {lab_pin.sym} 1700 1230 0 0 {name=l112 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 1735 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l113 lab=VSW}
C {lab_pin.sym} 2000 1230 0 0 {name=l114 lab=VSS}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 2035 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2000 600 0 0 {name=M23 W=80 L=0.9 nf=16 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 1 {name=l119 lab=SWITCHED}
C {lab_pin.sym} 2020 630 0 1 {name=l120 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 1980 600 0 0 {name=l121 lab=VFILT}
C {lab_pin.sym} 2020 600 0 1 {name=l122 lab=VSS}
T {W=80u L=0.9u nf=16  cascode under the follower's drain, so VDD ripple reaches VBN divided by its gm ro} 2035 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 600 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 570 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2300 630 0 0 {name=l124 lab=VFILT}
C {lab_pin.sym} 2280 600 0 0 {name=l125 lab=VSS}
T {W=0.35u L=200u  about 200 kOhm, no DC current, with C16 and C17 a pole near 220 kHz} 2335 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1200 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1170 0 0 {name=l126 lab=VFILT}
C {lab_pin.sym} 2300 1230 0 0 {name=l127 lab=VSS}
T {W=30u L=30u  filters the cascode gate} 2335 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1200 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l128 lab=VFILT}
C {lab_pin.sym} 2600 1230 0 0 {name=l129 lab=VSS}
T {W=30u L=30u  filters the cascode gate} 2635 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1470 0 1 {name=l130 lab=IREF}
C {lab_pin.sym} 220 1530 0 1 {name=l131 lab=X1}
C {lab_pin.sym} 180 1500 0 0 {name=l132 lab=START}
C {lab_pin.sym} 220 1500 0 1 {name=l133 lab=VSS}
T {W=1u L=0.15u nf=1  start-up path from IREF into M1 while VSW is low, so VBN never runs ahead of VCN and VSW} 235 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=M25 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1470 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 520 1530 0 1 {name=l135 lab=START}
C {lab_pin.sym} 480 1500 0 0 {name=l136 lab=PB}
C {lab_pin.sym} 520 1500 0 1 {name=l137 lab=VDD}
T {W=1u L=1u nf=1  0.25 LSB pull-up on START, 1 LSB while boosted} 535 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M26 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1470 0 1 {name=l138 lab=START}
C {lab_pin.sym} 820 1530 0 1 {name=l139 lab=SENSE}
C {lab_pin.sym} 780 1500 0 0 {name=l140 lab=VSW}
C {lab_pin.sym} 820 1500 0 1 {name=l141 lab=VSS}
T {W=2.5u L=0.15u nf=1  half of M10, trips START as VSW reaches its 2 LSB level} 835 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1500 0 0 {name=M27 W=0.8 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1470 0 1 {name=l142 lab=SENSE}
C {lab_pin.sym} 1120 1530 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1080 1500 0 0 {name=l144 lab=VSW}
C {lab_pin.sym} 1120 1500 0 1 {name=l145 lab=VSS}
T {W=0.8u L=1.1u nf=1  half of M11} 1135 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=M28 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1470 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1420 1530 0 1 {name=l147 lab=START}
C {lab_pin.sym} 1380 1500 0 0 {name=l148 lab=VSW}
C {lab_pin.sym} 1420 1500 0 1 {name=l149 lab=VDD}
T {W=0.42u L=1u nf=1  holds START at VDD until VSW passes about 0.8 V, long against leakage at ff 85 C} 1435 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1470 0 1 {name=l150 lab=PB}
C {lab_pin.sym} 1720 1530 0 1 {name=l151 lab=BOOST}
C {lab_pin.sym} 1680 1500 0 0 {name=l152 lab=START}
C {lab_pin.sym} 1720 1500 0 1 {name=l153 lab=VSS}
T {W=1u L=0.15u nf=1  boost switch} 1735 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M30 W=24 L=1 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1470 0 1 {name=l154 lab=BOOST}
C {lab_pin.sym} 2020 1530 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1980 1500 0 0 {name=l156 lab=VBN}
C {lab_pin.sym} 2020 1500 0 1 {name=l157 lab=VSS}
T {W=24u L=1u nf=12  3 LSB more into PB during start-up, so VCN and VSW charge four times faster} 2035 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 200 1830 0 0 {name=l159 lab=VDD}
T {W=30u L=30u  top plate on PB, so the PMOS mirror gates follow VDD ripple: at 10 MHz their currents into VCN and VSW then stay put} 235 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1800 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l160 lab=PB}
C {lab_pin.sym} 500 1830 0 0 {name=l161 lab=VDD}
T {W=30u L=30u  second half of the PB to VDD capacitance (3.6 pF in all)} 535 1840 0 0 0.2 0.2 {}
