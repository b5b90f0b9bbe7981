Kawfold converter: calibration, then a 128-sample ramp
.include ../cells/folder.sp
.include ../cells/core.sp
.include ../cells/coarse.sp
.include ../cells/fine.sp
.include ../cells/kawfold.sp
.include cosim.inc

.param vdd=1.8 vcm=1.0 lsb=12.5m
.param ramp_start=0.6u ramp_end={0.6u + 128*10n} ramp_half={32.25*lsb/2}

* platform
vvdd VDD 0 {vdd}
vvss VSS 0 0
vsp sp 0 pwl(0 {vcm - ramp_half} {ramp_start} {vcm - ramp_half} {ramp_end} {vcm + ramp_half})
vsn sn 0 pwl(0 {vcm + ramp_half} {ramp_start} {vcm + ramp_half} {ramp_end} {vcm - ramp_half})
rsp sp INP 50
rsn sn INN 50
vref vref_source 0 0.625
rref vref_source VREF 100
iibias VDD IBIAS 20u
ribias VDD IBIAS 10meg
vclk clock_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clock_source CLK 50
vrst RSTN 0 pwl(0 0 50n 0 50.1n {vdd})

xkawfold VDD VSS INP INN VREF IBIAS CLK CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 
+ TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 
+ TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 
+ TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2 UNDER OVER CLKD kawfold

.save v(vdd) v(sp) v(sn) v(clock_source) v(valid) v(caldone) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vvdd) i(vref)
.save v(clkd) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9) v(fine10) v(fine11) v(fine12) v(fine13) v(fine14) v(fine15) v(coarse0) v(coarse1) v(coarse2)

.control
set wr_singlescale
set wr_vecnames
* steps no longer than the logic's output delay (cosim.inc)
tran 0.1n 1.925u 0 0.3n

* power over the ramp, with the VREF current counted at VDD (IBIAS is drawn from VDD itself)
meas tran supply avg v(vdd) from=0.6u to=1.88u
meas tran ivdd avg i(vvdd) from=0.6u to=1.88u
meas tran ivref avg i(vref) from=0.6u to=1.88u
let power_mw = -1e3 * supply * (ivdd + ivref)
print power_mw

let vd = v(sp) - v(sn)
let clock = v(clock_source)
linearize vd clock valid caldone code0 code1 code2 code3 code4 code5 clkd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2
wrdata converter.txt vd clock valid caldone code0 code1 code2 code3 code4 code5 clkd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2
.endc
.end
