v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 2900 100 0 0 {name=p2 lab=CALA}
C {iopin.sym} 2900 150 0 0 {name=p3 lab=CALB}
C {ipin.sym} 0 760 0 0 {name=p4 lab=VBN}
C {ipin.sym} 0 560 0 0 {name=p5 lab=VCN}
C {ipin.sym} 0 240 0 0 {name=p6 lab=G_CALA}
C {ipin.sym} 0 200 0 0 {name=p7 lab=G_CALB}
C {ipin.sym} 0 340 0 0 {name=p8 lab=G_DUMP}
C {iopin.sym} 0 900 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=M1 W=128.64 L=1 nf=64 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=128.64u L=1u nf=64  16 LSB plus 0.08 LSB, 2.01 um fingers against the binary section's 2 um.
The search leaves each MSB 0 to 0.25 LSB low, by 0.125 LSB on average at zero comparator offset
and by 0 at half a trim step. The comparator's 0.1 LSB sigma covers both, so 0.0625 LSB centres
the common residue. Of the two finger widths on the 5 nm grid around it, 0.08 LSB
leaves the smaller largest residue (make comparator-offset).} 740 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=M2 W=256 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=256u L=0.5u nf=32  cascode, 16 um per LSB keeps its knee low} 740 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 340 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 1880 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 340 0 0 {name=M4 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 2580 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=M5 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 1180 332 0 0 0.2 0.2 {}
N 0 0 1020 0 {lab=VDD}
N 1020 0 1020 310 {lab=VDD}
N 0 900 620 900 {lab=VSS}
N 620 900 720 900 {lab=VSS}
N 620 790 620 900 {lab=VSS}
N 620 760 720 760 {lab=VSS}
N 620 560 720 560 {lab=VSS}
N 720 560 720 760 {lab=VSS}
N 720 760 720 900 {lab=VSS}
N 0 760 580 760 {lab=VBN}
N 0 560 580 560 {lab=VCN}
N 620 590 620 660 {lab=X}
N 620 660 620 730 {lab=X}
N 620 530 620 440 {lab=Y}
N 620 440 800 440 {lab=Y}
N 800 440 1020 440 {lab=Y}
N 1020 440 1720 440 {lab=Y}
N 1720 440 2420 440 {lab=Y}
N 1020 370 1020 440 {lab=Y}
N 1720 370 1720 440 {lab=Y}
N 2420 370 2420 440 {lab=Y}
N 1020 340 1120 340 {lab=VSS}
N 1720 340 1820 340 {lab=VSS}
N 2420 340 2520 340 {lab=VSS}
N 0 340 980 340 {lab=G_DUMP}
N 0 240 1640 240 {lab=G_CALA}
N 1640 240 1640 340 {lab=G_CALA}
N 1640 340 1680 340 {lab=G_CALA}
N 0 200 2340 200 {lab=G_CALB}
N 2340 200 2340 340 {lab=G_CALB}
N 2340 340 2380 340 {lab=G_CALB}
N 1720 310 1720 100 {lab=CALA}
N 1720 100 2900 100 {lab=CALA}
N 2420 310 2420 150 {lab=CALB}
N 2420 150 2900 150 {lab=CALB}
C {lab_wire.sym} 620 660 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_wire.sym} 800 440 0 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1120 340 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 340 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 340 0 1 {name=l5 sig_type=std_logic lab=VSS}
