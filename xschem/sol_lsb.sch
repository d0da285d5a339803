v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 5100 80 0 0 {name=p1 lab=SUM}
C {iopin.sym} 0 0 0 1 {name=p2 lab=VDD}
C {ipin.sym} 0 550 0 0 {name=p3 lab=VBN}
C {ipin.sym} 0 395 0 0 {name=p4 lab=VCN}
C {ipin.sym} 0 110 0 0 {name=p5 lab=G_OUT3}
C {ipin.sym} 0 178 0 0 {name=p6 lab=G_OUT2}
C {ipin.sym} 0 246 0 0 {name=p7 lab=G_OUT1}
C {ipin.sym} 0 314 0 0 {name=p8 lab=G_OUT0}
C {ipin.sym} 0 144 0 0 {name=p9 lab=G_DUMP3}
C {ipin.sym} 0 212 0 0 {name=p10 lab=G_DUMP2}
C {ipin.sym} 0 280 0 0 {name=p11 lab=G_DUMP1}
C {ipin.sym} 0 348 0 0 {name=p12 lab=G_DUMP0}
C {iopin.sym} 0 760 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=M40 W=64 L=1 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=64u L=1u nf=32  bit 3, 8 LSB} 670 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 460 0 0 {name=M41 W=128 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=128u L=0.5u nf=16  cascode, 16 um per LSB keeps its knee low} 670 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M42 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=20u L=0.15u nf=4  switch, 2.5 um per LSB, saturated at VSW} 1135 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M43 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=20u L=0.15u nf=4  switch, 2.5 um per LSB, saturated at VSW} 535 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 640 0 0 {name=M30 W=32 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=32u L=1u nf=16  bit 2, 4 LSB} 1820 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 460 0 0 {name=M31 W=64 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=64u L=0.5u nf=8  cascode, 16 um per LSB keeps its knee low} 1820 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 250 0 0 {name=M32 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=10u L=0.15u nf=2  switch, 2.5 um per LSB, saturated at VSW} 2285 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 250 0 0 {name=M33 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=10u L=0.15u nf=2  switch, 2.5 um per LSB, saturated at VSW} 1685 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=M20 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=16u L=1u nf=8  bit 1, 2 LSB} 2970 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 460 0 0 {name=M21 W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=32u L=0.5u nf=4  cascode, 16 um per LSB keeps its knee low} 2970 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 250 0 0 {name=M22 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=5u L=0.15u nf=1  switch, 2.5 um per LSB, saturated at VSW} 3435 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=M23 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=5u L=0.15u nf=1  switch, 2.5 um per LSB, saturated at VSW} 2835 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3950 640 0 0 {name=M10 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8u L=1u nf=4  bit 0, 1 LSB} 4120 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3950 460 0 0 {name=M11 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=16u L=0.5u nf=2  cascode, 16 um per LSB keeps its knee low} 4120 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4550 250 0 0 {name=M12 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2.5u L=0.15u nf=1  switch, 2.5 um per LSB, saturated at VSW} 4585 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3950 250 0 0 {name=M13 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2.5u L=0.15u nf=1  switch, 2.5 um per LSB, saturated at VSW} 3985 290 0 0 0.2 0.2 {}
N 480 250 440 250 {lab=G_DUMP3}
N 1080 250 1040 250 {lab=G_OUT3}
N 520 250 620 250 {lab=VSS}
N 1120 250 1220 250 {lab=VSS}
N 520 220 520 0 {lab=VDD}
N 1120 220 1120 80 {lab=SUM}
N 520 280 520 330 {lab=Y3}
N 520 330 800 330 {lab=Y3}
N 800 330 1120 330 {lab=Y3}
N 1120 330 1120 280 {lab=Y3}
N 520 430 520 330 {lab=Y3}
N 520 490 520 520 {lab=X3}
N 520 520 520 610 {lab=X3}
N 520 460 620 460 {lab=VSS}
N 520 640 620 640 {lab=VSS}
N 620 640 620 760 {lab=VSS}
N 520 670 520 760 {lab=VSS}
N 440 395 440 460 {lab=VCN}
N 440 460 480 460 {lab=VCN}
N 440 550 440 640 {lab=VBN}
N 440 640 480 640 {lab=VBN}
N 1630 250 1590 250 {lab=G_DUMP2}
N 2230 250 2190 250 {lab=G_OUT2}
N 1670 250 1770 250 {lab=VSS}
N 2270 250 2370 250 {lab=VSS}
N 1670 220 1670 0 {lab=VDD}
N 2270 220 2270 80 {lab=SUM}
N 1670 280 1670 330 {lab=Y2}
N 1670 330 1950 330 {lab=Y2}
N 1950 330 2270 330 {lab=Y2}
N 2270 330 2270 280 {lab=Y2}
N 1670 430 1670 330 {lab=Y2}
N 1670 490 1670 520 {lab=X2}
N 1670 520 1670 610 {lab=X2}
N 1670 460 1770 460 {lab=VSS}
N 1670 640 1770 640 {lab=VSS}
N 1770 640 1770 760 {lab=VSS}
N 1670 670 1670 760 {lab=VSS}
N 1590 395 1590 460 {lab=VCN}
N 1590 460 1630 460 {lab=VCN}
N 1590 550 1590 640 {lab=VBN}
N 1590 640 1630 640 {lab=VBN}
N 2780 250 2740 250 {lab=G_DUMP1}
N 3380 250 3340 250 {lab=G_OUT1}
N 2820 250 2920 250 {lab=VSS}
N 3420 250 3520 250 {lab=VSS}
N 2820 220 2820 0 {lab=VDD}
N 3420 220 3420 80 {lab=SUM}
N 2820 280 2820 330 {lab=Y1}
N 2820 330 3100 330 {lab=Y1}
N 3100 330 3420 330 {lab=Y1}
N 3420 330 3420 280 {lab=Y1}
N 2820 430 2820 330 {lab=Y1}
N 2820 490 2820 520 {lab=X1}
N 2820 520 2820 610 {lab=X1}
N 2820 460 2920 460 {lab=VSS}
N 2820 640 2920 640 {lab=VSS}
N 2920 640 2920 760 {lab=VSS}
N 2820 670 2820 760 {lab=VSS}
N 2740 395 2740 460 {lab=VCN}
N 2740 460 2780 460 {lab=VCN}
N 2740 550 2740 640 {lab=VBN}
N 2740 640 2780 640 {lab=VBN}
N 3930 250 3890 250 {lab=G_DUMP0}
N 4530 250 4490 250 {lab=G_OUT0}
N 3970 250 4070 250 {lab=VSS}
N 4570 250 4670 250 {lab=VSS}
N 3970 220 3970 0 {lab=VDD}
N 4570 220 4570 80 {lab=SUM}
N 3970 280 3970 330 {lab=Y0}
N 3970 330 4250 330 {lab=Y0}
N 4250 330 4570 330 {lab=Y0}
N 4570 330 4570 280 {lab=Y0}
N 3970 430 3970 330 {lab=Y0}
N 3970 490 3970 520 {lab=X0}
N 3970 520 3970 610 {lab=X0}
N 3970 460 4070 460 {lab=VSS}
N 3970 640 4070 640 {lab=VSS}
N 4070 640 4070 760 {lab=VSS}
N 3970 670 3970 760 {lab=VSS}
N 3890 395 3890 460 {lab=VCN}
N 3890 460 3930 460 {lab=VCN}
N 3890 550 3890 640 {lab=VBN}
N 3890 640 3930 640 {lab=VBN}
N 0 0 520 0 {lab=VDD}
N 520 0 1670 0 {lab=VDD}
N 1670 0 2820 0 {lab=VDD}
N 2820 0 3970 0 {lab=VDD}
N 0 760 520 760 {lab=VSS}
N 520 760 620 760 {lab=VSS}
N 620 760 1670 760 {lab=VSS}
N 1670 760 1770 760 {lab=VSS}
N 1770 760 2820 760 {lab=VSS}
N 2820 760 2920 760 {lab=VSS}
N 2920 760 3970 760 {lab=VSS}
N 3970 760 4070 760 {lab=VSS}
N 1120 80 2270 80 {lab=SUM}
N 2270 80 3420 80 {lab=SUM}
N 3420 80 4570 80 {lab=SUM}
N 4570 80 5100 80 {lab=SUM}
N 0 395 440 395 {lab=VCN}
N 440 395 1590 395 {lab=VCN}
N 1590 395 2740 395 {lab=VCN}
N 2740 395 3890 395 {lab=VCN}
N 0 550 440 550 {lab=VBN}
N 440 550 1590 550 {lab=VBN}
N 1590 550 2740 550 {lab=VBN}
N 2740 550 3890 550 {lab=VBN}
C {lab_pin.sym} 440 250 0 0 {name=l1 sig_type=std_logic lab=G_DUMP3}
C {lab_pin.sym} 1040 250 0 0 {name=l2 sig_type=std_logic lab=G_OUT3}
C {lab_pin.sym} 620 250 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 800 330 0 0 {name=l5 sig_type=std_logic lab=Y3}
C {lab_wire.sym} 520 520 0 0 {name=l6 sig_type=std_logic lab=X3}
C {lab_pin.sym} 620 460 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1590 250 0 0 {name=l8 sig_type=std_logic lab=G_DUMP2}
C {lab_pin.sym} 2190 250 0 0 {name=l9 sig_type=std_logic lab=G_OUT2}
C {lab_pin.sym} 1770 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1950 330 0 0 {name=l12 sig_type=std_logic lab=Y2}
C {lab_wire.sym} 1670 520 0 0 {name=l13 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1770 460 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 250 0 0 {name=l15 sig_type=std_logic lab=G_DUMP1}
C {lab_pin.sym} 3340 250 0 0 {name=l16 sig_type=std_logic lab=G_OUT1}
C {lab_pin.sym} 2920 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 250 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3100 330 0 0 {name=l19 sig_type=std_logic lab=Y1}
C {lab_wire.sym} 2820 520 0 0 {name=l20 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2920 460 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3890 250 0 0 {name=l22 sig_type=std_logic lab=G_DUMP0}
C {lab_pin.sym} 4490 250 0 0 {name=l23 sig_type=std_logic lab=G_OUT0}
C {lab_pin.sym} 4070 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4670 250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4250 330 0 0 {name=l26 sig_type=std_logic lab=Y0}
C {lab_wire.sym} 3970 520 0 0 {name=l27 sig_type=std_logic lab=X0}
C {lab_pin.sym} 4070 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
