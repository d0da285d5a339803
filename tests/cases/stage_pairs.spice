.subckt sol_stage SUM OUT VHH VDD IREP VSS
XM1 N1 G1 SUM SUM sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1 as=1 pd=1 ps=1
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2 OUT G2 N1 N1 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1 as=1 pd=1 ps=1
XP1 G2 OUT G1 G1 sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=1 as=1 pd=1 ps=1
XR1 G2 VHH VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
.ends
