v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 900 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 420 0 1 {name=p3 lab=IREF}
C {ipin.sym} 0 225 0 0 {name=p4 lab=EN}
C {opin.sym} 19650 150 0 0 {name=p5 lab=VBN}
C {opin.sym} 19650 200 0 0 {name=p6 lab=VCN}
C {opin.sym} 19650 250 0 0 {name=p7 lab=VSW}
C {iopin.sym} 19650 500 0 0 {name=p8 lab=IREP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=M1 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8u L=1u nf=4  1 LSB at 0.2 V overdrive, unit finger} 1940 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=M2 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=16u L=0.5u nf=2  unit cascode density, X1 equals the unit drains} 1985 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 510 0 0 {name=M21 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2.5u L=0.15u nf=1  switch at 1 LSB density, Y1 equals the unit Y} 1985 502 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 4800 420 0 0 {name=M3 W=80 L=0.9 nf=16 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=80u L=0.9u nf=16  native VBN follower at 2 LSB, 0.36 V of Vgs at ss -20 C holds IREF 0.54 V below VDD} 4985 412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 780 0 0 {name=M5 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=16u L=1u nf=8  follower load, 2 LSB at unit density} 4940 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  takes IREF when off} 840 552 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 780 0 0 {name=M4 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8u L=1u nf=4  copy for the PMOS mirror} 6240 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 150 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=4u L=1u nf=1  PMOS mirror diode} 6240 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9050 150 0 0 {name=M7 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8u L=1u nf=2  2 LSB into the cascode bias} 9190 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11850 150 0 0 {name=M8 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8u L=1u nf=2  2 LSB into the switch replica} 11990 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9050 780 0 0 {name=M9 W=3.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=3.6u L=1u nf=1  sets the source drains near 0.24 V} 9190 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11850 450 0 0 {name=M10 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=5u L=0.15u nf=1  switch replica at 2 LSB, diode connected} 12035 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11850 780 0 0 {name=M11 W=1.6 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1.6u L=1.1u nf=1  self-cascode bottom, sets the cascode drains} 11990 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 18850 780 0 0 {name=M12 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8u L=1u nf=4  IREP source} 18990 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 18850 600 0 0 {name=M13 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=16u L=0.5u nf=2  IREP cascode, works down to 0.4 V} 19035 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 780 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  power-down clamp} 5640 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11250 780 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  power-down clamp} 11390 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 16450 780 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  power-down clamp} 16590 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 150 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  turns the PMOS mirror off} 7040 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 150 0 0 {name=MP18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  logic inverter} 390 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MN18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5u L=0.15u nf=1  logic inverter} 435 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 150 0 0 {name=M22 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=4u L=0.15u nf=1  opens the follower in power-down, where the native conducts at zero Vgs} 4940 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 560 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  with the 1 pF pin, VBN loop crossover near 9 MHz} 1285 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9650 760 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  holds VCN against cascode gate kicks} 9685 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10050 760 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  holds VCN against cascode gate kicks} 10085 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10450 760 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  holds VCN against cascode gate kicks} 10485 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10850 760 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  holds VCN against cascode gate kicks} 10885 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 12550 760 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 12585 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 12930 760 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 12965 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 13310 760 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 13345 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 13690 760 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 13725 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 14070 760 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 14105 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 14450 760 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 14485 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 14830 760 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 14865 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 15210 760 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 15245 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 15590 760 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 15625 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 15970 760 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  VSW reservoir for 80 switch gates} 16005 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 4800 270 0 0 {name=M23 W=80 L=0.9 nf=16 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=80u L=0.9u nf=16  cascode under the follower's drain, so VDD ripple reaches VBN divided by its gm ro} 4985 262 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 150 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {W=0.35u L=200u  about 200 kOhm, no DC current, with C16 and C17 a pole near 220 kHz} 4020 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 340 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  filters the cascode gate} 3435 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 340 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  filters the cascode gate} 3735 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 560 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  start-up path from IREF into M1 while VSW is low, so VBN never runs ahead of VCN and VSW} 2535 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 18150 150 0 0 {name=M25 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=1u nf=1  0.25 LSB pull-up on START, 1 LSB while boosted} 18290 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 17150 450 0 0 {name=M26 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2.5u L=0.15u nf=1  half of M10, trips START as VSW reaches its 2 LSB level} 17335 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 17150 780 0 0 {name=M27 W=0.8 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.8u L=1.1u nf=1  half of M11} 17290 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 17150 150 0 0 {name=M28 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42u L=1u nf=1  holds START at VDD until VSW passes about 0.8 V, long against leakage at ff 85 C} 17290 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6660 640 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1u L=0.15u nf=1  boost switch} 6845 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6660 780 0 0 {name=M30 W=24 L=1 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=24u L=1u nf=12  3 LSB more into PB during start-up, so VCN and VSW charge four times faster} 6800 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7400 150 2 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  top plate on PB, so the PMOS mirror gates follow VDD ripple: at 10 MHz their currents into VCN and VSW then stay put} 7435 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8450 150 2 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {W=30u L=30u  second half of the PB to VDD capacitance (3.6 pF in all)} 8485 190 0 0 0.2 0.2 {}
N 270 120 270 0 {lab=VDD}
N 270 150 370 150 {lab=VDD}
N 370 150 370 0 {lab=VDD}
N 270 330 270 900 {lab=VSS}
N 270 300 370 300 {lab=VSS}
N 270 180 270 225 {lab=ENB}
N 270 225 270 270 {lab=ENB}
N 230 150 210 150 {lab=EN}
N 210 150 210 225 {lab=EN}
N 210 225 210 300 {lab=EN}
N 210 300 230 300 {lab=EN}
N 0 225 210 225 {lab=EN}
N 270 225 450 225 {lab=ENB}
N 720 530 720 420 {lab=IREF}
N 720 590 720 900 {lab=VSS}
N 720 560 820 560 {lab=VSS}
N 820 560 820 900 {lab=VSS}
N 680 560 640 560 {lab=ENB}
N 1250 530 1250 420 {lab=IREF}
N 1250 590 1250 900 {lab=VSS}
N 1820 480 1820 420 {lab=IREF}
N 1820 540 1820 575 {lab=Y1}
N 1820 575 1820 610 {lab=Y1}
N 1820 670 1820 710 {lab=X1}
N 1820 710 1820 730 {lab=X1}
N 1820 730 1820 750 {lab=X1}
N 1780 510 1740 510 {lab=VSW}
N 1780 640 1740 640 {lab=VCN}
N 1780 780 1740 780 {lab=VBN}
N 1820 510 1920 510 {lab=VSS}
N 1820 640 1920 640 {lab=VSS}
N 1820 810 1820 900 {lab=VSS}
N 1820 780 1920 780 {lab=VSS}
N 1920 780 1920 900 {lab=VSS}
N 2520 530 2520 420 {lab=IREF}
N 2520 590 2520 710 {lab=X1}
N 2520 710 1820 710 {lab=X1}
N 2480 560 2440 560 {lab=START}
N 2520 560 2620 560 {lab=VSS}
N 4000 120 4000 0 {lab=VDD}
N 3980 150 3920 150 {lab=VSS}
N 4000 180 4000 270 {lab=VFILT}
N 3700 310 3700 270 {lab=VFILT}
N 3700 370 3700 900 {lab=VSS}
N 3400 310 3400 270 {lab=VFILT}
N 3400 370 3400 900 {lab=VSS}
N 3400 270 3700 270 {lab=VFILT}
N 3700 270 4000 270 {lab=VFILT}
N 4820 120 4820 0 {lab=VDD}
N 4820 150 4920 150 {lab=VDD}
N 4920 150 4920 0 {lab=VDD}
N 4780 150 4740 150 {lab=ENB}
N 4820 180 4820 210 {lab=SWITCHED}
N 4820 210 4820 240 {lab=SWITCHED}
N 4000 270 4300 270 {lab=VFILT}
N 4300 270 4780 270 {lab=VFILT}
N 4820 270 4920 270 {lab=VSS}
N 4820 300 4820 345 {lab=FOLLOWER_DRAIN}
N 4820 345 4820 390 {lab=FOLLOWER_DRAIN}
N 4820 420 4920 420 {lab=VSS}
N 0 420 720 420 {lab=IREF}
N 720 420 1250 420 {lab=IREF}
N 1250 420 1820 420 {lab=IREF}
N 1820 420 2520 420 {lab=IREF}
N 2520 420 4780 420 {lab=IREF}
N 4820 450 4820 520 {lab=VBN}
N 4820 520 4820 560 {lab=VBN}
N 4820 560 4820 750 {lab=VBN}
N 4780 780 4740 780 {lab=VBN}
N 4740 780 4740 560 {lab=VBN}
N 4740 560 4820 560 {lab=VBN}
N 4820 810 4820 900 {lab=VSS}
N 4820 780 4920 780 {lab=VSS}
N 4920 780 4920 900 {lab=VSS}
N 5480 780 5440 780 {lab=ENB}
N 5520 810 5520 900 {lab=VSS}
N 5520 780 5620 780 {lab=VSS}
N 5620 780 5620 900 {lab=VSS}
N 4820 520 5200 520 {lab=VBN}
N 5200 520 5520 520 {lab=VBN}
N 5520 520 6020 520 {lab=VBN}
N 6020 520 6020 780 {lab=VBN}
N 6020 780 6080 780 {lab=VBN}
N 5520 750 5520 520 {lab=VBN}
N 6120 120 6120 0 {lab=VDD}
N 6120 150 6220 150 {lab=VDD}
N 6220 150 6220 0 {lab=VDD}
N 6120 180 6120 240 {lab=PB}
N 6120 240 6120 260 {lab=PB}
N 6120 260 6120 750 {lab=PB}
N 6080 150 6040 150 {lab=PB}
N 6040 150 6040 240 {lab=PB}
N 6040 240 6120 240 {lab=PB}
N 6120 810 6120 900 {lab=VSS}
N 6120 780 6220 780 {lab=VSS}
N 6220 780 6220 900 {lab=VSS}
N 6680 610 6680 260 {lab=PB}
N 6680 670 6680 710 {lab=BOOST}
N 6680 710 6680 750 {lab=BOOST}
N 6640 640 6600 640 {lab=START}
N 6640 780 6600 780 {lab=VBN}
N 6680 640 6780 640 {lab=VSS}
N 6680 810 6680 900 {lab=VSS}
N 6680 780 6780 780 {lab=VSS}
N 6780 780 6780 900 {lab=VSS}
N 6920 120 6920 0 {lab=VDD}
N 6920 150 7020 150 {lab=VDD}
N 7020 150 7020 0 {lab=VDD}
N 6880 150 6840 150 {lab=EN}
N 6920 180 6920 260 {lab=PB}
N 7400 120 7400 0 {lab=VDD}
N 7400 180 7400 260 {lab=PB}
N 8450 120 8450 0 {lab=VDD}
N 8450 180 8450 260 {lab=PB}
N 6120 260 6680 260 {lab=PB}
N 6680 260 6920 260 {lab=PB}
N 6920 260 7100 260 {lab=PB}
N 7100 260 7400 260 {lab=PB}
N 7400 260 8450 260 {lab=PB}
N 8450 260 8990 260 {lab=PB}
N 8990 260 8990 150 {lab=PB}
N 8990 150 9030 150 {lab=PB}
N 9070 120 9070 0 {lab=VDD}
N 9070 150 9170 150 {lab=VDD}
N 9170 150 9170 0 {lab=VDD}
N 9070 180 9070 400 {lab=VCN}
N 9070 400 9070 540 {lab=VCN}
N 9070 540 9070 750 {lab=VCN}
N 9030 780 8990 780 {lab=VCN}
N 8990 780 8990 540 {lab=VCN}
N 8990 540 9070 540 {lab=VCN}
N 9070 810 9070 900 {lab=VSS}
N 9070 780 9170 780 {lab=VSS}
N 9170 780 9170 900 {lab=VSS}
N 9650 730 9650 400 {lab=VCN}
N 9650 790 9650 900 {lab=VSS}
N 10050 730 10050 400 {lab=VCN}
N 10050 790 10050 900 {lab=VSS}
N 10450 730 10450 400 {lab=VCN}
N 10450 790 10450 900 {lab=VSS}
N 10850 730 10850 400 {lab=VCN}
N 10850 790 10850 900 {lab=VSS}
N 11230 780 11190 780 {lab=ENB}
N 11270 750 11270 400 {lab=VCN}
N 11270 810 11270 900 {lab=VSS}
N 11270 780 11370 780 {lab=VSS}
N 11370 780 11370 900 {lab=VSS}
N 9070 400 9350 400 {lab=VCN}
N 9350 400 9650 400 {lab=VCN}
N 9650 400 10050 400 {lab=VCN}
N 10050 400 10450 400 {lab=VCN}
N 10450 400 10850 400 {lab=VCN}
N 10850 400 11270 400 {lab=VCN}
N 11870 120 11870 0 {lab=VDD}
N 11870 150 11970 150 {lab=VDD}
N 11970 150 11970 0 {lab=VDD}
N 11830 150 11790 150 {lab=PB}
N 11870 180 11870 320 {lab=VSW}
N 11870 320 11870 380 {lab=VSW}
N 11870 380 11870 420 {lab=VSW}
N 11830 450 11790 450 {lab=VSW}
N 11790 450 11790 780 {lab=VSW}
N 11790 780 11830 780 {lab=VSW}
N 11790 450 11790 380 {lab=VSW}
N 11790 380 11870 380 {lab=VSW}
N 11870 480 11870 615 {lab=YR}
N 11870 615 11870 750 {lab=YR}
N 11870 450 11970 450 {lab=VSS}
N 11870 810 11870 900 {lab=VSS}
N 11870 780 11970 780 {lab=VSS}
N 11970 780 11970 900 {lab=VSS}
N 12550 730 12550 320 {lab=VSW}
N 12550 790 12550 900 {lab=VSS}
N 12930 730 12930 320 {lab=VSW}
N 12930 790 12930 900 {lab=VSS}
N 13310 730 13310 320 {lab=VSW}
N 13310 790 13310 900 {lab=VSS}
N 13690 730 13690 320 {lab=VSW}
N 13690 790 13690 900 {lab=VSS}
N 14070 730 14070 320 {lab=VSW}
N 14070 790 14070 900 {lab=VSS}
N 14450 730 14450 320 {lab=VSW}
N 14450 790 14450 900 {lab=VSS}
N 14830 730 14830 320 {lab=VSW}
N 14830 790 14830 900 {lab=VSS}
N 15210 730 15210 320 {lab=VSW}
N 15210 790 15210 900 {lab=VSS}
N 15590 730 15590 320 {lab=VSW}
N 15590 790 15590 900 {lab=VSS}
N 15970 730 15970 320 {lab=VSW}
N 15970 790 15970 900 {lab=VSS}
N 16430 780 16390 780 {lab=ENB}
N 16470 750 16470 320 {lab=VSW}
N 16470 810 16470 900 {lab=VSS}
N 16470 780 16570 780 {lab=VSS}
N 16570 780 16570 900 {lab=VSS}
N 11870 320 12150 320 {lab=VSW}
N 12150 320 12550 320 {lab=VSW}
N 12550 320 12930 320 {lab=VSW}
N 12930 320 13310 320 {lab=VSW}
N 13310 320 13690 320 {lab=VSW}
N 13690 320 14070 320 {lab=VSW}
N 14070 320 14450 320 {lab=VSW}
N 14450 320 14830 320 {lab=VSW}
N 14830 320 15210 320 {lab=VSW}
N 15210 320 15590 320 {lab=VSW}
N 15590 320 15970 320 {lab=VSW}
N 15970 320 16470 320 {lab=VSW}
N 16470 320 17090 320 {lab=VSW}
N 17130 150 17090 150 {lab=VSW}
N 17090 150 17090 320 {lab=VSW}
N 17090 320 17090 450 {lab=VSW}
N 17090 450 17090 780 {lab=VSW}
N 17090 780 17130 780 {lab=VSW}
N 17090 450 17130 450 {lab=VSW}
N 17170 120 17170 0 {lab=VDD}
N 17170 150 17270 150 {lab=VDD}
N 17270 150 17270 0 {lab=VDD}
N 18170 120 18170 0 {lab=VDD}
N 18170 150 18270 150 {lab=VDD}
N 18270 150 18270 0 {lab=VDD}
N 18130 150 18090 150 {lab=PB}
N 17170 180 17170 260 {lab=START}
N 17170 260 17170 420 {lab=START}
N 18170 180 18170 260 {lab=START}
N 18170 260 17550 260 {lab=START}
N 17550 260 17170 260 {lab=START}
N 17170 480 17170 615 {lab=SENSE}
N 17170 615 17170 750 {lab=SENSE}
N 17170 450 17270 450 {lab=VSS}
N 17170 810 17170 900 {lab=VSS}
N 17170 780 17270 780 {lab=VSS}
N 17270 780 17270 900 {lab=VSS}
N 18830 600 18790 600 {lab=VCN}
N 18830 780 18790 780 {lab=VBN}
N 18870 600 18970 600 {lab=VSS}
N 18870 630 18870 690 {lab=X3}
N 18870 690 18870 750 {lab=X3}
N 18870 810 18870 900 {lab=VSS}
N 18870 780 18970 780 {lab=VSS}
N 18970 780 18970 900 {lab=VSS}
N 18870 570 18870 500 {lab=IREP}
N 18870 500 19650 500 {lab=IREP}
N 0 0 270 0 {lab=VDD}
N 270 0 370 0 {lab=VDD}
N 370 0 4000 0 {lab=VDD}
N 4000 0 4820 0 {lab=VDD}
N 4820 0 4920 0 {lab=VDD}
N 4920 0 6120 0 {lab=VDD}
N 6120 0 6220 0 {lab=VDD}
N 6220 0 6920 0 {lab=VDD}
N 6920 0 7020 0 {lab=VDD}
N 7020 0 7400 0 {lab=VDD}
N 7400 0 8450 0 {lab=VDD}
N 8450 0 9070 0 {lab=VDD}
N 9070 0 9170 0 {lab=VDD}
N 9170 0 11870 0 {lab=VDD}
N 11870 0 11970 0 {lab=VDD}
N 11970 0 17170 0 {lab=VDD}
N 17170 0 17270 0 {lab=VDD}
N 17270 0 18170 0 {lab=VDD}
N 18170 0 18270 0 {lab=VDD}
N 0 900 270 900 {lab=VSS}
N 270 900 720 900 {lab=VSS}
N 720 900 820 900 {lab=VSS}
N 820 900 1250 900 {lab=VSS}
N 1250 900 1820 900 {lab=VSS}
N 1820 900 1920 900 {lab=VSS}
N 1920 900 3400 900 {lab=VSS}
N 3400 900 3700 900 {lab=VSS}
N 3700 900 4820 900 {lab=VSS}
N 4820 900 4920 900 {lab=VSS}
N 4920 900 5520 900 {lab=VSS}
N 5520 900 5620 900 {lab=VSS}
N 5620 900 6120 900 {lab=VSS}
N 6120 900 6220 900 {lab=VSS}
N 6220 900 6680 900 {lab=VSS}
N 6680 900 6780 900 {lab=VSS}
N 6780 900 9070 900 {lab=VSS}
N 9070 900 9170 900 {lab=VSS}
N 9170 900 9650 900 {lab=VSS}
N 9650 900 10050 900 {lab=VSS}
N 10050 900 10450 900 {lab=VSS}
N 10450 900 10850 900 {lab=VSS}
N 10850 900 11270 900 {lab=VSS}
N 11270 900 11370 900 {lab=VSS}
N 11370 900 11870 900 {lab=VSS}
N 11870 900 11970 900 {lab=VSS}
N 11970 900 12550 900 {lab=VSS}
N 12550 900 12930 900 {lab=VSS}
N 12930 900 13310 900 {lab=VSS}
N 13310 900 13690 900 {lab=VSS}
N 13690 900 14070 900 {lab=VSS}
N 14070 900 14450 900 {lab=VSS}
N 14450 900 14830 900 {lab=VSS}
N 14830 900 15210 900 {lab=VSS}
N 15210 900 15590 900 {lab=VSS}
N 15590 900 15970 900 {lab=VSS}
N 15970 900 16470 900 {lab=VSS}
N 16470 900 16570 900 {lab=VSS}
N 16570 900 17170 900 {lab=VSS}
N 17170 900 17270 900 {lab=VSS}
N 17270 900 18870 900 {lab=VSS}
N 18870 900 18970 900 {lab=VSS}
C {lab_pin.sym} 370 300 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 225 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 560 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 1820 575 0 0 {name=l4 sig_type=std_logic lab=Y1}
C {lab_wire.sym} 1820 730 0 0 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1740 510 0 0 {name=l6 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 1740 640 0 0 {name=l7 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1740 780 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1920 510 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 640 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 560 0 0 {name=l11 sig_type=std_logic lab=START}
C {lab_pin.sym} 2620 560 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 150 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4300 270 0 0 {name=l14 sig_type=std_logic lab=VFILT}
C {lab_pin.sym} 4740 150 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 4820 210 0 0 {name=l16 sig_type=std_logic lab=SWITCHED}
C {lab_pin.sym} 4920 270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4820 345 0 0 {name=l18 sig_type=std_logic lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 4920 420 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5440 780 0 0 {name=l20 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 5200 520 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 6680 710 0 1 {name=l22 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 6600 640 0 0 {name=l23 sig_type=std_logic lab=START}
C {lab_pin.sym} 6600 780 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6780 640 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6840 150 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_wire.sym} 7100 260 0 0 {name=l27 sig_type=std_logic lab=PB}
C {lab_pin.sym} 11190 780 0 0 {name=l28 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 9350 400 0 0 {name=l29 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 11790 150 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_wire.sym} 11870 615 0 0 {name=l31 sig_type=std_logic lab=YR}
C {lab_pin.sym} 11970 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 16390 780 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 12150 320 0 0 {name=l34 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 18090 150 0 0 {name=l35 sig_type=std_logic lab=PB}
C {lab_wire.sym} 17550 260 0 0 {name=l36 sig_type=std_logic lab=START}
C {lab_wire.sym} 17170 615 0 0 {name=l37 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 17270 450 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 18790 600 0 0 {name=l39 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 18790 780 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 18970 600 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 18870 690 0 0 {name=l42 sig_type=std_logic lab=X3}
