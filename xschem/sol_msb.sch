v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 7700 60 0 0 {name=p1 lab=SUM}
C {iopin.sym} 0 0 0 1 {name=p2 lab=VDD}
C {iopin.sym} 7700 100 0 0 {name=p3 lab=CALA}
C {iopin.sym} 7700 140 0 0 {name=p4 lab=CALB}
C {ipin.sym} 0 770 0 0 {name=p5 lab=VBN}
C {ipin.sym} 0 615 0 0 {name=p6 lab=VCN}
C {ipin.sym} 0 350 0 0 {name=p7 lab=G_OUT}
C {ipin.sym} 0 390 0 0 {name=p8 lab=G_DUMP}
C {ipin.sym} 0 430 0 0 {name=p9 lab=G_CALA}
C {ipin.sym} 0 470 0 0 {name=p10 lab=G_CALB}
C {ipin.sym} 0 310 0 0 {name=p11 lab=T0}
C {ipin.sym} 0 270 0 0 {name=p12 lab=T1}
C {ipin.sym} 0 230 0 0 {name=p13 lab=T2}
C {ipin.sym} 0 190 0 0 {name=p14 lab=T3}
C {iopin.sym} 0 960 0 1 {name=p15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5350 850 0 0 {name=M1 W=112 L=1 nf=56 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=112u L=1u nf=56  14 LSB, same finger as every source} 5520 842 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5350 680 0 0 {name=M2 W=224 L=0.5 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=224u L=0.5u nf=28  cascode, 16 um per LSB keeps its knee low} 5520 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5950 500 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=40u L=0.15u nf=8  steering, sized for 16 LSB} 5985 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5350 500 0 0 {name=M4 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 5385 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6550 500 0 0 {name=M5 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 6585 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7150 500 0 0 {name=M6 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=40u L=0.15u nf=8  switch, 2.5 um per LSB, saturated at VSW} 7185 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=M10 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2u L=1u nf=1  trim 0.25 LSB} 1070 842 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 680 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=4u L=0.5u nf=1  cascode, 16 um per LSB keeps its knee low} 1070 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  trim switch, triode at VDD gate, its source stops when open} 1070 492 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 850 0 0 {name=M20 W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=4u L=1u nf=2  trim 0.5 LSB} 2220 842 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 680 0 0 {name=M21 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8u L=0.5u nf=1  cascode, 16 um per LSB keeps its knee low} 2220 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 500 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  trim switch, triode at VDD gate, its source stops when open} 2220 492 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 850 0 0 {name=M30 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8u L=1u nf=4  trim 1 LSB} 3370 842 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 680 0 0 {name=M31 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=16u L=0.5u nf=2  cascode, 16 um per LSB keeps its knee low} 3370 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  trim switch, triode at VDD gate, its source stops when open} 3370 492 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4350 850 0 0 {name=M40 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=16u L=1u nf=8  trim 2 LSB} 4520 842 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4350 680 0 0 {name=M41 W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=32u L=0.5u nf=4  cascode, 16 um per LSB keeps its knee low} 4520 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4350 500 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2u L=0.15u nf=1  trim switch, triode at VDD gate, its source stops when open} 4520 492 0 0 0.2 0.2 {}
N 920 470 920 420 {lab=Y}
N 920 530 920 650 {lab=YT0}
N 0 310 860 310 {lab=T0}
N 860 310 860 500 {lab=T0}
N 860 500 880 500 {lab=T0}
N 2070 470 2070 420 {lab=Y}
N 2070 530 2070 650 {lab=YT1}
N 0 270 2010 270 {lab=T1}
N 2010 270 2010 500 {lab=T1}
N 2010 500 2030 500 {lab=T1}
N 3220 470 3220 420 {lab=Y}
N 3220 530 3220 650 {lab=YT2}
N 0 230 3160 230 {lab=T2}
N 3160 230 3160 500 {lab=T2}
N 3160 500 3180 500 {lab=T2}
N 4370 470 4370 420 {lab=Y}
N 4370 530 4370 650 {lab=YT3}
N 0 190 4310 190 {lab=T3}
N 4310 190 4310 500 {lab=T3}
N 4310 500 4330 500 {lab=T3}
N 0 0 5370 0 {lab=VDD}
N 920 500 1020 500 {lab=VSS}
N 920 710 920 740 {lab=XT0}
N 920 740 920 820 {lab=XT0}
N 920 680 1020 680 {lab=VSS}
N 920 850 1020 850 {lab=VSS}
N 1020 850 1020 960 {lab=VSS}
N 920 880 920 960 {lab=VSS}
N 840 615 840 680 {lab=VCN}
N 840 680 880 680 {lab=VCN}
N 840 770 840 850 {lab=VBN}
N 840 850 880 850 {lab=VBN}
N 2070 500 2170 500 {lab=VSS}
N 2070 710 2070 740 {lab=XT1}
N 2070 740 2070 820 {lab=XT1}
N 2070 680 2170 680 {lab=VSS}
N 2070 850 2170 850 {lab=VSS}
N 2170 850 2170 960 {lab=VSS}
N 2070 880 2070 960 {lab=VSS}
N 1990 615 1990 680 {lab=VCN}
N 1990 680 2030 680 {lab=VCN}
N 1990 770 1990 850 {lab=VBN}
N 1990 850 2030 850 {lab=VBN}
N 3220 500 3320 500 {lab=VSS}
N 3220 710 3220 740 {lab=XT2}
N 3220 740 3220 820 {lab=XT2}
N 3220 680 3320 680 {lab=VSS}
N 3220 850 3320 850 {lab=VSS}
N 3320 850 3320 960 {lab=VSS}
N 3220 880 3220 960 {lab=VSS}
N 3140 615 3140 680 {lab=VCN}
N 3140 680 3180 680 {lab=VCN}
N 3140 770 3140 850 {lab=VBN}
N 3140 850 3180 850 {lab=VBN}
N 4370 500 4470 500 {lab=VSS}
N 4370 710 4370 740 {lab=XT3}
N 4370 740 4370 820 {lab=XT3}
N 4370 680 4470 680 {lab=VSS}
N 4370 850 4470 850 {lab=VSS}
N 4470 850 4470 960 {lab=VSS}
N 4370 880 4370 960 {lab=VSS}
N 4290 615 4290 680 {lab=VCN}
N 4290 680 4330 680 {lab=VCN}
N 4290 770 4290 850 {lab=VBN}
N 4290 850 4330 850 {lab=VBN}
N 5330 500 5290 500 {lab=G_DUMP}
N 5370 500 5470 500 {lab=VSS}
N 5930 500 5890 500 {lab=G_OUT}
N 5970 500 6070 500 {lab=VSS}
N 6530 500 6490 500 {lab=G_CALA}
N 6570 500 6670 500 {lab=VSS}
N 7130 500 7090 500 {lab=G_CALB}
N 7170 500 7270 500 {lab=VSS}
N 5370 470 5370 0 {lab=VDD}
N 5970 470 5970 60 {lab=SUM}
N 5970 60 7700 60 {lab=SUM}
N 6570 470 6570 100 {lab=CALA}
N 6570 100 7700 100 {lab=CALA}
N 7170 470 7170 140 {lab=CALB}
N 7170 140 7700 140 {lab=CALB}
N 5370 530 5370 580 {lab=Y}
N 5370 580 5670 580 {lab=Y}
N 5670 580 5970 580 {lab=Y}
N 5970 580 6570 580 {lab=Y}
N 6570 580 7170 580 {lab=Y}
N 5970 530 5970 580 {lab=Y}
N 6570 530 6570 580 {lab=Y}
N 7170 530 7170 580 {lab=Y}
N 5370 650 5370 580 {lab=Y}
N 5370 710 5370 740 {lab=X}
N 5370 740 5370 820 {lab=X}
N 5370 680 5470 680 {lab=VSS}
N 5370 850 5470 850 {lab=VSS}
N 5470 850 5470 960 {lab=VSS}
N 5370 880 5370 960 {lab=VSS}
N 5290 615 5290 680 {lab=VCN}
N 5290 680 5330 680 {lab=VCN}
N 5290 770 5290 850 {lab=VBN}
N 5290 850 5330 850 {lab=VBN}
N 0 960 920 960 {lab=VSS}
N 920 960 1020 960 {lab=VSS}
N 1020 960 2070 960 {lab=VSS}
N 2070 960 2170 960 {lab=VSS}
N 2170 960 3220 960 {lab=VSS}
N 3220 960 3320 960 {lab=VSS}
N 3320 960 4370 960 {lab=VSS}
N 4370 960 4470 960 {lab=VSS}
N 4470 960 5370 960 {lab=VSS}
N 5370 960 5470 960 {lab=VSS}
N 0 615 840 615 {lab=VCN}
N 840 615 1990 615 {lab=VCN}
N 1990 615 3140 615 {lab=VCN}
N 3140 615 4290 615 {lab=VCN}
N 4290 615 5290 615 {lab=VCN}
N 0 770 840 770 {lab=VBN}
N 840 770 1990 770 {lab=VBN}
N 1990 770 3140 770 {lab=VBN}
N 3140 770 4290 770 {lab=VBN}
N 4290 770 5290 770 {lab=VBN}
C {lab_pin.sym} 920 420 1 0 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 500 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 590 0 1 {name=l8 sig_type=std_logic lab=YT0}
C {lab_wire.sym} 920 740 0 1 {name=l9 sig_type=std_logic lab=XT0}
C {lab_pin.sym} 1020 680 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 420 1 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2170 500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2070 590 0 1 {name=l18 sig_type=std_logic lab=YT1}
C {lab_wire.sym} 2070 740 0 1 {name=l19 sig_type=std_logic lab=XT1}
C {lab_pin.sym} 2170 680 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 420 1 0 {name=l24 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3320 500 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3220 590 0 1 {name=l28 sig_type=std_logic lab=YT2}
C {lab_wire.sym} 3220 740 0 1 {name=l29 sig_type=std_logic lab=XT2}
C {lab_pin.sym} 3320 680 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4370 420 1 0 {name=l34 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4470 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4370 590 0 1 {name=l38 sig_type=std_logic lab=YT3}
C {lab_wire.sym} 4370 740 0 1 {name=l39 sig_type=std_logic lab=XT3}
C {lab_pin.sym} 4470 680 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5290 500 0 0 {name=l41 sig_type=std_logic lab=G_DUMP}
C {lab_pin.sym} 5470 500 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5890 500 0 0 {name=l43 sig_type=std_logic lab=G_OUT}
C {lab_pin.sym} 6070 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6490 500 0 0 {name=l45 sig_type=std_logic lab=G_CALA}
C {lab_pin.sym} 6670 500 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7090 500 0 0 {name=l47 sig_type=std_logic lab=G_CALB}
C {lab_pin.sym} 7270 500 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5670 580 0 0 {name=l49 sig_type=std_logic lab=Y}
C {lab_wire.sym} 5370 740 0 1 {name=l50 sig_type=std_logic lab=X}
C {lab_pin.sym} 5470 680 0 1 {name=l51 sig_type=std_logic lab=VSS}
