* platform
vvdd VDD 0 {vdd}
vvss VSS 0 0
vref vref_source 0 0.625
rref vref_source VREF 100
iibias VDD IBIAS 20u
ribias VDD IBIAS 10meg
vclk clock_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clock_source CLK 50
vrst RSTN 0 pwl(0 0 50n 0 50.1n {vdd})
rsp sp INP 50
rsn sn INN 50

* microseconds since cal_done, which times the input
belapsed 0 elapsed i = v(caldone) > {vdd/2} ? 1u : 0
celapsed elapsed 0 1p
relapsed elapsed 0 1g

xkawfold VDD VSS INP INN VREF IBIAS CLK CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28
+ TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42
+ TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56
+ TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 UNDER OVER CLKD kawfold
