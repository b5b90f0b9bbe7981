Kawfold folder and ring bandwidth at a zero crossing
.include ../cells/folder.sp
.include ../cells/core.sp
.include ../cells/coarse.sp

* S2 crosses zero at transition 36
.param vcm=1.0 lsb=12.5m vd_hold={(36 - 32)*lsb}

* platform
vvdd VDD 0 {vdd}
vvss VSS 0 0
vsp sp 0 dc {vcm + vd_hold/2} ac 0.5
vsn sn 0 dc {vcm - vd_hold/2} ac 0.5 180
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
xfine0 VDD VSS S0P S0N VCMD VSS VSS VSS VSS VSS VDD NB FINE0 detector
xfine1 VDD VSS S1P S1N VCMD VSS VSS VSS VSS VSS VDD NB FINE1 detector
xfine2 VDD VSS S2P S2N VCMD VSS VSS VSS VSS VSS VDD NB FINE2 detector
xfine3 VDD VSS S3P S3N VCMD VSS VSS VSS VSS VSS VDD NB FINE3 detector
xfine4 VDD VSS S4P S4N VCMD VSS VSS VSS VSS VSS VDD NB FINE4 detector
xfine5 VDD VSS S5P S5N VCMD VSS VSS VSS VSS VSS VDD NB FINE5 detector
xfine6 VDD VSS S6P S6N VCMD VSS VSS VSS VSS VSS VDD NB FINE6 detector
xfine7 VDD VSS S7P S7N VCMD VSS VSS VSS VSS VSS VDD NB FINE7 detector
xfine8 VDD VSS S8P S8N VCMD VSS VSS VSS VSS VSS VDD NB FINE8 detector
xfine9 VDD VSS S9P S9N VCMD VSS VSS VSS VSS VSS VDD NB FINE9 detector
xfine10 VDD VSS S10P S10N VCMD VSS VSS VSS VSS VSS VDD NB FINE10 detector
xfine11 VDD VSS S11P S11N VCMD VSS VSS VSS VSS VSS VDD NB FINE11 detector
xfine12 VDD VSS S12P S12N VCMD VSS VSS VSS VSS VSS VDD NB FINE12 detector
xfine13 VDD VSS S13P S13N VCMD VSS VSS VSS VSS VSS VDD NB FINE13 detector
xfine14 VDD VSS S14P S14N VCMD VSS VSS VSS VSS VSS VDD NB FINE14 detector
xfine15 VDD VSS S15P S15N VCMD VSS VSS VSS VSS VSS VDD NB FINE15 detector
xcomparator0 VDD VSS C0P C0N VCMD VSS VSS VSS VSS VSS VDD NB COARSE0 detector
xcomparator1 VDD VSS C1P C1N VCMD VSS VSS VSS VSS VSS VDD NB COARSE1 detector
xcomparator2 VDD VSS C2P C2N VCMD VSS VSS VSS VSS VSS VDD NB COARSE2 detector

.control
set num_threads=1
save v(S2P) v(S2N)
op
let s2_dc = v(S2P) - v(S2N)
echo "s2_dc_mv = $&s2_dc"
ac dec 40 100k 10g
let gain = mag(v(S2P) - v(S2N))
meas ac gain_low find gain at=100k
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"
.endc
.end
