Kawfold folder and ring bandwidth and delay at zero crossings of every interpolation position and both ends
.include ../cells/stage.sp
.include ../cells/core.sp
.include ../cells/coarse.sp
.include ../cells/fine.sp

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
xrangelow VDD VSS P21 N4 NB R0P R0N coarse
xrangehigh VDD VSS P4 N21 NB R1P R1N coarse

* detectors at rest, trims balanced at code 8
* the trims are tied to their own nodes, since ngspice misreads this call of over 99 nodes with {vdd} in it
vtrimhi TRIMHI 0 {vdd}
vtrimlo TRIMLO 0 0
xfine VDD VSS S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
+ VCMD VSS VSS
+ TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI
+ TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI
+ TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI
+ TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI TRIMLO TRIMLO TRIMLO TRIMHI
+ NB
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 fine
xcomparator0 VDD VSS C0P C0N VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB COARSE0 detector
xcomparator1 VDD VSS C1P C1N VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB COARSE1 detector
xcomparator2 VDD VSS C2P C2N VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB COARSE2 detector
xunder VDD VSS R0N R0P VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB UNDER detector
xover VDD VSS R1P R1N VCMD VSS VSS TRIMLO TRIMLO TRIMLO TRIMHI NB OVER detector

* klu gives the default solver's bandwidths and delays here at a third of its time
.option klu

.control
set num_threads=1
save v(S0P) v(S0N) v(S1P) v(S1N) v(S2P) v(S2N) v(S3P) v(S3N) v(S12P) v(S12N)

* transition 2, far down both strings
* Newton steps on the fold's low-frequency slope put the input on the crossing
set vd = -0.375
repeat 3
  let vp = 1.0 + $vd/2
  let vn = 1.0 - $vd/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  op
  let fold = v(S0P) - v(S0N)
  set fold = $&fold
  ac lin 1 100k 100k
  let next = $vd - $fold / real(v(S0P) - v(S0N))
  set vd = $&next
end
let vp = 1.0 + $vd/2
let vn = 1.0 - $vd/2
alter vsp dc = $&vp
alter vsn dc = $&vn
op
let offset_mv = 1e3 * (v(S0P) - v(S0N))
let level_lsb = $vd / 0.0125 + 32
echo "transition 2"
echo "level_lsb = $&level_lsb"
echo "offset_mv = $&offset_mv"
ac dec 40 100k 10g
let fold = v(S0P) - v(S0N)
let gain = mag(fold)
let lag = (cph(fold[0]) - cph(fold)) / (2 * pi * real(frequency))
meas ac gain_low find gain at=100k
meas ac delay find lag at=10meg
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
let delay_ns = delay*1e9
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"
echo "delay_ns = $&delay_ns"

* transition 34, a folder output next to the inputs
* Newton steps on the fold's low-frequency slope put the input on the crossing
set vd = 0.025
repeat 3
  let vp = 1.0 + $vd/2
  let vn = 1.0 - $vd/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  op
  let fold = v(S0P) - v(S0N)
  set fold = $&fold
  ac lin 1 100k 100k
  let next = $vd - $fold / real(v(S0P) - v(S0N))
  set vd = $&next
end
let vp = 1.0 + $vd/2
let vn = 1.0 - $vd/2
alter vsp dc = $&vp
alter vsn dc = $&vn
op
let offset_mv = 1e3 * (v(S0P) - v(S0N))
let level_lsb = $vd / 0.0125 + 32
echo "transition 34"
echo "level_lsb = $&level_lsb"
echo "offset_mv = $&offset_mv"
ac dec 40 100k 10g
let fold = v(S0P) - v(S0N)
let gain = mag(fold)
let lag = (cph(fold[0]) - cph(fold)) / (2 * pi * real(frequency))
meas ac gain_low find gain at=100k
meas ac delay find lag at=10meg
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
let delay_ns = delay*1e9
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"
echo "delay_ns = $&delay_ns"

* transition 35, a quarter of the way along the ring
* Newton steps on the fold's low-frequency slope put the input on the crossing
set vd = 0.0375
repeat 3
  let vp = 1.0 + $vd/2
  let vn = 1.0 - $vd/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  op
  let fold = v(S1P) - v(S1N)
  set fold = $&fold
  ac lin 1 100k 100k
  let next = $vd - $fold / real(v(S1P) - v(S1N))
  set vd = $&next
end
let vp = 1.0 + $vd/2
let vn = 1.0 - $vd/2
alter vsp dc = $&vp
alter vsn dc = $&vn
op
let offset_mv = 1e3 * (v(S1P) - v(S1N))
let level_lsb = $vd / 0.0125 + 32
echo "transition 35"
echo "level_lsb = $&level_lsb"
echo "offset_mv = $&offset_mv"
ac dec 40 100k 10g
let fold = v(S1P) - v(S1N)
let gain = mag(fold)
let lag = (cph(fold[0]) - cph(fold)) / (2 * pi * real(frequency))
meas ac gain_low find gain at=100k
meas ac delay find lag at=10meg
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
let delay_ns = delay*1e9
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"
echo "delay_ns = $&delay_ns"

* transition 36, halfway along the ring
* Newton steps on the fold's low-frequency slope put the input on the crossing
set vd = 0.05
repeat 3
  let vp = 1.0 + $vd/2
  let vn = 1.0 - $vd/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  op
  let fold = v(S2P) - v(S2N)
  set fold = $&fold
  ac lin 1 100k 100k
  let next = $vd - $fold / real(v(S2P) - v(S2N))
  set vd = $&next
end
let vp = 1.0 + $vd/2
let vn = 1.0 - $vd/2
alter vsp dc = $&vp
alter vsn dc = $&vn
op
let offset_mv = 1e3 * (v(S2P) - v(S2N))
let level_lsb = $vd / 0.0125 + 32
echo "transition 36"
echo "level_lsb = $&level_lsb"
echo "offset_mv = $&offset_mv"
ac dec 40 100k 10g
let fold = v(S2P) - v(S2N)
let gain = mag(fold)
let lag = (cph(fold[0]) - cph(fold)) / (2 * pi * real(frequency))
meas ac gain_low find gain at=100k
meas ac delay find lag at=10meg
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
let delay_ns = delay*1e9
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"
echo "delay_ns = $&delay_ns"

* transition 37, three quarters of the way along the ring
* Newton steps on the fold's low-frequency slope put the input on the crossing
set vd = 0.0625
repeat 3
  let vp = 1.0 + $vd/2
  let vn = 1.0 - $vd/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  op
  let fold = v(S3P) - v(S3N)
  set fold = $&fold
  ac lin 1 100k 100k
  let next = $vd - $fold / real(v(S3P) - v(S3N))
  set vd = $&next
end
let vp = 1.0 + $vd/2
let vn = 1.0 - $vd/2
alter vsp dc = $&vp
alter vsn dc = $&vn
op
let offset_mv = 1e3 * (v(S3P) - v(S3N))
let level_lsb = $vd / 0.0125 + 32
echo "transition 37"
echo "level_lsb = $&level_lsb"
echo "offset_mv = $&offset_mv"
ac dec 40 100k 10g
let fold = v(S3P) - v(S3N)
let gain = mag(fold)
let lag = (cph(fold[0]) - cph(fold)) / (2 * pi * real(frequency))
meas ac gain_low find gain at=100k
meas ac delay find lag at=10meg
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
let delay_ns = delay*1e9
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"
echo "delay_ns = $&delay_ns"

* transition 62, far up both strings
* Newton steps on the fold's low-frequency slope put the input on the crossing
set vd = 0.375
repeat 3
  let vp = 1.0 + $vd/2
  let vn = 1.0 - $vd/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  op
  let fold = v(S12P) - v(S12N)
  set fold = $&fold
  ac lin 1 100k 100k
  let next = $vd - $fold / real(v(S12P) - v(S12N))
  set vd = $&next
end
let vp = 1.0 + $vd/2
let vn = 1.0 - $vd/2
alter vsp dc = $&vp
alter vsn dc = $&vn
op
let offset_mv = 1e3 * (v(S12P) - v(S12N))
let level_lsb = $vd / 0.0125 + 32
echo "transition 62"
echo "level_lsb = $&level_lsb"
echo "offset_mv = $&offset_mv"
ac dec 40 100k 10g
let fold = v(S12P) - v(S12N)
let gain = mag(fold)
let lag = (cph(fold[0]) - cph(fold)) / (2 * pi * real(frequency))
meas ac gain_low find gain at=100k
meas ac delay find lag at=10meg
let corner = gain_low/sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db/1e6
let delay_ns = delay*1e9
echo "slope_vv = $&gain_low"
echo "bw_mhz = $&bw"
echo "delay_ns = $&delay_ns"
rusage totalcputime
.endc
.end
