.subckt fine VDD VSS
+ S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
+ VCMD CAL CLK
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47
+ TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63
+ NB
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15

* detectors
xdetector0 VDD VSS S0P S0N VCMD CAL CLK TRIM0 TRIM1 TRIM2 TRIM3 NB FINE0 detector
xdetector1 VDD VSS S1P S1N VCMD CAL CLK TRIM4 TRIM5 TRIM6 TRIM7 NB FINE1 detector
xdetector2 VDD VSS S2P S2N VCMD CAL CLK TRIM8 TRIM9 TRIM10 TRIM11 NB FINE2 detector
xdetector3 VDD VSS S3P S3N VCMD CAL CLK TRIM12 TRIM13 TRIM14 TRIM15 NB FINE3 detector
xdetector4 VDD VSS S4P S4N VCMD CAL CLK TRIM16 TRIM17 TRIM18 TRIM19 NB FINE4 detector
xdetector5 VDD VSS S5P S5N VCMD CAL CLK TRIM20 TRIM21 TRIM22 TRIM23 NB FINE5 detector
xdetector6 VDD VSS S6P S6N VCMD CAL CLK TRIM24 TRIM25 TRIM26 TRIM27 NB FINE6 detector
xdetector7 VDD VSS S7P S7N VCMD CAL CLK TRIM28 TRIM29 TRIM30 TRIM31 NB FINE7 detector
xdetector8 VDD VSS S8P S8N VCMD CAL CLK TRIM32 TRIM33 TRIM34 TRIM35 NB FINE8 detector
xdetector9 VDD VSS S9P S9N VCMD CAL CLK TRIM36 TRIM37 TRIM38 TRIM39 NB FINE9 detector
xdetector10 VDD VSS S10P S10N VCMD CAL CLK TRIM40 TRIM41 TRIM42 TRIM43 NB FINE10 detector
xdetector11 VDD VSS S11P S11N VCMD CAL CLK TRIM44 TRIM45 TRIM46 TRIM47 NB FINE11 detector
xdetector12 VDD VSS S12P S12N VCMD CAL CLK TRIM48 TRIM49 TRIM50 TRIM51 NB FINE12 detector
xdetector13 VDD VSS S13P S13N VCMD CAL CLK TRIM52 TRIM53 TRIM54 TRIM55 NB FINE13 detector
xdetector14 VDD VSS S14P S14N VCMD CAL CLK TRIM56 TRIM57 TRIM58 TRIM59 NB FINE14 detector
xdetector15 VDD VSS S15P S15N VCMD CAL CLK TRIM60 TRIM61 TRIM62 TRIM63 NB FINE15 detector

* estimated wire loads
cw_cal CAL VSS 40f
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
.ends fine
