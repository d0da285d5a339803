v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 1000 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 280 0 1 {name=p3 lab=CALA}
C {iopin.sym} 0 210 0 1 {name=p4 lab=CALB}
C {ipin.sym} 0 440 0 0 {name=p5 lab=CK}
C {ipin.sym} 0 780 0 0 {name=p6 lab=EN}
C {opin.sym} 3000 440 0 0 {name=p7 lab=DEC}
C {sky130_fd_pr/res_high_po.sym} 150 80 0 0 {name=R1A W=2.85 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 170 0 0 {name=R1B W=2.85 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 80 0 0 {name=R2A W=2.85 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 170 0 0 {name=R2B W=2.85 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 230 520 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 430 520 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 430 640 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 430 780 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 630 520 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 630 640 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 880 560 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 540 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 680 0 0 {name=M6 W=32 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=M5 W=2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 680 0 1 {name=M7 W=32 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1520 540 0 1 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1520 400 0 1 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1720 400 0 1 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1720 560 0 1 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1930 300 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1930 420 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1930 640 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1930 760 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2130 200 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2170 320 0 1 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2130 560 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2270 560 0 1 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2570 200 0 1 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2530 320 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2570 560 0 1 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2430 560 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2830 320 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2830 560 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2830 760 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2830 880 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {DEC is high when more current enters CALA than CALB (CALA sits lower).} 0 -200 0 0 0.3 0.3 {}
T {EN low holds the latch in reset, keeps the last decision and stops every current.} 0 -170 0 0 0.3 0.3 {}
T {LOADS} 120 -100 0 0 0.3 0.3 {}
T {2 kOhm load in two segments
2.85 um wide for 0.5% matching} 165 60 0 0 0.2 0.2 {}
T {matched to R1A and R1B,
placed interdigitated} 415 60 0 0 0.2 0.2 {}
T {CLOCK NAND AND DRIVER} 120 380 0 0 0.3 0.3 {}
T {NAND pull-up} 90 470 0 0 0.2 0.2 {}
T {NAND pull-up} 480 470 0 0 0.2 0.2 {}
T {NAND series pair} 480 665 0 0 0.2 0.2 {}
T {NAND series pair} 480 805 0 0 0.2 0.2 {}
T {drives the tail and
four resets} 680 470 0 0 0.2 0.2 {}
T {STRONGARM LATCH} 1080 -100 0 0 0.3 0.3 {}
T {reset} 790 330 0 0 0.2 0.2 {}
T {reset, clears the
last decision} 760 630 0 0 0.2 0.2 {}
T {cross-coupled pull-up} 1130 340 0 0 0.2 0.2 {}
T {cross-coupled pull-down} 1130 560 0 0 0.2 0.2 {}
T {input pair, lvt so that 0.57 V at CALA turns it on at
every corner; wide so that it stays near weak inversion
at 1.04 V, where a femtofarad of latch imbalance
would otherwise cost millivolts} 1130 690 0 0 0.2 0.2 {}
T {tail switch, 2/0.5 limits the
pair's current at high CALA} 1330 810 0 0 0.2 0.2 {}
T {input pair, matched to M6} 1330 620 0 0 0.2 0.2 {}
T {cross-coupled pull-down} 1560 580 0 0 0.2 0.2 {}
T {cross-coupled pull-up} 1560 340 0 0 0.2 0.2 {}
T {reset} 1740 330 0 0 0.2 0.2 {}
T {reset} 1740 630 0 0 0.2 0.2 {}
T {LATCH BUFFERS} 1840 -100 0 0 0.3 0.3 {}
T {equal loads on OA and OB
whatever the SR state} 1780 200 0 0 0.2 0.2 {}
T {SR LATCH} 2200 -100 0 0 0.3 0.3 {}
T {NOR series pull-up} 2180 150 0 0 0.2 0.2 {}
T {NOR pull-down} 2090 610 0 0 0.2 0.2 {}
T {NOR series pull-up} 2380 150 0 0 0.2 0.2 {}
T {NOR pull-down} 2480 610 0 0 0.2 0.2 {}
T {OUTPUT} 2800 -100 0 0 0.3 0.3 {}
T {output inverter} 2880 270 0 0 0.2 0.2 {}
T {dummy load, balances Q
against QB} 2880 700 0 0 0.2 0.2 {}
N 130 80 110 80 {}
N 130 170 110 170 {}
N 380 80 360 80 {}
N 380 170 360 170 {}
N 0 0 150 0 {lab=VDD}
N 150 0 400 0 {lab=VDD}
N 150 50 150 0 {}
N 400 50 400 0 {}
N 150 110 150 140 {}
N 400 110 400 140 {}
N 150 200 150 280 {}
N 400 200 400 210 {}
N 0 280 150 280 {lab=CALA}
N 150 280 1000 280 {lab=CALA}
N 1000 280 1000 680 {lab=CALA}
N 0 210 400 210 {lab=CALB}
N 400 210 1600 210 {lab=CALB}
N 1600 210 1600 680 {lab=CALB}
N 250 520 270 520 {}
N 450 520 470 520 {}
N 450 640 470 640 {}
N 450 780 470 780 {}
N 650 520 670 520 {}
N 650 640 670 640 {}
N 250 550 250 580 {}
N 250 580 450 580 {}
N 450 550 450 610 {}
N 450 670 450 750 {}
N 450 810 450 1000 {}
N 0 1000 450 1000 {lab=VSS}
N 0 440 390 440 {}
N 390 440 390 520 {}
N 390 520 410 520 {}
N 390 520 390 640 {}
N 390 640 410 640 {}
N 0 780 190 780 {}
N 190 780 190 520 {}
N 190 520 210 520 {}
N 190 780 410 780 {}
N 450 580 590 580 {}
N 590 520 590 640 {}
N 590 520 610 520 {}
N 590 640 610 640 {}
N 650 550 650 610 {}
N 650 580 720 580 {}
N 900 400 920 400 {}
N 900 560 920 560 {}
N 1100 400 1120 400 {}
N 1100 540 1120 540 {}
N 1100 680 1120 680 {}
N 1300 800 1320 800 {}
N 1500 680 1480 680 {}
N 1500 540 1480 540 {}
N 1500 400 1480 400 {}
N 1700 400 1680 400 {}
N 1700 560 1680 560 {}
N 840 400 860 400 {}
N 840 560 860 560 {}
N 1740 400 1760 400 {}
N 1740 560 1760 560 {}
N 1240 800 1260 800 {}
N 1300 830 1300 1000 {}
N 450 1000 1300 1000 {lab=VSS}
N 1100 710 1100 740 {}
N 1100 740 1500 740 {}
N 1500 740 1500 710 {}
N 1300 740 1300 770 {}
N 1000 680 1060 680 {}
N 1600 680 1540 680 {}
N 1100 570 1100 650 {}
N 1500 570 1500 650 {}
N 1100 430 1100 510 {}
N 1500 430 1500 510 {}
N 1040 400 1040 540 {}
N 1040 400 1060 400 {}
N 1040 540 1060 540 {}
N 1560 400 1560 540 {}
N 1540 400 1560 400 {}
N 1540 540 1560 540 {}
N 1500 490 1040 490 {}
N 1100 460 1560 460 {}
N 900 430 900 450 {}
N 900 450 1100 450 {}
N 900 590 900 610 {}
N 900 610 1100 610 {}
N 1700 430 1700 450 {}
N 1700 450 1500 450 {}
N 1700 590 1700 610 {}
N 1700 610 1500 610 {}
N 1950 300 1970 300 {}
N 1950 420 1970 420 {}
N 1950 640 1970 640 {}
N 1950 760 1970 760 {}
N 1950 330 1950 390 {}
N 1890 300 1890 420 {}
N 1890 300 1910 300 {}
N 1890 420 1910 420 {}
N 1850 360 1890 360 {}
N 1950 670 1950 730 {}
N 1890 640 1890 760 {}
N 1890 640 1910 640 {}
N 1890 760 1910 760 {}
N 1850 700 1890 700 {}
N 1950 360 2050 360 {}
N 1950 700 2650 700 {}
N 2150 200 2170 200 {}
N 2150 320 2130 320 {}
N 2150 560 2170 560 {}
N 2250 560 2230 560 {}
N 2550 200 2530 200 {}
N 2550 320 2570 320 {}
N 2550 560 2530 560 {}
N 2450 560 2470 560 {}
N 2150 230 2150 290 {}
N 2550 230 2550 290 {}
N 2050 200 2050 560 {}
N 2050 200 2110 200 {}
N 2050 560 2110 560 {}
N 2650 200 2650 700 {}
N 2590 200 2650 200 {}
N 2590 560 2650 560 {}
N 2150 350 2150 530 {}
N 2150 440 2250 440 {}
N 2250 440 2250 530 {}
N 2550 350 2550 530 {}
N 2550 440 2450 440 {}
N 2450 440 2450 530 {}
N 2250 480 2350 480 {}
N 2350 320 2350 820 {}
N 2350 320 2510 320 {}
N 2350 560 2410 560 {}
N 2450 500 2320 500 {}
N 2320 320 2320 560 {}
N 2320 320 2190 320 {}
N 2320 560 2290 560 {}
N 2850 320 2870 320 {}
N 2850 560 2870 560 {}
N 2850 760 2870 760 {}
N 2850 880 2870 880 {}
N 2550 470 2790 470 {}
N 2790 320 2790 560 {}
N 2790 320 2810 320 {}
N 2790 560 2810 560 {}
N 2850 350 2850 530 {}
N 2850 440 3000 440 {}
N 2350 820 2790 820 {}
N 2790 760 2790 880 {}
N 2790 760 2810 760 {}
N 2790 880 2810 880 {}
N 2850 790 2850 850 {}
C {lab_pin.sym} 110 80 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 170 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 80 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 170 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 150 125 0 0 {name=l5 sig_type=std_logic lab=RA}
C {lab_wire.sym} 400 125 0 0 {name=l6 sig_type=std_logic lab=RB}
C {lab_pin.sym} 270 520 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 520 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 640 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 780 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 520 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 670 640 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 490 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 490 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 490 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 450 710 0 0 {name=l16 sig_type=std_logic lab=NANDX}
C {lab_wire.sym} 520 580 0 0 {name=l17 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 720 580 0 1 {name=l18 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 650 670 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 560 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 400 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 540 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 680 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 680 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 540 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 400 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 560 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 530 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 370 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 530 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 400 0 0 {name=l37 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 840 560 0 0 {name=l38 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1760 400 0 1 {name=l39 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1760 560 0 1 {name=l40 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1240 800 0 0 {name=l41 sig_type=std_logic lab=CKP}
C {lab_wire.sym} 1200 740 0 0 {name=l42 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 1100 630 0 0 {name=l43 sig_type=std_logic lab=PA}
C {lab_wire.sym} 1500 630 0 0 {name=l44 sig_type=std_logic lab=PB}
C {lab_wire.sym} 1250 460 0 0 {name=l45 sig_type=std_logic lab=OA}
C {lab_wire.sym} 1250 490 0 0 {name=l46 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1970 300 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1970 420 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1970 640 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1970 760 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1950 270 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1950 610 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1950 450 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1950 790 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1850 360 0 0 {name=l55 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1850 700 0 0 {name=l56 sig_type=std_logic lab=OB}
C {lab_wire.sym} 2000 360 0 0 {name=l57 sig_type=std_logic lab=IA}
C {lab_wire.sym} 2100 700 0 0 {name=l58 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2170 200 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2130 320 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 560 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2230 560 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2530 200 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2570 320 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2530 560 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2470 560 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2150 170 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2550 170 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2150 590 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2250 590 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2550 590 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2450 590 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2150 260 0 0 {name=l73 sig_type=std_logic lab=QX}
C {lab_wire.sym} 2550 260 0 0 {name=l74 sig_type=std_logic lab=QBX}
C {lab_wire.sym} 2200 440 0 0 {name=l75 sig_type=std_logic lab=Q}
C {lab_wire.sym} 2500 440 0 0 {name=l76 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2870 320 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 560 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 760 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 880 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2850 290 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2850 730 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2850 590 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2850 910 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2850 820 0 0 {name=l85 sig_type=std_logic lab=QD}
