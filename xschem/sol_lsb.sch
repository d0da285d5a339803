v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=SUM}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VDD}
C {ipin.sym} -200 60 0 0 {name=p3 lab=VBN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=VCN}
C {ipin.sym} -200 120 0 0 {name=p5 lab=G_OUT3}
C {ipin.sym} -200 150 0 0 {name=p6 lab=G_OUT2}
C {ipin.sym} -200 180 0 0 {name=p7 lab=G_OUT1}
C {ipin.sym} -200 210 0 0 {name=p8 lab=G_OUT0}
C {ipin.sym} -200 240 0 0 {name=p9 lab=G_DUMP3}
C {ipin.sym} -200 270 0 0 {name=p10 lab=G_DUMP2}
C {ipin.sym} -200 300 0 0 {name=p11 lab=G_DUMP1}
C {ipin.sym} -200 330 0 0 {name=p12 lab=G_DUMP0}
C {iopin.sym} -200 360 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M40 W=64 L=1 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=X3}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {W=64u L=1u nf=32  bit 3, 8 LSB} 235 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M41 W=128 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=Y3}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=X3}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=VCN}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {W=128u L=0.5u nf=16  cascode, 16 um per LSB keeps its knee low} 535 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M42 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=SUM}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=Y3}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=G_OUT3}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {W=20u L=0.15u nf=4  switch, 2.5 um per LSB, saturated at VSW} 835 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M43 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l14 lab=Y3}
C {lab_pin.sym} 1080 0 0 0 {name=l15 lab=G_DUMP3}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VSS}
T {W=20u L=0.15u nf=4  switch, 2.5 um per LSB, saturated at VSW} 1135 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M30 W=32 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=X2}
C {lab_pin.sym} 1420 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VSS}
T {W=32u L=1u nf=16  bit 2, 4 LSB} 1435 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M31 W=64 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 lab=Y2}
C {lab_pin.sym} 1720 30 0 1 {name=l22 lab=X2}
C {lab_pin.sym} 1680 0 0 0 {name=l23 lab=VCN}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=VSS}
T {W=64u L=0.5u nf=8  cascode, 16 um per LSB keeps its knee low} 1735 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M32 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=SUM}
C {lab_pin.sym} 2020 30 0 1 {name=l26 lab=Y2}
C {lab_pin.sym} 1980 0 0 0 {name=l27 lab=G_OUT2}
C {lab_pin.sym} 2020 0 0 1 {name=l28 lab=VSS}
T {W=10u L=0.15u nf=2  switch, 2.5 um per LSB, saturated at VSW} 2035 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M33 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2320 30 0 1 {name=l30 lab=Y2}
C {lab_pin.sym} 2280 0 0 0 {name=l31 lab=G_DUMP2}
C {lab_pin.sym} 2320 0 0 1 {name=l32 lab=VSS}
T {W=10u L=0.15u nf=2  switch, 2.5 um per LSB, saturated at VSW} 2335 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M20 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=X1}
C {lab_pin.sym} 220 330 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=VSS}
T {W=16u L=1u nf=8  bit 1, 2 LSB} 235 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M21 W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l37 lab=Y1}
C {lab_pin.sym} 520 330 0 1 {name=l38 lab=X1}
C {lab_pin.sym} 480 300 0 0 {name=l39 lab=VCN}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=VSS}
T {W=32u L=0.5u nf=4  cascode, 16 um per LSB keeps its knee low} 535 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M22 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=SUM}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=Y1}
C {lab_pin.sym} 780 300 0 0 {name=l43 lab=G_OUT1}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {W=5u L=0.15u nf=1  switch, 2.5 um per LSB, saturated at VSW} 835 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M23 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1120 330 0 1 {name=l46 lab=Y1}
C {lab_pin.sym} 1080 300 0 0 {name=l47 lab=G_DUMP1}
C {lab_pin.sym} 1120 300 0 1 {name=l48 lab=VSS}
T {W=5u L=0.15u nf=1  switch, 2.5 um per LSB, saturated at VSW} 1135 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M10 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 270 0 1 {name=l49 lab=X0}
C {lab_pin.sym} 1420 330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 1420 300 0 1 {name=l52 lab=VSS}
T {W=8u L=1u nf=4  bit 0, 1 LSB} 1435 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M11 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 270 0 1 {name=l53 lab=Y0}
C {lab_pin.sym} 1720 330 0 1 {name=l54 lab=X0}
C {lab_pin.sym} 1680 300 0 0 {name=l55 lab=VCN}
C {lab_pin.sym} 1720 300 0 1 {name=l56 lab=VSS}
T {W=16u L=0.5u nf=2  cascode, 16 um per LSB keeps its knee low} 1735 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l57 lab=SUM}
C {lab_pin.sym} 2020 330 0 1 {name=l58 lab=Y0}
C {lab_pin.sym} 1980 300 0 0 {name=l59 lab=G_OUT0}
C {lab_pin.sym} 2020 300 0 1 {name=l60 lab=VSS}
T {W=2.5u L=0.15u nf=1  switch, 2.5 um per LSB, saturated at VSW} 2035 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M13 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 270 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2320 330 0 1 {name=l62 lab=Y0}
C {lab_pin.sym} 2280 300 0 0 {name=l63 lab=G_DUMP0}
C {lab_pin.sym} 2320 300 0 1 {name=l64 lab=VSS}
T {W=2.5u L=0.15u nf=1  switch, 2.5 um per LSB, saturated at VSW} 2335 340 0 0 0.2 0.2 {}
