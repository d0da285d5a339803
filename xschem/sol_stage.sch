v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=SUM}
C {iopin.sym} -400 30 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VHH}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p5 lab=IREP}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VSS}
T {STACK} -400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 W=400 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=N1}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=G1}
C {lab_pin.sym} 20 630 0 1 {name=l16 lab=SUM}
C {lab_pin.sym} 20 600 0 1 {name=l17 lab=SUM}
T {W=400 nf=40 L=0.15  8 mA at 0.6 V total drop, ss -20 C} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M2 W=400 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l20 lab=N2}
C {lab_pin.sym} -20 450 0 0 {name=l21 lab=G2}
C {lab_pin.sym} 20 480 0 1 {name=l22 lab=N1}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=N1}
T {same as M1} 90 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=400 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=G3}
C {lab_pin.sym} 20 330 0 1 {name=l28 lab=N2}
C {lab_pin.sym} 20 300 0 1 {name=l29 lab=N2}
T {same as M1} 90 280 0 0 0.2 0.2 {}
T {G1 REPLICA} 700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MMIRROR W=40 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l33 lab=IREP}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=IREP}
C {lab_pin.sym} 820 220 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 250 0 1 {name=l36 lab=VDD}
T {W=40 nf=8 L=1  takes the 1 LSB sink, Vsd sat under 0.15 V} 890 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MBRANCH W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l39 lab=vbn_local}
C {lab_pin.sym} 780 400 0 0 {name=l40 lab=IREP}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l42 lab=VDD}
T {half of IREP for the local VBN} 890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=MFEED W=40 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 580 0 1 {name=l45 lab=g1_replica}
C {lab_pin.sym} 780 550 0 0 {name=l46 lab=IREP}
C {lab_pin.sym} 820 520 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 820 550 0 1 {name=l48 lab=VDD}
T {1:1 copy of IREP into the replica} 890 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MVBN W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l51 lab=vbn_local}
C {lab_pin.sym} 780 700 0 0 {name=l52 lab=vbn_local}
C {lab_pin.sym} 820 730 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l54 lab=VSS}
T {unit source copy, local VBN} 890 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=MREP W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l57 lab=g1_replica}
C {lab_pin.sym} 780 850 0 0 {name=l58 lab=g1_replica}
C {lab_pin.sym} 820 880 0 1 {name=l59 lab=sum_replica}
C {lab_pin.sym} 820 850 0 1 {name=l60 lab=sum_replica}
T {M1 copy at 1/256 width less 4 percent, own p-well} 890 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MHEAD W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l63 lab=sum_replica}
C {lab_pin.sym} 780 1000 0 0 {name=l64 lab=sum_replica}
C {lab_pin.sym} 820 1030 0 1 {name=l65 lab=unit_drain}
C {lab_pin.sym} 820 1000 0 1 {name=l66 lab=VSS}
T {replica SUM about 0.7 V at tt, one Vgs above the unit copy} 890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=MUNIT W=32 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l69 lab=unit_drain}
C {lab_pin.sym} 780 1150 0 0 {name=l70 lab=vbn_local}
C {lab_pin.sym} 820 1180 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 1150 0 1 {name=l72 lab=VSS}
T {4x MVBN at 2x its current, triode; off with IREP} 890 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPASS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l75 lab=g1_replica}
C {lab_pin.sym} 780 1300 0 0 {name=l76 lab=pass_gate}
C {lab_pin.sym} 820 1270 0 1 {name=l77 lab=G1}
C {lab_pin.sym} 820 1300 0 1 {name=l78 lab=G1}
T {isolates G1 from the MFEED well diode at VDD 0 V} 890 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1450 0 0 {name=MSWITCH W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l81 lab=pass_gate}
C {lab_pin.sym} 780 1450 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 820 1480 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 1450 0 1 {name=l84 lab=VSS}
T {opens MPASS while VDD is up} 890 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1600 0 0 {name=RPASS W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1570 0 1 {name=l87 lab=floor}
C {lab_pin.sym} 800 1630 0 1 {name=l88 lab=pass_gate}
C {lab_pin.sym} 780 1600 0 0 {name=l89 lab=VSS}
T {L=2000  closes MPASS at VDD 0 V} 860 1580 0 0 0.2 0.2 {}
T {G2 AND G3} 1500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=MTRACK W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l93 lab=N2}
C {lab_pin.sym} 1580 250 0 0 {name=l94 lab=OUT}
C {lab_pin.sym} 1620 220 0 1 {name=l95 lab=G3}
C {lab_pin.sym} 1620 250 0 1 {name=l96 lab=G3}
T {W=1 L=1  holds G3 one |Vgs| above OUT; drain on N2} 1690 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=RPULL W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 1 {name=l99 lab=VHH}
C {lab_pin.sym} 1600 430 0 1 {name=l100 lab=G3}
C {lab_pin.sym} 1580 400 0 0 {name=l101 lab=VSS}
T {L=4000  4 MOhm, with the divider sets G3 at VHH - 0.8 V} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 550 0 0 {name=RUPPER W=0.35 L=7500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 520 0 1 {name=l104 lab=G3}
C {lab_pin.sym} 1600 580 0 1 {name=l105 lab=G2}
C {lab_pin.sym} 1580 550 0 0 {name=l106 lab=VSS}
T {L=7500  half of the G2 divider} 1660 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RLOWER W=0.35 L=7500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 670 0 1 {name=l109 lab=G2}
C {lab_pin.sym} 1600 730 0 1 {name=l110 lab=G1}
C {lab_pin.sym} 1580 700 0 0 {name=l111 lab=VSS}
T {L=7500  same as RUPPER} 1660 680 0 0 0.2 0.2 {}
T {FLOOR AND KEEPER} 2300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 250 0 0 {name=RTOP W=0.35 L=950 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 220 0 1 {name=l115 lab=VHH}
C {lab_pin.sym} 2400 280 0 1 {name=l116 lab=floor}
C {lab_pin.sym} 2380 250 0 0 {name=l117 lab=VSS}
T {L=950  about 4 uA ladder} 2460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=RBOT W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 1 {name=l120 lab=floor}
C {lab_pin.sym} 2400 430 0 1 {name=l121 lab=ladder_foot}
C {lab_pin.sym} 2380 400 0 0 {name=l122 lab=VSS}
T {L=130  puts the floor near 1.2 V} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=MLADDER W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=l125 lab=ladder_foot}
C {lab_pin.sym} 2380 550 0 0 {name=l126 lab=ladder_foot}
C {lab_pin.sym} 2420 580 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2420 550 0 1 {name=l128 lab=VSS}
T {keeper reference, ladder current} 2490 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MKEEP W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l131 lab=SUM}
C {lab_pin.sym} 2380 700 0 0 {name=l132 lab=ladder_foot}
C {lab_pin.sym} 2420 730 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2420 700 0 1 {name=l134 lab=VSS}
T {half of the ladder current, about 2 uA} 2490 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 850 0 0 {name=RFLOOR W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 820 0 1 {name=l137 lab=floor}
C {lab_pin.sym} 2400 880 0 1 {name=l138 lab=G1}
C {lab_pin.sym} 2380 850 0 0 {name=l139 lab=VSS}
T {L=200  floor for G1 while the replica is off} 2460 830 0 0 0.2 0.2 {}
T {DECOUPLING} 3100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 250 0 0 {name=CG1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 3200 220 0 1 {name=l143 lab=G1}
C {lab_pin.sym} 3200 280 0 1 {name=l144 lab=VSS}
T {about 1.9 pF} 3260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 850 0 0 {name=CG1T model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 3200 820 0 1 {name=l160 lab=G1}
C {lab_pin.sym} 3200 880 0 1 {name=l161 lab=VHH}
T {about 1.2 pF, G1 takes 0.3 of a VHH edge so M1 conducts and SUM follows} 3260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 400 0 0 {name=CG3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 3200 370 0 1 {name=l147 lab=G3}
C {lab_pin.sym} 3200 430 0 1 {name=l148 lab=OUT}
T {about 1.9 pF, G3 follows OUT on steps and ramps} 3260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 550 0 0 {name=CG2A model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 3200 520 0 1 {name=l151 lab=G2}
C {lab_pin.sym} 3200 580 0 1 {name=l152 lab=OUT}
T {about 1.6 pF, G2 takes 0.55 of an OUT edge, midway between G1 and G3} 3260 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 700 0 0 {name=CG2B model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {lab_pin.sym} 3200 670 0 1 {name=l155 lab=G2}
C {lab_pin.sym} 3200 730 0 1 {name=l156 lab=VSS}
T {about 1 pF} 3260 680 0 0 0.2 0.2 {}
T {WELL JUNCTIONS} 3900 150 0 0 0.2 0.2 {}
T {Each stacked device and MREP has its own p-well over one deep n-well on VHH. Magic extracts no junction here, only its capacitance, so these are left out of LVS.} 3900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 4000 300 0 0 {name=DW1 model=model__parasitic__diode_pw2dn area=308 perim=72.3 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4000 270 0 1 {name=l172 lab=VHH}
C {lab_pin.sym} 4000 330 0 1 {name=l173 lab=SUM}
T {M1 p-well as drawn, 22.5 x 13.7 um} 4060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 4000 450 0 0 {name=DW2 model=model__parasitic__diode_pw2dn area=308 perim=72.3 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4000 420 0 1 {name=l176 lab=VHH}
C {lab_pin.sym} 4000 480 0 1 {name=l177 lab=N1}
T {M2 p-well} 4060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 4000 600 0 0 {name=DW3 model=model__parasitic__diode_pw2dn area=308 perim=72.3 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4000 570 0 1 {name=l180 lab=VHH}
C {lab_pin.sym} 4000 630 0 1 {name=l181 lab=N2}
T {M3 p-well} 4060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 4000 750 0 0 {name=DWR model=model__parasitic__diode_pw2dn area=19.3 perim=17.8 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4000 720 0 1 {name=l184 lab=VHH}
C {lab_pin.sym} 4000 780 0 1 {name=l185 lab=sum_replica}
T {MREP p-well as drawn, 3.7 x 5.2 um} 4060 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 4000 900 0 0 {name=DNW model=model__parasitic__diode_ps2dn area=1461 perim=156 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4000 870 0 1 {name=l188 lab=VHH}
C {lab_pin.sym} 4000 930 0 1 {name=l189 lab=VSS}
T {deep n-well as drawn, 30.9 x 47.3 um} 4060 880 0 0 0.2 0.2 {}
