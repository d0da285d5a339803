v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1080 0 0 {name=CD1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 300 1320 0 0 {name=RD1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MT1 W=160 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 1070 0 0 {name=CH1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 780 1070 0 0 {name=RH1 W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 1130 0 0 {name=MD1 W=600 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 940 1330 0 0 {name=RG1 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M1 W=3000 L=0.15 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1450 1200 0 0 {name=RL1 W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 1200 0 0 {name=CT1 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 680 0 0 {name=CD2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 300 920 0 0 {name=RD2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MT2 W=160 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 670 0 0 {name=CH2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 780 670 0 0 {name=RH2 W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 730 0 0 {name=MD2 W=600 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 940 930 0 0 {name=RG2 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M2 W=3000 L=0.15 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1450 800 0 0 {name=RL2 W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 800 0 0 {name=CT2 model=cap_mim_m3_1 W=30 L=26 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 280 0 0 {name=CD3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 300 520 0 0 {name=RD3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MT3 W=160 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 270 0 0 {name=CH3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 780 270 0 0 {name=RH3 W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 330 0 0 {name=MD3 W=600 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 940 530 0 0 {name=RG3 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M3 W=3000 L=0.15 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1450 400 0 0 {name=RL3 W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 400 0 0 {name=CT3 model=cap_mim_m3_1 W=30 L=28 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {iopin.sym} 0 200 0 1 {name=p1 lab=VHH}
C {iopin.sym} 0 1400 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/diode.sym} 1900 1330 0 0 {name=DW1 model=model__parasitic__diode_pw2dn area=2000 perim=240 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 1900 930 0 0 {name=DW2 model=model__parasitic__diode_pw2dn area=2000 perim=240 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 1900 530 0 0 {name=DW3 model=model__parasitic__diode_pw2dn area=2000 perim=240 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 2000 1470 0 0 {name=DNW model=model__parasitic__diode_ps2dn area=8250 perim=370 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 1600 1570 0 0 {name=DN1 model=model__parasitic__diode_ps2nw area=240 perim=62 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 1800 1570 0 0 {name=DN2 model=model__parasitic__diode_ps2nw area=240 perim=62 spiceprefix=X lvs_ignore=open}
T {TIER 1} 120 1020 0 0 0.3 0.3 {}
T {22 x 22 um, 1 pF with RD:
0.1 us, a third of VHH's
1 us ramp gives 0.2 V} 330 1050 0 0 0.25 0.25 {}
T {100 kOhm} 330 1290 0 0 0.25 0.25 {}
T {W=160u nf=32  pulls HOLD through 2 pF
fast enough that the stack conducts before
a 2 ns pad discharge lifts VHH past 6.7 V at ss} 560 1240 0 0 0.25 0.25 {}
T {1.3 MOhm, 2 pF: 2.6 us, so the hold
outlasts the pulse's charge at ss, -20 C} 600 1150 0 0 0.25 0.25 {}
T {hvt, W=600u nf=60
charges the 6 pF gate in 0.3 ns;
hvt keeps its leakage out of RG} 990 1110 0 0 0.25 0.25 {}
T {20 kOhm: gate follows
the tier's own voltage
while MD lets go} 970 1310 0 0 0.25 0.25 {}
T {W=3000u nf=200 L=0.15u
1.33 A at 1.97 V, 491 uA/um
at ss, 85 C, plus 10 %} 1250 1130 0 0 0.25 0.25 {}
T {2.3 MOhm:
0.8 uA
at 5.25 V} 1470 1240 0 0 0.25 0.25 {}
T {30 x 27 um
set on 1 us ramps at ss and ff,
schematic and extracted, so that
each tier takes a third of VHH;
the p-wells' junctions to VHH
lift N1 and N2} 1600 1090 0 0 0.25 0.25 {}
T {TIER 2} 120 620 0 0 0.3 0.3 {}
T {22 x 22 um, 1 pF with RD:
0.1 us, a third of VHH's
1 us ramp gives 0.2 V} 330 650 0 0 0.25 0.25 {}
T {100 kOhm} 330 890 0 0 0.25 0.25 {}
T {W=160u nf=32  pulls HOLD through 2 pF
fast enough that the stack conducts before
a 2 ns pad discharge lifts VHH past 6.7 V at ss} 560 840 0 0 0.25 0.25 {}
T {1.3 MOhm, 2 pF: 2.6 us, so the hold
outlasts the pulse's charge at ss, -20 C} 600 750 0 0 0.25 0.25 {}
T {hvt, W=600u nf=60
charges the 6 pF gate in 0.3 ns;
hvt keeps its leakage out of RG} 990 710 0 0 0.25 0.25 {}
T {20 kOhm: gate follows
the tier's own voltage
while MD lets go} 970 910 0 0 0.25 0.25 {}
T {W=3000u nf=200 L=0.15u
1.33 A at 1.97 V, 491 uA/um
at ss, 85 C, plus 10 %} 1250 730 0 0 0.25 0.25 {}
T {2.3 MOhm:
0.8 uA
at 5.25 V} 1470 840 0 0 0.25 0.25 {}
T {30 x 26 um} 1600 690 0 0 0.25 0.25 {}
T {TIER 3} 120 220 0 0 0.3 0.3 {}
T {22 x 22 um, 1 pF with RD:
0.1 us, a third of VHH's
1 us ramp gives 0.2 V} 330 250 0 0 0.25 0.25 {}
T {100 kOhm} 330 490 0 0 0.25 0.25 {}
T {W=160u nf=32  pulls HOLD through 2 pF
fast enough that the stack conducts before
a 2 ns pad discharge lifts VHH past 6.7 V at ss} 560 440 0 0 0.25 0.25 {}
T {1.3 MOhm, 2 pF: 2.6 us, so the hold
outlasts the pulse's charge at ss, -20 C} 600 350 0 0 0.25 0.25 {}
T {hvt, W=600u nf=60
charges the 6 pF gate in 0.3 ns;
hvt keeps its leakage out of RG} 990 310 0 0 0.25 0.25 {}
T {20 kOhm: gate follows
the tier's own voltage
while MD lets go} 970 510 0 0 0.25 0.25 {}
T {W=3000u nf=200 L=0.15u
1.33 A at 1.97 V, 491 uA/um
at ss, 85 C, plus 10 %} 1250 330 0 0 0.25 0.25 {}
T {2.3 MOhm:
0.8 uA
at 5.25 V} 1470 440 0 0 0.25 0.25 {}
T {30 x 28 um} 1600 290 0 0 0.25 0.25 {}
T {WELL JUNCTIONS} 1840 80 0 0 0.3 0.3 {}
T {lvs_ignore: simulated from the schematic only} 1840 110 0 0 0.25 0.25 {}
T {p-well of tier 1} 1920 1320 0 0 0.25 0.25 {}
T {p-well of tier 2} 1920 920 0 0 0.25 0.25 {}
T {p-well of tier 3} 1920 520 0 0 0.25 0.25 {}
T {MD1's n-well} 1620 1580 0 0 0.25 0.25 {}
T {MD2's n-well} 1820 1580 0 0 0.25 0.25 {}
N 300 1000 300 1050 {lab=N1}
N 300 1110 300 1200 {lab=trig1}
N 300 1290 300 1200 {lab=trig1}
N 300 1350 300 1400 {lab=VSS}
N 280 1320 260 1320 {lab=VSS}
N 300 1200 480 1200 {lab=trig1}
N 520 1230 520 1400 {lab=VSS}
N 520 1200 540 1200 {lab=VSS}
N 540 1200 540 1400 {lab=VSS}
N 520 1170 520 1130 {lab=hold1}
N 520 1130 900 1130 {lab=hold1}
N 650 1000 650 1040 {lab=N1}
N 650 1100 650 1130 {lab=hold1}
N 780 1000 780 1040 {lab=N1}
N 780 1100 780 1130 {lab=hold1}
N 760 1070 740 1070 {lab=VSS}
N 940 1100 940 1000 {lab=N1}
N 940 1130 960 1130 {lab=N1}
N 960 1130 960 1000 {lab=N1}
N 940 1160 940 1200 {lab=G1}
N 940 1200 940 1300 {lab=G1}
N 940 1360 940 1400 {lab=VSS}
N 920 1330 900 1330 {lab=VSS}
N 940 1200 1180 1200 {lab=G1}
N 1220 1170 1220 1000 {lab=N1}
N 1220 1230 1220 1400 {lab=VSS}
N 1220 1200 1240 1200 {lab=VSS}
N 1240 1200 1240 1400 {lab=VSS}
N 1450 1170 1450 1000 {lab=N1}
N 1450 1230 1450 1400 {lab=VSS}
N 1430 1200 1410 1200 {lab=VSS}
N 1580 1170 1580 1000 {lab=N1}
N 1580 1230 1580 1400 {lab=VSS}
N 300 600 300 650 {lab=N2}
N 300 710 300 800 {lab=trig2}
N 300 890 300 800 {lab=trig2}
N 300 950 300 1000 {lab=N1}
N 280 920 260 920 {lab=VSS}
N 300 800 480 800 {lab=trig2}
N 520 830 520 1000 {lab=N1}
N 520 800 540 800 {lab=N1}
N 540 800 540 1000 {lab=N1}
N 520 770 520 730 {lab=hold2}
N 520 730 900 730 {lab=hold2}
N 650 600 650 640 {lab=N2}
N 650 700 650 730 {lab=hold2}
N 780 600 780 640 {lab=N2}
N 780 700 780 730 {lab=hold2}
N 760 670 740 670 {lab=VSS}
N 940 700 940 600 {lab=N2}
N 940 730 960 730 {lab=N2}
N 960 730 960 600 {lab=N2}
N 940 760 940 800 {lab=G2}
N 940 800 940 900 {lab=G2}
N 940 960 940 1000 {lab=N1}
N 920 930 900 930 {lab=VSS}
N 940 800 1180 800 {lab=G2}
N 1220 770 1220 600 {lab=N2}
N 1220 830 1220 1000 {lab=N1}
N 1220 800 1240 800 {lab=N1}
N 1240 800 1240 1000 {lab=N1}
N 1450 770 1450 600 {lab=N2}
N 1450 830 1450 1000 {lab=N1}
N 1430 800 1410 800 {lab=VSS}
N 1580 770 1580 600 {lab=N2}
N 1580 830 1580 1000 {lab=N1}
N 300 200 300 250 {lab=VHH}
N 300 310 300 400 {lab=trig3}
N 300 490 300 400 {lab=trig3}
N 300 550 300 600 {lab=N2}
N 280 520 260 520 {lab=VSS}
N 300 400 480 400 {lab=trig3}
N 520 430 520 600 {lab=N2}
N 520 400 540 400 {lab=N2}
N 540 400 540 600 {lab=N2}
N 520 370 520 330 {lab=hold3}
N 520 330 900 330 {lab=hold3}
N 650 200 650 240 {lab=VHH}
N 650 300 650 330 {lab=hold3}
N 780 200 780 240 {lab=VHH}
N 780 300 780 330 {lab=hold3}
N 760 270 740 270 {lab=VSS}
N 940 300 940 200 {lab=VHH}
N 940 330 960 330 {lab=VHH}
N 960 330 960 200 {lab=VHH}
N 940 360 940 400 {lab=G3}
N 940 400 940 500 {lab=G3}
N 940 560 940 600 {lab=N2}
N 920 530 900 530 {lab=VSS}
N 940 400 1180 400 {lab=G3}
N 1220 370 1220 200 {lab=VHH}
N 1220 430 1220 600 {lab=N2}
N 1220 400 1240 400 {lab=N2}
N 1240 400 1240 600 {lab=N2}
N 1450 370 1450 200 {lab=VHH}
N 1450 430 1450 600 {lab=N2}
N 1430 400 1410 400 {lab=VSS}
N 1580 370 1580 200 {lab=VHH}
N 1580 430 1580 600 {lab=N2}
N 100 1400 300 1400 {lab=VSS}
N 300 1400 520 1400 {lab=VSS}
N 520 1400 540 1400 {lab=VSS}
N 540 1400 940 1400 {lab=VSS}
N 940 1400 1220 1400 {lab=VSS}
N 1220 1400 1240 1400 {lab=VSS}
N 1240 1400 1450 1400 {lab=VSS}
N 1450 1400 1580 1400 {lab=VSS}
N 1580 1400 1700 1400 {lab=VSS}
N 100 1000 300 1000 {lab=N1}
N 300 1000 520 1000 {lab=N1}
N 520 1000 540 1000 {lab=N1}
N 540 1000 650 1000 {lab=N1}
N 650 1000 780 1000 {lab=N1}
N 780 1000 940 1000 {lab=N1}
N 940 1000 960 1000 {lab=N1}
N 960 1000 1220 1000 {lab=N1}
N 1220 1000 1240 1000 {lab=N1}
N 1240 1000 1450 1000 {lab=N1}
N 1450 1000 1580 1000 {lab=N1}
N 1580 1000 1700 1000 {lab=N1}
N 100 600 300 600 {lab=N2}
N 300 600 520 600 {lab=N2}
N 520 600 540 600 {lab=N2}
N 540 600 650 600 {lab=N2}
N 650 600 780 600 {lab=N2}
N 780 600 940 600 {lab=N2}
N 940 600 960 600 {lab=N2}
N 960 600 1220 600 {lab=N2}
N 1220 600 1240 600 {lab=N2}
N 1240 600 1450 600 {lab=N2}
N 1450 600 1580 600 {lab=N2}
N 1580 600 1700 600 {lab=N2}
N 100 200 300 200 {lab=VHH}
N 300 200 650 200 {lab=VHH}
N 650 200 780 200 {lab=VHH}
N 780 200 940 200 {lab=VHH}
N 940 200 960 200 {lab=VHH}
N 960 200 1220 200 {lab=VHH}
N 1220 200 1450 200 {lab=VHH}
N 1450 200 1580 200 {lab=VHH}
N 1580 200 1700 200 {lab=VHH}
N 0 200 100 200 {lab=VHH}
N 0 1400 100 1400 {lab=VSS}
N 1700 200 2100 200 {lab=VHH}
N 2100 200 2100 1500 {lab=VHH}
N 1700 1400 1900 1400 {lab=VSS}
N 1900 1360 1900 1400 {lab=VSS}
N 1900 1300 1900 1270 {lab=VHH}
N 1900 1270 2100 1270 {lab=VHH}
N 1700 1000 1900 1000 {lab=N1}
N 1900 960 1900 1000 {lab=N1}
N 1900 900 1900 870 {lab=VHH}
N 1900 870 2100 870 {lab=VHH}
N 1700 600 1900 600 {lab=N2}
N 1900 560 1900 600 {lab=N2}
N 1900 500 1900 470 {lab=VHH}
N 1900 470 2100 470 {lab=VHH}
N 1900 1400 1950 1400 {lab=VSS}
N 1950 1400 1950 1530 {lab=VSS}
N 1950 1530 2000 1530 {lab=VSS}
N 2000 1500 2000 1530 {lab=VSS}
N 2000 1440 2000 1420 {lab=VHH}
N 2000 1420 2100 1420 {lab=VHH}
N 1600 1600 1600 1630 {lab=VSS}
N 1600 1540 1600 1510 {lab=N1}
N 1800 1600 1800 1630 {lab=VSS}
N 1800 1540 1800 1510 {lab=N2}
N 1600 1630 1800 1630 {lab=VSS}
N 1800 1630 1950 1630 {lab=VSS}
N 1950 1630 1950 1530 {lab=VSS}
C {lab_wire.sym} 300 1200 0 0 {name=l1 sig_type=std_logic lab=trig1}
C {lab_wire.sym} 520 1130 0 0 {name=l2 sig_type=std_logic lab=hold1}
C {lab_wire.sym} 940 1200 0 0 {name=l3 sig_type=std_logic lab=G1}
C {lab_wire.sym} 100 1000 0 0 {name=l4 sig_type=std_logic lab=N1}
C {lab_pin.sym} 260 1320 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1070 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 1200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 800 0 0 {name=l9 sig_type=std_logic lab=trig2}
C {lab_wire.sym} 520 730 0 0 {name=l10 sig_type=std_logic lab=hold2}
C {lab_wire.sym} 940 800 0 0 {name=l11 sig_type=std_logic lab=G2}
C {lab_wire.sym} 100 600 0 0 {name=l12 sig_type=std_logic lab=N2}
C {lab_pin.sym} 260 920 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 670 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 930 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 800 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 400 0 0 {name=l17 sig_type=std_logic lab=trig3}
C {lab_wire.sym} 520 330 0 0 {name=l18 sig_type=std_logic lab=hold3}
C {lab_wire.sym} 940 400 0 0 {name=l19 sig_type=std_logic lab=G3}
C {lab_pin.sym} 260 520 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 270 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 530 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 400 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 1510 0 1 {name=l24 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1800 1510 0 1 {name=l25 sig_type=std_logic lab=N2}
