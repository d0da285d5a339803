* LASER DIODE LOAD
* Forward drop as a source, series resistance, pad capacitance to ground.
.subckt laser ANODE CATHODE VSS
Vdrop ANODE drop 1.2
Rseries drop CATHODE 5
Cpad CATHODE VSS 1p
.ends laser
