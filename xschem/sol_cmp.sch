v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 760 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 425 0 1 {name=p3 lab=CALA}
C {iopin.sym} 0 395 0 1 {name=p4 lab=CALB}
C {ipin.sym} 0 235 0 0 {name=p5 lab=CK}
C {ipin.sym} 0 480 0 0 {name=p6 lab=EN}
C {opin.sym} 7600 235 0 0 {name=p7 lab=DEC}
C {sky130_fd_pr/res_high_po.sym} 1700 140 0 0 {name=R1 W=2.85 L=15.7 model=res_high_po spiceprefix=X mult=1}
T {2 kOhm load, 2.85 um wide for 0.5% matching} 1735 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 140 0 0 {name=R2 W=2.85 L=15.7 model=res_high_po spiceprefix=X mult=1}
T {matched to R1, placed interdigitated} 1335 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-up} 440 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-up} 940 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 330 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND series pair} 485 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND series pair} 440 472 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 140 0 0 {name=M5 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail switch, 8u so the pair sees most of VDD} 3320 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 300 0 0 {name=M6 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, 4 um2 for about 3 mV offset} 2960 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3620 300 0 1 {name=M7 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, matched to M6} 3760 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 450 0 1 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pull-up} 2900 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 450 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pull-up} 3357 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 620 0 1 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pull-down} 2900 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 620 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled pull-down} 3343 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 450 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset} 2370 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 450 0 1 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset} 3996 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 620 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset} 2620 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3950 620 0 1 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset} 3746 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 120 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR series pull-up} 5240 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 240 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR series pull-up} 5285 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 400 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR pull-down} 5240 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 400 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR pull-down} 5740 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 120 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR series pull-up} 6240 112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 240 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR series pull-up} 6285 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 400 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR pull-down} 6240 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 400 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR pull-down} 6740 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 140 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 7240 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 330 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 7240 322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 140 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy load, balances Q against QB} 4640 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 330 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy load} 4640 322 0 0 0.2 0.2 {}
T {DEC is high when more current enters CALA than CALB (CALA sits lower).} 0 -190 0 0 0.3 0.3 {}
T {EN low holds the latch in reset and keeps the last decision.} 0 -150 0 0 0.3 0.3 {}
N 320 110 320 0 {lab=VDD}
N 320 140 420 140 {lab=VDD}
N 420 140 420 0 {lab=VDD}
N 820 110 820 0 {lab=VDD}
N 820 140 920 140 {lab=VDD}
N 920 140 920 0 {lab=VDD}
N 320 170 320 235 {lab=CKN}
N 320 235 320 300 {lab=CKN}
N 820 170 820 235 {lab=CKN}
N 820 235 320 235 {lab=CKN}
N 320 360 320 410 {lab=NANDX}
N 320 410 320 450 {lab=NANDX}
N 320 330 420 330 {lab=VSS}
N 320 510 320 760 {lab=VSS}
N 320 480 420 480 {lab=VSS}
N 420 480 420 760 {lab=VSS}
N 280 140 260 140 {lab=CK}
N 260 140 260 235 {lab=CK}
N 260 235 260 330 {lab=CK}
N 260 330 280 330 {lab=CK}
N 0 235 260 235 {lab=CK}
N 0 480 280 480 {lab=EN}
N 780 140 740 140 {lab=EN}
N 820 235 1000 235 {lab=CKN}
N 1700 110 1700 0 {lab=VDD}
N 1680 140 1620 140 {lab=VSS}
N 1300 110 1300 0 {lab=VDD}
N 1280 140 1220 140 {lab=VSS}
N 0 395 1300 395 {lab=CALB}
N 1300 395 1300 170 {lab=CALB}
N 0 425 1700 425 {lab=CALA}
N 1700 425 1700 300 {lab=CALA}
N 1700 300 1700 170 {lab=CALA}
N 3200 110 3200 0 {lab=VDD}
N 3200 140 3300 140 {lab=VDD}
N 3300 140 3300 0 {lab=VDD}
N 3160 140 3120 140 {lab=CKN}
N 3200 170 3200 210 {lab=TAIL}
N 2800 270 2800 210 {lab=TAIL}
N 2800 210 3000 210 {lab=TAIL}
N 3000 210 3200 210 {lab=TAIL}
N 3200 210 3600 210 {lab=TAIL}
N 3600 210 3600 270 {lab=TAIL}
N 1700 300 2760 300 {lab=CALA}
N 3640 300 3680 300 {lab=CALB}
N 2800 300 2900 300 {lab=VDD}
N 3600 300 3500 300 {lab=VDD}
N 2800 450 2700 450 {lab=VDD}
N 3600 450 3700 450 {lab=VDD}
N 2800 330 2800 375 {lab=PA}
N 2800 375 2800 400 {lab=PA}
N 2800 400 2800 420 {lab=PA}
N 2800 480 2800 510 {lab=OA}
N 2800 510 2800 535 {lab=OA}
N 2800 535 2800 560 {lab=OA}
N 2800 560 2800 575 {lab=OA}
N 2800 575 2800 590 {lab=OA}
N 2840 450 2880 450 {lab=OB}
N 2880 450 2880 560 {lab=OB}
N 2880 560 2880 620 {lab=OB}
N 2880 620 2840 620 {lab=OB}
N 2800 650 2800 760 {lab=VSS}
N 2800 620 2700 620 {lab=VSS}
N 2700 620 2700 760 {lab=VSS}
N 3600 330 3600 375 {lab=PB}
N 3600 375 3600 400 {lab=PB}
N 3600 400 3600 420 {lab=PB}
N 3600 480 3600 510 {lab=OB}
N 3600 510 3600 535 {lab=OB}
N 3600 535 3600 560 {lab=OB}
N 3600 560 3600 575 {lab=OB}
N 3600 575 3600 590 {lab=OB}
N 3560 450 3520 450 {lab=OA}
N 3520 450 3520 510 {lab=OA}
N 3520 510 3520 620 {lab=OA}
N 3520 620 3560 620 {lab=OA}
N 3600 650 3600 760 {lab=VSS}
N 3600 620 3700 620 {lab=VSS}
N 3700 620 3700 760 {lab=VSS}
N 2800 510 3520 510 {lab=OA}
N 3600 560 2880 560 {lab=OB}
N 2220 420 2220 375 {lab=PA}
N 2220 375 2800 375 {lab=PA}
N 2180 450 2140 450 {lab=CKN}
N 2220 450 2320 450 {lab=VSS}
N 2220 480 2220 760 {lab=VSS}
N 2470 590 2470 535 {lab=OA}
N 2470 535 2800 535 {lab=OA}
N 2430 620 2390 620 {lab=CKN}
N 2470 620 2570 620 {lab=VSS}
N 2470 650 2470 760 {lab=VSS}
N 4180 420 4180 375 {lab=PB}
N 4180 375 3600 375 {lab=PB}
N 4220 450 4260 450 {lab=CKN}
N 4180 450 4080 450 {lab=VSS}
N 4180 480 4180 760 {lab=VSS}
N 3930 590 3930 535 {lab=OB}
N 3930 535 3600 535 {lab=OB}
N 3970 620 4010 620 {lab=CKN}
N 3930 620 3830 620 {lab=VSS}
N 3930 650 3930 760 {lab=VSS}
N 4520 110 4520 0 {lab=VDD}
N 4520 140 4620 140 {lab=VDD}
N 4620 140 4620 0 {lab=VDD}
N 4520 360 4520 760 {lab=VSS}
N 4520 330 4620 330 {lab=VSS}
N 4620 330 4620 760 {lab=VSS}
N 4520 170 4520 235 {lab=QD}
N 4520 235 4520 300 {lab=QD}
N 4480 140 4460 140 {lab=Q}
N 4460 140 4460 235 {lab=Q}
N 4460 235 4460 330 {lab=Q}
N 4460 330 4480 330 {lab=Q}
N 4460 235 4420 235 {lab=Q}
N 5120 90 5120 0 {lab=VDD}
N 5120 120 5220 120 {lab=VDD}
N 5220 120 5220 0 {lab=VDD}
N 5120 150 5120 180 {lab=QX}
N 5120 180 5120 210 {lab=QX}
N 5120 240 5220 240 {lab=VDD}
N 5120 270 5120 320 {lab=Q}
N 5120 320 5120 370 {lab=Q}
N 5120 320 5370 320 {lab=Q}
N 5370 320 5620 320 {lab=Q}
N 5620 320 5620 370 {lab=Q}
N 5120 430 5120 760 {lab=VSS}
N 5120 400 5220 400 {lab=VSS}
N 5220 400 5220 760 {lab=VSS}
N 5620 430 5620 760 {lab=VSS}
N 5620 400 5720 400 {lab=VSS}
N 5720 400 5720 760 {lab=VSS}
N 5080 120 5040 120 {lab=OB}
N 5080 400 5040 400 {lab=OB}
N 5580 400 5540 400 {lab=QB}
N 5080 240 5040 240 {lab=QB}
N 6120 90 6120 0 {lab=VDD}
N 6120 120 6220 120 {lab=VDD}
N 6220 120 6220 0 {lab=VDD}
N 6120 150 6120 180 {lab=QBX}
N 6120 180 6120 210 {lab=QBX}
N 6120 240 6220 240 {lab=VDD}
N 6120 270 6120 320 {lab=QB}
N 6120 320 6120 370 {lab=QB}
N 6120 320 6370 320 {lab=QB}
N 6370 320 6620 320 {lab=QB}
N 6620 320 6620 370 {lab=QB}
N 6120 430 6120 760 {lab=VSS}
N 6120 400 6220 400 {lab=VSS}
N 6220 400 6220 760 {lab=VSS}
N 6620 430 6620 760 {lab=VSS}
N 6620 400 6720 400 {lab=VSS}
N 6720 400 6720 760 {lab=VSS}
N 6080 120 6040 120 {lab=OA}
N 6080 400 6040 400 {lab=OA}
N 6580 400 6540 400 {lab=Q}
N 5620 320 6040 320 {lab=Q}
N 6040 320 6040 240 {lab=Q}
N 6040 240 6080 240 {lab=Q}
N 7120 110 7120 0 {lab=VDD}
N 7120 140 7220 140 {lab=VDD}
N 7220 140 7220 0 {lab=VDD}
N 7120 360 7120 760 {lab=VSS}
N 7120 330 7220 330 {lab=VSS}
N 7220 330 7220 760 {lab=VSS}
N 7080 140 7060 140 {lab=QB}
N 7060 140 7060 235 {lab=QB}
N 7060 235 7060 320 {lab=QB}
N 7060 320 7060 330 {lab=QB}
N 7060 330 7080 330 {lab=QB}
N 6620 320 7060 320 {lab=QB}
N 7120 170 7120 235 {lab=DEC}
N 7120 235 7120 300 {lab=DEC}
N 7120 235 7600 235 {lab=DEC}
N 0 0 320 0 {lab=VDD}
N 320 0 420 0 {lab=VDD}
N 420 0 820 0 {lab=VDD}
N 820 0 920 0 {lab=VDD}
N 920 0 1300 0 {lab=VDD}
N 1300 0 1700 0 {lab=VDD}
N 1700 0 3200 0 {lab=VDD}
N 3200 0 3300 0 {lab=VDD}
N 3300 0 4520 0 {lab=VDD}
N 4520 0 4620 0 {lab=VDD}
N 4620 0 5120 0 {lab=VDD}
N 5120 0 5220 0 {lab=VDD}
N 5220 0 6120 0 {lab=VDD}
N 6120 0 6220 0 {lab=VDD}
N 6220 0 7120 0 {lab=VDD}
N 7120 0 7220 0 {lab=VDD}
N 0 760 320 760 {lab=VSS}
N 320 760 420 760 {lab=VSS}
N 420 760 2220 760 {lab=VSS}
N 2220 760 2470 760 {lab=VSS}
N 2470 760 2700 760 {lab=VSS}
N 2700 760 2800 760 {lab=VSS}
N 2800 760 3600 760 {lab=VSS}
N 3600 760 3700 760 {lab=VSS}
N 3700 760 3930 760 {lab=VSS}
N 3930 760 4180 760 {lab=VSS}
N 4180 760 4520 760 {lab=VSS}
N 4520 760 4620 760 {lab=VSS}
N 4620 760 5120 760 {lab=VSS}
N 5120 760 5220 760 {lab=VSS}
N 5220 760 5620 760 {lab=VSS}
N 5620 760 5720 760 {lab=VSS}
N 5720 760 6120 760 {lab=VSS}
N 6120 760 6220 760 {lab=VSS}
N 6220 760 6620 760 {lab=VSS}
N 6620 760 6720 760 {lab=VSS}
N 6720 760 7120 760 {lab=VSS}
N 7120 760 7220 760 {lab=VSS}
C {lab_wire.sym} 320 410 0 1 {name=l1 sig_type=std_logic lab=NANDX}
C {lab_pin.sym} 420 330 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 140 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1000 235 0 1 {name=l4 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1620 140 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 140 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 140 0 0 {name=l7 sig_type=std_logic lab=CKN}
C {lab_wire.sym} 3000 210 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3680 300 0 1 {name=l9 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 2900 300 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3500 300 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 450 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3700 450 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2800 400 0 1 {name=l14 sig_type=std_logic lab=PA}
C {lab_wire.sym} 3600 400 0 0 {name=l15 sig_type=std_logic lab=PB}
C {lab_wire.sym} 2800 575 0 0 {name=l16 sig_type=std_logic lab=OA}
C {lab_wire.sym} 3600 575 0 1 {name=l17 sig_type=std_logic lab=OB}
C {lab_pin.sym} 2140 450 0 0 {name=l18 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 2320 450 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2390 620 0 0 {name=l20 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 2570 620 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 450 0 1 {name=l22 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 4080 450 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4010 620 0 1 {name=l24 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 3830 620 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4520 235 0 1 {name=l26 sig_type=std_logic lab=QD}
C {lab_pin.sym} 4420 235 0 0 {name=l27 sig_type=std_logic lab=Q}
C {lab_wire.sym} 5120 180 0 1 {name=l28 sig_type=std_logic lab=QX}
C {lab_pin.sym} 5220 240 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 5370 320 0 0 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 5040 120 0 0 {name=l31 sig_type=std_logic lab=OB}
C {lab_pin.sym} 5040 400 0 0 {name=l32 sig_type=std_logic lab=OB}
C {lab_pin.sym} 5540 400 0 0 {name=l33 sig_type=std_logic lab=QB}
C {lab_pin.sym} 5040 240 0 0 {name=l34 sig_type=std_logic lab=QB}
C {lab_wire.sym} 6120 180 0 1 {name=l35 sig_type=std_logic lab=QBX}
C {lab_pin.sym} 6220 240 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 6370 320 0 0 {name=l37 sig_type=std_logic lab=QB}
C {lab_pin.sym} 6040 120 0 0 {name=l38 sig_type=std_logic lab=OA}
C {lab_pin.sym} 6040 400 0 0 {name=l39 sig_type=std_logic lab=OA}
C {lab_pin.sym} 6540 400 0 0 {name=l40 sig_type=std_logic lab=Q}
