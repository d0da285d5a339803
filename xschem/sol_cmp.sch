v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=CALA}
C {iopin.sym} -200 90 0 0 {name=p4 lab=CALB}
C {ipin.sym} -200 120 0 0 {name=p5 lab=CK}
C {ipin.sym} -200 150 0 0 {name=p6 lab=EN}
C {opin.sym} -200 180 0 0 {name=p7 lab=DEC}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=2.85 L=15.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=CALA}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
T {2 kOhm load, 2.85 um wide for 0.5% matching} 235 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=R2 W=2.85 L=15.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -30 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 460 30 0 0 {name=l5 lab=CALB}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
T {matched to R1, placed interdigitated} 495 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 1 {name=l7 lab=CKN}
C {lab_pin.sym} 700 0 0 0 {name=l8 lab=CK}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l10 lab=VDD}
T {NAND pull-up} 755 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 30 0 1 {name=l11 lab=CKN}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1000 0 0 1 {name=l14 lab=VDD}
T {NAND pull-up} 1015 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 -30 0 1 {name=l15 lab=CKN}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=CK}
C {lab_pin.sym} 1260 30 0 1 {name=l17 lab=NANDX}
C {lab_pin.sym} 1260 0 0 1 {name=l18 lab=VSS}
T {NAND series pair} 1275 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=NANDX}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=VSS}
T {NAND series pair} 1535 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M5 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=CKN}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l26 lab=VDD}
T {tail switch, 8u so the pair sees most of VDD} 235 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=M6 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 230 0 1 {name=l27 lab=PA}
C {lab_pin.sym} 440 200 0 0 {name=l28 lab=CALA}
C {lab_pin.sym} 480 170 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 480 200 0 1 {name=l30 lab=VDD}
T {input pair, 4 um2 for about 3 mV offset} 495 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M7 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 230 0 1 {name=l31 lab=PB}
C {lab_pin.sym} 700 200 0 0 {name=l32 lab=CALB}
C {lab_pin.sym} 740 170 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 740 200 0 1 {name=l34 lab=VDD}
T {input pair, matched to M6} 755 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 230 0 1 {name=l35 lab=OA}
C {lab_pin.sym} 960 200 0 0 {name=l36 lab=OB}
C {lab_pin.sym} 1000 170 0 1 {name=l37 lab=PA}
C {lab_pin.sym} 1000 200 0 1 {name=l38 lab=VDD}
T {cross-coupled pull-up} 1015 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 230 0 1 {name=l39 lab=OB}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=OA}
C {lab_pin.sym} 1260 170 0 1 {name=l41 lab=PB}
C {lab_pin.sym} 1260 200 0 1 {name=l42 lab=VDD}
T {cross-coupled pull-up} 1275 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 1 {name=l43 lab=OA}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=OB}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l46 lab=VSS}
T {cross-coupled pull-down} 1535 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 1 {name=l47 lab=OB}
C {lab_pin.sym} 180 400 0 0 {name=l48 lab=OA}
C {lab_pin.sym} 220 430 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l50 lab=VSS}
T {cross-coupled pull-down} 235 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 370 0 1 {name=l51 lab=PA}
C {lab_pin.sym} 440 400 0 0 {name=l52 lab=CKN}
C {lab_pin.sym} 480 430 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 480 400 0 1 {name=l54 lab=VSS}
T {reset} 495 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 370 0 1 {name=l55 lab=PB}
C {lab_pin.sym} 700 400 0 0 {name=l56 lab=CKN}
C {lab_pin.sym} 740 430 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l58 lab=VSS}
T {reset} 755 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 370 0 1 {name=l59 lab=OA}
C {lab_pin.sym} 960 400 0 0 {name=l60 lab=CKN}
C {lab_pin.sym} 1000 430 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1000 400 0 1 {name=l62 lab=VSS}
T {reset} 1015 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 370 0 1 {name=l63 lab=OB}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=CKN}
C {lab_pin.sym} 1260 430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1260 400 0 1 {name=l66 lab=VSS}
T {reset} 1275 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 430 0 1 {name=l67 lab=QX}
C {lab_pin.sym} 1480 400 0 0 {name=l68 lab=OB}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l70 lab=VDD}
T {NOR series pull-up} 1535 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 630 0 1 {name=l71 lab=Q}
C {lab_pin.sym} 180 600 0 0 {name=l72 lab=QB}
C {lab_pin.sym} 220 570 0 1 {name=l73 lab=QX}
C {lab_pin.sym} 220 600 0 1 {name=l74 lab=VDD}
T {NOR series pull-up} 235 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 570 0 1 {name=l75 lab=Q}
C {lab_pin.sym} 440 600 0 0 {name=l76 lab=OB}
C {lab_pin.sym} 480 630 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 480 600 0 1 {name=l78 lab=VSS}
T {NOR pull-down} 495 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 570 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 700 600 0 0 {name=l80 lab=QB}
C {lab_pin.sym} 740 630 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=l82 lab=VSS}
T {NOR pull-down} 755 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 630 0 1 {name=l83 lab=QBX}
C {lab_pin.sym} 960 600 0 0 {name=l84 lab=OA}
C {lab_pin.sym} 1000 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1000 600 0 1 {name=l86 lab=VDD}
T {NOR series pull-up} 1015 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 630 0 1 {name=l87 lab=QB}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=Q}
C {lab_pin.sym} 1260 570 0 1 {name=l89 lab=QBX}
C {lab_pin.sym} 1260 600 0 1 {name=l90 lab=VDD}
T {NOR series pull-up} 1275 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 1 {name=l91 lab=QB}
C {lab_pin.sym} 1480 600 0 0 {name=l92 lab=OA}
C {lab_pin.sym} 1520 630 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l94 lab=VSS}
T {NOR pull-down} 1535 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 770 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 180 800 0 0 {name=l96 lab=Q}
C {lab_pin.sym} 220 830 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l98 lab=VSS}
T {NOR pull-down} 235 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 830 0 1 {name=l99 lab=DEC}
C {lab_pin.sym} 440 800 0 0 {name=l100 lab=QB}
C {lab_pin.sym} 480 770 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 480 800 0 1 {name=l102 lab=VDD}
T {output inverter} 495 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 770 0 1 {name=l103 lab=DEC}
C {lab_pin.sym} 700 800 0 0 {name=l104 lab=QB}
C {lab_pin.sym} 740 830 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 740 800 0 1 {name=l106 lab=VSS}
T {output inverter} 755 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 830 0 1 {name=l107 lab=QD}
C {lab_pin.sym} 960 800 0 0 {name=l108 lab=Q}
C {lab_pin.sym} 1000 770 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1000 800 0 1 {name=l110 lab=VDD}
T {dummy load, balances Q against QB} 1015 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 770 0 1 {name=l111 lab=QD}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=Q}
C {lab_pin.sym} 1260 830 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1260 800 0 1 {name=l114 lab=VSS}
T {dummy load} 1275 840 0 0 0.2 0.2 {}
T {DEC is high when more current enters CALA than CALB (CALA sits lower).} -200 -120 0 0 0.3 0.3 {}
T {EN low holds the latch in reset and keeps the last decision.} -200 -90 0 0 0.3 0.3 {}
