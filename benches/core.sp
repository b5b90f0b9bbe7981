Kawfold core: zero crossings of the sixteen fold signals on a slow triangle of the differential input
.include ../cells/core.sp

.param vcm=1.0

* platform
vvdd VDD 0 {vdd}
vvss VSS 0 0
vref vref_source 0 0.625
rref vref_source VREF 100
iibias VDD IBIAS 20u
ribias VDD IBIAS 10meg

* input, 34 LSB beyond either end
* a DC sweep of the front end takes hundreds of iterations a point under the kit's hsa mode, so the
* crossings come from a slow triangle up and down, whose two levels average out the lag
vvd vd 0 pwl(0 -0.425 50n -0.425 4.3u 0.425 4.35u 0.425 8.6u -0.425)
vcm cm 0 {vcm}
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
rsp sp INP 50
rsn sn INN 50

xbias VDD VSS IBIAS NB bias
xrefgen VDD VSS VREF NB PS NS refgen
xstringp VDD VSS INP PS NS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20
+ P21 P22 P23 P24 P25 string
xstringn VDD VSS INN PS NS N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20
+ N21 N22 N23 N24 N25 string
xcore VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23
+ P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24
+ N25 NB S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N
+ S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N VCMD core

.save v(vd) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n)
.save v(s6p) v(s6n) v(s7p) v(s7n) v(s8p) v(s8n) v(s9p) v(s9n) v(s10p) v(s10n) v(s11p) v(s11n)
.save v(s12p) v(s12n) v(s13p) v(s13n) v(s14p) v(s14n) v(s15p) v(s15n)

.control
* one thread a run; ngspice would start two
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 8.6u 0 2n
let sweep = v(vd)
let s0 = v(s0p) - v(s0n)
let s1 = v(s1p) - v(s1n)
let s2 = v(s2p) - v(s2n)
let s3 = v(s3p) - v(s3n)
let s4 = v(s4p) - v(s4n)
let s5 = v(s5p) - v(s5n)
let s6 = v(s6p) - v(s6n)
let s7 = v(s7p) - v(s7n)
let s8 = v(s8p) - v(s8n)
let s9 = v(s9p) - v(s9n)
let s10 = v(s10p) - v(s10n)
let s11 = v(s11p) - v(s11n)
let s12 = v(s12p) - v(s12n)
let s13 = v(s13p) - v(s13n)
let s14 = v(s14p) - v(s14n)
let s15 = v(s15p) - v(s15n)
wrdata core.txt sweep s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
rusage totalcputime
.endc
.end
