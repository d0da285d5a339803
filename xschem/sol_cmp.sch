v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 900 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 280 0 1 {name=p3 lab=CALA}
C {iopin.sym} 0 210 0 1 {name=p4 lab=CALB}
C {ipin.sym} 0 440 0 0 {name=p5 lab=CK}
C {ipin.sym} 0 780 0 0 {name=p6 lab=EN}
C {opin.sym} 3410 330 0 0 {name=p7 lab=DEC}
C {sky130_fd_pr/res_high_po.sym} 150 120 0 0 {name=R1 W=2.85 L=15.7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 120 0 0 {name=R2 W=2.85 L=15.7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 430 520 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 230 520 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 430 640 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 430 780 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=M5 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 980 280 0 0 {name=M6 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1380 280 0 0 {name=M7 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1020 420 0 1 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1380 420 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1020 580 0 1 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1380 580 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 730 400 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1670 400 0 1 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 730 540 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1670 540 0 1 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1980 100 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2020 240 0 1 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1980 560 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2220 560 0 1 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2670 100 0 1 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2630 240 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2670 560 0 1 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2430 560 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3090 250 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3090 420 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2900 660 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2900 800 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {LOADS} 120 -100 0 0 0.3 0.3 {}
T {CLOCK NAND} 120 380 0 0 0.3 0.3 {}
T {STRONGARM LATCH} 1080 -100 0 0 0.3 0.3 {}
T {SR LATCH} 2100 -100 0 0 0.3 0.3 {}
T {OUTPUT} 3060 -100 0 0 0.3 0.3 {}
T {DEC is high when more current enters CALA than CALB (CALA sits lower).} 0 -200 0 0 0.3 0.3 {}
T {EN low holds the latch in reset and keeps the last decision.} 0 -170 0 0 0.3 0.3 {}
T {2 kOhm load, 2.85 um wide for
0.5% matching} 165 165 0 0 0.2 0.2 {}
T {matched to R1, placed
interdigitated} 415 160 0 0 0.2 0.2 {}
T {NAND pull-up} 560 515 0 0 0.2 0.2 {}
T {NAND pull-up} 265 600 0 0 0.2 0.2 {}
T {NAND series pair} 560 660 0 0 0.2 0.2 {}
T {NAND series pair} 560 775 0 0 0.2 0.2 {}
T {tail switch, 8u so the
pair sees most of VDD} 1300 85 0 0 0.2 0.2 {}
T {input pair, 4 um2 for about
3 mV offset} 1015 320 0 0 0.2 0.2 {}
T {input pair, matched to M6} 1415 320 0 0 0.2 0.2 {}
T {cross-coupled pull-up} 1070 430 0 0 0.2 0.2 {}
T {cross-coupled pull-up} 1475 445 0 0 0.2 0.2 {}
T {cross-coupled pull-down} 1070 600 0 0 0.2 0.2 {}
T {cross-coupled pull-down} 1415 620 0 0 0.2 0.2 {}
T {reset} 785 430 0 0 0.2 0.2 {}
T {reset} 1700 415 0 0 0.2 0.2 {}
T {reset} 785 570 0 0 0.2 0.2 {}
T {reset} 1700 555 0 0 0.2 0.2 {}
T {NOR series pull-up} 2100 95 0 0 0.2 0.2 {}
T {NOR series pull-up} 2060 255 0 0 0.2 0.2 {}
T {NOR pull-down} 2015 615 0 0 0.2 0.2 {}
T {NOR pull-down} 2210 625 0 0 0.2 0.2 {}
T {NOR series pull-up} 2815 95 0 0 0.2 0.2 {}
T {NOR series
pull-up} 2665 290 0 0 0.2 0.2 {}
T {NOR pull-down} 2815 575 0 0 0.2 0.2 {}
T {NOR pull-down} 2465 620 0 0 0.2 0.2 {}
T {output inverter} 3210 250 0 0 0.2 0.2 {}
T {output inverter} 3210 415 0 0 0.2 0.2 {}
T {dummy load, balances Q
against QB} 2955 700 0 0 0.2 0.2 {}
T {dummy load} 2955 840 0 0 0.2 0.2 {}
N 150 90 150 0 {}
N 130 120 100 120 {}
N 150 150 150 280 {}
N 400 90 400 0 {}
N 380 120 350 120 {}
N 400 150 400 210 {}
N 0 280 150 280 {lab=CALA}
N 150 280 960 280 {lab=CALA}
N 0 210 400 210 {lab=CALB}
N 400 210 1340 210 {lab=CALB}
N 1340 210 1340 280 {}
N 1340 280 1360 280 {}
N 250 490 250 470 {}
N 250 520 270 520 {}
N 270 520 270 490 {}
N 270 490 250 490 {}
N 450 490 450 470 {}
N 450 520 470 520 {}
N 470 520 470 490 {}
N 470 490 450 490 {}
N 250 550 250 580 {}
N 250 580 450 580 {}
N 450 550 450 580 {}
N 450 580 450 610 {}
N 450 580 550 580 {}
N 450 670 450 750 {}
N 450 810 450 900 {}
N 450 640 530 640 {}
N 450 780 470 780 {}
N 470 780 470 810 {}
N 470 810 450 810 {}
N 0 440 390 440 {}
N 390 440 390 520 {}
N 390 520 390 640 {}
N 390 520 410 520 {}
N 390 640 410 640 {}
N 0 780 190 780 {}
N 190 520 190 780 {}
N 190 520 210 520 {}
N 190 780 410 780 {}
N 1200 70 1200 0 {}
N 1200 100 1220 100 {}
N 1220 100 1220 70 {}
N 1220 70 1200 70 {}
N 1160 100 1130 100 {}
N 1200 130 1200 170 {}
N 1000 170 1200 170 {}
N 1200 170 1400 170 {}
N 1000 170 1000 250 {}
N 1400 170 1400 250 {}
N 1000 280 1080 280 {}
N 1400 280 1480 280 {}
N 1000 310 1000 350 {}
N 1000 350 1000 390 {}
N 1400 310 1400 350 {}
N 1400 350 1400 390 {}
N 1000 420 920 420 {}
N 1400 420 1480 420 {}
N 1000 450 1000 470 {}
N 1000 470 1000 485 {}
N 1000 485 1000 550 {}
N 1400 450 1400 470 {}
N 1400 470 1400 515 {}
N 1400 515 1400 550 {}
N 1000 610 1000 900 {}
N 1400 610 1400 900 {}
N 1000 580 980 580 {}
N 980 580 980 610 {}
N 980 610 1000 610 {}
N 1400 580 1420 580 {}
N 1420 580 1420 610 {}
N 1420 610 1400 610 {}
N 1060 420 1060 515 {}
N 1060 515 1060 580 {}
N 1040 420 1060 420 {}
N 1040 580 1060 580 {}
N 1340 420 1340 485 {}
N 1340 485 1340 580 {}
N 1340 580 1340 650 {}
N 1360 420 1340 420 {}
N 1360 580 1340 580 {}
N 1000 485 1340 485 {}
N 1400 515 1060 515 {}
N 750 370 750 350 {}
N 750 350 1000 350 {}
N 750 510 750 470 {}
N 750 470 1000 470 {}
N 750 430 750 450 {}
N 750 400 770 400 {}
N 770 400 770 430 {}
N 770 430 750 430 {}
N 710 400 680 400 {}
N 750 570 750 590 {}
N 750 540 770 540 {}
N 770 540 770 570 {}
N 770 570 750 570 {}
N 710 540 680 540 {}
N 1650 370 1650 350 {}
N 1400 350 1650 350 {}
N 1650 510 1650 470 {}
N 1400 470 1650 470 {}
N 1650 430 1650 450 {}
N 1650 400 1630 400 {}
N 1630 400 1630 430 {}
N 1630 430 1650 430 {}
N 1690 400 1720 400 {}
N 1650 570 1650 590 {}
N 1650 540 1630 540 {}
N 1630 540 1630 570 {}
N 1630 570 1650 570 {}
N 1690 540 1720 540 {}
N 2000 70 2000 0 {}
N 2000 100 2020 100 {}
N 2020 100 2020 70 {}
N 2020 70 2000 70 {}
N 2000 130 2000 210 {}
N 2000 240 1920 240 {}
N 2000 270 2000 400 {}
N 2000 400 2000 530 {}
N 2000 400 2200 400 {}
N 2200 400 2200 530 {}
N 2200 400 2380 400 {}
N 2000 590 2000 610 {}
N 2200 590 2200 610 {}
N 2000 560 2020 560 {}
N 2020 560 2020 590 {}
N 2020 590 2000 590 {}
N 2200 560 2180 560 {}
N 2180 560 2180 590 {}
N 2180 590 2200 590 {}
N 1650 470 1820 470 {lab=OB}
N 1820 100 1820 470 {}
N 1820 470 1820 560 {}
N 1960 100 1820 100 {}
N 1960 560 1820 560 {}
N 2280 240 2280 330 {}
N 2280 330 2280 560 {}
N 2040 240 2280 240 {}
N 2240 560 2280 560 {}
N 2650 70 2650 0 {}
N 2650 100 2630 100 {}
N 2630 100 2630 70 {}
N 2630 70 2650 70 {}
N 2650 130 2650 210 {}
N 2650 240 2730 240 {}
N 2650 270 2650 330 {}
N 2650 330 2650 500 {}
N 2650 500 2650 530 {}
N 2450 530 2450 500 {}
N 2450 500 2650 500 {}
N 2650 590 2650 610 {}
N 2450 590 2450 610 {}
N 2650 560 2630 560 {}
N 2630 560 2630 590 {}
N 2630 590 2650 590 {}
N 2450 560 2470 560 {}
N 2470 560 2470 590 {}
N 2470 590 2450 590 {}
N 2380 240 2380 400 {}
N 2380 400 2380 560 {}
N 2380 560 2380 750 {}
N 2380 240 2610 240 {}
N 2380 560 2410 560 {}
N 2280 330 2650 330 {}
N 2650 330 3050 330 {}
N 2800 100 2800 560 {}
N 2800 560 2800 650 {}
N 2690 100 2800 100 {}
N 2690 560 2800 560 {}
N 1340 650 2800 650 {lab=OA}
N 3110 220 3110 0 {}
N 3110 250 3130 250 {}
N 3130 250 3130 220 {}
N 3130 220 3110 220 {}
N 3110 280 3110 330 {}
N 3110 330 3110 390 {}
N 3110 330 3410 330 {}
N 3110 450 3110 900 {}
N 3110 420 3130 420 {}
N 3130 420 3130 450 {}
N 3130 450 3110 450 {}
N 3050 250 3050 330 {}
N 3050 330 3050 420 {}
N 3050 250 3070 250 {}
N 3050 420 3070 420 {}
N 2920 630 2920 610 {}
N 2920 660 2940 660 {}
N 2940 660 2940 630 {}
N 2940 630 2920 630 {}
N 2920 690 2920 770 {}
N 2920 830 2920 900 {}
N 2920 800 2940 800 {}
N 2940 800 2940 830 {}
N 2940 830 2920 830 {}
N 2860 660 2860 750 {}
N 2860 750 2860 800 {}
N 2860 660 2880 660 {}
N 2860 800 2880 800 {}
N 2380 750 2860 750 {}
N 0 0 150 0 {lab=VDD}
N 150 0 400 0 {lab=VDD}
N 400 0 1200 0 {lab=VDD}
N 1200 0 2000 0 {lab=VDD}
N 2000 0 2650 0 {lab=VDD}
N 2650 0 3110 0 {lab=VDD}
N 0 900 450 900 {lab=VSS}
N 450 900 1000 900 {lab=VSS}
N 1000 900 1400 900 {lab=VSS}
N 1400 900 2920 900 {lab=VSS}
N 2920 900 3110 900 {lab=VSS}
C {lab_pin.sym} 100 120 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 470 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 470 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 580 0 1 {name=l5 sig_type=std_logic lab=CKN}
C {lab_wire.sym} 450 710 0 0 {name=l6 sig_type=std_logic lab=NANDX}
C {lab_pin.sym} 530 640 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 100 0 0 {name=l8 sig_type=std_logic lab=CKN}
C {lab_wire.sym} 1100 170 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1080 280 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 280 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 420 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 420 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1250 485 0 0 {name=l14 sig_type=std_logic lab=OA}
C {lab_wire.sym} 1150 515 0 0 {name=l15 sig_type=std_logic lab=OB}
C {lab_wire.sym} 870 350 0 0 {name=l16 sig_type=std_logic lab=PA}
C {lab_pin.sym} 750 450 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 400 0 0 {name=l18 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 750 590 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 540 0 0 {name=l20 sig_type=std_logic lab=CKN}
C {lab_wire.sym} 1530 350 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1650 450 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 400 0 1 {name=l23 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1650 590 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 540 0 1 {name=l25 sig_type=std_logic lab=CKN}
C {lab_wire.sym} 2000 170 0 0 {name=l26 sig_type=std_logic lab=QX}
C {lab_pin.sym} 1920 240 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2100 400 0 0 {name=l28 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2000 610 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 610 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2650 170 0 0 {name=l31 sig_type=std_logic lab=QBX}
C {lab_pin.sym} 2730 240 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2650 610 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2450 610 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2520 330 0 0 {name=l35 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2920 610 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2920 730 0 0 {name=l37 sig_type=std_logic lab=QD}
