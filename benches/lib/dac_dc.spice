* ANALOG PART DRIVEN BY THE DC LOGIC STAND-IN
.subckt dac_dc VDD VHH VSS OUT IREF CODE SELIDXA SELIDXB TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 TC10 TC11 TC12 TC13 TC14 DEC
Xdrive VDD VSS CODE SELIDXA SELIDXB TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 TC10 TC11 TC12 TC13 TC14 ena cmpck therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1
+ bin2 bin3 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13
+ sela14 sela15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12
+ selb13 selb14 selb15 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25
+ trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53
+ trim54 trim55 trim56 trim57 trim58 trim59 drive_dc
Xcore VDD VHH VSS OUT IREF ena cmpck DEC therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 bin0 bin1 bin2 bin3 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9
+ sela10 sela11 sela12 sela13 sela14 sela15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ selb9 selb10 selb11 selb12 selb13 selb14 selb15 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21
+ trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49
+ trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 sol_core
.ends dac_dc
