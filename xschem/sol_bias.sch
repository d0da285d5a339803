v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 1300 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 480 0 1 {name=p3 lab=IREF}
C {ipin.sym} 0 215 0 0 {name=p4 lab=EN}
C {opin.sym} 8500 1000 0 0 {name=p5 lab=VBN}
C {opin.sym} 8500 800 0 0 {name=p6 lab=VCN}
C {opin.sym} 8500 600 0 0 {name=p7 lab=VSW}
C {iopin.sym} 8500 850 0 0 {name=p8 lab=IREP}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1000 0 1 {name=M1 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1320 800 0 1 {name=M2 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 1 {name=M21 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1780 480 0 0 {name=M3 W=80 L=0.9 nf=16 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1130 0 0 {name=M5 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 680 650 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3330 1130 0 0 {name=M4 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3330 130 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3070 130 0 1 {name=M7 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 4530 130 0 0 {name=M8 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3030 1130 0 0 {name=M9 W=3.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4530 920 0 0 {name=M10 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4530 1130 0 0 {name=M11 W=1.6 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 8030 1130 0 0 {name=M12 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 8030 900 0 0 {name=M13 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1130 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1980 930 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4780 700 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3730 130 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 130 0 0 {name=MP18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1780 130 0 0 {name=M22 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 550 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2330 860 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2495 860 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 860 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2825 860 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5020 660 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 660 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5380 660 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5560 660 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5740 660 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5920 660 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 660 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6280 660 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6460 660 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6640 660 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1820 320 0 1 {name=M23 W=80 L=0.9 nf=16 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 2300 170 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 350 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 350 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 620 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 6930 130 0 0 {name=M25 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 7470 330 0 1 {name=M26 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 7470 470 0 1 {name=M27 W=0.8 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 7470 130 0 1 {name=M28 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3580 920 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1130 0 0 {name=M30 W=24 L=1 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 130 2 1 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4250 130 2 1 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {POWER-DOWN} 120 -100 0 0 0.3 0.3 {}
T {IREF INPUT} 330 380 0 0 0.3 0.3 {}
T {CASCODE MIRROR} 1180 380 0 0 0.3 0.3 {}
T {VBN FOLLOWER} 1700 -100 0 0 0.3 0.3 {}
T {PMOS MIRROR} 3050 -100 0 0 0.3 0.3 {}
T {VSW REPLICA} 4450 -100 0 0 0.3 0.3 {}
T {VSW RESERVOIR} 5350 480 0 0 0.3 0.3 {}
T {START-UP} 7050 -100 0 0 0.3 0.3 {}
T {IREP} 8000 680 0 0 0.3 0.3 {}
T {W=8u L=1u nf=4  1 LSB at 0.2 V
overdrive, unit finger} 1360 1015 0 0 0.2 0.2 {}
T {W=16u L=0.5u nf=2  unit cascode density,
X1 equals the unit drains} 1360 815 0 0 0.2 0.2 {}
T {W=2.5u L=0.15u nf=1  switch at 1 LSB
density, Y1 equals the unit Y} 1360 615 0 0 0.2 0.2 {}
T {W=80u L=0.9u nf=16  native VBN follower at 2
LSB, 0.36 V of Vgs at ss -20 C holds IREF
0.54 V below VDD} 1835 520 0 0 0.2 0.2 {}
T {W=16u L=1u nf=8  follower load, 2
LSB at unit density} 1835 1175 0 0 0.2 0.2 {}
T {W=1u L=0.15u nf=1  takes IREF
when off} 735 700 0 0 0.2 0.2 {}
T {W=8u L=1u nf=4  copy for
the PMOS mirror} 3385 1175 0 0 0.2 0.2 {}
T {W=4u L=1u nf=1  PMOS mirror diode} 3365 245 0 0 0.2 0.2 {}
T {W=8u L=1u nf=2  2 LSB into
the cascode bias} 3065 245 0 0 0.2 0.2 {}
T {W=8u L=1u nf=2  2 LSB into
the switch replica} 4565 245 0 0 0.2 0.2 {}
T {W=3.6u L=1u nf=1  sets the
source drains near 0.24 V} 3085 1175 0 0 0.2 0.2 {}
T {W=5u L=0.15u nf=1  switch replica at 2
LSB, diode connected} 4585 955 0 0 0.2 0.2 {}
T {W=1.6u L=1.1u nf=1  self-cascode
bottom, sets the cascode drains} 4585 1175 0 0 0.2 0.2 {}
T {W=8u L=1u nf=4  IREP source} 8085 1175 0 0 0.2 0.2 {}
T {W=16u L=0.5u nf=2  IREP cascode,
works down to 0.4 V} 8085 940 0 0 0.2 0.2 {}
T {W=1u L=0.15u nf=1
power-down clamp} 2235 1175 0 0 0.2 0.2 {}
T {W=1u L=0.15u nf=1
power-down clamp} 2115 925 0 0 0.2 0.2 {}
T {W=1u L=0.15u nf=1
power-down clamp} 4850 740 0 0 0.2 0.2 {}
T {W=1u L=0.15u nf=1  turns
the PMOS mirror off} 3765 245 0 0 0.2 0.2 {}
T {W=1u L=0.15u nf=1  logic inverter} 255 55 0 0 0.2 0.2 {}
T {W=0.5u L=0.15u nf=1  logic inverter} 335 295 0 0 0.2 0.2 {}
T {W=4u L=0.15u nf=1  opens the follower in
power-down, where the native conducts at
zero Vgs} 1835 165 0 0 0.2 0.2 {}
T {W=30u L=30u  with the 1
pF pin, VBN loop
crossover near 9 MHz} 415 600 0 0 0.2 0.2 {}
T {W=30u L=30u  holds
VCN against
cascode gate kicks} 2320 930 0 0 0.2 0.2 {}
T {W=30u L=30u  holds
VCN against
cascode gate kicks} 2485 930 0 0 0.2 0.2 {}
T {W=30u L=30u  holds
VCN against
cascode gate kicks} 2650 930 0 0 0.2 0.2 {}
T {W=30u L=30u  holds
VCN against
cascode gate kicks} 2815 930 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 5010 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 5190 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 5370 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 5550 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 5730 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 5910 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 6090 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 6270 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 6450 730 0 0 0.2 0.2 {}
T {W=30u L=30u  VSW
reservoir for 80
switch gates} 6630 730 0 0 0.2 0.2 {}
T {W=80u L=0.9u nf=16  cascode under the
follower's drain, so VDD ripple reaches
VBN divided by its gm ro} 1420 300 0 0 0.2 0.2 {}
T {W=0.35u L=200u  about 200 kOhm, no
DC current, with C16 and C17 a pole
near 220 kHz} 2420 150 0 0 0.2 0.2 {}
T {W=30u L=30u  filters
the cascode gate} 2440 425 0 0 0.2 0.2 {}
T {W=30u L=30u  filters
the cascode gate} 2590 425 0 0 0.2 0.2 {}
T {W=1u L=0.15u nf=1  start-up path
from IREF into M1 while VSW is low,
so VBN never runs ahead of VCN and
VSW} 1035 680 0 0 0.2 0.2 {}
T {W=1u L=1u nf=1  0.25 LSB pull-up on
START, 1 LSB while boosted} 6985 260 0 0 0.2 0.2 {}
T {W=2.5u L=0.15u nf=1  half of M10,
trips START as VSW reaches its 2 LSB
level} 7540 315 0 0 0.2 0.2 {}
T {W=0.8u L=1.1u nf=1  half of M11} 7540 455 0 0 0.2 0.2 {}
T {W=0.42u L=1u nf=1  holds START at
VDD until VSW passes about 0.8 V,
long against leakage at ff 85 C} 7540 115 0 0 0.2 0.2 {}
T {W=1u L=0.15u nf=1  boost switch} 3635 955 0 0 0.2 0.2 {}
T {W=24u L=1u nf=12  3 LSB more into PB
during start-up, so VCN and VSW
charge four times faster} 3635 1175 0 0 0.2 0.2 {}
T {W=30u L=30u  top plate on PB,
so the PMOS mirror gates
follow VDD ripple: at 10 MHz
their currents into VCN and
VSW then stay put} 3985 245 0 0 0.2 0.2 {}
T {W=30u L=30u  second half of
the PB to VDD capacitance (3.6
pF in all)} 4235 245 0 0 0.2 0.2 {}
N 0 215 160 215 {}
N 160 130 160 215 {}
N 160 215 160 300 {}
N 160 130 180 130 {}
N 160 300 180 300 {}
N 220 100 220 0 {}
N 220 130 240 130 {}
N 240 130 240 100 {}
N 240 100 220 100 {}
N 220 160 220 215 {}
N 220 215 220 270 {}
N 220 215 300 215 {}
N 220 330 220 360 {}
N 220 300 240 300 {}
N 240 300 240 330 {}
N 240 330 220 330 {}
N 400 480 400 520 {}
N 400 580 400 1300 {}
N 700 480 700 620 {}
N 700 680 700 1300 {}
N 700 650 720 650 {}
N 720 650 720 680 {}
N 720 680 700 680 {}
N 660 650 630 650 {}
N 1000 480 1000 590 {}
N 960 620 930 620 {}
N 1000 620 1080 620 {}
N 1000 650 1000 900 {}
N 1000 900 1300 900 {}
N 1300 480 1300 570 {}
N 1300 630 1300 770 {}
N 1300 830 1300 900 {}
N 1300 900 1300 970 {}
N 1300 1030 1300 1300 {}
N 1300 600 1220 600 {}
N 1300 800 1220 800 {}
N 1300 1000 1280 1000 {}
N 1280 1000 1280 1030 {}
N 1280 1030 1300 1030 {}
N 1800 100 1800 0 {}
N 1800 130 1820 130 {}
N 1820 130 1820 100 {}
N 1820 100 1800 100 {}
N 1760 130 1730 130 {}
N 1800 160 1800 290 {}
N 1800 350 1800 450 {}
N 1800 320 1720 320 {}
N 1800 480 1880 480 {}
N 1800 510 1800 1000 {}
N 1800 1000 1800 1060 {}
N 1800 1060 1800 1100 {}
N 1760 1130 1740 1130 {}
N 1740 1130 1740 1060 {}
N 1740 1060 1800 1060 {}
N 1800 1160 1800 1300 {}
N 1800 1130 1820 1130 {}
N 1820 1130 1820 1160 {}
N 1820 1160 1800 1160 {}
N 2200 1100 2200 1000 {}
N 2200 1160 2200 1300 {}
N 2200 1130 2220 1130 {}
N 2220 1130 2220 1160 {}
N 2220 1160 2200 1160 {}
N 2160 1130 2130 1130 {}
N 2300 140 2300 0 {}
N 2280 170 2250 170 {}
N 2300 200 2300 320 {}
N 1840 320 2300 320 {}
N 2300 320 2450 320 {}
N 2450 320 2600 320 {}
N 2450 380 2450 400 {}
N 2600 380 2600 400 {}
N 2000 900 2000 800 {}
N 2000 960 2000 980 {}
N 2000 930 2020 930 {}
N 2020 930 2020 960 {}
N 2020 960 2000 960 {}
N 1960 930 1930 930 {}
N 2330 800 2330 830 {}
N 2330 890 2330 910 {}
N 2495 800 2495 830 {}
N 2495 890 2495 910 {}
N 2660 800 2660 830 {}
N 2660 890 2660 910 {}
N 2825 800 2825 830 {}
N 2825 890 2825 910 {}
N 3050 100 3050 0 {}
N 3350 100 3350 0 {}
N 3050 130 3030 130 {}
N 3030 130 3030 100 {}
N 3030 100 3050 100 {}
N 3350 130 3370 130 {}
N 3370 130 3370 100 {}
N 3370 100 3350 100 {}
N 3090 130 3270 130 {}
N 3270 130 3310 130 {}
N 3270 130 3270 220 {}
N 3050 160 3050 800 {}
N 3050 800 3050 1060 {}
N 3050 1060 3050 1100 {}
N 3010 1130 2990 1130 {}
N 2990 1130 2990 1060 {}
N 2990 1060 3050 1060 {}
N 3050 1160 3050 1300 {}
N 3050 1130 3070 1130 {}
N 3070 1130 3070 1160 {}
N 3070 1160 3050 1160 {}
N 3350 160 3350 220 {}
N 3350 220 3350 880 {}
N 3350 880 3350 1100 {}
N 3310 1130 3290 1130 {}
N 3290 1130 3290 1000 {}
N 3350 1160 3350 1300 {}
N 3350 1130 3370 1130 {}
N 3370 1130 3370 1160 {}
N 3370 1160 3350 1160 {}
N 3600 890 3600 880 {}
N 3600 880 3350 880 {}
N 3560 920 3530 920 {}
N 3600 920 3680 920 {}
N 3600 950 3600 1100 {}
N 3560 1130 3540 1130 {}
N 3540 1130 3540 1000 {}
N 3600 1160 3600 1300 {}
N 3600 1130 3620 1130 {}
N 3620 1130 3620 1160 {}
N 3620 1160 3600 1160 {}
N 3750 100 3750 0 {}
N 3750 130 3770 130 {}
N 3770 130 3770 100 {}
N 3770 100 3750 100 {}
N 3710 130 3680 130 {}
N 3750 160 3750 220 {}
N 4000 100 4000 0 {}
N 4000 160 4000 220 {}
N 4250 100 4250 0 {}
N 4250 160 4250 220 {}
N 4550 100 4550 0 {}
N 4550 130 4570 130 {}
N 4570 130 4570 100 {}
N 4570 100 4550 100 {}
N 4510 130 4490 130 {}
N 4490 130 4490 220 {}
N 4550 160 4550 600 {}
N 4550 600 4550 850 {}
N 4550 850 4550 890 {}
N 4510 920 4490 920 {}
N 4490 850 4490 920 {}
N 4490 920 4490 1130 {}
N 4490 850 4550 850 {}
N 4490 1130 4510 1130 {}
N 4550 950 4550 1100 {}
N 4550 1160 4550 1300 {}
N 4550 920 4630 920 {}
N 4550 1130 4570 1130 {}
N 4570 1130 4570 1160 {}
N 4570 1160 4550 1160 {}
N 4800 670 4800 600 {}
N 4800 730 4800 750 {}
N 4800 700 4820 700 {}
N 4820 700 4820 730 {}
N 4820 730 4800 730 {}
N 4760 700 4730 700 {}
N 5020 600 5020 630 {}
N 5020 690 5020 710 {}
N 5200 600 5200 630 {}
N 5200 690 5200 710 {}
N 5380 600 5380 630 {}
N 5380 690 5380 710 {}
N 5560 600 5560 630 {}
N 5560 690 5560 710 {}
N 5740 600 5740 630 {}
N 5740 690 5740 710 {}
N 5920 600 5920 630 {}
N 5920 690 5920 710 {}
N 6100 600 6100 630 {}
N 6100 690 6100 710 {}
N 6280 600 6280 630 {}
N 6280 690 6280 710 {}
N 6460 600 6460 630 {}
N 6460 690 6460 710 {}
N 6640 600 6640 630 {}
N 6640 690 6640 710 {}
N 6950 100 6950 0 {}
N 6950 130 6970 130 {}
N 6970 130 6970 100 {}
N 6970 100 6950 100 {}
N 6910 130 6890 130 {}
N 6890 130 6890 220 {}
N 7450 100 7450 0 {}
N 7450 130 7430 130 {}
N 7430 130 7430 100 {}
N 7430 100 7450 100 {}
N 6950 160 6950 240 {}
N 6950 240 7450 240 {}
N 7450 160 7450 240 {}
N 7450 240 7450 300 {}
N 7450 360 7450 440 {}
N 7450 500 7450 520 {}
N 7450 330 7370 330 {}
N 7450 470 7430 470 {}
N 7430 470 7430 500 {}
N 7430 500 7450 500 {}
N 7510 130 7510 330 {}
N 7510 330 7510 470 {}
N 7510 470 7510 600 {}
N 7490 130 7510 130 {}
N 7490 330 7510 330 {}
N 7490 470 7510 470 {}
N 8050 870 8050 850 {}
N 8050 850 8500 850 {}
N 8010 900 7990 900 {}
N 7990 900 7990 800 {}
N 8010 1130 7990 1130 {}
N 7990 1130 7990 1000 {}
N 8050 930 8050 1100 {}
N 8050 1160 8050 1300 {}
N 8050 900 8130 900 {}
N 8050 1130 8070 1130 {}
N 8070 1130 8070 1160 {}
N 8070 1160 8050 1160 {}
N 0 0 220 0 {lab=VDD}
N 220 0 1800 0 {lab=VDD}
N 1800 0 2300 0 {lab=VDD}
N 2300 0 3050 0 {lab=VDD}
N 3050 0 3350 0 {lab=VDD}
N 3350 0 3750 0 {lab=VDD}
N 3750 0 4000 0 {lab=VDD}
N 4000 0 4250 0 {lab=VDD}
N 4250 0 4550 0 {lab=VDD}
N 4550 0 6950 0 {lab=VDD}
N 6950 0 7450 0 {lab=VDD}
N 0 1300 400 1300 {lab=VSS}
N 400 1300 700 1300 {lab=VSS}
N 700 1300 1300 1300 {lab=VSS}
N 1300 1300 1800 1300 {lab=VSS}
N 1800 1300 2200 1300 {lab=VSS}
N 2200 1300 3050 1300 {lab=VSS}
N 3050 1300 3350 1300 {lab=VSS}
N 3350 1300 3600 1300 {lab=VSS}
N 3600 1300 4550 1300 {lab=VSS}
N 4550 1300 8050 1300 {lab=VSS}
N 0 480 400 480 {lab=IREF}
N 400 480 700 480 {lab=IREF}
N 700 480 1000 480 {lab=IREF}
N 1000 480 1300 480 {lab=IREF}
N 1300 480 1760 480 {lab=IREF}
N 1340 600 4550 600 {lab=VSW}
N 4550 600 4800 600 {lab=VSW}
N 4800 600 5020 600 {lab=VSW}
N 5020 600 5200 600 {lab=VSW}
N 5200 600 5380 600 {lab=VSW}
N 5380 600 5560 600 {lab=VSW}
N 5560 600 5740 600 {lab=VSW}
N 5740 600 5920 600 {lab=VSW}
N 5920 600 6100 600 {lab=VSW}
N 6100 600 6280 600 {lab=VSW}
N 6280 600 6460 600 {lab=VSW}
N 6460 600 6640 600 {lab=VSW}
N 6640 600 7510 600 {lab=VSW}
N 7510 600 8500 600 {lab=VSW}
N 1340 800 2000 800 {lab=VCN}
N 2000 800 2330 800 {lab=VCN}
N 2330 800 2495 800 {lab=VCN}
N 2495 800 2660 800 {lab=VCN}
N 2660 800 2825 800 {lab=VCN}
N 2825 800 3050 800 {lab=VCN}
N 3050 800 7990 800 {lab=VCN}
N 7990 800 8500 800 {lab=VCN}
N 1340 1000 1800 1000 {lab=VBN}
N 1800 1000 2200 1000 {lab=VBN}
N 2200 1000 3290 1000 {lab=VBN}
N 3290 1000 3540 1000 {lab=VBN}
N 3540 1000 7990 1000 {lab=VBN}
N 7990 1000 8500 1000 {lab=VBN}
N 3270 220 3350 220 {}
N 3350 220 3750 220 {}
N 3750 220 4000 220 {}
N 4000 220 4250 220 {}
N 4250 220 4490 220 {}
N 4490 220 6890 220 {}
C {lab_pin.sym} 300 215 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 360 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 650 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 930 620 0 0 {name=l4 sig_type=std_logic lab=START}
C {lab_pin.sym} 1080 620 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1150 900 0 0 {name=l6 sig_type=std_logic lab=X1}
C {lab_wire.sym} 1300 700 0 0 {name=l7 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1220 600 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 130 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 1800 230 0 0 {name=l11 sig_type=std_logic lab=SWITCHED}
C {lab_wire.sym} 1800 410 0 0 {name=l12 sig_type=std_logic lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 1720 320 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 480 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1130 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2250 170 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2100 320 0 0 {name=l17 sig_type=std_logic lab=VFILT}
C {lab_pin.sym} 2450 400 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 400 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 980 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1930 930 0 0 {name=l21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2330 910 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2495 910 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 910 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2825 910 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3530 920 0 0 {name=l26 sig_type=std_logic lab=START}
C {lab_pin.sym} 3680 920 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3600 1060 0 0 {name=l28 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 3680 130 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_wire.sym} 4550 1060 0 0 {name=l30 sig_type=std_logic lab=YR}
C {lab_pin.sym} 4630 920 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4800 750 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4730 700 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5020 710 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5200 710 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 710 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5560 710 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5740 710 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5920 710 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 710 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6280 710 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6460 710 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6640 710 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 7150 240 0 0 {name=l44 sig_type=std_logic lab=START}
C {lab_wire.sym} 7450 400 0 0 {name=l45 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 7450 520 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7370 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 8050 1060 0 0 {name=l48 sig_type=std_logic lab=X3}
C {lab_pin.sym} 8130 900 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3500 220 0 0 {name=l50 sig_type=std_logic lab=PB}
C {lab_wire.sym} 1500 600 0 0 {name=l51 sig_type=std_logic lab=VSW}
C {lab_wire.sym} 1500 800 0 0 {name=l52 sig_type=std_logic lab=VCN}
C {lab_wire.sym} 1500 1000 0 0 {name=l53 sig_type=std_logic lab=VBN}
