* WHOLE DAC WITH LOGIC AND A TRIM STORE
.subckt dac_tr VDD VHH VSS OUT IREF CLK RST_N EN TRIM_LOAD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CAL_DONE trim=8
Xstore VDD VSS tin0 tin1 tin2 tin3 tin4 tin5 tin6 tin7 tin8 tin9 tin10 tin11 tin12 tin13 tin14 tin15 tin16 tin17
+ tin18 tin19 tin20 tin21 tin22 tin23 tin24 tin25 tin26 tin27 tin28 tin29 tin30 tin31 tin32 tin33
+ tin34 tin35 tin36 tin37 tin38 tin39 tin40 tin41 tin42 tin43 tin44 tin45 tin46 tin47 tin48 tin49
+ tin50 tin51 tin52 tin53 tin54 tin55 tin56 tin57 tin58 tin59 trim_store code={trim}
Xdac VDD VHH VSS OUT IREF CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TRIM_LOAD tin0 tin1 tin2 tin3 tin4 tin5 tin6 tin7
+ tin8 tin9 tin10 tin11 tin12 tin13 tin14 tin15 tin16 tin17 tin18 tin19 tin20 tin21 tin22 tin23 tin24
+ tin25 tin26 tin27 tin28 tin29 tin30 tin31 tin32 tin33 tin34 tin35 tin36 tin37 tin38 tin39 tin40
+ tin41 tin42 tin43 tin44 tin45 tin46 tin47 tin48 tin49 tin50 tin51 tin52 tin53 tin54 tin55 tin56
+ tin57 tin58 tin59 TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 TRIM_OUT6 TRIM_OUT7
+ TRIM_OUT8 TRIM_OUT9 TRIM_OUT10 TRIM_OUT11 TRIM_OUT12 TRIM_OUT13 TRIM_OUT14 TRIM_OUT15 TRIM_OUT16
+ TRIM_OUT17 TRIM_OUT18 TRIM_OUT19 TRIM_OUT20 TRIM_OUT21 TRIM_OUT22 TRIM_OUT23 TRIM_OUT24 TRIM_OUT25
+ TRIM_OUT26 TRIM_OUT27 TRIM_OUT28 TRIM_OUT29 TRIM_OUT30 TRIM_OUT31 TRIM_OUT32 TRIM_OUT33 TRIM_OUT34
+ TRIM_OUT35 TRIM_OUT36 TRIM_OUT37 TRIM_OUT38 TRIM_OUT39 TRIM_OUT40 TRIM_OUT41 TRIM_OUT42 TRIM_OUT43
+ TRIM_OUT44 TRIM_OUT45 TRIM_OUT46 TRIM_OUT47 TRIM_OUT48 TRIM_OUT49 TRIM_OUT50 TRIM_OUT51 TRIM_OUT52
+ TRIM_OUT53 TRIM_OUT54 TRIM_OUT55 TRIM_OUT56 TRIM_OUT57 TRIM_OUT58 TRIM_OUT59 CAL_DONE soltrack
.ends dac_tr
