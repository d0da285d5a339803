v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=CALA}
C {iopin.sym} -200 60 0 0 {name=p3 lab=CALB}
C {ipin.sym} -200 90 0 0 {name=p4 lab=VBN}
C {ipin.sym} -200 120 0 0 {name=p5 lab=VCN}
C {ipin.sym} -200 150 0 0 {name=p6 lab=G_CALA}
C {ipin.sym} -200 180 0 0 {name=p7 lab=G_CALB}
C {ipin.sym} -200 210 0 0 {name=p8 lab=G_DUMP}
C {iopin.sym} -200 240 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=128.64 L=1 nf=64 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {W=128.64u L=1u nf=64  16 LSB plus 0.08 LSB, 2.01 um fingers against the binary section's 2 um.
The search leaves each MSB 0 to 0.25 LSB low, by 0.125 LSB on average at zero comparator offset
and by 0 at half a trim step. The comparator's 0.1 LSB sigma covers both, so 0.0625 LSB centres
the common residue. Of the two finger widths on the 5 nm grid around it, 0.08 LSB
leaves the smaller largest residue (make comparator-offset).} 235 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=256 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=X}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=VCN}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {W=256u L=0.5u nf=32  cascode, 16 um per LSB keeps its knee low} 535 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=CALA}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=G_CALA}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 835 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M4 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=CALB}
C {lab_pin.sym} 1120 30 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 1080 0 0 0 {name=l15 lab=G_CALB}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=VSS}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 1135 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 1380 0 0 0 {name=l19 lab=G_DUMP}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VSS}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 1435 40 0 0 0.2 0.2 {}
