.subckt kawfold VDD VSS INP INN VREF IBIAS CLK CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 
+ TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 
+ TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 
+ TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2 CLKD

* references and strings
xbias VDD VSS IBIAS NB bias
xrefgen VDD VSS VREF NB PS NS refgen
xstringp VDD VSS INP PS NS
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25  string
xstringn VDD VSS INN PS NS
+ N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25  string

* folders, ring and calibration common mode
xcore VDD VSS
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 
+ N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 
+ NB
+ S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N S11P 
+ S11N S12P S12N S13P S13N S14P S14N S15P S15N 
+ VCMD core

* coarse stages
xcoarse0 VDD VSS P16 N8 NB C0P C0N coarse
xcoarse1 VDD VSS P12 N12 NB C1P C1N coarse
xcoarse2 VDD VSS P8 N16 NB C2P C2N coarse

xclock VDD VSS CLK CLKL CLKD clock

* fine detectors
xfine0 VDD VSS S0P S0N VCMD CAL CLKL TRIM0 TRIM1 TRIM2 TRIM3 NB FINE0 detector
xfine1 VDD VSS S1P S1N VCMD CAL CLKL TRIM4 TRIM5 TRIM6 TRIM7 NB FINE1 detector
xfine2 VDD VSS S2P S2N VCMD CAL CLKL TRIM8 TRIM9 TRIM10 TRIM11 NB FINE2 detector
xfine3 VDD VSS S3P S3N VCMD CAL CLKL TRIM12 TRIM13 TRIM14 TRIM15 NB FINE3 detector
xfine4 VDD VSS S4P S4N VCMD CAL CLKL TRIM16 TRIM17 TRIM18 TRIM19 NB FINE4 detector
xfine5 VDD VSS S5P S5N VCMD CAL CLKL TRIM20 TRIM21 TRIM22 TRIM23 NB FINE5 detector
xfine6 VDD VSS S6P S6N VCMD CAL CLKL TRIM24 TRIM25 TRIM26 TRIM27 NB FINE6 detector
xfine7 VDD VSS S7P S7N VCMD CAL CLKL TRIM28 TRIM29 TRIM30 TRIM31 NB FINE7 detector
xfine8 VDD VSS S8P S8N VCMD CAL CLKL TRIM32 TRIM33 TRIM34 TRIM35 NB FINE8 detector
xfine9 VDD VSS S9P S9N VCMD CAL CLKL TRIM36 TRIM37 TRIM38 TRIM39 NB FINE9 detector
xfine10 VDD VSS S10P S10N VCMD CAL CLKL TRIM40 TRIM41 TRIM42 TRIM43 NB FINE10 detector
xfine11 VDD VSS S11P S11N VCMD CAL CLKL TRIM44 TRIM45 TRIM46 TRIM47 NB FINE11 detector
xfine12 VDD VSS S12P S12N VCMD CAL CLKL TRIM48 TRIM49 TRIM50 TRIM51 NB FINE12 detector
xfine13 VDD VSS S13P S13N VCMD CAL CLKL TRIM52 TRIM53 TRIM54 TRIM55 NB FINE13 detector
xfine14 VDD VSS S14P S14N VCMD CAL CLKL TRIM56 TRIM57 TRIM58 TRIM59 NB FINE14 detector
xfine15 VDD VSS S15P S15N VCMD CAL CLKL TRIM60 TRIM61 TRIM62 TRIM63 NB FINE15 detector

* coarse comparators, untrimmed at the balanced code 8
xcomparator0 VDD VSS C0P C0N VCMD VSS CLKL VSS VSS VSS VDD NB COARSE0 detector
xcomparator1 VDD VSS C1P C1N VCMD VSS CLKL VSS VSS VSS VDD NB COARSE1 detector
xcomparator2 VDD VSS C2P C2N VCMD VSS CLKL VSS VSS VSS VDD NB COARSE2 detector

* estimated wire loads
cw_s0p S0P VSS 8f
cw_s0n S0N VSS 8f
cw_s1p S1P VSS 8f
cw_s1n S1N VSS 8f
cw_s2p S2P VSS 8f
cw_s2n S2N VSS 8f
cw_s3p S3P VSS 8f
cw_s3n S3N VSS 8f
cw_s4p S4P VSS 8f
cw_s4n S4N VSS 8f
cw_s5p S5P VSS 8f
cw_s5n S5N VSS 8f
cw_s6p S6P VSS 8f
cw_s6n S6N VSS 8f
cw_s7p S7P VSS 8f
cw_s7n S7N VSS 8f
cw_s8p S8P VSS 8f
cw_s8n S8N VSS 8f
cw_s9p S9P VSS 8f
cw_s9n S9N VSS 8f
cw_s10p S10P VSS 8f
cw_s10n S10N VSS 8f
cw_s11p S11P VSS 8f
cw_s11n S11N VSS 8f
cw_s12p S12P VSS 8f
cw_s12n S12N VSS 8f
cw_s13p S13P VSS 8f
cw_s13n S13N VSS 8f
cw_s14p S14P VSS 8f
cw_s14n S14N VSS 8f
cw_s15p S15P VSS 8f
cw_s15n S15N VSS 8f
cw_c0p C0P VSS 5f
cw_c0n C0N VSS 5f
cw_c1p C1P VSS 5f
cw_c1n C1N VSS 5f
cw_c2p C2P VSS 5f
cw_c2n C2N VSS 5f
cw_fine0 FINE0 VSS 10f
cw_fine1 FINE1 VSS 10f
cw_fine2 FINE2 VSS 10f
cw_fine3 FINE3 VSS 10f
cw_fine4 FINE4 VSS 10f
cw_fine5 FINE5 VSS 10f
cw_fine6 FINE6 VSS 10f
cw_fine7 FINE7 VSS 10f
cw_fine8 FINE8 VSS 10f
cw_fine9 FINE9 VSS 10f
cw_fine10 FINE10 VSS 10f
cw_fine11 FINE11 VSS 10f
cw_fine12 FINE12 VSS 10f
cw_fine13 FINE13 VSS 10f
cw_fine14 FINE14 VSS 10f
cw_fine15 FINE15 VSS 10f
cw_coarse0 COARSE0 VSS 10f
cw_coarse1 COARSE1 VSS 10f
cw_coarse2 COARSE2 VSS 10f
cw_vcmd VCMD VSS 40f
cw_cal CAL VSS 40f
cw_nb NB VSS 60f
cw_trim0 TRIM0 VSS 4f
cw_trim1 TRIM1 VSS 4f
cw_trim2 TRIM2 VSS 4f
cw_trim3 TRIM3 VSS 4f
cw_trim4 TRIM4 VSS 4f
cw_trim5 TRIM5 VSS 4f
cw_trim6 TRIM6 VSS 4f
cw_trim7 TRIM7 VSS 4f
cw_trim8 TRIM8 VSS 4f
cw_trim9 TRIM9 VSS 4f
cw_trim10 TRIM10 VSS 4f
cw_trim11 TRIM11 VSS 4f
cw_trim12 TRIM12 VSS 4f
cw_trim13 TRIM13 VSS 4f
cw_trim14 TRIM14 VSS 4f
cw_trim15 TRIM15 VSS 4f
cw_trim16 TRIM16 VSS 4f
cw_trim17 TRIM17 VSS 4f
cw_trim18 TRIM18 VSS 4f
cw_trim19 TRIM19 VSS 4f
cw_trim20 TRIM20 VSS 4f
cw_trim21 TRIM21 VSS 4f
cw_trim22 TRIM22 VSS 4f
cw_trim23 TRIM23 VSS 4f
cw_trim24 TRIM24 VSS 4f
cw_trim25 TRIM25 VSS 4f
cw_trim26 TRIM26 VSS 4f
cw_trim27 TRIM27 VSS 4f
cw_trim28 TRIM28 VSS 4f
cw_trim29 TRIM29 VSS 4f
cw_trim30 TRIM30 VSS 4f
cw_trim31 TRIM31 VSS 4f
cw_trim32 TRIM32 VSS 4f
cw_trim33 TRIM33 VSS 4f
cw_trim34 TRIM34 VSS 4f
cw_trim35 TRIM35 VSS 4f
cw_trim36 TRIM36 VSS 4f
cw_trim37 TRIM37 VSS 4f
cw_trim38 TRIM38 VSS 4f
cw_trim39 TRIM39 VSS 4f
cw_trim40 TRIM40 VSS 4f
cw_trim41 TRIM41 VSS 4f
cw_trim42 TRIM42 VSS 4f
cw_trim43 TRIM43 VSS 4f
cw_trim44 TRIM44 VSS 4f
cw_trim45 TRIM45 VSS 4f
cw_trim46 TRIM46 VSS 4f
cw_trim47 TRIM47 VSS 4f
cw_trim48 TRIM48 VSS 4f
cw_trim49 TRIM49 VSS 4f
cw_trim50 TRIM50 VSS 4f
cw_trim51 TRIM51 VSS 4f
cw_trim52 TRIM52 VSS 4f
cw_trim53 TRIM53 VSS 4f
cw_trim54 TRIM54 VSS 4f
cw_trim55 TRIM55 VSS 4f
cw_trim56 TRIM56 VSS 4f
cw_trim57 TRIM57 VSS 4f
cw_trim58 TRIM58 VSS 4f
cw_trim59 TRIM59 VSS 4f
cw_trim60 TRIM60 VSS 4f
cw_trim61 TRIM61 VSS 4f
cw_trim62 TRIM62 VSS 4f
cw_trim63 TRIM63 VSS 4f
.ends kawfold
