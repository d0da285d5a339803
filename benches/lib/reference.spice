* REFERENCE CURRENT FEED
* The chip's reference arrives from a PMOS mirror, so IREF is fed from one. SUPPLY carries VDD's DC
* value without its ripple, because the reference's own supply rejection belongs to the chip.
.subckt reference SUPPLY IREF VSS
Iin diode VSS 31.25u
XMDIODE diode diode SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=11.6 as=11.6 pd=41.16 ps=41.16
XMOUT IREF diode SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=11.6 as=11.6 pd=41.16 ps=41.16
Cdiode diode VSS 0.2p
.ends reference
