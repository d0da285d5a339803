v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 4390 700 0 0 {name=M1 W=400 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4390 500 0 0 {name=M2 W=400 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4390 300 0 0 {name=M3 W=400 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MMIRROR W=40 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 590 200 0 1 {name=MBRANCH W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 200 0 0 {name=MFEED W=40 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 590 650 0 1 {name=MVBN W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 350 0 0 {name=MREP W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 500 0 0 {name=MHEAD W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 650 0 0 {name=MUNIT W=32 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1350 240 1 0 {name=MPASS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 260 0 1 {name=MSWITCH W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1350 140 0 0 {name=RPASS W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 4070 400 0 0 {name=MTRACK W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2890 230 0 0 {name=RPULL W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2890 400 0 0 {name=RUPPER W=0.35 L=7500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2890 600 0 0 {name=RLOWER W=0.35 L=7500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 20 0 0 {name=RTOP W=0.35 L=950 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1890 140 0 0 {name=RBOT W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1910 260 0 1 {name=MLADDER W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1990 260 0 0 {name=MKEEP W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2290 140 0 0 {name=RFLOOR W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 730 0 0 {name=CG1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2510 640 2 1 {name=CG1T model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3290 230 2 1 {name=CG3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3290 400 2 1 {name=CG2U model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3290 600 0 0 {name=CG2L model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/diode.sym} 4690 730 0 0 {name=DW1 model=model__parasitic__diode_pw2dn area=308 perim=72.3 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 4690 530 0 0 {name=DW2 model=model__parasitic__diode_pw2dn area=308 perim=72.3 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 4690 330 0 0 {name=DW3 model=model__parasitic__diode_pw2dn area=308 perim=72.3 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 1040 420 0 0 {name=DWR model=model__parasitic__diode_pw2dn area=19.3 perim=17.8 spiceprefix=X lvs_ignore=open}
C {sky130_fd_pr/diode.sym} 4690 930 0 0 {name=DNW model=model__parasitic__diode_ps2dn area=1461 perim=156 spiceprefix=X lvs_ignore=open}
C {iopin.sym} 5900 820 0 0 {name=p1 lab=SUM}
C {iopin.sym} 5900 150 0 0 {name=p2 lab=OUT}
C {iopin.sym} 100 -100 0 1 {name=p3 lab=VHH}
C {iopin.sym} 100 100 0 1 {name=p4 lab=VDD}
C {iopin.sym} 100 280 0 1 {name=p5 lab=IREP}
C {iopin.sym} 100 1000 0 1 {name=p6 lab=VSS}
T {G1 REPLICA} 150 20 0 0 0.3 0.3 {}
N 100 100 220 100 {lab=VDD}
N 220 100 240 100 {lab=VDD}
N 240 100 550 100 {lab=VDD}
N 550 100 570 100 {lab=VDD}
N 570 100 960 100 {lab=VDD}
N 960 100 980 100 {lab=VDD}
N 220 170 220 100 {lab=VDD}
N 220 200 240 200 {lab=VDD}
N 240 200 240 100 {lab=VDD}
N 570 170 570 100 {lab=VDD}
N 570 200 550 200 {lab=VDD}
N 550 200 550 100 {lab=VDD}
N 960 170 960 100 {lab=VDD}
N 960 200 980 200 {lab=VDD}
N 980 200 980 100 {lab=VDD}
N 100 280 160 280 {lab=IREP}
N 180 200 160 200 {lab=IREP}
N 160 200 160 280 {lab=IREP}
N 160 280 220 280 {lab=IREP}
N 220 230 220 280 {lab=IREP}
N 220 280 780 280 {lab=IREP}
N 780 280 780 200 {lab=IREP}
N 610 200 780 200 {lab=IREP}
N 780 200 920 200 {lab=IREP}
N 570 230 570 590 {lab=vbn_local}
N 570 590 570 620 {lab=vbn_local}
N 610 650 630 650 {lab=vbn_local}
N 630 650 920 650 {lab=vbn_local}
N 630 650 630 590 {lab=vbn_local}
N 630 590 570 590 {lab=vbn_local}
N 570 680 570 700 {lab=VSS}
N 570 700 570 1000 {lab=VSS}
N 570 650 550 650 {lab=VSS}
N 550 650 550 700 {lab=VSS}
N 550 700 570 700 {lab=VSS}
N 960 230 960 260 {lab=g1_replica}
N 960 260 960 290 {lab=g1_replica}
N 960 290 960 320 {lab=g1_replica}
N 920 350 900 350 {lab=g1_replica}
N 900 350 900 290 {lab=g1_replica}
N 900 290 960 290 {lab=g1_replica}
N 960 380 960 400 {lab=sum_replica}
N 960 350 980 350 {lab=sum_replica}
N 980 350 980 400 {lab=sum_replica}
N 980 400 960 400 {lab=sum_replica}
N 960 400 960 430 {lab=sum_replica}
N 960 430 960 450 {lab=sum_replica}
N 960 450 960 470 {lab=sum_replica}
N 920 500 900 500 {lab=sum_replica}
N 900 500 900 430 {lab=sum_replica}
N 900 430 960 430 {lab=sum_replica}
N 960 450 1040 450 {lab=sum_replica}
N 1040 390 1040 370 {lab=VHH}
C {lab_pin.sym} 1040 370 0 1 {name=l1 sig_type=std_logic lab=VHH}
N 960 530 960 575 {lab=unit_drain}
N 960 575 960 620 {lab=unit_drain}
N 960 500 1000 500 {lab=VSS}
N 1000 500 1000 650 {lab=VSS}
N 960 650 1000 650 {lab=VSS}
N 1000 650 1000 1000 {lab=VSS}
N 960 680 960 1000 {lab=VSS}
T {FLOOR, PASS AND KEEPER} 1300 -60 0 0 0.3 0.3 {}
N 960 260 1320 260 {lab=g1_replica}
N 1350 220 1350 200 {lab=pass_gate}
N 1350 170 1350 200 {lab=pass_gate}
N 1350 200 1600 200 {lab=pass_gate}
N 1600 200 1600 230 {lab=pass_gate}
N 1640 260 1660 260 {lab=VDD}
C {lab_pin.sym} 1660 260 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 1600 290 1600 320 {lab=VSS}
N 1600 260 1580 260 {lab=VSS}
N 1580 260 1580 320 {lab=VSS}
N 1580 320 1600 320 {lab=VSS}
C {lab_pin.sym} 1600 320 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 1380 260 1400 260 {lab=G1}
N 1400 260 1400 280 {lab=G1}
N 1350 260 1350 280 {lab=G1}
N 1350 280 1400 280 {lab=G1}
N 1400 280 1400 700 {lab=G1}
N 1350 110 1350 80 {lab=floor}
N 1350 80 1620 80 {lab=floor}
N 1620 50 1620 80 {lab=floor}
N 1620 -10 1620 -100 {lab=VHH}
N 1620 80 1890 80 {lab=floor}
N 1890 110 1890 80 {lab=floor}
N 1890 80 2290 80 {lab=floor}
N 2290 110 2290 80 {lab=floor}
N 2290 170 2290 700 {lab=G1}
N 1890 170 1890 200 {lab=ladder_foot}
N 1890 200 1890 230 {lab=ladder_foot}
N 1930 260 1950 260 {lab=ladder_foot}
N 1950 260 1970 260 {lab=ladder_foot}
N 1950 260 1950 200 {lab=ladder_foot}
N 1950 200 1890 200 {lab=ladder_foot}
N 2010 230 2010 200 {lab=SUM}
C {lab_pin.sym} 2010 200 0 1 {name=l4 sig_type=std_logic lab=SUM}
N 1890 290 1890 320 {lab=VSS}
N 1890 260 1870 260 {lab=VSS}
N 1870 260 1870 320 {lab=VSS}
N 1870 320 1890 320 {lab=VSS}
C {lab_pin.sym} 1890 320 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 2010 290 2010 320 {lab=VSS}
N 2010 260 2030 260 {lab=VSS}
N 2030 260 2030 320 {lab=VSS}
N 2030 320 2010 320 {lab=VSS}
C {lab_pin.sym} 2010 320 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 1330 140 1310 140 {lab=VSS}
C {lab_pin.sym} 1310 140 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 1600 20 1580 20 {lab=VSS}
C {lab_pin.sym} 1580 20 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 1870 140 1850 140 {lab=VSS}
C {lab_pin.sym} 1850 140 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 2270 140 2250 140 {lab=VSS}
C {lab_pin.sym} 2250 140 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {G2 AND G3} 2520 -60 0 0 0.3 0.3 {}
N 2890 200 2890 -100 {lab=VHH}
N 2890 260 2890 300 {lab=G3}
N 2890 300 2890 370 {lab=G3}
N 2890 430 2890 500 {lab=G2}
N 2890 500 2890 570 {lab=G2}
N 2890 630 2890 700 {lab=G1}
N 2870 230 2850 230 {lab=VSS}
C {lab_pin.sym} 2850 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 2870 400 2850 400 {lab=VSS}
C {lab_pin.sym} 2850 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 2870 600 2850 600 {lab=VSS}
C {lab_pin.sym} 2850 600 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 1400 700 2290 700 {lab=G1}
N 2290 700 2460 700 {lab=G1}
N 2460 700 2460 700 {lab=G1}
N 2460 700 2510 700 {lab=G1}
N 2510 670 2510 700 {lab=G1}
N 2510 700 2890 700 {lab=G1}
N 2510 610 2510 -100 {lab=VHH}
N 2460 760 2460 1000 {lab=VSS}
N 2890 300 3290 300 {lab=G3}
N 3290 260 3290 300 {lab=G3}
N 3290 300 4090 300 {lab=G3}
N 2890 500 3290 500 {lab=G2}
N 3290 300 3290 370 {lab=G3}
N 3290 430 3290 500 {lab=G2}
N 3290 500 3290 570 {lab=G2}
N 3290 630 3290 700 {lab=G1}
N 3290 500 3690 500 {lab=G2}
N 3290 200 3290 150 {lab=OUT}
N 3290 150 3690 150 {lab=OUT}
N 3690 150 4410 150 {lab=OUT}
N 3690 150 3690 400 {lab=OUT}
N 3690 400 4050 400 {lab=OUT}
N 4090 370 4090 340 {lab=G3}
N 4090 340 4090 300 {lab=G3}
N 4090 400 4110 400 {lab=G3}
N 4110 400 4110 340 {lab=G3}
N 4110 340 4090 340 {lab=G3}
T {STACK} 4340 -60 0 0 0.3 0.3 {}
N 4090 300 4370 300 {lab=G3}
N 3690 500 4370 500 {lab=G2}
N 2890 700 3290 700 {lab=G1}
N 3290 700 4370 700 {lab=G1}
N 4410 270 4410 150 {lab=OUT}
N 4410 150 5100 150 {lab=OUT}
N 5100 150 5250 150 {lab=OUT}
N 5250 150 5400 150 {lab=OUT}
N 5400 150 5900 150 {lab=OUT}
N 4410 330 4410 360 {lab=N2}
N 4410 300 4440 300 {lab=N2}
N 4440 300 4440 360 {lab=N2}
N 4440 360 4410 360 {lab=N2}
N 4410 360 4410 440 {lab=N2}
N 4410 440 4410 470 {lab=N2}
N 4090 430 4090 440 {lab=N2}
N 4090 440 4410 440 {lab=N2}
N 4410 530 4410 560 {lab=N1}
N 4410 500 4440 500 {lab=N1}
N 4440 500 4440 560 {lab=N1}
N 4440 560 4410 560 {lab=N1}
N 4410 560 4410 670 {lab=N1}
N 4410 730 4410 760 {lab=SUM}
N 4410 700 4440 700 {lab=SUM}
N 4440 700 4440 760 {lab=SUM}
N 4440 760 4410 760 {lab=SUM}
N 4410 760 4410 820 {lab=SUM}
N 4410 820 5900 820 {lab=SUM}
T {WELL JUNCTIONS} 4670 200 0 0 0.3 0.3 {}
N 4440 360 4690 360 {lab=N2}
N 4440 560 4690 560 {lab=N1}
N 4440 760 4690 760 {lab=SUM}
N 4690 300 4690 280 {lab=VHH}
N 4690 280 4740 280 {lab=VHH}
N 4690 500 4690 480 {lab=VHH}
N 4690 480 4740 480 {lab=VHH}
N 4690 700 4690 680 {lab=VHH}
N 4690 680 4740 680 {lab=VHH}
N 4740 280 4740 480 {lab=VHH}
N 4740 480 4740 680 {lab=VHH}
N 4740 250 4740 280 {lab=VHH}
C {lab_pin.sym} 4740 250 0 1 {name=l15 sig_type=std_logic lab=VHH}
N 4690 900 4690 880 {lab=VHH}
C {lab_pin.sym} 4690 880 0 1 {name=l16 sig_type=std_logic lab=VHH}
N 4690 960 4690 1000 {lab=VSS}
N 100 -100 1620 -100 {lab=VHH}
N 1620 -100 2510 -100 {lab=VHH}
N 2510 -100 2890 -100 {lab=VHH}
N 2890 -100 5100 -100 {lab=VHH}
N 100 1000 570 1000 {lab=VSS}
N 570 1000 960 1000 {lab=VSS}
N 960 1000 1000 1000 {lab=VSS}
N 1000 1000 2460 1000 {lab=VSS}
N 2460 1000 4690 1000 {lab=VSS}
N 4690 1000 5250 1000 {lab=VSS}
N 5250 1000 5400 1000 {lab=VSS}
N 5400 1000 5550 1000 {lab=VSS}
C {lab_wire.sym} 960 260 0 0 {name=l17 sig_type=std_logic lab=g1_replica}
C {lab_wire.sym} 960 450 0 0 {name=l18 sig_type=std_logic lab=sum_replica}
C {lab_wire.sym} 570 590 0 0 {name=l19 sig_type=std_logic lab=vbn_local}
C {lab_wire.sym} 1350 200 0 0 {name=l20 sig_type=std_logic lab=pass_gate}
C {lab_wire.sym} 1620 80 0 0 {name=l21 sig_type=std_logic lab=floor}
C {lab_wire.sym} 1890 200 0 0 {name=l22 sig_type=std_logic lab=ladder_foot}
C {lab_wire.sym} 1400 700 0 0 {name=l23 sig_type=std_logic lab=G1}
C {lab_wire.sym} 2890 500 0 0 {name=l24 sig_type=std_logic lab=G2}
C {lab_wire.sym} 2890 300 0 0 {name=l25 sig_type=std_logic lab=G3}
C {lab_wire.sym} 4410 440 0 0 {name=l26 sig_type=std_logic lab=N2}
C {lab_wire.sym} 4410 560 0 0 {name=l27 sig_type=std_logic lab=N1}
C {lab_wire.sym} 960 575 0 0 {name=l28 sig_type=std_logic lab=unit_drain}
T {W=40 nf=8 L=1  takes the 1 LSB sink,
Vsd sat under 0.15 V} 297 180 0 0 0.25 0.25 {}
T {half of IREP for the local VBN} 650 170 0 0 0.25 0.25 {}
T {1:1 copy of IREP into the replica} 1037 185 0 0 0.25 0.25 {}
T {unit source copy, local VBN} 655 665 0 0 0.25 0.25 {}
T {M1 copy at 1/256 width less 4 percent,
own p-well} 1037 300 0 0 0.25 0.25 {}
T {replica SUM about 0.7 V at tt,
one Vgs above the unit copy} 1037 495 0 0 0.25 0.25 {}
T {4x MVBN at 2x its current, triode;
off with IREP} 1037 640 0 0 0.25 0.25 {}
T {MREP p-well as drawn, 3.7 x 5.2 um} 1052 452 0 0 0.25 0.25 {}
T {L=2000  closes MPASS at VDD 0 V} 1550 110 0 0 0.25 0.25 {}
T {isolates G1 from the MFEED well diode
at VDD 0 V} 1405 370 0 0 0.25 0.25 {}
T {opens MPASS while VDD is up} 1650 300 0 0 0.25 0.25 {}
T {L=950  about 4 uA ladder} 1670 -30 0 0 0.25 0.25 {}
T {L=130  puts the floor near 1.2 V} 1970 110 0 0 0.25 0.25 {}
T {keeper reference, ladder current} 1840 345 0 0 0.25 0.25 {}
T {half of the ladder current, about 2 uA} 1970 375 0 0 0.25 0.25 {}
T {L=200  floor for G1 while
the replica is off} 2295 170 0 0 0.25 0.25 {}
T {about 1.9 pF} 2480 800 0 0 0.25 0.25 {}
T {about 0.8 pF, with CG2L G1 takes 0.3 of a VHH edge
at VDD 0 V so M1 conducts and SUM follows} 2520 540 0 0 0.25 0.25 {}
T {L=4000  4 MOhm, with the divider
sets G3 at VHH - 0.8 V} 2980 215 0 0 0.25 0.25 {}
T {L=7500  half of the G2 divider} 2980 390 0 0 0.25 0.25 {}
T {L=7500  same as RUPPER} 2980 590 0 0 0.25 0.25 {}
T {about 1.8 pF, G3 takes 0.79 of an OUT edge
against G1, its DC share through RPULL} 3320 215 0 0 0.25 0.25 {}
T {about 0.7 pF, equal to CG2U as RLOWER to RUPPER,
so G2 stays midway between G1 and G3 on an edge
whether the replica holds G1 or not} 3320 590 0 0 0.25 0.25 {}
T {about 0.7 pF, G2 to G3} 3320 385 0 0 0.25 0.25 {}
T {W=1 L=1  holds G3 one |Vgs| above OUT;
drain on N2} 4145 320 0 0 0.25 0.25 {}
T {same as M1} 4465 240 0 0 0.25 0.25 {}
T {same as M1} 4465 440 0 0 0.25 0.25 {}
T {W=400 nf=40 L=0.15  8 mA at 0.6 V
total drop, ss -20 C} 4465 640 0 0 0.25 0.25 {}
T {M3 p-well} 4750 320 0 0 0.25 0.25 {}
T {M2 p-well} 4750 520 0 0 0.25 0.25 {}
T {M1 p-well as drawn, 22.5 x 13.7 um} 4750 720 0 0 0.25 0.25 {}
T {deep n-well as drawn, 30.9 x 47.3 um} 4750 920 0 0 0.25 0.25 {}
T {Each stacked device and MREP has its own p-well over one deep n-well on VHH.
Magic extracts no junction here, only its capacitance, so these are left out of LVS.} 4630 1050 0 0 0.25 0.25 {}
T {PAD PROTECTION} 5050 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 5100 90 0 0 {name=DUP model=diode_pd2nw_05v5 area=2000 perim=360 spiceprefix=X}
N 5100 60 5100 -100 {lab=VHH}
N 5100 120 5100 150 {lab=OUT}
T {4 x 20 x 25 um P+ in the stage's deep n-well, from OUT into the VHH clamp;
1.45 V at 1.33 A (tt) with the series resistance of the kit's ngspice card,
1.06 V on the combined card, whose rs is near 1e-12 ohm} 5130 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 5250 500 0 0 {name=DDN model=diode_pw2nd_05v5 area=2000 perim=360 spiceprefix=X}
N 5250 150 5250 470 {lab=OUT}
N 5250 530 5250 1000 {lab=VSS}
C {sky130_fd_pr/diode.sym} 5400 500 0 0 {name=DSCRK model=diode_pw2nd_05v5 area=250 perim=110 spiceprefix=X}
N 5400 150 5400 470 {lab=OUT}
N 5400 530 5400 1000 {lab=VSS}
C {sky130_fd_pr/diode.sym} 5550 700 0 0 {name=DSCRA model=diode_pd2nw_05v5 area=250 perim=110 spiceprefix=X}
N 5550 670 5550 640 {lab=scr_well}
N 5550 730 5550 1000 {lab=VSS}
C {lab_wire.sym} 5550 640 0 0 {name=l30 sig_type=std_logic lab=scr_well}
T {DDN  4 x 20 x 25 um N+ in the substrate with a p-tap ring at VSS, outside the deep
n-well, from VSS into OUT; 1.54 V at 1.33 A (tt) on the kit's ngspice card, 0.89 V on the combined card} 5050 1050 0 0 0.25 0.25 {}
T {DSCRK DSCRA  SCR from VSS to OUT beside DDN: N+ cathode at OUT (50 x 5 um),
substrate, an n-well of its own left floating as its base, P+ anode at VSS (50 x 5 um).
Its regeneration is not modelled, so its junctions are drawn as the kit's diodes.
The kit has no card for the n-well to substrate junction, so it is left out.
The anode stays below the cathode in operation, so it cannot latch.} 5050 1110 0 0 0.25 0.25 {}
