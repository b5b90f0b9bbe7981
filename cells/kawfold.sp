.subckt kawfold VDD VSS INP INN VREF IBIAS CLK CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 
+ TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 
+ TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 
+ TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2 UNDER OVER CLKD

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

* over-range stages, one beyond each end of the range
xrangelow VDD VSS P21 N4 NB R0P R0N coarse $ crosses at transition -2
xrangehigh VDD VSS P4 N21 NB R1P R1N coarse $ crosses at transition 66

xclock VDD VSS CLK CLKL CLKD clock

* fine detectors
xfine VDD VSS S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
+ VCMD CAL CLKL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47
+ TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63
+ NB
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 fine

* coarse comparators, untrimmed at the balanced code 8
xcomparator0 VDD VSS C0P C0N VCMD VSS CLKL VSS VSS VSS VDD NB COARSE0 detector
xcomparator1 VDD VSS C1P C1N VCMD VSS CLKL VSS VSS VSS VDD NB COARSE1 detector
xcomparator2 VDD VSS C2P C2N VCMD VSS CLKL VSS VSS VSS VDD NB COARSE2 detector

* over-range comparators, untrimmed
* the low one reads its stage with the inputs swapped, so UNDER is high below the range
xunder VDD VSS R0N R0P VCMD VSS CLKL VSS VSS VSS VDD NB UNDER detector
xover VDD VSS R1P R1N VCMD VSS CLKL VSS VSS VSS VDD NB OVER detector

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
cw_coarse0 COARSE0 VSS 10f
cw_coarse1 COARSE1 VSS 10f
cw_coarse2 COARSE2 VSS 10f
cw_r0p R0P VSS 5f
cw_r0n R0N VSS 5f
cw_r1p R1P VSS 5f
cw_r1n R1N VSS 5f
cw_under UNDER VSS 10f
cw_over OVER VSS 10f
cw_vcmd VCMD VSS 40f
cw_nb NB VSS 60f
.ends kawfold
