Kawfold folder and ring bandwidth at zero crossings near both ends and the middle
.include ../cells/folder.sp
.include ../cells/core.sp
.include ../cells/coarse.sp
.include ../cells/fine.sp

* S0 crosses zero at transitions 2 and 34, S12 at 62
.param vcm=1.0

* platform
vvdd VDD 0 {vdd}
vvss VSS 0 0
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac 0.5 180
rsp sp INP 50
rsn sn INN 50
vref vref_source 0 0.625
rref vref_source VREF 100
iibias VDD IBIAS 20u
ribias VDD IBIAS 10meg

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
xcoarse0 VDD VSS P16 N8 NB C0P C0N coarse
xcoarse1 VDD VSS P12 N12 NB C1P C1N coarse
xcoarse2 VDD VSS P8 N16 NB C2P C2N coarse

* detectors at rest, trims balanced
xfine VDD VSS S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
+ VCMD VSS VSS
+ VSS VSS VSS VDD VSS VSS VSS VDD VSS VSS VSS VDD VSS VSS VSS VDD
+ VSS VSS VSS VDD VSS VSS VSS VDD VSS VSS VSS VDD VSS VSS VSS VDD
+ VSS VSS VSS VDD VSS VSS VSS VDD VSS VSS VSS VDD VSS VSS VSS VDD
+ VSS VSS VSS VDD VSS VSS VSS VDD VSS VSS VSS VDD VSS VSS VSS VDD
+ NB
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 fine
xcomparator0 VDD VSS C0P C0N VCMD VSS VSS VSS VSS VSS VDD NB COARSE0 detector
xcomparator1 VDD VSS C1P C1N VCMD VSS VSS VSS VSS VSS VDD NB COARSE1 detector
xcomparator2 VDD VSS C2P C2N VCMD VSS VSS VSS VSS VSS VDD NB COARSE2 detector

.control
set num_threads=1
save v(S0P) v(S0N) v(S12P) v(S12N)

* transition 2, far down both strings
alter vsp dc = 0.8125
alter vsn dc = 1.1875
op
let s_dc = 1e3 * (v(S0P) - v(S0N))
echo "s_dc_mv = $&s_dc"
ac dec 40 100k 10g
let gain = mag(v(S0P) - v(S0N))
meas ac gain_low find gain at=100k
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"

* transition 34, taps next to the inputs
alter vsp dc = 1.0125
alter vsn dc = 0.9875
op
let s_dc = 1e3 * (v(S0P) - v(S0N))
echo "s_dc_mv = $&s_dc"
ac dec 40 100k 10g
let gain = mag(v(S0P) - v(S0N))
meas ac gain_low find gain at=100k
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"

* transition 62, far up both strings
alter vsp dc = 1.1875
alter vsn dc = 0.8125
op
let s_dc = 1e3 * (v(S12P) - v(S12N))
echo "s_dc_mv = $&s_dc"
ac dec 40 100k 10g
let gain = mag(v(S12P) - v(S12N))
meas ac gain_low find gain at=100k
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"
.endc
.end
